"""tools/settle.py: trim settling measured on firings (synthetic waveforms)."""
import math
import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "tools"))
import latchsim as L  # noqa: E402
import settle as S  # noqa: E402

UNIT = 15e-9
PER = 100e-9


def units(code):
    """Side A and B units of a code (trim_decode: A = low bits if positive, plus the
    permanent half unit; B = complement of the low bits and B7 if negative)."""
    return (code + 0.5 if code >= 0 else 0.5), (0.0 if code >= 0 else -code)


def synthetic(tau, n=400, t_step=10.05e-6, edge_ns=0.0):
    """res for analyse(): every run's firings a period apart, the start codes'
    currents before t_step, then an exponential approach (tau per latch) to the
    final codes' currents."""
    res = {}
    for run, (start, final) in S.RUNS.items():
        fir = {}
        for j, lt in enumerate(S.LATCHES):
            i0 = [u * UNIT for u in units(start[j])]
            i1 = [u * UNIT for u in units(final[j])]
            pts = []
            for k in range(n):
                t = k * PER + edge_ns * 1e-9
                x = 0.0 if t <= t_step else math.exp(-(t - t_step) / tau[lt])
                pts.append((t, {s: i1[m] + (i0[m] - i1[m]) * (x if t > t_step else 1.0)
                                for m, s in enumerate(S.SIDES)}))
            fir[lt] = pts
        res[run] = (fir, t_step, 1.0)
    return res


def expected_us(tau, d_units):
    """Settling of an exponential of d_units to 1 % of a unit."""
    return tau * math.log(d_units / S.TOL) * 1e6


def test_exponential_settling_time_is_found():
    tau = {"nand": 2e-6, "nor": 2e-6}
    rec = S.analyse(synthetic(tau, n=700), "fast_hot")
    assert rec["failures"] == []
    for s in rec["steps"]:
        d = abs(units(s["to"])[S.SIDES.index(s["side"])] - units(s["from"])[S.SIDES.index(s["side"])])
        if d == 0:
            assert s["us"] == 0.0
        else:
            # within one firing period of tau ln(d / 0.01): a factor of 2 is far outside
            assert abs(s["us"] - expected_us(2e-6, d)) < 0.1, s
    assert abs(rec["units_na"]["nand_a"] - 15.0) < 1e-6
    assert abs(rec["units_na"]["nor_b"] - 15.0) < 1e-6


@pytest.mark.parametrize("slow", ["nand", "nor"])
def test_unequal_latches_each_keep_their_own_worst(slow):
    fast = "nor" if slow == "nand" else "nand"
    tau = {slow: 3e-6, fast: 1e-6}
    rec = S.analyse(synthetic(tau, n=700), "fast_hot")
    ws, wf = S.worst(rec["steps"], slow), S.worst(rec["steps"], fast)
    # the largest step is 128 units (side B, -128 <-> 127)
    assert abs(ws["us"] - expected_us(3e-6, 128)) < 0.1
    assert abs(wf["us"] - expected_us(1e-6, 128)) < 0.1
    assert ws["latch"] == slow and wf["latch"] == fast


def test_step_not_settled_in_its_segment_is_a_failure():
    tau = {"nand": 20e-6, "nor": 1e-6}
    rec = S.analyse(synthetic(tau, n=400), "fast_hot")
    bad = [s for s in rec["steps"] if s["us"] is None]
    assert bad and all(s["latch"] == "nand" for s in bad)
    assert any("NAND -128 -> 127 side B: not settled" in f for f in rec["failures"])
    assert S.worst(rec["steps"], "nand") is None
    assert S.worst(rec["steps"], "nor") is not None


def test_moving_reference_is_a_failure():
    res = synthetic({"nand": 1e-6, "nor": 1e-6}, n=400)
    fir, t_step, cpu = res["t1"]
    # the NAND's side B drifts by 0.1 unit over the last firings before the step
    fir["nand"] = [(t, {"a": v["a"], "b": v["b"] + (0.1 * UNIT * (t / t_step) if t <= t_step else 0.0)})
                   for t, v in fir["nand"]]
    rec = S.analyse(res, "fast_hot")
    assert any("not flat" in f and "NAND side B at code -128" in f for f in rec["failures"])


