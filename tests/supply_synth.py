"""Synthetic ngspice wrdata files with known answers for the supply benches' scripts.

Piecewise-linear waves sampled on a uniform grid whose points include every
corner of every wave, so trapezoid integrals of them are exact.
"""
VDD = 1.2
VVDD = 1.19
PERIOD = 100e-9
T_RISE0 = 20e-9          # CLK rises at T_RISE0 + k * PERIOD, falls 50 ns later
EDGE = 0.2e-9
DT = 0.05e-9
CKC_DELAY = 0.3e-9       # clkbuf: CKC, then CKL later
CKL_DELAY = 0.6e-9


def grid(t_end):
    n = int(round(t_end / DT))
    return [k * DT for k in range(n + 1)]


def ramp(x):
    return 0.0 if x <= 0 else 1.0 if x >= 1 else x


def square(t, delay=0.0, high=VDD, t_end=None):
    """Clock of PERIOD with linear EDGE edges, rising at T_RISE0 + delay + k*PERIOD."""
    u = (t - T_RISE0 - delay) % PERIOD if t >= T_RISE0 + delay else None
    if u is None:
        return 0.0
    if u < EDGE:
        return high * u / EDGE
    if u < PERIOD / 2:
        return high
    if u < PERIOD / 2 + EDGE:
        return high * (1 - (u - PERIOD / 2) / EDGE)
    return 0.0


def edge_times(t_end, delay=0.0):
    """(rise, fall) times of the clock, at their 50 % points."""
    out = []
    k = 0
    while T_RISE0 + k * PERIOD < t_end:
        r = T_RISE0 + delay + k * PERIOD + EDGE / 2
        out.append((r, r + PERIOD / 2))
        k += 1
    return out


def write(path, names, cols):
    with open(path, "w") as f:
        f.write(" ".join(f"{n:<18}" for n in names) + "\n")
        for row in zip(*cols):
            f.write(" ".join(f"{v: .10e}" for v in row) + "\n")


def run_post(main, folder, monkeypatch, vdd=None):
    """Run a post script's main() on a folder; (exit code, {figure: value}, text)."""
    import io
    from contextlib import redirect_stdout
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    if vdd is not None:
        monkeypatch.setenv("SIGNOFF_VDD", str(vdd))
    out = io.StringIO()
    with redirect_stdout(out):
        rc = main()
    figs = {}
    for ln in out.getvalue().splitlines():
        parts = ln.split(" = ")
        if len(parts) == 2 and " " not in parts[0]:
            figs[parts[0]] = float(parts[1])
    return rc, figs, out.getvalue()
