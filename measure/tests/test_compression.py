# ----------------------------------------------------------------------------
# test_compression.py   Input 1 dB compression point tests
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from measure import compression
from measure.tests.synthetic import sine, write_wrdata

RF_HZ    = 2.44e9
IF_HZ    = 40e6
LEVELS   = [-40, -20, -16, -12, -8]
START    = 20e-9
SEGMENT  = 50e-9
RF_SMALL = 1e-3
ARGV     = ["--levels-dbm=" + ",".join(str(level) for level in LEVELS), "--start-ns", "20",
            "--segment-ns", "50", "--measure-ns", "25"]


def write_run(folder, deviations_db, small_gain=2.0):
    """Stepped RF levels, with the IF level off the small-signal gain by deviations_db."""
    time = np.arange(0, START + len(LEVELS) * SEGMENT + 1e-12, 10e-12)
    segment = np.clip(((time - START) // SEGMENT).astype(int), 0, len(LEVELS) - 1)
    levels = np.array(LEVELS, dtype=float)[segment]
    deviations = np.array(deviations_db, dtype=float)[segment]
    rf_peak = RF_SMALL * 10 ** ((levels - LEVELS[0]) / 20)
    if_peak = small_gain * rf_peak * 10 ** (deviations / 20)
    rf = rf_peak * np.sin(2 * np.pi * RF_HZ * time)
    if_out = if_peak * np.sin(2 * np.pi * IF_HZ * time + 1.0) + 0.3 * if_peak * np.sin(
        2 * np.pi * 3 * IF_HZ * time)
    write_wrdata(folder / "compression.txt", ["time", "v(rf)", "v(if)"], [time, rf, if_out])


def test_compression_point(tmp_path, run_main):
    write_run(tmp_path, [0, -0.1, -0.5, -1.5, -3.0])
    code, figures, _ = run_main(compression, tmp_path, ARGV)
    assert code == 0
    assert figures["p1db_dbm"] == pytest.approx(-14.0, abs=0.02)
    assert figures["ss_gain_db"] == pytest.approx(20 * math.log10(2.0), abs=0.05)


def test_first_crossing_going_up_is_taken(tmp_path, run_main):
    write_run(tmp_path, [0, -0.2, -1.4, -0.6, -2.0])
    code, figures, _ = run_main(compression, tmp_path, ARGV)
    assert code == 0
    assert figures["p1db_dbm"] == pytest.approx(-20 + 4 * 0.8 / 1.2, abs=0.02)


def test_no_compression_fails(tmp_path, run_main):
    write_run(tmp_path, [0, -0.1, -0.2, -0.4, -0.9])
    code, _, err = run_main(compression, tmp_path, ARGV)
    assert code == 1 and "never compresses" in err


def test_compressed_at_second_level_fails(tmp_path, run_main):
    write_run(tmp_path, [0, -1.2, -2.0, -3.0, -4.0])
    code, _, err = run_main(compression, tmp_path, ARGV)
    assert code == 1 and "second level" in err


def test_window_past_record_fails(tmp_path, run_main):
    write_run(tmp_path, [0, -0.1, -0.5, -1.5, -3.0])
    argv = ARGV[:] + ["--levels-dbm=-40,-20,-16,-12,-8,-4"]
    code, _, err = run_main(compression, tmp_path, argv)
    assert code == 1 and "outside the record" in err


def test_falling_levels_fail(tmp_path, run_main):
    write_run(tmp_path, [0, -0.1, -0.5, -1.5, -3.0])
    argv = ARGV[:] + ["--levels-dbm=-40,-20,-16,-18,-8"]
    code, _, err = run_main(compression, tmp_path, argv)
    assert code == 1 and "rise" in err


def test_garbled_levels_fail(tmp_path, run_main):
    write_run(tmp_path, [0, -0.1, -0.5, -1.5, -3.0])
    code, _, err = run_main(compression, tmp_path, ARGV[:] + ["--levels-dbm=-40,x"])
    assert code == 1 and "comma list" in err


def test_wrong_column_count_fails(tmp_path, run_main):
    time = np.arange(0, 300e-9, 10e-12)
    write_wrdata(tmp_path / "compression.txt", ["time", "rf", "if", "idd"], [time] * 4)
    code, _, err = run_main(compression, tmp_path, ARGV)
    assert code == 1 and "4 columns, 3 expected" in err


def test_missing_file_fails(tmp_path, run_main):
    code, _, err = run_main(compression, tmp_path, ARGV)
    assert code == 1 and "cannot read" in err
