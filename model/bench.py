# ----------------------------------------------------------------------------
# bench.py   Model fit, Verilog-A run and transistor comparison
# ----------------------------------------------------------------------------

import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path


ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import modelfit                                     # noqa: E402
from measure.conversion import conversion_figures                # noqa: E402
from measure.noise import read_point                             # noqa: E402
from measure import two_tone                                     # noqa: E402
from measure.waveform import (MeasurementError, Window, decibels, read_wrdata,   # noqa: E402
                              run, supply_voltage)

RF_HZ           = 2.44e9
LO_HZ           = 2.40e9
IF_HZ           = 40e6
CONVERSION_DBM  = -30
TONES_HZ        = (2.440e9, 2.445e9)
TONES_DBM       = (-30, -25)          # as benches/two_tone.sp
LO_PEAK         = 0.8                 # differential, at the model's open LO pins
V_SWITCH        = 0.05
POLE_BAND_HZ    = (1e6, 1e9)
SETTLE          = 30e-9
WINDOW          = 25e-9
TWO_TONE_SETTLE = 50e-9
TWO_TONE_SPAN   = 200e-9
TWO_TONE_STEP   = 10e-12
IF_STEP         = 0.1e-9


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

def two_tone_lines(level):
    tones = " + ".join(f"sin(2 * pi * {frequency} * time)" for frequency in TONES_HZ)
    return (f"brfp  emfp  0     v = {level} * ({tones})\n"
            f"brfn  emfn  0     v = -v(emfp)")


def front_end_deck(prefix):
    """Two-tone run of the macro at both levels of benches/two_tone.sp.

    The sense sources are the only change to the circuit, so the IF output
    gives the transistor IIP3 and the mixer current gives gm1 and gm3. The
    run settles for 50 ns instead of 100 ns and takes steps of at most 10 ps
    instead of 5 ps, which moved the transistor IIP3 by at most 0.02 dB a
    level at tt.
    """
    stop = TWO_TONE_SETTLE + TWO_TONE_SPAN
    tran = (f"tran {TWO_TONE_STEP * 1e9:.6g}n {stop * 1e9:.6g}n {TWO_TONE_SETTLE * 1e9 - 5:.6g}n "
            f"{TWO_TONE_STEP * 1e9:.6g}n")
    runs = []
    for letter, dbm in zip("ab", TONES_DBM):
        runs.append(f"""alterparam ptone_dbm = {dbm}
reset
{tran}
let rf  = v(rfp) - v(rfn)
let mix = i(v.xdut.xcore.xsig.vsensep) - i(v.xdut.xcore.xsig.vsensen)
let if  = v(ifp) - v(ifn)
wrdata front_end_{letter}.txt rf mix if
wrdata two_tone_{letter}.txt rf if""")
    runs = "\n\n".join(runs)
    return f"""Birlo model fit: front end and transistor two-tone
{prefix}.param ptone_dbm = {TONES_DBM[0]}
.param tone      = {{sqrt(200 * 1e-3 * pwr(10, ptone_dbm / 10))}}
{stimulus(two_tone_lines("tone"))}
xdut  rfp rfn lop lon ifp ifn pd vdd 0 birlo_sensed
cload ifp   ifn   2p
.save v(rfp) v(rfn) v(ifp) v(ifn) i(v.xdut.xcore.xsig.vsensep) i(v.xdut.xcore.xsig.vsensen)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

{runs}
.endc

.end
"""


def held_quad(core):
    """Quad gates held from vlo plus and minus 0.4 V through 50 ohm, with lo_input as their load."""
    return f"""vgp    gemfp  vlo    0.4
vgn    gemfn  vlo    -0.4
rgp    gemfp  gatep  50
rgn    gemfn  gaten  50
rlop   lop    0      50
rlon   lon    0      50
xlo    lop lon gatep gaten vlo 0 lo_input
xdut   rfp rfn gatep gaten vlo ifp ifn pd vdd 0 {core}
cload  ifp    ifn    2p
"""


