"""Command bench decision: decision time of each latch, no mismatch.

For each latch: the nominal flip pair (k, k+1) by firing transients from the DC
prediction outwards; the balance injection of both codes by bisection; a firing
at the code of the pair farther from balance (larger |balance injection|, half
to one step off): D rises only on a 1, so when the farther code is k (a 0) the
firing is code k+1 with the injection that puts it as far from balance as k
(inj = bal_k + bal_k1), else code k+1 with no injection; the time from the firing CK edge at the
latch's CK pin (CKL, 50 %) to D crossing 90 % of VVDD. Prints
t_decide_nand_ns, t_decide_nor_ns and t_decide_ns, the worse.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import latchsim as L  # noqa: E402

BRACKET = 100e-9   # A, first bisection bracket around zero (widened if needed)
TOL = 1e-9         # A


def worse(times):
    """The larger decision time of {latch: seconds}; None (never rose) fails."""
    if not times:
        raise L.LatchsimError("no decision times")
    for latch, t in times.items():
        if t is None or not t > 0:
            raise L.LatchsimError("%s latch: no decision time (%r)" % (latch, t))
    return max(times.values())


def farther(k, bal_k, bal_k1):
    """The code of the pair (k, k+1) whose balance injection is larger in magnitude."""
    return k if abs(bal_k) >= abs(bal_k1) else k + 1


def mirror_injection(k, code, bal_k, bal_k1):
    """Injection at which code k+1 (which decides 1) fires as far from balance as
    the chosen code. D only rises on a 1; a 0 leaves D at 0, so when k (a 0) is
    the farther code its distance from balance, bal_k, is given to k+1 instead:
    inj - bal_k1 = bal_k. When k+1 is the farther code, no injection."""
    if code == k + 1:
        return 0.0
    if code != k:
        raise L.LatchsimError("code %d is not in the pair (%d, %d)" % (code, k, k + 1))
    return bal_k + bal_k1


def run():
    env = L.signoff_env()
    times = {}
    for latch in ("nand", "nor"):
        pred, _ = L.predict_flip(latch, env)
        sim = L.Latch(latch, env)
        try:
            k, n, _ = L.flip_code(lambda c: sim.decide(c, 0.0), pred)
            if not L.CODE_MIN <= k < L.CODE_MAX:
                raise L.LatchsimError("%s latch: no flip pair inside the range (k = %d)" % (latch, k))
            b0, _ = L.balance_injection(sim.decide, k, -BRACKET, BRACKET, TOL)
            b1, _ = L.balance_injection(sim.decide, k + 1, -BRACKET, BRACKET, TOL)
            code = farther(k, b0, b1)
            inj = mirror_injection(k, code, b0, b1)
            r = sim.fire(k + 1, inj)
            if r["bit"] != 1:
                raise L.LatchsimError("%s latch: code %d with %.3e A decided %r, not 1" %
                                      (latch, k + 1, inj, r["bit"]))
        finally:
            sim.close()
        times[latch] = r["t_decide"]
        print("%s_flip_pair_k = %d" % (latch, k))
        print("%s_balance_k_na = %.2f" % (latch, b0 * 1e9))
        print("%s_balance_k1_na = %.2f" % (latch, b1 * 1e9))
        print("%s_decide_code = %d" % (latch, code))
        print("%s_decide_injection_na = %.2f" % (latch, inj * 1e9))
        print("t_decide_%s_ns = %.4f" % (latch, r["t_decide"] * 1e9), flush=True)
    print("t_decide_ns = %.4f" % (worse(times) * 1e9))


if __name__ == "__main__":
    L.main_wrapper(run)
