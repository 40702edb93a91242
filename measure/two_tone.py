# ----------------------------------------------------------------------------
# two_tone.py   Input IP3 from two-tone runs
# ----------------------------------------------------------------------------

import argparse
import math
import string
import sys

import numpy as np

from measure.waveform import (MeasurementError, Window, decibels, number_list, parser,
                              read_wrdata, run, run_folder)

COLUMNS         = 3             # time rf if
FLOOR_ORDER     = 5
FLOOR_TOP       = 4.0           # clear bins up to this multiple of the upper IF tone
FLOOR_LEAST     = 4
FLOOR_MARGIN_DB = 20.0
LEVEL_SLACK_DB  = 0.5


# ----------------------------------------------------------------------------
# Tone plan
# ----------------------------------------------------------------------------

def tone_plan(lo_hz, rf_hz):
    """IF tones (lower, upper) and their third-order products (lower, upper)."""
    if len(rf_hz) < 2:
        raise MeasurementError(f"need two RF tones, {len(rf_hz)} given")
    if len(rf_hz) > 2:
        raise MeasurementError(f"need exactly two RF tones, {len(rf_hz)} given")
    lower, upper = sorted(abs(frequency - lo_hz) for frequency in rf_hz)
    if lower <= 0:
        raise MeasurementError("an RF tone sits on the LO")
    if upper == lower:
        raise MeasurementError("the two RF tones give one IF frequency")
    if 2 * lower - upper <= 0:
        raise MeasurementError(
            f"lower third-order product 2*{lower * 1e-6:.6g}-{upper * 1e-6:.6g} MHz "
            f"is not above 0 Hz")
    return (lower, upper), (2 * lower - upper, 2 * upper - lower)


def product_order(frequency, if_hz, highest, width):
    """Lowest order |m| + |n| of m*f1 + n*f2 within width of frequency, else None."""
    lower, upper = if_hz
    for order in range(1, highest + 1):
        for m in range(-order, order + 1):
            rest = order - abs(m)
            for n in {rest, -rest}:
                if abs(abs(m * lower + n * upper) - frequency) < width / 2:
                    return order
    return None


def clear_bins(if_hz, span):
    """Whole-period bins up to FLOOR_TOP times the upper IF with no low-order product."""
    width = 1 / span
    count = math.floor(FLOOR_TOP * max(if_hz) * span + 1e-6)
    bins = [k * width for k in range(1, count + 1)]
    return [frequency for frequency in bins
            if product_order(frequency, if_hz, FLOOR_ORDER, width) is None]


# ----------------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------------

def two_tone_levels(time, rf, if_out, lo_hz, rf_hz, start, span):
    """Peak amplitudes in V of the RF tones, IF tones, products and floor."""
    if_hz, im3_hz = tone_plan(lo_hz, rf_hz)
    window = Window(time, start, span, max(rf_hz))

    rf_amplitudes = []
    for frequency in sorted(rf_hz):
        amplitude = window.amplitude(rf, frequency)
        if amplitude <= 0:
            raise MeasurementError(f"no RF tone at {frequency * 1e-6:.6g} MHz")
        rf_amplitudes.append(amplitude)

    # numerical floor
    # The largest of the IF bins with no product up to fifth order is taken,
    # not their mean, because settling and interpolation errors leak most
    # into the bins near the tones.
    floor_hz = clear_bins(if_hz, span)
    if len(floor_hz) < FLOOR_LEAST:
        raise MeasurementError(
            f"a {span * 1e9:.6g} ns window leaves {len(floor_hz)} IF bins free of products "
            f"up to order {FLOOR_ORDER}, {FLOOR_LEAST} needed for the numerical floor")
    floor = max(window.amplitude(if_out, frequency) for frequency in floor_hz)

    return {
        "if_hz":       if_hz,
        "im3_hz":      im3_hz,
        "rf":          rf_amplitudes,
        "fundamental": [window.amplitude(if_out, frequency) for frequency in if_hz],
        "im3":         [window.amplitude(if_out, frequency) for frequency in im3_hz],
        "floor":       floor,
    }


