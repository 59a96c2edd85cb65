"""Command bench trim_step: trim step over noise sigma and DNL of each latch, no mismatch.

The two latches run in parallel, one ngspice process each at a time (a thread
per latch: first the saddle deck, then the firing deck; tools/latchsim.py has
the circuit and the injection's sign).

Per latch:
  sigma  .noise of v(x,y) at the saddle of code 0 (CK firing, X = Y) over
         20 kHz..100 GHz, referred to the injection through the DC
         transimpedance; a noiseless 2 kohm shunt across the port holds the
         .op on the saddle and is taken out of the transimpedance afterwards
         (latchsim.noise_sigma).
  shape  S(c): the DC injection that holds X = Y (one .op a code, X and Y joined
         through a 0 V source), the conventions' 256-code shape, solved at 66
         codes (every 8th, every code from -16 to 15, every anchor) and linear
         between them. Without mismatch every unit of a side carries the same
         current (same gate line, drain node and device), so a side's sum is n
         units' worth and S is a smooth function of the count along each branch
         (c >= 0: side A; c < 0: side B): no DC carry exists to miss. It bends
         most near code 0, where one side carries a unit or less, hence the
         dense middle. Against all 256 codes (the old sign-off run's tables at
         the three corners) it moves the DNL minimum by at most 0.006 LSB and
         the largest local step by 0.011 (docs/search-comparison.md);
         --dc-every 1 solves all 256. The largest DNL of the DC shape alone is
         printed as <l>_dc_dnl_max.
  anchors transient balance injections B(a) at -128, -64, -1, 0, 63, 127 and both
         codes of the carries 15/16, 31/32, 63/64, -17/-16, -33/-32, -65/-64
         (second review, case 3; --carries large keeps only 63/64 and -65/-64).
         Each by latchsim.balance_secant from a prediction (the DC shape scaled
         through the nearest measured anchors): a secant on the early
         differential voltage of X and Y places it, and it is accepted only when
         two final decisions TOL_LSB of the step at -1/0 apart (codes -1 and 0:
         DC_TOL of the DC step; the codes of the tdc pairs: TDC_TOL_LSB) differ,
         else bisected to that bracket (design review R34). The firings run at
         reltol 1e-6 (RELTOL_FINE, below).
  transfer T(c), piecewise-linear scaling of the DC shape between neighbouring
         anchors a < b:  T(c) = B(a) + (B(b) - B(a)) (S(c) - S(a)) / (S(b) - S(a)).
         T agrees with every anchor; inside a segment the steps are the DC
         shape's, scaled to the segment's transient end points; a carry pair is
         a one-step segment, so its step is the transient one.
  step   |T(127) - T(-128)| / 255 / sigma.
  DNL    trim effect e(c) = -T(c) (it rises with the code); LSB =
         (e(127) - e(-128)) / 255; DNL_k = (e(k+1) - e(k)) / LSB - 1 over the
         255 steps; the minimum is nand_dnl_min. A step's resolution is one
         bracket width (both ends bisected): printed as <l>_dnl_res_lsb. The
         firing itself decides non-monotonically within a few nA of balance
         (transient reltol 1e-4): up to about 0.17 LSB between runs at tt
         (notes/latchbench-trim-speed.md).
  fit    for reference, the single straight fit B = a + s S over the anchors and
         its largest residual (<l>_fit_residual_lsb): what one scale factor misses.
  tdc    transient-to-DC step ratio at the carry pairs (-65, -64), (-1, 0) and
         (63, 64): (B(b) - B(a)) / (S(b) - S(a)), from the anchors above; 1.0 for a
         quasi-static trim (design review R16, R24). Printed as <l>_tdc_m65_m64,
         <l>_tdc_m1_0, <l>_tdc_63_64, <l>_tdc_min, <l>_tdc_max and <l>_tdc_worst,
         the one farthest from 1 (rows tdc_nand, tdc_nor: 0.9 to 1.1, a window
         symmetric about 1, so the worst ratio is in it only if all three are).
  local  the largest local step over the mean step is <l>_step_max_lsb (the
         largest of the 255 steps of the transfer in LSB; rows local_step_nand,
         local_step_nor, design review R18).
  bias   at the saddle .op of code 0 (the .noise one): one unit's current
         <l>_iunit_na, the unit-bias diode's (XMUBP of the bank: UB_UNITS units
         in parallel, each identical to every unit) over UB_UNITS; the tail's
         (XMTX) <l>_itail_ua, and <l>_iunit_itail, <l>_sigma_itail (design review
         R17, R25; printed only: their ratios over the corners are the README's).
  settle not here: trim settling is measured in the macro's circuit by a make
         target outside CI (architecture, Conventions; design review R28, R36).
         settling() and settle_time() below stay as that target's measurement.
Prints per latch (<l> = nand, nor): <l>_step_sigma, <l>_dnl_min, <l>_step_max_lsb,
<l>_step_63_64, <l>_step_m65_m64 (and the other carries), <l>_sigma_na, the
anchors <l>_bal_<code>_na (m for minus), the fit and search figures. No offset
figure without mismatch: offset over noise is left to flip and model.
"""
import argparse
import os
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import latchsim as L  # noqa: E402

