# latch_nor layout: abutted contacts read as contact bars

Check: `signoff run signoff/latch_nor.toml`, DRC (the kit's KLayout deck).

**What failed.** After narrow strips were moved against the channel edge of
their rows, DRC gave CntB.a1, CntB.b, CntB.b2 and CntB.h1 errors at the
columns where two strips share a contact: VSS between the middle NMOS strip
and XMNRX (and its mirror), px between XMPX and XMCX.

**Cause.** The wide strips carry contacts every 0.34 um up their width; the
abutting narrow strip's own contact, centred on its new row position, sat 10
to 60 nm from one of them. Two overlapping Cont squares merge into one
non-square shape, which the deck takes as a ContBar.

**Fix.** Narrow strips are placed on the wide strips' contact grid (NMOS at
y_n + k 0.34 um, PMOS with the lowest contact 0.32 um above the row's edge), so
abutted contacts coincide exactly. DRC clean.
