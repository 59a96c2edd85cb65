* header: on-resistance, edge droop of VVDD, and standby current from VDD
*
* Run 1 (EN high, transient): VVDD carries 10 uA average (resistor) and a
* firing-edge current pulse of 300 uA for 100 ps (50 ps edges) at 20 ns, the
* latches' load at a clock edge; figures: header_ron_ohm = (VDD - VVDD)/I at
* 15 ns, vvdd_droop_mv = largest VDD - VVDD after the pulse starts, less the DC drop.
* Run 2 (EN low, operating point): current from VDD of the header and its EN
* inverter, VVDD pulled to about 0 V by the 120 kohm load (worst case:
* header VSD = VDD): header_standby_na.
* EN comes through 5 kohm with a 200 ps edge; VDD through 1 ohm.

.include cells/header.spice

VSUP vsup 0 {vdd}
VIDD vsup vdd 0
RSUP vdd vddr 1
VENS ens 0 {vdd}
REN ens en 5k
XH en vddr vvdd 0 header
RLOAD vvdd 0 120k
IEDGE vvdd 0 PWL(0 0 20n 0 20.05n 300u 20.15n 300u 20.2n 0)

.save v(vvdd) v(vddr) i(vidd)

.control
set num_threads=1
option method=gear reltol=1e-4
tran 5p 25n 0 5p
meas tran vdc find v(vvdd) at=15n
meas tran vsdc find v(vddr) at=15n
meas tran vmin min v(vvdd) from=20n to=25n
let idc = vdc / 120k
let ron = (vsdc - vdc) / idc
echo "header_ron_ohm = $&ron"
let droop = (vdc - vmin) * 1000
echo "vvdd_droop_mv = $&droop"
* run 2: EN low, VVDD at 0 V
alter VENS dc = 0
alter IEDGE dc = 0
op
let istb = i(vidd) * 1e9
echo "header_standby_na = $&istb"
.endc

.end
