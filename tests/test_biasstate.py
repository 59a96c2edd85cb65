"""Unit tests of tools/biasstate.py's deck, sampling, comparison and table (no ngspice)."""
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import latchsim as L  # noqa: E402
import biasstate as B  # noqa: E402


def macro_text():
    with open(os.path.join(ROOT, "benches", "macro.sp")) as f:
        return f.read()


def test_macro_deck_static_code():
    deck, probes = B.macro_deck(macro_text(), -1)
    # code -1 = 1111_1111: every pin of both words high, through 1 kohm
    for k in range(8):
        assert "VBN%d BN%d 0 {1*vdd}" % (k, k) in deck
        assert "RBR%d BR%d TR%d 1k" % (k, k, k) in deck
    low = deck.lower()
    assert "vup " not in low and "vdn " not in low and "alterparam" not in low
    assert "rshunt=1e12" in deck and ".nodeset" in deck and "xclkdrv" in low
    assert len(probes) == 10 and deck.count(".tran") == 1
    deck0, _ = B.macro_deck(macro_text(), 0)
    assert "VBN7 BN7 0 {0*vdd}" in deck0 and "VBR0 BR0 0 {0*vdd}" in deck0


def test_macro_deck_without_dut_fails():
    with pytest.raises(L.LatchsimError):
        B.macro_deck("* empty\n.save v(x)\n", 0)


def test_sample_times_before_edges():
    s = B.sample_times(tstop=3.075e-6)
    assert s["nand"][0] == pytest.approx(3.019e-6)       # rise at 3.02 us, 1 ns before
    assert s["nor"][0] == pytest.approx(3.069e-6)        # fall at 3.07 us
    assert s["nand"][0] - s["nand"][1] == pytest.approx(1e-6)
    with pytest.raises(L.LatchsimError):
        B.sample_times(tstop=0.5e-6)


def vals(vc=0.66, iunit=15e-9, ipda=10e-9, ipdb=0.2e-9, imda=7.7e-9, imdb=0.12e-9):
    return {"vc": vc, "iunit": iunit, "ipda": ipda, "ipdb": ipdb, "imda": imda, "imdb": imdb}


def test_deviations_known_answer():
    d = B.deviations(vals(), vals(vc=0.665, iunit=15.12e-9, ipda=9.91e-9), "nand")
    assert d["vc"] == pytest.approx(5.0)
    assert d["iunit"] == pytest.approx(0.8)
    assert d["ipd"] == pytest.approx(-0.9)
    assert B.passes(d)
    assert not B.passes(dict(d, vc=10.5))
    # latch_nor: its mirror inputs stand for the pull-downs
    d = B.deviations(vals(), vals(imda=8.085e-9, ipda=0.0), "nor")
    assert d["ipd"] == pytest.approx(5.0)


def test_deviations_worst_side_either_order():
    m = vals(ipdb=5e-9)
    a = B.deviations(m, vals(ipda=10.3e-9, ipdb=4.75e-9), "nand")   # +3 %, -5 %
    b = B.deviations(m, vals(ipda=9.5e-9, ipdb=5.15e-9), "nand")    # -5 %, +3 %
    assert a["ipd"] == pytest.approx(-5.0)
    assert b["ipd"] == pytest.approx(-5.0)
    assert not B.passes(a)


def test_deviations_off_side_against_a_tenth_of_a_unit():
    # a side at leakage (its units off): 6.3 pA against 7.7 pA is 22 % of itself,
    # 0.09 % of a tenth of a 15.9 nA unit
    m = vals(iunit=15.9e-9, ipdb=6.3e-12)
    d = B.deviations(m, vals(iunit=15.9e-9, ipdb=7.7e-12), "nand")
    assert d["ipd"] == pytest.approx(1.4e-12 / 1.59e-9 * 100.0)
    assert B.passes(d)
    # just above the floor the current is its own reference
    m = vals(ipdb=1.6e-9)
    d = B.deviations(m, vals(ipdb=1.6e-9 * 1.02), "nand")
    assert d["ipd"] == pytest.approx(2.0)


