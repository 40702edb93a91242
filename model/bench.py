# ----------------------------------------------------------------------------
# bench.py   Model fit, Verilog-A run and transistor comparison
# ----------------------------------------------------------------------------

import math
import os
import re
import subprocess
import sys
from pathlib import Path


ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import modelfit                                     # noqa: E402
from measure.conversion import conversion_figures                # noqa: E402
from measure.noise import read_point                             # noqa: E402
from measure.two_tone import two_tone_iip3                       # noqa: E402
from measure.waveform import (MeasurementError, Window, decibels, read_wrdata,   # noqa: E402
                              run, supply_voltage)

RF_HZ          = 2.44e9
LO_HZ          = 2.40e9
IF_HZ          = 40e6
CONVERSION_DBM = -30
FRONT_DBM      = (-40, -20)          # two levels for gm1 and gm3
TONES_HZ       = (2.440e9, 2.445e9)
TONE_DBM       = -30
LO_PEAK        = 0.8                 # differential, at the model's open LO pins
V_SWITCH       = 0.05
POLE_BAND_HZ   = (1e6, 1e9)
SETTLE         = 100e-9
WINDOW         = 50e-9
TWO_TONE_SPAN  = 200e-9


# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------

def levels_text():
    """birlo_core and birlo from circuits/birlo.spice, without the leaf includes."""
    text = (ROOT / "circuits" / "birlo.spice").read_text()
    return "\n".join(line for line in text.splitlines()
                     if not line.lower().startswith(".include")) + "\n"


def replace_once(text, pattern, replacement):
    result, count = re.subn(pattern, replacement, text, flags=re.MULTILINE)
    if count != 1:
        raise MeasurementError(f"circuits/birlo.spice: '{pattern}' found {count} times, once expected")
    return result


def sensed_levels_text():
    """The same levels with 0 V sense sources between the quad and the mixer loads."""
    text = levels_text()
    text = replace_once(text, r"^\.subckt birlo_signal ", ".subckt birlo_signal_sensed ")
    text = replace_once(text, r"^\.ends birlo_signal\b", ".ends birlo_signal_sensed")
    text = replace_once(text, r"^(xquad\s+gatep\s+gaten\s+srcp\s+srcn\s+)mixp\s+mixn\b",
                        r"\1mixqp mixqn")
    text = replace_once(text, r"^(xquad\b.*)$",
                        r"\1\nvsensep   mixqp mixp  0\nvsensen   mixqn mixn  0")
    text = replace_once(text, r"^\.subckt birlo_core ", ".subckt birlo_core_sensed ")
    text = replace_once(text, r"^\.ends birlo_core\b", ".ends birlo_core_sensed")
    text = replace_once(text, r"^(xsig\b.*)birlo_signal$", r"\1birlo_signal_sensed")
    text = replace_once(text, r"^\.subckt birlo ", ".subckt birlo_sensed ")
    text = replace_once(text, r"^\.ends birlo\b", ".ends birlo_sensed")
    text = replace_once(text, r"^(xcore\b.*)birlo_core$", r"\1birlo_core_sensed")
    return text


def stimulus(rf_lines, macro=True):
    """RF and LO behind 50 ohm per side, and for the macro its supply and pd."""
    supply = ("vsup  vdd   0     {vdd}\nvpd   pdin  0     0\nrpd   pdin  pd    200\n"
              if macro else "")
    return f"""{supply}{rf_lines}
rsrcp emfp  rfp   50
rsrcn emfn  rfn   50
vlop  lemfp 0     sin(0 0.4 {LO_HZ} 0 0 0)
vlon  lemfn 0     sin(0 0.4 {LO_HZ} 0 0 180)
rlop  lemfp lop   50
rlon  lemfn lon   50
"""


def side(dbm):
    """RF EMF per side for an available power into 100 ohm differential."""
    return math.sqrt(200 * 1e-3 * 10 ** (dbm / 10))


def sine_rf(dbm):
    amplitude = side(dbm)
    return (f"vrfp  emfp  0     sin(0 {amplitude:.6g} {RF_HZ} 0 0 0)\n"
            f"vrfn  emfn  0     sin(0 {amplitude:.6g} {RF_HZ} 0 0 180)")


def transistor_header(header, netlist, levels):
    return f".include {header}\n.include {netlist}\n{levels}\n"


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def front_end_deck(prefix):
    low, high = (side(level) for level in FRONT_DBM)
    step = SETTLE + WINDOW
    rf = (f"vamp  amp   0     pwl(0 {low:.6g} {step * 1e9 + 0.5}n {low:.6g} "
          f"{step * 1e9 + 1.5}n {high:.6g})\n"
          f"brfp  emfp  0     v = v(amp) * sin(2 * pi * {RF_HZ} * time)\n"
          f"brfn  emfn  0     v = -v(amp) * sin(2 * pi * {RF_HZ} * time)")
    stop = step + WINDOW + WINDOW
    return f"""Birlo model fit: front-end transconductance at two levels
{prefix}{stimulus(rf)}
xdut  rfp rfn lop lon ifp ifn pd vdd 0 birlo_sensed
cload ifp   ifn   2p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(rfp) v(rfn) v(ifp) v(ifn) i(v.xdut.xcore.xsig.vsensep) i(v.xdut.xcore.xsig.vsensen)
tran 5p {stop * 1e9:.6g}n {SETTLE * 1e9 - 5:.6g}n 5p
let rf  = v(rfp) - v(rfn)
let mix = i(v.xdut.xcore.xsig.vsensep) - i(v.xdut.xcore.xsig.vsensen)
let if  = v(ifp) - v(ifn)
wrdata front_end.txt rf mix if
.endc

.end
"""


