* trim_bank: the trim's binary-weighted switched unit sources (architecture, Trim,
* rules 1 to 5), used once per latch.
*
* Units: 1u/5u PMOS (5 um2: A_VT 2.2 mV um gives about 1 mV, 3 % of a unit, Trim
* rule 3), every one a copy of the unit-bias diode XMUBP through an identical
* device (rule 2). A unit's gate is switched by its enable between vu (on) and
* VVDD (off); its drain sits on the side's sum node SA or SB, which does not move
* with the clock, so no unit carries charge at a firing (rule 1).
* Side A: A6..A0 (2^i units) and a permanent half unit (two units in series,
* mid-rise trim). Side B: B6..B0, B7 (one unit) and an off half unit matching A's.
* Side A's dummy of B7 is an off unit.
*
* Unit bias (R17, R25): one 1u/3u NMOS on VBN sinks about 0.25 uA from XMUBP, a
* diode of 16 units: a unit carries about 15.2 nA at tt (12.5 slow_cold, 17.4
* fast_hot; trim_step). Why 1u/3u: the ratio of
* its current to the tails' (which copy VBN through L = 1u) follows the latches'
* sigma over the corners. On this kit a 1u/1u copy of VBN moves 0.56x (slow_cold)
* and 1.52x (fast_hot) of its tt value, a 1u/4u one 0.88x and 1.11x, a 1u/16u one
* 1.13x and 0.92x (longer channels, lower threshold from the pocket implants, and
* weak inversion); the latches' sigma moves about 0.78x and 1.18x, which L = 3u
* gives (plain .op at each corner's VBN; notes/trim-bank-unit-bias-long-l.md).
*
* Mirror (R18): each side's sum S flows through a cascode XMC (gate VC) into the
* mirror input XMD (1u/0.4u, the pull-down's W and L), whose gate line GA or GB
* is driven by a source follower XMF from S (its sink XMI on VBN), so the input's
* drain sits at VC - Vgs(I) instead of at its own gate. In latch_nand the
* pull-down's drain sits behind a cascode XMK, an identical copy of XMC on the
* same VC: the two drains are equal at every code.
* In latch_nor the pull-down's drain is the output at the saddle (about 0.31 to
* 0.43 V); VC puts the input's drain within about 0.2 V of it over the range,
* where the plain diode (drain at its gate, 0.02 to 0.4 V) bent the transfer
* (largest local step of the DC shape 1.3 to 1.6x the mean; now at most 1.11x;
* with the transient scaling trim_step gives at most 1.22x, the NOR at
* slow_cold). The follower also holds each gate line at about 0.4 Mohm (estimate
* from its 80 nA), so a kick from the output's swing decays within a few ns (R19;
* the memory bench gives at most 0.024 sigma), and a side whose bank carries nothing keeps its gate
* line near 0 V, never floating.
* VC: four units into two 0.15u/8u NMOS diodes in series, 0.66 V at tt, 0.82 V at
* slow_cold and 0.48 V at fast_hot (.op of latchsim's circuit at code 0; the macro
* bench's circuit at 10 MHz, settled, within 1.3 mV of it: design review R31's
* bias-state table). The startup deck's record ends 2.1 us after EN, before VC
* has settled: the start-up holds vu low until VC passes its trip, then vu
* returns on XMUBP alone against the gates of every enabled unit (about 150 at
* +127), so the four units here carry more than their share for microseconds;
* VC peaks at 0.81 V 0.9 us after EN, is 0.73 V at the record's end and 0.661 V
* from 10 us on (hand run of that deck to EN + 30 us, tt): one state, not two.
* A 120 fF MIM capacitor holds VC
* against the kicks of the cascodes' gates (latch_nand's XMK see the steering
* node move at each clock edge).
* Ports: VBN VC A6..A0 B7..B0 GA GB VVDD VSS
.subckt trim_bank VBN VC A6 A5 A4 A3 A2 A1 A0 B7 B6 B5 B4 B3 B2 B1 B0 GA GB VVDD VSS
* --- unit bias: 1u/3u on VBN (slope over the corners, above); diode of 16 units
XMUBN vu VBN VSS VSS sg13_lv_nmos w=1u l=3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMUBP vu vu VVDD VVDD sg13_lv_pmos w=1u l=5u ng=1 m=16 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* --- VC: four units into two long NMOS diodes (0.15u/8u: a high Vgs at 60 nA)
XMVCP VC vu VVDD VVDD sg13_lv_pmos w=1u l=5u ng=1 m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMVC1 VC VC vc1 VSS sg13_lv_nmos w=0.15u l=8u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMVC2 vc1 vc1 VSS VSS sg13_lv_nmos w=0.15u l=8u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCVC VC VSS cap_cmim w=9u l=9u
* --- start-up: when VVDD rises, vu starts near VVDD (the units' gate capacitance,
* about 5 pF, couples it) and only the 0.25 uA sink pulls it down: vu took over
* 2 us, VC stayed low with the units off, the cascodes XMC were off, the sum
* nodes floated to VVDD and the followers put about 0.84 V on the gate lines (the
* NOR's outputs pulled down: every firing 0 in the startup bench). st is the NAND
* of two senses and XMSTD pulls vu down while st is high:
* - VC (XMSTP/XMSTN, weak inverter, trip about 0.3 V): low until the units have
*   charged it. Alone it was defeated on the drawn bank: VVDD's edge kicks VC to
*   0.36 V at tt and 0.44 V at slow and cold with 1.32 V (hand runs of the startup
*   deck) through vu's wiring, the start-up PMOS's gate and the units' drains,
*   above the trip, and the macro woke only after vu had drifted down on the sink
*   (cycle 9 at tt, past cycle 19 at slow_cold_hv; notes/trim-bank-startup-kick.md).
* - sn (XMSNP/XMSNN): a 1u/1u PMOS on vu against a 0.15u/10u sink on VBN (its
*   current is an estimate, a few nA: W/L 1/67 of a square on VBN, which carries
*   about 0.3 uA). With vu at its working level the short PMOS outruns the sink and
*   sn sits within 20 mV of VVDD (hand runs at tt, slow_cold, fast_hot and
*   slow_cold_hv); with the units off (vu near VVDD) the sink holds sn low. sn is a
*   small node with a DC path either way, so a power-up kick does not hold it.
* While either sense is low, XMSTD pulls vu down: the units conduct hard and VC
* rises past the trip, then st falls and XMSTD is off (its leakage beside the
* 0.25 uA reference is negligible). The pull-ups are long and narrow: in the
* working state sn is near VVDD (XMSTP2 off) and VC at 0.5 to 1 V, XMSTP's
* crowbar a few nA; the sense branch takes the sink's few nA.
XMSTP st VC VVDD VVDD sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* XMSTP2: the second pull-up of the NAND, as long and narrow as XMSTP (little crowbar)
XMSTP2 st sn VVDD VVDD sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* XMSTN, XMSTN2: the NAND's series pull-down, 0.5u wide to win over the 10u pull-ups
* by far; L 0.4u, not 0.5u, so two series gates fit the strip's 0.6 um gate pitch
XMSTN st VC stn VSS sg13_lv_nmos w=0.5u l=0.4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMSTN2 stn sn VSS VSS sg13_lv_nmos w=0.5u l=0.4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMSTD vu st VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* XMSNP: L 1u, five times shorter than a unit, so at vu's working level it carries
* several units' worth; XMSNN: the sense's sink, long and narrow on VBN (a few nA)
XMSNP sn vu VVDD VVDD sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSNN sn VBN VSS VSS sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* --- side A permanent half unit: two units in series on vu (mid-rise trim)
XMAH1 ah vu VVDD VVDD sg13_lv_pmos w=1u l=5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMAH2 SA vu ah VVDD sg13_lv_pmos w=1u l=5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* side A dummy of B7: one unit, gate at VVDD (off)
XMAD SA VVDD VVDD VVDD sg13_lv_pmos w=1u l=5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* side B matching half unit: XMBH2 off (gate VVDD) so it adds nothing to SB; XMBH1's
* gate on vu like XMAH1's, so it holds their series node bh at VVDD with no current
* (with both gates at VVDD bh floated between two off devices, set only by their
* leakage, and no operating point converged directly: notes/trim-bank-floating-bh.md)
XMBH1 bh vu VVDD VVDD sg13_lv_pmos w=1u l=5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMBH2 SB VVDD bh VVDD sg13_lv_pmos w=1u l=5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* A group 0: 1 unit(s); gate ga0 is vu when A0 is high, VVDD when low
XMIA0P a0n A0 VVDD VVDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMIA0N a0n A0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMGA0P ga0 a0n vu VVDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMGA0O ga0 A0 VVDD VVDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMUA0 SA ga0 VVDD VVDD sg13_lv_pmos w=1u l=5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* A group 1: 2 unit(s); gate ga1 is vu when A1 is high, VVDD when low
XMIA1P a1n A1 VVDD VVDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMIA1N a1n A1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMGA1P ga1 a1n vu VVDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMGA1O ga1 A1 VVDD VVDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMUA1 SA ga1 VVDD VVDD sg13_lv_pmos w=1u l=5u ng=1 m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* A group 2: 4 unit(s); gate ga2 is vu when A2 is high, VVDD when low
XMIA2P a2n A2 VVDD VVDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMIA2N a2n A2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMGA2P ga2 a2n vu VVDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMGA2O ga2 A2 VVDD VVDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMUA2 SA ga2 VVDD VVDD sg13_lv_pmos w=1u l=5u ng=1 m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* A group 3: 8 unit(s); gate ga3 is vu when A3 is high, VVDD when low
XMIA3P a3n A3 VVDD VVDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMIA3N a3n A3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMGA3P ga3 a3n vu VVDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMGA3O ga3 A3 VVDD VVDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMUA3 SA ga3 VVDD VVDD sg13_lv_pmos w=1u l=5u ng=1 m=8 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* A group 4: 16 unit(s); gate ga4 is vu when A4 is high, VVDD when low
XMIA4P a4n A4 VVDD VVDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMIA4N a4n A4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMGA4P ga4 a4n vu VVDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMGA4O ga4 A4 VVDD VVDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMUA4 SA ga4 VVDD VVDD sg13_lv_pmos w=1u l=5u ng=1 m=16 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* A group 5: 32 unit(s); gate ga5 is vu when A5 is high, VVDD when low
XMIA5P a5n A5 VVDD VVDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMIA5N a5n A5 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMGA5P ga5 a5n vu VVDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMGA5O ga5 A5 VVDD VVDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMUA5 SA ga5 VVDD VVDD sg13_lv_pmos w=1u l=5u ng=1 m=32 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* A group 6: 64 unit(s); gate ga6 is vu when A6 is high, VVDD when low
XMIA6P a6n A6 VVDD VVDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMIA6N a6n A6 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMGA6P ga6 a6n vu VVDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMGA6O ga6 A6 VVDD VVDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMUA6 SA ga6 VVDD VVDD sg13_lv_pmos w=1u l=5u ng=1 m=64 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* B group 0: 1 unit(s); gate gb0 is vu when B0 is high, VVDD when low
XMIB0P b0n B0 VVDD VVDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMIB0N b0n B0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMGB0P gb0 b0n vu VVDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMGB0O gb0 B0 VVDD VVDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMUB0 SB gb0 VVDD VVDD sg13_lv_pmos w=1u l=5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* B group 1: 2 unit(s); gate gb1 is vu when B1 is high, VVDD when low
XMIB1P b1n B1 VVDD VVDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMIB1N b1n B1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMGB1P gb1 b1n vu VVDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMGB1O gb1 B1 VVDD VVDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMUB1 SB gb1 VVDD VVDD sg13_lv_pmos w=1u l=5u ng=1 m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* B group 2: 4 unit(s); gate gb2 is vu when B2 is high, VVDD when low
XMIB2P b2n B2 VVDD VVDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMIB2N b2n B2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMGB2P gb2 b2n vu VVDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMGB2O gb2 B2 VVDD VVDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMUB2 SB gb2 VVDD VVDD sg13_lv_pmos w=1u l=5u ng=1 m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* B group 3: 8 unit(s); gate gb3 is vu when B3 is high, VVDD when low
XMIB3P b3n B3 VVDD VVDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMIB3N b3n B3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMGB3P gb3 b3n vu VVDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMGB3O gb3 B3 VVDD VVDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMUB3 SB gb3 VVDD VVDD sg13_lv_pmos w=1u l=5u ng=1 m=8 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* B group 4: 16 unit(s); gate gb4 is vu when B4 is high, VVDD when low
XMIB4P b4n B4 VVDD VVDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMIB4N b4n B4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMGB4P gb4 b4n vu VVDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMGB4O gb4 B4 VVDD VVDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMUB4 SB gb4 VVDD VVDD sg13_lv_pmos w=1u l=5u ng=1 m=16 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* B group 5: 32 unit(s); gate gb5 is vu when B5 is high, VVDD when low
XMIB5P b5n B5 VVDD VVDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMIB5N b5n B5 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMGB5P gb5 b5n vu VVDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMGB5O gb5 B5 VVDD VVDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMUB5 SB gb5 VVDD VVDD sg13_lv_pmos w=1u l=5u ng=1 m=32 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* B group 6: 64 unit(s); gate gb6 is vu when B6 is high, VVDD when low
XMIB6P b6n B6 VVDD VVDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMIB6N b6n B6 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMGB6P gb6 b6n vu VVDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMGB6O gb6 B6 VVDD VVDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMUB6 SB gb6 VVDD VVDD sg13_lv_pmos w=1u l=5u ng=1 m=64 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* B group 7: 1 unit(s); gate gb7 is vu when B7 is high, VVDD when low
XMIB7P b7n B7 VVDD VVDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMIB7N b7n B7 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMGB7P gb7 b7n vu VVDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMGB7O gb7 B7 VVDD VVDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMUB7 SB gb7 VVDD VVDD sg13_lv_pmos w=1u l=5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* --- mirror input of each side (R18): cascode, input, follower and its sink
* cascode: the copy of latch_nand's XMK (1u/0.13u, gate at VC)
XMCA SA VC ddA VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMCB SB VC ddB VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* input: the pull-down's W and L (1:1 mirror)
XMDA ddA GA VSS VSS sg13_lv_nmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMDB ddB GB VSS VSS sg13_lv_nmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* follower: S sits one Vgs above the gate line, enough for the cascode at every code
XMFA VVDD SA GA VSS sg13_lv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMFB VVDD SB GB VSS sg13_lv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* follower sink: about 80 nA at tt on VBN (0.3u/2u)
XMIA GA VBN VSS VSS sg13_lv_nmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMIB GB VBN VSS VSS sg13_lv_nmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* gate-line capacitors (R16, R24): latch_nor's outputs rise from 0 V at the firing
* and kick GA and GB through the pull-downs' gate-drain capacitance; without these
* the kick raised the NOR's trim current for the decision (transient-to-DC step
* 1.14 at tt), with 37 fF the pull-downs' triode start showed (0.87); 13.5 fF gives
* 0.94 (hand balances at codes 63 and -64, notes/trim-bank-mirror-drain.md)
XCGA GA VSS cap_cmim w=3u l=3u
XCGB GB VSS cap_cmim w=3u l=3u
.ends trim_bank
