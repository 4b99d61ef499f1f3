#!/usr/bin/env python3
"""Jeweltx datasheet records from signoff run folders"""

import argparse
import csv
import glob
import math
import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

import harmonics  # noqa: E402
import spectrum  # noqa: E402

SOURCE = "transistors"
FIGURE = re.compile(r"^([A-Za-z_]\w*)\s*=\s*(\S+)")
SAMPLE = re.compile(r"^(\w+?)_sample_(\d+)$")
CODES = (4, 8, 12)
HARMONICS = 5
F0 = 2.44e9

# Columns of each record, after the source
COLUMNS = {
    "codes": ["corner", "range", "code", "pout_dbm"],
    "spectrum": ["harmonic", "frequency_ghz", "level_dbm"],
    "supply": ["vdd", "pout_dbm"],
    "temperature": ["temp", "pout_dbm"],
    "buffer": ["corner", "seed", "skew_rise_ps", "skew_fall_ps", "skew_edge_ps", "skew_ps",
               "skew0_ps", "unit_spread_ps", "duty_p_pct", "duty_n_pct", "duty_difference_pct"],
    "stage": ["corner", "seed", "half_p_ma", "half_n_ma", "imbalance_pct"],
    "mc": ["corner", "seed", "lon", "pout_dbm", "hd2_dbm", "hd2_dbc"],
}

# Runs of the mc deck, each with the sign of the pins' skew that it takes
MC_RUNS = (("late", "high"), ("early", "lon_early"))


class RecordError(Exception):
    pass


def read_figures(path):
    """Return {name: [values]} of every 'name = number' line of a log."""
    try:
        with open(path, errors="replace") as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error.strerror}")
    figures = {}
    for line in lines:
        match = FIGURE.match(line)
        if match:
            figures.setdefault(match.group(1).lower(), []).append(match.group(2))
    return figures


def figure(figures, name, path):
    """The one finite value printed under a name."""
    values = figures.get(name, [])
    if len(values) != 1:
        raise RecordError(f"{path}: {name} printed {len(values)} times, expected once")
    try:
        value = float(values[0])
    except ValueError:
        raise RecordError(f"{path}: {name} = {values[0]!r} is not a number")
    if not math.isfinite(value):
        raise RecordError(f"{path}: {name} = {values[0]} is not finite")
    return value


def read_lines(path):
    try:
        with open(path) as handle:
            return handle.read().splitlines()
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error.strerror}")


def read_deck(folder):
    """Supply, temperature, seed and mismatch of a run from its run.sp."""
    path = os.path.join(folder, "run.sp")
    lines = read_lines(path)
    deck = {"mismatch": False, "seed": None, "vdd": None, "temp": None}
    for line in lines:
        fields = line.split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if keyword == ".lib" and len(fields) == 3 and fields[2].lower().endswith("_mismatch"):
            deck["mismatch"] = True
        elif keyword == ".option":
            for field in fields[1:]:
                if field.lower().startswith("seed="):
                    deck["seed"] = int(field.split("=", 1)[1])
        elif keyword == ".temp" and len(fields) == 2 and deck["temp"] is None:
            deck["temp"] = float(fields[1])
        elif keyword == ".param" and len(fields) == 2 and fields[1].lower().startswith("vdd="):
            if deck["vdd"] is None:
                deck["vdd"] = float(fields[1].split("=", 1)[1])
    if deck["vdd"] is None or deck["temp"] is None:
        raise RecordError(f"{path}: no .param vdd or .temp line")
    return deck


def read_netlist(folder):
    """Which cells of a run are extracted and which are schematics, from cells.spice."""
    path = os.path.join(folder, "cells.spice")
    lines = read_lines(path)
    extracted = {}
    cells = []
    for line in lines:
        match = re.match(r"^\*\s*(\w+), extracted by (.+)$", line)
        if match:
            extracted[match.group(1)] = match.group(2).strip()
        match = re.match(r"^\.subckt\s+(\w+)", line, re.IGNORECASE)
        if match:
            cells.append(match.group(1))
    if not cells:
        raise RecordError(f"{path}: no subcircuit")
    merged = [cell for cell in cells if extracted.get(cell) == "the project"]
    other = [cell for cell in cells if cell in extracted and cell not in merged]
    schematic = [cell for cell in cells if cell not in extracted]
    parts = []
    if merged:
        parts.append(f"{joined(merged)} extracted with merged fingers")
    for cell in other:
        parts.append(f"{cell} extracted by {extracted[cell]}")
    if schematic:
        parts.append(f"{joined(schematic)} schematic")
    return ", ".join(parts)


def joined(names):
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


