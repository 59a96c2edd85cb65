* power: supply power of the whole Aurbit macro at 10 MHz, worse of full-scale and flip-pair trims
*
* Drive as in benches/macro.sp: CLK from a PULSE with 200 ps edges through a kit
* clock buffer (sg13g2_buf_4); each output drives a kit flip-flop D input
* (sg13g2_dfrbp_1) and 20 fF of wire; trim pins from static sources through
* 1 kohm. The clock driver and the load flip-flops sit on their own source VDRV,
* so i(VDD) is the macro's VDD pin alone (header, hence every VVDD block, and
* iso with the charge it puts into the output loads).
*
* Trim words are set by four parameters, sign bit and the seven low bits of each
* word (nsg, nlo: TRIM_NAND; rsg, rlo: TRIM_NOR), 0 or 1:
*   +127 = 0111_1111 (sg 0, lo 1)   -128 = 1000_0000 (sg 1, lo 0)
*      0 = 0000_0000 (sg 0, lo 0)     -1 = 1111_1111 (sg 1, lo 1)
* Five runs, each from its own operating point (alterparam + reset), EN high
* from the start, 730 ns (clock rises at 20 + k*100 ns):
*   power_full_a.txt  NAND +127, NOR -128 (full scale)
*   power_full_b.txt  NAND -128, NOR +127 (full scale, the reverse)
*   power_pair_a.txt  NAND 0,    NOR -1   (nominal flip pair by design, balance at -0.5;
*                     in the transient the balance sits within a few nA of -1, so
*                     these runs include a latch resting near the saddle:
*                     notes/latch-trim-dynamic.md)
*   power_pair_b.txt  NAND -1,   NOR 0
*   power_pair_a_r6.txt  as pair_a at reltol 1e-6 (design-review R5)
* Each file holds the simulator's own time points (no linearize), so the
* average of i(VDD) is integrated on them, and the sign and bit-0 pins of both
* words, from which the script checks that each run has its case's trims.
* The files also hold the drain currents of the outputs' reset devices (latch_nand's
* PMOS XMPRX, XMPRY; latch_nor's NMOS XMNRX, XMNRY: design review R22) and the
* banks' static current: each bank's unit-bias diode XMUBP, VC's units XMVCP,
* its two mirror inputs XMDA, XMDB (each side's unit sum reaches VSS through its
* cascode and input) and its two followers XMFA, XMFB: every path of a bank's
* supply current (the gate switches are static CMOS).
* tools/meas/power.py reads the five files, classifies every firing (undecided
* fails), and prints p_uw, p_full_uw, p_pair_uw, t_rest_nand_ns,
* t_rest_nor_ns, i_reset_na (reset devices), i_reset_supply_na, x_reset_mv,
* bank_static_ua and the reltol comparison.
.include cells/aurbit.spice
.include sg13g2_stdcell.spice
VDD VDD 0 {vdd}
VDRV VDRV 0 {vdd}
VEN ENS 0 {vdd}
REN ENS EN 1k
* clock: rising edges at 20 + k*100 ns, through a kit buffer on VDRV (not counted)
VCLK CLKS 0 PULSE(0 {vdd} 20n 200p 200p 49.8n 100n)
XCLKDRV CLK CLKS VDRV 0 sg13g2_buf_4
* trim words (default: full_a)
.param nsg=0 nlo=1 rsg=1 rlo=0
VNS NS 0 {nsg*vdd}
VNL NL 0 {nlo*vdd}
VRS RS 0 {rsg*vdd}
VRL RL 0 {rlo*vdd}
RN7 NS TN7 1k
RN6 NL TN6 1k
RN5 NL TN5 1k
RN4 NL TN4 1k
RN3 NL TN3 1k
RN2 NL TN2 1k
RN1 NL TN1 1k
RN0 NL TN0 1k
RR7 RS TR7 1k
RR6 RL TR6 1k
RR5 RL TR5 1k
RR4 RL TR4 1k
RR3 RL TR3 1k
RR2 RL TR2 1k
RR1 RL TR1 1k
RR0 RL TR0 1k
XDUT CLK EN TN7 TN6 TN5 TN4 TN3 TN2 TN1 TN0 TR7 TR6 TR5 TR4 TR3 TR2 TR1 TR0
+ QR QF BIT SO ALARM VDD 0 aurbit
* output loads: the PMIC's first flip-flops (on VDRV) and 20 fF of wire each
XFQR FQR FQRN CLK QR VDRV VDRV 0 sg13g2_dfrbp_1
XFQF FQF FQFN CLK QF VDRV VDRV 0 sg13g2_dfrbp_1
XFBIT FBIT FBITN CLK BIT VDRV VDRV 0 sg13g2_dfrbp_1
CWQR QR 0 20f
CWQF QF 0 20f
CWBIT BIT 0 20f
* the NOR latch fires while CLK is low, so at t = 0 it is bistable: start it resolved;
* the NAND latch is in reset at t = 0 (CLK low): both outputs high. Without the NAND
* nodeset the operating point of the drawn (extracted) core failed at slow_cold with
* one trim word (notes/macro-op-slow-cold.md)
.nodeset v(xdut.xr)={vdd} v(xdut.yr)=0 v(xdut.xn)={vdd} v(xdut.yn)={vdd}
* rshunt: 1 Tohm from every node to ground (about 1 pA a node, about 1 nA in all, a
* thousandth of the figure) lets the operating point converge at slow_cold, where it
* failed with all blocks together (as in benches/macro.sp)
.option method=gear reltol=1e-4 rshunt=1e12
.save v(VDD) i(VDD) v(CLK) v(xdut.ckc) v(xdut.ckl) v(xdut.dr) v(xdut.df) v(xdut.vvdd)
+ v(xdut.xn) v(xdut.yn) v(xdut.xr) v(xdut.yr) v(TN7) v(TN0) v(TR7) v(TR0)
+ @n.xdut.xlnand.xmprx.nsg13_lv_pmos[ids] @n.xdut.xlnand.xmpry.nsg13_lv_pmos[ids]
+ @n.xdut.xlnor.xmnrx.nsg13_lv_nmos[ids] @n.xdut.xlnor.xmnry.nsg13_lv_nmos[ids]
+ @n.xdut.xbkn.xmubp.nsg13_lv_pmos[ids] @n.xdut.xbkn.xmvcp.nsg13_lv_pmos[ids] @n.xdut.xbkn.xmda.nsg13_lv_nmos[ids] @n.xdut.xbkn.xmdb.nsg13_lv_nmos[ids] @n.xdut.xbkn.xmfa.nsg13_lv_nmos[ids] @n.xdut.xbkn.xmfb.nsg13_lv_nmos[ids]
+ @n.xdut.xbkr.xmubp.nsg13_lv_pmos[ids] @n.xdut.xbkr.xmvcp.nsg13_lv_pmos[ids] @n.xdut.xbkr.xmda.nsg13_lv_nmos[ids] @n.xdut.xbkr.xmdb.nsg13_lv_nmos[ids] @n.xdut.xbkr.xmfa.nsg13_lv_nmos[ids] @n.xdut.xbkr.xmfb.nsg13_lv_nmos[ids]
* Time step. Every firing, reset, capture and output edge lies within a few ns
* of a CLK edge (at tt every step the simulator cut below 0.1 ns fell within
* 5.2 ns of an edge, and the slowest firing rested 4.98 ns): the step is capped
* at tstep, 0.1 ns, from t = 0 and from FPRE before each CLK edge to FPOST after
* it. With a 1 ns cap everywhere, power moved 2 % and the rest times up to 3.5x
* (notes/supply-benches.md), so the cap stays there. Between the windows only
* slow settling goes on, and the cap is lifted to ngspice's tstop/50 (14.6 ns)
* by `set nostepsizelimit`, which ngspice reads again at each resume; the local
* truncation error sets the step there (design review R28; at tt the four 1e-4
* runs took 40 to 50 s each against 80; power and rest times of the full-scale
* and pair_b runs within 0.03 %. The reset-window figures, sampled now at two
* or three points a window where the supply current still slopes by 2 %,
* moved: i_reset_na 3.10 to 2.96 nA, x_reset_mv 0.009 to 0.007 mV,
* i_reset_supply_na 9506 to 9457 nA, against limits of 1000 nA and 10 mV).
* FPOST is written to
* power_steps.txt: tools/meas/power.py fails a run in which a firing rests past
* FPOST - 2 ns, which would leave its end to the coarse steps.
.tran 0.1n 730n
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set vecs = ( v(vdd) i(vdd) v(clk) v(xdut.ckc) v(xdut.ckl) v(xdut.dr) v(xdut.df) v(xdut.vvdd) v(xdut.xn) v(xdut.yn) v(xdut.xr) v(xdut.yr) v(tn7) v(tn0) v(tr7) v(tr0) @n.xdut.xlnand.xmprx.nsg13_lv_pmos[ids] @n.xdut.xlnand.xmpry.nsg13_lv_pmos[ids] @n.xdut.xlnor.xmnrx.nsg13_lv_nmos[ids] @n.xdut.xlnor.xmnry.nsg13_lv_nmos[ids] @n.xdut.xbkn.xmubp.nsg13_lv_pmos[ids] @n.xdut.xbkn.xmvcp.nsg13_lv_pmos[ids] @n.xdut.xbkn.xmda.nsg13_lv_nmos[ids] @n.xdut.xbkn.xmdb.nsg13_lv_nmos[ids] @n.xdut.xbkn.xmfa.nsg13_lv_nmos[ids] @n.xdut.xbkn.xmfb.nsg13_lv_nmos[ids] @n.xdut.xbkr.xmubp.nsg13_lv_pmos[ids] @n.xdut.xbkr.xmvcp.nsg13_lv_pmos[ids] @n.xdut.xbkr.xmda.nsg13_lv_nmos[ids] @n.xdut.xbkr.xmdb.nsg13_lv_nmos[ids] @n.xdut.xbkr.xmfa.nsg13_lv_nmos[ids] @n.xdut.xbkr.xmfb.nsg13_lv_nmos[ids] )
let fpre = 1n
let fpost = 10n
let tend = 730n
echo "fpost_s $&fpost" > power_steps.txt
* CLK edges at 20 + k*50 ns
compose anchor start=20n stop=720n step=50n
let nw = length(anchor)
* Charge tolerance of the pair_a runs (design review R5, R32). ngspice's
* truncation-error control accepts a step whose error in a capacitor's current
* is under reltol * max(|q|, chgtol) / step (and abstol + reltol * |i|). With
* the default chgtol, 1e-14 C, that floor is 10 nA at reltol 1e-4 and a 0.1 ns
* step, ten times the NOR's imbalance at code -1 (about 1 nA), and the latch's
* nodes hold about 1 fC: the 1e-4 run's steps did not follow the firing, its
* NOR looked further from balance than the 1e-6 run's, and as the bias settled
* after the operating point its first 1 came one or two firings later; the
* latch then alternates 0/1, and one rise more or less of QF and BIT into their
* loads is about 1 % of the window (notes/power-reltol-rise.md). pair_a at
* 1e-4 therefore runs with chgtol 1e-16 and pair_a_r6 at 1e-6 with 1e-14, the
* same floor reltol * chgtol = 1e-20 C (0.1 nA at 0.1 ns) in both, so the two
* differ in the relative tolerance only. The full-scale and pair_b runs keep
* the default: their latches decide on a unit or more (15 nA and up) and rest
* under 2.6 ns; pair_a took 2.5 times as long with it (124 s against 49 s).
let ncase = 1
while ncase le 5
  if ncase eq 1
    set case = full_a
  end
  if ncase eq 2
    set case = full_b
    alterparam nsg=1
    alterparam nlo=0
    alterparam rsg=0
    alterparam rlo=1
    reset
  end
  if ncase eq 3
    * chgtol for the two pair_a runs: see the note above the loop
    set case = pair_a
    alterparam nsg=0
    alterparam nlo=0
    alterparam rsg=1
    alterparam rlo=1
    reset
    option chgtol=1e-16
  end
  if ncase eq 4
    set case = pair_b
    alterparam nsg=1
    alterparam nlo=1
    alterparam rsg=0
    alterparam rlo=0
    reset
    option chgtol=1e-14
  end
  if ncase eq 5
    * R5: the flip-pair case again with a 100x tighter reltol, and the same
    * charge floor reltol * chgtol = 1e-20 C as pair_a
    set case = pair_a_r6
    alterparam nsg=0
    alterparam nlo=0
    alterparam rsg=1
    alterparam rlo=1
    reset
    option reltol=1e-6 chgtol=1e-14
  end
  * a pause at each window's end and at the next one's start
  let i = 0
  while i lt nw
    let ta = anchor[i] - fpre
    let tb = anchor[i] + fpost
    if i gt 0
      stop when time = $&ta
    end
    if tb lt tend
      stop when time = $&tb
    end
    let i = i + 1
  end
  unset nostepsizelimit
  run
  let i = 1
  while i lt nw
    set nostepsizelimit
    resume
    unset nostepsizelimit
    resume
    let i = i + 1
  end
  if tb lt tend
    set nostepsizelimit
    resume
    unset nostepsizelimit
  end
  delete all
  wrdata power_{$case}.txt $vecs
  let ncase = ncase + 1
end
.endc
.end
