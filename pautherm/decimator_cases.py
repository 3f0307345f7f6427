import argparse
import sys
from pathlib import Path

import numpy as np

from pautherm import conversion, loop, reading
from pautherm.waveform import WaveformError, read_table

ROOT = Path(__file__).resolve().parents[1]
TRANSISTOR_BITS = ROOT / "tests" / "cases" / "conversion_tt_bits.txt"
LENGTHS = (128, 1000)       # long_conv = 0 and 1

# The model and edge cases are made afresh at every run of the bench and are not
# committed. Only the transistor-level bitstream is, as tests/cases/conversion_tt_bits.txt.
MODEL_INPUTS = (0.05, 0.2, 0.35, 0.5, 0.65, 0.9)


class CaseError(ValueError):
    pass


def read_bits(path):
    """Decisions from a text file of 0 and 1 characters; lines starting with # are comments."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise CaseError(f"cannot read {path}: {error}") from error
    text = "".join(line.strip() for line in lines if not line.lstrip().startswith("#"))
    if not text or set(text) - {"0", "1"}:
        raise CaseError(f"{path} must hold decisions as 0 and 1 characters")
    bits = np.array([int(character) for character in text])
    if bits.size not in LENGTHS:
        raise CaseError(f"{path} holds {bits.size} decisions, not one of {LENGTHS}")
    return bits


def cases(transistor_bits=TRANSISTOR_BITS):
    """(name, bits) of every conversion that the testbench replays, in order.

    The lengths alternate, so that each start also switches long_conv.
    """
    found = []
    for x in MODEL_INPUTS:
        for length in LENGTHS:
            found.append((f"loop model x = {x}, N = {length}", loop.decisions(x, length)))
    for level, word in ((1, "ones"), (0, "zeros")):
        for length in LENGTHS:
            found.append((f"all {word}, N = {length}", np.full(length, level)))
    found.append(("transistor-level conversion at tt, N = 128", read_bits(transistor_bits)))
    return found


def write_stimulus(path, named_bits):
    """The testbench's input: the case count, then for each case a line
    "long_conv N S2" and its N decisions, one a line."""
    lines = [str(len(named_bits))]
    for name, bits in named_bits:
        if len(bits) not in LENGTHS:
            raise CaseError(f"{name}: {len(bits)} decisions, not one of {LENGTHS}")
        lines.append(f"{LENGTHS.index(len(bits))} {len(bits)} {reading.weighted_sum(bits)}")
        lines.extend(str(int(bit)) for bit in bits)
    Path(path).write_text("\n".join(lines) + "\n")


def extract(table, vddd, run, output):
    """Write the decisions of one conversion table, as pautherm.conversion reads them."""
    data = read_table(table, ["clk", "rst", "bs"])
    bits, _ = conversion.conversion_bits(data["time"], data["clk"], data["rst"], data["bs"], vddd / 2)
    header = [
        f"# Made by {run}.",
        f"# The {bits.size} decisions d[0] to d[{bits.size - 1}] that pautherm.conversion.conversion_bits",
        "# reads from that run's conversion.txt, copied here by python3 -m pautherm.decimator_cases extract.",
        f"# x = {reading.modulator_input(bits):.6g}, {int(bits.sum())} ones.",
    ]
    Path(output).write_text("\n".join(header) + "\n" + "".join(str(bit) for bit in bits) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Bitstream cases and expected S2 for the decimator testbench")
    commands = parser.add_subparsers(dest="command", required=True)
    stimulus = commands.add_parser("stimulus", help="write the testbench's case file")
    stimulus.add_argument("output")
    take = commands.add_parser("extract", help="copy the decisions of a conversion bench run to a case file")
    take.add_argument("table", help="conversion.txt of a run of benches/conversion.sp")
    take.add_argument("--vddd", type=float, required=True, help="VDDD of that run, in V")
    take.add_argument("--run", required=True, help="command, build and netlist of that run")
    take.add_argument("--output", default=str(TRANSISTOR_BITS))
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "stimulus":
            write_stimulus(arguments.output, cases())
        else:
            extract(arguments.table, arguments.vddd, arguments.run, arguments.output)
    except (CaseError, WaveformError, conversion.ConversionError, reading.ReadingError, OSError) as error:
        print(f"decimator_cases: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
