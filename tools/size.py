#!/usr/bin/env python3
"""Latch and trim-bank sizing from the gm/ID tables (tools/gmid.py) and the budgets.

    python3 tools/size.py      prints each derived size with its equation's figures

tests/test_size.py holds cells/latch_nand.spice, cells/latch_nor.spice and
cells/trim_bank.spice to derive(). A size is either derived exactly on its grid, or
derived as a bound and held within a window whose other end is a measured trade-off
(named beside the figure below). Figures typed in here are the architecture's
budgets or measurements, each with its source.

Operating point. Tables are at |VDS| = VDD/2 with source on bulk; a W/L device is
read on the nearest table length L_t >= L at the same current per square,
id_w = I L / (W L_t). Body effect (the cascodes' sources sit off their bulk) and the
CK switch's drop are left out of the saddle and headroom figures.
  tail current   I_tail = W_tail I_sq(corner) K_WIDE     L = 1u copies of the bias's 1u/1u
                 loads (I_sq measured per corner, K_WIDE the measured per-um factor)
  saddle         NAND: V_s = VDD - VSG_pair(I_tail)      NOR: V_s = VGS_pair(I_tail)
  node           C_node = sum W Cgg/W(L, |VGS|) of the gates on X (other side's cross
                 pair, first output inverter) + sum of the drains on X, JUNCAP2 zero bias
                 (AD Cj + PD Cjsw + W Cjgat); Cgg/W linear in L between table lengths;
                 no wire, no Miller share of the cross pair's Cgd
Latch. The regenerating device is the NAND's cross PMOS and the NOR's cross NMOS;
the other cross device is a cascode on the tail, and the tail sets the race current.
  tail W         tau = C_node / (I_tail gm/ID_pair(I_tail)) <= TAU_MAX at slow_cold:
                 the smallest W on the 1 um grid; the netlist may sit TAIL_STEP above it
                 (C_node leaves out wire and Miller); the bounds below are taken at the
                 window's top (most current: lowest NAND saddle, least tail headroom)
  NAND pair W    smallest on the 0.5 um grid with V_s(slow_cold) >= V_SADDLE_MIN_NAND
  NOR pair W     the drawn 1u (first cut's; its gate is the larger part of the node)
  pair L         Pelgrom offset over the measured noise at tt,
                   r = sqrt((gm_pair dVT_pair)^2 + (I_tail gm/ID_tail dVT_tail)^2) / sigma,
                   dVT = sqrt(2) A_VT / sqrt(W L);
                 L_PAIR lies between the shortest L on the 0.1 um grid with r <= RATIO_MAX
                 and the shortest with r <= RATIO_AIM (NAND: W follows L by the saddle rule)
  cascode        tail |VDS| = |V_s| - |VGS_casc(I_tail)| >= V_DSsat = UT (2 sqrt(IC + 0.25) + 3)
                 at slow_cold (charge-based EKV, IC of the tail): NAND the smallest W on the
                 0.5 um grid, L = the pair's; NOR a window from that bound (0.1 um grid)
                 to below the measured 2u, L = 2 L_MIN
  CK switch      triode drop I_tail / g_on, g_on ~ the saturated gm at the switch's |VGS|
                 (square law): W between the least one whose drop fits the tail's headroom
                 |VDS| - V_DSsat and the drawn, measured width; L above L_MIN (R21), at
                 most 2 L_MIN
Trim bank (architecture, Trim rules 1 to 3):
  unit current   I_unit = STEP_SIGMA sigma (sigma measured at tt)
  unit-bias      NUB = I_UB / I_unit (I_UB measured), one integer for both latches at
  diode          their geometric-mean sigma; the netlist's NUB keeps I_UB / NUB / sigma
                 inside STEP_WINDOW for both latches
  unit           W = 1u (rule 2), L = ceil((GMID_RULE3 A_VT,p / UNIT_SIGMA_MAX)^2 / W) um
  mirror         diode input and pull-down alike (1:1): L in rule 1's 0.3 to 0.5 um
                 (drawn 0.4u), W = 1u (rule 2's least), drain under 1.5 fF (rule 3); the
                 Pelgrom gain sigma sqrt(2) gm/ID A_VT,n / sqrt(W L) is printed against
                 rule 3's 10 %
"""
import functools
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import gmid  # noqa: E402

NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"
K_B, Q_E = 1.380649e-23, 1.602176634e-19
L_MIN = 0.13                       # um, the kit's minimum length

# --- budgets (architecture, Budgets; design review R11, R14, R21, R26)
TAU_MAX = 200e-12                  # s, regeneration time constant at slow_cold
RATIO_MAX = 8.0                    # offset/noise at every corner
RATIO_AIM = 7.0                    # offset/noise where step/sigma is smallest
STEP_SIGMA = 0.265                 # trim step over sigma, target
STEP_WINDOW = (0.23, 0.31)         # trim step over sigma, allowed spread
A_VT = {NMOS: 3.9e-3, PMOS: 2.2e-3}   # V um, Pelgrom (architecture, Trim, rule 3)
UNIT_SIGMA_MAX = 0.03              # rule 3: unit sigma at most 3 %
GMID_RULE3 = 30.0                  # 1/V: rule 3's own conversion, 1 mV of VT = 3 % of a unit
MIRROR_GAIN_SIGMA_MAX = 0.10       # rule 3: a side's mirror gain error, sigma
MIRROR_DRAIN_MAX = 1.5e-15         # F, rule 3: the pull-down's drain
L_QUASI_STATIC = (0.3, 0.5)        # um, rule 1: a trim device that follows the firing edge
POWER_LIMIT = 16e-6                # W, at tt, 1.2 V

# --- measured inputs
# Bias reference's 1u/1u loads: NMOS on VBN and PMOS on VBP at VDS 0.4 V (ngspice .op,
# the bias cell's key numbers).
I_SQ = {NMOS: {"tt": 0.30e-6, "slow_cold": 0.18e-6, "fast_hot": 0.44e-6},
        PMOS: {"tt": 0.32e-6, "slow_cold": 0.20e-6, "fast_hot": 0.44e-6}}
# Per-um factor of a wide L = 1u copy against the 1u/1u load. NMOS: the kit's
# narrow-width effect, ngspice .dc at tt, W = 17u carried 13.5 uA against 0.30 uA in
# W = 1u (the first cut). PMOS: the trim_step bench at tt read 1.64 uA in latch_nor's
# first-version 6u/1u tail at the saddle (nor_itail_ua; notes/trim_step-nor-full-scale-
# slow-cold.md), 0.85 of 6 x 0.32 uA: no narrow-width gain (its share against the
# tail's own VSD not separated). Both taken as the same at every corner.
K_WIDE = {NMOS: 2.65, PMOS: 1.64e-6 / (6 * 0.32e-6)}
# Noise sigma at tt, .noise at the saddle referred to the injection (trim_step bench).
SIGMA_TT = {"latch_nand": 63.6e-9, "latch_nor": 61.9e-9}
# Unit-bias reference: the bank's 1u/3u NMOS on VBN at tt (ngspice .op, trim_bank
# comment). Its L = 3u is itself measured: its corner slope follows the latches' sigma
# (notes/trim-bank-unit-bias-long-l.md and the trim_bank comment), so it is held, not derived.
I_UB = 0.25e-6
UB_REF = (1.0, 3.0)
I_FOLLOWER = 80e-9                 # A, a gate-line follower's sink at tt (trim_bank comment)
# The NAND saddle at slow_cold must stay clear of the first output inverter's low
# trip (0.48 V at slow_cold, .dc, notes/latch-output-chain.md): 1u/0.3u and 1.2u/0.3u
# cross PMOS (saddle 0.52 to 0.53 V) gave an inverted flip pair in the decision bench,
# 1.5u/0.3u (0.549 V) an ordered one (notes/latch_nand-matched-loop-saddle.md).
V_SADDLE_MIN_NAND = 0.54
# Kit junctions, JUNCAP2 zero-bias at tt (sg13g2_moslv_mod.lib: cjorbot, cjorsti,
# cjorgat): F/um2, F/um, F/um of gate edge. Drawn as the project does: AD = W 0.34u,
# PD = 2 (W + 0.34u).
CJ = {NMOS: (0.97636e-15, 0.025279e-15, 0.030e-15),
      PMOS: (0.86306e-15, 0.031915e-15, 0.027474e-15)}

