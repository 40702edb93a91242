# ----------------------------------------------------------------------------
# powerdown.py   Mean supply current in power-down
# ----------------------------------------------------------------------------

import sys

from measure.waveform import parser, read_wrdata, run, run_folder, window_mean

FILE_NAME = "powerdown.txt"
COLUMNS   = 2                   # time idd


def mean_current_ua(path, start, span):
    # Keep the sign: a negative mean is a real result, never hidden by abs().
    _, (time, idd) = read_wrdata(path, COLUMNS)
    return window_mean(time, idd, start, span) * 1e6


def measure(argv):
    arguments = parser("measure.powerdown", "Supply current in power-down.")
    arguments.add_argument("--start-ns",  type=float, required=True)
    arguments.add_argument("--window-ns", type=float, default=100.0)
    arguments.add_argument("--open",      metavar="FILE", help="run with the pd pin left open")
    options = arguments.parse_args(argv)

    folder = run_folder(options.dir)
    start, span = options.start_ns * 1e-9, options.window_ns * 1e-9
    figures = {"supply_ua": mean_current_ua(folder / FILE_NAME, start, span)}
    if options.open:
        figures["open_ua"] = mean_current_ua(folder / options.open, start, span)
    return figures


def main(argv=None):
    return run("measure.powerdown", measure, argv)


if __name__ == "__main__":
    sys.exit(main())
