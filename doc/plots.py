# ----------------------------------------------------------------------------
# plots.py   Datasheet curves from signoff sim runs
# ----------------------------------------------------------------------------

import argparse
import math
import re
import shlex
import subprocess
import sys
import tomllib
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import matplotlib.ticker
import numpy as np

# The measurements are imported from the project root, one level up.
ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import bandwidth, compression, conversion, function, ports, two_tone
from measure.waveform import MeasurementError, Window, crossings, read_wrdata

CONFIG    = "signoff/birlo.toml"
RUNS      = Path("build/plots")
FIGURES   = Path("doc/figures")
CORNERS   = ["tt", "ss_cold", "ff_hot"]
SUPPLIES  = [1.62, 1.80, 1.98]
SIZE_IN   = (6.0, 4.0)
DPI       = 100
LARGEST   = 150_000             # bytes a PNG
AGREE     = 0.01                # printed figures carry five digits
COLOURS   = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}

FIGURE = re.compile(r"(\w+)=([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)")
JUDGED = re.compile(r"row \S+, (met|missed) ")


class PlotError(Exception):
    pass


# ----------------------------------------------------------------------------
# Configuration
# ----------------------------------------------------------------------------

def load_config():
    with open(ROOT / CONFIG, "rb") as stream:
        return tomllib.load(stream)


def post_options(config, bench, module=None):
    """Options of the measure.MODULE command in the bench's post, as lists of strings."""
    module = module or bench
    posts = [entry.get("post", "") for entry in config.get("bench", []) if entry["name"] == bench]
    if not posts:
        raise PlotError(f"{CONFIG} has no bench '{bench}'")
    for command in posts[0].split("&&"):
        tokens = shlex.split(command)
        if f"measure.{module}" not in tokens:
            continue
        options = {}
        index = tokens.index(f"measure.{module}") + 1
        while index < len(tokens):
            name, equals, value = tokens[index].partition("=")
            if not equals:
                index += 1
                value = tokens[index]
            options.setdefault(name, []).append(value)
            index += 1
        return options
    raise PlotError(f"the post of bench '{bench}' does not run measure.{module}")


def option(options, name):
    if name not in options:
        raise PlotError(f"a post in {CONFIG} gives no {name}")
    return options[name][-1]


def one_number(options, name):
    return float(option(options, name))


def number_list(options, name):
    return [float(item) for item in option(options, name).split(",")]


def views(config):
    drawn = [cell["name"] for cell in config.get("cell", [])]
    return drawn, f"{' and '.join(drawn)} extracted, other cells schematic"


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

class Run:
    """One signoff sim run of a bench at one corner, in a folder of its own."""

    def __init__(self, bench, corner, vdd=None):
        self.bench  = bench
        self.corner = corner
        self.vdd    = vdd
        suffix = "" if vdd is None else f"_{vdd:.2f}".replace(".", "v")
        self.out = RUNS / f"{bench}_{corner}{suffix}"
        self.log = RUNS / f"{bench}_{corner}{suffix}.log"
        self.printed = {}
        self.signoff = "signoff"

    def command(self, signoff):
        words = [signoff, "sim", CONFIG, self.bench,
                 "--corner", self.corner, "--samples", "0", "--out", str(self.out)]
        if self.vdd is not None:
            words += ["--at", f"vdd={self.vdd:g}"]
        return words

    def start(self, signoff, drawn, reuse):
        self.signoff = signoff
        log = ROOT / self.log
        if reuse and log.exists():
            try:
                self.read_log(drawn)
                return self
            except PlotError:
                self.printed = {}
        command = self.command(signoff)
        sys.stdout.write(f"plots: {' '.join(command)}\n")
        sys.stdout.flush()
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        log.write_text(f"exit {result.returncode}\n{result.stdout}{result.stderr}")
        self.read_log(drawn)
        return self

    def read_log(self, drawn):
        status, _, text = (ROOT / self.log).read_text().partition("\n")
        lines = text.splitlines()

        # printed figures
        for line in lines:
            head, colon, pairs = line.partition(": ")
            if colon and head.split()[:1] == [self.bench]:
                found = [FIGURE.fullmatch(pair) for pair in pairs.split(", ")]
                if not all(found):
                    raise PlotError(f"{self.log}: {line}")
                self.printed.update((match[1], float(match[2])) for match in found)
        if not self.printed:
            raise PlotError(f"{self.log} holds no figure of bench {self.bench}")

        # exit status
        # signoff sim also exits 1 when a row is missed (power at 1.98 V), so
        # such a run is failed only if it printed more than figures and rows.
        if status != "exit 0":
            others = [line for line in lines
                      if not (line.startswith(f"{self.bench} ") or JUDGED.match(line)
                              or line.startswith("Not a sign-off."))]
            if status != "exit 1" or others:
                raise PlotError(f"{' '.join(self.command(self.signoff))} ended with {status}, "
                                f"see {self.log}")

        # views
        # signoff names the cells that it simulated from their schematics, so
        # a drawn cell that fell back to its schematic would show here.
        schematic = re.search(r"Schematic of ([^;]*);", text)
        named = schematic.group(1).split(", ") if schematic else []
        fallen = [cell for cell in drawn if cell in named]
        if fallen:
            raise PlotError(f"{self.log}: {', '.join(fallen)} simulated from the schematic")

    def folder(self):
        folders = [path for path in (ROOT / self.out / "spec" / self.bench).glob("*")
                   if path.is_dir()]
        if len(folders) != 1:
            raise PlotError(f"{self.out} holds {len(folders)} run folders of {self.bench}, "
                            f"one expected")
        return folders[0]

    def figure(self, name):
        if name not in self.printed:
            raise PlotError(f"{self.log} prints no {name}")
        return self.printed[name]


