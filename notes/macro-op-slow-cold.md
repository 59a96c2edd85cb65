# macro bench: no operating point at slow_cold

What failed: `signoff sim signoff/aurbit.toml macro --corner slow_cold` stopped
before the transient: dynamic gmin, true gmin and source stepping all failed.
The same deck converged at tt and fast_hot, and every block converged alone at
slow_cold (ngspice .op of each block with its own sources). Taking any one
block out of the whole macro let the operating point converge, so no block
was wrong on its own.

Cause: convergence of the whole netlist at that corner (the NOR latch is also
bistable at t = 0, since it fires while CLK is low). A .nodeset of the NOR
latch's nodes alone, or of VVDD, VBN and VBP, did not help; itl1 = 1000,
itl6 = 200, gminsteps = 50 and reltol = 1e-3 did not either.

Fix: `.option rshunt=1e12` (1 Tohm from every node to ground, about 1 pA a
node, about 1 nA in all against the microamperes the macro bench and power
bench measure) plus the NOR latch .nodeset. The macro bench then gave 2 bits
per cycle at slow_cold. standby.sp and startup.sp do not use rshunt (their
nanoampere figures would feel it; their operating points converge without it).
