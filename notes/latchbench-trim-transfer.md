# latch benches: a straight scaling of the DC shape missed the transient anchors

What failed: trim_step fitted balance = a + s * S(code) (S the DC injection
that holds X = Y) to the transient anchors; the largest residual was 4.5 steps
(179 nA at tt), so dnl_min from the scaled DC table did not describe the
transient transfer.

Cause: the DC shape is straight (at tt all 256 codes give DC steps within
+-0.001 of their mean, earlier D chain), while the transient transfer is
not: steps shrink toward the ends (about 35 nA per code beyond +-64 against
43 nA near 0, design-review R10), and the large carries step more than
their neighbours (63/64 about 1.5 steps in the earlier run). The firing sees
the switched groups' charge, which DC does not.

Fix: the transfer is the DC shape scaled piecewise-linearly between
neighbouring transient anchors (trim_step.pwl_transfer); it equals every
anchor. Each carry pair is a one-step segment, so its step is the transient
one; inside a segment the steps are the DC shape's. The straight fit's
residual is still printed (<l>_fit_residual_lsb) to show what one scale
factor misses.