def if_chain_deck(prefix):
    return f"""Birlo model fit: IF transimpedance and input admittance
{prefix}vdd    vdd    0      {{vdd}}
vpd    pd     0      0
vrfp   emfp   0      dc 0 ac 0
vrfn   emfn   0      dc 0 ac 0
rsrcp  emfp   rfp    50
rsrcn  emfn   rfn    50
vgp    gemfp  vlo    0.4
vgn    gemfn  vlo    -0.4
rgp    gemfp  gatep  50
rgn    gemfn  gaten  50
rlop   lop    0      50
rlon   lon    0      50
xlo    lop lon gatep gaten vlo 0 lo_input
xdut   rfp rfn gatep gaten vlo ifp ifn pd vdd 0 birlo_core
cload  ifp    ifn    2p
iinp   0      xdut.xsig.mixp  dc 0 ac 0.5
iinn   0      xdut.xsig.mixn  dc 0 ac -0.5

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 40 1e6 5e9
let z_real = real(v(ifp) - v(ifn))
let z_imag = imag(v(ifp) - v(ifn))
wrdata if_chain.txt z_real z_imag
alter @iinp[acmag] = 0
alter @iinn[acmag] = 0
alter @vrfp[acmag] = 0.5
alter @vrfn[acmag] = 0.5
alter @vrfn[acphase] = 180
ac lin 1 {RF_HZ} {RF_HZ}
let y = ((v(emfp) - v(rfp)) / 50) / (v(rfp) - v(rfn))
let y_real = real(y)
let y_imag = imag(y)
wrdata input.txt y_real y_imag
.endc

.end
"""


def transistor_conversion_deck(prefix):
    """benches/conversion.sp itself, with the drawn and leaf cells of this run."""
    deck = (ROOT / "benches" / "conversion.sp").read_text()
    include = ".include ../circuits/birlo.spice"
    if deck.count(include) != 1:
        raise MeasurementError(f"benches/conversion.sp must hold '{include}' exactly once")
    return deck.replace(include, prefix)


def model_deck(osdi, parameters, rf_lines, stop, output):
    values = " ".join(f"{name}={value:.9g}" for name, value in parameters.items())
    return f"""Birlo Verilog-A model run
{stimulus(rf_lines, macro=False)}
ndut  rfp rfn lop lon ifp ifn birlo_model
.model birlo_model birlo {values}
cload ifp   ifn   2p

.control
pre_osdi {osdi}
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5p {stop * 1e9:.6g}n {SETTLE * 1e9 - 5:.6g}n 5p
let rf = v(rfp) - v(rfn)
let if = v(ifp) - v(ifn)
wrdata {output} rf if
.endc

.end
"""


