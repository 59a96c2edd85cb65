# latch_nand: trim units that switch their drains trim by charge, not current

What failed: the first latch_nand put each unit's enable switch in series with
its sink (first at the VSS end, then on top next to t). With the switch at the
VSS end, codes -128 and +127 gave the same balance injection (within 6 nA): the
trim did nothing. With the switch on top, one code step moved the balance by
about 176 nA, and the permanent half unit weighed as much as a whole unit.
A tail of W=17u L=1u had also left the tail in triode at the saddle (t at 40 mV).

Cause: at the firing edge node t steps from 0 V to about 0.09 V. A unit whose
drain or inner stack nodes are switched draws a charge C x 0.09 V at every
firing, tens of aC, against the ~10 aC that 19 nA moves in the half nanosecond
in which the latch decides. With the switch at the bottom an off unit's stack
charged through its own sink and drew about the on-current; with the switch on
top an on unit's stack added its whole capacitance. The wide tail carried
13.5 uA (narrow-width effect against the 1u/1u reference), more than the cross
pair passes at the saddle.

Fix: units keep their drains on t at every code and the enable switches the
unit's gate between VBN and VSS (minimum NMOS pass and clamp, an inverter per
group). One step is then about 44 nA of balance injection at tt, monotonic, the
half unit about half. Tail W=6u. Sweep: /tmp runs of a latch-only deck with a
binary search of the injected current (codes -2..1 and +-64, +-128).

Still open: 44 nA is about 1.5 sigma of the latch's noise (sigma about 30 nA,
.noise at the saddle over 20 kHz..100 GHz through the DC transimpedance), where
the specification asks 0.2 to 0.35 sigma. Longer unit stacks made it worse
(L=4u devices: 196 nA a step): the on unit's channel charge moves with t's step
and grows with gate area. Listed in signoff/pending.

## Mid-rise half unit (R5, R12): tried, still open
What failed: the permanent half unit does not weigh half a unit in the firing
transient. Balance injection at tt (latch_nand alone, bench bias 0.3 uA into a
1u/1u diode, bisection to 6 nA): code 0 -44 nA, code -1 +3 nA, so the latch
sits on balance at code -1 and rests there (power bench: NOR latch 8 ns at -1).
Tried, each by the same bisection:
- half unit as two unit stacks in series on VBN (the committed cell): -44 / +3;
- half unit as a unit stack at half current, gate from a 2:1 replica (unit stack
  on VBN mirrored into a double-width diode stack): -44 / -3;
- every unit a single 0.15u/4u device, half unit the same on the replica gate:
  -167 / -20 (one step 146 nA);
- the side-A dummy of B7 removed: +3 / +50; the dummy cut to two devices:
  -44 / +3.
Cause: the step is charge-dominated. A stack's drain junction and first inner
node on t weigh about one step whether the stack is on or off, and the charge
that sets up an on stack's inner nodes at t's step does not scale with its
current (weak-inversion stack voltages are set by ratios and UT), so a stack
at half current still weighs a whole step.
Fix: none in this cut. A trim whose effect does not depend on t's step (for
instance units that are steered, not switched, so t's load is the same at
every code, or t held at its firing voltage in reset) is the next design
question; listed in signoff/pending.
