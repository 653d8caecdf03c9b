import os

import pytest

import waves
from thorac.measure import (MeasureError, aborted_resets, brownout, brownout_delay, burst_windows, collapse_windows,
                            dip_results, fastdip_faults, idle_current, least_overlap, outrun_figures, overlaps,
                            lasting_enable, read_wrdata, rearms, sequence_faults, single_enable, step_figures, step_time,
                            turn_on)
from waves import MS, US, dip_down, dip_up, fast_starts

CASES = os.path.join(os.path.dirname(__file__), "cases")
WINDOWS = burst_windows(3, 2 * MS, 2 * MS)


def bursts(*args, **options):
    return waves.trace(*waves.bursts(*args, **options))


# Turn-on

def test_turn_on_known():
    path = os.path.join(CASES, "turnon", "turnon_1k.txt")

    at, vdd = turn_on(read_wrdata(path, ["vdd", "rst", "en"]))
    assert at == pytest.approx(0.56 * MS)
    assert vdd == pytest.approx(0.56)

    # columns swapped
    assert turn_on(read_wrdata(path, ["vdd", "en", "rst"])) is None


# supply climbs at 1 V/ms to 1 V, sinks at 0.7 V/ms to 0.3 V, climbs again
TWO_HUMPS = [(0, 0.0), (1 * MS, 1.0), (2 * MS, 0.3), (3 * MS, 1.0)]


def climb(volts):
    return volts * MS


def sink(volts):
    return (1 + (1 - volts) / 0.7) * MS


def climb_again(volts):
    return (2 + (volts - 0.3) / 0.7) * MS


@pytest.mark.parametrize("first, second", [(0.7, 0.5), (0.5, 0.7)])
def test_turn_on_takes_first_rise(first, second):
    trace = waves.trace(TWO_HUMPS, rst=[(climb(0.3), climb(0.4))],
                        en=[(climb(first), sink(0.4)), (climb_again(second), None)])

    assert turn_on(trace)[1] == pytest.approx(first, abs=1e-5)


@pytest.mark.parametrize("first, second", [(0.7, 0.5), (0.5, 0.7)])
def test_turn_on_needs_reset_first(first, second):
    trace = waves.trace(TWO_HUMPS, rst=[(climb_again(0.32), climb_again(0.4))],
                        en=[(climb(first), sink(0.4)), (climb_again(second), None)])

    assert turn_on(trace)[1] == pytest.approx(second, abs=1e-5)


def test_turn_on_ignores_rise_below_valid_supply():
    supply = [(0, 0.0), (0.8 * MS, 0.8), (1.6 * MS, 0.0), (2.6 * MS, 1.0)]

    # enable follows the supply from 0.1 V on the second climb, drops at 0.6 V, rises at 0.9 V
    trace = waves.trace(supply, rst=[(0.3 * MS, 0.5 * MS)],
                        en=[(1.7 * MS, 2.2 * MS), (2.5 * MS, None)])

    at, vdd = turn_on(trace)
    assert at == pytest.approx(2.5 * MS, abs=1e-8)
    assert vdd == pytest.approx(0.9, abs=1e-5)


def test_turn_on_without_enable():
    trace = waves.trace([(0, 0.0), (1 * MS, 1.0)], rst=[(0.3 * MS, 0.4 * MS)])

    assert turn_on(trace) is None


# Sequence

def test_sequence_held():
    assert sequence_faults(bursts(), WINDOWS) == []


@pytest.mark.parametrize("burst, when", [(0, "500.00"), (2, "8500.00")])
def test_sequence_enable_without_reset(burst, when):
    trace = bursts(resets={0, 1, 2} - {burst})

    assert sequence_faults(trace, WINDOWS) == [f"enable rose at {when} us with no reset before it"]


def test_sequence_reset_while_enabled_does_not_count():
    en = [(0.5 * MS, 0.6 * MS), (0.8 * MS, 2.6 * MS), (4.5 * MS, 6.6 * MS), (8.5 * MS, 10.6 * MS)]
    trace = bursts(extra_rst=[(0.55 * MS, 0.58 * MS)], en=en)

    assert sequence_faults(trace, WINDOWS) == ["enable rose at 800.00 us with no reset before it"]


