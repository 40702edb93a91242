# ----------------------------------------------------------------------------
# test_ports.py   Port impedance and return loss tests
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from measure import ports
from measure.tests.synthetic import write_wrdata

RF_SWEEP = np.linspace(2.3e9, 2.6e9, 121)
LO_SWEEP = np.array([2.39e9, 2.40e9, 2.41e9])
IF_SWEEP = np.linspace(1e6, 40e6, 40)
NAMES    = ["frequency", "p_re", "p_im", "n_re", "n_im"]


def capacitor(frequency, reactance_ohm, at_hz):
    """Impedance of the capacitor with the given reactance at at_hz."""
    return 1j * reactance_ohm * at_hz / frequency


def write_port(path, frequency, positive, negative, extra=()):
    """Pin voltages for 1 A into the p pin and out of the n pin."""
    columns = [frequency, positive.real, positive.imag, negative.real, negative.imag, *extra]
    names = NAMES + ["cm"] * len(extra)
    write_wrdata(path, names, columns)


def write_run(folder, rf=None, lo=None, output=None, common=0.55):
    # RF: 200 ohm across the pins in parallel with -j400 ohm at 2.44 GHz is
    # 160 - j80 ohm, so each pin sits at half of that, one of each sign.
    if rf is None:
        resistor = 200.0 * np.ones_like(RF_SWEEP)
        reactance = capacitor(RF_SWEEP, -400.0, 2.44e9)
        rf = resistor * reactance / (resistor + reactance)
    write_port(folder / ports.RF_FILE, RF_SWEEP, rf / 2, -rf / 2)

    # LO: unbalanced, 30 - j600 ohm from lop and 10 - j400 ohm from lon to
    # ground at 2.40 GHz, so V_pn is 40 - j1000 ohm.
    if lo is None:
        lo = (30 + capacitor(LO_SWEEP, -600.0, 2.40e9), 10 + capacitor(LO_SWEEP, -400.0, 2.40e9))
    write_port(folder / ports.LO_FILE, LO_SWEEP, lo[0], -lo[1])

    # IF: 160 ohm in parallel with 10 pF, split evenly
    if output is None:
        output = 160 / (1 + 2j * math.pi * IF_SWEEP * 160 * 10e-12)
    write_port(folder / ports.IF_FILE, IF_SWEEP, output / 2, -output / 2,
               [common * np.ones_like(IF_SWEEP)])


# ----------------------------------------------------------------------------
# Known networks
# ----------------------------------------------------------------------------

def test_known_networks(tmp_path, run_main):
    write_run(tmp_path)
    code, figures, _ = run_main(ports, tmp_path, [])
    assert code == 0

    # RF
    assert figures["rf_zin_re_ohm"] == pytest.approx(160.0, abs=0.01)
    assert figures["rf_zin_im_ohm"] == pytest.approx(-80.0, abs=0.01)
    assert figures["rf_return_loss_2440mhz_db"] == pytest.approx(8.692, abs=0.002)
    assert figures["rf_return_loss_db"] == min(
        figures[f"rf_return_loss_{mhz}mhz_db"] for mhz in (2400, 2440, 2480))

    # LO
    assert figures["lo_zin_re_ohm"] == pytest.approx(40.0, abs=0.01)
    assert figures["lo_zin_im_ohm"] == pytest.approx(-1000.0, abs=0.01)

    # IF
    omega_rc = [2 * math.pi * hz * 160 * 10e-12 for hz in (1e6, 10e6, 40e6)]
    assert figures["if_zout_1mhz_ohm"] == pytest.approx(160 / math.hypot(1, omega_rc[0]), abs=0.01)
    assert figures["if_zout_10mhz_ohm"] == pytest.approx(160 / math.hypot(1, omega_rc[1]), abs=0.01)
    assert figures["if_zout_ohm"] == pytest.approx(148.45, abs=0.01)
    assert figures["if_cm_v"] == pytest.approx(0.55, abs=1e-6)
    assert figures["if_bandwidth_check_mhz"] == pytest.approx(536.0, abs=0.1)


def test_resistive_output_gives_load_pole(tmp_path, run_main):
    write_run(tmp_path, output=160.0 * np.ones_like(IF_SWEEP))
    code, figures, _ = run_main(ports, tmp_path, ["--load-pf", "2"])
    assert code == 0
    assert figures["if_zout_ohm"] == pytest.approx(160.0, abs=1e-6)
    assert figures["if_bandwidth_check_mhz"] == pytest.approx(497.36, abs=0.01)


def test_between_sweep_points(tmp_path, run_main):
    write_run(tmp_path, rf=(150.0 - 50.0j) * np.ones_like(RF_SWEEP))
    code, figures, _ = run_main(ports, tmp_path, ["--rf-hz", "2.4413e9"])
    assert code == 0
    assert figures["rf_zin_re_ohm"] == pytest.approx(150.0, abs=1e-6)
    assert figures["rf_zin_im_ohm"] == pytest.approx(-50.0, abs=1e-6)


# ----------------------------------------------------------------------------
# Return loss
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("load, expected", [(50.0, 9.542), (200.0, 9.542), (0.0, 0.0),
                                            (100.0 - 100.0j, 6.990)])
def test_return_loss_of_loads(load, expected):
    assert float(ports.return_loss_db(load)) == pytest.approx(expected, abs=0.001)


def test_matched_load_is_large_and_finite():
    loss = float(ports.return_loss_db(100.0))
    assert math.isfinite(loss) and loss >= 100


def test_matched_port_runs(tmp_path, run_main):
    write_run(tmp_path, rf=100.0 * np.ones_like(RF_SWEEP))
    code, figures, _ = run_main(ports, tmp_path, [])
    assert code == 0
    assert math.isfinite(figures["rf_return_loss_db"]) and figures["rf_return_loss_db"] >= 100


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", [ports.RF_FILE, ports.LO_FILE, ports.IF_FILE])
def test_missing_file_fails(tmp_path, run_main, name):
    write_run(tmp_path)
    (tmp_path / name).unlink()
    code, _, err = run_main(ports, tmp_path, [])
    assert code == 1 and "cannot read" in err and name in err


def test_empty_file_fails(tmp_path, run_main):
    write_run(tmp_path)
    (tmp_path / ports.LO_FILE).write_text("")
    code, _, err = run_main(ports, tmp_path, [])
    assert code == 1 and "is empty" in err


def test_garbled_token_fails(tmp_path, run_main):
    write_run(tmp_path)
    path = tmp_path / ports.RF_FILE
    lines = path.read_text().splitlines()
    lines[41] = lines[41].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    code, _, err = run_main(ports, tmp_path, [])
    assert code == 1 and "line 42" in err


def test_missing_column_fails(tmp_path, run_main):
    write_run(tmp_path)
    write_wrdata(tmp_path / ports.IF_FILE, NAMES, [IF_SWEEP] * 5)
    code, _, err = run_main(ports, tmp_path, [])
    assert code == 1 and "5 columns, 6 expected" in err


def test_moving_common_mode_fails(tmp_path, run_main):
    write_run(tmp_path, common=np.linspace(0.5, 0.6, IF_SWEEP.size))
    code, _, err = run_main(ports, tmp_path, [])
    assert code == 1 and "common mode" in err


def test_frequency_outside_sweep_fails(tmp_path, run_main):
    write_run(tmp_path)
    code, _, err = run_main(ports, tmp_path, ["--lo-hz", "2.44e9"])
    assert code == 1 and "outside the sweep" in err
