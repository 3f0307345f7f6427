"""Draw the datasheet's nonlinearity, trimmed-error and resolution plots from a signoff run's spec folder."""

import argparse
import sys
import textwrap
import tomllib
from pathlib import Path

import numpy as np
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure
from matplotlib.ticker import FixedLocator, NullLocator, ScalarFormatter
from PIL import Image, PngImagePlugin

from pautherm import model, reading

LIMITS_FILE = Path(__file__).resolve().parent.parent / "signoff" / "pautherm.limits.toml"
GENERATOR = "python3 -m pautherm.plots"

CORNERS = ("tt", "slow_cold", "fast_hot")
TYPICAL = "tt"
SAMPLE_PREFIX = "tt_sample_"
TABLE = "linearity_vout.txt"
CELLS = "cells.spice"
EXTRACTED_MARK = "dvbe_core, extracted by Magic"

# FIXED FIGURES OF THE MODEL
OTA_GAIN = (1e4, 1e4)
OTA_OFFSET_V = (0.0, 0.0)
NOISE_UV = 101.0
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


def run_folder(spec, name):
    folder = Path(spec) / "linearity" / name
    if not folder.is_dir():
        raise PlotError(f"no linearity run {folder}")
    return folder


def sample_folders(spec):
    """The mismatch samples' run folders at tt, in sample order."""
    parent = Path(spec) / "linearity"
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


def block_figures(folder, noise_v_rms):
    """The model's figures around one run's VOUT table, the other fields at their fixed values."""
    path = folder / TABLE
    try:
        temperature, vout = model.read_table(path)
        return model.BlockFigures(
            temperature_c=temperature,
            vout_v=vout,
            noise_v_rms=noise_v_rms,
            ota_gain=OTA_GAIN,
            ota_offset_v=OTA_OFFSET_V,
            capacitors=model.drawn_capacitors(),
        )
    except model.ModelError as error:
        message = str(error)
        raise PlotError(message if str(path) in message else f"{path}: {message}") from error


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
    for name, figures in corners:
        residual = nonlinearity_mk(figures.temperature_c, figures.vout_v)
        axes.plot(figures.temperature_c, residual, marker=".", markersize=3, linewidth=1.2,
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


def draw_trimmed_error(curves, bounds, view, noise_uv, seed, run, path):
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
    words = (f"Sample VOUT tables from the linearity bench ({source_words(view)}); loop, sinc² reading and trim from "
             f"pautherm.model with core noise {noise_uv:g} µV rms, OTA gains 1e4, no offsets, the drawn capacitors, "
             f"one 1000-cycle reading every 5 °C, four at each trim point, seed {seed}. Drawn by {GENERATOR}.")
    finish(figure, path, run, "model", words)


def draw_resolution(figures, bound, view, noise_uv, run, path):
    cycles, resolution = resolution_curve(figures)
    at_limit = model.resolution_mk(figures, model.CONVERSION_CYCLES)
    figure, axes = new_figure("Estimated rms resolution against conversion length, tt at 27 °C")
    axes.loglog(cycles, resolution, linewidth=1.4, label="model estimate")
    axes.plot(model.CONVERSION_CYCLES, bound, marker="v", markersize=8, color="firebrick", linestyle="none",
              label=f"limit {bound:g} mK at N = {model.CONVERSION_CYCLES}")
    axes.plot(model.CONVERSION_CYCLES, at_limit, marker="o", markersize=5, color="C0", linestyle="none",
              label=f"{at_limit:.2f} mK at N = {model.CONVERSION_CYCLES}")
    axes.axvline(model.CONVERSION_CYCLES, color="firebrick", linestyle=":", linewidth=0.8)
    axes.set_xlim(*RESOLUTION_CYCLES)
    axes.set_ylim(min(RESOLUTION_TICKS_MK[0], 0.9 * resolution.min()), 1.1 * resolution.max())
    axes.xaxis.set_major_locator(FixedLocator(RESOLUTION_TICKS_CYCLES))
    axes.yaxis.set_major_locator(FixedLocator(RESOLUTION_TICKS_MK))
    for axis in (axes.xaxis, axes.yaxis):
        axis.set_major_formatter(ScalarFormatter())
        axis.set_minor_locator(NullLocator())
    axes.set_xlabel("Conversion length N (cycles)", fontsize=9)
    axes.set_ylabel("RMS resolution (mK)", fontsize=9)
    axes.legend(fontsize=7, loc="upper right", framealpha=0.9)
    words = (f"pautherm.model's estimate from core noise {noise_uv:g} µV rms (a fixed value, not a .noise run), "
             f"kT/C of the 4 pF input sampling and quantization, with VOUT at 27 °C from the tt linearity run "
             f"({source_words(view)}). Drawn by {GENERATOR}.")
    finish(figure, path, run, "model", words)


# COMMAND
def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", help="a signoff run's spec folder, such as build/signoff/pautherm/spec")
    parser.add_argument("--out", default="doc", help="folder of the PNGs")
    parser.add_argument("--run", required=True, help="name of the run that made the spec folder")
    parser.add_argument("--noise-uv", type=float, default=NOISE_UV, help="core noise in uV rms a sample")
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("--limits", default=str(LIMITS_FILE))
    arguments = parser.parse_args(argv)
    noise_v = arguments.noise_uv * 1e-6

    try:
        bounds = limits(arguments.limits)
        corner_folders = [(name, run_folder(arguments.spec, name)) for name in CORNERS]
        samples = sample_folders(arguments.spec)
        view = core_view([folder for _, folder in corner_folders] + [folder for _, folder in samples])
        corners = [(name, block_figures(folder, noise_v)) for name, folder in corner_folders]
        sample_figures = [(number, block_figures(folder, noise_v)) for number, folder in samples]
        curves = trimmed_curves(sample_figures, arguments.seed)

        out = Path(arguments.out)
        out.mkdir(parents=True, exist_ok=True)
        paths = [out / "nonlinearity.png", out / "trimmed_error.png", out / "resolution.png"]
        draw_nonlinearity(corners, bounds["nonlinearity_mk"], view, arguments.run, paths[0])
        draw_trimmed_error(curves, bounds["trimmed_error_c"], view, arguments.noise_uv, arguments.seed,
                           arguments.run, paths[1])
        draw_resolution(dict(corners)[TYPICAL], bounds["resolution_mk"], view, arguments.noise_uv,
                        arguments.run, paths[2])
    except (PlotError, model.ModelError, reading.ReadingError, OSError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1

    for path in paths:
        print(f"{path}: {path.stat().st_size} bytes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
