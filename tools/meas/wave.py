"""Waveforms from ngspice `wrdata` (with wr_singlescale and wr_vecnames).

A file is a header row of vector names, then rows of numbers, time first.
Anything else is an error: a figure must never come from a half-read file.
"""
import bisect


class WaveError(Exception):
    """A waveform file that is missing, garbled or lacks a vector."""


def read(path):
    """Return {name: list of floats}, names lower-case, 'time' first."""
    try:
        with open(path) as f:
            lines = [ln for ln in f.read().splitlines() if ln.strip()]
    except OSError as e:
        raise WaveError(f"cannot read waveform file {path}: {e.strerror}") from None
    if len(lines) < 3:
        raise WaveError(f"{path}: fewer than two samples")
    names = [n.lower() for n in lines[0].split()]
    if names[0] != "time":
        raise WaveError(f"{path}: first column is {names[0]!r}, not time")
    cols = {n: [] for n in names}
    for k, ln in enumerate(lines[1:], start=2):
        parts = ln.split()
        if len(parts) != len(names):
            raise WaveError(f"{path}:{k}: {len(parts)} columns, header has {len(names)}")
        try:
            vals = [float(p) for p in parts]
        except ValueError:
            raise WaveError(f"{path}:{k}: not a number in {ln!r}") from None
        for n, v in zip(names, vals):
            cols[n].append(v)
    t = cols["time"]
    if any(b <= a for a, b in zip(t, t[1:])):
        raise WaveError(f"{path}: time does not increase")
    return cols


def need(waves, *names):
    """The named vectors, or a clear error naming the one that is missing."""
    out = []
    for n in names:
        if n.lower() not in waves:
            raise WaveError(f"vector {n} is not in the waveform (have: {', '.join(waves)})")
        out.append(waves[n.lower()])
    return out


def at(t, v, time):
    """v linearly interpolated at `time` (must lie inside the record)."""
    if not t[0] <= time <= t[-1]:
        raise WaveError(f"time {time:.4g} s is outside the record {t[0]:.4g}..{t[-1]:.4g} s")
    i = bisect.bisect_right(t, time)
    if i >= len(t):
        return v[-1]
    t0, t1, v0, v1 = t[i - 1], t[i], v[i - 1], v[i]
    return v0 + (v1 - v0) * (time - t0) / (t1 - t0)


def crossings(t, v, level, rising):
    """Times where v crosses `level` upwards (rising=True) or downwards."""
    out = []
    for i in range(1, len(t)):
        a, b = v[i - 1] - level, v[i] - level
        if (rising and a < 0 <= b) or (not rising and a > 0 >= b):
            out.append(t[i - 1] + (t[i] - t[i - 1]) * a / (a - b))
    return out
