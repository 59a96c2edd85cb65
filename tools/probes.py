"""Device current probes that hold on the schematic and on an extraction.

An extracted netlist numbers its devices anew (X0, X1, ...), may turn a device's
source and drain round, and draws one schematic device as several fingers or
units (m = 16 as sixteen devices). So a bench that reads a device's current,
@n.xl.xmpda.nsg13_lv_nmos[ids], names the schematic device, and find() returns
the devices of the netlist that stand for it: same model, same length, same gate
and bulk nets, the same two source/drain nets, and widths that add up to the
schematic's W x m (within 1 %, as LVS compares them). Their [ids] are added as
they are: the kit's PSP model gives a device's ids the same sign whichever of
its two diffusions the netlist names first (ngspice .op, sg13_lv_pmos 1u/5u
diode at 100 nA: 5.0e-08 A both ways round), so a device turned round by the
extraction needs no sign of its own. A device that can't be found, or whose
widths don't add up, is an error, never a zero.

    python3 tools/probes.py NETLIST SCHEMATIC SUBCKT DEVICE PATH
prints the ngspice expression of DEVICE's drain current inside instance PATH.
"""
import re
import sys

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
         "p": 1e-12, "f": 1e-15, "a": 1e-18}
MOS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")


class ProbeError(Exception):
    pass


def number(text):
    m = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", text.strip().lower())
    if not m:
        raise ProbeError("not a number: %r" % text)
    return float(m.group(1)) * SCALE.get(m.group(2) or "", 1.0)


def lines(text):
    """The netlist's lines with '+' continuations joined and comments dropped."""
    out = []
    for raw in text.splitlines():
        s = raw.split(";")[0].rstrip()
        if not s.strip() or s.lstrip().startswith("*"):
            continue
        if s.lstrip().startswith("+") and out:
            out[-1] += " " + s.lstrip()[1:]
        else:
            out.append(s.strip())
    return out


def mos_devices(text, subckt):
    """{name: (d, g, s, b, model, w, l, m)} of the MOS devices in subckt, names and nets lower case."""
    inside, found, devs = False, False, {}
    for s in lines(text):
        tok = s.split()
        head = tok[0].lower()
        if head == ".subckt":
            inside = tok[1].lower() == subckt.lower()
            found |= inside
            continue
        if head == ".ends":
            inside = False
            continue
        if not inside or not head.startswith("x"):
            continue
        pos = [t for t in tok if "=" not in t]
        params = dict(t.lower().split("=", 1) for t in tok if "=" in t)
        if len(pos) < 6 or pos[5].lower() not in MOS:
            continue
        d, g, src, b = (n.lower() for n in pos[1:5])
        devs[head] = (d, g, src, b, pos[5].lower(), number(params.get("w", "0")),
                      number(params.get("l", "0")), number(params.get("m", "1")))
    if not found:
        raise ProbeError("no subcircuit %s in the netlist" % subckt)
    return devs


def find(netlist, schematic, subckt, device):
    """[(name, 1)] of the netlist's devices that stand for the schematic's device (the 1 is
    each one's weight in the sum)."""
    device = device.lower()
    ref = mos_devices(schematic, subckt).get(device)
    if ref is None:
        raise ProbeError("no device %s in the schematic of %s" % (device, subckt))
    d, g, s, b, model, w, l, m = ref
    devs = mos_devices(netlist, subckt)
    if device in devs and devs[device][:5] == ref[:5]:
        return [(device, 1)]                       # the schematic itself
    out, width = [], 0.0
    for name, (d2, g2, s2, b2, model2, w2, l2, m2) in sorted(devs.items()):
        if model2 != model or g2 != g or b2 != b or abs(l2 - l) > 0.01 * l or {d2, s2} != {d, s}:
            continue
        out.append((name, 1))
        width += w2 * m2
    if not out:
        raise ProbeError("%s.%s: no device of the netlist has its nets (%s %s %s %s, %s, L %g)"
                         % (subckt, device, d, g, s, b, model, l))
    if abs(width - w * m) > 0.01 * w * m:
        raise ProbeError("%s.%s: the devices on its nets add up to W %.4g um, the schematic's %.4g um"
                         % (subckt, device, width * 1e6, w * m * 1e6))
    return out


def current(netlist, schematic, subckt, device, path):
    """ngspice expression of the schematic device's drain current in instance path (e.g. 'xl')."""
    found = find(netlist, schematic, subckt, device)
    model = mos_devices(schematic, subckt)[device.lower()][4]
    terms = ["%s@n.%s.%s.n%s[ids]" % ("+" if sign > 0 else "-", path, name, model)
             for name, sign in found]
    return "(" + " ".join(terms).lstrip("+") + ")"


def vectors(expr):
    """The device vectors of an expression of current(), for .save."""
    return re.findall(r"@n\.[^\s\])]+\[ids\]", expr)


def main(argv):
    if len(argv) != 6:
        print(__doc__, file=sys.stderr)
        return 2
    netlist, schematic = (open(p).read() for p in argv[1:3])
    try:
        print(current(netlist, schematic, argv[3], argv[4], argv[5]))
    except ProbeError as e:
        print("probes: %s" % e, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