def start_all(runs, signoff, drawn, jobs, reuse):
    (ROOT / RUNS).mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(run.start, signoff, drawn, reuse) for run in runs]
        done, _ = wait(futures, return_when=FIRST_EXCEPTION)
        failed = [future for future in done if future.exception() is not None]
        if failed:
            pool.shutdown(wait=True, cancel_futures=True)
            raise failed[0].exception()
    return runs


def agree(computed, printed, what):
    if abs(computed - printed) > AGREE + 1e-4 * abs(printed):
        raise PlotError(f"{what}: {computed:.4g} computed here, "
                        f"{printed:.4g} printed by the bench")


def finite_curve(values, count, what):
    values = np.asarray(values, dtype=float)
    if values.size != count or not np.isfinite(values).all():
        raise PlotError(f"{what}: {count} points expected, {values.size} found or not finite")
    return values


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def new_figure(title):
    figure, axes = plt.subplots(figsize=SIZE_IN, dpi=DPI)
    axes.set_title(title, fontsize=10)
    axes.grid(True, color="0.85", linewidth=0.6)
    axes.tick_params(labelsize=8)
    return figure, axes


def save(figure, axes, name, caption):
    axes.legend(fontsize=7, framealpha=0.9, edgecolor="none")
    figure.text(0.01, 0.01, caption, fontsize=6, color="0.3", va="bottom", wrap=True)
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    path = ROOT / FIGURES / name
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    size = path.stat().st_size
    if size > LARGEST:
        raise PlotError(f"{path} is {size} bytes, over {LARGEST}")
    print(f"plots: {FIGURES / name} ({size // 1000} kB)")
    return path


def gain_against_if(config, runs, view):
    options = post_options(config, "bandwidth")
    lo_hz = one_number(options, "--lo-hz")
    start = one_number(options, "--start-ns") * 1e-9
    span = one_number(options, "--window-ns") * 1e-9
    option(options, "--run")
    plan = [bandwidth.run_argument(text) for text in options["--run"]]

    figure, axes = new_figure("Conversion gain against IF frequency")
    for run in runs:
        tones = []
        for name, if_hz in plan:
            _, (time, rf, if_out) = read_wrdata(run.folder() / name, bandwidth.COLUMNS)
            tones.extend(zip(if_hz, bandwidth.tone_gains(time, rf, if_out, lo_hz, if_hz,
                                                         start, span)))
        tones.sort()
        corner = bandwidth.bandwidth_figures(tones)["if_bw_mhz"]
        agree(corner, run.figure("if_bw_mhz"), f"{run.out} if_bw_mhz")
        count = sum(len(if_hz) for _, if_hz in plan)
        frequencies = finite_curve([tone for tone, _ in tones], count, str(run.out)) * 1e-6
        gains = finite_curve([20 * math.log10(gain) for _, gain in tones], count, str(run.out))
        axes.semilogx(frequencies, gains, "o-", markersize=3, color=COLOURS[run.corner],
                      label=f"{run.corner}, -3 dB at {corner:.0f} MHz")
        reference = np.interp(math.log(corner), np.log(frequencies), gains)
        axes.plot([corner], [reference], "x", color=COLOURS[run.corner], markersize=7)

    axes.set_xticks([40, 60, 100, 200, 400, 600, 1000])
    axes.xaxis.set_major_formatter(matplotlib.ticker.ScalarFormatter())
    axes.xaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    axes.set_xlabel("IF frequency (MHz)", fontsize=9)
    axes.set_ylabel("Conversion gain (dB)", fontsize=9)
    caption = (f"Bandwidth bench, six RF tones a run at -40 dBm in total, LO 2.40 GHz. {view}. "
               f"Runs {RUNS}/bandwidth_{{{','.join(run.corner for run in runs)}}}.")
    return save(figure, axes, "gain_if.png", caption)


