# decision bench: each flip-pair code timed half a step past its balance

**What failed.** With the drawn latches extracted, the macro's decision bench
at slow_cold read the time of whichever pair code an offset put nearest
balance: latch_nor's code -1 lay 0.39 nA from its balance and took 3.68 ns,
latch_nand's code 0 (balance of code -1 at 26.2 nA) 4.37 ns. Earlier, with
latch_nor's pair at -4/-3 (the 0.5 ns step, notes/latchbench-step-extracted.md),
a code inside the firings' numerical band stopped the run.

**Cause.** The bench timed each code at its own distance from balance (the
code deciding 0 mirrored to the 1 side). On the schematic, without mismatch,
the mid-rise trim put both codes about half a step from balance, as the
architecture's convention assumes ("half a step either side of balance when
the trim is exact"); a drawn latch's small offset moves the balance inside the
step, and one code can then sit as close to it as chance puts it, where the
decision time grows without bound. The figure then measured that accident,
not the latch.

**Fix.** Each code of the flip pair is timed half a step past its own
balance: bal_c + |bal_k - bal_(k+1)| / 2 on the 1 side. That is the exact
trim's distance, and harder than the specification's "trim one step off
balance". Both balances and the step are printed.
