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
    assert "VINJO INJO 0 {inj/2}" in nand and "BINJO X 0 I = v(injo) * max(0, min(1, v(ckl) / 1.2))" in nand
    assert "BINJI 0 Y I = v(inji) * max(0, min(1, v(ckl) / 1.2))" in nand
    # nor: D = 1 when X rises first -> drive into X, draw out of Y
    assert "BINJO Y 0 I = v(injo) * (1 - max(0, min(1, v(ckl) / 1.2)))" in nor
    assert "BINJI 0 X I = v(inji) * (1 - max(0, min(1, v(ckl) / 1.2)))" in nor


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


@pytest.mark.parametrize("z", [-0.5, 15.3, -100.2, 126.6, 0.4, -127.9])
def test_dc_zero_near_known_zero(z):
    f = lambda c: -(c - z) * 16e-9 * (1 + abs(c) / 128.0)  # noqa: E731
    r, table = L.dc_zero_near(f, 0)
    assert r == pytest.approx(z, abs=0.01)
    assert len(table) <= 14
    # near the start it is cheaper than dc_zero from the ends
    if abs(z) < 20:
        assert len(table) < len(L.dc_zero(f)[1])


def test_dc_zero_near_ends_and_both_orders():
    assert L.dc_zero_near(lambda c: -1e-9, 0)[0] == -128.5
    assert L.dc_zero_near(lambda c: 1e-9, 0)[0] == 127.5
    # two latches of unequal zeros, asked in both orders: each its own answer
    fa = lambda c: -(c - 40.2) * 10e-9  # noqa: E731
    fb = lambda c: -(c + 70.6) * 20e-9  # noqa: E731
    for first, second in ((fa, fb), (fb, fa)):
        za, zb = L.dc_zero_near(first, 0)[0], L.dc_zero_near(second, 0)[0]
        assert {round(za, 2), round(zb, 2)} == {40.2, -70.6}
    with pytest.raises(L.LatchsimError, match="reached"):
        L.dc_zero_near(lambda c: -(c - 3.3) * 1e-9, 0, max_count=2)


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


def test_decision_timed_firings_both_codes():
    asked = []

    def balance(code):
        asked.append(code)
        return {-1: 9e-9, 0: -4e-9}[code]
    # flip pair (-1, 0): -1 balances at +9 nA, 0 at -4 nA: a step of 13 nA; each is
    # fired half a step (6.5 nA) past its own balance on the 1 side
    assert decision.timed_firings(-1, {-1: 0, 0: 1}, balance) == [
        (-1, pytest.approx(15.5e-9)), (0, pytest.approx(2.5e-9))]
    assert asked == [-1, 0]
    # decisions falling with the code: the same rule
    fall = {-1: -4e-9, 0: 9e-9}
    assert decision.timed_firings(-1, {-1: 1, 0: 0}, fall.get) == [
        (-1, pytest.approx(2.5e-9)), (0, pytest.approx(15.5e-9))]
    with pytest.raises(L.LatchsimError, match="balance injection"):
        decision.timed_firings(-1, {-1: 0, 0: 1}, lambda c: -3e-9)
    with pytest.raises(L.LatchsimError, match="not fired"):
        decision.timed_firings(-1, {-1: 0}, balance)
    with pytest.raises(L.LatchsimError, match="alike"):
        decision.timed_firings(-1, {-1: 1, 0: 1}, balance)
    with pytest.raises(L.LatchsimError):
        decision.timed_firings(127, {127: 0, 128: 1}, balance)
    with pytest.raises(L.LatchsimError):
        decision.timed_firings(-129, {-129: 0, -128: 1}, balance)


def test_decision_worse_of_both_codes():
    assert decision.worse({-1: 2.9e-9, 0: 3.1e-9}) == 3.1e-9
    with pytest.raises(L.LatchsimError):
        decision.worse({})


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


def fake_transfer_latch(transfer, drift=0.0):
    """decide(code, inj) of a latch whose balance injection at code is
    transfer[code], as Latch.decide_early gives it: the bit and an early record
    linear in the distance from balance; drift (A) moves the early voltage's zero
    off the final balance (a trim whose weight changes in the firing)."""
    calls = []

    def decide(code, inj=0.0):
        calls.append((code, inj))
        e = (inj - transfer[code] - drift) * 1e5
        return {"bit": 1 if inj > transfer[code] else 0,
                "early": ([0.0, 1e-10, 2e-10], [0.0, e, 2 * e])}
    return decide, calls


