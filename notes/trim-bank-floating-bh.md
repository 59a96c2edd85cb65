# trim_bank: the dummy half unit's series node floated, and no operating point converged

What failed: while cutting CI's CPU (design review R28) the firing and saddle
decks' operating points turned out to be most of a latch bench's time. With
the drawn core extracted, an `op` of latchsim's firing deck at tt failed
direct Newton, dynamic gmin stepping, true gmin stepping and often source
stepping, and ended in ngspice's transient operating point ("Transient op
started"): 3700 to 4600 iterations, 3 to 4 s, even from a .nodeset of all
nodes at the same code; a firing then cost 1 to 4 s where its transient took
0.9 s. With `.option rshunt=1e12` the same op took 6 iterations.

Cause: a search over the nodes (a 1 Tohm resistor to ground on each half of
the node list in turn) left one node: xbk.bh, the series node of side B's
matching half unit. XMBH1 and XMBH2 both had their gates on VVDD, so bh sat
between two off PMOS and only their leakage (fA) set it: its DC conductance
was some 1e-15 S against microsiemens elsewhere, and Newton's updates of it
never met vntol. A node like that also holds whatever charge a power-up left
on it in silicon.

Fix: XMBH1's gate moves to vu, like XMAH1's on side A (cells/trim_bank.spice;
layout/core.py's unit table, so the unit's gate contact takes the vu track
instead of the VVDD strap). XMBH1 then holds bh at VVDD with no current
(its drain meets XMBH2's off source), XMBH2 stays off with the same
geometry on SB, and side B still mirrors side A device for device.
signoff/trim_bank.toml: DRC clean, LVS matched, its row and fault as before.
After it, an op from a .nodeset at the same code takes about 5 iterations,
and from nothing or another code 300 to 700 (dynamic gmin stepping,
completed) in 0.4 to 0.7 s.

Also seen: in a rerun of the old trim_step at tt (the commit before this
fix), 37 of latch_nand's 104 firings and 9 of latch_nor's 100 started from
the transient operating point, among them five of the six at latch_nor's
code 15; that search put code 15's balance at -250.9 nA, 4.5 to 5.1 nA
(about three of its 1.58 nA brackets) from where the two searches put it on
the mended bank (old -255.4 nA, new -256.0 nA; runs of 2026-12-25 in
docs/search-comparison.md), and local_step_nor's 1.289 at tt was that
balance's 15/16 step (on the mended bank 1.168 by the old search, 1.145 by
the new). A latch started from an inexact operating point
starts its firing from another state.
