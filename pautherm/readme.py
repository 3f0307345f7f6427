"""Shared parts of the README table writers: their options and the block they replace."""

import argparse
from pathlib import Path


def replace_block(readme, begin, end, run, rows):
    """Write rows, headed by the run that made them, between the markers begin and end.

    Raises OSError for an unreadable file and ValueError for a missing marker.
    """
    readme = Path(readme)
    text = readme.read_text()
    start, stop = text.index(begin), text.index(end)
    block = [begin, "", f"From `{run}`.", "", *rows, ""]
    readme.write_text(text[:start] + "\n".join(block) + "\n" + text[stop:])


def argument_parser(description):
    """Options shared by the README table writers: a spec folder, the run's name, the README."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("folder", help="the spec folder of a signoff run")
    parser.add_argument("--run", required=True, help="how the run was started, and when")
    parser.add_argument("--readme", default="README.md")
    return parser
