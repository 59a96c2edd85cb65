# latch_nor: a long, wide cross PMOS made the firing twice as slow

**What failed.** First try at design review R21 on latch_nor: cross PMOS 2u/0.13u
-> 4u/0.4u, CK switches -> 2u/0.3u, tails unchanged (6u/1u). Near balance
(code 0, 0.5 nA past the transient balance, nominal slow_cold) the time from
the CKL edge to D at 90 % rose from 5.8 ns to 10.6 ns.

**Cause.** The cross PMOS's gate loads the other output node, and under a
saturated tail the PMOS adds no regenerating gm: 1.6 um2 of gate per node more
than doubled the node capacitance, and the firing slews at tail current from 0 V
to the saddle and regenerates with tau = C/gm of the cross NMOS. Both slowed
(waveforms: common mode at 0.36 V after 3.7 ns instead of 2.2 ns; differential
tau about 0.45 ns instead of 0.2 ns).

**Fix.** Cross PMOS 1.2u/0.26u (L twice minimum, small gate), CK switches
2u/0.26u, tails 12u/1u: 3.0 ns under the same conditions, signoff decision
2.93 ns at slow_cold.
