* latch_nor: NOR SR latch, reset low while CK is high, fired into metastability
* on the falling edge of CK: the complement of latch_nand. Each side pulls up through
*   VVDD -- tail PMOS (gate VBP) -- t -- CK PMOS -- cross-coupled PMOS -- node
* and the trim's unit sources hang on t in parallel with the tail, above the CK
* PMOS: nothing conducts in reset (R1). A unit is four 0.15u/1u PMOS in series
* from VVDD to t on a gate that a static enable switches between VBP (on) and
* VVDD (off); the drains never switch, so the charge t's step draws at the
* firing edge is the same at every code (notes/latch-trim-dynamic.md).
* Side A (node X) carries A6..A0 and a permanent half unit; side B (node Y)
* carries B6..B0, B7 (one unit) and a matching half unit that is off.
* More current on side A pulls X up first: X high, Y low, D = 1 (code up,
* P(1) up). D is X through a high-trip inverter (above the saddle at every
* corner) and a second inverter, so D is 0 in reset and at the saddle; a dummy
* of both inverters loads Y.
* Ports: CK VBP A6..A0 B7..B0 X Y D VVDD VSS
.subckt latch_nor CK VBP A6 A5 A4 A3 A2 A1 A0 B7 B6 B5 B4 B3 B2 B1 B0 X Y D VVDD VSS
* reset pull-downs: minimum NMOS restores X, Y in a 50 ns phase; small to keep C(X) low
XMNRX X CK VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMNRY Y CK VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* cross-coupled NMOS: the regenerating gm, ~5 uA at IC ~ 3; L=0.4u for matching
XMNX X Y VSS VSS sg13_lv_nmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNY Y X VSS VSS sg13_lv_nmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* cross-coupled PMOS: cascode under the tail, 2u so it does not limit the race current
XMPX X Y px VVDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPY Y X py VVDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* CK switches: 2u PMOS, a few hundred ohm in series with the tail
XMCX px CK tx VVDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMCY py CK ty VVDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* tails: 6 squares of L=1u PMOS on VBP ~ 5 uA (VBP sets 0.3 uA in 1u/1u), saturated at the saddle
XMTX tx VBP VVDD VVDD sg13_lv_pmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMTY ty VBP VVDD VVDD sg13_lv_pmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
* --- trim fingers; gate switches: minimum PMOS pass from VBP, minimum PMOS clamp to VVDD,
* driven by the static enable and a minimum inverter; no clock in the fingers
* side A, permanent half unit: eight in series on VBP ~ half a unit (mid-rise trim)
XMAH1 tx VBP ah1 VVDD sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMAH2 ah1 VBP ah2 VVDD sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMAH3 ah2 VBP ah3 VVDD sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMAH4 ah3 VBP ah4 VVDD sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMAH5 ah4 VBP ah5 VVDD sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMAH6 ah5 VBP ah6 VVDD sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMAH7 ah6 VBP ah7 VVDD sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMAH8 ah7 VBP VVDD VVDD sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* side A dummy of B7: one unit stack with its gate at VVDD, equal drains on tx and ty
XMAD1 tx VVDD ad1 VVDD sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMAD2 ad1 VVDD ad2 VVDD sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMAD3 ad2 VVDD ad3 VVDD sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMAD4 ad3 VVDD VVDD VVDD sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* A group 0: 1 unit(s); gate ga0 is VBP when A0 is high, VVDD when low
XMIA0P a0n A0 VVDD VVDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMIA0N a0n A0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMGA0P ga0 a0n VBP VVDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMGA0O ga0 A0 VVDD VVDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMA01 tx ga0 a0u1 VVDD sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMA02 a0u1 ga0 a0u2 VVDD sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMA03 a0u2 ga0 a0u3 VVDD sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMA04 a0u3 ga0 VVDD VVDD sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* A group 1: 2 unit(s); gate ga1 is VBP when A1 is high, VVDD when low
XMIA1P a1n A1 VVDD VVDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMIA1N a1n A1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMGA1P ga1 a1n VBP VVDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMGA1O ga1 A1 VVDD VVDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMA11 tx ga1 a1u1 VVDD sg13_lv_pmos w=0.15u l=1u ng=1 m=2 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMA12 a1u1 ga1 a1u2 VVDD sg13_lv_pmos w=0.15u l=1u ng=1 m=2 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMA13 a1u2 ga1 a1u3 VVDD sg13_lv_pmos w=0.15u l=1u ng=1 m=2 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMA14 a1u3 ga1 VVDD VVDD sg13_lv_pmos w=0.15u l=1u ng=1 m=2 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* A group 2: 4 unit(s); gate ga2 is VBP when A2 is high, VVDD when low
XMIA2P a2n A2 VVDD VVDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMIA2N a2n A2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMGA2P ga2 a2n VBP VVDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMGA2O ga2 A2 VVDD VVDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMA21 tx ga2 a2u1 VVDD sg13_lv_pmos w=0.15u l=1u ng=1 m=4 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMA22 a2u1 ga2 a2u2 VVDD sg13_lv_pmos w=0.15u l=1u ng=1 m=4 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMA23 a2u2 ga2 a2u3 VVDD sg13_lv_pmos w=0.15u l=1u ng=1 m=4 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMA24 a2u3 ga2 VVDD VVDD sg13_lv_pmos w=0.15u l=1u ng=1 m=4 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* A group 3: 8 unit(s); gate ga3 is VBP when A3 is high, VVDD when low
XMIA3P a3n A3 VVDD VVDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMIA3N a3n A3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMGA3P ga3 a3n VBP VVDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMGA3O ga3 A3 VVDD VVDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMA31 tx ga3 a3u1 VVDD sg13_lv_pmos w=0.15u l=1u ng=1 m=8 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMA32 a3u1 ga3 a3u2 VVDD sg13_lv_pmos w=0.15u l=1u ng=1 m=8 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMA33 a3u2 ga3 a3u3 VVDD sg13_lv_pmos w=0.15u l=1u ng=1 m=8 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMA34 a3u3 ga3 VVDD VVDD sg13_lv_pmos w=0.15u l=1u ng=1 m=8 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* A group 4: 16 unit(s); gate ga4 is VBP when A4 is high, VVDD when low
XMIA4P a4n A4 VVDD VVDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMIA4N a4n A4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMGA4P ga4 a4n VBP VVDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMGA4O ga4 A4 VVDD VVDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMA41 tx ga4 a4u1 VVDD sg13_lv_pmos w=0.15u l=1u ng=1 m=16 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMA42 a4u1 ga4 a4u2 VVDD sg13_lv_pmos w=0.15u l=1u ng=1 m=16 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMA43 a4u2 ga4 a4u3 VVDD sg13_lv_pmos w=0.15u l=1u ng=1 m=16 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMA44 a4u3 ga4 VVDD VVDD sg13_lv_pmos w=0.15u l=1u ng=1 m=16 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* A group 5: 32 unit(s); gate ga5 is VBP when A5 is high, VVDD when low
XMIA5P a5n A5 VVDD VVDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMIA5N a5n A5 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMGA5P ga5 a5n VBP VVDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMGA5O ga5 A5 VVDD VVDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMA51 tx ga5 a5u1 VVDD sg13_lv_pmos w=0.15u l=1u ng=1 m=32 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMA52 a5u1 ga5 a5u2 VVDD sg13_lv_pmos w=0.15u l=1u ng=1 m=32 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMA53 a5u2 ga5 a5u3 VVDD sg13_lv_pmos w=0.15u l=1u ng=1 m=32 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMA54 a5u3 ga5 VVDD VVDD sg13_lv_pmos w=0.15u l=1u ng=1 m=32 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* A group 6: 64 unit(s); gate ga6 is VBP when A6 is high, VVDD when low
XMIA6P a6n A6 VVDD VVDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMIA6N a6n A6 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMGA6P ga6 a6n VBP VVDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMGA6O ga6 A6 VVDD VVDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMA61 tx ga6 a6u1 VVDD sg13_lv_pmos w=0.15u l=1u ng=1 m=64 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMA62 a6u1 ga6 a6u2 VVDD sg13_lv_pmos w=0.15u l=1u ng=1 m=64 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMA63 a6u2 ga6 a6u3 VVDD sg13_lv_pmos w=0.15u l=1u ng=1 m=64 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMA64 a6u3 ga6 VVDD VVDD sg13_lv_pmos w=0.15u l=1u ng=1 m=64 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* side B matching half unit, gate at VVDD (off): same drains on ty as the half unit on tx
XMBH1 ty VVDD bh1 VVDD sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMBH2 bh1 VVDD bh2 VVDD sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMBH3 bh2 VVDD bh3 VVDD sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMBH4 bh3 VVDD bh4 VVDD sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMBH5 bh4 VVDD bh5 VVDD sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMBH6 bh5 VVDD bh6 VVDD sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMBH7 bh6 VVDD bh7 VVDD sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMBH8 bh7 VVDD VVDD VVDD sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* B group 0: 1 unit(s); gate gb0 is VBP when B0 is high, VVDD when low
XMIB0P b0n B0 VVDD VVDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMIB0N b0n B0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMGB0P gb0 b0n VBP VVDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMGB0O gb0 B0 VVDD VVDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMB01 ty gb0 b0u1 VVDD sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMB02 b0u1 gb0 b0u2 VVDD sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMB03 b0u2 gb0 b0u3 VVDD sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMB04 b0u3 gb0 VVDD VVDD sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* B group 1: 2 unit(s); gate gb1 is VBP when B1 is high, VVDD when low
XMIB1P b1n B1 VVDD VVDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMIB1N b1n B1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMGB1P gb1 b1n VBP VVDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMGB1O gb1 B1 VVDD VVDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMB11 ty gb1 b1u1 VVDD sg13_lv_pmos w=0.15u l=1u ng=1 m=2 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMB12 b1u1 gb1 b1u2 VVDD sg13_lv_pmos w=0.15u l=1u ng=1 m=2 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMB13 b1u2 gb1 b1u3 VVDD sg13_lv_pmos w=0.15u l=1u ng=1 m=2 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMB14 b1u3 gb1 VVDD VVDD sg13_lv_pmos w=0.15u l=1u ng=1 m=2 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* B group 2: 4 unit(s); gate gb2 is VBP when B2 is high, VVDD when low
XMIB2P b2n B2 VVDD VVDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMIB2N b2n B2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMGB2P gb2 b2n VBP VVDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMGB2O gb2 B2 VVDD VVDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMB21 ty gb2 b2u1 VVDD sg13_lv_pmos w=0.15u l=1u ng=1 m=4 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMB22 b2u1 gb2 b2u2 VVDD sg13_lv_pmos w=0.15u l=1u ng=1 m=4 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMB23 b2u2 gb2 b2u3 VVDD sg13_lv_pmos w=0.15u l=1u ng=1 m=4 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMB24 b2u3 gb2 VVDD VVDD sg13_lv_pmos w=0.15u l=1u ng=1 m=4 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* B group 3: 8 unit(s); gate gb3 is VBP when B3 is high, VVDD when low
XMIB3P b3n B3 VVDD VVDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMIB3N b3n B3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMGB3P gb3 b3n VBP VVDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMGB3O gb3 B3 VVDD VVDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMB31 ty gb3 b3u1 VVDD sg13_lv_pmos w=0.15u l=1u ng=1 m=8 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMB32 b3u1 gb3 b3u2 VVDD sg13_lv_pmos w=0.15u l=1u ng=1 m=8 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMB33 b3u2 gb3 b3u3 VVDD sg13_lv_pmos w=0.15u l=1u ng=1 m=8 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMB34 b3u3 gb3 VVDD VVDD sg13_lv_pmos w=0.15u l=1u ng=1 m=8 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* B group 4: 16 unit(s); gate gb4 is VBP when B4 is high, VVDD when low
XMIB4P b4n B4 VVDD VVDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMIB4N b4n B4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMGB4P gb4 b4n VBP VVDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMGB4O gb4 B4 VVDD VVDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMB41 ty gb4 b4u1 VVDD sg13_lv_pmos w=0.15u l=1u ng=1 m=16 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMB42 b4u1 gb4 b4u2 VVDD sg13_lv_pmos w=0.15u l=1u ng=1 m=16 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMB43 b4u2 gb4 b4u3 VVDD sg13_lv_pmos w=0.15u l=1u ng=1 m=16 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMB44 b4u3 gb4 VVDD VVDD sg13_lv_pmos w=0.15u l=1u ng=1 m=16 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* B group 5: 32 unit(s); gate gb5 is VBP when B5 is high, VVDD when low
XMIB5P b5n B5 VVDD VVDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMIB5N b5n B5 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMGB5P gb5 b5n VBP VVDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMGB5O gb5 B5 VVDD VVDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMB51 ty gb5 b5u1 VVDD sg13_lv_pmos w=0.15u l=1u ng=1 m=32 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMB52 b5u1 gb5 b5u2 VVDD sg13_lv_pmos w=0.15u l=1u ng=1 m=32 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMB53 b5u2 gb5 b5u3 VVDD sg13_lv_pmos w=0.15u l=1u ng=1 m=32 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMB54 b5u3 gb5 VVDD VVDD sg13_lv_pmos w=0.15u l=1u ng=1 m=32 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* B group 6: 64 unit(s); gate gb6 is VBP when B6 is high, VVDD when low
XMIB6P b6n B6 VVDD VVDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMIB6N b6n B6 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMGB6P gb6 b6n VBP VVDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMGB6O gb6 B6 VVDD VVDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMB61 ty gb6 b6u1 VVDD sg13_lv_pmos w=0.15u l=1u ng=1 m=64 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMB62 b6u1 gb6 b6u2 VVDD sg13_lv_pmos w=0.15u l=1u ng=1 m=64 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMB63 b6u2 gb6 b6u3 VVDD sg13_lv_pmos w=0.15u l=1u ng=1 m=64 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMB64 b6u3 gb6 VVDD VVDD sg13_lv_pmos w=0.15u l=1u ng=1 m=64 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* B group 7 (the 128th unit of code -128): 1 unit(s); gate gb7 is VBP when B7 is high, VVDD when low
XMIB7P b7n B7 VVDD VVDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMIB7N b7n B7 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMGB7P gb7 b7n VBP VVDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMGB7O gb7 B7 VVDD VVDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMB71 ty gb7 b7u1 VVDD sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMB72 b7u1 gb7 b7u2 VVDD sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMB73 b7u2 gb7 b7u3 VVDD sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMB74 b7u3 gb7 VVDD VVDD sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* --- output: D = X through two inverters. The first has a high trip point (~0.66 V
* at tt, 0.58 V at slow_cold, 0.75 V at fast_hot, above the saddle) so it holds
* its output high while X rests at the saddle and through the reset.
* first inverter: PMOS 0.6u against NMOS 2 x 0.15u/0.13u in series: high trip, and
* little crowbar while X rests at the saddle (R12)
XMD1P dn X VVDD VVDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMD1N1 dn X dn1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMD1N2 dn1 X VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* output inverter: D = X, drives capture_ddr's input and its wire (~6 fF)
XMD2P D dn VVDD VVDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMD2N D dn VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* dummy of both inverters on Y: equal load and equal kick-back on both nodes
XME1P en Y VVDD VVDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XME1N1 en Y en1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XME1N2 en1 Y VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XME2P eo en VVDD VVDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XME2N eo en VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends latch_nor
