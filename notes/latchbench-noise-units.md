# latch benches: noise sigma in the injection's unit is twice the floating source's

What was found: .noise at the saddle of latch_nand (tt, code 0) gives
onoise_total / |Z_DC| = 26.9 nA with the floating source INZ as input, close
to the ~30 nA estimated while the latch was designed, while the transient balance step is 43 nA.

Cause: the benches' injection i is i/2 out of one node and i/2 into the other
(the transient step of ~44 nA measured while the latch was designed is in that unit: the bench reproduces
+-2 nA and -44.9 nA balances at codes -1 and 0). A floating source of value s
is the same stimulus as i = 2 s, so the noise in the unit of i is 2 x 26.9 =
53.9 nA. Checked by .op: d(V(X)-V(Y))/d(i) = 23.8 kohm = Z_DC(INZ) / 2.

Fix: Saddle.noise returns 2 onoise_total / |Z_DC(INZ)|. At tt the step is then
about 0.8 sigma, not 1.5.
