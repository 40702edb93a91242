# ----------------------------------------------------------------------------
# test_noise.py   Noise figure estimate tests
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from measure import noise
from measure.tests.synthetic import jittered_time, sine, write_wrdata

KELVIN  = 300.15
SOURCE  = 4 * noise.BOLTZMANN * KELVIN * noise.SOURCE_OHMS
ARGV    = ["--start-ns", "20", "--window-ns", "50", "--temp", "27"]
RF_HZ   = 2.44e9
IF_HZ   = 40e6


def write_point(path, values):
    names = list(values)
    path.write_text(" ".join(names) + "\n" + " ".join(f"{values[name]:.8e}" for name in names) + "\n")


# Leaf netlists as a run's cells.spice holds them, one device of each kind
# that the synthetic runs name. The x lines of the transconductor are written
# as extraction writes them.
CELLS = """\
* leaves of the synthetic runs
.subckt transconductor rfp rfn outp outn vrf ngm vss
xm1 outp gp sp vss sky130_fd_pr__nfet_01v8 w=8 l=0.25
X7 sp tail sky130_fd_pr__res_generic_po w=13 l=10.65
X8 tail ngm vss vss sky130_fd_pr__nfet_01v8 ad=0.93 pd=6.31 as=0.93
+ ps=6.31 w=6 l=0.5
X9 vrf gp vss sky130_fd_pr__res_high_po_1p41 l=20.5
.ends
.subckt lo_quad gatep gaten srcp srcn outp outn vss
xm1 outp gatep srcp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
.ends
.subckt if_amplifier inp inn outp outn d1p d1n fbp fbn nif vdd vss
xrl1 vdd inp vss sky130_fd_pr__res_high_po w=5.73 l=4.865
xm2 d1p inp s1p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5
xm3 outp d1p tail2 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.25
.ends
"""


def device_file(path, frequency, powers):
    """One-point .noise file: each device's total and its parts, then the total."""
    values = {"frequency": frequency, "inoise_spectrum": 1e-9}
    for device, power in powers.items():
        separator = "." if device.startswith("m.") else "_"
        values[f"onoise{separator}{device}"] = math.sqrt(power)
        values[f"onoise{separator}{device}{separator}thermal"] = math.sqrt(0.7 * power)
        values[f"onoise{separator}{device}{separator}1overf"] = math.sqrt(0.3 * power)
    values["onoise_spectrum"] = math.sqrt(sum(powers.values()))
    write_point(path, values)


def write_run(folder, rf_added=2.0, if_added=3.0, held=(-5.0, 5.0), extra=None,
              hpo_scale=1.0):
    # transient: 0.02 V of EMF, 0.015 V at the pins, 0.06 V of IF
    time = jittered_time(80e-9, 5e-12)
    emf = sine(time, 0.02, RF_HZ)
    rf = sine(time, 0.015, RF_HZ, 0.2)
    if_out = sine(time, 0.06, IF_HZ, 1.0) + sine(time, 0.01, 2.40e9)
    write_wrdata(folder / "noise_tran.txt", ["time", "emf", "rf", "if"], [time, emf, rf, if_out])

    (folder / "cells.spice").write_text(CELLS)

    # lone resistors
    write_point(folder / "noise_resistors.txt", {"vdd": 1.8, "r_hpo": 2000.0, "r_gpo": 80.0})
    for name, ohms, scale in (("hpo", 2000.0, hpo_scale), ("gpo", 80.0, 1.0)):
        density = math.sqrt(scale * 4 * noise.BOLTZMANN * KELVIN * ohms)
        write_point(folder / f"noise_{name}.txt", {"frequency": 40e6, "onoise_spectrum": density})

    # held states: source 1e-18 at the RF output, IF side from the wanted term
    gain_from_source = 0.06 / 0.02
    if_power = if_added * 2 * gain_from_source ** 2 * SOURCE
    for state, gain in zip("ab", held):
        write_point(folder / f"noise_held_{state}.txt", {"frequency": 40e6, "held": gain})
        rf_powers = {"rsrcp": 0.5e-18, "rsrcn": 0.5e-18,
                     "m.xdut.xsig.xgm.xm1.msky130_fd_pr__nfet_01v8": 0.75e-18 * rf_added,
                     "r.xdut.xrt.rbody": 0.25e-18 * rf_added,
                     "m.xdut.xsig.xquad.xm1.msky130_fd_pr__nfet_01v8": 4e-18,
                     "rgp": 1e-20}
        if_powers = {"rsrcp": 1e-18,
                     "m.xdut.xsig.xgm.xm1.msky130_fd_pr__nfet_01v8": 50e-18,
                     "m.xdut.xsig.xquad.xm1.msky130_fd_pr__nfet_01v8": 0.5 * if_power,
                     "r.xdut.xsig.xif.xrl1.rbody": 0.3 * if_power,
                     "r.xlo.xrbp.rbody": 0.2 * if_power}
        if extra:
            if_powers.update(extra)
        device_file(folder / f"noise_rf_{state}.txt", RF_HZ, rf_powers)
        device_file(folder / f"noise_if_{state}.txt", IF_HZ, if_powers)


