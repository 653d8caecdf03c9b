import os
import shutil

import pytest

from thorac.measure import MeasureError, read_wrdata

CASES = os.path.join(os.path.dirname(__file__), "cases")
LOGIC = ["vdd", "rst", "en"]


def copy_case(tmp_path, line=None, text=None):
    """The 1 kHz turn-on case, with its third line replaced by `text`."""
    path = tmp_path / "turnon_1k.txt"
    shutil.copy(os.path.join(CASES, "turnon", "turnon_1k.txt"), path)
    if text is not None:
        lines = path.read_text().splitlines()
        lines[line - 1] = text
        path.write_text("\n".join(lines) + "\n")
    return path


# Good files

def test_columns_in_order():
    trace = read_wrdata(os.path.join(CASES, "turnon", "turnon_1k.txt"), LOGIC)

    assert len(trace.time) == 11
    assert trace.time[4] == pytest.approx(0.4e-3)
    assert trace["vdd"][4] == 0.40
    assert trace["rst"][4] == 0.40
    assert trace["en"][4] == 0.0
    assert trace["en"][5] == 0.16


def test_blank_lines_skipped(tmp_path):
    path = copy_case(tmp_path, 3, "")

    assert len(read_wrdata(path, LOGIC).time) == 10


# Bad files

def test_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        read_wrdata(tmp_path / "absent.txt", LOGIC)


@pytest.mark.parametrize("text, message", [
    ("2.0e-04 0.20 2.0e-04 zero 2.0e-04 0.00", r":3: not a number: '2.0e-04 0.20 2.0e-04 zero"),
    ("2.0e-04 0.20 2.0e-04 0.00 2.0e-04", r":3: 5 fields, expected 6"),
    ("2.0e-04 0.20 2.0e-04 0.00 2.0e-04 0.00 0.00", r":3: 7 fields, expected 6"),
    ("2.0e-04 0.20 2.0e-04 nan 2.0e-04 0.00", r":3: NaN or infinite value in the data"),
    ("0.5e-04 0.20 0.5e-04 0.00 0.5e-04 0.00", r":3: time runs backwards"),
])
def test_garbled_line(tmp_path, text, message):
    path = copy_case(tmp_path, 3, text)

    with pytest.raises(MeasureError, match=f"turnon_1k.txt{message}"):
        read_wrdata(path, LOGIC)


def test_infinite_value(tmp_path):
    path = copy_case(tmp_path, 6, "5.0e-04 0.50 5.0e-04 0.50 5.0e-04 inf")

    with pytest.raises(MeasureError, match="turnon_1k.txt:6"):
        read_wrdata(path, LOGIC)


def test_wrong_vector_count(tmp_path):
    with pytest.raises(MeasureError, match=":1: 6 fields, expected 8"):
        read_wrdata(copy_case(tmp_path), LOGIC + ["isupply"])


@pytest.mark.parametrize("text", ["", "0.0 0.0 0.0 0.0 0.0 0.0\n"])
def test_too_short(tmp_path, text):
    path = tmp_path / "short.txt"
    path.write_text(text)

    with pytest.raises(MeasureError, match="fewer than two samples"):
        read_wrdata(path, LOGIC)
