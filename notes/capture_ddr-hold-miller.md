# capture_ddr: Miller kick on the dynamic stage-2 nodes, and the hold race

Bench: benches/capture_block.sp (signoff/dev_capture.toml), fast_hot, with the
node waveforms written out by hand (wrdata of run.sp).

**What failed.** First cut (no keepers, stage-3 NMOS XMR7 w=0.3u): every bit was
right at all three corners, but at fast_hot a floating 0 on yr (falling-edge
stage, evaluate phase, DR = 0) sat at 0.33 to 0.40 V, and a floating 1 on yf
(rising-edge stage) at 0.94 V. Stage 3 was then half on: 1.3 uA and 2.5 uA of
crowbar for those 50 ns phases (capture_ddr 1.07 uW at fast_hot against 0.69).

**Cause.** yr and yf float in their evaluate phase when they keep their
precharge value. When stage 3 switches the other way (qrb rises, qfb falls), its
gate-drain capacitance kicks the floating input. Swapping the stage-3 stacks
(clock device at the rail) made the kick larger (more gate-drain C on the
output) and was reverted.

**Keeper tried on yr, failed.** An NMOS keeper on yr gated by qrb (w=0.15u,
l=0.5u, then l=1u) slowed yr's rise at the CK fall; meanwhile xr, a floating 0
while CK is low, is kicked up by the wide evaluate PMOS (br and yr rising
through its gate capacitance) and then rises for good when DR resets. yr lost
that race: 7 of 22 bits wrong at fast_hot (l=1u left yr stuck at 0.9 V,
3.6 uA). Note that in this kit a longer-L NMOS is not weak in the way
expected (reverse short-channel effect, see notes/iso-nmos-leakage.md).

**Fix.** No keeper on yr; XMR7 cut to w=0.15u so less capacitance couples qrb
back into yr (kick now 0.07 to 0.18 V, below the NMOS threshold, 36 nA).
On yf a PMOS keeper gated by qfb (w=0.15u, l=0.5u): the NMOS evaluate stack
wins it easily, and yf now holds 1.32 V. capture_ddr at fast_hot 0.34 uW.

**Hold margin.** The bench releases DR as CKL falls with no latch delay. Released
instead as CKC falls (no inverter-pair lag at all), fast_hot still gave 22 of
22 bits (run by hand from the signoff run.sp, Bdr/Bdf keyed on v(ckc)).
