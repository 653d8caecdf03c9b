"""Waveform figures of the Thorac benches, read from ngspice wrdata files."""

import argparse
import collections
import math
import os
import sys

# CMOS has no logic levels below this supply, so no edge is judged there
VALID_VDD = 0.2

# the supply level at which enable must already be low in every gap
BROWNOUT_VDD = 0.25


class MeasureError(Exception):
    pass


class Trace:
    def __init__(self, time, columns):
        self.time = time
        self.columns = columns

    def __getitem__(self, name):
        return self.columns[name]


def read_wrdata(path, names):
    """Read a wrdata file whose vectors are `names`, in order."""
    if not os.path.exists(path):
        raise MeasureError(f"{path}: no such file")
    time = []
    columns = {name: [] for name in names}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2 * len(names):
                raise MeasureError(
                    f"{path}:{number}: {len(fields)} fields, expected {2 * len(names)}")
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number: {line.strip()!r}")
            if not all(math.isfinite(value) for value in values):
                raise MeasureError(f"{path}:{number}: NaN or infinite value in the data")
            if time and values[0] < time[-1]:
                raise MeasureError(f"{path}:{number}: time runs backwards")
            time.append(values[0])
            for index, name in enumerate(names):
                columns[name].append(values[2 * index + 1])
    if len(time) < 2:
        raise MeasureError(f"{path}: fewer than two samples")
    return Trace(time, columns)


def edges(trace, name, supply="vdd"):
    """Rises and falls of a signal against half the supply.

    Returns (time, direction, supply) tuples, direction +1 or -1. A sample
    with the supply under VALID_VDD has no level, and the first sample
    after such a stretch sets the level again without an edge.
    """
    time, signal, vdd = trace.time, trace[name], trace[supply]
    found = []
    level = None
    for index in range(len(time)):
        if vdd[index] < VALID_VDD:
            level = None
            continue
        difference = signal[index] - vdd[index] / 2
        now = difference > 0
        if level is not None and now != level:
            before = signal[index - 1] - vdd[index - 1] / 2
            share = before / (before - difference) if before != difference else 1.0
            at = time[index - 1] + share * (time[index] - time[index - 1])
            supply_at = vdd[index - 1] + share * (vdd[index] - vdd[index - 1])
            found.append((at, 1 if now else -1, supply_at))
        level = now
    return found


def level_at(trace, name, at, supply="vdd"):
    """Logic level (True, False) of a signal at a time, or None below VALID_VDD."""
    time = trace.time
    if at < time[0] or at > time[-1]:
        raise MeasureError(f"time {at:g} lies outside the trace")
    index = max(1, next(i for i, t in enumerate(time) if t >= at))
    share = (at - time[index - 1]) / (time[index] - time[index - 1]) if time[index] > time[index - 1] else 1.0

    def value(vector):
        return vector[index - 1] + share * (vector[index] - vector[index - 1])

    vdd = value(trace[supply])
    if vdd < VALID_VDD:
        return None
    return value(trace[name]) > vdd / 2


def crossings(time, vector, threshold):
    """Times at which a vector passes a fixed threshold: (time, direction)."""
    found = []
    for index in range(1, len(time)):
        before, after = vector[index - 1] - threshold, vector[index] - threshold
        if (before < 0) != (after < 0):
            share = before / (before - after)
            found.append((time[index - 1] + share * (time[index] - time[index - 1]),
                          1 if after >= 0 else -1))
    return found


def turn_on(trace):
    """Supply at the first enable rise that follows a reset rise, or None."""
    reset_seen = False
    for at, kind, direction, vdd in _merged(trace):
        if kind == "rst" and direction > 0:
            reset_seen = True
        if kind == "en" and direction > 0 and reset_seen:
            return at, vdd
    return None


def _merged(trace):
    merged = [(at, "rst", direction, vdd) for at, direction, vdd in edges(trace, "rst")]
    merged += [(at, "en", direction, vdd) for at, direction, vdd in edges(trace, "en")]
    return sorted(merged)


