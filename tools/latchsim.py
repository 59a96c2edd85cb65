"""latchsim: fire one Aurbit latch on transistors and classify its decision.

Shared by the command benches flip, trim_step and decision (tools/flip.py,
tools/trim_step.py, tools/decision.py). Standard library only.

The test circuit (one deck per search, run in $SIGNOFF_DIR):
  $SIGNOFF_HEADER, then $SIGNOFF_NETLIST, then cells/aurbit.spice (ngspice keeps
  a subcircuit's first definition, so the configured leaves are simulated);
  the real header (EN high through 1 kohm), bias, clkbuf, one trim_decode and
  ONE latch (nand or nor) on VVDD. CK comes from a PULSE source with 100 ps
  edges through 2 kohm into clkbuf; the latch gets CKL. D is loaded like
  capture_ddr's input (3 fF) plus its estimated wire (3 fF); CKL, VBN/VBP, GA
  and GB carry the parent's estimated wire loads (cells/aurbit.spice); X and Y
  carry nothing more (their wiring is inside the drawn latch's extraction). The trim
  word comes from static sources through 1 kohm each.
  Injection (bench stimulus at the test ports X, Y, design-review R3): a
  differential current i, i/2 drawn out of one node and i/2 driven into the
  other. Sign: positive i favours D = 1, like a positive trim code:
    latch_nand: i/2 out of X, i/2 into Y (X pulled down first -> D = 1)
    latch_nor : i/2 into X, i/2 out of Y (X pulled up first -> D = 1)
  The balance injection of a code is the i at which the firing flips; it falls
  as the code rises (a higher code already favours 1).
  The injection flows in the firing phase only, gated by the latch's own clock
  CKL (v(ckl)/VVDD for the NAND, 1 - v(ckl)/VVDD for the NOR, clamped to 0..1),
  like the trim: latch_nand steers its trim current to VVDD in reset (R22, R23)
  and latch_nor's pull-downs carry nothing at 0 V. An injection left on in reset
  pulled X and Y apart by its drop over the reset devices (a few mV at 0.7 uA)
  before the edge, a head start no trim unit has: the NAND's transient balances
  came out 0.76 of the trim's DC step instead of 0.93
  (notes/latchbench-injection-gated.md).

A firing: the operating point is solved with CK in its reset state (each trial
from its own operating point: the sources set by alter, then run; a code is never stepped
inside one transient, since VBN/VBP need about 1 us to recover from the
switched units' gate charge; .tran solves the operating point at the new
code each time), the firing edge comes at TFIRE at the CK pin, and
D is read at the capture time TFIRE + HALF, the opposite CK edge at the pin
(capture_ddr samples on CKC, which leads CKL: the pin edge is the earlier,
stricter time). D below 10 % of VVDD is 0, above 90 % is 1, between is
undecided, which fails the run (LatchsimError).
"""

import bisect
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import threading
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import probes  # noqa: E402

TFIRE = 2e-9        # firing edge at the CK pin (reset state before it)
HALF = 50e-9        # half period at 10 MHz: the capture edge comes this much later
EDGE = 100e-12      # CK pin edges
TSTEP = 0.2e-9      # .tran step, the firings' largest step: at 0.5 ns the extracted latch_nor
                    # decided about three codes off at slow_cold (flip pair -4/-3 against -1/0
                    # at 0.2, 0.1, 0.05 and 0.01 ns; notes/latchbench-step-extracted.md)
# largest steps of a firing retried after 'timestep too small', in turn: one
# finer step was not always enough (trim_step at tt, latch_nor, code 64 near
# -1.2 uA, and 3 of 90 flip seeds of latch_nand failed twice)
RETRY_TMAX = (0.1e-9, 0.05e-9, 0.02e-9)
NUDGE = 0.1e-9      # A: a search's firing that fails on 'timestep too small' on
                    # every retry above is fired once more with this much
                    # more injection (Nudged; flip at fast_hot, NAND, code 0,
                    # -313.7 nA: both failed at 3.21 ns, 'trouble with node en').
                    # 0.1 nA lies far inside the few-nA band where a firing decides
                    # non-monotonically, so the search reads it as the asked one
LOW, HIGH = 0.1, 0.9  # classification thresholds, fraction of VVDD
T_SHORT = TFIRE + 15e-9  # a firing is first simulated to here (13 ns after the edge; the
                         # slowest firings the benches time take about 8 ns)...
RESOLVED = 0.9           # ...and read there when D is past LOW or HIGH and X, Y lie this
                         # fraction of VVDD apart: after the edge CK and the injection are
                         # static, so a resolved latch holds its state to the capture edge
                         # (Latch.fire). Any other firing runs on to the capture edge.
CODE_MIN, CODE_MAX = -128, 127

LATCHES = {
    "nand": {"cell": "latch_nand", "bias": "VBN", "fire": "rise",
             # (node the i/2 leaves, node it enters): out of X, into Y
             "inj": ("X", "Y")},
    "nor": {"cell": "latch_nor", "bias": "VBP", "fire": "fall",
            # out of Y, into X
            "inj": ("Y", "X")},
}


class LatchsimError(Exception):
    """A simulation failed, a firing was undecided, or an input is missing."""


def log(msg):
    print(msg, file=sys.stderr, flush=True)


# --------------------------------------------------------------------------
# inputs

def signoff_env(environ=None):
    """The signoff variables a command bench needs; a clear error if any is missing."""
    environ = os.environ if environ is None else environ
    need = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"]
    missing = [k for k in need if not environ.get(k)]
    if missing:
        raise LatchsimError("missing environment variable(s) %s: run this bench "
                            "through signoff (signoff sim CONFIG BENCH)" % ", ".join(missing))
    for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.path.isfile(environ[k]):
            raise LatchsimError("%s=%s is not a file" % (k, environ[k]))
    if not os.path.isdir(environ["SIGNOFF_DIR"]):
        raise LatchsimError("SIGNOFF_DIR=%s is not a folder" % environ["SIGNOFF_DIR"])
    try:
        vdd = float(environ["SIGNOFF_VDD"])
    except ValueError:
        raise LatchsimError("SIGNOFF_VDD=%r is not a number" % environ["SIGNOFF_VDD"])
    if not 0.5 < vdd < 2.0:
        raise LatchsimError("SIGNOFF_VDD=%g V is outside 0.5..2 V" % vdd)
    return {"header": environ["SIGNOFF_HEADER"], "netlist": environ["SIGNOFF_NETLIST"],
            "dir": environ["SIGNOFF_DIR"], "vdd": vdd,
            "corner": environ.get("SIGNOFF_CORNER", "?"),
            "seed": environ.get("SIGNOFF_SEED", "")}


def latch_info(latch):
    if latch not in LATCHES:
        raise LatchsimError("unknown latch %r (nand or nor)" % (latch,))
    return LATCHES[latch]


def code_bits(code):
    """Two's complement trim word of code as bits T7..T0 (index 0 is T7)."""
    if isinstance(code, bool) or not isinstance(code, int):
        raise LatchsimError("trim code %r is not an integer" % (code,))
    if not CODE_MIN <= code <= CODE_MAX:
        raise LatchsimError("trim code %d outside %d..%d" % (code, CODE_MIN, CODE_MAX))
    word = code & 0xFF
    return [(word >> (7 - j)) & 1 for j in range(8)]


# --------------------------------------------------------------------------
# decks

# Copies of $SIGNOFF_HEADER and $SIGNOFF_NETLIST beside the deck (see Ngspice):
# ngspice resolved cells/aurbit.spice's '.include header.spice' to the
# header.spice (signoff's models) in the folder of the first included file,
# so the deck must not include files from $SIGNOFF_DIR directly.
HEADER_COPY = "signoff_header.spice"
NETLIST_COPY = "signoff_cells.spice"


