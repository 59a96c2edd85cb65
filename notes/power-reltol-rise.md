# power bench: power_reltol at 0.99 %, a firing near balance decided later at reltol 1e-4

Design review R32. Hand runs of the power bench's deck at tt (its run folder
copied, case pair_a only, with VBN, VBP, VC, the gate lines and each bank's vu,
sn and st saved; ngspice 45, one thread), and `signoff sim signoff/aurbit.toml
power --corner tt` before and after the fix.

**What failed.** power_reltol (power at the flip pair, reltol 1e-4 against
1e-6) read 0.99 % against its 1 % limit; it was 0.52 % before the bank's
start-up got its vu sense pair (commit f8cc70c).

**What the 1e-6 case changes.** Only the NOR latch's decisions at code -1:

| NOR firing (ns) | 70.6 | 170.6 | 270.6 | 370.6 | 470.6 | 570.6 | 670.6 |
|---|---|---|---|---|---|---|---|
| reltol 1e-4: bit, rest (ns) | 0, 4.918 | 0, 4.540 | 0, 4.426 | 0, 4.426 | 1, 3.074 | 0, 4.223 | 1, 2.127 |
| reltol 1e-6: bit, rest (ns) | 0, 4.979 | 0, 4.622 | 0, 4.566 | 1, 2.462 | 0, 4.288 | 1, 2.187 | 0, 4.288 |

- The NAND latch gives 1 in every firing of both runs. VBN, VBP, VC, each
  bank's vu and sn, and st (0.32 to 0.35 mV: the start-up is off) agree
  between the two runs to within 0.1 mV in every period's mean. The start-up,
  vu and VBN take no part in the difference.
- The bias is still settling from the operating point: VBP's mean per period
  goes 0.8066, 0.8056, 0.7996, ... 0.7929 V over the record and 0.7921 V by
  1.2 us (a 2 us hand run); VBN dips to 0.2402 V and comes back to 0.2475 V.
  That sweeps the NOR's balance towards code -1. From its first 1 on, the NOR
  alternates, 1 after a 0 (rest about 2.1 to 2.5 ns) and 0 after a 1 (about
  4.2 ns): the memory of the previous decision (R19, about 1.4 nA for the NOR)
  is larger than what is left of the imbalance. The 2 us hand run at 1e-4
  alternates to its end.
- At 1e-4 every NOR firing rests 0.03 to 0.14 ns less than at 1e-6: the 1e-4
  run sees the latch further from balance, and its first 1 comes one firing
  later (470.6 against 370.6 ns). From there the two runs alternate in
  opposite phase.
- The energy difference sits at the CLK rises after that (+-67 to 86 fJ each:
  QF and BIT rising or not into their loads, iso on VDD) and at the NOR
  firings (+-10 to 34 fJ). In the 5-period window one rise is unpaired: 36 fJ
  over 500 ns, 0.07 uW, 1 %. In the settled alternation a period after a 1
  takes 7.25 uW and after a 0 6.62 uW, so opposite phases in an odd window
  can differ by up to 1.8 %.
- Without the sense pair (XMSNP and XMSNN removed from the extracted bank, sn
  tied to VVDD; hand run) the drift is the same within 0.3 mV, the 1e-4 run's
  first 1 comes at 570.6 ns, the 1e-6 run's at 370.6 ns, and the two runs end
  in phase: 6.7760 against 6.8104 uW, 0.51 %. The sense pair moved where the
  1e-4 run crosses over, nothing more: 0.52 % and 0.99 % are the same effect
  with the crossing on a different firing.

**Cause.** ngspice's truncation-error control accepts a step whose error in a
capacitor's current is under max(abstol + reltol |i|, reltol max(|q|, chgtol)
/ step). With the default chgtol (1e-14 C) the second term is 10 nA at
reltol 1e-4 and a 0.1 ns step, ten times the NOR's imbalance at code -1, and
the latch's regenerating nodes hold about 1 fC: at 1e-4 the step control does
not follow the start of a firing, and the decision that should come out near
balance is shifted. At 1e-6 the floor is 0.1 nA. A finer step cap alone did
not fix it (0.05 ns inside the firing windows at 1e-4: first 1 still at 470.6
ns, the 370.6 ns firing resting 4.669 ns), nor chgtol 1e-16 inside the NOR's
firing windows only (first 1 at 470.6 ns): the error that shifts the NOR
builds up over the whole period.

**Fix.** benches/power.sp runs pair_a at reltol 1e-4 with chgtol 1e-16 and
pair_a_r6 at 1e-6 with the default 1e-14: the same charge floor reltol *
chgtol = 1e-20 C (0.1 nA at 0.1 ns) in both, so the two runs differ in the
relative tolerance only, which is what the row compares. Hand run (pair_a at
1e-4, chgtol 1e-16, fine-step windows of 15 ns): every decision as at 1e-6,
the NOR's rest times within 0.03 ns, 6.8635 against 6.8629 uW (0.01 %).
`signoff sim signoff/aurbit.toml power --corner tt` with the fix (and the
bench's fine-step windows, design review R28): power_reltol 0.0236 % (6.8651
against 6.8634 uW; it was 0.99 %), p_pair_uw 6.865 (6.796: pair_a's NOR now
alternates from 370.6 ns, as the 1e-6 run did), t_rest_nor_ns 4.971 (4.918:
pair_a's first NOR firing, now resolved as at 1e-6), p_uw 12.65 unchanged.
The pair_a run at 1e-4 takes 2.5 times as long (124 s against 49 s). The row
stays power at the flip pair (NAND 0, NOR -1), reltol 1e-4 against 1e-6;
nothing is eased (chgtol only tightens). The full-scale and pair_b runs keep
the default: their latches decide on a unit or more and rest under 2.6 ns.

The flip pair's power itself follows the decision pattern (one output rise
is 1 % of the window); the NOR sits within about 1 nA of balance at code -1
because of the -1/0 pair's transient weight (tdc_nor, R37), whose repair is
scheduled.