@pytest.mark.parametrize("falls, gap", [((0.15, 0.30, 0.45), 1), ((0.40, 0.30, 0.15), 3)])
def test_sequence_enable_high_in_gap(falls, gap):
    assert sequence_faults(bursts(falls), WINDOWS) == [f"gap {gap}: enable is not low at 0.25 V"]


def test_sequence_reset_high_in_gap():
    trace = bursts(extra_rst=[(2.6 * MS, 2.9 * MS)])

    assert sequence_faults(trace, WINDOWS) == ["gap 1: reset is not low at 0.25 V"]


def test_sequence_reset_high_at_peak():
    supply, rst, en = waves.bursts()
    rst[0] = (0.2 * MS, 1.0 * MS)

    assert sequence_faults(waves.trace(supply, rst, en), WINDOWS) == ["burst 1: reset is not low at the peak"]


def test_sequence_enable_low_at_peak():
    supply, rst, en = waves.bursts()
    en[2] = (9.0 * MS, en[2][1])

    assert sequence_faults(waves.trace(supply, rst, en), WINDOWS) == ["burst 3: enable is not high at the peak"]


def test_sequence_gap_without_fall():
    trace = waves.trace([(0, 0.0), (1 * MS, 1.8), (12 * MS, 1.0)],
                        rst=[(0.1 * MS, 0.2 * MS)], en=[(0.5 * MS, None)])

    with pytest.raises(MeasureError, match="never falls through 0.25 V"):
        sequence_faults(trace, WINDOWS)


# Brown-out

@pytest.mark.parametrize("falls", [(0.30, 0.45, 0.40), (0.40, 0.30, 0.45), (0.45, 0.40, 0.30)])
def test_brownout_lowest_fall(falls):
    assert brownout(bursts(falls), WINDOWS) == pytest.approx(0.30, abs=1e-5)


@pytest.mark.parametrize("falls", [(0.15, 0.30, 0.45), (0.45, 0.30, 0.15)])
def test_brownout_late_fall_gives_zero(falls):
    assert brownout(bursts(falls), WINDOWS) == 0.0


def test_brownout_fall_under_limit_gives_zero():
    # a real edge at 0.22 V, yet enable is still high at 0.25 V
    assert brownout(bursts((0.30, 0.22, 0.45)), WINDOWS) == 0.0


def rippled_gap():
    """Gap 1 sinks to 0.2 V, climbs back to 0.5 V and sinks again. Enable falls
    at 0.30 V, comes back at 0.45 V and falls for good at 0.15 V."""
    supply, rst, en = waves.bursts()
    supply[3:3] = [(2.5 * MS, 0.2), (2.6 * MS, 0.5)]
    en[0:1] = [(0.5 * MS, (2 + 0.7 / 1.6) * MS), ((2.5 + 0.25 / 3) * MS, (2.6 + 0.35 / 1.25) * MS)]
    return waves.trace(supply, rst, en)


def test_brownout_last_fall_in_gap():
    assert brownout(rippled_gap(), WINDOWS) == 0.0
    assert sequence_faults(rippled_gap(), WINDOWS) == [
        "enable rose at 2583.33 us with no reset before it", "gap 1: enable is not low at 0.25 V"]


def test_brownout_without_fall():
    trace = waves.trace([(0, 0.0), (1 * MS, 1.0)], rst=[(0.3 * MS, 0.4 * MS)], en=[(0.5 * MS, None)])

    with pytest.raises(MeasureError, match="enable never fell"):
        brownout(trace, ())


# Re-arm

def test_rearms_all():
    assert rearms(bursts(), WINDOWS) == 3


@pytest.mark.parametrize("burst", [0, 1, 2])
def test_rearms_missing_reset(burst):
    assert rearms(bursts(resets={0, 1, 2} - {burst}), WINDOWS) == 2


