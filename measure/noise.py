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

# Device groups by instance path. Anything that matches none of them fails the
# run, so that no device drops out of the estimate unseen.
SOURCE  = ("rsrcp", "rsrcn")
RF_SIDE = ("xdut.xrt", "xdut.xsig.xgm.")
IF_SIDE = ("xdut.xsig.xquad.", "xdut.xsig.xif.", "xdut.xsig.rwf", "xdut.xsig.xbuf.", "xdut.xbias.", "xlo.")
BENCH   = ("rgp", "rgn", "rlop", "rlon", "rpd", "xhpo.", "xgpo.")

# Quadrature pair, for either path. The other path's transconductor reaches
# this one through the shared RF pins, so it is RF side, and the rest of it
# only through the shared bias lines at the IF.
PAIR_PATHS   = ("xdut.xsigi.", "xdut.xsigq.")
PAIR_RF_SIDE = ("xdut.xrt",) + tuple(path + "xgm." for path in PAIR_PATHS)
PAIR_IF_SIDE = (tuple(path + block for path in PAIR_PATHS
                      for block in ("xquad.", "xif.", "rwf", "xbuf."))
                + ("xdut.xbias.", "xloi.", "xloq."))
PAIR_BENCH   = ("rgip", "rgin", "rgqp", "rgqn", "rloip", "rloin", "rloqp", "rloqn", "rpd")

GROUPS = {
    None: {"source": SOURCE, "rf": RF_SIDE, "if": IF_SIDE, "bench": BENCH},
    "i":  {"source": SOURCE, "rf": PAIR_RF_SIDE, "if": PAIR_IF_SIDE, "bench": PAIR_BENCH},
    "q":  {"source": SOURCE, "rf": PAIR_RF_SIDE, "if": PAIR_IF_SIDE, "bench": PAIR_BENCH},
}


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


def group_of(device, groups=GROUPS[None]):
    path = "." + device
    if device in groups["source"]:
        return "source"
    if any("." + prefix in path for prefix in groups["rf"]):
        return "rf"
    if any("." + prefix in path for prefix in groups["if"]):
        return "if"
    bench = groups["bench"]
    if device in bench or any("." + prefix in path for prefix in bench if prefix.endswith(".")):
        return "bench"
    return None


def grouped(powers, path, groups=GROUPS[None]):
    sums = {"source": 0.0, "rf": 0.0, "if": 0.0, "bench": 0.0}
    for device, power in powers.items():
        group = group_of(device, groups)
        if group is None:
            raise MeasurementError(f"{path}: device {device} belongs to no noise group")
        sums[group] += power
    return sums


# ----------------------------------------------------------------------------
# Figure
# ----------------------------------------------------------------------------

def noise_factor(rf_sums, if_sums, conversion_from_source, source_density):
    """F_DSB for one held state."""
    if rf_sums["source"] <= 0:
        raise MeasurementError("the source makes no noise at the RF output")
    rf_added = rf_sums["rf"] / rf_sums["source"]
    if_added = if_sums["if"] / (2 * conversion_from_source ** 2 * source_density)
    return rf_added, if_added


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
    groups = GROUPS[options.path]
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
            sums.append(grouped(device_powers(read_point(path), path), path, groups))
        terms.append(noise_factor(*sums, conversion_from_source, source_density))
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

    rf_added = sum(term[0] for term in terms) / len(terms)
    if_added = sum(term[1] for term in terms) / len(terms)
    figures.update({
        f"nf_dsb{names}_db":          10 * math.log10(1 + rf_added + if_added),
        f"rf_added{names}_ratio":     rf_added,
        f"if_added{names}_ratio":     if_added,
    })
    figures.update(ratios)
    return figures


def main(argv=None):
    return run("measure.noise", measure, argv)


if __name__ == "__main__":
    sys.exit(main())
