"""Startup bench: the macro's wake-up from EN to its first correct bit.

Reads startup.txt (circuit B of benches/startup.sp: the whole macro, both
trims at +127, EN rising with every node at 0 V). The bias figures
(bias_ratio and the rest) are the deck's own.

Cycle n (n = 1, 2, ...) runs from the n-th CLK rise after EN's rise (EN at
the source, VENS, crossing vdd/2) to the next rise. In it, as in
macro_bits.py, the NAND latch fires on the rise and is captured on CKC's fall
inside the cycle; the NOR latch fires on the fall and is captured on CKC's
next rise, before the next fall. A firing is right when its latch output is
decided at the capture edge (classify: below 10 % or above 90 % of VVDD there)
and equals the trim's bit (trim_bit: +127 gives 1, -128 gives 0), and QR
(resp. QF) and BIT sampled SAMPLE_DELAY after the next rise (resp. fall) equal
it too. A cycle is correct when both firings are right; a missing capture
edge (VVDD still down) makes it wrong.

wake_cycle: the first cycle from which every cycle to the end of the record is
correct; at least MIN_GOOD correct cycles must close the record, or the run
fails. wake_ns: from EN's rise to the CLK rise that begins wake_cycle.

standby_outputs_high (design review R7, printed): of the CLK edges in the record
before EN's rise (standby, clock running), those at which QR, QF or BIT, read
SAMPLE_DELAY after the edge and before EN, is above half the supply; isolation
holds all three at 0. standby_edges is how many edges were read.
"""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))
from tools.meas import wave  # noqa: E402
from tools.meas.macro_bits import SAMPLE_DELAY, classify, trim_bit  # noqa: E402
from tools.meas.power import first_after  # noqa: E402

MIN_GOOD = 3
VECTORS = ("time", "v(ens)", "v(clk)", "v(xdut.ckc)", "v(xdut.dr)", "v(xdut.df)",
           "v(xdut.vvdd)", "v(qr)", "v(qf)", "v(bit)", "v(tn7)", "v(tn0)", "v(tr7)", "v(tr0)")


def first_between(edges, lo, hi):
    for e in edges:
        if lo < e < hi:
            return e
    return None


def standby_high(t, en_rise, edges, outputs, vdd, delay=SAMPLE_DELAY):
    """(edges read, edges at which any output is above vdd / 2): the CLK edges
    whose read time, edge + delay, falls inside the record before EN's rise."""
    read = [e + delay for e in edges if t[0] <= e + delay < en_rise]
    high = sum(1 for s in read if any(wave.at(t, v, s) > vdd / 2 for v in outputs))
    return len(read), high


def analyse(w, vdd):
    (t, ens, clk, ckc, dr, df, vv, qr, qf, bit, tn7, tn0, tr7, tr0) = wave.need(w, *VECTORS)
    half = vdd / 2
    en_rises = wave.crossings(t, ens, half, True)
    if not en_rises:
        raise wave.WaveError("EN never rises in the record")
    t_en = en_rises[0]
    vv_end = vv[-1]
    if vv_end < 0.8 * vdd:
        raise wave.WaveError(f"VVDD ends at {vv_end:.3f} V of {vdd:.3f} V: the macro never woke")
    all_rises = wave.crossings(t, clk, half, True)
    rises = [r for r in all_rises if r > t_en]
    falls = wave.crossings(t, clk, half, False)
    n_sb, n_high = standby_high(t, t_en, sorted(all_rises + falls), (qr, qf, bit), vdd)
    crises = wave.crossings(t, ckc, vv_end / 2, True)
    cfalls = wave.crossings(t, ckc, vv_end / 2, False)

    def level(v, time):
        return 1 if wave.at(t, v, time) > half else 0

    cycles = []
    for n, r in enumerate(rises, start=1):
        f = first_after(falls, r)
        r1 = first_after(rises, r)
        f1 = first_after(falls, r1) if r1 else None
        if f is None or r1 is None or f1 is None or f1 + SAMPLE_DELAY > t[-1]:
            break
        exp_n = trim_bit(wave.at(t, tn7, r), wave.at(t, tn0, r), vdd)
        exp_r = trim_bit(wave.at(t, tr7, f), wave.at(t, tr0, f), vdd)
        cap_n = first_between(cfalls, r, r1)
        cap_r = first_between(crises, f, f1)
        got_n = classify(wave.at(t, dr, cap_n), wave.at(t, vv, cap_n)) if cap_n else None
        got_r = classify(wave.at(t, df, cap_r), wave.at(t, vv, cap_r)) if cap_r else None
        s_r, s_f = r1 + SAMPLE_DELAY, f1 + SAMPLE_DELAY
        q_r, q_f = level(qr, s_r), level(qf, s_f)
        b_hi, b_lo = level(bit, s_r), level(bit, s_f)
        ok_n = got_n == exp_n and q_r == exp_n and b_hi == exp_n
        ok_r = got_r == exp_r and q_f == exp_r and b_lo == exp_r
        cycles.append({"n": n, "start": r, "ok": ok_n and ok_r,
                       "log": f"cycle {n} at {r * 1e9:.1f} ns: NAND exp {exp_n} fired {got_n} "
                              f"QR {q_r} BIT {b_hi} | NOR exp {exp_r} fired {got_r} QF {q_f} BIT {b_lo}"})
    if not cycles:
        raise wave.WaveError("no whole clock cycle after EN in the record")
    wake = None
    for c in reversed(cycles):
        if not c["ok"]:
            break
        wake = c
    good = 0 if wake is None else cycles[-1]["n"] - wake["n"] + 1
    return {"t_en": t_en, "cycles": cycles, "wake": wake, "good": good,
            "standby_edges": n_sb, "standby_high": n_high}


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        w = wave.read(os.path.join(folder, "startup.txt"))
        vdd = float(os.environ["SIGNOFF_VDD"]) if "SIGNOFF_VDD" in os.environ \
            else max(wave.need(w, "v(clk)")[0])
        res = analyse(w, vdd)
    except wave.WaveError as e:
        print(f"startup: ERROR: {e}")
        return 1
    print(f"standby_edges = {res['standby_edges']}")
    print(f"standby_outputs_high = {res['standby_high']}")
    for c in res["cycles"]:
        print(("ok   " if c["ok"] else "WRONG ") + c["log"])
    if res["good"] < MIN_GOOD:
        print(f"startup: ERROR: only {res['good']} correct cycles close the record "
              f"(at least {MIN_GOOD} needed): no wake-up shown")
        return 1
    print(f"wake_cycle = {res['wake']['n']}")
    print(f"wake_ns = {(res['wake']['start'] - res['t_en']) * 1e9:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
