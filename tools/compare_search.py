#!/usr/bin/env python3
"""The old and the new balance search side by side (design review R28, R34), once, outside CI.

    python3 tools/compare_search.py OLD NEW [--out docs/search-comparison.md]

OLD and NEW are `signoff sim` output folders (--out) of the same circuit, each
holding spec/trim_step/<corner>/ (the three corners) and spec/flip/tt_sample_<k>/
(the same seeds): OLD made by the commit before R34's search (bisection from a
prediction, latchsim.balance_near), NEW by this one (latchsim.balance_secant).
Writes the markdown record (a generated file: rerun this script, do not edit
it) with, per corner and latch, each trim_step anchor's balance by both
searches, the difference against the old search's bracket, the figures of
the rows and the firings spent; per flip seed, the offset and flip code by
both; and, from the old run's full 256-code DC tables, what the new bench's
66-code DC shape changes in the figures. Exits non-zero on a missing or
garbled run folder.
"""
import argparse
import glob
import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import latchsim as L  # noqa: E402
import trim_step as T  # noqa: E402

CORNERS = ("tt", "slow_cold", "fast_hot")
LATCHES = ("nand", "nor")
ROWS = ("step_sigma", "dnl_min", "step_max_lsb", "tdc_worst", "tdc_m1_0", "tdc_m65_m64",
        "tdc_63_64")


class CompareError(Exception):
    pass


def figures(path):
    """{name: value} of a command bench's log ("name = number" lines)."""
    try:
        with open(path) as f:
            text = f.read()
    except OSError as e:
        raise CompareError("no bench log %s (%s)" % (path, e))
    out = {m.group(1): float(m.group(2))
           for m in re.finditer(r"^(\w+) = ([-+0-9.eE]+)$", text, re.M)}
    if not out:
        raise CompareError("%s has no figures" % path)
    return out


def code_of(name):
    return -int(name[1:]) if name.startswith("m") else int(name)


def anchors(fig, latch):
    out = {code_of(k[len(latch) + 5:-3]): v for k, v in fig.items()
           if k.startswith(latch + "_bal_") and k.endswith("_na") and k != latch + "_bal_tol_na"}
    if not out:
        raise CompareError("no %s anchors" % latch)
    return out


def need(fig, name):
    if name not in fig:
        raise CompareError("figure %s missing" % name)
    return fig[name]


def full_dc_table(run, corner, latch):
    """The old run's 256-code DC shape from its saddle log: every joined .op's
    i(vsh) after the noise's, in code order -128..127 (trim_step's order)."""
    path = os.path.join(run, "spec", "trim_step", corner, "latchsim", "saddle_%s_ns.log" % latch)
    try:
        with open(path) as f:
            text = f.read()
    except OSError as e:
        raise CompareError("no saddle log %s (%s)" % (path, e))
    vals = [float(x) for x in re.findall(r"^i\(vsh\) = (\S+)", text, re.M)]
    if len(vals) != 257:
        raise CompareError("%s: %d joined .op values, expected 257 (the noise's and 256 codes)"
                           % (path, len(vals)))
    return {c: 2.0 * v for c, v in zip(range(L.CODE_MIN, L.CODE_MAX + 1), vals[1:])}


def shape_figures(shape, bal):
    lsb, dnl, smax = T.dnl_table(T.pwl_transfer(shape, bal))
    _, worst = T.tdc_ratios(shape, bal)
    return min(dnl.values()), smax, worst


def trim_step_section(old, new):
    lines = ["## trim_step: anchors at three corners", ""]
    for corner in CORNERS:
        fo = figures(os.path.join(old, "spec", "trim_step", corner, "command.log"))
        fn = figures(os.path.join(new, "spec", "trim_step", corner, "command.log"))
        for latch in LATCHES:
            ao, an = anchors(fo, latch), anchors(fn, latch)
            if sorted(ao) != sorted(an):
                raise CompareError("%s %s: anchor codes differ" % (corner, latch))
            tol_o = need(fo, latch + "_bal_tol_na")
            tol_n = need(fn, latch + "_bal_tol_na")
            lines += ["### %s, latch_%s" % (corner, latch), "",
                      "| code | old search (nA) | new search (nA) | new - old (nA) | in old brackets |",
                      "|---|---|---|---|---|"]
            for c in sorted(ao):
                d = an[c] - ao[c]
                lines.append("| %d | %.3f | %.3f | %+.3f | %.1f |" % (c, ao[c], an[c], d, abs(d) / tol_o))
            tdc = fn.get(latch + "_tdc_bal_tol_na")
            tdc_text = ("; the tdc pairs' codes %.3f nA (1/96)" % tdc) if tdc is not None else ""
            lines += ["", "Brackets: old %.3f nA (1/12 of the -1/0 step), new %.3f nA (1/24%s). "
                      "Firings: old %d, new %d." % (tol_o, tol_n, tdc_text, need(fo, latch + "_firings"),
                                                     need(fn, latch + "_firings")), "",
                      "| figure | old | new |", "|---|---|---|"]
            for r in ROWS:
                lines.append("| %s_%s | %.4f | %.4f |" % (latch, r, need(fo, latch + "_" + r),
                                                         need(fn, latch + "_" + r)))
            lines.append("")
    return lines


