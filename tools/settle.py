"""Trim settling in the macro's circuit (architecture, Conventions, Trim settling;
design review R28, R36). Outside CI: `make settle`.

    python3 tools/settle.py bench    # run by signoff: signoff sim signoff/settle.toml settle --corner C
    python3 tools/settle.py record [--corners tt,slow_cold,fast_hot] [--out build/settle] [--md docs/settling.md]

The circuit: the whole macro (cells/aurbit.spice's aurbit, its own bias, VBN,
latch_nand's cascode on VC, both latches firing), with the drawn core as
signoff/aurbit.toml configures it ($SIGNOFF_NETLIST: latch_nand, latch_nor,
trim_bank, capture_ddr extracted; --schematic for the schematics). Driven as
benches/macro.sp drives it, but for two inputs (as in the hand runs of
notes/settle-en-node.md): CLK from a PULSE with 200 ps edges on the pin itself
(macro.sp puts a kit buffer between), rising at 20 + k x 100 ns (10 MHz); EN
held high by its source (macro.sp: through 1 kohm); each trim pin from its own source through 1 kohm, the word
stepped by a 200 ps edge at STEP_PHASE after a clock rise (a quiet phase, as
macro.sp's run 3). The outputs QR, QF, BIT carry 20 fF of wire each; the
PMIC's three load flip-flops of macro.sp are left out (on VDD behind iso, they
do not touch the bank, and they cost a quarter of the run).

What is timed: each pull-down's drain current (latch_nand's and latch_nor's
XMPDA, XMPDB, found in the extraction by tools/probes.py as tools/deckrun.py
does). The current is pulsed by the firings (latch_nor's pull-downs carry
nothing in reset, when its outputs sit at VSS), so the settled quantity is what
a firing sees: for each firing of a latch, the pull-down's current averaged
over WINDOW after that latch's own firing edge (CKL through half of VVDD:
rising for the NAND, falling for the NOR), on the simulator's own points. One
value a firing, one firing a period and latch.

Steps (both words step at once, at the same edge):
  run  start (NAND, NOR)   step to       timed
  r1   (127, 0)            (-128, -1)    NAND 127 -> -128,  NOR 0 -> -1
  r2   (0, 127)            (-1, -128)    NAND 0 -> -1,      NOR 127 -> -128
  t1   (-128, -1)          (127, 0)      NAND -128 -> 127,  NOR -1 -> 0
  t2   (-1, -128)          (0, 127)      NAND -1 -> 0,      NOR -128 -> 127
Each run starts from its own operating point at its start codes and is clocked
for PRE periods before its step; the last REF_FIRINGS firings of that
pre-segment give the settled value at the start codes, and are checked flat
(their two halves' means within REF_FLAT of the tolerance). The final value of
a step is that settled value of the run that starts at the step's final codes
(t1's final codes are r1's start, and so on), not the segment's end: a side
whose current falls to leakage approaches it as 1/t (weak inversion), so a
segment's end would still be off. One unit per latch and side: the settled
value's change from -128 to 127 over 127 (side A) or 128 (side B), as
trim_step's settling did; the band is 1 % of it (architecture, Conventions).
Settling time: from the word's edge to the firing after which every firing of
the segment stays inside the band, its crossing interpolated between the last
firing outside and the next. A step whose last firing of its segment is outside
the band has not settled: it is a failure, printed and recorded with its
distance from the final value, never dropped; so is a reference that is not
flat. The segments' lengths are counts of periods per corner (SEGMENTS).

Printed per latch (nand, nor), step (fs_up = -128 -> 127, fs_down, m1_0 = -1 -> 0,
0_m1) and side (a, b): <l>_<step>_<side>_us, then <l>_settle_us (the worst, only
when every step settled), <l>_unit_na, failures (a count), and the runs' CPU
seconds. settle.json in $SIGNOFF_DIR holds all of it for `record`, which runs the
bench at each corner through signoff and writes the record docs/settling.md.
"""
import argparse
import json
import os
import re
import subprocess
import sys
import threading
import time
from datetime import datetime, timezone

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import latchsim as L  # noqa: E402
import deckrun  # noqa: E402
import probes  # noqa: E402

