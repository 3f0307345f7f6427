"""Fit the fixed quadratic map from x to temperature, and freeze it in fixed_map.json.

The map is fitted once to the VOUT table of the typical corner's linearity run
(benches/linearity.sp writes linearity_vout.txt) and is then used unchanged for
every die and corner.
"""

import argparse
import json
import sys
from pathlib import Path

import numpy as np

from pautherm.reading import MAP_FILE

VREF = 1.2
INPUT_RATIO = 8.0


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_vout(path):
    """Temperature (C) and VOUT (V), as ngspice's wrdata writes them, with or without a header."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error}") from error
    rows = []
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if number == 1 and fields and not _is_number(fields[0]):
            continue
        try:
            rows.append([float(fields[0]), float(fields[1])])
        except (IndexError, ValueError) as error:
            raise ValueError(f"{path}:{number}: expected temperature and VOUT") from error
    if len(rows) < 5:
        raise ValueError(f"{path} holds fewer than five points")
    table = np.array(rows)
    table = table[np.argsort(table[:, 0])]
    return table[:, 0], table[:, 1]


def fit(temperature, vout):
    x = INPUT_RATIO * vout / VREF
    c2, c1, c0 = np.polyfit(x, temperature, 2)
    residual = temperature - (c0 + c1 * x + c2 * x * x)
    return [c0, c1, c2], float(np.abs(residual).max())


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", help="linearity_vout.txt of a typical-corner linearity run")
    parser.add_argument("--run", required=True, help="name of the run that made the table")
    parser.add_argument("--output", default=str(MAP_FILE))
    arguments = parser.parse_args(argv)
    try:
        temperature, vout = read_vout(arguments.table)
    except ValueError as error:
        print(f"fit_map: {error}", file=sys.stderr)
        return 1
    coefficients, worst = fit(temperature, vout)
    record = {
        "generated_by": "python3 -m pautherm.fit_map (do not edit by hand)",
        "source": arguments.run,
        "vref_v": VREF,
        "input_ratio": INPUT_RATIO,
        "coefficients": coefficients,
        "worst_fit_residual_c": worst,
    }
    Path(arguments.output).write_text(json.dumps(record, indent=2) + "\n")
    print(f"fixed map: T = {coefficients[0]:.5g} + {coefficients[1]:.5g} x + {coefficients[2]:.5g} x^2, worst residual {worst:.3g} C")
    return 0


if __name__ == "__main__":
    sys.exit(main())