BASE_ANCHORS = [-128, -64, -1, 0, 63, 127]
CARRIES_ALL = [(15, 16), (31, 32), (63, 64), (-17, -16), (-33, -32), (-65, -64)]
CARRIES_LARGE = [(63, 64), (-65, -64)]
DC_EVERY = 8        # DC shape: every 8th code, every code of DC_DENSE, every anchor,
DC_DENSE = (-16, 15)  # linear between them (see "shape" above)
TOL_LSB = 1.0 / 24  # bracket of a balance search, in steps measured at -1/0. The rows that
                    # need it most are tdc_* (0.9 to 1.1) and local_step_* (1.2): a
                    # one-step pair's ratio is then resolved to +-1/24 (both ends' half
                    # brackets). At 1/12 and 1/8 (the searches before R34) a pair read
                    # +-0.08 to +-0.12, as wide as tdc's window: two runs put the NAND's
                    # -1/0 pair at 0.955 and 1.060 (docs/search-comparison.md). The
                    # firings' own numerical band at reltol 1e-6 is about 0.5 nA, a
                    # thirtieth of a step (notes/memory-bench-numerics.md)
DC_TOL = 1.0 / 24   # bracket for codes -1 and 0 (before the step is measured), in DC steps
TDC_TOL_LSB = 1.0 / 96  # bracket at the codes of TDC_PAIRS (-1 and 0: in DC steps): a pair's
                    # ratio is then resolved to +-1/96 (about +-0.01), against tdc's 0.9 to
                    # 1.1. At 1/24 the NAND's 63/64 pair at slow_cold read 0.882 and 0.903
                    # in two runs, while decisions 0.15 nA apart put it at 0.916 (reltol
                    # 1e-6) and 0.914 (1e-7): the row sits within 0.02 of its limit, inside
                    # 1/24's +-0.042 (notes/trim_step-tdc-resolution.md). The firings
                    # there change monotonically in steps of 0.15 nA (1/100 of a step)
SCALE0 = 1.0        # first guess of transient over DC balance per code: 1 for the
                    # quasi-static trim (architecture, Trim, rule 1; the first cut's
                    # tail-node sinks gave 2.4 at tt)
TDC_PAIRS = [(-65, -64), (-1, 0), (63, 64)]   # transient-to-DC ratio (R16, R24)
SETTLE_CODES = [-128, 127, -128, -1, 0, -1]   # trim word per segment
SETTLE_COUNTED = [1, 2, 4, 5]                 # segments whose step is timed (3: set-up)
SETTLE_SEG = 400e-6  # segment length (tt: the full-scale steps settle in about 100 us)
SETTLE_TOL = 0.01    # of one unit
UB_UNITS = 16       # units in the bank's unit-bias diode XMUBP (cells/trim_bank.spice, m=16;
                    # tests/test_size.py); the tail is the latch's XMTX
MAX_FIRINGS = 20    # per anchor


def anchor_codes(carries=CARRIES_ALL):
    codes = set(BASE_ANCHORS)
    for a, b in carries:
        codes.update((a, b))
    return sorted(codes)


def search_order(codes):
    """-1 and 0 first, then outwards from the nominal balance at -0.5, so every
    code is predicted from a measured neighbour."""
    rest = sorted((c for c in codes if c not in (-1, 0)), key=lambda c: (abs(c + 0.5), c))
    return [-1, 0] + rest


def dc_codes(anchors, every=DC_EVERY, dense=DC_DENSE):
    codes = set(range(L.CODE_MIN, L.CODE_MAX + 1, every))
    if every > 1:
        codes.update(range(dense[0], dense[1] + 1))
    codes.update(anchors)
    codes.update((L.CODE_MIN, L.CODE_MAX))
    return sorted(codes)