PERIOD = 100e-9
T_RISE0 = 20e-9          # first CLK rise at the pin (macro.sp)
STEP_PHASE = 25e-9       # word's edge after a clock rise: NAND fired, NOR in reset (quiet)
WORD_EDGE = 200e-12
WINDOW = 1e-9            # a firing's view: mean current over this long after its edge
GMIN = 1e-10            # see RELTOL_NOTE: the kit's default 1e-12 stalled firings
TMAX = 4e-9              # largest time step: 25 ns moved the NAND's settled current by 1.4 %
RELTOL = 1e-4            # see RELTOL_NOTE
RELTOL_NOTE = ("gear, reltol 1e-4, the macro bench's. At 1e-3 (2.5 times less CPU time, and "
               "within 0.3 nA of 1e-4 on the NAND's 128-unit pull-down in a 1 us hand run at tt) "
               "the runs stopped on 'timestep too small' at events that recur at the same instant "
               "whatever the step sequence (slow_cold 426.159 ns, fast_hot 821.338 ns after t = 0, a "
               "few ns after a CLK rise), naming whichever small node failed first (EN, a trim pin, "
               "the header's gate, the kit clock buffer's inner node); at 1e-4, or with the "
               "trapezoidal method, the same decks ran through (notes/settle-en-node.md). The largest "
               "step is 4 ns (25 ns moved the NAND's settled current by 33 nA). A run that stops all "
               "the same is started again from its operating point with reltol 0.9e-4, 0.8e-4, "
               "1.1e-4 ... in turn (ngspice's resume after the abort starts the run anew); the "
               "restarts are counted below. gmin 1e-10 S (the default 1e-12 stalled a firing at "
               "fast_hot 0.7 us after the step every time, at reltol 1e-4 and 1e-3, gear or trap, "
               "largest step 5 or 1 ns; 1e-10 ran through): it adds at most about 30 pA across a "
               "junction at 0.3 V, a sixth of the smallest band (0.19 nA)")
REF_FIRINGS = 20         # firings at the end of a pre-segment that give a settled value
REF_FLAT = 0.25          # their halves' means within this share of the band
TOL = 0.01               # of one unit
JOBS = 2                 # ngspice processes at once (one thread each)
# segment lengths in periods: (before the step, after it), per run and corner.
# r runs end at codes whose sides settle exponentially (a side falls to half a
# unit or one unit at least); t runs end with side B at leakage, whose 1/t tail
# set trim_step's old figures (no clock, extracted: 134 / 96 / 25 us, NAND)
SEGMENTS = {
    "tt":        {"r": (100, 400), "t": (100, 1800)},
    "slow_cold": {"r": (100, 400), "t": (100, 1400)},
    "fast_hot":  {"r": (100, 250), "t": (100, 500)},
}
RUNS = {  # name: (start (nand, nor), final (nand, nor)); the long runs first
    "t1": ((-128, -1), (127, 0)),
    "t2": ((-1, -128), (0, 127)),
    "r1": ((127, 0), (-128, -1)),
    "r2": ((0, 127), (-1, -128)),
}
STEP_NAMES = {(-128, 127): "fs_up", (127, -128): "fs_down", (-1, 0): "m1_0", (0, -1): "0_m1"}
LATCHES = ("nand", "nor")
SIDES = ("a", "b")
DEVICES = {"a": "xmpda", "b": "xmpdb"}
INSTANCE = {"nand": "xlnand", "nor": "xlnor"}
CELL = {"nand": "latch_nand", "nor": "latch_nor"}
FIRE = {"nand": "rise", "nor": "fall"}


class SettleError(Exception):
    pass


# --------------------------------------------------------------------------
# the deck

def word_pwl(name, bits_from, bits_to, t_step, vdd):
    """PWL lines of the trim pins' sources: one per bit (T7 first), stepping at t_step."""
    out = []
    for j, (b0, b1) in enumerate(zip(bits_from, bits_to)):
        out.append("V%s%d %sS%d 0 PWL(0 %g %.12g %g %.12g %g)" % (
            name, 7 - j, name, 7 - j, b0 * vdd, t_step, b0 * vdd, t_step + WORD_EDGE, b1 * vdd))
        out.append("R%s%d %sS%d T%s%d 1k" % (name, 7 - j, name, 7 - j, name, 7 - j))
    return out