def _circuit(latch, env, ck_line, title, trim_sources=None):
    """trim_sources {k: source line of bit k}, if given, replaces the static
    source of each trim bit (VTk TSk 0 ...); the 1 kohm to the pin stays."""
    info = latch_info(latch)
    src_out, src_in = info["inj"]
    trim_sources = trim_sources or {}
    trim = "\n".join("%s\nRT%d TS%d T%d 1k" % (
        trim_sources.get(k, "VT%d TS%d 0 {b%d*vdd}" % (k, k, k)), k, k, k)
        for k in range(7, -1, -1))
    bits = " ".join("b%d=0" % k for k in range(7, -1, -1))
    tports = " ".join("T%d" % k for k in range(7, -1, -1))
    aports = " ".join("A%d" % k for k in range(6, -1, -1))
    bports = " ".join("B%d" % k for k in range(7, -1, -1))
    g = "max(0, min(1, v(ckl) / %g))" % env["vdd"]
    gate = g if info["fire"] == "rise" else "(1 - %s)" % g
    return f"""* {title}
* written by tools/latchsim.py: one {info['cell']} with the real header, bias,
* clkbuf and trim_decode; injection i/2 out of {src_out}, i/2 into {src_in} (i > 0 favours D = 1)
.include {HEADER_COPY}
.include {NETLIST_COPY}
.include {os.path.join(ROOT, 'cells', 'aurbit.spice')}
.param {bits} inj=0
VDD VDD 0 {{vdd}}
VEN ENS 0 {{vdd}}
REN ENS EN 1k
XHDR EN VDD VVDD 0 header
XBIAS VBN VBP VVDD 0 bias
{ck_line}
RCK CKS CK 2k
XCKB CK CKL CKC VVDD 0 clkbuf
{trim}
XDEC {tports} {aports} {bports} VVDD 0 trim_decode
XBK VBN VC {aports} {bports} GA GB VVDD 0 trim_bank
XL CKL {info['bias']} {'VC ' if latch == 'nand' else ''}GA GB X Y D VVDD 0 {info['cell']}
* D: capture_ddr input (~3 fF) and its estimated wire (3 fF)
CD D 0 6f
* the parent's estimated wire loads (cells/aurbit.spice)
CWCKL CKL 0 9f
CWCKC CKC 0 4.5f
CWBIAS {info['bias']} 0 12f
CWGA GA 0 3f
CWGB GB 0 3f
* bench stimulus: differential injection at the test ports
* in the firing phase only (gate g from CKL, see latchsim)
VINJO INJO 0 {{inj/2}}
VINJI INJI 0 {{inj/2}}
BINJO {src_out} 0 I = v(injo) * {gate}
BINJI 0 {src_in} I = v(inji) * {gate}
"""


def nodeset_lines(nodeset, what):
    return ("* start of every operating point: all nodes of %s\n.nodeset " % what +
            "\n+ ".join("v(%s)=%.9g" % (n, v) for n, v in sorted(nodeset.items())) + "\n")


RELTOL = 1e-4       # firing transients (flip, decision)
RELTOL_FINE = 1e-6  # firings whose balance must resolve a fraction of a step (trim_step)


def tran_deck(latch, env, nodeset=None, reltol=RELTOL):
    """nodeset {node: V}, if given, starts each firing's operating point there
    (all nodes of the reset state at one code)."""
    info = latch_info(latch)
    v0, v1 = ("0", "{vdd}") if info["fire"] == "rise" else ("{vdd}", "0")
    ck = "VCK CKS 0 PULSE(%s %s %g %g %g 1 2)" % (v0, v1, TFIRE, EDGE, EDGE)
    ns = nodeset_lines(nodeset, "the reset state at one code") if nodeset else ""
    return _circuit(latch, env, ck, "latchsim firing transient, " + latch) + f"""{ns}
.option method=gear reltol={reltol:g}
.save v(ckl) v(d) v(vvdd) v(x) v(y)
.tran {TSTEP:g} {TFIRE + HALF + 0.5e-9:g}
.end
"""


def pwl_word(codes, seg, vdd, edge=EDGE, t0=1e-9):
    """PWL trim sources {k: line} that hold codes[0] from the start and step to
    codes[j] at t0 + j * seg (edges of `edge`)."""
    if len(codes) < 2 or not seg > 10 * edge:
        raise LatchsimError("pwl_word needs two or more codes and a segment longer than its edges")
    bits = [code_bits(c) for c in codes]
    out = {}
    for k in range(8):
        j7 = 7 - k                       # code_bits lists T7 first
        pts = ["0 %g" % (bits[0][j7] * vdd)]
        for j in range(1, len(codes)):
            t = t0 + j * seg
            pts.append("%.12g %g %.12g %g" % (t, bits[j - 1][j7] * vdd, t + edge, bits[j][j7] * vdd))
        out[k] = "VT%d TS%d 0 PWL(%s)" % (k, k, " ".join(pts))
    return out


def device_current(env, subckt, device, path):
    """ngspice expression of a schematic device's drain current, inside instance
    path, in the netlist under test: the device itself on the schematic, its
    fingers or units on an extraction (tools/probes.py)."""
    try:
        with open(env["netlist"]) as f:
            net = f.read()
        with open(os.path.join(ROOT, "cells", subckt + ".spice")) as f:
            sch = f.read()
        return probes.current(net, sch, subckt, device, path)
    except (OSError, probes.ProbeError) as e:
        raise LatchsimError("probe %s.%s: %s" % (subckt, device, e))


def pulldown_ids(latch, env):
    """The drain currents of the latch's two pull-downs (side A, side B)."""
    cell = latch_info(latch)["cell"]
    return tuple(device_current(env, cell, d, "xl") for d in ("xmpda", "xmpdb"))


def settle_deck(latch, env, codes, seg, hold=None, points=500):
    """Trim settling (architecture, Conventions): CK static in the reset state, the
    trim word stepped by its sources (through the same 1 kohm) to codes[j] at
    1 ns + j * seg; the pull-downs' drain currents saved. hold (V), if given,
    holds X and Y at that voltage by two ideal sources (latch_nor: its outputs
    sit at VSS in reset, where its pull-downs carry nothing). Largest step
    seg / points."""
    info = latch_info(latch)
    vck = "0" if info["fire"] == "rise" else "{vdd}"
    deck = _circuit(latch, env, "VCK CKS 0 %s" % vck, "latchsim trim settling, " + latch,
                    pwl_word(codes, seg, env["vdd"]))
    if hold is not None:
        deck += "* bench: X and Y held at %.4f V (the saddle of code 0)\nVHX X 0 %.6f\nVHY Y 0 %.6f\n" % (
            hold, hold, hold)
    tstop = 1e-9 + len(codes) * seg
    saved = [v for e in pulldown_ids(latch, env) for v in probes.vectors(e)]
    return deck + """.option method=gear reltol=1e-4
.save %s
.tran %g %.12g 0 %g
.end
""" % (" ".join(saved), seg / points, tstop, seg / points)


# join of X and Y for the DC injection (ohm). 1 ohm, not less: with 1 mohm the
# join's 1000 S stood beside device conductances of nS and the matrix was so
# ill-conditioned that a few .op converged to a wrong point (latch_nand,
# slow_cold, code 85: i(vsh) 17 % off, gate nodes mV past the rails; 1 ohm gives
# the smooth value: notes/latchbench-join-conditioning.md). At 1 ohm the port
# keeps I(VSH) x 1 ohm, about 0.1 uV: a few pA of injection through the saddle's
# tens of kohm, a thousandth of the smallest DC step.
R_JOIN = 1.0

# noise shunt across the injection port (ohm): holds the .noise operating point on
# the saddle (see dc_deck); its own noise is off (noisy=0) and its loading is
# taken out of the transimpedance afterwards (noise_sigma)
R_SHUNT = 2e3


