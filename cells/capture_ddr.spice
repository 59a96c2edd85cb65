* capture_ddr: dual-edge capture of the two latch bits, on VVDD.
* CK  : capture clock (CKC from clkbuf)
* DR  : NAND latch bit, valid from <= 4 ns after CK rises until CK falls
* DF  : NOR latch bit, valid from <= 4 ns after CK falls until CK rises
* QR  : DR sampled on the CK fall (falling-edge TSPC stage), static output
* QF  : DF sampled on the CK rise (rising-edge TSPC stage), static output
* BIT : the stage that is holding (design-review R2): QR while CK is high,
*       QF while CK is low; clocked-inverter mux whose select (CK, one
*       inverter) is faster than the stages' clock-to-Q (three gates)
* Dynamic nodes (xr, yr, qrb, xf, qfb) are driven in one phase and held for
* the other 50 ns phase only; yf has a keeper; QR, QF, BIT are static
* inverter outputs. At tt, bench capture_block: clock-to-Q 0.18 ns (QR) and
* 0.19 ns (QF), 0.25 uW at 10 MHz (budget 3.0 uW).
* Budget 3.0 uW at tt, 10 MHz.
.subckt capture_ddr CK DR DF QR QF BIT VVDD VSS
*
* --- falling-edge stage, DR -> QR -------------------------------------------
* stage 1: xr = !DR while CK is high; while CK is low xr can only rise
* minimum devices: DR is a latch output, keep its load small
XMR1 xr DR VVDD VVDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMR2 xr CK ar VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMR3 ar DR VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* stage 2: yr precharged low while CK is high, yr = !xr once CK falls
* precharge: minimum, it has the whole high phase
XMR4 yr CK VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* evaluate stack: wide, yr must rise before DR resets (hold race, see
* notes/capture_ddr-hold-miller.md). CK device at VVDD, xr device at yr, so
* a br left high by an earlier 1 shares no charge into a 0 on yr
XMR6 br CK VVDD VVDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMR5 yr xr br VVDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* stage 3: qrb = !yr while CK is low, held while CK is high
* all minimum: the CK-fall glitch on a held 0 stays small (0.17 V at ff),
* and little gate-drain C couples qrb's rise back into a floating 0 on yr
* (0.33 V kick with w=0.3u at ff; 0.18 V now, below the NMOS threshold)
XMR7 qrb yr VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMR9 qrb CK cr VVDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMR8 cr yr VVDD VVDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* static output QR: threshold raised (weak NMOS) so a small rise of a held 0 on qrb is ignored
XMR10 QR qrb VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMR11 QR qrb VVDD VVDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
*
* --- rising-edge stage, DF -> QF --------------------------------------------
* stage 1: xf = !DF while CK is low; while CK is high xf can only fall
* minimum NMOS, PMOS stack doubled for its two series devices
XMF1 af DF VVDD VVDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMF2 xf CK af VVDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMF3 xf DF VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* stage 2: yf precharged high while CK is low, yf = !xf once CK rises
* precharge: minimum, it has the whole low phase
XMF4 yf CK VVDD VVDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* evaluate stack: wide, yf must fall before stage 3 pulls qfb down (glitch)
XMF5 yf xf bf VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMF6 bf CK VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* keeper: holds a 1 on yf while qfb is low; weak (PMOS, L=0.5u) so the NMOS
* evaluate stack wins at the CK rise; stops qfb's fall kicking a floating 1
* on yf down to 0.94 V at ff (PMOS of stage 3 half on, 2.5 uA crowbar)
XMFK yf qfb VVDD VVDD sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* stage 3: qfb = !yf while CK is high, held while CK is low
* pull-up wide, pull-down stack weak: the CK-rise glitch on a held 1 stays high
XMF7 qfb yf VVDD VVDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMF8 qfb CK cf VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMF9 cf yf VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* static output QF: threshold lowered (weak PMOS) so a small dip of a held 1 on qfb is ignored
XMF10 QF qfb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMF11 QF qfb VVDD VVDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
*
* --- mux: BIT = QR while CK is high, QF while CK is low (R2) -----------------
* local CK inverter: minimum, one gate of select delay
XMS1 ckb CK VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMS2 ckb CK VVDD VVDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* clocked inverter of QR, on while CK is high: minimum, drives only m
XMS3 m1 QR VVDD VVDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMS4 m ckb m1 VVDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMS5 m CK m2 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMS6 m2 QR VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* clocked inverter of QF, on while CK is low: same sizes
XMS7 m3 QF VVDD VVDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMS8 m CK m3 VVDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMS9 m ckb m4 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMS10 m4 QF VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* static output BIT: drives iso and a short wire
XMS11 BIT m VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMS12 BIT m VVDD VVDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
.ends capture_ddr
