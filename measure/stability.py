# ----------------------------------------------------------------------------
# stability.py   Phase margin of the Cherry-Hooper loops
# ----------------------------------------------------------------------------

import math
import sys

import numpy as np

from measure.waveform import MeasurementError, parser, read_wrdata, run, run_folder

FILE_NAME = "stability.txt"
COLUMNS   = 5                   # frequency re_dm im_dm re_cm im_cm


def loop_crossings(frequency, loop):
    """(frequency, phase margin) at every fall of |T| through 0 dB."""
    magnitude = np.abs(loop)
    if np.any(magnitude == 0):
        raise MeasurementError("loop gain is exactly zero at some frequency")
    level = 20 * np.log10(magnitude)
    phase = np.degrees(np.unwrap(np.angle(loop)))
    log_frequency = np.log(frequency)

    result = []
    for index in np.nonzero((level[:-1] > 0) & (level[1:] <= 0))[0]:
        fraction = level[index] / (level[index] - level[index + 1])
        at = log_frequency[index] + fraction * (log_frequency[index + 1] - log_frequency[index])
        angle = phase[index] + fraction * (phase[index + 1] - phase[index])
        result.append((math.exp(at), 180 + angle))
    return result


def stability_figures(frequency, dm_loop, cm_loop):
    if frequency[0] <= 0:
        raise MeasurementError("sweep must start above 0 Hz")

    # sweep must end below 0 dB on both loops
    for name, loop in (("differential", dm_loop), ("common-mode", cm_loop)):
        if abs(loop[-1]) > 1:
            raise MeasurementError(
                f"{name} loop is still above 0 dB at {frequency[-1] * 1e-6:.6g} MHz")

    # crossings
    dm_crossings = loop_crossings(frequency, dm_loop)
    cm_crossings = loop_crossings(frequency, cm_loop)
    if not dm_crossings:
        raise MeasurementError("differential loop never crosses 0 dB")

    # Refuse a crossing loop that does not start near 0 degrees. With positive
    # feedback, 180 + phase would read as a comfortable margin.
    for name, loop, found in (("differential", dm_loop, dm_crossings),
                              ("common-mode", cm_loop, cm_crossings)):
        if found and loop[0].real <= 0:
            raise MeasurementError(
                f"{name} loop gain is not positive at {frequency[0] * 1e-6:.6g} MHz")

    margins = [margin for _, margin in dm_crossings + cm_crossings]
    figures = {
        "phase_margin_deg": min(margins),
        "dm_crossing_mhz":  max(at for at, _ in dm_crossings) * 1e-6,
    }
    if cm_crossings:
        figures["cm_margin_deg"] = min(margin for _, margin in cm_crossings)
    else:
        figures["cm_peak_loop_db"] = 20 * math.log10(np.max(np.abs(cm_loop)))
    return figures


def measure(argv):
    arguments = parser("measure.stability", "Loop-gain phase margin.")
    options = arguments.parse_args(argv)

    _, (frequency, re_dm, im_dm, re_cm, im_cm) = read_wrdata(
        run_folder(options.dir) / FILE_NAME, COLUMNS)
    return stability_figures(frequency, re_dm + 1j * im_dm, re_cm + 1j * im_cm)


def main(argv=None):
    return run("measure.stability", measure, argv)


if __name__ == "__main__":
    sys.exit(main())