def bowed_carry_transfer(step=40e-9):
    """A transient-like transfer: steps shrink toward the ends (R10) and the
    63/64 and -65/-64 carries step 1.5 units, the 15/16 carry 0.3 unit."""
    t, v = {}, 0.0
    t[-128] = 0.0
    for c in range(-128, 127):
        u = 1.0 - 0.2 * (abs(c + 0.5) / 128.0) ** 2
        if c in (63, -65):
            u = 1.5
        if c == 15:
            u = 0.3
        v -= step * u
        t[c + 1] = v
    off = t[-1] - 3e-9
    return {c: x - off for c, x in t.items()}


def test_measure_balances_on_fake_latch():
    shape = {c: -16e-9 * (c + 0.5) for c in range(-128, 128)}
    true = bowed_carry_transfer()
    decide, calls = fake_transfer_latch(true)
    codes = trim_step.anchor_codes()
    bal, width, n, tol = trim_step.measure_balances(decide, shape, codes)
    lsb0 = true[-1] - true[0]
    lsb_m = bal[-1] - bal[0]                    # the step at -1/0 as measured sets tol
    assert tol == pytest.approx(lsb_m * trim_step.TOL_LSB, rel=1e-9)
    assert abs(lsb_m - lsb0) <= 0.5 * (width[-1] + width[0]) + 1e-15
    for c in codes:
        assert bal[c] == pytest.approx(true[c], abs=0.5 * width[c] + 1e-15)
        assert width[c] <= max(tol, 16e-9 / 8) + 1e-15
    # the tdc pairs' codes are bracketed finer: -1 and 0 in DC steps, the rest in
    # the step measured at -1/0
    for a, b in trim_step.TDC_PAIRS:
        for c in (a, b):
            ref = 16e-9 if c in (-1, 0) else lsb_m
            assert width[c] <= trim_step.TDC_TOL_LSB * ref + 1e-15
    assert n == len(calls) <= 8 * len(codes)


def test_measure_balances_early_zero_off_the_final_balance():
    # the early voltage's zero 3 nA off the final balance at every code (a third
    # of a step): the bracket of final decisions still holds each balance
    shape = {c: -16e-9 * (c + 0.5) for c in range(-128, 128)}
    true = bowed_carry_transfer()
    decide, calls = fake_transfer_latch(true, drift=3e-9)
    codes = trim_step.anchor_codes()
    bal, width, n, tol = trim_step.measure_balances(decide, shape, codes)
    for c in codes:
        assert bal[c] == pytest.approx(true[c], abs=0.5 * width[c] + 1e-15)
    assert n == len(calls)


def test_measure_balances_wrong_shape_sign():
    shape = {c: 16e-9 * (c + 0.5) for c in range(-128, 128)}    # rising: sign wrong
    decide, _ = fake_transfer_latch(bowed_carry_transfer())
    with pytest.raises(L.LatchsimError, match="sign"):
        trim_step.measure_balances(decide, shape, trim_step.anchor_codes())


def test_search_order_and_anchor_sets():
    codes = trim_step.anchor_codes()
    order = trim_step.search_order(codes)
    assert order[:2] == [-1, 0] and sorted(order) == codes
    assert order.index(63) < order.index(64) and order.index(-64) < order.index(-65)
    large = trim_step.anchor_codes(trim_step.CARRIES_LARGE)
    assert 15 not in large and 63 in large and 64 in large and -65 in large
    for c in (-128, -64, -1, 0, 63, 127):
        assert c in large


def test_pwl_transfer_agrees_with_every_anchor():
    shape = {c: -16e-9 * (c + 0.5) for c in range(-128, 128)}
    true = bowed_carry_transfer()
    anchors = trim_step.anchor_codes()
    bal = {c: true[c] for c in anchors}
    t = trim_step.pwl_transfer(shape, bal)
    for c in anchors:
        assert t[c] == pytest.approx(bal[c], abs=1e-18)
    lsb, dnl, smax = trim_step.dnl_table(t)
    assert lsb == pytest.approx((true[-128] - true[127]) / 255)
    # carries are one-step segments: their steps are the transient ones
    assert dnl[63] + 1 == pytest.approx(1.5 * 40e-9 / lsb)
    assert dnl[15] + 1 == pytest.approx(0.3 * 40e-9 / lsb)
    assert min(dnl.values()) == pytest.approx(dnl[15])
    assert smax == pytest.approx(1.5 * 40e-9 / lsb)
    # the single straight fit misses the transients by whole steps
    _, _, res = trim_step.fit_scale(shape, bal)
    assert res / lsb > 1.0