def interpolate_shape(samples):
    """The DC shape at all 256 codes from samples {code: A}, linear between the
    sampled codes (which must include -128 and 127)."""
    ks = sorted(samples)
    if not ks or ks[0] != L.CODE_MIN or ks[-1] != L.CODE_MAX:
        raise L.LatchsimError("DC shape must be sampled at %d and %d" % (L.CODE_MIN, L.CODE_MAX))
    out = {}
    for a, b in zip(ks, ks[1:]):
        for c in range(a, b + 1):
            out[c] = samples[a] + (samples[b] - samples[a]) * (c - a) / float(b - a)
    return out


def dc_dnl_max(samples):
    """Largest |DNL| of the sampled DC shape, per sample interval (mean step over
    the interval against the end-point LSB): how far from straight it is."""
    ks = sorted(samples)
    lsb = (samples[ks[0]] - samples[ks[-1]]) / float(ks[-1] - ks[0])
    if lsb == 0:
        raise L.LatchsimError("flat DC shape")
    return max(abs((samples[a] - samples[b]) / float(b - a) / lsb - 1.0)
               for a, b in zip(ks, ks[1:]))


def pwl_transfer(shape, balances):
    """Transfer {code: A} at all 256 codes: the DC shape scaled piecewise-linearly
    between neighbouring anchors. Anchors must include -128 and 127; it equals
    the measured balance at every anchor."""
    ks = sorted(balances)
    if not ks or ks[0] != L.CODE_MIN or ks[-1] != L.CODE_MAX:
        raise L.LatchsimError("anchors must include %d and %d" % (L.CODE_MIN, L.CODE_MAX))
    for c in range(L.CODE_MIN, L.CODE_MAX + 1):
        if c not in shape:
            raise L.LatchsimError("DC shape misses code %d" % c)
    out = {}
    for a, b in zip(ks, ks[1:]):
        ds = shape[b] - shape[a]
        if ds == 0:
            raise L.LatchsimError("DC shape flat between anchors %d and %d" % (a, b))
        g = (balances[b] - balances[a]) / ds
        for c in range(a, b + 1):
            out[c] = balances[a] + g * (shape[c] - shape[a])
    return out


def segment_scales(shape, balances):
    """Transient over DC balance change per segment {(a, b): scale}."""
    ks = sorted(balances)
    return {(a, b): (balances[b] - balances[a]) / (shape[b] - shape[a])
            for a, b in zip(ks, ks[1:])}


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


def carry_steps(balances, lsb, carries=CARRIES_ALL):
    """Transient-measured carry steps in LSB {(k, k+1): step}."""
    out = {}
    for a, b in carries:
        if a not in balances or b not in balances:
            raise L.LatchsimError("carry %d/%d not measured" % (a, b))
        out[(a, b)] = (balances[a] - balances[b]) / lsb
    return out


def tdc_ratios(shape, balances, pairs=TDC_PAIRS):
    """Transient-to-DC step ratio {(a, b): (B(b) - B(a)) / (S(b) - S(a))} at the
    given code pairs, and the one farthest from 1."""
    out = {}
    for a, b in pairs:
        if a not in balances or b not in balances:
            raise L.LatchsimError("transient-to-DC ratio: pair %d/%d not measured" % (a, b))
        ds = shape[b] - shape[a]
        if ds == 0:
            raise L.LatchsimError("transient-to-DC ratio: DC shape flat from %d to %d" % (a, b))
        out[(a, b)] = (balances[b] - balances[a]) / ds
    worst = max(out.values(), key=lambda r: abs(r - 1.0))
    return out, worst


def settle_time(t, i, t_step, t_end, tol):
    """Time from t_step until i stays within tol of its value at t_end (the
    segment's end), on the samples in [t_step, t_end] (the crossing interpolated).
    0 if it is inside from the start."""
    ks = [k for k, tk in enumerate(t) if t_step <= tk <= t_end]
    if len(ks) < 2:
        raise L.LatchsimError("settling: fewer than two points from %g to %g s" % (t_step, t_end))
    final = L.value_at(t, i, t_end)
    last_out = None
    for k in ks:
        if abs(i[k] - final) > tol:
            last_out = k
    if last_out is None:
        return 0.0
    k = last_out
    if k + 1 >= len(t) or t[k + 1] > t_end:
        return t_end - t_step
    # crossing into the band between k (outside) and k + 1 (inside)
    d0, d1 = abs(i[k] - final) - tol, abs(i[k + 1] - final) - tol
    tc = t[k] + (t[k + 1] - t[k]) * d0 / (d0 - d1) if d0 != d1 else t[k + 1]
    return tc - t_step


