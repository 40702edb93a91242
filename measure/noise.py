# ----------------------------------------------------------------------------
# noise.py   DSB noise figure estimate from held-quad .noise runs
# ----------------------------------------------------------------------------

import math
import sys

from measure.waveform import (MeasurementError, Window, decibels, option_or_environment, parser,
                              read_wrdata, run, run_folder)

BOLTZMANN     = 1.380649e-23
SOURCE_OHMS   = 100.0
SUM_TOLERANCE = 0.01

# Blocks and their leaf instances. Every device of the run belongs to one
# block, found from its instance path and, inside a leaf, from the nets of its
# terminals in the run's cells.spice, which holds the leaves as the run
# simulates them (schematic or extracted, where devices are numbered). A
# device that no rule places fails the run, so that none drops out unseen.
# RF blocks are read at the mixer nodes at the RF, IF blocks at the IF pins.
RF_BLOCKS = ("r_t", "gm_pair", "gm_bias", "r_s", "tail")
IF_BLOCKS = ("quad", "mixer_loads", "stage_1", "stage_2", "buffer", "lo_input", "bias_generator")

SOURCE = ("rsrcp", "rsrcn")
BENCH  = ("rgp", "rgn", "rlop", "rlon", "rpd", "xhpo.", "xgpo.")

# instance path of each leaf: cell, and the block that takes the whole leaf
# (None where the nets inside decide)
SIGNAL_LEAVES = {"xgm.": "transconductor", "xquad.": "lo_quad", "xif.": "if_amplifier",
                 "xbuf.": "output_buffer"}
WHOLE_LEAVES  = {"lo_quad": "quad", "output_buffer": "buffer", "lo_input": "lo_input",
                 "bias_generator": "bias_generator"}

# Quadrature pair, for either path. The other path's transconductor reaches
# this one through the shared RF pins, so it is read on the RF side, and the
# rest of it only through the shared bias lines at the IF.
PAIR_PATHS = {"i": "xdut.xsigi.", "q": "xdut.xsigq."}
PAIR_BENCH = ("rgip", "rgin", "rgqp", "rgqn", "rloip", "rloin", "rloqp", "rloqn", "rpd")


class Layout:
    """Instance paths of one testbench: leaves, lone devices and other path."""

    def __init__(self, path=None):
        if path is None:
            signal, lo, self.bench = "xdut.xsig.", {"xlo.": "lo_input"}, BENCH
            self.other = ()
        else:
            signal = PAIR_PATHS[path]
            other = PAIR_PATHS["q" if path == "i" else "i"]
            lo = {f"xlo{path}.": "lo_input"}
            self.other = (other, f"xlo{'q' if path == 'i' else 'i'}.")
            self.bench = PAIR_BENCH
        self.leaves = {signal + name: cell for name, cell in SIGNAL_LEAVES.items()}
        self.leaves.update(lo)
        self.leaves["xdut.xbias."] = "bias_generator"
        self.lone = {"xdut.xrt.": "r_t", signal + "rwf": "stage_2"}
        self.rf_other = (self.other[0] + "xgm.",) if self.other else ()


def leaf_block(cell, nets, model):
    """Block of one device inside a leaf, from its cell, terminal nets and model.

    Dummies, whose terminals are all on one net, make no noise and fall to the
    block of the rows that they end.
    """
    if cell in WHOLE_LEAVES:
        return WHOLE_LEAVES[cell]
    terminals = set(nets)
    resistor = "__res_" in model
    gate = nets[1] if not resistor and len(nets) > 1 else None
    if cell == "transconductor":
        if resistor:
            return "r_s" if terminals & {"sp", "sn"} else "gm_bias"
        return "gm_pair" if gate in ("gp", "gn") or terminals & {"sp", "sn", "outp", "outn"} else "tail"
    if cell == "if_amplifier":
        if resistor:
            if terminals & {"inp", "inn"}:
                return "mixer_loads"
            if terminals & {"s1p", "s1n", "d1p", "d1n", "tail1"}:
                return "stage_1"
            return "stage_2"
        if gate in ("inp", "inn") or terminals & {"s1p", "s1n", "tail1"}:
            return "stage_1"
        return "stage_2"
    return None


# ----------------------------------------------------------------------------
# Leaf netlists
# ----------------------------------------------------------------------------

def read_cells(path):
    """{cell: {device: (nets, model)}} of the x lines of each subcircuit."""
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror}") from None
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    cells, devices = {}, None
    for line in lines:
        tokens = line.split()
        if not tokens:
            continue
        head = tokens[0].lower()
        if head == ".subckt":
            devices = cells.setdefault(tokens[1].lower(), {})
        elif head == ".ends":
            devices = None
        elif devices is not None and head.startswith("x"):
            models = [index for index, token in enumerate(tokens) if "sky130_fd_pr__" in token]
            if models:
                devices[head] = ([net.lower() for net in tokens[1:models[0]]], tokens[models[0]].lower())
    return cells


