# ----------------------------------------------------------------------------
# stress.py   Largest terminal voltage across any device
# ----------------------------------------------------------------------------

import itertools
import sys

import numpy as np

from measure.waveform import MeasurementError, parser, read_wrdata, run, run_folder

FILE_NAME = "stress.txt"
TERMINALS = 4                   # d g s b


def stress_figures(time, voltages, devices, start):
    if len(voltages) != TERMINALS * len(devices):
        raise MeasurementError(
            f"{len(voltages)} voltage columns for {len(devices)} devices of {TERMINALS} terminals")
    after = time >= start
    if not after.any():
        raise MeasurementError(f"no samples after {start * 1e9:.6g} ns")

    # The channel pairs (d-g, d-s, g-s) set the oxide and drain stress. The
    # gate to bulk voltage is given apart: with drain and source high it falls
    # mostly across the depletion layer, not the oxide.
    worst = 0.0
    gate_bulk = 0.0
    for index in range(len(devices)):
        drain, gate, source, bulk = voltages[TERMINALS * index:TERMINALS * (index + 1), after]
        for x, y in itertools.combinations((drain, gate, source), 2):
            worst = max(worst, np.max(np.abs(x - y)))
        gate_bulk = max(gate_bulk, np.max(np.abs(gate - bulk)))
    return {"stress_v": worst, "gate_bulk_v": gate_bulk}


def measure(argv):
    arguments = parser("measure.stress", "Largest terminal voltage across a device.")
    arguments.add_argument("--devices",  required=True, help="comma list of device names")
    arguments.add_argument("--start-ns", type=float, default=0.0)
    options = arguments.parse_args(argv)

    devices = [name for name in options.devices.split(",") if name]
    if not devices:
        raise MeasurementError("--devices names no device")
    _, (time, *voltages) = read_wrdata(run_folder(options.dir) / FILE_NAME,
                                       1 + TERMINALS * len(devices))
    return stress_figures(time, np.array(voltages), devices, options.start_ns * 1e-9)


def main(argv=None):
    return run("measure.stress", measure, argv)


if __name__ == "__main__":
    sys.exit(main())
