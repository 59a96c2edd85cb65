# latch benches: trim_step took about 9 minutes a latch

What failed: trim_step ran 256 DC operating points and about 176 firings a
latch in series, each after alterparam and reset (the circuit reloaded):
about 9 minutes for latch_nand at tt, far above the CI budget.

Cause, measured by hand at tt (one thread):
- reset reloads the circuit: a firing cost 1.7 s with alterparam and reset,
  1.1 s with the sources set by alter (same decisions at six test points);
- latch_nor's operating points needed source stepping: 1.5 s a DC .op and
  2.1 s a firing; started from a .nodeset of every node of one solved point
  they took 0.3 to 0.75 s and 1.3 s (same decisions; DC results within 2e-5);
- the DC shape is straight: all 256 codes of latch_nand (earlier D chain) give
  DC steps within +-0.001 of their mean, so every code is not needed;
- bisection from a fixed +-100 nA bracket or a 5 % one spent firings.
A .dc sweep over the code word (bits from B sources on one swept source) did
not finish in 10 minutes and was dropped.

Fix (tools/latchsim.py, tools/trim_step.py): sources set by alter; one
warm-start operating point per process, then the deck again with a .nodeset
of all nodes; the DC shape at every 8th code plus the anchors (40 points; its
largest DNL over the sample intervals is printed, <l>_dc_dnl_max); each
balance from a prediction (DC shape scaled through measured anchors, from at
least 8 codes inward outside them) with a bracket of a tenth of the
distance, bisected to 1/12 of the step at -1/0; the two latches in parallel
threads, one ngspice process each at a time. tt: 162 s wall (was about 18
minutes for both latches).

Left: a firing's decision is not monotonic in the injection at the level of
a few nA: latch_nand, tt, code 0, one deck and process: -43.75 nA gives 1
and -43.6 nA gives 0, whatever was fired before (replayed by hand from the
decision run's commands). The transient's integration (reltol 1e-4) sets
this; a bisection lands anywhere inside that band. trim_step's and
decision's code-0 balances differ by 3.7 nA for that reason (-41.2 and
-44.9 nA), two trim_step runs moved large-code anchors by up to 6.6 nA
(0.17 step), and the carry steps carry that uncertainty (63/64 of
latch_nand: 1.53 and 1.71 steps in two runs). A tighter transient reltol
was not tried.

## The DC shape back at all 256 codes
What failed: sampling the DC shape at every 8th code departs from the
architecture's conventions (the trim transfer is the 256-code DC shape scaled
to the transient balances; DNL from the 256-code table): the minor carries
(1/2, 3/4, 7/8 of each group of eight) were interpolated, not simulated, so
monotonic_nand and monotonic_nor did not judge them. The evidence for leaving
them out was one latch at one corner with an earlier output chain.

Fix: trim_step takes the DC shape at each of the 256 codes again (DC_EVERY = 1;
--dc-every stays for runs by hand only). tt, `signoff sim signoff/aurbit.toml
trim_step --corner tt` alone on the machine: 5.6 min wall (DC shape 104 s for
latch_nand, 197 s for latch_nor); nand_dnl_min -0.088, nor_dnl_min -0.086
(were -0.09 and -0.09 with the sampled shape), largest DNL of the DC shape
alone 0.001 (NAND) and 0.027 (NOR).
The full shape then showed single wrong DC points at slow_cold that the
sampled one had stepped over (notes/latchbench-join-conditioning.md). CI with
both fixes (fresh clone of 4207578): trim_step 6.2, 8.6 and 6.7 min at tt,
slow_cold and fast_hot, whole `make check` 19 min.