def dc_deck(latch, env, nodeset=None):
    """CK static in the firing state. VSH (0 V) and RSH (param rsh, noiseless)
    join the two injection nodes. With rsh = R_JOIN, X = Y is forced and the
    current through VSH, from the node the injection leaves to the node it
    enters, is half the DC injection that holds the latch at X = Y: i_dc = 2 I(VSH).
    For .noise, rsh = R_SHUNT and the code's DC injection is applied: X = Y is
    still the solution (no current in RSH there), and the shunt's conductance,
    larger than the saddle's negative one, makes it the only one near, so .op
    lands on it (with RSH open, 1e15 ohm, .op fell to a resolved state on
    latch_nor: notes/latchbench-saddle-op.md). INZ (ac 1, a floating source
    along the injection, i = 2 I(INZ)) is the input of .noise and .ac.
    nodeset {node: V}, if given, starts every .op there (all nodes, from a joined
    .op at one code) instead of X = Y = vx0."""
    info = latch_info(latch)
    src_out, src_in = info["inj"]
    vfire = "{vdd}" if info["fire"] == "rise" else "0"
    ck = "VCK CKS 0 %s" % vfire
    if nodeset:
        ns = nodeset_lines(nodeset, "a joined .op at one code").rstrip("\n")
    else:
        ns = ".nodeset v(x)={vx0} v(y)={vx0}"
    return _circuit(latch, env, ck, "latchsim saddle, " + latch) + f"""
.param rsh={R_JOIN:g} vx0=0.6
VSH {src_out} SH 0
RSH SH {src_in} {{rsh}} noisy=0
INZ {src_out} {src_in} dc 0 ac 1
{ns}
.end
"""


def parse_nodes(text):
    """Node voltages from ngspice's 'print all' after .op: {node: V}; branch
    currents (#branch) and device values (@...) are left out."""
    out = {}
    for m in re.finditer(r"^\s*([^\s=#@]+)\s*=\s*([-+0-9.eE]+)\s*$", text, re.M):
        out[m.group(1)] = float(m.group(2))
    if "x" not in out or "y" not in out:
        raise LatchsimError("'print all' gave no V(X), V(Y)")
    return out


# --------------------------------------------------------------------------
# waveforms

def read_wrdata(path, names):
    """ngspice wrdata with wr_singlescale and wr_vecnames: a header line, then
    time and one column per vector. Returns dict name -> list, plus 'time'."""
    try:
        with open(path) as f:
            lines = f.read().split("\n")
    except OSError as e:
        raise LatchsimError("no waveform file %s (%s)" % (path, e))
    rows = []
    for ln in lines[1:]:
        if not ln.strip():
            continue
        try:
            rows.append([float(x) for x in ln.split()])
        except ValueError:
            raise LatchsimError("garbled line in %s: %r" % (path, ln[:80]))
    if len(rows) < 3:
        raise LatchsimError("waveform %s has %d points" % (path, len(rows)))
    width = len(names) + 1
    if any(len(r) != width for r in rows):
        raise LatchsimError("waveform %s: expected %d columns" % (path, width))
    out = {"time": [r[0] for r in rows]}
    for j, n in enumerate(names):
        out[n] = [r[j + 1] for r in rows]
    return out


def bracket(xs, x):
    """Indices (lo, hi), hi = lo + 1, of the neighbours of x in the rising list xs
    (x inside [xs[0], xs[-1]]: the callers check)."""
    hi = min(max(bisect.bisect_right(xs, x), 1), len(xs) - 1)
    return hi - 1, hi


def value_at(t, v, tx):
    """Linear interpolation of v at time tx (inside the record)."""
    if not t or tx < t[0] or tx > t[-1]:
        raise LatchsimError("time %g outside the record %g..%g" %
                            (tx, t[0] if t else 0, t[-1] if t else 0))
    lo, hi = bracket(t, tx)
    if t[hi] == t[lo]:
        return v[hi]
    return v[lo] + (v[hi] - v[lo]) * (tx - t[lo]) / (t[hi] - t[lo])


def crossing(t, v, level, direction, t_from=0.0):
    """First time at or after t_from where v crosses level going 'rise' or 'fall'
    (linear interpolation); None if it never does."""
    if direction not in ("rise", "fall"):
        raise LatchsimError("direction %r" % (direction,))
    for k in range(1, len(t)):
        if t[k] < t_from:
            continue
        a, b = v[k - 1], v[k]
        if direction == "rise" and a < level <= b or direction == "fall" and a > level >= b:
            tc = t[k - 1] + (t[k] - t[k - 1]) * (level - a) / (b - a)
            if tc >= t_from:
                return tc
    return None


def classify(d, vvdd):
    """0, 1, or None (undecided) for D against the thresholds of VVDD."""
    if vvdd <= 0:
        raise LatchsimError("VVDD is %g V at the capture time" % vvdd)
    if d <= LOW * vvdd:
        return 0
    if d >= HIGH * vvdd:
        return 1
    return None


def firing(wave, latch, tfire=TFIRE, half=HALF, t_read=None):
    """Decision and timing of one firing: bit, t_decide (CKL 50 % edge to D at 90 %
    of VVDD, s; None if D never rises), D and VVDD at the capture time, or at
    t_read if given (a resolved firing read early, Latch.fire)."""
    info = latch_info(latch)
    t, d, ck, vv = wave["time"], wave["d"], wave["ckl"], wave["vvdd"]
    tcap = tfire + half if t_read is None else t_read
    dcap = value_at(t, d, tcap)
    vcap = value_at(t, vv, tcap)
    bit = classify(dcap, vcap)
    v0 = value_at(t, vv, tfire)
    tck = crossing(t, ck, 0.5 * v0, info["fire"], tfire)
    if tck is None:
        raise LatchsimError("CKL has no %s edge after %g s: clock or clkbuf broken" %
                            (info["fire"], tfire))
    t90 = crossing(t, d, HIGH * vcap, "rise", tck)
    out = {"bit": bit, "t_decide": None if t90 is None else t90 - tck,
           "d_cap": dcap, "vvdd_cap": vcap, "t_ckl": tck}
    if "x" in wave and "y" in wave:
        out["early"] = early_wave(wave, latch, tck)
    return out


# --------------------------------------------------------------------------
# the early differential voltage of a firing (design review R34)

V_EARLY = 0.03      # V: the secant reads X - Y while both firings are inside this, where
                    # the regeneration is still linear in the injection (a few U_T)
T_EARLY_MIN = 20e-12  # s after the CKL edge: before this no firing has moved from reset
E_END = 0.3         # V: the early record ends once |e| has passed this


def early_wave(wave, latch, t_ckl):
    """The firing's early differential voltage: (ts, es), the time since the CKL
    edge t_ckl and e, the difference of X and Y signed so that e > 0 leads to
    D = 1 (latch_nand: Y above X, since the injection pulls X down first;
    latch_nor: X above Y), from the edge until |e| first passes E_END."""
    first, second = ("y", "x") if latch_info(latch)["fire"] == "rise" else ("x", "y")
    t, a, b = wave["time"], wave[first], wave[second]
    ts, es = [], []
    for k in range(len(t)):
        if t[k] < t_ckl:
            continue
        if not ts and k > 0:           # the record starts at the edge itself
            ts.append(0.0)
            es.append(value_at(t, a, t_ckl) - value_at(t, b, t_ckl))
            if t[k] == t_ckl:
                continue
        ts.append(t[k] - t_ckl)
        es.append(a[k] - b[k])
        if abs(es[-1]) > E_END:
            break
    if len(ts) < 2:
        raise LatchsimError("%s: no early record after the CKL edge at %g s" % (latch, t_ckl))
    return ts, es


# --------------------------------------------------------------------------
# ngspice, one process per search, driven through its pipe mode

def write_spiceinit(folder):
    src = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2",
                       "libs.tech", "ngspice", ".spiceinit")
    if not os.path.isfile(src):
        raise LatchsimError("kit start-up file %s missing (PDK_ROOT?)" % src)
    with open(src) as f:
        text = f.read()
    with open(os.path.join(folder, ".spiceinit"), "w") as f:
        f.write(text + "\nset num_threads=1\n")


_COPY_LOCK = threading.Lock()
_COPIED = set()


