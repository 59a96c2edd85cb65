"""tools/meas/macro_bits.py and tools/meas/wave.py on waveforms with known answers."""
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from tools.meas import macro_bits, wave  # noqa: E402

VDD = 1.2
PER = 100e-9


def synth(nand_bits, nor_bits, nand_code=127, nor_code=-128, dr_level=None, swap_q=False,
          bit_from=None):
    """Ideal macro waveforms for cycles k = 0..n-1 (rise at 20 ns + k*100 ns).

    The NAND bit of cycle k sits on DR from rise k + 2 ns to fall k, on QR from
    fall k + 1 ns to fall k+1 + 1 ns; the NOR bit on DF from fall k + 2 ns to
    rise k+1, on QF from rise k+1 + 1 ns on. BIT is QR while CK is high, QF low."""
    n = len(nand_bits)
    t = [i * 0.5e-9 for i in range(int((n + 0.9) * PER / 0.5e-9))]

    def clk(x):
        return VDD if (x - 20e-9) % PER < PER / 2 and x >= 20e-9 else 0.0

    def bit_at(bits, start, x, hold):
        k = int((x - start) // PER)
        if k < 0 or (x - start) % PER > hold:
            return None if k < 0 else bits[k] if k < len(bits) else None
        return bits[k] if k < len(bits) else None

    w = {n_: [] for n_ in ("time", "v(clk)", "v(xdut.ckc)", "v(xdut.dr)", "v(xdut.df)",
                          "v(xdut.vvdd)", "v(qr)", "v(qf)", "v(bit)", "v(tn7)", "v(tn0)",
                          "v(tr7)", "v(tr0)")}
    for x in t:
        ph = (x - 20e-9) % PER
        k = int((x - 20e-9) // PER) if x >= 20e-9 else -1
        dr = 0.0
        if 0 <= k < n and 2e-9 < ph < PER / 2 + 1e-9:
            dr = dr_level if dr_level is not None else VDD * nand_bits[k]
        df = 0.0
        if 0 <= k < n and PER / 2 + 2e-9 < ph or (0 <= k - 1 < n and ph < 1e-9):
            kk = k if ph > PER / 2 else k - 1
            df = VDD * nor_bits[kk] if 0 <= kk < n else 0.0
        # QR: NAND bit of cycle k from fall k + 1 ns
        kq = k if ph > PER / 2 + 1e-9 else k - 1
        qr = VDD * nand_bits[kq] if 0 <= kq < n else 0.0
        # QF: NOR bit of cycle k from rise k+1 + 1 ns
        kf = k - 1 if ph > 1e-9 else k - 2
        qf = VDD * nor_bits[kf] if 0 <= kf < n else 0.0
        if swap_q:
            qr, qf = qf, qr
        high = clk(x) > 0
        b = qr if high else qf
        if bit_from == "inverted_select":
            b = qf if high else qr
        code_n, code_r = nand_code, nor_code
        w["time"].append(x)
        w["v(clk)"].append(clk(x))
        w["v(xdut.ckc)"].append(clk(x - 0.1e-9))
        w["v(xdut.dr)"].append(dr)
        w["v(xdut.df)"].append(df)
        w["v(xdut.vvdd)"].append(VDD)
        w["v(qr)"].append(qr)
        w["v(qf)"].append(qf)
        w["v(bit)"].append(b)
        w["v(tn7)"].append(VDD if code_n < 0 else 0.0)
        w["v(tn0)"].append(VDD if code_n & 1 else 0.0)
        w["v(tr7)"].append(VDD if code_r < 0 else 0.0)
        w["v(tr0)"].append(VDD if code_r & 1 else 0.0)
    return w


def test_all_bits_right_gives_two():
    r = macro_bits.analyse(synth([1] * 5, [0] * 5), VDD)
    assert r["cycles"] == 4
    assert r["bits_per_cycle"] == pytest.approx(2.0)
    assert r["undecided"] == [] and r["bit_errors"] == 0


def test_reverse_trims_give_two():
    r = macro_bits.analyse(synth([0] * 5, [1] * 5, nand_code=-128, nor_code=127), VDD)
    assert r["bits_per_cycle"] == pytest.approx(2.0)


def test_one_latch_stuck_gives_one():
    # NOR latch gives 1 where its trim (-128) asks 0: half the bits are wrong
    r = macro_bits.analyse(synth([1] * 5, [1] * 5), VDD)
    assert r["bits_per_cycle"] == pytest.approx(1.0)


def test_swapped_outputs_are_caught():
    # QR and QF swapped at the pins: both latches' captured bits are wrong
    r = macro_bits.analyse(synth([1] * 5, [0] * 5, swap_q=True), VDD)
    assert r["bits_per_cycle"] == pytest.approx(0.0)


def test_mux_on_wrong_phase_is_caught():
    r = macro_bits.analyse(synth([1] * 5, [0] * 5, bit_from="inverted_select"), VDD)
    assert r["bit_errors"] > 0
    assert r["bits_per_cycle"] == pytest.approx(0.0)


def test_undecided_firing_is_flagged():
    r = macro_bits.analyse(synth([1] * 5, [0] * 5, dr_level=0.5 * VDD), VDD)
    assert len(r["undecided"]) == r["cycles"]


def test_trim_not_full_scale_is_an_error():
    with pytest.raises(wave.WaveError, match="not \\+127 or -128"):
        macro_bits.analyse(synth([1] * 5, [0] * 5, nand_code=-127), VDD)


def test_missing_vector_is_an_error():
    w = synth([1] * 5, [0] * 5)
    del w["v(qf)"]
    with pytest.raises(wave.WaveError, match="v\\(qf\\)"):
        macro_bits.analyse(w, VDD)


def test_short_record_is_an_error():
    with pytest.raises(wave.WaveError, match="whole cycles"):
        macro_bits.analyse(synth([1] * 2, [0] * 2), VDD)


def test_reader_rejects_garbled_and_missing(tmp_path):
    p = tmp_path / "w.txt"
    p.write_text("time v(a)\n0 1\n1e-9 x\n2e-9 1\n")
    with pytest.raises(wave.WaveError, match="not a number"):
        wave.read(str(p))
    p.write_text("time v(a)\n0 1\n1e-9 1 2\n2e-9 1\n")
    with pytest.raises(wave.WaveError, match="columns"):
        wave.read(str(p))
    with pytest.raises(wave.WaveError, match="cannot read"):
        wave.read(str(tmp_path / "none.txt"))


def test_reader_and_crossings(tmp_path):
    p = tmp_path / "w.txt"
    p.write_text(" time  v(a)\n 0 0\n 1e-9 1\n 2e-9 0\n")
    w = wave.read(str(p))
    assert wave.crossings(w["time"], w["v(a)"], 0.5, True) == pytest.approx([0.5e-9])
    assert wave.crossings(w["time"], w["v(a)"], 0.5, False) == pytest.approx([1.5e-9])
    assert wave.at(w["time"], w["v(a)"], 0.25e-9) == pytest.approx(0.25)


def test_main_fails_without_files(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert macro_bits.main() == 1
    assert "ERROR" in capsys.readouterr().out


def step_run(kick, step_kick, t_step=145e-9, t_end=540e-9):
    """Run 3: CLK, sign pins stepping once at t_step, VBN with a clock kick of `kick`
    V for 2 ns after each rise and a decaying step kick of `step_kick` V."""
    import math
    t = [i * 0.25e-9 for i in range(int(t_end / 0.25e-9) + 1)]
    w = {n: [] for n in ("time", "v(clk)", "v(tn7)", "v(tr7)", "v(xdut.vbn)", "v(xdut.vbp)")}
    for x in t:
        ph = (x - 20e-9) % PER
        on = x >= 20e-9 and ph < PER / 2
        w["time"].append(x)
        w["v(clk)"].append(VDD if on else 0.0)
        w["v(tn7)"].append(0.0 if x < t_step else VDD)
        w["v(tr7)"].append(VDD if x < t_step else 0.0)
        clock = kick if x >= 20e-9 and ph < 2e-9 else 0.0
        stepk = step_kick * math.exp(-(x - t_step) / 50e-9) if x >= t_step else 0.0
        w["v(xdut.vbn)"].append(0.45 + clock + stepk)
        w["v(xdut.vbp)"].append(0.70 - clock)
    return w


def test_step_figures_known_answer():
    f = macro_bits.step_figures(step_run(2e-3, 10e-3), VDD)
    # reference: the mean over the period 20..120 ns holds 2 ns of the 2 mV kick
    ref_shift = 2e-3 * 2e-9 / PER
    assert f["vbn_step_mv"] == pytest.approx((10e-3 + 2e-3 * 0 - ref_shift) * 1e3, rel=0.02)
    assert f["vbn_clock_mv"] == pytest.approx((2e-3 - ref_shift) * 1e3, rel=0.02)
    assert f["vbp_step_mv"] == pytest.approx((2e-3 - ref_shift) * 1e3, rel=0.02)
    # the step's kick over the first whole period after it (220..320 ns), its mean
    import math
    mean = 10e-3 * 50e-9 / PER * (math.exp(-75e-9 / 50e-9) - math.exp(-175e-9 / 50e-9))
    assert f["vbn_shift_mv"] == pytest.approx(mean * 1e3, rel=0.03)
    assert f["vbp_shift_mv"] == pytest.approx(0.0, abs=0.01)    # sampling of the kicks only


def test_step_figures_need_one_step():
    w = step_run(1e-3, 0.0, t_step=1.0)          # the words never step
    with pytest.raises(wave.WaveError, match="step 0 and 0 times"):
        macro_bits.step_figures(w, VDD)
