# ----------------------------------------------------------------------------
# headroom.py   Worst saturation margin of the signal path
# ----------------------------------------------------------------------------

import sys

import numpy as np

from measure.waveform import MeasurementError, parser, read_wrdata, run, run_folder

FILE_NAME = "headroom.txt"


def headroom_figures(names, time, lo, margins, quad_count, crossing_v, start):
    if quad_count < 0 or quad_count > len(margins):
        raise MeasurementError(f"{quad_count} quad columns asked for, {len(margins)} margins in the file")
    after = time >= start
    if not after.any():
        raise MeasurementError(f"no samples after {start * 1e9:.6g} ns")

    # the quad is judged only where the LO crosses
    crossing = after & (np.abs(lo) <= crossing_v)
    if quad_count and not crossing.any():
        raise MeasurementError(f"the LO never comes within {crossing_v:.6g} V of its crossing")

    worst, worst_name = np.inf, None
    for index, (name, margin) in enumerate(zip(names, margins)):
        is_quad = index >= len(margins) - quad_count
        value = np.min(margin[crossing if is_quad else after])
        if value < worst:
            worst, worst_name = value, name
    print(f"worst device: {worst_name}", file=sys.stderr)
    return {"headroom_mv": worst * 1e3}


def measure(argv):
    arguments = parser("measure.headroom", "Worst V_DS - V_DSsat of the signal path.")
    arguments.add_argument("--quad",       type=int, default=4, help="last columns that are quad switches")
    arguments.add_argument("--crossing-v", type=float, default=0.05)
    arguments.add_argument("--start-ns",   type=float, default=0.0)
    options = arguments.parse_args(argv)

    names, (time, lo, *margins) = read_wrdata(run_folder(options.dir) / FILE_NAME, min_columns=3)
    return headroom_figures(names[2:], time, lo, margins, options.quad,
                            options.crossing_v, options.start_ns * 1e-9)


def main(argv=None):
    return run("measure.headroom", measure, argv)


if __name__ == "__main__":
    sys.exit(main())