class Runs:
    """The run folders of one signoff sim output folder."""

    def __init__(self, out):
        self.out = out
        self.netlists = set()

    def folder(self, bench, where):
        folder = os.path.join(self.out, "spec", bench, where)
        if not os.path.isdir(folder):
            raise RecordError(f"no run folder {folder}")
        self.netlists.add(read_netlist(folder))
        return folder

    def figures(self, folder, log):
        return read_figures(os.path.join(folder, log))

    def samples(self, bench, count):
        """Sample folders 1 to count of one corner, each checked against its deck."""
        pattern = os.path.join(self.out, "spec", bench, "*_sample_*")
        found = {}
        for folder in glob.glob(pattern):
            match = SAMPLE.match(os.path.basename(folder))
            if not match:
                raise RecordError(f"unexpected run folder {folder}")
            found[int(match.group(2))] = (match.group(1), folder)
        if sorted(found) != list(range(1, count + 1)):
            raise RecordError(f"{self.out}: {bench} has samples {sorted(found)[:5]}... "
                              f"({len(found)} in all), expected 1 to {count}")
        corners = {corner for corner, _ in found.values()}
        if len(corners) != 1:
            raise RecordError(f"{self.out}: {bench} samples span corners {sorted(corners)}")
        for seed in sorted(found):
            corner, folder = found[seed]
            deck = read_deck(folder)
            if not deck["mismatch"] or deck["seed"] != seed:
                raise RecordError(f"{folder}: deck has seed {deck['seed']} and "
                                  f"mismatch {deck['mismatch']}, expected a mismatch seed {seed}")
            self.folder(bench, os.path.basename(folder))
            yield corner, seed, folder

    def netlist(self):
        if len(self.netlists) != 1:
            raise RecordError(f"{self.out}: runs differ in their netlists: {sorted(self.netlists)}")
        return next(iter(self.netlists))


def nominal(runs, bench, where):
    folder = runs.folder(bench, where)
    if read_deck(folder)["mismatch"]:
        raise RecordError(f"{folder}: a mismatch run where a nominal one was expected")
    return folder


def collect_codes(runs, args):
    rows = []
    for corner in args.corners.split(","):
        print(f"collect: codes at {corner}", file=sys.stderr)
        tx = nominal(runs, "tx", corner)
        codes = nominal(runs, "codes", corner)
        tx_figures = runs.figures(tx, "post.log")
        code_figures = runs.figures(codes, "post.log")
        path = os.path.join(codes, "post.log")
        for scope in ("high", "low"):
            for code in CODES:
                value = figure(code_figures, f"pout_{scope}_code{code}_dbm", path)
                rows.append([corner, scope, code, value])
            path_tx = os.path.join(tx, "post.log")
            if scope == "high":
                rows.append([corner, scope, 14, figure(tx_figures, "pout_code14_dbm", path_tx)])
            rows.append([corner, scope, 15, figure(tx_figures, f"pout_{scope}_dbm", path_tx)])
    return rows


def collect_spectrum(runs, args):
    folder = nominal(runs, "tx", "tt")
    print(f"collect: spectrum of {folder}/high.raw", file=sys.stderr)
    vectors = harmonics.read_raw(os.path.join(folder, "high.raw"))
    levels = spectrum.measure(vectors, "ant", 50.0, F0, 3e-9, 8, 0.05, HARMONICS)

    # Hold the spectrum to the figures that the bench printed from the same file
    printed = runs.figures(folder, "post.log")
    path = os.path.join(folder, "post.log")
    for index, name in enumerate(("pout_high_dbm", "hd2_high_dbm", "hd3_high_dbm")):
        value = figure(printed, name, path)
        if abs(levels[index] - value) > 0.002:
            raise RecordError(f"harmonic {index + 1} reads {levels[index]:.3f} dBm, "
                              f"the bench printed {name} = {value}")
    return [[harmonic, harmonic * F0 / 1e9, level]
            for harmonic, level in enumerate(levels, start=1)]


def collect_sweep(runs, args, name, fixed_name, fixed_value):
    points = [float(value) for value in args.points.split(",")]
    pattern = os.path.join(runs.out, "spec", "point", "*")
    rows = []
    for folder in sorted(glob.glob(pattern)):
        deck = read_deck(folder)
        if deck["mismatch"]:
            raise RecordError(f"{folder}: a mismatch run in a sweep")
        if abs(deck[fixed_name] - fixed_value) > 1e-9:
            raise RecordError(f"{folder}: {fixed_name} {deck[fixed_name]}, expected {fixed_value}")
        print(f"collect: {name} {deck[name]:g}", file=sys.stderr)
        runs.folder("point", os.path.basename(folder))
        value = figure(runs.figures(folder, "post.log"), "pout_high_dbm",
                       os.path.join(folder, "post.log"))
        rows.append([deck[name], value])
    rows.sort()
    found = [row[0] for row in rows]
    if len(found) != len(points) or any(abs(a - b) > 1e-9 for a, b in zip(found, sorted(points))):
        raise RecordError(f"{runs.out}: {name} points {found}, expected {sorted(points)}")
    return rows


