# ----------------------------------------------------------------------------
# test_quadrature.py   I/Q balance and image rejection tests
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from measure import quadrature
from measure.tests.synthetic import jittered_time, sine, write_wrdata
from measure.waveform import MeasurementError

RF_HZ = 2.44e9
IF_HZ = 40e6
ARGV  = ["--start-ns", "40", "--window-ns", "50"]

# 0.5 dB and 2 degrees of imbalance, worked by hand:
# g = 10^(0.5/20) = 1.059254 and cos(2 deg) = 0.999391, so
# IRR = 10 log10((1 + 2.117217 + 1.122018) / (1 - 2.117217 + 1.122018))
#     = 10 log10(4.239235 / 0.0048015) = 29.459 dB
RATIO  = 1.059254
IRR_DB = 29.459


def write_run(folder, i_peak, q_peak, q_shift_deg, rf_peak=0.01, names=None):
    time = jittered_time(100e-9, 5e-12)
    rf = sine(time, rf_peak, RF_HZ)
    settling = 0.05 * np.exp(-time / 3e-9)
    feedthrough = sine(time, 0.01, 2.40e9) + sine(time, 0.003, 80e6)
    if_i = sine(time, i_peak, IF_HZ, 0.4) + settling + feedthrough
    if_q = sine(time, q_peak, IF_HZ, 0.4 + math.radians(q_shift_deg)) - settling + feedthrough
    names = names or ["time", "rf", "ifi", "ifq"]
    write_wrdata(folder / "quadrature.txt", names, [time, rf, if_i, if_q])


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def test_known_imbalance(tmp_path, run_main):
    write_run(tmp_path, 0.02, 0.02 * RATIO, -92)
    code, figures, _ = run_main(quadrature, tmp_path, ARGV)
    assert code == 0
    assert figures["gain_i_db"] == pytest.approx(6.0206, abs=0.01)
    assert figures["gain_q_db"] == pytest.approx(6.5206, abs=0.01)
    assert figures["imbalance_db"] == pytest.approx(0.5, abs=0.001)
    assert figures["phase_error_deg"] == pytest.approx(2.0, abs=0.001)
    assert figures["irr_db"] == pytest.approx(IRR_DB, abs=0.005)


def test_swapped_i_and_q(tmp_path, run_main):
    write_run(tmp_path, 0.02 * RATIO, 0.02, 92)
    code, figures, _ = run_main(quadrature, tmp_path, ARGV)
    assert code == 0
    assert figures["gain_i_db"] == pytest.approx(6.5206, abs=0.01)
    assert figures["gain_q_db"] == pytest.approx(6.0206, abs=0.01)
    assert figures["imbalance_db"] == pytest.approx(0.5, abs=0.001)
    assert figures["phase_error_deg"] == pytest.approx(2.0, abs=0.001)
    assert figures["irr_db"] == pytest.approx(IRR_DB, abs=0.005)


@pytest.mark.parametrize("q_shift_deg", [92, 88, -92, -88])
def test_q_leads_or_lags(tmp_path, run_main, q_shift_deg):
    write_run(tmp_path, 0.02, 0.02 * RATIO, q_shift_deg)
    code, figures, _ = run_main(quadrature, tmp_path, ARGV)
    assert code == 0
    assert figures["phase_error_deg"] == pytest.approx(2.0, abs=0.001)
    assert figures["irr_db"] == pytest.approx(IRR_DB, abs=0.005)


def test_phase_error_alone(tmp_path, run_main):
    write_run(tmp_path, 0.02, 0.02, 85)
    code, figures, _ = run_main(quadrature, tmp_path, ARGV)
    assert code == 0
    assert figures["imbalance_db"] == pytest.approx(0.0, abs=0.001)
    assert figures["phase_error_deg"] == pytest.approx(5.0, abs=0.001)
    assert figures["irr_db"] == pytest.approx(-20 * math.log10(math.tan(math.radians(2.5))), abs=0.005)


def test_exact_balance_fails():
    with pytest.raises(MeasurementError, match="infinite"):
        quadrature.image_rejection_db(1.0, 0.0)


# ----------------------------------------------------------------------------
# Failures
# ----------------------------------------------------------------------------

def test_missing_file_fails(tmp_path, run_main):
    code, _, err = run_main(quadrature, tmp_path, ARGV)
    assert code == 1 and "cannot read" in err


def test_garbled_token_fails(tmp_path, run_main):
    write_run(tmp_path, 0.02, 0.02 * RATIO, -92)
    path = tmp_path / "quadrature.txt"
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    code, _, err = run_main(quadrature, tmp_path, ARGV)
    assert code == 1 and "line 501" in err


def test_partial_window_fails(tmp_path, run_main):
    write_run(tmp_path, 0.02, 0.02 * RATIO, -92)
    code, _, err = run_main(quadrature, tmp_path, ["--start-ns", "40", "--window-ns", "40"])
    assert code == 1 and "whole number" in err


def test_no_rf_fails(tmp_path, run_main):
    write_run(tmp_path, 0.02, 0.02 * RATIO, -92, rf_peak=0.0)
    code, _, err = run_main(quadrature, tmp_path, ARGV)
    assert code == 1 and "no RF" in err


def test_flat_q_fails(tmp_path, run_main):
    time = jittered_time(100e-9, 5e-12)
    write_wrdata(tmp_path / "quadrature.txt", ["time", "rf", "ifi", "ifq"],
                 [time, sine(time, 0.01, RF_HZ), sine(time, 0.02, IF_HZ), np.full_like(time, 0.9)])
    code, _, err = run_main(quadrature, tmp_path, ARGV)
    assert code == 1 and "no Q IF" in err


def test_missing_if_column_fails(tmp_path, run_main):
    time = np.arange(0, 100e-9, 5e-12)
    write_wrdata(tmp_path / "quadrature.txt", ["time", "rf", "ifi"],
                 [time, sine(time, 0.01, RF_HZ), sine(time, 0.02, IF_HZ)])
    code, _, err = run_main(quadrature, tmp_path, ARGV)
    assert code == 1 and "3 columns, 4 expected" in err
