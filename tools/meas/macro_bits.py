"""Macro bench: correct captured bits per clock period.

Cycle k runs from CLK's rising edge k to edge k+1. In it the NAND latch fires
on rise k and is captured on CKC's fall k; the NOR latch fires on fall k and
is captured on CKC's rise k+1. Each firing is classified at its capture edge
from the latch output (DR, DF) against VVDD there: 0 below 10 %, 1 above 90 %,
otherwise undecided, which fails the run. The expected bit comes from the trim
word on the pins at the firing edge: +127 gives 1, -128 gives 0 (code up, P(1)
up); the bench uses only those two codes, and any other code is an error.
QR is sampled 25 ns after rise k+1 (CK high, BIT must equal QR there) and QF
25 ns after fall k+1 (CK low, BIT must equal QF). A bit counts as correct when
the firing, the captured output and BIT all equal the expected bit.
bits_per_cycle = correct bits / whole cycles; 2 is the specification's figure.

Run 3 (macro3.txt, design review R20): both trim words step inside the
transient (sign pins TN7, TR7 cross mid-supply at the step). For VBN and VBP:
the mean over the whole clock period before the step (CLK rise to rise) is the
reference; the largest |V - reference| after the step is <b>_step_mv, and in
that period itself <b>_clock_mv (what the clock alone moves it); the largest
|mean over a whole period after the step - reference| is <b>_shift_mv (a slow
disturbance that the clock's kicks would hide in the peak).
"""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))
from tools.meas import wave  # noqa: E402

SAMPLE_DELAY = 25e-9
RUNS = ("macro1.txt", "macro2.txt")  # trims +127/-128, then -128/+127
STEP_RUN = "macro3.txt"              # trims stepped inside the transient (R20)


def classify(d, vvdd):
    """0, 1, or None (undecided) for a latch output d on a supply vvdd."""
    if d < 0.1 * vvdd:
        return 0
    if d > 0.9 * vvdd:
        return 1
    return None


def trim_bit(sign, low, vdd):
    """Expected bit from the sign pin and one low pin: +127 -> 1, -128 -> 0."""
    s, l = sign > vdd / 2, low > vdd / 2
    if not s and l:
        return 1
    if s and not l:
        return 0
    raise wave.WaveError(f"trim pins read sign={sign:.3f} V low={low:.3f} V: not +127 or -128")


def analyse(w, vdd):
    t, clk, ckc, dr, df, vv, qr, qf, bit, tn7, tn0, tr7, tr0 = wave.need(
        w, "time", "v(clk)", "v(xdut.ckc)", "v(xdut.dr)", "v(xdut.df)", "v(xdut.vvdd)",
        "v(qr)", "v(qf)", "v(bit)", "v(tn7)", "v(tn0)", "v(tr7)", "v(tr0)")
    half = vdd / 2
    rises = wave.crossings(t, clk, half, True)
    falls = wave.crossings(t, clk, half, False)
    crises = wave.crossings(t, ckc, wave.at(t, vv, t[-1]) / 2, True)
    cfalls = wave.crossings(t, ckc, wave.at(t, vv, t[-1]) / 2, False)

    def first_after(edges, time):
        for e in edges:
            if e > time:
                return e
        return None

    def level(v, time):
        return 1 if wave.at(t, v, time) > half else 0

    cycles, correct, undecided, bit_errors, log = 0, 0, [], 0, []
    for k, r in enumerate(rises):
        f = first_after(falls, r)
        r1 = first_after(rises, r)
        f1 = first_after(falls, r1) if r1 else None
        if f is None or r1 is None or f1 is None or f1 + SAMPLE_DELAY > t[-1]:
            break
        cap_n = first_after(cfalls, r)     # NAND capture edge
        cap_r = first_after(crises, f)     # NOR capture edge
        if cap_n is None or cap_r is None:
            break
        cycles += 1
        got_n = classify(wave.at(t, dr, cap_n), wave.at(t, vv, cap_n))
        got_r = classify(wave.at(t, df, cap_r), wave.at(t, vv, cap_r))
        if got_n is None:
            undecided.append(f"NAND firing at {r * 1e9:.1f} ns")
        if got_r is None:
            undecided.append(f"NOR firing at {f * 1e9:.1f} ns")
        exp_n = trim_bit(wave.at(t, tn7, r), wave.at(t, tn0, r), vdd)
        exp_r = trim_bit(wave.at(t, tr7, f), wave.at(t, tr0, f), vdd)
        s_r, s_f = r1 + SAMPLE_DELAY, f1 + SAMPLE_DELAY
        q_r, q_f = level(qr, s_r), level(qf, s_f)
        b_hi, b_lo = level(bit, s_r), level(bit, s_f)
        bit_errors += (b_hi != q_r) + (b_lo != q_f)
        ok_n = got_n == exp_n and q_r == exp_n and b_hi == exp_n
        ok_r = got_r == exp_r and q_f == exp_r and b_lo == exp_r
        correct += ok_n + ok_r
        log.append(f"cycle {k}: NAND exp {exp_n} fired {got_n} QR {q_r} BIT {b_hi} | "
                   f"NOR exp {exp_r} fired {got_r} QF {q_f} BIT {b_lo}")
    if cycles < 3:
        raise wave.WaveError(f"only {cycles} whole cycles in the record; the bench needs at least 3")
    return {"cycles": cycles, "correct": correct, "bits_per_cycle": correct / cycles,
            "bit_errors": bit_errors, "undecided": undecided, "log": log}