def test_pwl_transfer_non_monotonic_carry_below_minus_one():
    shape = {c: -16e-9 * (c + 0.5) for c in range(-128, 128)}
    true = bowed_carry_transfer()
    true = {c: (v + (80e-9 if c >= 64 else 0.0)) for c, v in true.items()}  # 63/64 steps back
    bal = {c: true[c] for c in trim_step.anchor_codes()}
    _, dnl, _ = trim_step.dnl_table(trim_step.pwl_transfer(shape, bal))
    assert dnl[63] < -1.0


def test_pwl_transfer_needs_end_anchors():
    shape = {c: -16e-9 * c for c in range(-128, 128)}
    with pytest.raises(L.LatchsimError, match="anchors"):
        trim_step.pwl_transfer(shape, {-1: 1e-9, 0: -1e-9, 127: -2e-6})
    bal = {-128: 1e-6, 0: 0.0, 127: -1e-6}
    del shape[5]
    with pytest.raises(L.LatchsimError, match="misses code 5"):
        trim_step.pwl_transfer(shape, bal)


def test_interpolate_shape_and_dc_dnl():
    samples = {c: -16e-9 * c for c in trim_step.dc_codes(trim_step.anchor_codes(), 4, (0, -1))}
    full = trim_step.interpolate_shape(samples)
    assert len(full) == 256 and full[5] == pytest.approx(-80e-9)
    assert trim_step.dc_dnl_max(samples) < 1e-9
    bent = dict(samples)
    bent[4] = bent[4] - 8e-9         # half a DC step off at code 4: steps 0->4, 4->8 are +-1/8
    assert trim_step.dc_dnl_max(bent) == pytest.approx(0.125, rel=1e-6)
    assert trim_step.interpolate_shape(bent)[2] == pytest.approx(-36e-9)
    del samples[127]
    with pytest.raises(L.LatchsimError):
        trim_step.interpolate_shape(samples)


def test_dc_codes_cover_anchors():
    codes = trim_step.dc_codes(trim_step.anchor_codes(), 4, (0, -1))
    for c in trim_step.anchor_codes() + [-128, -124, 0, 124, 127]:
        assert c in codes
    assert len(codes) < 90
    assert len(trim_step.dc_codes([], 1)) == 256
    # the default: every 8th code, every code of -16..15 and the anchors
    codes = trim_step.dc_codes(trim_step.anchor_codes())
    assert set(range(-16, 16)) <= set(codes) and 120 in codes and 121 not in codes
    assert len(codes) == 66


def test_predict_inside_and_outside():
    shape = {c: -16e-9 * c for c in range(-128, 128)}
    bal = {-1: 40e-9, 0: 0.0, 63: -2.52e-6}
    p, dist, s = trim_step.predict(31, bal, shape)
    assert s == pytest.approx(2.5) and p == pytest.approx(-40e-9 * 31)
    p, dist, s = trim_step.predict(127, bal, shape)
    assert p == pytest.approx(-2.52e-6 - 2.5 * 16e-9 * 64)
    assert dist == pytest.approx(2.5 * 16e-9 * 64)
    p, _, _ = trim_step.predict(-128, bal, shape)
    assert p == pytest.approx(40e-9 * 128)
    # outside a carry pair: the scale comes from 8 or more codes inwards, not the pair
    bal = {-1: 40e-9, 0: 0.0, 63: -2.52e-6, 64: -2.60e-6}
    p, _, s = trim_step.predict(127, bal, shape)
    assert s == pytest.approx((2.60e-6 - 0.0) / (16e-9 * 64))
    assert p == pytest.approx(-2.60e-6 - s * 16e-9 * 63)


# --- balance_near -----------------------------------------------------------------

@pytest.mark.parametrize("true,pred,half", [(-44e-9, -40e-9, 10e-9), (3e-9, 0.0, 32e-9),
                                            (-2.7e-6, -2.4e-6, 100e-9), (5e-6, 5.3e-6, 20e-9)])
def test_balance_near_known_answer(true, pred, half):
    calls = []

    def decide(code, inj):
        calls.append(inj)
        return 1 if inj > true else 0
    b, n, w = L.balance_near(decide, 7, pred, half, 1e-9, max_count=20)
    assert abs(b - true) <= w / 2 and w <= 1e-9
    assert n == len(calls)


def test_balance_near_cheap_when_prediction_good():
    def decide(code, inj):
        return 1 if inj > -44e-9 else 0
    _, n, _ = L.balance_near(decide, 0, -43e-9, 2.5e-9, 2.5e-9 / 1.9)
    assert n <= 3


