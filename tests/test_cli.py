import os
import shutil

import pytest

import waves
from thorac.measure import main
from waves import MS, US

CASES = os.path.join(os.path.dirname(__file__), "cases")


def run(capsys, *argv):
    status = main(list(argv))
    out, err = capsys.readouterr()
    return status, [tuple(line.split(" = ")) for line in out.splitlines()], err


def case(bench):
    return os.path.join(CASES, bench)


def copy(tmp_path, bench, name, target=None):
    shutil.copy(os.path.join(case(bench), name), tmp_path / (target or name))


# Turn-on

def test_turnon(capsys):
    status, figures, err = run(capsys, "turnon", "--dir", case("turnon"))

    assert status == 0
    assert figures == [("von", "0.5600"), ("von", "0.5200"), ("shift_v", "0.0400"),
                       ("overlap_ns", "-14545.45"), ("overlap_ns", "-377777.78")]
    assert err == ""


def test_turnon_shift_other_order(tmp_path, capsys):
    copy(tmp_path, "turnon", "turnon_1k.txt", "turnon_60.txt")
    copy(tmp_path, "turnon", "turnon_60.txt", "turnon_1k.txt")

    status, figures, _ = run(capsys, "turnon", "--dir", str(tmp_path))

    assert status == 0
    assert figures == [("von", "0.5200"), ("von", "0.5600"), ("shift_v", "0.0400"),
                       ("overlap_ns", "-377777.78"), ("overlap_ns", "-14545.45")]


def test_turnon_swapped_columns(tmp_path, capsys):
    copy(tmp_path, "turnon", "turnon_60.txt")
    lines = open(os.path.join(case("turnon"), "turnon_1k.txt")).read().splitlines()
    swapped = []
    for line in lines:
        fields = line.split()
        swapped.append(" ".join(fields[:2] + fields[4:] + fields[2:4]))
    (tmp_path / "turnon_1k.txt").write_text("\n".join(swapped) + "\n")

    status, _, err = run(capsys, "turnon", "--dir", str(tmp_path))

    assert status == 1
    assert err == "measure turnon: turnon_1k.txt: no enable rise after a reset rise\n"


def test_turnon_cut_before_reset_falls(tmp_path, capsys):
    copy(tmp_path, "turnon", "turnon_1k.txt")
    waves.write(tmp_path / "turnon_60.txt", [(0, 0.0), (2 * MS, 1.0)], rst=[(1.0 * MS, None)], en=[(1.5 * MS, None)])

    status, figures, err = run(capsys, "turnon", "--dir", str(tmp_path))

    assert status == 1
    assert figures == [("von", "0.5600")]
    assert err == "measure turnon: reset never fell\n"


def test_turnon_missing_file(tmp_path, capsys):
    copy(tmp_path, "turnon", "turnon_1k.txt")

    status, _, err = run(capsys, "turnon", "--dir", str(tmp_path))

    assert status == 1
    assert err.startswith("measure turnon: ")
    assert "turnon_60.txt: no such file" in err


@pytest.mark.parametrize("text, message", [
    ("1.5e-03 0.30 1.5e-03 0.30 1.5e-03 x", "turnon_60.txt:4: not a number"),
    ("1.5e-03 0.30 1.5e-03 0.30", "turnon_60.txt:4: 4 fields, expected 6"),
    ("1.5e-03 NaN 1.5e-03 0.30 1.5e-03 0.00", "turnon_60.txt:4: NaN or infinite value in the data"),
    ("0.5e-03 0.30 0.5e-03 0.30 0.5e-03 0.00", "turnon_60.txt:4: time runs backwards"),
])
def test_turnon_garbled(tmp_path, capsys, text, message):
    copy(tmp_path, "turnon", "turnon_1k.txt")
    lines = open(os.path.join(case("turnon"), "turnon_60.txt")).read().splitlines()
    lines[3] = text
    (tmp_path / "turnon_60.txt").write_text("\n".join(lines) + "\n")

    status, _, err = run(capsys, "turnon", "--dir", str(tmp_path))

    assert status == 1
    assert message in err