def probe_names():
    """{(latch, side): the schematic probe of that pull-down's drain current}."""
    return {(lt, s): "@n.xdut.%s.%s.nsg13_lv_nmos[ids]" % (INSTANCE[lt], DEVICES[s])
            for lt in LATCHES for s in SIDES}


def deck_text(run, corner, vdd, stdcell):
    """The deck of one run (probes still named as in the schematic)."""
    start, final = RUNS[run]
    pre, post = SEGMENTS[corner][run[0]]
    t_step = T_RISE0 + pre * PERIOD + STEP_PHASE
    t_stop = T_RISE0 + (pre + post) * PERIOD
    src = word_pwl("N", L.code_bits(start[0]), L.code_bits(final[0]), t_step, vdd)
    src += word_pwl("R", L.code_bits(start[1]), L.code_bits(final[1]), t_step, vdd)
    pins = " ".join("TN%d" % k for k in range(7, -1, -1)) + " " + " ".join("TR%d" % k for k in range(7, -1, -1))
    probes_ = " ".join(probe_names()[k] for k in sorted(probe_names()))
    return f"""* settle {run}: trim words (NAND, NOR) {start} -> {final} at {t_step * 1e6:.4f} us, clocked macro
* written by tools/settle.py; the trim-settling bench (architecture, Conventions)
.include {L.HEADER_COPY}
.include {L.NETLIST_COPY}
.include {os.path.join(ROOT, 'cells', 'aurbit.spice')}
.include {stdcell}
VDD VDD 0 {{vdd}}
* EN held high by its source directly (macro.sp: through 1 kohm), as in the hand
* runs that ran through at reltol 1e-4 (notes/settle-en-node.md)
VEN EN 0 {{vdd}}
* clock: rising edges at 20 + k*100 ns, 200 ps edges, as benches/macro.sp, on the
* CLK pin directly (macro.sp: through a kit buffer), as in those hand runs; the
* macro's own clkbuf shapes CKL either way
VCLK CLK 0 PULSE(0 {{vdd}} 20n 200p 200p 49.8n 100n)
* trim pins, each from its own source through 1 kohm
{chr(10).join(src)}
XDUT CLK EN {pins}
+ QR QF BIT SO ALARM VDD 0 aurbit
* output wires (macro.sp's load flip-flops left out: on VDD behind iso)
CWQR QR 0 20f
CWQF QF 0 20f
CWBIT BIT 0 20f
* as benches/macro.sp: the NOR latch starts resolved, the NAND in reset
.nodeset v(xdut.xr)={{vdd}} v(xdut.yr)=0 v(xdut.xn)={{vdd}} v(xdut.yn)={{vdd}}
.option method=gear reltol={RELTOL:g} rshunt=1e12 gmin={GMIN:g}
.save v(xdut.ckl) v(xdut.vvdd) {probes_}
.tran 1n {t_stop:.12g} 0 TMAX_
.end
"""


def prepare(env):
    """Copies of signoff's header and netlist beside the decks (tools/latchsim.py's reason)."""
    return L.prepare_folder(env)


def resolved_deck(run, env):
    """The run's deck with its probes resolved in the netlist under test, and
    {(latch, side): ngspice expression of the current}."""
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), deckrun.STDCELL)
    if not os.path.isfile(kit):
        raise SettleError("kit standard cells %s missing" % kit)
    deck = deck_text(run, env["corner"], env["vdd"], kit)
    with open(env["netlist"]) as f:
        net = f.read()
    try:
        deck, found = deckrun.resolve(deck, net)
    except probes.ProbeError as e:
        raise SettleError("probe: %s" % e)
    expr = {}
    for key, p in probe_names().items():
        vecs = found[p.lower()]
        expr[key] = "(" + " + ".join(v for v, _ in vecs) + ")"
    return deck, expr


# --------------------------------------------------------------------------
# waveforms to firings