def settling(wave, codes=SETTLE_CODES, counted=SETTLE_COUNTED, seg=SETTLE_SEG, t0=1e-9,
             tol=SETTLE_TOL):
    """Trim settling from wave {time, ia, ib} (the two pull-downs' currents) of the
    settle transient. One unit per side from its full-scale change (side A:
    127 units from -128 to 127; side B: 128). Returns (worst settling time over
    the counted steps and both sides, {(segment, side): time}, {side: unit}).
    Fails if a segment (counted or set-up) is not settled by half its length, or
    the full-scale segments are missing."""
    t = wave["time"]
    ends = {j: t0 + (j + 1) * seg - 0.002 * seg for j in range(len(codes))}
    if t[-1] < ends[len(codes) - 1]:
        raise L.LatchsimError("settling transient stopped at %g s" % t[-1])
    try:
        j_lo = codes.index(L.CODE_MIN)
        j_hi = codes.index(L.CODE_MAX)
    except ValueError:
        raise L.LatchsimError("settling: the codes must include -128 and 127")
    units = {}
    for side, n in (("ia", 127.0), ("ib", 128.0)):
        i = wave[side]
        units[side] = abs(L.value_at(t, i, ends[j_hi]) - L.value_at(t, i, ends[j_lo])) / n
        if not units[side] > 0:
            raise L.LatchsimError("settling: pull-down %s does not change with the code" % side)
    times = {}
    for j in range(1, len(codes)):
        for side in ("ia", "ib"):
            ts = settle_time(t, wave[side], t0 + j * seg, ends[j], tol * units[side])
            if ts > 0.5 * seg:
                raise L.LatchsimError(
                    "trim settling: pull-down %s not within %g of a unit (%.3g nA) of its "
                    "final value by %.0f us after the step %d -> %d (segment %.0f us): "
                    "not settled within the transient" % (
                        "XMPDA" if side == "ia" else "XMPDB", tol, tol * units[side] * 1e9,
                        0.5 * seg * 1e6, codes[j - 1], codes[j], seg * 1e6))
            if j in counted:
                times[(j, side)] = ts
    return max(times.values()), times, units


SETTLE_POINTS = (500, 2000, 8000)   # points a segment: the largest step, finer on each retry


def run_settle(latch, env, hold):
    """The settle transient of one latch (its own ngspice process); returns settling().
    A run that stops on 'timestep too small' is run again on a finer largest step
    (SETTLE_POINTS): with the extracted netlists the NAND's stopped at slow_cold
    0.8 ms in, 'trouble with node en', as single firings did
    (notes/latchbench-timestep-retry.md)."""
    for k, points in enumerate(SETTLE_POINTS):
        sim = L.Ngspice(L.settle_deck(latch, env, SETTLE_CODES, SETTLE_SEG, hold, points=points), env,
                        "settle_%s" % latch)
        try:
            wfile = os.path.join(sim.folder, "settle_%s_w.txt" % latch)
            if os.path.exists(wfile):
                os.remove(wfile)
            ia, ib = L.pulldown_ids(latch, env)
            sim.send(["run", "let ia = %s" % ia, "let ib = %s" % ib, "wrdata %s ia ib" % wfile,
                      "destroy all"])
            break
        except L.LatchsimError as e:
            if "imestep too small" not in str(e) or k == len(SETTLE_POINTS) - 1:
                raise
            L.log("%s: settle transient stopped (timestep too small) at %d points a segment: "
                  "again at %d" % (latch, points, SETTLE_POINTS[k + 1]))
        finally:
            sim.close()
    return settling(L.read_wrdata(wfile, ["ia", "ib"]))


def code_name(c):
    return ("m%d" % -c) if c < 0 else str(c)