@pytest.mark.parametrize("burst", [0, 2])
def test_rearms_reset_after_enable(burst):
    base = 4 * burst * MS
    trace = bursts(resets={0, 1, 2} - {burst}, extra_rst=[(base + 0.6 * MS, base + 0.7 * MS)])

    assert rearms(trace, WINDOWS) == 2


def test_rearms_counts_burst_once():
    en = [(0.5 * MS, 0.6 * MS), (0.8 * MS, 2.6 * MS), (4.5 * MS, 6.6 * MS), (8.5 * MS, 10.6 * MS)]

    assert rearms(bursts(en=en), WINDOWS) == 3


def test_rearms_none():
    assert rearms(bursts(resets=()), WINDOWS) == 0


# Step

# the supply steps to 1.8 V between 1.0 us and 1.1 us, so it is at half at 1.05 us
STEP = [(0, 0.0), (1.0 * US, 0.0), (1.1 * US, 1.8), (3.0 * US, 1.8)]


def test_step_known():
    trace = waves.trace(STEP, rst=[(1.2 * US, 1.25 * US)], en=[(1.5 * US, None)])

    enable_us, reset_ns = step_figures(trace, 1.8)
    assert enable_us == pytest.approx(0.4505, abs=1e-4)
    assert reset_ns == pytest.approx(50.0, abs=0.01)


@pytest.mark.parametrize("pulses, width", [
    ([(1.2, 1.23), (1.3, 1.36)], 60.0),
    ([(1.2, 1.26), (1.3, 1.33)], 30.0),
    ([(1.2, 1.25), (1.6, 1.7)], 50.0),
])
def test_step_reset_pulse_before_enable(pulses, width):
    trace = waves.trace(STEP, rst=[(a * US, b * US) for a, b in pulses], en=[(1.5 * US, None)])

    assert step_figures(trace, 1.8)[1] == pytest.approx(width, abs=0.01)


@pytest.mark.parametrize("rst", [[], [(1.6 * US, 1.7 * US)], [(-US, 1.25 * US)]])
def test_step_needs_reset_before_enable(rst):
    trace = waves.trace(STEP, rst=rst, en=[(1.5 * US, None)])

    with pytest.raises(MeasureError, match="reset did not rise before enable"):
        step_figures(trace, 1.8)


def test_step_swapped_columns():
    trace = waves.trace(STEP, rst=[(1.2 * US, 1.25 * US)], en=[(1.5 * US, None)])
    trace.columns["rst"], trace.columns["en"] = trace["en"], trace["rst"]

    with pytest.raises(MeasureError, match="reset did not rise before enable"):
        step_figures(trace, 1.8)


@pytest.mark.parametrize("rst, en, vdd, message", [
    ([(1.2 * US, 1.25 * US)], [], 1.8, "enable never rose"),
    ([(1.2 * US, None)], [(1.5 * US, None)], 1.8, "reset never fell"),
    ([(1.2 * US, 1.25 * US)], [(1.5 * US, None)], 4.0, "never reached half"),
])
def test_step_errors(rst, en, vdd, message):
    with pytest.raises(MeasureError, match=message):
        step_figures(waves.trace(STEP, rst=rst, en=en), vdd)


# Enable that stays after a step

def test_single_enable_known():
    trace = waves.trace(STEP, rst=[(1.2 * US, 1.25 * US)], en=[(1.5 * US, None)])

    assert single_enable(trace)
    assert lasting_enable(trace) == pytest.approx(1.5005 * US, abs=1e-12)


# a runt enable ends the first reset, and a second reset comes before the enable that stays
@pytest.mark.parametrize("first, second", [((1.2, 1.26), (1.27, 1.30)), ((1.2, 1.23), (1.24, 1.30))])
def test_single_enable_runt(first, second):
    runt = (first[1] - 0.01) * US, (first[1] + 0.002) * US
    trace = waves.trace(STEP, rst=[(a * US, b * US) for a, b in (first, second)], en=[runt, (1.29 * US, None)])

    assert not single_enable(trace)
    lasting = lasting_enable(trace)
    assert lasting == pytest.approx(1.2905 * US, abs=1e-12)
    enable_us, reset_ns = step_figures(trace, 1.8, after=lasting)
    assert enable_us == pytest.approx(0.2405, abs=1e-4)
    assert reset_ns == pytest.approx((second[1] - second[0]) * 1e3, abs=0.01)


