"""Standby bench: macro supply current with EN low, clock running, VVDD settled.

Reads standby_op.txt (C_VVDD from the deck's ac run, and the operating
points) and standby.txt (the transient from VVDD's .ic, simulator time
points) written by benches/standby.sp.

* Window: the last WINDOW_PERIODS whole clock periods (CLK rise to CLK rise).
* i_na: average of -i(VDD) over the window (trapezoids on the samples).
* dV/dt: VVDD at the window's last rise minus VVDD at its first rise, over the
  window's length: both at the same clock phase, so the clock's coupling into
  VVDD cancels.
* Settled: the current that charges C_VVDD, C_VVDD * |dV/dt|, bounds the error of
  i_na against the settled current (the VDD current differs from its settled
  value by at most that charge current: the header's off-current moves less with
  VVDD than the loads' leakage does). The window is settled when the bound is at
  most SETTLE_FRAC of i_na or SETTLE_FLOOR_A, the larger; otherwise the run fails
  and i_na is not printed.

Figures: c_vvdd_pf, vvdd_v (window average), dvvdd_dt_mv_per_us,
i_drift_bound_na, i_na.
"""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))
from tools.meas import wave  # noqa: E402
from tools.meas.power import average  # noqa: E402

WINDOW_PERIODS = 5
MIN_LEAD_PERIODS = 2       # periods before the window, left for the .ic to settle
SETTLE_FRAC = 0.05
SETTLE_FLOOR_A = 0.5e-9    # 1 % of the 50 nA standby row
OP_KEYS = ("c_vvdd_f", "vvdd_ic_v")


def read_op(path):
    """Key-value lines 'name number' from the deck's echo; every OP_KEYS entry needed."""
    try:
        with open(path) as f:
            lines = [ln.split() for ln in f.read().splitlines() if ln.strip()]
    except OSError as e:
        raise wave.WaveError(f"cannot read {path}: {e.strerror}") from None
    out = {}
    for k, parts in enumerate(lines, start=1):
        if len(parts) != 2:
            raise wave.WaveError(f"{path}:{k}: expected 'name value', got {' '.join(parts)!r}")
        try:
            out[parts[0].lower()] = float(parts[1])
        except ValueError:
            raise wave.WaveError(f"{path}:{k}: not a number: {parts[1]!r}") from None
    for key in OP_KEYS:
        if key not in out:
            raise wave.WaveError(f"{path}: no {key}")
    if not 1e-15 < out["c_vvdd_f"] < 1e-9:
        raise wave.WaveError(f"{path}: C_VVDD of {out['c_vvdd_f']:.3g} F is not a plausible capacitance")
    return out


def analyse(w, c_vvdd):
    t, vdd, idd, clk, vv = wave.need(w, "time", "v(vdd)", "i(vdd)", "v(clk)", "v(xdut.vvdd)")
    vdd_v = sum(vdd) / len(vdd)
    if not 0.5 < vdd_v < 2.0:
        raise wave.WaveError(f"v(vdd) averages {vdd_v:.3f} V: not a supply")
    rises = wave.crossings(t, clk, vdd_v / 2, True)
    need = WINDOW_PERIODS + MIN_LEAD_PERIODS + 1
    if len(rises) < need:
        raise wave.WaveError(f"{len(rises)} CLK rises in the record; the bench needs {need}")
    a, b = rises[-1 - WINDOW_PERIODS], rises[-1]
    i_avg = -average(t, idd, a, b)
    vv_avg = average(t, vv, a, b)
    slope = (wave.at(t, vv, b) - wave.at(t, vv, a)) / (b - a)
    bound = c_vvdd * abs(slope)
    allowed = max(SETTLE_FRAC * abs(i_avg), SETTLE_FLOOR_A)
    return {"i_a": i_avg, "vvdd_v": vv_avg, "slope_v_per_s": slope, "bound_a": bound,
            "allowed_a": allowed, "settled": bound <= allowed, "window": (a, b)}


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        op = read_op(os.path.join(folder, "standby_op.txt"))
        res = analyse(wave.read(os.path.join(folder, "standby.txt")), op["c_vvdd_f"])
    except wave.WaveError as e:
        print(f"standby: ERROR: {e}")
        return 1
    a, b = res["window"]
    print(f"standby: window {a * 1e9:.1f} to {b * 1e9:.1f} ns, VVDD from .ic {op['vvdd_ic_v']:.5f} V")
    print(f"c_vvdd_pf = {op['c_vvdd_f'] * 1e12:.4g}")
    print(f"vvdd_v = {res['vvdd_v']:.5g}")
    print(f"dvvdd_dt_mv_per_us = {res['slope_v_per_s'] * 1e-3:.4g}")
    print(f"i_drift_bound_na = {res['bound_a'] * 1e9:.4g}")
    if not res["settled"]:
        print(f"standby: ERROR: VVDD not settled in the window: C_VVDD*|dV/dt|, "
              f"{res['bound_a'] * 1e9:.3g} nA, exceeds {res['allowed_a'] * 1e9:.3g} nA; no i_na")
        return 1
    print(f"i_na = {res['i_a'] * 1e9:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
