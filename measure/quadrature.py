# ----------------------------------------------------------------------------
# quadrature.py   I/Q gain and phase balance, image rejection
# ----------------------------------------------------------------------------

import math
import sys

import numpy as np

from measure.waveform import (MeasurementError, Window, decibels, parser, read_wrdata,
                              run, run_folder)

FILE_NAME = "quadrature.txt"
COLUMNS   = 4                   # time rf ifi ifq
RESIDUE   = 1e-9                # DFT bin of a flat column, relative to its peak


def check_signal(amplitude, values, what):
    if amplitude <= RESIDUE * np.max(np.abs(values)):
        raise MeasurementError(f"no {what} signal")


def image_rejection_db(ratio, phase_error):
    """IRR that a gain ratio and a phase error in radians allow."""
    # Write 1 - 2 g cos(phi) + g^2 as a sum of squares, because the plain
    # form loses every digit, or turns negative, near perfect balance.
    phase_term = 4 * ratio * math.sin(phase_error / 2) ** 2
    wanted = (1 + ratio) ** 2 - phase_term
    image = (1 - ratio) ** 2 + phase_term
    if image == 0:
        raise MeasurementError("I and Q balance exactly, so the image rejection is infinite")
    return 10 * math.log10(wanted / image)


def quadrature_figures(time, rf, if_i, if_q, rf_hz, if_hz, start, span):
    window = Window(time, start, span, max(rf_hz, if_hz))
    rf_amplitude = window.amplitude(rf, rf_hz)
    check_signal(rf_amplitude, rf, "RF")
    i_amplitude = window.amplitude(if_i, if_hz)
    check_signal(i_amplitude, if_i, "I IF")
    q_amplitude = window.amplitude(if_q, if_hz)
    check_signal(q_amplitude, if_q, "Q IF")

    # phase difference
    # Taken from the IF amplitudes of I + Q and I - Q, which gives |angle|
    # between 0 and 180 degrees. A Q that leads and one that lags by the same
    # angle then read alike.
    sum_amplitude = window.amplitude(if_i + if_q, if_hz)
    difference_amplitude = window.amplitude(if_i - if_q, if_hz)
    cosine = (sum_amplitude ** 2 - difference_amplitude ** 2) / (4 * i_amplitude * q_amplitude)
    angle = math.acos(min(max(cosine, -1.0), 1.0))
    phase_error = abs(angle - math.pi / 2)

    ratio = q_amplitude / i_amplitude
    return {
        "gain_i_db":       decibels(i_amplitude / rf_amplitude, "I IF to RF"),
        "gain_q_db":       decibels(q_amplitude / rf_amplitude, "Q IF to RF"),
        "imbalance_db":    abs(decibels(ratio, "Q to I")),
        "phase_error_deg": math.degrees(phase_error),
        "irr_db":          image_rejection_db(ratio, phase_error),
    }


def measure(argv):
    arguments = parser("measure.quadrature", "I/Q balance and image rejection.")
    arguments.add_argument("--rf-hz",     type=float, default=2.44e9)
    arguments.add_argument("--if-hz",     type=float, default=40e6)
    arguments.add_argument("--start-ns",  type=float, required=True)
    arguments.add_argument("--window-ns", type=float, default=50.0)
    options = arguments.parse_args(argv)

    _, (time, rf, if_i, if_q) = read_wrdata(run_folder(options.dir) / FILE_NAME, COLUMNS)
    return quadrature_figures(time, rf, if_i, if_q, options.rf_hz, options.if_hz,
                              options.start_ns * 1e-9, options.window_ns * 1e-9)


def main(argv=None):
    return run("measure.quadrature", measure, argv)


if __name__ == "__main__":
    sys.exit(main())
