import importlib.util
import os

import pytest

import waves
from waves import MS

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SPEC = importlib.util.spec_from_file_location("trim_record", os.path.join(ROOT, "doc", "trim_record.py"))
trim_record = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(trim_record)

RecordError = trim_record.RecordError

# as ngspice prints them: echo, then meas
LOG = """\
Circuit: * run at tt, 1.8 v, 27 c
rule_v = 0.5
6 : condition met: stop  when v(margin) < -0.1
trip_v              =  {trip}
trip_at             =  2.311800e-03
vgate_trip_v        =  5.580400e-05
trim = {trim}
Reset re-loads circuit * run at tt, 1.8 v, 27 c
"""


def turn_on_file(path, volts):
    """A 1 V/ms climb with a reset pulse at 0.3 V and enable rising at `volts`."""
    return waves.write(path, [(0, 0.0), (1 * MS, 1.0)], rst=[(0.3 * MS, volts * MS)], en=[(volts * MS, None)])


def sample(folder, trip="4.744840e-01", trim="1", untrimmed=0.55, chosen=0.60, seed=10007):
    folder.mkdir()
    (folder / "run.log").write_text(LOG.format(trip=trip, trim=trim))
    (folder / "run.sp").write_text(f"* run at tt, 1.8 V, 27 C\n.option seed={seed} \n.temp 27\n")
    if untrimmed is not None:
        turn_on_file(folder / "trim_untrimmed.txt", untrimmed)
    if chosen is not None:
        turn_on_file(folder / "trim_chosen.txt", chosen)
    return folder


# Known answers

def test_trimmed_sample(tmp_path):
    found = trim_record.read_sample(sample(tmp_path / "tt_sample_10007"))

    assert found.seed == 10007
    assert found.rule_v == 0.5
    assert found.trip_v == pytest.approx(0.474484)
    assert found.trim
    assert found.untrimmed_v == pytest.approx(0.55, abs=1e-6)
    assert found.chosen_v == pytest.approx(0.60, abs=1e-6)


def test_untrimmed_sample_repeats(tmp_path):
    found = trim_record.read_sample(sample(tmp_path / "tt_sample_10008", trip="6.020740e-01", trim="0",
                                           untrimmed=0.63, chosen=0.63))

    assert not found.trim
    assert found.chosen_v == found.untrimmed_v == pytest.approx(0.63, abs=1e-6)


def test_spread():
    found = trim_record.spread([0.5, 0.6, 0.7])

    assert (found.mean, found.sigma, found.lowest, found.highest) == pytest.approx((0.6, 0.1, 0.5, 0.7))


def test_run_counts_samples(tmp_path):
    runs = tmp_path / "spec" / "trim_record"
    runs.mkdir(parents=True)
    sample(runs / "tt_sample_10002", seed=10002)
    sample(runs / "tt_sample_10001", seed=10001, trip="5.3e-01", trim="0", chosen=0.55)

    found = trim_record.read_run(str(tmp_path), 2)
    assert [s.seed for s in found] == [10001, 10002]
    with pytest.raises(RecordError, match="2 sample runs, expected 3"):
        trim_record.read_run(str(tmp_path), 3)


# Missing or garbled runs

@pytest.mark.parametrize("name", ["run.log", "run.sp", "trim_untrimmed.txt", "trim_chosen.txt"])
def test_missing_file(tmp_path, name):
    folder = sample(tmp_path / "tt_sample_10007")
    (folder / name).unlink()

    with pytest.raises(RecordError, match="no such file"):
        trim_record.read_sample(folder)


@pytest.mark.parametrize("change, message", [
    (("trip_v              =  4.744840e-01\n", ""), "no trip_v"),
    (("trim = 1\n", "trim = 1\ntrim = 1\n"), "trim printed twice"),
    (("=  4.744840e-01", "=  4.7448.40e-01"), "trip_v is not a number"),
    (("=  4.744840e-01", "=  nan"), "trip_v is not finite"),
    (("trim = 1", "trim = 0.5"), "not 0 or 1"),
    (("trim = 1", "trim = 0"), "does not follow the rule"),
    (("=  5.580400e-05", "=  4.7e-01"), "VGATE was high"),
])
def test_garbled_log(tmp_path, change, message):
    folder = sample(tmp_path / "tt_sample_10007")
    log = folder / "run.log"
    log.write_text(log.read_text().replace(*change))

    with pytest.raises(RecordError, match=message):
        trim_record.read_sample(folder)


def test_no_seed(tmp_path):
    folder = sample(tmp_path / "tt_sample_10007")
    (folder / "run.sp").write_text("* run at tt, 1.8 V, 27 C\n")

    with pytest.raises(RecordError, match="no seed"):
        trim_record.read_sample(folder)


def test_garbled_trace(tmp_path):
    folder = sample(tmp_path / "tt_sample_10007")
    path = folder / "trim_chosen.txt"
    lines = path.read_text().splitlines()
    lines[2] = lines[2].rsplit(" ", 1)[0]
    path.write_text("\n".join(lines) + "\n")

    with pytest.raises(RecordError, match="trim_chosen.txt:3: 5 fields, expected 6"):
        trim_record.read_sample(folder)


def test_no_turn_on(tmp_path):
    folder = sample(tmp_path / "tt_sample_10007")
    waves.write(folder / "trim_untrimmed.txt", [(0, 0.0), (1 * MS, 1.0)], rst=[(0.3 * MS, 0.4 * MS)])

    with pytest.raises(RecordError, match="no enable rise after a reset rise"):
        trim_record.read_sample(folder)


def test_untrimmed_repeat_moved(tmp_path):
    folder = sample(tmp_path / "tt_sample_10007", trip="6.0e-01", trim="0", untrimmed=0.63, chosen=0.64)

    with pytest.raises(RecordError, match="mismatch draw changed"):
        trim_record.read_sample(folder)


def test_spread_needs_two():
    with pytest.raises(RecordError, match="too few"):
        trim_record.spread([0.5])