def unreset_enables(events):
    """Times of the enable rises in `events` (from _merged) that have no
    reset rise since the previous enable fall or the first event."""
    found = []
    reset_seen = False
    for at, kind, direction, vdd in events:
        if kind == "rst" and direction > 0:
            reset_seen = True
        elif kind == "en" and direction < 0:
            reset_seen = False
        elif kind == "en" and direction > 0:
            if not reset_seen:
                found.append(at)
            reset_seen = False
    return found


def _unreset(at):
    return f"enable rose at {at * 1e6:.2f} us with no reset before it"


def sequence_faults(trace, bursts=()):
    """Breaches of the reset-then-enable sequence; an empty list means it held.

    Every enable rise needs a reset rise since the previous enable fall. For
    each (start, stop, gap_stop) burst, reset must be low and enable high at
    the supply's peak in the burst, and both must be low when the supply
    falls through BROWNOUT_VDD in the gap that follows.
    """
    faults = [_unreset(at) for at in unreset_enables(_merged(trace))]
    for number, (start, stop, gap_stop) in enumerate(bursts, 1):
        peak = burst_peak(trace, start, stop)
        if level_at(trace, "rst", peak) is not False:
            faults.append(f"burst {number}: reset is not low at the peak")
        if level_at(trace, "en", peak) is not True:
            faults.append(f"burst {number}: enable is not high at the peak")
        fall = gap_crossing(trace, stop, gap_stop)
        if level_at(trace, "en", fall) is not False:
            faults.append(f"gap {number}: enable is not low at {BROWNOUT_VDD} V")
        if level_at(trace, "rst", fall) is not False:
            faults.append(f"gap {number}: reset is not low at {BROWNOUT_VDD} V")
    return faults


def burst_peak(trace, start, stop):
    inside = [(v, t) for t, v in zip(trace.time, trace["vdd"]) if start <= t <= stop]
    if not inside:
        raise MeasureError(f"no samples between {start:g} s and {stop:g} s")
    return max(inside)[1]


def gap_crossing(trace, start, stop):
    """Last time the supply falls through BROWNOUT_VDD between start and stop."""
    falls = [t for t, direction in crossings(trace.time, trace["vdd"], BROWNOUT_VDD)
             if direction < 0 and start <= t <= stop]
    if not falls:
        raise MeasureError(
            f"the supply never falls through {BROWNOUT_VDD} V between {start:g} s and {stop:g} s")
    return falls[-1]


def brownout(trace, bursts):
    """Lowest supply at an enable fall; 0 for a gap where enable is still high
    when the supply falls through BROWNOUT_VDD."""
    falls = [vdd for at, direction, vdd in edges(trace, "en") if direction < 0]
    for start, stop, gap_stop in bursts:
        if level_at(trace, "en", gap_crossing(trace, stop, gap_stop)) is not False:
            falls.append(0.0)
    if not falls:
        raise MeasureError("enable never fell")
    return min(falls)


def rearms(trace, bursts):
    """Bursts in which reset rises and then enable rises."""
    count = 0
    for start, stop, gap_stop in bursts:
        reset_seen = False
        for at, kind, direction, vdd in _merged(trace):
            if not start <= at <= stop:
                continue
            if kind == "rst" and direction > 0:
                reset_seen = True
            if kind == "en" and direction > 0 and reset_seen:
                count += 1
                break
    return count


def overlaps(trace):
    """(enable rise, overlap) for every enable rise that has a reset rise since
    the previous enable fall. The overlap runs from the enable rise to the
    fall of the first such reset pulse, so it is negative when reset ended
    first."""
    found = []
    first_reset = None
    merged = _merged(trace)
    for at, kind, direction, vdd in merged:
        if kind == "rst" and direction > 0 and first_reset is None:
            first_reset = at
        elif kind == "en" and direction < 0:
            first_reset = None
        elif kind == "en" and direction > 0 and first_reset is not None:
            fall = next((t for t, k, d, _ in merged if k == "rst" and d < 0 and t > first_reset), None)
            if fall is None:
                raise MeasureError("reset never fell")
            found.append((at, fall - at))
            first_reset = None
    return found


