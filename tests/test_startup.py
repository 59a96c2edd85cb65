"""tools/meas/startup.py on synthetic wake-ups with a known first correct cycle."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests"))
import supply_synth as S  # noqa: E402
from tools.meas import startup  # noqa: E402

T_END = 2.2e-6
T_EN = 100e-9            # EN source edge 100.0 to 100.2 ns: 50 % at 100.1 ns
NAMES = ["time", "v(ens)", "v(men)", "v(clk)", "v(xdut.ckc)", "v(xdut.dr)", "v(xdut.df)",
         "v(xdut.vvdd)", "v(qr)", "v(qf)", "v(bit)", "v(tn7)", "v(tn0)", "v(tr7)", "v(tr0)"]


def make_run(path, nand_exp=1, nor_exp=1, nand_from=3, nor_from=3, nand_wrong=(), nor_wrong=(),
             undecided_nand=()):
    """Latch k (cycle k, k-th CLK rise after EN) gives its trim's bit from cycle *_from on,
    except the cycles listed as wrong; before that it gives the other bit."""
    t = S.grid(T_END)
    period, half = S.PERIOD, S.PERIOD / 2

    def bit_n(k):
        if k < 1:
            return 0.0
        if k in undecided_nand:
            return 0.5
        good = k >= nand_from and k not in nand_wrong
        return float(nand_exp if good else 1 - nand_exp)

    def bit_r(k):
        if k < 1:
            return 0.0
        good = k >= nor_from and k not in nor_wrong
        return float(nor_exp if good else 1 - nor_exp)

    cols = {n: [] for n in NAMES}
    for tk in t:
        ens = S.VDD * S.ramp((tk - T_EN) / S.EDGE)
        vv = S.VVDD * S.ramp((tk - T_EN - 0.2e-9) / 5e-9)
        clk = S.square(tk)
        ckc = S.square(tk, S.CKC_DELAY, S.VVDD) * vv / S.VVDD
        k = int((tk - S.T_RISE0) // period) if tk >= S.T_RISE0 else -1   # last CLK rise
        u = tk - S.T_RISE0 - k * period if k >= 0 else 0.0              # time since it
        up = vv > 0.5 * S.VVDD
        # NAND: D valid from rise + 1 ns to fall + 0.6 ns (CKL falls)
        dr = S.VVDD * bit_n(k) if up and k >= 0 and 1e-9 <= u <= half + 0.6e-9 else 0.0
        # NOR: D valid from fall + 1 ns to the next rise + 0.6 ns
        if up and k >= 0 and u >= half + 1e-9:
            df = S.VVDD * bit_r(k)
        elif up and k >= 1 and u <= 0.6e-9:
            df = S.VVDD * bit_r(k - 1)
        else:
            df = 0.0
        # QR: NAND bit captured at CKC's fall (half + 0.4 ns after the rise); QF at CKC's rise
        kr = k if u >= half + 0.4e-9 else k - 1
        qr = S.VDD * (1.0 if bit_n(kr) > 0.75 else 0.0) if up and k >= 1 else 0.0
        kf = k - 1 if u >= 0.4e-9 else k - 2
        qf = S.VDD * (1.0 if bit_r(kf) > 0.75 else 0.0) if up and k >= 1 else 0.0
        bit = qr if clk > S.VDD / 2 else qf
        vals = [tk, ens, ens, clk, ckc, dr, df, vv, qr, qf, bit,
                S.VDD * (1 - nand_exp), S.VDD * nand_exp, S.VDD * (1 - nor_exp), S.VDD * nor_exp]
        for n, v in zip(NAMES, vals):
            cols[n].append(v)
    S.write(path, NAMES, [cols[n] for n in NAMES])


def run_main(folder, monkeypatch):
    return S.run_post(startup.main, folder, monkeypatch, vdd=S.VDD)


def wake_ns(n):
    """Cycle n begins at the CLK rise 20.1 + 100 n ns; EN crosses half at 100.1 ns."""
    return (S.T_RISE0 + S.EDGE / 2 + n * S.PERIOD - (T_EN + S.EDGE / 2)) * 1e9


@pytest.mark.parametrize("nand_from,nor_from,wake", [(3, 5, 5), (5, 3, 5), (1, 1, 1), (2, 7, 7)])
def test_known_wake_cycle(tmp_path, monkeypatch, nand_from, nor_from, wake):
    make_run(tmp_path / "startup.txt", nand_from=nand_from, nor_from=nor_from)
    rc, figs, text = run_main(tmp_path, monkeypatch)
    assert rc == 0, text
    assert figs["wake_cycle"] == wake
    assert figs["wake_ns"] == pytest.approx(wake_ns(wake), abs=0.05)


def test_later_wrong_bit_moves_wake(tmp_path, monkeypatch):
    make_run(tmp_path / "startup.txt", nand_from=2, nor_from=2, nor_wrong=(8,))
    rc, figs, text = run_main(tmp_path, monkeypatch)
    assert rc == 0, text
    assert figs["wake_cycle"] == 9


def test_undecided_firing_is_wrong(tmp_path, monkeypatch):
    make_run(tmp_path / "startup.txt", nand_from=2, nor_from=2, undecided_nand=(6,))
    rc, figs, text = run_main(tmp_path, monkeypatch)
    assert rc == 0, text
    assert figs["wake_cycle"] == 7
    assert "fired None" in text


def test_trim_sign_sets_expected_bit(tmp_path, monkeypatch):
    # TRIM_NOR = -128: the NOR latch must give 0 (a latch that gives 1 is wrong)
    make_run(tmp_path / "startup.txt", nor_exp=0, nand_from=2, nor_from=4)
    rc, figs, text = run_main(tmp_path, monkeypatch)
    assert rc == 0, text
    assert figs["wake_cycle"] == 4


def test_no_wake_fails(tmp_path, monkeypatch):
    make_run(tmp_path / "startup.txt", nand_from=2, nor_from=19)
    rc, figs, text = run_main(tmp_path, monkeypatch)
    assert rc == 1 and "correct cycles close the record" in text and "wake_cycle" not in figs


def test_missing_vector_fails(tmp_path, monkeypatch):
    p = tmp_path / "startup.txt"
    make_run(p)
    p.write_text(p.read_text().replace("v(qf)", "v(qx)", 1))
    rc, figs, text = run_main(tmp_path, monkeypatch)
    assert rc == 1 and "v(qf)" in text and not figs


def test_missing_file_fails(tmp_path, monkeypatch):
    rc, figs, text = run_main(tmp_path, monkeypatch)
    assert rc == 1 and "cannot read" in text and not figs


def test_standby_outputs_read_at_edges_before_en(tmp_path, monkeypatch):
    # the clock runs from 20 ns, EN rises at 100 ns: the rise at 20 ns and the fall
    # at 70 ns are read in standby, and isolation holds the outputs at 0 there
    make_run(tmp_path / "startup.txt", nand_from=2, nor_from=2)
    rc, figs, text = run_main(tmp_path, monkeypatch)
    assert rc == 0, text
    assert figs["standby_edges"] == 2 and figs["standby_outputs_high"] == 0


def test_standby_high_counts_edges_with_a_high_output():
    t = [k * 1e-9 for k in range(101)]                    # 0 .. 100 ns
    low = [0.0] * len(t)
    qf = [1.2 if 40e-9 <= x <= 60e-9 else 0.0 for x in t]  # QF high for 20 ns
    edges = [10e-9, 45e-9, 70e-9, 99e-9]
    n, high = startup.standby_high(t, 90e-9, edges, (low, qf, low), 1.2, delay=2e-9)
    assert (n, high) == (3, 1)                             # 99 ns + 2 ns is after EN
    n, high = startup.standby_high(t, 90e-9, [], (low, qf, low), 1.2, delay=2e-9)
    assert (n, high) == (0, 0)
