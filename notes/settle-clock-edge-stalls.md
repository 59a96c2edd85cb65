# settle: the clocked macro stops at CLK rises, every few microseconds

What failed: `make settle`'s runs (tools/settle.py, gear, reltol 1e-4, largest
step 4 ns, gmin 1e-10) stopped on "Timestep too small ... timestep = 5e-21:
trouble with node tn7" again and again. In the runs of 2026-12-25 at tt the
t1 run stopped at 2.87, 10.82, 11.27 and 2.77 us, each time after starting
anew with another reltol (0.9e-4, 0.8e-4, 1.1e-4); t2 at 15.6 and 17.4 us;
slow_cold and fast_hot the same way, between 4.7 and 12.4 us. A t run is
1900 periods (190 us) at tt, so with a stop every 3 to 18 us it cannot finish
within the bench's six restarts. In those runs, in an old trim_step rerun at
tt for the search comparison, the bank's own settling transient stopped in
the same way (400.7 us, node en).

Hand runs (t1's deck at tt, to 25 us, one ngspice each, 2026-12-25):

| deck | stopped at | CPU |
|---|---|---|
| with macro.sp's nodeset of the supply and bias lines | 18.42 us | 975 s |
| the same and `itl4=100` | 18.42 us | 987 s |
| the same with method=trap | 2.42 us | 121 s |
| the same as the first with the largest step 0.25 ns (not 4 ns) | 0.772 us | 108 s |

The gear and trap stops lie on a CLK rise (20 + k x 100 ns exactly), a
breakpoint of the PULSE source; the stop at a 0.25 ns largest step, 1.86 ns
after a CLK fall, as the bench's first stop at tt (2.87186 us): inside a
firing of latch_nor, and a step cap did not avoid it. The node named is tn7 in every run: the first
node of the deck that no source sets (with EN through 1 kohm it was en), which
suggests the solution failed everywhere at once rather than at that node. The
nodeset did not help the operating point either: dynamic gmin, true gmin and
source stepping all failed and ngspice's transient operating point was used.
Cost: about 0.9 CPU-minutes per simulated microsecond (975 s for 18.4 us, beside other runs), so a t run at tt
is some 3 CPU-hours even without a stop.

Cause: not found. Not the largest step alone (0.25 ns everywhere stopped
sooner), not the integration method, not Newton's iteration limit. The macro
bench, with the same reltol and a 0.1 ns cap near every edge, runs its 500 ns
records through; its records are 40 times shorter than a t run.

The last accepted point before the 0.25 ns run's stop (every node and
branch written by `wrdata all`, 1807 vectors, hand run): no NaN, no node
outside -0.3 to 1.6 V; tn7 at its source's level. What moves in the last 0.75
ns is latch_nor regenerating (its YR from 0.357 to 0.429 V, the inner nodes
px, tx, py, ty by 0.06 to 0.08 V) and latch_nand's nx. So the solver fails to
take any step, down to 3e-22 s, from a state that looks sane: a singular
Jacobian or a discontinuity in a device's evaluation at that state, rather
than a runaway node.

Fix: not made. Next: from that point (two CPU-minutes to reach), print the
Newton iterates of the failing step (which device's current or charge jumps),
and try the same deck with the latches as schematics, to see whether the
extraction's parasitic nodes take part. The record of 2026-12-25 (docs/settling.md)
holds the failed runs; design review R36 stays open, and the tester's wait
stays on the bank's unclocked extracted figures (README).
