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
# Third-order terms and intercepts
# ----------------------------------------------------------------------------

def intermodulation_of(linear, cubic, drive, phases=(0.4, -1.1)):
    """Output phasors of y = k1 x + k3 x^3 for two tones of amplitude A."""
    first, second = (np.exp(1j * phase) for phase in phases)
    fundamentals, products = [], []
    for amplitude in drive:
        gain = linear * amplitude + 9 / 4 * cubic * amplitude ** 3
        fundamentals.append([gain * first, gain * second])
        product = 0.75 * cubic * amplitude ** 3
        products.append([product * first ** 2 / second, product * second ** 2 / first])
    return fundamentals, products


@pytest.mark.parametrize("drive", [[0.02, 0.0356], [0.0356, 0.02]])
@pytest.mark.parametrize("cubic", [-0.011, 0.004])
def test_known_intermodulation(drive, cubic):
    fundamentals, products = intermodulation_of(6.5e-3, cubic, drive)
    linear, fitted = modelfit.intermodulation_terms(drive, fundamentals, products)
    assert linear == pytest.approx(6.5e-3, rel=1e-9)
    assert fitted == pytest.approx(cubic, rel=1e-9)


def test_products_in_quadrature_fail():
    fundamentals, products = intermodulation_of(6.5e-3, -0.011, [0.02, 0.0356])
    with pytest.raises(MeasurementError, match="phase"):
        modelfit.intermodulation_terms([0.02, 0.0356], fundamentals, np.asarray(products) * 1j)


def test_products_off_the_third_order_slope_fail():
    fundamentals, products = intermodulation_of(6.5e-3, -0.011, [0.02, 0.0356])
    products = np.asarray(products)
    products[1] *= 0.0356 / 0.02
    with pytest.raises(MeasurementError, match="third-order"):
        modelfit.intermodulation_terms([0.02, 0.0356], fundamentals, products)


@pytest.mark.parametrize("drive", [[0.02], [0.02, float("nan")], [0.02, 0.0201], [0.02, -0.0356]])
def test_unusable_intermodulation_levels_fail(drive):
    fundamentals, products = intermodulation_of(6.5e-3, -0.011, [0.02, 0.0356][:len(drive)])
    with pytest.raises(MeasurementError):
        modelfit.intermodulation_terms(drive, fundamentals, products)


@pytest.mark.parametrize("cubic", [-3e-3, 3e-3])
def test_intercept_amplitude(cubic):
    # the cubic term's fundamental equals the linear one at the intercept
    amplitude = modelfit.intercept_amplitude(6e-3, cubic)
    assert 0.75 * abs(cubic) * amplitude ** 3 == pytest.approx(6e-3 * amplitude, rel=1e-9)
    assert amplitude == pytest.approx(math.sqrt(4 / 3 * 2), rel=1e-9)


@pytest.mark.parametrize("linear, cubic", [(6e-3, 0.0), (-6e-3, 1e-3), (6e-3, float("nan"))])
def test_no_intercept_fails(linear, cubic):
    with pytest.raises(MeasurementError):
        modelfit.intercept_amplitude(linear, cubic)


# ----------------------------------------------------------------------------
# Real poles
# ----------------------------------------------------------------------------

def pole_response(frequency, z0, *poles):
    return z0 / np.prod([1 + 1j * frequency / pole for pole in poles], axis=0)


@pytest.mark.parametrize("poles", [(350e6, 800e6, 1.6e9), (1.6e9, 350e6, 800e6)])
def test_known_three_poles(poles):
    frequency = np.logspace(6, 9.7, 150)
    z0, found = modelfit.real_poles(frequency, pole_response(frequency, 1000, *poles), 1e6, 1e9)
    assert z0 == pytest.approx(1000, rel=1e-3)
    assert found == pytest.approx(sorted(poles), rel=2e-2)


def test_known_two_poles():
    frequency = np.logspace(6, 9.7, 150)
    z0, found = modelfit.real_poles(frequency, pole_response(frequency, 1000, 350e6, 800e6), 1e6, 1e9, count=2)
    assert z0 == pytest.approx(1000, rel=1e-4)
    assert found == pytest.approx((350e6, 800e6), rel=1e-3)


def test_inverted_response_keeps_its_sign():
    frequency = np.logspace(6, 9.7, 150)
    z0, _ = modelfit.real_poles(frequency, -pole_response(frequency, 500, 300e6, 1e9, 2e9), 1e6, 1e9)
    assert z0 == pytest.approx(-500, rel=1e-3)


def test_peaking_response_is_refused():
    # a pole pair with a Q of 2 peaks by 6 dB, which no real poles follow
    frequency = np.logspace(6, 9.7, 150)
    s = 1j * frequency / 300e6
    response = 1000 / (1 + s / 2 + s ** 2)
    with pytest.raises(MeasurementError, match="miss"):
        modelfit.real_poles(frequency, response, 1e6, 1e9)


