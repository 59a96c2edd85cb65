# Macro bench: the fault trim_sides_swapped found no operating point

**What failed.** In the first fresh-clone CI run after trim_bank's half unit was
mended (XMBH1's gate on vu, notes/trim-bank-floating-bh.md), the planted fault
trim_sides_swapped (trim_decode's A and B outputs swapped, aimed at
function_typical through the macro bench at tt) was not caught: runs 1 and 3 of
the faulted macro ended at t = 0 ("Transient op failed, timestep too small";
direct Newton, dynamic and true gmin stepping and source stepping all failed,
every node NaN), so the row gave no value. Run 2 (the other trim words)
converged. The unfaulted macro converged at every corner, as in CI of 76872d6,
where the same fault was caught.

**Run.** The operating point alone of the faulted deck (signoff's copy, run 1's
words) by hand: the same failure in 3 minutes. With a nodeset of the supply and
bias lines (VVDD, VBN, VBP, both banks' VC and vu, near their tt values), the
same deck converged by dynamic gmin stepping in seconds, to a state with the
sides' gate lines swapped (GAN 0.140, GBN 0.355 V against 0.355 and 0.011 V
unfaulted), as the fault should give.

**Check that nothing else moves.** The unfaulted operating points at tt,
slow_cold and fast_hot, both trim words (sw 0 and 1), with and without the
nodeset: VVDD, VBN, VBP, VCN, VCR, the four gate lines and vu agree within
0.1 uV (0.4 uV on GBN at slow_cold): the nodeset only helps the solver to the
same solution.

**Fix.** benches/macro.sp carries the nodeset (expressions in vdd so that it
follows the corners' supply). Why the faulted circuit's Newton iterations ran
into NaN without it was not traced further (a PSP device evaluated far outside
its range during a gmin step is the likely place).
