# latch benches: .noise of latch_nor fell off the saddle

What failed: trim_step stopped on latch_nor at code 0: with the X-Y join opened
(1e15 ohm), the code's DC injection applied and .nodeset at the joined voltage,
.op failed Newton and gmin stepping, and source stepping landed on a resolved
state (V(X) 0 V, V(Y) 1.2 V); .noise was then not at the saddle.

Cause: the saddle is an unstable solution; whether .op reaches it from a
.nodeset depends on the Newton path. latch_nor's joined .op also needs source
stepping at most codes, so the path is the stepping's, not the nodeset's.

Fix: RSH stays across the port for .noise at R_SHUNT = 2 kohm, noiseless
(`noisy=0`). X = Y is still the solution (no current in RSH at the code's DC
injection) and the shunt's conductance, larger than the saddle's negative one
(|Z_DC| is 48 to 67 kohm at tt), leaves no other state near. A resistor across
the port scales every transfer to v(x,y) alike, so .noise's input-referred
spectrum is the latch's own; an .ac with INZ gives the shunted port impedance
Z', and Z = 1/(1/Z' - 1/R) takes the shunt out (latchsim.noise_sigma). The
.ac grid is not the .noise grid (ngspice spaces them differently): Z' is
interpolated in log f, which moved sigma by 6 % against reading it on the
nearest point.

Check (by hand, the latch_nand deck of the earlier run, tt, code 0): shunted
and corrected 53.879 nA; the same deck unshunted 53.885 nA (power-law
integral) and 53.878 nA from ngspice's onoise_total / |Z_DC|. |Z_DC| 47.59
kohm both ways.
