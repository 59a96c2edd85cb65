# gmid: a tie at the gm/ID peak broke the monotone look-up

What failed: `ispec_per_square('sg13_lv_nmos', 'tt', 1.0)` raised "gm_id is not
monotone for L = 1.0 um" on the first generated tables.

Cause: gm/ID is flat at its weak-inversion peak, and with six printed digits
two neighbouring points (VGS = 0.07 V and 0.08 V) hold the same value,
31.4857 /V. The look-up branch began at the first of them, so its first step
was zero, not falling.

Fix: the branch begins at the last point holding the peak value. The strict
monotone check stays, so any other flat step is still an error, not a silent
pick.

Seen too: at fast_hot the NMOS gm/ID peak lies at VGS = 0 for L >= 0.5 um
(the sweep does not go negative, as briefed), so the "weak-inversion maximum"
there is the VGS = 0 value (26.2 /V at L = 1u) and I_spec at fast_hot reads
slightly low.
