"""Unit tests of the flip bench (tools/flip.py) on fake latches (no ngspice)."""
import os
import re
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "tools"))
import latchsim as L  # noqa: E402
import flip  # noqa: E402

STEP = 16e-9


def dc_shape(zero_dc):
    """A seed's DC shape S(c): falling with the code, 30 % flatter at the ends
    (design review R10), zero at zero_dc."""
    def s(c):
        x = c - zero_dc
        return -STEP * x * (1 - 0.3 * abs(c) / 128.0)
    return s


class FakeSeed:
    """A seed whose firing transfer is T(c) = S(c) - S(0) + b0 (a quasi-static trim)."""

    def __init__(self, zero_dc, diff, sigma=60e-9):
        self.s = dc_shape(zero_dc)
        self.b0 = self.s(0) + diff         # transient offset: DC plus the difference
        self.sigma = sigma
        self.fired = []
        self.ops = []
        self.warm = []

    def t(self, c):
        return self.s(c) - self.s(0) + self.b0

    def decide(self, code, inj=0.0):
        self.fired.append((code, inj))
        return 1 if inj > self.t(code) else 0


@pytest.mark.parametrize("zero_dc,diff", [(-0.5, 0.0), (20.3, 200e-9), (-40.7, -350e-9),
                                          (60.2, -150e-9), (5.0, 420e-9)])
def test_predict_from_offset_finds_the_transient_zero(zero_dc, diff):
    seed = FakeSeed(zero_dc, diff)
    pred, table = flip.predict_from_offset(seed.s, seed.s(0), seed.b0)
    k = int(pred // 1)
    assert seed.t(k) > 0 > seed.t(k + 1)        # the pair whose decisions differ
    assert len(table) <= 16
    # the flip search from there needs the two codes of the pair only
    k2, n, _ = L.flip_code(lambda c: seed.decide(c, 0.0), pred)
    assert k2 == k and n == 2


def test_predict_from_offset_ends():
    s = dc_shape(0.0)
    # balance at code 0 needs -10 uA: every code gives 1, and +10 uA: every code 0
    assert flip.predict_from_offset(s, s(0), -10e-6)[0] == -128.5
    assert flip.predict_from_offset(s, s(0), 10e-6)[0] == 127.5


def test_dc_table_runs_each_code_once():
    calls = []
    t = flip.DcTable(lambda c: calls.append(c) or -c * 0.5)
    assert t(3) == -1.5 and t(3) == -1.5 and calls == [3]
    t.table[0] = 5e-9
    assert t(0) == 5e-9 and calls == [3]


class FakeSaddle:
    seeds = {}

    def __init__(self, latch, env, tag="", warm=True):
        self.seed = self.seeds[latch]
        self.closed = False

    def dc_injection(self, code):
        self.seed.ops.append(code)
        return self.seed.s(code), 0.7

    def noise(self, code):
        assert code == 0
        return self.seed.sigma, {"i_dc": self.seed.s(0), "zdc": 1e5}

    def close(self):
        self.closed = True


class FakeLatch:
    seeds = {}

    def __init__(self, latch, env, tag="", warm=True):
        self.seed = self.seeds[latch]

    def decide(self, code, inj=0.0):
        return self.seed.decide(code, inj)

    def decide_early(self, code, inj=0.0):
        """decide() with an early record linear in the distance from balance."""
        bit = self.seed.decide(code, inj)
        e = (inj - self.seed.t(code)) * 1e5
        return {"bit": bit, "early": ([0.0, 1e-10, 2e-10], [0.0, e, 2 * e])}

    def _warm_start(self, code=0):
        self.seed.warm.append(code)

    def close(self):
        pass


def figures(text):
    return {m.group(1): float(m.group(2))
            for m in re.finditer(r"^(\w+) = ([-+0-9.eE]+)$", text, re.M)}


def test_one_latch_figures(monkeypatch, capsys):
    seeds = {"nand": FakeSeed(30.4, -230e-9, sigma=55e-9), "nor": FakeSeed(-12.6, 180e-9)}
    FakeSaddle.seeds = FakeLatch.seeds = seeds
    monkeypatch.setattr(L, "Saddle", FakeSaddle)
    monkeypatch.setattr(L, "Latch", FakeLatch)
    flip.one_latch("nand", {})
    f = figures(capsys.readouterr().out)
    seed = seeds["nand"]
    assert f["nand_offset_na"] == pytest.approx(seed.b0 * 1e9, abs=flip.OFFSET_TOL * 1e9 / 2 + 0.01)
    assert f["nand_sigma_na"] == pytest.approx(55.0)
    assert f["nand_offset_sigma"] == pytest.approx(f["nand_offset_na"] / 55.0, abs=1e-3)
    assert f["nand_dc_offset_na"] == pytest.approx(seed.s(0) * 1e9, abs=0.01)
    k = int(f["nand_flip_code"])
    assert seed.t(k) > 0 > seed.t(k + 1)
    assert f["nand_flip_transients"] == 2
    assert f["nand_offset_transients"] <= 12
    assert abs(f["nand_flip_code_dc"] - 30.4) < 0.2
    # the DC zero alone is some 15 codes off; the offset's prediction is not
    assert abs(f["nand_flip_code_pred"] - k) < 1.5 < abs(f["nand_flip_code_dc"] - k)
    # each DC code once, and the offset search fired at code 0 only
    assert len(seed.ops) == len(set(seed.ops))
    assert all(c == 0 for c, i in seed.fired[:int(f["nand_offset_transients"])])
    # the firing deck is not restarted at the predicted code
    assert seed.warm == []


def test_one_latch_offset_search_is_bounded(monkeypatch):
    # a latch whose trim does not act in the firing and whose offset is far away
    seed = FakeSeed(0.0, 0.0)
    seed.decide = lambda code, inj=0.0: 1 if inj > 1.0 else 0     # 1 A: never found
    FakeSaddle.seeds = FakeLatch.seeds = {"nor": seed}
    monkeypatch.setattr(L, "Saddle", FakeSaddle)
    monkeypatch.setattr(L, "Latch", FakeLatch)
    with pytest.raises(L.LatchsimError, match="reached"):
        flip.one_latch("nor", {})


def test_nudged_fires_again_after_timestep_too_small():
    asked = []

    def decide(code, inj):
        asked.append(inj)
        if len(asked) == 1:
            raise L.LatchsimError("ngspice (x): 'simulation(s) aborted', 'Timestep too small'")
        return 1 if inj > -313.7e-9 else 0
    logs = []
    d = L.Nudged(decide, logs.append)
    assert d(0, -313.7e-9) == 1                     # decided 0.1 nA above
    assert asked == [-313.7e-9, pytest.approx(-313.6e-9)] and d.nudges == 1 and logs
    assert d(0, -400e-9) == 0 and d.nudges == 1


def test_nudged_passes_other_errors_and_a_second_failure():
    def bad(code, inj):
        raise L.LatchsimError("ngspice (x): 'singular matrix'")
    with pytest.raises(L.LatchsimError, match="singular"):
        L.Nudged(bad, lambda m: None)(0, 0.0)

    def always(code, inj):
        raise L.LatchsimError("'Timestep too small'")
    with pytest.raises(L.LatchsimError, match="imestep"):
        L.Nudged(always, lambda m: None)(0, 0.0)
