# Latch benches: an injection left on in reset outweighed the trim

**What failed.** With the trim bank in place, trim_step at tt found latch_nand's
transient balances at about 0.76 of the DC shape: -735.6 nA at code 63 against
about -967 nA at DC. The row tdc_nand then fails, and the NAND step/sigma falls
to about 0.175.

**Cause.** The bench's injection was a DC current pair. It flowed in reset as
well, through the reset PMOS that hold X and Y at VVDD, so it pulled X and Y a few
mV apart before the clock edge: a head start for the injection. The trim has no
such head start:
- latch_nand steers its trim current to VVDD in reset (R22, R23);
- latch_nor's pull-downs carry nothing while the outputs sit at 0 V.

So the injection was worth more than the same current of trim, and the
balance came out smaller.

**Check.** Balances by hand at tt, same firing deck, balance_near to 2 nA:

| code | injection always on | injection gated by CKL |
|-----:|---------------------:|-----------------------:|
| -1   | 3.13 nA              | 4.38 nA                |
| 0    | -8.62 nA             | -9.88 nA               |
| 63   | -735.6 nA            | -895.6 nA              |
| -64  | 731.9 nA             | 891.9 nA               |

**Fix.** latchsim's injection now flows in the firing phase only, scaled by the
latch's own clock: v(ckl)/VVDD for the NAND and 1 - v(ckl)/VVDD for the NOR,
clamped to 0..1 (behavioural sources fed by VINJO and VINJI). The DC saddle and
the .noise run with CK in its firing state, where the gate is 1, so they are
unchanged. The memory bench keeps its own windows.
