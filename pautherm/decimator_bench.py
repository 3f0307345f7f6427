import os
import resource
import re
import shutil
import subprocess
import sys
from pathlib import Path

from pautherm import decimator_cases, reading

RTL = Path("rtl/sinc2_decimator.sv")
BENCH = Path("tests/decimator/sinc2_decimator_tb.sv")
RESET_TEST = Path("tests/decimator/sinc2_decimator_reset_tb.sv")
FOLDER = Path("build/decimator")    # when signoff does not give SIGNOFF_DIR
FIGURE = re.compile(r"^(\w+) = (\d+)$")
SHOWN = 10


class BenchError(RuntimeError):
    pass


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not on PATH")
    return path


def simulate(name, sources, folder, plusargs=()):
    for source in sources:
        if not source.is_file():
            raise BenchError(f"{source} is missing")
    image = folder / f"{name}.vvp"
    command = [tool("iverilog"), "-g2012", "-Wall", "-o", str(image), *map(str, sources)]
    result = subprocess.run(command, capture_output=True, text=True)
    (folder / f"{name}.compile.log").write_text(" ".join(command) + "\n" + result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{name}: iverilog exited with {result.returncode}:\n{result.stderr.strip()}")
    if result.stderr.strip():
        print(f"{name}: iverilog says:\n{result.stderr.strip()}", file=sys.stderr)

    command = [tool("vvp"), "-n", str(image), *plusargs]
    result = subprocess.run(command, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(" ".join(command) + "\n" + result.stdout + result.stderr)
    if result.returncode != 0:
        output = (result.stdout + result.stderr).strip()
        raise BenchError(f"{name}: vvp exited with {result.returncode}:\n{output}")

    return parse(name, result.stdout)


def parse(name, text):
    """Figures printed as "name = integer", and the bench's mismatch lines; nothing else may appear."""
    figures, mismatches = {}, []
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            if match.group(1) in figures:
                raise BenchError(f"{name} printed {match.group(1)} twice")
            figures[match.group(1)] = int(match.group(2))
        elif line.startswith("mismatch: "):
            mismatches.append(line)
        else:
            raise BenchError(f"{name}: cannot parse the line {line!r}")
    return figures, mismatches


def require(name, figures, names):
    missing = [figure for figure in names if figure not in figures]
    if missing:
        raise BenchError(f"{name} printed no {', '.join(missing)}")


def version():
    result = subprocess.run([tool("iverilog"), "-V"], capture_output=True, text=True)
    lines = result.stdout.splitlines()
    if not lines:
        raise BenchError(f"iverilog -V printed nothing: {result.stderr.strip()}")
    return lines[0]


def run(folder):
    icarus = version()
    tool("vvp")
    folder.mkdir(parents=True, exist_ok=True)
    cases = decimator_cases.cases()
    stimulus = folder / "decimator_cases.txt"
    decimator_cases.write_stimulus(stimulus, cases)

    bench, mismatch_lines = simulate("decimator_tb", [BENCH, RTL], folder, [f"+cases={stimulus}"])
    require("decimator_tb", bench, ["cases", "checks", "mismatches", "unknown_outputs"])
    if bench["cases"] != len(cases) or bench["checks"] == 0:
        raise BenchError(f"decimator_tb ran {bench['cases']} of {len(cases)} cases, {bench['checks']} checks")

    reset, _ = simulate("decimator_reset", [RESET_TEST, RTL], folder)
    require("decimator_reset", reset, ["edges", "unknown_outputs"])
    if reset["edges"] == 0:
        raise BenchError("decimator_reset counted no edges")

    print(f"decimator: {icarus}; {len(cases)} cases, {bench['checks']} checks, "
          f"{bench['unknown_outputs']} unknown outputs in the bench and {reset['unknown_outputs']} "
          f"over {reset['edges']} edges of the reset test; logs in {folder}", file=sys.stderr)
    for line in mismatch_lines[:SHOWN]:
        print(line, file=sys.stderr)

    # Unknown outputs of the bench count too, since only its long cases reach
    # the upper bits of s2 and the count.
    return bench["mismatches"], bench["unknown_outputs"] + reset["unknown_outputs"]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(argv[0]) if argv else Path(os.environ.get("SIGNOFF_DIR") or FOLDER)
    try:
        mismatches, unknown_outputs = run(folder)
    except (BenchError, decimator_cases.CaseError, reading.ReadingError, OSError) as error:
        print(f"decimator: {error}", file=sys.stderr)
        return 1
    print(f"mismatches = {mismatches}")
    print(f"unknown_outputs = {unknown_outputs}")
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"decimator CPU time: {children.ru_utime + children.ru_stime:.1f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