@pytest.mark.parametrize("rf_added, if_added", [(2.0, 3.0), (3.0, 2.0), (0.5, 9.0)])
def test_known_noise_figure(tmp_path, run_main, rf_added, if_added):
    write_run(tmp_path, rf_added, if_added)
    code, figures, _ = run_main(noise, tmp_path, ARGV)
    assert code == 0
    assert figures["nf_dsb_db"] == pytest.approx(10 * math.log10(1 + rf_added + if_added), abs=0.01)
    assert figures["rf_added_ratio"] == pytest.approx(rf_added, rel=3e-3)
    assert figures["if_added_ratio"] == pytest.approx(if_added, rel=3e-3)
    assert figures["conversion_gain_db"] == pytest.approx(20 * math.log10(4.0), abs=0.02)


def test_block_contributions(tmp_path, run_main):
    # gm pair 3/4 and R_T 1/4 of the RF side; quad 1/2, mixer loads 3/10 and
    # LO input 1/5 of the IF side; the bench's gate resistor counts in none
    write_run(tmp_path, 2.0, 3.0)
    code, figures, _ = run_main(noise, tmp_path, ARGV)
    assert code == 0
    expected = {"gm_pair": 1.5, "r_t": 0.5, "quad": 1.5, "mixer_loads": 0.9, "lo_input": 0.6,
                "r_s": 0.0, "tail": 0.0, "gm_bias": 0.0, "stage_1": 0.0, "stage_2": 0.0,
                "buffer": 0.0, "bias_generator": 0.0}
    for block, value in expected.items():
        assert figures[f"block_{block}_ratio"] == pytest.approx(value, rel=3e-3, abs=1e-9)
    added = sum(value for name, value in figures.items() if name.startswith("block_"))
    assert 10 * math.log10(1 + added) == pytest.approx(figures["nf_dsb_db"], abs=1e-3)


def test_extracted_leaf_devices_by_their_nets(tmp_path, run_main):
    # numbered devices of an extracted transconductor and IF amplifier
    write_run(tmp_path, 2.0, 3.0, extra={
        "m.xdut.xsig.xif.xm2.msky130_fd_pr__nfet_01v8_lvt": 0.1e-18,
        "m.xdut.xsig.xif.xm3.msky130_fd_pr__nfet_01v8_lvt": 0.2e-18})
    for state in "ab":
        path = tmp_path / f"noise_rf_{state}.txt"
        device_file(path, RF_HZ, {"rsrcp": 0.5e-18, "rsrcn": 0.5e-18,
                                  "m.xdut.xsig.xgm.xm1.msky130_fd_pr__nfet_01v8": 1e-18,
                                  "r.xdut.xsig.xgm.x7.rsky130_fd_pr__res_generic_po": 0.4e-18,
                                  "m.xdut.xsig.xgm.x8.msky130_fd_pr__nfet_01v8": 0.2e-18,
                                  "r.xdut.xsig.xgm.x9.x0.rbody": 0.1e-18})
    code, figures, _ = run_main(noise, tmp_path, ARGV)
    assert code == 0
    for block, value in {"gm_pair": 1.0, "r_s": 0.4, "tail": 0.2, "gm_bias": 0.1}.items():
        assert figures[f"block_{block}_ratio"] == pytest.approx(value, rel=3e-3)
    assert figures["block_stage_1_ratio"] > 0 and figures["block_stage_2_ratio"] > 0
    assert figures["block_stage_2_ratio"] == pytest.approx(2 * figures["block_stage_1_ratio"], rel=1e-6)


