"""Record the CPU time of every ngspice run while a signoff run goes on.

    python3 -m pautherm.cpu_watch build/cpu_seconds.csv

ngspice's `rusage all` reports elapsed time only, which grows with the machine's load.
This polls /proc once a second, keeps the largest user plus system time seen for each
ngspice process, and writes one row for each deck path, summed over the processes that
ran it. The file is written every minute and when SIGTERM or SIGINT stops the watch, and
the total is printed then. A run's last second of CPU before it exits can be missed.
"""

import argparse
import os
import signal
import sys
import time
from pathlib import Path

TICK = os.sysconf("SC_CLK_TCK")


def stat_seconds(text, tick=TICK):
    """User plus system CPU seconds from the text of /proc/PID/stat."""
    close = text.rfind(")")
    if close < 0:
        raise ValueError("stat has no command field")
    fields = text[close + 1:].split()
    if len(fields) < 13:
        raise ValueError("stat is cut short")
    try:
        return (int(fields[11]) + int(fields[12])) / tick
    except ValueError as error:
        raise ValueError(f"stat times are not numbers: {error}") from error


def deck_of(cmdline):
    """The deck path that an ngspice command line runs, or None."""
    arguments = [part.decode(errors="replace") for part in cmdline.split(b"\0") if part]
    decks = [argument for argument in arguments if argument.endswith(".sp")]
    return decks[-1] if decks else None


def poll(proc, seen, tick=TICK):
    """Update seen[(pid, deck)] with the CPU seconds of every ngspice process in proc."""
    for entry in Path(proc).iterdir():
        if not entry.name.isdigit():
            continue
        try:
            if (entry / "comm").read_text().strip() != "ngspice":
                continue
            deck = deck_of((entry / "cmdline").read_bytes())
            seconds = stat_seconds((entry / "stat").read_text(), tick)
        except (OSError, ValueError):
            continue
        if deck is None:
            continue
        key = (entry.name, deck)
        seen[key] = max(seen.get(key, 0.0), seconds)


def totals(seen):
    """Deck path to CPU seconds, summed over the processes that ran it."""
    decks = {}
    for (_, deck), seconds in seen.items():
        decks[deck] = decks.get(deck, 0.0) + seconds
    return decks


def write(path, decks):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    scratch = path.with_suffix(".tmp")
    lines = ["deck,cpu_seconds"] + [f"{deck},{seconds:.2f}" for deck, seconds in sorted(decks.items())]
    scratch.write_text("\n".join(lines) + "\n")
    scratch.replace(path)


def read(path):
    """Deck path to CPU seconds, from a file that write() made."""
    lines = Path(path).read_text().splitlines()
    if not lines or lines[0] != "deck,cpu_seconds":
        raise ValueError(f"{path} is not a CPU table")
    decks = {}
    for number, line in enumerate(lines[1:], start=2):
        deck, _, seconds = line.rpartition(",")
        try:
            decks[deck] = float(seconds)
        except ValueError as error:
            raise ValueError(f"{path}, line {number}: {line!r}") from error
        if not deck:
            raise ValueError(f"{path}, line {number}: {line!r}")
    return decks


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("out", help="CSV file to write")
    parser.add_argument("--proc", default="/proc")
    arguments = parser.parse_args(argv)

    seen = {}
    stopping = []
    signal.signal(signal.SIGTERM, lambda *_: stopping.append(1))
    signal.signal(signal.SIGINT, lambda *_: stopping.append(1))
    last_write = time.monotonic()
    while not stopping:
        poll(arguments.proc, seen)
        if time.monotonic() - last_write > 60:
            write(arguments.out, totals(seen))
            last_write = time.monotonic()
        time.sleep(1)

    decks = totals(seen)
    write(arguments.out, decks)
    print(f"ngspice CPU: {len(decks)} decks, {sum(decks.values()) / 60:.1f} min")
    return 0


if __name__ == "__main__":
    sys.exit(main())
