# ----------------------------------------------------------------------------
# synthetic.py   Synthetic wrdata files for the tests
# ----------------------------------------------------------------------------

import numpy as np


def write_wrdata(path, names, columns):
    """Write columns the way ngspice wrdata does with wr_vecnames."""
    with open(path, "w") as stream:
        stream.write(" ".join(names) + "\n")
        np.savetxt(stream, np.column_stack(columns), fmt="%.8e")
    return path


def sine(time, amplitude, frequency, phase=0.0):
    return amplitude * np.sin(2 * np.pi * frequency * time + phase)


def jittered_time(stop, step, seed=1):
    """Non-uniform time scale from 0 to stop, like a transient with a varying step."""
    generator = np.random.default_rng(seed)
    time = np.arange(0, stop + step / 2, step)
    time[1:-1] += generator.uniform(-0.3, 0.3, time.size - 2) * step
    return time


def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals, f"stray output line: {line!r}"
        figures[name] = float(value)
    return figures