@pytest.mark.parametrize("cell, nets, model, block", [
    ("transconductor", ["sp", "tail"], "sky130_fd_pr__res_generic_po", "r_s"),
    ("transconductor", ["vrf", "gn", "vss"], "sky130_fd_pr__res_high_po_1p41", "gm_bias"),
    ("transconductor", ["sn", "gn", "outn", "vss"], "sky130_fd_pr__nfet_01v8", "gm_pair"),
    ("transconductor", ["vss", "ngm", "tail", "vss"], "sky130_fd_pr__nfet_01v8", "tail"),
    ("if_amplifier", ["vdd", "inn", "vss"], "sky130_fd_pr__res_high_po_5p73", "mixer_loads"),
    ("if_amplifier", ["s1n", "tail1", "vss"], "sky130_fd_pr__res_high_po_5p73", "stage_1"),
    ("if_amplifier", ["vdd", "d1n", "vss"], "sky130_fd_pr__res_high_po_1p41", "stage_1"),
    ("if_amplifier", ["outn", "fbn", "vss"], "sky130_fd_pr__res_high_po_2p85", "stage_2"),
    ("if_amplifier", ["vdd", "outn", "vss"], "sky130_fd_pr__res_high_po_2p85", "stage_2"),
    ("if_amplifier", ["s1n", "inn", "d1n", "vss"], "sky130_fd_pr__nfet_01v8_lvt", "stage_1"),
    ("if_amplifier", ["tail1", "ngm", "vss", "vss"], "sky130_fd_pr__nfet_01v8", "stage_1"),
    ("if_amplifier", ["tail2", "d1n", "outn", "vss"], "sky130_fd_pr__nfet_01v8_lvt", "stage_2"),
    ("if_amplifier", ["vss", "nif", "tail2", "vss"], "sky130_fd_pr__nfet_01v8", "stage_2"),
    ("lo_quad", ["outp", "gatep", "srcp", "vss"], "sky130_fd_pr__nfet_01v8_lvt", "quad"),
    ("output_buffer", ["vdd", "inp", "ifp", "ifp"], "sky130_fd_pr__nfet_01v8_lvt", "buffer"),
])
def test_leaf_rules(cell, nets, model, block):
    assert noise.leaf_block(cell, nets, model) == block


def test_device_missing_from_the_leaf_netlist_fails(tmp_path, run_main):
    write_run(tmp_path, extra={"r.xdut.xsig.xif.x99.x0.rbody": 1e-18})
    code, _, error = run_main(noise, tmp_path, ARGV)
    assert code == 1
    assert "x99" in error


def test_missing_leaf_netlists_fail(tmp_path, run_main):
    write_run(tmp_path)
    (tmp_path / "cells.spice").unlink()
    code, _, error = run_main(noise, tmp_path, ARGV)
    assert code == 1
    assert "cells.spice" in error


def test_held_gains_in_either_order(tmp_path, run_main):
    for held in ((-5.0, 5.0), (5.0, -5.0)):
        write_run(tmp_path, held=held)
        code, figures, _ = run_main(noise, tmp_path, ARGV)
        assert code == 0
        assert (figures["held_gain_a"], figures["held_gain_b"]) == held


