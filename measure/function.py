# ----------------------------------------------------------------------------
# function.py   Gain and wake-up time from power-down
# ----------------------------------------------------------------------------

import math
import sys

import numpy as np

from measure.waveform import (MeasurementError, Window, crossings, decibels, parser,
                              read_wrdata, run, run_folder)

FILE_NAME      = "function.txt"
COLUMNS        = 4              # time pd rf if
SETTLE_DB      = 1.0
FINAL_DRIFT_DB = 0.1
LEAST_IF_V     = 1e-6


def sliding_amplitudes(time, values, frequency, step):
    """Start times and amplitudes of one-period windows slid by step."""
    period = 1 / frequency
    count = math.floor((time[-1] - time[0] - period) / step + 1e-6) + 1
    if count < 1:
        raise MeasurementError("record is shorter than one IF period")
    starts = time[0] + step * np.arange(count)
    amplitudes = np.array([Window(time, start, period, frequency).amplitude(values, frequency)
                           for start in starts])
    return starts, amplitudes


def function_figures(time, pd, rf, if_out, rf_hz, if_hz, final_span, step):
    period = 1 / if_hz
    end = time[-1]
    final_start = end - final_span
    slack = 1e-6 * step

    # pd edge
    pd_high = np.max(pd)
    edges = crossings(time, pd, pd_high / 2, rising=False) if pd_high > 0 else []
    if len(edges) == 0:
        raise MeasurementError("no falling pd edge")
    edge = edges[-1]
    if final_start < edge:
        raise MeasurementError("final window starts before the pd edge")
    if final_span / 2 < period:
        raise MeasurementError("each half of the final window must hold one IF period")

    # final amplitude
    starts, amplitudes = sliding_amplitudes(time, if_out, if_hz, step)
    middle = final_start + final_span / 2
    final = amplitudes[starts >= final_start - slack]
    first_half = amplitudes[(starts >= final_start - slack) & (starts + period <= middle + slack)]
    second_half = amplitudes[starts >= middle - slack]
    final_amplitude = np.mean(final)
    if not final_amplitude >= LEAST_IF_V:
        raise MeasurementError(f"final IF amplitude {final_amplitude:.3g} V, the macro never woke")
    drift = decibels(np.mean(second_half) / np.mean(first_half), "final window half")
    if abs(drift) > FINAL_DRIFT_DB:
        raise MeasurementError(f"IF amplitude still moves by {drift:.3g} dB across the final window")

    # wake-up
    after = starts >= edge - slack
    if not after.any():
        raise MeasurementError("no full IF period after the pd edge")
    ratio = amplitudes / final_amplitude
    limit = 10 ** (SETTLE_DB / 20)
    outside = after & ((ratio < 1 / limit) | (ratio > limit))
    if outside.any():
        wake_end = starts[outside][-1] + period
    else:
        wake_end = starts[after][0] + period

    # RF at the pins, whole periods ending at the record end
    rf_span = math.floor(final_span * rf_hz + 1e-6) / rf_hz
    rf_amplitude = Window(time, end - rf_span, rf_span, rf_hz).amplitude(rf, rf_hz)
    if rf_amplitude <= 0:
        raise MeasurementError("no RF signal at the pins")

    return {
        "gain_db": decibels(final_amplitude / rf_amplitude, "IF to RF"),
        "wake_ns": (wake_end - edge) * 1e9,
    }


def measure(argv):
    arguments = parser("measure.function", "Gain and wake-up time from power-down.")
    arguments.add_argument("--rf-hz",    type=float, default=2.44e9)
    arguments.add_argument("--if-hz",    type=float, default=40e6)
    arguments.add_argument("--final-ns", type=float, default=100.0)
    arguments.add_argument("--step-ns",  type=float, default=0.5)
    options = arguments.parse_args(argv)
    if options.step_ns <= 0 or options.final_ns <= 0:
        raise MeasurementError("--step-ns and --final-ns must be positive")

    _, (time, pd, rf, if_out) = read_wrdata(run_folder(options.dir) / FILE_NAME, COLUMNS)
    return function_figures(time, pd, rf, if_out, options.rf_hz, options.if_hz,
                            options.final_ns * 1e-9, options.step_ns * 1e-9)


def main(argv=None):
    return run("measure.function", measure, argv)


if __name__ == "__main__":
    sys.exit(main())