def test_balance_near_sign_and_limits():
    def inverted(code, inj):
        return 0 if inj > 0 else 1
    with pytest.raises(L.LatchsimError, match="reached"):
        L.balance_near(inverted, 0, 0.0, 1e-9, 1e-10)
    with pytest.raises(L.LatchsimError):
        L.balance_near(inverted, 0, float("nan"), 1e-9, 1e-10)
    with pytest.raises(L.LatchsimError):
        L.balance_near(inverted, 0, 0.0, 0.0, 1e-10)


# --- noise at the saddle --------------------------------------------------------------

def saddle_vectors(g=-2.1e-5, c=15e-15, i0=6e-12, r=2e3, ppd=20, fmin=2e4, fmax=1e11,
                   ac_offset=0.37):
    """.noise and .ac vectors of a one-pole saddle (port conductance g < 0,
    capacitance c) with a shunt r across the port; white input noise i0.
    The .ac grid is offset from the noise grid, as ngspice's are."""
    import math as m
    n = int(round(ppd * m.log10(fmax / fmin)))
    f = [fmin * 10 ** (k / ppd) for k in range(n + 1)]
    fa = [fmin * 10 ** ((k + (ac_offset if 0 < k < n else 0)) / ppd) for k in range(n + 1)]
    zr, zi = [], []
    for q in fa:
        zp = 1 / (complex(g, 2 * m.pi * q * c) + 1 / r)
        zr.append(zp.real)
        zi.append(zp.imag)
    return f, [i0] * len(f), fa, zr, zi


def test_noise_sigma_one_pole_known_answer():
    import math as m
    g, c, i0 = -2.1e-5, 15e-15, 6e-12
    f, inz, fa, zr, zi = saddle_vectors(g, c, i0)
    sigma, z0 = L.noise_sigma(f, inz, fa, zr, zi, 2e3)
    fc = abs(g) / (2 * m.pi * c)
    # |Z/Z0|^2 = 1 / (1 + (f/fc)^2) (Z0 at 20 kHz ~ DC): integral fc (atan(fmax/fc) - atan(fmin/fc))
    want = 2 * i0 * m.sqrt(fc * (m.atan(1e11 / fc) - m.atan(2e4 / fc)))
    assert sigma == pytest.approx(want, rel=0.01)          # catches the x2 unit
    assert z0.real == pytest.approx(1 / g, rel=1e-3) and z0.real < 0
    # .ac read across the port the wrong way round (v(out) - v(in)): the shunt is
    # then taken out with the wrong sign; |Z| at 20 kHz comes out below the
    # shunt, which Saddle.noise rejects, and sigma is far off
    wrong, zw = L.noise_sigma(f, inz, fa, [-x for x in zr], [-x for x in zi], 2e3)
    assert abs(zw) < 2e3 and abs(wrong / want - 1) > 0.5


def test_noise_sigma_independent_of_shunt():
    a, _ = L.noise_sigma(*saddle_vectors(r=2e3), 2e3)
    b, _ = L.noise_sigma(*saddle_vectors(r=5e3), 5e3)
    assert a == pytest.approx(b, rel=2e-3)


def test_noise_sigma_garbled_inputs():
    f, inz, fa, zr, zi = saddle_vectors()
    with pytest.raises(L.LatchsimError):
        L.noise_sigma(f, inz[:-1], fa, zr, zi, 2e3)
    with pytest.raises(L.LatchsimError):
        L.noise_sigma(f, inz, fa, zr[:-1], zi, 2e3)
    with pytest.raises(L.LatchsimError):
        L.noise_sigma([2e3] + f[1:], inz, fa, zr, zi, 2e3)    # below the .ac range
    with pytest.raises(L.LatchsimError):
        L.noise_sigma(f, inz, fa, zr, zi, 0)


def test_integrate_powerlaw_known_answers():
    f = [1e3 * 10 ** (k / 10) for k in range(41)]
    assert L.integrate_powerlaw(f, [2.0] * len(f)) == pytest.approx(2.0 * (f[-1] - f[0]))
    assert L.integrate_powerlaw(f, [1 / x for x in f]) == pytest.approx(4 * 2.302585093)
    assert L.integrate_powerlaw(f, [x ** -2 for x in f]) == pytest.approx(1 / f[0] - 1 / f[-1])
    with pytest.raises(L.LatchsimError):
        L.integrate_powerlaw([1.0, 1.0], [1.0, 1.0])


def test_saddle_deck_shunt_is_noiseless():
    d = L.dc_deck("nor", ENV)
    assert "RSH SH X {rsh} noisy=0" in d and "VSH Y SH 0" in d
    assert "INZ Y X dc 0 ac 1" in d


# --- firing retry after 'timestep too small' ------------------------------------------

