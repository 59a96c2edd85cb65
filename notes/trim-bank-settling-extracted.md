# Trim bank: the extracted bank settles about six times slower than its schematic

**What failed.** trim_step's settle transient (no clock, latch_nand's bank,
tt) gave 134 us on the drawn core extracted against 21.5 us on the schematic
(96 / 25 us against 24.4 / 6.9 us at slow_cold and fast_hot). The README
explained it by vu: the switched gates lift vu close to VVDD after a step and
only the unit-bias sink's 0.25 uA brings it back. That is not what sets the
figure.

**Runs.** By hand, tools/latchsim.py's settle deck (latch_nand with the real
header, bias, clkbuf, trim_decode and its bank; CK held in reset; the word
stepped through 1 kohm), tt, the netlists of `signoff sim ... --corner tt` with
and without `--schematic`, largest step 3 ns, 150 us after each step; vu, VC,
the sum nodes sa and sb, GA, GB, the gate lines ga6, gb6, gb7 and both
pull-downs' currents saved. Figures schematic / extracted.

Step -128 -> 127 (side B falls from 128 units to none):
- vu: 1.13 / 1.20 V at 0.1 us, back to 0.867 / 0.865 V by 1 us: the same on
  both, and back within about 1 us. Side A (127.5 units, 2384 nA) is within
  1 % of a unit by 3.9 us on the schematic (vu's recovery).
- sb (side B's sum node, the mirror input's cascode drain): on the schematic
  it falls from 0.63 V to 0 V within 0.1 us; GB follows to 0 V by 0.3 us and
  XMPDB's current is at its leakage level (0.15 nA) from then on. Extracted, sb
  falls only to 0.41 V at 0.1 us, 0.34 V at 1 us, 0.29 V at 20 us, 0.23 V at
  149 us; GB sits one follower Vgs below it (0.105, 0.066, 0.028 V) and XMPDB's
  current creeps down: 3.29 nA at 1 us, 1.14 at 20 us, 0.75 at 40, 0.50 at 80,
  0.36 at 149 us, against a tolerance of 0.19 nA (1 % of 18.7 nA).

**Cause.** The sum node's capacitance. Extracted, sa and sb carry 400 fF each of
wiring (build/pex/trim_bank.spice, the C lines: sb to gb6 82 fF, to sa 77 fF,
to vu 76 fF, to ga6 37 fF, to VVDD 36 fF, to the other gate lines the rest:
the drain lines run the length of the unit array beside the gate lines), on top
of the units' drain junctions and overlaps, about 0.1 pF on the schematic. GA,
GB carry 5 fF of wiring, vu 350 fF beside the units' gates (several pF), VC
84 fF: only sa and sb change by a large factor.

When a side's units switch off, the mirror input XMD still carries the old
current until its gate line falls; the gate line is a source follower's output
whose 80 nA sink slews it at about 4 V/us. On the schematic, sb's small
capacitance lets XMD discharge it to 0 V before GB has moved far: the node
overshoots, XMD is cut off at once, and the side sits at leakage within
0.3 us. With five times the capacitance sb falls no faster than the follower
can lower GB, so sb and GB come down together and the side's current decays
through XMD in weak inversion, where dV/dt = -I / C and I grows as
exp(V / n U_T): I(t) = C n U_T / t, a 1/t tail, not an exponential. It
reaches a tolerance delta after t = C n U_T / delta, independent of where the
step started. Fitted on the extracted run, I(t) - I_final = K / t with
K = 23 nA us at the pull-down (1.2 times the mirror input) gives C = 0.54 pF
with n U_T = 35 mV, and 23 / 0.19 = 120 us: trim_step's 134 us. The same
tail on the schematic's sum node, about 0.1 pF, would give about 21 us, the
schematic's figure; that it came from the -1 -> 0 step (B7 alone: one unit,
too little current to overshoot the node) is inferred, not run: the -1 -> 0
hand runs (schematic, extracted, and extracted with sa's and sb's wiring
capacitors removed) were set up and not run for lack of time.

Two more things the old figure hid: its final value was the segment's end,
which on a 1/t tail is still off (0.36 nA at 149 us against about 0.2 nA),
so it read short; and vu is not the cause (back within about 1 us in both).

**Fix (proposed, not made).** Nothing is wrongly connected: the circuit is
left as it is. The tail comes from a mirror input that is allowed to fall to
leakage. Keep a standing current in each side's mirror input, the same on both
sides so the trim is unchanged (side A keeps its half unit more): for instance
one permanent unit on each side. The tail then ends exponentially with
tau = C n U_T / I_min, about 1.3 us for 0.54 pF at one unit (15 nA), and 1 %
of a unit within about (1 + ln 100) tau, 7 us. Cost: two units a bank, about
0.07 uW for both banks; one more unit's mismatch a side (3 % of a unit). It
shifts each pull-down's current at every code by one unit, so the latches'
operating point, the mirror's gain at small codes (Trim rule 3) and the
trim_step, flip and memory rows must be run again. Shortening or shielding the
drain lines in layout/core.py helps less: a shield turns coupling into
capacitance to a rail, and the drain line must reach every unit.

Also seen: in the clocked macro the settled pull-down currents are not the
operating point's. A 1 us hand run at tt (extracted, NAND at -128): XMPDB
carried 2391 nA at the operating point and 2361 nA from the first clock period
on, 1.6 units less (one unit 18.7 nA), read 0.5 ns before each NAND firing;
the cause was not analysed. If it is the clock, a bench that runs the bank
unclocked sits that far from the macro's state (design review R31, R36).

Measured in the clocked macro by `make settle` (docs/settling.md).
