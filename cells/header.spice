* header: PMOS power switch VDD -> VVDD with enable, and VVDD decoupling
*
* Ports: EN VDD VVDD VSS
*   EN   high = macro on. Drives an inverter on VDD whose output HG is the
*        header gate: EN low -> HG = VDD -> header off at VSG = 0.
*   VDD  always-on supply; VVDD switched supply of every block but iso.
*
* Loads on VVDD: about 10 uA average, a few hundred uA for about 100 ps at
* each clock edge. The edge charge (300 uA x 100 ps = 30 fC) comes from the
* 1.9 pF of MIM decoupling (16 mV by charge alone); the header recharges it
* with R_on x C = 0.75 ns, well inside a half period.
*
* Key numbers (ngspice, benches/header.sp and benches/startup_bias.sp):
*   R_on at 10 uA load: 394 ohm tt, 434 ohm slow_cold, 362 ohm fast_hot
*   VVDD droop on a 300 uA x 100 ps edge: 21 mV tt, 19 mV slow_cold,
*   23 mV fast_hot (beyond the 4 mV DC drop)
*   off-current from VDD, EN low, VVDD at 0 V, header plus EN inverter:
*   10.5 nA at fast_hot (ff 1.32 V 85 C), 0.18 nA at tt
*   VVDD rise time, 10 % to 90 % after EN, bias and its tail loads on VVDD:
*   3.2 ns tt, 4.0 ns slow_cold, 2.8 ns fast_hot

.subckt header EN VDD VVDD VSS

* --- EN inverter on VDD ---
* pulls HG to VDD in standby; L=0.5u, its leakage only counts with EN high
XMIP HG EN VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* pulls HG low (header on) in about 2 ns (estimate from 60 fF of header gate); L=1u for low off-current in standby (EN low, VDS = VDD)
XMIN HG EN VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* --- header ---
* W/L 12u/0.3u: R_on about 390 ohm (3 mV at 10 uA average); L=0.3u cuts off-current 8x against L=0.13u at fast_hot
XMH VVDD HG VDD VDD sg13_lv_pmos w=12u l=0.3u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u

* --- VVDD decoupling ---
* 2 x 0.94 pF MIM (1.5 fF/um^2): 30 fC edge charge -> 16 mV on VVDD
XC1 VVDD VSS cap_cmim w=25u l=25u
XC2 VVDD VSS cap_cmim w=25u l=25u

.ends header
