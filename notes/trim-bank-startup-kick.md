# Trim bank: VVDD's edge kicked VC past the start-up's trip

**What failed.** `make crossings` on the drawn core (commit 8bbc390's design):
the startup bench at slow_cold_hv (ss, -20 C, 1.32 V) showed no wake-up in its
record. With both trims at +127, the NOR latch decided 0 for 19 of the 20
cycles after EN rose. The same bench in the signoff run woke at cycle 9 at tt,
3 at slow_cold and 2 at fast_hot: a spread too wide to be the circuit's own
timing.

**Cause.** A hand run of the bench's deck (signoff's run folder copied, the
NOR bank's nodes saved, record to EN + 4 us):
- 10 ns after EN, VC was already 0.44 V at slow_cold_hv (0.36 V at tt, 0.31 V
  at slow_cold). VVDD's edge lifts it through vu's wiring (29 fF), the start-up
  inverter's 10 um PMOS gate and the units' drains, against about 140 fF to VSS.
- The start-up inverter (trip about 0.3 V) read that as "units running". st
  stayed low and the start-up device never acted.
- vu then fell only on the 0.25 uA unit-bias sink, about 50 mV/us (1.24 V at
  EN + 10 ns, 0.98 V at EN + 2 us). The units, cascodes and gate lines stayed
  wrong until then: both gate lines at 0.7 V, and the NOR's pull-downs held its
  outputs.
- At slow_cold the kick was near the trip, so the start-up still acted there.
  That is the spread over the corners.

**Attempts (hand runs of the startup deck on the extracted bank, netlist
edited; wake cycle at tt / slow_cold / fast_hot / slow_cold_hv):**
1. As drawn: 9 / 3 / 2 / past 19.
2. The inverter's input moved from VC to a sense node sn, a 1u/1u PMOS on vu
   against a 0.15u/10u sink on VBN: 5 / past 13 / 3 / 8. sn has a DC path both
   ways, so the kick does not hold it. But the start-up now stopped as soon as
   vu reached its working level, and VC then climbed on four units' current
   alone (0.32 to 0.38 V over 0.8 us at slow_cold).
3. st as the NAND of both senses: st is high while VC is below the trip or
   while sn is low. Hand runs woke at cycle 3 at all four corners. The start-up
   held vu below its working level until both senses read high, and VC reached
   0.76 V within 0.2 us at slow_cold_hv.

**Fix.** Attempt 3 in cells/trim_bank.spice:
- XMSTP2 in parallel with XMSTP.
- XMSTN2 in series with XMSTN, both 0.5u/0.4u; 0.4u, not 0.5u, so two series
  gates fit the strip's 0.6 um gate pitch (Gat.b).
- The sense pair XMSNP / XMSNN.

Drawn in the bank's centre strip: LVS matched, DRC clean, rules 0 violations.
The startup bench's figures on the redrawn bank are in the README. The sense
branch draws the sink's few nA.
