"""Aurbit core layout: one gdstk script, kit layers of IHP SG13G2, wires placed here.

    python layout/core.py [OUTDIR]      writes OUTDIR/capture_ddr.gds (default build/gds)

A block is one function that returns its gdstk cell. Shared helpers below draw
a MOS strip with its contacts, a tap row with its rail, and a Via1 on a track.
Later blocks (latch_nand, latch_nor, the trim banks) join as functions of their
own. All coordinates are integer nanometres, turned to um only in rect().

Plan of a block (capture_ddr): a VSS rail on a substrate-tie row at the bottom,
the NMOS row, a channel of horizontal Metal2 tracks, the PMOS row in one NWell,
and a VVDD rail on an n-well-tie row at the top. Gates are vertical poly; each
terminal that leaves its row (a drain, a source that is no supply, a gate) is a
vertical Metal1 stub on a 0.4 um column grid, ending on its net's track with a
Via1. Sources on a supply run straight to their rail on Metal1. The NMOS and
PMOS rows never put two different nets on one column, so stubs from above and
below never meet; the script checks that, and the tracks' spans, as it draws.
"""
import sys
from pathlib import Path

import gdstk

# --- kit layers (libs.tech/klayout/tech/sg13g2.map and sg13g2.lyp) ----------
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_TEXT = (8, 25)
VIA1 = (19, 0)
METAL2 = (10, 0)
METAL2_PIN = (10, 2)
METAL2_TEXT = (10, 25)
VIA2 = (29, 0)
METAL3 = (30, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
MIM = (36, 0)
VMIM = (129, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)

# --- dimensions, nm (kit rule names from main_rules.md and the kit deck) -----
UNIT = 200            # half a column; terminals sit on whole columns (400 nm)
CONT_W = 160          # Cnt.a
CONT_ENC = 70         # Cnt.c (Activ), Cnt.d (GatPoly)
PAD = CONT_W + 2 * CONT_ENC   # 300: Activ or poly square round one contact
M1_STUB = 210         # Metal1 on a contact or a Via1: Via1 0.19 + 2 x 0.01 (V1.c)
M1_END = 50           # M1.c1 and V1.c1 end caps
VIA_W = 190           # V1.a
M2_W = 200            # Via1 + 2 x 0.005 (M2.c)
M2_END = 50           # M2.c1
M2_MIN_LEN = 800      # M2.d: 0.144 um2 at 0.2 um wide is 0.72 um
TRACK_PITCH = 420     # M2 0.20 + 0.22 (M2.b 0.21)
GATE_END = 180        # Gat.c end cap over Activ
POLY_ACT = 70         # Gat.d; also Cont on poly 0.14 from Activ (Cnt.e)
LEVEL_STEP = 480      # two poly pads of neighbouring gates: 0.30 + 0.18 (Gat.b)


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((min(x0, x1) / 1000, min(y0, y1) / 1000),
                             (max(x0, x1) / 1000, max(y0, y1) / 1000),
                             layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, size):
    rect(cell, layer, x - size // 2, y - size // 2, x + size - size // 2, y + size - size // 2)


def label(cell, metal, pin, text, name, x, y, w=M1_STUB, h=M1_STUB):
    """A port: a pin shape and its name on the metal's text layer, in the top cell."""
    rect(cell, metal, x - w // 2, y - h // 2, x + w // 2, y + h // 2)
    rect(cell, pin, x - w // 2, y - h // 2, x + w // 2, y + h // 2)
    cell.add(gdstk.Label(name, (x / 1000, y / 1000), layer=text[0], texttype=text[1]))


def via1(cell, x, y):
    """Via1 on a vertical Metal1 stub and a horizontal Metal2 track (their own shapes drawn apart)."""
    square(cell, VIA1, x, y, VIA_W)


def terminals(items, fit=False):
    """x offsets (in UNIT) of a strip's items: contact to gate 2 units, 3 for a long gate, gate to gate 2.
    fit: spaced by the gates' own lengths instead, the fewest units that keep a contact 0.11 from a
    gate (Cnt.f) and two gates 0.18 apart (Gat.b), 2 at least (a 1 um gate takes 4 from a contact)."""
    out, x, prev = [], 0, None
    for kind, net, *length in items:
        if prev is not None and fit:
            half = [(ln or [130])[0] / 2 if k == "g" else CONT_W / 2 for k, ln in ((kind, length), prev)]
            gap = 180 if kind == "g" and prev[0] == "g" else 110
            x += max(2, -(-int(sum(half) + gap) // UNIT))
        elif prev is not None:
            long_gate = any(k == "g" and (ln or [130])[0] > 130 for k, ln in ((kind, length), prev))
            x += 3 if long_gate else 2
        out.append([x, kind, net, (length or [130])[0]])
        prev = (kind, length)
    return out, x


def mos_strip(cell, items, x0, yc, w, pmos, flip=False, half=None, widths=None, levels=None, fit=False):
    """One diffusion strip: ('c', net) a contacted node, ('g', net[, L]) a gate; uncontacted
    nodes between two gates are the series nodes. half is the Activ half-height reserved in
    the row (default ROW_HALF). Returns the terminals that leave the row:
    (x, net, kind, y of the Metal1 end at the device, level).
    widths: one W per gate, in the items' order: each gate's diffusion is drawn at its own W,
    all of them flush with the row's edge towards the channel, every contact 0.15 inside that
    edge on a square pad; the W changes on a contact, or halfway between two gates' poly.
    levels: each gate's pad level (0 or 1), in the items' order, instead of the alternation;
    with widths, -1 draws no pad: the poly stops 0.07 past the edge, returned as kind 't'.
    fit: terminal spacing from the gates' lengths (terminals)."""
    half_row = ROW_HALF if half is None else half
    terms, length = terminals(items, fit)
    if widths is not None or levels is not None:    # per-gate values ride on the terms through the flip
        ws, lv = iter(widths or []), iter(levels or [])
        for t in terms:
            t.append((next(ws, w), next(lv, None)) if t[1] == "g" else (None, None))
    if flip:
        terms = sorted(([length - x, *rest] for x, *rest in terms), key=lambda t: t[0])
    for t in terms:
        t[0] = x0 + t[0] * UNIT
    xs = [t[0] for t in terms if t[1] == "c"]
    sgn = -1 if pmos else 1                        # gates and stubs leave towards the channel
    edge = yc + sgn * half_row                     # the row's outermost Activ towards the channel
    if widths is not None:
        return _strip_flush(cell, terms, edge, sgn, half_row, levels is not None)
    dog = w < PAD                                  # narrow device: square pads round the contacts
    if dog:
        rect(cell, ACTIV, xs[0], yc - w // 2, xs[-1], yc + w // 2)
        for x in xs:
            square(cell, ACTIV, x, yc, PAD)
    else:
        rect(cell, ACTIV, xs[0] - PAD // 2, yc - w // 2, xs[-1] + PAD // 2, yc + w // 2)
    half = max(w, PAD) // 2 if dog else w // 2
    out = []
    prev_level = None
    for x, kind, net, ln, *extra in terms:
        if kind == "c":
            square(cell, CONT, x, yc, CONT_W)
            out.append((x, net, "c", yc - sgn * (CONT_W // 2 + M1_END), None))
            prev_level = None
            continue
        level = 1 if prev_level == 0 else 0        # a gate beside a gate puts its pad one step further
        if extra and extra[0][1] is not None:
            level = extra[0][1]
        prev_level = level
        pad_near = edge + sgn * (POLY_ACT + level * LEVEL_STEP)
        pad_far = pad_near + sgn * PAD
        pw = max(PAD, ln)
        rect(cell, GATPOLY, x - ln // 2, yc - sgn * (w // 2 + GATE_END), x + ln // 2, pad_near)
        rect(cell, GATPOLY, x - pw // 2, pad_near, x + pw // 2, pad_far)
        cy = (pad_near + pad_far) // 2
        square(cell, CONT, x, cy, CONT_W)
        out.append((x, net, "g", cy - sgn * (CONT_W // 2 + M1_END), level))
    assert half <= half_row
    return out, (xs[0] - PAD // 2, xs[-1] + PAD // 2)


def _strip_flush(cell, terms, edge, sgn, half_row, explicit):
    """mos_strip's drawing with one W per gate, flush with the row's channel-side edge."""
    yc = edge - sgn * (PAD // 2)                   # contacts' centre line
    out, prev_level = [], None
    for i, (x, kind, net, ln, (wg, lvl)) in enumerate(terms):
        if kind == "c":
            square(cell, ACTIV, x, yc, PAD)
            square(cell, CONT, x, yc, CONT_W)
            out.append((x, net, "c", yc - sgn * (CONT_W // 2 + M1_END), None))
            prev_level = None
            continue
        assert max(wg, PAD) <= 2 * half_row, f"{net}: W {wg} beyond the row"
        ends = []
        for j in (i - 1, i + 1):                   # the gate's diffusion reaches its neighbours
            xn, kn, _, lnn = terms[j][:4]
            side = 1 if xn > x else -1
            if kn == "c":                           # over the contact's whole pad
                ends.append(xn + side * (PAD // 2))
            else:                                   # halfway across the gap between the two polys
                ends.append((x + side * ln // 2 + xn - side * lnn // 2) // 2)
        rect(cell, ACTIV, ends[0], edge, ends[1], edge - sgn * wg)
        level = lvl if explicit else (1 if prev_level == 0 else 0)
        prev_level = level
        if level == -1:                            # no pad: the caller carries the poly on
            rect(cell, GATPOLY, x - ln // 2, edge - sgn * (wg + GATE_END), x + ln // 2, edge + sgn * POLY_ACT)
            out.append((x, net, "t", edge + sgn * POLY_ACT, level))
            continue
        pad_near = edge + sgn * (POLY_ACT + level * LEVEL_STEP)
        pad_far = pad_near + sgn * PAD
        pw = max(PAD, ln)
        rect(cell, GATPOLY, x - ln // 2, edge - sgn * (wg + GATE_END), x + ln // 2, pad_near)
        rect(cell, GATPOLY, x - pw // 2, pad_near, x + pw // 2, pad_far)
        cy = (pad_near + pad_far) // 2
        square(cell, CONT, x, cy, CONT_W)
        out.append((x, net, "g", cy - sgn * (CONT_W // 2 + M1_END), level))
    xs = [t[0] for t in terms if t[1] == "c"]
    return out, (min(xs) - PAD // 2, max(xs) + PAD // 2)


ROW_HALF = 300        # Activ half-height reserved in a row (widest device 0.6 um)


def tap_row(cell, x0, x1, y, ptap, contact_xs):
    """A tie row under its Metal1 rail: p+ (substrate tie) or n+ in the NWell (well tie)."""
    rect(cell, ACTIV, x0, y - PAD // 2, x1, y + PAD // 2)
    if ptap:
        rect(cell, PSD, x0 - 30, y - PAD // 2 - 30, x1 + 30, y + PAD // 2 + 30)   # pSD.c1, pSD.a
    for x in contact_xs:
        square(cell, CONT, x, y, CONT_W)
    rect(cell, METAL1, x0 - 150, y - 220, x1 + 150, y + 220)


# --- capture_ddr ----------------------------------------------------------------
# Strips of cells/capture_ddr.spice; widths in nm. Series nodes (ar, br, cr, af,
# bf, cf, m1 to m4) are the uncontacted diffusion between two gates.
CAPTURE_N = {   # name: (W, items)  all sg13_lv_nmos, L 0.13
    "N1": (150, [("c", "xr"), ("g", "CK"), ("g", "DR"), ("c", "VSS"), ("g", "DF"), ("c", "xf")]),   # MR2 MR3 | MF3
    "N2": (150, [("c", "yr"), ("g", "CK"), ("c", "VSS"), ("g", "yr"), ("c", "qrb")]),              # MR4 | MR7
    "N3": (150, [("c", "QR"), ("g", "qrb"), ("c", "VSS"), ("g", "CK"), ("c", "ckb")]),             # MR10 | MS1
    "N4": (150, [("c", "VSS"), ("g", "QR"), ("g", "CK"), ("c", "m"), ("g", "ckb"), ("g", "QF"), ("c", "VSS")]),  # MS6 MS5 | MS9 MS10
    "N5": (300, [("c", "yf"), ("g", "xf"), ("g", "CK"), ("c", "VSS")]),                            # MF5 MF6
    "N6": (300, [("c", "BIT"), ("g", "m"), ("c", "VSS"), ("g", "qfb"), ("c", "QF")]),              # MS11 | MF10
    "N7": (150, [("c", "qfb"), ("g", "CK"), ("g", "yf"), ("c", "VSS")]),                           # MF8 MF9
}
CAPTURE_P = {   # all sg13_lv_pmos, L 0.13 but the keeper MFK (0.5)
    "P1": (150, [("c", "xr"), ("g", "DR"), ("c", "VVDD"), ("g", "CK"), ("c", "yf"), ("g", "qfb", 500),
                 ("c", "VVDD")]),                                                                  # MR1 | MF4 | MFK
    "P2": (500, [("c", "yr"), ("g", "xr"), ("g", "CK"), ("c", "VVDD"), ("g", "qrb"), ("c", "QR")]),  # MR5 MR6 | MR11
    "P3": (500, [("c", "qfb"), ("g", "yf"), ("c", "VVDD")]),                                       # MF7
    "P4": (300, [("c", "QF"), ("g", "qfb"), ("c", "VVDD"), ("g", "DF"), ("g", "CK"), ("c", "xf")]),  # MF11 | MF1 MF2
    "P5": (300, [("c", "ckb"), ("g", "CK"), ("c", "VVDD"), ("g", "QR"), ("g", "ckb"), ("c", "m"),
                 ("g", "CK"), ("g", "QF"), ("c", "VVDD")]),                                        # MS2 | MS3 MS4 | MS8 MS7
    "P6": (600, [("c", "BIT"), ("g", "m"), ("c", "VVDD")]),                                        # MS12
    "P7": (150, [("c", "VVDD"), ("g", "yr"), ("g", "CK"), ("c", "qrb")]),                          # MR8 MR9
}
# Placement: (strip, mirrored, first column in UNIT). Chosen so that no column
# carries two nets (checked below), with short spans for the dynamic nodes (xr,
# yr, qrb, xf, yf, qfb): 20.4 um of columns, 7 tracks.
CAPTURE_PLACE = [("N6", False, 0), ("P6", False, 0), ("P4", False, 8), ("N1", True, 18),
                 ("P1", False, 28), ("N7", False, 32), ("N5", False, 41), ("P3", True, 45),
                 ("P7", False, 52), ("N2", False, 54), ("P2", False, 64), ("N3", False, 70),
                 ("P5", False, 78), ("N4", True, 90)]
# Channel tracks, bottom up; nets sharing a track have spans apart.
CAPTURE_TRACKS = {"BIT": 0, "qfb": 0, "yr": 0, "QR": 0, "m": 1, "QF": 2, "DF": 3, "DR": 3,
                  "yf": 3, "qrb": 3, "ckb": 3, "CK": 4, "xf": 5, "xr": 6}
CAPTURE_PORTS = ["CK", "DR", "DF", "QR", "QF", "BIT"]


def capture_ddr():
    cell = gdstk.Cell("capture_ddr")
    x0 = 600                                   # column 0
    y_vss = 0                                  # VSS rail and substrate ties
    y_n = 650                                  # NMOS row centre: gates 0.30 from the tie's pSD (pSD.j)
    n_edge = y_n + ROW_HALF
    y_track0 = n_edge + POLY_ACT + LEVEL_STEP + PAD + 330
    y_tracks = [y_track0 + i * TRACK_PITCH for i in range(max(CAPTURE_TRACKS.values()) + 1)]
    y_p = y_tracks[-1] + 330 + PAD + LEVEL_STEP + POLY_ACT + ROW_HALF   # PMOS row centre
    y_vdd = y_p + ROW_HALF + 300 + 30 + PAD // 2 + 20   # pSD 0.30 past the gates, 0.03 to the tie (pSD.d1)

    stubs, extent = [], [None, None]
    for name, flipped, col in CAPTURE_PLACE:
        pmos = name.startswith("P")
        w, items = (CAPTURE_P if pmos else CAPTURE_N)[name]
        terms, (a, b) = mos_strip(cell, items, x0 + col * UNIT, y_p if pmos else y_n, w, pmos, flipped)
        extent = [a if extent[0] is None else min(extent[0], a), b if extent[1] is None else max(extent[1], b)]
        for x, net, kind, y_dev, level in terms:
            stubs.append((x, net, pmos, y_dev))
    width = extent[1] + 600

    # no column may carry two nets: stubs of different nets 0.4 um apart at least
    channel = [s for s in stubs if s[1] not in ("VSS", "VVDD")]
    for i, (xa, na, pa, _) in enumerate(channel):
        for xb, nb, pb, _ in channel[i + 1:]:
            d = abs(xa - xb)
            assert d >= 2 * UNIT or (na == nb and d == 0), f"column clash {na}@{xa} {nb}@{xb}"

    # supplies: stubs straight to their rail
    for x, net, pmos, y_dev in stubs:
        if net == "VSS":
            rect(cell, METAL1, x - M1_STUB // 2, y_vss, x + M1_STUB // 2, y_dev + 2 * M1_END + CONT_W)
        elif net == "VVDD":
            rect(cell, METAL1, x - M1_STUB // 2, y_vdd, x + M1_STUB // 2, y_dev - 2 * M1_END - CONT_W)
    # signals: stub to the net's track, Via1, and the track on Metal2
    spans = {}
    for x, net, pmos, y_dev in channel:
        y = y_tracks[CAPTURE_TRACKS[net]]
        end = y - (VIA_W // 2 + M1_END) if pmos else y + VIA_W // 2 + M1_END
        rect(cell, METAL1, x - M1_STUB // 2, y_dev, x + M1_STUB // 2, end)
        via1(cell, x, y)
        lo, hi = spans.get(net, (x, x))
        spans[net] = (min(lo, x), max(hi, x))
    by_track = {}
    for net, (lo, hi) in spans.items():
        by_track.setdefault(CAPTURE_TRACKS[net], []).append((lo, hi, net))
    for t, nets in by_track.items():
        drawn = []
        for lo, hi, net in sorted(nets):
            a, b = lo - VIA_W // 2 - M2_END, hi + VIA_W // 2 + M2_END
            grow = max(0, M2_MIN_LEN - (b - a)) // 2      # M2.d: a net on one column still gets 0.144 um2
            drawn.append((a - grow, b + grow, net))
        for (a1, b1, n1), (a2, b2, n2) in zip(drawn, drawn[1:]):
            assert a2 - b1 >= 400, f"track {t}: {n1} and {n2} too close"
        for a, b, net in drawn:
            y = y_tracks[t]
            rect(cell, METAL2, a, y - M2_W // 2, b, y + M2_W // 2)

    # substrate ties under VSS; the NWell with its ties under VVDD; pSD over the PMOS row
    ties = [x for x in range(400, width - 399, 2 * UNIT)]
    tap_row(cell, 250, width - 250, y_vss, True, ties)
    tap_row(cell, 250, width - 250, y_vdd, False, ties)
    rect(cell, PSD, 120, y_p - ROW_HALF - 300, width - 120, y_p + ROW_HALF + 300)       # pSD.c, pSD.i
    rect(cell, NWELL, 0, y_p - ROW_HALF - 310 - 100, width, y_vdd + PAD // 2 + 250)      # NW.c, NW.e

    # ports
    label(cell, METAL1, METAL1_PIN, METAL1_TEXT, "VSS", width // 2, y_vss, 420, 420)
    label(cell, METAL1, METAL1_PIN, METAL1_TEXT, "VVDD", width // 2, y_vdd, 420, 420)
    for net in CAPTURE_PORTS:
        lo, hi = spans[net]
        label(cell, METAL2, METAL2_PIN, METAL2_TEXT, net, (lo + hi) // 2 // 10 * 10, y_tracks[CAPTURE_TRACKS[net]], 400, M2_W)
    return cell


# --- latch_nor ---
# Plan (cells/latch_nor.spice), drawn like a six-transistor memory cell so that the
# decision nodes stay short. Mirror-symmetric about a vertical axis: the X side on the
# left, the Y side on the right; the right half is the left half's shapes reflected
# (nets X<->Y, GB<->GA, dn<->en, D<->eo, px<->py, tx<->ty). Columns in UNIT from the
# axis, left half; rows bottom up:
#   VSS rail on substrate ties; under the NMOS row the gate pads of GB and of the reset
#     (CK); CK on Metal3 over the rail and up both outer edges (away from X and Y).
#   NMOS row: the middle strip (1u/0.4u) VSS -10, XMPDB (GB) -8, X -6, XMNX (Y) -4,
#     VSS 0, then its mirror; a 0.15u strip Xr -13, XMNRX (CK) -15, VSS -17, XMD1N
#     (X, 0.26u on the -19 line), dn -23; XMD2N (0.3u) VSS -26, (dn) -28, D -30.
#   The gap (0.86 um, no tracks): each node's arms on Metal1, from its strap (-6) out at
#     h1 to the inverter's gate pads (-19) and in to the pad of the other side's gate line
#     (+4); the inner arms twist at the axis (X at h1 left of it, h2 right of it; Y the
#     mirror), Y crossing X there on a short Metal2 hop: the one unmirrored part.
#   PMOS row 1: XMPX (1.2u) X -6, (Y) -4, px -2; XMD1P (0.6u) VVDD -19, (X) -21,
#     dn -23; XMD2P VVDD -26, (dn) -28, D -30. Each cross pair's gates are one vertical
#     poly line (-4: NMOS 0.4, PMOS 0.26), as are the inverters' (-21, -28); X, dn and
#     D are straight Metal1 straps from the NMOS to the PMOS drain.
#   PMOS row 2: XMCX (2u) tx -6, (CK) -4, px -2 over XMPX; its CK pad up, on Metal3
#     from the cell's edge.
#   Tails: XMTX as 4 fingers of 3u/1u, VVDD 0 (shared with XMTY), tx -8, VVDD -16,
#     tx -24, VVDD -32; tx on Metal2 under them; VBP pads up to a Metal2 track; VVDD rail.
LNOR_SWAP = {"X": "Y", "GB": "GA", "dn": "en", "D": "eo", "px": "py", "tx": "ty"}
LNOR_SWAP.update({v: k for k, v in list(LNOR_SWAP.items())})
LNOR_PORTS = ["CK", "VBP", "GA", "GB", "X", "Y", "D"]
ARM_PITCH = 420       # the two levels of the decision nodes' arms in the gap
HOP = 450             # Y's Via1 on either side of the axis where it crosses X
# X's jog on the axis runs on past its arms, down towards VSS and up between px and py, by
# as much as Y's Metal2 hop adds to Y (set on the extraction: X 1.915 fF, Y 1.914 fF of
# wiring, each coupling within 0.003 fF of its mirror)
JOG_DOWN, JOG_UP = 250, 280


class _Shapes:
    """Rectangles drawn on a cell and kept per layer with their net, for the spacing check."""

    def __init__(self, cell):
        self.cell, self.kept = cell, []

    def put(self, layer, x0, y0, x1, y1, net):
        rect(self.cell, layer, x0, y0, x1, y1)
        self.kept.append((layer, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1), net))


def _lnor_check(kept):
    """Different nets on one layer apart by the kit's spacing; vias apart (V1.b, V2.b)."""
    space = {METAL1: 180, METAL2: 210, METAL3: 210, VIA1: 220, VIA2: 220, GATPOLY: 180}
    by = {}
    for layer, *r in kept:
        by.setdefault(layer, []).append(r)
    for layer, rs in by.items():
        if layer not in space:
            continue
        for i, (a0, b0, a1, b1, na) in enumerate(rs):
            for c0, d0, c1, d1, nb in rs[i + 1:]:
                if layer in (VIA1, VIA2):
                    if (a0, b0) == (c0, d0):
                        continue
                elif na == nb:
                    continue
                dx, dy = max(c0 - a1, a0 - c1, 0), max(d0 - b1, b0 - d1, 0)
                assert dx * dx + dy * dy >= space[layer] ** 2, f"{layer}: {na} {nb} at {a0},{b0} / {c0},{d0}"


def _lnor_diff(sh, xs, yc, w, net="act"):
    """Activ of a strip whose contacts sit at xs: square pads round the contacts of a narrow one."""
    if w < PAD:
        sh.put(ACTIV, xs[0], yc - w // 2, xs[-1], yc + w // 2, net)
        for x in xs:
            sh.put(ACTIV, x - PAD // 2, yc - PAD // 2, x + PAD // 2, yc + PAD // 2, net)
    else:
        sh.put(ACTIV, xs[0] - PAD // 2, yc - w // 2, xs[-1] + PAD // 2, yc + w // 2, net)


def _lnor_cont(sh, x, yc, w, net, ks=None, lo=None, hi=None):
    """Contacts up a strip's node on the 0.34 um grid (ks: which rows), under one Metal1
    piece from lo to hi (at least the contacts and their end caps)."""
    reach = max(w, PAD) // 2 - CONT_ENC - CONT_W // 2
    ks = [k for k in range(-4, 5) if abs(k) * 340 <= reach] if ks is None else ks
    for k in ks:
        sh.put(CONT, x - CONT_W // 2, yc + k * 340 - CONT_W // 2, x + CONT_W // 2, yc + k * 340 + CONT_W // 2, net)
    ext = CONT_W // 2 + M1_END
    a, b = yc + min(ks) * 340 - ext, yc + max(ks) * 340 + ext
    sh.put(METAL1, x - M1_STUB // 2, min(a, b if lo is None else lo), x + M1_STUB // 2, max(b, a if hi is None else hi), net)


def _lnor_pcont(sh, x, y, net, m1=True, via=False, grow=0):
    """A contact on a gate line: a 0.3 um poly pad, the contact and (m1) its Metal1 pad;
    via: a Via1 on it, the Metal1 pad 0.29 um high (V1.c1). grow (+1 up, -1 down): a pad
    that stands alone, 0.43 um long for M1.d (0.09 um2)."""
    sh.put(GATPOLY, x - PAD // 2, y - PAD // 2, x + PAD // 2, y + PAD // 2, net)
    sh.put(CONT, x - CONT_W // 2, y - CONT_W // 2, x + CONT_W // 2, y + CONT_W // 2, net)
    h = VIA_W + 2 * M1_END if via else CONT_W + 2 * M1_END
    y0, y1 = y - h // 2, y + h // 2
    if grow > 0:
        y1 = y0 + 430
    elif grow < 0:
        y0 = y1 - 430
    if m1 or via:
        sh.put(METAL1, x - M1_STUB // 2, y0, x + M1_STUB // 2, y1, net)
    if via:
        sh.put(VIA1, x - VIA_W // 2, y - VIA_W // 2, x + VIA_W // 2, y + VIA_W // 2, net)


def latch_nor():
    cell = gdstk.Cell("latch_nor")
    half = gdstk.Cell("latch_nor_left")       # drawn once, reflected into the right half
    axis = 7000                               # outermost Activ (tails) 0.45 um inside the cell
    col = lambda c: axis + c * UNIT
    hs, ms = _Shapes(half), _Shapes(cell)     # left-half shapes and the shared ones
    m1w = M1_STUB // 2
    vpad = (VIA_W + 2 * M1_END) // 2          # half-height of a Metal1 pad under a Via1

    # heights
    y_vss, y_n = 0, 1300                      # NMOS middle strip (1u): 0.8 to 1.8
    n_bot, n_top = y_n - 500, y_n + 500
    y_dn = n_bot - POLY_ACT - PAD // 2        # gate pads under the NMOS row (GB, reset CK)
    y_s = n_top - 200                         # narrow NMOS strips, contacts' Metal1 0.185 under the arms
    h1 = n_top + POLY_ACT + PAD // 2          # gate pads above the NMOS row; X's arms, Y's outer arm
    h2 = h1 + ARM_PITCH                       # the inner arms' second level
    p1_bot = h2 + PAD // 2 + POLY_ACT         # PMOS row 1
    y_px, y_ip = p1_bot + 600, p1_bot + 300   # XMPX (1.2u), inverters (0.6u) against the gap
    p1_top = p1_bot + 1200
    p2_bot = p1_top + 3 * GATE_END            # two gate end caps and Gat.b between the rows
    y_cx = p2_bot + 1000                      # XMCX (2u)
    p2_top = p2_bot + 2000
    y_ckh = p2_top + POLY_ACT + PAD // 2      # XMCX's CK pads, the CK track
    y_txh = y_ckh + TRACK_PITCH               # tx track
    y_vv = y_txh - vpad - 180 - m1w - 40      # the inverters' VVDD bar
    t_bot = y_txh + 300
    y_t = t_bot + 1500                        # tails (3u)
    t_top = t_bot + 3000
    y_vbp = t_top + POLY_ACT + PAD // 2
    y_vdd = y_vbp + vpad + 180 + 220
    width = 2 * axis

    # NMOS middle strip: VSS -10, GB -8, X -6, Y -4, VSS 0 (the right half by reflection)
    hs.put(ACTIV, col(-10) - PAD // 2, n_bot, axis, n_top, "act")
    _lnor_cont(hs, col(-10), y_n, 1000, "VSS", ks=[-1, 0], lo=y_vss)
    _lnor_cont(ms, axis, y_n, 1000, "VSS", ks=[-1, 0], lo=y_vss)
    _lnor_cont(hs, col(-6), y_n, 1000, "X", ks=[0, 1])
    hs.put(GATPOLY, col(-8) - 200, y_dn - PAD // 2, col(-8) + 200, n_top + GATE_END, "GB")
    _lnor_pcont(hs, col(-8), y_dn, "GB", grow=1)
    # the cross pair's gate line Y: 0.4 over the NMOS, 0.26 through the gap and PMOS row 1
    hs.put(GATPOLY, col(-4) - 200, n_bot - GATE_END, col(-4) + 200, n_top + GATE_END, "Y")
    hs.put(GATPOLY, col(-4) - 130, n_top + GATE_END, col(-4) + 130, p1_top + GATE_END, "Y")

    # NMOS 0.15u strip: Xr -13, CK -15, VSS -17, XMD1N (X, L 0.26 from the -21 line's
    # left edge, up to h1's pad), dn -23; the -21 line goes on up as XMD1P's gate
    _lnor_diff(hs, [col(-23), col(-17), col(-13)], y_s, 150)
    _lnor_cont(hs, col(-13), y_s, 150, "X", hi=h1)
    _lnor_cont(hs, col(-17), y_s, 150, "VSS", lo=y_vss)
    hs.put(GATPOLY, col(-15) - 65, y_dn - PAD // 2, col(-15) + 65, y_s + 75 + GATE_END, "CK")
    _lnor_pcont(hs, col(-15), y_dn, "CK", via=True, grow=1)
    hs.put(GATPOLY, col(-21) - 65, y_s - 75 - GATE_END, col(-21) + 195, h1, "X")
    hs.put(GATPOLY, col(-21) - 65, h1, col(-21) + 65, y_ip + 300 + GATE_END, "X")
    hs.put(GATPOLY, col(-21) - PAD // 2, h1 - PAD // 2, col(-19) + PAD // 2, h1 + PAD // 2, "X")
    _lnor_pcont(hs, col(-19), h1, "X")
    # NMOS 0.3u strip: VSS -26, dn -28, D -30
    _lnor_diff(hs, [col(-30), col(-26)], y_s, 300)
    _lnor_cont(hs, col(-26), y_s, 300, "VSS", lo=y_vss)
    hs.put(GATPOLY, col(-28) - 65, y_s - 150 - GATE_END, col(-28) + 65, y_ip + 300 + GATE_END, "dn")
    _lnor_pcont(hs, col(-28), h1, "dn")

    # PMOS row 1: XMPX X -6, Y -4, px -2; XMD1P VVDD -19, X -21, dn -23; XMD2P VVDD -26, dn -28, D -30
    _lnor_diff(hs, [col(-6), col(-2)], y_px, 1200)
    _lnor_cont(hs, col(-6), y_px, 1200, "X", ks=[-1, 0], lo=y_n)           # X's strap
    _lnor_diff(hs, [col(-23), col(-19)], y_ip, 600)
    _lnor_diff(hs, [col(-30), col(-26)], y_ip, 600)
    _lnor_cont(hs, col(-23), y_ip, 600, "dn", lo=y_s)                     # dn's strap
    _lnor_cont(hs, col(-30), y_ip, 600, "D", lo=y_s)                      # D's strap
    _lnor_cont(hs, col(-30), y_s, 300, "D")
    _lnor_cont(hs, col(-23), y_s, 150, "dn")
    for c in (-19, -26):
        _lnor_cont(hs, col(c), y_ip, 600, "VVDD", hi=y_vv)
    hs.put(METAL1, col(-26) - m1w, y_vv - m1w, col(-16) + m1w, y_vv + m1w, "VVDD")
    # X's outer arm (strap to the inverter's pad, over Xr); dn to its gate line's pad
    hs.put(METAL1, col(-19), h1 - m1w, col(-6), h1 + m1w, "X")
    hs.put(METAL1, col(-28), h1 - m1w, col(-23), h1 + m1w, "dn")

    # PMOS row 2: XMCX tx -6, CK -4, px -2, its CK pad up
    _lnor_diff(hs, [col(-6), col(-2)], y_cx, 2000)
    _lnor_cont(hs, col(-2), y_cx, 2000, "px")
    _lnor_cont(hs, col(-2), y_px, 1200, "px", hi=y_cx)
    _lnor_cont(hs, col(-6), y_cx, 2000, "tx", hi=y_txh + vpad)
    hs.put(GATPOLY, col(-4) - 130, p2_bot - GATE_END, col(-4) + 130, y_ckh, "CK")
    _lnor_pcont(hs, col(-4), y_ckh, "CK", via=True, grow=1)

    # tails: VVDD 0, VBP -4, tx -8, VBP -12, VVDD -16, VBP -20, tx -24, VBP -28, VVDD -32
    hs.put(ACTIV, col(-32) - PAD // 2, t_bot, axis, t_top, "act")
    for c in (-4, -12, -20, -28):
        hs.put(GATPOLY, col(c) - 500, t_bot - GATE_END, col(c) + 500, y_vbp + PAD // 2, "VBP")
        _lnor_pcont(hs, col(c), y_vbp, "VBP", via=True, grow=-1)
    _lnor_cont(ms, axis, y_t, 3000, "VVDD", hi=y_vdd)
    _lnor_cont(hs, col(-16), y_t, 3000, "VVDD", lo=y_vv, hi=y_vdd)
    _lnor_cont(hs, col(-32), y_t, 3000, "VVDD", hi=y_vdd)
    for c in (-8, -24):
        _lnor_cont(hs, col(c), y_t, 3000, "tx", lo=y_txh - vpad)
        hs.put(VIA1, col(c) - VIA_W // 2, y_txh - VIA_W // 2, col(c) + VIA_W // 2, y_txh + VIA_W // 2, "tx")
    hs.put(METAL1, col(-8) - m1w, y_txh - vpad, col(-6) + m1w, y_txh + vpad, "tx")
    e = VIA_W // 2 + M2_END
    hs.put(METAL2, col(-24) - e, y_txh - M2_W // 2, col(-8) + e, y_txh + M2_W // 2, "tx")
    # CK: from the reset's pad down to Metal3 over the VSS rail; its long runs on Metal3 (a
    # Metal2 hop sees Metal2 a few um away in Magic's extraction), up the cell's outer edge
    hs.put(METAL2, col(-15) - M2_W // 2, y_vss - e, col(-15) + M2_W // 2, y_dn + e, "CK")
    hs.put(VIA2, col(-15) - VIA_W // 2, y_vss - VIA_W // 2, col(-15) + VIA_W // 2, y_vss + VIA_W // 2, "CK")
    hs.put(METAL3, col(-34) - M2_W // 2, y_vss - M2_W // 2, col(-34) + M2_W // 2, y_ckh + M2_W // 2, "CK")
    hs.put(METAL3, col(-34) - M2_W // 2, y_ckh - M2_W // 2, col(-4) + e, y_ckh + M2_W // 2, "CK")
    hs.put(METAL2, col(-4) - M2_MIN_LEN + e, y_ckh - M2_W // 2, col(-4) + e, y_ckh + M2_W // 2, "CK")
    hs.put(VIA2, col(-4) - 500 - VIA_W // 2, y_ckh - VIA_W // 2, col(-4) - 500 + VIA_W // 2, y_ckh + VIA_W // 2, "CK")

    # the right half: the left half reflected about the axis, nets swapped
    for poly in half.polygons:
        cell.add(gdstk.Polygon([(2 * axis / 1000 - px, py) for px, py in poly.points],
                               layer=poly.layer, datatype=poly.datatype))
        cell.add(poly.copy())
    kept = list(ms.kept) + list(hs.kept)
    kept += [(ly, 2 * axis - x1, y0, 2 * axis - x0, y1, LNOR_SWAP.get(n, n)) for ly, x0, y0, x1, y1, n in hs.kept]
    n_ms = len(ms.kept)

    # the inner arms, twisted at the axis: X runs at h1 left of it and at h2 right of it, Y
    # the mirror image, so each sees the other's surroundings; they cross once, X on Metal1
    # (a jog on the axis), Y over it on Metal2 between two Via1 0.45 um off the axis (the
    # one part that is not mirrored; X's jog is lengthened to load X as the hop loads Y).
    # Both gate-line pads at h2.
    _lnor_pcont(ms, col(4), h2, "X")
    ms.put(METAL1, col(-6), h1 - m1w, axis + m1w, h1 + m1w, "X")
    ms.put(METAL1, axis - m1w, h1 - m1w - JOG_DOWN, axis + m1w, h2 + m1w + JOG_UP, "X")
    ms.put(METAL1, axis - m1w, h2 - m1w, col(4), h2 + m1w, "X")
    _lnor_pcont(ms, col(-4), h2, "Y")
    hm, vw = (h1 + h2) // 2, vpad                    # Via1's Metal1 pads lie along the arms
    ms.put(METAL1, axis + HOP - vw, h1 - m1w, col(6), h1 + m1w, "Y")
    ms.put(METAL1, col(-4), h2 - m1w, axis - HOP + vw, h2 + m1w, "Y")
    for x, y in ((axis + HOP, h1), (axis - HOP, h2)):
        ms.put(VIA1, x - VIA_W // 2, y - VIA_W // 2, x + VIA_W // 2, y + VIA_W // 2, "Y")
    ms.put(METAL2, axis + HOP - M2_W // 2, h1 - e, axis + HOP + M2_W // 2, hm + M2_W // 2, "Y")
    ms.put(METAL2, axis - HOP - M2_W // 2, hm - M2_W // 2, axis + HOP + M2_W // 2, hm + M2_W // 2, "Y")
    ms.put(METAL2, axis - HOP - M2_W // 2, hm - M2_W // 2, axis - HOP + M2_W // 2, h2 + e, "Y")
    # CK on Metal3 over the VSS rail, joined to XMCX's pads along both outer edges; VBP
    ms.put(METAL3, col(-34) - M2_W // 2, y_vss - M2_W // 2, col(34) + M2_W // 2, y_vss + M2_W // 2, "CK")
    ms.put(METAL2, col(-28) - e, y_vbp - M2_W // 2, col(28) + e, y_vbp + M2_W // 2, "VBP")
    _lnor_check(kept + ms.kept[n_ms:])

    # ties, rails, wells, implant
    ties = [x for x in range(400, width - 399, 2 * UNIT)]
    tap_row(cell, 250, width - 250, y_vss, True, ties)
    tap_row(cell, 250, width - 250, y_vdd, False, ties)
    rect(cell, PSD, 120, p1_bot - 300, width - 120, t_top + 300)
    rect(cell, NWELL, 0, p1_bot - 360, width, y_vdd + PAD // 2 + 250)

    # ports: supplies on their rails at the axis, the rest on their wires, X and Y mirrored
    label(cell, METAL1, METAL1_PIN, METAL1_TEXT, "VSS", axis, y_vss, 420, 420)
    label(cell, METAL1, METAL1_PIN, METAL1_TEXT, "VVDD", axis, y_vdd, 420, 420)
    label(cell, METAL2, METAL2_PIN, METAL2_TEXT, "CK", col(-15), 300, M2_W, 400)
    label(cell, METAL2, METAL2_PIN, METAL2_TEXT, "VBP", axis, y_vbp, 400, M2_W)
    label(cell, METAL1, METAL1_PIN, METAL1_TEXT, "X", col(-10), h1, 400, M1_STUB)
    label(cell, METAL1, METAL1_PIN, METAL1_TEXT, "Y", col(10), h1, 400, M1_STUB)
    label(cell, METAL1, METAL1_PIN, METAL1_TEXT, "GB", col(-8), y_dn, M1_STUB, CONT_W + 2 * M1_END)
    label(cell, METAL1, METAL1_PIN, METAL1_TEXT, "GA", col(8), y_dn, M1_STUB, CONT_W + 2 * M1_END)
    label(cell, METAL1, METAL1_PIN, METAL1_TEXT, "D", col(-30), (y_s + y_ip) // 2, M1_STUB, 400)
    return cell


# --- trim_bank ------------------------------------------------------------------
# Plan (cells/trim_bank.spice; architecture, Layout and Trim rules 2 and 3):
# - Unit array: every 1u/5u PMOS of the bank (the diode XMUBP's 16, XMVCP's 4, the
#   half units XMAH1/2 and XMBH1/2, A's dummy XMAD, the groups XMUA0..6 and
#   XMUB0..7) is one drawn unit, 280 in 20 columns x 14 rows, in a ring of dummy
#   units (gate, source and drain on VVDD): 22 x 16 units. Column pitch 6.0 um.
#   Rows go in pairs back to back on a VVDD rail (n-well tie row under it), the
#   lower row of a pair facing down and the upper one up; between two pairs a
#   channel of Metal2 tracks takes the gates and drains of the two rows facing it
#   (channel k: active rows 2k and 2k+1). Sources and every VVDD terminal go to the
#   rail on Metal1. All channels have the same number of tracks, so the rows sit
#   point-symmetric about the array's centre.
# - Assignment (BANK_TABLE, built below): the array is cut into orbits of four
#   cells under the two mirrors, c = (x, y), P c = (19-x, 13-y), M c = (19-x, y),
#   Y c = (x, 13-y). A group of side A takes c and P c of an orbit, its side-B twin
#   M c and Y c, so each group of two or more units has its centroid on the
#   array's centre in x and y (a linear gradient moves none of them) and side B is
#   side A mirrored about the vertical axis. The central orbit holds the one-unit
#   groups A0 (c), A's dummy XMAD (P c), B0 (M c) and B7 (Y c); the one beside it in
#   the centre rows the half units, face to face across the middle channel so that
#   their series node is one column (XMAH1 c, XMAH2 Y c, XMBH1 M c, XMBH2 P c: the
#   half unit's centroid 1.5 columns from the centre, on its row line). The other
#   68 orbits, nearest the centre first, go in turn: ranks 8, 25, 42, 59 to the
#   diode (16 units), the outermost to XMVCP, and the k-th of the rest (k = 1..63)
#   to groups A_i, B_i with i = 6 - (trailing zeros of k), so every group's orbits
#   are spread over the radius (32 orbits for i = 6, 16 for 5, ... 1 for 1).
# - Wiring: the tracks of the gates ga0..6, gb0..7, the drains SA, SB, vu (diode)
#   and VC run to Metal3 bus lines beside the array, one line per net on each side
#   (left and right lines mirror each other, a net's two lines joined over the
#   array by a Metal4 line), since orbits put a side's units on the left in the
#   lower channels and on the right in the upper ones. ah and bh stay in the
#   middle channel.
# - Strip under the array (VSS rail, NMOS row, channel, PMOS row, VVDD rail): the
#   VC diodes, the unit-bias sink and the start-up devices at the axis; outward
#   on each side the mirror input (cascode XMC and input XMD in one diffusion),
#   follower XMF and its sink XMI, then per group the enable inverter and the two
#   gate switches. Side A is side B mirrored about the axis (B7's group, side B's
#   last, has no twin). Columns are chosen by bank_place so that no column carries
#   two nets.
# - The three MIM capacitors sit over the strip: XCVC on the axis, XCGA and XCGB
#   mirrored; Metal5 bottom plate on VSS (via stack to the VSS rail), TopMetal1
#   top plate over Vmim, down through TopVia1 and a via stack to its net's track.
# Rules used here (main_rules.md): V2.a..V4.a 0.19 vias, V2.c..V4.c 0.005
# enclosure (0.05 at a line's end, as M1.c1), M3.a/M4.a 0.20, M3.b/M4.b 0.21,
# TV1.a 0.42, TV1.c 0.10 (Metal5), TV1.d 0.42 (TopMetal1), TM1.a/TM1.b 1.64,
# MIM.c 0.60 (Metal5 round MIM), MIM.d 0.36 (MIM round its via); Vmim 0.42 at
# 0.84 apart as the kit's cmim cell draws them; the kit's Magic rules keep Via4
# 0.81 from MIM and TopVia1 1.17 from it.
BANK_COLS, BANK_ROWS = 20, 14          # active units; a dummy ring round them
U_PITCH = 6000                         # unit column pitch
U_GATE0, U_GATE1 = 200, 5200           # gate (L = 5 um) between contacts at 0 and 5400
U_CD = 5400
U_ACT_IN, U_ACT_OUT = 500, 1500        # unit Activ from the rail centre
U_GCONT = 1720                         # gate contact centre from the rail (Cnt.e 0.14 past Activ)
CH_EDGE = 2120                         # first track from the rail below it
BANK_X0 = 10000                        # column 0's first contact
BUS_GAP = 1300                         # array Activ to the first bus line
BANK_MIRROR = {"SA": "SB", "ah": "bh", "GA": "GB", "ddA": "ddB"}
for _i in range(8):
    BANK_MIRROR.update({f"ga{_i}": f"gb{_i}", f"a{_i}n": f"b{_i}n", f"A{_i}": f"B{_i}"})
BANK_MIRROR.update({v: k for k, v in list(BANK_MIRROR.items())})
BUS_NETS = ["vu", "SA", "SB"] + [n for i in range(6, -1, -1) for n in (f"ga{i}", f"gb{i}")] + ["gb7", "VC"]
# VC's bus line and join run outermost, VC_GAP pitches beyond gb7's: beside vu's (one pitch)
# they coupled 150 fF to it, and vu's jump at power-up lifted VC past the start-up
# device's threshold (notes/layout-trim_bank-vc-coupling.md)
VC_GAP = 6
BUS_POS = {n: i + (VC_GAP - 1 if n == "VC" else 0) for i, n in enumerate(BUS_NETS)}


def bank_mirror(net):
    return BANK_MIRROR.get(net, net)


def _ctz(k):
    n = 0
    while k % 2 == 0:
        k, n = k // 2, n + 1
    return n


def bank_table():
    """(x, y) of an active unit -> (device, gate, drain, source), by the rule in the plan."""
    w, h = BANK_COLS, BANK_ROWS

    def xphys(x):
        return (x + 1) * U_PITCH

    def yphys(y):                      # nominal pair pitch; only the order of distances is used
        r = y + 1
        return r // 2 * 9660 + (1000 if r % 2 else -1000)
    cx, cy = (xphys(w / 2 - 0.5)), (yphys(h // 2 - 1) + yphys(h // 2)) / 2
    reps = [(x, y) for y in range(h // 2) for x in range(w // 2)]
    centre, half = (w // 2 - 1, h // 2 - 1), (w // 2 - 2, h // 2 - 1)
    rest = sorted((c for c in reps if c not in (centre, half)),
                  key=lambda c: ((xphys(c[0]) - cx) ** 2 + (yphys(c[1]) - cy) ** 2, c[1], c[0]))
    unit = {  # device: (gate, drain, source)
        "XMUBP": ("vu", "vu", "VVDD"), "XMVCP": ("vu", "VC", "VVDD"),
        "XMAH1": ("vu", "ah", "VVDD"), "XMAH2": ("vu", "SA", "ah"), "XMAD": ("VVDD", "SA", "VVDD"),
        # XMBH1's gate on vu like XMAH1's: it holds the dummy half unit's series node bh
        # at VVDD (between two off devices bh floated, and no operating point converged
        # directly: notes/trim-bank-floating-bh.md); XMBH2 stays off
        "XMBH1": ("vu", "bh", "VVDD"), "XMBH2": ("VVDD", "SB", "bh"),
    }
    for i in range(8):
        unit[f"XMUA{i}"] = (f"ga{i}", "SA", "VVDD")
        unit[f"XMUB{i}"] = (f"gb{i}", "SB", "VVDD")
    orbits = [(centre, ("XMUA0", "XMAD", "XMUB0", "XMUB7")), (half, ("XMAH1", "XMBH2", "XMBH1", "XMAH2"))]
    k = 0
    for q, rep in enumerate(rest):
        if q % 17 == 8:
            names = ("XMUBP",) * 4
        elif q == len(rest) - 1:
            names = ("XMVCP",) * 4
        else:
            k += 1
            i = 6 - _ctz(k)
            names = (f"XMUA{i}", f"XMUA{i}", f"XMUB{i}", f"XMUB{i}")
        orbits.append((rep, names))
    table = {}
    for (x, y), names in orbits:
        cells = [(x, y), (w - 1 - x, h - 1 - y), (w - 1 - x, y), (x, h - 1 - y)]
        for c, name in zip(cells, names):
            table[c] = (name,) + unit[name]
    assert len(table) == w * h
    return table


def bank_unit_terms(col, row):
    """A unit's terminals: [(kind, x offset from its column origin)], mirrored right of the axis.
    Facing down (even array row): S at 0, gate contact at 2200, D at 5400; facing up: D, 3200, S."""
    up = row % 2 == 1
    terms = [("d", 0), ("g", 3200), ("s", U_CD)] if up else [("s", 0), ("g", 2200), ("d", U_CD)]
    if col >= (BANK_COLS + 2) // 2:
        terms = [(k, U_CD - x) for k, x in terms]
    return terms


def bank_long_terms(items):
    """x offsets of a long-gate strip: contacts 0.30 um from each gate edge (clear of a
    narrow strip's contact pads). items: ('c', net) or ('g', net, L). Returns (terms, length)."""
    out, x = [], 0
    for it in items:
        if it[0] == "c":
            out.append([x, "c", it[1], 130])
        else:
            ln = it[2]
            out.append([x + 300 + ln // 2, "g", it[1], ln])
            x += ln + 600
    return out, x


def bank_long(cell, items, x0, yc, w, pmos, flip=False, half=500):
    """A strip of long gates (L of 1 um and more), drawn as mos_strip draws its short ones:
    gate pads towards the channel at level 0. Returns the terminals as mos_strip does."""
    terms, length = bank_long_terms(items)
    if flip:
        terms = sorted(([length - x, k, n, ln] for x, k, n, ln in terms), key=lambda t: t[0])
    for t in terms:
        t[0] += x0
    xs = [t[0] for t in terms if t[1] == "c"]
    if w < PAD:
        rect(cell, ACTIV, xs[0], yc - w // 2, xs[-1], yc + w // 2)
        for x in xs:
            square(cell, ACTIV, x, yc, PAD)
    else:
        rect(cell, ACTIV, xs[0] - PAD // 2, yc - w // 2, xs[-1] + PAD // 2, yc + w // 2)
    sgn = -1 if pmos else 1
    edge = yc + sgn * half
    out = []
    for x, kind, net, ln in terms:
        if kind == "c":
            square(cell, CONT, x, yc, CONT_W)
            out.append((x, net, "c", yc - sgn * (CONT_W // 2 + M1_END), None))
            continue
        pad_near = edge + sgn * POLY_ACT
        pad_far = pad_near + sgn * PAD
        far = yc + sgn * (w // 2 + GATE_END)               # Gat.c along the whole length
        far = max(far, pad_near) if sgn > 0 else min(far, pad_near)
        rect(cell, GATPOLY, x - ln // 2, yc - sgn * (w // 2 + GATE_END), x + ln // 2, far)
        rect(cell, GATPOLY, x - PAD // 2, pad_near, x + PAD // 2, pad_far)
        cy = (pad_near + pad_far) // 2
        square(cell, CONT, x, cy, CONT_W)
        out.append((x, net, "g", cy - sgn * (CONT_W // 2 + M1_END), 0))
    return out, (xs[0] - PAD // 2, xs[-1] + PAD // 2)


def bank_pack(spans):
    """Tracks for a channel. spans: net -> (lo, hi) of its vias. A net and its mirror
    twin share a track when apart (so side A's wires mirror side B's); longest first.
    Returns net -> track and the number of tracks."""
    def ext(net):
        lo, hi = spans[net]
        a, b = lo - VIA_W // 2 - M2_END, hi + VIA_W // 2 + M2_END
        grow = max(0, M2_MIN_LEN - (b - a)) // 2
        return a - grow, b + grow

    def apart(e1, e2):                     # M2.b 0.21, with margin
        return e1[1] + 300 <= e2[0] or e2[1] + 300 <= e1[0]
    items, done = [], set()
    for net in sorted(spans, key=lambda n: (-(spans[n][1] - spans[n][0]), min(n, bank_mirror(n)), n)):
        if net in done:
            continue
        twin = bank_mirror(net)
        if twin != net and twin in spans and twin not in done and apart(ext(net), ext(twin)):
            items.append([net, twin])
        else:
            items.append([net])
        done.update(items[-1])
    tracks, out = [], {}
    if "VC" in spans:                      # VC alone on track 0 and track 1 left empty: beside vu
        items.remove(["VC"])               # (track 1) VC took 90 fF from it and rose with it at
        tracks = [[ext("VC")], [(-10 ** 9, 10 ** 9)]]   # power-up (notes/layout-trim_bank-vc-coupling.md)
        out["VC"] = 0
    for group in items:
        t = 0
        while t < len(tracks) and not all(apart(ext(n), e) for n in group for e in tracks[t]):
            t += 1
        if t == len(tracks):
            tracks.append([])
        tracks[t] += [ext(n) for n in group]
        for n in group:
            out[n] = t
    return out, len(tracks), {n: ext(n) for n in spans}


# The strip, side B (side A is its mirror image with bank_mirror's names).
# ('n' or 'p' row, 's'hort via mos_strip or 'l'ong via bank_long, W, items)
STRIP_CENTRE_N = [
    ("l", 150, [("c", "VC"), ("g", "VC", 8000), ("c", "vc1"), ("g", "vc1", 8000), ("c", "VSS")]),  # XMVC1 XMVC2
    ("l", 1000, [("c", "vu"), ("g", "VBN", 3000), ("c", "VSS")]),                                  # XMUBN
    ("s", 500, [("c", "st"), ("g", "VC", 400), ("g", "sn", 400), ("c", "VSS")]),                   # XMSTN XMSTN2 (stn)
    ("s", 300, [("c", "VSS"), ("g", "st", 500), ("c", "vu")]),                                     # XMSTD
    ("l", 150, [("c", "sn"), ("g", "VBN", 10000), ("c", "VSS")]),                                  # XMSNN
]
STRIP_CENTRE_P = [("l", 150, [("c", "st"), ("g", "VC", 10000), ("c", "VVDD"),                     # XMSTP
                              ("g", "sn", 10000), ("c", "st")]),                                   # XMSTP2
                  ("l", 1000, [("c", "sn"), ("g", "vu", 1000), ("c", "VVDD")])]                    # XMSNP
STRIP_SIDE_N = [
    ("s", 1000, [("c", "SB"), ("g", "VC"), ("g", "GB", 400), ("c", "VSS")]),                       # XMCB XMDB (ddB)
    ("l", 300, [("c", "vdd_t"), ("g", "SB", 1000), ("c", "GB")]),                                  # XMFB (drain VVDD)
    ("l", 300, [("c", "GB"), ("g", "VBN", 2000), ("c", "VSS")]),                                   # XMIB
]


def strip_group(i):
    """Group i of side B: the inverter's PMOS over its NMOS (same columns), then the switches."""
    return [("p", "s", 300, [("c", f"b{i}n"), ("g", f"B{i}"), ("c", "VVDD")]),                   # XMIBiP
            ("n", "s", 150, [("c", f"b{i}n"), ("g", f"B{i}"), ("c", "VSS")]),                    # XMIBiN
            ("p", "s", 150, [("c", "VVDD"), ("g", f"B{i}"), ("c", f"gb{i}"), ("g", f"b{i}n"),   # XMGBiO
                             ("c", "vu")])]                                                      # XMGBiP


def strip_terms(kind, items, x0, flip):
    """Terminal x (absolute) and nets of a strip at x0, and its Activ extent."""
    if kind == "s":
        t, length = terminals(items)
        xs = [(x * UNIT, n) for x, k, n, ln in t]
        length *= UNIT
    else:
        t, length = bank_long_terms(items)
        xs = [(x, n) for x, k, n, ln in t]
    if flip:
        xs = [(length - x, n) for x, n in xs]
    return [(x0 + x, n) for x, n in xs], (x0 - PAD // 2, x0 + length + PAD // 2), length


class BankStrip:
    """Places strips in the two rows so that no column carries two nets."""

    def __init__(self):
        self.devs = []                       # (row, kind, w, items, x0, flip)
        self.stubs = {"n": [], "p": []}      # (x, net) of terminals that leave the row
        self.extents = {"n": [], "p": []}

    def legal(self, row, terms, ext):
        other = self.stubs["p" if row == "n" else "n"]
        for x, n in terms:
            if n in ("VSS", "VVDD"):
                continue
            for xo, no in other:
                if abs(x - xo) < 2 * UNIT and not (n == no and x == xo):
                    return False
        return all(ext[1] + 300 <= a or b + 300 <= ext[0] for a, b in self.extents[row])

    def add(self, row, kind, w, items, x0, flip):
        terms, ext, _ = strip_terms(kind, items, x0, flip)
        self.devs.append((row, kind, w, items, x0, flip))
        self.stubs[row] += [(x, n) for x, n in terms if n not in ("VSS", "VVDD")]
        self.extents[row].append(ext)


def bank_place(axis):
    """The strip's placement: the centre devices on the axis, then side B rightwards and
    its mirror image leftwards, each strip at the first column where both images are legal."""
    st = BankStrip()
    # centre rows, packed about the axis (the PMOS moved right until its columns are legal)
    for row, devs in (("n", STRIP_CENTRE_N), ("p", STRIP_CENTRE_P)):
        lengths = [strip_terms(k, it, 0, False)[2] for k, w, it in devs]
        total = sum(lengths) + (len(devs) - 1) * (PAD + 400)
        x = axis - total // 2 // UNIT * UNIT
        for (k, w, it), ln in zip(devs, lengths):
            while not st.legal(row, *strip_terms(k, it, x, False)[:2]):
                x += UNIT
            st.add(row, k, w, it, x, False)
            x += ln + PAD + 400
    cursor = {r: max(e[1] for e in st.extents[r]) - axis + PAD // 2 + 400 for r in ("n", "p")}

    def put(row, kind, w, items, u, twin=True):
        """Side B's strip starting u right of the axis and its mirror, if both are legal."""
        terms, ext, length = strip_terms(kind, items, axis + u, False)
        if not st.legal(row, terms, ext):
            return False
        m_items = [(it[0], bank_mirror(it[1])) + tuple(it[2:]) for it in items]
        m_terms, m_ext, _ = strip_terms(kind, m_items, axis - u - length, True)
        if twin and not st.legal(row, m_terms, m_ext):
            return False
        st.add(row, kind, w, items, axis + u, False)
        if twin:
            st.add(row, kind, w, m_items, axis - u - length, True)
        return length

    def place(row, kind, w, items, twin=True):
        u = cursor[row] // UNIT * UNIT
        while True:
            length = put(row, kind, w, items, u, twin)
            if length is not False:
                cursor[row] = u + length + PAD + 400
                return u
            u += UNIT
    for kind, w, items in STRIP_SIDE_N:
        place("n", kind, w, items)
    place("p", "s", 0, [("c", "vdd_t")])      # the feed: Metal1 from the VVDD rail to the vdd_t track
    for i in range(8):
        (_, k1, w1, it1), (_, k2, w2, it2), (_, k3, w3, it3) = strip_group(i)
        twin = i < 7
        u = max(cursor["p"], cursor["n"]) // UNIT * UNIT
        while True:                            # inverter PMOS and NMOS on the same columns
            snap = (list(st.devs), {r: list(v) for r, v in st.stubs.items()},
                    {r: list(v) for r, v in st.extents.items()})
            l1 = put("p", k1, w1, it1, u, twin)
            l2 = l1 is not False and put("n", k2, w2, it2, u, twin)
            if l1 is not False and l2 is not False:
                break
            st.devs, st.stubs, st.extents = snap
            u += UNIT
        cursor["n"] = u + l2 + PAD + 400
        cursor["p"] = u + l1 + PAD + 400
        place("p", k3, w3, it3, twin)
    for xn, nn in st.stubs["n"]:                   # no column carries two nets
        for xp, np_ in st.stubs["p"]:
            assert abs(xn - xp) >= 2 * UNIT or (nn == np_ and xn == xp), f"strip column clash {nn}@{xn} {np_}@{xp}"
    return st


def mim_cap(cell, x0, y0, w, l, y_vss, tap_xs, tap_y):
    """cap_cmim w x l with its MIM at (x0, y0): Metal5 bottom plate reaching down to the VSS
    rail (via stack Via4..Via1 there, 0.81 um or more from MIM), Vmim array and TopMetal1 top
    plate as the kit's cmim cell, and for each tap x a TopMetal1 bar to a TopVia1 on a Metal5
    island 1.6 um past MIM, whose via stack lands on the net's Metal2 track at tap_y."""
    rect(cell, MIM, x0, y0, x0 + w, y0 + l)
    rect(cell, METAL5, x0 - 600, y_vss - 300, x0 + w + 600, y0 + l + 600)
    stack(cell, x0 + w // 2, y_vss, 1, 5)
    n = (w - 720 + 840) // 1260
    off = (w - (n * 1260 - 840 + 720)) // 2 // 10 * 10
    m = (l - 720 + 840) // 1260
    offy = (l - (m * 1260 - 840 + 720)) // 2 // 10 * 10
    for i in range(n):
        for j in range(m):
            x, y = x0 + off + 360 + i * 1260, y0 + offy + 360 + j * 1260
            rect(cell, VMIM, x, y, x + 420, y + 420)
    rect(cell, TOPMETAL1, x0 + off - 60, y0 + offy - 60, x0 + w - off + 60, y0 + l - offy + 60)
    for tx in tap_xs:
        inner = x0 + w // 2
        rect(cell, TOPMETAL1, inner, tap_y - 820, tx + (630 if tx > inner else -630), tap_y + 820)
        square(cell, TOPVIA1, tx, tap_y, 420)
        square(cell, METAL5, tx, tap_y, 620)
        stack(cell, tx, tap_y, 2, 5)


def bank_ties(axis, lo, hi):
    """Tie contacts 0.4 um apart, placed symmetrically about the axis, within [lo, hi]."""
    xs, k = [], 0
    while axis - 200 - 400 * k >= lo or axis + 200 + 400 * k <= hi:
        xs += [x for x in (axis - 200 - 400 * k, axis + 200 + 400 * k) if lo <= x <= hi]
        k += 1
    return sorted(xs)


def stack(cell, x, y, lo, hi):
    """Vias from Metal`lo` up to Metal`hi` at one point, with 0.4 um pads on the metals between."""
    vias = {1: VIA1, 2: VIA2, 3: VIA3, 4: VIA4}
    metals = {2: METAL2, 3: METAL3, 4: METAL4}
    for k in range(lo, hi):
        square(cell, vias[k], x, y, VIA_W)
        if k + 1 in metals and k + 1 < hi:
            square(cell, metals[k + 1], x, y, 400)


def trim_bank():
    cell = gdstk.Cell("trim_bank")
    ncol, nrow = BANK_COLS + 2, BANK_ROWS + 2
    table = bank_table()
    axis = BANK_X0 + ncol // 2 * U_PITCH - 300          # middle of the gap between the two centre columns

    def unit_nets(col, row):
        if 1 <= col <= BANK_COLS and 1 <= row <= BANK_ROWS:
            return table[(col - 1, row - 1)]
        return ("dummy", "VVDD", "VVDD", "VVDD")

    # --- bus lines: one per net each side, the right one the mirror of the left one
    left_x0 = BANK_X0 - PAD // 2 - BUS_GAP
    bus_l = {n: left_x0 - BUS_POS[n] * TRACK_PITCH for n in BUS_NETS}
    bus_r = {n: 2 * axis - bus_l[bank_mirror(n) if bank_mirror(n) in bus_l else n] for n in BUS_NETS}

    # --- array channel stubs (x only) and their tracks
    chan = {k: [] for k in range(nrow // 2 - 1)}         # k: [(x, net, from_below, col, row, kind)]
    for row in range(nrow):
        for col in range(ncol):
            name, g, d, s = unit_nets(col, row)
            nets = {"g": g, "d": d, "s": s}
            for kind, xo in bank_unit_terms(col, row):
                net = nets[kind]
                if net == "VVDD":
                    continue
                up = row % 2 == 1
                k = row // 2 if up else row // 2 - 1
                assert 0 <= k < len(chan), f"unit {col},{row} faces no channel"
                chan[k].append((BANK_X0 + col * U_PITCH + xo, net, up, col, row, kind))
    chan_tracks, ntr = {}, 0
    for k, stubs in chan.items():
        xs = sorted(set((x, net) for x, net, *_ in stubs))
        assert all(b[0] - a[0] >= 2 * UNIT for a, b in zip(xs, xs[1:])), f"channel {k}: column clash"
        spans = {}
        for x, net, *_ in stubs:
            lo, hi = spans.get(net, (x, x))
            spans[net] = (min(lo, x), max(hi, x))
        for net in list(spans):
            if net in bus_l:
                lo, hi = spans[net]
                if lo < axis:
                    lo = bus_l[net]
                if hi > axis:
                    hi = bus_r[net]
                spans[net] = (lo, hi)
        tr, n, ext = bank_pack(spans)
        chan_tracks[k] = (tr, ext)
        ntr = max(ntr, n)

    # --- strip placement and its tracks
    st = bank_place(axis)
    sstubs = [(x, n) for r in ("n", "p") for x, n in st.stubs[r]]
    count = {}
    for x, n in sstubs:
        count[n] = count.get(n, 0) + 1
    sspans = {}
    for x, n in sstubs:
        if count[n] < 2 and n not in bus_l:
            continue                                        # a node of one terminal (ddA, ddB)
        lo, hi = sspans.get(n, (x, x))
        sspans[n] = (min(lo, x), max(hi, x))
    def strip_sides(n):
        """Bus lines that a strip track reaches: side A's nets the left, side B's the right."""
        if n in ("vu", "VC"):
            return ("l", "r")
        if n in bus_l:
            return ("l",) if n.startswith("ga") or n == "SA" else ("r",)
        return ()
    for n in list(sspans):
        lo, hi = sspans[n]
        for side in strip_sides(n):
            bx = (bus_l if side == "l" else bus_r)[n]
            lo, hi = min(lo, bx), max(hi, bx)
        sspans[n] = (lo, hi)
    cvc_tap = 6100                                          # XCVC's TopVia1 taps, each side of the axis
    cg_x = 8600                                             # XCGB's MIM from the axis (XCGA mirrored)
    cg_tap = cg_x + 3000 + 1600
    for n, xs in (("VC", (axis - cvc_tap, axis + cvc_tap)), ("GB", (axis + cg_tap,)), ("GA", (axis - cg_tap,))):
        lo, hi = sspans[n]
        sspans[n] = (min(lo, *xs), max(hi, *xs))
    s_tr, s_n, s_ext = bank_pack(sspans)

    # --- heights: strip from the VSS rail up, then the array's pairs
    y_vss = 0
    half = 500
    y_n = y_vss + 660 + half                          # 1 um gates 0.30 from the tie's pSD (pSD.j)
    y_t0 = y_n + half + POLY_ACT + LEVEL_STEP + PAD + 330
    y_strack = [y_t0 + i * TRACK_PITCH for i in range(s_n)]
    y_p = y_strack[-1] + 330 + PAD + LEVEL_STEP + POLY_ACT + half
    y_vdd = y_p + half + 300 + 30 + PAD // 2 + 20
    pair = 2 * CH_EDGE + (ntr - 1) * TRACK_PITCH
    r0 = y_vdd + 2400
    rails = [r0 + p * pair for p in range(nrow // 2)]

    def unit_yc(row):
        return rails[row // 2] + (1 if row % 2 else -1) * (U_ACT_IN + U_ACT_OUT) // 2

    # the centroid of every group of two or more units is the array's centre; one-unit
    # groups sit in the central orbit
    cx = (BANK_X0 + U_PITCH * (ncol - 1) + U_CD + BANK_X0) / 2
    cy = (unit_yc(0) + unit_yc(nrow - 1)) / 2
    assert abs(cx - axis) < 1
    groups = {}
    for (x, y), (name, *_) in table.items():
        name = name.rstrip("12") if name[:4] in ("XMAH", "XMBH") else name
        groups.setdefault(name, []).append((BANK_X0 + (x + 1) * U_PITCH + U_CD / 2, unit_yc(y + 1)))
    for name, pts in groups.items():
        gx, gy = sum(p[0] for p in pts) / len(pts), sum(p[1] for p in pts) / len(pts)
        if name in ("XMAH", "XMBH"):
            assert abs(gx - cx) <= 1.5 * U_PITCH and abs(gy - cy) < 1, f"{name} not beside the centre"
        elif len(pts) > 1:
            assert abs(gx - cx) < 1 and abs(gy - cy) < 1, f"{name} centroid off the centre"
        else:
            assert abs(gx - cx) <= U_PITCH and abs(gy - cy) <= pair, f"{name} not at the centre"

    # --- the array: units, rails, taps, pSD, channel tracks
    x_left = min(bus_l.values()) - 900                     # the VVDD strap's centre, each side
    x_right = 2 * axis - x_left
    for row in range(nrow):
        up = row % 2 == 1
        sgn = 1 if up else -1
        R = rails[row // 2]
        for col in range(ncol):
            name, g, d, s = unit_nets(col, row)
            nets = {"g": g, "d": d, "s": s}
            xl = BANK_X0 + col * U_PITCH
            rect(cell, ACTIV, xl - PAD // 2, R + sgn * U_ACT_IN, xl + U_CD + PAD // 2, R + sgn * U_ACT_OUT)
            rect(cell, GATPOLY, xl + U_GATE0, R + sgn * (U_ACT_IN - GATE_END), xl + U_GATE1,
                 R + sgn * (U_GCONT + CONT_W // 2 + CONT_ENC))
            for kind, xo in bank_unit_terms(col, row):
                x = xl + xo
                yc = R + sgn * (U_GCONT if kind == "g" else (U_ACT_IN + U_ACT_OUT) // 2)
                square(cell, CONT, x, yc, CONT_W)
                if nets[kind] == "VVDD":                  # straight to the rail (over the gate for a gate)
                    rect(cell, METAL1, x - M1_STUB // 2, R, x + M1_STUB // 2, yc + sgn * (CONT_W // 2 + M1_END))
        rect(cell, PSD, BANK_X0 - PAD // 2 - 300, R + sgn * (U_ACT_IN - 300),
             BANK_X0 + (ncol - 1) * U_PITCH + U_CD + PAD // 2 + 300, R + sgn * (U_ACT_OUT + 300))
    for p, R in enumerate(rails):
        ties = bank_ties(axis, BANK_X0, BANK_X0 + (ncol - 1) * U_PITCH + U_CD)
        tap_row(cell, BANK_X0 - PAD // 2, BANK_X0 + (ncol - 1) * U_PITCH + U_CD + PAD // 2, R, False, ties)
        rect(cell, METAL1, x_left, R - 220, x_right, R + 220)
    bus_pts = {("l", n): [] for n in BUS_NETS}
    bus_pts.update({("r", n): [] for n in BUS_NETS})
    for k, stubs in chan.items():
        tr, ext = chan_tracks[k]
        ytr = [rails[k] + CH_EDGE + i * TRACK_PITCH for i in range(ntr)]
        for x, net, from_below, col, row, kind in stubs:
            y = ytr[tr[net]]
            yc = rails[row // 2] + (1 if from_below else -1) * (U_GCONT if kind == "g" else (U_ACT_IN + U_ACT_OUT) // 2)
            y_dev = yc - (1 if from_below else -1) * (CONT_W // 2 + M1_END)
            end = y + (VIA_W // 2 + M1_END) * (1 if from_below else -1)
            rect(cell, METAL1, x - M1_STUB // 2, y_dev, x + M1_STUB // 2, end)
            via1(cell, x, y)
        for net, (a, b) in ext.items():
            y = ytr[tr[net]]
            rect(cell, METAL2, a, y - M2_W // 2, b, y + M2_W // 2)
            if net in bus_l:
                for side, bx in (("l", bus_l[net]), ("r", bus_r[net])):
                    if a <= bx <= b:
                        square(cell, VIA2, bx, y, VIA_W)
                        bus_pts[(side, net)].append(y)

    # --- the strip
    for row, kind, w, items, x0, flip in st.devs:
        pm = row == "p"
        sgn = -1 if pm else 1
        if len(items) == 1:                                  # the VVDD feed
            y = y_strack[s_tr["vdd_t"]]
            rect(cell, METAL1, x0 - M1_STUB // 2, y - VIA_W // 2 - M1_END, x0 + M1_STUB // 2, y_vdd)
            via1(cell, x0, y)
            continue
        yc = y_p if pm else y_n
        draw = mos_strip if kind == "s" else bank_long
        terms, _ = draw(cell, items, x0, yc, w, pm, flip, half=half)
        for x, net, k, y_dev, level in terms:
            if net == "VSS":
                rect(cell, METAL1, x - M1_STUB // 2, y_vss, x + M1_STUB // 2, y_dev + 2 * M1_END + CONT_W)
            elif net == "VVDD":
                rect(cell, METAL1, x - M1_STUB // 2, y_vdd, x + M1_STUB // 2, y_dev - 2 * M1_END - CONT_W)
            elif net not in s_tr:                            # a node of one terminal
                rect(cell, METAL1, x - M1_STUB // 2, yc - 215, x + M1_STUB // 2, yc + 215)
            else:
                y = y_strack[s_tr[net]]
                rect(cell, METAL1, x - M1_STUB // 2, y_dev, x + M1_STUB // 2, y + sgn * (VIA_W // 2 + M1_END))
                via1(cell, x, y)
    for net, (a, b) in s_ext.items():
        y = y_strack[s_tr[net]]
        rect(cell, METAL2, a, y - M2_W // 2, b, y + M2_W // 2)
        for side in strip_sides(net):
            bx = (bus_l if side == "l" else bus_r)[net]
            square(cell, VIA2, bx, y, VIA_W)
            bus_pts[(side, net)].append(y)
    sx0 = min(min(e[0] for e in st.extents[r]) for r in "np") - 600
    sx1 = max(max(e[1] for e in st.extents[r]) for r in "np") + 600
    tap_row(cell, sx0, sx1, y_vss, True, bank_ties(axis, sx0 + 400, sx1 - 400))
    ties = bank_ties(axis, x_left + 800, x_right - 800)
    tap_row(cell, x_left + 400, x_right - 400, y_vdd, False, ties)
    rect(cell, METAL1, x_left, y_vdd - 220, x_right, y_vdd + 220)
    rect(cell, PSD, sx0, y_p - half - 300, sx1, y_p + half + 300)

    # --- bus lines (Metal3), their Metal4 joins over the array, the VVDD straps
    y_join = rails[-1] + U_ACT_OUT
    for n in BUS_NETS:
        yj = y_join - BUS_POS[n] * TRACK_PITCH
        for side, bx in (("l", bus_l[n]), ("r", bus_r[n])):
            ys = bus_pts[(side, n)] + [yj]
            square(cell, VIA3, bx, yj, VIA_W)
            a, b = min(ys) - VIA_W // 2 - M2_END, max(ys) + VIA_W // 2 + M2_END
            grow = max(0, M2_MIN_LEN - (b - a))             # M3.d: 0.144 um2
            rect(cell, METAL3, bx - M2_W // 2, a - grow, bx + M2_W // 2, b)
        rect(cell, METAL4, bus_l[n] - VIA_W // 2 - M2_END, yj - M2_W // 2, bus_r[n] + VIA_W // 2 + M2_END, yj + M2_W // 2)
    for x in (x_left, x_right):
        rect(cell, METAL1, x - 220, y_vdd - 220, x + 220, rails[-1] + 220)

    # --- MIM capacitors over the strip
    ys = {n: y_strack[s_tr[n]] for n in ("VC", "GA", "GB")}
    y_c0 = max(y_vss + 1200, ys["VC"] - 4500)
    mim_cap(cell, axis - 4500, y_c0, 9000, 9000, y_vss, (axis - cvc_tap, axis + cvc_tap), ys["VC"])
    mim_cap(cell, axis + cg_x, ys["GB"] - 1500, 3000, 3000, y_vss, (axis + cg_tap,), ys["GB"])
    mim_cap(cell, axis - cg_x - 3000, ys["GA"] - 1500, 3000, 3000, y_vss, (axis - cg_tap,), ys["GA"])

    # --- wells
    top = rails[-1] + U_GCONT + 600
    rect(cell, NWELL, x_left - 700, y_p - half - 310 - 100, x_right + 700, top)

    # --- ports
    label(cell, METAL1, METAL1_PIN, METAL1_TEXT, "VSS", axis, y_vss, 420, 420)
    label(cell, METAL1, METAL1_PIN, METAL1_TEXT, "VVDD", axis, y_vdd, 420, 420)
    ports = ["VBN", "VC", "GA", "GB"] + [f"A{i}" for i in range(7)] + [f"B{i}" for i in range(8)]
    for net in ports:
        a, b = s_ext[net]
        label(cell, METAL2, METAL2_PIN, METAL2_TEXT, net, (a + b) // 2 // 10 * 10, y_strack[s_tr[net]], 400, M2_W)
    return cell


# --- latch_nand -----------------------------------------------------------------
# Plan (cells/latch_nand.spice), drawn like a six-transistor memory cell so that the
# decision nodes stay short (as latch_nor). Mirror-symmetric about the axis x = 0: side
# X on the left, side Y on the right; the right half is the left half's shapes
# reflected, nets renamed (LN_SWAP). Columns in UNIT from the axis, left half; rows
# bottom up:
#   VSS rail on substrate ties. Tails: XMTX and XMTY each ONE 7u/1u device lying on its
#     side (W along x, one horizontal VBN gate across both, VBN pads at the outer ends):
#     the kit's narrow-width effect makes fingers carry less current (4 x 1.75u: 2.3 uA
#     against 3.8 uA for one 7u, tt), so the tails stay one finger; lying down they
#     take 1.7 um of height instead of a 7 um deep row. The drain tx is uncontacted
#     diffusion (2.38 um2, the schematic's ad) joined by a 0.6 um wide leg to nx.
#   The leg: XMCX (CK, 0.6u/0.2u) is a horizontal CK bar across it; above the bar the
#     leg is nx, XMNX's source, uncontacted. The bar runs on in poly to XMSXA's gate
#     line (-9), where CK's contact lands, and across the axis to the Y side's.
#   Channel (under the NMOS row, away from X and Y): the pads of GA (-16, the port),
#     VC (-13, on Metal2 across the axis), XMSVA (VVDD -15, CKB -13, pa -11; pa on a
#     Metal1 strap to the row's pa contact), the CKB pad (-13, a Metal2 track to the
#     local CKB inverter), XMSVA's VVDD on Metal2 out to the outer edge and up.
#   NMOS row, flush with the gap: d1 -22, XMD1N (X) -20, VSS -18, XMPDA (GA, 0.4u)
#     -16, XMKA (VC) -13, pa -11, XMSXA (CK) -9, X -7, XMNX (Y) -5, then nx into the
#     leg; XMD2N VSS -25, (d1) -27, d2 -29; XMD3N VSS -32, (d2) -34, D -36.
#   The gap (0.86 um, no tracks): each node's arms on Metal1 at h1/h2, as in latch_nor;
#     the inner arms twist at the axis (X at h1 left of it, h2 right of it; Y the
#     mirror), Y crossing X on a short Metal2 hop: the one unmirrored part there.
#   PMOS row, flush with the gap: XMPRX VVDD -11, (CK) -9, X -7, XMPX (Y, 1.5u) -5,
#     VVDD -3; the first inverter's stack on ONE gate line X (-20): XMD1P2 d1 -22 /
#     d1p -18 at the gap, XMD1P1 VVDD -22 / d1p -18 above it, d1p one uncontacted
#     diffusion between them, XMD1R (CK) -16, VVDD -14 beside XMD1P1; XMD2P VVDD -25,
#     (d1) -27, d2 -29; XMD3P VVDD -32, (d2) -34, D -36. X, d1, d2 and D are straight
#     Metal1 straps from the NMOS to the PMOS contact; the gates of X, Y, d1, d2 are
#     vertical poly lines through the gap; CK's PMOS gate lines run up into one poly
#     bar above the row, contacted only at the outer edges, where CK comes up on
#     Metal3 from the channel (no CK Metal2 within reach of Y's hop).
#   Y side: the mirror image, except that the place of the D buffer's third inverter
#     holds the local CKB inverter (XMCBN/XMCBP, gate CK, output CKB) with its CK line
#     padded above the PMOS row; e2 drives no third stage, as in the schematic.
LN_SWAP = {"X": "Y", "GA": "GB", "pa": "pb", "d1": "e1", "d1p": "e1p", "d2": "e2", "nx": "ny", "tx": "ty"}
LN_SWAP.update({v: k for k, v in list(LN_SWAP.items())})
LN_ARM_PITCH = 420    # the two levels of the decision nodes' arms in the gap
LN_HOP = 450          # Y's Via1 on either side of the axis where it crosses X
# X's jog on the axis runs on past its arms, down towards the NMOS row and up towards
# the PMOS row, by as much as Y's Metal2 hop adds to Y (set on the extraction)
LN_JOG_DOWN, LN_JOG_UP = 650, 480
LN_TAIL_W, LN_TAIL_L = 7000, 1000
LN_LEG = (-710, -110)                    # the tail-to-nx leg's x span (0.6 um: XMCX's W)
LN_Q_W = 2000                            # the pedestal XMQA's W (2u/1u), lying like the tails


def latch_nand():
    cell = gdstk.Cell("latch_nand")
    half = gdstk.Cell("latch_nand_left")     # drawn once, reflected into the right half
    col = lambda c: c * UNIT
    hs, ms = _Shapes(half), _Shapes(cell)
    m1w = M1_STUB // 2
    vpad = (VIA_W + 2 * M1_END) // 2         # half-height of a Metal1 pad under a Via1
    e = VIA_W // 2 + M2_END

    # heights
    y_vss = 0
    ta0 = y_vss + PAD // 2 + 30 + 300        # tails' Activ 0.30 from the tie's pSD
    tg0, tg1 = ta0 + 340, ta0 + 340 + LN_TAIL_L      # the VBN gate (source and drain 0.34 deep)
    ta1 = tg1 + 340                          # tails' drain edge: tx
    n_top = ta1 + 2730                       # NMOS row's edge towards the gap
    y_vc = n_top - 1420                      # pad row under the 1.2u devices (GA, VC)
    y_sv = n_top - 2100                      # XMSVA (0.3u)
    y_ck = n_top - 1875                      # CK's contact at the foot of XMSXA's line; XMCX's bar
    y_ckb = n_top - 2510                     # XMSVA's CKB pad and the CKB track
    h1 = n_top + POLY_ACT + PAD // 2         # gate pads above the NMOS row; X's arms, Y's outer arm
    h2 = h1 + LN_ARM_PITCH                   # the inner arms' second level
    p_bot = h2 + PAD // 2 + POLY_ACT         # PMOS row
    p_top = p_bot + 1500                     # XMPX's W
    y_b = p_bot + 660                        # XMD1P1/XMD1R strip above XMD1P2
    y_pt = p_top + GATE_END + 180 + 65       # CK's poly bar above the PMOS row, clear of the Y line's end
    y_vdd = y_pt + vpad + 180 + 220
    x_ck, x_vv = 7450, 7950                  # CK (Metal3) and XMSVA's VVDD (Metal2) up the outer edges
    q1 = -7670                               # XMQA (2u/1u) on the VBN bar beyond its pad: Activ q1 - 2u .. q1
    x_edge = -(q1 - LN_Q_W) + 450

    def diff(sh, x0, x1, y0, y1):
        sh.put(ACTIV, x0, y0, x1, y1, "act")

    def cont(sh, x, y, net, lo=None, hi=None):
        _lnor_cont(sh, x, y, 300, net, ks=[0], lo=lo, hi=hi)

    def line(sh, x, ln, y0, y1, net):
        sh.put(GATPOLY, x - ln // 2, y0, x + ln - ln // 2, y1, net)

    def via(sh, v, x, y, net):
        sh.put(v, x - VIA_W // 2, y - VIA_W // 2, x + VIA_W // 2, y + VIA_W // 2, net)

    yc_n, yc_p = n_top - PAD // 2, p_bot + PAD // 2          # contact rows flush with the gap
    y_sn = n_top - 200                       # contacts under the arms: Metal1 0.185 below them
    # --- tails: one 7u/1u device each on its side; VBN pads at the outer ends
    diff(hs, LN_LEG[1] - LN_TAIL_W, LN_LEG[1], ta0, ta1)
    hs.put(GATPOLY, -7600, tg0, 0, tg1, "VBN")
    _lnor_pcont(hs, -7450, (tg0 + tg1) // 2, "VBN", grow=1)
    xs = range(LN_LEG[1] - 150, LN_LEG[1] - LN_TAIL_W + 149, -340)
    for x in xs:
        hs.put(CONT, x - CONT_W // 2, ta0 + 70, x + CONT_W // 2, ta0 + 230, "VSS")
    hs.put(METAL1, q1 - LN_Q_W, y_vss, LN_LEG[1], ta0 + 230 + M1_END, "VSS")
    # XMQA, the pedestal: 2u/1u lying like the tails on the same VBN bar, outside its
    # pad; source on the VSS bar, drain contacted and on Metal2 to pa's strap at -11,
    # along the middle of the VBN bar (y_pq). The first drawing ran these lines 0.22 um
    # under the CKB track while that track covered the Y side only: pb took 1.26 fF
    # from CKB against pa's 0.26 fF and the drawn latch decided 0 whatever its trim;
    # the track now runs over both sides alike (below)
    y_pq = (tg0 + tg1) // 2
    diff(hs, q1 - LN_Q_W, q1, ta0, ta1)
    hs.put(GATPOLY, q1 - LN_Q_W - GATE_END, tg0, -7600, tg1, "VBN")
    qxs = list(range(q1 - 150, q1 - LN_Q_W + 149, -340))
    for x in qxs:
        hs.put(CONT, x - CONT_W // 2, ta0 + 70, x + CONT_W // 2, ta0 + 230, "VSS")
        hs.put(CONT, x - CONT_W // 2, ta1 - 230, x + CONT_W // 2, ta1 - 70, "pa")
    hs.put(METAL1, qxs[-1] - CONT_W // 2 - M1_END, ta1 - 230 - M1_END, qxs[0] + CONT_W // 2 + M1_END,
           ta1 - 70 + M1_END, "pa")
    hs.put(METAL1, qxs[2] - vpad, y_pq - vpad, qxs[2] + vpad, ta1 - 230, "pa")   # down to the via, clear of VBN's pad
    via(hs, VIA1, qxs[2], y_pq, "pa")
    via(hs, VIA1, col(-11), y_pq, "pa")
    hs.put(METAL2, qxs[2] - e, y_pq - M2_W // 2, col(-11) + e, y_pq + M2_W // 2, "pa")
    # the leg (tx below XMCX's bar, nx above) up into XMNX's source
    diff(hs, LN_LEG[0], LN_LEG[1], ta1, n_top - 1000)

    # --- NMOS row: d1 -22 | X -20 | VSS -18 | GA -16 | VC -13 | pa -11 | CK -9 | X -7 | Y -5 | nx
    diff(hs, col(-22) - 150, col(-18) + 150, n_top - 600, n_top)          # XMD1N 0.6u
    diff(hs, col(-18) - 150, col(-11) + 150, n_top - 1200, n_top)         # XMPDA, XMKA 1.2u
    diff(hs, col(-11) - 150, col(-7) + 150, n_top - 300, n_top)           # XMSXA 0.3u
    diff(hs, col(-7) - 150, LN_LEG[1], n_top - 1000, n_top)               # XMNX 1u, nx to the leg
    diff(hs, col(-22) - 150, col(-22) + 150, n_top - 300, n_top)
    cont(hs, col(-22), yc_n, "d1", hi=yc_p)                               # d1's strap
    cont(hs, col(-18), y_sn, "VSS", lo=ta0 + 230)                         # down to the tails' source bar
    cont(hs, col(-11), y_sn, "pa", lo=y_pq - vpad)                        # pa's strap to XMSVA and XMQA
    _lnor_cont(hs, col(-7), yc_n, 300, "X", ks=[0, -1], hi=yc_p)          # X's strap (NMOS part)
    line(hs, col(-16), 400, y_vc - PAD // 2, n_top + GATE_END, "GA")
    _lnor_pcont(hs, col(-16), y_vc, "GA", grow=-1)
    line(hs, col(-13), 130, y_vc, n_top + GATE_END, "VC")
    _lnor_pcont(hs, col(-13), y_vc, "VC", via=True, grow=1)
    line(hs, col(-9), 130, y_ck, n_top + GATE_END, "CK")                  # XMSXA's CK down to the bar
    _lnor_pcont(hs, col(-9), y_ck, "CK", via=True, grow=-1)
    hs.put(GATPOLY, col(-9), y_ck - 100, 0, y_ck + 100, "CK")             # XMCX: the bar across the leg
    # XMSVA: VVDD -15 | CKB -13 | pa -11
    diff(hs, col(-15) - 150, col(-11) + 150, y_sv - 150, y_sv + 150)
    cont(hs, col(-11), y_sv, "pa")
    hs.put(CONT, col(-15) - CONT_W // 2, y_sv - CONT_W // 2, col(-15) + CONT_W // 2, y_sv + CONT_W // 2, "VVDD")
    hs.put(METAL1, col(-15) - m1w, y_sv + vpad - 430, col(-15) + m1w, y_sv + vpad, "VVDD")
    via(hs, VIA1, col(-15), y_sv, "VVDD")
    hs.put(METAL2, -x_vv - M2_W // 2, y_sv - M2_W // 2,
           col(-15) + e, y_sv + M2_W // 2, "VVDD")
    line(hs, col(-13), 130, y_ckb, y_sv + 150 + GATE_END, "CKB")
    _lnor_pcont(hs, col(-13), y_ckb, "CKB", via=True, grow=-1)
    # the D buffer's second inverter: VSS -25 | d1 -27 | d2 -29 (0.15u)
    _lnor_diff(hs, [col(-29), col(-25)], y_sn, 150)
    cont(hs, col(-25), y_sn, "VSS", lo=ta0 + 230)
    cont(hs, col(-29), y_sn, "d2", hi=yc_p)                               # d2's strap

    # --- PMOS row
    diff(hs, col(-11) - 150, col(-7) + 150, p_bot, p_bot + 300)           # XMPRX 0.3u
    diff(hs, col(-7) - 150, col(-3) + 150, p_bot, p_top)                  # XMPX 1.5u
    _lnor_cont(hs, col(-7), yc_p, 300, "X", ks=[0, 1])                    # X's strap (PMOS part)
    _lnor_cont(hs, col(-3), yc_p, 300, "VVDD", ks=[1, 2, 3], hi=y_vdd)   # clear of the h2 arms
    cont(hs, col(-11), yc_p, "VVDD", hi=y_vdd)
    line(hs, col(-9), 130, p_bot - GATE_END, y_pt, "CK")                  # XMPRX's CK up to the bar
    # the first inverter's PMOS: XMD1P2 (d1 -22 | X -20 | d1p -18) at the gap, XMD1P1
    # (VVDD -22 | X -20 | d1p -18) and XMD1R (d1p -18 | CK -16 | VVDD -14) above it
    _lnor_diff(hs, [col(-22), col(-18)], p_bot + 150, 150)
    _lnor_diff(hs, [col(-22), col(-14)], y_b, 150)
    diff(hs, col(-18) - 150, col(-18) + 150, p_bot, y_b)                  # d1p: one diffusion
    cont(hs, col(-22), yc_p, "d1")
    cont(hs, col(-22), y_b, "VVDD", hi=y_vdd)
    cont(hs, col(-14), y_b, "VVDD", hi=y_vdd)
    line(hs, col(-16), 130, y_b - 75 - GATE_END, y_pt, "CK")
    # CK over the PMOS row: one poly bar joining the PMOS CK lines, contacted only at the
    # outer edge (Metal2 near Y's hop would load Y with CK: Magic couples Metal2 pieces
    # some um apart)
    hs.put(GATPOLY, -x_ck, y_pt - 65, 0, y_pt + 65, "CK")
    _lnor_pcont(hs, -x_ck, y_pt, "CK", via=True, grow=-1)
    # XMD2P: VVDD -25 | d1 -27 | d2 -29 (0.3u)
    _lnor_diff(hs, [col(-29), col(-25)], p_bot + 150, 300)
    cont(hs, col(-25), yc_p, "VVDD", hi=y_vdd)
    cont(hs, col(-29), yc_p, "d2")

    # --- through-gates: X -20, Y -5, d1 -27 (a pad in the gap for each node's arm)
    line(hs, col(-20), 130, n_top - 600 - GATE_END, y_b + 75 + GATE_END, "X")
    _lnor_pcont(hs, col(-20), h1, "X")
    line(hs, col(-5), 300, n_top - 1000 - GATE_END, n_top + GATE_END, "Y")
    line(hs, col(-5), 160, n_top + GATE_END, p_bot - GATE_END, "Y")
    line(hs, col(-5), 300, p_bot - GATE_END, p_top + GATE_END, "Y")
    line(hs, col(-27), 130, y_sn - 75 - GATE_END, p_bot + 300 + GATE_END, "d1")
    _lnor_pcont(hs, col(-27), h1, "d1")
    # the outer arms: X from its strap to the inverter's line, d1 to the second inverter
    hs.put(METAL1, col(-20), h1 - m1w, col(-7), h1 + m1w, "X")
    hs.put(METAL1, col(-27), h1 - m1w, col(-22), h1 + m1w, "d1")

    # the right half: the left half reflected about the axis, nets swapped
    for poly in half.polygons:
        cell.add(gdstk.Polygon([(-px, py) for px, py in poly.points], layer=poly.layer, datatype=poly.datatype))
        cell.add(poly.copy())
    kept = list(hs.kept) + [(ly, -x1, y0, -x0, y1, LN_SWAP.get(n, n)) for ly, x0, y0, x1, y1, n in hs.kept]

    # --- not mirrored: the outer third stage (X: the D buffer's output inverter, gate d2;
    # Y: the local CKB inverter, gate CK), the inner arms' twist, and the wires across
    for s, gate_net, out, wn, wp in ((-1, "d2", "D", 300, 600), (1, "CK", "CKB", 150, 300)):
        xv, xg, xo = s * col(32), s * col(34), s * col(36)
        _lnor_diff(ms, sorted([xv, xo]), y_sn, wn)
        _lnor_diff(ms, sorted([xv, xo]), p_bot + 150 if wp <= 300 else p_bot + 300, wp)
        cont(ms, xv, y_sn, "VSS", lo=ta0 + 230)
        _lnor_cont(ms, xv, p_bot + (150 if wp <= 300 else 300), wp, "VVDD", hi=y_vdd)
        _lnor_cont(ms, xo, y_sn, wn, out, ks=[0], hi=yc_p, lo=y_ckb - vpad if out == "CKB" else None)
        _lnor_cont(ms, xo, p_bot + (150 if wp <= 300 else 300), wp, out, lo=yc_n)
        if out == "CKB":
            line(ms, xg, 130, y_sn - wn // 2 - GATE_END, y_pt, "CK")
            via(ms, VIA1, xo, y_ckb, "CKB")
        else:
            line(ms, xg, 130, y_sn - wn // 2 - GATE_END, p_bot + wp + GATE_END, "d2")
            _lnor_pcont(ms, xg, h1, "d2")
            ms.put(METAL1, xg, h1 - m1w, -col(29), h1 + m1w, "d2")
    # the inner arms, twisted at the axis (latch_nor's twist): X at h1 left of the axis
    # and h2 right of it, Y the mirror image; Y crosses X's jog on a Metal2 hop
    _lnor_pcont(ms, col(5), h2, "X")
    _lnor_pcont(ms, col(-5), h2, "Y")
    ms.put(METAL1, col(-7), h1 - m1w, m1w, h1 + m1w, "X")
    ms.put(METAL1, -m1w, h1 - m1w - LN_JOG_DOWN, m1w, h2 + m1w + LN_JOG_UP, "X")
    ms.put(METAL1, -m1w, h2 - m1w, col(5), h2 + m1w, "X")
    hm = (h1 + h2) // 2
    ms.put(METAL1, LN_HOP - vpad, h1 - m1w, col(7), h1 + m1w, "Y")
    ms.put(METAL1, col(-5), h2 - m1w, -LN_HOP + vpad, h2 + m1w, "Y")
    for x, y in ((LN_HOP, h1), (-LN_HOP, h2)):
        via(ms, VIA1, x, y, "Y")
    ms.put(METAL2, LN_HOP - M2_W // 2, h1 - e, LN_HOP + M2_W // 2, hm + M2_W // 2, "Y")
    ms.put(METAL2, -LN_HOP - M2_W // 2, hm - M2_W // 2, LN_HOP + M2_W // 2, hm + M2_W // 2, "Y")
    ms.put(METAL2, -LN_HOP - M2_W // 2, hm - M2_W // 2, -LN_HOP + M2_W // 2, h2 + e, "Y")
    # VC across the axis on Metal2; the CKB track from both XMSV pads to the CKB inverter
    ms.put(METAL2, col(-13) - e, y_vc - M2_W // 2, col(13) + e, y_vc + M2_W // 2, "VC")
    # (run on to -36 as well, over X's side: the pedestals' drain lines pass under the
    # track on both sides alike, which kicks pa and pb alike at the firing)
    ms.put(METAL2, col(-36) - e, y_ckb - M2_W // 2, col(36) + e, y_ckb + M2_W // 2, "CKB")
    # CK: from the contacts at the bar's ends on Metal2, then Metal3 out and up both outer
    # edges to the Metal2 line over the PMOS CK pads
    for s in (-1, 1):
        xa, xb = s * col(9), s * (col(9) + 500)
        ms.put(METAL2, min(xa, xb) - e, y_ck - M2_W // 2, max(xa, xb) + e, y_ck + M2_W // 2, "CK")
        via(ms, VIA2, xb, y_ck, "CK")
        ms.put(METAL3, min(xb, s * x_ck) - e, y_ck - M2_W // 2, max(xb, s * x_ck) + e, y_ck + M2_W // 2, "CK")
        ms.put(METAL3, s * x_ck - M2_W // 2, y_ck - e, s * x_ck + M2_W // 2, y_pt - 500 + e, "CK")
        via(ms, VIA2, s * x_ck, y_pt - 500, "CK")
        ms.put(METAL2, s * x_ck - M2_W // 2, y_pt - 500 - e, s * x_ck + M2_W // 2, y_pt + e, "CK")
        ms.put(METAL2, s * x_vv - M2_W // 2, y_sv - M2_W // 2, s * x_vv + M2_W // 2, y_vdd + e, "VVDD")
        via(ms, VIA1, s * x_vv, y_vdd, "VVDD")
    _lnor_check(kept + ms.kept)

    # ties, rails, wells, implant
    ties = list(range(-x_edge + 400, x_edge - 399, 2 * UNIT))
    tap_row(cell, -x_edge + 250, x_edge - 250, y_vss, True, ties)
    tap_row(cell, -x_edge + 250, x_edge - 250, y_vdd, False, ties)
    rect(cell, PSD, -x_edge + 120, p_bot - 300, x_edge - 120, p_top + 300)
    rect(cell, NWELL, -x_edge, p_bot - 360, x_edge, y_vdd + PAD // 2 + 250)

    # ports: supplies on their rails at the axis, the rest on their wires
    label(cell, METAL1, METAL1_PIN, METAL1_TEXT, "VSS", 0, y_vss, 420, 420)
    label(cell, METAL1, METAL1_PIN, METAL1_TEXT, "VVDD", 0, y_vdd, 420, 420)
    label(cell, METAL2, METAL2_PIN, METAL2_TEXT, "CK", col(-9) - 250, y_ck, 400, M2_W)
    label(cell, METAL2, METAL2_PIN, METAL2_TEXT, "VC", 0, y_vc, 400, M2_W)
    label(cell, METAL1, METAL1_PIN, METAL1_TEXT, "VBN", -7450, (tg0 + tg1) // 2, M1_STUB, 300)
    label(cell, METAL1, METAL1_PIN, METAL1_TEXT, "GA", col(-16), y_vc - 100, M1_STUB, 200)
    label(cell, METAL1, METAL1_PIN, METAL1_TEXT, "GB", col(16), y_vc - 100, M1_STUB, 200)
    label(cell, METAL1, METAL1_PIN, METAL1_TEXT, "X", col(-12), h1, 400, M1_STUB)
    label(cell, METAL1, METAL1_PIN, METAL1_TEXT, "Y", col(12), h1, 400, M1_STUB)
    label(cell, METAL1, METAL1_PIN, METAL1_TEXT, "D", -col(36), (n_top + p_bot) // 2, M1_STUB, 400)
    return cell


# --- core: the drawn leaves placed -----------------------------------------------
# Three rows, mirror images about the middle one: latch_nand's trim bank below,
# upside down so that its strip (gate lines GA, GB, code inputs, VC) faces up;
# the middle row with the capture flop on the core's axis and each latch 2 um
# beside it (latch_nand on the left, latch_nor on the right, their inner edges
# mirror images about the capture flop's axis); latch_nor's trim bank above, its
# strip facing down. Each bank's gate lines leave its strip near the core's axis,
# within about 20 um of its latch, as cells/aurbit.spice estimates them. Placement
# only: the wires between blocks are not drawn (the macro's benches carry them as
# the estimated loads of cells/aurbit.spice), and the core is no LVS cell. Written
# as core.gds with its leaves, for the area and the picture in docs/.
CORE_SIDE = 2000       # between the capture flop and each latch
CORE_ROW = 3000        # between a bank and the middle row


def core():
    top = gdstk.Cell("aurbit_core")
    leaves = {f.__name__: f() for f in (capture_ddr, latch_nand, latch_nor, trim_bank)}

    def box(c):
        (x0, y0), (x1, y1) = c.bounding_box()
        return round(x0 * 1000), round(y0 * 1000), round(x1 * 1000), round(y1 * 1000)

    def place(c, x, y, flip=False):
        """c's bounding box with its lower left corner at (x, y) nm; flip: upside down."""
        x0, y0, _, y1 = box(c)
        dy = y + y1 if flip else y - y0
        top.add(gdstk.Reference(c, ((x - x0) / 1000, dy / 1000), x_reflection=flip))
    bx0, by0, bx1, by1 = box(leaves["trim_bank"])
    bw, bh = bx1 - bx0, by1 - by0
    place(leaves["trim_bank"], -bw // 2, 0, True)                 # latch_nand's bank
    y = bh + CORE_ROW
    row = max(box(leaves[n])[3] - box(leaves[n])[1] for n in ("capture_ddr", "latch_nand", "latch_nor"))
    cx0, cy0, cx1, cy1 = box(leaves["capture_ddr"])
    cw = cx1 - cx0
    place(leaves["capture_ddr"], -cw // 2, y + (row - (cy1 - cy0)) // 2)
    for name, left in (("latch_nand", True), ("latch_nor", False)):
        x0, y0, x1, y1 = box(leaves[name])
        x = -cw // 2 - CORE_SIDE - (x1 - x0) if left else cw // 2 + CORE_SIDE
        place(leaves[name], x, y + (row - (y1 - y0)) // 2)
    place(leaves["trim_bank"], -bw // 2, y + row + CORE_ROW)      # latch_nor's bank
    return top


# Blocks in drawing order; each writes OUTDIR/<its name>.gds.
BLOCKS = [
    capture_ddr,
    latch_nand,
    latch_nor,
    trim_bank,
]


def main(argv):
    out = Path(argv[1] if len(argv) > 1 else "build/gds")
    out.mkdir(parents=True, exist_ok=True)
    for block in BLOCKS:
        lib = gdstk.Library("aurbit", unit=1e-6, precision=1e-9)
        cell = block()
        lib.add(cell)
        path = out / f"{cell.name}.gds"
        lib.write_gds(str(path))
        print(f"{path}: {cell.name}, {cell.bounding_box()[1][0] - cell.bounding_box()[0][0]:.2f} x "
              f"{cell.bounding_box()[1][1] - cell.bounding_box()[0][1]:.2f} um")
    lib = gdstk.Library("aurbit", unit=1e-6, precision=1e-9)
    top = core()
    lib.add(top, *top.dependencies(True))
    lib.write_gds(str(out / "core.gds"))
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"{out / 'core.gds'}: {top.name}, {x1 - x0:.2f} x {y1 - y0:.2f} um, {(x1 - x0) * (y1 - y0):.0f} um2")


if __name__ == "__main__":
    main(sys.argv)
