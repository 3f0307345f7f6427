"""Untrimmed reading error at 27 C from a linearity run, through the fixed map.

Run as the linearity bench's post script: it reads linearity_vout.txt from the
run folder ($SIGNOFF_DIR, or the folder given) and prints untrimmed_error_27c_c.
Under mismatch the spread of this figure is the offset before trim.
"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from pautherm import reading
from pautherm.fit_map import INPUT_RATIO, VREF, read_vout

TRIM_FREE_POINT_C = 27.0


def untrimmed_error(temperature, vout, coefficients=None):
    """Fixed-map reading minus true temperature at 27 C, VOUT interpolated between sweep points."""
    if not temperature[0] <= TRIM_FREE_POINT_C <= temperature[-1]:
        raise ValueError("the sweep does not span 27 C")
    vout_27 = float(np.interp(TRIM_FREE_POINT_C, temperature, vout))
    x = INPUT_RATIO * vout_27 / VREF
    return reading.temperature(x, coefficients) - TRIM_FREE_POINT_C


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    arguments = parser.parse_args(argv)
    if not arguments.folder:
        print("offset: no run folder (give one or set SIGNOFF_DIR)", file=sys.stderr)
        return 1
    try:
        temperature, vout = read_vout(Path(arguments.folder) / "linearity_vout.txt")
        error = untrimmed_error(temperature, vout)
    except (ValueError, reading.ReadingError) as error:
        print(f"offset: {error}", file=sys.stderr)
        return 1
    print(f"untrimmed_error_27c_c = {error:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
