"""An extraction with its parallel devices merged, as LVS merges them.

    python3 tools/reduce.py IN.spice OUT.spice

Magic's extraction of trim_bank draws each of its 1u/5u units as a device of
its own (m = 64 becomes 64 devices), and ngspice then spends most of a firing
on 400 devices that carry static currents: about 5 s a firing against 1 s,
too slow for the flip and trim_step benches. Here each group of MOS devices
with the same model, W, L, gate, bulk and pair of diffusion nets becomes one
device with m = N whose junctions (as, ad, ps, pd) are the group's means, a
device turned round counted in the group's orientation; so the group's
junction area and perimeter add up to the extraction's. Capacitors and every
other line stay as Magic wrote them. The result is written for signoff's
`extracted` key (its LVS holds it to the schematic and checks its capacitance
against Magic's). Prints the devices before and after.
"""
import re
import sys

JUNCTION = ("as", "ad", "ps", "pd")


def number(text):
    m = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?", text.strip().lower())
    if not m:
        raise ValueError("not a number: %r" % text)
    scale = {"meg": 1e6, "t": 1e12, "g": 1e9, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
             "p": 1e-12, "f": 1e-15, "a": 1e-18}
    return float(m.group(1)) * scale.get(m.group(2) or "", 1.0)


def reduce(text):
    """(reduced netlist text, devices before, devices after)."""
    out, groups, order, before = [], {}, [], 0
    lines = text.splitlines()
    joined = []
    for ln in lines:                                   # join '+' continuations
        if ln.startswith("+") and joined:
            joined[-1] += " " + ln[1:].strip()
        else:
            joined.append(ln)
    for ln in joined:
        tok = ln.split()
        if tok and tok[0][0] in "xX" and len(tok) > 5 and "mos" in tok[5].lower():
            before += 1
            name, d, g, s, b, model = tok[:6]
            params = dict(t.split("=", 1) for t in tok[6:])
            if "m" in params and number(params["m"]) != 1:
                raise ValueError("%s already has m=%s" % (name, params["m"]))
            key = (model, params.get("w"), params.get("l"), g, b, frozenset((d, s)),
                   tuple(sorted((k, v) for k, v in params.items() if k not in JUNCTION)))
            if key not in groups:
                groups[key] = {"name": name, "d": d, "s": s, "rest": params, "n": 0,
                               "sum": dict.fromkeys(JUNCTION, 0.0)}
                order.append(key)
                out.append(key)
            grp = groups[key]
            turned = (d, s) != (grp["d"], grp["s"])
            for k in JUNCTION:
                src = {"as": "ad", "ad": "as", "ps": "pd", "pd": "ps"}[k] if turned else k
                grp["sum"][k] += number(params.get(src, "0"))
            grp["n"] += 1
        else:
            out.append(ln)
    text_out = []
    for item in out:
        if isinstance(item, str):
            text_out.append(item)
            continue
        grp = groups[item]
        model, g, b = item[0], item[3], item[4]
        params = dict(grp["rest"])
        for k in JUNCTION:
            mean = grp["sum"][k] / grp["n"]
            params[k] = "%.6gp" % (mean * 1e12) if k in ("as", "ad") else "%.6gu" % (mean * 1e6)
        fields = " ".join("%s=%s" % kv for kv in params.items())
        m = " m=%d" % grp["n"] if grp["n"] > 1 else ""
        text_out.append("%s %s %s %s %s %s %s%s" % (grp["name"], grp["d"], g, grp["s"], b, model, fields, m))
    return "\n".join(text_out) + "\n", before, len(order)


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as f:
            text, before, after = reduce(f.read())
    except (OSError, ValueError) as e:
        print("reduce: %s" % e, file=sys.stderr)
        return 1
    with open(argv[2], "w") as f:
        f.write("* %s: parallel devices merged by tools/reduce.py (generated, not committed)\n" % argv[1])
        f.write(text)
    print("%s: %d devices, %d after merging parallel ones" % (argv[2], before, after))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