# --- cells. Output-chain gates on X are set by their trip points (notes/
# latch-output-chain.md), not here: (device, W, L, count) as drawn.
OUT_GATES = {"latch_nand": [(PMOS, 0.15, 0.13, 2), (NMOS, 0.6, 0.13, 1)],
             "latch_nor": [(PMOS, 0.6, 0.13, 1), (NMOS, 0.15, 0.13, 2)]}
# Other drains on X: the reset device and the trim device on the node (NAND: the
# steering device, NOR: the bare pull-down).
OUT_DRAINS = {"latch_nand": [(PMOS, 0.3), (NMOS, 1.0)],
              "latch_nor": [(NMOS, 0.15), (NMOS, 1.0)]}
LATCH = {
    # regenerating device, cascode device, tail device
    "latch_nand": {"pair": PMOS, "casc": NMOS, "tail": NMOS,
                   "names": {"pair": ("XMPX", "XMPY"), "casc": ("XMNX", "XMNY"),
                             "ck": ("XMCX", "XMCY"), "tail": ("XMTX", "XMTY")}},
    "latch_nor": {"pair": NMOS, "casc": PMOS, "tail": PMOS,
                  "names": {"pair": ("XMNX", "XMNY"), "casc": ("XMPX", "XMPY"),
                            "ck": ("XMCX", "XMCY"), "tail": ("XMTX", "XMTY")}},
}
# Pair L chosen inside the matching window (test_size checks it): the NAND at the aim
# of 7 (its cell comment), the NOR at the limit of 8. The Pelgrom estimate is a
# bound: dev runs of the R21 revisions (30 seeds, transient offsets) measured
# offset/noise 2.42 / 2.47 / 2.70 (NAND) and 1.52 / 1.18 / 2.57 (NOR) at tt /
# slow_cold / fast_hot, against 5.7 and 7.4 estimated here at tt.
L_PAIR = {"latch_nand": 0.3, "latch_nor": 0.4}
# NOR pair W: the first cut's 1u, kept in the R21 revision: with L = 0.4u its gate
# is the larger part of the node (cell comment); no equation of its own here.
W_PAIR_NOR = 1.0
# Tail: the netlist may sit this far above the tau width (C_node leaves out wire and
# the Miller share of the cross pair's Cgd). Drawn: NAND 7u, "not 6u", to keep
# slow_cold inside its 3.2 ns decision budget with the longer cross pair (cell
# comment; decision bench 3.08 ns at slow_cold); NOR 12u, the first version's 6u
# doubled for the race current (slow_cold near balance 5.8 ns -> 3.0 ns, decision
# bench 2.93 ns; notes/latch-nor-long-cross-pmos.md). The first version's 6u came
# from a per-um current that took the NMOS's K_WIDE for the PMOS; with the measured
# PMOS factor the tau equation itself gives 11u.
TAIL_STEP = 1.0
GRID = {"pair": 0.5, "tail": 1.0, "casc_nand": 0.5, "casc_nor": 0.1, "l": 0.1}
# Measured trade-offs that set a width inside its derived bound (cell comments):
#   NAND CK 0.6u/0.2u: small channel and junction on nx/tx, ~5 mV drop at the saddle
#   NOR CK 2u/0.26u: tx's charge reaches px at the edge (1u: 15 % slower)
#   NOR cascode 1.2u/0.26u: 2u/0.26u 10 % slower, 4u/0.26u 55 % slower at slow_cold
W_CK = {"latch_nand": 0.6, "latch_nor": 2.0}
L_CK = {"latch_nand": 0.2, "latch_nor": 2 * L_MIN}
W_CASC_NOR_DRAWN, W_CASC_NOR_SLOWER = 1.2, 2.0
# Trim mirror: L chosen inside rule 1's window; W = 1u (rule 2's least width).
# Pull-down over bank input, per latch (measured at tt, trim_step and hand
# balances on the trim-bank branch): latch_nand's transient weighs its trim 0.93
# of the DC shape and its sigma is 66 nA; latch_nor's mirror runs at a DC gain of
# about 1.17 (DIBL: its pull-down's drain is the output at the saddle) with a
# transient weight of about 0.94 and sigma 62 nA. 1.2:1 for the NAND puts both
# steps near 0.26 to 0.28 sigma with one bank. latch_nand's cascode XMK is the
# bank's XMC at the same ratio (same current density, equal drain voltages).
MIRROR_RATIO = {"latch_nand": 1.2, "latch_nor": 1.0}
L_MIRROR, W_MIRROR = 0.4, 1.0


