"""Unit tests of latchsim's balance search on the early differential voltage
(latchsim.balance_secant, secant_zero, early_wave; design review R34), on
synthetic firings with a known balance (no ngspice)."""
import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "tools"))
import latchsim as L  # noqa: E402

TAU = 0.2e-9     # regeneration time constant of the synthetic latch
GAIN = 2e5       # V/A: early differential voltage per unit of injection, at t = TAU


class Firing:
    """A synthetic latch: its final decision flips at `balance` (A); its early
    differential voltage is e(t) = GAIN (i - balance - drift(t)) (exp(t/TAU) - 1)
    + kick(t). drift(t) is the early weight's error: the injection's effect in the
    firing's first part differs from its effect on the final decision (0: a
    quasi-static trim); kick(t) is an edge kick at X and Y that decays
    (0: none). Undecided within `band` of the balance if band > 0."""

    def __init__(self, balance, drift=0.0, drift_tau=0.3e-9, kick=0.0, kick_tau=30e-12,
                 band=0.0):
        self.balance, self.drift, self.drift_tau = balance, drift, drift_tau
        self.kick, self.kick_tau, self.band = kick, kick_tau, band
        self.fired = []

    def e(self, i, t):
        d = self.drift * math.exp(-t / self.drift_tau)
        k = self.kick * (t / self.kick_tau) * math.exp(1 - t / self.kick_tau)
        return GAIN * (i - self.balance - d) * (math.exp(t / TAU) - 1) + k

    def __call__(self, code, inj):
        self.fired.append((code, inj))
        ts, es = [], []
        t = 0.0
        while t < 5e-9:
            ts.append(t)
            es.append(self.e(inj, t))
            if abs(es[-1]) > L.E_END:
                break
            t += 5e-12
        if self.band and abs(inj - self.balance) < self.band:
            bit = None
        else:
            bit = 1 if inj > self.balance else 0
        return {"bit": bit, "early": (ts, es)}


@pytest.mark.parametrize("balance,pred", [(37e-9, 0.0), (-83e-9, 0.0), (-2.4e-6, -2.3e-6),
                                          (4e-9, 3e-9)])
def test_known_balance_on_either_side(balance, pred):
    f = Firing(balance)
    b, n, w = L.balance_secant(f, 0, pred, 128e-9, 5e-9)
    assert abs(b - balance) <= w / 2 + 1e-15 and w <= 5e-9 * (1 + 1e-9)
    # a linear early voltage: the secant's firing and one more tol beyond it
    # (three where the estimate falls within tol/2 of a first firing)
    assert n == len(f.fired) <= 4
    assert all(c == 0 for c, _ in f.fired)


def test_tolerance_tight_enough_to_tell_factor_two():
    # a balance at 10 nA found to 1 nA: not at 5 or 20 nA
    b, _, w = L.balance_secant(Firing(10e-9), 3, 0.0, 20e-9, 1e-9)
    assert abs(b - 10e-9) <= 0.5e-9 + 1e-15 and w <= 1e-9 * (1 + 1e-9)


def test_weight_changing_during_the_firing():
    # the early weight differs: the early voltage's zero lies some 30 nA below
    # the final balance
    f = Firing(-50e-9, drift=-40e-9, drift_tau=0.5e-9)
    z, _ = L.secant_zero((0.0, f(0, 0.0)["early"]), (100e-9, f(0, 100e-9)["early"]))
    assert -50e-9 - z > 10e-9                        # the early voltage alone misses
    f.fired.clear()
    b, n, w = L.balance_secant(f, 0, 0.0, 100e-9, 2e-9)
    assert abs(b - (-50e-9)) <= w / 2 + 1e-15 and w <= 2e-9 * (1 + 1e-9)
    assert n == len(f.fired) <= 14


