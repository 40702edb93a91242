# ----------------------------------------------------------------------------
# conversion.py   Conversion gain and supply power
# ----------------------------------------------------------------------------

import sys

from measure.waveform import (MeasurementError, Window, decibels, parser, read_wrdata,
                              run, run_folder, supply_voltage, window_mean)

FILE_NAME = "conversion.txt"
COLUMNS   = 4                   # time rf if idd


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


def measure(argv):
    arguments = parser("measure.conversion", "Conversion gain and power.")
    arguments.add_argument("--rf-hz",     type=float, default=2.44e9)
    arguments.add_argument("--if-hz",     type=float, default=40e6)
    arguments.add_argument("--start-ns",  type=float, required=True)
    arguments.add_argument("--window-ns", type=float, default=50.0)
    arguments.add_argument("--vdd",       type=float, help="supply in V (default $SIGNOFF_VDD)")
    options = arguments.parse_args(argv)

    vdd = supply_voltage(options.vdd)
    _, (time, rf, if_out, idd) = read_wrdata(run_folder(options.dir) / FILE_NAME, COLUMNS)
    return conversion_figures(time, rf, if_out, idd, options.rf_hz, options.if_hz,
                              options.start_ns * 1e-9, options.window_ns * 1e-9, vdd)


def main(argv=None):
    return run("measure.conversion", measure, argv)


if __name__ == "__main__":
    sys.exit(main())
