"""Tables written by ngspice's wrdata, and edges and samples taken from them."""

from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    pass


def read_table(path, names):
    """Columns of a wrdata table written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise WaveformError(f"cannot read {path}: {error}") from error
    if not lines:
        raise WaveformError(f"{path} is empty")
    header = lines[0].split()
    missing = [name for name in names if name not in header]
    if missing:
        raise WaveformError(f"{path} has no column {', '.join(missing)} (header: {' '.join(header)})")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise WaveformError(f"{path}:{number}: expected {len(header)} numbers, got {len(fields)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise WaveformError(f"{path}:{number}: {error}") from error
    if len(rows) < 2:
        raise WaveformError(f"{path} holds fewer than two rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path} holds a value that is not finite")
    if np.any(np.diff(data[:, header.index(header[0])]) < 0):
        raise WaveformError(f"{path}: the scale {header[0]} is not monotonic")
    return {name: data[:, header.index(name)] for name in [header[0], *names]}


def crossings(time, signal, threshold, direction):
    """Times at which signal crosses threshold, rising (+1) or falling (-1), interpolated."""
    above = signal > threshold
    if direction > 0:
        index = np.flatnonzero(~above[:-1] & above[1:])
    elif direction < 0:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    else:
        raise ValueError("direction must be +1 or -1")
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def sample(time, signal, at):
    return np.interp(at, time, signal)


def final_levels(path):
    """The last level of each one-bit signal in a VCD file, as ngspice's eprvcd writes it: '0', '1', 'x' or 'z'."""
    path = Path(path)
    try:
        words = path.read_text().split()
    except OSError as error:
        raise WaveformError(f"cannot read {path}: {error}") from error
    names, levels, position = {}, {}, 0

    while position < len(words) and words[position] != "$enddefinitions":
        if words[position] == "$var":
            declaration = words[position + 1:position + 6]
            if len(declaration) < 5 or declaration[4] != "$end":
                raise WaveformError(f"{path}: a $var declaration is cut short")
            if declaration[1] != "1":
                raise WaveformError(f"{path}: {declaration[3]} is {declaration[1]} bits wide, not one")
            names[declaration[2]] = declaration[3]
            position += 6
        else:
            position += 1
    if position == len(words):
        raise WaveformError(f"{path} has no $enddefinitions")

    for word in words[position + 2:]:
        if word in ("$dumpvars", "$end") or word.startswith("#"):
            continue
        level, code = word[0].lower(), word[1:]
        if level not in "01xz" or code not in names:
            raise WaveformError(f"{path}: cannot read the value change {word!r}")
        levels[names[code]] = level
    return levels
