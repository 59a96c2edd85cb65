# latch_nand layout: a long d1 slowed the first inverter

Bench: benches/latch_nand_alone.sp, tt, extracted; hand runs of the schematic
with capacitors added.

**What failed.** With the steering switch XMSVA and XMD1R between the first
inverter and the second, d1 (the output of the weak stacked first inverter) ran
3.8 um of track to the second inverter's gate: 2.3 fF of wiring. X crossed
0.6 V 0.19 ns later than in the schematic, but d1 crossed 0.6 V 0.54 ns later.

**Cause.** The first inverter's PMOS stack (2 x 0.15u) is weak by design (its low
trip point); on the schematic 1 fF more on d1 and e1 costs 125 ps at D, 1 fF on
pa and pb 45 ps.

**Fix.** XMSVA and XMD1R were narrowed to the five columns next to the first
inverter (XMSVA's VVDD riser lands on XMD1R's VVDD contact), so the second
inverter's gate line is 12 columns from d1 instead of 19: d1 on one Metal1
column and 2.4 um of track, 2.0 fF; D at 1.99 ns (schematic 1.42 ns). Putting the
inverters right beside the first instead (1 um of track, 1.95 fF) made the pa
track run 5 um across the D column, and on the Y side across the CKB column
(0.2 fF more from pb to CKB than from pa), so it was not kept.