def least_overlap(trace):
    """Smallest overlap in ns of reset with the enable that follows it."""
    found = overlaps(trace)
    if not found:
        raise MeasureError("no enable rise after a reset rise")
    return min(overlap for _, overlap in found) * 1e9


def step_figures(trace, vdd_final, after=None):
    """Enable delay in us (supply at 50 % to enable at 50 %) and the width in
    ns of the reset pulse before the first enable rise. With `after`, the
    first enable rise at or after that time counts, and the reset pulse may
    have begun earlier."""
    merged = _merged(trace)
    first_enable = next((at for at, kind, direction, _ in merged
                         if kind == "en" and direction > 0 and (after is None or at >= after)), None)
    if first_enable is None:
        raise MeasureError("enable never rose")
    rises = [at for at, kind, direction, _ in merged
             if kind == "rst" and direction > 0 and at < first_enable]
    if not rises:
        raise MeasureError("reset did not rise before enable")
    reset_rise = rises[-1]
    reset_fall = next((at for at, kind, direction, _ in merged
                       if kind == "rst" and direction < 0 and at > reset_rise), None)
    if reset_fall is None:
        raise MeasureError("reset never fell")
    supply_half = step_time(trace, vdd_final)
    return (first_enable - supply_half) * 1e6, (reset_fall - reset_rise) * 1e9


def enable_rises(trace):
    """Times at which enable rises through half the supply."""
    return [at for at, direction, _ in edges(trace, "en") if direction > 0]


def lasting_enable(trace):
    """Time of the enable rise that stays: the last one, when enable is high
    at the end of the trace, else None."""
    rises = enable_rises(trace)
    if not rises or level_at(trace, "en", trace.time[-1]) is not True:
        return None
    return rises[-1]


def single_enable(trace):
    """True when enable rises exactly once, stays high to the end of the
    trace, and a reset rise comes before it."""
    rises = enable_rises(trace)
    if len(rises) != 1 or lasting_enable(trace) is None:
        return False
    return any(direction > 0 and at < rises[0] for at, direction, _ in edges(trace, "rst"))


def step_time(trace, vdd_final):
    """First time the supply rises through half of vdd_final."""
    found = next((t for t, direction in crossings(trace.time, trace["vdd"], vdd_final / 2)
                  if direction > 0), None)
    if found is None:
        raise MeasureError("the supply never reached half its final value")
    return found


def aborted_resets(trace, vdd_final):
    """Reset pulses that end with no enable before the supply first reaches
    half of vdd_final."""
    step = step_time(trace, vdd_final)
    count = 0
    pending = False
    for at, kind, direction, vdd in _merged(trace):
        if at >= step:
            break
        if kind == "rst" and direction > 0:
            pending = True
        elif kind == "en" and direction > 0:
            pending = False
        elif kind == "rst" and direction < 0 and pending:
            count += 1
            pending = False
    return count


def idle_current(trace, after=2e-3, until=3e-3):
    """Mean supply current in uA over a window that starts `after` and ends
    `until` seconds after the first enable rise."""
    rises = enable_rises(trace)
    if not rises:
        raise MeasureError("enable never rose")
    start, stop = rises[0] + after, rises[0] + until
    if stop > trace.time[-1]:
        raise MeasureError(f"the trace ends {(stop - trace.time[-1]) * 1e6:.0f} us short of the window")
    time, current = trace.time, trace["isupply"]
    area = 0.0
    for index in range(1, len(time)):
        left, right = max(time[index - 1], start), min(time[index], stop)
        if right <= left:
            continue
        span = time[index] - time[index - 1]

        def at(t):
            return current[index - 1] + (current[index] - current[index - 1]) * (t - time[index - 1]) / span

        area += (at(left) + at(right)) / 2 * (right - left)
    return area / (stop - start) * 1e6


