# latch benches: 'timestep too small' at single firings

What failed: trim_step on latch_nand (tt) stopped at code 15 with injection
-681.1728 nA: "Timestep too small; time = 3.1486e-09 ... trouble with node en",
at the decision, right after the firing edge. Reproduced by hand with the
run's deck: the same firing with injection -681.1729 nA, or with a 0.4 ns
largest step (`tran 0.5n 52.5n 0 0.4n`), runs and decides 1; a 0.4 ns print
step alone still fails.

Cause: step control of the kit's devices stalls at isolated points; the node
named (en, the header's enable through 1 kohm) is not where anything moves.

Fix: Latch.fire runs a firing that ends in 'timestep too small' once more
with a 0.4 ns largest step (the circuit and the stimulus are unchanged); a
second failure stops the run. The count is printed (<l>_firing_retries).
Also seen: `alter` on the sources instead of alterparam and reset, in a
transient deck, failed the same way at code -128; transients keep alterparam
and reset.
