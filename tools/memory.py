"""Command bench memory: does a latch's bit depend on the bit before it (design review R19)?

Per latch, no mismatch (tools/latchsim.py has the circuit and the injection's sign):
  sigma  .noise at the saddle of code 0, referred to the injection, as trim_step
         computes it (latchsim.Saddle.noise).
  code   the flip pair (k, k+1) of the latch: the DC prediction, then the
         transient flip code from it (latchsim.flip_code on the firing deck);
         the bench works at k, the lower code (its balance lies within one step).
  runs   one transient with two firings one clock period (100 ns) apart, CK
         from the pin as in the firing deck. The first firing is forced by an
         injection pulse of FORCE (1 uA, far beyond a step or sigma) from 0.5 ns
         before its edge to 3.5 ns after it: to 0 in one run, to 1 in another
         (checked at its capture edge). The second firing gets a static injection
         applied only around it (from WIN_LEAD before its edge to the end). Its
         balance injection (the injection where the second decision flips) is
         bisected from the DC injection at k for the first decision forced to 0
         (first distance half a DC step), then from that balance for the first
         forced to 1, to a bracket of TOL_SIGMA sigma each.
  figure <l>_memory_sigma = |balance after 1 - balance after 0| / sigma (row
         memory_nand, memory_nor: at most 0.05). The sign is printed as
         <l>_memory_na (after 1 minus after 0, nA), with both balances and the
         resolution <l>_memory_res_sigma (the two brackets' widths added, over sigma).

Numerics: at reltol 1e-4 the firing's own integration moves the decision by a
few nA near balance (notes/latchbench-trim-speed.md), as much as the figure's
limit (0.05 sigma is 2 to 3 nA). This bench's deck runs at reltol = RELTOL (1e-6,
ngspice's own step control otherwise): by hand at tt (latch_nand, code -1) the
balance after a forced 1 lay in -1.0..-0.5 nA at 1e-6 and in -1.25..-0.25 nA at
1e-7, monotonic on a 0.5 nA scan, while 1e-4 put it at 3 to 6 nA
(notes/memory-bench-numerics.md). A transient costs about 5 s at tt against 2 s at 1e-4.
Prints per latch (<l> = nand, nor); an undecided firing, a first firing that does
not follow its forcing, or a failed simulation exits non-zero.
"""
import os
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import latchsim as L  # noqa: E402

PERIOD = 100e-9      # one clock period at 10 MHz: the second firing's edge
FORCE = 1e-6         # forcing pulse of the first firing (A, differential)
FORCE_START = -0.5e-9  # from the first edge
FORCE_LEN = 4e-9
WIN_LEAD = 20e-9     # the balance injection starts this long before the second edge
TOL_SIGMA = 0.015    # bracket of each balance, in sigma (the difference within 0.015)
HALF_STEPS = 0.5     # first search distance, in DC steps
MAX_FIRINGS = 14     # transients per balance
RELTOL = 1e-6        # see Numerics above
TMAX = 0             # largest time step (s); 0: ngspice's own


