"""tools/meas/standby.py on synthetic runs with known current, drift and capacitance."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests"))
import supply_synth as S  # noqa: E402
from tools.meas import standby  # noqa: E402

T_END = 1230e-9
NAMES = ["time", "v(vdd)", "i(vdd)", "v(clk)", "v(xdut.vvdd)"]


def make_run(folder, i0, v0, slope, c=1.85e-12, ripple_v=4e-3, ripple_i=20e-9):
    """-i(VDD) = i0 plus a clock-synchronous ripple of zero average (+ripple_i while
    CLK is high, -ripple_i while low); VVDD = v0 + slope*t plus ripple_v while CLK is high."""
    t = S.grid(T_END)
    cols = {n: [] for n in NAMES}
    for tk in t:
        clk = S.square(tk)
        hi = clk / S.VDD
        i = i0 + ripple_i * (2 * hi - 1) if tk >= S.T_RISE0 else i0
        vals = [tk, S.VDD, -i, clk, v0 + slope * tk + ripple_v * hi]
        for n, v in zip(NAMES, vals):
            cols[n].append(v)
    S.write(folder / "standby.txt", NAMES, [cols[n] for n in NAMES])
    (folder / "standby_op.txt").write_text(
        f"c_vvdd_f {c:.6E}\nvvdd_op_clk_low_v {v0:.6g}\nvvdd_op_clk_high_v {v0:.6g}\n"
        f"i_op_clk_low_a {i0:.6E}\ni_op_clk_high_a {i0:.6E}\nvvdd_ic_v {v0:.6g}\n")


def run_main(folder, monkeypatch):
    return S.run_post(standby.main, folder, monkeypatch)


@pytest.mark.parametrize("i0,slope", [(12.5e-9, -150.0), (30e-9, 300.0)])
def test_known_current_and_drift(tmp_path, monkeypatch, i0, slope):
    make_run(tmp_path, i0, 0.01, slope)
    rc, figs, text = run_main(tmp_path, monkeypatch)
    assert rc == 0, text
    assert figs["i_na"] == pytest.approx(i0 * 1e9, rel=1e-3)
    # slope in V/s: -150 V/s is -0.15 mV/us; the ripple is at the same phase at both ends
    assert figs["dvvdd_dt_mv_per_us"] == pytest.approx(slope * 1e-3, rel=1e-3)
    assert figs["i_drift_bound_na"] == pytest.approx(1.85e-12 * abs(slope) * 1e9, rel=1e-3)
    assert figs["c_vvdd_pf"] == pytest.approx(1.85, rel=1e-3)
    # window average: the drift at the window's middle (970 ns) and half the ripple
    assert figs["vvdd_v"] == pytest.approx(0.01 + slope * 970.1e-9 + 4e-3 / 2, abs=2e-5)


def test_unsettled_window_fails(tmp_path, monkeypatch):
    # 1.85 pF x 2 mV/us = 3.7 nA of charge current against 12.5 nA: 30 %, not settled
    make_run(tmp_path, 12.5e-9, 0.01, 2000.0)
    rc, figs, text = run_main(tmp_path, monkeypatch)
    assert rc == 1 and "not settled" in text and "i_na" not in figs
    assert figs["dvvdd_dt_mv_per_us"] == pytest.approx(2.0, rel=1e-3)


def test_floor_of_criterion(tmp_path, monkeypatch):
    # 0.2 nA of current: 5 % is 10 pA, so the 0.5 nA floor decides (0.37 nA passes)
    make_run(tmp_path, 0.2e-9, 0.01, 200.0, ripple_i=0.0)
    rc, figs, text = run_main(tmp_path, monkeypatch)
    assert rc == 0, text
    make_run(tmp_path, 0.2e-9, 0.01, 400.0, ripple_i=0.0)
    rc, figs, text = run_main(tmp_path, monkeypatch)
    assert rc == 1 and "not settled" in text


def test_missing_capacitance_fails(tmp_path, monkeypatch):
    make_run(tmp_path, 12.5e-9, 0.01, 0.0)
    (tmp_path / "standby_op.txt").write_text("c_vvdd_f\nvvdd_ic_v 0.01\n")
    rc, figs, text = run_main(tmp_path, monkeypatch)
    assert rc == 1 and "expected 'name value'" in text and not figs


def test_implausible_capacitance_fails(tmp_path, monkeypatch):
    make_run(tmp_path, 12.5e-9, 0.01, 0.0, c=-1.85e-12)
    rc, figs, text = run_main(tmp_path, monkeypatch)
    assert rc == 1 and "plausible" in text and not figs


def test_missing_waveform_fails(tmp_path, monkeypatch):
    make_run(tmp_path, 12.5e-9, 0.01, 0.0)
    (tmp_path / "standby.txt").unlink()
    rc, figs, text = run_main(tmp_path, monkeypatch)
    assert rc == 1 and "cannot read" in text and not figs


def test_short_record_fails(tmp_path, monkeypatch):
    make_run(tmp_path, 12.5e-9, 0.01, 0.0)
    p = tmp_path / "standby.txt"
    lines = p.read_text().splitlines()
    p.write_text("\n".join(lines[:8000]) + "\n")      # 400 ns: 4 rises
    rc, figs, text = run_main(tmp_path, monkeypatch)
    assert rc == 1 and "CLK rises" in text and not figs
