latch_nand_alone: the NAND latch by itself at 10 MHz, fired on a known pattern of trim imbalances
* CK is a 100 ps PULSE (0-100 %) through 1 kohm, rising at 10.05 ns + k x 100 ns.
* VBN: a diode of the tail's size (7u/1u) fed by 3 uA, about what each tail
* carries in the macro (the bias cell's VBN on a 7u/1u tail: 3.0 uA at tt,
* 2.5 uA at slow_cold, 3.5 uA at fast_hot at VDS 0.15 V; ngspice .op by hand).
* VC: a source at the trim bank's VC of the corner (the bank's comment: 0.66 V at
* tt, 0.82 V at slow_cold, 0.48 V at fast_hot), chosen by the corner's supply.
* GA and GB: each a diode like the bank's mirror input (1u/0.4u, the latch's
* pull-down is 1.2 times it) fed by an ideal current, with the bank's 13.5 fF on
* the gate line. A bank unit is about 15 nA (15.2 at tt); each cycle one side
* carries 56 units (840 nA) and the other 8 (120 nA): 48 units apart, about 11
* times the latch's noise sigma (63.6 nA at tt) and far beyond any offset of a
* latch without mismatch. The currents change 5 ns into the reset phase before
* each firing, so the gate lines settle for 45 ns.
* Polarity (read from the cell): side A's current flows through XMPDA into X
* (GA is the pull-down on X), so a larger A pulls X down first: X low, Y high,
* and D = NOT X through three inverters is high. Side A larger -> D = 1 (raising
* the trim code adds side A units and raises P(1); a bit is 1 when D is high).
* Pattern, cycle 0..11: A B A A B B A B B A A B (1 = side A larger)
*   expected D      =  1 0 1 1 0 0 1 0 0 1 1 0
* D carries 6 fF: capture_ddr's input (about 3 fF) and its wire (3 fF).
* Figures: decide_ok = decisions right out of 12 (D past 90 % of VVDD for a 1,
* below 10 % for a 0, both 10 ns after the rising edge and 0.5 ns before the
* falling edge); td_ns = worst time from CK at the pin (50 %) to D at 90 % over
* the 1 decisions; p_uw = supply power over ten periods.
.include cells/latch_nand.spice

Vvdd vvdd 0 {vdd}

* clock: 10 MHz, 100 ps edges, 50 % duty, 1 kohm source impedance
Vck ckr 0 PULSE(0 {vdd} 10n 100p 100p 49.9n 100n)
Rck ckr ck 1k

* tail bias
Ibn vvdd vbn 3u
XMBN vbn vbn 0 0 sg13_lv_nmos w=7u l=1u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u

* cascode gate: VC of the corner (tt 0.66 V, slow_cold 0.82 V, fast_hot 0.48 V)
Vvc vc 0 {vdd < 1.14 ? 0.82 : (vdd > 1.26 ? 0.48 : 0.66)}

* gate lines: side A on GA, side B on GB (840 nA = 56 units, 120 nA = 8 units)
Iga vvdd ga PWL(0 840n
+ 64.05n 840n 65.05n 120n 164.05n 120n 165.05n 840n 364.05n 840n 365.05n 120n
+ 564.05n 120n 565.05n 840n 664.05n 840n 665.05n 120n 864.05n 120n 865.05n 840n
+ 1064.05n 840n 1065.05n 120n)
Igb vvdd gb PWL(0 120n
+ 64.05n 120n 65.05n 840n 164.05n 840n 165.05n 120n 364.05n 120n 365.05n 840n
+ 564.05n 840n 565.05n 120n 664.05n 120n 665.05n 840n 864.05n 840n 865.05n 120n
+ 1064.05n 120n 1065.05n 840n)
XMGA ga ga 0 0 sg13_lv_nmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMGB gb gb 0 0 sg13_lv_nmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Cga ga 0 13.5f
Cgb gb 0 13.5f

Xl ck vbn vc ga gb x y d vvdd 0 latch_nand
Cd d 0 6f

.save v(ck) v(d) v(x) v(y) v(vvdd) i(vvdd)

.control
set num_threads=1
option method=gear reltol=1e-4
tran 10p 1211n 0 50p
let vs = v(vvdd)[length(v(vvdd)) - 1]
let vm = vs / 2
let hi = 0.9 * vs
let lo = 0.1 * vs
compose pat values 1 0 1 1 0 0 1 0 0 1 1 0
let ncy = 12
let tr0 = 10.05n
let tper = 100n

* --- decisions: D 10 ns after each rising edge and 0.5 ns before the falling edge
let ok = 0
let td = 0
let k = 0
let vv = vector(2)
while k < ncy
  let e = pat[k]
  let ta = tr0 + k * tper + 10n
  let tb = tr0 + k * tper + 49.5n
  meas tran c_1 find v(d) at=$&ta
  meas tran c_2 find v(d) at=$&tb
  let vv[0] = c_1
  let vv[1] = c_2
  if e > 0.5
    let good = (vv gt hi)
  else
    let good = (vv lt lo)
  end
  if mean(good) > 0.999
    let ok = ok + 1
  else
    echo "decide_fail cycle $&k expected $&e"
    print vv
  end
  if e > 0.5
    let nr = k + 1
    meas tran c_te when v(ck)=$&vm rise=$&nr
    meas tran c_td when v(d)=$&hi td=$&c_te rise=1
    if c_td - c_te > td
      let td = c_td - c_te
    end
  end
  let k = k + 1
end

* --- supply power over ten whole periods
let pa = tr0 + tper
let pb = tr0 + 11 * tper
meas tran c_idd avg i(vvdd) from=$&pa to=$&pb
let p = -c_idd * vs * 1e6

let td_ns = td * 1e9
echo "decide_ok = $&ok"
echo "td_ns = $&td_ns"
echo "p_uw = $&p"
.endc
.end
