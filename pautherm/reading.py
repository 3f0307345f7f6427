"""Reading of one incremental conversion: sinc2 weighting and the fixed map."""

import json
from pathlib import Path

import numpy as np

MAP_FILE = Path(__file__).with_name("fixed_map.json")


class ReadingError(ValueError):
    pass


def weighted_sum(bits):
    """S2 = sum over k of (N - k) * d[k], with d[0] the first decision after RST falls."""
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size < 4:
        raise ReadingError(f"need at least 4 decisions, got {bits.size}")
    if not np.isin(bits, (0, 1)).all():
        raise ReadingError("decisions must be 0 or 1")
    count = bits.size
    return int(((count - np.arange(count)) * bits).sum())


def modulator_input(bits):
    """x = S2 / (N (N - 3) / 2).

    The loop feeds the second integrator twice the first DAC gain, so the
    first-order sum of the bits enters S2 once more than the input does, and
    the weight sum N (N + 1) / 2 would read 4/N low.
    """
    count = len(bits)
    return weighted_sum(bits) / (count * (count - 3) / 2)


def load_map(path=MAP_FILE):
    try:
        data = json.loads(Path(path).read_text())
        coefficients = [float(c) for c in data["coefficients"]]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise ReadingError(f"cannot read the fixed map {path}: {error}") from error
    if len(coefficients) != 3:
        raise ReadingError(f"the fixed map {path} must be quadratic")
    return coefficients


def temperature(x, coefficients=None):
    """Untrimmed temperature in C from the modulator input x, by the fixed quadratic map."""
    c0, c1, c2 = load_map() if coefficients is None else coefficients
    return c0 + c1 * x + c2 * x * x


def slope(x, coefficients=None):
    """dT/dx of the fixed map, in C per unit of x."""
    _, c1, c2 = load_map() if coefficients is None else coefficients
    return c1 + 2 * c2 * x
