# settle: the clocked macro stops at CLK rises, every few microseconds

What failed: `make settle`'s runs (tools/settle.py, gear, reltol 1e-4, largest
step 4 ns, gmin 1e-10) stopped on "Timestep too small ... timestep = 5e-21:
trouble with node tn7" again and again. The record's runs of 2026-12-25 (the
three corners at once, each run starting anew after a stop with reltol 0.9e-4,
0.8e-4, 1.1e-4, 0.7e-4, 1.2e-4, 0.6e-4 in turn; the stops are deterministic,
an earlier launch stopped at the same instants):

| corner, run | stops (us after t = 0) | end |
|---|---|---|
| tt, t1 (190 us) | 2.87, 10.82, 11.27, 2.77, 18.47, 4.07, 15.47 | failed: stalled past its six restarts |
| tt, t2 (190 us) | 15.62, 17.42 | stopped by hand at 15:29 UTC, after t1 had failed, for the session's time |
| slow_cold, t1 (150 us) | 10.37, 10.92, 4.72, 39.77, 2.47, 12.67, 10.37 | failed: stalled past its six restarts |
| slow_cold, t2 (150 us) | 10.92, 12.42, 15.62, 15.62, 13.12 | stopped by hand at 15:29 UTC, as tt's t2 |
| fast_hot, t1 (60 us) | 10.67 | ran through after one restart |
| fast_hot, t2 (60 us) | none | ran through |
| fast_hot, r1 (35 us) | none | ran through |
| fast_hot, r2 (35 us) | 17.42, 17.82, 16.42, 16.02 | stopped by hand at 16:28 UTC on its fifth try, for the session's time |

With a stop every 2.5 to 40 us, a t run at tt or slow_cold cannot finish
within the bench's six restarts; at fast_hot three of the four runs ran
through, and the fourth stopped four times between 16 and 18 us. The three corners ran at once, each by the command and log format of `tools/settle.py record`, and the record was written by `record --no-run` from their folders. In the
record (docs/settling.md) a run stopped by hand shows as 'ngspice ... ended
before @@latchsimN'. In those runs, in an old trim_step rerun at
tt for the search comparison, the bank's own settling transient stopped in
the same way (400.7 us, node en).

Hand runs (t1's deck at tt, to 25 us, one ngspice each, 2026-12-25):

| deck | stopped at | CPU |
|---|---|---|
| with macro.sp's nodeset of the supply and bias lines | 18.42 us | 975 s |
| the same and `itl4=100` | 18.42 us | 987 s |
| the same with method=trap | 2.42 us | 121 s |
| the same as the first with the largest step 0.25 ns (not 4 ns) | 0.772 us | 108 s |
| the same as the first with the largest step 1 ns | ran through 25 us | 1497 s |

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
sooner, 1 ns ran through 25 us: one run each, which says little when the stops come
every 2.5 to 40 us), not the integration method, not Newton's iteration limit. The macro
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