@pytest.mark.parametrize("rst, en", [
    ([(1.2 * US, 1.25 * US)], [(1.24 * US, 1.26 * US)]),
    ([(1.2 * US, 1.25 * US)], []),
    ([], [(1.5 * US, None)]),
    ([(1.6 * US, 1.7 * US)], [(1.5 * US, None)]),
    ([(1.2 * US, 1.25 * US), (1.4 * US, 1.45 * US)], [(1.24 * US, 1.3 * US), (1.44 * US, None)]),
])
def test_single_enable_fails(rst, en):
    assert not single_enable(waves.trace(STEP, rst=rst, en=en))


def test_lasting_enable_needs_enable_high_at_end():
    trace = waves.trace(STEP, rst=[(1.2 * US, 1.25 * US)], en=[(1.24 * US, 1.26 * US)])

    assert lasting_enable(trace) is None


def test_single_enable_swapped_columns():
    trace = waves.trace(STEP, rst=[(1.2 * US, 1.25 * US)], en=[(1.5 * US, None)])
    trace.columns["rst"], trace.columns["en"] = trace["en"], trace["rst"]

    assert not single_enable(trace)
    assert lasting_enable(trace) is None


# Reset overlap

def test_overlap_known():
    trace = waves.trace(STEP, rst=[(1.2 * US, 1.6 * US)], en=[(1.5 * US, None)])

    [(at, overlap)] = overlaps(trace)
    assert at == pytest.approx(1.5005 * US, abs=1e-12)
    assert overlap == pytest.approx(100e-9, abs=1e-12)


def test_overlap_negative_when_reset_ends_first():
    trace = waves.trace(STEP, rst=[(1.2 * US, 1.25 * US)], en=[(1.5 * US, None)])

    assert least_overlap(trace) == pytest.approx(-250.0, abs=0.01)


def test_overlap_takes_first_pulse():
    trace = waves.trace(STEP, rst=[(1.2 * US, 1.25 * US), (1.3 * US, 1.6 * US)], en=[(1.5 * US, None)])

    assert least_overlap(trace) == pytest.approx(-250.0, abs=0.01)


@pytest.mark.parametrize("first, second", [(0.1, 0.3), (0.3, 0.1)])
def test_overlap_least_of_bursts(first, second):
    # enable rises at 0.5 ms in each burst; reset falls `first` and `second` ms later
    supply, _, en = waves.bursts()
    rst = [(0.2 * MS, (0.5 + first) * MS), (4.2 * MS, (4.5 + second) * MS), (8.2 * MS, 8.9 * MS)]
    trace = waves.trace(supply, rst, en)

    assert least_overlap(trace) == pytest.approx(min(first, second) * 1e6, abs=0.01)


def test_overlap_reset_never_falls():
    trace = waves.trace(STEP, rst=[(1.2 * US, None)], en=[(1.5 * US, None)])

    with pytest.raises(MeasureError, match="reset never fell"):
        overlaps(trace)


def test_overlap_without_reset():
    trace = waves.trace(STEP, en=[(1.5 * US, None)])

    with pytest.raises(MeasureError, match="no enable rise after a reset rise"):
        least_overlap(trace)


# Supply collapse

def collapse_supply(cycles=3, period=1.1 * MS, low=0.3):
    """Cycles that climb to 1.8 V in 0.1 ms, hold until 0.3 ms and fall
    linearly to `low` at 0.4 ms and to zero at 0.5 ms."""
    supply = []
    for k in range(cycles):
        base = k * period
        supply += [(base, 0.0), (base + 0.1 * MS, 1.8), (base + 0.3 * MS, 1.8),
                   (base + 0.4 * MS, low), (base + 0.5 * MS, 0.0)]
    supply.append((cycles * period, 0.0))
    return supply


