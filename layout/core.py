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


# --- latch_nand -----------------------------------------------------------------
# Plan: capture_ddr's two rows (VSS rail, NMOS row, Metal2 channel, PMOS row, VVDD
# rail), mirror-symmetric about the vertical axis x = 0: side X on the left, side Y
# on the right, every strip on the right the mirror image of one on the left (nets
# X<->Y, GA<->GB, pa<->pb, d1<->e1 ...). Diffusion is flush with the row's edge
# towards the channel (mos_strip widths=); columns are spaced by the gates' own
# lengths (fit=).
# - NMOS row, one diffusion across the axis: the tails XMTX/XMTY share the VSS
#   contact on the axis; outwards on each side tx, CK switch, nx, cross NMOS, the
#   output X (shared with the steering switch XMSXA), pa, cascode XMKA, pull-down
#   XMPDA (ka between them uncontacted), VSS (shared with XMD1N), d1. tx and nx are
#   contacted like the schematic's junctions (ad = W x 0.34u): drawn uncontacted,
#   their small junctions slowed the firing (the edge's charge sharing into tx).
#   The tails are ONE finger of 7u each, as in the schematic: the kit's narrow-width
#   effect makes 4 x 1.75u carry 2.3 uA where one 7u carries 3.8 uA on the same VBN
#   (tt, VDS 0.4 V), and the extracted netlist is simulated finger by finger. So the
#   NMOS row is 7 um deep; the small devices sit at its top.
# - PMOS row: XMPRX/XMPX over XMSXA/XMNX, their gates on the same columns; XMD1P2/
#   XMD1P1 over XMD1N (XMD1P1's gate bridged in poly to XMD1P2's); XMD1R over XMSVA,
#   whose VVDD drain rises on Metal1 through the channel into XMD1R's VVDD contact;
#   then the D buffer's second and third inverters, stacked, at the outer end. On the
#   Y side the third inverter's place holds the local CKB inverter (XMCBN/XMCBP,
#   gate CK, output CKB), not the axis: e2 drives no third stage, as in the
#   schematic, and carries a Metal2 piece like d2's to its gate line. The first
#   inverter's output d1 is short (about 2 fF): it is the weak stacked stage.
# - A gate that has a partner of the same net right above it in the other row is one
#   poly line across the channel (X, Y, CK, d1, d2, e1, e2): the cross pair's gates,
#   the reset and steering gates and the inverters' gates are poly beside the
#   outputs' Metal1 columns, not Metal1 (a first cut with Metal1 stubs there put
#   3.9 fF between X and Y and 2.3 fF between X and CK). Such a line meets its track
#   at a poly pad with a contact and a Via1. All other pads are on level 0.
# - Channel, 8 tracks: X and Y swap tracks on the axis (LN_TWIST), so each output
#   sees the same wires as the other; between and beside them only nets that are
#   mirror pairs (d1/e1, d2/e2, GA/GB); CK three tracks below the lower of them.
#   pa/pb run between CKB and CK, whose kicks at the edge about cancel (with CK on
#   one side only, 0.95 fF from CK to pa made the firing 0.6 ns slower).
#   Left to right no other net crosses the D column or the CKB column.
LN_SWAP = {"X": "Y", "nx": "ny", "tx": "ty", "GA": "GB", "pa": "pb", "d1": "e1", "d1p": "e1p", "d2": "e2"}
LN_SWAP.update({v: k for k, v in list(LN_SWAP.items())})
T = -1            # a gate level: no pad, the poly runs across the channel (through-gate)


def _ln_mirror(strip):
    """The mirror image of a strip: items and levels reversed, nets of side X renamed to side Y."""
    items, levels = strip
    return ([(k, LN_SWAP.get(n, n), *rest) for k, n, *rest in reversed(items)], levels[::-1])


