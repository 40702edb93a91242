# ----------------------------------------------------------------------------
# test_two_tone.py   Two-tone input IP3 tests
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from measure import two_tone
from measure.tests.synthetic import jittered_time, sine, write_wrdata
from measure.waveform import read_wrdata

LO_HZ  = 2.40e9
RF_HZ  = [2.440e9, 2.445e9]
IF_HZ  = [40e6, 45e6]
RUNS   = {"two_tone_a.txt": -30.0, "two_tone_b.txt": -25.0}
LINEAR = 4.0
CUBIC  = -160 / 3
PEAK   = 0.01                   # pin amplitude of a tone at -30 dBm

# Hand values for y = a1 x + a3 x^3, x two tones of peak A
# Each IF tone is a1 A + (9/4) a3 A^3 and each product (3/4) |a3| A^3. With
# a1 = 4 and a3 = -160/3 the intercept amplitude sqrt(4 a1 / 3 |a3|) is
# 0.316 V, 30 dB above A = 10 mV at -30 dBm, so the intercept is 0 dBm.
#   -30 dBm   (0.04 - 1.2e-4) / 4e-5 = 997.0           -30 + 29.987 = -0.013 dBm
#   -25 dBm   (0.07113 - 6.75e-4) / 2.249e-4 = 313.2   -25 + 24.959 = -0.041 dBm
HAND_DBM = {"two_tone_a.txt": -0.013, "two_tone_b.txt": -0.041}


def arguments(tone_dbm="-30,-25", rf_hz="2.440e9,2.445e9", window_ns="200"):
    return [f"--tone-dbm={tone_dbm}", "--run", "two_tone_a.txt,two_tone_b.txt",
            "--rf-hz", rf_hz, "--start-ns", "10", "--window-ns", window_ns]


def tone_peak(level_dbm):
    return PEAK * 10 ** ((level_dbm + 30) / 20)


def signals(level_dbm, raised=(0.0, 0.0), floor_v=0.0, cubic=CUBIC):
    """RF at the pins and IF through the cubic, products raised by the given fractions."""
    time = jittered_time(215e-9, 5e-12)
    amplitude = tone_peak(level_dbm)
    rf = sine(time, amplitude, RF_HZ[0]) + sine(time, amplitude, RF_HZ[1], 0.7)
    x = sine(time, amplitude, IF_HZ[0]) + sine(time, amplitude, IF_HZ[1], 0.7)
    if_out = LINEAR * x + cubic * x ** 3 + sine(time, 0.002, LO_HZ)

    # extra product, in phase with the cubic one
    product = 0.75 * cubic * amplitude ** 3
    if_out += raised[0] * product * np.sin(2 * np.pi * (2 * IF_HZ[0] - IF_HZ[1]) * time - 0.7)
    if_out += raised[1] * product * np.sin(2 * np.pi * (2 * IF_HZ[1] - IF_HZ[0]) * time + 1.4)

    # spurs in two clear bins
    if_out += sine(time, floor_v, 15e6) + sine(time, floor_v, 60e6, 0.3)
    return time, rf, if_out


def write_runs(folder, **options):
    for name, level in RUNS.items():
        write_wrdata(folder / name, ["time", "rf", "if"], signals(level, **options))


def expected_dbm(level_dbm, raised=(0.0, 0.0)):
    amplitude = tone_peak(level_dbm)
    fundamental = LINEAR * amplitude + 2.25 * CUBIC * amplitude ** 3
    product = 0.75 * abs(CUBIC) * amplitude ** 3
    sides = [level_dbm + 10 * math.log10(fundamental / (product * (1 + extra)))
             for extra in raised]
    return sum(sides) / 2


def test_cubic_intercept(tmp_path, run_main):
    write_runs(tmp_path)
    code, figures, _ = run_main(two_tone, tmp_path, arguments())
    assert code == 0
    assert figures["iip3_dbm_a"] == pytest.approx(HAND_DBM["two_tone_a.txt"], abs=0.005)
    assert figures["iip3_dbm_b"] == pytest.approx(HAND_DBM["two_tone_b.txt"], abs=0.005)
    assert figures["iip3_dbm"] == figures["iip3_dbm_b"]


def test_hand_values_follow_the_formula():
    for name, level in RUNS.items():
        assert expected_dbm(level) == pytest.approx(HAND_DBM[name], abs=5e-4)


@pytest.mark.parametrize("raised", [(1.0, 0.0), (0.0, 1.0), (0.5, -0.3)])
@pytest.mark.parametrize("rf_hz", ["2.440e9,2.445e9", "2.445e9,2.440e9"])
def test_unequal_products(tmp_path, run_main, raised, rf_hz):
    write_runs(tmp_path, raised=raised)
    argv = arguments(rf_hz=rf_hz)
    code, figures, _ = run_main(two_tone, tmp_path, argv)
    assert code == 0
    assert figures["iip3_dbm_a"] == pytest.approx(expected_dbm(-30, raised), abs=0.005)
    assert figures["iip3_dbm_b"] == pytest.approx(expected_dbm(-25, raised), abs=0.005)