def edges(t, v, level, direction):
    """Every crossing of level in direction (interpolated)."""
    out, k = [], 1
    while k < len(t):
        a, b = v[k - 1], v[k]
        if (direction == "rise" and a < level <= b) or (direction == "fall" and a > level >= b):
            out.append(t[k - 1] + (t[k] - t[k - 1]) * (level - a) / (b - a))
        k += 1
    return out


def window_mean(t, i, t0, t1):
    """Mean of i over [t0, t1] on the record's own points (trapezoids, ends interpolated)."""
    if not (t[0] <= t0 < t1 <= t[-1]):
        raise SettleError("window %g..%g s outside the record" % (t0, t1))
    pts = [(t0, L.value_at(t, i, t0))]
    lo = L.bracket(t, t0)[1]
    while lo < len(t) and t[lo] < t1:
        if t[lo] > t0:
            pts.append((t[lo], i[lo]))
        lo += 1
    pts.append((t1, L.value_at(t, i, t1)))
    area = sum((b[0] - a[0]) * (a[1] + b[1]) / 2 for a, b in zip(pts, pts[1:]))
    return area / (t1 - t0)


def firings(wave, latch, vvdd):
    """[(t_edge, {side: mean current})] of a latch's firings in a wave {time, ckl, a, b}."""
    t = wave["time"]
    out = []
    for te in edges(t, wave["ckl"], 0.5 * vvdd, FIRE[latch]):
        if te + WINDOW > t[-1]:
            break
        out.append((te, {s: window_mean(t, wave[s], te, te + WINDOW) for s in SIDES}))
    if len(out) < 3:
        raise SettleError("%s: %d firings in the record: clock or clkbuf broken" % (latch, len(out)))
    return out


def settled_value(fir, t_end, n=REF_FIRINGS):
    """Mean of the last n firings before t_end, and the difference of its halves' means."""
    vals = [v for te, v in fir if te < t_end][-n:]
    if len(vals) < n:
        raise SettleError("%d firings before %g s, %d needed for a settled value" % (len(vals), t_end, n))
    h = n // 2
    return sum(vals) / n, abs(sum(vals[h:]) / (n - h) - sum(vals[:h]) / h)


def settle_time(fir, t_step, final, tol):
    """From t_step to the firing after which every firing stays within tol of
    final (crossing interpolated between the last outside and the next); fir is
    [(t, value)] of the segment after the step. Returns (time or None if the
    last firing is outside, distance of the last firing from final)."""
    seg = [(t, v) for t, v in fir if t > t_step]
    if len(seg) < 2:
        raise SettleError("fewer than two firings after the step at %g s" % t_step)
    last_out = None
    for k, (_, v) in enumerate(seg):
        if abs(v - final) > tol:
            last_out = k
    err = seg[-1][1] - final
    if last_out is None:
        return 0.0, err
    if last_out == len(seg) - 1:
        return None, err
    (ta, va), (tb, vb) = seg[last_out], seg[last_out + 1]
    da, db = abs(va - final) - tol, abs(vb - final) - tol
    tc = ta + (tb - ta) * da / (da - db) if da != db else tb
    return tc - t_step, err


def read_wave(path):
    w = L.read_wrdata(path, ["ckl", "vvdd", "nand_a", "nand_b", "nor_a", "nor_b"])
    return w


# --------------------------------------------------------------------------
# runs

STALL = ("Timestep too small", "timestep too small", "simulation(s) aborted")
RESUME_RELTOL = (0.9e-4, 0.8e-4, 1.1e-4, 0.7e-4, 1.2e-4, 0.6e-4)   # one a restart, in turn
MAX_RESUMES = len(RESUME_RELTOL)


