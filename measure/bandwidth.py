# ----------------------------------------------------------------------------
# bandwidth.py   IF -3 dB bandwidth from multitone runs
# ----------------------------------------------------------------------------

import itertools
import math
import sys

from measure.waveform import (MeasurementError, Window, decibels, parser, read_wrdata,
                              run, run_folder)

COLUMNS   = 3                   # time rf if
CORNER_DB = -3.0


# ----------------------------------------------------------------------------
# Tone planning
# ----------------------------------------------------------------------------

def third_order_products(if_hz):
    """(label, frequency) of 2fa-fb and fa+fb-fc over distinct IF tones."""
    tones = sorted(set(if_hz))
    products = []
    for a, b in itertools.permutations(tones, 2):
        products.append((f"2*{a:.6g}-{b:.6g}", abs(2 * a - b)))
    for a, b in itertools.combinations(tones, 2):
        for c in tones:
            if c not in (a, b):
                products.append((f"{a:.6g}+{b:.6g}-{c:.6g}", abs(a + b - c)))
    return products


def third_order_collisions(if_hz, span):
    """Third-order products that fall within one bin (1/span) of a tone."""
    width = 1 / span
    return [(label, product, tone)
            for label, product in third_order_products(if_hz)
            for tone in if_hz
            if abs(product - tone) < width]


# ----------------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------------

def tone_gains(time, rf, if_out, lo_hz, if_hz, start, span):
    window = Window(time, start, span, lo_hz + max(if_hz))
    gains = []
    for tone in if_hz:
        rf_amplitude = window.amplitude(rf, lo_hz + tone)
        if rf_amplitude <= 0:
            raise MeasurementError(f"no RF tone at {(lo_hz + tone) * 1e-6:.6g} MHz")
        gains.append(window.amplitude(if_out, tone) / rf_amplitude)
    return gains


def bandwidth_figures(tones):
    """tones: (if_hz, linear gain) pairs from every run."""
    tones = sorted(tones)
    frequencies = [frequency for frequency, _ in tones]
    if len(tones) < 2:
        raise MeasurementError("need at least two IF tones")
    if len(set(frequencies)) != len(frequencies):
        raise MeasurementError("an IF tone appears in more than one run")
    if frequencies[0] <= 0:
        raise MeasurementError("IF tones must be above 0 Hz")

    reference = tones[0][1]
    levels = [decibels(gain / reference, f"gain at {frequency * 1e-6:.6g} MHz")
              for frequency, gain in tones]
    for index in range(1, len(tones)):
        if levels[index] <= CORNER_DB:
            low, high = index - 1, index
            fraction = (CORNER_DB - levels[low]) / (levels[high] - levels[low])
            log_corner = (math.log(frequencies[low])
                          + fraction * (math.log(frequencies[high]) - math.log(frequencies[low])))
            return {
                "if_bw_mhz":     math.exp(log_corner) * 1e-6,
                "gain_if_lo_db": decibels(reference, "IF to RF"),
            }
    raise MeasurementError(
        f"gain stays above -3 dB up to {frequencies[-1] * 1e-6:.6g} MHz "
        f"(lowest {min(levels):.3g} dB)")


def run_argument(text):
    name, separator, values = text.partition("=")
    try:
        if_mhz = [float(item) for item in values.split(",")]
    except ValueError:
        if_mhz = []
    if not separator or not name or not if_mhz:
        raise MeasurementError(f"--run '{text}' is not FILE=IF_MHZ,IF_MHZ,...")
    return name, [value * 1e6 for value in if_mhz]


def measure(argv):
    arguments = parser("measure.bandwidth", "IF -3 dB bandwidth.")
    arguments.add_argument("--lo-hz",     type=float, default=2.40e9)
    arguments.add_argument("--run",       action="append", required=True,
                           help="FILE=IF_MHZ_LIST, repeatable")
    arguments.add_argument("--start-ns",  type=float, required=True)
    arguments.add_argument("--window-ns", type=float, required=True)
    options = arguments.parse_args(argv)

    folder = run_folder(options.dir)
    tones = []
    for text in options.run:
        name, if_hz = run_argument(text)
        _, (time, rf, if_out) = read_wrdata(folder / name, COLUMNS)
        gains = tone_gains(time, rf, if_out, options.lo_hz, if_hz,
                           options.start_ns * 1e-9, options.window_ns * 1e-9)
        tones.extend(zip(if_hz, gains))
    return bandwidth_figures(tones)


def main(argv=None):
    return run("measure.bandwidth", measure, argv)


if __name__ == "__main__":
    sys.exit(main())
