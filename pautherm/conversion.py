"""Reading of the conversion bench: bitstream, untrimmed temperature, start-up time,
and the RTL decimator's S2 against the S2 of the bitstream.

Run by signoff after each run of benches/conversion.sp, in the project's root, with
SIGNOFF_DIR, SIGNOFF_TEMP and SIGNOFF_VDDD set. It prints figures as "name = value".
"""

import os
import sys
from pathlib import Path

import numpy as np

from pautherm import reading
from pautherm.waveform import WaveformError, crossings, final_levels, read_table, sample

TABLE = "conversion.txt"
DECIMATOR = "decimator.vcd"
S2_WIDTH = 19
CYCLES = 128
VREF = 1.2              # REFP - REFN, as the fixed map assumes
INPUT_RATIO = 8.0       # Cin / Cref
SETTLE_BAND_C = 0.1
FINAL_WINDOW = 20e-6    # mean of the last 20 us is the final value


class ConversionError(ValueError):
    pass


def conversion_bits(time, clock, reset, bitstream, threshold, cycles=CYCLES):
    """BS at each CLK rising edge of one conversion.

    RST falls just after a CLK rising edge. The comparator decides d[0] at the next
    CLK falling edge, and BS shows it at the CLK rising edge that follows.
    """
    releases = crossings(time, reset, threshold, -1)
    if releases.size == 0:
        raise ConversionError("RST never falls")
    release = releases[0]
    falling = crossings(time, clock, threshold, -1)
    falling = falling[falling > release]
    if falling.size == 0:
        raise ConversionError("CLK never falls after RST falls")
    rising = crossings(time, clock, threshold, +1)
    rising = rising[rising > falling[0]]
    if rising.size < cycles:
        raise ConversionError(f"only {rising.size} CLK rising edges after the first decision, need {cycles}")
    levels = sample(time, bitstream, rising[:cycles])
    return (levels > threshold).astype(int), release


def settle_time(times, values, final, band):
    """First time after which every sample stays within final +- band."""
    times = np.asarray(times)
    outside = np.flatnonzero(np.abs(np.asarray(values) - final) > band)
    if outside.size == 0:
        return times[0]
    if outside[-1] == times.size - 1:
        return times[-1]
    return times[outside[-1] + 1]


def vout_samples(time, clock, vout, threshold):
    """VOUT at the end of every sampling phase.

    The input capacitors meet the core in P1 alone, which ends as CLK falls.
    """
    edges = crossings(time, clock, threshold, -1)
    if edges.size < 4:
        raise ConversionError("fewer than four CLK falling edges")
    return edges, sample(time, vout, edges)


def measure(table, true_temperature, vddd, coefficients=None):
    data = read_table(table, ["clk", "rst", "bs", "vout"])
    time = data["time"]
    threshold = vddd / 2

    bits, release = conversion_bits(time, data["clk"], data["rst"], data["bs"], threshold)
    x = reading.modulator_input(bits)
    reading_c = reading.temperature(x, coefficients)

    edges, vout = vout_samples(time, data["clk"], data["vout"], threshold)
    last = edges > time[-1] - FINAL_WINDOW
    if last.sum() < 2:
        raise ConversionError("the run ends less than 20 us after its first CLK edges")
    final = vout[last].mean()
    final_x = INPUT_RATIO * final / VREF
    band = SETTLE_BAND_C / abs(reading.slope(final_x, coefficients)) * VREF / INPUT_RATIO

    settle = settle_time(edges, vout, final, band)
    return {
        "error_c": reading_c - true_temperature,
        "reading_c": reading_c,
        "modulator_x": x,
        "ones": int(bits.sum()),
        "settle_us": settle * 1e6,
        "release_us": release * 1e6,
        "release_margin_us": (release - settle) * 1e6,
        "vout_final_mv": final * 1e3,
        "counted_s2": reading.weighted_sum(bits),
    }


def decimator_s2(path):
    """The s2 that the decimator holds at the end of the run, from the VCD of its outputs."""
    levels = final_levels(path)
    names = ["d_valid", *(f"d_s2_{bit}" for bit in range(S2_WIDTH))]
    missing = [name for name in names if name not in levels]
    if missing:
        raise ConversionError(f"{path} has no {', '.join(missing)}")
    unknown = [name for name in names if levels[name] not in "01"]
    if unknown:
        raise ConversionError(f"{path}: {', '.join(unknown)} ends neither 0 nor 1")
    if levels["d_valid"] != "1":
        raise ConversionError(f"{path}: the decimator never set valid")
    return sum(int(levels[f"d_s2_{bit}"]) << bit for bit in range(S2_WIDTH))


def environment(name):
    value = os.environ.get(name)
    if value is None:
        raise ConversionError(f"{name} is not set")
    try:
        return float(value)
    except ValueError as error:
        raise ConversionError(f"{name} is not a number: {value!r}") from error


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        folder = Path(argv[0]) if argv else Path(os.environ.get("SIGNOFF_DIR", ""))
        if not str(folder):
            raise ConversionError("SIGNOFF_DIR is not set")
        figures = measure(folder / TABLE, environment("SIGNOFF_TEMP"), environment("SIGNOFF_VDDD"))
        figures["decimator_s2"] = decimator_s2(folder / DECIMATOR)
    except (ConversionError, WaveformError, reading.ReadingError) as error:
        print(f"conversion: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if figures["decimator_s2"] != figures["counted_s2"]:
        print(f"conversion: the decimator's S2 is {figures['decimator_s2']}, the bitstream's {figures['counted_s2']}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