def simulate(run, env):
    """One run in its own ngspice process: ({latch: [(t, {side: A})]}, t_step, CPU s, resumes).
    A firing of the extracted latches now and then stalls the solver ('timestep
    too small ... trouble with node en', as single firings did:
    notes/latchbench-timestep-retry.md), at reltol 1e-4 as at 1e-3 and with a 1 ns
    largest step too. ngspice's resume after that abort starts the run anew from
    its operating point: it is sent with reltol nudged (RESUME_RELTOL: 0.9e-4, 0.8e-4
    and so on), so the whole run is one clean transient at the last reltol; each
    restart is counted and recorded. More than MAX_RESUMES, or a record that
    stops short, fails."""
    deck, expr = resolved_deck(run, env)
    pre, post = SEGMENTS[env["corner"]][run[0]]
    t_step = T_RISE0 + pre * PERIOD + STEP_PHASE
    t_stop = T_RISE0 + (pre + post) * PERIOD
    wfile = os.path.join(L.prepare_folder(env), "settle_%s_w.txt" % run)
    if os.path.exists(wfile):
        os.remove(wfile)
    c0 = os.times()
    sim = L.Ngspice(deck.replace("TMAX_", "%g" % TMAX), env, "settle_%s" % run)
    resumes = 0
    try:
        out = sim.send(["run"], timeout=6 * 3600, allow=STALL)
        while any(b in out for b in STALL[:2]):
            if resumes >= MAX_RESUMES:
                raise SettleError("run %s: solver stalled %d times" % (run, resumes))
            L.log("settle %s: solver stalled (%s); started again with reltol %g" % (
                run, out.strip().splitlines()[-1][:100] if out.strip() else "", RESUME_RELTOL[resumes]))
            out = sim.send(["option reltol=%g" % RESUME_RELTOL[resumes], "resume"],
                           timeout=6 * 3600, allow=STALL)
            resumes += 1
        lets = ["let %s_%s = %s" % (lt, s, expr[(lt, s)]) for lt in LATCHES for s in SIDES]
        sim.send(lets + ["wrdata %s v(xdut.ckl) v(xdut.vvdd) nand_a nand_b nor_a nor_b" % wfile,
                         "destroy all"])
    except L.LatchsimError as e:
        raise SettleError("run %s: %s" % (run, e))
    finally:
        sim.close()
        c1 = os.times()
    cpu = (c1.children_user - c0.children_user) + (c1.children_system - c0.children_system)
    w = read_wave(wfile)
    if w["time"][-1] < t_stop * (1 - 1e-9):
        raise SettleError("run %s: the record stops at %g s, not %g s" % (run, w["time"][-1], t_stop))
    w = {"time": w["time"], "ckl": w["ckl"], "vvdd": w["vvdd"],
         "nand": {"a": w["nand_a"], "b": w["nand_b"]}, "nor": {"a": w["nor_a"], "b": w["nor_b"]}}
    vv = L.value_at(w["time"], w["vvdd"], T_RISE0)
    fir = {lt: firings({"time": w["time"], "ckl": w["ckl"], "a": w[lt]["a"], "b": w[lt]["b"]}, lt, vv)
           for lt in LATCHES}
    return fir, t_step, cpu, resumes


def analyse(res, corner):
    """From {run: (firings, t_step, cpu)}: references, units, every step's settling.
    Returns the record dict (failures listed, never dropped)."""
    ref, flat = {}, {}
    for run, (fir, t_step, *_) in res.items():
        start = RUNS[run][0]
        for j, lt in enumerate(LATCHES):
            for s in SIDES:
                v, d = settled_value([(t, x[s]) for t, x in fir[lt]], t_step)
                ref[(lt, start[j], s)] = v
                flat[(lt, start[j], s)] = d
    units, failures, steps = {}, [], []
    for lt in LATCHES:
        for s, n in (("a", 127.0), ("b", 128.0)):
            u = abs(ref[(lt, 127, s)] - ref[(lt, -128, s)]) / n
            if not u > 0:
                raise SettleError("%s side %s: no change from -128 to 127" % (lt, s))
            units[(lt, s)] = u
    for (lt, code, s), d in sorted(flat.items()):
        tol = TOL * units[(lt, s)]
        if d > REF_FLAT * tol:
            failures.append("%s side %s at code %d: settled value not flat before the step "
                            "(halves of the last %d firings %.3g nA apart, against %.3g nA)" % (
                                lt.upper(), s.upper(), code, REF_FIRINGS, d * 1e9, REF_FLAT * tol * 1e9))
    for run, (fir, t_step, *_) in sorted(res.items()):
        start, final = RUNS[run]
        pre, post = SEGMENTS[corner][run[0]]
        seg_us = (T_RISE0 + (pre + post) * PERIOD - t_step) * 1e6
        for j, lt in enumerate(LATCHES):
            name = STEP_NAMES[(start[j], final[j])]
            for s in SIDES:
                tol = TOL * units[(lt, s)]
                fv = ref[(lt, final[j], s)]
                ts, err = settle_time([(t, x[s]) for t, x in fir[lt]], t_step, fv, tol)
                steps.append({"latch": lt, "step": name, "from": start[j], "to": final[j], "side": s,
                              "run": run, "us": None if ts is None else ts * 1e6, "segment_us": seg_us,
                              "final_na": fv * 1e9, "end_error_units": err / units[(lt, s)]})
                if ts is None:
                    failures.append("%s %d -> %d side %s: not settled within its %.1f us segment "
                                    "(last firing %.2f units from the final value)" % (
                                        lt.upper(), start[j], final[j], s.upper(), seg_us, err / units[(lt, s)]))
    return {"corner": corner, "steps": steps, "failures": failures,
            "units_na": {"%s_%s" % k: v * 1e9 for k, v in units.items()},
            "settled_na": {"%s_%d_%s" % k: v * 1e9 for k, v in ref.items()},
            "cpu_s": {run: r[2] for run, r in res.items()},
            "resumes": {run: r[3] for run, r in res.items() if len(r) > 3}}