def prepare_folder(env):
    """$SIGNOFF_DIR/latchsim with the copies of the header and the netlist and the
    kit start-up file, made once per folder (two searches may start at once)."""
    folder = os.path.join(env["dir"], "latchsim")
    with _COPY_LOCK:
        if folder not in _COPIED:
            os.makedirs(folder, exist_ok=True)
            shutil.copyfile(env["header"], os.path.join(folder, HEADER_COPY))
            shutil.copyfile(env["netlist"], os.path.join(folder, NETLIST_COPY))
            write_spiceinit(folder)
            _COPIED.add(folder)
    return folder


def ngspice_problems(text, allow=()):
    """The failure messages in ngspice's output, less those in `allow`. A
    'singular matrix' warning that ngspice's own gmin or source stepping then
    cleared ('... stepping completed') is no failure: that operating point
    converged."""
    found = [bad for bad in ("simulation(s) aborted", "Timestep too small",
                             "timestep too small", "singular matrix", "Error:", "error:")
             if bad in text and bad not in allow]
    if "singular matrix" in found and "stepping completed" in text:
        found.remove("singular matrix")
    return found


class Ngspice:
    """An ngspice process in pipe mode on one deck: the circuit is parsed once."""

    def __init__(self, deck_text, env, name):
        # a subfolder with copies of signoff's header and netlist: included from
        # $SIGNOFF_DIR, signoff's header.spice (the models) shadowed
        # cells/header.spice in cells/aurbit.spice's '.include header.spice'
        folder = prepare_folder(env)
        self.folder = folder
        self.name = name
        self.deck = os.path.join(folder, name + ".sp")
        with open(self.deck, "w") as f:
            f.write(deck_text)
        self.logf = open(os.path.join(folder, name + ".log"), "w")
        env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
        cmd = ["ngspice", "-p", self.deck]
        if shutil.which("stdbuf"):
            cmd = ["stdbuf", "-oL"] + cmd
        self.proc = subprocess.Popen(cmd, cwd=folder, stdin=subprocess.PIPE,
                                     stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                     text=True, env=env)
        self.count = 0
        self.cpu0 = time.time()
        self.send(["set num_threads=1", "set wr_singlescale", "set wr_vecnames",
                   "option numdgt=9"])

    def send(self, lines, timeout=600, allow=()):
        """Send control lines, return ngspice's output up to a marker. A failure
        message in the output raises LatchsimError, except the ones in allow."""
        self.count += 1
        mark = "@@latchsim%d" % self.count
        text = "\n".join(lines) + "\necho %s\n" % mark
        try:
            self.proc.stdin.write(text)
            self.proc.stdin.flush()
        except BrokenPipeError:
            raise LatchsimError("ngspice (%s) exited; see %s.log" % (self.name, self.name))
        out = []
        t0 = time.time()
        while True:
            ln = self.proc.stdout.readline()
            if not ln:
                raise LatchsimError("ngspice (%s) ended before %s; see %s" %
                                    (self.name, mark, self.logf.name))
            self.logf.write(ln)
            if ln.strip().endswith(mark) and "echo" not in ln:
                break
            out.append(ln)
            if time.time() - t0 > timeout:
                raise LatchsimError("ngspice (%s) timed out" % self.name)
        self.logf.flush()
        text = "".join(out)
        problems = ngspice_problems(text, allow)
        if problems:
            raise LatchsimError("ngspice (%s): %s; see %s" % (
                self.name, ", ".join("'%s'" % b for b in problems), self.logf.name))
        return text

    def close(self):
        if self.proc.poll() is None:
            try:
                self.proc.stdin.write("quit\n")
                self.proc.stdin.flush()
                self.proc.wait(timeout=30)
            except (BrokenPipeError, subprocess.TimeoutExpired):
                self.proc.kill()
                self.proc.wait()
        self.logf.close()


def alter_lines(code, inj):
    bits = code_bits(code)
    lines = ["alterparam b%d=%d" % (7 - j, b) for j, b in enumerate(bits)]
    lines.append("alterparam inj=%.6e" % inj)
    return lines


def source_alters(code, inj, vdd):
    """The trim word and the injection set on the loaded circuit by alter (no
    reload: a firing costs about 1.1 s at tt against 1.7 s with alterparam and
    reset; each .tran still solves its own operating point at the new code)."""
    bits = code_bits(code)
    if not math.isfinite(inj):
        raise LatchsimError("injection %r is not a number" % (inj,))
    lines = ["alter vt%d dc=%.6g" % (7 - j, b * vdd) for j, b in enumerate(bits)]
    lines += ["alter vinjo dc=%.9e" % (inj / 2), "alter vinji dc=%.9e" % (inj / 2)]
    return lines


WAVE_NAMES = ["ckl", "d", "vvdd", "x", "y"]
WAVE_VECTORS = "v(ckl) v(d) v(vvdd) v(x) v(y)"


class Latch:
    """One latch's firing transient in one ngspice process. decide() logs every point."""

    def __init__(self, latch, env, tag="", warm=True, reltol=RELTOL):
        latch_info(latch)
        self.latch = latch
        self.env = env
        self.reltol = reltol
        self.name = "latchsim_%s%s" % (latch, tag)
        self.sim = Ngspice(tran_deck(latch, env, reltol=reltol), env, self.name)
        self.points = []
        self.n = 0
        self.retries = 0
        self.long_reads = 0      # firings not resolved at T_SHORT, run to the capture edge
        if warm:
            self._warm_start()

    def _warm_start(self, code=0):
        """The reset-state operating point at code, then the deck again with a
        .nodeset of all its nodes: each firing's operating point converges from
        there (latch_nor at tt needed source stepping at most firings without it)."""
        out = self.sim.send(source_alters(code, 0.0, self.env["vdd"]) +
                            ["save all", "op", "print all", "destroy all"],
                            allow=("singular matrix",))
        nodes = parse_nodes(out)
        self.sim.close()
        self.sim = Ngspice(tran_deck(self.latch, self.env, nodes, self.reltol), self.env,
                           self.name + "_ns")

    def fire(self, code, inj, tmax=None):
        """Simulate one firing; returns the firing() dict (bit may be None).
        tmax (s), if given, is the firing's largest time step (print step too) in
        place of the deck's TSTEP: a timed firing (the decision bench) needs D's
        90 % crossing between points a few ps apart, not up to TSTEP apart."""
        self.n += 1
        wfile = os.path.join(self.sim.folder, "%s_w.txt" % self.name)
        if os.path.exists(wfile):
            os.remove(wfile)
        t0 = time.time()
        setup = source_alters(code, inj, self.env["vdd"])
        if tmax is None:
            r = self._fire_short(setup, code, inj, wfile)
            if r is not None:
                r.update(code=code, inj=inj, seconds=time.time() - t0, tmax=tmax)
                self.points.append(r)
                td = "none" if r["t_decide"] is None else "%.3f ns" % (r["t_decide"] * 1e9)
                log("%s point %d: code %d inj %.4e A -> %s (t_decide %s, D %.3f V at %.0f ns, "
                    "resolved, %.1f s)" % (self.latch, self.n, code, inj, r["bit"], td,
                                           r["d_cap"], r["t_read"] * 1e9, r["seconds"]))
                return r
            self.long_reads += 1
            analysis = "run"
        elif 0 < tmax <= TSTEP:
            analysis = "tran %g %g 0 %g" % (tmax, TFIRE + HALF + 0.5e-9, tmax)
        else:
            raise LatchsimError("largest step %r s: it must lie in 0..%g s" % (tmax, TSTEP))
        try:
            self.sim.send(setup + [analysis, "wrdata %s %s" % (wfile, WAVE_VECTORS),
                                   "destroy all"])
        except LatchsimError as e:
            steps = [st for st in RETRY_TMAX if tmax is None or st < tmax]
            if "imestep too small" not in str(e) or not steps:
                raise
            # the kit's devices stall the step control at a few firings (tt, code 15,
            # -681.1728 nA: 'trouble with node en' at the decision); the same firing
            # on a finer largest step passes (notes/latchbench-timestep-retry.md)
            for k, step in enumerate(steps):
                self.retries += 1
                log("%s: timestep too small at code %d, inj %.6e A: again with a %g s "
                    "largest step" % (self.latch, code, inj, step))
                if os.path.exists(wfile):
                    os.remove(wfile)
                try:
                    self.sim.send(setup + [
                        "tran %g %g 0 %g" % (min(TSTEP, step) if tmax else TSTEP,
                                             TFIRE + HALF + 0.5e-9, step),
                        "wrdata %s %s" % (wfile, WAVE_VECTORS), "destroy all"])
                    break
                except LatchsimError as e2:
                    if "imestep too small" not in str(e2) or k == len(steps) - 1:
                        raise
        wave = read_wrdata(wfile, WAVE_NAMES)
        if wave["time"][-1] < TFIRE + HALF:
            raise LatchsimError("%s: transient stopped at %g s" % (self.name, wave["time"][-1]))
        r = firing(wave, self.latch)
        r.update(code=code, inj=inj, seconds=time.time() - t0, tmax=tmax)
        self.points.append(r)
        td = "none" if r["t_decide"] is None else "%.3f ns" % (r["t_decide"] * 1e9)
        log("%s point %d: code %d inj %.4e A -> %s (t_decide %s, D %.3f V, %.1f s%s)" %
            (self.latch, self.n, code, inj, r["bit"], td, r["d_cap"], r["seconds"],
             "" if tmax is None else ", largest step %g s" % tmax))
        return r

    def _fire_short(self, setup, code, inj, wfile):
        """The firing to T_SHORT; its firing() dict read there if it is resolved (D
        past LOW or HIGH of VVDD, X and Y RESOLVED of VVDD apart), else None. A
        'timestep too small' here returns None too: the full firing retries it."""
        try:
            self.sim.send(setup + ["tran %g %g 0 %g" % (TSTEP, T_SHORT, TSTEP),
                                   "wrdata %s %s" % (wfile, WAVE_VECTORS), "destroy all"])
        except LatchsimError as e:
            if "imestep too small" not in str(e):
                raise
            return None
        wave = read_wrdata(wfile, WAVE_NAMES)
        t = wave["time"]
        if t[-1] < T_SHORT * (1 - 1e-9):
            raise LatchsimError("%s: transient stopped at %g s" % (self.name, t[-1]))
        t_read = min(t[-1], T_SHORT)
        vv = value_at(t, wave["vvdd"], t_read)
        split = abs(value_at(t, wave["x"], t_read) - value_at(t, wave["y"], t_read))
        r = firing(wave, self.latch, t_read=t_read)
        if r["bit"] is None or split < RESOLVED * vv:
            return None
        r["t_read"] = t_read
        return r

    def decide(self, code, inj=0.0):
        return self.decide_early(code, inj)["bit"]

    def decide_early(self, code, inj=0.0):
        """fire(), failing on an undecided firing: the firing() dict, with its
        early record (early_wave) for balance_secant."""
        r = self.fire(code, inj)
        if r["bit"] is None:
            raise LatchsimError("%s latch undecided at code %d, injection %.4e A: D = %.3f V "
                                "of VVDD %.3f V at the capture edge (design-review R12)" %
                                (self.latch, code, inj, r["d_cap"], r["vvdd_cap"]))
        return r

    def decide_many(self, points):
        return [self.decide(c, i) for c, i in points]

    def close(self):
        self.sim.close()


