# ----------------------------------------------------------------------------
# ports.py   RF, LO and IF port impedances
# ----------------------------------------------------------------------------

import math
import sys

import numpy as np

from measure.waveform import (MeasurementError, number_list, parser, read_wrdata, run,
                              run_folder)

RF_FILE    = "ports_rf.txt"
LO_FILE    = "ports_lo.txt"
IF_FILE    = "ports_if.txt"
RF_COLUMNS = 5                  # frequency re(v_p) im(v_p) re(v_n) im(v_n)
LO_COLUMNS = 5
IF_COLUMNS = 6                  # the same, then the IF common mode

TEST_AMPS        = 1.0          # AC magnitude of irf, ilo and iif in benches/ports.sp
REFERENCE_OHM    = 100.0
LEAST_REFLECTION = 1e-6         # 120 dB
COMMON_SPREAD_V  = 1e-6


# ----------------------------------------------------------------------------
# Impedance and reflection
# ----------------------------------------------------------------------------

def read_port(path, columns):
    """(frequency, V_pn / I, further columns) of one port's AC run."""
    _, data = read_wrdata(path, columns)
    frequency = data[0]
    if frequency[0] <= 0:
        raise MeasurementError(f"{path}: sweep must start above 0 Hz")
    positive = data[1] + 1j * data[2]
    negative = data[3] + 1j * data[4]
    return (frequency, (positive - negative) / TEST_AMPS, *data[5:])


def impedance_at(frequency, impedance, hz, what):
    """Complex impedance at hz, linear between the points of the sweep."""
    slack = 1e-9 * hz
    if hz < frequency[0] - slack or hz > frequency[-1] + slack:
        raise MeasurementError(
            f"{what} at {hz * 1e-6:.6g} MHz lies outside the sweep "
            f"({frequency[0] * 1e-6:.6g} to {frequency[-1] * 1e-6:.6g} MHz)")
    return complex(np.interp(hz, frequency, impedance.real),
                   np.interp(hz, frequency, impedance.imag))


def return_loss_db(impedance, reference=REFERENCE_OHM):
    """-20 log10 |(Z - R) / (Z + R)|, for one impedance or an array."""
    impedance = np.asarray(impedance, dtype=complex)
    total = impedance + reference
    if np.any(total == 0):
        raise MeasurementError(f"port impedance of -{reference:g} ohm, no reflection")
    reflection = np.abs((impedance - reference) / total)

    # An exact match would give an infinite figure, so the reflection is
    # floored and a matched port reads 120 dB.
    return -20 * np.log10(np.maximum(reflection, LEAST_REFLECTION))


def megahertz_name(hz):
    return f"{hz * 1e-6:.0f}mhz"


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def port_figures(rf, lo, output, rf_hz, band_hz, lo_hz, if_hz, if_points_hz, load_f):
    """Figures from the RF, LO and IF port runs, each (frequency, impedance, ...)."""
    rf_frequency, rf_impedance = rf
    lo_frequency, lo_impedance = lo
    if_frequency, if_impedance, common = output

    # RF input
    figures = {}
    rf_zin = impedance_at(rf_frequency, rf_impedance, rf_hz, "RF impedance")
    figures["rf_zin_re_ohm"] = rf_zin.real
    figures["rf_zin_im_ohm"] = rf_zin.imag
    losses = []
    for hz in band_hz:
        zin = impedance_at(rf_frequency, rf_impedance, hz, "RF impedance")
        losses.append(float(return_loss_db(zin)))
        figures[f"rf_return_loss_{megahertz_name(hz)}_db"] = losses[-1]
    figures["rf_return_loss_db"] = min(losses)

    # LO input
    lo_zin = impedance_at(lo_frequency, lo_impedance, lo_hz, "LO impedance")
    figures["lo_zin_re_ohm"] = lo_zin.real
    figures["lo_zin_im_ohm"] = lo_zin.imag

    # IF output
    for hz in if_points_hz:
        zout = impedance_at(if_frequency, if_impedance, hz, "IF impedance")
        figures[f"if_zout_{megahertz_name(hz)}_ohm"] = abs(zout)
    if_zout = abs(impedance_at(if_frequency, if_impedance, if_hz, "IF impedance"))
    if if_zout == 0:
        raise MeasurementError("IF output impedance is zero")
    figures["if_zout_ohm"] = if_zout

    # The common mode is one operating point repeated down its column.
    spread = np.ptp(common)
    if spread > COMMON_SPREAD_V:
        raise MeasurementError(f"IF common mode varies by {spread:.3g} V down its column, "
                               f"one operating point expected")
    figures["if_cm_v"] = float(common[0])

    # output pole into the load
    figures["if_bandwidth_check_mhz"] = 1 / (2 * math.pi * if_zout * load_f) * 1e-6
    return figures


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def measure(argv):
    arguments = parser("measure.ports", "RF, LO and IF port impedances.")
    arguments.add_argument("--rf-hz",        type=float, default=2.44e9)
    arguments.add_argument("--band-hz",      type=number_list, default=[2.40e9, 2.44e9, 2.48e9])
    arguments.add_argument("--lo-hz",        type=float, default=2.40e9)
    arguments.add_argument("--if-hz",        type=float, default=40e6)
    arguments.add_argument("--if-points-hz", type=number_list, default=[1e6, 10e6])
    arguments.add_argument("--load-pf",      type=float, default=2.0)
    options = arguments.parse_args(argv)

    for option, values in (("--band-hz", options.band_hz),
                           ("--if-points-hz", options.if_points_hz)):
        names = [megahertz_name(hz) for hz in values]
        if len(set(names)) != len(names):
            raise MeasurementError(f"{option} holds two frequencies of the same whole MHz")
    if not options.load_pf > 0:
        raise MeasurementError(f"IF load of {options.load_pf} pF is not positive")

    folder = run_folder(options.dir)
    return port_figures(read_port(folder / RF_FILE, RF_COLUMNS),
                        read_port(folder / LO_FILE, LO_COLUMNS),
                        read_port(folder / IF_FILE, IF_COLUMNS),
                        options.rf_hz, options.band_hz, options.lo_hz, options.if_hz,
                        options.if_points_hz, options.load_pf * 1e-12)


def main(argv=None):
    return run("measure.ports", measure, argv)


if __name__ == "__main__":
    sys.exit(main())
