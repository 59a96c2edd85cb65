* macro: the whole Aurbit macro at 10 MHz, trims forcing each latch both ways.
* Clock: a PULSE source with 200 ps edges through a kit clock buffer (sg13g2_buf_4)
* on VDD, as the PMIC's clock tree drives the CLK pin. Outputs: each drives a kit
* flip-flop D input (sg13g2_dfrbp_1, the PMIC's first register) and 20 fF of
* estimated wire. Trim pins: static sources through 1 kohm each. Two runs of
* five periods, each from its own operating point (trim words are set between
* counting windows, and a step of the word moves VBN/VBP for about 1 us while
* the gate charge of the switched units redistributes: notes/):
*   run 1: TRIM_NAND = +127 (QR = 1), TRIM_NOR = -128 (QF = 0)
*   run 2: TRIM_NAND = -128 (QR = 0), TRIM_NOR = +127 (QF = 1)
*   run 3 (design review R20): as run 1 from its operating point, then both words
*     step inside the transient at TSW = 145 ns (a quiet phase, 200 ps edges on
*     the pins' sources) to run 2's; VBN and VBP are written to macro3.txt, and
*     the script prints the largest excursion of each from its mean over the
*     whole period before the step, after the step (vbn_step_mv, vbp_step_mv)
*     and, for comparison, in that period itself (the clock's own kicks:
*     vbn_clock_mv, vbp_clock_mv). Its bits are not counted: the banks take
*     about 100 us to settle after a full-scale step (trim_step's settling).
* EN is high from the start; the wake-up from EN low is the startup bench's.
* tools/meas/macro_bits.py reads macro1.txt and macro2.txt and prints
* bits_per_cycle (correct
* captured bits per clock period, 2 when every QR and QF sample is right); any
* undecided firing (latch output not past 90 % swing at its capture edge) or
* wrong BIT sample fails the run.
.include cells/aurbit.spice
.include sg13g2_stdcell.spice
VDD VDD 0 {vdd}
VEN ENS 0 {vdd}
REN ENS EN 1k
* clock: rising edges at 20 + k*100 ns
VCLK CLKS 0 PULSE(0 {vdd} 20n 200p 200p 49.8n 100n)
XCLKDRV CLK CLKS VDD 0 sg13g2_buf_4
* trim words: +127 = 0111_1111 and -128 = 1000_0000, so every low bit is the
* complement of the sign bit: run 1 has UP low and DN high, run 2 the reverse
.param sw=0 tsw=1
VUP UP 0 PWL(0 {sw*vdd} {tsw} {sw*vdd} {tsw+200p} {(1-sw)*vdd})
VDN DN 0 PWL(0 {(1-sw)*vdd} {tsw} {(1-sw)*vdd} {tsw+200p} {sw*vdd})
RN7 UP TN7 1k
RN6 DN TN6 1k
RN5 DN TN5 1k
RN4 DN TN4 1k
RN3 DN TN3 1k
RN2 DN TN2 1k
RN1 DN TN1 1k
RN0 DN TN0 1k
RR7 DN TR7 1k
RR6 UP TR6 1k
RR5 UP TR5 1k
RR4 UP TR4 1k
RR3 UP TR3 1k
RR2 UP TR2 1k
RR1 UP TR1 1k
RR0 UP TR0 1k
XDUT CLK EN TN7 TN6 TN5 TN4 TN3 TN2 TN1 TN0 TR7 TR6 TR5 TR4 TR3 TR2 TR1 TR0
+ QR QF BIT SO ALARM VDD 0 aurbit
* output loads: the PMIC's first flip-flops and 20 fF of wire each
XFQR FQR FQRN CLK QR VDD VDD 0 sg13g2_dfrbp_1
XFQF FQF FQFN CLK QF VDD VDD 0 sg13g2_dfrbp_1
XFBIT FBIT FBITN CLK BIT VDD VDD 0 sg13g2_dfrbp_1
CWQR QR 0 20f
CWQF QF 0 20f
CWBIT BIT 0 20f
* the NOR latch fires while CLK is low, so at t = 0 it is bistable: start it resolved;
* the NAND latch is in reset at t = 0 (CLK low): both outputs high. Without the NAND
* nodeset the operating point of the drawn (extracted) core failed at slow_cold with
* one trim word (notes/macro-op-slow-cold.md)
.nodeset v(xdut.xr)={vdd} v(xdut.yr)=0 v(xdut.xn)={vdd} v(xdut.yn)={vdd}
* a first guess of the supply and bias lines near their operating point (tt: VVDD
* 1.196, VBN 0.248, VBP 0.790, VC 0.660, vu 0.866 V), which the solution does not
* depend on: with trim_bank's half unit mended (notes/trim-bank-floating-bh.md) the
* operating point of the fault trim_sides_swapped at tt, run 1's words, ended in
* NaN through every gmin and source step. With this line it converges at once, and
* the unfaulted operating points at all three corners and both words agree with
* and without it within 0.1 uV (notes/macro-op-fault-nodeset.md)
.nodeset v(xdut.vvdd)={vdd} v(xdut.vbn)=0.25 v(xdut.vbp)={vdd-0.41} v(xdut.vcn)=0.66
+ v(xdut.vcr)=0.66 v(xdut.xbkn.vu)={vdd-0.33} v(xdut.xbkr.vu)={vdd-0.33}
* rshunt: 1 Tohm from every node to ground (about 1 pA a node, about 1 nA in all) lets the
* operating point converge at slow_cold, where it failed with all blocks together
.option method=gear reltol=1e-4 rshunt=1e12
* Only the vectors that wrdata writes (tools/meas/macro_bits.py reads them)
.save v(CLK) v(xdut.ckc) v(xdut.dr) v(xdut.df) v(xdut.vvdd) v(QR) v(QF) v(BIT) v(TN7) v(TN0) v(TR7) v(TR0)
+ v(xdut.vbn) v(xdut.vbp)
* Time step (design review R28). Every firing, capture and output edge lies
* within a few ns of a CLK edge: the step is capped at tstep, 0.1 ns, from t = 0
* and from FPRE before each CLK edge (and run 3's trim step) to FPOST after it.
* Between those windows, where only slow settling goes on, the cap is lifted to
* ngspice's tstop/50 (10 ns) by `set nostepsizelimit`, which ngspice reads
* again at each resume, and the local truncation error sets the step. FPOST =
* 10 ns is twice the longest activity seen at tt in the power bench (every step
* cut below 0.1 ns within 5.2 ns of an edge; slowest firing at the flip pair
* 5.1 ns) and three times this bench's full-scale firings (under 3.5 ns).
* Runs 1 and 2 end at 500 ns: their last sample, QF 25 ns after the fall at
* 470 ns, is at 495 ns. Run 3 keeps 540 ns: its figures take the largest
* excursion and the period means over the whole record after the step.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let fpre = 1n
let fpost = 10n
let nrun = 1
while nrun le 3
  if nrun eq 2
    alterparam sw=1
    reset
  end
  if nrun eq 3
    * R20: run 1's words, stepped to run 2's at 145 ns inside the transient
    alterparam sw=0
    alterparam tsw=145n
    reset
  end
  * fine-step windows: CLK edges at 20 + k*50 ns, and the trim step in run 3
  if nrun eq 3
    let tend = 540n
    compose anchor values 20n 70n 120n 145n 170n 220n 270n 320n 370n 420n 470n 520n
  else
    let tend = 500n
    compose anchor values 20n 70n 120n 170n 220n 270n 320n 370n 420n 470n
  end
  let nw = length(anchor)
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
  tran 0.1n $&tend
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
  if nrun eq 1
    linearize
    wrdata macro1.txt v(CLK) v(xdut.ckc) v(xdut.dr) v(xdut.df) v(xdut.vvdd) v(QR) v(QF) v(BIT) v(TN7) v(TN0) v(TR7) v(TR0)
  end
  if nrun eq 2
    linearize
    wrdata macro2.txt v(CLK) v(xdut.ckc) v(xdut.dr) v(xdut.df) v(xdut.vvdd) v(QR) v(QF) v(BIT) v(TN7) v(TN0) v(TR7) v(TR0)
  end
  if nrun eq 3
    wrdata macro3.txt v(CLK) v(TN7) v(TR7) v(xdut.vbn) v(xdut.vbp)
  end
  let nrun = nrun + 1
end
.endc
.end