class Nudged:
    """decide(code, inj) of a Latch, fired again at inj + NUDGE when ngspice stops
    on 'timestep too small'; count of such firings in .nudges."""

    def __init__(self, decide, log=None):
        self.decide = decide
        self.log = log if log is not None else globals()["log"]
        self.nudges = 0

    def __call__(self, code, inj=0.0):
        try:
            return self.decide(code, inj)
        except LatchsimError as e:
            if "imestep too small" not in str(e):
                raise
            self.nudges += 1
            self.log("code %d, injection %.4e A: timestep too small; fired again at %.4e A" %
                     (code, inj, inj + NUDGE))
            return self.decide(code, inj + NUDGE)


# --------------------------------------------------------------------------
# searches (pure: they take a decide function, so tests run them on fakes)

def balance_injection(decide, code, lo, hi, tol, max_count=40):
    """Injection at which code's firing flips, by bisection on [lo, hi] (A).
    decide(code, inj) -> 0/1, rising with inj. The bracket is widened (x2, at most
    8 times) when both ends decide alike. Returns (balance, count) with the
    bracket's midpoint once it is narrower than tol; fails past max_count firings."""
    if not hi > lo or not tol > 0:
        raise LatchsimError("bad bracket [%g, %g] tol %g" % (lo, hi, tol))
    count = 0
    dlo = decide(code, lo); count += 1
    dhi = decide(code, hi); count += 1
    widen = 0
    while not (dlo == 0 and dhi == 1):
        if dlo == 1 and dhi == 0:
            raise LatchsimError("code %d: decision falls with injection (1 at %g, 0 at %g): "
                                "injection sign wrong" % (code, lo, hi))
        widen += 1
        if widen > 8:
            raise LatchsimError("code %d: no flip of the decision between %g and %g A" %
                                (code, lo, hi))
        span = hi - lo
        if dlo == 1:
            hi, dhi = lo, 1
            lo = lo - 2 * span
            dlo = decide(code, lo); count += 1
        else:
            lo, dlo = hi, 0
            hi = hi + 2 * span
            dhi = decide(code, hi); count += 1
    while hi - lo > tol:
        if count >= max_count:
            raise LatchsimError("code %d: bisection reached %d firings, bracket %g A" %
                                (code, max_count, hi - lo))
        mid = 0.5 * (lo + hi)
        dm = decide(code, mid); count += 1
        if dm == 1:
            hi = mid
        else:
            lo = mid
    return 0.5 * (lo + hi), count


def balance_near(decide, code, pred, half, tol, max_count=14):
    """Balance injection of code from a prediction: decide(code, inj) -> 0/1,
    rising with inj. Fires at pred, then at pred -+ half on the side the balance
    lies (doubling the distance until the decision flips), then bisects until
    the bracket is at most tol wide. Returns (balance, count, bracket width):
    the balance is the bracket's midpoint, within tol/2 of the flip. About
    2 + log2(half/tol) firings when the prediction is within half. Fails past
    max_count firings or if the decision falls with the injection."""
    if not half > 0 or not tol > 0:
        raise LatchsimError("bad search: half %g, tol %g" % (half, tol))
    if not math.isfinite(pred):
        raise LatchsimError("code %d: prediction %r is not a number" % (code, pred))
    count = 0

    def d(i):
        nonlocal count
        if count >= max_count:
            raise LatchsimError("code %d: balance search reached %d firings" % (code, max_count))
        count += 1
        return decide(code, i)

    first = d(pred)
    step = half
    if first == 1:                 # balance below pred
        hi = pred
        while True:
            lo = pred - step
            if d(lo) == 0:
                break
            hi = lo
            step *= 2
    else:                          # balance above pred
        lo = pred
        while True:
            hi = pred + step
            if d(hi) == 1:
                break
            lo = hi
            step *= 2
    while hi - lo > tol:
        mid = 0.5 * (lo + hi)
        if d(mid) == 1:
            hi = mid
        else:
            lo = mid
    return 0.5 * (lo + hi), count, hi - lo


def _last_small(early, vlin):
    """Latest time of the early record (ts, es) before |e| first passes vlin (the
    crossing interpolated); None if it is past vlin at the edge already."""
    ts, es = early
    if abs(es[0]) > vlin:
        return None
    for k in range(1, len(ts)):
        if abs(es[k]) > vlin:
            a, b = abs(es[k - 1]), abs(es[k])
            return ts[k - 1] + (ts[k] - ts[k - 1]) * (vlin - a) / (b - a)
    return ts[-1]


def early_at(early, t):
    """e of the early record (ts, es) at time t (linear between its points)."""
    return value_at(early[0], early[1], t)


