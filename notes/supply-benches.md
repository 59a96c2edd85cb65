# supply benches (power, standby, startup): failures met while building them

1. Power 40x over budget from a short between the two output domains.
   What failed: the first power run (tt, TRIM_NAND +127 / TRIM_NOR -128) gave
   109 uW, with 88.6 uA of static supply current in every quiet reset window
   and already in the operating point (VVDD 35 mV below VDD).
   Cause: cells/aurbit.spice as it stood then wired capture_ddr's outputs
   `qr qf bit` and iso's outputs `QR QF BIT`; SPICE folds case, so each pair
   was one net: capture_ddr's output inverter (on VVDD) fought iso's output
   inverter (on VDD), and the node sat at 0.41 V (ngspice .op, all nodes
   printed, nodes between 0.05 V and 1.1 V listed).
   Fix: the top netlist now names the inner nets qr_v qf_v bit_v (changed in
   cells/aurbit.spice while this bench was first run, by the top's author:
   notes/top-case-folding.md). Rerun: 2.70 uW in the same case, 0.74 uA in the reset windows,
   which is the bias reference's own current.

2. Standby: the ac run that measures C_VVDD had one frequency point, so
   `v(xdut.vvdd)[0]` was "indexing a scalar" and C_VVDD came out empty.
   Fix: no index. Vectors made by `let` also belong to the analysis' plot and
   vanish after `reset`: the deck moves C_VVDD and the operating points on as
   control variables (`set`).

3. Startup: `linearize` makes a new plot, so the supply value `vddv` was gone
   when run 2 altered VENON; run 2 then solved with circuit A's EN low and read
   0.0002 uA. The range check printed its error and no bias_ratio, as it
   should. Fix: the supply value is kept in a control variable before
   linearize.

4. Startup at slow_cold: run 2's operating point (circuit A with EN high)
   did not converge once the whole macro shared the deck: dynamic gmin, true
   gmin and source stepping all failed ("trouble with node xh.hg"), with the
   macro in standby and again with the macro's EN also high. Circuit A alone
   (the macro's lines deleted, a copy in /tmp) converged in 0.4 s. The
   macro's own operating point with EN high at slow_cold is therefore a
   convergence risk for any deck that starts from it.
   Fix: run 2 sets circuit B's sources (VMDD, VDRV, VLO) to 0 V, so B sits at
   0 V and the operating point is circuit A's alone (1.7 s at slow_cold).

5. Power: a larger time-step cap to save run time. What failed: with
   `.tran 0.1n 730n 0 1n` (steps up to 1 ns; ngspice otherwise caps the step at
   tstep, 0.1 ns) the runs had 1,800 points instead of 8,000, but power moved
   +1.6 % (full_a, 2.747 against 2.704 uW) and +2.2 % (pair_a), and the NAND
   rest time at full scale read 0.55 ns against 1.91 ns, the NOR rest time at
   code -1 8.4 ns against 10.8 ns: D's edges fell between sparse points.
   Fix: kept the 0.1 ns cap; the reltol 1e-6 rerun (R5) agrees with it to
   0.35 %. The bench takes about 7 minutes at tt (the reltol 1e-6 run about
   half of it).

6. Power at slow_cold: the operating point with EN high did not converge
   (dynamic gmin, true gmin and source stepping failed, "trouble with node
   en"), so no run started. Fix, as benches/macro.sp does: `.option
   rshunt=1e12` (about 1 pA a node, under 1 nA in all, a thousandth of the
   power figure) and a .nodeset that starts the NOR latch resolved (it fires
   while CLK is low, so it is bistable at t = 0). standby.sp and startup.sp
   do not use rshunt: their nA figures would feel it, and their operating
   points converge without it.