class Size:
    """A device's derived W and L (um) with the window the netlist must sit in."""

    def __init__(self, w, l, w_win=None, l_win=None, why=""):
        self.w, self.l, self.why = w, l, why
        self.w_win = w_win or (w, w)
        self.l_win = l_win or (l, l)

    def holds(self, w, l, tol=1e-6):
        return (self.w_win[0] - tol <= w <= self.w_win[1] + tol
                and self.l_win[0] - tol <= l <= self.l_win[1] + tol)

    def __repr__(self):
        def span(v, win):
            return f"{v:g}" if win[0] == win[1] else f"{v:g} [{win[0]:g}..{win[1]:g}]"
        return f"{span(self.w, self.w_win)}u/{span(self.l, self.l_win)}u"


# ------------------------------------------------------------ device level ----

def ut(corner):
    return K_B * (gmid.CORNERS[corner][2] + 273.15) / Q_E


def vdd(corner):
    return gmid.CORNERS[corner][1]


def table_l(l_um):
    """Nearest table length at or above l_um (the longest for a longer device)."""
    return min((l for l in gmid.LENGTHS if l >= l_um - 1e-9), default=max(gmid.LENGTHS))


@functools.lru_cache(maxsize=None)
def table(dev, corner):
    return gmid.load(dev, corner)


def op(dev, corner, w, l, i):
    """(gm/ID, |VGS|) of a W/L device carrying i in saturation, read on the table at
    the same current per square."""
    lt = table_l(l)
    t = table(dev, corner)
    idw = max(i * l / (w * lt), float(t.branch(lt)["id_w"][0]))   # weak inversion: peak
    return gmid.lookup(t, lt, "id_w", idw, "gm_id"), gmid.lookup(t, lt, "id_w", idw, "vgs")


def cgg(dev, corner, w, l, vgs):
    """Gate capacitance in F: W Cgg/W at |VGS|, linear in L between table lengths."""
    t = table(dev, corner)

    def at(lt):
        b = t.branch(lt)
        return gmid.lookup(t, lt, "vgs", max(vgs, float(b["vgs"][0])), "cgg_w")
    lo = max(x for x in gmid.LENGTHS if x <= l + 1e-9)
    hi = table_l(l)
    if lo == hi:
        return w * at(lo)
    return w * (at(lo) + (at(hi) - at(lo)) * (l - lo) / (hi - lo))


def cj(dev, w):
    """Drain junction in F, zero bias, drawn as AD = W 0.34u, PD = 2 (W + 0.34u)."""
    area, side, gate = CJ[dev]
    return w * 0.34 * area + 2 * (w + 0.34) * side + w * gate


def i_tail(dev, corner, w_tail):
    return w_tail * I_SQ[dev][corner] * K_WIDE[dev]


def v_dssat(dev, corner, w, l, i):
    """Charge-based EKV saturation voltage UT (2 sqrt(IC + 0.25) + 3)."""
    ic = i / (gmid.ispec_per_square(dev, corner, table_l(l)) * w / l)
    return ut(corner) * (2 * math.sqrt(ic + 0.25) + 3), ic


def ceil_grid(x, step):
    return round(math.ceil(x / step - 1e-9) * step, 6)


def smallest(f, start, step, stop):
    """Smallest x = start, start + step, ... <= stop with f(x) true."""
    n = 0
    while True:
        x = round(start + n * step, 6)
        if x > stop + 1e-9:
            raise ValueError(f"no value up to {stop:g} meets the condition")
        if f(x):
            return x
        n += 1


# -------------------------------------------------------------- latch level ----

def saddle(cell, corner, w_pair, l_pair, itail):
    d = LATCH[cell]
    _, vgs = op(d["pair"], corner, w_pair, l_pair, itail)
    return vdd(corner) - vgs if d["pair"] == PMOS else vgs


