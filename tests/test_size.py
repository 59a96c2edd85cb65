"""The latch netlists hold the sizes that tools/size.py derives."""
import os
import re
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import size  # noqa: E402


def devices(cell):
    """{instance name: (w_um, l_um, m)} of a cell's sg13_lv devices."""
    out = {}
    for line in open(os.path.join(ROOT, "cells", f"{cell}.spice")):
        if not re.match(r"X\S+ .*sg13_lv_[np]mos ", line):
            continue
        name = line.split()[0].upper()
        w = float(re.search(r"\bw=([\d.]+)u", line).group(1))
        l = float(re.search(r"\bl=([\d.]+)u", line).group(1))
        m = re.search(r"\bm=(\d+)", line)
        out[name] = (w, l, int(m.group(1)) if m else 1)
    return out


SIZES = size.derive()
# (cell, regenerating pair, tails, first unit stack's device-name prefix)
CASES = [("latch_nand", ("XMPX", "XMPY"), ("XMTX", "XMTY")),
         ("latch_nor", ("XMNX", "XMNY"), ("XMTX", "XMTY"))]


@pytest.mark.parametrize("cell,pair,tails", CASES)
def test_pair_and_tail(cell, pair, tails):
    dev = devices(cell)
    for name in pair:
        assert dev[name][:2] == pytest.approx(SIZES[cell]["pair"]), name
    for name in tails:
        assert dev[name][:2] == pytest.approx(SIZES[cell]["tail"]), name


@pytest.mark.parametrize("cell", ["latch_nand", "latch_nor"])
def test_unit_stacks(cell):
    dev = devices(cell)
    n = SIZES[cell]["n_stack"]
    for side, groups in (("A", range(7)), ("B", range(8))):
        for g in groups:
            stack = [dev.get(f"XM{side}{g}{k}") for k in range(1, n + 2)]
            assert all(s is not None for s in stack[:n]), f"{cell} {side}{g}: stack shorter than {n}"
            assert stack[n] is None, f"{cell} {side}{g}: stack longer than {n}"
            for w, l, m in stack[:n]:
                assert (w, l) == pytest.approx(SIZES[cell]["unit"])
                assert m == (1 if (side, g) == ("B", 7) else 2 ** g)
    # the permanent half unit is two unit stacks in series
    half = [k for k in dev if k.startswith("XMAH")]
    assert len(half) == 2 * n


def test_parser_sees_a_wrong_width(tmp_path, monkeypatch):
    """A netlist with a halved pair width fails the comparison."""
    src = open(os.path.join(ROOT, "cells", "latch_nand.spice")).read()
    bad = re.sub(r"(XMPX X Y VVDD VVDD sg13_lv_pmos w=)2u", r"\g<1>1u", src)
    assert bad != src
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "latch_nand.spice").write_text(bad)
    monkeypatch.setattr(sys.modules[__name__], "ROOT", str(tmp_path))
    assert devices("latch_nand")["XMPX"][0] != pytest.approx(SIZES["latch_nand"]["pair"][0])


def test_derived_currents_are_in_budget():
    for cell in ("latch_nand", "latch_nor"):
        d = SIZES[cell]
        assert 3e-6 < d["i_tail"] < 8e-6          # ~5 uA a side (architecture: Budgets)
        assert d["gm_min"] == pytest.approx(75e-6)