# Defaults

def test_folder_from_environment(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", case("turnon"))

    status, figures, _ = run(capsys, "turnon")

    assert status == 0
    assert figures[2] == ("shift_v", "0.0400")


# Mismatch yield

@pytest.mark.parametrize("enable, figures", [
    ([(0.9 * MS, None)], [("ok", "1"), ("von", "0.9000"), ("vdd_rst", "0.3000")]),
    ([(1.1 * MS, None)], [("ok", "0"), ("von", "1.1000"), ("vdd_rst", "0.3000")]),
    ([], [("ok", "0"), ("von", "1.5000"), ("vdd_rst", "0.3000")]),
])
def test_yield(tmp_path, capsys, enable, figures):
    waves.write(tmp_path / "yield.txt", [(0, 0.0), (1.5 * MS, 1.5)], rst=[(0.3 * MS, 0.5 * MS)], en=enable)

    status, found, _ = run(capsys, "yield", "--dir", str(tmp_path))

    assert status == 0
    assert found == figures


# Step

def test_step(capsys):
    status, figures, _ = run(capsys, "step", "--dir", case("step"), "--vdd", "1.8")

    assert status == 0
    assert figures == [("enable_rises", "1"), ("single_enable", "1"), ("enable_us", "0.4505"), ("reset_ns", "50.00"),
                       ("overlap_ns", "-250.00"), ("enable_rises_forced", "1"), ("single_enable_forced", "1"),
                       ("enable_us_forced", "0.8505"), ("reset_ns_forced", "30.00"),
                       ("overlap_ns_forced", "-670.00")]


def test_step_supply_from_environment(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")

    status, figures, _ = run(capsys, "step", "--dir", case("step"))

    assert status == 0
    assert figures[2] == ("enable_us", "0.4505")


def test_step_without_supply(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)

    status, figures, err = run(capsys, "step", "--dir", case("step"))

    assert status == 1
    assert figures == []
    assert err == "measure step: no supply given (--vdd or SIGNOFF_VDD)\n"


def test_step_reset_after_enable(tmp_path, capsys):
    copy(tmp_path, "step", "step.txt")
    supply = [(0, 0.0), (1.0 * US, 0.0), (1.1 * US, 1.8), (3.0 * US, 1.8)]
    waves.write(tmp_path / "step_forced.txt", supply, rst=[(1.6 * US, 1.7 * US)], en=[(1.5 * US, None)])

    status, figures, err = run(capsys, "step", "--dir", str(tmp_path), "--vdd", "1.8")

    assert status == 1
    assert figures == [("enable_rises", "1"), ("single_enable", "1"), ("enable_us", "0.4505"), ("reset_ns", "50.00"),
                       ("overlap_ns", "-250.00"), ("enable_rises_forced", "1"), ("single_enable_forced", "0")]
    assert err == "measure step: reset did not rise before enable\n"


def test_step_runt_enable(tmp_path, capsys):
    # enable rises, falls again with the supply up, and a second reset comes before the enable that stays
    copy(tmp_path, "step", "step.txt")
    supply = [(0, 0.0), (1.0 * US, 0.0), (1.1 * US, 1.8), (3.0 * US, 1.8)]
    waves.write(tmp_path / "step_forced.txt", supply, rst=[(1.2 * US, 1.26 * US), (1.27 * US, 1.31 * US)],
                en=[(1.25 * US, 1.262 * US), (1.3 * US, None)])

    status, figures, _ = run(capsys, "step", "--dir", str(tmp_path), "--vdd", "1.8")

    assert status == 0
    assert figures[5:] == [("enable_rises_forced", "2"), ("single_enable_forced", "0"),
                           ("enable_us_forced", "0.2505"), ("reset_ns_forced", "40.00"),
                           ("overlap_ns_forced", "10.00")]


def test_step_enable_falls_for_good(tmp_path, capsys):
    copy(tmp_path, "step", "step.txt")
    supply = [(0, 0.0), (1.0 * US, 0.0), (1.1 * US, 1.8), (3.0 * US, 1.8)]
    waves.write(tmp_path / "step_forced.txt", supply, rst=[(1.2 * US, 1.26 * US)], en=[(1.25 * US, 1.262 * US)])

    status, figures, err = run(capsys, "step", "--dir", str(tmp_path), "--vdd", "1.8")

    assert status == 1
    assert figures[5:] == [("enable_rises_forced", "1"), ("single_enable_forced", "0")]
    assert err == "measure step: step_forced.txt: enable is not high at the end of the run\n"


# Reset cut short, then a step

CREEP = [(0, 0.0), (50 * US, 0.55), (51 * US, 0.45), (60 * US, 0.45), (60.01 * US, 1.8), (62 * US, 1.8)]


def test_abort_glitch_on_step(tmp_path, capsys):
    # enable set in the dip glitches on the step's edge, then a fresh reset and enable follow
    waves.write(tmp_path / "abort.txt", CREEP, rst=[(50.5 * US, 51.2 * US), (60.02 * US, 60.15 * US)],
                en=[(51 * US, 60.004 * US), (60.006 * US, 60.008 * US), (60.16 * US, None)])

    status, figures, _ = run(capsys, "abort", "--dir", str(tmp_path), "--vdd", "1.8")

    assert status == 0
    assert figures == [("aborted", "0"), ("enable_us", "0.1572"), ("reset_ns", "130.00")]


def test_abort_without_enable_after_step(tmp_path, capsys):
    waves.write(tmp_path / "abort.txt", CREEP, rst=[(50.5 * US, 50.9 * US)], en=[(51 * US, None)])

    status, figures, err = run(capsys, "abort", "--dir", str(tmp_path), "--vdd", "1.8")

    assert status == 1
    assert err == "measure abort: enable did not rise after the step\n"


# Bursts

def test_bursts(capsys):
    status, figures, err = run(capsys, "bursts", "--dir", case("bursts"))

    assert status == 0
    assert figures == [("sequence_ok", "1"), ("en_fall_vdd", "0.3000"), ("rearms", "3"),
                       ("overlap_ns", "-100000.00")]
    assert err == ""


def test_bursts_late_fall(tmp_path, capsys):
    waves.write(tmp_path / "bursts.txt", *waves.bursts((0.30, 0.15, 0.45)))

    status, figures, err = run(capsys, "bursts", "--dir", str(tmp_path))

    assert status == 0
    assert figures == [("sequence_ok", "0"), ("en_fall_vdd", "0.0000"), ("rearms", "3"),
                       ("overlap_ns", "-100000.00")]
    assert err == "note: gap 2: enable is not low at 0.25 V\n"


def test_bursts_missing_reset(tmp_path, capsys):
    waves.write(tmp_path / "bursts.txt", *waves.bursts(resets={0, 1}))

    status, figures, err = run(capsys, "bursts", "--dir", str(tmp_path))

    assert status == 0
    assert figures == [("sequence_ok", "0"), ("en_fall_vdd", "0.3000"), ("rearms", "2"),
                       ("overlap_ns", "-100000.00")]
    assert err == "note: enable rose at 8500.00 us with no reset before it\n"


@pytest.mark.parametrize("end, supply", [(10.76 * MS, "0.240"), (10.5 * MS, "0.500")])
def test_bursts_cut_short(tmp_path, capsys, end, supply):
    # the last gap sinks from 1.0 V at 10 ms to zero at 11 ms
    points, rst, en = waves.bursts()
    points = [point for point in points if point[0] < end] + [(end, waves.interpolate(points, end))]
    waves.write(tmp_path / "bursts.txt", points, rst, en)

    status, figures, err = run(capsys, "bursts", "--dir", str(tmp_path))

    assert status == 1
    assert figures == []
    assert err == f"measure bursts: the trace ends at {end * 1e3:.3f} ms with the supply still at {supply} V\n"


# Collapse

def collapse_cycles(enable_falls, resets=(0, 1, 2)):
    """Three 1.1 ms cycles: climb to 1.8 V in 0.1 ms, hold to 0.3 ms, fall at
    15 V/ms. Reset pulses from 0.4 V to 0.8 V and enable rises at 0.9 V on
    the climb; enable falls where the supply is at enable_falls[k]."""
    supply, rst, en = [], [], []
    for k, fall in enumerate(enable_falls):
        base = k * 1.1 * MS
        supply += [(base, 0.0), (base + 0.1 * MS, 1.8), (base + 0.3 * MS, 1.8),
                   (base + 0.42 * MS, 0.0)]
        if k in resets:
            rst.append((base + 0.4 / 18 * MS, base + 0.8 / 18 * MS))
        en.append((base + 0.9 / 18 * MS, base + (0.3 + (1.8 - fall) / 15) * MS))
    supply.append((3.3 * MS, 0.0))
    return supply, rst, en


def test_collapse(tmp_path, capsys):
    waves.write(tmp_path / "collapse.txt", *collapse_cycles((0.40, 0.30, 0.35)))

    status, figures, err = run(capsys, "collapse", "--dir", str(tmp_path), "--vsd", "0.45")

    assert status == 0
    assert figures == [("sequence_ok", "1"), ("en_fall_vdd", "0.3000"), ("rearms", "3"), ("delay_us", "10.001")]
    assert err == ""


def test_collapse_late_fall(tmp_path, capsys):
    waves.write(tmp_path / "collapse.txt", *collapse_cycles((0.40, 0.20, 0.35), resets=(0, 1)))

    status, figures, err = run(capsys, "collapse", "--dir", str(tmp_path))

    assert status == 0
    assert figures == [("sequence_ok", "0"), ("en_fall_vdd", "0.0000"), ("rearms", "2")]
    assert "gap 2: enable is not low at 0.25 V" in err
    assert "no reset before it" in err


@pytest.mark.parametrize("end", [1.1 * MS, 0.5 * MS])
def test_collapse_one_cycle_ends_after_collapse(tmp_path, capsys, end):
    supply, rst, en = collapse_cycles((0.35,))
    supply[-1] = (end, 0.0)
    waves.write(tmp_path / "collapse.txt", supply, rst, en)

    status, figures, err = run(capsys, "collapse", "--dir", str(tmp_path), "--vsd", "0.45")

    assert status == 0
    assert figures == [("sequence_ok", "1"), ("en_fall_vdd", "0.3500"), ("rearms", "1"), ("delay_us", "6.667")]
    assert err == ""


def test_collapse_cut_short(tmp_path, capsys):
    # the supply passes 0.25 V at 0.4033 ms and is at 0.21 V where the trace ends
    supply, rst, en = collapse_cycles((0.35,))
    supply[-2:] = [(0.4060 * MS, 0.21)]
    waves.write(tmp_path / "collapse.txt", supply, rst, en)

    status, figures, err = run(capsys, "collapse", "--dir", str(tmp_path))

    assert status == 1
    assert figures == []
    assert err == "measure collapse: the trace ends at 0.406 ms with the supply still at 0.210 V\n"


def test_collapse_missing_file(tmp_path, capsys):
    status, figures, err = run(capsys, "collapse", "--dir", str(tmp_path))

    assert status == 1
    assert figures == []
    assert "collapse.txt: no such file" in err


# Collapse that outruns the brown-out path

# ramp to 1.8 V, hold, fall at 0.18 V/us from 60 us, rest at zero, climb at 8 mV/us from 100 us
OUTRUN = [(0, 0.0), (20 * US, 1.8), (60 * US, 1.8), (70 * US, 0.0), (100 * US, 0.0), (300 * US, 1.6)]


def test_outrun(tmp_path, capsys):
    waves.write(tmp_path / "outrun.txt", OUTRUN, rst=[(3 * US, 6 * US), (150 * US, 152 * US)],
                en=[(7 * US, 69.5 * US), (151 * US, None)])

    status, figures, err = run(capsys, "outrun", "--dir", str(tmp_path))

    assert status == 0
    assert figures == [("outran", "1"), ("sequence_ok", "1"), ("overlap_ns", "1000.00")]
    assert err == ""


def test_outrun_swapped_edges(tmp_path, capsys):
    waves.write(tmp_path / "outrun.txt", OUTRUN, rst=[(3 * US, 6 * US), (151 * US, 152 * US)],
                en=[(7 * US, 69.5 * US), (150 * US, None)])

    status, figures, err = run(capsys, "outrun", "--dir", str(tmp_path))

    assert status == 1
    assert figures == [("outran", "1"), ("sequence_ok", "0")]
    assert err == ("note: enable rose at 150.00 us with no reset before it\n"
                   "measure outrun: no enable rise after a reset rise\n")


def test_outrun_missing_file(tmp_path, capsys):
    status, figures, err = run(capsys, "outrun", "--dir", str(tmp_path))

    assert status == 1
    assert figures == []
    assert "outrun.txt: no such file" in err


def test_outrun_garbled(tmp_path, capsys):
    path = waves.write(tmp_path / "outrun.txt", OUTRUN, rst=[(3 * US, 6 * US), (150 * US, 152 * US)],
                       en=[(7 * US, 69.5 * US), (151 * US, None)])
    lines = path.read_text().splitlines()
    lines[5] = lines[5].rsplit(" ", 1)[0] + " high"
    path.write_text("\n".join(lines) + "\n")

    status, figures, err = run(capsys, "outrun", "--dir", str(tmp_path))

    assert status == 1
    assert figures == []
    assert "outrun.txt:6: not a number" in err


# Slow dips

def write_plan(tmp_path, text="dips 2\n"):
    (tmp_path / "dip_plan.txt").write_text(text)


def test_dip(capsys):
    status, figures, err = run(capsys, "dip", "--dir", case("dip"))

    assert status == 0
    assert figures == [("sequence_ok", "1"), ("brownouts", "1")]
    assert err == ""


def test_dip_enable_without_reset(tmp_path, capsys):
    waves.write(tmp_path / "dip.txt", *waves.dips(falls=(0.42, 0.47), resets={1}))
    write_plan(tmp_path)

    status, figures, err = run(capsys, "dip", "--dir", str(tmp_path))

    assert status == 0
    assert figures == [("sequence_ok", "0"), ("brownouts", "2")]
    assert err == "note: dip 1: enable rose at 137.14 us with no reset before it\n"


def test_dip_count_differs(tmp_path, capsys):
    copy(tmp_path, "dip", "dip.txt")
    write_plan(tmp_path, "dips 5\n")

    status, figures, err = run(capsys, "dip", "--dir", str(tmp_path))

    assert status == 1
    assert figures == []
    assert err == "measure dip: 2 dips in the trace, expected 5\n"


@pytest.mark.parametrize("name", ["dip.txt", "dip_plan.txt"])
def test_dip_missing_file(tmp_path, capsys, name):
    for other in {"dip.txt", "dip_plan.txt"} - {name}:
        copy(tmp_path, "dip", other)

    status, figures, err = run(capsys, "dip", "--dir", str(tmp_path))

    assert status == 1
    assert figures == []
    assert f"{name}: no such file" in err


@pytest.mark.parametrize("text, message", [
    ("dips two\n", "dip_plan.txt:1: not a number: 'dips two'"),
    ("dips 2 3\n", "dip_plan.txt:1: expected a name and a value: 'dips 2 3'"),
    ("floors 2\n", "dip_plan.txt: no dip count"),
    ("dips 2.5\n", "dip_plan.txt: 2.5 is not a count of dips"),
    ("dips 0\n", "dip_plan.txt: 0 is not a count of dips"),
    ("", "dip_plan.txt: no dip count"),
])
def test_dip_garbled_plan(tmp_path, capsys, text, message):
    copy(tmp_path, "dip", "dip.txt")
    write_plan(tmp_path, text)

    status, figures, err = run(capsys, "dip", "--dir", str(tmp_path))

    assert status == 1
    assert figures == []
    assert message in err


def test_dip_garbled_trace(tmp_path, capsys):
    copy(tmp_path, "dip", "dip_plan.txt")
    lines = open(os.path.join(case("dip"), "dip.txt")).read().splitlines()
    lines[7] = " ".join(lines[7].split()[:5])
    (tmp_path / "dip.txt").write_text("\n".join(lines) + "\n")

    status, figures, err = run(capsys, "dip", "--dir", str(tmp_path))

    assert status == 1
    assert figures == []
    assert "dip.txt:8: 5 fields, expected 6" in err


# Fast dips

def test_fastdip(capsys):
    status, figures, err = run(capsys, "fastdip", "--dir", case("fastdip"))

    assert status == 0
    assert figures == [("sequence_ok", "1"), ("breached", "0")]
    assert err == ""


def test_fastdip_enable_kept(tmp_path, capsys):
    waves.write(tmp_path / "fastdip.txt", *waves.fastdips(kept={0, 3}))

    status, figures, err = run(capsys, "fastdip", "--dir", str(tmp_path))

    assert status == 0
    assert figures == [("sequence_ok", "0"), ("breached", "2")]
    assert err == ("note: dip 1: enable is high at 63.00 us as the supply returns\n"
                   "note: dip 1: enable never rises after the supply returns\n"
                   "note: dip 4: enable is high at 191.00 us as the supply returns\n"
                   "note: dip 4: enable never rises after the supply returns\n")


def test_fastdip_missing_file(tmp_path, capsys):
    status, figures, err = run(capsys, "fastdip", "--dir", str(tmp_path))

    assert status == 1
    assert figures == []
    assert "fastdip.txt: no such file" in err


def test_fastdip_garbled(tmp_path, capsys):
    lines = open(os.path.join(case("fastdip"), "fastdip.txt")).read().splitlines()
    lines[9] = lines[9].rsplit(" ", 1)[0] + " x"
    (tmp_path / "fastdip.txt").write_text("\n".join(lines) + "\n")

    status, figures, err = run(capsys, "fastdip", "--dir", str(tmp_path))

    assert status == 1
    assert figures == []
    assert "fastdip.txt:10: not a number" in err


# Valley

VALLEY = [(0, 0.0), (0.9 * MS, 1.8), (2 * MS, 1.2), (3 * MS, 0.9), (4 * MS, 1.5)]


def test_valley(tmp_path, capsys):
    waves.write(tmp_path / "valley.txt", VALLEY, rst=[(0.2 * MS, 0.4 * MS)], en=[(0.5 * MS, None)])

    status, figures, _ = run(capsys, "valley", "--dir", str(tmp_path))

    assert status == 0
    assert figures == [("sequence_ok", "1"), ("enables", "1"), ("vdd_min", "0.9000")]


def test_valley_short_trace(tmp_path, capsys):
    short = [(0, 0.0), (0.5 * MS, 1.8), (0.9 * MS, 1.2)]
    waves.write(tmp_path / "valley.txt", short, rst=[(0.2 * MS, 0.4 * MS)], en=[(0.5 * MS, None)])

    status, _, err = run(capsys, "valley", "--dir", str(tmp_path))

    assert status == 1
    assert "shorter than 0.001 s" in err


def test_valley_without_enable(tmp_path, capsys):
    waves.write(tmp_path / "valley.txt", VALLEY, rst=[(0.2 * MS, 0.4 * MS)])

    status, _, err = run(capsys, "valley", "--dir", str(tmp_path))

    assert status == 1
    assert err == "measure valley: enable never rose\n"


# Idle current

def test_idle(capsys):
    status, figures, _ = run(capsys, "idle", "--dir", case("idle"))

    assert status == 0
    assert figures == [("current_ua", "0.7000")]


def test_idle_without_current_column(tmp_path, capsys):
    copy(tmp_path, "turnon", "turnon_1k.txt", "idle.txt")

    status, _, err = run(capsys, "idle", "--dir", str(tmp_path))

    assert status == 1
    assert "idle.txt:1: 6 fields, expected 8" in err
