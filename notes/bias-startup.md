# bias: start-up path and its bench

1. Static current of a plain start-up inverter. What failed: a pull-up of
   node S by a long PMOS (gate at VBN or VSS) draws 100 nA at tt even at
   W=0.15u L=40u (ngspice .op), a seventh of the whole budget. A pull-up
   that is only the off-leakage of a short PMOS does not work either: the
   kit's lv PMOS leaks less than the lv NMOS pull-down at VGS = 0 (46 pA for
   W=1u L=0.13u PMOS against 130 pA for a W=0.5u L=1u NMOS at tt), so S would
   sit low in the zero-current state. Fix: S is pulled up by a PMOS mirror of
   the leakage of XMLK (NMOS, gate at VSS, 4x the width of the detector
   XMSN), and lifted by XC1 (13.5 fF MIM from VVDD) while VVDD ramps. Working
   state: 3 nA at tt, 110 nA at fast_hot. From the zero-current state in DC it
   starts within 5 us at tt and within 2 ms at slow_cold.

2. The start-up path is needed. With the kick device XMS turned off (gate at
   VSS, copy in /tmp only), the reference stays in a low state after EN at tt
   (0.024 uA at EN + 2 us, ratio 0.08) and slow_cold (0.003 uA, ratio 0.017);
   at fast_hot it starts alone on leakage (ratio 0.995).

3. Bench with uic. What failed: with `tran ... uic` the header gate HG
   read 0.07 V at t = 0 despite its .ic, so the header conducts from
   t = 0 and VVDD rose in the first 30 ps, long before EN: the run would
   have started the reference before EN. Fix: no uic; the transient's own
   operating point holds VVDD and every node of bias at 0 V by .ic, with VDD
   up and the header off, and EN rises at 100 ns (VVDD 10-90 % 3 ns later).

4. Settled value from a separate run. With the reference's connection
   XMP1 -> VBN cut (a copy in /tmp), run 2 reads 0.0002 uA and the bench
   prints the error line and no bias_ratio, as it should.
