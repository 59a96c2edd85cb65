"""The crossings: each block's shortest bench at the two corners where supply
and temperature pull against the process, outside CI (architecture,
Verification plan; `make crossings`).

    python3 tools/crossings.py [--jobs N] [--out build/crossings] [--md docs/crossings.md]

Corners (signoff/crossings.toml, which adds them to the macro's configuration):
  slow_cold_hv  ss, -20 C, 1.32 V, resistors and MIM at bcs (fast passives)
  fast_hot_lv   ff,  85 C, 1.08 V, resistors and MIM at wcs (slow passives)
so the kit's passives sit at the opposite corner from the transistors.

Each run is `signoff sim signoff/crossings.toml BENCH --corner C`, its output
kept in OUT/BENCH-C.log. signoff judges every row that names no corners (or
names this one); its "row ..." lines are taken as they are. A row that the
specification restricts to other corners is not judged by signoff here: its
figure is written beside its limit and marked "not judged". A run that fails
(non-zero exit, no figure line) is written as a failure, and the command exits
non-zero after writing the table.
"""
import argparse
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

CONFIG = "signoff/crossings.toml"
CORNERS = ["slow_cold_hv", "fast_hot_lv"]
# bench: the blocks whose shortest bench it is (each block once)
BENCHES = {
    "header": "header",
    "capture_block": "clkbuf, capture_ddr, iso",
    "memory": "trim_decode, trim_bank (with both latches)",
    "decision": "latch_nand, latch_nor",
    "startup": "bias",
    "macro": "the whole macro (function)",
}
ROW = re.compile(r"^row (\S+), (met|missed|not measured)[^:]*: (.*?)(?: at (\S+))?$")


def rows_by_figure(root):
    """figure -> [(row name, min, max, unit, corners)] from the macro's configuration and its limits."""
    out = {}
    for f in ("signoff/aurbit.limits.toml", "signoff/aurbit.toml"):
        with open(root / f, "rb") as fh:
            for s in tomllib.load(fh).get("spec", []):
                out.setdefault(s["figure"], []).append(
                    (s["name"], s.get("min"), s.get("max"), s.get("unit", ""), s.get("corners")))
    return out


def run(root, out, bench, corner):
    """One `signoff sim`, its output kept in OUT/BENCH-CORNER.log."""
    cmd = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", str(out / f"{bench}-{corner}")]
    p = subprocess.run(cmd, cwd=root, capture_output=True, text=True)
    (out / f"{bench}-{corner}.log").write_text(
        " ".join(cmd) + "\n" + p.stdout + p.stderr + f"exit {p.returncode}\n")


def read(out, bench, corner):
    """(ok, exit, figures, judged rows) of one run's log; None if it was not run."""
    log = out / f"{bench}-{corner}.log"
    if not log.exists():
        return None
    text = log.read_text().splitlines()
    rc = int(text[-1].split()[1]) if text and text[-1].startswith("exit ") else -1
    figs, judged = {}, []
    for line in text:
        if line.startswith(f"{bench} {corner}:"):
            for item in line.split(":", 1)[1].split(","):
                if "=" in item:
                    k, v = item.split("=", 1)
                    figs[k.strip()] = v.strip()
        m = ROW.match(line.strip())
        if m:
            judged.append((m.group(1), m.group(2), m.group(3)))
    ok = rc == 0 and bool(figs) and all(v != "not measured" for _, v, _ in judged)
    return ok, rc, figs, judged


def limit_text(lo, hi, unit):
    if lo is not None and hi is not None:
        return f"{lo} to {hi} {unit}".strip()
    return (f"at least {lo} {unit}" if lo is not None else f"at most {hi} {unit}").strip()


def main(argv):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--out", default="build/crossings")
    ap.add_argument("--md", default="docs/crossings.md")
    ap.add_argument("--bench", action="append",
                    help="run only these benches (default: all); the table is made from every log in OUT")
    a = ap.parse_args(argv)
    root = Path(__file__).resolve().parent.parent
    out = root / a.out
    out.mkdir(parents=True, exist_ok=True)
    benches = a.bench or list(BENCHES)
    for b in benches:
        if b not in BENCHES:
            sys.exit(f"crossings: unknown bench {b}")
    spec = rows_by_figure(root)
    jobs = [(b, c) for b in benches for c in CORNERS]
    with ThreadPoolExecutor(a.jobs) as ex:
        list(ex.map(lambda j: run(root, out, *j), jobs))

    lines, failed, missed, runs = [], 0, 0, 0
    for bench in BENCHES:
        for corner in CORNERS:
            r = read(out, bench, corner)
            if r is None:
                failed += 1
                lines.append(f"| {bench} | {BENCHES[bench]} | {corner} | not run | | failed |")
                continue
            runs += 1
            ok, rc, figs, judged = r
            if not ok:
                failed += 1
                why = "no figure line" if not figs else "a row not measured" if rc == 0 else "figures printed"
                lines.append(f"| {bench} | {BENCHES[bench]} | {corner} | run failed (exit {rc}, {why}); "
                             f"log {a.out}/{bench}-{corner}.log | | failed |")
            lines += table_rows(bench, corner, figs, judged, spec)
            missed += sum(v == "missed" for _, v, _ in judged)
    head = HEAD + [f"Runs: {runs}, failed or not run: {failed}, rows missed: {missed}.", "",
                   "| bench | blocks | corner | row | figure (limit) | verdict |", "|---|---|---|---|---|---|"]
    (root / a.md).write_text("\n".join(head + lines) + "\n")
    print("\n".join(head + lines))
    return 1 if failed else 0


def table_rows(bench, corner, figs, judged, spec):
    """signoff's verdicts, then the figures of rows that it did not judge at this corner."""
    lines, seen = [], set()
    for name, verdict, text in judged:
        seen.add(name)
        lines.append(f"| {bench} | {BENCHES[bench]} | {corner} | {name} | {text} | {verdict} |")
    for fig, val in figs.items():
        for name, lo, hi, unit, corners in spec.get(f"{bench}.{fig}", []):
            if name in seen:
                continue
            where = ", ".join(corners) if corners else "every corner"
            lines.append(f"| {bench} | {BENCHES[bench]} | {corner} | {name} | {val} {unit} "
                         f"({limit_text(lo, hi, unit)}) | not judged (the row names {where}) |")
            seen.add(name)
    return lines


HEAD = ["# Crossings", "",
        "Generated by `make crossings` (tools/crossings.py); do not edit by hand. Outside CI.",
        "Each block's shortest bench, the drawn blocks extracted as signoff/aurbit.toml configures them, at the two crossing",
        "corners of signoff/crossings.toml: slow_cold_hv (ss, -20 C, 1.32 V, passives bcs) and",
        "fast_hot_lv (ff, 85 C, 1.08 V, passives wcs). Verdicts are signoff's own (`signoff sim`);",
        "a row the specification holds at other corners only is shown beside its limit, not judged.",
        ""]


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
