"""Command bench biasstate: the trim bank's bias state in the macro bench's circuit
and in the command benches' circuit (design review R31, R36; architecture,
Conventions, Bias state). Outside CI: signoff/dev_biasstate.toml, `make biasstate`.

At one corner, for each code c in CODES (code 0 and the nominal flip pair -1/0:
net trim is c + 0.5 units, so without mismatch the pair is -1/0):
  macro   the circuit of benches/macro.sp (clock through the kit's buffer, outputs
          on the kit's flip-flops, every trim pin through 1 kohm, its .nodeset and
          options) with both trim words static at c; a transient of TSTOP from its
          operating point, every node then clocked at 10 MHz. Sampled LEAD before
          each latch's firing edge at the CLK pin (latch_nand: the rise, latch_nor:
          the fall) in the last period, and DRIFT_BACK earlier: the difference is
          printed as the drift (how far from settled the macro still is).
  firing  latchsim's firing deck (tools/latchsim.py tran_deck) at c: the operating
          point each firing of flip, trim_step, memory and decision starts from
          (CK in its reset state; warm-started at code 0 as latchsim.Latch is).
  saddle  latchsim's saddle deck (dc_deck) at c, X and Y joined (R_JOIN), as the DC
          shape and .noise of flip and trim_step solve it.
Quantities: VC (the bank's V(VC)), the unit current (XMUBP's drain current over
its UB_UNITS units, as trim_step computes it), each pull-down's current (the
latch's XMPDA, XMPDB), the bank's mirror inputs (XMDA, XMDB), GA, GB, VBN, VVDD.
latch_nor's pull-downs carry nothing in its reset state (outputs at VSS) in
either circuit; its pull-downs are compared through the mirror inputs, which
carry the current the pull-downs copy.

Prints 'bs_<latch>_<circuit>_c<code>_<quantity> = value' for every value (m for a
minus sign in the code), the macro's drifts 'bs_<latch>_macro_c<code>_drift_<q>',
and per latch the worst deviation of the latchsim states from the macro over the
codes and states: bs_<latch>_dev_iunit_pct, bs_<latch>_dev_ipd_pct (pull-downs,
or for latch_nor the mirror inputs), bs_<latch>_dev_vc_mv, signed, the largest
in magnitude (criterion: 1 %, 1 %, 10 mV).

    python3 tools/biasstate.py --table RUNDIR   the table (markdown) from the run
        folder of `signoff sim signoff/dev_biasstate.toml biasstate --out RUNDIR`
"""
import argparse
import glob
import os
import re
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import latchsim as L  # noqa: E402
import deckrun  # noqa: E402

CODES = [0, -1]
UB_UNITS = 16          # XMUBP's units (cells/trim_bank.spice, m=16), as trim_step.UB_UNITS
PERIOD = 100e-9        # benches/macro.sp: CLK rises at 20 ns + k * 100 ns, falls at 70 ns + k * 100 ns
EDGE_RISE = 20e-9
EDGE_FALL = 70e-9
LEAD = 1e-9            # sample this long before the pin edge (the clock buffer's first
                       # stage has not moved yet: VVDD and VBN still quiet)
TSTOP = 3.0e-6 + 75e-9  # 30 periods from the operating point (R36: tens of microseconds
                        # after a full-scale step; at a fixed code the macro starts from
                        # its own operating point and the clocked state is reached within
                        # about a microsecond, the drift says how close)
DRIFT_BACK = 1e-6
RETRY_TMAX = (0.05e-9,)  # largest step of a macro transient run again after 'timestep too
                         # small' (slow_cold, code -1: stopped with the default step)
LIMITS = {"iunit": 1.0, "ipd": 1.0, "vc": 10.0}   # %, %, mV (architecture, Bias state)
FLOOR_UNITS = 0.1      # a pull-down's (mirror input's) deviation is taken in % of its macro
                       # current, or of a tenth of one unit where it carries less: a side
                       # whose units are all off carries leakage only (a few pA), and 1 % of
                       # that is not a bias state (slow_cold, code 0: XMPDB 6.3 pA in the
                       # macro, 7.7 pA in latchsim's firing state, 22 % of itself, 0.09 %
                       # of a unit)
