#!/usr/bin/env python3
"""Jeweltx datasheet plots from the committed records"""

import argparse
import csv
import math
import os
import sys
import textwrap

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

SOURCES = ("transistors", "model")
CORNERS = ("tt", "slow_cold", "slow_hot", "fast_cold", "fast_hot")
RANGES = ("high", "low")
SKEWS = ("late", "early")
COLOURS = {"tt": "black", "slow_cold": "tab:blue", "slow_hot": "tab:purple",
           "fast_cold": "tab:green", "fast_hot": "tab:red"}

# Columns of each record and the kind of each column
RECORDS = {
    "power_vs_code": {"corner": CORNERS, "range": RANGES, "code": int, "pout_dbm": float},
    "power_vs_supply": {"vdd": float, "pout_dbm": float},
    "power_vs_temperature": {"temp": float, "pout_dbm": float},
    "spectrum_tt": {"harmonic": int, "frequency_ghz": float, "level_dbm": float},
    "mismatch_mc": {"corner": CORNERS, "seed": int, "lon": SKEWS, "pout_dbm": float,
                    "hd2_dbm": float, "hd2_dbc": float},
}

# Limits and budgets of the specification and the plan
POUT_LIMIT_DBM = -3.0
POUT_BUDGET_DBM = -2.5
HD2_LIMIT_DBM = -45.0
HD3_STRETCH_DBM = -41.2
F0_GHZ = 2.44
HD2_MISMATCH_LIMIT_DBM = -43.0
HD2_MISMATCH_BUDGET_DBM = -44.0


class RecordError(Exception):
    pass


def read_record(path, columns):
    """Comments by source and typed rows of one record; anything unexpected fails."""
    try:
        with open(path, newline="") as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error.strerror}")
    if not lines or not lines[0].startswith("# "):
        raise RecordError(f"{path}: the first line is not a comment naming its run")

    # Take the comment of each source
    comments = {}
    index = 0
    while index < len(lines) and lines[index].startswith("#"):
        source, colon, text = lines[index][1:].strip().partition(":")
        if not colon or source not in SOURCES or "made by" not in text:
            raise RecordError(f"{path}: comment line {index + 1} does not say "
                              f"'# SOURCE: made by COMMAND'")
        comments[source] = text.strip()
        index += 1

    # Check the header
    header = ["source"] + list(columns)
    table = list(csv.reader(lines[index:]))
    if not table or table[0] != header:
        raise RecordError(f"{path}: header {table[0] if table else None}, expected {header}")

    # Type every cell
    rows = []
    for number, cells in enumerate(table[1:], start=index + 2):
        if len(cells) != len(header):
            raise RecordError(f"{path}: line {number} has {len(cells)} cells, "
                              f"expected {len(header)}")
        if cells[0] not in comments:
            raise RecordError(f"{path}: line {number} has source {cells[0]!r} "
                              f"with no comment naming its run")
        row = {"source": cells[0]}
        for (name, kind), cell in zip(columns.items(), cells[1:]):
            row[name] = typed(cell, kind, path, number, name)
        rows.append(row)
    if not any(row["source"] == "transistors" for row in rows):
        raise RecordError(f"{path}: no transistor rows")
    return comments, rows


def typed(cell, kind, path, number, name):
    if isinstance(kind, tuple):
        if cell not in kind:
            raise RecordError(f"{path}: line {number}: {name} {cell!r} is not one of {kind}")
        return cell
    try:
        value = kind(cell)
    except ValueError:
        raise RecordError(f"{path}: line {number}: {name} {cell!r} is not a number")
    if not math.isfinite(value):
        raise RecordError(f"{path}: line {number}: {name} {cell!r} is not finite")
    return value


def caption(figure, comments, sources):
    """Name the run of every source drawn, below the axes."""
    width = int(figure.get_figwidth() * 18)
    text = "\n".join(textwrap.fill(f"{source}: {comments[source]}", width)
                     for source in SOURCES if source in sources)
    lines = text.count("\n") + 1
    figure.text(0.01, 0.01, text, fontsize=6, va="bottom", ha="left", family="monospace")
    figure.subplots_adjust(bottom=0.13 + 0.028 * lines)


def draw(axes, rows, x, y, colour="black", label=None):
    """Model rows as a line, transistor rows as markers."""
    for source in SOURCES:
        points = sorted((row[x], row[y]) for row in rows if row["source"] == source)
        if not points:
            continue
        xs, ys = zip(*points)
        name = f"{label}, {source}" if label else source
        if source == "model":
            axes.plot(xs, ys, "-", color=colour, linewidth=1.2, label=name)
        else:
            axes.plot(xs, ys, "o", color=colour, markersize=4, label=name)


def save(figure, folder, name):
    path = os.path.join(folder, f"{name}.png")
    figure.savefig(path, dpi=100, metadata={"Software": None})
    plt.close(figure)
    print(f"plot: wrote {path}", file=sys.stderr)


