"""Command bench decision: decision time of each latch, no mismatch.

The specification times a firing "with trim one step off balance"; the
architecture (Conventions) at both codes of the flip pair, "half a step either
side of balance when the trim is exact". Each code of the flip pair is timed
half a step past its own balance, the exact trim's distance and the harder of
the two readings, so the figure does not hang on where an offset (of the
drawn latch, say) happens to put the balance between the two codes:
  the flip pair (k, k+1) by firing transients from the DC prediction outwards;
  each code's balance injection bal_c to a bracket of TOL (bal_c > 0: c
  decides 0 without injection) by latchsim.balance_secant (a secant on the
  early differential voltage of X and Y, accepted only when two final
  decisions TOL apart differ, else bisected); the pair's step |bal_k - bal_(k+1)|;
  each code fired with bal_c + step/2, half a step past its balance on the 1
  side. D rises only on a 1 (a 0 leaves the capture input at 0), so each is
  timed on the rising side, at its own code (its own trim currents on the
  nodes).
A pair whose decisions fall with the code (k gives 1, k+1 gives 0: the flip
search logs it) is timed the same way and <l>_pair_monotonic = 0 is printed. A
search's firing that stops on 'timestep too small' is fired again 0.1 nA away
(latchsim.Nudged).
Each time runs from the firing CK edge at the latch's CK pin (CKL, 50 %) to D
crossing 90 % of VVDD. The two timed firings run with a largest time step of
TMAX_DECIDE (10 ps) in place of latchsim's TSTEP (0.2 ns), which the searches
keep: with 0.5 ns the points around D's rise could lie up to that far apart
and the interpolated 90 % crossing read about 0.5 ns short of a 5 ps-step firing
at slow_cold (this bench, slow_cold, latch_nand, code 0 with 0.78 nA: 3.23 ns
at the searches' step, 3.70 ns at 10 ps). A timed firing costs about 14 s at
slow_cold against about 1 s. A timed firing that does not decide 1 fails the
run.
Until the latches were drawn each code was timed at its own distance from
balance (the code deciding 0 mirrored); with the extracted latches one code
of the pair came within 0.4 nA of balance (latch_nor, slow_cold) and the figure
read that accident (notes/decision-half-step.md).
Prints per latch (<l> = nand, nor): <l>_flip_pair_k, <l>_pair_monotonic,
<l>_balance_k_na, <l>_balance_k1_na, <l>_step_na, t_decide_<l>_k_ns,
t_decide_<l>_k1_ns, <l>_decide_code (the worse code), t_decide_<l>_ns (the
worse), and t_decide_ns, the worse latch.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import latchsim as L  # noqa: E402

HALF0 = 20e-9        # A, the balance search's second firing from zero (about a step:
                     # a flip-pair code balances within one step of zero)
TOL = 1e-9           # A, bracket of each balance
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
    """The two timed firings of the flip pair (k, k+1), as [(code, injection)]:
    each code half a step past its own balance on the 1 side, bal_c + step/2,
    step = |bal_k - bal_(k+1)|. bits {code: 0/1}: each code's decision without
    injection; the pair's two codes must differ."""
    if not L.CODE_MIN <= k < L.CODE_MAX:
        raise L.LatchsimError("no flip pair inside the range (k = %d)" % k)
    for code in (k, k + 1):
        if code not in bits:
            raise L.LatchsimError("code %d of the pair was not fired" % code)
    if bits[k] == bits[k + 1]:
        raise L.LatchsimError("codes %d and %d decide alike: no flip pair" % (k, k + 1))
    bal = {code: balance(code) for code in (k, k + 1)}
    for code in (k, k + 1):
        if (bal[code] > 0) != (bits[code] == 0):
            raise L.LatchsimError("code %d decides %d without injection, yet its balance "
                                  "injection is %.4g A" % (code, bits[code], bal[code]))
    step = abs(bal[k] - bal[k + 1])
    return [(code, bal[code] + step / 2) for code in (k, k + 1)]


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
            fire = L.Nudged(sim.decide_early)
            k, n, bits = L.flip_code(lambda c: decide(c, 0.0), pred)
            if not L.CODE_MIN <= k < L.CODE_MAX:
                raise L.LatchsimError("%s latch: no flip pair inside the range (k = %d)" % (latch, k))

            def balance(code):
                balances[code], _, _ = L.balance_secant(fire, code, 0.0, HALF0, TOL)
                return balances[code]
            for code, inj in timed_firings(k, bits, balance):
                r = sim.fire(code, inj, tmax=TMAX_DECIDE)
                if r["bit"] != 1:
                    raise L.LatchsimError(
                        "%s latch: timed firing at code %d with %.3e A (half a step past its "
                        "balance) decided %r at the %g s step" % (latch, code, inj, r["bit"],
                                                                  TMAX_DECIDE))
                times[code] = r["t_decide"]
        finally:
            sim.close()
        t = worse(times)
        worst_code = max(times, key=lambda c: times[c])
        worst[latch] = t
        print("%s_flip_pair_k = %d" % (latch, k))
        print("%s_pair_monotonic = %d" % (latch, 1 if bits[k] == 0 else 0))
        for code, name in ((k, "k"), (k + 1, "k1")):
            print("%s_balance_%s_na = %.2f" % (latch, name, balances[code] * 1e9))
        print("%s_step_na = %.2f" % (latch, abs(balances[k] - balances[k + 1]) * 1e9))
        print("t_decide_%s_k_ns = %.4f" % (latch, times[k] * 1e9))
        print("t_decide_%s_k1_ns = %.4f" % (latch, times[k + 1] * 1e9))
        print("%s_decide_code = %d" % (latch, worst_code))
        print("t_decide_%s_ns = %.4f" % (latch, t * 1e9), flush=True)
    print("t_decide_ns = %.4f" % (worse(worst) * 1e9))


if __name__ == "__main__":
    L.main_wrapper(run)