QUANT = ["vc", "iunit", "ipda", "ipdb", "imda", "imdb", "ga", "gb", "vbn", "vvdd"]

MACRO_NODES = {"nand": {"vc": "xdut.vcn", "ga": "xdut.gan", "gb": "xdut.gbn", "bank": "xdut.xbkn",
                        "latch": "xdut.xlnand", "cell": "latch_nand"},
               "nor": {"vc": "xdut.vcr", "ga": "xdut.gar", "gb": "xdut.gbr", "bank": "xdut.xbkr",
                       "latch": "xdut.xlnor", "cell": "latch_nor"}}


def code_tag(code):
    return ("m%d" % -code) if code < 0 else "%d" % code


# --------------------------------------------------------------------------
# the macro bench's circuit

def macro_deck(macro_text, code):
    """benches/macro.sp's circuit with both trim words static at code: its trim
    sources (VUP, VDN, .param sw) and pin resistors RN*, RR* replaced by one
    source and 1 kohm per pin, its analysis and .control dropped; the device probes
    are @n...[ids] names for deckrun.resolve."""
    keep = []
    for ln in macro_text.splitlines():
        s = ln.strip().lower()
        if s.startswith(".save") or s.startswith(".tran") or s.startswith(".control"):
            break
        if re.match(r"^(vup|vdn|rn\d|rr\d)\b", s) or s.startswith(".param sw"):
            continue
        keep.append(ln)
    if not any(k.lower().startswith("xdut ") for k in keep):
        raise L.LatchsimError("benches/macro.sp: no XDUT line before its .save")
    bits = L.code_bits(code)
    trim = ["* biasstate: both trim words static at code %d, each pin through 1 kohm" % code]
    for j, b in enumerate(bits):
        k = 7 - j
        for side, pin in (("N", "TN%d" % k), ("R", "TR%d" % k)):
            trim.append("VB%s%d B%s%d 0 {%d*vdd}" % (side, k, side, k, b))
            trim.append("RB%s%d B%s%d %s 1k" % (side, k, side, k, pin))
    probes_ = []
    for latch, n in MACRO_NODES.items():
        probes_ += ["@n.%s.xmubp.nsg13_lv_pmos[ids]" % n["bank"],
                    "@n.%s.xmda.nsg13_lv_nmos[ids]" % n["bank"],
                    "@n.%s.xmdb.nsg13_lv_nmos[ids]" % n["bank"],
                    "@n.%s.xmpda.nsg13_lv_nmos[ids]" % n["latch"],
                    "@n.%s.xmpdb.nsg13_lv_nmos[ids]" % n["latch"]]
    nodes = ["v(xdut.vvdd)", "v(xdut.vbn)"] + ["v(%s)" % n[q] for n in MACRO_NODES.values()
                                               for q in ("vc", "ga", "gb")]
    return "\n".join(keep + trim) + """
.save %s %s
.tran 0.1n %.9g
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
linearize %s %s
wrdata biasstate_macro.txt %s %s
.endc
.end
""" % ((" ".join(nodes), " ".join(probes_), TSTOP) + (" ".join(nodes), " ".join(probes_)) * 2), probes_


def sample_times(tstop=TSTOP, lead=LEAD, back=DRIFT_BACK):
    """{latch: (t_last, t_back)}: LEAD before the last firing edge at the pin before
    tstop, and the same edge DRIFT_BACK earlier."""
    out = {}
    for latch, e in (("nand", EDGE_RISE), ("nor", EDGE_FALL)):
        k = int((tstop - e) / PERIOD)
        t = e + k * PERIOD - lead
        if t - back < 0:
            raise L.LatchsimError("transient of %g s too short for the drift" % tstop)
        out[latch] = (t, t - back)
    return out


