# settle bench: runs stopped on 'timestep too small' at node en

**What failed.** `make settle` (tools/settle.py, the whole macro clocked for up
to 190 us a run) stopped again and again with "Timestep too small; time =
3.12e-06, timestep = 5e-21: trouble with node "en"". The bench restarts a
stopped run from its operating point at a nudged reltol (ngspice's resume after
that abort starts anew), up to six times: at tt the runs t1 and t2 stopped six
and five times in 25 minutes (at 3.12, 10.37, 2.42, 2.72 and 21.47 us of t1:
mostly at a CLK edge, 20 + k x 100 ns or 70 + k x 100 ns), at slow_cold and
fast_hot likewise; an earlier record left fast_hot with no figures.

**Cause.** EN was driven as benches/macro.sp drives it, from a source through
1 kohm. Inside the macro EN only meets gates (the header's EN inverter, iso's
NAND stacks): a node of a few fF behind 1 kohm, a time constant of a few ps,
which the gates' overlap capacitance kicks at each CLK edge (iso's inputs
switch then). At reltol 1e-3 with gmin 1e-10 the step control cuts the step at
that node until it falls under ngspice's smallest step. Not traced further
inside ngspice.

**Run.** Run t1 of tt (the deck settle.py wrote, to 40 us, `ngspice -b`): with
EN through 1 kohm it stopped at 3.12 us, as the bench's first attempt had; with
EN on its source directly it ran past it.

**Then the clock buffer.** With EN on its source, run t2 at fast_hot stopped at
821.338 ns on "trouble with node xclkdrv.net1", the internal node of the kit
buffer (sg13g2_buf_4) that drives CLK, 1.3 ns after a CLK rise: at exactly the
same time with reltol 1e-3 and with itl4 = 100 (a different step sequence), so
an event of the circuit, not chance. Hand runs of that deck to 1 us: the
default gmin (1e-12) stopped there too; gear with CLK on its PULSE through 100
ohm and no buffer, or the trapezoidal method with the buffer, ran past it.

**Fix.** The settle bench holds EN on its source directly (EN is static in it,
and its driver's resistance does not reach the trim bank) and puts the CLK
pulse (200 ps edges, the same timing) on the CLK pin without the kit buffer:
the macro's own clkbuf shapes CKL, which times every firing. Gear stays, as in
every other bench. The restarts stay as a safety net and are counted in the
record.
