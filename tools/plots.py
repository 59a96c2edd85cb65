#!/usr/bin/env python3
"""The README's plots, from the run folders of a signoff run (the drawn core extracted, the other blocks schematic).

    python3 tools/plots.py [RUN]      RUN: a signoff output folder, default build/signoff/aurbit

Writes docs/macro_waves.png (macro bench at tt, run 1: TRIM_NAND +127, TRIM_NOR
-128) and docs/flip_codes.png (flip bench: each seed's flip code per corner).
The PNGs are generated files: rerun this script, do not edit them.
"""
import glob
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.dirname(HERE))
from tools.meas import wave  # noqa: E402

DOCS = os.path.join(os.path.dirname(HERE), "docs")


def macro_waves(run):
    w = wave.read(os.path.join(run, "spec", "macro", "tt", "macro1.txt"))
    t = [x * 1e9 for x in w["time"]]
    sel = [i for i, x in enumerate(t) if 15 <= x <= 230]
    fig, axes = plt.subplots(5, 1, figsize=(6.4, 4.8), sharex=True)
    for ax, (name, label) in zip(axes, [("v(clk)", "CLK"), ("v(xdut.dr)", "DR (NAND)"),
                                        ("v(xdut.df)", "DF (NOR)"), ("v(qr)", "QR / QF"),
                                        ("v(bit)", "BIT")]):
        ax.plot([t[i] for i in sel], [w[name][i] for i in sel], lw=0.9)
        if name == "v(qr)":
            ax.plot([t[i] for i in sel], [w["v(qf)"][i] for i in sel], lw=0.9)
        ax.set_ylabel(label, fontsize=7)
        ax.set_ylim(-0.1, 1.35)
        ax.tick_params(labelsize=7)
    axes[-1].set_xlabel("time (ns)", fontsize=8)
    fig.suptitle("macro bench, tt, drawn core extracted: TRIM_NAND +127, TRIM_NOR -128", fontsize=8)
    fig.tight_layout()
    fig.savefig(os.path.join(DOCS, "macro_waves.png"), dpi=90)


def flip_codes(run):
    codes = {}
    for log in glob.glob(os.path.join(run, "spec", "flip", "*_sample_*", "command.log")):
        corner = os.path.basename(os.path.dirname(log)).split("_sample_")[0]
        text = open(log).read()
        for latch in ("nand", "nor"):
            m = re.search(rf"^{latch}_flip_code = (-?\d+)", text, re.M)
            if not m:
                raise SystemExit(f"plots: no {latch}_flip_code in {log}")
            codes.setdefault((corner, latch), []).append(int(m.group(1)))
    if not codes:
        raise SystemExit(f"plots: no flip runs under {run}")
    fig, ax = plt.subplots(figsize=(6.4, 2.8))
    corners = ["slow_cold", "tt", "fast_hot"]
    for k, corner in enumerate(corners):
        for j, latch in enumerate(("nand", "nor")):
            ys = codes.get((corner, latch), [])
            ax.plot([k + (j - 0.5) * 0.3] * len(ys), ys, "o", ms=3, alpha=0.6,
                    color="C0" if latch == "nand" else "C1", label=latch if k == 0 else None)
    ax.axhline(-128, color="k", lw=0.6)
    ax.axhline(126, color="k", lw=0.6)
    ax.set_xticks(range(3), corners, fontsize=8)
    ax.set_ylabel("flip code", fontsize=8)
    ax.tick_params(labelsize=7)
    ax.legend(fontsize=7)
    ax.set_title("flip bench, 30 mismatch seeds a corner, drawn core extracted (limits -128, 126)", fontsize=8)
    fig.tight_layout()
    fig.savefig(os.path.join(DOCS, "flip_codes.png"), dpi=90)


def main():
    run = sys.argv[1] if len(sys.argv) > 1 else os.path.join("build", "signoff", "aurbit")
    macro_waves(run)
    flip_codes(run)
    return 0


if __name__ == "__main__":
    sys.exit(main())
