# ----------------------------------------------------------------------------
# waveform.py   Shared reader, windows and single-bin DFT
# ----------------------------------------------------------------------------

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

WHOLE_PERIOD_TOLERANCE = 1e-6
POINTS_PER_PERIOD      = 20


class MeasurementError(Exception):
    pass


# ----------------------------------------------------------------------------
# wrdata files
# ----------------------------------------------------------------------------

def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def read_wrdata(path, columns=None, min_columns=None):
    """Return (names, data) with one row of data per column of the file."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror}") from None

    rows = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1)]
    rows = [(number, tokens) for number, tokens in rows if tokens]
    if not rows:
        raise MeasurementError(f"{path} is empty")

    # header
    names = rows[0][1]
    if _is_number(names[0]):
        raise MeasurementError(f"{path} has no header line of column names")
    width = len(names)
    if columns is not None and width != columns:
        raise MeasurementError(f"{path} has {width} columns, {columns} expected")
    if min_columns is not None and width < min_columns:
        raise MeasurementError(f"{path} has {width} columns, at least {min_columns} expected")

    # body
    body = rows[1:]
    if len(body) < 2:
        raise MeasurementError(f"{path} holds fewer than two rows of data")
    for number, tokens in body:
        if len(tokens) != width:
            raise MeasurementError(f"{path} line {number} has {len(tokens)} values, {width} expected")
    try:
        data = np.array([token for _, tokens in body for token in tokens], dtype=float)
    except ValueError:
        for number, tokens in body:
            for token in tokens:
                if not _is_number(token):
                    raise MeasurementError(f"{path} line {number}: '{token}' is not a number") from None
        raise
    data = data.reshape(len(body), width)

    # values and scale
    bad = np.nonzero(~np.isfinite(data).all(axis=1))[0]
    if bad.size:
        raise MeasurementError(f"{path} line {body[bad[0]][0]} holds NaN or an infinite value")
    steps = np.nonzero(np.diff(data[:, 0]) <= 0)[0]
    if steps.size:
        raise MeasurementError(f"{path} line {body[steps[0] + 1][0]}: scale does not increase")

    return names, data.T


# ----------------------------------------------------------------------------
# Windows
# ----------------------------------------------------------------------------

def check_inside(time, start, span):
    slack = 1e-9 * span
    if span <= 0:
        raise MeasurementError(f"window length {span:.6g} s is not positive")
    if start < time[0] - slack or start + span > time[-1] + slack:
        raise MeasurementError(
            f"window {start * 1e9:.6g} to {(start + span) * 1e9:.6g} ns lies outside "
            f"the record ({time[0] * 1e9:.6g} to {time[-1] * 1e9:.6g} ns)")


def check_whole_periods(span, frequency):
    cycles = span * frequency
    whole = round(cycles)
    if whole < 1 or abs(cycles - whole) > WHOLE_PERIOD_TOLERANCE * cycles:
        raise MeasurementError(
            f"window of {span * 1e9:.6g} ns holds {cycles:.6g} periods of "
            f"{frequency:.6g} Hz, not a whole number")


class Window:
    """Uniform resampling of one window [start, start + span)."""

    def __init__(self, time, start, span, highest_hz):
        check_inside(time, start, span)
        first, last = np.searchsorted(time, [start, start + span])
        count = int(last - first)
        needed = math.ceil(POINTS_PER_PERIOD * span * highest_hz - 1e-9)
        if count < needed:
            raise MeasurementError(
                f"{count} samples in the {span * 1e9:.6g} ns window at {start * 1e9:.6g} ns, "
                f"{needed} needed for {highest_hz:.6g} Hz")
        self.near  = slice(max(first - 1, 0), min(last + 1, len(time)))
        self.time  = time[self.near]
        self.start = start
        self.span  = span
        self.grid  = start + span * np.arange(count) / count

    def amplitude(self, values, frequency):
        """Peak amplitude of the sine component at frequency."""
        return abs(self.phasor(values, frequency))

    def phasor(self, values, frequency):
        """Complex peak amplitude at frequency, phase from the window start."""
        check_whole_periods(self.span, frequency)
        samples = np.interp(self.grid, self.time, values[self.near])
        phase = 2 * np.pi * frequency * (self.grid - self.start)
        return 2 * np.mean(samples * np.exp(-1j * phase))


def window_mean(time, values, start, span):
    """Time-weighted mean of a piecewise-linear waveform."""
    check_inside(time, start, span)
    stop = start + span
    inside = (time > start) & (time < stop)
    edges = np.interp([start, stop], time, values)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate((edges[:1], values[inside], edges[1:]))
    return np.trapezoid(v, t) / span


def crossings(time, values, threshold, rising):
    """Interpolated times where values pass threshold in one direction."""
    above = values >= threshold
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = values[index], values[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def decibels(ratio, what):
    if not (np.isfinite(ratio) and ratio > 0):
        raise MeasurementError(f"{what} ratio is {ratio:.6g}, no level in dB")
    return 20 * math.log10(ratio)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

class ArgumentParser(argparse.ArgumentParser):
    """Argument errors fail like any other measurement error (exit 1)."""

    def error(self, message):
        raise MeasurementError(message)


def parser(prog, description):
    result = ArgumentParser(prog=prog, description=description)
    result.add_argument("--dir", help="run folder (default $SIGNOFF_DIR)")
    return result


def number_list(text):
    try:
        values = [float(item) for item in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not a comma list of numbers") from None
    if not all(math.isfinite(value) for value in values):
        raise argparse.ArgumentTypeError(f"'{text}' holds a value that is not finite")
    return values


def run_folder(directory):
    folder = directory or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError("no run folder: SIGNOFF_DIR is not set and --dir is not given")
    return Path(folder)


def option_or_environment(value, variable, what, option):
    """The option's value, else the number in the environment variable."""
    if value is not None:
        return value
    text = os.environ.get(variable)
    if not text:
        raise MeasurementError(f"{what} unknown: {variable} is not set and {option} is not given")
    try:
        return float(text)
    except ValueError:
        raise MeasurementError(f"{variable} '{text}' is not a number") from None


def supply_voltage(value):
    value = option_or_environment(value, "SIGNOFF_VDD", "supply voltage", "--vdd")
    if not (math.isfinite(value) and value > 0):
        raise MeasurementError(f"supply voltage {value} V is not positive")
    return value


def run(prog, measure, argv=None):
    """Print the figures from measure(argv), or a reason and exit code 1."""
    try:
        figures = measure(argv)
        for name, value in figures.items():
            if not math.isfinite(value):
                raise MeasurementError(f"{name} is not finite")
    except MeasurementError as error:
        print(f"{prog}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0
