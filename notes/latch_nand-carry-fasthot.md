# latch_nand: carries step backwards at fast_hot

What failed: trim_step at fast_hot (ff, 1.32 V, 85 C), no mismatch: the
transient balance injection of latch_nand steps the wrong way at every large
carry, so monotonic_nand reads nand_dnl_min = -3.07 (step 31/32).
Carry steps in mean steps (mean step 85.9 nA; DC step 65.2 nA):
15/16 -1.09, 31/32 -2.07, 63/64 -1.61, -17/-16 -1.08, -33/-32 -2.07,
-65/-64 -1.61; the step -1/0 (B7 unit off) is +3.4. At tt and slow_cold the
same carries step +1.2 to +2.6 (forward, larger than the mean), and
latch_nor at fast_hot steps +1.25 to +1.42. The DC shape of the same run is
straight (largest interval DNL 0.015): DC does not see it.

Cause: not found in this task. The pattern (a carry turns n groups off and one
on; the half-LSB-scale errors grow with temperature and supply) points at the
per-group charge the firing edge draws, as in notes/latch-trim-dynamic.md,
not at the unit currents.

Fix: none in that work (the latch cell was outside the bench work's files); the
figures are from `signoff sim` of trim_step at fast_hot through a development
configuration of the latches alone (signoff/dev_latch.toml, not committed).

## Rerun (after the 'singular matrix' handling of tools/latchsim.py)
The same bench at fast_hot, run twice after tools/latchsim.py stopped failing a
firing on a 'singular matrix' warning that ngspice's gmin stepping had cleared
(`signoff sim signoff/aurbit.toml trim_step --corner fast_hot`, folders
lead.ts.fh and lead.ts.fh2): nand_dnl_min -0.189 both times, every large carry
stepping forward (15/16 1.23, 31/32 1.26, 63/64 1.31, -17/-16 1.33,
-33/-32 1.26, -65/-64 1.30 LSB), mean step 84.9 nA. What made the earlier
run's carries step backwards was not established (the bench code changed
between the two; the circuit did not). monotonic_nand is met on the schematic
at the three corners in these runs; the row is watched in CI.