def memory_deck(latch, env, nodeset=None, reltol=RELTOL, tmax=TMAX):
    """Two firings PERIOD apart. Sources (alter, no reload): vfrc dc = +1 or -1
    forces the first firing to 1 or 0 through the pulse window fw; vlev dc = the
    second firing's injection in nA, applied through the window win. Both reach the
    test ports as one behavioural current pair with latchsim's sign (i > 0 favours
    D = 1). The .tran's step is capped at tmax (0 leaves ngspice's own)."""
    info = L.latch_info(latch)
    src_out, src_in = info["inj"]
    v0, v1 = ("0", "{vdd}") if info["fire"] == "rise" else ("{vdd}", "0")
    ck = "VCK CKS 0 PULSE(%s %s %g %g %g %g %g)" % (v0, v1, L.TFIRE, L.EDGE, L.EDGE,
                                                     L.HALF - L.EDGE, PERIOD)
    ns = L.nodeset_lines(nodeset, "the reset state at one code") if nodeset else ""
    t2 = L.TFIRE + PERIOD
    tstop = t2 + L.HALF + 0.5e-9
    step = "%g %g 0 %g" % (L.TSTEP, tstop, tmax) if tmax else "%g %g" % (L.TSTEP, tstop)
    return L._circuit(latch, env, ck, "latchsim memory transient, " + latch) + f"""\
* bench stimulus: forcing pulse around the first firing (vfrc * {FORCE:g} A) and
* the balance injection around the second (vlev nA), i/2 out of {src_out}, i/2 into {src_in}
VFRC FRC 0 dc 0
VLEV LEV 0 dc 0
VFW FW 0 PULSE(0 1 {L.TFIRE + FORCE_START:g} {L.EDGE:g} {L.EDGE:g} {FORCE_LEN:g} 1)
VWIN WIN 0 PULSE(0 1 {t2 - WIN_LEAD:g} {L.EDGE:g} {L.EDGE:g} 1 2)
BMO {src_out} 0 I = 0.5 * (v(fw) * v(frc) * {FORCE:g} + v(win) * v(lev) * 1e-9)
BMI 0 {src_in} I = 0.5 * (v(fw) * v(frc) * {FORCE:g} + v(win) * v(lev) * 1e-9)
{ns}
.option method=gear reltol={reltol:g}
.save v(ckl) v(d) v(vvdd) v(x) v(y)
.tran {step}
.end
"""


class Memory:
    """The two-firing transient of one latch in one ngspice process."""

    def __init__(self, latch, env, code, reltol=RELTOL, tmax=TMAX):
        self.latch, self.env, self.code = latch, env, code
        self.reltol, self.tmax = reltol, tmax
        self.name = "memory_%s" % latch
        self.sim = L.Ngspice(memory_deck(latch, env, None, reltol, tmax), env, self.name)
        self.n = 0
        out = self.sim.send(L.source_alters(code, 0.0, env["vdd"])[:8] +
                            ["save all", "op", "print all", "destroy all"],
                            allow=("singular matrix",))
        nodes = L.parse_nodes(out)
        self.sim.close()
        self.sim = L.Ngspice(memory_deck(latch, env, nodes, reltol, tmax), env, self.name + "_ns")

    def fire(self, first, inj):
        """Both firings with the first forced to `first` and injection inj (A) at the
        second: returns (first bit, second firing() dict)."""
        if first not in (0, 1):
            raise L.LatchsimError("forced first decision %r" % (first,))
        self.n += 1
        wfile = os.path.join(self.sim.folder, "%s_w.txt" % self.name)
        if os.path.exists(wfile):
            os.remove(wfile)
        t0 = time.time()
        self.sim.send(L.source_alters(self.code, 0.0, self.env["vdd"])[:8] + [
            "alter vfrc dc=%d" % (1 if first else -1),
            "alter vlev dc=%.6f" % (inj * 1e9),
            "run", "wrdata %s %s" % (wfile, L.WAVE_VECTORS), "destroy all"])
        wave = L.read_wrdata(wfile, L.WAVE_NAMES)
        r1 = L.firing(wave, self.latch, L.TFIRE)
        r2 = L.firing(wave, self.latch, L.TFIRE + PERIOD)
        L.log("%s memory %d: code %d, first forced %d -> %s, inj %.4e A -> %s (%.1f s)" % (
            self.latch, self.n, self.code, first, r1["bit"], inj, r2["bit"], time.time() - t0))
        return r1["bit"], r2

    def decide(self, first, inj):
        return self.decide_early(first, inj)["bit"]

    def decide_early(self, first, inj):
        """The second firing's firing() dict (its bit and its early record, for
        latchsim.balance_secant); fails when the first does not follow its forcing
        or the second is undecided."""
        b1, r2 = self.fire(first, inj)
        if b1 != first:
            raise L.LatchsimError("%s: the first firing gave %s, forced to %d: the forcing "
                                  "pulse does not force it" % (self.latch, b1, first))
        if r2["bit"] is None:
            raise L.LatchsimError("%s latch undecided at the second firing, code %d, "
                                  "injection %.4e A: D = %.3f V (design-review R12)" %
                                  (self.latch, self.code, inj, r2["d_cap"]))
        return r2

    def close(self):
        self.sim.close()