@pytest.mark.parametrize("cycles", [1, 3])
def test_collapse_windows(cycles):
    trace = waves.trace(collapse_supply(cycles))

    windows = collapse_windows(trace)
    assert len(windows) == cycles
    assert windows[-1][0] == pytest.approx((cycles - 1) * 1.1 * MS)
    assert windows[-1][1] == pytest.approx(((cycles - 1) * 1.1 + 0.3) * MS)
    assert windows[-1][2] == pytest.approx(cycles * 1.1 * MS)


def test_collapse_windows_uneven():
    supply = collapse_supply(2)
    supply[-1] = (3.0 * MS, 0.0)

    with pytest.raises(MeasureError, match="outside its cycle"):
        collapse_windows(waves.trace(supply))


def test_collapse_windows_without_rise():
    with pytest.raises(MeasureError, match="never rose"):
        collapse_windows(waves.trace([(0, 0.0), (1 * MS, 0.05)]))


@pytest.mark.parametrize("falls", [(0.35, 0.35), (0.35, 0.40)])
def test_brownout_delay_takes_longest(falls):
    # the supply falls 15 V/ms from 1.8 V at 0.3 ms, so it passes 0.45 V at 0.39 ms
    supply = collapse_supply(2)
    trace = waves.trace(supply, en=[(0.05 * MS, (0.3 + (1.8 - falls[0]) / 15) * MS),
                                    (1.15 * MS, (1.4 + (1.8 - falls[1]) / 15) * MS)])
    windows = collapse_windows(trace)

    assert brownout_delay(trace, windows, 0.45) == pytest.approx((0.45 - min(falls)) / 15 * 1e3, abs=1e-3)


def test_brownout_delay_without_fall():
    trace = waves.trace(collapse_supply(1), en=[(0.05 * MS, None)])

    with pytest.raises(MeasureError, match="enable does not fall"):
        brownout_delay(trace, collapse_windows(trace), 0.45)


# Collapse that outruns the brown-out path

def outrun(en_fall=69.5 * US, rst=((150 * US, 152 * US),), en_rise=151 * US, supply=None):
    """Ramp to 1.8 V by 20 us, hold to 60 us, fall at 0.18 V/us to zero at
    70 us, rest, then climb at 8 mV/us from 100 us. The supply passes 0.25 V
    on the fall at 68.61 us and 0.2 V on the climb at 125 us. Reset pulses
    from 3 us to 6 us and enable rises at 7 us on the ramp."""
    if supply is None:
        supply = [(0, 0.0), (20 * US, 1.8), (60 * US, 1.8), (70 * US, 0.0), (100 * US, 0.0), (300 * US, 1.6)]
    en = [(7 * US, en_fall)] if en_rise is None or en_fall is None else [(7 * US, en_fall), (en_rise, None)]
    return waves.trace(supply, rst=[(3 * US, 6 * US)] + list(rst), en=en)


def test_outrun_known():
    outran, faults, overlap = outrun_figures(outrun())

    assert outran is True
    assert faults == []
    assert overlap == pytest.approx(1 * US, abs=1e-12)


def test_outrun_enable_fell_in_time():
    # the supply is at 0.9 V at 65 us
    outran, faults, _ = outrun_figures(outrun(en_fall=65 * US))

    assert outran is False
    assert faults == []


def test_outrun_swapped_edges():
    outran, faults, overlap = outrun_figures(outrun(rst=[(151 * US, 152 * US)], en_rise=150 * US))

    assert outran is True
    assert faults == ["enable rose at 150.00 us with no reset before it"]
    assert overlap is None


def test_outrun_reset_ends_first():
    _, faults, overlap = outrun_figures(outrun(rst=[(148 * US, 150.5 * US)]))

    assert faults == []
    assert overlap == pytest.approx(-0.5 * US, abs=1e-12)