def c_node(cell, corner, w_pair, l_pair, w_casc, l_casc, itail):
    """X's capacitance: gates of the other side's cross pair and the output chain,
    drains of the own cross pair, reset and trim devices."""
    d = LATCH[cell]
    vs = saddle(cell, corner, w_pair, l_pair, itail)
    _, vgs_pair = op(d["pair"], corner, w_pair, l_pair, itail)
    _, vgs_casc = op(d["casc"], corner, w_casc, l_casc, itail)
    c = cgg(d["pair"], corner, w_pair, l_pair, vgs_pair) + cgg(d["casc"], corner, w_casc, l_casc, vgs_casc)
    for dev, w, l, n in OUT_GATES[cell]:
        c += n * cgg(dev, corner, w, l, vs if dev == NMOS else vdd(corner) - vs)
    c += cj(d["pair"], w_pair) + cj(d["casc"], w_casc)
    c += sum(cj(dev, w) for dev, w in OUT_DRAINS[cell])
    return c


def tau(cell, corner, w_pair, l_pair, w_casc, l_casc, w_tail):
    d = LATCH[cell]
    it = i_tail(d["tail"], corner, w_tail)
    g, _ = op(d["pair"], corner, w_pair, l_pair, it)
    return c_node(cell, corner, w_pair, l_pair, w_casc, l_casc, it) / (g * it)


def tail_headroom(cell, corner, w_pair, l_pair, w_casc, l_casc, w_tail):
    """(tail |VDS| at the saddle, its V_DSsat, its IC); CK switch drop left out."""
    d = LATCH[cell]
    it = i_tail(d["tail"], corner, w_tail)
    vs = saddle(cell, corner, w_pair, l_pair, it)
    _, vgs_casc = op(d["casc"], corner, w_casc, l_casc, it)
    vds = vs - vgs_casc if d["tail"] == NMOS else vdd(corner) - vs - vgs_casc
    vsat, ic = v_dssat(d["tail"], corner, w_tail, 1.0, it)
    return vds, vsat, ic


def ck_drop(cell, corner, w_tail, vds_tail, w):
    """Triode drop of a CK switch of width w: I_tail / g_on, g_on ~ gm in saturation
    at the switch's |VGS| = VDD - |VDS of the tail| (gate at the rail, source on t)."""
    d = LATCH[cell]
    it = i_tail(d["tail"], corner, w_tail)
    dev, l = d["casc"], L_CK[cell]            # the CK switch is of the cascode's type
    lt = table_l(l)
    t = table(dev, corner)
    vgs = vdd(corner) - vds_tail
    g_sq = gmid.lookup(t, lt, "vgs", vgs, "gm_id") * gmid.lookup(t, lt, "vgs", vgs, "id_w") * lt
    return it / (g_sq * w / l)


def ratio(cell, w_pair, l_pair, w_tail):
    """Pelgrom offset over the measured noise at tt: (pair term, tail term, total)."""
    d = LATCH[cell]
    it = i_tail(d["tail"], "tt", w_tail)
    g, _ = op(d["pair"], "tt", w_pair, l_pair, it)
    g_t, _ = op(d["tail"], "tt", w_tail, 1.0, it)
    a = g * it * math.sqrt(2) * A_VT[d["pair"]] / math.sqrt(w_pair * l_pair)
    b = it * g_t * math.sqrt(2) * A_VT[d["tail"]] / math.sqrt(w_tail * 1.0)
    s = SIGMA_TT[cell]
    return a / s, b / s, math.hypot(a, b) / s


def pair_width(cell, l_pair, w_tail):
    """NAND: smallest W on the pair grid whose slow_cold saddle clears the inverter's
    trip at tail width w_tail; NOR: the drawn 1u (no equation of its own)."""
    if cell == "latch_nor":
        return W_PAIR_NOR
    it = i_tail(LATCH[cell]["tail"], "slow_cold", w_tail)
    return smallest(lambda w: saddle(cell, "slow_cold", w, l_pair, it) >= V_SADDLE_MIN_NAND,
                    GRID["pair"], GRID["pair"], 10.0)


