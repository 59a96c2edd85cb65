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

## Again with the drawn core (extracted latches and bank)

What failed: with the extracted latch_nand (steering pedestal added), the
macro bench's operating point failed at slow_cold for its first trim word
(NAND +127, NOR -128): "timestep too small", trouble with node en, the kit
load flip-flop's internal node at -nan. function_corners had no figure, and
the planted fault trim_sides_swapped went uncaught because the macro's
operating point failed at tt under the patch too. The power bench's
full-scale case had failed the same way earlier (node en).

Cause: the NAND latch, in reset at t = 0 (CLK low), had no starting point;
with the extracted node capacitances and the pedestal the Newton iteration
wandered between its two outputs.

Fix: a .nodeset of the NAND latch's outputs at VDD (its reset state) beside
the NOR one, in benches/macro.sp and benches/power.sp. The slow_cold
operating point of the failing word then converged (ngspice .op by hand), and
`signoff sim signoff/aurbit.toml macro` ran both trim words at tt, slow_cold
and fast_hot with 2 bits a cycle and no stream errors. A nodeset of VVDD, VBN
and VBP had also converged by hand; the latch's own reset state was kept
since it is what the circuit holds at t = 0.