def valley_floor(trace, settle=1e-3):
    """Lowest supply after its first peak, which falls within `settle` seconds."""
    time, vdd = trace.time, trace["vdd"]
    early = [index for index, t in enumerate(time) if t <= settle]
    if not early or time[-1] <= settle:
        raise MeasureError(f"the trace is shorter than {settle:g} s")
    peak = max(early, key=lambda index: vdd[index])
    return min(vdd[peak:])


def collapse_windows(trace, hold=300e-6):
    """(start, collapse, end) of each cycle of the collapse bench: the supply
    rises from zero at the start of each of equal cycles, holds until `hold`
    and then collapses. The cycles are counted from the supply's rises."""
    rises = [t for t, direction in crossings(trace.time, trace["vdd"], 0.1) if direction > 0]
    if not rises:
        raise MeasureError("the supply never rose")
    period = trace.time[-1] / len(rises)
    windows = [(k * period, k * period + hold, (k + 1) * period) for k in range(len(rises))]
    for (start, collapse, _), rise in zip(windows, rises):
        if not start <= rise < collapse:
            raise MeasureError(f"a supply rise at {rise * 1e6:.1f} us lies outside its cycle")
    return windows


def brownout_delay(trace, windows, threshold):
    """Longest time in us from the supply falling through `threshold` to the
    enable fall, over the collapses."""
    worst = None
    for start, collapse, end in windows:
        falls = [t for t, direction in crossings(trace.time, trace["vdd"], threshold)
                 if direction < 0 and collapse <= t <= end]
        if not falls:
            raise MeasureError(f"the supply never falls through {threshold} V after {collapse * 1e6:.0f} us")
        enable = [at for at, direction, _ in edges(trace, "en") if direction < 0 and collapse <= at <= end]
        if not enable:
            raise MeasureError(f"enable does not fall after {collapse * 1e6:.0f} us")
        delay = (enable[0] - falls[0]) * 1e6
        worst = delay if worst is None else max(worst, delay)
    return worst


def returns(trace):
    """Sample indices at which the supply climbs back to VALID_VDD from under it."""
    vdd = trace["vdd"]
    return [index for index in range(1, len(vdd)) if vdd[index] >= VALID_VDD > vdd[index - 1]]


def recovery(trace, start, stop=None, after="the collapse"):
    """Breaches of reset-then-enable on a supply that is back over VALID_VDD
    from `start` (a time) until `stop`, and the overlap of the first enable.

    Enable must rise, and each enable rise needs a reset rise since `start`
    or since the previous enable fall. Returns (faults, overlap): overlap
    runs in seconds from the first enable rise to the fall of the first reset
    pulse before it, None without one.
    """
    merged = _merged(trace)
    events = [event for event in merged if event[0] >= start and (stop is None or event[0] < stop)]
    enables = [at for at, kind, direction, _ in events if kind == "en" and direction > 0]
    if not enables:
        return [f"enable never rises after {after}"], None
    faults = [_unreset(at) for at in unreset_enables(events)]
    resets = [at for at, kind, direction, _ in events if kind == "rst" and direction > 0 and at < enables[0]]
    if not resets:
        return faults, None
    fall = next((at for at, kind, direction, _ in merged if kind == "rst" and direction < 0 and at > resets[0]),
                None)
    if fall is None:
        raise MeasureError("reset never fell")
    return faults, fall - enables[0]


