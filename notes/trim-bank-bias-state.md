# Trim bank: VC and the gate lines in the macro and in the command benches

**What was seen.** trim_bank's comment gave VC 0.66 V in latchsim's circuit at
code 0 and 0.89 V in the startup deck at tt, not explained (design review R31).
The bias-state rule (architecture, Conventions) asks every bench that measures
the trim, an offset or the noise to run the bank within 1 % (unit and
pull-down currents) and 10 mV (VC) of the macro bench's settled state.

**VC: no second state.** Hand runs at tt on the drawn core extracted:
- The macro bench's operating point (trims +127/-128): VC 0.6596 V in both banks;
  latchsim's firing and saddle operating points at code 0: 0.6601 and 0.6597 V.
- The startup deck's circuit (both trims +127) run on to EN + 30 us, VC, vu, st,
  sn and the gate lines saved: the start-up holds vu low (the units conducting
  hard) until VC passes its trip and sn reads high; vu then returns on the
  16-unit diode XMUBP alone against the gates of every enabled unit (about 150
  at +127), about 1.5 us a time constant, so the four VC units carry more than
  their share for microseconds. VC: 0.81 V at EN + 0.9 us, 0.727 V at EN + 2.1
  us (the deck's record ends there), 0.672 V at 4 us, 0.661 V from 10 us on
  (NOR bank 0.660 V). vu reaches 0.8656 V, the operating point's.
- So the 0.89 V was a snapshot of a bank still settling after the start-up (not
  reproduced on this design: 0.727 V at the record's end), not a second state
  of the long diodes, not leakage, and not latch_nand's cascode (its gates load
  VC with capacitance only: the two banks' VC differ by 1 mV in the clocked
  macro). The startup bench's own figures (wake cycle, bias ratio) are not
  affected: they are read from the bits and the bias reference.
- The off side's gate line (side B at +127) comes down on leakage alone: GB
  0.154 V at EN + 0.9 us, 0.061 V at EN + 30 us and still falling, against about
  0.01 V at the operating point.

**Currents: the clocked macro is not the operating point.** `make biasstate`
(tools/biasstate.py) runs the macro bench's circuit at codes 0 and -1 for 30
periods from its operating point and samples 1 ns before each latch's firing
edge; the command benches' states are latchsim's operating points. Table: the
trim bank's bias state (generated; design review R31). At tt and fast_hot:
- VC within 1.6 mV and the unit current within 0.92 % in every state: met.
- latch_nand's pull-downs: -1.3 to +1.6 % (firing state) and -1.8 to +0.9 %
  (saddle state) at tt and fast_hot: at or just past 1 %.
- latch_nor's mirror inputs (its pull-downs carry nothing in reset): the
  benches' states are 3.9 to 6.5 % below the macro's at the firing. In the
  macro the NOR's gate line GA sits 1.5 to 2.2 mV above its DC level at the
  firing (141.97 against 139.80 mV at tt, code 0): each clock edge kicks the
  gate lines by several mV (likely the outputs' swing through the pull-downs'
  gate-drain capacitance and VVDD's dip through the sum node's junctions; not
  separated by a run), the follower
  restores them fast one way and its 80 nA sink slowly the other, and the loop
  settles at a baseline where the kicks' average, not the DC point, satisfies
  the mirror. The baseline builds over about ten periods from the operating
  point (GA 149.5, 147.3, 144.4, 142.7, 142.2 mV at the firings of periods 1, 3,
  5, 8, 11), so a firing transient that starts from the operating point, as
  every firing of flip, trim_step, memory and decision does, misses it.
- The macro is still drifting at 3 us: VC +1 mV and the pull-downs up to 0.8 %
  over the last microsecond (the table's drift).
- slow_cold: the macro deck's operating point at code -1 failed ('timestep too
  small' at the transient's first point, node en): not measured.

**Fix.** VC: trim_bank's comment now gives the cause; no circuit change. The
currents: not fixed. A static operating point cannot hold the clocked
baseline, and starting each firing from a clocked pre-run at its code (about
1 us, ten periods, per code) would multiply the benches' cost by about twenty
against CI's budget (R28). The cause is the gate line's asymmetric drive, the
circuit work scheduled for the NOR (its pull-down under a cascode and steered
like the NAND's, R30, R37), which should also remove the baseline shift; until
then the NOR's trim at the firing in the macro is about 4 to 6.5 % stronger than
trim_step and flip measure (step/sigma 0.250 would be about 0.26 at tt, 0.296
about 0.31 at fast_hot, inside 0.35).