def if_chain_deck(prefix):
    return f"""Birlo model fit: IF transimpedance and input admittance
{prefix}vdd    vdd    0      {{vdd}}
vpd    pd     0      0
vrfp   emfp   0      dc 0 ac 0
vrfn   emfn   0      dc 0 ac 0
rsrcp  emfp   rfp    50
rsrcn  emfn   rfn    50
{held_quad("birlo_core")}iinp   0      xdut.xsig.mixp  dc 0 ac 0.5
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


def if_compression_deck(prefix, drive):
    """IF chain driven by two tones at the quad side of the sense sources.

    The quad is held in one switching state instead of commutating. The sense
    sources read the net current into the mixer loads whatever the quad's
    output impedance, and a held quad feeds each load the same DC current as
    a switching one, so the fit needs no LO and can take 0.1 ns steps instead
    of the 10 ps that the LO needs. At tt the same drive with the LO running
    put the chain's intercept 0.08 dB higher.
    """
    level = TWO_TONE_SETTLE + TWO_TONE_SPAN
    low, high = drive
    tones = " + ".join(f"sin(2 * pi * {abs(frequency - LO_HZ):.9g} * time)" for frequency in TONES_HZ)
    return f"""Birlo model fit: IF chain two-tone at two levels
{prefix}vdd    vdd    0      {{vdd}}
vpd    pd     0      0
rsrcp  rfp    0      50
rsrcn  rfn    0      50
{held_quad("birlo_core_sensed")}vamp   amp    0      pwl(0 {low:.6g} {level * 1e9:.6g}n {low:.6g} {level * 1e9 + 1:.6g}n {high:.6g})
binp   0      xdut.xsig.mixqp  i = 0.5 * v(amp) * ({tones})
binn   0      xdut.xsig.mixqn  i = -0.5 * v(amp) * ({tones})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ifp) v(ifn) i(v.xdut.xsig.vsensep) i(v.xdut.xsig.vsensen)
tran {IF_STEP * 1e9:.6g}n {2 * level * 1e9:.6g}n 0 {IF_STEP * 1e9:.6g}n
let mix = i(v.xdut.xsig.vsensep) - i(v.xdut.xsig.vsensen)
let if  = v(ifp) - v(ifn)
wrdata if_compression.txt mix if
.endc

.end
"""


def bench_deck(name, prefix):
    """A deck of benches/ itself, with the drawn and leaf cells of this run."""
    deck = (ROOT / "benches" / name).read_text()
    include = ".include ../circuits/birlo.spice"
    if deck.count(include) != 1:
        raise MeasurementError(f"benches/{name} must hold '{include}' exactly once")
    deck = deck.replace(include, prefix)
    if "set num_threads=1" not in deck:
        deck = deck.replace("\n.control\n", "\n.control\nset num_threads=1\n", 1)
    return deck


def model_deck(osdi, parameters, rf_lines, settle, stop, output):
    values = " ".join(f"{name}={value:.9g}" for name, value in parameters.items())
    return f"""Birlo Verilog-A model run
{stimulus(rf_lines, macro=False)}
ndut  rfp rfn lop lon ifp ifn birlo_model
.model birlo_model birlo {values}
cload ifp   ifn   2p

* At the default reltol the model's third-order products at ff_hot sit only
* 16 dB over the run's numerical floor, which the two-tone measurement
* refuses.
.option reltol=1e-4

.control
pre_osdi {osdi}
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5p {stop * 1e9:.6g}n {settle * 1e9 - 5:.6g}n 5p
let rf = v(rfp) - v(rfn)
let if = v(ifp) - v(ifn)
wrdata {output} rf if
.endc