def test_worst_over_states_either_order():
    x = {"vc": 2.0, "iunit": -0.5, "ipd": 1.5}
    y = {"vc": -12.0, "iunit": 0.4, "ipd": -0.2}
    for seq in ([x, y], [y, x]):
        w = B.worst(seq)
        assert w == {"vc": -12.0, "iunit": -0.5, "ipd": 1.5}
    with pytest.raises(L.LatchsimError):
        B.worst([])


def test_deviations_missing_or_zero_fails():
    m = vals()
    del m["iunit"]
    with pytest.raises(L.LatchsimError):
        B.deviations(m, vals(), "nand")
    with pytest.raises(L.LatchsimError):
        B.deviations(vals(iunit=0.0), vals(), "nand")


def figures_text(scale=1.0):
    lines = []
    for latch in ("nand", "nor"):
        for c in ("0", "m1"):
            for state in ("macro", "firing", "saddle"):
                f = scale if state != "macro" else 1.0
                v = {"vc": 0.66, "iunit": 15.0 * f, "ipda": 10.0 * f, "ipdb": 0.2 * f,
                     "imda": 7.7 * f, "imdb": 0.12 * f, "ga": 0.14, "gb": 0.01,
                     "vbn": 0.2476, "vvdd": 1.1987}
                lines += ["bs_%s_%s_c%s_%s = %g" % (latch, state, c, q, x) for q, x in v.items()]
                if state == "macro":
                    lines += ["bs_%s_macro_c%s_drift_%s = %g" % (latch, c, q, 0.01 * x)
                              for q, x in v.items()]
    return "\n".join(lines) + "\n"


def test_table_known_answer():
    figs = B.parse_figures(figures_text(scale=1.02))
    rows = B.table(figs, "tt")
    assert len(rows) == 2 + 2 * 2 * 3
    firing = [r for r in rows if "latchsim, firing" in r][0]
    assert "| +2.00 | +2.00 | +0.00 |" in firing
    assert "| 15.300 |" in firing and "| 0.6600 |" in firing
    macro = [r for r in rows if "macro, settled" in r][0]
    assert "| drift +1.00 | drift +1.00 | drift +6.60 |" in macro


def test_table_missing_figure_fails():
    text = figures_text().replace("bs_nor_saddle_cm1_vc = 0.66\n", "")
    with pytest.raises(L.LatchsimError):
        B.table(B.parse_figures(text), "tt")


def test_parse_figures_garbled_fails():
    with pytest.raises(L.LatchsimError):
        B.parse_figures("bs_nand_macro_c0_vc = 0.6x6\n")
    assert B.parse_figures("noise\nbs_nand_pass = 1\n") == {"bs_nand_pass": 1.0}


def test_run_tables_missing_folder_fails(tmp_path):
    with pytest.raises(L.LatchsimError):
        B.run_tables(str(tmp_path))


def test_run_tables_reads_each_corner(tmp_path):
    for corner in ("tt", "fast_hot"):
        d = tmp_path / "spec" / "biasstate" / corner
        d.mkdir(parents=True)
        (d / "command.log").write_text("biasstate: macro at code 0 done\n" + figures_text())
    figs = B.run_tables(str(tmp_path))
    assert sorted(figs) == ["fast_hot", "tt"]
    assert figs["tt"]["bs_nand_macro_c0_vc"] == pytest.approx(0.66)


def test_run_tables_corner_twice_fails(tmp_path):
    for run in ("a", "b"):
        d = tmp_path / run / "spec" / "biasstate" / "tt"
        d.mkdir(parents=True)
        (d / "command.log").write_text(figures_text())
    with pytest.raises(L.LatchsimError):
        B.run_tables([str(tmp_path / "a"), str(tmp_path / "b")])


def test_run_tables_failed_corner_is_marked(tmp_path):
    d = tmp_path / "spec" / "biasstate" / "slow_cold"
    d.mkdir(parents=True)
    (d / "command.log").write_text("ERROR: macro deck at code -1: exit 1\n")
    figs = B.run_tables(str(tmp_path))
    assert figs["slow_cold"] == {"error": "ERROR: macro deck at code -1: exit 1"}
    with pytest.raises(SystemExit):
        B.main(["--table", str(tmp_path)])
