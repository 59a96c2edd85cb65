capture_block: clkbuf + capture_ddr + iso at 10 MHz with a known bit pattern
* CK from a 100 ps PULSE through the kit's sg13g2_buf_2 on VDD. DR and DF are
* made from the bench's own CKL: DR = bit while CKL is high, asserted 4 ns after
* CKL rises (the latch's worst decision) and released as CKL falls with no
* latch delay (worse hold than the real latch); DF likewise on the low phase.
* Each is shaped to 200 ps edges (RC, 10-90%) and driven through 5 kohm.
* Checks every captured bit on QR/QF (capture_ddr and iso outputs) and on BIT
* (both phases), early (10 ns after the edge) and late (0.5 ns before the
* value may change: QR/QF held a whole period, the dynamic nodes a phase).
* A second and third iso, EN low, inputs at 0 V and at mid-rail, give the
* standby current of iso (read it at fast_hot).
.include cells/clkbuf.spice
.include cells/capture_ddr.spice
.include cells/iso.spice
.include sg13g2_stdcell.spice

* supplies: one source per block for its power
Vvdd_cb vvdd_cb 0 {vdd}
Vvdd_cd vvdd_cd 0 {vdd}
Vvdd_ld vvdd_ld 0 {vdd}
Vdd vdd 0 {vdd}
Vdd_iso vdd_iso 0 {vdd}
Ven en 0 {vdd}

* clock: 10 MHz, 100 ps edges, 50 % duty, kit buffer on VDD
Vck ckin 0 PULSE(0 {vdd} 10n 100p 100p 49.9n 100n)
Xckbuf ck ckin vdd 0 sg13g2_buf_2

Xcb ck ckl ckc vvdd_cb 0 clkbuf
* CKL load: the two latches' clock inputs, 8 gates W=1u L=0.13u, plus 5 fF wire
XLN1 0 ckl 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLN2 0 ckl 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLN3 0 ckl 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLN4 0 ckl 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLP1 vvdd_ld ckl vvdd_ld vvdd_ld sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLP2 vvdd_ld ckl vvdd_ld vvdd_ld sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLP3 vvdd_ld ckl vvdd_ld vvdd_ld sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLP4 vvdd_ld ckl vvdd_ld vvdd_ld sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Cw_ckl ckl 0 5f
Cw_ckc ckc 0 2f

* latch bits. Cycle k: CK rises at 10.05n + k*100n, falls 50 ns later.
* R (DR per cycle) = 1 0 1 1 0 0 1 0 1 1 1 0
* F (DF per cycle) = 0 1 1 0 1 0 0 1 1 0 1 1
Vwinr winr 0 PWL(0 0
+ 14.05n 0 14.25n {vdd} 63.05n {vdd} 63.25n 0
+ 214.05n 0 214.25n {vdd} 363.05n {vdd} 363.25n 0
+ 614.05n 0 614.25n {vdd} 663.05n {vdd} 663.25n 0
+ 814.05n 0 814.25n {vdd} 1063.05n {vdd} 1063.25n 0)
Vwinf winf 0 PWL(0 0
+ 164.05n 0 164.25n {vdd} 313.05n {vdd} 313.25n 0
+ 464.05n 0 464.25n {vdd} 513.05n {vdd} 513.25n 0
+ 764.05n 0 764.25n {vdd} 913.05n {vdd} 913.25n 0
+ 1064.05n 0 1064.25n {vdd} 1213.05n {vdd} 1213.25n 0)
Bdr dr_raw 0 V = v(winr) * u(v(ckl) - 0.5*v(vdd))
Bdf df_raw 0 V = v(winf) * u(0.5*v(vdd) - v(ckl))
* 200 ps (10-90 %) edges: 1 kohm * 90 fF, buffered, then 5 kohm source impedance
Rshr dr_raw dr_sh 1k
Cshr dr_sh 0 90f
Edr dr_e 0 dr_sh 0 1
Rdr dr_e dr 5k
Rshf df_raw df_sh 1k
Cshf df_sh 0 90f
Edf df_e 0 df_sh 0 1
Rdf df_e df 5k

Xcd ckc dr df qr qf bit vvdd_cd 0 capture_ddr
* qr, qf also go to the test logic (a kit flip-flop D each, on VVDD); 5 fF wire each
Xtlr tlr_q tlr_qn 0 qr vvdd_ld vvdd_ld 0 sg13g2_dfrbp_1
Xtlf tlf_q tlf_qn 0 qf vvdd_ld vvdd_ld 0 sg13g2_dfrbp_1
Cw_qr qr 0 5f
Cw_qf qf 0 5f
Cw_bit bit 0 5f

* so and alarm inputs held low (test logic idle)
Rso so 0 5k
Ral alarm 0 5k
Xiso en qr qf bit so alarm qro qfo bito soo alarmo vdd_iso 0 iso
* iso outputs: a kit flip-flop D input plus 20 fF of wire each
Xoqr oqr_q oqr_qn 0 qro vdd vdd 0 sg13g2_dfrbp_1
Xoqf oqf_q oqf_qn 0 qfo vdd vdd 0 sg13g2_dfrbp_1
Xobt obt_q obt_qn 0 bito vdd vdd 0 sg13g2_dfrbp_1
Xoso oso_q oso_qn 0 soo vdd vdd 0 sg13g2_dfrbp_1
Xoal oal_q oal_qn 0 alarmo vdd vdd 0 sg13g2_dfrbp_1
Cw_qro qro 0 20f
Cw_qfo qfo 0 20f
Cw_bito bito 0 20f
Cw_soo soo 0 20f
Cw_alo alarmo 0 20f

* standby copies of iso: EN low, VVDD side collapsed (0 V) or floating mid-rail
Vdd_sb0 vdd_sb0 0 {vdd}
Xsb0 0 0 0 0 0 0 s0a s0b s0c s0d s0e vdd_sb0 0 iso
Vmid vmid 0 {vdd/2}
Vdd_sbm vdd_sbm 0 {vdd}
Xsbm 0 vmid vmid vmid vmid vmid sma smb smc smd sme vdd_sbm 0 iso

.save v(ck) v(ckc) v(ckl) v(dr) v(df) v(qr) v(qf) v(bit) v(qro) v(qfo) v(bito)
+ v(vdd) i(vvdd_cb) i(vvdd_cd) i(vdd_iso) i(vdd_sb0) i(vdd_sbm)
+ v(s0a) v(s0b) v(s0c) v(sma) v(smc)
+ v(xcd.yr) v(xcd.qrb) v(xcd.yf) v(xcd.qfb) v(xcd.xr) v(xcd.xf) v(xcd.m)

* Time step (design review R28). Every edge of this bench lies within 10 ns of
* a CK edge (10 ns + k*50 ns): CKL and CKC, the capture, the mux, the iso
* outputs, DR and DF released with CKL and asserted 4 ns after it (200 ps
* edges). The step is capped at tstep, 50 ps, from t = 0 and from FPRE before
* each CK edge to FPOST after it; between those windows the nodes only hold
* (QR, QF held a period, the dynamic nodes a phase: their droop is the late
* check's), the cap is lifted to ngspice's tstop/50 (24 ns) by `set
* nostepsizelimit`, which ngspice reads again at each resume, and the local
* truncation error sets the step. The runt count reads every simulator point,
* and runts can only come from an edge, inside the windows.
.control
set num_threads=1
let fpre = 0.5n
let fpost = 10n
let tend = 1211n
compose anchor start=10n stop=1210n step=50n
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
tran 50p 1211n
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
let vs = v(vdd)[length(v(vdd)) - 1]
let vm = vs / 2
let hi = 0.9 * vs
let lo = 0.1 * vs
compose rb values 1 0 1 1 0 0 1 0 1 1 1 0
compose fb values 0 1 1 0 1 0 0 1 1 0 1 1
let ncy = 12
let tr0 = 10.05n
let tper = 100n

* --- captured bits: each checked early and late on the capture and iso outputs, and on BIT
let ok = 0
let tot = 0
let k = 0
while k < ncy - 1
  let e = rb[k]
  let tfk = tr0 + k * tper + 50n
  let ta = tfk + 10n
  let tb = tfk + tper - 0.5n
  let tc = tfk + 50n + 10n
  meas tran c_r1 find v(qr) at=$&ta
  meas tran c_r2 find v(qr) at=$&tb
  meas tran c_r3 find v(qro) at=$&ta
  meas tran c_r4 find v(qro) at=$&tb
  meas tran c_r5 find v(bit) at=$&tc
  meas tran c_r6 find v(bit) at=$&tb
  meas tran c_r7 find v(bito) at=$&tc
  meas tran c_r8 find v(bito) at=$&tb
  let vv = vector(8)
  let vv[0] = c_r1
  let vv[1] = c_r2
  let vv[2] = c_r3
  let vv[3] = c_r4
  let vv[4] = c_r5
  let vv[5] = c_r6
  let vv[6] = c_r7
  let vv[7] = c_r8
  if e > 0.5
    let good = (vv gt hi)
  else
    let good = (vv lt lo)
  end
  if mean(good) > 0.999
    let ok = ok + 1
  else
    echo "capture_fail R cycle $&k expected $&e"
    print vv
  end
  let tot = tot + 1
  let e = fb[k]
  let trk = tr0 + (k + 1) * tper
  let ta = trk + 10n
  let tb = trk + tper - 0.5n
  let tc = trk + 50n + 10n
  meas tran c_f1 find v(qf) at=$&ta
  meas tran c_f2 find v(qf) at=$&tb
  meas tran c_f3 find v(qfo) at=$&ta
  meas tran c_f4 find v(qfo) at=$&tb
  meas tran c_f5 find v(bit) at=$&tc
  meas tran c_f6 find v(bit) at=$&tb
  meas tran c_f7 find v(bito) at=$&tc
  meas tran c_f8 find v(bito) at=$&tb
  let vv[0] = c_f1
  let vv[1] = c_f2
  let vv[2] = c_f3
  let vv[3] = c_f4
  let vv[4] = c_f5
  let vv[5] = c_f6
  let vv[6] = c_f7
  let vv[7] = c_f8
  if e > 0.5
    let good = (vv gt hi)
  else
    let good = (vv lt lo)
  end
  if mean(good) > 0.999
    let ok = ok + 1
  else
    echo "capture_fail F cycle $&k expected $&e"
    print vv
  end
  let tot = tot + 1
  let k = k + 1
end

* --- mid-rail crossings per CK edge window (one is a change, more is a runt)
let nt = length(time)
let n1 = nt - 1
let n2 = nt - 2
let tx = time[1,$&n1]
let b1 = v(bit) gt vm
let x1 = abs(b1[1,$&n1] - b1[0,$&n2])
let b2 = v(bito) gt vm
let x2 = abs(b2[1,$&n1] - b2[0,$&n2])
let b3 = v(qr) gt vm
let x3 = abs(b3[1,$&n1] - b3[0,$&n2])
let b4 = v(qf) gt vm
let x4 = abs(b4[1,$&n1] - b4[0,$&n2])
let runts = 0
let qrunts = 0
let j = 0
while j < 2 * ncy
  let wa = tr0 + j * 50n
  let wb = wa + 50n
  let win = (tx ge wa) * (tx lt wb)
  let c1 = mean(x1 * win) * length(x1)
  let c2 = mean(x2 * win) * length(x2)
  let c3 = mean(x3 * win) * length(x3)
  let c4 = mean(x4 * win) * length(x4)
  if c1 > 1
    let runts = runts + c1 - 1
  end
  if c2 > 1
    let runts = runts + c2 - 1
  end
  if c3 > 1
    let qrunts = qrunts + c3 - 1
  end
  if c4 > 1
    let qrunts = qrunts + c4 - 1
  end
  let j = j + 1
end

* --- clock-to-Q from the capture clock CKC, worst over every change
let tqr = 0
let k = 1
while k < ncy - 1
  if rb[k] ne rb[k - 1]
    let nf = k + 1
    meas tran c_te when v(ckc)=$&vm fall=$&nf
    meas tran c_tq when v(qr)=$&vm td=$&c_te cross=1
    if c_tq - c_te > tqr
      let tqr = c_tq - c_te
    end
  end
  let k = k + 1
end
let tqf = 0
let k = 1
while k < ncy - 1
  if fb[k] ne fb[k - 1]
    let nr = k + 2
    meas tran c_te when v(ckc)=$&vm rise=$&nr
    meas tran c_tq when v(qf)=$&vm td=$&c_te cross=1
    if c_tq - c_te > tqf
      let tqf = c_tq - c_te
    end
  end
  let k = k + 1
end

* --- clocks: CKL lag behind CKC (smaller of the two edges), edges (10-90 %)
meas tran c_lagr trig v(ckc) val=$&vm rise=3 targ v(ckl) val=$&vm rise=3
meas tran c_lagf trig v(ckc) val=$&vm fall=3 targ v(ckl) val=$&vm fall=3
meas tran c_cklr trig v(ckl) val=$&lo rise=3 targ v(ckl) val=$&hi rise=3
meas tran c_cklf trig v(ckl) val=$&hi fall=3 targ v(ckl) val=$&lo fall=3
meas tran c_ckcr trig v(ckc) val=$&lo rise=3 targ v(ckc) val=$&hi rise=3
meas tran c_ckcf trig v(ckc) val=$&hi fall=3 targ v(ckc) val=$&lo fall=3
meas tran c_ckd trig v(ck) val=$&vm rise=3 targ v(ckc) val=$&vm rise=3
let lag = c_lagr
if c_lagf < lag
  let lag = c_lagf
end
let ckle = c_cklr
if c_cklf > ckle
  let ckle = c_cklf
end
let ckce = c_ckcr
if c_ckcf > ckce
  let ckce = c_ckcf
end

* --- power over ten whole periods
let pa = tr0 + tper
let pb = tr0 + 11 * tper
meas tran c_icb avg i(vvdd_cb) from=$&pa to=$&pb
meas tran c_icd avg i(vvdd_cd) from=$&pa to=$&pb
meas tran c_iiso avg i(vdd_iso) from=$&pa to=$&pb
meas tran c_isb0 avg i(vdd_sb0) from=1000n to=1200n
meas tran c_isbm avg i(vdd_sbm) from=1000n to=1200n
meas tran c_sbout max v(s0a) from=1000n to=1200n
let pcb = -c_icb * vs * 1e6
let pcd = -c_icd * vs * 1e6
let pcap = pcb + pcd
let piso = -c_iiso * vs * 1e6
let isb = -c_isb0 * 1e9
if -c_isbm * 1e9 > isb
  let isb = -c_isbm * 1e9
end

let tqr_ns = tqr * 1e9
let tqf_ns = tqf * 1e9
let lag_ps = lag * 1e12
let ckle_ps = ckle * 1e12
let ckce_ps = ckce * 1e12
let ckd_ps = c_ckd * 1e12
let isbm = -c_isbm * 1e9
echo "capture_bits_ok = $&ok"
echo "capture_bits_total = $&tot"
echo "bit_runts = $&runts"
echo "q_runts = $&qrunts"
echo "tcq_qr_ns = $&tqr_ns"
echo "tcq_qf_ns = $&tqf_ns"
echo "t_ckl_lag_ps = $&lag_ps"
echo "t_ckl_edge_ps = $&ckle_ps"
echo "t_ckc_edge_ps = $&ckce_ps"
echo "t_ck_to_ckc_ps = $&ckd_ps"
echo "p_capture_uw = $&pcap"
echo "p_clkbuf_uw = $&pcb"
echo "p_capture_ddr_uw = $&pcd"
echo "p_iso_uw = $&piso"
echo "i_iso_standby_na = $&isb"
echo "i_iso_standby_midrail_na = $&isbm"
.endc
.end
