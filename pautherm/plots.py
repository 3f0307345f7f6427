"""Draw the datasheet's nonlinearity, trimmed-error and resolution plots from a signoff run's spec folder."""

import argparse
import math
import re
import sys
import textwrap
import tomllib
from pathlib import Path

import numpy as np
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure
from matplotlib.ticker import FixedLocator, NullLocator, ScalarFormatter
from PIL import Image, PngImagePlugin

from pautherm import model, model_bench, reading

LIMITS_FILE = Path(__file__).resolve().parent.parent / "signoff" / "pautherm.limits.toml"
GENERATOR = "python3 -m pautherm.plots"

CORNERS = ("tt", "slow_cold", "fast_hot")
SAMPLE_PREFIX = "tt_sample_"
TABLE = "linearity_vout.txt"
SWEEP = "vout_sweep.txt"
BENCH_LOG = "command.log"
HEADER = "header.spice"
CELLS = "cells.spice"
EXTRACTED_MARK = "dvbe_core, extracted by Magic"
BENCH_FIGURES = ("core_noise_uv", "ota1_noise_uv", "ota1_gain_db", "ota2_gain_db", "ota1_offset_mv", "ota2_offset_mv")
TEMPERATURE = re.compile(r"^\.temp\s+(\S+)", re.IGNORECASE | re.MULTILINE)
SEED = 1

# PICTURE
SIZE_IN = (7.0, 4.5)
DPI = 100
CAPTION_WIDTH = 120
PALETTE_COLOURS = 128
RESOLUTION_CYCLES = (64, 4096)
RESOLUTION_TICKS_CYCLES = (64, 100, 200, 500, 1000, 2000, 4096)
RESOLUTION_TICKS_MK = (10, 20, 30, 50, 100, 200, 300, 500)


class PlotError(ValueError):
    pass


# INPUTS
def limits(path=LIMITS_FILE):
    """Bounds of the nonlinearity, inaccuracy and resolution rows of the locked limits file."""
    try:
        with open(path, "rb") as handle:
            rows = {row["name"]: row for row in tomllib.load(handle).get("spec", [])}
    except (OSError, tomllib.TOMLDecodeError, KeyError) as error:
        raise PlotError(f"cannot read the limits in {path}: {error}") from error
    try:
        return {
            "nonlinearity_mk": (float(rows["nonlinearity"]["min"]), float(rows["nonlinearity"]["max"])),
            "trimmed_error_c": (float(rows["inaccuracy"]["min"]), float(rows["inaccuracy"]["max"])),
            "resolution_mk": float(rows["resolution"]["max"]),
        }
    except KeyError as error:
        raise PlotError(f"{path} lacks {error} in the nonlinearity, inaccuracy or resolution row") from error


def run_folder(spec, name, bench="linearity"):
    folder = Path(spec) / bench / name
    if not folder.is_dir():
        raise PlotError(f"no {bench} run {folder}")
    return folder


def sample_folders(spec, bench="model"):
    """The mismatch samples' run folders at tt, in sample order."""
    parent = Path(spec) / bench
    found = []
    for folder in parent.glob(SAMPLE_PREFIX + "*"):
        number = folder.name[len(SAMPLE_PREFIX):]
        if not number.isdigit():
            raise PlotError(f"cannot tell the sample number of {folder}")
        found.append((int(number), folder))
    if not found:
        raise PlotError(f"no mismatch sample runs {parent / (SAMPLE_PREFIX + '*')}")
    return sorted(found)


def core_view(folders):
    """'extracted core' or 'schematic', from the cells that signoff gave each run; all must agree."""
    views = set()
    for folder in folders:
        path = folder / CELLS
        try:
            text = path.read_text()
        except OSError as error:
            raise PlotError(f"cannot tell whether {folder} ran the schematic or the extracted core: {error}") from error
        views.add("extracted core" if EXTRACTED_MARK in text else "schematic")
    if len(views) != 1:
        raise PlotError(f"the runs mix {' and '.join(sorted(views))} netlists of dvbe_core")
    return views.pop()


def linearity_figures(folder):
    """VOUT against temperature of one linearity run."""
    path = folder / TABLE
    try:
        return model.read_table(path)
    except model.ModelError as error:
        message = str(error)
        raise PlotError(message if str(path) in message else f"{path}: {message}") from error