def outrun_figures(trace):
    """Figures of a supply collapse followed by a fresh rise.

    The collapse is the first fall of the supply through BROWNOUT_VDD, and
    the rise begins where the supply next climbs back to VALID_VDD from
    under it. Returns (outran, faults, overlap): outran is True when enable
    was still high at the collapse; faults and overlap are those of
    recovery() over the rest of the trace.
    """
    time = trace.time
    falls = [t for t, direction in crossings(time, trace["vdd"], BROWNOUT_VDD) if direction < 0]
    if not falls:
        raise MeasureError(f"the supply never falls through {BROWNOUT_VDD} V")
    collapse = falls[0]
    outran = level_at(trace, "en", collapse) is True

    if not any(t > collapse and v < VALID_VDD for t, v in zip(time, trace["vdd"])):
        raise MeasureError(f"the supply never falls under {VALID_VDD} V after the collapse")
    back = next((index for index in returns(trace) if time[index] > collapse), None)
    if back is None:
        raise MeasureError(f"the supply never climbs back to {VALID_VDD} V")
    faults, overlap = recovery(trace, time[back])
    return outran, faults, overlap


def fastdip_faults(trace, count):
    """Breaches of each recovery of a supply that dips under VALID_VDD.

    The first recovery is the power-up, then one follows each of `count`
    dips. On each, enable must be low at the first sample back over
    VALID_VDD, since an enable that is still high there kept its state
    through the dip, and recovery() must find no breach until the supply
    next falls under VALID_VDD. Returns one list of faults per recovery.
    """
    time, vdd = trace.time, trace["vdd"]
    backs = returns(trace)
    if len(backs) != count + 1:
        raise MeasureError(f"the supply climbs back to {VALID_VDD} V {len(backs)} times, "
                           f"expected {count + 1} (the power-up and {count} dips)")
    found = []
    for number, back in enumerate(backs):
        drop = next((index for index in range(back, len(time)) if vdd[index] < VALID_VDD), None)
        stop = None if drop is None else time[drop]
        faults = []
        if level_at(trace, "en", time[back]) is True:
            faults.append(f"enable is high at {time[back] * 1e6:.2f} us as the supply returns")
        faults += recovery(trace, time[back], stop, after="the supply returns")[0]
        label = "power-up" if number == 0 else f"dip {number}"
        found.append([f"{label}: {fault}" for fault in faults])
    return found


# a dip begins where the supply falls this far under its hold level
DIP_START = 0.99


Dip = collections.namedtuple("Dip", "start stop floor fell faults")


def dip_results(trace, count):
    """The power-up's faults and a Dip for each of `count` dips from a held supply.

    A dip runs from the supply's fall through DIP_START of its highest value
    to the next such fall, or to the end of the trace, which must lie back at
    the hold level. Every enable rise needs a reset rise since the previous
    enable fall, and enable must be high at the end of each hold: where the
    first dip begins and at the end of each dip. A dip's floor is the lowest
    supply in it, and fell is True when enable falls in it.
    """
    time, vdd = trace.time, trace["vdd"]
    level = DIP_START * max(vdd)
    starts = [t for t, direction in crossings(time, vdd, level) if direction < 0]
    if len(starts) != count:
        raise MeasureError(f"{len(starts)} dips in the trace, expected {count}")
    if vdd[-1] < level:
        raise MeasureError(f"the trace ends at {vdd[-1]:.4f} V, inside a dip")
    stops = starts[1:] + [time[-1]]

    unreset = unreset_enables(_merged(trace))
    falls = [at for at, direction, _ in edges(trace, "en") if direction < 0]
    opening = [_unreset(at) for at in unreset if at < starts[0]]
    if level_at(trace, "en", starts[0]) is not True:
        opening.append("enable is not high when the first dip begins")
    found = []
    for number, (start, stop) in enumerate(zip(starts, stops), 1):
        bound = math.inf if number == count else stop
        faults = [f"dip {number}: " + _unreset(at) for at in unreset if start <= at < bound]
        if level_at(trace, "en", stop) is not True:
            faults.append(f"dip {number}: enable is not high at the end of its hold")
        floor = min(v for t, v in zip(time, vdd) if start <= t <= stop)
        found.append(Dip(start, stop, floor, any(start <= at < bound for at in falls), faults))
    return opening, found


