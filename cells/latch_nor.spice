* latch_nor: NOR SR latch, reset low while CK is high, fired into metastability
* on the falling edge of CK: the complement of latch_nand. Each side pulls up through
*   VVDD -- tail PMOS (gate VBP) -- t -- CK PMOS -- cross-coupled PMOS -- node
* Trim: one short pull-down per output on the trim bank's gate line (GA on Y,
* GB on X); outputs are low in reset, so no trim current flows then.
* More current on side A holds Y down: X high, Y low, D = 1 (code up,
* P(1) up). D is X through a high-trip inverter (above the saddle at every
* corner) and a second inverter, so D is 0 in reset and at the saddle; a dummy
* of both inverters loads Y.
* Ports: CK VBP GA GB X Y D VVDD VSS
.subckt latch_nor CK VBP GA GB X Y D VVDD VSS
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
* --- trim pull-downs (architecture, Trim; R16, R24). One bare short NMOS per
* output on the bank's gate line, drain on the output: GA on Y (the node that must
* fall, i.e. rise slower, for D = 1), GB on X. Same W and L as the bank's diode
* (1:1 mirror), L = 0.4u to follow the firing edge (Trim rule 1). The outputs sit
* at 0 V in reset, so the pull-downs carry nothing then; nothing in series.
XMPDA Y GA VSS VSS sg13_lv_nmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPDB X GB VSS VSS sg13_lv_nmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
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