def block_of(device, layout, cells):
    """Block of one noise source, 'source', 'bench' or 'other_path'; None if unknown."""
    if device in SOURCE:
        return "source"
    if device in layout.bench:
        return "bench"
    # strip the device letter: m.xdut.xsig.xgm.x3.msky130... -> xdut.xsig.xgm.x3.msky130...
    path = device.split(".", 1)[1] if "." in device and len(device.split(".", 1)[0]) == 1 else device
    if any(path.startswith(prefix) for prefix in layout.bench if prefix.endswith(".")):
        return "bench"
    if any(path.startswith(prefix) for prefix in layout.rf_other):
        return "other_path_rf"
    if any(path.startswith(prefix) for prefix in layout.other):
        return "other_path_if"
    for prefix, block in layout.lone.items():
        if path.startswith(prefix):
            return block
    for prefix, cell in layout.leaves.items():
        if path.startswith(prefix):
            if cell in WHOLE_LEAVES:
                return WHOLE_LEAVES[cell]
            name = path[len(prefix):].split(".")[0]
            if cell not in cells or name not in cells[cell]:
                raise MeasurementError(f"device {device}: no {name} in the run's {cell} netlist")
            return leaf_block(cell, *cells[cell][name])
    return None


# ----------------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------------

def read_point(path):
    """Header names and the single row of a one-point wrdata file."""
    try:
        lines = [line.split() for line in path.read_text().splitlines() if line.split()]
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror}") from None
    if len(lines) != 2:
        raise MeasurementError(f"{path} must hold a header and exactly one row")
    names, tokens = lines
    if len(names) != len(tokens):
        raise MeasurementError(f"{path} has {len(tokens)} values for {len(names)} names")
    try:
        values = [float(token) for token in tokens]
    except ValueError:
        raise MeasurementError(f"{path} holds a value that is not a number") from None
    if not all(math.isfinite(value) for value in values):
        raise MeasurementError(f"{path} holds NaN or an infinite value")
    return dict(zip(names, values))


def device_powers(point, path):
    """Noise power density of each device at the output, and the total."""
    if "onoise_spectrum" not in point:
        raise MeasurementError(f"{path} has no onoise_spectrum")
    names = {name for name in point if name.startswith("onoise") and name != "onoise_spectrum"}
    if not names:
        raise MeasurementError(f"{path} has no device contributions")

    # ngspice lists each device's total and then its parts (thermal, 1overf,
    # id, rg ...) as the total's name plus a separator and a suffix
    parts = {name for name in names
             if any(name[:index] in names for index in
                    (name.rfind("."), name.rfind("_")) if index > 6)}
    powers = {name[7:]: point[name] ** 2 for name in names - parts}

    total = point["onoise_spectrum"] ** 2
    summed = sum(powers.values())
    if total <= 0 or abs(summed - total) > SUM_TOLERANCE * total:
        raise MeasurementError(f"{path}: device powers add up to {summed:.6g}, total is {total:.6g}")
    return powers


def blocks(powers, path, layout, cells):
    """Noise power of each block at the output."""
    sums = {}
    for device, power in powers.items():
        block = block_of(device, layout, cells)
        if block is None:
            raise MeasurementError(f"{path}: device {device} belongs to no noise block")
        sums[block] = sums.get(block, 0.0) + power
    return sums


# ----------------------------------------------------------------------------
# Figure
# ----------------------------------------------------------------------------

RF_SIDE = RF_BLOCKS + ("other_path_rf",)
IF_SIDE = IF_BLOCKS + ("other_path_if",)


def added_noise(rf_sums, if_sums, conversion_from_source, source_density):
    """Noise factor added by each block for one held state, source excluded.

    RF blocks are referred to the source at the mixer nodes, IF blocks through
    the DSB conversion gain from the source EMF, so F = 1 + the sum.
    """
    if rf_sums.get("source", 0.0) <= 0:
        raise MeasurementError("the source makes no noise at the RF output")
    added = {block: rf_sums.get(block, 0.0) / rf_sums["source"] for block in RF_SIDE}
    if_scale = 2 * conversion_from_source ** 2 * source_density
    added.update({block: if_sums.get(block, 0.0) / if_scale for block in IF_SIDE})
    return added


def held_ratio(held_a, held_b, conversion_from_pins):
    """Smaller held-state gain over the conversion gain, negative where the signs agree.

    A quad that is not held in both states (a balanced or slipped quad) gives
    under 0.5, and the noise figure is then not estimated (review R5).
    """
    if conversion_from_pins <= 0:
        raise MeasurementError("no conversion gain to compare the held states with")
    ratio = min(abs(held_a), abs(held_b)) / conversion_from_pins
    return ratio if (held_a > 0) != (held_b > 0) else -ratio