def test_edge_kick():
    # a kick of 25 mV at X and Y in the first 100 ps: early zero far off
    f = Firing(20e-9, kick=0.025)
    z, _ = L.secant_zero((0.0, f(0, 0.0)["early"]), (200e-9, f(0, 200e-9)["early"]))
    assert abs(z - 20e-9) > 5e-9
    b, n, w = L.balance_secant(Firing(20e-9, kick=0.025), 0, 0.0, 200e-9, 2e-9)
    assert abs(b - 20e-9) <= w / 2 + 1e-15 and w <= 2e-9 * (1 + 1e-9)


@pytest.mark.parametrize("order", [("nand", "nor"), ("nor", "nand")])
def test_unequal_latches_in_both_orders(order):
    latches = {"nand": Firing(-61e-9, drift=10e-9), "nor": Firing(112e-9, kick=0.01)}
    found = {}
    for name in order:
        found[name], _, w = L.balance_secant(latches[name], 0, 0.0, 128e-9, 4e-9)
        assert w <= 4e-9 * (1 + 1e-9)
    assert abs(found["nand"] - (-61e-9)) <= 2e-9 + 1e-15
    assert abs(found["nor"] - 112e-9) <= 2e-9 + 1e-15


def test_a_firing_that_never_decides_fails():
    f = Firing(0.0, band=1e-6)          # undecided within 1 uA of balance
    with pytest.raises(L.LatchsimError, match="undecided"):
        L.balance_secant(f, 0, 0.0, 100e-9, 5e-9)


def test_no_flip_is_bounded_by_count():
    def never(code, inj):
        return {"bit": 0, "early": ([0.0, 1e-10], [0.0, -0.01])}
    with pytest.raises(L.LatchsimError, match="reached 10 firings"):
        L.balance_secant(never, 0, 0.0, 10e-9, 1e-9, max_count=10)


def test_decisions_falling_with_injection_fail():
    def inverted(code, inj):
        return {"bit": 0 if inj > 0 else 1, "early": ([0.0, 1e-10], [0.0, inj * 1e5])}
    with pytest.raises(L.LatchsimError):
        L.balance_secant(inverted, 0, 0.0, 50e-9, 1e-9)


def test_garbled_arguments():
    f = Firing(0.0)
    with pytest.raises(L.LatchsimError):
        L.balance_secant(f, 0, float("nan"), 1e-9, 1e-10)
    with pytest.raises(L.LatchsimError):
        L.balance_secant(f, 0, 0.0, 0.0, 1e-10)
    with pytest.raises(L.LatchsimError):
        L.balance_secant(f, 0, 0.0, 1e-9, -1e-10)


def test_secant_zero_needs_a_common_linear_time():
    far = ([0.0, 1e-11, 2e-11], [0.5, 0.6, 0.7])         # past the linear range at the edge
    near = ([0.0, 1e-10], [0.0, 0.01])
    assert L.secant_zero((0.0, far), (1e-9, near)) == (None, None)
    same = ([0.0, 1e-10], [0.0, 0.01])
    z, t = L.secant_zero((0.0, same), (1e-9, same))
    assert z is None and t == pytest.approx(1e-10)


@pytest.mark.parametrize("latch,sign", [("nand", 1), ("nor", -1)])
def test_early_wave_sign_and_end(latch, sign):
    # X falls below Y (nand: D = 1 follows) from the edge at 2 ns
    ts = [k * 10e-12 for k in range(600)]
    x = [0.6 - max(0.0, t - 2e-9) * 2e8 for t in ts]
    y = [0.6 + max(0.0, t - 2e-9) * 2e8 for t in ts]
    w = {"time": ts, "x": x, "y": y}
    t_e, e = L.early_wave(w, latch, 2.005e-9)
    assert t_e[0] == 0.0 and abs(e[0]) < 3e-3
    assert sign * e[-1] > L.E_END and all(sign * v > L.E_END for v in e[-1:])
    assert all(abs(v) <= L.E_END for v in e[:-1])
    with pytest.raises(L.LatchsimError, match="no early record"):
        L.early_wave(w, latch, 10e-9)