def two_tone_iip3(time, rf, if_out, tone_dbm, lo_hz, rf_hz, start, span):
    """Input IP3 in dBm of available power per tone (mean of both products), and the levels."""
    levels = two_tone_levels(time, rf, if_out, lo_hz, rf_hz, start, span)
    least = levels["floor"] * 10 ** (FLOOR_MARGIN_DB / 20)
    intercepts = []
    for side, if_hz, im3_hz, fundamental, im3 in zip(
            ("lower", "upper"), levels["if_hz"], levels["im3_hz"],
            levels["fundamental"], levels["im3"]):
        if not im3 > least:
            raise MeasurementError(
                f"{side} third-order product at {im3_hz * 1e-6:.6g} MHz is {im3:.3g} V, "
                f"not {FLOOR_MARGIN_DB:.3g} dB above the numerical floor of "
                f"{levels['floor']:.3g} V (largest IF bin free of products up to order "
                f"{FLOOR_ORDER})")
        ratio_db = decibels(fundamental / im3, f"IF at {if_hz * 1e-6:.6g} MHz to product")
        intercepts.append(tone_dbm + ratio_db / 2)
    return sum(intercepts) / 2, levels


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def name_list(text):
    names = [item.strip() for item in text.split(",")]
    if not all(names):
        raise argparse.ArgumentTypeError(f"'{text}' is not a comma list of file names")
    return names


def measure(argv):
    arguments = parser("measure.two_tone", "Input IP3 from two-tone runs.")
    arguments.add_argument("--tone-dbm",  type=number_list, required=True,
                           help="available power per tone of each run, comma list")
    arguments.add_argument("--run",       type=name_list, required=True,
                           help="wrdata file of each run, comma list")
    arguments.add_argument("--lo-hz",     type=float, default=2.40e9)
    arguments.add_argument("--rf-hz",     type=number_list, required=True,
                           help="the two RF tones, comma list")
    arguments.add_argument("--start-ns",  type=float, required=True)
    arguments.add_argument("--window-ns", type=float, required=True)
    options = arguments.parse_args(argv)

    if len(options.run) != len(options.tone_dbm):
        raise MeasurementError(
            f"{len(options.run)} runs but {len(options.tone_dbm)} levels in --tone-dbm")
    if len(options.run) > len(string.ascii_lowercase):
        raise MeasurementError("too many runs")

    folder = run_folder(options.dir)
    figures = {}
    first = None
    for letter, name, tone_dbm in zip(string.ascii_lowercase, options.run, options.tone_dbm):
        _, (time, rf, if_out) = read_wrdata(folder / name, COLUMNS)
        try:
            iip3, levels = two_tone_iip3(time, rf, if_out, tone_dbm, options.lo_hz,
                                         options.rf_hz, options.start_ns * 1e-9,
                                         options.window_ns * 1e-9)
        except MeasurementError as error:
            raise MeasurementError(f"{name}: {error}") from None

        # RF level against the first run
        # The input network is linear at these levels, so a pin level that does
        # not follow --tone-dbm means that the deck and the list disagree.
        pins_db = 20 * np.log10(np.mean(levels["rf"]))
        if first is None:
            first = (name, tone_dbm, pins_db)
        else:
            step_db = pins_db - first[2]
            if abs(step_db - (tone_dbm - first[1])) > LEVEL_SLACK_DB:
                raise MeasurementError(
                    f"RF at the pins in {name} is {step_db:.3g} dB above {first[0]}, "
                    f"but --tone-dbm steps by {tone_dbm - first[1]:.3g} dB")

        figures[f"iip3_dbm_{letter}"] = iip3

    figures["iip3_dbm"] = min(figures.values())
    return figures


def main(argv=None):
    return run("measure.two_tone", measure, argv)


if __name__ == "__main__":
    sys.exit(main())