def output_against_input(config, run, tone_run, view):
    options = post_options(config, "compression")
    levels = number_list(options, "--levels-dbm")
    start = one_number(options, "--start-ns") * 1e-9
    segment = one_number(options, "--segment-ns") * 1e-9
    span = one_number(options, "--measure-ns") * 1e-9
    rf_hz = one_number(options, "--rf-hz")
    if_hz = one_number(options, "--if-hz")

    # single tone
    _, (time, rf, if_out) = read_wrdata(run.folder() / compression.FILE_NAME,
                                        compression.COLUMNS)
    point = compression.compression_figures(time, rf, if_out, levels, start, segment, span,
                                            rf_hz, if_hz)["p1db_dbm"]
    agree(point, run.figure("p1db_dbm"), f"{run.out} p1db_dbm")
    outputs = []
    for index in range(len(levels)):
        window = Window(time, start + (index + 1) * segment - span, span, max(rf_hz, if_hz))
        outputs.append(20 * math.log10(window.amplitude(if_out, if_hz)))
    outputs = finite_curve(outputs, len(levels), str(run.out))

    # two tones
    tone_options = post_options(config, "two_tone")
    tone_levels = number_list(tone_options, "--tone-dbm")
    names = option(tone_options, "--run").split(",")
    intercepts, fundamentals, products = [], [], []
    for name, level in zip(names, tone_levels):
        _, (time, rf, if_out) = read_wrdata(tone_run.folder() / name, two_tone.COLUMNS)
        intercept, found = two_tone.two_tone_iip3(
            time, rf, if_out, level, one_number(tone_options, "--lo-hz"),
            number_list(tone_options, "--rf-hz"), one_number(tone_options, "--start-ns") * 1e-9,
            one_number(tone_options, "--window-ns") * 1e-9)
        intercepts.append(intercept)
        fundamentals.append(20 * math.log10(np.mean(found["fundamental"])))
        products.append(20 * math.log10(np.mean(found["im3"])))
    intercept = min(intercepts)
    agree(intercept, tone_run.figure("iip3_dbm"), f"{tone_run.out} iip3_dbm")

    # lines through the small-signal level
    inputs = np.linspace(levels[0] - 10, max(levels[-1], intercept) + 5, 50)
    linear = outputs[0] + inputs - levels[0]
    third = linear - 2 * (intercept - inputs)
    at_point = outputs[0] + point - levels[0] - 1

    figure, axes = new_figure("IF output against RF input, tt")
    axes.plot(levels, outputs, "o-", markersize=3, color="tab:blue", label="one tone")
    axes.plot(inputs, linear, "--", linewidth=0.8, color="tab:blue", label="small-signal line")
    axes.plot([point], [at_point], "x", markersize=8, color="k",
              label=f"1 dB point, {point:.1f} dBm")
    axes.plot(tone_levels, fundamentals, "s", markersize=4, color="tab:orange",
              label="two tones, each tone")
    axes.plot(tone_levels, products, "s", markersize=4, color="tab:red",
              label="two tones, third-order product")
    axes.plot(inputs, third, "--", linewidth=0.8, color="tab:red",
              label=f"third-order line, IIP3 {intercept:.1f} dBm")
    axes.set_ylim(min(third[0], min(products)) - 5, max(linear) + 5)
    axes.set_xlabel("RF available power, per tone for two tones (dBm)", fontsize=9)
    axes.set_ylabel("IF output (dBV, peak differential)", fontsize=9)
    caption = (f"Compression bench (2.44 GHz) and two-tone bench (2.440 and 2.445 GHz), "
               f"LO 2.40 GHz, tt. {view}. Runs {run.out} and {tone_run.out}.")
    return save(figure, axes, "output_input.png", caption)


