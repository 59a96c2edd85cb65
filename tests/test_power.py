"""tools/meas/power.py on synthetic runs with known power, rest times and reset figures."""
import io
import os
import sys
from contextlib import redirect_stdout
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests"))
import supply_synth as S  # noqa: E402
from tools.meas import power  # noqa: E402

T_END = 730e-9
T_RAMP = 1e-9            # latch output 0 -> VVDD, linear
DEV_NAND = 3e-3          # NAND X, Y below VVDD in reset
DEV_NOR = 2e-3           # NOR X, Y above VSS in reset
NAMES = ["time", "v(vdd)", "i(vdd)", "v(clk)", "v(xdut.ckc)", "v(xdut.ckl)", "v(xdut.dr)",
         "v(xdut.df)", "v(xdut.vvdd)", "v(xdut.xn)", "v(xdut.yn)", "v(xdut.xr)", "v(xdut.yr)",
         "v(tn7)", "v(tn0)", "v(tr7)", "v(tr0)"] + list(power.RESET_DEVICES["NAND"]) + \
    list(power.RESET_DEVICES["NOR"]) + list(power.BANK_DEVICES)
I_RST_NAND = -4e-9       # each NAND reset PMOS (sign as ngspice gives it: taken as |ids|)
I_RST_NOR = 6e-9         # each NOR reset NMOS
I_RST_FIRING = 1e-6      # outside the reset windows (must not count)
BANK = {"full_a": 1.8e-6, "full_b": 2.1e-6, "pair_a": 0.1e-6, "pair_b": 0.12e-6}
# sign and bit-0 pin levels (0/1) of a trim word
PINS = {127: (0, 1), -128: (1, 0), 0: (0, 0), -1: (1, 1)}


def spike(t, q):
    """Triangle of charge q, 1 ns wide, starting 0.2 ns after each CLK edge begins."""
    u = (t - S.T_RISE0) % (S.PERIOD / 2) if t >= S.T_RISE0 else None
    if u is None or not 0.2e-9 <= u <= 1.2e-9:
        return 0.0
    x = (u - 0.2e-9) / 1e-9
    peak = 2 * q / 1e-9
    return peak * (x / 0.5 if x < 0.5 else (1 - x) / 0.5)


def make_run(path, nand_bit, nor_bit, rest_nand, rest_nor, i0, q, bad=None, codes=(127, -128),
             bank=1.8e-6):
    """bad = ('NAND' or 'NOR', k): firing k of that latch stops at mid-rail (undecided).
    codes: the (NAND, NOR) trim words on the pins. bank: both banks' static current,
    split evenly over the bank device currents."""
    pins = [S.VDD * b for b in PINS[codes[0]] + PINS[codes[1]]]
    t = S.grid(T_END)
    edges = S.edge_times(T_END, S.CKL_DELAY)
    cols = {n: [] for n in NAMES}
    for tk in t:
        r = None
        for k, (er, ef) in enumerate(edges):
            if er <= tk:
                r = (k, er, ef)
        ckl_high = r is not None and tk < r[2]
        # NAND: reset while CKL low; fires at CKL rise r[1]
        if ckl_high:
            frac = S.ramp((tk - r[1] - rest_nand + 0.9 * T_RAMP) / T_RAMP)
            if bad == ("NAND", r[0]):
                frac = min(frac, 0.5)
            d_n = S.VVDD * frac if nand_bit else 0.0
            xn = S.VVDD - d_n if nand_bit else S.VVDD
            yn = S.VVDD if nand_bit else S.VVDD * (1 - frac)
        else:
            d_n, xn, yn = 0.0, S.VVDD - DEV_NAND, S.VVDD - DEV_NAND
        # NOR: reset while CKL high; fires at CKL fall r[2]
        if r is not None and not ckl_high:
            frac = S.ramp((tk - r[2] - rest_nor + 0.9 * T_RAMP) / T_RAMP)
            if bad == ("NOR", r[0]):
                frac = min(frac, 0.5)
            d_f = S.VVDD * frac if nor_bit else 0.0
            xr = d_f if nor_bit else 0.0
            yr = 0.0 if nor_bit else S.VVDD * frac
        else:
            d_f, xr, yr = 0.0, DEV_NOR, DEV_NOR
        # reset devices: their reset current while their latch is in reset (CKL low for
        # the NAND, high for the NOR), a firing's current otherwise
        rn = I_RST_NAND if not ckl_high else I_RST_FIRING
        rr = I_RST_NOR if ckl_high or r is None else I_RST_FIRING
        vals = [tk, S.VDD, -(i0 + spike(tk, q)), S.square(tk), S.square(tk, S.CKC_DELAY, S.VVDD),
                S.square(tk, S.CKL_DELAY, S.VVDD), d_n, d_f, S.VVDD, xn, yn, xr, yr] + pins + \
            [rn, rn, rr, rr] + [bank / len(power.BANK_DEVICES)] * len(power.BANK_DEVICES)
        for n, v in zip(NAMES, vals):
            cols[n].append(v)
    S.write(path, NAMES, [cols[n] for n in NAMES])


