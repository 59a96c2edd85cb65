"""Power bench: supply power of the whole macro at 10 MHz.

Reads the five runs of benches/power.sp (simulator time points, no
linearize). In each run:

* Power = average of v(VDD) * -i(VDD) over whole clock periods, from CLK's
  rise SKIP_PERIODS to its last rise in the record (the first periods after
  the operating point are left out: wake-up). Integrated by trapezoids on the
  simulator's points, the window ends interpolated.
* Every firing is classified at its capture edge as in macro_bits.py: the NAND
  latch fires on CKL's rise after CLK's rise and is captured on CKC's next
  fall; the NOR latch fires on CKL's fall and is captured on CKC's next rise.
  D (DR, DF) below 10 % of VVDD is 0, above 90 % is 1, else undecided: any
  undecided firing fails the run. At full scale the decision must also follow
  the trim (+127 gives 1, -128 gives 0), or the run fails. Each run's trim
  words are read back from the sign and bit-0 pins and must be its case's.
* Rest time of a firing: from the firing CKL edge to the output decided, that
  is D past 90 % of VVDD for a 1; for a 0, D never leaves 0 and the time is
  taken when the latch's nodes are 90 % of VVDD apart (|X - Y|).
* Reset windows (design-review R1): in each whole period, CLK high from rise +
  RESET_DELAY to fall - RESET_GUARD (NOR latch in reset, NAND holding its bit)
  and CLK low from fall + RESET_DELAY to the next rise - RESET_GUARD (NAND in
  reset, NOR holding): nothing switches there. In each window: the current
  through the reset devices of the latch in reset (NAND: PMOS XMPRX + XMPRY
  from VVDD to X and Y; NOR: NMOS XMNRX + XMNRY from X and Y to VSS), the
  average of the two |drain currents| added: trim current through an output in
  reset would flow there (design review R22, R23); the average supply current;
  and how far X and Y of the latch in reset are from its reset rail (NAND:
  VVDD, NOR: VSS).
* Banks' static current: the two banks' unit-bias diodes (XMUBP), VC's units
  (XMVCP), mirror inputs (XMDA, XMDB) and followers (XMFA, XMFB) added, the
  bank's whole supply current, averaged over
  the whole periods of each full-scale run (static: it does not move with the
  clock).
* Fine steps (design review R28): the deck caps the time step at 0.1 ns only
  from 1 ns before each CLK edge to FPOST after it, and writes FPOST to
  power_steps.txt. A firing whose rest time is more than FPOST - STEP_MARGIN
  would end in the coarse steps: any such firing fails the run, and so does a
  missing or unreadable power_steps.txt.
* A device probe that tools/deckrun.py resolved on an extraction stands for
  the vectors listed under it in probes.json (the device's fingers or units);
  each vector's |drain current| is added, as the devices' are.

Figures: p_uw (worse of the two), p_full_uw, p_pair_uw, t_rest_nand_ns,
t_rest_nor_ns (worst firing of all four cases), i_reset_na (reset devices) and
x_reset_mv (full-scale cases, worst window), i_reset_pair_na (reset devices,
flip-pair cases, for comparison), i_reset_supply_na (the macro's supply current
in reset at full scale, R1's old figure: the bias reference's and the banks'
static currents), bank_static_ua (both banks, worse full-scale case),
p_pair_a_r4_uw, p_pair_a_r6_uw, reltol_dev_pct (R5: the flip-pair case at
reltol 1e-4 and 1e-6).
"""
import json
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))
from tools.meas import wave  # noqa: E402
from tools.meas.macro_bits import classify  # noqa: E402

SKIP_PERIODS = 2
MIN_PERIODS = 3
RESET_DELAY = 25e-9
RESET_GUARD = 3e-9
SWING = 0.9
STEPS_FILE = "power_steps.txt"
STEP_MARGIN = 2e-9       # a firing's end this far inside the fine-step window, at least