def l_window(cell, w_tail):
    """Shortest pair L on the 0.1 um grid (above L_MIN) meeting RATIO_MAX, and the
    shortest meeting RATIO_AIM; the NAND pair's W follows L by the saddle rule."""
    def shortest(limit):
        return smallest(lambda l: ratio(cell, pair_width(cell, l, w_tail), l, w_tail)[2] <= limit,
                        0.2, GRID["l"], 2.0)
    return shortest(RATIO_MAX), shortest(RATIO_AIM)


def derive_latch(cell):
    d = LATCH[cell]
    sc = "slow_cold"
    l_pair = L_PAIR[cell]
    l_casc = l_pair if cell == "latch_nand" else 2 * L_MIN
    # Fixed point: pair W -> cascode W -> tail W from tau; the
    # saddle and headroom bounds are taken at the tail window's top (more current:
    # lower NAND saddle, less tail headroom), tau at its bottom (less current: slower).
    grid = GRID["casc_nand"] if cell == "latch_nand" else GRID["casc_nor"]

    def saturated(w_casc, top):
        vds, vsat, _ = tail_headroom(cell, sc, w_pair, l_pair, w_casc, l_casc, top)
        return vds >= vsat
    w_tail, w_pair, w_casc = 6.0, 1.0, 1.0
    for _ in range(6):
        last = (w_tail, w_pair, w_casc)
        top = w_tail + TAIL_STEP
        w_pair = pair_width(cell, l_pair, top)
        w_casc = smallest(lambda w: saturated(w, top), grid, grid, 10.0)
        # the NOR's node carries its drawn cascode's gate, not the bound's
        w_casc_c = w_casc if cell == "latch_nand" else W_CASC_NOR_DRAWN
        w_tail = smallest(lambda w: tau(cell, sc, w_pair, l_pair, w_casc_c, l_casc, w) <= TAU_MAX,
                          1.0, GRID["tail"], 40.0)
        if (w_tail, w_pair, w_casc) == last:
            break
    else:
        raise ValueError(f"{cell}: sizes did not settle: {last} -> {(w_tail, w_pair, w_casc)}")
    top = w_tail + TAIL_STEP
    vds, vsat, _ = tail_headroom(cell, sc, w_pair, l_pair, w_casc_c, l_casc, top)
    w_ck_min = smallest(lambda w: ck_drop(cell, sc, top, vds, w) <= vds - vsat, 0.15, 0.05, 10.0)
    if cell == "latch_nand":
        casc = Size(w_casc, l_casc, why="tail VDS >= V_DSsat at slow_cold; L = pair's (R21)")
    else:
        casc = Size(W_CASC_NOR_DRAWN, l_casc, (w_casc, W_CASC_NOR_SLOWER - GRID["casc_nor"]),
                    why="tail VDS >= V_DSsat .. below 2u (measured 10 % slower); L = 2 L_MIN")
    l_win = l_window(cell, top)
    sizes = {
        "pair": Size(w_pair, l_pair, l_win=l_win,
                     why=(f"saddle(slow_cold) >= {V_SADDLE_MIN_NAND:g} V; L by matching"
                          if cell == "latch_nand" else "W: first cut's 1u; L by matching")),
        "casc": casc,
        "ck": Size(W_CK[cell], L_CK[cell], (w_ck_min, W_CK[cell]), (L_MIN + 0.01, 2 * L_MIN),
                   why="W: drop inside the tail's headroom .. measured; L: R21, not minimum"),
        "tail": Size(w_tail, 1.0, (w_tail, top), why=f"tau <= {TAU_MAX * 1e12:.0f} ps at slow_cold"),
    }
    return {
        "sizes": sizes,
        "devices": {n: sizes[role] for role, names in d["names"].items() for n in names},
        "figures": figures(cell, w_pair, l_pair, w_casc_c, l_casc, W_CK[cell], w_tail, top),
        "l_window": l_win,
    }