class FakeSim:
    """Stands in for Ngspice: fails the first 'run' with ngspice's step message,
    then writes a waveform where D rises (a 1)."""

    def __init__(self, folder, fail_times=1):
        self.folder = str(folder)
        self.fail_times = fail_times
        self.sent = []

    def send(self, lines, timeout=600, allow=()):
        self.sent.append(lines)
        short = "tran %g %g 0 %g" % (L.TSTEP, L.T_SHORT, L.TSTEP) in lines
        if self.fail_times > 0 and not short:
            self.fail_times -= 1
            raise L.LatchsimError("ngspice (x): 'simulation(s) aborted', 'Timestep too small'; "
                                 "see x.log")
        wline = [ln for ln in lines if ln.startswith("wrdata")][0]
        path = wline.split()[1]
        w = ramp_wave("nand", 2.05e-9, 4.0e-9)
        with open(path, "w") as f:
            f.write(" time v(ckl) v(d) v(vvdd) v(x) v(y)\n")
            for k in range(0, len(w["time"]), 10):
                # X and Y part as D rises (Y above X: a 1 of latch_nand)
                f.write(" %g %g %g %g %g %g\n" % (w["time"][k], w["ckl"][k], w["d"][k],
                                                 w["vvdd"][k], 0.6 - w["d"][k] / 4,
                                                 0.6 + w["d"][k] / 4))
        return ""


def make_latch(tmp_path, fail_times):
    lt = L.Latch.__new__(L.Latch)
    lt.latch, lt.env, lt.name = "nand", dict(ENV, vdd=1.2), "fake"
    lt.sim = FakeSim(tmp_path, fail_times)
    lt.points, lt.n, lt.retries, lt.long_reads = [], 0, 0, 0
    return lt


class ResolvedSim(FakeSim):
    """FakeSim whose X and Y part by the full VVDD as D rises: a resolved latch."""

    def send(self, lines, timeout=600, allow=()):
        self.sent.append(lines)
        path = [ln for ln in lines if ln.startswith("wrdata")][0].split()[1]
        w = ramp_wave("nand", 2.05e-9, 4.0e-9, d_final=self.d_final)
        end = L.T_SHORT if any(ln.startswith("tran ") for ln in lines) else 53e-9
        with open(path, "w") as f:
            f.write(" time v(ckl) v(d) v(vvdd) v(x) v(y)\n")
            for k in range(0, len(w["time"]), 10):
                if w["time"][k] > end + 1e-12:
                    break
                y = min(1.2, 0.6 + max(0.0, w["time"][k] - 3e-9) * 1e9)
                if not self.d_final:
                    y = 1.2 - y
                f.write(" %g %g %g %g %g %g\n" % (w["time"][k], w["ckl"][k], w["d"][k],
                                                 w["vvdd"][k], 1.2 - y, y))
        return ""


@pytest.mark.parametrize("d_final,bit", [(1.2, 1), (0, 0)])
def test_fire_reads_a_resolved_firing_early(tmp_path, d_final, bit):
    lt = make_latch(tmp_path, 0)
    lt.sim = ResolvedSim(tmp_path)
    lt.sim.d_final = d_final
    r = lt.fire(3, 1e-9)
    (sent,) = lt.sim.sent                      # one transient, to T_SHORT only
    assert "tran %g %g 0 %g" % (L.TSTEP, L.T_SHORT, L.TSTEP) in sent and "run" not in sent
    assert r["bit"] == bit and r["t_read"] == pytest.approx(L.T_SHORT, abs=1e-12)
    assert lt.long_reads == 0
    assert r["early"][1][-1] * (1 if bit else -1) > L.E_END


def test_fire_runs_to_the_capture_edge_when_not_resolved(tmp_path):
    lt = make_latch(tmp_path, 0)                # FakeSim: X and Y only 0.6 V apart
    r = lt.fire(3, 1e-9)
    short, full = lt.sim.sent
    assert "run" in full and "run" not in short
    assert "t_read" not in r and r["bit"] == 1 and lt.long_reads == 1


def test_fire_retries_once_on_timestep(tmp_path):
    lt = make_latch(tmp_path, 1)
    assert lt.decide(15, -6.811728e-7) == 1
    assert lt.retries == 1
    short, first, retry = lt.sim.sent           # the short firing is not resolved: run on
    assert "run" in first
    assert any(ln.startswith("tran ") and ln.endswith(" 0 1e-10") for ln in retry)
    assert "alter vinjo dc=-3.405864000e-07" in retry and "alter vinji dc=-3.405864000e-07" in retry
    assert "alter vt7 dc=0" in retry and "alter vt3 dc=1.2" in retry and "alter vt4 dc=0" in retry