def memory_figures(bal0, bal1, width0, width1, sigma):
    """{name: value} of the memory figures from the second firing's balances after a
    0 and after a 1 (A), their brackets and sigma (A)."""
    if not sigma > 0:
        raise L.LatchsimError("sigma %r" % (sigma,))
    d = bal1 - bal0
    return {"memory_sigma": abs(d) / sigma, "memory_na": d * 1e9,
            "memory_bal_after0_na": bal0 * 1e9, "memory_bal_after1_na": bal1 * 1e9,
            "memory_res_sigma": (width0 + width1) / sigma}


def balances_after(decide, code, pred, half, tol, max_count=MAX_FIRINGS):
    """The second firing's balance after a forced 0, then after a forced 1 from the
    first as prediction and the same first distance (at tt a quarter of it cost
    two more transients where the difference is 12 nA).
    decide(first, inj) -> the second firing's {"bit", "early"} (Memory.decide_early),
    each balance by latchsim.balance_secant. Returns ((bal0, width0), (bal1,
    width1), firings)."""
    b0, n0, w0 = L.balance_secant(lambda c, i: decide(0, i), code, pred, half, tol, max_count)
    b1, n1, w1 = L.balance_secant(lambda c, i: decide(1, i), code, b0, half, tol, max_count)
    return (b0, w0), (b1, w1), n0 + n1


def run_latch(latch, env, stop=None):
    t0 = time.time()

    def check():
        if stop is not None and stop.is_set():
            raise L.LatchsimError("stopped: the other latch failed")
    sad = L.Saddle(latch, env)
    try:
        sigma, _ = sad.noise(0)
        check()
        pred, table = L.dc_prediction(sad)
        dc_step = (table[L.CODE_MIN] - table[L.CODE_MAX]) / 255.0
        check()
        sim = L.Latch(latch, env)
        try:
            k, nflip, seen = L.flip_code(lambda c: sim.decide(c, 0.0), pred)
        finally:
            sim.close()
        if not L.CODE_MIN <= k < L.CODE_MAX:
            raise L.LatchsimError("%s: flip code %d outside the range" % (latch, k))
        dc_k = table[k] if k in table else sad.dc_injection(k)[0]
    finally:
        sad.close()
    L.log("%s: sigma %.3f nA, DC prediction %.2f, flip code %d (%d firings), DC injection "
          "at %d %.3f nA, %.0f s" % (latch, sigma * 1e9, pred, k, nflip, k, dc_k * 1e9,
                                      time.time() - t0))
    check()
    mem = Memory(latch, env, k)
    try:
        def decide(first, inj):
            check()
            return mem.decide_early(first, inj)
        (b0, w0), (b1, w1), n = balances_after(decide, k, dc_k, HALF_STEPS * dc_step,
                                               TOL_SIGMA * sigma)
    finally:
        mem.close()
    fig = memory_figures(b0, b1, w0, w1, sigma)
    p = latch
    out = ["%s_%s = %.4f" % (p, name, fig[name]) for name in
           ("memory_sigma", "memory_na", "memory_bal_after0_na", "memory_bal_after1_na",
            "memory_res_sigma")]
    out += ["%s_memory_code = %d" % (p, k),
            "%s_memory_sigma_na = %.3f" % (p, sigma * 1e9),
            "%s_memory_transients = %d" % (p, n),
            "%s_memory_seconds = %.0f" % (p, time.time() - t0)]
    return out


def run():
    env = L.signoff_env()
    L.prepare_folder(env)
    L.log("memory: corner %s" % env["corner"])
    L.run_both(lambda latch, stop: run_latch(latch, env, stop))


if __name__ == "__main__":
    L.main_wrapper(run)
