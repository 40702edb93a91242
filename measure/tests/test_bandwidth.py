# ----------------------------------------------------------------------------
# test_bandwidth.py   IF bandwidth and tone planning tests
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from measure import bandwidth
from measure.tests.synthetic import sine, write_wrdata

LO_HZ   = 2.40e9
GAIN    = 3.0
RF_PEAK = 1e-3
RUNS    = {"bandwidth_a.txt": [40, 150, 270], "bandwidth_b.txt": [90, 400, 700]}
ARGV    = ["--start-ns", "10", "--window-ns", "100"]


def write_runs(folder, levels_db):
    """One file per run; the IF tone k sits levels_db[k] below the gain at 40 MHz."""
    time = np.arange(0, 110e-9 + 1e-12, 5e-12)
    for name, tones in RUNS.items():
        rf = np.zeros_like(time)
        if_out = np.zeros_like(time)
        for phase, tone in enumerate(tones):
            rf += sine(time, RF_PEAK, LO_HZ + tone * 1e6, phase)
            peak = GAIN * RF_PEAK * 10 ** (levels_db[tone] / 20)
            if_out += sine(time, peak, tone * 1e6, 2 * phase)
        write_wrdata(folder / name, ["time", "v(rf)", "v(if)"], [time, rf, if_out])


def run_arguments(order=RUNS):
    arguments = []
    for name in order:
        arguments += ["--run", f"{name}={','.join(str(tone) for tone in RUNS[name])}"]
    return arguments


LEVELS = {40: 0.0, 90: -0.2, 150: -0.5, 270: -2.0, 400: -4.0, 700: -8.0}


@pytest.mark.parametrize("order", [list(RUNS), list(reversed(RUNS))])
def test_bandwidth(tmp_path, run_main, order):
    write_runs(tmp_path, LEVELS)
    code, figures, _ = run_main(bandwidth, tmp_path, ARGV + run_arguments(order))
    assert code == 0
    assert figures["if_bw_mhz"] == pytest.approx(math.sqrt(270 * 400), rel=2e-3)
    assert figures["gain_if_lo_db"] == pytest.approx(20 * math.log10(GAIN), abs=0.05)


def test_crossing_above_lowest_tone(tmp_path, run_main):
    levels = {**LEVELS, 90: -4.0, 150: -5.0, 270: -6.0}
    write_runs(tmp_path, levels)
    code, figures, _ = run_main(bandwidth, tmp_path, ARGV + run_arguments())
    assert code == 0
    expected = math.exp(math.log(40) + 0.75 * (math.log(90) - math.log(40)))
    assert figures["if_bw_mhz"] == pytest.approx(expected, rel=2e-3)


def test_no_crossing_fails(tmp_path, run_main):
    write_runs(tmp_path, {**LEVELS, 270: -0.8, 400: -1.0, 700: -2.9})
    code, _, err = run_main(bandwidth, tmp_path, ARGV + run_arguments())
    assert code == 1 and "stays above -3 dB" in err


def test_duplicate_tone_fails(tmp_path, run_main):
    write_runs(tmp_path, LEVELS)
    argv = ARGV + run_arguments() + ["--run", "bandwidth_a.txt=40,150,270"]
    code, _, err = run_main(bandwidth, tmp_path, argv)
    assert code == 1 and "more than one run" in err


def test_bad_run_argument_fails(tmp_path, run_main):
    write_runs(tmp_path, LEVELS)
    code, _, err = run_main(bandwidth, tmp_path, ARGV + ["--run", "bandwidth_a.txt"])
    assert code == 1 and "FILE=IF_MHZ" in err


def test_missing_file_fails(tmp_path, run_main):
    write_runs(tmp_path, LEVELS)
    argv = ARGV + run_arguments() + ["--run", "bandwidth_c.txt=1000"]
    code, _, err = run_main(bandwidth, tmp_path, argv)
    assert code == 1 and "cannot read" in err


def test_wrong_column_count_fails(tmp_path, run_main):
    write_runs(tmp_path, LEVELS)
    time = np.arange(0, 110e-9, 5e-12)
    write_wrdata(tmp_path / "bandwidth_b.txt", ["time", "rf"], [time, time])
    code, _, err = run_main(bandwidth, tmp_path, ARGV + run_arguments())
    assert code == 1 and "2 columns, 3 expected" in err


# ----------------------------------------------------------------------------
# Tone planning
# ----------------------------------------------------------------------------

def test_third_order_products_on_a_tone():
    collisions = bandwidth.third_order_collisions([40e6, 80e6, 120e6], 100e-9)
    labels = {label for label, _, _ in collisions}
    assert "2*8e+07-4e+07" in labels
    assert "4e+07+1.2e+08-8e+07" in labels


def test_folded_product_on_a_tone():
    collisions = bandwidth.third_order_collisions([50e6, 130e6, 230e6], 100e-9)
    assert {(label, tone) for label, _, tone in collisions} == {
        ("2*5e+07-2.3e+08", 130e6), ("5e+07+1.3e+08-2.3e+08", 50e6)}


def test_clear_tone_sets():
    assert bandwidth.third_order_collisions([40e6, 150e6, 290e6], 100e-9) == []
    assert bandwidth.third_order_collisions([90e6, 400e6, 700e6], 100e-9) == []


def test_one_bin_is_the_limit():
    assert bandwidth.third_order_collisions([40e6, 95e6, 160e6], 100e-9) == []
    assert bandwidth.third_order_collisions([40e6, 95e6, 160e6], 50e-9) != []
    assert bandwidth.third_order_collisions([40e6, 95e6, 155e6], 100e-9) != []