def predict(code, bal, shape, reach=8):
    """Prediction of code's balance from the measured anchors bal: the DC shape
    scaled through the two measured anchors around code, or, outside them,
    through the nearest one with the scale taken to the nearest measured anchor
    at least reach codes inwards (a carry pair's one step is no scale to
    extrapolate with). Returns (prediction, distance in A from the nearest
    measured anchor, scale)."""
    ks = sorted(bal)
    if len(ks) < 2:
        raise L.LatchsimError("prediction needs two measured anchors")
    below = [k for k in ks if k < code]
    above = [k for k in ks if k > code]
    if below and above:
        a, b = below[-1], above[0]
        near = a if code - a <= b - code else b
    elif above:                    # code below every anchor
        near = a = above[0]
        far = [k for k in above if k >= a + reach]
        b = far[0] if far else above[1]
    else:
        near = b = below[-1]
        far = [k for k in below if k <= b - reach]
        a = far[-1] if far else below[-2]
    s = (bal[b] - bal[a]) / (shape[b] - shape[a])
    pred = bal[near] + s * (shape[code] - shape[near])
    return pred, abs(pred - bal[near]), s


def measure_balances(decide, shape, codes, log=None):
    """Transient balance injections at codes (decide(code, inj) -> {"bit": 0/1,
    "early": (ts, es)}, as latchsim.Latch.decide_early; latchsim.balance_secant).
    Returns ({code: A}, {code: bracket width}, firings, tol)."""
    dc_step = (shape[L.CODE_MIN] - shape[L.CODE_MAX]) / 255.0
    if not dc_step > 0:
        raise L.LatchsimError("DC shape does not fall with the code (step %g A): "
                              "injection sign or trim polarity wrong" % dc_step)
    bal, width, total = {}, {}, 0
    tol = DC_TOL * dc_step
    tol_tdc = TDC_TOL_LSB * dc_step
    tdc_codes = {c for pair in TDC_PAIRS for c in pair}
    for c in search_order(codes):
        if c == -1:
            pred, half = 0.0, 2.0 * dc_step
        elif c == 0:
            pred = bal[-1] + SCALE0 * (shape[0] - shape[-1])
            half = 1.5 * dc_step
        else:
            pred, dist, s = predict(c, bal, shape)
            half = max(0.6 * abs(s) * dc_step, 0.1 * dist)
        bal[c], n, width[c] = L.balance_secant(decide, c, pred, half,
                                               tol_tdc if c in tdc_codes else tol, MAX_FIRINGS,
                                               log=log and (lambda m: log(m)))
        total += n
        if log:
            log("balance at code %d: %.4e A (predicted %.4e, %d firings, bracket %.2e)" %
                (c, bal[c], pred, n, width[c]))
        if c == 0:
            lsb0 = bal[-1] - bal[0]
            if not lsb0 > 0:
                raise L.LatchsimError("balance does not fall from code -1 to 0 (%.3e, %.3e A)" %
                                      (bal[-1], bal[0]))
            tol = TOL_LSB * lsb0
            tol_tdc = TDC_TOL_LSB * lsb0
    return bal, width, total, tol


def thermal_note():
    return ("thermal-only sigma not printed: the kit's PSP (OSDI) devices report one "
            "total noise per device in .noise, and flicker cannot be switched off per run")