def probe_sum(wave, vectors, t):
    """Sum of the drain currents of the devices standing for one probe (their
    absolute value: drain currents of one sign in these devices)."""
    return sum(abs(L.value_at(wave["time"], wave[v.lower()], t)) for v, _ in vectors)


def macro_values(wave, found, latch, t):
    n = MACRO_NODES[latch]
    tm = wave["time"]

    def v(node):
        return L.value_at(tm, wave["v(%s)" % node], t)

    def i(dev, path):
        key = "@n.%s.%s.nsg13_lv_%s[ids]" % (path, dev, "pmos" if dev == "xmubp" else "nmos")
        if key not in found:
            raise L.LatchsimError("no probe %s" % key)
        return probe_sum(wave, found[key], t)
    return {"vc": v(n["vc"]), "ga": v(n["ga"]), "gb": v(n["gb"]), "vbn": v("xdut.vbn"),
            "vvdd": v("xdut.vvdd"), "iunit": i("xmubp", n["bank"]) / UB_UNITS,
            "imda": i("xmda", n["bank"]), "imdb": i("xmdb", n["bank"]),
            "ipda": i("xmpda", n["latch"]), "ipdb": i("xmpdb", n["latch"])}


def run_macro(env, code):
    folder = L.prepare_folder(env)
    with open(os.path.join(ROOT, "benches", "macro.sp")) as f:
        text, probes_ = macro_deck(f.read(), code)
    with open(env["netlist"]) as f:
        netlist = f.read()
    text, found = deckrun.resolve(text, netlist)
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), deckrun.STDCELL)
    for old, new in ((".include cells/aurbit.spice", ".include %s\n.include %s\n.include %s" % (
            L.HEADER_COPY, L.NETLIST_COPY, os.path.join(ROOT, "cells", "aurbit.spice"))),
                     (".include sg13g2_stdcell.spice", ".include %s" % kit)):
        if old not in text:
            raise L.LatchsimError("benches/macro.sp has no line %r" % old)
        text = text.replace(old, new)
    name = "biasstate_macro_c%s" % code_tag(code)
    with open(os.path.join(folder, name + ".sp"), "w") as f:
        f.write(text)
    wfile = os.path.join(folder, "biasstate_macro.txt")
    if os.path.exists(wfile):
        os.remove(wfile)
    for tmax in (None,) + RETRY_TMAX:
        if tmax is not None:
            L.log("biasstate: macro deck at code %d: timestep too small; again with a %g s "
                  "largest step" % (code, tmax))
            with open(os.path.join(folder, name + ".sp"), "w") as f:
                f.write(text.replace(".tran 0.1n %.9g\n" % TSTOP,
                                     ".tran 0.1n %.9g 0 %g\n" % (TSTOP, tmax)))
        p = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=folder, capture_output=True,
                           text=True, env=dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1"))
        with open(os.path.join(folder, name + ".log"), "w") as f:
            f.write(p.stdout + p.stderr)
        bad = L.ngspice_problems(p.stdout + p.stderr)
        if not any("imestep too small" in b for b in bad):
            break
    if p.returncode != 0 or bad:
        raise L.LatchsimError("macro deck at code %d: exit %d, %s (see %s.log)" % (
            code, p.returncode, ", ".join(bad) or "no message", name))
    with open(wfile) as f:
        head = f.readline().split()
    wave = L.read_wrdata(wfile, [h.lower() for h in head[1:]])
    if wave["time"][-1] < TSTOP * (1 - 1e-6):
        raise L.LatchsimError("macro deck at code %d stopped at %g s" % (code, wave["time"][-1]))
    out = {}
    for latch, (t1, t0) in sample_times().items():
        last, back = macro_values(wave, found, latch, t1), macro_values(wave, found, latch, t0)
        out[latch] = (last, {q: last[q] - back[q] for q in last})
    return out


# --------------------------------------------------------------------------
# the command benches' circuit (tools/latchsim.py)