def test_settle_time_hyperbolic_tail():
    # i = a / t falls to 0: inside tol from t = a / tol on
    tol = 0.15e-9
    a = tol * 10e-6          # inside from 10 us on
    fir = [(k * PER, a / (k * PER) if k else 1.0) for k in range(0, 200)]
    ts, err = S.settle_time(fir, 0.0, 0.0, tol)
    assert abs(ts - a / tol) < PER


def square_clock(n, vdd=1.2, t0=20e-9):
    """CKL: rises at t0 + k PER, falls half a period later (1 ps edges), sampled finely near edges."""
    t, v = [0.0], [0.0]
    for k in range(n):
        r = t0 + k * PER
        for tt, vv in ((r, 0.0), (r + 1e-12, vdd), (r + PER / 2, vdd), (r + PER / 2 + 1e-12, 0.0)):
            t.append(tt)
            v.append(vv)
    t.append(t0 + n * PER)
    v.append(0.0)
    return t, v


def test_each_latch_reads_its_own_edge():
    t, ck = square_clock(10)
    # current 1 nA in the nanosecond after a rising edge, 3 nA after a falling edge, 2 otherwise
    def cur(x):
        ph = (x - 20e-9) % PER
        if 0 <= ph < 1.5e-9:
            return 1e-9
        if PER / 2 <= ph < PER / 2 + 1.5e-9:
            return 3e-9
        return 2e-9
    tt = sorted(set(t + [20e-9 + k * 0.1e-9 for k in range(int(1e4))]))
    w = {"time": tt, "ckl": [L.value_at(t, ck, x) for x in tt], "a": [cur(x) for x in tt], "b": [cur(x) for x in tt]}
    fn = S.firings(w, "nand", 1.2)
    fr = S.firings(w, "nor", 1.2)
    assert all(abs(v["a"] - 1e-9) < 1e-12 for _, v in fn)
    assert all(abs(v["b"] - 3e-9) < 1e-12 for _, v in fr)
    assert all(abs((te - 20e-9) % PER) < 2e-12 for te, _ in fn)


def test_no_clock_fails():
    w = {"time": [0, 1e-6, 2e-6], "ckl": [0, 0, 0], "a": [1, 1, 1], "b": [1, 1, 1]}
    with pytest.raises(S.SettleError):
        S.firings(w, "nand", 1.2)


def test_garbled_or_missing_wave_fails(tmp_path):
    p = tmp_path / "w.txt"
    p.write_text("time v(xdut.ckl) v(xdut.vvdd) nand_a nand_b nor_a nor_b\n0 0 1.2 1 1 1 1\n1e-9 x 1.2 1 1 1 1\n"
                 "2e-9 0 1.2 1 1 1 1\n")
    with pytest.raises(L.LatchsimError):
        S.read_wave(str(p))
    with pytest.raises(L.LatchsimError):
        S.read_wave(str(tmp_path / "none.txt"))
    p.write_text("time a\n0 1\n1 2\n2 3\n")
    with pytest.raises(L.LatchsimError):
        S.read_wave(str(p))


def test_too_few_firings_for_a_settled_value_fails():
    with pytest.raises(S.SettleError):
        S.settled_value([(k * PER, 1.0) for k in range(5)], 1.0)


def test_no_change_with_the_code_fails():
    res = synthetic({"nand": 1e-6, "nor": 1e-6}, n=300)
    for run in res:
        fir = res[run][0]
        fir["nor"] = [(t, {"a": 1e-9, "b": v["b"]}) for t, v in fir["nor"]]
    with pytest.raises(S.SettleError):
        S.analyse(res, "fast_hot")


def test_unknown_corner_fails(monkeypatch, tmp_path):
    for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        f = tmp_path / k
        f.write_text("*\n")
        monkeypatch.setenv(k, str(f))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_CORNER", "slow_cold_hv")
    with pytest.raises(S.SettleError):
        S.bench()