def test_empty_band_fails():
    frequency = np.logspace(6, 7, 20)
    with pytest.raises(MeasurementError):
        modelfit.real_poles(frequency, pole_response(frequency, 1000, 3e8, 1e9, 2e9), 1e8, 1e9)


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

def two_tone(time, amplitude, frequencies):
    return amplitude * sum(np.sin(2 * np.pi * frequency * time) for frequency in frequencies)


def write_front_end(folder, gm1, gm3, z_load):
    half = modelfit.commutation_coefficient(bench.LO_PEAK, bench.V_SWITCH) / 2
    time = jittered_time(bench.TWO_TONE_SETTLE + bench.TWO_TONE_SPAN, 5e-12)
    for letter, amplitude in [("a", 0.02), ("b", 0.0356)]:
        rf = two_tone(time, amplitude, bench.TONES_HZ)
        tones = two_tone(time, amplitude, [40e6, 45e6])
        mix = half * (gm1 * tones + gm3 * tones ** 3) + sine(time, 2e-4, bench.LO_HZ)
        write_wrdata(folder / f"front_end_{letter}.txt", ["time", "rf", "mix", "if"],
                     [time, rf, mix, z_load * mix])


@pytest.mark.parametrize("gm3", [-10e-3, 6e-3])
def test_front_end_terms(tmp_path, gm3):
    write_front_end(tmp_path, 6.5e-3, gm3, 900.0)
    gm1, fitted, at_if, currents = bench.front_end_terms(tmp_path)
    assert gm1 == pytest.approx(6.5e-3, rel=1e-3)
    assert fitted == pytest.approx(gm3, rel=2e-2)
    assert at_if == pytest.approx(900.0, rel=1e-3)
    assert currents[1] / currents[0] == pytest.approx(1.78, rel=1e-2)


def test_front_end_missing_run_fails(tmp_path):
    with pytest.raises(MeasurementError):
        bench.front_end_terms(tmp_path)


def test_front_end_garbled_run_fails(tmp_path):
    write_front_end(tmp_path, 6.5e-3, -10e-3, 900.0)
    (tmp_path / "front_end_b.txt").write_text("time rf mix if\n1e-9 0.1 nan 0.2\n2e-9 x 0.1 0.3\n")
    with pytest.raises(MeasurementError):
        bench.front_end_terms(tmp_path)


# ----------------------------------------------------------------------------
# IF chain run of the model bench
# ----------------------------------------------------------------------------

def write_if_compression(folder, linear, cubic, low, high):
    level = bench.TWO_TONE_SETTLE + bench.TWO_TONE_SPAN
    time = jittered_time(2 * level, bench.IF_STEP)
    mix = two_tone(time, np.where(time >= level, high, low), [40e6, 45e6])
    if_out = linear * mix + cubic * mix ** 3
    write_wrdata(folder / "if_compression.txt", ["time", "mix", "if"], [time, mix, if_out])


@pytest.mark.parametrize("low, high", [(70e-6, 125e-6), (125e-6, 70e-6)])
def test_if_compression_terms(tmp_path, low, high):
    write_if_compression(tmp_path, 1100.0, -1.5e8, low, high)
    linear, cubic = bench.if_compression_terms(tmp_path)
    assert linear == pytest.approx(1100.0, rel=1e-3)
    assert cubic == pytest.approx(-1.5e8, rel=2e-2)


def test_if_compression_missing_run_fails(tmp_path):
    with pytest.raises(MeasurementError):
        bench.if_compression_terms(tmp_path)


def test_if_compression_garbled_run_fails(tmp_path):
    (tmp_path / "if_compression.txt").write_text("time mix if\n1e-9 0.1 0.2\n2e-9 0.1\n")
    with pytest.raises(MeasurementError):
        bench.if_compression_terms(tmp_path)


@pytest.mark.parametrize("z_if", [1000.0, -1000.0])
def test_compression_term_keeps_the_ratio(z_if):
    # poles far above the IF leave the ratio of the block run
    z3 = bench.compression_term(z_if, (1e15, 1e15, 1e15), 1100.0, -4.4e8)
    assert z3 == pytest.approx(z_if * -4e5, rel=1e-9)


def test_compression_term_corrects_for_the_poles():
    pole = bench.IF_HZ
    z3 = bench.compression_term(1000.0, (pole, 1e15, 1e15), 1000.0, -1e8)
    assert z3 == pytest.approx(-2e8, rel=1e-9)


def test_referred_dbm():
    pins = 2 * bench.side(0) * 200 / 300
    assert bench.referred_dbm(pins, 200.0, 0.0) == pytest.approx(0.0, abs=1e-9)
    assert bench.referred_dbm(pins * 10, 200.0, 0.0) == pytest.approx(20.0, abs=1e-9)
    assert bench.referred_dbm(pins, 200.0, 1e-12) > 0
    with pytest.raises(MeasurementError):
        bench.referred_dbm(0.0, 200.0, 0.0)


def test_model_bench_needs_its_environment(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert bench.main([]) == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err