def test_source_alters_word_and_injection():
    lines = L.source_alters(-2, 4e-9, 1.2)
    assert lines[0] == "alter vt7 dc=1.2" and lines[6] == "alter vt1 dc=1.2"
    assert lines[7] == "alter vt0 dc=0"                         # -2 = 11111110
    assert lines[8] == "alter vinjo dc=2.000000000e-09"          # i/2 each source
    assert lines[9] == "alter vinji dc=2.000000000e-09"
    assert L.source_alters(5, 0.0, 1.08)[5] == "alter vt2 dc=1.08"
    with pytest.raises(L.LatchsimError):
        L.source_alters(0, float("nan"), 1.2)
    with pytest.raises(L.LatchsimError):
        L.source_alters(128, 0.0, 1.2)


def test_fire_with_a_largest_step(tmp_path):
    lt = make_latch(tmp_path, 0)
    r = lt.fire(0, 2e-9, tmax=10e-12)
    (sent,) = lt.sim.sent
    assert "run" not in sent
    assert "tran 1e-11 5.25e-08 0 1e-11" in sent
    assert r["tmax"] == 10e-12 and r["bit"] == 1
    with pytest.raises(L.LatchsimError, match="largest step"):
        lt.fire(0, 0.0, tmax=1e-9)


def test_fire_with_a_fine_step_is_not_retried(tmp_path):
    lt = make_latch(tmp_path, 1)
    with pytest.raises(L.LatchsimError, match="imestep"):
        lt.fire(0, 0.0, tmax=10e-12)
    assert lt.retries == 0


def test_fire_retries_on_finer_steps_in_turn(tmp_path):
    lt = make_latch(tmp_path, 2)
    assert lt.decide(15, -6.811728e-7) == 1
    assert lt.retries == 2
    short, first, retry1, retry2 = lt.sim.sent
    assert any(ln.startswith("tran ") and ln.endswith(" 0 1e-10") for ln in retry1)
    assert any(ln.startswith("tran ") and ln.endswith(" 0 5e-11") for ln in retry2)


def test_fire_fails_when_every_retry_fails(tmp_path):
    lt = make_latch(tmp_path, 1 + len(L.RETRY_TMAX))
    with pytest.raises(L.LatchsimError, match="imestep"):
        lt.decide(15, -6.811728e-7)
    assert lt.retries == len(L.RETRY_TMAX)


def test_fire_other_errors_not_retried(tmp_path):
    lt = make_latch(tmp_path, 0)

    def bad(lines, timeout=600, allow=()):
        raise L.LatchsimError("ngspice (x): 'singular matrix'")
    lt.sim.send = bad
    with pytest.raises(L.LatchsimError, match="singular"):
        lt.decide(0, 0.0)
    assert lt.retries == 0


def test_parse_nodes_and_nodeset_deck():
    out = ("ngspice 12 -> print all\na0 = 4.8e-08\nvsh#branch = -4.0e-09\nx = 7.446e-01\n"
           "xl.xmd1n1.dn1 = 1.2e-01\ny = 7.446e-01\n")
    n = L.parse_nodes(out)
    assert n == {"a0": 4.8e-08, "x": 0.7446, "xl.xmd1n1.dn1": 0.12, "y": 0.7446}
    with pytest.raises(L.LatchsimError, match="V\\(X\\)"):
        L.parse_nodes("a0 = 1.0\n")
    d = L.dc_deck("nand", ENV, n)
    assert ".nodeset v(a0)=4.8e-08\n+ v(x)=0.7446" in d
    assert "{vx0} v(y)" not in d
    assert ".nodeset v(x)={vx0} v(y)={vx0}" in L.dc_deck("nand", ENV)


def test_ngspice_problems_singular_matrix_cleared_or_not():
    cleared = ("Warning: singular matrix:  check nodes b5 and b2\n"
               "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n")
    assert L.ngspice_problems(cleared) == []
    stuck = "Warning: singular matrix:  check nodes b5 and b2\nError: no convergence\n"
    assert L.ngspice_problems(stuck) == ["singular matrix", "Error:"]
    # a cleared warning does not hide a later real failure
    assert L.ngspice_problems(cleared + "doAnalyses: Timestep too small\n") == ["Timestep too small"]
    assert L.ngspice_problems("all fine\n") == []