def wake_up(config, run, view):
    options = post_options(config, "function")
    rf_hz = one_number(options, "--rf-hz")
    if_hz = one_number(options, "--if-hz")
    final = one_number(options, "--final-ns") * 1e-9
    step = one_number(options, "--step-ns") * 1e-9 if "--step-ns" in options else 0.5e-9

    _, (time, pd, rf, if_out) = read_wrdata(run.folder() / function.FILE_NAME,
                                            function.COLUMNS)
    wake_ns = function.function_figures(time, pd, rf, if_out, rf_hz, if_hz, final,
                                        step)["wake_ns"]
    agree(wake_ns, run.figure("wake_ns"), f"{run.out} wake_ns")
    starts, amplitudes = function.sliding_amplitudes(time, if_out, if_hz, step)
    edge = crossings(time, pd, np.max(pd) / 2, rising=False)[-1]
    centres = finite_curve((starts + 0.5 / if_hz) * 1e9, len(starts), str(run.out))
    amplitudes = finite_curve(amplitudes * 1e3, len(starts), str(run.out))

    figure, axes = new_figure("Wake-up from power-down, tt")
    axes.plot(time * 1e9, if_out * 1e3, linewidth=0.4, color="0.6", label="IF (differential)")
    axes.plot(centres, amplitudes, linewidth=1.2, color="tab:blue",
              label="one-period amplitude at 40 MHz")
    axes.axvline(edge * 1e9, linestyle="--", linewidth=0.8, color="k", label="pd falls")
    axes.axvline(edge * 1e9 + wake_ns, linestyle=":", linewidth=1.0, color="tab:red",
                 label=f"within 1 dB, {wake_ns:.1f} ns later")
    axes.set_xlabel("Time (ns)", fontsize=9)
    axes.set_ylabel("IF (mV)", fontsize=9)
    caption = (f"Function bench, -30 dBm at 2.44 GHz, LO 2.40 GHz, pd falls at 100 ns, tt. "
               f"{view}. Run {run.out}.")
    return save(figure, axes, "wake_up.png", caption)


def gain_against_supply(config, runs, view):
    options = post_options(config, "conversion_once", "conversion")
    rf_hz = one_number(options, "--rf-hz")
    if_hz = one_number(options, "--if-hz")
    start = one_number(options, "--start-ns") * 1e-9
    span = one_number(options, "--window-ns") * 1e-9

    figure, axes = new_figure("Conversion gain against supply")
    for corner in CORNERS:
        gains = []
        for run in [run for run in runs if run.corner == corner]:
            _, (time, rf, if_out, idd) = read_wrdata(run.folder() / conversion.FILE_NAME,
                                                     conversion.COLUMNS)
            gain = conversion.conversion_figures(time, rf, if_out, idd, rf_hz, if_hz, start,
                                                 span, run.vdd)["gain_db"]
            agree(gain, run.figure("gain_db"), f"{run.out} gain_db")
            gains.append(gain)
        gains = finite_curve(gains, len(SUPPLIES), f"conversion at {corner}")
        axes.plot(SUPPLIES, gains, "o-", markersize=4, color=COLOURS[corner], label=corner)

    axes.set_xticks(SUPPLIES)
    axes.set_xlabel("Supply vdd (V)", fontsize=9)
    axes.set_ylabel("Conversion gain (dB)", fontsize=9)
    supplies = ",".join(f"{vdd:.2f}".replace(".", "v") for vdd in SUPPLIES)
    caption = (f"Conversion bench, -30 dBm at 2.44 GHz, LO 2.40 GHz, process and temperature "
               f"of each corner. {view}. Runs {RUNS}/conversion_once_{{{','.join(CORNERS)}}}"
               f"_{{{supplies}}}.")
    return save(figure, axes, "gain_supply.png", caption)