def collect_samples(runs, args, bench, log, names):
    rows = []
    for corner, seed, folder in runs.samples(bench, args.samples):
        print(f"collect: {bench} {corner} seed {seed}", file=sys.stderr)
        figures = runs.figures(folder, log)
        path = os.path.join(folder, log)
        rows.append([corner, seed] + [figure(figures, name, path) for name in names])
    return rows


def collect_mc(runs, args):
    """A row for each sample and each sign of the pins' skew, LON late first."""
    figures = [f"{name}_{run}_{unit}" for _, run in MC_RUNS
               for name, unit in (("pout", "dbm"), ("hd2", "dbm"), ("hd2", "dbc"))]
    count = len(figures) // len(MC_RUNS)
    rows = []
    for corner, seed, *values in collect_samples(runs, args, "mc", "post.log", figures):
        for index, (lon, _) in enumerate(MC_RUNS):
            rows.append([corner, seed, lon] + values[index * count:(index + 1) * count])
    return rows


def collect(kind, runs, args):
    if kind == "codes":
        return collect_codes(runs, args)
    if kind == "spectrum":
        return collect_spectrum(runs, args)
    if kind == "supply":
        return collect_sweep(runs, args, "vdd", "temp", 27.0)
    if kind == "temperature":
        return collect_sweep(runs, args, "temp", "vdd", 1.20)
    if kind == "buffer":
        return collect_samples(runs, args, "buffer", "run.log", COLUMNS["buffer"][2:])
    if kind == "stage":
        return collect_samples(runs, args, "balance", "run.log", COLUMNS["stage"][2:])
    if kind == "mc":
        return collect_mc(runs, args)
    raise RecordError(f"unknown record {kind}")


def kept_lines(path, header):
    """Comment lines and rows of other sources from an earlier version of the record."""
    if not os.path.exists(path):
        return [], []
    with open(path, newline="") as handle:
        lines = handle.read().splitlines()
    comments = [line for line in lines if line.startswith("#")
                and not line.startswith(f"# {SOURCE}:")]
    table = [line for line in lines if line and not line.startswith("#")]
    if not table or table[0].split(",") != header:
        raise RecordError(f"{path}: its columns differ from {header}; move it away first")
    rows = [row for row in csv.reader(table[1:]) if row and row[0] != SOURCE]
    return comments, rows


def text(value):
    return f"{value:.6g}" if isinstance(value, float) else str(value)


def write_record(path, header, comment, rows, kept_comments, kept_rows):
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    with open(path, "w", newline="") as handle:
        handle.write(comment + "\n")
        for line in kept_comments:
            handle.write(line + "\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(header)
        for row in rows:
            writer.writerow([SOURCE] + [text(value) for value in row])
        writer.writerows(kept_rows)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("kind", choices=sorted(COLUMNS))
    parser.add_argument("out", help="the --out folder of the signoff sim run")
    parser.add_argument("csv", help="record to write")
    parser.add_argument("--command", required=True, help="the signoff sim command of the run")
    parser.add_argument("--corners", default="tt,slow_cold,slow_hot,fast_cold,fast_hot")
    parser.add_argument("--points", help="the swept values, with commas between them")
    parser.add_argument("--samples", type=int, help="mismatch samples expected")
    args = parser.parse_args(argv)
    if args.kind in ("supply", "temperature") and not args.points:
        parser.error(f"{args.kind} needs --points")
    if args.kind in ("buffer", "stage", "mc") and not args.samples:
        parser.error(f"{args.kind} needs --samples")

    header = ["source"] + COLUMNS[args.kind]
    try:
        runs = Runs(args.out)
        rows = collect(args.kind, runs, args)
        if not rows:
            raise RecordError(f"{args.out}: no runs")
        comment = (f"# {SOURCE}: made by {args.command}, then tools/collect_records.py "
                   f"{args.kind}; {runs.netlist()}")
        kept_comments, kept_rows = kept_lines(args.csv, header)
        write_record(args.csv, header, comment, rows, kept_comments, kept_rows)
    except (RecordError, harmonics.MeasurementError) as error:
        print(f"collect: error: {error}", file=sys.stderr)
        return 1
    print(f"collect: wrote {len(rows)} rows to {args.csv}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
