# ----------------------------------------------------------------------------
# test_conversion.py   Conversion gain and power tests
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from measure import conversion
from measure.tests.synthetic import jittered_time, sine, write_wrdata

RF_HZ = 2.44e9
IF_HZ = 40e6
ARGV  = ["--start-ns", "20", "--window-ns", "50"]


def write_run(folder, if_peak, rf_peak=0.01, idd_amps=7e-3, names=None):
    time = jittered_time(80e-9, 5e-12)
    rf = sine(time, rf_peak, RF_HZ)
    settling = np.exp(-time / 3e-9)
    if_out = (sine(time, if_peak, IF_HZ, 0.4) + 0.05 * settling
              + sine(time, 0.01, 2.40e9) + sine(time, 0.003, 80e6))
    idd = idd_amps + sine(time, 1e-3, 2.40e9) + 2e-3 * settling
    names = names or ["time", "v(rf)", "v(if)", "i(vdd)"]
    write_wrdata(folder / "conversion.txt", names, [time, rf, if_out, idd])


@pytest.mark.parametrize("if_peak", [0.02, 0.005])
def test_gain_and_power(tmp_path, run_main, if_peak):
    write_run(tmp_path, if_peak)
    code, figures, _ = run_main(conversion, tmp_path, ARGV, vdd=1.8)
    assert code == 0
    assert figures["gain_db"] == pytest.approx(20 * math.log10(if_peak / 0.01), abs=0.05)
    assert figures["power_mw"] == pytest.approx(12.6, abs=0.01)


def test_vdd_option(tmp_path, run_main):
    write_run(tmp_path, 0.02)
    code, figures, _ = run_main(conversion, tmp_path, ARGV + ["--vdd", "1.62"])
    assert code == 0
    assert figures["power_mw"] == pytest.approx(1.62 * 7.0, abs=0.01)


def test_unknown_vdd_fails(tmp_path, run_main):
    write_run(tmp_path, 0.02)
    code, _, err = run_main(conversion, tmp_path, ARGV)
    assert code == 1 and "SIGNOFF_VDD" in err


def test_no_rf_fails(tmp_path, run_main):
    write_run(tmp_path, 0.02, rf_peak=0.0)
    code, _, err = run_main(conversion, tmp_path, ARGV, vdd=1.8)
    assert code == 1 and "no RF" in err


def test_missing_file_fails(tmp_path, run_main):
    code, _, err = run_main(conversion, tmp_path, ARGV, vdd=1.8)
    assert code == 1 and "cannot read" in err


def test_wrong_column_count_fails(tmp_path, run_main):
    time = np.arange(0, 80e-9, 5e-12)
    write_wrdata(tmp_path / "conversion.txt", ["time", "rf", "if"], [time, time, time])
    code, _, err = run_main(conversion, tmp_path, ARGV, vdd=1.8)
    assert code == 1 and "3 columns, 4 expected" in err


def test_garbled_token_fails(tmp_path, run_main):
    write_run(tmp_path, 0.02)
    path = tmp_path / "conversion.txt"
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    code, _, err = run_main(conversion, tmp_path, ARGV, vdd=1.8)
    assert code == 1 and "line 501" in err


def test_partial_window_fails(tmp_path, run_main):
    write_run(tmp_path, 0.02)
    code, _, err = run_main(conversion, tmp_path, ["--start-ns", "20", "--window-ns", "40"], vdd=1.8)
    assert code == 1 and "whole number" in err


def test_missing_argument_fails(tmp_path, run_main):
    write_run(tmp_path, 0.02)
    code, _, err = run_main(conversion, tmp_path, [], vdd=1.8)
    assert code == 1 and "--start-ns" in err


# ----------------------------------------------------------------------------
# Offset and LO leakage
# ----------------------------------------------------------------------------

def write_leakage_run(folder, lo_rf_peak=1e-3, lo_if_peak=0.4e-3, offset_v=0.012):
    time = jittered_time(80e-9, 5e-12)
    rf = sine(time, 0.01, RF_HZ) + sine(time, lo_rf_peak, 2.40e9, 0.3)
    if_out = (sine(time, 0.02, IF_HZ) + offset_v + sine(time, lo_if_peak, 2.40e9, 1.1)
              + sine(time, 2e-3, RF_HZ) + sine(time, 0.003, 80e6))
    idd = 7e-3 + sine(time, 1e-3, 2.40e9)
    write_wrdata(folder / "conversion.txt", ["time", "v(rf)", "v(if)", "i(vdd)"],
                 [time, rf, if_out, idd])


def test_offset_and_lo_leakage(tmp_path, run_main):
    write_leakage_run(tmp_path)
    code, figures, _ = run_main(conversion, tmp_path, ARGV, vdd=1.8)
    assert code == 0
    assert figures["gain_db"] == pytest.approx(6.02, abs=0.05)
    assert figures["offset_mv"] == pytest.approx(12.0, abs=0.05)
    assert figures["lo_if_mv"] == pytest.approx(0.4, abs=0.01)
    assert figures["lo_rf_dbm"] == pytest.approx(-53.01, abs=0.05)


def test_negative_offset_and_weaker_leakage(tmp_path, run_main):
    write_leakage_run(tmp_path, lo_rf_peak=0.1e-3, lo_if_peak=0.05e-3, offset_v=-0.006)
    code, figures, _ = run_main(conversion, tmp_path, ARGV, vdd=1.8)
    assert code == 0
    assert figures["offset_mv"] == pytest.approx(-6.0, abs=0.05)
    assert figures["lo_if_mv"] == pytest.approx(0.05, abs=0.005)
    assert figures["lo_rf_dbm"] == pytest.approx(-73.01, abs=0.1)


def test_lo_off_the_window_fails(tmp_path, run_main):
    write_leakage_run(tmp_path)
    code, _, err = run_main(conversion, tmp_path, ARGV + ["--lo-hz", "2.41e9"], vdd=1.8)
    assert code == 1 and "whole number" in err