def latchsim_lines(latch, env):
    cell = L.latch_info(latch)["cell"]
    return {"iunit": L.device_current(env, "trim_bank", "xmubp", "xbk"),
            "imda": L.device_current(env, "trim_bank", "xmda", "xbk"),
            "imdb": L.device_current(env, "trim_bank", "xmdb", "xbk"),
            "ipda": L.device_current(env, cell, "xmpda", "xl"),
            "ipdb": L.device_current(env, cell, "xmpdb", "xl")}


def read_state(sim, latch, env, setup):
    exprs = latchsim_lines(latch, env)
    names = ["v(vc)", "v(ga)", "v(gb)", "v(vbn)", "v(vvdd)"] + ["bs_%s" % k for k in exprs]
    out = sim.send(setup + ["save all", "op"] + ["let bs_%s = %s" % (k, e) for k, e in exprs.items()] +
                   ["print %s" % " ".join(names), "destroy all"], allow=("singular matrix",))
    v = L.parse_print(out, names)
    r = {"vc": v["v(vc)"], "ga": v["v(ga)"], "gb": v["v(gb)"], "vbn": v["v(vbn)"], "vvdd": v["v(vvdd)"]}
    for k in exprs:
        r[k] = abs(v["bs_%s" % k])
    r["iunit"] /= UB_UNITS
    return r


def run_latchsim(latch, env, codes):
    out = {}
    lat = L.Latch(latch, env, tag="_bs")
    try:
        for c in codes:
            out[("firing", c)] = read_state(lat.sim, latch, env, L.source_alters(c, 0.0, env["vdd"]))
    finally:
        lat.close()
    sad = L.Saddle(latch, env, tag="_bs")
    try:
        for c in codes:
            sad.dc_injection(c)              # warm start and the joined circuit, as the benches
            out[("saddle", c)] = read_state(sad.sim, latch, env, sad.code_alters(c))
    finally:
        sad.close()
    return out


# --------------------------------------------------------------------------
# comparison

def deviations(macro, other, latch):
    """Signed deviations of `other` from `macro` (two value dicts of one latch and
    code): unit current (%), pull-downs (%, latch_nor: mirror inputs; of the macro's
    current, or of FLOOR_UNITS of the macro's unit current where that is larger),
    VC (mV)."""
    pd = ("ipda", "ipdb") if latch == "nand" else ("imda", "imdb")
    for k in ("iunit", "vc") + pd:
        if k not in macro or k not in other:
            raise L.LatchsimError("missing value %s" % k)
    out = {"vc": (other["vc"] - macro["vc"]) * 1e3}
    if not macro["iunit"] > 0:
        raise L.LatchsimError("macro value iunit is %r: no deviation in %%" % macro["iunit"])
    for name, keys in (("iunit", ("iunit",)), ("ipd", pd)):
        worst = None
        for k in keys:
            ref = macro[k] if k == "iunit" else max(abs(macro[k]), FLOOR_UNITS * macro["iunit"])
            d = (other[k] - macro[k]) / ref * 100.0
            if worst is None or abs(d) > abs(worst):
                worst = d
        out[name] = worst
    return out


def worst(devs):
    """The largest-magnitude value of each deviation over a list of deviations dicts."""
    if not devs:
        raise L.LatchsimError("no deviations")
    return {k: max((d[k] for d in devs), key=abs) for k in devs[0]}


def passes(dev):
    return all(abs(dev[k]) <= LIMITS[k] for k in LIMITS)


def fmt_line(name, x):
    return "%s = %.6g" % (name, x)


