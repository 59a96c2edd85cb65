# bias: core ratios thrown off by narrow-width offset and DIBL

What failed: with XM4 drawn as one W=16u L=1u device against the W=1u L=1u
diode XM3, VX came out at 135 mV at tt instead of the about 85 mV that EKV
gives for K = 16, and the unit current was 4x the target. After that, with
equal PMOS mirror devices, the PMOS W=1u L=1u load on VBP carried only 0.82x
the current of the NMOS load on VBN (both at 0.4 V), whatever the PMOS width.

Cause: a 16u-wide device has a lower threshold than a 1u-wide one (a
constant, not PTAT, term in VX). The L=1u devices of the kit have large DIBL
(NMOS drain current +-15 % over VDS 0.2 to 0.6 V): XMP1 sits at VSD near
1 V against the diode's 0.4 V, and XM4 at VDS near 0.7 V against XM3's
0.25 V, so both the K ratio and the mirror ratio move with VDS.

Fix: XM4 is 16 units of the XM3 device (m=16, W=1u L=1u each); XMP1 has
L=1.3u, which makes the VBN and VBP loads equal (0.30 / 0.32 uA at tt); the
current was then set by the length of XM1 (4.3u) from .op runs. What is left:
the unit current moves about 70 %/V with VVDD at tt (0.277 to 0.328 uA from
1.08 to 1.32 V) through the DIBL of XM4; a cascode on XM4 would cut it.
