# ----------------------------------------------------------------------------
# test_startup.py   Bias current settling tests
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from measure import startup
from measure.tests.synthetic import write_wrdata

STOP      = 1200e-9
CURRENTS  = [100e-6, -50e-6]    # i(vngm) i(vnif), the second drawn out of its source
INTERVALS = [(5e-9, 300.5e-9), (320.5e-9, 600.5e-9), (700.5e-9, STOP)]
ARGV      = ["--design-ua", "100,50"]


def pd_wave(time):
    """pd low, high from 300 to 320 ns and from 600 to 700 ns, 1 ns edges."""
    level = np.zeros_like(time)
    for rise, fall in ((300e-9, 320e-9), (600e-9, 700e-9)):
        level += 1.8 * (np.clip((time - rise) / 1e-9, 0, 1) - np.clip((time - fall) / 1e-9, 0, 1))
    return level


def step(time, start, end, final, settle_ns):
    """Exponential rise from 0 that enters the 5% band settle_ns after start."""
    inside = (time >= start) & (time <= end)
    tau = settle_ns * 1e-9 / math.log(20)
    values = np.zeros_like(time)
    values[inside] = final * (1 - np.exp(-(time[inside] - start) / tau))
    return values


def write_run(folder, settle_ns, time=None, shape=step):
    """settle_ns[interval][current] in ns."""
    if time is None:
        time = np.arange(0, STOP + 1e-12, 0.1e-9)
    supply = 1.8 * np.clip(time / 10e-9, 0, 1)
    currents = [sum(shape(time, start, end, final, settle_ns[interval][index])
                    for interval, (start, end) in enumerate(INTERVALS))
                for index, final in enumerate(CURRENTS)]
    write_wrdata(folder / "startup.txt", ["time", "v(vdd)", "v(pd)", "i(vngm)", "i(vnif)"],
                 [time, supply, pd_wave(time)] + currents)


@pytest.mark.parametrize("settle_ns, slowest", [
    ([[60, 60], [60, 60], [60, 60]], 60),
    ([[60, 30], [20, 20], [40, 45]], 60),
    ([[30, 60], [20, 20], [45, 40]], 60),
    ([[20, 20], [30, 30], [45, 75]], 75),
    ([[20, 20], [30, 30], [75, 45]], 75),
])
def test_settling(tmp_path, run_main, settle_ns, slowest):
    write_run(tmp_path, settle_ns)
    code, figures, _ = run_main(startup, tmp_path, ARGV)
    assert code == 0
    assert figures["slowest_ns"] == pytest.approx(slowest, abs=0.1)
    assert figures["final_ua_i_vngm"] == pytest.approx(100, rel=1e-3)
    assert figures["final_ua_i_vnif"] == pytest.approx(-50, rel=1e-3)
    assert len(figures) == 3


def test_flat_zero_current_fails(tmp_path, run_main):
    def flat(time, start, end, final, settle_ns):
        return np.zeros_like(time) if final < 0 else step(time, start, end, final, settle_ns)

    write_run(tmp_path, [[60, 60]] * 3, shape=flat)
    code, _, err = run_main(startup, tmp_path, ARGV)
    assert code == 1 and "below half the design" in err


def test_long_tail_fails(tmp_path, run_main):
    def tail(time, start, end, final, settle_ns):
        inside = (time >= start) & (time <= end)
        values = np.zeros_like(time)
        values[inside] = final * (1 - np.exp(-(time[inside] - start) / 2e-6))
        return values

    write_run(tmp_path, [[60, 60]] * 3, shape=tail)
    code, _, err = run_main(startup, tmp_path, ["--design-ua", "10,5"])
    assert code == 1 and "still moves" in err


def test_interval_cut_by_pd_fails(tmp_path, run_main):
    write_run(tmp_path, [[60, 60], [270, 60], [60, 60]])
    code, _, err = run_main(startup, tmp_path, ARGV)
    assert code == 1 and "interval at 320.5 ns" in err


def test_record_cut_short_fails(tmp_path, run_main):
    write_run(tmp_path, [[60, 60]] * 3, time=np.arange(0, 760e-9, 0.1e-9))
    code, _, err = run_main(startup, tmp_path, ARGV)
    assert code == 1 and "interval at 700.5 ns" in err


def test_late_glitch_fails(tmp_path, run_main):
    def glitch(time, start, end, final, settle_ns):
        values = step(time, start, end, final, settle_ns)
        values[(time > end - 20e-9) & (time < end - 19e-9)] *= 1.1
        return values

    write_run(tmp_path, [[60, 60]] * 3, shape=glitch)
    code, _, err = run_main(startup, tmp_path, ARGV)
    assert code == 1 and "does not settle" in err


def test_design_count_must_match(tmp_path, run_main):
    write_run(tmp_path, [[60, 60]] * 3)
    code, _, err = run_main(startup, tmp_path, ["--design-ua", "100"])
    assert code == 1 and "1 design values for 2 currents" in err


def test_no_current_column_fails(tmp_path, run_main):
    time = np.arange(0, 100e-9, 1e-9)
    write_wrdata(tmp_path / "startup.txt", ["time", "v(vdd)", "v(pd)"], [time] * 3)
    code, _, err = run_main(startup, tmp_path, ARGV)
    assert code == 1 and "at least 4" in err


def test_garbled_token_fails(tmp_path, run_main):
    write_run(tmp_path, [[60, 60]] * 3)
    path = tmp_path / "startup.txt"
    path.write_text(path.read_text().replace("e-05", "e-0S", 1))
    code, _, err = run_main(startup, tmp_path, ARGV)
    assert code == 1 and "is not a number" in err


def test_missing_file_fails(tmp_path, run_main):
    code, _, err = run_main(startup, tmp_path, ARGV)
    assert code == 1 and "cannot read" in err