def read_plan(path):
    """The `name value` lines that a bench writes beside its waveforms."""
    if not os.path.exists(path):
        raise MeasureError(f"{path}: no such file")
    plan = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2:
                raise MeasureError(f"{path}:{number}: expected a name and a value: {line.strip()!r}")
            try:
                plan[fields[0]] = float(fields[1])
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number: {line.strip()!r}")
    return plan


def dip_count(path):
    count = read_plan(path).get("dips")
    if count is None:
        raise MeasureError(f"{path}: no dip count")
    if count != int(count) or count < 1:
        raise MeasureError(f"{path}: {count:g} is not a count of dips")
    return int(count)


def burst_windows(count, burst, gap):
    return [(k * (burst + gap), k * (burst + gap) + burst, (k + 1) * (burst + gap))
            for k in range(count)]


def ends_dead(trace):
    """Raise unless the supply is under VALID_VDD where the trace ends.

    The cycle benches end on a supply that has died. A trace cut off above
    VALID_VDD could still have an edge to come in its last gap."""
    if trace["vdd"][-1] >= VALID_VDD:
        raise MeasureError(f"the trace ends at {trace.time[-1] * 1e3:.3f} ms with the supply still at "
                           f"{trace['vdd'][-1]:.3f} V")


def print_cycles(trace, windows):
    """Sequence, brown-out and re-arm figures of supply cycles; breaches go
    to standard error as notes."""
    ends_dead(trace)
    faults = sequence_faults(trace, windows)
    for fault in faults:
        print(f"note: {fault}", file=sys.stderr)
    print(f"sequence_ok = {0 if faults else 1}")
    print(f"en_fall_vdd = {brownout(trace, windows):.4f}")
    print(f"rearms = {rearms(trace, windows)}")