def dc_section(old):
    lines = ["## The DC shape at 66 codes against all 256", "",
             "From the old run's full tables (its anchors kept), the figures with the DC "
             "shape solved at every code and at the new bench's 66 codes (every 8th, "
             "-16..15, the anchors), linear between them.", "",
             "| corner | latch | DNL min, 256 / 66 | largest step, 256 / 66 | tdc worst, 256 / 66 |",
             "|---|---|---|---|---|"]
    for corner in CORNERS:
        fo = figures(os.path.join(old, "spec", "trim_step", corner, "command.log"))
        for latch in LATCHES:
            full = full_dc_table(old, corner, latch)
            bal = {c: v * 1e-9 for c, v in anchors(fo, latch).items()}
            sub = {c: full[c] for c in T.dc_codes(sorted(bal))}
            a = shape_figures(full, bal)
            b = shape_figures(T.interpolate_shape(sub), bal)
            lines.append("| %s | %s | %.4f / %.4f | %.4f / %.4f | %.4f / %.4f |" %
                         (corner, latch, a[0], b[0], a[1], b[1], a[2], b[2]))
    return lines + [""]


def flip_section(old, new):
    lines = ["## flip: seeds at tt", "",
             "| seed | latch | offset old / new (nA) | new - old (nA) | flip code old / new | "
             "offset transients old / new |", "|---|---|---|---|---|---|"]
    seeds = sorted(int(re.search(r"_(\d+)$", p).group(1))
                   for p in glob.glob(os.path.join(old, "spec", "flip", "tt_sample_*")))
    if not seeds:
        raise CompareError("no flip seeds in %s" % old)
    tot = {"old": 0, "new": 0}
    for k in seeds:
        fo = figures(os.path.join(old, "spec", "flip", "tt_sample_%d" % k, "command.log"))
        fn = figures(os.path.join(new, "spec", "flip", "tt_sample_%d" % k, "command.log"))
        for latch in LATCHES:
            oo, on = need(fo, latch + "_offset_na"), need(fn, latch + "_offset_na")
            to, tn = need(fo, latch + "_offset_transients"), need(fn, latch + "_offset_transients")
            tot["old"] += to
            tot["new"] += tn
            lines.append("| %d | %s | %.2f / %.2f | %+.2f | %d / %d | %d / %d |" % (
                k, latch, oo, on, on - oo, need(fo, latch + "_flip_code"),
                need(fn, latch + "_flip_code"), to, tn))
    lines += ["", "Offset transients in all: old %d, new %d (%d seeds, both latches)." %
              (tot["old"], tot["new"], len(seeds)), ""]
    return lines


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("old")
    ap.add_argument("new")
    ap.add_argument("--out", default=os.path.join(os.path.dirname(HERE), "docs",
                                                  "search-comparison.md"))
    ap.add_argument("--note", default="", help="a line naming the runs (commits, date)")
    args = ap.parse_args(argv)
    try:
        body = (trim_step_section(args.old, args.new) + dc_section(args.old) +
                flip_section(args.old, args.new))
    except (CompareError, L.LatchsimError) as e:
        print("compare_search: %s" % e, file=sys.stderr)
        return 1
    head = ["# Balance searches compared: bisection (old) and secant with final decisions (new)",
            "", "Generated by tools/compare_search.py: rerun it, do not edit. Outside CI, once "
            "(design review R34). Both searches on the same circuit (the drawn core "
            "extracted, trim_bank with bh held at VVDD), schematic of the other blocks.",
            "", args.note, ""]
    with open(args.out, "w") as f:
        f.write("\n".join(head + body))
    print("wrote %s" % args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
