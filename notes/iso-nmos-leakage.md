# iso: a longer L makes sg13_lv NMOS leak more

**What failed.** The plan for iso was to lengthen the devices that leak in
standby (L = 0.5u). For the NMOS that raises leakage tenfold.

**Cause.** Off-current, W=0.15u, Vds=1.32 V, Vgs=0, mos_ff, 85 C (ngspice
op, by hand): NMOS L=0.13u 0.53 nA, L=0.25u 2.6 nA, L=0.5u 5.5 nA, L=1u 6.0 nA,
L=2u 4.7 nA; two L=0.13u NMOS stacked 0.16 nA. PMOS L=0.13u 0.70 nA,
L=0.25u 0.31 nA, L=0.5u 0.12 nA, L=1u 0.054 nA. The sg13_lv NMOS shows a
reverse short-channel effect (halo): its threshold falls with longer L.

**Fix.** iso's NMOS stay at minimum L, and the NAND pull-down stack (two
off devices in standby) does the work; only the off output PMOS gets
L=0.5u. iso with EN low at fast_hot: 2.0 nA with the VVDD side at 0 V,
3.0 nA with its inputs at mid-rail (bench capture_block, i_iso_standby_na).
The same holds for the header and any other standby path: longer L helps the
PMOS only.