def test_bracket_neighbours():
    xs = [0.0, 1.0, 2.0, 4.0]
    assert L.bracket(xs, 0.0) == (0, 1)
    assert L.bracket(xs, 1.5) == (1, 2)
    assert L.bracket(xs, 2.0) == (2, 3)
    assert L.bracket(xs, 4.0) == (2, 3)
    assert L.value_at(xs, [0.0, 10.0, 20.0, 60.0], 3.0) == pytest.approx(40.0)


def test_counted_remembers_and_stops_at_its_count():
    calls = []
    f = L.Counted(lambda x: calls.append(x) or 2 * x, 2, "test search", "firings")
    assert (f(1), f(1), f(3)) == (2, 2, 6)
    assert calls == [1, 3] and f.seen == {1: 2, 3: 6}
    with pytest.raises(L.LatchsimError, match="test search reached 2 firings"):
        f(5)


# --- trim_step: transient-to-DC ratio and trim settling -----------------------

def test_tdc_ratios_and_worst():
    shape = {c: -16e-9 * (c + 0.5) for c in range(-128, 128)}
    bal = {c: -16e-9 * (c + 0.5) for c in range(-128, 128)}
    bal[-64] = bal[-65] - 0.85 * 16e-9          # the -65/-64 carry weighs 0.85 step
    bal[64] = bal[63] - 1.08 * 16e-9
    r, worst = trim_step.tdc_ratios(shape, bal)
    assert r[(-65, -64)] == pytest.approx(0.85)
    assert r[(-1, 0)] == pytest.approx(1.0)
    assert r[(63, 64)] == pytest.approx(1.08)
    assert worst == pytest.approx(0.85)         # farthest from 1
    with pytest.raises(L.LatchsimError, match="not measured"):
        trim_step.tdc_ratios(shape, {-1: 0.0, 0: -1e-9})


def exp_settle(t_step, i0, i1, tau, t):
    import math as m
    return i0 if t < t_step else i1 + (i0 - i1) * m.exp(-(t - t_step) / tau)


def test_settle_time_exponential():
    import math as m
    ts = [k * 1e-8 for k in range(0, 2001)]            # 0..20 us
    i = [exp_settle(1e-6, 100e-9, 0.0, 1e-6, t) for t in ts]
    # within 0.1 nA of 0 after tau ln(100 / 0.1)
    got = trim_step.settle_time(ts, i, 1e-6, 20e-6, 0.1e-9)
    assert got == pytest.approx(1e-6 * m.log(1000), rel=2e-3)
    # inside the band from the start
    assert trim_step.settle_time(ts, [5e-9] * len(ts), 1e-6, 20e-6, 0.1e-9) == 0.0


