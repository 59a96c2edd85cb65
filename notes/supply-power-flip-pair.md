# power bench: the latches at the nominal flip pair (codes -1 and 0), tt

What the power bench shows (signoff sim signoff/dev_supply.toml power --corner tt,
build/signoff/dev_supply.sim.power/spec/power/tt/post.log), without mismatch:

- Rest times at the pair are far above design-review R5's "each firing reaches
  90 % swing in 1.5 ns": NOR latch at code -1 (case pair_a) 8.9 to 10.8 ns,
  NAND latch at code -1 (pair_b) 3.8 to 6.1 ns, NAND at code 0 3.3 to 3.4 ns,
  NOR at code 0 1.35 to 1.43 ns. Even at full scale the NAND latch's D takes
  1.9 ns (D rises through the weak 2 x 0.15u/0.5u PMOS stack).
- The NAND latch at code -1 does not repeat its decision: over seven firings
  it gives 1, 0, 1, 0, 1, 0, 1 with nothing changing but the previous
  decision. A firing depends on what the last one left on the latch's nodes
  (memory between firings), about half a trim step's worth here.
- The rest times also drift over the 730 ns run (NOR at -1 from 10.8 to 8.9 ns)
  and the reset-window current rises from 664 to 700 nA: the bias
  reference and VBN/VBP are still settling from the operating point.

Every firing was decided by its capture edge, so no run failed, and power
moved little: 2.91 uW (pair_a) and 3.02 uW (pair_b) against 2.70 uW at full
scale; reltol 1e-6 gave 2.9154 uW against 2.9052 uW (0.35 %).

Cause: not looked into by the power bench (latch_nand / latch_nor owners).
Fix: none yet; the bench prints t_rest_nand_ns and t_rest_nor_ns so a fix can
be seen.
