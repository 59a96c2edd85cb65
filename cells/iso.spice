* iso: output isolation of the Aurbit macro, on the always-on VDD.
* EN     : enable (high: outputs follow the inputs; low: outputs held at 0)
* *_v    : qr qf bit so alarm from the switched VVDD domain (the architecture's
*          lower-case ports; SPICE folds case, so they carry _v here)
* QR QF BIT SO ALARM : macro outputs, each a kit flip-flop D input plus ~20 fF
* Each signal: NAND2 with EN in the NMOS stack, then an inverter. While EN is
* low the NAND's pull-down is open whatever its input does, so a floating or
* mid-rail input from an unpowered VVDD draws no crowbar current.
* Standby leakage (EN low) is set by the off inverter PMOS (L = 0.5u) and the
* off two-NMOS stack of each NAND. In this kit's sg13_lv NMOS a longer L leaks
* more (reverse short-channel effect: W=0.15u off at ff/1.32 V/85 C: 0.5 nA at
* L=0.13u, 5.5 nA at L=0.5u), so the NMOS stay at minimum L and are stacked.
.subckt iso EN qr_v qf_v bit_v so_v alarm_v QR QF BIT SO ALARM VDD VSS
* --- qr -> QR
* NAND2 pull-ups: minimum, on in standby, they only hold nd_qr high
XMQR_PA nd_qr qr_v VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMQR_PE nd_qr EN VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* NAND2 pull-down stack, EN at VSS: minimum L leaks least here, two off in series in standby
XMQR_NA nd_qr qr_v s_qr VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMQR_NE s_qr EN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* output inverter NMOS: on in standby (holds QR at 0), drives ~22 fF
XMQR_NO QR nd_qr VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* output inverter PMOS: off in standby, L=0.5u for leakage, W for a sub-ns rise into ~22 fF
XMQR_PO QR nd_qr VDD VDD sg13_lv_pmos w=0.4u l=0.5u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
* --- qf -> QF
* NAND2 pull-ups: minimum, on in standby, they only hold nd_qf high
XMQF_PA nd_qf qf_v VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMQF_PE nd_qf EN VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* NAND2 pull-down stack, EN at VSS: minimum L leaks least here, two off in series in standby
XMQF_NA nd_qf qf_v s_qf VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMQF_NE s_qf EN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* output inverter NMOS: on in standby (holds QF at 0), drives ~22 fF
XMQF_NO QF nd_qf VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* output inverter PMOS: off in standby, L=0.5u for leakage, W for a sub-ns rise into ~22 fF
XMQF_PO QF nd_qf VDD VDD sg13_lv_pmos w=0.4u l=0.5u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
* --- bit -> BIT
* NAND2 pull-ups: minimum, on in standby, they only hold nd_bit high
XMBIT_PA nd_bit bit_v VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMBIT_PE nd_bit EN VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* NAND2 pull-down stack, EN at VSS: minimum L leaks least here, two off in series in standby
XMBIT_NA nd_bit bit_v s_bit VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMBIT_NE s_bit EN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* output inverter NMOS: on in standby (holds BIT at 0), drives ~22 fF
XMBIT_NO BIT nd_bit VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* output inverter PMOS: off in standby, L=0.5u for leakage, W for a sub-ns rise into ~22 fF
XMBIT_PO BIT nd_bit VDD VDD sg13_lv_pmos w=0.4u l=0.5u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
* --- so -> SO
* NAND2 pull-ups: minimum, on in standby, they only hold nd_so high
XMSO_PA nd_so so_v VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMSO_PE nd_so EN VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* NAND2 pull-down stack, EN at VSS: minimum L leaks least here, two off in series in standby
XMSO_NA nd_so so_v s_so VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMSO_NE s_so EN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* output inverter NMOS: on in standby (holds SO at 0), drives ~22 fF
XMSO_NO SO nd_so VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* output inverter PMOS: off in standby, L=0.5u for leakage, W for a sub-ns rise into ~22 fF
XMSO_PO SO nd_so VDD VDD sg13_lv_pmos w=0.4u l=0.5u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
* --- alarm -> ALARM
* NAND2 pull-ups: minimum, on in standby, they only hold nd_alarm high
XMALARM_PA nd_alarm alarm_v VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMALARM_PE nd_alarm EN VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* NAND2 pull-down stack, EN at VSS: minimum L leaks least here, two off in series in standby
XMALARM_NA nd_alarm alarm_v s_alarm VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMALARM_NE s_alarm EN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* output inverter NMOS: on in standby (holds ALARM at 0), drives ~22 fF
XMALARM_NO ALARM nd_alarm VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* output inverter PMOS: off in standby, L=0.5u for leakage, W for a sub-ns rise into ~22 fF
XMALARM_PO ALARM nd_alarm VDD VDD sg13_lv_pmos w=0.4u l=0.5u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
.ends iso
