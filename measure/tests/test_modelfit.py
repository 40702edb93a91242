# ----------------------------------------------------------------------------
# test_modelfit.py   Model parameter fit tests
# ----------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import modelfit
from measure.tests.synthetic import jittered_time, sine, write_wrdata
from measure.waveform import MeasurementError

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from model import bench                                          # noqa: E402


# ----------------------------------------------------------------------------
# Commutation
# ----------------------------------------------------------------------------

def test_hard_switch_gives_four_over_pi():
    assert modelfit.commutation_coefficient(1.0, 1e-4) == pytest.approx(4 / math.pi, rel=1e-3)


def test_soft_switch_gives_linear_gain():
    assert modelfit.commutation_coefficient(1e-3, 1.0) == pytest.approx(1e-3, rel=1e-3)


def test_commutation_needs_positive_values():
    with pytest.raises(MeasurementError):
        modelfit.commutation_coefficient(0.8, 0.0)


# ----------------------------------------------------------------------------
# Cubic term
# ----------------------------------------------------------------------------

def currents_of(gm1, gm3, amplitudes, commutation):
    return [commutation / 2 * (gm1 * a + 0.75 * gm3 * a ** 3) for a in amplitudes]


@pytest.mark.parametrize("gm3", [-10e-3, 4e-3])
def test_known_cubic(gm3):
    amplitudes = [0.004, 0.04]
    currents = currents_of(6e-3, gm3, amplitudes, 1.27)
    gm1, fitted = modelfit.transconductance_terms(amplitudes, currents, 1.27)
    assert gm1 == pytest.approx(6e-3, rel=1e-9)
    assert fitted == pytest.approx(gm3, rel=1e-6)


def test_levels_in_either_order():
    amplitudes = [0.04, 0.004]
    currents = currents_of(6e-3, -10e-3, amplitudes, 1.27)
    assert modelfit.transconductance_terms(amplitudes, currents, 1.27)[1] == pytest.approx(-10e-3, rel=1e-6)


@pytest.mark.parametrize("amplitudes, currents", [
    ([0.004], [1e-5]),
    ([0.004, 0.0041], [1e-5, 1.02e-5]),
    ([0.004, 0.04], [1e-5, 0.0]),
    ([0.004, 0.04], [1e-5, float("nan")]),
])
def test_unusable_levels_fail(amplitudes, currents):
    with pytest.raises(MeasurementError):
        modelfit.transconductance_terms(amplitudes, currents, 1.27)


# ----------------------------------------------------------------------------
# Two poles
# ----------------------------------------------------------------------------

def two_pole_response(frequency, z0, f1, f2):
    return z0 / ((1 + 1j * frequency / f1) * (1 + 1j * frequency / f2))


@pytest.mark.parametrize("f1, f2", [(350e6, 800e6), (800e6, 350e6)])
def test_known_two_poles(f1, f2):
    frequency = np.logspace(6, 9.7, 150)
    z0, low, high = modelfit.two_poles(frequency, two_pole_response(frequency, 1000, f1, f2), 1e6, 1e9)
    assert z0 == pytest.approx(1000, rel=1e-4)
    assert low == pytest.approx(350e6, rel=1e-3)
    assert high == pytest.approx(800e6, rel=1e-3)


def test_inverted_response_keeps_its_sign():
    frequency = np.logspace(6, 9.7, 150)
    z0, _, _ = modelfit.two_poles(frequency, -two_pole_response(frequency, 500, 300e6, 1e9), 1e6, 1e9)
    assert z0 == pytest.approx(-500, rel=1e-4)


def test_three_pole_response_is_refused():
    frequency = np.logspace(6, 9.7, 150)
    response = two_pole_response(frequency, 1000, 200e6, 200e6) / (1 + 1j * frequency / 200e6)
    with pytest.raises(MeasurementError, match="miss"):
        modelfit.two_poles(frequency, response, 1e6, 1e9)


def test_empty_band_fails():
    frequency = np.logspace(6, 7, 20)
    with pytest.raises(MeasurementError):
        modelfit.two_poles(frequency, two_pole_response(frequency, 1000, 3e8, 1e9), 1e8, 1e9)


# ----------------------------------------------------------------------------
# Input admittance
# ----------------------------------------------------------------------------

def test_parallel_rc():
    frequency = 2.44e9
    r_in, c_in = modelfit.input_admittance(complex(1 / 200, 2 * math.pi * frequency * 60e-15), frequency)
    assert r_in == pytest.approx(200)
    assert c_in == pytest.approx(60e-15)


def test_negative_conductance_fails():
    with pytest.raises(MeasurementError):
        modelfit.input_admittance(complex(-1e-3, 1e-3), 2.44e9)


# ----------------------------------------------------------------------------
# Front-end run of the model bench
# ----------------------------------------------------------------------------

def write_front_end(folder, gm_small, gm_large, z_load):
    time = jittered_time(250e-9, 5e-12)
    step = time >= 150e-9
    rf_peak = np.where(step, 0.04, 0.004)
    rf = rf_peak * np.sin(2 * np.pi * bench.RF_HZ * time)
    mix = np.where(step, gm_large * 0.04, gm_small * 0.004) * np.sin(2 * np.pi * bench.IF_HZ * time)
    mix = mix + sine(time, 2e-4, bench.LO_HZ)
    if_out = z_load * gm_small * 0.004 * np.sin(2 * np.pi * bench.IF_HZ * time + 0.3)
    write_wrdata(folder / "front_end.txt", ["time", "rf", "mix", "if"], [time, rf, mix, if_out])


def test_front_end_terms(tmp_path):
    write_front_end(tmp_path, 4e-3, 3.8e-3, 900.0)
    gm1, gm3, at_if = bench.front_end_terms(tmp_path)
    half = modelfit.commutation_coefficient(bench.LO_PEAK, bench.V_SWITCH) / 2
    for amplitude, conversion in [(0.004, 4e-3), (0.04, 3.8e-3)]:
        assert half * (gm1 + 0.75 * gm3 * amplitude ** 2) == pytest.approx(conversion, rel=1e-3)
    assert gm3 < 0
    assert at_if == pytest.approx(900.0, rel=1e-3)


def test_front_end_missing_run_fails(tmp_path):
    with pytest.raises(MeasurementError):
        bench.front_end_terms(tmp_path)


def test_front_end_garbled_run_fails(tmp_path):
    (tmp_path / "front_end.txt").write_text("time rf mix if\n1e-9 0.1 nan 0.2\n2e-9 x 0.1 0.3\n")
    with pytest.raises(MeasurementError):
        bench.front_end_terms(tmp_path)


def test_model_bench_needs_its_environment(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert bench.main([]) == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err
