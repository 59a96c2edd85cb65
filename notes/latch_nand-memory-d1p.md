# latch_nand: a bit remembered the last one through the D chain's stack node

What failed: the memory bench (design review, R19) at tt gave latch_nand
0.25 sigma against 0.05: at the flip code -1 the second firing's balance
injection was +8.1 nA after a first firing forced to 0 and -7.9 nA after one
forced to 1 (sigma 63.6 nA). latch_nor gave 0.023 sigma in the same run.

Cause: the middle node d1p of the first output inverter's two stacked PMOS
(gate X) floats whenever X is high, and its dummy's node e1p on Y likewise.
When X rises from 0 in the reset after a 1, the two gates kick d1p about
0.13 V above VVDD; after a 0 X only comes back from the saddle and d1p sits
0.04 V above. Nothing restores it within the reset phase. The memory deck with
every node saved (tt, code -1, no injection at the second firing), 50 ps before
the second edge, after a 0 and after a 1:

    d1p  1.2415 / 1.3172 V   (+75.7 mV)     e1p  1.3172 / 1.2415 V (-75.7 mV)
    nx, ny  +-0.1 mV; tx, ty 0; pa, pb -0.4 / -0.3 mV (common)
    GA -0.2 mV, GB +0.4 mV; VC, VBN 0.0 mV

d1p and e1p were the only nodes with a difference above a millivolt. At the
firing X falls to the saddle, the stack's PMOS turn on and d1p and e1p unload
into the devices' gate charge on X and Y: 1 ns after the edge X - Y differed by
2.6 mV between the two runs, the 16 nA shift of the balance.

Fix: a 0.15u/0.13u PMOS from VVDD to d1p with its gate on CK (XMD1R), and the
same on e1p (XME1R): both middle nodes are held at VVDD through the reset and
are equal at every firing edge, whatever the last bit. The inverter's trip point
is unchanged (same stack), and the reset device is off while CK is high. Same
probe afterwards: d1p and e1p differ by 0.0 mV before the edge, X - Y by
0.1 mV 1 ns after it.

Checked after the fix: memory_nand 0.011 sigma at tt and at slow_cold (the
bench's resolution is 0.015 sigma); quick.py's sigma, DC step, step/sigma and
saddle at tt, slow_cold and fast_hot equal to the previous cell's within 0.1 nA.
latch_nor's first stage (NMOS stack with a floating middle node) has the same
structure; its memory row was met (0.023 sigma at tt, 0.024 at slow_cold).

Decision time: the decision bench at slow_cold gave no figure, before the fix
(latch_nor: "code 0 with -1.562e-09 A decided 0, not 1") and after it
(latch_nand: flip search not monotonic from -1 to 0, then "code 0 with 0 A
decided 0, not 1"). By hand, the firing deck at reltol 1e-6, code 0, slow_cold,
both cells: t_decide 2.69 / 2.98 / 3.28 / 3.41 ns at +100 / +25 / +6 / +3 nA
before the fix, 2.68 / 2.97 / 3.27 / 3.40 ns after it.

Left open, seen while probing: the firing deck's transient balance hardly moves
with the code. Firing deck, latch_nand, reltol 1e-6, slow_cold: +1.4 / -0.5 /
-1.4 nA at codes -2 / 0 / 1, the same before and after the fix, where the DC
step is 12.3 nA; at reltol 1e-4, tt, codes -1 / 0 / 1, within +-2 nA. The
steering gate ckv (gate of XMSXA/XMSXB) is still below 0.3 V 1 ns after the
edge at tt (it first dips to -0.19 V): the steering pair is off while X and Y
fall to the saddle, and the split is set before the trim current reaches the
outputs (Trim rule 1). Not fixed here.
