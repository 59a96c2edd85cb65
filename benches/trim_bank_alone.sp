trim_bank_alone: the trim bank by itself, each group's weight on its own side
* The bank alone, as a latch sees it. VBN comes from a 1u/1u diode (the bias
* cell's XM3) fed by an ideal 264 nA, its current at tt (VBN 0.248 V there).
* GA and GB each drive a pull-down like latch_nand's (XMPDA/B, 1.2u/0.4u) whose
* drain a source holds at 0.40 V, inside the latches' saddle range (latch_nor's
* outputs sit at 0.31 to 0.43 V at the saddle). VC is loaded by nothing but the
* bank. The code inputs A6..A0 and B7..B0 come from sources.
* A DC sweep of a selector k sets 18 codes: k = 0 all enables off; k = 1..7 one of
* A0..A6 alone on; k = 8..15 one of B0..B7 alone on; k = 16 all of A on; k = 17
* all of B on. Each operating point gives the two pull-down currents.
* What it counts, for each group g (A0..A6 weigh 2^i units on side A, B0..B6 2^i
* and B7 one unit on side B): its step = pull-down current with g alone on minus
* that with all off, on its own side and on the other side. The unit of a side is
* its full-scale step over its units (A: all on minus all off over 127; B: over
* 128). A group's error is the larger of |own step / (weight x unit) - 1| and
* |other side's step| / (weight x unit).
* Figures: worst_group_err_pct (the worst group error, percent), worst_group (its
* index: 0..6 for A0..A6, 7..14 for B0..B7), unit_a_na and unit_b_na (one unit at
* the pull-down, nA), half_units (side A's permanent half unit: GA's current minus
* GB's with all off, in units of A; reported, not judged).
.include cells/trim_bank.spice

.param ibias = 264n
.param vdrain = 0.40

Vvdd vvdd 0 {vdd}
Ibn vvdd vbn {ibias}
XMBN vbn vbn 0 0 sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* the selector k and the code inputs it sets
Vk k 0 0
Ba0 a0 0 V = v(vvdd) * (u(0.5 - abs(v(k) - 1)) + u(v(k) - 15.5) * u(16.5 - v(k)))
Ba1 a1 0 V = v(vvdd) * (u(0.5 - abs(v(k) - 2)) + u(v(k) - 15.5) * u(16.5 - v(k)))
Ba2 a2 0 V = v(vvdd) * (u(0.5 - abs(v(k) - 3)) + u(v(k) - 15.5) * u(16.5 - v(k)))
Ba3 a3 0 V = v(vvdd) * (u(0.5 - abs(v(k) - 4)) + u(v(k) - 15.5) * u(16.5 - v(k)))
Ba4 a4 0 V = v(vvdd) * (u(0.5 - abs(v(k) - 5)) + u(v(k) - 15.5) * u(16.5 - v(k)))
Ba5 a5 0 V = v(vvdd) * (u(0.5 - abs(v(k) - 6)) + u(v(k) - 15.5) * u(16.5 - v(k)))
Ba6 a6 0 V = v(vvdd) * (u(0.5 - abs(v(k) - 7)) + u(v(k) - 15.5) * u(16.5 - v(k)))
Bb0 b0 0 V = v(vvdd) * (u(0.5 - abs(v(k) - 8)) + u(v(k) - 16.5))
Bb1 b1 0 V = v(vvdd) * (u(0.5 - abs(v(k) - 9)) + u(v(k) - 16.5))
Bb2 b2 0 V = v(vvdd) * (u(0.5 - abs(v(k) - 10)) + u(v(k) - 16.5))
Bb3 b3 0 V = v(vvdd) * (u(0.5 - abs(v(k) - 11)) + u(v(k) - 16.5))
Bb4 b4 0 V = v(vvdd) * (u(0.5 - abs(v(k) - 12)) + u(v(k) - 16.5))
Bb5 b5 0 V = v(vvdd) * (u(0.5 - abs(v(k) - 13)) + u(v(k) - 16.5))
Bb6 b6 0 V = v(vvdd) * (u(0.5 - abs(v(k) - 14)) + u(v(k) - 16.5))
Bb7 b7 0 V = v(vvdd) * (u(0.5 - abs(v(k) - 15)) + u(v(k) - 16.5))

Xbank vbn vc a6 a5 a4 a3 a2 a1 a0 b7 b6 b5 b4 b3 b2 b1 b0 ga gb vvdd 0 trim_bank

* the latch's pull-downs, drains held in the saddle range
XMPDA da ga 0 0 sg13_lv_nmos w=1.2u l=0.4u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMPDB db gb 0 0 sg13_lv_nmos w=1.2u l=0.4u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
Vda da 0 {vdrain}
Vdb db 0 {vdrain}

.save v(k) i(vda) i(vdb) v(ga) v(gb) v(vc) v(vbn)

.control
set num_threads=1
option reltol=1e-6 abstol=1e-15
dc vk 0 17 1
let ia = -i(vda)
let ib = -i(vdb)
let ua = (ia[16] - ia[0]) / 127
let ub = (ib[17] - ib[0]) / 128
compose wt values 1 2 4 8 16 32 64 1 2 4 8 16 32 64 1
let err = vector(15)
let g = 0
while g < 15
  let kk = g + 1
  if g < 7
    let own = (ia[kk] - ia[0]) / (wt[g] * ua)
    let oth = (ib[kk] - ib[0]) / (wt[g] * ua)
  else
    let own = (ib[kk] - ib[0]) / (wt[g] * ub)
    let oth = (ia[kk] - ia[0]) / (wt[g] * ub)
  end
  let e1 = abs(own - 1)
  let e2 = abs(oth)
  let err[g] = e1
  if e2 > e1
    let err[g] = e2
  end
  echo "group $&g own $&own other $&oth"
  let g = g + 1
end
let worst = 0
let wg = 0
let g = 0
while g < 15
  if err[g] > worst
    let worst = err[g]
    let wg = g
  end
  let g = g + 1
end
let worst_pct = worst * 100
let ua_na = ua * 1e9
let ub_na = ub * 1e9
let half = (ia[0] - ib[0]) / ua
let vc0 = v(vc)[0]
let vbn0 = v(vbn)[0]
echo "vc_off = $&vc0"
echo "vbn = $&vbn0"
echo "unit_a_na = $&ua_na"
echo "unit_b_na = $&ub_na"
echo "half_units = $&half"
echo "worst_group = $&wg"
echo "worst_group_err_pct = $&worst_pct"
.endc
.end