.end
"""


def two_tone_rf(dbm):
    return two_tone_lines(f"{side(dbm):.6g}")


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def simulate(folder, name, deck, output):
    path = folder / f"{name}.sp"
    path.write_text(deck)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(folder / f"{name}.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT).returncode
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        seconds = after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime
        log.write(f"\nngspice CPU time (user + sys): {seconds:.1f} s\n")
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


def tone_phasors(window, values, frequencies):
    return [window.phasor(values, frequency) for frequency in frequencies]


def front_end_terms(folder):
    """gm1 and gm3 from the mixer current of the two-tone runs, the IF
    transimpedance at the lower tone, and the mixer current a tone at each level.

    The mixer current is the net current that leaves the quad into the mixer
    loads, so the transimpedance is that of the loads and the IF chain alone.
    A held quad (in the AC run) loads the mixer nodes through an ON switch in
    triode, which shows the gm pair's r_o, so that run gives only the poles.
    """
    if_hz, im3_hz = two_tone.tone_plan(LO_HZ, TONES_HZ)
    drive, fundamentals, products, currents = [], [], [], []
    for letter in "ab":
        _, (time, rf, mix, if_out) = read_wrdata(folder / f"front_end_{letter}.txt", 4)
        window = Window(time, TWO_TONE_SETTLE, TWO_TONE_SPAN, max(TONES_HZ))
        drive.append(sum(window.amplitude(rf, frequency) for frequency in TONES_HZ) / 2)
        fundamentals.append(tone_phasors(window, mix, if_hz))
        products.append(tone_phasors(window, mix, im3_hz))
        currents.append(sum(abs(phasor) for phasor in fundamentals[-1]) / 2)
        if letter == "a":
            at_if = window.amplitude(if_out, if_hz[0]) / abs(fundamentals[-1][0])
    linear, cubic = modelfit.intermodulation_terms(drive, fundamentals, products)
    half = modelfit.commutation_coefficient(LO_PEAK, V_SWITCH) / 2
    return linear / half, cubic / half, at_if, currents


def if_chain_terms(folder, at_if):
    _, (frequency, real, imaginary) = read_wrdata(folder / "if_chain.txt", 3)
    _, poles = modelfit.real_poles(frequency, real + 1j * imaginary, *POLE_BAND_HZ, count=3)
    z_if = at_if / passband(poles)
    point = read_point(folder / "input.txt")
    if "y_real" not in point or "y_imag" not in point:
        raise MeasurementError("input.txt has no y_real and y_imag")
    r_in, c_in = modelfit.input_admittance(complex(point["y_real"], point["y_imag"]), RF_HZ)
    return z_if, poles, r_in, c_in


def conversion_gain(folder, output):
    _, (time, rf, if_out) = read_wrdata(folder / output, 3)
    window = Window(time, SETTLE, WINDOW, RF_HZ)
    return decibels(window.amplitude(if_out, IF_HZ) / window.amplitude(rf, RF_HZ), "IF to RF")


def if_compression_terms(folder):
    """Linear and cubic transimpedance of the IF chain at the IF, from the net
    current into the mixer loads at two two-tone levels."""
    if_hz, im3_hz = two_tone.tone_plan(LO_HZ, TONES_HZ)
    _, (time, mix, if_out) = read_wrdata(folder / "if_compression.txt", 3)
    drive, fundamentals, products = [], [], []
    for start in (TWO_TONE_SETTLE, 2 * TWO_TONE_SETTLE + TWO_TONE_SPAN):
        window = Window(time, start, TWO_TONE_SPAN, max(if_hz))
        drive.append(sum(window.amplitude(mix, frequency) for frequency in if_hz) / 2)
        fundamentals.append(tone_phasors(window, if_out, if_hz))
        products.append(tone_phasors(window, if_out, im3_hz))
    return modelfit.intermodulation_terms(drive, fundamentals, products)


def passband(poles):
    """Magnitude of the poles' response at the IF."""
    return 1 / math.sqrt(math.prod(1 + (IF_HZ / pole) ** 2 for pole in poles))


def compression_term(z_if, poles, linear, cubic):
    """z3 of the model's v = z_if i + z3 i^3, where i is the current behind the
    poles. The block run sets the ratio of cubic to linear term, and the
    front end sets z_if, so the model's small-signal gain is left as it was."""
    return z_if * cubic / linear / passband(poles) ** 2


def two_tone_figure(folder, runs):
    """Input IP3 of two-tone runs at TONES_DBM, the lower of the two levels."""
    argv = ["--dir", str(folder), "--tone-dbm=" + ",".join(f"{dbm:g}" for dbm in TONES_DBM),
            "--run", ",".join(runs), "--lo-hz", f"{LO_HZ:g}",
            "--rf-hz", ",".join(f"{frequency:g}" for frequency in TONES_HZ),
            "--start-ns", f"{TWO_TONE_SETTLE * 1e9:g}", "--window-ns", f"{TWO_TONE_SPAN * 1e9:g}"]
    return two_tone.measure(argv)["iip3_dbm"]


def referred_dbm(amplitude, r_in, c_in):
    """Available power per tone that gives amplitude across the model's input pins."""
    source = 2 * side(0)
    admittance = 1 / r_in + 2j * math.pi * RF_HZ * c_in
    pins = abs(source / (1 + 100 * admittance))
    return decibels(amplitude / pins, "intercept to 0 dBm at the pins")