def worst(steps, latch):
    """The latch's slowest step and side, or None if any of its steps did not settle."""
    mine = [s for s in steps if s["latch"] == latch]
    if not mine:
        raise SettleError("no steps of latch %s" % latch)
    if any(s["us"] is None for s in mine):
        return None
    return max(mine, key=lambda s: s["us"])


def bench():
    env = L.signoff_env()
    if env["corner"] not in SEGMENTS:
        raise SettleError("no segment lengths for corner %r (SEGMENTS)" % env["corner"])
    prepare(env)
    t0 = time.time()
    res, errors, lock = {}, {}, threading.Lock()
    queue = list(RUNS)

    def worker():
        while True:
            with lock:
                if not queue or errors:
                    return
                run = queue.pop(0)
            try:
                r = simulate(run, env)
                with lock:
                    res[run] = r
                L.log("settle %s: done, %.0f s CPU" % (run, r[2]))
            except (SettleError, L.LatchsimError) as e:
                with lock:
                    errors[run] = e
    threads = [threading.Thread(target=worker) for _ in range(JOBS)]
    for th in threads:
        th.start()
    for th in threads:
        th.join()
    if errors:
        raise SettleError("; ".join("run %s: %s" % (r, e) for r, e in sorted(errors.items())))
    rec = analyse(res, env["corner"])
    rec["wall_s"] = time.time() - t0
    rec["reltol"] = RELTOL
    rec["segments"] = SEGMENTS[env["corner"]]
    with open(os.path.join(env["dir"], "settle.json"), "w") as f:
        json.dump(rec, f, indent=1)
    for lt in LATCHES:
        mine = [s for s in rec["steps"] if s["latch"] == lt]
        for s in mine:
            if s["us"] is not None:
                print("%s_%s_%s_us = %.3f" % (lt, s["step"], s["side"], s["us"]))
        w = worst(rec["steps"], lt)
        if w is not None:
            print("%s_settle_us = %.3f" % (lt, w["us"]))
        print("%s_unit_na = %.4f" % (lt, 0.5 * (rec["units_na"][lt + "_a"] + rec["units_na"][lt + "_b"])))
    for f_ in rec["failures"]:
        print("FAILURE: %s" % f_)
    print("failures = %d" % len(rec["failures"]))
    print("cpu_s = %.0f" % sum(rec["cpu_s"].values()))


# --------------------------------------------------------------------------
# the record (docs/settling.md)

CONFIG = "signoff/settle.toml"


def git(*args):
    p = subprocess.run(["git"] + list(args), cwd=ROOT, capture_output=True, text=True)
    return p.stdout.strip() if p.returncode == 0 else "?"