def test_doubled_product_costs_half_of_six_db():
    time, rf, if_out = signals(-30, raised=(1.0, 0.0))
    iip3, levels = two_tone.two_tone_iip3(time, rf, if_out, -30, LO_HZ, RF_HZ, 10e-9, 200e-9)
    assert iip3 == pytest.approx(HAND_DBM["two_tone_a.txt"] - 10 * math.log10(2) / 2, abs=0.005)
    assert levels["im3"][0] == pytest.approx(2 * levels["im3"][1], rel=1e-3)
    assert levels["im3_hz"] == (35e6, 50e6)


def test_arrays_from_a_file(tmp_path):
    write_runs(tmp_path)
    _, (time, rf, if_out) = read_wrdata(tmp_path / "two_tone_a.txt", 3)
    iip3, _ = two_tone.two_tone_iip3(time, rf, if_out, -30, LO_HZ, RF_HZ, 10e-9, 200e-9)
    assert iip3 == pytest.approx(HAND_DBM["two_tone_a.txt"], abs=0.005)


# ----------------------------------------------------------------------------
# Numerical floor
# ----------------------------------------------------------------------------

def test_clear_bins_of_the_bench():
    bins = two_tone.clear_bins((40e6, 45e6), 200e-9)
    assert [round(frequency * 1e-6) for frequency in bins] == [
        15, 20, 25, 60, 65, 70, 100, 105, 110, 145, 150, 155]


def test_no_clear_bins_fails():
    assert two_tone.clear_bins((40e6, 60e6), 50e-9) == []
    time = np.arange(0, 60e-9, 5e-12)
    rf = sine(time, 0.01, 2.44e9) + sine(time, 0.01, 2.46e9)
    with pytest.raises(two_tone.MeasurementError, match="numerical floor"):
        two_tone.two_tone_iip3(time, rf, rf, -30, LO_HZ, [2.44e9, 2.46e9], 5e-9, 50e-9)


def test_product_under_floor_fails(tmp_path, run_main):
    write_runs(tmp_path, floor_v=1e-5)
    code, _, err = run_main(two_tone, tmp_path, arguments())
    assert code == 1 and "numerical floor of 1e-05 V" in err and "two_tone_a.txt" in err


def test_product_clear_of_floor_passes(tmp_path, run_main):
    write_runs(tmp_path, floor_v=1e-7)
    code, figures, _ = run_main(two_tone, tmp_path, arguments())
    assert code == 0
    assert figures["iip3_dbm_a"] == pytest.approx(HAND_DBM["two_tone_a.txt"], abs=0.05)


def test_linear_chain_fails(tmp_path, run_main):
    write_runs(tmp_path, cubic=0.0)
    code, _, err = run_main(two_tone, tmp_path, arguments())
    assert code == 1 and "third-order product at 35 MHz" in err


# ----------------------------------------------------------------------------
# Arguments and files
# ----------------------------------------------------------------------------

def test_one_tone_fails(tmp_path, run_main):
    write_runs(tmp_path)
    argv = arguments(rf_hz="2.440e9")
    code, _, err = run_main(two_tone, tmp_path, argv)
    assert code == 1 and "need two RF tones, 1 given" in err


def test_three_tones_fail(tmp_path, run_main):
    write_runs(tmp_path)
    argv = arguments(rf_hz="2.440e9,2.445e9,2.450e9")
    code, _, err = run_main(two_tone, tmp_path, argv)
    assert code == 1 and "exactly two" in err


def test_level_list_must_match_runs(tmp_path, run_main):
    write_runs(tmp_path)
    code, _, err = run_main(two_tone, tmp_path, arguments(tone_dbm="-30"))
    assert code == 1 and "2 runs but 1 levels" in err


def test_level_step_must_match_pins(tmp_path, run_main):
    write_runs(tmp_path)
    code, _, err = run_main(two_tone, tmp_path, arguments(tone_dbm="-30,-20"))
    assert code == 1 and "steps by 10 dB" in err


def test_partial_window_fails(tmp_path, run_main):
    write_runs(tmp_path)
    code, _, err = run_main(two_tone, tmp_path, arguments(window_ns="190"))
    assert code == 1 and "whole number" in err


def test_missing_file_fails(tmp_path, run_main):
    write_runs(tmp_path)
    (tmp_path / "two_tone_b.txt").unlink()
    code, _, err = run_main(two_tone, tmp_path, arguments())
    assert code == 1 and "cannot read" in err and "two_tone_b.txt" in err


def test_garbled_file_fails(tmp_path, run_main):
    write_runs(tmp_path)
    path = tmp_path / "two_tone_a.txt"
    lines = path.read_text().splitlines()
    lines[2000] = lines[2000].replace("e", "#", 1)
    path.write_text("\n".join(lines) + "\n")
    code, _, err = run_main(two_tone, tmp_path, arguments())
    assert code == 1 and "line 2001" in err


def test_cut_file_fails(tmp_path, run_main):
    write_runs(tmp_path)
    path = tmp_path / "two_tone_b.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-1] + [lines[-1].split()[0]]) + "\n")
    code, _, err = run_main(two_tone, tmp_path, arguments())
    assert code == 1 and "1 values, 3 expected" in err


def test_wrong_column_count_fails(tmp_path, run_main):
    write_runs(tmp_path)
    time = np.arange(0, 215e-9, 5e-12)
    write_wrdata(tmp_path / "two_tone_a.txt", ["time", "if"], [time, time])
    code, _, err = run_main(two_tone, tmp_path, arguments())
    assert code == 1 and "2 columns, 3 expected" in err
