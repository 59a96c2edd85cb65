# latch_nand layout: pa beside the CK track made the firing 0.6 ns slower

Bench: benches/latch_nand_alone.sp, tt, extracted (a track order tried by hand,
not committed).

**What failed.** With VC moved two tracks further from X (to cut 0.3 fF of X's
wiring), pa and pb ran on the track right above CK's and no longer beside CKB's:
0.95 fF from CK to pa against 0.18 fF from CKB. X's wiring fell from 3.92 to
3.85 fF, yet D rose 2.59 ns after CK instead of 1.98 ns.

**Cause.** At the rising edge CK lifts pa just as XMSXA joins pa to X, and the
charge goes into both outputs, which then start their common fall higher. In the
kept order pa lies between CKB (0.84 fF) and CK (0.68 fF), which move opposite
ways at the edge, so their kicks nearly cancel.

**Fix.** The kept order; pa and pb stay between the CKB and CK tracks.
