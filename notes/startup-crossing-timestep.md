# startup bench: "timestep too small" at the crossing corner slow_cold_hv

**What failed.** `make crossings`, startup at slow_cold_hv (ss, -20 C, 1.32 V,
passives bcs): the transient stopped at 10.0218 us, 22 ps after EN rose, with
"Timestep too small ... trouble with node xb.s" (the bias reference's
start-up node S of circuit A). No bias_ratio, no wake-up cycle. The same bench
passes at tt, slow_cold and fast_hot.

**Cause.** Numerical, not the circuit: at ss and -20 C node S is held only by
the leakage copy XMPU (tens of pA) and kicked by the 13.5 fF MIM XC1 as the
header ramps VVDD in 2.4 ns at 1.32 V; the matrix has almost nothing at S.
Hand runs of the same deck (signoff's run folder copied, ngspice 1 thread):
with `rshunt=1e12` the run completes, bias_ratio 1.0074 (I(EN + 2 us) 0.2220 uA,
settled 0.2204 uA); with `gmin=1e-13` instead, the same 1.0074. The reference
starts in both.

**Fix.** The startup deck takes `rshunt=1e12` like macro.sp and power.sp (1
Tohm a node, about 1 pA at S against the leakage copy's tens of pA). The
crossing is kept as a run of `make crossings` (docs/crossings.md).
