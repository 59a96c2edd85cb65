# trim_step at slow_cold: latch_nor undecided at code -128

What failed: `signoff sim signoff/aurbit.toml trim_step --corner slow_cold` on
the trim bank's first version (branch h-benches, commit e15bff5) stopped at
latch_nor, code -128: the balance search's firing at 1.7881 uA of injection
was undecided (D 0.711 V of VVDD 1.078 V at the capture edge, design review
R12). Its neighbours decided, but slowly and not for good: 1.7543 uA gave 0
although D had passed 90 % of VVDD 18.9 ns after the edge, and the 1.7881 uA
firing had passed it at 16.7 ns before falling back to 0.71 V; 1.8219 and
1.9571 uA gave 1 after 15.4 and 12.3 ns. At tt the same search closed
(nor_bal_m128_na 1350.0, decisions within the capture time).

Cause (not yet shown): at -128 side B carries 128 units, about 1.8 uA at
full scale, through the NOR's bare pull-down on X, while the NOR's tail carries
1.64 uA at the saddle at tt (nor_itail_ua) and less at slow_cold: the node the
tail must lift is held near the saddle by a pull-down as strong as the tail,
and the injection that balances it leaves the latch resting there.

Fix: not made here (the benches worker may not edit cells/). The other
figures of that run, before it stopped: sigma 45.5 nA (NAND), 28.4 nA (NOR);
trim settling 103 us for both latches; NAND anchors from -64 to 32 measured
(balance at -1/0: +5.0 and -5.0 nA).

**Later (second trim bank).** With the cascoded mirror, the followers and the start-up
device, trim_step at slow_cold completes: latch_nor at -128 balances at 1.60 uA of
injection (CI's slow_cold trim_step log). CI's fresh-clone run of 52a6e81 gave nor_step_sigma 0.268 and
DNL -0.12 there. The full-scale firings are not undecided now. Their cause in the
first bank (the bank's pull-down about as strong as the NOR's tail) was not
confirmed before that bank was replaced.