def bench_figures(folder):
    """The model's figures as one model bench run took them: its VOUT sweep, noise, gains and offsets."""
    try:
        printed = model_bench.printed((folder / BENCH_LOG).read_text(), BENCH_FIGURES, str(folder / BENCH_LOG))
        temperature, vout = model_bench.read_sweep(folder / SWEEP)
        header = (folder / HEADER).read_text()
        capacitors = model_bench.capacitors()
    except (model_bench.BenchError, OSError) as error:
        raise PlotError(str(error)) from error
    found = TEMPERATURE.findall(header)
    if len(found) != 1:
        raise PlotError(f"{folder / HEADER} gives {len(found)} .temp lines, not one")
    try:
        corner_c = float(found[0])
        return model.BlockFigures(
            temperature_c=temperature,
            vout_v=vout,
            noise_v_rms=printed["core_noise_uv"] * 1e-6,
            ota_gain=(10 ** (printed["ota1_gain_db"] / 20), 10 ** (printed["ota2_gain_db"] / 20)),
            ota_offset_v=(printed["ota1_offset_mv"] * 1e-3, printed["ota2_offset_mv"] * 1e-3),
            capacitors=capacitors,
            ota_noise_v_rms=printed["ota1_noise_uv"] * 1e-6,
            corner_c=corner_c,
        )
    except (ValueError, model.ModelError) as error:
        raise PlotError(f"{folder}: {error}") from error


def source_words(view):
    return "extracted core, ptat_bias on the schematic" if view == "extracted core" else "schematic"


# FIGURES
def nonlinearity_mk(temperature, vout):
    """VOUT's residual from its least-squares line over the line's slope, in mK, as the linearity bench reports it."""
    slope, intercept = np.polyfit(temperature, vout, 1)
    return 1e3 * (vout - (intercept + slope * temperature)) / slope


def trimmed_curves(samples, seed):
    """Trimmed error against temperature for each sample, each from its own fixed seed."""
    return [(number, *model.trimmed_errors(figures, np.random.default_rng([seed, number]))) for number, figures in samples]


def resolution_curve(figures):
    cycles = np.unique(np.append(np.geomspace(*RESOLUTION_CYCLES, 33).round().astype(int), model.CONVERSION_CYCLES))
    return cycles, np.array([model.resolution_mk(figures, int(n)) for n in cycles])


# DRAWING
def new_figure(title):
    figure = Figure(figsize=SIZE_IN, dpi=DPI)
    FigureCanvasAgg(figure)
    axes = figure.add_subplot()
    figure.subplots_adjust(left=0.11, right=0.97, top=0.91, bottom=0.23)
    axes.set_title(title, fontsize=11)
    axes.grid(True, color="0.88", linewidth=0.6)
    axes.tick_params(labelsize=8)
    return figure, axes


def finish(figure, path, run, view, words):
    lines = textwrap.wrap(f"Run: {run}.", CAPTION_WIDTH) + textwrap.wrap(f"View: {view}. {words}", CAPTION_WIDTH)
    figure.text(0.01, 0.015, "\n".join(lines), fontsize=6.5, color="0.25", va="bottom", ha="left")

    # A 128-colour palette keeps a plot of 30 noisy curves under 100 kB; full RGBA
    # takes about three times the room for no visible gain.
    figure.canvas.draw()
    picture = Image.fromarray(np.asarray(figure.canvas.buffer_rgba())).convert("RGB")
    picture = picture.quantize(colors=PALETTE_COLOURS, method=Image.Quantize.MEDIANCUT)
    metadata = PngImagePlugin.PngInfo()
    metadata.add_text("Software", f"{GENERATOR} (generated, do not edit by hand)")
    metadata.add_text("Source", run)
    metadata.add_text("Description", f"view: {view}")
    try:
        picture.save(path, format="PNG", optimize=True, pnginfo=metadata)
    except OSError as error:
        raise PlotError(f"cannot write {path}: {error}") from error


def draw_nonlinearity(corners, bounds, view, run, path):
    figure, axes = new_figure("ΔVBE nonlinearity against a least-squares line")
    for name, (temperature, vout) in corners:
        residual = nonlinearity_mk(temperature, vout)
        axes.plot(temperature, residual, marker=".", markersize=3, linewidth=1.2,
                  label=f"{name}: {residual.min():+.1f} to {residual.max():+.1f} mK")
    for bound in bounds:
        axes.axhline(bound, color="firebrick", linestyle="--", linewidth=1.0)
    axes.plot([], [], color="firebrick", linestyle="--", linewidth=1.0, label=f"limit ±{max(map(abs, bounds)):g} mK")
    axes.set_xlim(*model.RANGE_C)
    axes.set_xlabel("Temperature (°C)", fontsize=9)
    axes.set_ylabel("Residual nonlinearity (mK)", fontsize=9)
    axes.legend(fontsize=7, loc="lower center", ncol=2, framealpha=0.9)
    words = (f"VOUT = V(OUTP) - V(OUTN) of the linearity bench's DC sweep ({source_words(view)}), "
             f"least-squares line over the sweep at each corner. Drawn by {GENERATOR}.")
    finish(figure, path, run, view, words)


