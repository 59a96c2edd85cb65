# latch benches: a 1 mohm join of X and Y gave wrong DC points

What failed: with the DC shape back at all 256 codes, the fresh-clone CI run
of 70a8e01 failed monotonic_nand at slow_cold: nand_dnl_min -15.67 LSB, the
DC shape alone 15.2 LSB from straight. Single codes stood out and the next
code was back on the line: the DC injection at code 85 read -117.2 nA between
-99.0 nA (84) and -101.2 nA (86); codes 46 and 108 likewise. The sampled shape
(every 8th code) had stepped over them.

Cause: the saddle deck joins X and Y through VSH (0 V) and RSH, and RSH was
1 mohm. Its 1000 S stood beside device conductances of nS, and at those codes
ngspice's .op (after failed gmin stepping, by source stepping) stopped at a
point that passed its convergence test but was wrong: at code 85 inverter
outputs of the trim gate switches sat 1 to 4 mV past the rails, and VBN
0.13 mV low. Run by hand on the bench's own deck (slow_cold, codes 82 to 91
one after the other, and 85 to 87 each from a fresh reset): the same wrong
value at 85 every time with 1 mohm; with 1 ohm every code on the line
(-100.1 nA at 85), the others within 0.2 nA of the 1 mohm values.

Fix (tools/latchsim.py): RSH = R_JOIN = 1 ohm for the joined operating
points. The port then keeps I(VSH) x 1 ohm, about 0.1 uV, a few pA of
injection through the saddle's tens of kohm.
