* latch_nand: NAND SR latch, reset high while CK is low, fired into metastability
* on the rising edge of CK. Each side pulls down through a stack
*   node -- cross-coupled NMOS -- CK NMOS -- t -- tail NMOS (gate VBN) -- VSS
* Trim: one short pull-down per output on the trim bank's gate line (GA on X,
* GB on Y), its current steered to VVDD while CK is low (R22, R23).
* More current on side A pulls X down first: X low, Y high, D = 1 (code up,
* P(1) up). D is NOT X through a low-trip inverter and two more, so it stays 0
* while X sits at the saddle and through the reset; an equal dummy loads Y.
* Tails are mirrored from the bias reference's VBN (W=1u L=1u carries
* about 0.3 uA at tt): tail 7u/1u 3.4 uA at the saddle (2.2 / 4.5 uA at
* slow_cold / fast_hot; trim_step's nand_itail_ua on the drawn latch).
* Matching (design review, R21): no device in the regenerating loop or in series
* with it has the minimum length. Per output node, about 11 fF of the ~17 fF (hand
* estimate from the sizes) is gate of the other side's cross pair, the rest
* drains, the output inverter's gate and wire.
* Ports: CK VBN VC GA GB X Y D VVDD VSS
.subckt latch_nand CK VBN VC GA GB X Y D VVDD VSS
* reset pull-ups: 0.3u is enough to restore X, Y in a 50 ns phase; small to keep C(X) low
XMPRX X CK VVDD VVDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPRY Y CK VVDD VVDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* cross-coupled PMOS: the regenerating gm. L=0.3u for matching (offset/noise <= 7,
* R21); 1.5u, not 2u: less gate on the other node (faster firing) while the saddle
* stays above the first output inverter's low trip (0.55 V at slow_cold)
XMPX X Y VVDD VVDD sg13_lv_pmos w=1.5u l=0.3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMPY Y X VVDD VVDD sg13_lv_pmos w=1.5u l=0.3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
* cross-coupled NMOS: cascode on the tail. L=0.3u, not 0.13u: area 0.3 um2 for
* matching (R21); the tail (VDS ~90 mV at the slow_cold saddle, edge of
* saturation) takes up part of its Vth error as a shift of nx.
* 1u: wide enough not to limit the race current, small gate on the other node
XMNX X Y nx VSS sg13_lv_nmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNY Y X ny VSS sg13_lv_nmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* CK switches: in series with the loop, in triode on top of the tail. L=0.2u, not
* minimum (R21): it drops ~5 mV at the saddle, so its Vth error is a small share.
* 0.6u: small channel and junction on nx/tx, which fall with X at the firing
XMCX nx CK tx VSS sg13_lv_nmos w=0.6u l=0.2u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMCY ny CK ty VSS sg13_lv_nmos w=0.6u l=0.2u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
* tails: 7 squares of L=1u on VBN, 3.4 uA at the saddle at tt (about 0.5 uA per um), below what
* the cross pair would carry at the saddle, so the tail sets the race current and stays
* saturated; L=1u for matching. 7u, not 6u: current per node capacitance for the
* decision time (slow_cold within its 3.2 ns budget with the longer cross pair)
XMTX tx VBN VSS VSS sg13_lv_nmos w=7u l=1u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
XMTY ty VBN VSS VSS sg13_lv_nmos w=7u l=1u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
* --- trim pull-downs (architecture, Trim; R16, R22, R23). One bare short NMOS per
* output on the bank's gate line (GA on X, the node that must fall for D = 1; GB on
* Y), 1.2 times the bank's mirror input (1u/0.4u): a 1.2:1 mirror, since this
* latch's transient weighs its trim 0.93 of the DC shape and its sigma is the
* larger (66 against 62 nA at tt), so the two latches' steps sit near 0.26 sigma
* with one bank (the NOR's mirror runs 1.17 from DIBL); L = 0.4u: short enough to
* follow the firing edge (Trim rule 1). Above it a cascode (XMK) and a
* current-steering pair that sends the current to VVDD while CK is low (reset: no
* trim current through an output, R22, R23) and to the output while CK is high.
XMPDA ka GA VSS VSS sg13_lv_nmos w=1.2u l=0.4u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMPDB kb GB VSS VSS sg13_lv_nmos w=1.2u l=0.4u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
* cascode on the pull-down's drain (R18): a copy of the bank's mirror cascode XMC
* (1u/0.13u) at the pull-down's ratio, 1.2u, on the same VC: at the same current
* density as XMC, so the pull-down's drain ka sits at
* VC - Vgs(I), equal to the bank's input drain at every code, whatever the output
* does; ka never starts a firing from 0 V (Trim rule 1), and the steering pair
* above it switches without moving it
XMKA pa VC ka VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMKB pb VC kb VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
* pedestal: a fixed sink on each steering node, 2u/1u on VBN (0.78 / 0.55 / 1.01 uA
* at tt / slow_cold / fast_hot, .op at VDS 0.6 V), steered with the trim current.
* The clock edges kick pa about 90 mV and the node then settles on whatever current
* leaves it: with only the trim's one or two units (8 to 30 nA near code 0) that
* took longer than the firing, so the units near code 0 reached X too late and the
* -1/0 step weighed 0.07 to 0.68 of its DC value on the drawn latch (tdc_nand,
* R16). With the pedestal the node settles in a fraction of a nanosecond; the
* pedestal is the same on both sides, so it adds nothing to the trim, only its
* mismatch to the offset and its noise to sigma (about +11 %); one more square
* (4u/2u) added noise without a better step (notes/latch_nand-steering-pedestal.md)
XMQA pa VBN VSS VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMQB pb VBN VSS VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* steering to the output while CK is high: minimum switches in triode (their drop
* at full scale not measured; the cascode XMK below keeps it off the pull-down)
XMSXA X CK pa VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMSXB Y CK pb VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* steering to VVDD while CK is low (gate CKB)
XMSVA VVDD CKB pa VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMSVB VVDD CKB pb VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* CKB: local minimum inverter of CK, drives the two steering gates only
XMCBP CKB CK VVDD VVDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMCBN CKB CK VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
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
* reset of the stack's middle node (R19): d1p floats while X is high, and X's rise
* in the reset after a 1 kicked it about 0.13 V above VVDD (after a 0, 0.04 V),
* still 76 mV apart at the next edge (tt), opposite on e1p; it unloads into X's
* gate charge at the firing: the next balance moved by 16 nA, 0.25 sigma. Held at
* VVDD while CK is low, d1p is the same after either bit; off while CK is high
XMD1R d1p CK VVDD VVDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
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
XME1R e1p CK VVDD VVDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XME2P e2 e1 VVDD VVDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XME2N e2 e1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
.ends latch_nand