def bench(codes=CODES):
    env = L.signoff_env()
    t0 = time.time()
    lines = []
    macro = {}
    for c in codes:
        r = run_macro(env, c)
        for latch, (vals, drift) in r.items():
            macro[(latch, c)] = vals
            for q in QUANT:
                x = vals[q] * (1e9 if q.startswith("i") else 1.0)
                lines.append(fmt_line("bs_%s_macro_c%s_%s" % (latch, code_tag(c), q), x))
                dx = drift[q] * (1e9 if q.startswith("i") else 1.0)
                lines.append(fmt_line("bs_%s_macro_c%s_drift_%s" % (latch, code_tag(c), q), dx))
        L.log("biasstate: macro at code %d done (%.0f s)" % (c, time.time() - t0))
    for latch in ("nand", "nor"):
        ls = run_latchsim(latch, env, codes)
        devs = []
        for (state, c), vals in sorted(ls.items()):
            for q in QUANT:
                x = vals[q] * (1e9 if q.startswith("i") else 1.0)
                lines.append(fmt_line("bs_%s_%s_c%s_%s" % (latch, state, code_tag(c), q), x))
            devs.append(deviations(macro[(latch, c)], vals, latch))
        w = worst(devs)
        lines += [fmt_line("bs_%s_dev_iunit_pct" % latch, w["iunit"]),
                  fmt_line("bs_%s_dev_ipd_pct" % latch, w["ipd"]),
                  fmt_line("bs_%s_dev_vc_mv" % latch, w["vc"]),
                  fmt_line("bs_%s_pass" % latch, 1 if passes(w) else 0)]
    for ln in lines:
        print(ln, flush=True)


# --------------------------------------------------------------------------
# the table

def parse_figures(text):
    """{name: value} of the 'bs_... = number' lines; a garbled value fails."""
    out = {}
    for m in re.finditer(r"^(bs_[a-z0-9_]+)\s*=\s*(\S+)\s*$", text, re.M):
        try:
            out[m.group(1)] = float(m.group(2))
        except ValueError:
            raise L.LatchsimError("garbled figure %s = %r" % (m.group(1), m.group(2)))
    return out


# (heading, quantity, scale from the SI value, format)
COLS = [("VC (V)", "vc", 1.0, "%.4f"), ("unit (nA)", "iunit", 1e9, "%.3f"),
        ("XMPDA (nA)", "ipda", 1e9, "%.3f"), ("XMPDB (nA)", "ipdb", 1e9, "%.3f"),
        ("XMDA (nA)", "imda", 1e9, "%.3f"), ("XMDB (nA)", "imdb", 1e9, "%.3f"),
        ("GA (mV)", "ga", 1e3, "%.2f"), ("GB (mV)", "gb", 1e3, "%.2f"),
        ("VBN (mV)", "vbn", 1e3, "%.2f"), ("VVDD (V)", "vvdd", 1.0, "%.4f")]


def table(figs, corner, codes=CODES):
    """Markdown rows of one corner from its figures."""
    out = ["| latch | code | circuit, state | " + " | ".join(c[0] for c in COLS) +
           " | dev. unit (%) | dev. pull-down (%) | dev. VC (mV) |",
           "|" + "---|" * (len(COLS) + 6)]
    for latch in ("nand", "nor"):
        for c in codes:
            ref = None
            for state in ("macro", "firing", "saddle"):
                vals = {}
                for _, q, _s, _f in COLS:
                    key = "bs_%s_%s_c%s_%s" % (latch, state, code_tag(c), q)
                    if key not in figs:
                        raise L.LatchsimError("%s: no figure %s" % (corner, key))
                    vals[q] = figs[key] * (1e-9 if q.startswith("i") else 1.0)
                if state == "macro":
                    ref = vals
                    drift = {}
                    for q in QUANT:
                        key = "bs_%s_macro_c%s_drift_%s" % (latch, code_tag(c), q)
                        if key not in figs:
                            raise L.LatchsimError("%s: no figure %s" % (corner, key))
                        drift[q] = figs[key] * (1e-9 if q.startswith("i") else 1.0)
                    d = deviations(vals, {q: vals[q] + drift[q] for q in QUANT}, latch)
                    dev = ["drift %+.2f" % d["iunit"], "drift %+.2f" % d["ipd"],
                           "drift %+.2f" % d["vc"]]
                else:
                    d = deviations(ref, vals, latch)
                    dev = ["%+.2f" % d["iunit"], "%+.2f" % d["ipd"], "%+.2f" % d["vc"]]
                cells = []
                for _, q, scale, f in COLS:
                    cells.append(f % (vals[q] * scale))
                label = {"macro": "macro, settled", "firing": "latchsim, firing",
                         "saddle": "latchsim, saddle"}[state]
                out.append("| %s | %d | %s | %s | %s |" % (latch, c, label, " | ".join(cells),
                                                           " | ".join(dev)))
    return out