@pytest.mark.parametrize("pulses, overlap", [
    ([(140 * US, 141 * US), (150 * US, 152 * US)], -10 * US),
    ([(150 * US, 152 * US), (140 * US, 141 * US)], -10 * US),
    ([(140 * US, 152 * US)], 1 * US),
])
def test_outrun_overlap_from_first_pulse(pulses, overlap):
    assert outrun_figures(outrun(rst=pulses))[2] == pytest.approx(overlap, abs=1e-12)


def test_outrun_enable_comes_back_set():
    # enable is high through the floor, so it is high again at 0.2 V and never rises
    _, faults, overlap = outrun_figures(outrun(en_fall=None))

    assert faults == ["enable never rises after the collapse"]
    assert overlap is None


def test_outrun_reset_only_on_the_fall():
    # a reset while the supply collapses does not count for the next rise
    _, faults, _ = outrun_figures(outrun(rst=[(66 * US, 67 * US)]))

    assert faults == ["enable rose at 151.00 us with no reset before it"]


@pytest.mark.parametrize("supply, message", [
    ([(0, 0.0), (20 * US, 1.8), (300 * US, 1.8)], "never falls through 0.25 V"),
    ([(0, 0.0), (20 * US, 1.8), (60 * US, 1.8), (70 * US, 0.22), (100 * US, 0.22), (300 * US, 1.6)],
     "never falls under 0.2 V after the collapse"),
    ([(0, 0.0), (20 * US, 1.8), (60 * US, 1.8), (70 * US, 0.0), (300 * US, 0.1)], "never climbs back to 0.2 V"),
])
def test_outrun_supply_errors(supply, message):
    with pytest.raises(MeasureError, match=message):
        outrun_figures(outrun(supply=supply, rst=(), en_rise=None))


# Slow dips

def test_dips_known():
    trace = read_wrdata(os.path.join(CASES, "dip", "dip.txt"), ["vdd", "rst", "en"])

    opening, found = dip_results(trace, 2)
    assert opening == []
    assert [dip.floor for dip in found] == [pytest.approx(0.40), pytest.approx(0.45)]
    assert [dip.fell for dip in found] == [True, False]
    assert [dip.faults for dip in found] == [[], []]
    assert found[0].start == pytest.approx(60 * US + 0.018 / 1.4 * 50 * US)
    assert found[1].stop == pytest.approx(380 * US)


@pytest.mark.parametrize("falls, fell", [((0.42, None), [True, False]), ((None, 0.47), [False, True])])
def test_dips_enable_without_reset(falls, fell):
    number = fell.index(True)
    trace = waves.trace(*waves.dips(falls=falls, resets=()))

    opening, found = dip_results(trace, 2)
    assert opening == []
    assert [dip.fell for dip in found] == fell
    rise = dip_up(number, (0.40, 0.45)[number], 0.6)
    assert found[number].faults == [f"dip {number + 1}: enable rose at {rise * 1e6:.2f} us with no reset before it"]
    assert found[1 - number].faults == []


@pytest.mark.parametrize("number", [0, 1])
def test_dips_enable_low_after_hold(number):
    # enable falls in one dip and never comes back
    floors = (0.40, 0.45)
    supply, rst, _ = waves.dips(falls=(None, None))
    en = [(7.5 * US, dip_down(number, floors[number], 0.5))]
    opening, found = dip_results(waves.trace(supply, rst, en), 2)

    assert opening == []
    assert found[number].faults == [f"dip {number + 1}: enable is not high at the end of its hold"]
    assert found[number].fell
    if number == 0:
        assert found[1].faults == ["dip 2: enable is not high at the end of its hold"]


def test_dips_enable_held():
    supply, rst, en = waves.dips(falls=(None, None))
    opening, found = dip_results(waves.trace(supply, rst, en), 2)

    assert opening == []
    assert [dip.fell for dip in found] == [False, False]
    assert [dip.faults for dip in found] == [[], []]


def test_dips_power_up_without_reset():
    supply, rst, en = waves.dips()
    opening, found = dip_results(waves.trace(supply, rst[1:], en), 2)

    assert opening == ["enable rose at 7.50 us with no reset before it"]
    assert [dip.faults for dip in found] == [[], []]


