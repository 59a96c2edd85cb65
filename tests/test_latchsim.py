"""Unit tests of tools/latchsim.py and the latch benches (no ngspice: fakes)."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "tools"))
import latchsim as L  # noqa: E402
import decision  # noqa: E402
import trim_step  # noqa: E402


# --- trim word -------------------------------------------------------------

def test_code_bits_twos_complement():
    assert L.code_bits(0) == [0] * 8
    assert L.code_bits(-1) == [1] * 8
    assert L.code_bits(127) == [0, 1, 1, 1, 1, 1, 1, 1]
    assert L.code_bits(-128) == [1, 0, 0, 0, 0, 0, 0, 0]
    assert L.code_bits(5) == [0, 0, 0, 0, 0, 1, 0, 1]      # T7 first


@pytest.mark.parametrize("bad", [128, -129, 1.5, "3", True])
def test_code_bits_rejects(bad):
    with pytest.raises(L.LatchsimError):
        L.code_bits(bad)


def test_alter_lines_sets_all_bits_and_injection():
    lines = L.alter_lines(-2, 3e-9)
    assert lines[0] == "alterparam b7=1" and lines[7] == "alterparam b0=0"
    assert lines[-1].startswith("alterparam inj=3.0")


# --- decks: injection sign and clock edge ----------------------------------

ENV = {"header": "/h.spice", "netlist": "/n.spice", "dir": "/tmp", "vdd": 1.2}


def test_injection_sign_favours_one():
    nand = L.tran_deck("nand", ENV)
    nor = L.tran_deck("nor", ENV)
    # nand: D = 1 when X falls first -> draw out of X, drive into Y
    assert "IINJO X 0 {inj/2}" in nand and "IINJI 0 Y {inj/2}" in nand
    # nor: D = 1 when X rises first -> drive into X, draw out of Y
    assert "IINJO Y 0 {inj/2}" in nor and "IINJI 0 X {inj/2}" in nor


def test_clock_edges_fire_each_latch():
    nand = L.tran_deck("nand", ENV)
    nor = L.tran_deck("nor", ENV)
    assert "PULSE(0 {vdd} 2e-09" in nand       # reset low, fires on the rise
    assert "PULSE({vdd} 0 2e-09" in nor        # reset high, fires on the fall
    assert "latch_nand" in nand and "VBN" in nand
    assert "latch_nor" in nor and "VBP" in nor


def test_deck_include_order():
    d = L.tran_deck("nand", ENV)
    ih = d.index(L.HEADER_COPY)
    inl = d.index(L.NETLIST_COPY)
    ia = d.index("aurbit.spice")
    assert ih < inl < ia


def test_unknown_latch():
    with pytest.raises(L.LatchsimError):
        L.tran_deck("xor", ENV)


# --- environment ------------------------------------------------------------

def test_env_missing_is_clear(tmp_path):
    with pytest.raises(L.LatchsimError, match="SIGNOFF_HEADER"):
        L.signoff_env({"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.2"})


def test_env_garbled_vdd(tmp_path):
    h = tmp_path / "h.spice"
    h.write_text("*")
    e = {"SIGNOFF_HEADER": str(h), "SIGNOFF_NETLIST": str(h), "SIGNOFF_DIR": str(tmp_path),
         "SIGNOFF_VDD": "1.2V"}
    with pytest.raises(L.LatchsimError, match="not a number"):
        L.signoff_env(e)
    e["SIGNOFF_VDD"] = "12"
    with pytest.raises(L.LatchsimError, match="outside"):
        L.signoff_env(e)


# --- waveforms ---------------------------------------------------------------

def ramp_wave(latch, t_ck, t_d90, d_final=1.2, vv=1.2):
    """CKL edge at t_ck (50 % there, 100 ps edge) and D rising linearly to reach
    90 % of VVDD at t_d90 (or staying low if d_final is 0)."""
    ts = [i * 10e-12 for i in range(0, 5300)]   # 0..53 ns
    fire_rise = L.LATCHES[latch]["fire"] == "rise"
    ck, d = [], []
    for t in ts:
        x = min(max((t - (t_ck - 50e-12)) / 100e-12, 0.0), 1.0)
        ck.append(vv * (x if fire_rise else 1 - x))
        if d_final > 0:
            # straight line from 0 at t_d90 - 0.9 ns to vv at t_d90 + 0.1 ns
            y = min(max((t - (t_d90 - 0.9e-9)) / 1e-9, 0.0), 1.0)
            d.append(vv * y)
        else:
            d.append(0.0)
    return {"time": ts, "ckl": ck, "d": d, "vvdd": [vv] * len(ts)}


@pytest.mark.parametrize("latch", ["nand", "nor"])
def test_firing_time_and_bit(latch):
    w = ramp_wave(latch, 2.3e-9, 4.8e-9)
    r = L.firing(w, latch)
    assert r["bit"] == 1
    assert r["t_decide"] == pytest.approx(2.5e-9, abs=5e-12)
    assert r["t_ckl"] == pytest.approx(2.3e-9, abs=5e-12)


def test_firing_zero_has_no_time():
    r = L.firing(ramp_wave("nand", 2.3e-9, 0, d_final=0), "nand")
    assert r["bit"] == 0 and r["t_decide"] is None


def test_firing_wrong_edge_fails():
    # a nor clock (falling edge) read as nand (rising): no rising CKL edge
    w = ramp_wave("nor", 2.3e-9, 4.8e-9)
    with pytest.raises(L.LatchsimError, match="no rise edge"):
        L.firing(w, "nand")


def test_classify_thresholds():
    assert L.classify(0.11, 1.2) == 0
    assert L.classify(1.09, 1.2) == 1
    assert L.classify(0.6, 1.2) is None
    assert L.classify(0.13, 1.2) is None
    assert L.classify(1.07, 1.2) is None


def test_crossing_and_interpolation():
    t = [0, 1, 2, 3]
    v = [0, 0, 1, 1]
    assert L.crossing(t, v, 0.25, "rise") == pytest.approx(1.25)
    assert L.crossing(t, v, 0.25, "fall") is None
    assert L.value_at(t, v, 1.5) == pytest.approx(0.5)
    with pytest.raises(L.LatchsimError):
        L.value_at(t, v, 4)


def test_read_wrdata(tmp_path):
    p = tmp_path / "w.txt"
    p.write_text(" time v(ckl) v(d) v(vvdd)\n 0 0 0 1.2\n 1e-9 1.2 0 1.2\n 2e-9 1.2 1.2 1.2\n")
    w = L.read_wrdata(str(p), ["ckl", "d", "vvdd"])
    assert w["time"] == [0, 1e-9, 2e-9] and w["d"][-1] == 1.2
    p.write_text(" time v(ckl) v(d) v(vvdd)\n 0 0 0 1.2\n 1e-9 1.2 garbage 1.2\n 2e-9 1 1 1\n")
    with pytest.raises(L.LatchsimError, match="garbled"):
        L.read_wrdata(str(p), ["ckl", "d", "vvdd"])
    with pytest.raises(L.LatchsimError, match="no waveform"):
        L.read_wrdata(str(tmp_path / "none.txt"), ["ckl", "d", "vvdd"])


def test_parse_print():
    out = "ngspice 3 -> print v(x)\nv(x) = 7.446e-01\ni(vsh) = -4.0e-09\n"
    v = L.parse_print(out, ["v(x)", "i(vsh)"])
    assert v == {"v(x)": 0.7446, "i(vsh)": -4e-9}
    with pytest.raises(L.LatchsimError, match="v\\(y\\)"):
        L.parse_print(out, ["v(y)"])


# --- searches on fake latches -------------------------------------------------

def fake_latch(balance_code_half, step=44e-9):
    """A latch whose balance injection is step * (balance_code_half - code - 0.5)
    ... i.e. it balances without injection between codes floor(h) and floor(h)+1."""
    calls = []

    def decide(code, inj=0.0):
        calls.append((code, inj))
        bal = step * (balance_code_half - code)
        return 1 if inj > bal else 0
    return decide, calls


@pytest.mark.parametrize("true_half,pred", [(-0.5, -0.5), (15.5, 16.2), (2.5, -7.5),
                                            (-16.5, 0.0), (100.5, -3), (-120.5, 60)])
def test_flip_code_finds_pair(true_half, pred):
    decide, calls = fake_latch(true_half)
    k, n, seen = L.flip_code(lambda c: decide(c), pred)
    assert k == int(true_half - 0.5)
    assert seen[k] == 0 and seen[k + 1] == 1
    assert n == len(calls) <= 16


def test_flip_code_near_prediction_is_cheap():
    decide, calls = fake_latch(15.5)
    k, n, _ = L.flip_code(lambda c: decide(c), 15.2)
    assert k == 15 and n == 2


def test_flip_code_ends():
    decide, _ = fake_latch(-200)        # every code gives 1
    assert L.flip_code(lambda c: decide(c), -100)[0] == -129
    decide, _ = fake_latch(300)         # every code gives 0
    assert L.flip_code(lambda c: decide(c), 100)[0] == 127


def test_flip_code_garbled_prediction():
    decide, _ = fake_latch(0.5)
    with pytest.raises(L.LatchsimError):
        L.flip_code(lambda c: decide(c), float("nan"))


def test_balance_injection_bisection():
    decide, calls = fake_latch(-0.5)      # code 0 balances at -22 nA, -1 at +22 nA
    b, n = L.balance_injection(decide, 0, -100e-9, 100e-9, 1e-9)
    assert b == pytest.approx(-22e-9, abs=1e-9)
    b, n = L.balance_injection(decide, -1, -100e-9, 100e-9, 1e-9)
    assert b == pytest.approx(22e-9, abs=1e-9)
    assert n <= 10


def test_balance_injection_widens_bracket():
    decide, _ = fake_latch(-0.5)
    b, _ = L.balance_injection(decide, 40, -10e-9, 10e-9, 1e-9)
    assert b == pytest.approx(-44e-9 * 40.5, rel=1e-3)


def test_balance_injection_wrong_sign_fails():
    def inverted(code, inj):
        return 0 if inj > 0 else 1
    with pytest.raises(L.LatchsimError, match="sign"):
        L.balance_injection(inverted, 0, -1e-8, 1e-8, 1e-9)


def test_dc_zero():
    for z in (-0.5, 15.3, -100.2, 126.6):
        f = lambda c, z=z: -(c - z) * 16e-9 * (1 + abs(c) / 128.0)  # noqa: E731
        r, table = L.dc_zero(f)
        assert r == pytest.approx(z, abs=0.01)
        assert len(table) <= 12
    assert L.dc_zero(lambda c: -1e-9)[0] == -128.5
    assert L.dc_zero(lambda c: 1e-9)[0] == 127.5


def test_linear_zero():
    assert L.linear_zero([-128, 0, 127], [128.5, 0.5, -126.5]) == pytest.approx(0.5)
    with pytest.raises(L.LatchsimError):
        L.linear_zero([1], [1])


# --- decision bench ----------------------------------------------------------

def test_decision_worse_both_orders():
    assert decision.worse({"nand": 3e-9, "nor": 1e-9}) == 3e-9
    assert decision.worse({"nand": 1e-9, "nor": 3e-9}) == 3e-9
    with pytest.raises(L.LatchsimError):
        decision.worse({"nand": None, "nor": 1e-9})


def test_decision_farther_code_and_mirror():
    # balance -2 nA at k = -1 (1 needs > -2: decides 1 at 0 inj? no: 0 > -2 -> 1)
    assert decision.farther(-1, 30e-9, -14e-9) == -1
    assert decision.farther(-1, 10e-9, -34e-9) == 0
    # k farther: fire k+1 with inj so that inj - bal_k1 = bal_k
    assert decision.mirror_injection(-1, -1, 30e-9, -14e-9) == pytest.approx(16e-9)
    assert decision.mirror_injection(-1, 0, 10e-9, -34e-9) == 0.0
    with pytest.raises(L.LatchsimError):
        decision.mirror_injection(-1, 5, 1e-9, -1e-9)


# --- trim_step bench ---------------------------------------------------------

def linear_transfer(step=44e-9, bow=0.0):
    """balance(c) = -step * (c + 0.5) * (1 - bow * (c/128)^2): falls with the code."""
    return {c: -step * (c + 0.5) * (1 - bow * (c / 128.0) ** 2) for c in range(-128, 128)}


def test_dnl_table_uniform():
    lsb, dnl, smax = trim_step.dnl_table(linear_transfer())
    assert lsb == pytest.approx(44e-9)
    assert max(abs(v) for v in dnl.values()) < 1e-9
    assert smax == pytest.approx(1.0)


def test_dnl_table_flattening_ends():
    lsb, dnl, smax = trim_step.dnl_table(linear_transfer(bow=0.3))
    assert min(dnl.values()) < -0.2       # steps shrink at the ends
    assert smax > 1.1                     # and are larger mid-range


def test_dnl_table_polarity_and_gaps():
    t = linear_transfer()
    with pytest.raises(L.LatchsimError, match="polarity"):
        trim_step.dnl_table({c: -v for c, v in t.items()})
    del t[5]
    with pytest.raises(L.LatchsimError, match="misses code 5"):
        trim_step.dnl_table(t)


def test_fit_scale_recovers_gain_and_offset():
    shape = {c: -16e-9 * (c + 0.5) for c in range(-128, 128)}
    bal = {c: 3e-9 + 2.75 * shape[c] for c in (-128, -64, 0, 63, 127)}
    a, s, res = trim_step.fit_scale(shape, bal)
    assert s == pytest.approx(2.75) and a == pytest.approx(3e-9) and res < 1e-15
    with pytest.raises(L.LatchsimError):
        trim_step.fit_scale(shape, {0: 1e-9})


def test_carry_steps():
    bal = {c: -44e-9 * (c + 0.5) for c in trim_step.anchor_codes()}
    bal[64] = bal[63] + 44e-9 * 0.5       # the 63/64 carry steps only half an LSB
    steps = trim_step.carry_steps(bal, 44e-9)
    assert steps[(63, 64)] == pytest.approx(-0.5)   # non-monotonic carry: DNL -1.5
    assert steps[(15, 16)] == pytest.approx(1.0)
    del bal[-65]
    with pytest.raises(L.LatchsimError, match="-65"):
        trim_step.carry_steps(bal, 44e-9)


def test_anchor_codes_cover_carries():
    codes = trim_step.anchor_codes()
    for c in (-128, -64, 0, 63, 127, 15, 16, 31, 32, 64, -17, -16, -33, -32, -65):
        assert c in codes


def test_measure_balances_on_fake_latch():
    class Fake:
        def __init__(self):
            self.decide, self.calls = fake_latch(-0.5, step=7e-9)
    shape = {c: -16e-9 * (c + 0.5) for c in range(-128, 128)}
    f = Fake()
    bal = trim_step.measure_balances(f, shape)
    for c in trim_step.anchor_codes():
        assert bal[c] == pytest.approx(-7e-9 * (c + 0.5), abs=0.2e-9)
    assert len(f.calls) < 12 * len(bal)
