"""The project's own measurement of two kit rules on a drawn GDS.

    $PYTHON_EXE layout/rules.py GDS [TOPCELL]

Runs with the klayout Python module. Prints one line per rule with its result
and its count of violations, and last `rules: N violations`; exits 1 on any
violation, 2 on a GDS that is missing or can't be read, or a top cell that is
not there. Rule names, figures and section numbers are those of the kit's
libs.tech/klayout/tech/drc/docs/main_rules.md:

  LU.b    (7.2)  Max. space from any portion of N+Activ inside PWell to a
                 pSD-PWell tie: 20 um. Here every part of N+ Activ (Activ not
                 pSD, not nSD:block) outside NWell farther than 20 um from the
                 nearest substrate tie (p+ Activ outside NWell) is one violation.
  M1.e    (5.16) Metal1 lines 0.22 um apart where one is wider than 0.3 um and
                 the parallel run is more than 1.0 um.
  M1.f    (5.16) Metal1 0.6 um where width and run pass 10 um.
  Mn.e    (5.17) Metal2 to Metal5 (M2.e .. M5.e): 0.24 um beside lines wider
                 than 0.39 um, parallel run over 1.0 um.
  Mn.f    (5.17) Metal2 to Metal5 (M2.f .. M5.f): 0.6 um, width and run over 10 um.
  TM2.bR  (5.25) TopMetal2: 5.0 um beside lines wider than 5.0 um over a run of
                 more than 50.0 um (not within IND).

A line counts as wide where it survives an opening by half the width figure
(as the kit's deck measures it); a run counts when one edge's projection on
the other is longer than the run figure. Distances are Euclidean.
"""
import sys
from pathlib import Path

try:
    import klayout.db as db
except ImportError:                       # KLayout's own interpreter (klayout -b -r)
    import pya as db

ACTIV, PSD, NSD_BLOCK, NWELL, IND = (1, 0), (14, 0), (7, 21), (31, 0), (27, 0)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
          "Metal5": (67, 0), "TopMetal2": (134, 0)}

# (rule, section, layer, wide from (um), min space (um), run above (um))
SPACING = [("M1.e", "5.16", "Metal1", 0.3, 0.22, 1.0),
           ("M1.f", "5.16", "Metal1", 10.0, 0.6, 10.0)]
for n in (2, 3, 4, 5):
    SPACING += [(f"M{n}.e", "5.17", f"Metal{n}", 0.39, 0.24, 1.0),
                (f"M{n}.f", "5.17", f"Metal{n}", 10.0, 0.6, 10.0)]
SPACING += [("TM2.bR", "5.25", "TopMetal2", 5.0, 5.0, 50.0)]
LU_B_UM = 20.0


class Unreadable(Exception):
    pass


def load(path, top=None):
    """The layout and its top cell; Unreadable for a missing or garbled file or a missing cell."""
    p = Path(path)
    if not p.is_file():
        raise Unreadable(f"no GDS at {path}")
    layout = db.Layout()
    try:
        layout.read(str(p))
    except Exception as e:                    # KLayout raises RuntimeError on a garbled stream
        raise Unreadable(f"{path} can't be read: {str(e).splitlines()[0]}")
    if top is None:
        tops = list(layout.top_cells())
        if len(tops) != 1:
            raise Unreadable(f"{path} has {len(tops)} top cells; name one")
        return layout, tops[0]
    cell = layout.cell(top)
    if cell is None:
        raise Unreadable(f"{path} has no cell {top}")
    return layout, cell


def region(layout, cell, ln):
    index = layout.find_layer(*ln)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def um(layout, value):
    return int(round(value / layout.dbu))


def lu_b(layout, cell):
    """Parts of N+ Activ outside NWell farther than 20 um from a substrate tie."""
    activ, psd = region(layout, cell, ACTIV), region(layout, cell, PSD)
    nwell = region(layout, cell, NWELL)
    nplus = (activ - psd - region(layout, cell, NSD_BLOCK)) - nwell
    ptap = (activ & psd) - nwell
    reach = ptap.sized(um(layout, LU_B_UM), um(layout, LU_B_UM), 5)   # near-round corners
    return (nplus - reach).merged().count()


def wide_spacing(layout, cell, layer, wide, space, run):
    metal = region(layout, cell, METALS[layer])
    if layer == "TopMetal2":
        metal = metal - region(layout, cell, IND)
    if metal.is_empty():
        return 0
    half = um(layout, wide / 2)
    wide_part = metal.sized(-half).sized(half)
    if wide_part.is_empty():
        return 0
    pairs = metal.separation_check(wide_part, um(layout, space), False, db.Region.Euclidian, None,
                                   um(layout, run) + 1, None)
    return pairs.count()


def check(path, top=None):
    """Lines to print and the number of violations."""
    layout, cell = load(path, top)
    lines, total = [], 0
    n = lu_b(layout, cell)
    total += n
    lines.append(f"LU.b   (7.2)  N+ Activ outside NWell within {LU_B_UM:g} um of a substrate tie: "
                 f"{'pass' if n == 0 else 'FAIL'}, {n} violations")
    for rule, section, layer, wide, space, run in SPACING:
        n = wide_spacing(layout, cell, layer, wide, space, run)
        total += n
        lines.append(f"{rule:<6} ({section}) {layer} {space:g} um beside lines wider than {wide:g} um, "
                     f"run over {run:g} um: {'pass' if n == 0 else 'FAIL'}, {n} violations")
    return lines, total


def main(argv):
    if len(argv) not in (2, 3):
        print("usage: rules.py GDS [TOPCELL]", file=sys.stderr)
        return 2
    try:
        lines, total = check(argv[1], argv[2] if len(argv) == 3 else None)
    except Unreadable as e:
        print(f"rules: error: {e}")
        return 2
    for line in lines:
        print(line)
    print(f"rules: {total} violations")
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
