# latch_nand: matched loop, saddle too low at slow_cold

What failed: the cross pair and CK switches were taken off the minimum length
(design review, R21). Two attempts with a smaller cross PMOS (1u/0.3u and
1.2u/0.3u) and a stronger tail (7.5u/1u) decided in time at tt, but the
decision bench stopped at slow_cold: the transient flip pair came out inverted
(code -1 favoured D = 1 more than code 0, balances about -5 nA and +4 nA), so
code k+1 with the bench's injection decided 0, not 1. Their slow_cold saddle
was 0.52 to 0.53 V.

Cause: not isolated. A hand firing at slow_cold of the 1u/0.3u attempt
(5 ps steps, no nodeset) decided -1 -> 0 and 0 -> 1, the normal order, so the
inversion depends on how the bench's firing is solved (0.5 ns step, operating
point from a nodeset) as much as on the latch. Firings a few nA from balance at
slow_cold are near what the transient's numerical error can move.

Fix: cross PMOS 1.5u/0.3u with the tail at 7u/1u (saddle 0.549 V at
slow_cold): the decision bench's flip pair is in order at slow_cold and tt
(k = -1), the NAND decides in 3.08 ns at slow_cold and 2.48 ns at tt.