# file, expected NAND and NOR bit (None: flip pair, either decision is right)
CASES = (
    ("full_a", "power_full_a.txt", 1, 0),      # NAND +127, NOR -128
    ("full_b", "power_full_b.txt", 0, 1),      # NAND -128, NOR +127
    ("pair_a", "power_pair_a.txt", None, None),  # NAND 0, NOR -1
    ("pair_b", "power_pair_b.txt", None, None),  # NAND -1, NOR 0
)
# trim words of each case (NAND, NOR), read back from the sign and bit-0 pins
CODES = {"full_a": (127, -128), "full_b": (-128, 127), "pair_a": (0, -1), "pair_b": (-1, 0)}
PIN_CODE = {(0, 1): 127, (1, 0): -128, (0, 0): 0, (1, 1): -1}
R6_FILE = "power_pair_a_r6.txt"
VECTORS = ("time", "v(vdd)", "i(vdd)", "v(clk)", "v(xdut.ckc)", "v(xdut.ckl)",
           "v(xdut.dr)", "v(xdut.df)", "v(xdut.vvdd)", "v(xdut.xn)", "v(xdut.yn)",
           "v(xdut.xr)", "v(xdut.yr)", "v(tn7)", "v(tn0)", "v(tr7)", "v(tr0)")
# drain currents of the outputs' reset devices, per latch
RESET_DEVICES = {
    "NAND": ("@n.xdut.xlnand.xmprx.nsg13_lv_pmos[ids]", "@n.xdut.xlnand.xmpry.nsg13_lv_pmos[ids]"),
    "NOR": ("@n.xdut.xlnor.xmnrx.nsg13_lv_nmos[ids]", "@n.xdut.xlnor.xmnry.nsg13_lv_nmos[ids]"),
}
# every path of a bank's static supply current: unit-bias diode, VC's units, the
# side A and B mirror inputs (each side's unit sum) and the two followers
BANK_DEVICES = tuple("@n.xdut.%s.%s[ids]" % (bank, dev) for bank in ("xbkn", "xbkr")
                     for dev in ("xmubp.nsg13_lv_pmos", "xmvcp.nsg13_lv_pmos",
                                 "xmda.nsg13_lv_nmos", "xmdb.nsg13_lv_nmos",
                                 "xmfa.nsg13_lv_nmos", "xmfb.nsg13_lv_nmos"))


# probe -> the vectors that stand for it (probes.json of tools/deckrun.py); empty: the schematic's
PROBES = {}


def expand(names):
    """Each probe's vectors: its own name, or the extraction's devices that stand for it."""
    return [v for n in names for v in ([v for v, _ in PROBES[n]] if n in PROBES else [n])]


def integral(t, y, a, b):
    """Integral of y over [a, b] by trapezoids on the samples, ends interpolated."""
    if not t[0] <= a < b <= t[-1]:
        raise wave.WaveError(f"window {a:.4g}..{b:.4g} s is outside the record {t[0]:.4g}..{t[-1]:.4g} s")
    pts = [(a, wave.at(t, y, a))]
    pts += [(tk, yk) for tk, yk in zip(t, y) if a < tk < b]
    pts.append((b, wave.at(t, y, b)))
    return sum((t1 - t0) * (y0 + y1) / 2 for (t0, y0), (t1, y1) in zip(pts, pts[1:]))


def average(t, y, a, b):
    return integral(t, y, a, b) / (b - a)


def first_after(edges, time):
    for e in edges:
        if e > time:
            return e
    return None


def first_time(t, f, start, stop):
    """First time in [start, stop] where f(i) > 0, interpolated; None if never."""
    i = max(1, next((k for k, tk in enumerate(t) if tk >= start), len(t)))
    prev = None
    for k in range(i, len(t)):
        if t[k] > stop:
            break
        cur = f(k)
        if cur > 0:
            if prev is None or prev > 0:
                return t[k]
            return t[k - 1] + (t[k] - t[k - 1]) * (-prev) / (cur - prev)
        prev = cur
    return None


def trim_codes(w, vdd_v):
    """(NAND, NOR) trim words read from the sign and bit-0 pins at the end of the record."""
    out = []
    for sign, low in (("v(tn7)", "v(tn0)"), ("v(tr7)", "v(tr0)")):
        s, lo = (wave.need(w, n)[0][-1] for n in (sign, low))
        out.append(PIN_CODE[(int(s > vdd_v / 2), int(lo > vdd_v / 2))])
    return tuple(out)


