#!/usr/bin/env python3
"""Jeweltx record of a bench's figures at each corner"""

import argparse
import math
import os
import re
import sys

FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class RecordError(Exception):
    pass


def read_figures(path):
    """Every 'name = number' line of a log, in order."""
    try:
        with open(path, encoding="utf-8", errors="replace") as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error.strerror}")
    figures = {}
    for line in lines:
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            continue
        if not math.isfinite(value):
            raise RecordError(f"{path}: {name} is {text}")
        if name in figures and figures[name] != value:
            raise RecordError(f"{path}: {name} is printed as {figures[name]} and as {value}")
        figures[name] = value
    return figures


def corner_figures(folder, bench, corner, post):
    """The figures of one corner's deck and, with post, of its post script."""
    run = os.path.join(folder, "spec", bench, corner)
    figures = read_figures(os.path.join(run, "run.log"))
    if post:
        printed = read_figures(os.path.join(run, "post.log"))
        if not printed:
            raise RecordError(f"{corner}: no figure in the post script's log")
        for name, value in printed.items():
            if name in figures and figures[name] != value:
                raise RecordError(f"{corner}: {name} differs between the deck and its post script")
            figures[name] = value
    if not figures:
        raise RecordError(f"{corner}: no figure in {run}")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="the --out folder of a signoff sim run")
    parser.add_argument("bench", help="the bench's name")
    parser.add_argument("output", help="the CSV file to write")
    parser.add_argument("--corner", action="append", required=True,
                        help="a corner, in the order of the columns (repeatable)")
    parser.add_argument("--post", action="store_true",
                        help="the bench has a post script, whose log must exist")
    parser.add_argument("--title", required=True, help="the first line, after '# '")
    args = parser.parse_args(argv)

    try:
        # Read every corner and hold them to one set of figures
        columns = {}
        for corner in args.corner:
            print(f"record: reading {args.bench} at {corner}", file=sys.stderr)
            columns[corner] = corner_figures(args.folder, args.bench, corner, args.post)
        names = list(columns[args.corner[0]])
        for corner in args.corner[1:]:
            missing = set(names) ^ set(columns[corner])
            if missing:
                raise RecordError(f"{corner} and {args.corner[0]} differ in {sorted(missing)}")
    except RecordError as error:
        print(f"record: error: {error}", file=sys.stderr)
        return 1

    # Write one row a figure
    with open(args.output, "w", encoding="utf-8") as handle:
        handle.write(f"# {args.title}\n")
        handle.write(",".join(["figure", *args.corner]) + "\n")
        for name in names:
            values = [f"{columns[corner][name]:.6g}" for corner in args.corner]
            handle.write(",".join([name, *values]) + "\n")
    print(f"record: wrote {len(names)} figures to {args.output}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
