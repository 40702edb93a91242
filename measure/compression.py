# ----------------------------------------------------------------------------
# compression.py   Input 1 dB compression point from stepped levels
# ----------------------------------------------------------------------------

import sys

import numpy as np

from measure.waveform import (MeasurementError, Window, decibels, number_list, parser,
                              read_wrdata, run, run_folder)

FILE_NAME     = "compression.txt"
COLUMNS       = 3               # time rf if
COMPRESSED_DB = -1.0


def compression_point(levels_dbm, deviations_db):
    """First level where the gain deviation crosses -1 dB, interpolated."""
    for index in range(1, len(levels_dbm)):
        if deviations_db[index] <= COMPRESSED_DB:
            if index == 1:
                raise MeasurementError(
                    f"gain already down {-deviations_db[1]:.3g} dB at the second level")
            low, high = index - 1, index
            fraction = ((COMPRESSED_DB - deviations_db[low])
                        / (deviations_db[high] - deviations_db[low]))
            return levels_dbm[low] + fraction * (levels_dbm[high] - levels_dbm[low])
    raise MeasurementError(
        f"gain never compresses by 1 dB (least deviation {min(deviations_db):.3g} dB)")


def compression_figures(time, rf, if_out, levels_dbm, start, segment, span, rf_hz, if_hz):
    if len(levels_dbm) < 3:
        raise MeasurementError("need the small-signal level and at least two more")
    if np.any(np.diff(levels_dbm) <= 0):
        raise MeasurementError("levels must rise from one segment to the next")
    if span > segment:
        raise MeasurementError("DFT window is longer than a segment")

    # one window at the end of every segment
    if_amplitudes = []
    for index in range(len(levels_dbm)):
        window_start = start + (index + 1) * segment - span
        window = Window(time, window_start, span, max(rf_hz, if_hz))
        if_amplitudes.append(window.amplitude(if_out, if_hz))
        if index == 0:
            rf_amplitude = window.amplitude(rf, rf_hz)
    if rf_amplitude <= 0:
        raise MeasurementError("no RF signal at the pins in the small-signal segment")

    # deviation from small-signal gain
    deviations = [decibels(amplitude / if_amplitudes[0], "IF level")
                  - (level - levels_dbm[0])
                  for amplitude, level in zip(if_amplitudes, levels_dbm)]

    return {
        "p1db_dbm":   compression_point(levels_dbm, deviations),
        "ss_gain_db": decibels(if_amplitudes[0] / rf_amplitude, "IF to RF"),
    }


def measure(argv):
    arguments = parser("measure.compression", "Input 1 dB compression point.")
    arguments.add_argument("--levels-dbm", type=number_list, required=True,
                           help="comma list, small-signal level first")
    arguments.add_argument("--start-ns",   type=float, required=True)
    arguments.add_argument("--segment-ns", type=float, required=True)
    arguments.add_argument("--measure-ns", type=float, required=True)
    arguments.add_argument("--rf-hz",      type=float, default=2.44e9)
    arguments.add_argument("--if-hz",      type=float, default=40e6)
    options = arguments.parse_args(argv)

    _, (time, rf, if_out) = read_wrdata(run_folder(options.dir) / FILE_NAME, COLUMNS)
    return compression_figures(time, rf, if_out, options.levels_dbm,
                               options.start_ns * 1e-9, options.segment_ns * 1e-9,
                               options.measure_ns * 1e-9, options.rf_hz, options.if_hz)


def main(argv=None):
    return run("measure.compression", measure, argv)


if __name__ == "__main__":
    sys.exit(main())
