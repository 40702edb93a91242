# ----------------------------------------------------------------------------
# test_waveform.py   Reader, window and DFT tests
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from measure.tests.synthetic import jittered_time, sine, write_wrdata
from measure.waveform import (MeasurementError, Window, crossings, read_wrdata,
                              window_mean)


# ----------------------------------------------------------------------------
# Reader
# ----------------------------------------------------------------------------

def test_reads_columns_by_position(tmp_path):
    time = np.linspace(0, 1e-9, 11)
    path = write_wrdata(tmp_path / "a.txt", ["time", "v(a)", "i(v1)"], [time, 2 * time, -time])
    names, (scale, first, second) = read_wrdata(path, 3)
    assert names == ["time", "v(a)", "i(v1)"]
    assert np.allclose(first, 2 * time, rtol=1e-7)
    assert np.allclose(second, -time, rtol=1e-7)


def test_reads_ngspice_layout(tmp_path):
    path = tmp_path / "a.txt"
    path.write_text(" time            v(in)          \n"
                    " 0.00000000e+00  0.00000000e+00 \n"
                    " 1.00000000e-12  6.28318489e-04 \n")
    _, (time, values) = read_wrdata(path, 2)
    assert time[1] == 1e-12 and values[1] == pytest.approx(6.28318489e-04)


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("0 1\n1 2\n2 3\n", "no header"),
    ("time a\n0 1\n", "fewer than two rows"),
    ("time a b\n0 1 2\n1 2 3\n", "3 columns"),
    ("time a\n0 1\n1 2 3\n", "line 3 has 3 values"),
    ("time a\n0 1\n1 0x2z\n", "'0x2z' is not a number"),
    ("time a\n0 1\n1 nan\n", "NaN"),
    ("time a\n0 1\n1 inf\n", "infinite"),
    ("time a\n0 1\n1 2\n1 3\n", "line 4: scale does not increase"),
    ("time a\n0 1\n2 2\n1 3\n", "scale does not increase"),
])
def test_bad_files_fail(tmp_path, text, message):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError, match=message):
        read_wrdata(path, 2)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        read_wrdata(tmp_path / "absent.txt", 2)


def test_too_few_columns_fails(tmp_path):
    path = write_wrdata(tmp_path / "a.txt", ["time", "a"], [np.arange(3.0), np.arange(3.0)])
    with pytest.raises(MeasurementError, match="at least 4"):
        read_wrdata(path, min_columns=4)


# ----------------------------------------------------------------------------
# Windows and DFT
# ----------------------------------------------------------------------------

def test_amplitude_picks_one_tone():
    time = jittered_time(60e-9, 5e-12)
    values = 0.3 + sine(time, 0.02, 2.44e9, 0.7) + sine(time, 0.5, 2.40e9) + sine(time, 0.1, 40e6)
    window = Window(time, 5e-9, 50e-9, 2.44e9)
    assert window.amplitude(values, 2.44e9) == pytest.approx(0.02, rel=2e-3)
    assert window.amplitude(values, 40e6) == pytest.approx(0.1, rel=1e-4)


def test_partial_period_fails():
    time = np.arange(0, 60e-9, 5e-12)
    window = Window(time, 5e-9, 50.1e-9, 2.44e9)
    with pytest.raises(MeasurementError, match="not a whole number"):
        window.amplitude(sine(time, 1, 40e6), 40e6)


def test_sparse_grid_fails():
    time = np.arange(0, 60e-9, 25e-12)
    with pytest.raises(MeasurementError, match="needed"):
        Window(time, 5e-9, 50e-9, 2.44e9)


def test_window_outside_record_fails():
    time = np.arange(0, 60e-9, 5e-12)
    with pytest.raises(MeasurementError, match="outside the record"):
        Window(time, 20e-9, 50e-9, 40e6)


def test_window_mean_is_time_weighted():
    time = np.concatenate((np.linspace(0, 50e-9, 501), [100e-9]))
    values = np.where(time <= 50e-9, 1.0, 3.0)
    values[-2] = 1.0
    assert window_mean(time, values, 0, 100e-9) == pytest.approx(1.5, rel=1e-9)
    assert window_mean(time, values, 50e-9, 50e-9) == pytest.approx(2.0, rel=1e-9)


def test_crossings_by_direction():
    time = np.array([0, 1, 2, 3, 4.0])
    values = np.array([0, 2, 2, 0, 0.0])
    assert crossings(time, values, 1.0, rising=True) == pytest.approx([0.5])
    assert crossings(time, values, 1.0, rising=False) == pytest.approx([2.5])
