"""Command bench flip: offset, noise and flip code of each latch, one mismatch sample per run.

For each latch (tools/latchsim.py has the circuit and the injection's sign):
  sigma   .noise at the saddle of code 0 (CK firing, X = Y) over 20 kHz..100 GHz,
          referred to the injection (latchsim.Saddle.noise), this seed's own.
  DC      the DC injection that holds X = Y (.op with X and Y joined) at code 0,
          S(0), and the DC prediction of the flip: the code where S(c) crosses
          zero, by a secant from code 0 and its neighbour, a gallop that
          brackets the sign change and regula falsi inside it until the change
          lies between adjacent codes (latchsim.dc_zero_near).
  offset  B(0), the injection that balances the firing transient at code 0 (the
          conventions' offset): latchsim.balance_secant from S(0), second
          firing OFFSET_HALF away; a secant on the early differential voltage
          of X and Y places it, and it is accepted only when two final
          decisions OFFSET_TOL apart differ, else bisected to that bracket
          (design review R28, R34).
  flip    the flip code predicted from the offset and the seed's DC shape: the
          trim is quasi-static (architecture, Trim, rule 1), so the transient
          transfer is T(c) = B(0) + S(c) - S(0) and its zero is the code where
          S(c) = S(0) - B(0) (predict_from_offset, the same search on the same DC
          table). Firing transients from there outwards (gallop, then bisect;
          latchsim.flip_code) give the lower code k of the adjacent pair whose
          decisions differ (-129 if every code gives 1, 127 if every code gives 0).
          The DC zero alone misses the transient balance by some 200 nA rms over
          the seeds, about 13 codes (design review R3; 25 to 650 nA in eight
          seeds at the three corners by this bench); the offset's bisection
          took 7 to 13 transients, its secant search 4 to 11 (four seeds at
          tt), the flip search from its prediction 2 to 5 (latch_nor, whose
          trim acts in the firing).
Prints per latch (<l> = nand, nor): <l>_sigma_na, <l>_dc_offset_na (S(0)),
<l>_offset_na (B(0)), <l>_offset_sigma (B(0) over this seed's sigma: rows
offset_noise_nand, offset_noise_nor take the standard deviation over the seeds,
design review R11, R21), <l>_offset_transients, <l>_flip_code_dc (the DC zero
alone), <l>_flip_code_pred (from the offset), <l>_flip_code and
<l>_flip_transients (the flip search's firings), <l>_firing_nudges (firings
fired again latchsim.NUDGE away after 'timestep too small'). An undecided firing or a
failed simulation exits non-zero.
"""
import math
import os
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import latchsim as L  # noqa: E402

OFFSET_HALF = 128e-9   # A: first distance of the offset search from S(0), near the
                       # transient-to-DC difference's spread over seeds (about 200 nA
                       # rms): about 8 transients on average (a fake's mean)
OFFSET_TOL = 5e-9      # A: the offset's bracket (OFFSET_HALF halved five times gives
                       # 4 nA). The firing at reltol 1e-4 decides non-monotonically
                       # within a few nA of balance (notes/latchbench-trim-speed.md),
                       # so a finer one buys nothing; about 0.1 sigma at slow_cold
                       # (sigma 36 to 51 nA there), less elsewhere
OFFSET_MAX = 20        # transients of the offset search


def predict_from_offset(dc, s0, b0):
    """Flip prediction from the transient offset b0 = B(0) and the DC shape
    dc(code) (S, falling with the code; s0 = S(0)): the zero of
    T(c) = b0 + S(c) - s0, i.e. the code where S(c) = s0 - b0, by latchsim.dc_zero.
    -128.5 if every code is predicted to give 1, 127.5 if every code gives 0.
    Returns (predicted code, {code: S(code) - s0 + b0})."""
    target = s0 - b0
    return L.dc_zero_near(lambda c: dc(c) - target, 0)


class DcTable:
    """dc(code) -> S(code) (A), each code's .op run once."""

    def __init__(self, fn):
        self.fn = fn
        self.table = {}

    def __call__(self, code):
        if code not in self.table:
            self.table[code] = self.fn(code)
        return self.table[code]


def one_latch(latch, env):
    t0 = time.time()
    sad = L.Saddle(latch, env)
    sim = None
    try:
        dc = DcTable(lambda c: sad.dc_injection(c)[0])
        sigma, det = sad.noise(0)
        t1 = time.time()
        s0 = dc.table[0] = det["i_dc"]
        pred_dc, _ = L.dc_zero_near(dc, 0)
        t2 = time.time()
        # warm start at code 0 (a .nodeset of its reset state): the offset's firings
        # then solve their operating point in a few iterations, the flip search's in a
        # few hundred (gmin stepping) as from nothing; no restart at the predicted
        # code, since trim_bank's bh no longer floats (notes/trim-bank-floating-bh.md)
        sim = L.Latch(latch, env)
        decide = L.Nudged(sim.decide)
        fire = L.Nudged(sim.decide_early)
        t3 = time.time()
        b0, n_off, width = L.balance_secant(fire, 0, s0, OFFSET_HALF, OFFSET_TOL,
                                            max_count=OFFSET_MAX,
                                            log=lambda m: L.log("%s %s" % (latch, m)))
        t4 = time.time()
        pred, _ = predict_from_offset(dc, s0, b0)
        t5 = time.time()
        for c, i in sorted(dc.table.items()):
            L.log("%s DC injection at code %d: %.4e A" % (latch, c, i))
        L.log("%s offset %.2f nA (bracket %.2f nA, %d transients), DC %.2f nA; flip "
              "predicted at %.2f from the offset, %.2f from DC alone" %
              (latch, b0 * 1e9, width * 1e9, n_off, s0 * 1e9, pred, pred_dc))
        t6 = time.time()
        k, n, seen = L.flip_code(lambda c: decide(c, 0.0), pred)
        L.log("%s seconds: saddle and noise %.1f, DC zero %.1f, firing deck %.1f, offset "
              "%.1f, DC for the prediction %.1f, flip search %.1f" %
              (latch, t1 - t0, t2 - t1, t3 - t2, t4 - t3, t5 - t4, time.time() - t6))
    finally:
        sad.close()
        if sim is not None:
            sim.close()
    L.log("%s decisions: %s" % (latch, " ".join("%d:%d" % kv for kv in sorted(seen.items()))))
    print("%s_sigma_na = %.3f" % (latch, sigma * 1e9))
    print("%s_dc_offset_na = %.2f" % (latch, s0 * 1e9))
    print("%s_offset_na = %.2f" % (latch, b0 * 1e9))
    print("%s_offset_sigma = %.4f" % (latch, b0 / sigma))
    print("%s_offset_transients = %d" % (latch, n_off))
    print("%s_flip_code_dc = %.2f" % (latch, pred_dc))
    print("%s_flip_code_pred = %.2f" % (latch, pred))
    print("%s_flip_code = %d" % (latch, k))
    print("%s_flip_transients = %d" % (latch, n))
    print("%s_firing_nudges = %d" % (latch, decide.nudges + fire.nudges), flush=True)


def run():
    env = L.signoff_env()
    L.log("flip: corner %s seed %s" % (env["corner"], env["seed"]))
    for latch in ("nand", "nor"):
        one_latch(latch, env)


if __name__ == "__main__":
    L.main_wrapper(run)