def record(argv):
    ap = argparse.ArgumentParser(description="run the settle bench at each corner and write the record")
    ap.add_argument("--corners", default="tt,slow_cold,fast_hot")
    ap.add_argument("--out", default="build/settle")
    ap.add_argument("--md", default="docs/settling.md")
    ap.add_argument("--no-run", action="store_true", help="write the record from the run folders already in OUT")
    a = ap.parse_args(argv)
    corners = a.corners.split(",")
    for c in corners:
        if c not in SEGMENTS:
            sys.exit("settle: unknown corner %s" % c)
    out = os.path.join(ROOT, a.out)
    os.makedirs(out, exist_ok=True)
    runs = {}
    for c in corners:
        folder = os.path.join(out, c)
        logf = os.path.join(out, c + ".log")
        if not a.no_run:
            cmd = ["signoff", "sim", CONFIG, "settle", "--corner", c, "--out", folder]
            t0, c0 = time.time(), os.times()
            p = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True)
            c1 = os.times()
            with open(logf, "w") as f:
                f.write(" ".join(cmd) + "\n" + p.stdout + p.stderr + "exit %d\n" % p.returncode)
                f.write("wall %.0f s, cpu %.0f s\n" % (time.time() - t0, (c1.children_user - c0.children_user) +
                                                         (c1.children_system - c0.children_system)))
        runs[c] = read_run(folder, logf)
    text = render(runs, corners, a.out)
    with open(os.path.join(ROOT, a.md), "w") as f:
        f.write(text)
    print(text)
    bad = [c for c in corners if runs[c] is None or runs[c].get("missing") or runs[c]["failures"]]
    return 1 if bad else 0


