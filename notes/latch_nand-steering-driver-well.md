# latch_nand: steering gates on the VC rail left the trim out of the firing

**What failed.** The first form of the trim bank's cascode mirror used latch_nand's
steering devices as the pull-down's cascode, with their gates swinging between 0
and VC (about 0.65 V at tt), driven by two inverters on the VC rail. trim_step at
tt then found transient balances of a few nA where the DC shape gave hundreds:
58 nA at code -16 against about 250 nA, and -20 nA at code 63 against about
-1 uA. A firing at code 63, run by hand with the steering nodes saved, showed the
following:
- The drivers' PMOS (minimum size, well on VVDD) had their source at VC, 0.5 V
  below their well. The body effect left ckv at -0.09 V 0.5 ns after the clock
  edge.
- With those PMOS in a well on VC and 1u wide, ckv crossed VC/2 0.18 ns after CKL,
  but X and Y had already fallen 0.3 V by then (the common-mode fall takes about
  0.25 ns). Both steering devices were off during the hand-over, and pa
  (isolated) sagged to 0.12 V.
- An intermediate edit lost the local CKB inverter, so CKB was undriven and ckv
  stayed at 0 V.

**Cause.** In this latch the trim current must reach X at the clock edge itself.
A cascode that switches cannot do that: its gate must first travel to VC, and a
break-before-make gap falls right in the decision.

**Fix.** The steering pair switches at full swing again, on CK and on the local
CKB, as in the first version. A separate cascode XMK (a copy of the bank's XMC on
the same VC, never switched) sits between the steering pair and the pull-down. At
code 63, by hand, the pull-down's current now flows into X from 2.3 ns, with CKL
crossing mid-rail at 2.26 ns, and it stays at about 1 uA through the hand-over.
