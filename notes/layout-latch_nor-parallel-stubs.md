# latch_nor layout: parallel Metal1 stubs loaded the decision nodes

Bench: benches/latch_nor_alone.sp (signoff/latch_nor.toml), extracted netlist
(parasitics "c"); capacitances read from signoff's extracted netlist; tdec_ns
is the falling CK edge to D at 50 % in the six firings that give D = 1.

**What failed.** The first drawing (an 8-track channel: GB, X, Y, dn, D, VBP,
CK, tx; strips spaced with mos_strip's fit, so a contact and the next gate sit
0.4 um apart; narrow strips centred in their rows) passed DRC, LVS and the row
(12 of 12 decisions at every corner). But X carried 7.7 fF of wiring, 3.1 fF
of it to Y, and tdec_ns at tt was 2.35 ns against 1.36 ns on the schematic.

**Cause.** Metal1 stubs of different nets on columns 0.4 um apart (0.19 um
gap) running side by side for 1.5 to 3 um: the PMOS drain X beside the PMOS
gate Y, the NMOS drain X beside the NMOS gate Y, the inverter's gate X beside
its drain dn. A hand Magic run on one 1u/0.4u NMOS with its drain and gate
stubs about 3 um long gave 0.48 fF between them at 0.19 um and 0.20 fF at
0.39 um, against 0.005 fF with short stubs: about 0.17 fF/um at the smaller
gap. Every X column also crossed the whole channel (eight tracks, 5.9 um
between the rows). Moving the X and Y tracks apart alone changed little
(X-Y 3.13 to 3.08 fF with one empty pitch between them).

**Fix.** The cross pairs' strips spaced by the old rule (3 units: X and Y
columns 0.39 um apart); the tails drawn with their gates up, tx and VBP on
two tracks above the PMOS row; no tracks for GB (a short stub for its port)
or D (one Metal1 column from NMOS to PMOS); narrow strips against the channel
edge; channel tracks X, dn, Y, CK bottom up (dn and en keep off the axis, so
the X and Y tracks are two pitches apart where both run). The channel is 3.1
um high. X carries 4.4 fF (Y 1.0, VSS 1.0, dn 1.0, CK 0.8); tdec_ns at tt is
1.89 ns (slow_cold 2.57, fast_hot 1.99; schematic 1.36, 1.80, 1.51).

**Still open.** Hand runs at tt on the extracted netlist with capacitor groups
left out: no wiring at all 1.08 ns, no capacitor on X or Y 1.12 ns, no X-Y
capacitor 1.74 ns, no CK capacitor 1.64 ns, no tx/ty capacitor 2.03 ns
(their charge helps). The remaining X wiring costs about 0.8 ns in this bench
(large imbalance, 3.6 uA tails); the macro's schematic carries 0.75 fF of
estimated wire on each of XR and YR.