def return_loss(config, runs, view):
    options = post_options(config, "ports")
    band = number_list(options, "--band-hz")

    figure, axes = new_figure("RF return loss against 100 ohm differential")
    axes.axvspan(min(band) * 1e-9, max(band) * 1e-9, color="0.92",
                 label=f"{min(band) * 1e-9:.2f} to {max(band) * 1e-9:.2f} GHz")
    highest = 0.0
    for run in runs:
        frequency, impedance = ports.read_port(run.folder() / ports.RF_FILE, ports.RF_COLUMNS)
        least = min(float(ports.return_loss_db(ports.impedance_at(frequency, impedance, hz,
                                                                  "RF impedance")))
                    for hz in band)
        agree(least, run.figure("rf_return_loss_db"), f"{run.out} rf_return_loss_db")
        losses = finite_curve(ports.return_loss_db(impedance), frequency.size, str(run.out))
        axes.plot(frequency * 1e-9, losses, "-", linewidth=1.2, color=COLOURS[run.corner],
                  label=f"{run.corner}, {least:.1f} dB least in band")
        highest = max(highest, float(np.max(losses)))

    # from 0 dB, with room for the legend above the curves
    axes.set_ylim(0, 5 * math.ceil(highest / 5) + 5)
    axes.set_xlim(frequency[0] * 1e-9, frequency[-1] * 1e-9)
    axes.set_xlabel("Frequency (GHz)", fontsize=9)
    axes.set_ylabel("Return loss (dB)", fontsize=9)
    caption = (f"Port bench, 1 A AC into rfp and out of rfn, powered up with no RF and the LO "
               f"sources at DC 0 behind 50 ohm. {view}. "
               f"Runs {RUNS}/ports_{{{','.join(run.corner for run in runs)}}}.")
    return save(figure, axes, "return_loss.png", caption)


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main(argv=None):
    global RUNS
    names = ["gain_if.png", "output_input.png", "wake_up.png", "gain_supply.png",
             "return_loss.png"]
    arguments = argparse.ArgumentParser(prog="plots", description="Datasheet curves.")
    arguments.add_argument("--signoff", default="signoff", help="sign-off command")
    arguments.add_argument("--jobs", type=int, default=2, help="runs at once (default 2)")
    arguments.add_argument("--reuse", action="store_true",
                           help="take runs in build/plots that ended well, start the rest")
    arguments.add_argument("--runs", default=str(RUNS), help=f"folder of the runs (default {RUNS})")
    arguments.add_argument("--only", action="append", choices=names,
                           help="draw this figure and start only its runs (repeatable)")
    options = arguments.parse_args(argv)
    RUNS = Path(options.runs)
    if options.only:
        names = [name for name in names if name in options.only]

    try:
        config = load_config()
        drawn, view = views(config)
        for bench in ["bandwidth", "compression", "two_tone", "function", "ports"]:
            post_options(config, bench)
        post_options(config, "conversion_once", "conversion")

        # Old pictures go first, so that a failed run leaves none behind.
        (ROOT / FIGURES).mkdir(parents=True, exist_ok=True)
        for name in names:
            (ROOT / FIGURES / name).unlink(missing_ok=True)

        wide = [Run("bandwidth", corner) for corner in CORNERS]
        single = Run("compression", "tt")
        tones = Run("two_tone", "tt")
        woken = Run("function", "tt")
        supply = [Run("conversion_once", corner, vdd) for corner in CORNERS for vdd in SUPPLIES]
        port = [Run("ports", corner) for corner in CORNERS]
        plan = {
            "gain_if.png":      (wide,            lambda: gain_against_if(config, wide, view)),
            "output_input.png": ([tones, single], lambda: output_against_input(config, single,
                                                                               tones, view)),
            "wake_up.png":      ([woken],         lambda: wake_up(config, woken, view)),
            "gain_supply.png":  (supply,          lambda: gain_against_supply(config, supply,
                                                                              view)),
            "return_loss.png":  (port,            lambda: return_loss(config, port, view)),
        }

        # The longest runs start first.
        needed = [run for name in names for run in plan[name][0]]
        order = [tones] + wide + [woken, single] + supply + port
        start_all([run for run in order if run in needed], options.signoff, drawn,
                  options.jobs, options.reuse)

        written = [plan[name][1]() for name in names]
    except (PlotError, MeasurementError, OSError) as error:
        for name in names:
            (ROOT / FIGURES / name).unlink(missing_ok=True)
        print(f"plots: {error}", file=sys.stderr)
        return 1

    missing = [name for name in names if not (ROOT / FIGURES / name).exists()]
    if missing or len(written) != len(names):
        print(f"plots: not written: {', '.join(missing)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
