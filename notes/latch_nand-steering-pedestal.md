# latch_nand drawn: the units near code 0 reached X too late (a pedestal on the steering node)

**What failed.** trim_step on the macro with the drawn core (`signoff sim`,
2026-12-25, latch_nand's second drawing): the -1/0 pair's transient step was
0.51 of its DC step at tt, 0.07 at slow_cold and 0.68 at fast_hot (tdc_nand;
the schematic gave 0.69 / 0.34 / 1.06), monotonic_nand came to -0.91 LSB at
slow_cold (limit -1), and the decision bench at slow_cold gave 4.08 ns against
4 ns: the NAND's flip pair (-2/-1) was 2.3 nA apart in the firing where its DC
step is 12.5 nA, so each code of the pair sits closer to balance than the
trim's step would put it.

**Cause.** The firing deck by hand at slow_cold, codes 0 and -1, node pa (the
steering pair's common node, above the cascode XMKA) saved: in reset pa sits at
0.594 V; the rising CK edge kicks it to 0.687 V 0.5 ns after the edge, the
falling CKB brings it back to 0.634 V at 0.7 ns, and it then creeps towards its
firing value (0.62 V) on whatever current leaves it, which near code 0 is the
trim's own one or two units (8 to 30 nA): 60 mV on the node's 2 to 3 fF (an
estimate from the extraction's wiring and the junctions) is 0.1 to 0.2 fC, some
10 ns at 16 nA, longer than the decision. Until then the steering device XMSXA is
nearly off and the unit's current charges pa instead of reaching X. Side B at
code 0 carries no unit at all (GB 58 mV) and sat at 0.758 V.

**Trials** (tools/latchsim's firing and DC decks on copies of the extracted
netlist; transient-to-DC ratio of the pairs, bisection to 1 nA):

| pa, pb sink | slow_cold -1/0, -2/-1 | tt -1/0, 63/64 | sigma (slow_cold, tt) |
|---|---|---|---|
| none | 0.17, 0.14 | 0.40, 1.00 | 52.2, 66.1 nA |
| ideal 50 nA | 0.27, 0.31 | | 52.7 |
| ideal 150 nA | 0.69, 0.70 | | 53.7 |
| NMOS 2u/1u on VBN (0.55 uA at slow_cold) | 0.90, 0.85 | 0.84, 0.95 | 58.4, 73.7 |
| NMOS 3u/1u | 0.87, 0.92 | | 62.9 |
| NMOS 4u/2u | 0.87, 0.87 | 0.76, 0.92 | 68.3, 81.0 |
| NMOS 5u/1u | 0.88, 0.93 | | 73.8 |

**Fix.** XMQA and XMQB, 2u/1u on VBN, from pa and pb to VSS (0.78 / 0.55 /
1.01 uA at tt / slow_cold / fast_hot, .op at VDS 0.6 V): a pedestal steered
with the trim current, to VVDD in reset and into the output in the firing. It
is the same on both sides, so it adds no trim; its mismatch adds to the offset
and its noise to sigma (+11 % at tt); it costs about 1.9 uW at tt. A pull-down
with nothing in series would not need it (Trim rule 1), but latch_nand's outputs
are high in reset and the steering pair is there for R22 and R23.

**Layout.** The pedestals lie like the tails on the VBN bar beyond its pad
(latch_nand 20.24 um wide, was 16.50). Their drain lines first ran on Metal2
0.22 um under the CKB track, which crosses the Y side only: pb took 1.26 fF
from CKB against pa's 0.26 fF, and the drawn latch decided 0 in all twelve
firings of its own row (latch_alone_decisions 6 of 12; the schematic 12 of 12).
The lines now run along the middle of the VBN bar and the CKB track runs on
over the X side to the same length: CKB to pa and to pb 0.377 fF each.
