#!/usr/bin/env python3
"""Latch sizing from the gm/ID tables (tools/gmid.py) and the budgets.

    python3 tools/size.py      prints the derived currents and sizes

The budgets are the architecture's (Budgets: decision time, trim):
  regeneration   tau = C_node / gm <= 200 ps at slow_cold, so gm >= C_node / tau
  inversion      the regenerating pair runs at IC_CROSS; with the charge-based EKV
                 model IC = q^2 + q and gm / ID = 1 / (n UT (1 + q)), n UT taken from
                 the table's weak-inversion peak of gm/ID
  tail current   I_tail = gm_min / (gm/ID at IC_CROSS, slow_cold)
  pair width     W = L * I_tail / (IC_CROSS * I_spec per square)   (tt table)
  tail width     W = I_tail / (I_ref per square * K_WIDE), L = 1u, mirrored from the
                 bias reference's W=1u L=1u device carrying I_REF_SQ
  noise sigma    sigma_I ~ gm * sqrt(kT / C_node)                 (first estimate)
  unit current   I_unit = STEP_SIGMA * sigma_I; a unit is N_STACK minimum devices of
                 L=1u in series: N_STACK = I_ref per square * K_NARROW * (W_MIN / L_UNIT)
                 / I_unit, at most N_STACK_MAX (the step's charge term, see below)
Widths are rounded to the grid a designer would draw (ROUND_UM). The netlists in
cells/ are held to these numbers by tests/test_size.py.
"""
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import gmid  # noqa: E402

K_B = 1.380649e-23
C_NODE = 15e-15          # F, regenerating node with its share of wiring (budget)
TAU_MAX = 200e-12        # s, regeneration time constant at slow_cold (R14)
IC_CROSS = 3.0           # inversion coefficient of the regenerating pair
I_REF_SQ = 0.30e-6       # A, bias reference's W=1u L=1u NMOS and PMOS at VBN / VBP
# A wide L=1u NMOS at VBN carries 2.65x the per-um current of the 1u/1u reference
# device (narrow-width effect of the kit: ngspice .dc at tt, W=17u gave 13.5 uA
# against 0.30 uA in W=1u); the PMOS tail is given the same factor.
K_WIDE = 2.65
STEP_SIGMA = 0.27        # trim step target over noise sigma (architecture: Budgets)
# A W=0.15u L=1u device at VBN carries 1.69x its share by W/L (narrow-width effect:
# ngspice .dc at tt, 64 stacks of 4 gave 1.2 uA, 19 nA a unit, against 11.3 nA).
K_NARROW = 1.69
# Longest unit stack: the on unit's channel charge moves with t's step at the firing
# edge and grows with gate area, so longer stacks raise the step (notes/
# latch-trim-dynamic.md: 4 x 1u gave 44 nA of balance injection, 4 x 4u 196 nA).
N_STACK_MAX = 4
W_MIN, L_UNIT = 0.15, 1.0
L_PAIR = {"latch_nand": 0.3, "latch_nor": 0.4}   # um, regenerating pair: matching
PAIR_DEV = {"latch_nand": "sg13_lv_pmos", "latch_nor": "sg13_lv_nmos"}
L_TABLE = 0.5            # um, table length used for I_spec of the pair (nearest longer)
ROUND_UM = {"pair": 0.5, "tail": 1.0}


def n_ut(device, corner, l_um):
    """n * UT from the weak-inversion peak of gm/ID in the table."""
    peak = float(gmid.load(device, corner).branch(l_um)["gm_id"][0])
    return 1.0 / peak


def gm_over_id(device, corner, l_um, ic):
    """Charge-based EKV: gm/ID = 1 / (n UT (1 + q)), IC = q^2 + q."""
    q = (-1 + math.sqrt(1 + 4 * ic)) / 2
    return 1.0 / (n_ut(device, corner, l_um) * (1 + q))


def grid(x_um, step):
    return max(step, round(x_um / step) * step)


def derive():
    out = {}
    gm_min = C_NODE / TAU_MAX
    temp_tt = 300.15
    for cell, dev in PAIR_DEV.items():
        i_tail = gm_min / gm_over_id(dev, "slow_cold", L_TABLE, IC_CROSS)
        w_pair = L_PAIR[cell] * i_tail / (IC_CROSS * gmid.ispec_per_square(dev, "tt", L_TABLE))
        w_tail = i_tail / (I_REF_SQ * K_WIDE)
        gm_tt = i_tail * gm_over_id(dev, "tt", L_TABLE, IC_CROSS)
        sigma = gm_tt * math.sqrt(K_B * temp_tt / C_NODE)
        i_unit = STEP_SIGMA * sigma
        n_stack = min(N_STACK_MAX, round(I_REF_SQ * K_NARROW * (W_MIN / L_UNIT) / i_unit))
        out[cell] = {
            "i_tail": i_tail, "gm_min": gm_min, "sigma_est": sigma, "i_unit": i_unit,
            "pair": (grid(w_pair, ROUND_UM["pair"]), L_PAIR[cell]),
            "tail": (grid(w_tail, ROUND_UM["tail"]), 1.0),
            "unit": (W_MIN, L_UNIT), "n_stack": n_stack,
        }
    return out


def main():
    for cell, d in derive().items():
        print(f"{cell}: I_tail = {d['i_tail'] * 1e6:.2f} uA (gm >= {d['gm_min'] * 1e6:.0f} uS), "
              f"pair W/L = {d['pair'][0]:g}u/{d['pair'][1]:g}u, tail W/L = {d['tail'][0]:g}u/1u, "
              f"sigma ~ {d['sigma_est'] * 1e9:.0f} nA, unit target {d['i_unit'] * 1e9:.1f} nA, "
              f"unit {d['n_stack']} x {W_MIN:g}u/{L_UNIT:g}u in series "
              f"(~{I_REF_SQ * K_NARROW * W_MIN / L_UNIT / d['n_stack'] * 1e9:.0f} nA)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