def measure(argv):
    if argv:
        raise MeasurementError(f"no options are taken, got {' '.join(argv)}")
    folder = Path(os.environ.get("SIGNOFF_DIR") or "")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not (os.environ.get("SIGNOFF_DIR") and header and netlist):
        raise MeasurementError("SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    vdd = supply_voltage(None)

    levels = transistor_header(header, netlist, levels_text())
    sensed = transistor_header(header, netlist, sensed_levels_text())

    # block runs
    simulate(folder, "front_end", front_end_deck(sensed), "two_tone_b.txt")
    simulate(folder, "if_chain", if_chain_deck(levels), "if_chain.txt")
    gm1, gm3, at_if, currents = front_end_terms(folder)
    z_if, poles, r_in, c_in = if_chain_terms(folder, at_if)
    simulate(folder, "if_compression", if_compression_deck(sensed, currents), "if_compression.txt")
    linear, cubic = if_compression_terms(folder)
    z3 = compression_term(z_if, poles, linear, cubic)

    # IIP3 of each part, referred to the RF pins
    commutation = modelfit.commutation_coefficient(LO_PEAK, V_SWITCH)
    gm_intercept = modelfit.intercept_amplitude(gm1, gm3)
    chain_intercept = modelfit.intercept_amplitude(linear, cubic) / (gm1 * commutation / 2)

    # Verilog-A runs
    osdi = compile_model(folder)
    parameters = {"r_in": r_in, "c_in": c_in, "gm1": gm1, "gm3": gm3, "v_switch": V_SWITCH,
                  "z_if": z_if, "f_pole1": poles[0], "f_pole2": poles[1], "f_pole3": poles[2], "z3": z3}
    simulate(folder, "model_conversion",
             model_deck(osdi, parameters, sine_rf(CONVERSION_DBM), SETTLE, SETTLE + WINDOW,
                        "model_conversion.txt"),
             "model_conversion.txt")
    model_runs = []
    for letter, dbm in zip("ab", TONES_DBM):
        output = f"model_two_tone_{letter}.txt"
        simulate(folder, f"model_two_tone_{letter}",
                 model_deck(osdi, parameters, two_tone_rf(dbm), TWO_TONE_SETTLE,
                            TWO_TONE_SETTLE + TWO_TONE_SPAN, output), output)
        model_runs.append(output)
    model_gain = conversion_gain(folder, "model_conversion.txt")
    model_iip3 = two_tone_figure(folder, model_runs)

    # transistor runs
    simulate(folder, "transistor", bench_deck("conversion.sp", levels), "conversion.txt")
    _, (time, rf, if_out, idd) = read_wrdata(folder / "conversion.txt", 4)
    transistor = conversion_figures(time, rf, if_out, idd, RF_HZ, IF_HZ, SETTLE, WINDOW, vdd)
    transistor_iip3 = two_tone_figure(folder, ["two_tone_a.txt", "two_tone_b.txt"])

    return {
        "gain_error_db":          abs(model_gain - transistor["gain_db"]),
        "iip3_error_db":          abs(model_iip3 - transistor_iip3),
        "iip3_dbm":               model_iip3,
        "transistor_iip3_dbm":    transistor_iip3,
        "gm_iip3_dbm":            referred_dbm(gm_intercept, r_in, c_in),
        "if_chain_iip3_dbm":      referred_dbm(chain_intercept, r_in, c_in),
        "model_gain_db":          model_gain,
        "transistor_gain_db":     transistor["gain_db"],
        "gm1_ms":                 gm1 * 1e3,
        "gm3_ma_per_v3":          gm3 * 1e3,
        "z_if_ohm":               z_if,
        "if_chain_z1_ohm":        linear,
        "z3_ohm_per_ma2":         z3 * 1e-6,
        "pole1_mhz":              poles[0] / 1e6,
        "pole2_mhz":              poles[1] / 1e6,
        "pole3_mhz":              poles[2] / 1e6,
        "r_in_ohm":               r_in,
        "c_in_ff":                c_in * 1e15,
    }


def main(argv=None):
    return run("model.bench", measure, sys.argv[1:] if argv is None else argv)


if __name__ == "__main__":
    sys.exit(main())
