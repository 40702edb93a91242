# ----------------------------------------------------------------------------
# function_iq.py   Wake-up time and gain of both quadrature paths
# ----------------------------------------------------------------------------

import sys

from measure.function import function_figures
from measure.waveform import MeasurementError, parser, read_wrdata, run, run_folder

FILE_NAME = "function_iq.txt"
COLUMNS   = 5                   # time pd rf ifi ifq


def pair_figures(time, pd, rf, if_i, if_q, rf_hz, if_hz, final_span, step):
    paths = {}
    for name, if_out in (("i", if_i), ("q", if_q)):
        try:
            paths[name] = function_figures(time, pd, rf, if_out, rf_hz, if_hz, final_span, step)
        except MeasurementError as error:
            raise MeasurementError(f"{name.upper()} path: {error}") from None

    # slower path
    return {
        "gain_i_db": paths["i"]["gain_db"],
        "gain_q_db": paths["q"]["gain_db"],
        "wake_i_ns": paths["i"]["wake_ns"],
        "wake_q_ns": paths["q"]["wake_ns"],
        "wake_ns":   max(paths["i"]["wake_ns"], paths["q"]["wake_ns"]),
    }


def measure(argv):
    arguments = parser("measure.function_iq", "Wake-up time and gain of both quadrature paths.")
    arguments.add_argument("--rf-hz",    type=float, default=2.44e9)
    arguments.add_argument("--if-hz",    type=float, default=40e6)
    arguments.add_argument("--final-ns", type=float, default=100.0)
    arguments.add_argument("--step-ns",  type=float, default=0.5)
    options = arguments.parse_args(argv)
    if options.step_ns <= 0 or options.final_ns <= 0:
        raise MeasurementError("--step-ns and --final-ns must be positive")

    _, (time, pd, rf, if_i, if_q) = read_wrdata(run_folder(options.dir) / FILE_NAME, COLUMNS)
    return pair_figures(time, pd, rf, if_i, if_q, options.rf_hz, options.if_hz,
                        options.final_ns * 1e-9, options.step_ns * 1e-9)


def main(argv=None):
    return run("measure.function_iq", measure, argv)


if __name__ == "__main__":
    sys.exit(main())