# Strips of the X side, left to right: ('c', net) or ('g', net, L, W); each gate's pad
# level (T: a through-gate); the column (UNIT from the axis) of the last item. A strip
# ending on the axis is completed by its mirror image. Device names left to right.
LN_X = [
    ("n", [("c", "d1"), ("g", "X", 130, 600), ("c", "VSS"), ("g", "GA", 400, 1200), ("g", "VC", 130, 1200),
           ("c", "pa"), ("g", "CK", 130, 300), ("c", "X"), ("g", "Y", 300, 1000), ("c", "nx"),
           ("g", "CK", 200, 600), ("c", "tx"), ("g", "VBN", 1000, 7000), ("c", "VSS")],
     [T, 0, 0, T, T, 0, 0], 0),              # XMD1N | XMPDA XMKA | XMSXA | XMNX | XMCX | XMTX
    ("n", [("c", "D"), ("g", "d2", 130, 300), ("c", "VSS"), ("g", "d1", 130, 150), ("c", "d2")],
     [T, T], -41),                                                                              # XMD3N | XMD2N
    ("n", [("c", "VVDD"), ("g", "CKB", 130, 300), ("c", "pa")], [0], -34),                       # XMSVA
    ("p", [("c", "d1"), ("g", "X", 130, 150), ("c", "d1p"), ("g", "X", 130, 150), ("c", "VVDD")],
     [T, T], -23),                           # XMD1P2 | XMD1P1 (XMD1P1's gate bridged to XMD1P2's)
    ("p", [("c", "VVDD"), ("g", "CK", 130, 300), ("c", "X"), ("g", "Y", 300, 1500), ("c", "VVDD")],
     [T, T], -12),                                                                              # XMPRX | XMPX
    ("p", [("c", "D"), ("g", "d2", 130, 600), ("c", "VVDD"), ("g", "d1", 130, 300), ("c", "d2")],
     [T, T], -41),                                                                              # XMD3P | XMD2P
    ("p", [("c", "VVDD"), ("g", "CK", 130, 150), ("c", "d1p")], [0], -34),                       # XMD1R
]
# Y side strips that are not the mirror image of their X side strip (by index in LN_X)
LN_Y_OWN = {
    1: [("c", "e2"), ("g", "e1", 130, 150), ("c", "VSS"), ("g", "CK", 130, 150), ("c", "CKB")],  # XME2N | XMCBN
    5: [("c", "e2"), ("g", "e1", 130, 300), ("c", "VVDD"), ("g", "CK", 130, 300), ("c", "CKB")],  # XME2P | XMCBP
}
LN_BRIDGES = [("X", -29, -25)]           # PMOS gates joined by poly across the pad band (and mirrored)
LN_LOCAL = {"nx", "ny", "tx", "ty"}      # contacts that stay in their diffusion (Metal1 over them only)
LN_COLUMNS = {"D", "e2"}                 # nets joined NMOS to PMOS by one Metal1 column, no track
LN_DUMMY = [("e2", 41, 47)]              # Metal2 on e2's column like d2's track to its gate line
# Channel tracks, bottom up
LN_TRACKS = {"CKB": 0, "pa": 1, "VBN": 1, "pb": 1, "CK": 2, "VC": 3, "d1p": 3, "e1p": 3, "d1": 4, "e1": 4,
             "d2": 6, "GA": 6, "GB": 6, "e2": 6}
# X and Y swap tracks on the axis (a twist), so each side's output sees the same
# wires as the other's: X on track 5 left of the axis and 7 right of it, Y the mirror
# image. X climbs on Metal1 on the axis; Y crosses over it on Metal3 (LN_TWIST_C
# columns either side), the one place the two are not mirror images.
LN_TWIST = {"X": (5, 7), "Y": (7, 5)}     # (track left of the axis, track right of it)
LN_TWIST_C = 4
METAL3, VIA2 = (30, 0), (29, 0)           # kit layers (sg13g2.map)


def _ln_track(net, x):
    """The track of a net at x: the twisted outputs change track on the axis."""
    if net in LN_TWIST:
        return LN_TWIST[net][0 if x < 0 else 1]
    return LN_TRACKS[net]

LN_PORTS = ["CK", "VBN", "VC", "GA", "GB", "X", "Y"]     # on their tracks; D on its column
LN_RISERS = {-38, 38}                    # NMOS VVDD contacts joined on Metal1 straight up to the rail
LN_N_DEPTH = 7000                        # the NMOS row's depth: the tails' W
LN_P_DEPTH = 1500                        # the PMOS row's depth: XMPX's W


