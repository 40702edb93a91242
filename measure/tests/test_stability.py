# ----------------------------------------------------------------------------
# test_stability.py   Loop-gain phase margin tests
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from measure import stability
from measure.tests.synthetic import write_wrdata

FREQUENCY = 1e6 * 10 ** (np.arange(0, 471) / 100)      # 1 MHz to 50 GHz
CROSSING  = 100e6
FIRST     = 1e6


def two_pole(margin_deg, crossing=CROSSING, sign=1.0):
    """A0/((1 + jf/p1)(1 + jf/p2)) with |T| = 1 and the given margin at crossing."""
    second = crossing / math.tan(math.radians(180 - margin_deg) - math.atan(crossing / FIRST))
    gain = abs((1 + 1j * crossing / FIRST) * (1 + 1j * crossing / second))
    return sign * gain / ((1 + 1j * FREQUENCY / FIRST) * (1 + 1j * FREQUENCY / second))


def one_pole(gain, pole):
    return gain / (1 + 1j * FREQUENCY / pole)


def piecewise(level_points, phase_points):
    """Loop with |T| and phase linear in log frequency between (frequency, value) points."""
    def along(points):
        frequencies, values = zip(*points)
        return np.interp(np.log10(FREQUENCY), np.log10(frequencies), values)

    level, phase = along(level_points), along(phase_points)
    return 10 ** (level / 20) * np.exp(1j * np.radians(phase))


def two_crossings(first_margin, second_margin):
    return piecewise([(1e6, 20), (1e7, 0), (1e8, -10), (3e8, 10), (1e9, 0), (5e10, -30)],
                     [(1e6, -10), (1e7, first_margin - 180), (1e8, -100),
                      (1e9, second_margin - 180), (5e10, -200)])


def write_run(folder, dm_loop, cm_loop):
    write_wrdata(folder / "stability.txt",
                 ["frequency", "t_dm", "t_dm", "t_cm", "t_cm"],
                 [FREQUENCY, dm_loop.real, dm_loop.imag, cm_loop.real, cm_loop.imag])


def test_sixty_degrees(tmp_path, run_main):
    write_run(tmp_path, two_pole(60), one_pole(0.05, 1e9))
    code, figures, _ = run_main(stability, tmp_path, [])
    assert code == 0
    assert figures["phase_margin_deg"] == pytest.approx(60.0, abs=0.2)
    assert figures["dm_crossing_mhz"] == pytest.approx(100.0, rel=0.01)
    assert figures["cm_peak_loop_db"] == pytest.approx(20 * math.log10(0.05), abs=0.01)
    assert "cm_margin_deg" not in figures


@pytest.mark.parametrize("margins", [(70, 45), (45, 70)])
def test_two_crossings_take_the_lower(tmp_path, run_main, margins):
    write_run(tmp_path, two_crossings(*margins), one_pole(0.05, 1e9))
    code, figures, _ = run_main(stability, tmp_path, [])
    assert code == 0
    assert figures["phase_margin_deg"] == pytest.approx(45.0, abs=0.2)
    assert figures["dm_crossing_mhz"] == pytest.approx(1000.0, rel=0.01)


@pytest.mark.parametrize("dm_margin, cm_margin, lowest", [(60, 80, 60), (80, 50, 50)])
def test_crossing_common_mode_loop(tmp_path, run_main, dm_margin, cm_margin, lowest):
    write_run(tmp_path, two_pole(dm_margin), two_pole(cm_margin, crossing=30e6))
    code, figures, _ = run_main(stability, tmp_path, [])
    assert code == 0
    assert figures["phase_margin_deg"] == pytest.approx(lowest, abs=0.2)
    assert figures["cm_margin_deg"] == pytest.approx(cm_margin, abs=0.2)
    assert "cm_peak_loop_db" not in figures


def test_loop_that_never_crosses_fails(tmp_path, run_main):
    write_run(tmp_path, one_pole(0.5, 1e8), one_pole(0.05, 1e9))
    code, _, err = run_main(stability, tmp_path, [])
    assert code == 1 and "never crosses" in err


@pytest.mark.parametrize("which", ["dm", "cm"])
def test_crossing_beyond_sweep_fails(tmp_path, run_main, which):
    beyond = 1e6 / ((1 + 1j * FREQUENCY / FIRST))
    loops = {"dm": two_pole(60), "cm": one_pole(0.05, 1e9)}
    loops[which] = beyond
    write_run(tmp_path, loops["dm"], loops["cm"])
    code, _, err = run_main(stability, tmp_path, [])
    assert code == 1 and "still above 0 dB" in err


def test_positive_feedback_fails(tmp_path, run_main):
    write_run(tmp_path, two_pole(60, sign=-1.0), one_pole(0.05, 1e9))
    code, _, err = run_main(stability, tmp_path, [])
    assert code == 1 and "not positive" in err


def test_wrong_column_count_fails(tmp_path, run_main):
    loop = two_pole(60)
    write_wrdata(tmp_path / "stability.txt", ["frequency", "t_dm", "t_dm"],
                 [FREQUENCY, loop.real, loop.imag])
    code, _, err = run_main(stability, tmp_path, [])
    assert code == 1 and "3 columns, 5 expected" in err


def test_missing_file_fails(tmp_path, run_main):
    code, _, err = run_main(stability, tmp_path, [])
    assert code == 1 and "cannot read" in err
