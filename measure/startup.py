# ----------------------------------------------------------------------------
# startup.py   Settling of the bias currents after every wake-up
# ----------------------------------------------------------------------------

import re
import sys

import numpy as np

from measure.waveform import (MeasurementError, crossings, number_list, parser,
                              read_wrdata, run, run_folder, window_mean)

FILE_NAME       = "startup.txt"
LEAD_COLUMNS    = 3             # time supply pd, then the currents
FINAL_FRACTION  = 0.2
FINAL_LONGEST   = 100e-9
FINAL_DRIFT     = 0.01
LEAST_OF_DESIGN = 0.5


def wake_intervals(time, supply, pd):
    """(start, end) of every stretch with the supply up and pd low."""
    half = supply[-1] / 2
    if half <= 0:
        raise MeasurementError("supply does not end above 0 V")

    starts = list(crossings(time, pd, half, rising=False))
    ramp = crossings(time, supply, half, rising=True)
    if len(ramp) and np.interp(ramp[0], time, pd) < half:
        starts.append(ramp[0])
    if not starts:
        raise MeasurementError("no wake-up: the supply never rises with pd low and pd never falls")

    rises = crossings(time, pd, half, rising=True)
    intervals = []
    for start in sorted(starts):
        later = rises[rises > start]
        intervals.append((start, later[0] if len(later) else time[-1]))
    return intervals


def settling(time, current, start, end, design, tolerance):
    """Final value and settling time of one current over one interval."""
    span = end - start
    final_span = min(FINAL_FRACTION * span, FINAL_LONGEST)
    final_start = end - final_span
    where = f"interval at {start * 1e9:.6g} ns"

    # final value
    final = window_mean(time, current, final_start, final_span)
    if abs(final) < LEAST_OF_DESIGN * abs(design):
        raise MeasurementError(
            f"{where}: final {final * 1e6:.4g} uA is below half the design {design * 1e6:.4g} uA")
    first = window_mean(time, current, final_start, final_span / 2)
    second = window_mean(time, current, final_start + final_span / 2, final_span / 2)
    if abs(second - first) > FINAL_DRIFT * abs(final):
        raise MeasurementError(
            f"{where}: current still moves by {abs(second - first) / abs(final):.2%} "
            f"across the final window")

    # last excursion outside the band
    band = tolerance * abs(final)
    inside = np.nonzero((time >= start) & (time <= end))[0]
    outside = inside[np.abs(current[inside] - final) > band]
    if outside.size == 0:
        return final, 0.0
    last = outside[-1]
    if last + 1 < len(time) and time[last + 1] <= end:
        target = final + band if current[last] > final else final - band
        t0, t1 = time[last], time[last + 1]
        i0, i1 = current[last], current[last + 1]
        leave = t0 + (target - i0) * (t1 - t0) / (i1 - i0)
    else:
        leave = time[last]
    if leave >= final_start:
        raise MeasurementError(f"{where}: current does not settle before the interval ends")
    return final, leave - start


def column_name(header):
    return re.sub(r"[^a-z0-9]+", "_", header.lower()).strip("_")


def startup_figures(time, supply, pd, currents, names, design_amps, tolerance):
    if len(design_amps) != len(currents):
        raise MeasurementError(f"{len(design_amps)} design values for {len(currents)} currents")

    slowest = 0.0
    for start, end in wake_intervals(time, supply, pd):
        finals = []
        for current, design in zip(currents, design_amps):
            final, settle = settling(time, current, start, end, design, tolerance)
            finals.append(final)
            slowest = max(slowest, settle)

    # last interval only, keys made unique
    figures = {"slowest_ns": slowest * 1e9}
    for index, (name, final) in enumerate(zip(names, finals)):
        key = f"final_ua_{column_name(name) or index}"
        if key in figures:
            key = f"{key}_{index}"
        figures[key] = final * 1e6
    return figures


def measure(argv):
    arguments = parser("measure.startup", "Bias current settling after wake-up.")
    arguments.add_argument("--design-ua", type=number_list, required=True,
                           help="comma list, one typical value per current")
    arguments.add_argument("--tolerance", type=float, default=0.05)
    options = arguments.parse_args(argv)
    if not 0 < options.tolerance < 1:
        raise MeasurementError("--tolerance must lie between 0 and 1")

    names, (time, supply, pd, *currents) = read_wrdata(
        run_folder(options.dir) / FILE_NAME, min_columns=LEAD_COLUMNS + 1)
    design_amps = [value * 1e-6 for value in options.design_ua]
    return startup_figures(time, supply, pd, currents, names[LEAD_COLUMNS:],
                           design_amps, options.tolerance)


def main(argv=None):
    return run("measure.startup", measure, argv)


if __name__ == "__main__":
    sys.exit(main())