def read_run(folder, logf):
    js = None
    for dirpath, _, files in os.walk(folder):
        if "settle.json" in files:
            js = os.path.join(dirpath, "settle.json")
    if js is None:
        if not os.path.exists(logf):
            return None
        with open(logf) as f:
            log = f.read()
        stalls = []
        for dirpath, _, files in os.walk(folder):
            if "command.log" in files:
                with open(os.path.join(dirpath, "command.log")) as f:
                    stalls = [ln.strip() for ln in f if "stalled" in ln or "done" in ln]
        return {"missing": True, "log": log, "stalls": stalls,
                "date": datetime.fromtimestamp(os.path.getmtime(logf), timezone.utc).strftime("%Y-%m-%d %H:%M UTC")}
    with open(js) as f:
        rec = json.load(f)
    rec["date"] = datetime.fromtimestamp(os.path.getmtime(js), timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    rec["log"] = ""
    if os.path.exists(logf):
        with open(logf) as f:
            rec["log"] = f.read()
        m = re.search(r"wall (\d+) s, cpu (\d+) s", rec["log"])
        if m:
            rec["wall_s"], rec["cpu_total_s"] = float(m.group(1)), float(m.group(2))
    return rec


STEP_ORDER = ["fs_up", "fs_down", "m1_0", "0_m1"]
STEP_TEXT = {"fs_up": "-128 -> 127", "fs_down": "127 -> -128", "m1_0": "-1 -> 0", "0_m1": "0 -> -1"}


def restart_text(n):
    """A run's restarts and the reltol its recorded transient ran at."""
    if n == 0:
        return "no restart (reltol %g)" % RELTOL
    return "%d restart%s (its record at reltol %g)" % (n, "s" if n > 1 else "", RESUME_RELTOL[n - 1])


def render(runs, corners, out):
    commit = git("rev-parse", "--short", "HEAD")
    dirty = " (with uncommitted changes)" if git("status", "--porcelain", "--untracked-files=no") else ""
    lines = ["# Trim settling (extracted)", "",
             "Generated by `make settle` (tools/settle.py record); do not edit by hand. Outside CI.",
             "Commit %s%s. The drawn core (latch_nand, latch_nor, trim_bank, capture_ddr) extracted, "
             "the other blocks schematic, as signoff/aurbit.toml configures them: every figure below is "
             "labelled extracted." % (commit, dirty), "",
             "Definition (architecture, Conventions, Trim settling): time from the trim word's edge until "
             "each pull-down's current (XMPDA, XMPDB of latch_nand and latch_nor) is within 1 %% of one unit "
             "of its final value, in the whole macro clocked at 10 MHz (its own bias and VBN, latch_nand's "
             "cascode on VC). Both words step at once, at one 200 ps edge 25 ns after a clock rise. The current is what a firing sees: its mean over the "
             "first %.0f ns after that latch's own firing edge (CKL through half of VVDD), one value a "
             "firing. The final value is the settled value (mean of the last %d firings before its step, "
             "checked flat) of the run that starts, from its operating point and clocked %d periods, at the "
             "step's final codes; one unit is that settled value's change from "
             "-128 to 127 over 127 (side A) or 128 (side B). A step whose last firing is outside the band is "
             "a failure. Runs (both words at once): r1 (NAND, NOR) (127, 0) -> (-128, -1), r2 (0, 127) -> "
             "(-1, -128), t1 (-128, -1) -> (127, 0), t2 (-1, -128) -> (0, 127). Solver: %s. The PMIC's "
             "load flip-flops of the macro bench are left out (20 fF of wire on each output stays)." % (
                 WINDOW * 1e9, REF_FIRINGS, SEGMENTS["tt"]["r"][0], RELTOL_NOTE), ""]
    for c in corners:
        r = runs[c]
        lines.append("## %s" % c)
        lines.append("")
        if r is None:
            lines += ["Not run: no log under %s (FAILURE)." % out, ""]
            continue
        if r.get("missing"):
            lines += ["Run FAILED (%s), no figures: `signoff sim %s settle --corner %s` said:" % (r["date"], CONFIG, c),
                      ""] + ["    " + ln for ln in r["log"].strip().splitlines()] + [""]
            if r["stalls"]:
                lines += ["The bench's own log:", ""] + ["    " + ln for ln in r["stalls"]] + [""]
            continue
        lines.append("Run: `signoff sim %s settle --corner %s`, %s; wall %.0f s, ngspice CPU %.0f s "
                     "(runs %s); segments after the step: %s periods (r runs), %s (t runs)." % (
                         CONFIG, c, r["date"], r.get("wall_s", 0), sum(r["cpu_s"].values()),
                         ", ".join("%s %.0f s, %s" % (k, v, restart_text(r.get("resumes", {}).get(k, 0)))
                                   for k, v in sorted(r["cpu_s"].items())),
                         r["segments"]["r"][1], r["segments"]["t"][1]))
        lines.append("")
        lines.append("| latch | step | side A (us) | side B (us) | final A / B (nA) | segment (us) |")
        lines.append("|---|---|---|---|---|---|")
        for lt in LATCHES:
            for st in STEP_ORDER:
                row = {s["side"]: s for s in r["steps"] if s["latch"] == lt and s["step"] == st}
                if not row:
                    continue

                def fig(s):
                    if s["us"] is None:
                        return "not settled (%.2f units off at the end): FAILURE" % s["end_error_units"]
                    return "%.2f" % s["us"]
                lines.append("| %s | %s | %s | %s | %.2f / %.2f | %.1f |" % (
                    lt.upper(), STEP_TEXT[st], fig(row["a"]), fig(row["b"]), row["a"]["final_na"],
                    row["b"]["final_na"], row["a"]["segment_us"]))
        lines.append("")
        lines.append("One unit: NAND A %.3f, B %.3f nA; NOR A %.3f, B %.3f nA (extracted)." % (
            r["units_na"]["nand_a"], r["units_na"]["nand_b"], r["units_na"]["nor_a"], r["units_na"]["nor_b"]))
        for lt in LATCHES:
            w = worst(r["steps"], lt)
            lines.append("Worst of %s: %s." % (lt.upper(), "not settled (a failure below)" if w is None else
                                               "%.2f us, %s side %s" % (w["us"], STEP_TEXT[w["step"]],
                                                                       w["side"].upper())))
        lines.append("")
        lines.append("Failures: %s" % ("none" if not r["failures"] else ""))
        for f_ in r["failures"]:
            lines.append("- %s" % f_)
        lines.append("")
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) >= 1 and argv[0] == "record":
        return record(argv[1:])
    if len(argv) == 1 and argv[0] == "bench":
        try:
            bench()
        except (SettleError, L.LatchsimError) as e:
            print("ERROR: %s" % e, flush=True)
            return 1
        return 0
    print(__doc__, file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
