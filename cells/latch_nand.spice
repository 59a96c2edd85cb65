* latch_nand: NAND SR latch, reset high while CK is low, fired into metastability
* on the rising edge of CK. Each side pulls down through a stack
*   node -- cross-coupled NMOS -- CK NMOS -- t -- tail NMOS (gate VBN) -- VSS
* and the trim's unit sinks hang on t in parallel with the tail, below the CK
* NMOS (design-review R1; second review case 2): nothing conducts in reset.
* A unit is four 0.15u/1u NMOS in series from t to VSS on a gate that a static
* enable switches between VBN (on) and VSS (off); the drains never switch, so the
* charge that t's step draws at the firing edge is the same at every code
* (notes/latch-trim-dynamic.md). Group i is 2^i units (m = 2^i).
* Side A (node X) carries A6..A0 and a permanent half unit; side B (node Y)
* carries B6..B0, B7 (one unit) and a matching half unit that is off.
* More current on side A pulls X down first: X low, Y high, D = 1 (code up,
* P(1) up). D is NOT X through a low-trip inverter and two more, so it stays 0
* while X sits at the saddle and through the reset; an equal dummy loads Y.
* Tail and units are mirrored from the bias reference's VBN (W=1u L=1u carries
* about 0.3 uA): tail 6u/1u ~ 5 uA, unit ~ 19 nA (tt, .dc of the stack).
* Ports: CK VBN A6..A0 B7..B0 X Y D VVDD VSS
.subckt latch_nand CK VBN A6 A5 A4 A3 A2 A1 A0 B7 B6 B5 B4 B3 B2 B1 B0 X Y D VVDD VSS
* reset pull-ups: 0.3u is enough to restore X, Y in a 50 ns phase; small to keep C(X) low
XMPRX X CK VVDD VVDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPRY Y CK VVDD VVDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* cross-coupled PMOS: the regenerating gm; 5 uA at IC ~ 3, L=0.3u for matching (offset/noise <= 8)
XMPX X Y VVDD VVDD sg13_lv_pmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPY Y X VVDD VVDD sg13_lv_pmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* cross-coupled NMOS: cascode on the tail, 1u so it does not limit the race current
XMNX X Y nx VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNY Y X ny VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* CK switches: 1u, a few hundred ohm in series with a 5 uA tail
XMCX nx CK tx VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMCY ny CK ty VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* tails: 6 squares of L=1u on VBN ~ 5 uA (wide devices carry ~0.8 uA per um here), below what
* the cross pair would carry at the saddle, so the tail sets the race current and stays saturated
XMTX tx VBN VSS VSS sg13_lv_nmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMTY ty VBN VSS VSS sg13_lv_nmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
* --- trim fingers. A unit is four 0.15u/1u NMOS in series, drain on t, source at VSS,
* ~ 19 nA on VBN. The enable switches the unit's GATE (VBN or VSS) and never its drain:
* every unit's drain and stack stay on t whatever the code, so the charge that t's
* step at the firing edge draws is the same at every code and only the units'
* current trims (a drain switch made the step 10x larger and dynamic: notes/).
* Gate switches: minimum NMOS pass from VBN and minimum NMOS clamp to VSS, driven
* by the static enable and a minimum inverter; no clock anywhere in the fingers.
* side A, permanent half unit: eight in series on VBN ~ half a unit (mid-rise trim)
XMAH1 tx VBN ah1 VSS sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMAH2 ah1 VBN ah2 VSS sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMAH3 ah2 VBN ah3 VSS sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMAH4 ah3 VBN ah4 VSS sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMAH5 ah4 VBN ah5 VSS sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMAH6 ah5 VBN ah6 VSS sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMAH7 ah6 VBN ah7 VSS sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMAH8 ah7 VBN VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* side A dummy of B7: one unit stack with its gate at VSS, equal drains on tx and ty
XMAD1 tx VSS ad1 VSS sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMAD2 ad1 VSS ad2 VSS sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMAD3 ad2 VSS ad3 VSS sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMAD4 ad3 VSS VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* A group 0: 1 unit(s); gate ga0 is VBN when A0 is high, VSS when low
XMIA0P a0n A0 VVDD VVDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMIA0N a0n A0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMGA0P ga0 A0 VBN VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMGA0O ga0 a0n VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMA01 tx ga0 a0u1 VSS sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMA02 a0u1 ga0 a0u2 VSS sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMA03 a0u2 ga0 a0u3 VSS sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMA04 a0u3 ga0 VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* A group 1: 2 unit(s); gate ga1 is VBN when A1 is high, VSS when low
XMIA1P a1n A1 VVDD VVDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMIA1N a1n A1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMGA1P ga1 A1 VBN VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMGA1O ga1 a1n VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMA11 tx ga1 a1u1 VSS sg13_lv_nmos w=0.15u l=1u ng=1 m=2 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMA12 a1u1 ga1 a1u2 VSS sg13_lv_nmos w=0.15u l=1u ng=1 m=2 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMA13 a1u2 ga1 a1u3 VSS sg13_lv_nmos w=0.15u l=1u ng=1 m=2 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMA14 a1u3 ga1 VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1 m=2 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* A group 2: 4 unit(s); gate ga2 is VBN when A2 is high, VSS when low
XMIA2P a2n A2 VVDD VVDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMIA2N a2n A2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMGA2P ga2 A2 VBN VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMGA2O ga2 a2n VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMA21 tx ga2 a2u1 VSS sg13_lv_nmos w=0.15u l=1u ng=1 m=4 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMA22 a2u1 ga2 a2u2 VSS sg13_lv_nmos w=0.15u l=1u ng=1 m=4 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMA23 a2u2 ga2 a2u3 VSS sg13_lv_nmos w=0.15u l=1u ng=1 m=4 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMA24 a2u3 ga2 VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1 m=4 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* A group 3: 8 unit(s); gate ga3 is VBN when A3 is high, VSS when low
XMIA3P a3n A3 VVDD VVDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMIA3N a3n A3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMGA3P ga3 A3 VBN VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMGA3O ga3 a3n VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMA31 tx ga3 a3u1 VSS sg13_lv_nmos w=0.15u l=1u ng=1 m=8 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMA32 a3u1 ga3 a3u2 VSS sg13_lv_nmos w=0.15u l=1u ng=1 m=8 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMA33 a3u2 ga3 a3u3 VSS sg13_lv_nmos w=0.15u l=1u ng=1 m=8 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMA34 a3u3 ga3 VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1 m=8 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* A group 4: 16 unit(s); gate ga4 is VBN when A4 is high, VSS when low
XMIA4P a4n A4 VVDD VVDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMIA4N a4n A4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMGA4P ga4 A4 VBN VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMGA4O ga4 a4n VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMA41 tx ga4 a4u1 VSS sg13_lv_nmos w=0.15u l=1u ng=1 m=16 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMA42 a4u1 ga4 a4u2 VSS sg13_lv_nmos w=0.15u l=1u ng=1 m=16 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMA43 a4u2 ga4 a4u3 VSS sg13_lv_nmos w=0.15u l=1u ng=1 m=16 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMA44 a4u3 ga4 VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1 m=16 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* A group 5: 32 unit(s); gate ga5 is VBN when A5 is high, VSS when low
XMIA5P a5n A5 VVDD VVDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMIA5N a5n A5 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMGA5P ga5 A5 VBN VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMGA5O ga5 a5n VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMA51 tx ga5 a5u1 VSS sg13_lv_nmos w=0.15u l=1u ng=1 m=32 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMA52 a5u1 ga5 a5u2 VSS sg13_lv_nmos w=0.15u l=1u ng=1 m=32 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMA53 a5u2 ga5 a5u3 VSS sg13_lv_nmos w=0.15u l=1u ng=1 m=32 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMA54 a5u3 ga5 VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1 m=32 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* A group 6: 64 unit(s); gate ga6 is VBN when A6 is high, VSS when low
XMIA6P a6n A6 VVDD VVDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMIA6N a6n A6 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMGA6P ga6 A6 VBN VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMGA6O ga6 a6n VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMA61 tx ga6 a6u1 VSS sg13_lv_nmos w=0.15u l=1u ng=1 m=64 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMA62 a6u1 ga6 a6u2 VSS sg13_lv_nmos w=0.15u l=1u ng=1 m=64 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMA63 a6u2 ga6 a6u3 VSS sg13_lv_nmos w=0.15u l=1u ng=1 m=64 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMA64 a6u3 ga6 VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1 m=64 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* side B matching half unit, gate at VSS (off): same drains on ty as the half unit on tx
XMBH1 ty VSS bh1 VSS sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMBH2 bh1 VSS bh2 VSS sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMBH3 bh2 VSS bh3 VSS sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMBH4 bh3 VSS bh4 VSS sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMBH5 bh4 VSS bh5 VSS sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMBH6 bh5 VSS bh6 VSS sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMBH7 bh6 VSS bh7 VSS sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMBH8 bh7 VSS VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* B group 0: 1 unit(s); gate gb0 is VBN when B0 is high, VSS when low
XMIB0P b0n B0 VVDD VVDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMIB0N b0n B0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMGB0P gb0 B0 VBN VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMGB0O gb0 b0n VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMB01 ty gb0 b0u1 VSS sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMB02 b0u1 gb0 b0u2 VSS sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMB03 b0u2 gb0 b0u3 VSS sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMB04 b0u3 gb0 VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* B group 1: 2 unit(s); gate gb1 is VBN when B1 is high, VSS when low
XMIB1P b1n B1 VVDD VVDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMIB1N b1n B1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMGB1P gb1 B1 VBN VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMGB1O gb1 b1n VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMB11 ty gb1 b1u1 VSS sg13_lv_nmos w=0.15u l=1u ng=1 m=2 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMB12 b1u1 gb1 b1u2 VSS sg13_lv_nmos w=0.15u l=1u ng=1 m=2 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMB13 b1u2 gb1 b1u3 VSS sg13_lv_nmos w=0.15u l=1u ng=1 m=2 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMB14 b1u3 gb1 VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1 m=2 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* B group 2: 4 unit(s); gate gb2 is VBN when B2 is high, VSS when low
XMIB2P b2n B2 VVDD VVDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMIB2N b2n B2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMGB2P gb2 B2 VBN VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMGB2O gb2 b2n VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMB21 ty gb2 b2u1 VSS sg13_lv_nmos w=0.15u l=1u ng=1 m=4 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMB22 b2u1 gb2 b2u2 VSS sg13_lv_nmos w=0.15u l=1u ng=1 m=4 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMB23 b2u2 gb2 b2u3 VSS sg13_lv_nmos w=0.15u l=1u ng=1 m=4 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMB24 b2u3 gb2 VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1 m=4 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* B group 3: 8 unit(s); gate gb3 is VBN when B3 is high, VSS when low
XMIB3P b3n B3 VVDD VVDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMIB3N b3n B3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMGB3P gb3 B3 VBN VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMGB3O gb3 b3n VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMB31 ty gb3 b3u1 VSS sg13_lv_nmos w=0.15u l=1u ng=1 m=8 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMB32 b3u1 gb3 b3u2 VSS sg13_lv_nmos w=0.15u l=1u ng=1 m=8 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMB33 b3u2 gb3 b3u3 VSS sg13_lv_nmos w=0.15u l=1u ng=1 m=8 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMB34 b3u3 gb3 VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1 m=8 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* B group 4: 16 unit(s); gate gb4 is VBN when B4 is high, VSS when low
XMIB4P b4n B4 VVDD VVDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMIB4N b4n B4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMGB4P gb4 B4 VBN VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMGB4O gb4 b4n VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMB41 ty gb4 b4u1 VSS sg13_lv_nmos w=0.15u l=1u ng=1 m=16 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMB42 b4u1 gb4 b4u2 VSS sg13_lv_nmos w=0.15u l=1u ng=1 m=16 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMB43 b4u2 gb4 b4u3 VSS sg13_lv_nmos w=0.15u l=1u ng=1 m=16 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMB44 b4u3 gb4 VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1 m=16 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* B group 5: 32 unit(s); gate gb5 is VBN when B5 is high, VSS when low
XMIB5P b5n B5 VVDD VVDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMIB5N b5n B5 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMGB5P gb5 B5 VBN VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMGB5O gb5 b5n VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMB51 ty gb5 b5u1 VSS sg13_lv_nmos w=0.15u l=1u ng=1 m=32 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMB52 b5u1 gb5 b5u2 VSS sg13_lv_nmos w=0.15u l=1u ng=1 m=32 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMB53 b5u2 gb5 b5u3 VSS sg13_lv_nmos w=0.15u l=1u ng=1 m=32 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMB54 b5u3 gb5 VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1 m=32 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* B group 6: 64 unit(s); gate gb6 is VBN when B6 is high, VSS when low
XMIB6P b6n B6 VVDD VVDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMIB6N b6n B6 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMGB6P gb6 B6 VBN VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMGB6O gb6 b6n VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMB61 ty gb6 b6u1 VSS sg13_lv_nmos w=0.15u l=1u ng=1 m=64 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMB62 b6u1 gb6 b6u2 VSS sg13_lv_nmos w=0.15u l=1u ng=1 m=64 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMB63 b6u2 gb6 b6u3 VSS sg13_lv_nmos w=0.15u l=1u ng=1 m=64 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMB64 b6u3 gb6 VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1 m=64 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* B group 7 (the 128th unit of code -128): 1 unit(s); gate gb7 is VBN when B7 is high, VSS when low
XMIB7P b7n B7 VVDD VVDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMIB7N b7n B7 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMGB7P gb7 B7 VBN VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMGB7O gb7 b7n VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMB71 ty gb7 b7u1 VSS sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMB72 b7u1 gb7 b7u2 VSS sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMB73 b7u2 gb7 b7u3 VSS sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMB74 b7u3 gb7 VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* --- output: D = NOT X through three inverters. The first has a low trip point
* (~0.5 V at every corner, below the saddle: 0.74 V at tt) so it holds its output
* low while X rests at the saddle and through the reset; it drives only the
* second inverter, so the weak stacked PMOS that sets the trip is not slowed by
* the capture flop's load (one weak stage driving D took 1.5 ns at slow_cold).
* first inverter: PMOS 2 x 0.15u/0.13u in series against NMOS 0.6u: low trip, and
* little crowbar while X rests at the saddle (R12)
XMD1P1 d1p X VVDD VVDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMD1P2 d1 X d1p VVDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMD1N d1 X VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
* second inverter: minimum, a light load for the first
XMD2P d2 d1 VVDD VVDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMD2N d2 d1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* output inverter: drives capture_ddr's input and its wire (~6 fF) in ~100 ps
XMD3P D d2 VVDD VVDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMD3N D d2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* dummy of the first two inverters on Y: equal load and equal kick-back on both nodes
XME1P1 e1p Y VVDD VVDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XME1P2 e1 Y e1p VVDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XME1N e1 Y VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XME2P e2 e1 VVDD VVDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XME2N e2 e1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
.ends latch_nand
