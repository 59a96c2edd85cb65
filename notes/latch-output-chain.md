# latch_nand: one weak output inverter made the decision 5.8 ns at slow_cold

What failed: the decision bench at slow_cold (tools/decision.py, first latch
cells) read t_decide_ns = 5.84 for the NAND latch against the 4 ns row; the
latch itself had resolved in about 2 ns. A latch-only transient at ss, 1.08 V,
-20 C (code 1, bench bias 0.18 uA) showed Y at VVDD by 2.5 ns after the edge
while D, the output of one inverter with a 2 x 0.15u/0.5u PMOS stack (the low
trip point that keeps D at 0 while X rests at the saddle), needed another
1.5 ns to reach 90 % into the capture flop's input and wire.

Cause: the stage that sets the trip point is weak by design and it drove the
whole load of D.

Fix: D = NOT X through three inverters; the first (2 x 0.15u/0.13u PMOS
against 0.6u NMOS, trip about 0.50 / 0.48 / 0.50 V at tt / slow_cold /
fast_hot, from an ngspice .dc of the inverter alone) drives only a minimum
inverter, and a third drives D. The dummy on Y copies the first two stages.
The NOR latch's output got the same treatment (high-trip first stage 0.6u
PMOS against 2 x 0.15u/0.13u NMOS, trip 0.66 / 0.58 / 0.75 V, and a full
two-stage dummy). Decision bench afterwards: 2.92 ns (NAND) and 2.70 ns (NOR)
at slow_cold.
