# ----------------------------------------------------------------------------
# test_stress.py   Device terminal voltage tests
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from measure import stress
from measure.tests.synthetic import sine, write_wrdata

TIME = np.arange(0, 100e-9, 10e-12)


def device(worst_pair, worst_volts):
    """d, g, s, b voltages with one terminal pair reaching worst_volts."""
    terminals = [np.full_like(TIME, 0.5) for _ in range(4)]
    x, y = worst_pair
    terminals[x] = terminals[y] + sine(TIME, worst_volts, 2.40e9)
    return terminals


def write_run(folder, devices, spike=0.0):
    columns = [TIME] + [column for terminals in devices for column in terminals]
    columns[1] = columns[1] + np.where(TIME < 10e-9, spike, 0.0)
    names = ["time"] + [f"v{index}" for index in range(len(columns) - 1)]
    write_wrdata(folder / "stress.txt", names, columns)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_pair_over_devices(tmp_path, run_main, order):
    devices = [device((0, 2), 1.5), device((1, 2), 1.9)]
    write_run(tmp_path, [devices[index] for index in order])
    code, figures, _ = run_main(stress, tmp_path, ["--devices", "xquad.m1,xgm.m1"])
    assert code == 0
    assert figures["stress_v"] == pytest.approx(1.9, abs=1e-3)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_gate_bulk_apart_from_channel(tmp_path, run_main, order):
    # drain, gate and source 2.3 V above bulk on one device, drain 1.2 V
    # above source on the other
    lifted = [np.full_like(TIME, 2.3)] * 3 + [np.zeros_like(TIME)]
    devices = [lifted, device((0, 2), 1.2)]
    write_run(tmp_path, [devices[index] for index in order])
    code, figures, _ = run_main(stress, tmp_path, ["--devices", "xquad.m1,xgm.m1"])
    assert code == 0
    assert figures["stress_v"] == pytest.approx(1.2, abs=1e-3)
    assert figures["gate_bulk_v"] == pytest.approx(2.3, abs=1e-3)


def test_start_skips_early_spike(tmp_path, run_main):
    write_run(tmp_path, [device((0, 2), 1.2)], spike=3.0)
    code, figures, _ = run_main(stress, tmp_path, ["--devices", "m1"])
    assert code == 0 and figures["stress_v"] > 3.0
    code, figures, _ = run_main(stress, tmp_path, ["--devices", "m1", "--start-ns", "20"])
    assert code == 0 and figures["stress_v"] == pytest.approx(1.2, abs=1e-3)


def test_device_count_must_match(tmp_path, run_main):
    write_run(tmp_path, [device((0, 2), 1.5), device((1, 3), 1.9)])
    code, _, err = run_main(stress, tmp_path, ["--devices", "m1"])
    assert code == 1 and "9 columns, 5 expected" in err


def test_start_past_record_fails(tmp_path, run_main):
    write_run(tmp_path, [device((0, 2), 1.5)])
    code, _, err = run_main(stress, tmp_path, ["--devices", "m1", "--start-ns", "200"])
    assert code == 1 and "no samples" in err


def test_garbled_token_fails(tmp_path, run_main):
    write_run(tmp_path, [device((0, 2), 1.5)])
    path = tmp_path / "stress.txt"
    lines = path.read_text().splitlines()
    lines[7] = lines[7] + " 1.0"
    path.write_text("\n".join(lines) + "\n")
    code, _, err = run_main(stress, tmp_path, ["--devices", "m1"])
    assert code == 1 and "line 8 has 6 values" in err


def test_missing_file_fails(tmp_path, run_main):
    code, _, err = run_main(stress, tmp_path, ["--devices", "m1"])
    assert code == 1 and "cannot read" in err