def test_dips_not_enabled_before_first():
    supply, rst, en = waves.dips()
    en[0] = (62 * US, en[0][1])

    opening, _ = dip_results(waves.trace(supply, rst, en), 2)
    assert opening == ["enable is not high when the first dip begins"]


@pytest.mark.parametrize("count", [1, 3])
def test_dips_wrong_count(count):
    with pytest.raises(MeasureError, match=f"2 dips in the trace, expected {count}"):
        dip_results(waves.trace(*waves.dips()), count)


def test_dips_trace_ends_inside_dip():
    supply, rst, en = waves.dips()
    supply[-2:] = [(supply[-3][0] + 10 * US, 1.0)]

    with pytest.raises(MeasureError, match="inside a dip"):
        dip_results(waves.trace(supply, rst, en), 2)


# Fast dips

def fast(**options):
    return waves.trace(*waves.fastdips(**options))


def test_fastdip_known():
    trace = read_wrdata(os.path.join(CASES, "fastdip", "fastdip.txt"), ["vdd", "rst", "en"])

    assert fastdip_faults(trace, 4) == [[], [], [], [], []]


@pytest.mark.parametrize("number", [0, 3])
def test_fastdip_enable_without_reset(number):
    back = fast_starts()[0][number] + (1.0 + (2, 5, 10, 20)[number]) * US

    found = fastdip_faults(fast(unreset={number}), 4)
    assert found[number + 1] == [f"dip {number + 1}: enable rose at {(back + 0.3 * US) * 1e6:.2f} us "
                                 "with no reset before it"]
    assert sum(1 for faults in found if faults) == 1


@pytest.mark.parametrize("number", [0, 3])
def test_fastdip_enable_high_through_dip(number):
    # enable never shows an edge: it is high before the dip and high again after it
    back = fast_starts()[0][number] + (1.0 + (2, 5, 10, 20)[number]) * US

    found = fastdip_faults(fast(kept={number}), 4)
    assert found[number + 1] == [f"dip {number + 1}: enable is high at {back * 1e6:.2f} us as the supply returns",
                                 f"dip {number + 1}: enable never rises after the supply returns"]
    assert sum(1 for faults in found if faults) == 1


def test_fastdip_enable_high_on_return_then_reset():
    # enable is still high as the supply comes back, then falls and is set again after a reset
    supply, rst, en = waves.fastdips()
    start = fast_starts()[0][1]
    en[1] = (en[1][0], start + 6.1 * US)

    found = fastdip_faults(waves.trace(supply, rst, en), 4)
    assert found[2] == [f"dip 2: enable is high at {(start + 6.0 * US) * 1e6:.2f} us as the supply returns"]


def test_fastdip_second_enable_without_reset():
    supply, rst, en = waves.fastdips()
    start = fast_starts()[0][2]
    en[3:4] = [(en[3][0], start + 20 * US), (start + 22 * US, en[3][1])]

    found = fastdip_faults(waves.trace(supply, rst, en), 4)
    assert found[3] == [f"dip 3: enable rose at {(start + 22 * US) * 1e6:.2f} us with no reset before it"]


def test_fastdip_enable_never_back():
    supply, rst, en = waves.fastdips()
    en[-1] = (en[-1][0] + 100 * US, None)

    found = fastdip_faults(waves.trace(supply, rst, en), 4)
    assert found[4] == ["dip 4: enable never rises after the supply returns"]


def test_fastdip_power_up_without_reset():
    supply, rst, en = waves.fastdips()

    found = fastdip_faults(waves.trace(supply, rst[1:], en), 4)
    assert found[0] == ["power-up: enable rose at 7.50 us with no reset before it"]


@pytest.mark.parametrize("widths", [(2 * US, 5 * US, 10 * US), (2 * US, 5 * US, 10 * US, 20 * US, 20 * US)])
def test_fastdip_wrong_count(widths):
    with pytest.raises(MeasureError, match=f"{len(widths) + 1} times, expected 5"):
        fastdip_faults(fast(widths=widths), 4)