def p_uw(i0, q):
    """Known answer: VDD * (I0 + two edges' charge per 100 ns period)."""
    return S.VDD * (i0 + 2 * q / S.PERIOD) * 1e6


def run_main(folder, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    out = io.StringIO()
    with redirect_stdout(out):
        rc = power.main()
    text = out.getvalue()
    figs = {}
    for ln in text.splitlines():
        parts = ln.split(" = ")
        if len(parts) == 2:
            figs[parts[0]] = float(parts[1])
    return rc, figs, text


# (name, nand_bit, nor_bit): the bits each case gives, and its trim words
BITS = {"full_a": (1, 0), "full_b": (0, 1), "pair_a": (1, 0), "pair_b": (0, 1)}
CODES = {"full_a": (127, -128), "full_b": (-128, 127), "pair_a": (0, -1), "pair_b": (-1, 0)}


FPOST = 10e-9            # the deck's fine-step window after each CLK edge


def build(folder, spec, r6=None, bad=None, fpost=FPOST):
    """spec: case -> (rest_nand, rest_nor, i0, q)."""
    (folder / "power_steps.txt").write_text(f"fpost_s {fpost:e}\n")
    for case, (rn, rr, i0, q) in spec.items():
        nb, rb = BITS[case]
        make_run(folder / f"power_{case}.txt", nb, rb, rn, rr, i0, q,
                 bad[1] if bad and bad[0] == case else None, CODES[case], BANK[case])
    rn, rr, i0, q = r6 or spec["pair_a"]
    make_run(folder / "power_pair_a_r6.txt", *BITS["pair_a"], rn, rr, i0, q, codes=CODES["pair_a"])


SPEC_1 = {  # worst power at full scale (full_b); NAND slowest in pair_a, NOR in pair_b
    "full_a": (1.0e-9, 2.0e-9, 2e-6, 100e-15),
    "full_b": (1.5e-9, 0.8e-9, 3e-6, 150e-15),
    "pair_a": (3.0e-9, 0.7e-9, 1.5e-6, 90e-15),
    "pair_b": (0.9e-9, 2.6e-9, 1.5e-6, 80e-15),
}
SPEC_2 = {  # the reverse: worst power at the pair (pair_b); NAND slowest in pair_b, NOR in full_a
    "full_a": (1.0e-9, 2.2e-9, 1e-6, 50e-15),
    "full_b": (1.2e-9, 0.8e-9, 1.2e-6, 40e-15),
    "pair_a": (0.6e-9, 0.7e-9, 2e-6, 60e-15),
    "pair_b": (2.4e-9, 1.1e-9, 4e-6, 100e-15),
}


@pytest.mark.parametrize("spec,worst,nand,nor", [
    (SPEC_1, "full_b", 3.0, 2.6),
    (SPEC_2, "pair_b", 2.4, 2.2),
])
def test_known_power_and_rest_times(tmp_path, monkeypatch, spec, worst, nand, nor):
    build(tmp_path, spec)
    rc, figs, text = run_main(tmp_path, monkeypatch)
    assert rc == 0, text
    p = {c: p_uw(v[2], v[3]) for c, v in spec.items()}
    assert figs["p_full_uw"] == pytest.approx(max(p["full_a"], p["full_b"]), rel=2e-3)
    assert figs["p_pair_uw"] == pytest.approx(max(p["pair_a"], p["pair_b"]), rel=2e-3)
    assert figs["p_uw"] == pytest.approx(p[worst], rel=2e-3)
    # rest times from the CKL edge of each latch (a swapped edge is 50 ns off)
    assert figs["t_rest_nand_ns"] == pytest.approx(nand, abs=0.02)
    assert figs["t_rest_nor_ns"] == pytest.approx(nor, abs=0.02)


def test_reset_figures_and_reltol(tmp_path, monkeypatch):
    build(tmp_path, SPEC_1, r6=(3.0e-9, 0.7e-9, 1.5e-6, 90e-15 * 1.05))
    rc, figs, text = run_main(tmp_path, monkeypatch)
    assert rc == 0, text
    # reset windows hold no edge: the full-scale cases' worst static supply current
    assert figs["i_reset_supply_na"] == pytest.approx(3000, rel=1e-3)
    # the reset devices of the latch in reset, |ids| of both added (R22)
    assert figs["i_reset_nand_na"] == pytest.approx(8, rel=1e-3)
    assert figs["i_reset_nor_na"] == pytest.approx(12, rel=1e-3)
    assert figs["i_reset_na"] == pytest.approx(12, rel=1e-3)
    assert figs["i_reset_pair_na"] == pytest.approx(12, rel=1e-3)
    # both banks, worse full-scale case
    assert figs["bank_static_ua"] == pytest.approx(2.1, rel=1e-3)
    assert figs["x_reset_mv"] == pytest.approx(3.0, rel=1e-3)
    p4 = p_uw(1.5e-6, 90e-15)
    p6 = p_uw(1.5e-6, 90e-15 * 1.05)
    assert figs["p_pair_a_r4_uw"] == pytest.approx(p4, rel=2e-3)
    assert figs["reltol_dev_pct"] == pytest.approx(100 * (p6 / p4 - 1), rel=0.02)


def test_sign_of_current(tmp_path, monkeypatch):
    """Supply current is -i(VDD): a positive power comes out positive."""
    build(tmp_path, SPEC_1)
    rc, figs, _ = run_main(tmp_path, monkeypatch)
    assert rc == 0 and figs["p_uw"] > 0


@pytest.mark.parametrize("bad", [("pair_a", ("NAND", 3)), ("full_b", ("NOR", 2))])
def test_undecided_firing_fails(tmp_path, monkeypatch, bad):
    build(tmp_path, SPEC_1, bad=bad)
    rc, figs, text = run_main(tmp_path, monkeypatch)
    assert rc == 1
    assert "undecided" in text and "p_uw" not in figs


def test_wrong_full_scale_bit_fails(tmp_path, monkeypatch):
    build(tmp_path, SPEC_1)
    rn, rr, i0, q = SPEC_1["full_a"]
    make_run(tmp_path / "power_full_a.txt", 0, 0, rn, rr, i0, q)   # NAND +127 gave 0
    rc, figs, text = run_main(tmp_path, monkeypatch)
    assert rc == 1 and "trim gives 1" in text and "p_uw" not in figs


def test_run_with_another_case_trims_fails(tmp_path, monkeypatch):
    """A pair run that kept the full-scale words (an alterparam lost) is caught."""
    build(tmp_path, SPEC_1)
    rn, rr, i0, q = SPEC_1["pair_b"]
    make_run(tmp_path / "power_pair_b.txt", *BITS["pair_b"], rn, rr, i0, q, codes=(-128, 127))
    rc, figs, text = run_main(tmp_path, monkeypatch)
    assert rc == 1 and "trims read (-128, 127)" in text and "p_uw" not in figs


def test_missing_file_fails(tmp_path, monkeypatch):
    build(tmp_path, SPEC_1)
    os.remove(tmp_path / "power_pair_b.txt")
    rc, figs, text = run_main(tmp_path, monkeypatch)
    assert rc == 1 and "cannot read" in text and not figs


def test_garbled_file_fails(tmp_path, monkeypatch):
    build(tmp_path, SPEC_1)
    p = tmp_path / "power_full_b.txt"
    lines = p.read_text().splitlines()
    lines[500] = lines[500][:40]
    p.write_text("\n".join(lines) + "\n")
    rc, figs, text = run_main(tmp_path, monkeypatch)
    assert rc == 1 and "columns" in text and not figs


def test_missing_vector_fails(tmp_path, monkeypatch):
    build(tmp_path, SPEC_1)
    p = tmp_path / "power_full_a.txt"
    text = p.read_text().replace("v(xdut.ckl)", "v(xdut.ckx)", 1)
    p.write_text(text)
    rc, figs, out = run_main(tmp_path, monkeypatch)
    assert rc == 1 and "v(xdut.ckl)" in out and not figs


def test_missing_steps_file_fails(tmp_path, monkeypatch):
    """Without the deck's fine-step window the rest times can't be checked: the run fails."""
    build(tmp_path, SPEC_1)
    os.remove(tmp_path / "power_steps.txt")
    rc, figs, text = run_main(tmp_path, monkeypatch)
    assert rc == 1 and "power_steps.txt" in text and not figs


@pytest.mark.parametrize("r6", [False, True])
def test_firing_past_fine_window_fails(tmp_path, monkeypatch, r6):
    """A firing resting past the fine-step window less its margin (here 4 ns of 6 ns)
    would end in coarse steps: the run fails, in a bench case or in the reltol 1e-6 case."""
    spec = dict(SPEC_1)
    slow = (4.5e-9, 0.7e-9, 1.5e-6, 90e-15)
    if not r6:
        spec["pair_a"] = slow
    build(tmp_path, spec, r6=slow if r6 else SPEC_1["pair_a"], fpost=6e-9)
    rc, figs, text = run_main(tmp_path, monkeypatch)
    assert rc == 1 and "past the fine-step window" in text and "p_uw" not in figs
    assert ("reltol 1e-6" in text) == r6