def secant_zero(p, q, vlin=V_EARLY, tmin=T_EARLY_MIN):
    """The injection where the early differential voltage is zero, by the secant
    through firings p and q, each (injection, early record), read at the latest
    time at which both are still inside +-vlin (the linear part of the
    regeneration). Returns (zero, that time), or (None, time) when there is no
    such time after tmin or the two voltages are equal there."""
    ta, tb = _last_small(p[1], vlin), _last_small(q[1], vlin)
    if ta is None or tb is None:
        return None, None
    t = min(ta, tb)
    if t < tmin:
        return None, t
    ep, eq = early_at(p[1], t), early_at(q[1], t)
    if ep == eq or p[0] == q[0]:
        return None, t
    return p[0] - ep * (q[0] - p[0]) / (eq - ep), t


def _partner(pts, tol):
    """The earlier firing to pair with the latest one for a secant: the nearest in
    injection that is at least 2 tol away (two firings closer than that share
    the numerical scatter of the decision), else the farthest."""
    last = pts[-1][0]
    others = [p for p in pts[:-1] if p[0] != last]
    if not others:
        return None
    wide = [p for p in others if abs(p[0] - last) >= 2 * tol]
    if wide:
        return min(wide, key=lambda p: abs(p[0] - last))
    return max(others, key=lambda p: abs(p[0] - last))


def balance_secant(fire, code, pred, half, tol, max_count=14, secants=6, log=None):
    """Balance injection of code (A), the injection at which its final decision
    flips (design review R28, R34). fire(code, inj) -> {"bit": 0/1, "early": (ts,
    es)} (firing(), decided), bits rising with inj; early as early_wave.

    The first two firings, at pred and half beyond it on the side its decision
    points to, give a secant on the early differential voltage of X and Y, read
    while both are still small (secant_zero): its zero is the estimate. The next
    firing goes to the estimate, and each later secant pairs the latest firing
    with an earlier one (_partner), so the estimates close in as Newton's
    steps do. Once an estimate lies within tol/2 of a firing that decided 0
    (or 1), the one firing tol above it (or below) decides the bracket: the
    balance is accepted only when two final decisions tol apart differ, as a
    bisection to a bracket of tol would put it. After `secants` estimates the
    bracket of final decisions is bisected (widened by doubling while one side
    is open) until it is at most tol wide. The early voltage only places the
    firings: where the trim's weight changes during the firing, or an edge
    kicks X and Y, its zero misses the final one and the decisions show it.
    Returns (balance, firings, bracket width). Fails past max_count firings, on
    an undecided firing (fire raises), or on decisions that fall with the
    injection by more than 2 tol."""
    if not half > 0 or not tol > 0:
        raise LatchsimError("bad search: half %g, tol %g" % (half, tol))
    if not math.isfinite(pred):
        raise LatchsimError("code %d: prediction %r is not a number" % (code, pred))
    say = log or (lambda m: None)
    pts = []
    lo, hi = -math.inf, math.inf        # highest injection deciding 0, lowest deciding 1

    def f(i):
        nonlocal lo, hi
        if len(pts) >= max_count:
            raise LatchsimError("code %d: balance search reached %d firings" % (code, max_count))
        r = fire(code, i)
        bit = r["bit"]
        if bit not in (0, 1):
            raise LatchsimError("code %d, injection %.4e A: firing undecided" % (code, i))
        pts.append((i, bit, r["early"]))
        if bit:
            hi = min(hi, i)
        else:
            lo = max(lo, i)
        return bit

    first = f(pred)
    f(pred - half if first else pred + half)
    step, n_sec = half, 0
    near, gstep = None, 2 * tol         # after a failed close: the side to gallop from
    while True:
        if lo >= hi:
            if lo - hi > 2 * tol:
                raise LatchsimError("code %d: decisions fall with the injection: 0 at %.4e A, "
                                    "1 at %.4e A" % (code, lo, hi))
            say("code %d: decisions cross within %.2e A (0 at %.4e, 1 at %.4e): the "
                "numerical band of a firing near balance" % (code, lo - hi, lo, hi))
            return 0.5 * (lo + hi), len(pts), max(lo - hi, tol)
        if hi - lo <= tol * (1 + 1e-9):    # (a bracket closed at exactly tol)
            return 0.5 * (lo + hi), len(pts), hi - lo
        est = None
        if n_sec < secants:
            n_sec += 1
            q = _partner(pts, tol)
            est, t_e = (None, None) if q is None else secant_zero(
                (pts[-1][0], pts[-1][2]), (q[0], q[2]))
            if est is not None and not math.isfinite(est):
                est = None
            if est is not None:
                say("code %d: secant %d at %.3f ns gives %.4e A" % (code, n_sec, t_e * 1e9, est))
        if est is None:                 # bisection on the final decisions
            if lo == -math.inf:
                step *= 2
                f(hi - step)
            elif hi == math.inf:
                step *= 2
                f(lo + step)
            elif near == "lo":          # galloping from the side the estimates reached
                f(min(lo + gstep, 0.5 * (lo + hi)))
                gstep *= 2
            elif near == "hi":
                f(max(hi - gstep, 0.5 * (lo + hi)))
                gstep *= 2
            else:
                f(0.5 * (lo + hi))
        else:
            side = None
            if est - lo <= 0.5 * tol:   # a 0 close below the estimate: close the bracket above it
                nxt, side = lo + tol, "lo"
            elif hi - est <= 0.5 * tol:  # a 1 close above it: close it below
                nxt, side = hi - tol, "hi"
            else:
                nxt = est
            if any(abs(nxt - p[0]) < 1e-3 * tol for p in pts):
                n_sec = secants         # the secant repeats itself: bisect from here
                continue
            bit = f(nxt)
            if side == "lo" and bit == 0 or side == "hi" and bit == 1:
                # the close failed: the early voltage's zero is off the final one by
                # more than tol (a weight that changes in the firing, an edge kick);
                # its next secants would stay there, so gallop from this side instead
                n_sec, near = secants, side


class Counted:
    """fn(x) remembered by x; asking for more than max_count distinct x fails, so a
    search is bounded by its count of simulations, not by time."""

    def __init__(self, fn, max_count, what, unit):
        self.fn, self.max_count, self.what, self.unit = fn, max_count, what, unit
        self.seen = {}

    def __call__(self, x):
        if x not in self.seen:
            if len(self.seen) >= self.max_count:
                raise LatchsimError("%s reached %d %s" % (self.what, self.max_count, self.unit))
            self.seen[x] = self.fn(x)
        return self.seen[x]


def flip_code(decide, predicted, lo=CODE_MIN, hi=CODE_MAX, max_count=40):
    """Lower code k of the adjacent pair (k, k+1) whose decisions differ, searched
    from the prediction outwards (gallop, then bisect). decide(code) -> 0/1, rising
    with code. -129 if every code gives 1, 127 if every code gives 0 (conventions).
    Returns (k, count, {code: bit})."""
    d = Counted(decide, max_count, "flip search", "firings")
    seen = d.seen

    try:
        k0 = int(math.floor(predicted))
    except (TypeError, ValueError, OverflowError):
        raise LatchsimError("flip prediction %r is not a number" % (predicted,))
    k0 = min(max(k0, lo), hi - 1)
    a, b = d(k0), d(k0 + 1)
    if a == 0 and b == 1:
        return k0, len(seen), seen
    if a == 1 and b == 0:
        log("flip search: decisions fall from code %d to %d (not monotonic)" % (k0, k0 + 1))
        return k0, len(seen), seen
    step = 1
    if a == 1:            # both 1: the flip is below k0
        top = k0          # known 1
        while True:
            c = max(k0 - 2 * step, lo) if step > 1 else max(k0 - 1, lo)
            if d(c) == 0:
                bot = c
                break
            top = c
            if c == lo:
                return lo - 1, len(seen), seen
            step *= 2
    else:                 # both 0: the flip is above k0 + 1
        bot = k0 + 1      # known 0
        while True:
            c = min(k0 + 1 + 2 * step, hi) if step > 1 else min(k0 + 2, hi)
            if d(c) == 1:
                top = c
                break
            bot = c
            if c == hi:
                return hi, len(seen), seen
            step *= 2
    while top - bot > 1:  # bot gives 0, top gives 1
        mid = (bot + top) // 2
        if d(mid) == 1:
            top = mid
        else:
            bot = mid
    return bot, len(seen), seen