# Idle current

IDLE_SUPPLY = [(0, 0.0), (0.1 * MS, 1.8), (3.5 * MS, 1.8)]

# 10 uA outside the window, inside a climb from 0.4 uA to 0.8 uA and a flat 0.8 uA, mean 0.7 uA
IDLE_CURRENT = [(0, 10 * US), (2.19 * MS, 10 * US), (2.2 * MS, 0.4 * US), (2.7 * MS, 0.8 * US),
                (3.2 * MS, 0.8 * US), (3.21 * MS, 10 * US), (3.5 * MS, 10 * US)]


def test_idle_known():
    path = os.path.join(CASES, "idle", "idle.txt")

    assert idle_current(read_wrdata(path, ["vdd", "rst", "en", "isupply"])) == pytest.approx(0.7, abs=1e-4)


def test_idle_window_from_first_rise():
    trace = waves.trace(IDLE_SUPPLY, rst=[(0.15 * MS, 0.18 * MS)],
                        en=[(0.2 * MS, 0.4 * MS), (0.5 * MS, None)], current=IDLE_CURRENT)

    assert idle_current(trace) == pytest.approx(0.7, abs=1e-4)


def test_idle_trace_too_short():
    supply = [(0, 0.0), (0.1 * MS, 1.8), (3.0 * MS, 1.8)]
    trace = waves.trace(supply, en=[(0.2 * MS, None)], current=IDLE_CURRENT)

    with pytest.raises(MeasureError, match="the trace ends 200 us short of the window"):
        idle_current(trace)


def test_idle_without_enable():
    trace = waves.trace(IDLE_SUPPLY, current=IDLE_CURRENT)

    with pytest.raises(MeasureError, match="enable never rose"):
        idle_current(trace)


# Reset cut short, then a step

CREEP = [(0, 0.0), (50 * US, 0.55), (51 * US, 0.45), (60 * US, 0.45), (60.01 * US, 1.8), (62 * US, 1.8)]


def test_abort_counted():
    trace = waves.trace(CREEP, rst=[(50.5 * US, 51 * US), (60.02 * US, 60.15 * US)], en=[(60.15 * US, None)])

    assert aborted_resets(trace, 1.8) == 1
    enable_us, reset_ns = step_figures(trace, 1.8, after=step_time(trace, 1.8) - 10e-9)
    assert enable_us == pytest.approx(0.14717, abs=1e-4)
    assert reset_ns == pytest.approx(130.0, abs=0.01)


def test_abort_not_counted_when_enable_follows():
    trace = waves.trace(CREEP, rst=[(50.5 * US, 51.2 * US), (60.02 * US, 60.15 * US)],
                        en=[(51 * US, 60.005 * US), (60.15 * US, None)])

    assert aborted_resets(trace, 1.8) == 0
    enable_us, reset_ns = step_figures(trace, 1.8, after=step_time(trace, 1.8) - 10e-9)
    assert enable_us == pytest.approx(0.14717, abs=1e-4)
    assert reset_ns == pytest.approx(130.0, abs=0.01)
    assert step_figures(trace, 1.8)[0] < 0


def test_abort_reset_held_through_dip():
    # the reset that began before the dip is still high at the step and ends after enable
    trace = waves.trace(CREEP, rst=[(50.5 * US, 60.2 * US)], en=[(60.15 * US, None)])

    assert aborted_resets(trace, 1.8) == 0
    enable_us, reset_ns = step_figures(trace, 1.8, after=step_time(trace, 1.8) - 10e-9)
    assert enable_us == pytest.approx(0.14717, abs=1e-4)
    assert reset_ns == pytest.approx(9700.0, abs=0.01)


def test_abort_needs_a_step():
    trace = waves.trace(CREEP[:4], rst=[(50.5 * US, 51 * US)])

    with pytest.raises(MeasureError, match="never reached half"):
        aborted_resets(trace, 1.8)