def figures(cell, w_pair, l_pair, w_casc, l_casc, w_ck, w_tail, w_tail_drawn):
    """The budgets' figures at given sizes: tail currents, C_node, tau, saddle, tail
    headroom, CK drop, offset/noise. Used on derived and on drawn sizes."""
    d, sc = LATCH[cell], "slow_cold"
    it = {c: i_tail(d["tail"], c, w_tail_drawn) for c in ("tt", "slow_cold")}
    vds, vsat, ic = tail_headroom(cell, sc, w_pair, l_pair, w_casc, l_casc, w_tail_drawn)
    return {
        "i_tail_tau": i_tail(d["tail"], "tt", w_tail), "i_tail": it,
        "tau_tau": tau(cell, sc, w_pair, l_pair, w_casc, l_casc, w_tail),
        "tau": tau(cell, sc, w_pair, l_pair, w_casc, l_casc, w_tail_drawn),
        "c_node": c_node(cell, sc, w_pair, l_pair, w_casc, l_casc, it[sc]),
        "saddle": {c: saddle(cell, c, w_pair, l_pair, it[c]) for c in it},
        "tail_vds": vds, "tail_vdsat": vsat, "tail_ic": ic,
        "ck_drop": ck_drop(cell, sc, w_tail_drawn, vds, w_ck),
        "ratio": ratio(cell, w_pair, l_pair, w_tail_drawn),
    }


# --------------------------------------------------------------- trim bank ----

def derive_trim():
    i_unit = {c: STEP_SIGMA * s for c, s in SIGMA_TT.items()}
    nub_exact = {c: I_UB / i for c, i in i_unit.items()}
    # one bank cell serves both latches: nearest integer at the geometric mean sigma
    sigma_gm = math.sqrt(SIGMA_TT["latch_nand"] * SIGMA_TT["latch_nor"])
    nub = round(I_UB / (STEP_SIGMA * sigma_gm))
    # window: I_UB / NUB / sigma inside STEP_WINDOW for both latches
    lo = max(math.ceil(I_UB / (STEP_WINDOW[1] * s)) for s in SIGMA_TT.values())
    hi = min(math.floor(I_UB / (STEP_WINDOW[0] * s)) for s in SIGMA_TT.values())
    w_unit = 1.0
    wl_min = (GMID_RULE3 * A_VT[PMOS] / UNIT_SIGMA_MAX) ** 2
    l_unit = ceil_grid(wl_min / w_unit, 1.0)
    i_u = I_UB / nub
    # cross-check against the table: the unit's gm/ID at its own current, and the peak
    t = table(PMOS, "tt")
    gmid_op, _ = op(PMOS, "tt", w_unit, l_unit, i_u)
    gmid_peak = float(t.branch(max(gmid.LENGTHS))["gm_id"][0])
    unit_sigma = {k: g * A_VT[PMOS] / math.sqrt(w_unit * l_unit)
                  for k, g in (("rule", GMID_RULE3), ("op", gmid_op), ("peak", gmid_peak))}
    # mirror (diode input and pull-down, 1:1): Pelgrom gain sigma at one unit and full scale
    gain = {}
    for n in (1, 128):
        g, _ = op(NMOS, "tt", W_MIRROR, L_MIRROR, n * i_u)
        gain[n] = math.sqrt(2) * g * A_VT[NMOS] / math.sqrt(W_MIRROR * L_MIRROR)
    mirror = Size(W_MIRROR, L_MIRROR, l_win=L_QUASI_STATIC,
                  why="rule 1: L 0.3..0.5 um; rule 2: W 1 um; drain under 1.5 fF")
    unit = Size(w_unit, l_unit, why="W L >= (%g /V x %.1f mV um / %g %%)^2 = %.2f um2"
                % (GMID_RULE3, A_VT[PMOS] * 1e3, UNIT_SIGMA_MAX * 100, wl_min))
    return {
        "i_unit_target": i_unit, "nub_exact": nub_exact, "nub": nub, "nub_window": (lo, hi),
        "i_unit": i_u, "unit": unit, "unit_sigma": unit_sigma, "wl_min": wl_min,
        "ub_ref": Size(*UB_REF, why="measured corner slope (held, not derived)"),
        "mirror": mirror, "mirror_drain": cj(NMOS, W_MIRROR), "mirror_gain_sigma": gain,
        "step_sigma_at": {c: I_UB / nub / s for c, s in SIGMA_TT.items()},
    }


