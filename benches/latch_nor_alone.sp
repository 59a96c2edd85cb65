latch_nor_alone: the NOR latch by itself at 10 MHz, decisions forced by large trim imbalances
* CK is a 100 ps PULSE (0-100 %) through 1 kohm; the latch resets while CK is
* high and fires on its falling edge. VBP comes from a diode-connected PMOS of
* the tail's size (12u/1u) fed by 3.6 uA, the tail current of the macro at tt
* (bias: its 1u/1u diode carries 0.3 uA, the tail is 12 such squares).
* GA and GB each come from a diode-connected NMOS like the trim bank's mirror
* input (1u/0.4u, the pull-downs' W and L) fed by an ideal current, with the
* bank's 13.5 fF on each gate line. One bank unit is about 15 nA. Every cycle
* both lines carry 8 units (120 nA); one of them carries 32 units more (480 nA),
* switched with 1 ns ramps 40 ns before the firing edge, mid-reset.
* Polarity (cells/latch_nor.spice): GA drives the pull-down on Y, GB the one on
* X. More current on side A holds Y down while the outputs rise from 0 V, so X
* wins: X high, Y low, and D (X through two inverters) high. Side A is the
* bank's positive side: a code up adds A current and raises P(1), and a bit is
* 1 when D is high. So A above B expects D = 1, B above A expects D = 0.
* D carries 6 fF (capture_ddr's input and its wire); X and Y are probed only.
* Figures: lnor_ok = firings with D, X and Y all within 10 % of the rails they
* should read, 40 ns after the falling edge, out of 12; d_ok = the same on D
* alone; tdec_ns = worst falling CK (50 %) to D rising (50 %) over the six
* firings that give D = 1; p_uw = the latch's supply power over the 12 periods
* (the bias diode and the gate-line currents are fed apart).
.include cells/latch_nor.spice

.param itail = 3.6u
.param iunit = 15n

Vvdd vvdd 0 {vdd}

* clock: 10 MHz, 100 ps edges; high (reset) from 10.05 ns, falls (fires) at
* 60.05 ns + k * 100 ns for cycle k = 0 .. 11
Vck ckr 0 PULSE(0 {vdd} 10n 100p 100p 49.9n 100n)
Rck ckr ck 1k

* tail bias: diode of the tail's size, 3.6 uA drawn from it, on its own supply
Vvddb vddb 0 {vdd}
XMB vbp vbp vddb vddb sg13_lv_pmos w=12u l=1u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
Ibp vbp 0 {itail}

* imbalance pattern, cycle 0 .. 11 (A: side A 32 units above B, B: the converse):
*   A B A A B B A B B A A B, so D is expected 1 0 1 1 0 0 1 0 0 1 1 0
* sa (sb) is 1 V while side A (B) carries the extra 32 units; each change at
* 20 ns + k * 100 ns, inside the reset phase of cycle k
Vsa sa 0 PWL(0 1 120n 1 121n 0 220n 0 221n 1 420n 1 421n 0 620n 0 621n 1 720n 1 721n 0
+ 920n 0 921n 1 1120n 1 1121n 0)
Bsb sb 0 V = 1 - v(sa)
Bga 0 ga I = 8 * {iunit} + 32 * {iunit} * v(sa)
Bgb 0 gb I = 8 * {iunit} + 32 * {iunit} * v(sb)
XMDA ga ga 0 0 sg13_lv_nmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMDB gb gb 0 0 sg13_lv_nmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Cga ga 0 13.5f
Cgb gb 0 13.5f

Xl ck vbp ga gb x y d vvdd 0 latch_nor
Cd d 0 6f

.save v(ck) v(d) v(x) v(y) v(ga) v(gb) v(vvdd) i(vvdd)

.control
set num_threads=1
option method=gear reltol=1e-4
tran 10p 1260n 0 50p
let vs = v(vvdd)[length(v(vvdd)) - 1]
let vm = vs / 2
let hi = 0.9 * vs
let lo = 0.1 * vs
* expected D per cycle: 1 where side A carries the extra current
compose db values 1 0 1 1 0 0 1 0 0 1 1 0
let ncy = 12
let tf0 = 60.05n
let tper = 100n

let ok = 0
let dok = 0
let tdec = 0
let k = 0
let vv = vector(3)
while k < ncy
  let e = db[k]
  let tfk = tf0 + k * tper
  let ts = tfk + 40n
  meas tran c_d find v(d) at=$&ts
  meas tran c_x find v(x) at=$&ts
  meas tran c_y find v(y) at=$&ts
  let vv[0] = c_d
  let vv[1] = c_x
  let vv[2] = vs - c_y
  if e > 0.5
    let good = (vv gt hi)
  else
    let good = (vv lt lo)
  end
  if mean(good) > 0.999
    let ok = ok + 1
  else
    echo "lnor_fail cycle $&k expected D $&e"
    print vv
  end
  if good[0] > 0.5
    let dok = dok + 1
  end
  let nf = k + 1
  meas tran c_te when v(ck)=$&vm fall=$&nf
  if e > 0.5
    meas tran c_td when v(d)=$&vm rise=1 td=$&c_te
  else
    let c_td = c_te
  end
  if c_td - c_te > tdec
    let tdec = c_td - c_te
  end
  let k = k + 1
end

let pa = tf0 - 50n
let pb = pa + ncy * tper
meas tran c_idd avg i(vvdd) from=$&pa to=$&pb
let p = -c_idd * vs * 1e6
let tdec_ns = tdec * 1e9
echo "lnor_ok = $&ok"
echo "d_ok = $&dok"
echo "tdec_ns = $&tdec_ns"
echo "p_uw = $&p"
.endc
.end
