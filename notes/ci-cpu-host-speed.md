# CI's CPU: 203.7 CPU-minutes against 130 on a slower boot of the same machine

What failed: the fresh-clone `.ci/run` of c2997ae, alone on this 8-core
machine, printed `ci: CPU time 203.7 CPU-minutes ... budget 130` (exit 0, every
row as before). Its first run, beside six settle transients, printed 216.8.
The same benches (flip, memory and decision unchanged since; trim_step with
its tdc pairs bracketed four times finer) printed 110.8 on the machine's
previous boot (842e2c9).

Cause: the per-process speed, not the work. The flip bench printed the same
figures (at tt flip codes -39..26 and -19..24, offset/noise 3.24 and 2.33, as
on the previous boot; only these summaries were compared, not each seed's
transients), but a seed cost 65 CPU-seconds on average against 30. trim_step at fast_hot: 689.5 CPU-s against
402. /proc/stat counted no steal time while the runs went on, and each
ngspice ran at 100 % of a core (its CPU equal to its wall time): the cores of
this boot are about half as fast. A figure in CPU-minutes is the machine's as
well as the bench's.

Where the CPU goes (flip, tt, seed 1, 57.5 s, from the bench's own per-step
seconds, both latches): saddle operating point and .noise 12.2 s, DC zero
7.6 s, the firing decks' set-up 7.5 s, the offsets' 9 transients 11.1 s, the
DC prediction 4.3 s, the flip searches' 7 transients 14.8 s. Half of a seed is
fixed cost: four ngspice processes a latch, each loading the extracted
netlist and solving its operating point again.

Fix: not made yet (signoff/pending, ci_cpu; design review R28 open). Next:
share one process and one operating point between a latch's saddle, DC and
firing decks; start the flip search at the predicted code and walk (two
transients where the prediction is right; seed 1's NOR spent five with the
prediction 1.3 codes off). The rows, seeds, corners and tolerances stay.
