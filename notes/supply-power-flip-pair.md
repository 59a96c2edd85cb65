# power bench: the latches at the nominal flip pair (codes -1 and 0), tt

What the power bench shows without mismatch (signoff sim
signoff/dev_supply.toml power --corner tt; post.log in
build/signoff/dev_supply.sim.power/spec/power/tt/):

- Rest times at the pair are above design-review R5's "each firing reaches
  90 % swing in 1.5 ns". With the latch cells of 03:32: NOR latch at code -1
  (case pair_a) 8.1 to 8.4 ns; NAND latch 1.8 to 2.12 ns in every case, also
  at full scale (D rises through the weak 2 x 0.15u/0.5u PMOS stack).
- With the latch cells before 03:32 the NAND latch at code -1 did not repeat
  its decision: over seven firings it gave 1, 0, 1, 0, 1, 0, 1 with nothing
  changing but the previous decision (memory between firings), and rested up
  to 6.1 ns; the NOR latch at -1 rested up to 10.8 ns. With the 03:32 cells
  the NAND latch gives 1 at both -1 and 0, so its schematic flip pair is no
  longer (-1, 0).
- Rest times drift over the 730 ns run (NOR at -1 from 8.1 to 8.4 ns) and the
  reset-window current moves by a few percent: the bias reference and VBN/VBP
  are still settling from the operating point.

Every firing was decided by its capture edge, so no run failed, and power
moved little: 3.00 uW (pair_a) against 2.79 uW at full scale; reltol 1e-6
gave 3.0081 uW against 3.0024 uW (0.19 %).

Cause: not looked into by the power bench (latch_nand / latch_nor owners).
Fix: none yet; the bench prints t_rest_nand_ns and t_rest_nor_ns so a fix can
be seen.

At fast_hot (same cells), the run before rshunt and the NOR .nodeset were
added to the deck gave case pair_a 5.144 uW at reltol 1e-4 and 4.587 uW at
reltol 1e-6, 10.8 % apart: the NOR latch at code -1 decided 0 in all seven
firings (resting 8.4 to 10.3 ns) at 1e-4, and 1 in all seven (2.2 to 2.4 ns)
at 1e-6. With the NOR latch started resolved at t = 0 (.nodeset, as
benches/macro.sp does) both reltols give 0 in every firing and agree to
0.03 % (5.1424 / 5.1411 uW). Each run repeated its first decision, although
a 50 ns reset phase lies between t = 0 and the first NOR firing, so at code
-1 at fast_hot the NOR latch's decision follows its earlier state, not the
trim: the pair is not firmly half a step from balance there (R5's concern,
mid-rise trim). Not looked into further here. The power row is at tt only;
there the two reltols agree to 0.19 %.
