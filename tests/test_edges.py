import os

import pytest

import waves
from thorac.measure import MeasureError, edges, level_at, read_wrdata
from waves import MS

CASES = os.path.join(os.path.dirname(__file__), "cases")


# Crossings

def test_crossing_interpolated():
    trace = read_wrdata(os.path.join(CASES, "turnon", "turnon_1k.txt"), ["vdd", "rst", "en"])

    # enable climbs as 2 (vdd - 0.42), which meets vdd/2 at 0.56 V
    [(at, direction, vdd)] = edges(trace, "en")
    assert direction == 1
    assert at == pytest.approx(0.56 * MS)
    assert vdd == pytest.approx(0.56)

    [rise, fall] = edges(trace, "rst")
    assert rise[1:] == (1, pytest.approx(0.3 + 0.1 * 0.15 / 0.35))
    assert fall[1:] == (-1, pytest.approx(0.5 + 0.1 * 0.25 / 0.55))


# Supply floor

# on a 1 V/ms ramp, time in ms equals the supply in volts
@pytest.mark.parametrize("volts, found", [(0.1, []), (0.15, []), (0.3, [0.3])])
def test_no_edge_below_valid_supply(volts, found):
    trace = waves.trace([(0, 0.0), (1 * MS, 1.0)], en=[(volts * MS, None)])

    assert [edge[1] for edge in edges(trace, "en")] == [1] * len(found)
    assert [edge[2] for edge in edges(trace, "en")] == pytest.approx(found, abs=1e-5)


@pytest.mark.parametrize("volts, found", [(0.15, []), (0.3, [0.3])])
def test_no_fall_below_valid_supply(volts, found):
    trace = waves.trace([(0, 1.0), (1 * MS, 0.0)], en=[(-MS, (1 - volts) * MS)])

    assert [edge[2] for edge in edges(trace, "en")] == pytest.approx(found, abs=1e-5)
    assert all(edge[1] == -1 for edge in edges(trace, "en"))


def test_level_set_again_after_dip():
    supply = [(0, 0.0), (1 * MS, 1.0), (2 * MS, 0.1), (3 * MS, 1.0)]

    trace = waves.trace(supply, en=[(0.5 * MS, 1.95 * MS), (2.5 * MS, None)])

    found = edges(trace, "en")
    assert [edge[1] for edge in found] == [1, 1]
    assert [edge[2] for edge in found] == pytest.approx([0.5, 0.55], abs=1e-5)


# Level lookup

def test_level_at():
    trace = waves.trace([(0, 0.0), (1 * MS, 1.0)], en=[(0.6 * MS, None)])

    assert level_at(trace, "en", 0.1 * MS) is None
    assert level_at(trace, "en", 0.5 * MS) is False
    assert level_at(trace, "en", 0.7 * MS) is True
    with pytest.raises(MeasureError, match="outside the trace"):
        level_at(trace, "en", 1.1 * MS)