def linear_zero(xs, ys):
    """Least-squares line through (xs, ys) and its zero crossing in x."""
    n = len(xs)
    if n < 2 or n != len(ys):
        raise LatchsimError("linear_zero needs two or more points")
    mx = sum(xs) / n
    my = sum(ys) / n
    sxx = sum((x - mx) ** 2 for x in xs)
    sxy = sum((x - mx) * (y - my) for x, y in zip(xs, ys))
    if sxx == 0 or sxy == 0:
        raise LatchsimError("linear_zero: flat line")
    slope = sxy / sxx
    return mx - my / slope


def parse_print(text, names):
    """Values of 'name = number' lines printed by ngspice's print command."""
    out = {}
    for n in names:
        m = re.findall(r"^\s*%s\s*=\s*([-+0-9.eE]+)\s*$" % re.escape(n), text, re.M)
        if not m:
            raise LatchsimError("ngspice printed no value for %s" % n)
        out[n] = float(m[-1])
    return out


def _interp_log(fq, xs, ys):
    """ys at fq, linear in log(f) between the neighbouring points of xs (rising)."""
    if not xs[0] * (1 - 1e-9) <= fq <= xs[-1] * (1 + 1e-9):
        raise LatchsimError("frequency %g outside %g..%g" % (fq, xs[0], xs[-1]))
    lo, hi = bracket(xs, fq)
    t = math.log(fq / xs[lo]) / math.log(xs[hi] / xs[lo])
    return ys[lo] + (ys[hi] - ys[lo]) * t


def integrate_powerlaw(f, y):
    """Integral of y(f) over f with y a power law between neighbouring points
    (as ngspice integrates noise); straight where a value is not positive."""
    if len(f) < 2 or len(f) != len(y):
        raise LatchsimError("integrate_powerlaw needs two or more points")
    s = 0.0
    for k in range(len(f) - 1):
        f1, f2, y1, y2 = f[k], f[k + 1], y[k], y[k + 1]
        if not f2 > f1 > 0:
            raise LatchsimError("frequencies not rising: %g, %g" % (f1, f2))
        if y1 <= 0 or y2 <= 0:
            s += 0.5 * (y1 + y2) * (f2 - f1)
            continue
        a = math.log(y2 / y1) / math.log(f2 / f1)
        if abs(a + 1) < 1e-9:
            s += y1 * f1 * math.log(f2 / f1)
        else:
            s += y1 * f1 / (a + 1) * ((f2 / f1) ** (a + 1) - 1)
    return s


def noise_sigma(f, inoise, fa, zr, zi, r_shunt):
    """Latch noise sigma in the unit of the injection i (A rms), shunt taken out.

    f, inoise: .noise's input-referred spectrum (A/sqrt(Hz) of INZ): a resistor
      across the port (X, Y) scales every transfer to v(x,y) alike, so inoise is
      the latch's own, with or without the shunt (whose noise is off).
    fa, zr, zi: .ac with INZ ac 1: Z'(f) = v(in) - v(out) of the injection, the
      port impedance with the shunt across it.
    The latch's own port impedance is Z = 1 / (1/Z' - 1/r_shunt) (negative at DC:
    the saddle). sigma_INZ^2 = integral of inoise^2 |Z(f)/Z(f0)|^2 over f, f0 the
    lowest frequency: the output noise of the unshunted saddle over its DC
    transimpedance, as the conventions define it. i = 2 I(INZ), so sigma = 2 sigma_INZ.
    Returns (sigma, Z(f0) complex)."""
    if not r_shunt > 0:
        raise LatchsimError("shunt %r ohm" % (r_shunt,))
    if len(f) < 2 or len(f) != len(inoise) or not (len(fa) == len(zr) == len(zi)) or len(fa) < 2:
        raise LatchsimError("noise or ac vectors empty or of unequal length")
    z = []
    for q in f:
        zs = complex(_interp_log(q, fa, zr), _interp_log(q, fa, zi))
        if zs == 0:
            raise LatchsimError("port impedance zero at %g Hz" % q)
        y = 1.0 / zs - 1.0 / r_shunt
        if y == 0:
            raise LatchsimError("port admittance zero at %g Hz" % q)
        z.append(1.0 / y)
    z0 = abs(z[0])
    if not z0 > 0:
        raise LatchsimError("zero DC transimpedance")
    y2 = [(inoise[k] * abs(z[k]) / z0) ** 2 for k in range(len(f))]
    return 2.0 * math.sqrt(integrate_powerlaw(f, y2)), z[0]


class Saddle:
    """DC at the saddle (CK in its firing state): the DC injection that holds
    X = Y per code, and .noise at the saddle."""

    def __init__(self, latch, env, tag="", warm=True):
        self.latch = latch
        self.env = env
        self.name = "saddle_%s%s" % (latch, tag)
        self.sim = Ngspice(dc_deck(latch, env), env, self.name)
        self.joined = False      # circuit loaded with rsh = R_JOIN, no injection
        self.count = 0
        self.warm = warm         # restart once with a .nodeset of every node

    def _warm_start(self, code):
        """One joined .op at code, then the deck again with a .nodeset of all its
        node voltages: later .op converge from there (latch_nor at tt: 0.3 s an
        .op against 1.5 s from X = Y = vx0 alone, which needed source stepping;
        the results agree to 2e-5 of the injection, a thousandth of a DC step)."""
        out = self.sim.send(alter_lines(code, 0.0) + ["alterparam rsh=%g" % R_JOIN, "reset", "op",
                            "print all", "destroy all"], allow=("singular matrix",))
        nodes = parse_nodes(out)
        if abs(nodes["x"] - nodes["y"]) > 1e-3:
            raise LatchsimError("%s code %d: joined .op has V(X) %.4f, V(Y) %.4f" %
                                (self.latch, code, nodes["x"], nodes["y"]))
        self.sim.close()
        self.sim = Ngspice(dc_deck(self.latch, self.env, nodes), self.env, self.name + "_ns")
        self.warm = False
        self.joined = False

    def code_alters(self, code):
        """The trim word set on the loaded circuit (alter: no reload, ~3x faster
        per .op than alterparam and reset)."""
        return source_alters(code, 0.0, self.env["vdd"])[:8]

    def dc_injection(self, code):
        """DC injection i (A) that holds the latch at X = Y at this code (one .op
        with X and Y joined through VSH), and the node voltage there."""
        if self.warm:
            self._warm_start(code)
        lines = []
        if not self.joined:
            lines += alter_lines(code, 0.0) + ["alterparam rsh=%g" % R_JOIN, "reset"]
            self.joined = True
        self.count += 1
        # a 'singular matrix' warning inside gmin stepping is passed over (latch_nor
        # at some codes; source stepping then converges): the result is checked
        # below, and a failed .op still stops the run ('simulation(s) aborted')
        out = self.sim.send(lines + self.code_alters(code) + [
            "op", "print v(x) v(y) i(vsh)", "destroy all"], allow=("singular matrix",))
        v = parse_print(out, ["v(x)", "v(y)", "i(vsh)"])
        if abs(v["v(x)"] - v["v(y)"]) > 1e-3:
            raise LatchsimError("%s code %d: joined .op has V(X) %.4f, V(Y) %.4f" %
                                (self.latch, code, v["v(x)"], v["v(y)"]))
        return 2.0 * v["i(vsh)"], v["v(x)"]

    def noise(self, code, fmin=2e4, fmax=1e11, ppd=20, probes=None):
        """sigma of the latch noise referred to the injection i (A rms) at the
        saddle over fmin..fmax (noise_sigma). The saddle is made exact by injecting
        the code's DC injection (X = Y) with R_SHUNT across the port and starting
        .op there (.nodeset); .ac gives the shunted port impedance. Returns
        (sigma, details: zdc (|Z| at fmin, INZ unit), i_dc, v(x), v(y), and each
        of probes {name: expression}, such as a device_current(), at the saddle .op)."""
        probes = probes or {}
        info = latch_info(self.latch)
        src_out, src_in = info["inj"]
        i_dc, vs = self.dc_injection(code)
        nfile = os.path.join(self.sim.folder, "%s_noise.txt" % self.name)
        afile = os.path.join(self.sim.folder, "%s_ac.txt" % self.name)
        for fn in (nfile, afile):
            if os.path.exists(fn):
                os.remove(fn)
        self.joined = False
        out = self.sim.send(alter_lines(code, i_dc) + [
            "alterparam rsh=%g" % R_SHUNT, "alterparam vx0=%.6f" % vs,
            "reset", "op", "print v(x) v(y)"] + [
            line for k, e in probes.items() for line in ("let %s = %s" % (k, e), "print %s" % k)] + [
            "noise v(x,y) inz dec %d %g %g" % (ppd, fmin, fmax),
            "print onoise_total",
            "setplot previous",
            "wrdata %s inoise_spectrum" % nfile,
            "ac dec %d %g %g" % (ppd, fmin, fmax),
            "wrdata %s real(v(%s)-v(%s)) imag(v(%s)-v(%s))" % (afile, src_in, src_out,
                                                               src_in, src_out),
            "destroy all"])
        v = parse_print(out, ["v(x)", "v(y)", "onoise_total"] + list(probes))
        if abs(v["v(x)"] - v["v(y)"]) > 0.01:
            raise LatchsimError("%s code %d: .noise not at the saddle (V(X) %.3f, V(Y) %.3f)" %
                                (self.latch, code, v["v(x)"], v["v(y)"]))
        nz = read_wrdata(nfile, ["inoise"])
        ac = read_wrdata(afile, ["zr", "zi"])
        sigma, z0 = noise_sigma(nz["time"], nz["inoise"], ac["time"], ac["zr"], ac["zi"],
                                R_SHUNT)
        if not z0.real < 0 or not abs(z0) > R_SHUNT:
            raise LatchsimError("%s code %d: port impedance at %g Hz is %s ohm: a saddle has "
                                "a negative one larger than the %g ohm shunt (not a saddle, "
                                "or .ac read the wrong way)" % (self.latch, code, fmin, z0,
                                                                R_SHUNT))
        v.update(zdc=abs(z0), i_dc=i_dc)
        return sigma, v

    def close(self):
        self.sim.close()


