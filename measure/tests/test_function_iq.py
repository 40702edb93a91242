# ----------------------------------------------------------------------------
# test_function_iq.py   Quadrature pair wake-up tests
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from measure import function_iq
from measure.tests.synthetic import sine, write_wrdata
from measure.tests.test_function import (IF_HZ, IF_PEAK, RF_HZ, RF_PEAK, STOP, expected_wake,
                                         pd_wave, wake_envelope)


@pytest.fixture
def time():
    return np.arange(0, STOP + 1e-12, 10e-12)


def write_pair(folder, time, envelope_i, envelope_q, q_scale=1.0):
    pd = pd_wave(time, [(100e-9, False)])
    rf = sine(time, RF_PEAK, RF_HZ)
    if_i = envelope_i * np.sin(2 * np.pi * IF_HZ * time)
    if_q = q_scale * envelope_q * np.sin(2 * np.pi * IF_HZ * time)
    write_wrdata(folder / "function_iq.txt", ["time", "v(pd)", "rf", "ifi", "ifq"],
                 [time, pd, rf, if_i, if_q])


@pytest.mark.parametrize("late", ["i", "q"])
def test_slower_path_sets_wake(tmp_path, run_main, time, late):
    early, slow = wake_envelope(time, 100.5e-9), wake_envelope(time, 140.5e-9)
    envelopes = (slow, early) if late == "i" else (early, slow)
    write_pair(tmp_path, time, *envelopes)
    code, figures, _ = run_main(function_iq, tmp_path, [])
    assert code == 0
    # counted from the 50% point of the pd edge, 100.5 ns
    assert figures["wake_ns"] == pytest.approx((expected_wake(140.5e-9) + 40e-9) * 1e9, abs=0.51)
    assert figures[f"wake_{late}_ns"] == figures["wake_ns"]
    other = "q" if late == "i" else "i"
    assert figures[f"wake_{other}_ns"] == pytest.approx(expected_wake(100.5e-9) * 1e9, abs=0.51)


def test_gain_of_each_path(tmp_path, run_main, time):
    envelope = wake_envelope(time, 100.5e-9)
    write_pair(tmp_path, time, envelope, envelope, q_scale=0.5)
    code, figures, _ = run_main(function_iq, tmp_path, [])
    assert code == 0
    assert figures["gain_i_db"] == pytest.approx(20 * math.log10(IF_PEAK / RF_PEAK), abs=0.05)
    assert figures["gain_q_db"] == pytest.approx(figures["gain_i_db"] - 6.02, abs=0.05)


def test_dead_q_path_fails(tmp_path, run_main, time):
    write_pair(tmp_path, time, wake_envelope(time, 100.5e-9), np.zeros_like(time))
    code, _, err = run_main(function_iq, tmp_path, [])
    assert code == 1 and "Q path" in err and "never woke" in err


def test_single_path_file_fails(tmp_path, run_main, time):
    write_wrdata(tmp_path / "function_iq.txt", ["time", "pd", "rf", "if"], [time] * 4)
    code, _, err = run_main(function_iq, tmp_path, [])
    assert code == 1 and "4 columns, 5 expected" in err


def test_missing_file_fails(tmp_path, run_main):
    code, _, err = run_main(function_iq, tmp_path, [])
    assert code == 1 and "cannot read" in err
