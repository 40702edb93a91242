# ----------------------------------------------------------------------------
# test_headroom.py   Saturation margin tests
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from measure import headroom
from measure.tests.synthetic import sine, write_wrdata

TIME = np.arange(0, 50e-9, 5e-12)
LO   = sine(TIME, 0.8, 2.40e9)


def write_run(folder, margins, names=None):
    names = names or [f"device{index}" for index in range(len(margins))]
    write_wrdata(folder / "headroom.txt", ["time", "lo"] + names, [TIME, LO] + margins)


def test_worst_device_in_either_order(tmp_path, run_main):
    # 0.12 V steady against a dip to 0.03 V
    steady = np.full_like(TIME, 0.12)
    dipping = 0.08 + sine(TIME, 0.05, 40e6)
    for margins in ([steady, dipping], [dipping, steady]):
        write_run(tmp_path, margins)
        code, figures, _ = run_main(headroom, tmp_path, ["--quad", "0"])
        assert code == 0
        assert figures["headroom_mv"] == pytest.approx(30.0, abs=0.5)


def test_quad_judged_at_crossings_only(tmp_path, run_main):
    # the switch falls into triode (-0.2 V) at each LO peak but holds 0.09 V
    # at the crossings
    switch = 0.09 - 0.29 * (LO / 0.8) ** 2
    other = np.full_like(TIME, 0.2)
    write_run(tmp_path, [other, switch])
    code, figures, _ = run_main(headroom, tmp_path, ["--quad", "1", "--crossing-v", "0.02"])
    assert code == 0
    assert figures["headroom_mv"] == pytest.approx(90.0, abs=1.0)

    # counted as an ordinary device, the same switch reads -200 mV
    code, figures, _ = run_main(headroom, tmp_path, ["--quad", "0"])
    assert code == 0
    assert figures["headroom_mv"] == pytest.approx(-200.0, abs=1.0)


def test_no_crossing_fails(tmp_path, run_main):
    write_wrdata(tmp_path / "headroom.txt", ["time", "lo", "quad"],
                 [TIME, np.full_like(TIME, 0.8), np.full_like(TIME, 0.1)])
    code, _, error = run_main(headroom, tmp_path, ["--quad", "1"])
    assert code == 1
    assert "crossing" in error


def test_start_after_record_fails(tmp_path, run_main):
    write_run(tmp_path, [np.full_like(TIME, 0.1)])
    code, _, error = run_main(headroom, tmp_path, ["--quad", "0", "--start-ns", "80"])
    assert code == 1
    assert "no samples" in error


def test_missing_and_garbled_files_fail(tmp_path, run_main):
    code, _, error = run_main(headroom, tmp_path, ["--quad", "0"])
    assert code == 1 and "cannot read" in error

    write_run(tmp_path, [np.full_like(TIME, 0.1)])
    path = tmp_path / "headroom.txt"
    path.write_text(path.read_text().replace("e-", "q-", 3))
    code, _, error = run_main(headroom, tmp_path, ["--quad", "0"])
    assert code == 1 and "not a number" in error