def test_resistor_ratio(tmp_path, run_main):
    write_run(tmp_path, hpo_scale=0.5)
    code, figures, _ = run_main(noise, tmp_path, ARGV)
    assert code == 0
    assert figures["hpo_noise_ratio"] == pytest.approx(0.5, rel=1e-4)
    assert figures["gpo_noise_ratio"] == pytest.approx(1.0, rel=1e-4)


@pytest.mark.parametrize("held, ratio", [((5.0, 5.0), -1.25), ((-5.0, -5.0), -1.25),
                                         ((-1.5, 5.0), 0.375), ((0.0, 5.0), 0.0)])
def test_quad_not_held_gives_no_noise_figure(tmp_path, run_main, held, ratio):
    # same sign, or a gain under half the conversion gain of 4
    write_run(tmp_path, held=held)
    code, figures, _ = run_main(noise, tmp_path, ARGV)
    assert code == 0
    assert figures["held_ratio"] == pytest.approx(ratio, abs=0.01)
    assert "nf_dsb_db" not in figures


@pytest.mark.parametrize("held", [(-5.0, 2.5), (2.5, -5.0)])
def test_held_ratio_takes_the_smaller_state(tmp_path, run_main, held):
    write_run(tmp_path, held=held)
    code, figures, _ = run_main(noise, tmp_path, ARGV)
    assert code == 0
    assert figures["held_ratio"] == pytest.approx(0.625, abs=0.01)
    assert "nf_dsb_db" in figures


def test_unknown_device_fails(tmp_path, run_main):
    write_run(tmp_path, extra={"r.xstray.rbody": 1e-18})
    code, _, error = run_main(noise, tmp_path, ARGV)
    assert code == 1
    assert "no noise block" in error


def test_parts_not_adding_up_fails(tmp_path, run_main):
    write_run(tmp_path)
    path = tmp_path / "noise_if_a.txt"
    names, values = path.read_text().split("\n")[:2]
    values = values.split()
    values[-1] = f"{2 * float(values[-1]):.8e}"
    path.write_text(names + "\n" + " ".join(values) + "\n")
    code, _, error = run_main(noise, tmp_path, ARGV)
    assert code == 1
    assert "add up" in error


@pytest.mark.parametrize("name", ["noise_tran.txt", "noise_rf_b.txt", "noise_held_a.txt", "noise_gpo.txt"])
def test_missing_file_fails(tmp_path, run_main, name):
    write_run(tmp_path)
    (tmp_path / name).unlink()
    code, _, _ = run_main(noise, tmp_path, ARGV)
    assert code == 1


def test_garbled_value_fails(tmp_path, run_main):
    write_run(tmp_path)
    path = tmp_path / "noise_if_b.txt"
    path.write_text(path.read_text().replace("e-", "x-", 1))
    code, _, error = run_main(noise, tmp_path, ARGV)
    assert code == 1
    assert "not a number" in error


def test_unknown_temperature_fails(tmp_path, run_main, monkeypatch):
    write_run(tmp_path)
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    code, _, error = run_main(noise, tmp_path, ARGV[:-2])
    assert code == 1
    assert "temperature" in error


# ----------------------------------------------------------------------------
# Quadrature pair
# ----------------------------------------------------------------------------

PAIR_PATHS = {"i": "xdut.xsigi.", "q": "xdut.xsigq."}


