* standby: macro supply current with EN low and the clock running, VVDD settled
*
* Drive as in benches/macro.sp (kit clock buffer, output flip-flops and 20 fF
* each, trim pins through 1 kohm), but EN is held low through 1 kohm. The clock
* driver and the load flip-flops sit on their own source VDRV, so i(VDD) is the
* macro's VDD pin alone: header off-current, its EN inverter and iso.
* Trims at full scale (NAND +127, NOR -128): pins at both levels.
*
* VVDD is left floating by the header and settles where the header's
* off-current meets the leakage of the VVDD blocks; from VDD that takes
* C_VVDD / g, tens of microseconds (design-review R15). So the transient starts
* with VVDD near its settled level:
*   1. op with CLK low, then op with CLK high: VVDD settled with the clock
*      stopped either way; the transient's .ic is their mean (50 % duty).
*   2. ac at the CLK-low operating point with 1 A ac into VVDD (IVC, 0 A in
*      every other analysis): C_VVDD = Im(1/Z) / (2 pi f) at 10 kHz.
*   3. tran, 12 clock periods, from .ic v(xdut.vvdd) = that mean.
* standby_op.txt holds C_VVDD and the operating points, standby.txt the
* transient (simulator's own time points). tools/meas/standby.py averages
* -i(VDD) over the last whole periods and reads VVDD's drift dV/dt there
* from VVDD at the same clock phase (CLK rises) at both window ends. The
* charge that goes into C_VVDD, C_VVDD*|dV/dt|, bounds the error of the
* average against the settled current; the window is settled when that bound
* is under 5 % of the average or 0.5 nA (1 % of the 50 nA row), the larger.
* Otherwise the run fails and i_na is not printed.
* Figures: i_na, vvdd_v, dvvdd_dt_mv_per_us, i_drift_bound_na, c_vvdd_pf.
.include cells/aurbit.spice
.include sg13g2_stdcell.spice
VDD VDD 0 {vdd}
VDRV VDRV 0 {vdd}
VEN ENS 0 0
REN ENS EN 1k
* clock: rising edges at 20 + k*100 ns through a kit buffer on VDRV (not counted);
* ckinv = 1 inverts it for the CLK-high operating point
.param ckinv=0 vvic=0
VCLK CLKS 0 PULSE({ckinv*vdd} {(1-ckinv)*vdd} 20n 200p 200p 49.8n 100n)
XCLKDRV CLK CLKS VDRV 0 sg13g2_buf_4
VNS NS 0 0
VNL NL 0 {vdd}
RN7 NS TN7 1k
RN6 NL TN6 1k
RN5 NL TN5 1k
RN4 NL TN4 1k
RN3 NL TN3 1k
RN2 NL TN2 1k
RN1 NL TN1 1k
RN0 NL TN0 1k
RR7 NL TR7 1k
RR6 NS TR6 1k
RR5 NS TR5 1k
RR4 NS TR4 1k
RR3 NS TR3 1k
RR2 NS TR2 1k
RR1 NS TR1 1k
RR0 NS TR0 1k
XDUT CLK EN TN7 TN6 TN5 TN4 TN3 TN2 TN1 TN0 TR7 TR6 TR5 TR4 TR3 TR2 TR1 TR0
+ QR QF BIT SO ALARM VDD 0 aurbit
* output loads: the PMIC's first flip-flops (on VDRV) and 20 fF of wire each
XFQR FQR FQRN CLK QR VDRV VDRV 0 sg13g2_dfrbp_1
XFQF FQF FQFN CLK QF VDRV VDRV 0 sg13g2_dfrbp_1
XFBIT FBIT FBITN CLK BIT VDRV VDRV 0 sg13g2_dfrbp_1
CWQR QR 0 20f
CWQF QF 0 20f
CWBIT BIT 0 20f
* ac probe of C_VVDD: no current outside the ac analysis
IVC 0 xdut.vvdd dc 0 ac 1
.ic v(xdut.vvdd)={vvic}
.option method=gear reltol=1e-4
.save v(VDD) i(VDD) v(CLK) v(xdut.vvdd)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* vectors belong to their analysis' plot; the figures move on as variables
op
let v_lo = v(xdut.vvdd)
let i_lo = -i(vdd)
set vlo = "$&v_lo"
set ilo = "$&i_lo"
ac lin 1 10k 10k
let c_vvdd = imag(1 / v(xdut.vvdd)) / (2 * pi * 10e3)
set cv = "$&c_vvdd"
alterparam ckinv=1
reset
op
let v_hi = v(xdut.vvdd)
let i_hi = -i(vdd)
let v_ic = ($vlo + v_hi) / 2
echo "c_vvdd_f $cv" > standby_op.txt
echo "vvdd_op_clk_low_v $vlo" >> standby_op.txt
echo "vvdd_op_clk_high_v $&v_hi" >> standby_op.txt
echo "i_op_clk_low_a $ilo" >> standby_op.txt
echo "i_op_clk_high_a $&i_hi" >> standby_op.txt
echo "vvdd_ic_v $&v_ic" >> standby_op.txt
alterparam ckinv=0
alterparam vvic=$&v_ic
reset
tran 0.1n 1230n
wrdata standby.txt v(vdd) i(vdd) v(clk) v(xdut.vvdd)
.endc
.end
