# trim_bank drawn: VC lifted by vu at power-up, the start-up device defeated

**What failed.** The macro on the drawn core (signoff/extracted.toml), startup
bench at slow_cold: after EN rises, latch_nand decides 0 at every cycle with
its trim at +127, and no wake-up shows in the 2 us record. On the schematic it
woke at cycle 2.

**Cause.** Hand run of the bench's deck with VC, vu, the gate lines and the
start-up node saved: 50 ns after EN, VC is already at 0.58 V and the start-up
node st at 0, so the start-up device that pulls vu down while VC is low never
acts; vu then falls only on the unit-bias sink's current (0.99 V at EN + 50 ns,
0.79 V at EN + 2 us) and the units stay off. VC was lifted by vu itself: the
extraction gives 150 fF from VC to vu (their bus lines and Metal4 joins side by
side over the whole array, and their strip and channel tracks), against about
140 fF from VC to VSS (the 9 x 9 um MIM and wiring), and vu jumps with VVDD at
power-up through the units' gate-source capacitance.

**Fix.** (1) VC's bus line and join moved outermost, six pitches beyond
gb7's: VC to vu 89 fF, still enough (the same failure, `signoff sim
signoff/extracted.toml startup --corner slow_cold`). (2) The rest ran on Metal2
tracks: in the strip and in the two channels that reach XMVCP's units, VC had
track 0 and vu track 1 over about 150 um each. bank_pack now gives VC track 0
alone with track 1 left empty: VC to vu 29 fF (VC to VSS about 140 fF). The
same run then wakes at cycle 3 (220 ns after EN), bias_ratio 1.0155. The bank
is 0.42 um taller.