def fmt(x):
    return "%.6g" % x


def dc_zero(dc, lo=CODE_MIN, hi=CODE_MAX, max_count=16):
    """Code where the DC injection that holds X = Y crosses zero: dc(code) -> A,
    falling with the code. Regula falsi on integer codes (a bisection step when one
    end sticks), from the ends and code 0, until the sign change lies between adjacent codes, then the linear
    zero between them. lo - 0.5 if every code needs a negative injection (all
    ones), hi + 0.5 if every code needs a positive one. Returns (zero, {code: A})."""
    f = Counted(dc, max_count, "DC zero search", "operating points")
    table = f.seen

    if f(lo) <= 0:
        return lo - 0.5, table
    if f(hi) >= 0:
        return hi + 0.5, table
    a, b = lo, hi
    mid = (lo + hi) // 2 if lo < 0 < hi else None
    if mid is not None and lo < mid < hi:
        if f(mid) > 0:
            a = mid
        else:
            b = mid
    last, repeat = 0, 0
    while b - a > 1:
        fa, fb = f(a), f(b)          # fa > 0 >= fb
        if repeat >= 2:              # one end has stuck: bisect once
            c = (a + b) // 2
        else:
            x = a + (b - a) * fa / (fa - fb)
            c = min(max(int(round(x)), a + 1), b - 1)
        side = 1 if f(c) > 0 else -1
        if side > 0:
            a = c
        else:
            b = c
        repeat = repeat + 1 if side == last else 1
        last = side
        if repeat > 2:
            repeat = 0
    fa, fb = f(a), f(b)
    return a + fa / (fa - fb), table


def dc_zero_near(dc, start=0, lo=CODE_MIN, hi=CODE_MAX, max_count=16):
    """dc_zero from a known code outwards: dc(code) -> A, falling with the code
    (dc(start) is usually known already, as S(0) is in flip). A secant through
    start and its neighbour jumps near the zero, a gallop from there (doubling)
    brackets the sign change, and dc_zero's regula falsi finishes inside that
    bracket. A zero beyond an end is found when the gallop reaches the end with
    no sign change: lo - 0.5 (every code needs a negative injection) or hi + 0.5.
    About 5 operating points where dc_zero from the ends takes 8 to 12.
    Returns (zero, {code: A})."""
    f = Counted(dc, max_count, "DC zero search", "operating points")
    table = f.seen
    start = min(max(start, lo), hi - 1)
    f0, f1 = f(start), f(start + 1)
    if f0 > 0 >= f1:
        return start + f0 / (f0 - f1), table
    slope = f1 - f0
    guess = start - f0 / slope if slope < 0 else (start if f0 > 0 else start + 1)
    if not math.isfinite(guess):
        guess = start
    c = min(max(int(round(guess)), lo), hi)
    # gallop from the guess, towards the side its sign points to
    if f(c) > 0:                    # zero above c
        a, step = c, 1
        while True:
            b = min(a + step, hi)
            if f(b) <= 0:
                break
            if b == hi:
                return hi + 0.5, table
            a, step = b, 2 * step
    else:                           # zero below c (or at it)
        b, step = c, 1
        while True:
            a = max(b - step, lo)
            if f(a) > 0:
                break
            if a == lo:
                return lo - 0.5, table
            b, step = a, 2 * step
    z, _ = dc_zero(f, a, b, max_count=max_count)
    return z, table


def dc_prediction(saddle):
    """DC flip prediction: the code where the DC injection that holds X = Y
    (saddle.dc_injection) crosses zero. Returns (predicted code, {code: A})."""
    return dc_zero(lambda c: saddle.dc_injection(c)[0])


def predict_flip(latch, env):
    """dc_prediction on a saddle deck of its own, closed afterwards."""
    sad = Saddle(latch, env)
    try:
        return dc_prediction(sad)
    finally:
        sad.close()



def run_both(job):
    """Run job(latch, stop) for both latches side by side (a thread each, one
    ngspice process each at a time) and print their lines, NAND's first. stop is
    a threading.Event set when either fails, so the other gives up early; any
    failure raises one LatchsimError naming both latches' errors."""
    results, errors = {}, {}
    stop = threading.Event()

    def work(latch):
        try:
            results[latch] = job(latch, stop)
        except LatchsimError as e:
            errors[latch] = e
        except BaseException as e:  # noqa: BLE001 - reported as a failed run below
            errors[latch] = LatchsimError("%s: %s" % (type(e).__name__, e))
        if latch in errors:
            log("%s latch stopped: %s" % (latch, errors[latch]))
            stop.set()

    threads = [threading.Thread(target=work, args=(lt,)) for lt in ("nand", "nor")]
    for t in threads:
        t.start()
    for t in threads:
        t.join()
    if errors:
        raise LatchsimError("; ".join("%s latch: %s" % (lt, errors[lt]) for lt in sorted(errors)))
    for latch in ("nand", "nor"):
        for ln in results[latch]:
            print(ln, flush=True)

def cpu_seconds():
    """User and system CPU of this process and of every child it has waited for
    (the ngspice runs), in s."""
    own, kids = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + kids.ru_utime + kids.ru_stime


def main_wrapper(body):
    """Run a bench body; any LatchsimError or ngspice failure exits non-zero.
    Prints the bench's own CPU time last as cpu_s (for the README's CPU table,
    design review R28)."""
    t0 = time.time()
    try:
        body()
    except LatchsimError as e:
        print("ERROR: %s" % e, flush=True)
        log("ERROR: %s" % e)
        sys.exit(1)
    print("cpu_s = %.1f" % cpu_seconds(), flush=True)
    log("wall time %.1f s" % (time.time() - t0))
