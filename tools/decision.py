"""Command bench decision: decision time of each latch, no mismatch.

For each latch: the nominal flip pair (k, k+1) by firing transients from the DC
prediction outwards, and the balance injection bal_k of code k (bal_k > 0: k
decides 0 without injection) by bisection to TOL. Then both codes of the pair
are timed (conventions: decision time at both codes of the flip pair, the
worse code; without mismatch the mid-rise trim puts them half a step either
side of balance, so they nearly tie):
  k+1  fired without injection: it decides 1, its own distance past balance;
  k    fired with 2 bal_k: as far past its balance on the 1 side as it lies
       on the 0 side without injection. D rises only on a 1 (a 0 leaves the
       capture input at 0), so code k's distance is timed on the rising side,
       at code k itself (its own trim currents on the nodes).
A pair whose decisions fall with the code (k gives 1, k+1 gives 0: the flip
search logs it) is timed code by code the same way, and
<l>_pair_monotonic = 0 is printed. A search's firing that stops on 'timestep
too small' is fired again 0.1 nA away (latchsim.Nudged).
Each time runs from the firing CK edge at the latch's CK pin (CKL, 50 %) to D
crossing 90 % of VVDD. The two timed firings run with a largest time step of
TMAX_DECIDE (10 ps) in place of latchsim's TSTEP (0.2 ns), which the searches
keep: with 0.5 ns (TSTEP until the latches were drawn) the points around D's rise could lie up to that far apart
and the interpolated 90 % crossing read about 0.5 ns short of a 5 ps-step firing
at slow_cold (this bench, slow_cold, latch_nand, code 0 with 0.78 nA: 3.23 ns
at the searches' step, 3.70 ns at 10 ps). A timed firing costs about 14 s at
slow_cold against about 1 s. A code whose timed firing does not decide 1 lies
within the numerical band of its balance (a few nA; an extracted latch's
offset can put a pair code there): it is timed again half a step past its
balance, the step being bal_k - bal_(k+1), the distance an exact mid-rise trim
gives, and <l>_band_codes counts such codes. If that firing does not decide 1
either, the run fails.
Prints per latch (<l> = nand, nor): <l>_flip_pair_k, <l>_pair_monotonic,
<l>_balance_k_na (or <l>_balance_k1_na, the code that decides 0),
t_decide_<l>_k_ns, t_decide_<l>_k1_ns, <l>_decide_code (the worse code),
<l>_band_codes,
t_decide_<l>_ns (the worse), and t_decide_ns, the worse latch.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import latchsim as L  # noqa: E402

BRACKET = 100e-9     # A, first bisection bracket around zero (widened if needed)
TOL = 1e-9           # A
TMAX_DECIDE = 10e-12  # s, largest time step of the timed firings


def worse(times):
    """The larger decision time of {key: seconds}; None (never rose) fails."""
    if not times:
        raise L.LatchsimError("no decision times")
    for key, t in times.items():
        if t is None or not t > 0:
            raise L.LatchsimError("%s: no decision time (%r)" % (key, t))
    return max(times.values())


def timed_firings(k, bits, balance):
    """The two timed firings of the flip pair (k, k+1), as [(code, injection)].
    bits {code: 0/1}: each code's decision without injection. A code that
    decides 1 is fired without injection (its own distance past balance); one
    that decides 0 is fired with twice its balance injection balance(code) > 0,
    as far past its balance on the 1 side as it lies on the 0 side without
    injection (D rises only on a 1). Normally k decides 0 and k+1 decides 1;
    a pair whose decisions fall with the code (latchsim.flip_code logs it) is
    timed the same way, code by code."""
    if not L.CODE_MIN <= k < L.CODE_MAX:
        raise L.LatchsimError("no flip pair inside the range (k = %d)" % k)
    out = []
    for code in (k, k + 1):
        if code not in bits:
            raise L.LatchsimError("code %d of the pair was not fired" % code)
        if bits[code] == 1:
            out.append((code, 0.0))
            continue
        b = balance(code)
        if not b > 0:
            raise L.LatchsimError("code %d decides 0 without injection, yet its balance "
                                  "injection %.4g A is not positive" % (code, b))
        out.append((code, 2.0 * b))
    return out


def run():
    env = L.signoff_env()
    worst = {}
    for latch in ("nand", "nor"):
        pred, _ = L.predict_flip(latch, env)
        sim = L.Latch(latch, env)
        times = {}
        balances = {}
        try:
            decide = L.Nudged(sim.decide)
            k, n, bits = L.flip_code(lambda c: decide(c, 0.0), pred)
            if not L.CODE_MIN <= k < L.CODE_MAX:
                raise L.LatchsimError("%s latch: no flip pair inside the range (k = %d)" % (latch, k))

            def balance(code):
                balances[code], _ = L.balance_injection(decide, code, -BRACKET, BRACKET, TOL)
                return balances[code]
            band = 0
            for code, inj in timed_firings(k, bits, balance):
                r = sim.fire(code, inj, tmax=TMAX_DECIDE)
                if r["bit"] != 1:
                    # within the numerical band of its balance: timed half a step past it
                    step = balances.get(k, None)
                    step = (balance(k) if step is None else step) - balance(k + 1)
                    if not step > 0:
                        raise L.LatchsimError("%s latch: pair %d/%d has a step of %.3g A" %
                                              (latch, k, k + 1, step))
                    half = balances.get(code, None)
                    half = (balance(code) if half is None else half) + step / 2
                    L.log("%s: code %d decided %r at the %g s step, not 1 as at %g s: timed "
                          "with %.3e A, half a step (%.3e A) past its balance" %
                          (latch, code, r["bit"], TMAX_DECIDE, L.TSTEP, half, step))
                    r = sim.fire(code, half, tmax=TMAX_DECIDE)
                    band += 1
                    if r["bit"] != 1:
                        raise L.LatchsimError(
                            "%s latch: timed firing at code %d with %.3e A (half a step past "
                            "its balance) decided %r at the %g s step" %
                            (latch, code, half, r["bit"], TMAX_DECIDE))
                times[code] = r["t_decide"]
        finally:
            sim.close()
        t = worse(times)
        worst_code = max(times, key=lambda c: times[c])
        worst[latch] = t
        print("%s_flip_pair_k = %d" % (latch, k))
        print("%s_pair_monotonic = %d" % (latch, 1 if bits[k] == 0 else 0))
        for code, name in ((k, "k"), (k + 1, "k1")):
            if code in balances:
                print("%s_balance_%s_na = %.2f" % (latch, name, balances[code] * 1e9))
        print("t_decide_%s_k_ns = %.4f" % (latch, times[k] * 1e9))
        print("t_decide_%s_k1_ns = %.4f" % (latch, times[k + 1] * 1e9))
        print("%s_decide_code = %d" % (latch, worst_code))
        print("%s_band_codes = %d" % (latch, band))
        print("t_decide_%s_ns = %.4f" % (latch, t * 1e9), flush=True)
    print("t_decide_ns = %.4f" % (worse(worst) * 1e9))


if __name__ == "__main__":
    L.main_wrapper(run)