def resistor_ratio(density, ohms, kelvin):
    if ohms <= 0:
        raise MeasurementError(f"resistance {ohms:.6g} ohm is not positive")
    return density ** 2 / (4 * BOLTZMANN * kelvin * ohms)


def temperature(value):
    return option_or_environment(value, "SIGNOFF_TEMP", "temperature", "--temp") + 273.15


def measure(argv):
    arguments = parser("measure.noise", "DSB noise figure estimate.")
    arguments.add_argument("--rf-hz",     type=float, default=2.44e9)
    arguments.add_argument("--if-hz",     type=float, default=40e6)
    arguments.add_argument("--start-ns",  type=float, required=True)
    arguments.add_argument("--window-ns", type=float, default=50.0)
    arguments.add_argument("--temp",      type=float, help="in C (default $SIGNOFF_TEMP)")
    arguments.add_argument("--path",      choices=("i", "q"),
                           help="one path of the quadrature pair (default: the single macro)")
    options = arguments.parse_args(argv)
    folder = run_folder(options.dir)
    kelvin = temperature(options.temp)
    layout = Layout(options.path)
    cells = read_cells(folder / "cells.spice")
    files = f"noise_{options.path}_" if options.path else "noise_"
    names = f"_{options.path}" if options.path else ""

    # conversion gain with the real LO
    _, (time, emf, rf, if_out) = read_wrdata(folder / f"{files}tran.txt", 4)
    window = Window(time, options.start_ns * 1e-9, options.window_ns * 1e-9, options.rf_hz)
    if_amplitude = window.amplitude(if_out, options.if_hz)
    conversion_from_source = if_amplitude / window.amplitude(emf, options.rf_hz)
    conversion_from_pins = if_amplitude / window.amplitude(rf, options.rf_hz)

    # lone resistors
    # The pair's testbench leaves them out, because the single macro's
    # testbench checks the same kit resistors.
    ratios = {}
    if not options.path:
        resistors = read_point(folder / "noise_resistors.txt")
        for name in ("hpo", "gpo"):
            if f"r_{name}" not in resistors:
                raise MeasurementError(f"noise_resistors.txt has no r_{name}")
            density = read_point(folder / f"noise_{name}.txt").get("onoise_spectrum")
            if density is None:
                raise MeasurementError(f"noise_{name}.txt has no onoise_spectrum")
            ratios[f"{name}_noise_ratio"] = resistor_ratio(density, resistors[f"r_{name}"], kelvin)

    # held states
    held = {}
    terms = []
    source_density = 4 * BOLTZMANN * kelvin * SOURCE_OHMS
    for state in ("a", "b"):
        held[state] = read_point(folder / f"{files}held_{state}.txt").get("held")
        if held[state] is None:
            raise MeasurementError(f"{files}held_{state}.txt has no held gain")
        sums = []
        for band in ("rf", "if"):
            path = folder / f"{files}{band}_{state}.txt"
            sums.append(blocks(device_powers(read_point(path), path), path, layout, cells))
        terms.append(added_noise(*sums, conversion_from_source, source_density))
    ratio = held_ratio(held["a"], held["b"], conversion_from_pins)

    figures = {
        f"conversion_gain{names}_db": decibels(conversion_from_pins, "IF to RF"),
        f"held_gain{names}_a":        held["a"],
        f"held_gain{names}_b":        held["b"],
        f"held_ratio{names}":         ratio,
    }
    if ratio < 0.5:
        print(f"measure.noise: held gains {held['a']:.6g} and {held['b']:.6g} against a conversion gain of "
              f"{conversion_from_pins:.6g}, so the quad is not held and no noise figure is estimated",
              file=sys.stderr)
        figures.update(ratios)
        return figures

    # each block's added noise factor, the mean of the two held states
    added = {block: sum(term[block] for term in terms) / len(terms) for block in terms[0]}
    rf_added = sum(added[block] for block in RF_SIDE)
    if_added = sum(added[block] for block in IF_SIDE)
    figures.update({
        f"nf_dsb{names}_db":          10 * math.log10(1 + rf_added + if_added),
        f"rf_added{names}_ratio":     rf_added,
        f"if_added{names}_ratio":     if_added,
    })
    for block in RF_BLOCKS + IF_BLOCKS:
        figures[f"block_{block}{names}_ratio"] = added[block]
    if options.path:
        figures[f"block_other_path{names}_ratio"] = added["other_path_rf"] + added["other_path_if"]
    figures.update(ratios)
    return figures


def main(argv=None):
    return run("measure.noise", measure, argv)


if __name__ == "__main__":
    sys.exit(main())
