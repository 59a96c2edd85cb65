# aurbit top: internal nets shorted to output pins by SPICE case folding

What failed: the first macro run (benches/macro.sp, tt) fired both latches
right in every cycle, yet QR, QF and BIT stayed at 0: bits_per_cycle = 1.

Cause: cells/aurbit.spice named the capture flop's VVDD-domain outputs qr, qf,
bit, after the architecture's lower-case port names. SPICE folds case, so they
were the same nets as the macro pins QR, QF, BIT: the capture outputs were tied
to the isolation cells' outputs and fought them.

Fix: the internal nets are qr_v, qf_v, bit_v (iso's ports already carried the
_v suffix). The macro bench then read 2 bits per cycle at tt.
