* startup: start-up of the bias reference from 0 V, and the macro's wake-up to its first correct bit
*
* One deck, two disjoint circuits sharing the EN source VENS (low for 10 us, then
* a 200 ps edge at 10 us), each through its own resistor:
*
* A. Block level (from benches/startup_bias.sp): header and bias as in the
*    macro, VDD from {vdd} through 1 ohm, EN through 5 kohm. VBN and VBP carry
*    dummy latch loads (4 x W=17u L=1u each, 68 um^2 of L=1u gate, devices
*    conducting). The reference current is read in an NMOS W=1u L=1u on VBN,
*    drain held at 0.4 V by the probe source VIM.
* B. Whole macro: an aurbit instance with both trims at +127 (both latches
*    decide 1, so a powered-down or isolated output, held at 0, never passes),
*    driven as in benches/macro.sp: CLK from a PULSE with 200 ps edges through a
*    kit clock buffer; outputs to kit flip-flops and 20 fF each; trim pins
*    through 1 kohm; EN through 1 kohm. CLK is held low until 9.52 us and runs
*    from there (rises at 9.52 us + k*100 ns: five periods of standby with the
*    clock running, and the first rise 20 ns after EN, as in the macro bench).
*
* Run 1, transient to EN + 2.1 us: its initial operating point holds both
* VVDDs and every node of both bias blocks (VBN, VBP and the inner nodes G, X,
* P3, S, LK) at 0 V by .ic, with VDD up and EN low (headers off); no uic
* (notes/bias-startup.md, 3). EN stays low for 10 us (design review R7: the
* macro wakes from standby, whatever leakage has done to VVDD and the bias
* nodes by then) and rises at 10 us; I(2 us) is read at 12 us. The largest
* step is 1 ns: the standby holds nothing that moves faster, and after EN the step
* is set by the edges and the local error (the same deck with EN at 100 ns gave
* the same bias figures and took as long at 1 ns and 10 ns, tt). At 10 ns and at
* 5 ns, with the trim bank in the macro, runs stopped on 'timestep too small' at
* a rising clock edge after EN (0.12 to 1.5 us after it, tt and slow_cold; ngspice
* named node men); the firing transients of latchsim need the same finer steps
* (RETRY_TMAX there). The
* record starts at 9.4 us (tstart), before the clock does.
* The clock is held for the first 9.5 us because it costs: 10 us of standby at
* tt took 136 s with the clock running against 8 s held, and moved nothing
* the wake-up sees (VVDD at 10 us 0.33 mV running, 0.41 mV held; fast_hot
* 5.7 mV and 6.2 mV; hand runs of this deck's circuit B and header, EN held low).
* Run 2, operating point of circuit A with its EN held high (VENON altered to
* vdd) and a .nodeset of its working state: I_settled. Circuit B's sources
* (VMDD, VDRV, VLO) are set to 0 V for it, so B sits at 0 V and takes no part:
* with B powered, in standby or awake, this operating point did not converge
* at slow_cold (notes/supply-benches.md).
* Designed range of I_settled: 0.5x to 2x of the tt target of 0.30 uA, i.e.
* 0.15 to 0.60 uA. Only inside it is bias_ratio = I(2 us)/I_settled printed; a
* reference that never starts or a run-2 operating point in the zero state
* gives an error line and no bias_ratio.
*
* Figures (deck): bias_i_ref_ua (run 1 at 12 us), bias_i_settled_ua (run 2),
* bias_ratio, header_rise_ns (circuit A's VVDD 10 % to 90 % of vdd after EN).
* startup.txt (run 1, circuit B, from 9.4 us, linearized at 0.1 ns) goes to
* tools/meas/startup.py: wake_cycle (first clock cycle after EN from which
* every bit of both latches is correct, to the end of the record; cycle 1
* begins at the first CLK rise after EN), wake_ns (EN to that cycle's
* CLK rise) and standby_outputs_high (clock edges in standby at which QR, QF
* or BIT read high: isolation holds them at 0).

.include cells/aurbit.spice
.include sg13g2_stdcell.spice

* shared enable edge
VENS ens 0 PWL(0 0 10u 0 10.0002u {vdd})

* run 2 raises circuit A's EN through VENON
VENON ens2 ens 0

* --- A: header + bias with probe ------------------------------------------
VSUP vsup 0 {vdd}
RSUP vsup vdd 1
REN ens2 en 5k

XH en vdd vvdd 0 header
XB vbn vbp vvdd 0 bias

* dummy latch loads: tail-sized NMOS on VBN and PMOS on VBP, conducting
XLN1 vvdd vbn 0 0 sg13_lv_nmos w=17u l=1u ng=1 as=5.78p ad=5.78p ps=34.68u pd=34.68u
XLN2 vvdd vbn 0 0 sg13_lv_nmos w=17u l=1u ng=1 as=5.78p ad=5.78p ps=34.68u pd=34.68u
XLN3 vvdd vbn 0 0 sg13_lv_nmos w=17u l=1u ng=1 as=5.78p ad=5.78p ps=34.68u pd=34.68u
XLN4 vvdd vbn 0 0 sg13_lv_nmos w=17u l=1u ng=1 as=5.78p ad=5.78p ps=34.68u pd=34.68u
XLP1 0 vbp vvdd vvdd sg13_lv_pmos w=17u l=1u ng=1 as=5.78p ad=5.78p ps=34.68u pd=34.68u
XLP2 0 vbp vvdd vvdd sg13_lv_pmos w=17u l=1u ng=1 as=5.78p ad=5.78p ps=34.68u pd=34.68u
XLP3 0 vbp vvdd vvdd sg13_lv_pmos w=17u l=1u ng=1 as=5.78p ad=5.78p ps=34.68u pd=34.68u
XLP4 0 vbp vvdd vvdd sg13_lv_pmos w=17u l=1u ng=1 as=5.78p ad=5.78p ps=34.68u pd=34.68u

* reference current probe: unit NMOS on VBN at VDS = 0.4 V (middle of the
* latch tails' 0.2 to 0.6 V)
XIM dim vbn 0 0 sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
VIM dim 0 0.4

* --- B: whole macro ---------------------------------------------------------
VMDD mvdd 0 {vdd}
VDRV vdrv 0 {vdd}
RMEN ens men 1k
VCLK clks 0 PULSE(0 {vdd} 9.52u 200p 200p 49.8n 100n)
XCLKDRV clk clks vdrv 0 sg13g2_buf_4
* trim words: both +127 = 0111_1111 (sign pin low, low pins high)
VSG sg 0 0
VLO lo 0 {vdd}
RN7 sg tn7 1k
RN6 lo tn6 1k
RN5 lo tn5 1k
RN4 lo tn4 1k
RN3 lo tn3 1k
RN2 lo tn2 1k
RN1 lo tn1 1k
RN0 lo tn0 1k
RR7 sg tr7 1k
RR6 lo tr6 1k
RR5 lo tr5 1k
RR4 lo tr4 1k
RR3 lo tr3 1k
RR2 lo tr2 1k
RR1 lo tr1 1k
RR0 lo tr0 1k
XDUT clk men tn7 tn6 tn5 tn4 tn3 tn2 tn1 tn0 tr7 tr6 tr5 tr4 tr3 tr2 tr1 tr0
+ qr qf bit so alarm mvdd 0 aurbit
* output loads: the PMIC's first flip-flops and 20 fF of wire each
XFQR fqr fqrn clk qr vdrv vdrv 0 sg13g2_dfrbp_1
XFQF fqf fqfn clk qf vdrv vdrv 0 sg13g2_dfrbp_1
XFBIT fbit fbitn clk bit vdrv vdrv 0 sg13g2_dfrbp_1
CWQR qr 0 20f
CWQF qf 0 20f
CWBIT bit 0 20f

* run 1: both VVDDs and every node of both bias blocks at 0 V when the transient starts
.ic v(vvdd)=0 v(vbn)=0 v(vbp)=0 v(xb.g)=0 v(xb.x)=0 v(xb.p3)=0 v(xb.s)=0 v(xb.lk)=0
.ic v(xdut.vvdd)=0 v(xdut.vbn)=0 v(xdut.vbp)=0 v(xdut.xbias.g)=0 v(xdut.xbias.x)=0
+ v(xdut.xbias.p3)=0 v(xdut.xbias.s)=0 v(xdut.xbias.lk)=0
* run 2: working state of circuit A (tt values, near enough at every corner)
.nodeset v(vdd)={vdd} v(vvdd)={vdd} v(en)={vdd} v(xh.hg)=0 v(vbn)=0.25 v(vbp)={vdd-0.4} v(xb.g)=0.4 v(xb.x)=0.09 v(xb.s)=0 v(xb.lk)={vdd-0.2}

.save v(vvdd) v(vbn) v(vbp) v(en) v(vsup) v(xb.s) i(vim)
+ v(ens) v(men) v(clk) v(xdut.ckc) v(xdut.dr) v(xdut.df) v(xdut.vvdd) v(qr) v(qf) v(bit)
+ v(tn7) v(tn0) v(tr7) v(tr0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* rshunt: 1 Tohm from every node to ground, as in macro.sp and power.sp. Without it the
* transient stopped 22 ps after EN at the crossing corner slow_cold_hv (ss, -20 C,
* 1.32 V) with "timestep too small" on bias node S, which a pA leakage copy holds
* there; with it, or with gmin 1e-13, bias_ratio is 1.0074 (docs/crossings.md,
* notes/startup-crossing-timestep.md)
option method=gear reltol=1e-4 rshunt=1e12
tran 0.1n 12.1u 9.4u 1n
let vddv = v(vsup)[length(v(vsup)) - 1]
let v10 = 0.1 * vddv
let v90 = 0.9 * vddv
meas tran header_rise_s trig v(vvdd) val=$&v10 rise=1 targ v(vvdd) val=$&v90 rise=1
meas tran i_2us find i(vim) at=12u
let hr_ns = header_rise_s * 1e9
echo "header_rise_ns = $&hr_ns"
let i_ref_ua = -i_2us * 1e6
echo "bias_i_ref_ua = $&i_ref_ua"
set iref = $&i_ref_ua
* linearize makes a new plot: the supply value moves on as a variable
set vdd_v = $&vddv
linearize v(ens) v(men) v(clk) v(xdut.ckc) v(xdut.dr) v(xdut.df) v(xdut.vvdd) v(qr) v(qf) v(bit) v(tn7) v(tn0) v(tr7) v(tr0)
wrdata startup.txt v(ens) v(men) v(clk) v(xdut.ckc) v(xdut.dr) v(xdut.df) v(xdut.vvdd) v(qr) v(qf) v(bit) v(tn7) v(tn0) v(tr7) v(tr0)
* run 2: circuit A's EN held high, circuit B at 0 V, operating point from the working-state nodeset
alter VENON dc = $vdd_v
alter VMDD dc = 0
alter VDRV dc = 0
alter VLO dc = 0
op
let i_set_ua = -i(vim) * 1e6
echo "bias_i_settled_ua = $&i_set_ua"
if i_set_ua > 0.15
  if i_set_ua < 0.6
    let ratio = $iref / i_set_ua
    echo "bias_ratio = $&ratio"
  else
    echo "ERROR: settled bias current $&i_set_ua uA above the designed 0.15 to 0.60 uA: no bias_ratio"
  end
else
  echo "ERROR: settled bias current $&i_set_ua uA below the designed 0.15 to 0.60 uA (reference not running): no bias_ratio"
end
.endc

.end