def run_latch(latch, env, carries, every, stop=None):
    """Everything for one latch; returns its printed lines. stop (an Event):
    set when the other latch has failed; this one then stops at its next point."""
    t0 = time.time()

    def check():
        if stop is not None and stop.is_set():
            raise L.LatchsimError("stopped: the other latch failed")
    codes = anchor_codes(carries)
    sad = L.Saddle(latch, env)
    try:
        probe = {"iub": L.device_current(env, "trim_bank", "xmubp", "xbk"),
                 "itail": L.device_current(env, L.latch_info(latch)["cell"], "xmtx", "xl")}
        sigma, nz = sad.noise(0, probes=probe)
        i_unit, i_tail = abs(nz["iub"]) / UB_UNITS, abs(nz["itail"])
        if not i_unit > 0 or not i_tail > 0:
            raise L.LatchsimError("%s: unit bias %g A, tail %g A at the saddle" % (latch, i_unit, i_tail))
        L.log("%s: sigma %.3f nA at code 0, |Z_DC| %.1f kohm (INZ), %.0f s" %
              (latch, sigma * 1e9, nz["zdc"] / 1e3, time.time() - t0))
        samples = {}
        for c in dc_codes(codes, every):
            check()
            samples[c], _ = sad.dc_injection(c)
    finally:
        sad.close()
    t_dc = time.time() - t0
    L.log("%s: DC shape at %d codes, %.0f s" % (latch, len(samples), t_dc))
    check()
    shape = interpolate_shape(samples)
    # reltol 1e-6: at 1e-4 a firing's balance scatters by a few nA, a third of a
    # step, and the transient-to-DC ratio of a one-step pair with it
    # (notes/memory-bench-numerics.md)
    sim = L.Latch(latch, env, reltol=L.RELTOL_FINE)
    try:
        def decide(code, inj):
            check()
            return sim.decide_early(code, inj)
        bal, width, firings, tol = measure_balances(
            decide, shape, codes, lambda m: L.log("%s %s" % (latch, m)))
        retries, long_reads = sim.retries, sim.long_reads
    finally:
        sim.close()
    transfer = pwl_transfer(shape, bal)
    lsb, dnl, step_max = dnl_table(transfer)
    carry = carry_steps(bal, lsb, carries)
    kmin = min(dnl, key=lambda k: dnl[k])
    _, s_fit, res = fit_scale(shape, bal)
    scales = segment_scales(shape, bal).values()
    step_sigma = abs(transfer[L.CODE_MAX] - transfer[L.CODE_MIN]) / 255.0 / sigma
    tdc, tdc_worst = tdc_ratios(shape, bal)
    p = latch
    out = ["%s_step_sigma = %.4f" % (p, step_sigma),
           "%s_dnl_min = %.4f" % (p, dnl[kmin]),
           "%s_dnl_min_step = %d" % (p, kmin),
           "%s_step_max_lsb = %.4f" % (p, step_max),
           "%s_sigma_na = %.3f" % (p, sigma * 1e9),
           "%s_zdc_kohm = %.3f" % (p, nz["zdc"] / 2e3),
           "%s_step_na = %.3f" % (p, lsb * 1e9)]
    for (ca, cb), v in sorted(carry.items()):
        out.append("%s_step_%s_%s = %.4f" % (p, code_name(ca), code_name(cb), v))
    for (ca, cb), v in sorted(tdc.items()):
        out.append("%s_tdc_%s_%s = %.4f" % (p, code_name(ca), code_name(cb), v))
    out += ["%s_tdc_min = %.4f" % (p, min(tdc.values())),
            "%s_tdc_max = %.4f" % (p, max(tdc.values())),
            "%s_tdc_worst = %.4f" % (p, tdc_worst),
            "%s_iunit_na = %.4f" % (p, i_unit * 1e9),
            "%s_itail_ua = %.4f" % (p, i_tail * 1e6),
            "%s_iunit_itail = %.5g" % (p, i_unit / i_tail),
            "%s_sigma_itail = %.5g" % (p, sigma / i_tail)]
    for c in sorted(bal):
        out.append("%s_bal_%s_na = %.3f" % (p, code_name(c), bal[c] * 1e9))
    out += ["%s_bal_tol_na = %.3f" % (p, tol * 1e9),
            "%s_tdc_bal_tol_na = %.3f" % (p, TDC_TOL_LSB * (bal[-1] - bal[0]) * 1e9),
            "%s_dnl_res_lsb = %.4f" % (p, max(width.values()) / lsb),
            "%s_dc_step_na = %.3f" % (p, (shape[L.CODE_MIN] - shape[L.CODE_MAX]) / 255.0 * 1e9),
            "%s_dc_points = %d" % (p, len(samples)),
            "%s_dc_dnl_max = %.4f" % (p, dc_dnl_max(samples)),
            "%s_fit_scale = %.4f" % (p, s_fit),
            "%s_fit_residual_lsb = %.3f" % (p, res / lsb),
            "%s_segment_scale_min = %.4f" % (p, min(scales)),
            "%s_segment_scale_max = %.4f" % (p, max(scales)),
            "%s_firings = %d" % (p, firings),
            "%s_firing_retries = %d" % (p, retries),
            "%s_long_reads = %d" % (p, long_reads),
            "%s_seconds = %.0f" % (p, time.time() - t0)]
    return out


def run(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--carries", choices=["all", "large"], default="all",
                    help="carry anchors: all six pairs, or 63/64 and -65/-64 only")
    ap.add_argument("--dc-every", type=int, default=DC_EVERY,
                    help="DC shape at every N-th code (and every code of -16..15); 1 is all 256")
    args = ap.parse_args(argv)
    if args.dc_every < 1:
        raise L.LatchsimError("--dc-every must be 1 or more")
    carries = CARRIES_ALL if args.carries == "all" else CARRIES_LARGE
    env = L.signoff_env()
    L.prepare_folder(env)
    L.run_both(lambda latch, stop: run_latch(latch, env, carries, args.dc_every, stop))
    L.log(thermal_note())


if __name__ == "__main__":
    L.main_wrapper(run)
