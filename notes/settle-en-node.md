# settle bench: runs stopped on 'timestep too small' at reltol 1e-3

**What failed.** `make settle` (tools/settle.py: the whole macro clocked for up
to 190 us a run, gear, reltol 1e-3, gmin 1e-10) stopped again and again with
"Timestep too small; time = 3.12e-06, timestep = 5e-21: trouble with node
"en"". The bench restarts a stopped run from its operating point at a nudged
reltol (ngspice's resume after that abort starts anew), up to six times: at tt
the runs t1 and t2 stopped six and five times in 25 minutes (t1 at 3.12, 10.37,
2.42, 2.72 and 21.47 us, mostly at or just after a CLK edge), and slow_cold and
fast_hot likewise; an earlier record left fast_hot with no figures.

**Runs (hand, `ngspice -b` on the decks the bench wrote, cut to 1 to 40 us).**
1. tt, t1, EN through 1 kohm as benches/macro.sp drives it: stopped at 3.12 us,
   as the bench's first attempt had. EN on its source directly: ran past it
   to 40 us.
2. fast_hot, t2, EN on its source: stopped at 821.338 ns on "trouble with node
   xclkdrv.net1", the inner node of the kit buffer (sg13g2_buf_4) that drives
   CLK, 1.3 ns after a CLK rise; at exactly the same instant with itl4 = 100
   (another step sequence) and with the default gmin. It ran past with the
   CLK pulse on the pin through 100 ohm (no buffer), with the trapezoidal
   method, and at reltol 1e-4.
3. slow_cold, t2, EN and CLK on their sources: stopped at 426.159 ns on "trouble
   with node tn7" (a trim pin behind its 1 kohm); with every trim pin on its
   source directly, at the same instant on "xdut.xhdr.hg" (the header's gate).
   It ran past with the trapezoidal method and at reltol 1e-4.

**Cause.** An event of the circuit a few ns after some CLK rises (the instant
does not move with the step sequence or the node that is named), at which
Newton's iterations at reltol 1e-3 do not converge at any step down to
ngspice's smallest; the node named is only the first small node (a few fF: a
pin behind its resistor, a gate node on VDD) to miss its tolerance. Which
device makes the event was not traced.

**Fix.** The settle bench runs at reltol 1e-4 (the macro bench's; 2.5 times
the CPU time, outside CI) with gear and gmin 1e-10 as before. EN is held on its
source and the CLK pulse (200 ps edges, the same timing) is put on the CLK pin
without the kit buffer, as in the decks of runs 2 and 3 that ran through: EN is
static in this bench, and the macro's own clkbuf shapes CKL, which times every
firing; neither reaches the trim bank. The restarts stay as a safety net and
are counted in the record.
