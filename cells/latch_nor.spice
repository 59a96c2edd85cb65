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
* Regenerating loop (design review, R21): no minimum-length device in it or in
* series with it. The node capacitance is mostly the two cross pairs' gates; the
* race runs at tail current into it (0 V to the saddle, then to the inverter's
* trip), so the tail current and a small PMOS gate set the decision time.
* cross-coupled NMOS: the regenerating gm at the tail current; 1u/0.4u, 0.4 um2 of
* gate for matching, the larger part of each node's capacitance
XMNX X Y VSS VSS sg13_lv_nmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNY Y X VSS VSS sg13_lv_nmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* cross-coupled PMOS: cascode under the tail that cuts the losing side off. L = 2x
* minimum (R21); narrow, because its gate loads the other node and adds no gm under
* a saturated tail (2u/0.26u: 10 % slower, 4u/0.26u: 55 % slower at slow_cold);
* 1.2u keeps the tail saturated at the saddle (tail VSD ~0.15 V at slow_cold)
XMPX X Y px VVDD sg13_lv_pmos w=1.2u l=0.26u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMPY Y X py VVDD sg13_lv_pmos w=1.2u l=0.26u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
* CK switches: L = 2x minimum (R21); on at VSG ~0.9 V, a few mV in series with the
* tail; 2u so that tx's charge reaches px at the edge (1u: 15 % slower)
XMCX px CK tx VVDD sg13_lv_pmos w=2u l=0.26u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMCY py CK ty VVDD sg13_lv_pmos w=2u l=0.26u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* tails: 12 squares of L=1u PMOS on VBP (the bias's 1u/1u carries 0.2 / 0.3 /
* 0.44 uA at slow_cold / tt / fast_hot): 2x the first version's 6u/1u for the
* race current (slow_cold near balance 3.0 ns, was 5.8 ns); 12 um2 each, since
* their mismatch enters the offset directly; saturated at the saddle
XMTX tx VBP VVDD VVDD sg13_lv_pmos w=12u l=1u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XMTY ty VBP VVDD VVDD sg13_lv_pmos w=12u l=1u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
* --- trim pull-downs (architecture, Trim; R16, R24). One bare short NMOS per
* output on the bank's gate line, drain on the output: GA on Y (the node that must
* fall, i.e. rise slower, for D = 1), GB on X. Same W and L as the bank's diode
* (1:1 mirror), L = 0.4u to follow the firing edge (Trim rule 1). The outputs sit
* at 0 V in reset, so the pull-downs carry nothing then; nothing in series.
XMPDA Y GA VSS VSS sg13_lv_nmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPDB X GB VSS VSS sg13_lv_nmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* --- output: D = X through two inverters. The first has a high trip point (below,
* above the saddle) so it holds its output high while X rests at the saddle and
* through the reset.
* first inverter: PMOS 0.6u against one NMOS 0.15u/0.26u: high trip (0.60 / 0.52 /
* 0.70 V at tt / slow_cold / fast_hot, ngspice .dc; the saddle sits at 0.38 / 0.43 /
* 0.32 V), and little crowbar while X rests at the saddle (R12). One device, not two
* 0.15u/0.13u in series: their middle node floated in reset and X's fall after a 1
* kicked it 0.34 V below VSS, which moved the next firing's balance by 2.9 nA on the
* drawn latch at slow_cold (R19; notes/latch_nor-memory-stack-node.md)
XMD1P dn X VVDD VVDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMD1N dn X VSS VSS sg13_lv_nmos w=0.15u l=0.26u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* output inverter: D = X, drives capture_ddr's input and its wire (~6 fF)
XMD2P D dn VVDD VVDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMD2N D dn VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* dummy of both inverters on Y: equal load and equal kick-back on both nodes
XME1P en Y VVDD VVDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XME1N en Y VSS VSS sg13_lv_nmos w=0.15u l=0.26u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XME2P eo en VVDD VVDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XME2N eo en VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends latch_nor