def settle_wave(seg, tau, codes, unit=16e-9, t0=1e-9, n=4000):
    """Pull-down currents of an ideal bank: side A (c + 0.5 units for c >= 0,
    0.5 below), side B (-c units for c < 0, 0 above), each settling with tau."""
    def side(c, s):
        if s == "ia":
            return unit * (c + 0.5 if c >= 0 else 0.5)
        return unit * (-c if c < 0 else 0.0)
    tend = t0 + len(codes) * seg
    ts = [tend * k / n for k in range(n + 1)]
    w = {"time": ts}
    for s in ("ia", "ib"):
        ys = []
        for t in ts:
            j = min(max(int((t - t0) // seg), 0), len(codes) - 1)
            if j == 0:
                ys.append(side(codes[0], s))
                continue
            ys.append(exp_settle(t0 + j * seg, side(codes[j - 1], s), side(codes[j], s), tau, t))
        w[s] = ys
    return w


def test_settling_known_answer():
    import math as m
    seg, tau = 400e-6, 10e-6
    w = settle_wave(seg, tau, trim_step.SETTLE_CODES)
    worst, times, units = trim_step.settling(w, seg=seg)
    assert units["ia"] == pytest.approx(16e-9, rel=1e-3)
    assert units["ib"] == pytest.approx(16e-9, rel=1e-3)
    # the worst step is side B's full-scale one: 128 units into 1 % of a unit
    assert worst == pytest.approx(tau * m.log(128 / 0.01), rel=0.02)
    assert set(j for j, _ in times) == set(trim_step.SETTLE_COUNTED)


def test_settling_fails_loudly_when_slow():
    seg = 400e-6
    w = settle_wave(seg, 40e-6, trim_step.SETTLE_CODES)   # 128 units need ~380 us
    with pytest.raises(L.LatchsimError, match="not settled within the transient"):
        trim_step.settling(w, seg=seg)


def test_pwl_word_steps_every_bit(tmp_path):
    lines = L.pwl_word([-128, 127, -1], 100e-6, 1.2)
    assert len(lines) == 8
    # T7: 1 at -128, 0 at 127, 1 at -1; times keep their digits
    assert lines[7] == ("VT7 TS7 0 PWL(0 1.2 0.000100001 1.2 0.0001000011 0 "
                        "0.000200001 0 0.0002000011 1.2)")
    assert lines[0].startswith("VT0 TS0 0 PWL(0 0 0.000100001 0 0.0001000011 1.2")
    net = tmp_path / "cells.spice"                       # the schematic as the netlist under test
    net.write_text("".join(open(os.path.join(L.ROOT, "cells", c + ".spice")).read()
                           for c in ("latch_nand", "latch_nor")))
    env = dict(ENV, netlist=str(net))
    deck = L.settle_deck("nor", env, [-128, 127], 100e-6, hold=0.34)
    assert ".save @n.xl.xmpda.nsg13_lv_nmos[ids] @n.xl.xmpdb.nsg13_lv_nmos[ids]" in deck
    assert "VHX X 0 0.340000" in deck and "VT7 TS7 0 PWL(" in deck and "RT7 TS7 T7 1k" in deck
    assert "{b7*vdd}" not in deck
    assert "VCK CKS 0 {vdd}" in deck                     # NOR reset: CK high
    assert "VCK CKS 0 0" in L.settle_deck("nand", env, [-128, 127], 100e-6)


# --- memory bench -------------------------------------------------------------

import memory  # noqa: E402


def test_memory_figures_known_answer():
    f = memory.memory_figures(11e-9, -0.5e-9, 0.5e-9, 0.6e-9, 50e-9)
    assert f["memory_sigma"] == pytest.approx(0.23)
    assert f["memory_na"] == pytest.approx(-11.5)
    assert f["memory_res_sigma"] == pytest.approx(0.022)
    with pytest.raises(L.LatchsimError):
        memory.memory_figures(0, 0, 0, 0, 0.0)


def test_balances_after_finds_both_on_a_fake_latch():
    # the second firing's balance depends on the first decision: +11 nA after a 0,
    # -0.7 nA after a 1
    true = {0: 11e-9, 1: -0.7e-9}
    calls = []

    def decide(first, inj):
        calls.append((first, inj))
        e = (inj - true[first]) * 1e5
        return {"bit": 1 if inj >= true[first] else 0, "early": ([0.0, 1e-10], [0.0, e])}
    (b0, w0), (b1, w1), n = memory.balances_after(decide, -1, 8e-9, 8e-9, 0.5e-9)
    assert b0 == pytest.approx(true[0], abs=0.5 * w0 + 1e-18) and w0 <= 0.5e-9
    assert b1 == pytest.approx(true[1], abs=0.5 * w1 + 1e-18) and w1 <= 0.5e-9
    assert n == len(calls) <= 2 * memory.MAX_FIRINGS
    f = memory.memory_figures(b0, b1, w0, w1, 50e-9)
    assert f["memory_sigma"] == pytest.approx(11.7e-9 / 50e-9, abs=(w0 + w1) / 50e-9)


def test_memory_deck_two_firings_and_windows():
    nand = memory.memory_deck("nand", ENV)
    nor = memory.memory_deck("nor", ENV)
    # CK fires every 100 ns: the second firing one period after the first
    assert "PULSE(0 {vdd} 2e-09 1e-10 1e-10 4.99e-08 1e-07)" in nand
    assert "PULSE({vdd} 0 2e-09 1e-10 1e-10 4.99e-08 1e-07)" in nor
    # forcing pulse around the first firing only, balance window before the second
    assert "VFW FW 0 PULSE(0 1 1.5e-09" in nand
    assert "VWIN WIN 0 PULSE(0 1 8.2e-08" in nand
    # latchsim's injection sign: out of X, into Y for the NAND; out of Y, into X for the NOR
    assert "BMO X 0 I =" in nand and "BMI 0 Y I =" in nand
    assert "BMO Y 0 I =" in nor and "BMI 0 X I =" in nor
    assert "reltol=1e-06" in nand
    # the second capture is inside the record
    assert ".tran 2e-10 1.525e-07" in nand


def test_main_wrapper_prints_cpu_last_and_fails_on_error(capsys):
    L.main_wrapper(lambda: print("x_ns = 1.0"))
    out = capsys.readouterr().out.strip().split("\n")
    assert out[0] == "x_ns = 1.0" and out[-1].startswith("cpu_s = ")
    assert float(out[-1].split("=")[1]) > 0

    def bad():
        raise L.LatchsimError("a failed firing")
    with pytest.raises(SystemExit) as e:
        L.main_wrapper(bad)
    assert e.value.code == 1
    assert "cpu_s" not in capsys.readouterr().out