# dips in the fast-dip bench, after its power-up
FAST_DIPS = 4


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["turnon", "yield", "step", "abort", "bursts", "collapse", "outrun", "dip",
                                          "fastdip", "valley", "idle"])
    parser.add_argument("--vsd", type=float, help="collapse: also print the brown-out delay from this supply")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "nan")))
    options = parser.parse_args(argv)
    folder = options.dir
    logic = ["vdd", "rst", "en"]

    def path(name):
        return os.path.join(folder, name)

    try:
        if options.bench == "turnon":
            found = {}
            overlap = {}
            for label, name in (("1k", "turnon_1k.txt"), ("60", "turnon_60.txt")):
                trace = read_wrdata(path(name), logic)
                result = turn_on(trace)
                if result is None:
                    raise MeasureError(f"{name}: no enable rise after a reset rise")
                found[label] = result[1]
                overlap[label] = least_overlap(trace)
                print(f"von = {result[1]:.4f}")
            print(f"shift_v = {abs(found['1k'] - found['60']):.4f}")
            for label in ("1k", "60"):
                print(f"overlap_ns = {overlap[label]:.2f}")
        elif options.bench == "yield":
            trace = read_wrdata(path("yield.txt"), logic)
            result = turn_on(trace)
            reset = [vdd for at, direction, vdd in edges(trace, "rst") if direction > 0]
            ok = result is not None and result[1] < 1.05
            print(f"ok = {1 if ok else 0}")
            print(f"von = {result[1] if result else max(trace['vdd']):.4f}")
            if reset:
                print(f"vdd_rst = {reset[0]:.4f}")
        elif options.bench == "step":
            if math.isnan(options.vdd):
                raise MeasureError("no supply given (--vdd or SIGNOFF_VDD)")
            for name in ("step.txt", "step_forced.txt"):
                suffix = "" if name == "step.txt" else "_forced"
                trace = read_wrdata(path(name), logic)
                print(f"enable_rises{suffix} = {len(enable_rises(trace))}")
                print(f"single_enable{suffix} = {1 if single_enable(trace) else 0}")
                lasting = lasting_enable(trace)
                if lasting is None:
                    raise MeasureError(f"{name}: enable is not high at the end of the run")
                enable_us, reset_ns = step_figures(trace, options.vdd, after=lasting)
                print(f"enable_us{suffix} = {enable_us:.4f}")
                print(f"reset_ns{suffix} = {reset_ns:.2f}")
                print(f"overlap_ns{suffix} = {least_overlap(trace):.2f}")
        elif options.bench == "abort":
            if math.isnan(options.vdd):
                raise MeasureError("no supply given (--vdd or SIGNOFF_VDD)")
            trace = read_wrdata(path("abort.txt"), logic)
            # EN may glitch on the step's edge if it was set in the dip, so the
            # last enable rise is the one that the step leaves
            rises = enable_rises(trace)
            step = step_time(trace, options.vdd)
            if not rises or rises[-1] < step - 10e-9:
                raise MeasureError("enable did not rise after the step")
            enable_us, reset_ns = step_figures(trace, options.vdd, after=rises[-1])
            print(f"aborted = {aborted_resets(trace, options.vdd)}")
            print(f"enable_us = {enable_us:.4f}")
            print(f"reset_ns = {reset_ns:.2f}")
        elif options.bench == "bursts":
            trace = read_wrdata(path("bursts.txt"), logic)
            print_cycles(trace, burst_windows(3, 2e-3, 2e-3))
            print(f"overlap_ns = {least_overlap(trace):.2f}")
        elif options.bench == "collapse":
            trace = read_wrdata(path("collapse.txt"), logic)
            windows = collapse_windows(trace)
            print_cycles(trace, windows)
            if options.vsd is not None:
                print(f"delay_us = {brownout_delay(trace, windows, options.vsd):.3f}")
        elif options.bench == "outrun":
            trace = read_wrdata(path("outrun.txt"), logic)
            outran, faults, overlap = outrun_figures(trace)
            for fault in faults:
                print(f"note: {fault}", file=sys.stderr)
            print(f"outran = {1 if outran else 0}")
            print(f"sequence_ok = {0 if faults else 1}")
            if overlap is None:
                raise MeasureError("no enable rise after a reset rise")
            print(f"overlap_ns = {overlap * 1e9:.2f}")
        elif options.bench == "dip":
            trace = read_wrdata(path("dip.txt"), logic)
            opening, found = dip_results(trace, dip_count(path("dip_plan.txt")))
            faults = opening + [fault for dip in found for fault in dip.faults]
            for fault in faults:
                print(f"note: {fault}", file=sys.stderr)
            print(f"sequence_ok = {0 if faults else 1}")
            print(f"brownouts = {sum(1 for dip in found if dip.fell)}")
        elif options.bench == "fastdip":
            trace = read_wrdata(path("fastdip.txt"), logic)
            found = fastdip_faults(trace, FAST_DIPS)
            for fault in (fault for faults in found for fault in faults):
                print(f"note: {fault}", file=sys.stderr)
            print(f"sequence_ok = {0 if any(found) else 1}")
            print(f"breached = {sum(1 for faults in found[1:] if faults)}")
        elif options.bench == "valley":
            trace = read_wrdata(path("valley.txt"), logic)
            faults = sequence_faults(trace)
            for fault in faults:
                print(f"note: {fault}", file=sys.stderr)
            rises = enable_rises(trace)
            if not rises:
                raise MeasureError("enable never rose")
            print(f"sequence_ok = {0 if faults else 1}")
            print(f"enables = {len(rises)}")
            print(f"vdd_min = {valley_floor(trace):.4f}")
        elif options.bench == "idle":
            trace = read_wrdata(path("idle.txt"), logic + ["isupply"])
            print(f"current_ua = {idle_current(trace):.4f}")
    except MeasureError as error:
        print(f"measure {options.bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
