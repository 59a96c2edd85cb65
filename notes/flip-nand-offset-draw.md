# Flip bench: the NAND's offset/noise moved with the mismatch draw, not the circuit

**What was seen.** offset_noise_nand fell from 5.72 / 5.14 / 6.15 to 3.23 /
2.99 / 3.22 (tt / slow_cold / fast_hot, 30 seeds) when trim_bank's start-up got
four more devices (commit f8cc70c), which come before the latch in the flip
bench's deck. The ratio, 1.77, lies outside the spread of two 30-seed estimates
of one standard deviation of a normal distribution (about 1.44 at 95 %). A third
draw, kept outside the project, gave 4.81 with one seed at 12.2 sigma.

**Runs (tt only, the drawn core extracted).**
1. `signoff sim signoff/aurbit.toml flip --corner tt --samples 30 -j 1` on this
   design (commit 76872d6): NAND 3.230, NOR 2.325, the sign-off run's figures
   again; 39 CPU-minutes.
2. The same bench on a scratch copy whose latchsim circuit has, before the
   latch, a dummy subcircuit of 97 sg13_lv_nmos and three cap_cmim with every
   terminal at ground (no current; each instance takes the kit's mismatch draws
   as a device does), and the real bank after the latch: the latch gets the
   draws it had behind f8cc70c's predecessor bank of 97 MOS and 3 MIM, the design
   unchanged. NAND only, offset and sigma only (no DC zero, no flip search):
   17 CPU-minutes. The copy is not committed.
3. Check of that method: the same copy with 101 dummy MOS (the count of today's
   bank), seeds 1 and 2: NAND sigma 69.90 / 74.57 nA against 69.91 / 74.58,
   DC offset within 2.5 nA, transient offset within 6.5 nA of run 1 (the bank
   behind the latch draws anew; the offset search's bracket is 5 nA).

**Findings.**
- Run 2 gives NAND offset/noise 5.66, against 5.72 from the draw of 8bbc390's
  bank: the move is the draw. The four start-up devices' own mismatch, the
  bank's bias state in the flip bench and VC take no part: the dummy has no
  electrical effect, and at code 0 the NAND's trim is half a unit (about 9 nA),
  whose 1 to 2 % bias-state difference is about 0.1 nA against offsets of
  hundreds of nA.
- No seed failed: the offset searches took 7 to 12 firings, no firing was
  nudged, and every seed's sigma lies between 62 and 90 nA in both draws (the
  sigmas of a seed agree between the draws within 1 to 2 nA: they are set
  mostly by devices before the bank, whose draws did not move).
- Neither draw is dominated by one seed: the largest |offset/sigma| are 9.1,
  5.9, 5.1 (run 1) and 10.6, 9.7, 9.6, 8.8 (run 2); without its largest seed
  run 1 gives 2.8, run 2 5.3. The 60 seeds pooled give 4.57 with a kurtosis of
  2.70 (3 for a normal distribution): no heavy tail in these 60.
- The two 30-seed estimates, 3.23 and 5.66, lie about three standard errors
  apart for a normal distribution (ln ratio 0.56 against a standard error of
  0.19); with the third draw (4.81) the pooled figure over 90 seeds is about 4.7.
- The NAND's transient offset is almost uncorrelated with its DC offset at the
  saddle (correlation 0.07 in run 1, 0.35 in run 2; the NOR's 0.53): its offset
  is mostly made in the firing itself (reset release, steering switches,
  pedestals switched at the edge), not at the saddle.

**Cause.** A new draw of the same distribution. The move is larger than
normal sampling predicts, but these 60 seeds show no heavy tail and no failed
seed, so which it is (chance, or seeds that are not independent samples)
stays open; the third draw's 12.2-sigma seed is the only heavy-tail sign seen.

**What follows.**
- A 30-seed offset/noise figure of the NAND is uncertain by more than the
  normal ±45 %: the figures of one draw range 3.2 to 5.7 at tt on one design.
  Read the row's margin from the pooled draws (about 4.6 to 4.7 at tt), not
  from 3.23; every draw stays under the limit of 8.
- A change that adds or removes devices before the latch in a deck changes the
  latch's draw: compare designs on the same draw (a dummy of the old count, as
  here) before reading a change of the offset as the circuit's.
- slow_cold and fast_hot were not rerun (CPU); their move (5.14 to 2.99, 6.15
  to 3.22) is the same seeds' draw and is expected to follow tt's.
