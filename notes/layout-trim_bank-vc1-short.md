# trim_bank layout: the start-up PMOS's gate column shorted vc1 to VC

Check: `signoff run signoff/trim_bank.toml --only drc,lvs` on the first GDS of
layout/core.py's trim_bank whose DRC was clean.

**What failed.** LVS: 27 NMOS in the layout against 28 in the schematic, the
net vc1 unmatched; the extraction showed XMVC1 with drain, gate and source all
on VC (so merged away as a shorted device).

**Cause.** The strip's centre devices were packed about the axis with no column
check: the gate of XMSTP (PMOS row, VC) fell 0.3 um from the gate column of
XMVC2 (NMOS row, vc1), and their Metal1 stubs to the channel overlapped. The
column check (no column carries two nets) was applied only to the side devices,
which bank_place placed afterwards.

**Fix.** bank_place moves each centre strip right in 0.2 um steps until its
columns are legal against the other row, and asserts at the end that no pair of
stubs of the two rows is closer than 0.4 um unless it is one net on one column.
LVS then matched (398 PMOS, 28 NMOS, three cap_cmim of 9u x 9u and 3u x 3u).
