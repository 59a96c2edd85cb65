"""Command bench trim_step: trim step over noise sigma and DNL of each latch, no mismatch.

Per latch (tools/latchsim.py for the circuit and the injection's sign):
  sigma  .noise of v(x,y) at the saddle (CK firing, X = Y) over 20 kHz..100 GHz,
         referred to the injection through the DC transimpedance (code 0).
  shape  the DC injection that holds X = Y at each of the 256 codes (one .op a
         code, X and Y joined through a 0 V source; one ngspice process).
  anchors transient balance injections (bisection of the firing) at -128, -64, -1,
         0, 63, 127 and at both codes of the large carries 15/16, 31/32, 63/64,
         -17/-16, -33/-32, -65/-64 (second review, case 3).
  transfer  balance(c) = a + s * shape(c), a and s by least squares over the
         anchors (the DC shape scaled and shifted to the transient balances).
  step   |transfer(127) - transfer(-128)| / 255 / sigma.
  DNL    trim effect e(c) = -transfer(c) (it rises with the code); LSB =
         (e(127) - e(-128)) / 255; DNL_k = (e(k+1) - e(k)) / LSB - 1 over the 255
         steps of the table, with the transient-measured carry steps folded into
         the minimum.
Prints nand_step_sigma, nand_dnl_min, nand_step_max_lsb, nand_step_63_64,
nand_step_m65_m64 (carry steps in LSB, transient), nand_sigma_na, the raw anchor
balances nand_bal_<code>_na (m for minus), the fit's largest residual, and the
same for nor. Thermal-only sigma is not printed (see thermal_note).
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import latchsim as L  # noqa: E402

ANCHORS = [-128, -64, 0, 63, 127]
CARRIES = [(15, 16), (31, 32), (63, 64), (-17, -16), (-33, -32), (-65, -64)]
TOL = 1e-9            # A, bisection resolution of a balance injection
FIRST_BRACKET = 100e-9  # A, around zero for the first two anchors


def anchor_codes():
    codes = set(ANCHORS)
    for a, b in CARRIES:
        codes.update((a, b))
    return sorted(codes)


def fit_scale(shape, balances):
    """Least squares balance = a + s * shape over the anchor codes: (a, s, max residual)."""
    codes = sorted(balances)
    if len(codes) < 2:
        raise L.LatchsimError("fit needs two or more anchors")
    for c in codes:
        if c not in shape:
            raise L.LatchsimError("no DC shape value at anchor code %d" % c)
    xs = [shape[c] for c in codes]
    ys = [balances[c] for c in codes]
    n = len(xs)
    mx, my = sum(xs) / n, sum(ys) / n
    sxx = sum((x - mx) ** 2 for x in xs)
    if sxx == 0:
        raise L.LatchsimError("flat DC shape at the anchors")
    s = sum((x - mx) * (y - my) for x, y in zip(xs, ys)) / sxx
    a = my - s * mx
    res = max(abs(a + s * x - y) for x, y in zip(xs, ys))
    return a, s, res


def dnl_table(transfer):
    """From transfer {code: balance injection} over -128..127: LSB (A, of the trim
    effect -transfer), the 255 DNL values {k: DNL of step k -> k+1}, and the
    largest local step in LSB."""
    for c in range(L.CODE_MIN, L.CODE_MAX + 1):
        if c not in transfer:
            raise L.LatchsimError("transfer table misses code %d" % c)
    e = {c: -transfer[c] for c in transfer}
    lsb = (e[L.CODE_MAX] - e[L.CODE_MIN]) / 255.0
    if not lsb > 0:
        raise L.LatchsimError("trim effect does not rise from -128 to 127 (LSB %g A): "
                              "trim polarity wrong" % lsb)
    dnl = {k: (e[k + 1] - e[k]) / lsb - 1.0 for k in range(L.CODE_MIN, L.CODE_MAX)}
    return lsb, dnl, max(dnl.values()) + 1.0


def carry_steps(balances, lsb):
    """Transient-measured carry steps in LSB {(k, k+1): step}."""
    out = {}
    for a, b in CARRIES:
        if a not in balances or b not in balances:
            raise L.LatchsimError("carry %d/%d not measured" % (a, b))
        out[(a, b)] = (balances[a] - balances[b]) / lsb
    return out


def code_name(c):
    return ("m%d" % -c) if c < 0 else str(c)


def measure_balances(sim, shape):
    """Transient balance injections at every anchor code. Codes 0 and -1 first,
    with a wide bracket around zero; the rest from the line through them (DC
    shape scaled), bracket +-max(10 nA, 5 %)."""
    bal = {}
    for c in (0, -1):
        bal[c], _ = L.balance_injection(sim.decide, c, -FIRST_BRACKET, FIRST_BRACKET, TOL)
    a, s, _ = fit_scale(shape, bal)
    for c in anchor_codes():
        if c in bal:
            continue
        pred = a + s * shape[c]
        w = max(10e-9, 0.05 * abs(pred))
        bal[c], _ = L.balance_injection(sim.decide, c, pred - w, pred + w, TOL)
        if len(bal) >= 4:
            a, s, _ = fit_scale(shape, bal)
    return bal


def thermal_note():
    return ("thermal-only sigma not printed: the kit's PSP (OSDI) devices report one "
            "total noise per device in .noise, and flicker cannot be switched off per run")


def run():
    env = L.signoff_env()
    for latch in ("nand", "nor"):
        sad = L.Saddle(latch, env)
        try:
            sigma, nz = sad.noise(0)
            shape = {}
            for c in range(L.CODE_MIN, L.CODE_MAX + 1):
                shape[c], _ = sad.dc_injection(c)
        finally:
            sad.close()
        sim = L.Latch(latch, env)
        try:
            bal = measure_balances(sim, shape)
        finally:
            sim.close()
        a, s, res = fit_scale(shape, bal)
        transfer = {c: a + s * shape[c] for c in shape}
        lsb, dnl, step_max = dnl_table(transfer)
        carries = carry_steps(bal, lsb)
        dnl_min = min(min(dnl.values()), min(v - 1.0 for v in carries.values()))
        step_sigma = abs(transfer[L.CODE_MAX] - transfer[L.CODE_MIN]) / 255.0 / sigma
        p = latch
        print("%s_sigma_na = %.3f" % (p, sigma * 1e9))
        print("%s_zdc_kohm = %.3f" % (p, nz["zdc"] / 2e3))
        print("%s_step_na = %.3f" % (p, lsb * 1e9))
        print("%s_step_sigma = %.4f" % (p, step_sigma))
        print("%s_dnl_min = %.4f" % (p, dnl_min))
        print("%s_dnl_min_table = %.4f" % (p, min(dnl.values())))
        print("%s_step_max_lsb = %.4f" % (p, step_max))
        for (ca, cb), v in sorted(carries.items()):
            print("%s_step_%s_%s = %.4f" % (p, code_name(ca), code_name(cb), v))
        for c in sorted(bal):
            print("%s_bal_%s_na = %.3f" % (p, code_name(c), bal[c] * 1e9))
        print("%s_dc_step_na = %.3f" % (p, (shape[L.CODE_MIN] - shape[L.CODE_MAX]) / 255.0 * 1e9))
        print("%s_fit_scale = %.4f" % (p, s))
        print("%s_fit_residual_na = %.3f" % (p, res * 1e9), flush=True)
        L.log("%s: %s" % (p, thermal_note()))


if __name__ == "__main__":
    L.main_wrapper(run)
