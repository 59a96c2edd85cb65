* clkbuf: clock buffer of the Aurbit macro, on the switched supply VVDD.
* CK  : clock in (10 MHz, from a kit clock buffer on the always-on VDD)
* CKC : to capture_ddr, in phase with CK (two inverters)
* CKL : to both latches, in phase with CK, lags CKC by one more inverter pair,
*       so a latch resets only after its bit is captured (hold margin at ff)
* At tt, bench capture_block (13 fF on CKL): CK to CKC 84 ps, CKL lags CKC
* by 142 ps, CKL edges 135 ps (10-90 %), 0.51 uW at 10 MHz (budget 2.0 uW).
.subckt clkbuf CK CKL CKC VVDD VSS
* input inverter: small, keeps the load on the always-on clock driver low
XMN1 n1 CK VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMP1 n1 CK VVDD VVDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* CKC driver: about 6 fF of capture_ddr clock gates plus the lag pair input
XMN2 CKC n1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP2 CKC n1 VVDD VVDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
* lag pair, first inverter: small, its delay is part of the CKL lag
XMN3 n2 CKC VSS VSS sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
XMP3 n2 CKC VVDD VVDD sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
* CKL driver: 8 fF of latch clock gates plus about 5 fF wire, edges < 150 ps
XMN4 CKL n2 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMP4 CKL n2 VVDD VVDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
.ends clkbuf