def analyse(w, expect_nand=None, expect_nor=None):
    (t, vdd, idd, clk, ckc, ckl, dr, df, vv, xn, yn, xr, yr) = wave.need(w, *VECTORS)[:13]
    vdd_v = sum(vdd) / len(vdd)
    if not 0.5 < vdd_v < 2.0:
        raise wave.WaveError(f"v(vdd) averages {vdd_v:.3f} V: not a supply")
    vv_end = vv[-1]
    if vv_end < 0.8 * vdd_v:
        raise wave.WaveError(f"VVDD ends at {vv_end:.3f} V of {vdd_v:.3f} V: the macro is not awake")
    rises = wave.crossings(t, clk, vdd_v / 2, True)
    falls = wave.crossings(t, clk, vdd_v / 2, False)
    lrises = wave.crossings(t, ckl, vv_end / 2, True)
    lfalls = wave.crossings(t, ckl, vv_end / 2, False)
    crises = wave.crossings(t, ckc, vv_end / 2, True)
    cfalls = wave.crossings(t, ckc, vv_end / 2, False)
    if len(rises) < SKIP_PERIODS + MIN_PERIODS + 1:
        raise wave.WaveError(f"{len(rises)} CLK rises in the record; the bench needs "
                             f"{SKIP_PERIODS + MIN_PERIODS + 1}")
    a, b = rises[SKIP_PERIODS], rises[-1]
    p = [vk * -ik for vk, ik in zip(vdd, idd)]
    p_w = average(t, p, a, b)

    firings, undecided, wrong = [], [], []
    latches = (
        ("NAND", rises, lrises, cfalls, dr, xn, yn, expect_nand),
        ("NOR", falls, lfalls, crises, df, xr, yr, expect_nor),
    )
    for name, clk_edges, fire_edges, cap_edges, d, x, y, expect in latches:
        for e in clk_edges:
            tf = first_after(fire_edges, e)
            tc = first_after(cap_edges, e)
            if tf is None or tc is None or tc > t[-1]:
                continue
            if tc < tf:
                raise wave.WaveError(f"{name}: capture edge {tc * 1e9:.2f} ns before the firing "
                                     f"edge {tf * 1e9:.2f} ns")
            got = classify(wave.at(t, d, tc), wave.at(t, vv, tc))
            if got is None:
                undecided.append(f"{name} firing at {tf * 1e9:.1f} ns")
                continue
            if expect is not None and got != expect:
                wrong.append(f"{name} firing at {tf * 1e9:.1f} ns gave {got}, trim gives {expect}")
            if got == 1:
                done = first_time(t, lambda k: d[k] - SWING * vv[k], tf, tc)
            else:
                done = first_time(t, lambda k: abs(x[k] - y[k]) - SWING * vv[k], tf, tc)
            if done is None:
                undecided.append(f"{name} firing at {tf * 1e9:.1f} ns not resolved by its capture edge")
                continue
            firings.append((name, tf, got, done - tf))

    resets = []
    reset_ids = {latch: [[abs(v) for v in c] for c in wave.need(w, *expand(names))]
                 for latch, names in RESET_DEVICES.items()}
    bank = [sum(abs(c[k]) for c in wave.need(w, *expand(BANK_DEVICES))) for k in range(len(t))]
    for r in rises[1:]:
        f = first_after(falls, r)
        r1 = first_after(rises, r)
        if f is None or r1 is None:
            break
        # CLK high: NOR in reset (X, Y at VSS); CLK low: NAND in reset (X, Y at VVDD)
        for lo, hi, latch in ((r + RESET_DELAY, f - RESET_GUARD, "NOR"),
                              (f + RESET_DELAY, r1 - RESET_GUARD, "NAND")):
            i_avg = -average(t, idd, lo, hi)
            ks = [k for k, tk in enumerate(t) if lo <= tk <= hi]
            if latch == "NAND":
                dev = max(max(vv[k] - xn[k], vv[k] - yn[k]) for k in ks)
            else:
                dev = max(max(xr[k], yr[k]) for k in ks)
            i_dev = sum(average(t, c, lo, hi) for c in reset_ids[latch])
            resets.append((latch, lo, i_avg, dev, i_dev))
    if not resets:
        raise wave.WaveError("no whole reset window in the record")
    return {"p_w": p_w, "codes": trim_codes(w, vdd_v), "periods": len(rises) - 1 - SKIP_PERIODS,
            "firings": firings, "undecided": undecided, "wrong": wrong, "resets": resets,
            "bank_a": average(t, bank, a, b)}


def fine_window(folder):
    """FPOST in seconds from the deck's power_steps.txt ('fpost_s VALUE')."""
    path = os.path.join(folder, STEPS_FILE)
    try:
        with open(path) as f:
            words = f.read().split()
    except OSError as e:
        raise wave.WaveError(f"cannot read {path}: {e.strerror}") from None
    if len(words) != 2 or words[0] != "fpost_s":
        raise wave.WaveError(f"{path}: expected 'fpost_s VALUE', got {' '.join(words)!r}")
    try:
        fpost = float(words[1])
    except ValueError:
        raise wave.WaveError(f"{path}: {words[1]!r} is not a number") from None
    if not fpost > STEP_MARGIN:
        raise wave.WaveError(f"{path}: fine-step window {fpost * 1e9:.3g} ns is not over "
                             f"{STEP_MARGIN * 1e9:.3g} ns")
    return fpost