def period_mean(t, v, a, b):
    """Mean of v over [a, b] by trapezoids on the samples inside."""
    ks = [k for k, tk in enumerate(t) if a <= tk <= b]
    if len(ks) < 2:
        raise wave.WaveError(f"fewer than two points from {a * 1e9:.1f} to {b * 1e9:.1f} ns")
    return sum((t[k + 1] - t[k]) * (v[k] + v[k + 1]) / 2 for k in ks[:-1]) / (t[ks[-1]] - t[ks[0]])


def bias_excursion(t, v, rises, t_step):
    """(largest |v - ref| after t_step, largest |v - ref| in the reference period,
    largest |mean over a whole period after t_step - ref|): ref is v's mean over
    the last whole period (rise to rise of rises) before t_step."""
    before = [r for r in rises if r <= t_step]
    if len(before) < 2:
        raise wave.WaveError(f"no whole clock period before the trim step at {t_step * 1e9:.1f} ns")
    a, b = before[-2], before[-1]
    ref = period_mean(t, v, a, b)
    after = [abs(v[k] - ref) for k, tk in enumerate(t) if tk >= t_step]
    if len(after) < 2:
        raise wave.WaveError("the record ends at the trim step")
    later = [r for r in rises if r > t_step]
    if len(later) < 2:
        raise wave.WaveError("no whole clock period after the trim step")
    shift = max(abs(period_mean(t, v, p, q) - ref) for p, q in zip(later, later[1:]))
    clock = max(abs(v[k] - ref) for k, tk in enumerate(t) if a <= tk <= b)
    return max(after), clock, shift


def step_figures(w, vdd):
    """R20 figures of run 3: {name: mV}."""
    t, clk, tn7, tr7, vbn, vbp = wave.need(w, "time", "v(clk)", "v(tn7)", "v(tr7)",
                                         "v(xdut.vbn)", "v(xdut.vbp)")
    steps = wave.crossings(t, tn7, vdd / 2, True) + wave.crossings(t, tn7, vdd / 2, False)
    steps_r = wave.crossings(t, tr7, vdd / 2, True) + wave.crossings(t, tr7, vdd / 2, False)
    if len(steps) != 1 or len(steps_r) != 1:
        raise wave.WaveError(f"run 3: the trim words step {len(steps)} and {len(steps_r)} times, not once")
    t_step = min(steps[0], steps_r[0])
    rises = wave.crossings(t, clk, vdd / 2, True)
    out = {}
    for name, v in (("vbn", vbn), ("vbp", vbp)):
        after, clock, shift = bias_excursion(t, v, rises, t_step)
        out[f"{name}_step_mv"] = after * 1e3
        out[f"{name}_clock_mv"] = clock * 1e3
        out[f"{name}_shift_mv"] = shift * 1e3
    return out


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"]) if "SIGNOFF_VDD" in os.environ else None
    total = {"cycles": 0, "correct": 0, "bit_errors": 0, "undecided": []}
    try:
        for name in RUNS:
            w = wave.read(os.path.join(folder, name))
            v = vdd if vdd is not None else max(wave.need(w, "v(clk)")[0])
            res = analyse(w, v)
            for line in res["log"]:
                print(f"{name}: {line}")
            for key in total:
                total[key] += res[key]
        w3 = wave.read(os.path.join(folder, STEP_RUN))
        step = step_figures(w3, vdd if vdd is not None else max(wave.need(w3, "v(clk)")[0]))
    except wave.WaveError as e:
        print(f"macro_bits: ERROR: {e}")
        return 1
    for name, value in step.items():
        print(f"{name} = {value:.4g}")
    print(f"cycles = {total['cycles']}")
    print(f"bit_stream_errors = {total['bit_errors']}")
    if total["undecided"]:
        print("macro_bits: ERROR: undecided firing: " + "; ".join(total["undecided"]))
        return 1
    print(f"bits_per_cycle = {total['correct'] / total['cycles']:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