def plot_code(records, folder):
    comments, rows = records["power_vs_code"]
    figure, panels = plt.subplots(1, 2, figsize=(9, 4.8), sharex=True)
    for axes, scope in zip(panels, RANGES):
        for corner in CORNERS:
            chosen = [row for row in rows if row["range"] == scope and row["corner"] == corner]
            draw(axes, chosen, "code", "pout_dbm", COLOURS[corner], corner)
        if scope == "high":
            axes.hlines(POUT_LIMIT_DBM, 13.5, 15.5, color="grey", linestyle="--", linewidth=1)
            axes.text(13.4, POUT_LIMIT_DBM, "limit", fontsize=7, color="grey",
                      ha="right", va="top")
            axes.hlines(POUT_BUDGET_DBM, 13.5, 15.5, color="grey", linestyle=":", linewidth=1)
            axes.text(13.4, POUT_BUDGET_DBM, "budget", fontsize=7, color="grey",
                      ha="right", va="bottom")
        axes.set_title(f"{scope} range")
        axes.set_xlabel("code")
        axes.set_xlim(0, 16)
        axes.set_xticks([0, 4, 8, 12, 15])
        axes.grid(True, linewidth=0.3)
    panels[0].set_ylabel("antenna power (dBm)")
    panels[1].legend(fontsize=6, loc="lower right")
    figure.suptitle("Antenna power against code at the five corners")
    caption(figure, comments, {row["source"] for row in rows})
    save(figure, folder, "power_vs_code")


def plot_condition(records, folder, name, x, label, title):
    comments, rows = records[name]
    figure, axes = plt.subplots(figsize=(6, 4.2))
    draw(axes, rows, x, "pout_dbm")
    axes.set_xlabel(label)
    axes.set_ylabel("antenna power (dBm)")
    axes.set_title(title)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7)
    caption(figure, comments, {row["source"] for row in rows})
    save(figure, folder, name)


def plot_spectrum(records, folder):
    comments, rows = records["spectrum_tt"]
    figure, axes = plt.subplots(figsize=(6, 4.2))
    floor = min(row["level_dbm"] for row in rows) - 10
    for row in rows:
        axes.vlines(row["frequency_ghz"], floor, row["level_dbm"], color="black", linewidth=1)
    draw(axes, rows, "frequency_ghz", "level_dbm")
    for row in rows:
        axes.annotate(f"{row['level_dbm']:.1f}", (row["frequency_ghz"], row["level_dbm"]),
                      textcoords="offset points", xytext=(4, 3), fontsize=7)
    for harmonic, level, name in ((2, HD2_LIMIT_DBM, "HD2 limit"),
                                  (3, HD3_STRETCH_DBM, "HD3 stretch")):
        frequency = harmonic * F0_GHZ
        axes.hlines(level, frequency - 0.6, frequency + 0.6, color="grey", linestyle="--",
                    linewidth=1)
        axes.text(frequency - 0.7, level, name, fontsize=7, color="grey", ha="right",
                  va="center")
    axes.set_ylim(bottom=floor)
    axes.set_xlim(0, max(row["frequency_ghz"] for row in rows) + 1.5)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("level at the antenna (dBm)")
    axes.set_title("Antenna spectrum at tt, high range, code 15")
    axes.grid(True, linewidth=0.3)
    caption(figure, comments, {row["source"] for row in rows})
    save(figure, folder, "spectrum_tt")


def plot_mismatch(records, folder):
    comments, rows = records["mismatch_mc"]
    figure, axes = plt.subplots(figsize=(6, 4.2))
    markers = {"late": ("o", "tab:blue"), "early": ("^", "tab:orange")}
    for source in SOURCES:
        for lon in SKEWS:
            levels = sorted(row["hd2_dbm"] for row in rows
                            if row["source"] == source and row["lon"] == lon)
            if not levels:
                continue
            share = [(index + 0.5) / len(levels) for index in range(len(levels))]
            label = f"{source}, LON 5 ps {lon}, {len(levels)} samples"
            if source == "model":
                axes.step(levels, share, where="mid", color="black", linewidth=1.2, label=label)
            else:
                marker, colour = markers[lon]
                axes.plot(levels, share, marker, color=colour, markersize=4, linestyle="none",
                          label=label)
    axes.axvline(HD2_MISMATCH_LIMIT_DBM, color="grey", linestyle="--", linewidth=0.8,
                 label="limit")
    axes.axvline(HD2_MISMATCH_BUDGET_DBM, color="grey", linestyle=":", linewidth=0.8,
                 label="budget")
    axes.set_xlabel("HD2 at the antenna (dBm)")
    axes.set_ylabel("share of samples at or below")
    axes.set_ylim(0, 1)
    axes.set_title("HD2 over mismatch samples at slow_cold, high range, code 15")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, loc="upper left")
    caption(figure, comments, {row["source"] for row in rows})
    save(figure, folder, "hd2_mismatch")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("records", help="folder of the CSV records")
    parser.add_argument("out", help="folder for the PNG plots")
    args = parser.parse_args(argv)

    # Read every record before drawing any plot
    records = {}
    try:
        for name, columns in RECORDS.items():
            path = os.path.join(args.records, f"{name}.csv")
            print(f"plot: reading {path}", file=sys.stderr)
            records[name] = read_record(path, columns)
    except RecordError as error:
        print(f"plot: error: {error}", file=sys.stderr)
        return 1

    os.makedirs(args.out, exist_ok=True)
    plot_code(records, args.out)
    plot_condition(records, args.out, "power_vs_supply", "vdd", "supply (V)",
                   "Antenna power against supply at tt, 27 C, high range, code 15")
    plot_condition(records, args.out, "power_vs_temperature", "temp", "temperature (C)",
                   "Antenna power against temperature at tt, 1.20 V, high range, code 15")
    plot_spectrum(records, args.out)
    plot_mismatch(records, args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
