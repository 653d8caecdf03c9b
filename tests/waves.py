"""Piecewise-linear test waveforms, sampled and written the way wrdata writes them."""

from thorac.measure import Trace

MS = 1e-3
US = 1e-6

# logic outputs switch this fast, so the supply barely moves during an edge
EDGE = 1e-9


def interpolate(points, at):
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= at <= t1:
            return v1 if t1 == t0 else v0 + (v1 - v0) * (at - t0) / (t1 - t0)
    return points[0][1] if at < points[0][0] else points[-1][1]


def level(intervals, at):
    """How far, 0 to 1, a signal that is high over `intervals` is switched on."""
    total = 0.0
    for start, stop in intervals:
        total += min(max((at - start) / EDGE, 0.0), 1.0)
        if stop is not None:
            total -= min(max((at - stop) / EDGE, 0.0), 1.0)
    return total


def rows(supply, rst=(), en=(), current=None):
    """Samples (time, vdd, rst, en[, isupply]) at every breakpoint.

    rst and en are lists of (start, stop) stretches at the supply's level,
    stop None for a signal that stays high, start before the supply's first
    point for one that is high from the start. Sampling every breakpoint keeps
    each column linear between samples, so crossings come out exact.
    """
    times = {t for t, _ in supply}
    for intervals in (rst, en):
        for start, stop in intervals:
            times.update((start, start + EDGE))
            if stop is not None:
                times.update((stop, stop + EDGE))
    if current is not None:
        times.update(t for t, _ in current)
    found = []
    for t in sorted(t for t in times if supply[0][0] <= t <= supply[-1][0]):
        vdd = interpolate(supply, t)
        row = [t, vdd, level(rst, t) * vdd, level(en, t) * vdd]
        if current is not None:
            row.append(interpolate(current, t))
        found.append(row)
    return found


def trace(supply, rst=(), en=(), current=None):
    table = rows(supply, rst, en, current)
    names = ["vdd", "rst", "en"] + (["isupply"] if current is not None else [])
    columns = {name: [row[i + 1] for row in table] for i, name in enumerate(names)}
    return Trace([row[0] for row in table], columns)


def write_rows(path, table):
    with open(path, "w") as handle:
        for row in table:
            handle.write(" ".join(f"{row[0]:.9e} {value:.9e}" for value in row[1:]) + "\n")
    return path


def write(path, supply, rst=(), en=(), current=None):
    return write_rows(path, rows(supply, rst, en, current))


def bursts(en_falls=(0.40, 0.30, 0.45), resets=None, extra_rst=(), en=None):
    """(supply, rst, en) of harvester bursts 2 ms long with 2 ms gaps.

    Each burst climbs at 2 V/ms to a 1.8 V peak at 0.9 ms, sinks to 1.0 V at
    2 ms and to 0 V at 3 ms, then rests. Reset pulses from 0.4 V to 0.8 V on
    the climb in the bursts listed in `resets` (all by default). Enable rises
    at 1.0 V and falls in gap k where the supply is at en_falls[k].
    """
    supply, rst, enable = [], list(extra_rst), []
    count = len(en_falls)
    for k, fall in enumerate(en_falls):
        base = 4 * k * MS
        supply += [(base, 0.0), (base + 0.9 * MS, 1.8), (base + 2 * MS, 1.0), (base + 3 * MS, 0.0)]
        if resets is None or k in resets:
            rst.append((base + 0.2 * MS, base + 0.4 * MS))
        enable.append((base + 0.5 * MS, base + (3 - fall) * MS))
    supply.append((4 * count * MS, 0.0))
    return supply, sorted(rst), enable if en is None else en