def two_tone_rf():
    amplitude = side(TONE_DBM)
    tones = " + ".join(f"sin(2 * pi * {frequency} * time)" for frequency in TONES_HZ)
    return (f"brfp  emfp  0     v = {amplitude:.6g} * ({tones})\n"
            f"brfn  emfn  0     v = -{amplitude:.6g} * ({tones})")


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def simulate(folder, name, deck, output):
    path = folder / f"{name}.sp"
    path.write_text(deck)
    with open(folder / f"{name}.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT).returncode
    if status != 0:
        raise MeasurementError(f"ngspice failed on {name}.sp (exit {status}), see {name}.log")
    if not (folder / output).is_file():
        raise MeasurementError(f"{name}.sp wrote no {output}, see {name}.log")


def compile_model(folder):
    target = folder / "birlo.osdi"
    with open(folder / "openvaf.log", "w") as log:
        status = subprocess.run(["openvaf", str(ROOT / "model" / "birlo.va"), "-o", str(target)],
                                stdout=log, stderr=subprocess.STDOUT).returncode
    if status != 0 or not target.is_file():
        raise MeasurementError("openvaf could not compile model/birlo.va, see openvaf.log")
    return target


def front_end_terms(folder):
    """gm1 and gm3 from the mixer current at two RF levels, and the IF
    transimpedance at the IF from the small level, with the LO switching.

    The mixer current is the net current that leaves the quad into the mixer
    loads, so the transimpedance is that of the loads and the IF chain alone.
    A held quad (in the AC run) loads the mixer nodes through an ON switch in
    triode, which shows the gm pair's r_o, so that run gives only the poles.
    """
    _, (time, rf, mix, if_out) = read_wrdata(folder / "front_end.txt", 4)
    amplitudes, currents = [], []
    for start in (SETTLE, SETTLE + 2 * WINDOW):
        window = Window(time, start, WINDOW, RF_HZ)
        amplitudes.append(window.amplitude(rf, RF_HZ))
        currents.append(window.amplitude(mix, IF_HZ))
    small = Window(time, SETTLE, WINDOW, RF_HZ)
    at_if = small.amplitude(if_out, IF_HZ) / currents[0]
    commutation = modelfit.commutation_coefficient(LO_PEAK, V_SWITCH)
    gm1, gm3 = modelfit.transconductance_terms(amplitudes, currents, commutation)
    return gm1, gm3, at_if


def if_chain_terms(folder, at_if):
    _, (frequency, real, imaginary) = read_wrdata(folder / "if_chain.txt", 3)
    _, pole1, pole2 = modelfit.two_poles(frequency, real + 1j * imaginary, *POLE_BAND_HZ)
    z_if = at_if * math.sqrt((1 + (IF_HZ / pole1) ** 2) * (1 + (IF_HZ / pole2) ** 2))
    point = read_point(folder / "input.txt")
    if "y_real" not in point or "y_imag" not in point:
        raise MeasurementError("input.txt has no y_real and y_imag")
    r_in, c_in = modelfit.input_admittance(complex(point["y_real"], point["y_imag"]), RF_HZ)
    return z_if, pole1, pole2, r_in, c_in


def conversion_gain(folder, output):
    _, (time, rf, if_out) = read_wrdata(folder / output, 3)
    window = Window(time, SETTLE, WINDOW, RF_HZ)
    return decibels(window.amplitude(if_out, IF_HZ) / window.amplitude(rf, RF_HZ), "IF to RF")


def model_iip3(folder, output):
    _, (time, rf, if_out) = read_wrdata(folder / output, 3)
    iip3, _ = two_tone_iip3(time, rf, if_out, TONE_DBM, LO_HZ, TONES_HZ, SETTLE, TWO_TONE_SPAN)
    return iip3


def measure(argv):
    if argv:
        raise MeasurementError(f"no options are taken, got {' '.join(argv)}")
    folder = Path(os.environ.get("SIGNOFF_DIR") or "")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not (os.environ.get("SIGNOFF_DIR") and header and netlist):
        raise MeasurementError("SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    vdd = supply_voltage(None)

    # block runs
    simulate(folder, "front_end", front_end_deck(transistor_header(header, netlist, sensed_levels_text())),
             "front_end.txt")
    simulate(folder, "if_chain", if_chain_deck(transistor_header(header, netlist, levels_text())),
             "if_chain.txt")
    gm1, gm3, at_if = front_end_terms(folder)
    z_if, pole1, pole2, r_in, c_in = if_chain_terms(folder, at_if)

    # Verilog-A runs
    osdi = compile_model(folder)
    parameters = {"r_in": r_in, "c_in": c_in, "gm1": gm1, "gm3": gm3, "v_switch": V_SWITCH,
                  "z_if": z_if, "f_pole1": pole1, "f_pole2": pole2}
    simulate(folder, "model_conversion",
             model_deck(osdi, parameters, sine_rf(CONVERSION_DBM), SETTLE + WINDOW, "model_conversion.txt"),
             "model_conversion.txt")
    simulate(folder, "model_two_tone",
             model_deck(osdi, parameters, two_tone_rf(), SETTLE + TWO_TONE_SPAN, "model_two_tone.txt"),
             "model_two_tone.txt")
    model_gain = conversion_gain(folder, "model_conversion.txt")
    iip3 = model_iip3(folder, "model_two_tone.txt")

    # transistor run
    simulate(folder, "transistor", transistor_conversion_deck(transistor_header(header, netlist, levels_text())),
             "conversion.txt")
    _, (time, rf, if_out, idd) = read_wrdata(folder / "conversion.txt", 4)
    transistor = conversion_figures(time, rf, if_out, idd, RF_HZ, IF_HZ, SETTLE, WINDOW, vdd)

    return {
        "gain_error_db":      abs(model_gain - transistor["gain_db"]),
        "iip3_dbm":           iip3,
        "model_gain_db":      model_gain,
        "transistor_gain_db": transistor["gain_db"],
        "gm1_ms":             gm1 * 1e3,
        "gm3_ma_per_v3":      gm3 * 1e3,
        "z_if_ohm":           z_if,
        "pole1_mhz":          pole1 / 1e6,
        "pole2_mhz":          pole2 / 1e6,
        "r_in_ohm":           r_in,
        "c_in_ff":            c_in * 1e15,
    }


def main(argv=None):
    return run("model.bench", measure, sys.argv[1:] if argv is None else argv)


if __name__ == "__main__":
    sys.exit(main())
