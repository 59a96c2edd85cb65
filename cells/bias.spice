* bias: all-MOS self-biased current reference for the latch tails
*
* Ports: VBN VBP VVDD VSS
*   VBN  gate=drain of the NMOS diode XM3 (W=1u L=1u): tails and unit sinks
*        of latch_nand mirror from it.
*   VBP  gate=drain of the PMOS diode XMP2 (W=1u L=1u): tails of latch_nor
*        mirror from it.
*
* Core (no resistor, no amplifier): a weak-inversion MOS pair XM3/XM4 (1:16)
* makes a PTAT voltage VX at node X, and a self-cascode pair XM2/XM1 (same
* gate G) turns VX back into a current. With EKV, i = I/I_S the inversion
* coefficient, I_S = 2 n mu Cox UT^2 W/L, and G(i) = 2 ln(exp(sqrt(i)) - 1)
* the inverse of the forward current F(v) = ln^2(1 + exp(v/2)):
*   pair XM3 (S3, current I/M from XMP1) / XM4 (K S3, source at X, current
*   I from the diode XMP2):
*     VX/UT = G(i3) - G(M i3/K)                        [-> ln(K/M), weak inv.]
*   self-cascode, XM2 (S2) diode at G carries N I, XM1 (S1) carries (1+N) I:
*     i_r1 = N M i3 S3/S2,  i_f1 = i_r1 + (1+N) M i3 S3/S1
*     VX/UT = G(i_f1) - G(i_r1)
* Both sides are functions of i3 and size ratios only (K, M, N, S1/S3, S2/S3),
* so the loop fixes the inversion coefficient i3 and I = i3 * I_S(XM3): the
* current follows the specific current of the devices over process,
* supply and temperature, and I/gm of every device mirrored from it tracks
* UT. K = 16, M = 1.3 (by L), N = 1/2, S2 = 0.1, S1 = 0.5/4.3.
* The sizes were set with ngspice .op runs, not with the formula alone: the
* L=1u devices have large DIBL (drain current +-15 % over VDS 0.2..0.6 V), so
* the PMOS mirror ratio and K move with VDS; XMP1 has L=1.3u so that the
* VBN and VBP loads carry equal current at 0.4 V.
*
* Scaling: the unit current is set by one ratio, W1/L1 of XM1 (0.5u/4.3u).
* At tt the unit current goes about as (W1/L1)^1.6 (.op runs):
* L1 = 4.0u -> 0.34 uA, 4.3u -> 0.30 uA, 4.6u -> 0.27 uA (VBN load at 0.4 V).
* Nothing else needs to change.
*
* Key numbers (ngspice .op with VVDD = vdd: NMOS W=1u L=1u at VBN, VDS 0.4 V /
* PMOS W=1u L=1u at VBP, VSD 0.4 V; VVDD current of the block incl. start-up):
*   tt        tt 1.20 V  27 C : 0.30 / 0.32 uA, 0.74 uA, IC 0.40
*   slow_cold ss 1.08 V -20 C : 0.18 / 0.20 uA, 0.47 uA, IC about 0.35
*   fast_hot  ff 1.32 V  85 C : 0.44 / 0.44 uA, 1.13 uA, IC about 0.54
*   (IC of the W=1u L=1u NMOS load, from its gm/ID against the weak-inversion
*   value, ngspice DC sweeps at each corner.) NMOS load at VDS 0.2 / 0.6 V at tt:
*   0.25 / 0.35 uA. Start-up path in the working state: 3 nA at tt, 110 nA at
*   fast_hot (the leakage copy), 0.04 nA at slow_cold.
*   Supply: at tt 27 C the unit current moves 0.277 -> 0.328 uA from 1.08 to
*   1.32 V (about 70 %/V: DIBL of XM4, whose VDS follows VVDD).
*   Start-up (benches/startup_bias.sp, through header, 68 um^2 of tail gate on
*   VBN and on VBP): I(EN + 2 us)/I_settled = 1.004 tt, 1.016 slow_cold,
*   1.001 fast_hot. From the zero-current state in DC (VBP at VVDD, VBN and S
*   at 0 V, no ramp; hand runs) it runs within 5 us at tt, within 1 us at
*   fast_hot, and between 1 and 2 ms at slow_cold (the pull-up of S is a
*   20 pA leakage copy there).
*
* Start-up: node S high turns on XMS, which pulls VBP down, so every PMOS
* of the mirror drives current into VBN and G. XMSN (gate VBN) pulls S low
* once the reference runs. S is lifted by XC1 while VVDD ramps (fast start),
* and held up in DC by XMPU, a mirror of the leakage of XMLK (gate at VSS,
* 4x the width of XMSN at the same L): with VBN at 0 the pull-up is 4x the
* leakage of XMSN, so a reference left in the zero-current state starts in DC
* too; once VBN sits at its working level XMSN sinks far more than that
* leakage copy and S stays near 0. In the working state the start-up path
* draws only two leakage currents (nA at tt).

.subckt bias VBN VBP VVDD VSS

* --- PMOS mirror (VBP) ---
* VBP diode, W=1u L=1u: a W=1u L=1u PMOS on VBP carries the unit current
XMP2 VBP VBP VVDD VVDD sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* feeds the VBN diode; L 1.3u (not 1u) offsets the DIBL of the L=1u mirrors, so VBN and VBP loads get equal current at 0.4 V
XMP1 VBN VBP VVDD VVDD sg13_lv_pmos w=1u l=1.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* two units in series = W/2L: N = 1/2 of the current into the self-cascode diode XM2
XMP3A G VBP P3 VVDD sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP3B P3 VBP VVDD VVDD sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* --- NMOS core ---
* VBN diode; W=1u L=1u = the latch NMOS tail unit, IC about 0.4 at 0.3 uA
XM3 VBN VBN VSS VSS sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* K = 16 units of XM3 (same W, same L: no narrow-width offset in VX); sets VX = UT ln K in weak inversion
XM4 VBP VBN X VSS sg13_lv_nmos w=1u l=1u ng=1 m=16 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* self-cascode top, saturated, S2 = 0.1: diode at G, IC about 1.5 at N I
XM2 G G X VSS sg13_lv_nmos w=0.5u l=5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* self-cascode bottom, triode at VDS = VX (about 90 mV at tt); its W/L is THE scaling ratio of the unit current
XM1 X G VSS VSS sg13_lv_nmos w=0.5u l=4.3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* --- start-up ---
* couples S up while VVDD ramps: 13.5 fF against about 6 fF of S to ground
XC1 VVDD S cap_cmim w=3u l=3u
* kick: pulls VBP down while S is high; L=1u keeps its leakage in the working state below 1 % of the reference
XMS VBP S VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* zero-state detector: sinks about 0.3 uA from S once VBN is at its working level, only leakage at VBN = 0
XMSN S VBN VSS VSS sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* leakage reference for the DC pull-up of S: 4x the width of XMSN, gate at VSS
XMLK LK VSS VSS VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* 1:1 PMOS mirror of that leakage into S
XMLP LK LK VVDD VVDD sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPU S LK VVDD VVDD sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends bias
