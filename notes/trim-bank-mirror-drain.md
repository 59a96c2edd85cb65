# Trim bank: the mirror's drain voltages (R18), four tries

**What failed.** In the first version each side's sum flowed into a plain NMOS
diode (1u/0.4u), whose drain sits at its own gate: 0.02 to 0.4 V from no current
up to full scale. The pull-down's drain sits elsewhere:
- In latch_nor it is the output, at the saddle (0.31 to 0.43 V).
- In latch_nand it is behind the steering pair, near X (0.55 to 0.88 V).

DIBL then raised the mirror's gain at small currents. The quick DC estimate
(dev script: the DC injection that holds X = Y, at all 256 codes) gave the
largest local step over the mean as 1.61 / 1.46 / 1.33 (NAND) and 1.32 / 1.30 /
1.13 (NOR), at tt, slow_cold and fast_hot, against 1.2. The mirror's gain at full
scale also moved from 0.64 to 1.21 over the corners. No unit current could give
step/sigma inside 0.23 to 0.31 at every corner.

**Attempts** (records in the dev runs of the trim-bank branch):
1. **L = 0.5u for the diode and the pull-down:** 1.58 / 1.46 / 1.32. DIBL hardly
   changes.
2. **An ideal check:** the diode's drain held at the saddle by an ideal amplifier
   (a behavioural source, dev only): 1.12 (NAND) and 1.05 (NOR) at tt. This
   confirmed the cause.
3. **A cascode whose gate is VVDD, with a two-Vgs follower from the sum node to
   the gate line:** 1.07 at tt, but at slow_cold the sum node reached VVDD
   (GA + 2 Vgs > 1.08 V) and the full-scale current fell to 110 nA. With a
   one-Vgs follower, slow_cold was right and tt and fast_hot were 1.36 and 1.33.
   The NAND's pull-down drain (behind steering with gate at VVDD) moves with X,
   and the bank's copy moves with the current.
4. **A cascode on VC (two long NMOS diodes fed by four units) on both sides of
   the mirror, with a one-Vgs follower driving the gate line:**
   - In latch_nand the pull-down has an identical cascode XMK on the same VC,
     under a full-swing steering pair, so the two drains are equal at every code.
   - In latch_nor the pull-down's drain is the output (no cascode there, R24);
     VC puts the bank's drain within about 0.2 V of the saddle.
   - Largest local step: 1.03 / 1.02 / 1.05 (NAND) and 1.03 / 1.02 / 1.11 (NOR).
   - The NOR's mirror gain stays about 1.17, since its input drain sits below the
     saddle over most of the range.

**Fix.** Attempt 4. The follower also drives each gate line at about 0.4 Mohm,
so the kick from the output's swing decays within a few ns (R19).

**Side failure.** A first form of attempt 4 used the steering devices themselves
as latch_nand's cascode, with gates swinging 0 to VC. That left the trim out of
the firing (notes/latch_nand-steering-driver-well.md). A separate cascode under
a full-swing steering pair replaced it.

## Gate-line capacitors against the NOR outputs' kick

**What failed.** With the gate lines driven only by the followers, latch_nor's
transient balances at codes 63 and -64 came out 1.14 times the DC shape (hand
balances at tt, injection gated by CKL).

**Cause.** The NOR's outputs rise from 0 V at the firing. That kicks GA and GB up
through the pull-downs' gate-drain capacitance, which raises the trim current
during the decision.

**Attempts.** The same hand balances at tt, codes 63 and -64, with a capacitor on
each gate line:

| capacitor on each gate line | transient over DC |
|---|---|
| none | 1.14 |
| 37 fF | 0.87 |
| 13.5 fF | 0.94 |

At 37 fF the ratio falls below 1 because the pull-downs' start in triode shows.

**Fix.** 13.5 fF, in the bank. The -1/0 pair and the corners still miss 0.9 to
1.1 (trim_step: 1.16 / 0.83 / 1.27). The row tdc_nor stays in signoff/pending.