def draw_trimmed_error(curves, bounds, view, seed, run, path):
    figure, axes = new_figure("Error after the two-point trim at 0 and 85 °C, mismatch samples at tt")
    worst = max(curves, key=lambda curve: np.abs(curve[2]).max())
    for number, temperature, errors in curves:
        axes.plot(temperature, errors, linewidth=0.7, color="steelblue", alpha=0.8,
                  label=f"{len(curves)} samples" if number == curves[0][0] else None)
    number, temperature, errors = worst
    at = int(np.argmax(np.abs(errors)))
    axes.plot(temperature, errors, linewidth=1.1, color="black",
              label=f"sample {number}: worst {errors[at]:+.3f} °C at {temperature[at]:g} °C")
    for bound in bounds:
        axes.axhline(bound, color="firebrick", linestyle="--", linewidth=1.0)
    axes.plot([], [], color="firebrick", linestyle="--", linewidth=1.0, label=f"limit ±{max(map(abs, bounds)):g} °C")
    axes.set_xlim(*model.RANGE_C)
    axes.set_ylim(1.6 * min(bounds), 1.6 * max(bounds))
    axes.set_xlabel("Temperature (°C)", fontsize=9)
    axes.set_ylabel("Trimmed error (°C)", fontsize=9)
    axes.legend(fontsize=7, loc="upper center", ncol=3, framealpha=0.9)
    words = (f"Each tt sample's VOUT sweep, core noise, amplifier gains, offsets and sampled noise from its model "
             f"bench run ({source_words(view)}); loop, sinc² reading and trim from pautherm.model, one 1000-cycle "
             f"reading every 5 °C, four at each trim point, seed {seed}. Drawn by {GENERATOR}.")
    finish(figure, path, run, "model", words)


def draw_resolution(corners, bound, view, run, path):
    figure, axes = new_figure("Estimated rms resolution against conversion length")
    highest, lowest = 0.0, math.inf
    for name, figures in corners:
        cycles, resolution = resolution_curve(figures)
        at_limit = model.resolution_mk(figures, model.CONVERSION_CYCLES)
        highest, lowest = max(highest, resolution.max()), min(lowest, resolution.min())
        axes.loglog(cycles, resolution, linewidth=1.4,
                    label=f"{name} at {figures.corner_c:g} °C: {at_limit:.2f} mK at N = {model.CONVERSION_CYCLES}")
    axes.plot(model.CONVERSION_CYCLES, bound, marker="v", markersize=8, color="firebrick", linestyle="none",
              label=f"limit {bound:g} mK at N = {model.CONVERSION_CYCLES}")
    axes.axvline(model.CONVERSION_CYCLES, color="firebrick", linestyle=":", linewidth=0.8)
    axes.set_xlim(*RESOLUTION_CYCLES)
    axes.set_ylim(min(RESOLUTION_TICKS_MK[0], 0.9 * lowest), 1.1 * highest)
    axes.xaxis.set_major_locator(FixedLocator(RESOLUTION_TICKS_CYCLES))
    axes.yaxis.set_major_locator(FixedLocator(RESOLUTION_TICKS_MK))
    for axis in (axes.xaxis, axes.yaxis):
        axis.set_major_formatter(ScalarFormatter())
        axis.set_minor_locator(NullLocator())
    axes.set_xlabel("Conversion length N (cycles)", fontsize=9)
    axes.set_ylabel("RMS resolution (mK)", fontsize=9)
    axes.legend(fontsize=7, loc="upper right", framealpha=0.9)
    words = (f"pautherm.model's estimate from each corner's model bench run ({source_words(view)}): the core's "
             f".noise integral, the first amplifier's sampled noise and gains, kT/C of the 4 pF input sampling and "
             f"quantization, at the corner's temperature. Drawn by {GENERATOR}.")
    finish(figure, path, run, "model", words)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", help="a signoff run's spec folder, such as build/signoff/pautherm/spec")
    parser.add_argument("--out", default="doc", help="folder of the PNGs")
    parser.add_argument("--run", required=True, help="name of the run that made the spec folder")
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("--limits", default=str(LIMITS_FILE))
    arguments = parser.parse_args(argv)

    try:
        bounds = limits(arguments.limits)
        linearity_folders = [(name, run_folder(arguments.spec, name)) for name in CORNERS]
        model_folders = [(name, run_folder(arguments.spec, name, "model")) for name in CORNERS]
        samples = sample_folders(arguments.spec)
        view = core_view([folder for _, folder in linearity_folders + model_folders + samples])
        corners = [(name, linearity_figures(folder)) for name, folder in linearity_folders]
        corner_figures = [(name, bench_figures(folder)) for name, folder in model_folders]
        sample_figures = [(number, bench_figures(folder)) for number, folder in samples]
        curves = trimmed_curves(sample_figures, arguments.seed)

        out = Path(arguments.out)
        out.mkdir(parents=True, exist_ok=True)
        paths = [out / "nonlinearity.png", out / "trimmed_error.png", out / "resolution.png"]
        draw_nonlinearity(corners, bounds["nonlinearity_mk"], view, arguments.run, paths[0])
        draw_trimmed_error(curves, bounds["trimmed_error_c"], view, arguments.seed, arguments.run, paths[1])
        draw_resolution(corner_figures, bounds["resolution_mk"], view, arguments.run, paths[2])
    except (PlotError, model.ModelError, reading.ReadingError, OSError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1

    for path in paths:
        print(f"{path}: {path.stat().st_size} bytes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