def worst_rest(results, latch):
    times = [f[3] for res in results for f in res["firings"] if f[0] == latch]
    if not times:
        raise wave.WaveError(f"no decided {latch} firing in any case")
    return max(times)


def late(case, res, fpost):
    """Errors for firings that rest past the fine-step window less its margin."""
    return [f"{case}: {latch} firing at {tf * 1e9:.1f} ns rests {rest * 1e9:.3f} ns, past the "
            f"fine-step window's {(fpost - STEP_MARGIN) * 1e9:.3g} ns"
            for latch, tf, _, rest in res["firings"] if rest > fpost - STEP_MARGIN]


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    results, errors = {}, []
    try:
        if os.path.exists(os.path.join(folder, "probes.json")):
            with open(os.path.join(folder, "probes.json")) as f:
                PROBES.update(json.load(f))
        fpost = fine_window(folder)
        for case, name, en, er in CASES:
            res = analyse(wave.read(os.path.join(folder, name)), en, er)
            results[case] = res
            for latch, tf, got, rest in res["firings"]:
                print(f"{case}: {latch} fired at {tf * 1e9:.1f} ns -> {got}, rest {rest * 1e9:.3f} ns")
            print(f"{case}: power {res['p_w'] * 1e6:.4f} uW over {res['periods']} periods")
            if res["codes"] != CODES[case]:
                errors.append(f"{case}: trims read {res['codes']} (NAND, NOR), the case sets {CODES[case]}")
            errors += [f"{case}: undecided {u}" for u in res["undecided"]]
            errors += [f"{case}: {u}" for u in res["wrong"]]
            errors += late(case, res, fpost)
        r6 = analyse(wave.read(os.path.join(folder, R6_FILE)))
        if r6["codes"] != CODES["pair_a"]:
            errors.append(f"pair_a reltol 1e-6: trims read {r6['codes']}, the case sets {CODES['pair_a']}")
        errors += [f"pair_a reltol 1e-6: undecided {u}" for u in r6["undecided"]]
        errors += late("pair_a reltol 1e-6", r6, fpost)
    except (wave.WaveError, OSError, ValueError) as e:
        print(f"power: ERROR: {e}")
        return 1
    if errors:
        print("power: ERROR: " + "; ".join(errors))
        return 1
    p_full = max(results["full_a"]["p_w"], results["full_b"]["p_w"])
    p_pair = max(results["pair_a"]["p_w"], results["pair_b"]["p_w"])
    full_resets = results["full_a"]["resets"] + results["full_b"]["resets"]
    pair_resets = results["pair_a"]["resets"] + results["pair_b"]["resets"]
    p_r4, p_r6 = results["pair_a"]["p_w"], r6["p_w"]
    print(f"p_full_uw = {p_full * 1e6:.4g}")
    print(f"p_pair_uw = {p_pair * 1e6:.4g}")
    print(f"t_rest_nand_ns = {worst_rest(results.values(), 'NAND') * 1e9:.4g}")
    print(f"t_rest_nor_ns = {worst_rest(results.values(), 'NOR') * 1e9:.4g}")
    for latch in ("NAND", "NOR"):
        print(f"i_reset_{latch.lower()}_na = {max(r[4] for r in full_resets if r[0] == latch) * 1e9:.4g}")
    print(f"i_reset_na = {max(r[4] for r in full_resets) * 1e9:.4g}")
    print(f"i_reset_pair_na = {max(r[4] for r in pair_resets) * 1e9:.4g}")
    print(f"i_reset_supply_na = {max(r[2] for r in full_resets) * 1e9:.4g}")
    print(f"x_reset_mv = {max(r[3] for r in full_resets) * 1e3:.4g}")
    print(f"bank_static_ua = {max(results['full_a']['bank_a'], results['full_b']['bank_a']) * 1e6:.4g}")
    print(f"p_pair_a_r4_uw = {p_r4 * 1e6:.5g}")
    print(f"p_pair_a_r6_uw = {p_r6 * 1e6:.5g}")
    print(f"reltol_dev_pct = {abs(p_r6 / p_r4 - 1) * 100:.3g}")
    print(f"p_uw = {max(p_full, p_pair) * 1e6:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