def latch_nand():
    cell = gdstk.Cell("latch_nand")
    y_vss = 0
    n_edge = y_vss + PAD // 2 + 30 + 300 + LN_N_DEPTH     # tails' gates 0.30 from the tie's pSD (pSD.j)
    y_track0 = n_edge + POLY_ACT + PAD + 250           # pads on level 0 only (checked below)
    n_tracks = max(max(LN_TRACKS.values()), max(max(t) for t in LN_TWIST.values())) + 1
    y_tracks = [y_track0 + i * TRACK_PITCH for i in range(n_tracks)]
    p_edge = y_tracks[-1] + 250 + PAD + POLY_ACT
    p_top = p_edge + LN_P_DEPTH
    y_vdd = p_top + 300 + 30 + PAD // 2 + 20

    # the strips of both sides: (row, items, levels, first column)
    strips = []
    for i, (row, items, levels, last) in enumerate(LN_X):
        _, length = terminals([it[:3] for it in items], fit=True)
        if last == 0:                            # across the axis: the X side and its mirror in one strip
            m_items, m_levels = _ln_mirror((items, levels))
            strips.append((row, items + m_items[1:], levels + m_levels, -length))
            continue
        strips.append((row, items, levels, last - length))
        own = (LN_Y_OWN[i], levels[::-1]) if i in LN_Y_OWN else _ln_mirror((items, levels))
        assert terminals([it[:3] for it in own[0]], fit=True)[1] == length, "a Y side strip must span its image"
        strips.append((row, own[0], own[1], -last))

    stubs, through, lo, hi = [], {}, None, None
    for row, items, levels, first in strips:
        pmos = row == "p"
        widths = [it[3] for it in items if it[0] == "g"]
        depth = LN_P_DEPTH if pmos else LN_N_DEPTH
        yc = p_edge + depth // 2 if pmos else n_edge - depth // 2
        terms, (a, b) = mos_strip(cell, [it[:3] for it in items], first * UNIT, yc, max(widths), pmos,
                                  half=depth // 2, widths=widths, levels=levels, fit=True)
        lo = a if lo is None else min(lo, a)
        hi = b if hi is None else max(hi, b)
        lengths = iter(it[2] for it in items if it[0] == "g")
        for x, net, kind, y_dev, level in terms:
            assert level in (None, 0, T), "a pad on level 1 needs the channel's pad band widened"
            ln = next(lengths) if kind != "c" else None
            if kind == "t":
                through.setdefault(x, []).append((net, pmos, ln))
            elif kind == "c" and net in LN_LOCAL:
                rect(cell, METAL1, x - M1_STUB // 2, y_dev, x + M1_STUB // 2, y_dev + 430)   # M1.d area
            else:
                stubs.append((x, net, pmos, y_dev))
    x_left, x_right = lo - 600, hi + 600

    # contact columns down the tails' drains and shared source (the 7 um diffusion)
    for col in (-8, 0, 8):
        x = col * UNIT
        y = n_edge - PAD // 2 - 340
        while y - CONT_W // 2 >= n_edge - LN_N_DEPTH + CONT_ENC:
            square(cell, CONT, x, y, CONT_W)
            y -= 340
        if col != 0:
            rect(cell, METAL1, x - M1_STUB // 2, y + 340 - CONT_W // 2 - M1_END, x + M1_STUB // 2,
                 n_edge - PAD // 2 + CONT_W // 2 + M1_END)

    # through-gates: one poly line from the NMOS gate to the PMOS gate, a pad on the net's track
    pads = []
    for x, gates in through.items():
        pmos_rows = sorted(p for _, p, _ in gates)
        bridged = [b for b in LN_BRIDGES for s in (1, -1) if x * s // UNIT in (b[1], b[2]) and len(gates) == 1]
        if pmos_rows == [False, True]:
            (net, _, ln), (net2, _, ln2) = gates
            assert net == net2 and ln == ln2, f"through-gate at {x}: {gates}"
            lw = min(ln, 160)                    # a long gate's line narrows past its row: less poly on X, Y
            rect(cell, GATPOLY, x - ln // 2, n_edge + POLY_ACT, x + ln // 2, n_edge + 250)   # Gat.c at full width
            rect(cell, GATPOLY, x - ln // 2, p_edge - 250, x + ln // 2, p_edge - POLY_ACT)
            rect(cell, GATPOLY, x - lw // 2, n_edge + POLY_ACT, x + lw // 2, p_edge - POLY_ACT)
            y = y_tracks[_ln_track(net, x)]
            square(cell, GATPOLY, x, y, max(PAD, ln))
            square(cell, CONT, x, y, CONT_W)
            rect(cell, METAL1, x - M1_STUB // 2, y - 215, x + M1_STUB // 2, y + 215)    # M1.d area
            via1(cell, x, y)
            pads.append((x, net))
        else:
            assert bridged, f"a pad-less gate at {x} with no partner: {gates}"
    for net, a, b in LN_BRIDGES:                 # PMOS gates joined across the pad band
        for s in (1, -1):
            xa, xb = sorted((a * s * UNIT, b * s * UNIT))
            rect(cell, GATPOLY, xa - 65, p_edge - POLY_ACT - PAD, xb + 65, p_edge - POLY_ACT)

    # columns: stubs of different nets closer than 0.4 um must lie apart in height
    def span(s):
        x, net, pmos, y_dev = s
        if net == "VSS":
            return (y_vss, y_dev)
        if net == "VVDD":
            return (y_dev, y_vdd)
        if net in LN_COLUMNS:
            return (n_edge - PAD, p_edge + PAD)
        y = y_tracks[_ln_track(net, x)]
        return tuple(sorted((y_dev, y - VIA_W // 2 - M1_END if pmos else y + VIA_W // 2 + M1_END)))
    spans = {}
    checked = stubs + [(x, net, None, y_tracks[_ln_track(net, x)]) for x, net in pads]
    for i, sa in enumerate(checked):
        for sb in checked[i + 1:]:
            if sa[1] == sb[1] or abs(sa[0] - sb[0]) >= 2 * UNIT:
                continue
            ra = (sa[3] - 215, sa[3] + 215) if sa[2] is None else span(sa)
            rb = (sb[3] - 215, sb[3] + 215) if sb[2] is None else span(sb)
            assert ra[1] + 180 <= rb[0] or rb[1] + 180 <= ra[0], f"column clash {sa[1]}@{sa[0]} {sb[1]}@{sb[0]}"

    # supplies straight to their rail (an NMOS VVDD contact rises to the VVDD rail);
    # column nets from the NMOS contact to the PMOS one; the rest to their track
    column_ends = {}
    for x, net, pmos, y_dev in stubs:
        if net == "VSS":
            rect(cell, METAL1, x - M1_STUB // 2, y_vss, x + M1_STUB // 2, y_dev + 2 * M1_END + CONT_W)
        elif net == "VVDD" and pmos:
            rect(cell, METAL1, x - M1_STUB // 2, y_vdd, x + M1_STUB // 2, y_dev - 2 * M1_END - CONT_W)
        elif net == "VVDD":
            assert x // UNIT in LN_RISERS, f"NMOS VVDD at {x} has no riser"
            rect(cell, METAL1, x - M1_STUB // 2, y_dev, x + M1_STUB // 2, y_vdd)
        elif net in LN_COLUMNS:
            column_ends.setdefault((x, net), []).append(y_dev)
        else:
            t = _ln_track(net, x)
            y = y_tracks[t]
            end = y - (VIA_W // 2 + M1_END) if pmos else y + VIA_W // 2 + M1_END
            rect(cell, METAL1, x - M1_STUB // 2, y_dev, x + M1_STUB // 2, end)
            via1(cell, x, y)
            a, b = spans.get((net, t), (x, x))
            spans[(net, t)] = (min(a, x), max(b, x))
    for (x, net), ys in column_ends.items():
        assert len(ys) == 2, f"column {net}@{x} needs an NMOS and a PMOS contact"
        rect(cell, METAL1, x - M1_STUB // 2, min(ys), x + M1_STUB // 2, max(ys))
    for x, net in pads:
        t = _ln_track(net, x)
        a, b = spans.get((net, t), (x, x))
        spans[(net, t)] = (min(a, x), max(b, x))
    for net, a, b in LN_DUMMY:                  # Metal2 on a column, like its image's track
        x = a * UNIT
        assert (x, net) in column_ends
        via1(cell, x, y_tracks[LN_TRACKS[net]])
        spans[(net, LN_TRACKS[net])] = (a * UNIT, b * UNIT)
    # the twist: X's two pieces meet on the axis through a Metal1 climb; Y's pieces
    # end LN_TWIST_C columns off the axis and join over it on Metal3
    (xl, xr), c = LN_TWIST["X"], LN_TWIST_C * UNIT
    assert LN_TWIST["Y"] == (xr, xl)
    spans[("X", xl)] = (spans[("X", xl)][0], 0)
    spans[("X", xr)] = (0, spans[("X", xr)][1])
    spans[("Y", xr)] = (spans[("Y", xr)][0], -c)
    spans[("Y", xl)] = (c, spans[("Y", xl)][1])
    ya, yb = sorted((y_tracks[xl], y_tracks[xr]))
    rect(cell, METAL1, -M1_STUB // 2, ya - VIA_W // 2 - M1_END, M1_STUB // 2, yb + VIA_W // 2 + M1_END)
    via1(cell, 0, ya)
    via1(cell, 0, yb)
    for x, y in ((-c, y_tracks[xr]), (c, y_tracks[xl])):
        square(cell, VIA2, x, y, VIA_W)
    rect(cell, METAL3, -c - M2_W // 2, y_tracks[xl] - M2_W // 2, c + VIA_W // 2 + M2_END, y_tracks[xl] + M2_W // 2)
    rect(cell, METAL3, -c - M2_W // 2, y_tracks[xl] - M2_W // 2, -c + M2_W // 2, y_tracks[xr] + VIA_W // 2 + M2_END)
    by_track = {}
    for (net, t), (a, b) in spans.items():
        by_track.setdefault(t, []).append((a, b, net))
    for t, nets in by_track.items():
        drawn = []
        for a, b, net in sorted(nets):
            a, b = a - VIA_W // 2 - M2_END, b + VIA_W // 2 + M2_END
            grow = max(0, M2_MIN_LEN - (b - a)) // 2
            drawn.append((a - grow, b + grow, net))
        for (a1, b1, n1), (a2, b2, n2) in zip(drawn, drawn[1:]):
            assert a2 - b1 >= 400, f"track {t}: {n1} and {n2} too close"
        for a, b, net in drawn:
            rect(cell, METAL2, a, y_tracks[t] - M2_W // 2, b, y_tracks[t] + M2_W // 2)

    # substrate ties under VSS; the NWell with its ties under VVDD; pSD over the PMOS row
    ties = list(range(-(-(x_left + 400) // UNIT) * UNIT, x_right - 399, 2 * UNIT))
    tap_row(cell, x_left + 250, x_right - 250, y_vss, True, ties)
    tap_row(cell, x_left + 250, x_right - 250, y_vdd, False, ties)
    rect(cell, PSD, x_left + 120, p_edge - 300, x_right - 120, p_top + 300)      # pSD.c, pSD.i
    rect(cell, NWELL, x_left, p_edge - 310 - 100, x_right, y_vdd + PAD // 2 + 250)   # NW.c, NW.e

    # ports
    label(cell, METAL1, METAL1_PIN, METAL1_TEXT, "VSS", 0, y_vss, 420, 420)
    label(cell, METAL1, METAL1_PIN, METAL1_TEXT, "VVDD", 0, y_vdd, 420, 420)
    for net in LN_PORTS:
        t = LN_TWIST[net][0 if net == "X" else 1] if net in LN_TWIST else LN_TRACKS[net]
        a, b = spans[(net, t)]
        label(cell, METAL2, METAL2_PIN, METAL2_TEXT, net, (a + b) // 2 // 10 * 10, y_tracks[t], 400, M2_W)
    (x, _), = [k for k in column_ends if k[1] == "D"]
    label(cell, METAL1, METAL1_PIN, METAL1_TEXT, "D", x, (y_tracks[0] + y_tracks[-1]) // 2, M1_STUB, 400)
    return cell


# Blocks in drawing order; each writes OUTDIR/<its name>.gds.
BLOCKS = [
    capture_ddr,
    latch_nand,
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


if __name__ == "__main__":
    main(sys.argv)
