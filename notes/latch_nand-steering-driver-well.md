# latch_nand: steering drivers on the VC rail left the trim off in the firing

**What failed.** With the trim bank's cascode mirror, latch_nand's steering gates
swing between 0 and VC (about 0.65 V at tt) instead of between 0 and VVDD. In the
first version, the two driver inverters were minimum PMOS (0.3u/0.13u) with their
well on VVDD. trim_step at tt then found transient balances of a few nA at every
code: -20 nA at code 63, where the DC shape gave about -1 uA. A firing at code 63,
run by hand with the steering nodes saved, showed ckv still at -0.09 V 0.5 ns
after the clock edge. The trim current kept flowing to VVDD through the reset side
of the steering pair, so the firing saw no trim.

**Cause.**
- The drivers' PMOS have their source at VC, 0.5 V below their well. The body
  effect raised their threshold close to the 0.65 V of gate drive, so ckv rose
  over several ns.
- The first attempt at a fix drove ckv from CKB. That version lost the local CKB
  inverter, which had been removed together with the old steering drive, so CKB
  was left undriven and ckv stayed at 0 V.

**Fix.**
- The driver PMOS sit in a well of their own on VC.
- ckv is driven by a 1u PMOS from the full-swing local CKB, and ckbv = NOT CK.
- On the same hand firing, ckv now crosses VC/2 0.18 ns after CKL crosses
  mid-rail, and the steering pair carries the trim into X during the firing.
