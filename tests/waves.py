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


# Slow dips: up to 1.8 V by 20 us and held to 60 us; each dip then falls for
# 50 us, stays 20 us at its floor, climbs for 50 us and holds for 40 us.
DIP_FIRST = 60 * US
DIP_PERIOD = 160 * US


def dip_down(number, floor, volts):
    """Time at which dip `number` (from 0) passes `volts` on its way down."""
    return DIP_FIRST + number * DIP_PERIOD + (1.8 - volts) / (1.8 - floor) * 50 * US


def dip_up(number, floor, volts):
    """Time at which dip `number` passes `volts` on its climb."""
    return DIP_FIRST + number * DIP_PERIOD + 70 * US + (volts - floor) / (1.8 - floor) * 50 * US


def dips(floors=(0.40, 0.45), falls=(0.42, None), resets=None):
    """(supply, rst, en) of slow dips to `floors`.

    Reset pulses from 7.0 us to 7.6 us and enable rises at 7.5 us on the
    first ramp. Enable falls on dip k's way down where the supply is at
    falls[k] (None: it stays high) and rises where the climb passes 0.6 V,
    after a reset pulse from 0.5 V to 0.7 V in the dips listed in `resets`
    (by default every dip in which enable fell).
    """
    supply = [(0, 0.0), (20 * US, 1.8)]
    rst, en = [(7.0 * US, 7.6 * US)], []
    rise = 7.5 * US
    for k, (floor, fall) in enumerate(zip(floors, falls)):
        base = DIP_FIRST + k * DIP_PERIOD
        supply += [(base, 1.8), (base + 50 * US, floor), (base + 70 * US, floor), (base + 120 * US, 1.8)]
        if fall is None:
            continue
        en.append((rise, dip_down(k, floor, fall)))
        rise = dip_up(k, floor, 0.6)
        if resets is None or k in resets:
            rst.append((dip_up(k, floor, 0.5), dip_up(k, floor, 0.7)))
    en.append((rise, None))
    supply.append((DIP_FIRST + len(floors) * DIP_PERIOD, 1.8))
    return supply, rst, en


# Fast dips to 0.15 V: up to 1.8 V by 20 us and held to 60 us; each dip has
# 0.5 us edges and its own time at the floor, then 30 us at 1.8 V.
FAST_WIDTHS = (2 * US, 5 * US, 10 * US, 20 * US)


def fast_starts(widths=FAST_WIDTHS):
    starts, at = [], 60 * US
    for width in widths:
        starts.append(at)
        at += width + 31 * US
    return starts, at


def fastdips(widths=FAST_WIDTHS, kept=(), unreset=()):
    """(supply, rst, en) of fast dips to 0.15 V.

    Reset pulses from 7.0 us to 7.6 us and enable rises at 7.5 us on the
    first ramp. On each dip enable falls 0.25 us into the down edge (at
    0.975 V) and, 0.3 us after the supply is back at 1.8 V, rises within a
    reset pulse that began 0.1 us earlier. In the dips listed in `kept`
    enable stays high throughout instead; in those in `unreset` it falls
    and rises as usual with no reset pulse.
    """
    starts, stop = fast_starts(widths)
    supply = [(0, 0.0), (20 * US, 1.8)]
    rst, en = [(7.0 * US, 7.6 * US)], []
    rise = 7.5 * US
    for k, (start, width) in enumerate(zip(starts, widths)):
        supply += [(start, 1.8), (start + 0.5 * US, 0.15), (start + 0.5 * US + width, 0.15),
                   (start + 1.0 * US + width, 1.8)]
        if k in kept:
            continue
        back = start + 1.0 * US + width
        en.append((rise, start + 0.25 * US))
        rise = back + 0.3 * US
        if k not in unreset:
            rst.append((back + 0.2 * US, back + 0.35 * US))
    en.append((rise, None))
    supply.append((stop, 1.8))
    return supply, rst, en
