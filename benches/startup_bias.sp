* startup_bias: start-up of the bias reference from 0 V through the header
*
* header and bias as in the macro: VDD from {vdd} through 1 ohm, EN from a
* 200 ps edge at 100 ns through 5 kohm. VBN and VBP carry dummy latch loads
* (4 x W=17u L=1u each, 68 um^2 of L=1u gate, devices conducting). The
* reference current is read in an NMOS W=1u L=1u on VBN, drain held at
* 0.4 V by the probe source VIM.
*
* Run 1, transient: its initial operating point holds VVDD and every node of
* bias (VBN, VBP and the inner nodes G, X, P3, S, LK) at 0 V by .ic, with VDD
* up and EN low (header off); EN rises at 100 ns; I(2 us) is read at
* EN + 2 us = 2.1 us.
* Run 2, operating point with EN held high (VENON altered to vdd) and a
* .nodeset of the working state: I_settled.
* Designed range of I_settled: 0.5x to 2x of the tt target of 0.30 uA,
* i.e. 0.15 to 0.60 uA. Only inside it is bias_ratio = I(2 us)/I_settled
* printed; a reference that never starts (tens of pA in both runs if they
* came from one run) or a run-2 operating point in the zero state gives an
* error line and no bias_ratio.
*
* Figures: bias_i_ref_ua (run 1 at 2.1 us), bias_i_settled_ua (run 2),
* bias_ratio, header_rise_ns (VVDD 10 % to 90 % of vdd after EN).

.include cells/header.spice
.include cells/bias.spice

* supply and enable, real source impedances and edges
VSUP vsup 0 {vdd}
RSUP vsup vdd 1
VENS ens 0 PWL(0 0 100n 0 100.2n {vdd})
VENON ens2 ens 0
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

* run 1: VVDD and every node of bias at 0 V when the transient starts
.ic v(vvdd)=0 v(vbn)=0 v(vbp)=0 v(xb.g)=0 v(xb.x)=0 v(xb.p3)=0 v(xb.s)=0 v(xb.lk)=0
* run 2: working state (tt values, near enough at every corner)
.nodeset v(vdd)={vdd} v(vvdd)={vdd} v(en)={vdd} v(xh.hg)=0 v(vbn)=0.25 v(vbp)={vdd-0.4} v(xb.g)=0.4 v(xb.x)=0.09 v(xb.s)=0 v(xb.lk)={vdd-0.2}

.save v(vvdd) v(vbn) v(vbp) v(en) v(vsup) v(xb.s) i(vim)

.control
set num_threads=1
option method=gear reltol=1e-4
tran 1n 2.2u 0 5n
let vddv = v(vsup)[length(v(vsup)) - 1]
let v10 = 0.1 * vddv
let v90 = 0.9 * vddv
meas tran header_rise_s trig v(vvdd) val=$&v10 rise=1 targ v(vvdd) val=$&v90 rise=1
meas tran i_2us find i(vim) at=2.1u
let hr_ns = header_rise_s * 1e9
echo "header_rise_ns = $&hr_ns"
let i_ref_ua = -i_2us * 1e6
echo "bias_i_ref_ua = $&i_ref_ua"
set iref = $&i_ref_ua
* run 2: EN held high, operating point from the working-state nodeset
alter VENON dc = $&vddv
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
