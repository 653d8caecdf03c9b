import math
import os
import subprocess

import pytest

from model import bench
from model.bench import BenchError, delay_table, lag_fit, rows, values


def crossing(threshold, tau, slope, rate):
    return threshold + slope * math.log1p(rate * tau * math.log(2) / slope)


def ramps(threshold, tau, slope):
    return [crossing(threshold, tau, slope, bench.SLOPES[name]) for name in ("slow", "medium", "fast")]


# Lag fit

@pytest.mark.parametrize("threshold, tau, slope", [(0.504, 10e-6, 0.025), (0.58, 40e-6, 0.04), (0.35, 2e-6, 0.015)])
def test_lag_fit_recovers_known_lag(threshold, tau, slope):
    found = lag_fit(*ramps(threshold, tau, slope))

    assert found == pytest.approx((threshold, tau, slope), rel=1e-3)


def test_lag_fit_falling_supply_by_sign():
    # V_sd is fitted on negated crossings, whose overdrive is below the threshold
    slow, medium, fast = ramps(-0.44, 5e-6, 0.02)

    vsd, tau, slope = lag_fit(slow, medium, fast)
    assert -vsd == pytest.approx(0.44, abs=1e-5)
    assert -slow < 0.44 and -fast < -slow


def test_lag_fit_refuses_no_lag():
    with pytest.raises(BenchError, match="no lag"):
        lag_fit(0.5, 0.5, 0.5)
    with pytest.raises(BenchError, match="no lag"):
        lag_fit(0.5, 0.52, 0.51)


def test_lag_fit_constant_lag_takes_widest_slope():
    # overdrives ten times apart for rates ten times apart: a constant lag
    threshold, tau, slope = lag_fit(0.5 + 1e-5, 0.5001, 0.501)

    assert slope == 10.0
    assert threshold == pytest.approx(0.5, abs=1e-5)


# Tables

GRID_LOG = "\n".join(f"delay_{index} = {level} {1e-7 * (index + 1)}" for index, level in enumerate(bench.DELAY_GRID))


def test_delay_table_in_grid_order():
    table = rows(GRID_LOG, "delay")

    assert delay_table(table, 1, "delay") == pytest.approx([1e-7 * (index + 1) for index in range(10)])


def test_delay_table_refuses_other_grid():
    table = rows(GRID_LOG, "delay")[:-1]

    with pytest.raises(BenchError, match="supplies"):
        delay_table(table, 1, "delay")


def test_delay_table_refuses_non_positive_delay():
    table = rows(GRID_LOG.replace("1e-07", "-1e-07"), "delay")

    with pytest.raises(BenchError, match="not positive"):
        delay_table(table, 1, "delay")


def test_values_reads_measures_only():
    log = "trip_slow           =  5.043351e-01\nNo. of Data Rows : 120\ni_det = -3.6e-10 from= 1.5e-04 to= 2e-04\n"

    assert values(log) == {"trip_slow": pytest.approx(0.5043351), "i_det": pytest.approx(-3.6e-10)}


# Brown-out table

def brownout_rows(delays, margins=None):
    margins = margins or [-0.2] * len(delays)
    return [[depth, delay, margin] for depth, delay, margin in zip(bench.BROWNOUT_DEPTHS, delays, margins)]


def test_brownout_table_in_depth_order():
    delays = [5e-6, 3e-6, 2e-6, 1.2e-6, 1.1e-6, 1.3e-6, 2e-6, 4e-6, 1e-5]

    assert bench.brownout_table(brownout_rows(delays)) == list(zip(bench.BROWNOUT_DEPTHS, delays))


def test_brownout_table_caps_an_enable_that_stays_high():
    # the measure failed on the last depth and repeated the value before it
    delays = [5e-6, 3e-6, 2e-6, 1.2e-6, 1.1e-6, 1.3e-6, 2e-6, 4e-6, 4e-6]
    margins = [-0.2] * 8 + [0.05]

    assert bench.brownout_table(brownout_rows(delays, margins))[-1] == (0.2, bench.BROWNOUT_CAP_S)


def test_brownout_table_refuses_other_depths():
    with pytest.raises(BenchError, match="depths"):
        bench.brownout_table(brownout_rows([1e-6] * 8))


# TRIM input

TRIM_DECK = """* Thorac model: detector trip with TRIM tied to {strap}
.control
pre_osdi {osdi}
.endc
.model thorac_model thorac_por trip_v=0.5 trim_trip_v=0.6

* 1 mV/us rising supply, no harvester
VSUP VDD 0 PWL(0 0 1m 1)
VAC AC 0 0
RTRIM TRIM {strap} 1
NDUT AC AC VDD 0 RST EN TRIM thorac_model
CRST RST 0 100f
CEN EN 0 100f

BHALF MARGIN 0 V = v(rst) - 0.5 * v(vdd)

.control
tran 0.2u 1m 0 0.2u uic
meas tran rst_vdd find v(vdd) when v(margin)=0 rise=1 from=50u
.endc
.end
"""


@pytest.mark.parametrize("strap, trip", [("0", 0.5), ("VDD", 0.6)])
def test_trim_selects_its_trip(tmp_path, strap, trip):
    osdi = tmp_path / "thorac_por.osdi"
    subprocess.run(["openvaf", os.path.join(bench.MODEL, "thorac_por.va"), "-o", str(osdi)], check=True, capture_output=True)
    deck = tmp_path / "trim.spice"
    deck.write_text(TRIM_DECK.format(strap=strap, osdi=osdi))

    found = values(bench.ngspice(str(deck), str(tmp_path)))

    # the trip's lag and the reset delay add about 7 mV on this ramp
    assert trip < found["rst_vdd"] < trip + 0.015
