# memory bench: the firing's numerical scatter is as large as the limit

What failed: the memory row (design review R19) allows 0.05 sigma between the
second firing's balance after a forced 0 and after a forced 1: 2 to 3 nA at tt
(sigma 58 nA NAND, 39 nA NOR). The firing deck's reltol 1e-4 moves a decision
by a few nA near balance (notes/latchbench-trim-speed.md). By hand at tt,
latch_nand, code -1, the memory deck (tools/memory.py) at reltol 1e-4 put the
balance after a forced 1 between 3 and 6 nA; at reltol 1e-6 it lay between
-1.0 and -0.5 nA, and at 1e-7 between -1.25 and -0.25 nA. So reltol 1e-4 is
off by 4 to 6 nA here, more than the limit.

Cause: the transient's step control (reltol 1e-4) sets where near balance the
latch tips, as in trim_step; two firings add the first one's history to it.

Fix: the memory deck runs at reltol 1e-6 with ngspice's own step control (a
20 ps cap on the step was also considered: about 7600 steps a run, too slow
for the bench's budget). Checked: reltol 1e-6 and 1e-7 agree to within their
0.5 nA scan; a 0.5 nA scan at 1e-6 (after a 1: -2.5 to -0.5 nA) decided
monotonically. Each balance is bisected to 0.015 sigma (under 1 nA at tt),
and the two brackets' widths over sigma are printed (<l>_memory_res_sigma).
Cost: about 5 s a transient at tt against 2 s at 1e-4; 12 to 13 transients
a latch, 1.1 min wall and 2.1 CPU-minutes at tt for both latches.