def run_tables(rundirs):
    """{corner: figures} from signoff sim run folders of bench biasstate (a corner
    found in two folders fails)."""
    found = {}
    for rundir in ([rundirs] if isinstance(rundirs, str) else rundirs):
        paths = sorted(glob.glob(os.path.join(rundir, "spec", "biasstate", "*", "command.log")))
        if not paths:
            raise L.LatchsimError("no biasstate run logs under %s" % rundir)
        for path in paths:
            corner = os.path.basename(os.path.dirname(path))
            if corner in found:
                raise L.LatchsimError("corner %s in two run folders" % corner)
            with open(path) as f:
                text = f.read()
            figs = parse_figures(text)
            if not figs:
                err = re.findall(r"^ERROR: .*$", text, re.M)
                figs = {"error": err[-1] if err else "no figures in %s" % path}
            found[corner] = figs
    return found


def table_header(rundirs, corners, run_commit=None):
    """The generated file's head: what made it, from which run and commit
    (run_commit: the commit the run folders were made on, where it is not the
    checkout's own)."""
    try:
        commit = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT,
                                capture_output=True, text=True).stdout.strip() or "unknown"
    except OSError:
        commit = "unknown"
    if run_commit and run_commit != commit:
        commit = "%s (the table rendered on %s)" % (run_commit, commit)
    return """# The trim bank's bias state (design review R31, R36)

Generated by `python3 tools/biasstate.py --table %s` from the run folder of
`signoff sim signoff/dev_biasstate.toml biasstate --corner %s` (`make biasstate`)
on commit %s; do not edit by hand. The drawn core (latch_nand, latch_nor,
trim_bank, capture_ddr) is simulated extracted (capacitance only), the other
blocks as schematics: the figures are extracted. No mismatch.

Circuits and states (tools/biasstate.py):
- macro, settled: the macro bench's circuit (benches/macro.sp) with both trim
  words static at the code, 30 periods at 10 MHz from its operating point,
  sampled 1 ns before the latch's firing edge at the CLK pin in the last period.
- latchsim, firing: the operating point every firing of flip, trim_step, memory
  and decision starts from (tools/latchsim.py, CK in reset).
- latchsim, saddle: the joined operating point of the DC shape and .noise (CK
  firing, X = Y).
unit: XMUBP's current over its 16 units. latch_nor's pull-downs (XMPDA, XMPDB)
carry nothing in its reset state (outputs at VSS): its pull-down deviation is
taken on the bank's mirror inputs XMDA, XMDB, whose current they copy.
Deviations are from the macro's value at the same code and corner; the macro's
own rows give its drift over the last microsecond (how far from settled it
still is) in the same units; criterion
(architecture, Conventions, Bias state): unit and pull-down currents within 1 %%,
VC within 10 mV.""" % (" ".join(rundirs), ",".join(corners), commit)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--table", metavar="RUNDIR", nargs="+",
                    help="print the markdown table of run folders")
    ap.add_argument("--run-commit", metavar="COMMIT",
                    help="with --table: the commit the run folders were made on, if not this one")
    a = ap.parse_args(argv)
    if a.table:
        figs = run_tables(a.table)
        print(table_header(a.table, sorted(figs), a.run_commit))
        failed = False
        for corner in sorted(figs):
            print("\n### %s\n" % corner)
            if "error" in figs[corner]:
                print("Not measured: the run stopped (%s)." % figs[corner]["error"])
                failed = True
                continue
            print("\n".join(table(figs[corner], corner)))
        if failed:
            sys.exit(1)
        return
    L.main_wrapper(bench)


if __name__ == "__main__":
    main()
