# ----------------------------------------------------------------------------
# test_powerdown.py   Power-down supply current tests
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from measure import powerdown
from measure.tests.synthetic import jittered_time, sine, write_wrdata

ARGV = ["--start-ns", "50", "--window-ns", "100"]


def write_run(folder, name, mean_amps):
    time = jittered_time(200e-9, 10e-12)
    idd = mean_amps + sine(time, 20e-9, 2.40e9) + 5e-6 * np.exp(-time / 5e-9)
    write_wrdata(folder / name, ["time", "i(vdd)"], [time, idd])


def test_supply_current(tmp_path, run_main):
    write_run(tmp_path, "powerdown.txt", 0.3e-6)
    code, figures, _ = run_main(powerdown, tmp_path, ARGV)
    assert code == 0
    assert figures == {"supply_ua": pytest.approx(0.3, abs=1e-3)}


def test_negative_mean_keeps_its_sign(tmp_path, run_main):
    write_run(tmp_path, "powerdown.txt", -0.2e-6)
    code, figures, _ = run_main(powerdown, tmp_path, ARGV)
    assert code == 0
    assert figures["supply_ua"] == pytest.approx(-0.2, abs=1e-3)


@pytest.mark.parametrize("closed, opened", [(0.3e-6, 1.5e-6), (1.5e-6, 0.3e-6)])
def test_open_pin(tmp_path, run_main, closed, opened):
    write_run(tmp_path, "powerdown.txt", closed)
    write_run(tmp_path, "powerdown_open.txt", opened)
    code, figures, _ = run_main(powerdown, tmp_path, ARGV + ["--open", "powerdown_open.txt"])
    assert code == 0
    assert figures["supply_ua"] == pytest.approx(closed * 1e6, abs=1e-3)
    assert figures["open_ua"] == pytest.approx(opened * 1e6, abs=1e-3)


def test_time_weighted_mean(tmp_path, run_main):
    time = np.concatenate((np.linspace(0, 100e-9, 2001), np.linspace(105e-9, 200e-9, 20)))
    idd = np.where(time < 100e-9, 1e-6, 3e-6)
    write_wrdata(tmp_path / "powerdown.txt", ["time", "i(vdd)"], [time, idd])
    code, figures, _ = run_main(powerdown, tmp_path, ARGV)
    assert code == 0
    assert figures["supply_ua"] == pytest.approx(2.0, abs=0.03)


def test_missing_open_file_fails(tmp_path, run_main):
    write_run(tmp_path, "powerdown.txt", 0.3e-6)
    code, _, err = run_main(powerdown, tmp_path, ARGV + ["--open", "powerdown_open.txt"])
    assert code == 1 and "cannot read" in err


def test_short_record_fails(tmp_path, run_main):
    write_run(tmp_path, "powerdown.txt", 0.3e-6)
    code, _, err = run_main(powerdown, tmp_path, ["--start-ns", "150"])
    assert code == 1 and "outside the record" in err


def test_wrong_column_count_fails(tmp_path, run_main):
    time = np.arange(0, 200e-9, 1e-9)
    write_wrdata(tmp_path / "powerdown.txt", ["time", "i(vdd)", "v(pd)"], [time] * 3)
    code, _, err = run_main(powerdown, tmp_path, ARGV)
    assert code == 1 and "3 columns, 2 expected" in err


def test_garbled_token_fails(tmp_path, run_main):
    write_run(tmp_path, "powerdown.txt", 0.3e-6)
    path = tmp_path / "powerdown.txt"
    path.write_text(path.read_text().replace("e-07", "e-07,", 1))
    code, _, err = run_main(powerdown, tmp_path, ARGV)
    assert code == 1 and "is not a number" in err


def test_no_run_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert powerdown.main(ARGV) == 1
    out, err = capsys.readouterr()
    assert out == "" and "SIGNOFF_DIR" in err
