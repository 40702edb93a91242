# ----------------------------------------------------------------------------
# conversion.py   Conversion gain and supply power
# ----------------------------------------------------------------------------

import math
import sys

from measure.waveform import (MeasurementError, Window, decibels, parser, read_wrdata,
                              run, run_folder, supply_voltage, window_mean)

FILE_NAME  = "conversion.txt"
COLUMNS    = 4                  # time rf if idd
SOURCE_OHM = 100.0              # differential RF source


def conversion_figures(time, rf, if_out, idd, rf_hz, if_hz, start, span, vdd):
    window = Window(time, start, span, max(rf_hz, if_hz))
    rf_amplitude = window.amplitude(rf, rf_hz)
    if_amplitude = window.amplitude(if_out, if_hz)
    if rf_amplitude <= 0:
        raise MeasurementError("no RF signal at the pins")

    return {
        "gain_db":  decibels(if_amplitude / rf_amplitude, "IF to RF"),
        "power_mw": vdd * window_mean(time, idd, start, span) * 1e3,
    }


def leakage_figures(time, rf, if_out, lo_hz, highest_hz, start, span):
    """IF offset and the LO bins at the IF and RF pins, from the same window."""
    window = Window(time, start, span, highest_hz)
    lo_at_rf = window.amplitude(rf, lo_hz)

    return {
        "offset_mv": window_mean(time, if_out, start, span) * 1e3,
        "lo_if_mv":  window.amplitude(if_out, lo_hz) * 1e3,
        "lo_rf_dbm": decibels(lo_at_rf / math.sqrt(2 * SOURCE_OHM * 1e-3), "LO at the RF pins"),
    }


def measure(argv):
    arguments = parser("measure.conversion", "Conversion gain and power.")
    arguments.add_argument("--rf-hz",     type=float, default=2.44e9)
    arguments.add_argument("--if-hz",     type=float, default=40e6)
    arguments.add_argument("--lo-hz",     type=float, default=2.40e9)
    arguments.add_argument("--start-ns",  type=float, required=True)
    arguments.add_argument("--window-ns", type=float, default=50.0)
    arguments.add_argument("--vdd",       type=float, help="supply in V (default $SIGNOFF_VDD)")
    options = arguments.parse_args(argv)

    vdd = supply_voltage(options.vdd)
    start, span = options.start_ns * 1e-9, options.window_ns * 1e-9
    _, (time, rf, if_out, idd) = read_wrdata(run_folder(options.dir) / FILE_NAME, COLUMNS)
    figures = conversion_figures(time, rf, if_out, idd, options.rf_hz, options.if_hz,
                                 start, span, vdd)
    highest = max(options.rf_hz, options.if_hz, options.lo_hz)
    figures.update(leakage_figures(time, rf, if_out, options.lo_hz, highest, start, span))
    return figures


def main(argv=None):
    return run("measure.conversion", measure, argv)


if __name__ == "__main__":
    sys.exit(main())
