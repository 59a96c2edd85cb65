# gmid: Cgg from the PSP operating point leaves out the overlap

What failed: the first plan took Cgg from `@n.xm1.nsg13_lv_nmos[cgg]` (the
OSDI PSP instance's operating-point output). At tt, W/L = 1u/1u, VGS = 0.6 V,
VDS = 0.6 V it gives 7.61 fF, but the gate current of a 1 MHz ac run gives
8.85 fF.

Cause: PSP reports the intrinsic cgg and the overlaps separately (cgsol
0.63 fF, cgdol 0.60 fF); 7.61 + 0.63 + 0.60 = 8.84 fF, which matches the ac
figure. The intrinsic value alone would make fT and the gate load a driver sees
about 15 % too optimistic.

Fix: tools/gmid.py takes Cgg = -Im i(vg) / (2 pi f) at f = 1 MHz with 1 V ac
on the gate (all other terminals held by sources), and gm = -Re i(vd) from the
same run. gds still comes from the operating point (`[gds]`).