def write_pair_path(folder, path, rf_added=2.0, if_added=3.0, held=(-5.0, 5.0), extra=None):
    """Files of one path, with the other path's devices in both runs."""
    own, other = PAIR_PATHS[path], PAIR_PATHS["q" if path == "i" else "i"]
    time = jittered_time(80e-9, 5e-12)
    emf = sine(time, 0.02, RF_HZ)
    rf = sine(time, 0.015, RF_HZ, 0.2)
    if_out = sine(time, 0.06, IF_HZ, 1.0) + sine(time, 0.01, 2.40e9)
    write_wrdata(folder / f"noise_{path}_tran.txt", ["time", "emf", "rf", "if"],
                 [time, emf, rf, if_out])
    (folder / "cells.spice").write_text(CELLS)

    gain_from_source = 0.06 / 0.02
    if_power = if_added * 2 * gain_from_source ** 2 * SOURCE
    for state, gain in zip("ab", held):
        write_point(folder / f"noise_{path}_held_{state}.txt", {"frequency": 40e6, "held": gain})
        rf_powers = {"rsrcp": 0.5e-18, "rsrcn": 0.5e-18,
                     f"m.{own}xgm.xm1.msky130_fd_pr__nfet_01v8": 0.5e-18 * rf_added,
                     f"r.{other}xgm.xrbp.rbody": 0.25e-18 * rf_added,
                     "r.xdut.xrt.rbody": 0.25e-18 * rf_added,
                     f"m.{other}xquad.xm1.msky130_fd_pr__nfet_01v8": 3e-18,
                     "rgqp": 1e-20}
        if_powers = {"rsrcp": 1e-18,
                     f"m.{own}xgm.xm1.msky130_fd_pr__nfet_01v8": 50e-18,
                     f"m.{other}xgm.xm1.msky130_fd_pr__nfet_01v8": 20e-18,
                     f"m.{own}xquad.xm1.msky130_fd_pr__nfet_01v8": 0.4 * if_power,
                     f"r.{other}xif.xrl1.rbody": 0.1 * if_power,
                     "m.xdut.xbias.xif_n.msky130_fd_pr__nfet_01v8": 0.2 * if_power,
                     "r.xloq.xrbp.rbody": 0.3 * if_power}
        if extra:
            if_powers.update(extra)
        device_file(folder / f"noise_{path}_rf_{state}.txt", RF_HZ, rf_powers)
        device_file(folder / f"noise_{path}_if_{state}.txt", IF_HZ, if_powers)


@pytest.mark.parametrize("path, rf_added, if_added", [("i", 2.0, 3.0), ("q", 3.0, 2.0)])
def test_pair_path_known_noise_figure(tmp_path, run_main, path, rf_added, if_added):
    write_pair_path(tmp_path, path, rf_added, if_added)
    code, figures, _ = run_main(noise, tmp_path, ARGV + ["--path", path])
    assert code == 0
    expected = 10 * math.log10(1 + rf_added + if_added)
    assert figures[f"nf_dsb_{path}_db"] == pytest.approx(expected, abs=0.01)
    assert figures[f"rf_added_{path}_ratio"] == pytest.approx(rf_added, rel=3e-3)
    assert "nf_dsb_db" not in figures and "hpo_noise_ratio" not in figures
    # the other path's transconductor bias resistor on the RF side, its IF
    # load and, for the I path, the Q path's LO input on the IF side
    other = 0.25 * rf_added + (0.4 if path == "i" else 0.1) * if_added
    assert figures[f"block_other_path_{path}_ratio"] == pytest.approx(other, rel=3e-3)
    assert figures[f"block_quad_{path}_ratio"] == pytest.approx(0.4 * if_added, rel=3e-3)


def test_pair_reads_its_own_path(tmp_path, run_main):
    write_pair_path(tmp_path, "i", 2.0, 3.0)
    write_pair_path(tmp_path, "q", 0.5, 9.0)
    for path, total in (("i", 6.0), ("q", 10.5)):
        code, figures, _ = run_main(noise, tmp_path, ARGV + ["--path", path])
        assert code == 0
        assert figures[f"nf_dsb_{path}_db"] == pytest.approx(10 * math.log10(total), abs=0.01)


def test_pair_single_macro_device_fails(tmp_path, run_main):
    write_pair_path(tmp_path, "i", extra={"m.xdut.xsig.xif.xm1.msky130_fd_pr__nfet_01v8": 1e-18})
    code, _, error = run_main(noise, tmp_path, ARGV + ["--path", "i"])
    assert code == 1
    assert "no noise block" in error


def test_pair_missing_path_files_fail(tmp_path, run_main):
    write_pair_path(tmp_path, "i")
    code, _, error = run_main(noise, tmp_path, ARGV + ["--path", "q"])
    assert code == 1
    assert "noise_q_tran.txt" in error
