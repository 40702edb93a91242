# ----------------------------------------------------------------------------
# test_function.py   Wake-up time and gain tests
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from measure import function
from measure.tests.synthetic import sine, write_wrdata

RF_HZ    = 2.44e9
IF_HZ    = 40e6
PERIOD   = 1 / IF_HZ
STEP     = 0.5e-9
IF_PEAK  = 0.2
RF_PEAK  = 0.05
TAU      = 10e-9
STOP     = 500e-9


def pd_wave(time, edges):
    """pd at 1.8 V with 1 ns edges, given as (time, rising) pairs; starts high."""
    level = np.full_like(time, 1.8)
    for edge, rising in edges:
        ramp = np.clip((time - edge) / 1e-9, 0, 1)
        level = level + (1.8 * ramp if rising else -1.8 * ramp)
    return level


def wake_envelope(time, wake, tail=0.0, tail_tau=2e-6):
    awake = time >= wake
    envelope = np.zeros_like(time)
    rise = time[awake] - wake
    envelope[awake] = IF_PEAK * (1 - np.exp(-rise / TAU)) * (1 - tail * np.exp(-rise / tail_tau))
    return envelope


def write_run(folder, pd, envelope, time):
    rf = sine(time, RF_PEAK, RF_HZ)
    if_out = envelope * np.sin(2 * np.pi * IF_HZ * time) + sine(time, 0.002, 2.40e9)
    write_wrdata(folder / "function.txt", ["time", "v(pd)", "v(rf)", "v(if)"],
                 [time, pd, rf, if_out])


def expected_wake(wake):
    """Closed-form sliding amplitude of the exponential wake, windows on the STEP grid."""
    omega = 2 * np.pi * IF_HZ

    def integral(start, rate):
        k = 1 / TAU + rate
        return np.exp(wake / TAU) * (np.exp(-k * start) - np.exp(-k * (start + PERIOD))) / k

    starts = STEP * np.arange(math.ceil(wake / STEP - 1e-9), round((STOP - PERIOD) / STEP) + 1)
    complex_amplitude = IF_PEAK * (-1j - (integral(starts, 0) - integral(starts, 2j * omega))
                                   / (1j * PERIOD))
    ratio = np.abs(complex_amplitude) / IF_PEAK
    outside = np.abs(20 * np.log10(ratio)) > 1
    return starts[outside][-1] + PERIOD - wake


@pytest.fixture
def time():
    return np.arange(0, STOP + 1e-12, 10e-12)


def test_exponential_wake(tmp_path, run_main, time):
    wake = 100.5e-9
    write_run(tmp_path, pd_wave(time, [(100e-9, False)]), wake_envelope(time, wake), time)
    code, figures, _ = run_main(function, tmp_path, [])
    assert code == 0
    assert figures["wake_ns"] == pytest.approx(expected_wake(wake) * 1e9, abs=0.51)
    assert 30 < figures["wake_ns"] < 40
    assert figures["gain_db"] == pytest.approx(20 * math.log10(IF_PEAK / RF_PEAK), abs=0.05)


def test_wake_counts_from_falling_edge(tmp_path, run_main, time):
    pd = pd_wave(time, [(50e-9, False), (100e-9, True), (150e-9, False)])
    write_run(tmp_path, pd, wake_envelope(time, 150.5e-9), time)
    code, figures, _ = run_main(function, tmp_path, [])
    assert code == 0
    assert figures["wake_ns"] == pytest.approx(expected_wake(150.5e-9) * 1e9, abs=0.51)


def test_already_awake_reads_one_window(tmp_path, run_main, time):
    envelope = np.full_like(time, IF_PEAK)
    write_run(tmp_path, pd_wave(time, [(100e-9, False)]), envelope, time)
    code, figures, _ = run_main(function, tmp_path, [])
    assert code == 0
    assert figures["wake_ns"] == pytest.approx(25.0, abs=0.51)


def test_moving_final_window_fails(tmp_path, run_main, time):
    envelope = wake_envelope(time, 100.5e-9, tail=0.8)
    write_run(tmp_path, pd_wave(time, [(100e-9, False)]), envelope, time)
    code, _, err = run_main(function, tmp_path, [])
    assert code == 1 and "still moves" in err


def test_no_falling_edge_fails(tmp_path, run_main, time):
    for pd in (np.zeros_like(time), np.full_like(time, 1.8)):
        write_run(tmp_path, pd, wake_envelope(time, 100.5e-9), time)
        code, _, err = run_main(function, tmp_path, [])
        assert code == 1 and "no falling pd edge" in err


def test_dead_output_fails(tmp_path, run_main, time):
    write_run(tmp_path, pd_wave(time, [(100e-9, False)]), np.zeros_like(time), time)
    code, _, err = run_main(function, tmp_path, [])
    assert code == 1 and "never woke" in err


def test_wrong_column_count_fails(tmp_path, run_main, time):
    write_wrdata(tmp_path / "function.txt", ["time", "pd", "if"], [time, time, time])
    code, _, err = run_main(function, tmp_path, [])
    assert code == 1 and "3 columns, 4 expected" in err


def test_missing_file_fails(tmp_path, run_main):
    code, _, err = run_main(function, tmp_path, [])
    assert code == 1 and "cannot read" in err