def derive():
    out = {cell: derive_latch(cell) for cell in LATCH}
    out["trim_bank"] = derive_trim()
    return out


def power_sum(nub, vc_units=4):
    """Budgets' power line at tt, 1.2 V: first cut 3.0 uW, logic idle 0.5 uW, pull-down
    while a node is high 1.5 uW, and two banks, each its unit-bias reference, VC's
    units, the two followers' sinks and 128 units at full scale."""
    i_u = I_UB / nub
    bank = (I_UB + vc_units * i_u + 2 * I_FOLLOWER + 128 * i_u) * vdd("tt")
    return 3.0e-6 + 0.5e-6 + 1.5e-6 + 2 * bank, bank


def print_latch(cell, x):
    f = x["figures"]
    print(f"{cell}:")
    for role, s in x["sizes"].items():
        print(f"  {role:5s} {s!r:30s} {s.why}")
    print(f"  I_tail {f['i_tail_tau'] * 1e6:.2f} uA at tt at the tau width; one grid step above "
          f"{f['i_tail']['tt'] * 1e6:.2f} uA tt, {f['i_tail']['slow_cold'] * 1e6:.2f} uA slow_cold")
    print(f"  slow_cold: C_node {f['c_node'] * 1e15:.1f} fF, tau {f['tau_tau'] * 1e12:.0f} ps at the "
          f"tau width, {f['tau'] * 1e12:.0f} ps one step above; saddle {f['saddle']['tt']:.3f} V tt, "
          f"{f['saddle']['slow_cold']:.3f} V slow_cold")
    print(f"  slow_cold: tail |VDS| {f['tail_vds'] * 1e3:.0f} mV against V_DSsat "
          f"{f['tail_vdsat'] * 1e3:.0f} mV (IC {f['tail_ic']:.2f}), CK drop {f['ck_drop'] * 1e3:.1f} mV")
    a, b, r = f["ratio"]
    print(f"  offset/noise, Pelgrom at tt: {r:.2f} (pair {a:.2f}, tail {b:.2f}); pair L window "
          f"{x['l_window'][0]:g}..{x['l_window'][1]:g} um for {RATIO_MAX:g}..{RATIO_AIM:g}")


def main():
    d = derive()
    for cell in LATCH:
        print_latch(cell, d[cell])
    t = d["trim_bank"]
    print("trim_bank:")
    for c in SIGMA_TT:
        print(f"  {c}: I_unit = {STEP_SIGMA} x {SIGMA_TT[c] * 1e9:.1f} nA = "
              f"{t['i_unit_target'][c] * 1e9:.2f} nA, NUB = {I_UB * 1e6:.2f} uA / I_unit = "
              f"{t['nub_exact'][c]:.2f}")
    print(f"  NUB {t['nub']} (window {t['nub_window'][0]}..{t['nub_window'][1]} for step/sigma "
          f"{STEP_WINDOW[0]}..{STEP_WINDOW[1]}), unit {t['i_unit'] * 1e9:.2f} nA, step/sigma "
          + ", ".join(f"{c} {v:.3f}" for c, v in t["step_sigma_at"].items()))
    us = t["unit_sigma"]
    print(f"  unit {t['unit']!r}: {t['unit'].why}; sigma {us['rule'] * 100:.1f} % "
          f"(table: {us['op'] * 100:.1f} % at its current, {us['peak'] * 100:.1f} % at the gm/ID peak)")
    print(f"  unit-bias reference {t['ub_ref']!r}: {t['ub_ref'].why}")
    g = t["mirror_gain_sigma"]
    flag = "" if max(g.values()) <= MIRROR_GAIN_SIGMA_MAX else "  OVER rule 3's 10 %"
    print(f"  mirror input and pull-down {t['mirror']!r}: {t['mirror'].why}; drain "
          f"{t['mirror_drain'] * 1e15:.2f} fF; gain sigma {g[1] * 100:.0f} % at 1 unit, "
          f"{g[128] * 100:.0f} % at 128{flag}")
    p, bank = power_sum(t["nub"])
    print(f"  power line {p * 1e6:.1f} uW of {POWER_LIMIT * 1e6:g} (bank {bank * 1e6:.2f} uW each)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
