# ----------------------------------------------------------------------------
# test_waves.py    tests of the wrdata reader and interpolation
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
from waves import read_wrdata, sample_at  # noqa: E402

CASES = Path(__file__).parent / "cases"
STROBE = CASES / "strobe.txt"


def write(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    return path


# ----------------------------------------------------------------------------
# ngspice file
# ----------------------------------------------------------------------------

def test_reads_ngspice_file():
    waves = read_wrdata(STROBE)
    names = ["time", "v(valid)", "v(chan)"] + [f"v(code{bit})"
                                               for bit in range(7, -1, -1)]
    assert list(waves) == names
    time = waves["time"]
    assert time[0] == 0.0
    assert time[-1] == pytest.approx(10e-9, rel=1e-9)
    assert all(waves[name].shape == time.shape for name in names)


def test_ngspice_values_follow_sources():
    waves = read_wrdata(STROBE)
    time = waves["time"]
    level = sample_at(time, waves["v(valid)"], [1e-9, 3e-9, 5e-9, 8e-9])
    assert level == pytest.approx([0.0, 1.2, 0.0, 1.2], abs=1e-9)
    code0 = sample_at(time, waves["v(code0)"], [6.9e-9, 7.05e-9, 7.2e-9])
    assert code0 == pytest.approx([0.0, 0.6, 1.2], abs=1e-9)


# ----------------------------------------------------------------------------
# bad files
# ----------------------------------------------------------------------------

def good_lines():
    return STROBE.read_text().splitlines()


def test_missing_file(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        read_wrdata(tmp_path / "absent.txt")


@pytest.mark.parametrize("text", ["", "\n  \n"])
def test_empty_file(tmp_path, text):
    with pytest.raises(ValueError, match="empty"):
        read_wrdata(write(tmp_path, text))


def test_header_only(tmp_path):
    with pytest.raises(ValueError, match="no data rows"):
        read_wrdata(write(tmp_path, good_lines()[0] + "\n"))


def test_header_without_time(tmp_path):
    # without wr_vecnames the first line is already data
    lines = good_lines()[1:]
    with pytest.raises(ValueError, match="'time'"):
        read_wrdata(write(tmp_path, "\n".join(lines)))


def test_short_row(tmp_path):
    lines = good_lines()
    lines[5] = " ".join(lines[5].split()[:-1])
    with pytest.raises(ValueError, match=":6: 10 fields, header has 11"):
        read_wrdata(write(tmp_path, "\n".join(lines)))


def test_long_row(tmp_path):
    lines = good_lines()
    lines[5] += " 0.0"
    with pytest.raises(ValueError, match="12 fields"):
        read_wrdata(write(tmp_path, "\n".join(lines)))


@pytest.mark.parametrize("field", ["1.2V", "abc", "--"])
def test_field_not_a_number(tmp_path, field):
    lines = good_lines()
    fields = lines[7].split()
    fields[3] = field
    lines[7] = " ".join(fields)
    with pytest.raises(ValueError, match=":8: field is not a number"):
        read_wrdata(write(tmp_path, "\n".join(lines)))


def test_non_finite_field(tmp_path):
    lines = good_lines()
    fields = lines[7].split()
    fields[2] = "nan"
    lines[7] = " ".join(fields)
    with pytest.raises(ValueError, match="non-finite"):
        read_wrdata(write(tmp_path, "\n".join(lines)))


def test_repeated_time(tmp_path):
    lines = good_lines()
    lines.insert(9, lines[8])
    with pytest.raises(ValueError, match="not increasing"):
        read_wrdata(write(tmp_path, "\n".join(lines)))


def test_second_sweep_restarts_time(tmp_path):
    lines = good_lines()
    lines = lines + [""] + lines[1:]
    with pytest.raises(ValueError, match="not increasing"):
        read_wrdata(write(tmp_path, "\n".join(lines)))


# ----------------------------------------------------------------------------
# interpolation
# ----------------------------------------------------------------------------

def test_sample_at_interpolates():
    time = np.array([0.0, 1.0, 3.0, 4.0])
    values = np.array([0.0, 2.0, -2.0, 5.0])
    result = sample_at(time, values, [0.0, 0.25, 2.0, 2.5, 3.5, 4.0])
    assert result == pytest.approx([0.0, 0.5, 0.0, -1.0, 1.5, 5.0], abs=1e-12)


@pytest.mark.parametrize("instant", [-1e-3, 4.001, float("nan")])
def test_sample_outside_record(instant):
    with pytest.raises(ValueError):
        sample_at([0.0, 1.0, 4.0], [0.0, 1.0, 2.0], [1.0, instant])


def test_sample_bad_record():
    with pytest.raises(ValueError, match="differ in length"):
        sample_at([0.0, 1.0, 2.0], [0.0, 1.0], [0.5])
    with pytest.raises(ValueError, match="not increasing"):
        sample_at([0.0, 2.0, 1.0], [0.0, 1.0, 2.0], [0.5])
