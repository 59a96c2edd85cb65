* trim_bank: the trim's binary-weighted switched unit sources (architecture, Trim,
* rules 1 to 3), used once per latch. FIRST VERSION (interface): unit bias and
* mirror diodes are plain; the corner-tracking unit bias (R17, R25) and the
* diodes' drain at a replica of the saddle (R18) are still to come.
*
* Unit bias: five NMOS 1u/16u in series on VBN sink about 13 nA (tt, .op) from
* the PMOS diode XMUBP; every unit is a copy of XMUBP through an identical device
* (1u/5u PMOS, 5 um2, Trim rule 2 and 3: A_VT 2.2 mV um gives ~1 mV, ~3 %).
* A unit's gate is switched by its enable between vu (on) and VVDD (off); its
* drain never moves, so nothing in the bank moves with the clock.
* Side A (sum into GA's diode): A6..A0 (2^i units) and a permanent half unit
* (two units in series). Side B (GB): B6..B0, B7 (one unit) and an off half
* unit matching A's. Side A's dummy of B7 is an off unit.
* Each side's sum feeds an NMOS diode (1u/0.4u) whose gate line GA or GB drives
* that side's pull-down in the latch (same W and L, a 1:1 mirror). A side whose
* bank carries no current keeps its gate line at the off units' leakage level
* through its diode: it never floats.
* Ports: VBN A6..A0 B7..B0 GA GB VVDD VSS
.subckt trim_bank VBN A6 A5 A4 A3 A2 A1 A0 B7 B6 B5 B4 B3 B2 B1 B0 GA GB VVDD VSS
* --- unit bias: 5 x 1u/16u NMOS in series on VBN, ~13 nA at tt (.op)
XMUBN1 vu VBN ub1 VSS sg13_lv_nmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMUBN2 ub1 VBN ub2 VSS sg13_lv_nmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMUBN3 ub2 VBN ub3 VSS sg13_lv_nmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMUBN4 ub3 VBN ub4 VSS sg13_lv_nmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMUBN5 ub4 VBN VSS VSS sg13_lv_nmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* unit-bias diode: the device every unit copies (same W, L)
XMUBP vu vu VVDD VVDD sg13_lv_pmos w=1u l=5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* --- side A permanent half unit: two units in series on vu (mid-rise trim)
XMAH1 ah vu VVDD VVDD sg13_lv_pmos w=1u l=5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMAH2 GA vu ah VVDD sg13_lv_pmos w=1u l=5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* side A dummy of B7: one unit, gate at VVDD (off)
XMAD GA VVDD VVDD VVDD sg13_lv_pmos w=1u l=5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* side B matching half unit, off
XMBH1 bh VVDD VVDD VVDD sg13_lv_pmos w=1u l=5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMBH2 GB VVDD bh VVDD sg13_lv_pmos w=1u l=5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* A group 0: 1 unit(s); gate ga0 is vu when A0 is high, VVDD when low
XMIA0P a0n A0 VVDD VVDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMIA0N a0n A0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMGA0P ga0 a0n vu VVDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMGA0O ga0 A0 VVDD VVDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMUA0 GA ga0 VVDD VVDD sg13_lv_pmos w=1u l=5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* A group 1: 2 unit(s); gate ga1 is vu when A1 is high, VVDD when low
XMIA1P a1n A1 VVDD VVDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMIA1N a1n A1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMGA1P ga1 a1n vu VVDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMGA1O ga1 A1 VVDD VVDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMUA1 GA ga1 VVDD VVDD sg13_lv_pmos w=1u l=5u ng=1 m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* A group 2: 4 unit(s); gate ga2 is vu when A2 is high, VVDD when low
XMIA2P a2n A2 VVDD VVDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMIA2N a2n A2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMGA2P ga2 a2n vu VVDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMGA2O ga2 A2 VVDD VVDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMUA2 GA ga2 VVDD VVDD sg13_lv_pmos w=1u l=5u ng=1 m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* A group 3: 8 unit(s); gate ga3 is vu when A3 is high, VVDD when low
XMIA3P a3n A3 VVDD VVDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMIA3N a3n A3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMGA3P ga3 a3n vu VVDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMGA3O ga3 A3 VVDD VVDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMUA3 GA ga3 VVDD VVDD sg13_lv_pmos w=1u l=5u ng=1 m=8 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* A group 4: 16 unit(s); gate ga4 is vu when A4 is high, VVDD when low
XMIA4P a4n A4 VVDD VVDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMIA4N a4n A4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMGA4P ga4 a4n vu VVDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMGA4O ga4 A4 VVDD VVDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMUA4 GA ga4 VVDD VVDD sg13_lv_pmos w=1u l=5u ng=1 m=16 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* A group 5: 32 unit(s); gate ga5 is vu when A5 is high, VVDD when low
XMIA5P a5n A5 VVDD VVDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMIA5N a5n A5 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMGA5P ga5 a5n vu VVDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMGA5O ga5 A5 VVDD VVDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMUA5 GA ga5 VVDD VVDD sg13_lv_pmos w=1u l=5u ng=1 m=32 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* A group 6: 64 unit(s); gate ga6 is vu when A6 is high, VVDD when low
XMIA6P a6n A6 VVDD VVDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMIA6N a6n A6 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMGA6P ga6 a6n vu VVDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMGA6O ga6 A6 VVDD VVDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMUA6 GA ga6 VVDD VVDD sg13_lv_pmos w=1u l=5u ng=1 m=64 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* B group 0: 1 unit(s); gate gb0 is vu when B0 is high, VVDD when low
XMIB0P b0n B0 VVDD VVDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMIB0N b0n B0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMGB0P gb0 b0n vu VVDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMGB0O gb0 B0 VVDD VVDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMUB0 GB gb0 VVDD VVDD sg13_lv_pmos w=1u l=5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* B group 1: 2 unit(s); gate gb1 is vu when B1 is high, VVDD when low
XMIB1P b1n B1 VVDD VVDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMIB1N b1n B1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMGB1P gb1 b1n vu VVDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMGB1O gb1 B1 VVDD VVDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMUB1 GB gb1 VVDD VVDD sg13_lv_pmos w=1u l=5u ng=1 m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* B group 2: 4 unit(s); gate gb2 is vu when B2 is high, VVDD when low
XMIB2P b2n B2 VVDD VVDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMIB2N b2n B2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMGB2P gb2 b2n vu VVDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMGB2O gb2 B2 VVDD VVDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMUB2 GB gb2 VVDD VVDD sg13_lv_pmos w=1u l=5u ng=1 m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* B group 3: 8 unit(s); gate gb3 is vu when B3 is high, VVDD when low
XMIB3P b3n B3 VVDD VVDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMIB3N b3n B3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMGB3P gb3 b3n vu VVDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMGB3O gb3 B3 VVDD VVDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMUB3 GB gb3 VVDD VVDD sg13_lv_pmos w=1u l=5u ng=1 m=8 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* B group 4: 16 unit(s); gate gb4 is vu when B4 is high, VVDD when low
XMIB4P b4n B4 VVDD VVDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMIB4N b4n B4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMGB4P gb4 b4n vu VVDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMGB4O gb4 B4 VVDD VVDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMUB4 GB gb4 VVDD VVDD sg13_lv_pmos w=1u l=5u ng=1 m=16 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* B group 5: 32 unit(s); gate gb5 is vu when B5 is high, VVDD when low
XMIB5P b5n B5 VVDD VVDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMIB5N b5n B5 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMGB5P gb5 b5n vu VVDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMGB5O gb5 B5 VVDD VVDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMUB5 GB gb5 VVDD VVDD sg13_lv_pmos w=1u l=5u ng=1 m=32 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* B group 6: 64 unit(s); gate gb6 is vu when B6 is high, VVDD when low
XMIB6P b6n B6 VVDD VVDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMIB6N b6n B6 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMGB6P gb6 b6n vu VVDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMGB6O gb6 B6 VVDD VVDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMUB6 GB gb6 VVDD VVDD sg13_lv_pmos w=1u l=5u ng=1 m=64 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* B group 7: 1 unit(s); gate gb7 is vu when B7 is high, VVDD when low
XMIB7P b7n B7 VVDD VVDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMIB7N b7n B7 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMGB7P gb7 b7n vu VVDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMGB7O gb7 B7 VVDD VVDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMUB7 GB gb7 VVDD VVDD sg13_lv_pmos w=1u l=5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* --- mirror diodes: each side's sum; same W and L as the latch's pull-down (1:1)
XMDA GA GA VSS VSS sg13_lv_nmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMDB GB GB VSS VSS sg13_lv_nmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends trim_bank
