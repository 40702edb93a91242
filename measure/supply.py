# ----------------------------------------------------------------------------
# supply.py   Worst DC drop on the supply nets of a resistance extraction
# ----------------------------------------------------------------------------

import math
import re
import sys

from measure.waveform import MeasurementError, parser, run, run_folder

FILE_NAME = "supply_op.raw"


def read_operating_point(path):
    """Node name to voltage from an ASCII raw file of one operating point.

    Branch currents keep their i(...) names.
    """
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror}") from None
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        first = lines.index("Variables:") + 1
        start = lines.index("Values:") + 1
    except (StopIteration, ValueError):
        raise MeasurementError(f"{path} is not an ASCII raw file of one point") from None

    names = []
    for line in lines[first:first + count]:
        tokens = line.split()
        if len(tokens) != 3:
            raise MeasurementError(f"{path}: variable line '{line.strip()}' is not index, name and type")
        name = tokens[1]
        names.append(name[2:-1] if name.startswith("v(") and name.endswith(")") else name)

    tokens = " ".join(lines[start:]).split()
    if len(tokens) != count + 1:
        raise MeasurementError(f"{path} holds {len(tokens) - 1} values for {count} variables")
    try:
        values = [float(token) for token in tokens[1:]]
    except ValueError:
        raise MeasurementError(f"{path} holds a value that is not a number") from None
    if not all(math.isfinite(value) for value in values):
        raise MeasurementError(f"{path} holds NaN or an infinite value")
    return dict(zip(names, values))


def rail_nodes(voltages, instance, rail):
    """Voltages of the nodes that the extraction split one rail into."""
    pattern = re.compile(rf"{re.escape(instance)}\.{re.escape(rail)}(?![a-z0-9])", re.IGNORECASE)
    return [value for name, value in voltages.items() if pattern.match(name)]


def drops(voltages, instance, supply="vdd"):
    """Worst drop from the vdd pin and worst rise from ground, in mV."""
    if supply not in voltages:
        raise MeasurementError(f"the operating point has no {supply} pin node")
    vdd = voltages[supply]
    figures = {}
    for rail, pin in (("vdd", vdd), ("vss", 0.0)):
        nodes = rail_nodes(voltages, instance, rail)
        if not nodes:
            raise MeasurementError(f"{instance} has no resistance on {rail}, so a capacitance-only "
                                   "extraction or a schematic was simulated")
        worst = pin - min(nodes) if rail == "vdd" else max(nodes) - pin
        figures[f"{rail}_drop_mv"] = worst * 1e3
        figures[f"{rail}_nodes"] = len(nodes)
    figures["supply_drop_mv"] = max(figures["vdd_drop_mv"], figures["vss_drop_mv"])
    return figures


def measure(argv):
    arguments = parser("measure.supply", "Worst DC drop on vdd and vss inside the macro.")
    arguments.add_argument("--instance", default="xdut")
    options = arguments.parse_args(argv)
    folder = run_folder(options.dir)
    return drops(read_operating_point(folder / FILE_NAME), options.instance)


def main(argv=None):
    return run("measure.supply", measure, argv)


if __name__ == "__main__":
    sys.exit(main())
