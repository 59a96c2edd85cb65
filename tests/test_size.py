"""The latch and trim-bank netlists hold the sizes that tools/size.py derives."""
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


def misfits(cell, sizes):
    """Devices of `sizes` ({name: size.Size}) that the netlist lacks or draws outside
    their window, as messages."""
    dev = devices(cell)
    bad = []
    for name, s in sizes.items():
        if name not in dev:
            bad.append(f"{cell} {name}: not in the netlist")
        elif not s.holds(*dev[name][:2]):
            bad.append(f"{cell} {name}: drawn {dev[name][0]:g}u/{dev[name][1]:g}u, derived {s!r}")
    return bad


SIZES = size.derive()
LATCHES = ("latch_nand", "latch_nor")
TRIM = SIZES["trim_bank"]


@pytest.mark.parametrize("cell", LATCHES)
def test_latch_sizes(cell):
    assert misfits(cell, SIZES[cell]["devices"]) == []
    dev = devices(cell)
    for name in SIZES[cell]["devices"]:
        assert dev[name][2] == 1, f"{cell} {name}: m={dev[name][2]}"
    # the two sides are drawn alike
    for a, b in size.LATCH[cell]["names"].values():
        assert dev[a] == dev[b], f"{cell}: {a} {dev[a]} against {b} {dev[b]}"


@pytest.mark.parametrize("cell", LATCHES)
def test_latch_budgets_at_the_drawn_sizes(cell):
    """tau, saddle, tail headroom, CK drop and offset/noise at the netlist's sizes."""
    dev, names = devices(cell), size.LATCH[cell]["names"]
    (wp, lp, _), (wc, lc, _) = dev[names["pair"][0]], dev[names["casc"][0]]
    wk, wt = dev[names["ck"][0]][0], dev[names["tail"][0]][0]
    f = size.figures(cell, wp, lp, wc, lc, wk, SIZES[cell]["sizes"]["tail"].w, wt)
    assert f["tau"] <= size.TAU_MAX
    assert f["tail_vds"] >= f["tail_vdsat"]
    assert f["ck_drop"] <= f["tail_vds"] - f["tail_vdsat"]
    assert f["ratio"][2] <= size.RATIO_MAX
    if cell == "latch_nand":
        assert f["saddle"]["slow_cold"] >= size.V_SADDLE_MIN_NAND
    assert 1e-6 < f["i_tail"]["tt"] < 8e-6            # a few uA a side at tt
    assert f["i_tail"]["slow_cold"] < f["i_tail"]["tt"]


@pytest.mark.parametrize("cell", LATCHES)
def test_pair_length_inside_the_matching_window(cell):
    lo, hi = SIZES[cell]["l_window"]
    assert size.L_MIN < lo <= size.L_PAIR[cell] <= hi


def test_trim_bank_sizes():
    dev = devices("trim_bank")
    units = [n for n in dev if re.match(r"XMU[AB]\d$|XMAH\d$|XMAD$|XMBH\d$|XMVCP$|XMUBP$", n)]
    assert len(units) == 7 + 8 + 2 + 1 + 2 + 1 + 1
    for n in units:
        assert TRIM["unit"].holds(*dev[n][:2]), f"{n}: {dev[n]} against {TRIM['unit']!r}"
    for g in range(7):
        assert dev[f"XMUA{g}"][2] == dev[f"XMUB{g}"][2] == 2 ** g
    # trim_step divides the diode's current by its unit count
    import trim_step
    assert dev["XMUBP"][2] == trim_step.UB_UNITS
    lo, hi = TRIM["nub_window"]
    assert lo <= dev["XMUBP"][2] <= hi, f"unit-bias diode of {dev['XMUBP'][2]} units"
    assert TRIM["ub_ref"].holds(*dev["XMUBN"][:2])
    for n in ("XMDA", "XMDB"):
        assert TRIM["mirror"].holds(*dev[n][:2]), n
    # each latch's pull-downs are the bank's input device at the latch's mirror ratio
    for cell in LATCHES:
        k = size.MIRROR_RATIO[cell]
        w, l = dev["XMDA"][:2]
        for n in ("XMPDA", "XMPDB"):
            assert devices(cell)[n][:2] == (pytest.approx(k * w), l), f"{cell} {n}"
    # latch_nand's cascodes are the bank's mirror cascode at the same ratio
    wc, lc = dev["XMCA"][:2]
    assert dev["XMCB"][:2] == (wc, lc)
    for n in ("XMKA", "XMKB"):
        assert devices("latch_nand")[n][:2] == (pytest.approx(size.MIRROR_RATIO["latch_nand"] * wc), lc), n


def test_trim_budgets_at_the_drawn_sizes():
    dev = devices("trim_bank")
    nub = dev["XMUBP"][2]
    for cell, sigma in size.SIGMA_TT.items():
        step = size.I_UB / nub / sigma
        assert size.STEP_WINDOW[0] <= step <= size.STEP_WINDOW[1], f"{cell}: step/sigma {step:.3f}"
    assert TRIM["unit_sigma"]["rule"] <= size.UNIT_SIGMA_MAX + 1e-9
    assert TRIM["mirror_drain"] < size.MIRROR_DRAIN_MAX
    assert dev["XMVCP"][2] == 4
    total, _ = size.power_sum(nub, vc_units=dev["XMVCP"][2])
    assert total <= size.POWER_LIMIT


def test_parser_sees_a_wrong_width(tmp_path, monkeypatch):
    """A netlist with a narrower NAND cross PMOS fails the comparison."""
    src = open(os.path.join(ROOT, "cells", "latch_nand.spice")).read()
    bad = re.sub(r"(XMPX X Y VVDD VVDD sg13_lv_pmos w=)1\.5u", r"\g<1>1u", src)
    assert bad != src
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "latch_nand.spice").write_text(bad)
    monkeypatch.setattr(sys.modules[__name__], "ROOT", str(tmp_path))
    assert devices("latch_nand")["XMPX"][0] == pytest.approx(1.0)
    assert [m for m in misfits("latch_nand", SIZES["latch_nand"]["devices"]) if "XMPX" in m]
