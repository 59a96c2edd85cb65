# latch_nand layout: decision nodes on long channel tracks made the macro miss its decision time

Check: the macro's decision bench with latch_nand extracted (signoff/aurbit.toml
with the layout, slow_cold), benches/latch_nand_alone.sp (signoff/latch_nand.toml),
and the extracted netlist's capacitances (`signoff extract`).

**What failed.** The first drawing (21.1 x 14.3 um) passed DRC, LVS and its
row, but in the macro the NAND decision time at slow_cold was 4.51 ns against
the locked 4 ns (schematic 3.40 ns). X and Y carried 3.92 and 3.89 fF of
wiring (the schematic assumed 0.75 fF): 1.24 fF to VSS, 0.72 fF X to Y,
0.47 fF to VVDD, 0.37 fF to VC, 0.36 fF to CK. d1 carried 2.0 fF, pa 2.2 fF,
d1p 2.2 fF. Alone at tt, td_ns was 1.98 ns against 1.42 ns on the schematic.

**Cause.** The tails, one 7u finger each (fingers carry less current in this
kit), stood upright, so the NMOS row was 7 um deep and every node left it on a
Metal1 stub into a channel of eight Metal2 tracks: X and Y each ran a 10 um
track beside VC, CK, d1, GA and over the rails' reach, and the first inverter's
d1, d1p and the steering node pa each had a track of their own.

**Fix.** Redrawn like a six-transistor memory cell, as latch_nor was
(16.5 x 8.8 um, 146 um2):
- The tails lie on their side under everything (W along x, one VBN gate
  across both); their drain tx is uncontacted diffusion that rises as a 0.6 um
  leg into XMNX's source, and XMCX is a horizontal CK bar across that leg.
- The small NMOS devices sit in one row against a 0.86 um gap, the PMOS row on
  the other side. Each cross pair's gates are one vertical poly line; X is a
  straight Metal1 strap from the NMOS to the PMOS drain; the gap holds only the
  nodes' arms (X out to the first inverter's gate line, in to the other side's
  gate line, twisted at the axis as in latch_nor). The first inverter's PMOS
  stack is two strips on one gate line X, d1p one diffusion between them, so
  XMD1P1's gate needs no bridge.
- Everything else is under the NMOS row, away from X and Y: the GA, VC, CK and
  CKB pads, XMSVA (pa on a Metal1 strap), VC and CKB on Metal2. CK's XMSXA line
  runs down in poly into XMCX's bar; the PMOS CK gates are padded above their
  row, fed by Metal3 up both outer edges.
- Y's Metal2 hop sees Metal2 some um away more than X's Metal1 jog does. With
  the PMOS CK pads joined by a Metal2 line 2 um above the hop, Y carried 0.129 fF
  to CK and X 0.108 fF, and the macro's decision bench at slow_cold found the
  NAND flip pair near code -8 instead of -1. By hand (the bench's stimulus with
  equal gate-line currents, then a step each way), that 0.021 fF alone moved the
  balance by about 40 nA: CK's rising edge kicks Y up more than X, so X falls
  first. The PMOS CK lines now run into one poly bar above the row, contacted
  only at the outer edges where CK comes up on Metal3: X 0.102 fF, Y 0.101 fF,
  and the hand balance sequence decides cycle by cycle as the schematic does.
- X's jog was lengthened (0.65 um down, 0.48 um up) until X's and Y's totals
  agree.

Wiring now: X 1.971 fF, Y 1.974 fF; X to Y 0.688 fF; X to CK 0.102 fF (Y 0.101);
every coupling of X within 0.025 fF of its mirror on Y (the largest: VC, a DC
node, 0.038 against 0.063 fF). d1 0.62 fF, pa 0.49 fF, d1p 0.02 fF, tx 0.15 fF.
Alone, td_ns is 1.62 / 2.23 / 1.88 ns at tt / slow_cold / fast_hot, against
1.42 / 1.94 / 1.69 ns on the schematic.

**Still open.** X to Y, 0.69 fF, from the twisted inner arms running side by
side; the hop's extra 0.025 fF to VC on Y, balanced in the total by VSS, VVDD
and nx on X's jog, not coupling by coupling.
