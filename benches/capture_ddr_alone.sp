capture_ddr_alone: the capture flop by itself at 10 MHz with a known bit pattern
* The stimulus of capture_block without clkbuf and iso. CK is a 100 ps PULSE
* (0-100 %) through 1 kohm. DR and DF are made from the bench's own clock:
* DR = bit while the clock is high, asserted 4 ns after the rise (the latch's
* worst decision) and released as the clock falls; DF likewise on the low
* phase. They are released thold after the clock edge, the lag of CKL behind
* CKC in clkbuf, here taken as 100 ps (capture_block: 142 ps at tt), and are
* shaped to about 100 ps edges (RC, 10-90 %) and driven through 2 kohm.
* QR, QF and BIT each carry 2 fF, about one small inverter's input.
* Figures: capture_ok = bits right out of 22 (each of 11 DR bits on QR early
* and late and on BIT, each of 11 DF bits on QF and on BIT); tcq_qr_ns and
* tcq_qf_ns, worst clock-to-Q over every change, from CK at the flop's pin;
* tcq_ns, the larger; p_uw, supply power over ten periods.
.include cells/capture_ddr.spice

.param thold = 100p

Vvdd vvdd 0 {vdd}

* clock: 10 MHz, 100 ps edges, 50 % duty, 1 kohm source impedance
Vck ckr 0 PULSE(0 {vdd} 10n 100p 100p 49.9n 100n)
Rck ckr ck 1k
* the bench's copy of the clock, thold later, for the data windows
Vckd ckd 0 PULSE(0 {vdd} {10n + thold} 100p 100p 49.9n 100n)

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
Bdr dr_raw 0 V = v(winr) * u(v(ckd) - 0.5*v(vvdd))
Bdf df_raw 0 V = v(winf) * u(0.5*v(vvdd) - v(ckd))
* about 100 ps (10-90 %) edges: 1 kohm * 45 fF, buffered, then 2 kohm source impedance
Rshr dr_raw dr_sh 1k
Cshr dr_sh 0 45f
Edr dr_e 0 dr_sh 0 1
Rdr dr_e dr 2k
Rshf df_raw df_sh 1k
Cshf df_sh 0 45f
Edf df_e 0 df_sh 0 1
Rdf df_e df 2k

Xcd ck dr df qr qf bit vvdd 0 capture_ddr
Cqr qr 0 2f
Cqf qf 0 2f
Cbit bit 0 2f

.save v(ck) v(dr) v(df) v(qr) v(qf) v(bit) v(vvdd) i(vvdd)

.control
set num_threads=1
option method=gear reltol=1e-4
tran 10p 1211n 0 50p
let vs = v(vvdd)[length(v(vvdd)) - 1]
let vm = vs / 2
let hi = 0.9 * vs
let lo = 0.1 * vs
compose rb values 1 0 1 1 0 0 1 0 1 1 1 0
compose fb values 0 1 1 0 1 0 0 1 1 0 1 1
let ncy = 12
let tr0 = 10.05n
let tper = 100n

* --- captured bits: QR (or QF) 10 ns after its edge and 0.5 ns before it may
* change, BIT 10 ns into the phase that shows it and 0.5 ns before its end
let ok = 0
let k = 0
let vv = vector(4)
while k < ncy - 1
  let e = rb[k]
  let tfk = tr0 + k * tper + 50n
  let ta = tfk + 10n
  let tb = tfk + tper - 0.5n
  let tc = tfk + 50n + 10n
  let td = tfk + 100n - 0.5n
  meas tran c_1 find v(qr) at=$&ta
  meas tran c_2 find v(qr) at=$&tb
  meas tran c_3 find v(bit) at=$&tc
  meas tran c_4 find v(bit) at=$&td
  let vv[0] = c_1
  let vv[1] = c_2
  let vv[2] = c_3
  let vv[3] = c_4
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
  let e = fb[k]
  let trk = tr0 + (k + 1) * tper
  let ta = trk + 10n
  let tb = trk + tper - 0.5n
  let tc = trk + 50n + 10n
  let td = trk + 100n - 0.5n
  meas tran c_1 find v(qf) at=$&ta
  meas tran c_2 find v(qf) at=$&tb
  meas tran c_3 find v(bit) at=$&tc
  meas tran c_4 find v(bit) at=$&td
  let vv[0] = c_1
  let vv[1] = c_2
  let vv[2] = c_3
  let vv[3] = c_4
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
  let k = k + 1
end

* --- clock-to-Q from CK at the flop's pin, worst over every change
let tqr = 0
let k = 1
while k < ncy - 1
  if rb[k] ne rb[k - 1]
    let nf = k + 1
    meas tran c_te when v(ck)=$&vm fall=$&nf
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
    meas tran c_te when v(ck)=$&vm rise=$&nr
    meas tran c_tq when v(qf)=$&vm td=$&c_te cross=1
    if c_tq - c_te > tqf
      let tqf = c_tq - c_te
    end
  end
  let k = k + 1
end
let tcq = tqr
if tqf > tcq
  let tcq = tqf
end

* --- supply power over ten whole periods
let pa = tr0 + tper
let pb = tr0 + 11 * tper
meas tran c_idd avg i(vvdd) from=$&pa to=$&pb
let p = -c_idd * vs * 1e6

let tqr_ns = tqr * 1e9
let tqf_ns = tqf * 1e9
let tcq_ns = tcq * 1e9
echo "capture_ok = $&ok"
echo "tcq_qr_ns = $&tqr_ns"
echo "tcq_qf_ns = $&tqf_ns"
echo "tcq_ns = $&tcq_ns"
echo "p_uw = $&p"
.endc
.end
