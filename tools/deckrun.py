"""Runs a plain deck whose device probes name schematic devices on the netlist
under test, schematic or extracted, then its measurement script.

    command = "python3 tools/deckrun.py benches/power.sp tools/meas/power.py"

An extraction numbers its devices anew, so a deck that saves
@n.xdut.xlnand.xmprx.nsg13_lv_pmos[ids] can't run on it as written. In
$SIGNOFF_DIR this writes the deck with
  - '.include cells/aurbit.spice' replaced by copies of $SIGNOFF_HEADER and
    $SIGNOFF_NETLIST, then cells/aurbit.spice (ngspice keeps the first
    definition of a subcircuit, so the netlist's cells stand);
  - '.include sg13g2_stdcell.spice' by the kit's file;
  - each device vector @n.PATH.DEV.nMODEL[ids] by the vectors of the devices
    that stand for DEV (tools/probes.py), PATH's subcircuits read from the
    deck's and cells/aurbit.spice's instance lines;
and probes.json, each probe's vectors, for the script. Then
ngspice (one thread) and the script, whose output is the bench's figures. Any
ngspice failure, probe not found or script error exits non-zero.
"""
import json
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import latchsim as L  # noqa: E402
import probes  # noqa: E402

PROBE = re.compile(r"@n\.([a-z0-9_.]+)\.(x[a-z0-9_]+)\.n(sg13_[a-z]+_[np]mos)\[ids\]", re.I)
STDCELL = os.path.join("ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")


def instances(text):
    """{(parent subckt or '', instance): subckt} from X lines ('' is the deck's top level)."""
    out, parent = {}, ""
    for s in probes.lines(text):
        tok = s.split()
        head = tok[0].lower()
        if head == ".subckt":
            parent = tok[1].lower()
        elif head == ".ends":
            parent = ""
        elif head.startswith("x"):
            pos = [t for t in tok if "=" not in t]
            out[(parent, head)] = pos[-1].lower()
    return out


def resolve(deck, netlist, root=ROOT):
    """The deck with its device probes resolved, and {probe: [(vector, sign)]}."""
    with open(os.path.join(root, "cells", "aurbit.spice")) as f:
        inst = instances(deck + "\n" + f.read())
    found = {}

    def one(m):
        key = m.group(0).lower()
        if key not in found:
            parent = ""
            for name in m.group(1).lower().split("."):
                if (parent, name) not in inst:
                    raise probes.ProbeError("%s: no instance %s in %s" % (key, name, parent or "the deck"))
                parent = inst[(parent, name)]
            with open(os.path.join(root, "cells", parent + ".spice")) as f:
                sch = f.read()
            devs = probes.find(netlist, sch, parent, m.group(2))
            found[key] = [("@n.%s.%s.n%s[ids]" % (m.group(1).lower(), d, m.group(3).lower()), s)
                          for d, s in devs]
        return " ".join(v for v, _ in found[key])
    return PROBE.sub(one, deck), found


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    deck_path, post = argv[1], argv[2]
    try:
        env = L.signoff_env()
        folder = env["dir"]
        for src, dst in ((env["header"], L.HEADER_COPY), (env["netlist"], L.NETLIST_COPY)):
            with open(src) as f, open(os.path.join(folder, dst), "w") as g:
                g.write(f.read())
        L.write_spiceinit(folder)
        with open(os.path.join(ROOT, deck_path)) as f:
            deck = f.read()
        with open(env["netlist"]) as f:
            netlist = f.read()
        deck, found = resolve(deck, netlist)
        kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), STDCELL)
        for old, new in ((".include cells/aurbit.spice", ".include %s\n.include %s\n.include %s" % (
                L.HEADER_COPY, L.NETLIST_COPY, os.path.join(ROOT, "cells", "aurbit.spice"))),
                         (".include sg13g2_stdcell.spice", ".include %s" % kit)):
            if old not in deck:
                raise L.LatchsimError("%s has no line %r" % (deck_path, old))
            deck = deck.replace(old, new)
    except (L.LatchsimError, probes.ProbeError, OSError) as e:
        print("deckrun: %s" % e, file=sys.stderr)
        return 1
    name = os.path.splitext(os.path.basename(deck_path))[0]
    with open(os.path.join(folder, name + ".sp"), "w") as f:
        f.write(deck)
    with open(os.path.join(folder, "probes.json"), "w") as f:
        json.dump(found, f, indent=1)
    p = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, name + ".log"), "w") as f:
        f.write(p.stdout + p.stderr)
    bad = L.ngspice_problems(p.stdout + p.stderr)
    if p.returncode != 0 or bad:
        print("deckrun: ngspice on %s: exit %d, %s (see %s.log)" % (
            deck_path, p.returncode, ", ".join(bad) or "no message", name), file=sys.stderr)
        return 1
    q = subprocess.run([sys.executable, os.path.join(ROOT, post)], cwd=ROOT,
                       env=dict(os.environ, SIGNOFF_DIR=folder))
    return q.returncode


if __name__ == "__main__":
    sys.exit(main(sys.argv))
