* trim_decode: signed 8-bit trim word to finger enables, static CMOS, on VVDD.
* Two's complement T[7:0] = c in -128..127.
*   A_i = T_i & !T7  (i = 0..6): for c >= 0, c units on side A (group i has 2^i units)
*   B_i = !T_i & T7  (i = 0..6), B7 = T7: for c < 0, 127 - (c + 128) + 1 = -c units on side B
* With the latches' permanent half unit on side A the net trim is c + 0.5 units.
* Gates are built as A_i = NOR(!T_i, T7), B_i = NOR(T_i, !T7), B7 = buffer of T7.
* The trim pins are static between counting windows (R13), so sizes are minimum:
* speed and drive are irrelevant, and the gates see only the units' switch gates.
* Ports: T7..T0 A6..A0 B7..B0 VVDD VSS
.subckt trim_decode T7 T6 T5 T4 T3 T2 T1 T0 A6 A5 A4 A3 A2 A1 A0 B7 B6 B5 B4 B3 B2 B1 B0 VVDD VSS
* T7 inverter and the B7 buffer: minimum devices, static load of a few fF
XMP7I T7B T7 VVDD VVDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN7I T7B T7 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* B7 = T7, second inverter of the buffer
XMP7B B7 T7B VVDD VVDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN7B B7 T7B VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XB0 T0 T7 T7B A0 B0 VVDD VSS trim_decode_bit
XB1 T1 T7 T7B A1 B1 VVDD VSS trim_decode_bit
XB2 T2 T7 T7B A2 B2 VVDD VSS trim_decode_bit
XB3 T3 T7 T7B A3 B3 VVDD VSS trim_decode_bit
XB4 T4 T7 T7B A4 B4 VVDD VSS trim_decode_bit
XB5 T5 T7 T7B A5 B5 VVDD VSS trim_decode_bit
XB6 T6 T7 T7B A6 B6 VVDD VSS trim_decode_bit
.ends trim_decode

* One bit of the decoder: A = NOR(!T, T7), B = NOR(T, !T7).
.subckt trim_decode_bit T T7 T7B A B VVDD VSS
* input inverter, minimum: static
XMPI TB T VVDD VVDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNI TB T VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* NOR2 for A: series PMOS 0.3u each, parallel NMOS minimum: static, only levels matter
XMPA1 pa TB VVDD VVDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPA2 A T7 pa VVDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNA1 A TB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMNA2 A T7 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* NOR2 for B: same sizes as A's, so both sides' enables settle alike
XMPB1 pb T VVDD VVDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPB2 B T7B pb VVDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNB1 B T VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMNB2 B T7B VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
.ends trim_decode_bit
