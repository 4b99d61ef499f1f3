#!/usr/bin/env python3
"""Jeweltx antenna spectrum, carrier and harmonics"""

import argparse
import sys

import numpy as np

import harmonics
from harmonics import MeasurementError


def window_levels(time, signal, start, period, periods, count, samples_per_period=512):
    """Amplitudes at f0 to count times f0, on the grid of harmonics.window_amplitudes."""
    if not 1 <= count < samples_per_period // 2:
        raise MeasurementError(f"{count} harmonics do not fit {samples_per_period} samples a period")
    points = periods * samples_per_period
    grid = start + np.arange(points) * (period / samples_per_period)
    wave = np.interp(grid, time, signal)
    spectrum = np.fft.rfft(wave) * 2.0 / points
    return np.abs(spectrum[periods * np.arange(1, count + 1)])


def measure(vectors, node, load, f0, settle, periods, tolerance_db, count):
    """Carrier and harmonics in dBm, each from the worse of the last two windows.

    The carrier takes the lower window and each harmonic the higher one, the
    rule of harmonics.measure, which also checks settling and places the windows.
    """
    settled = harmonics.measure(vectors, node, load, f0, settle, periods, tolerance_db)
    key = node.lower() if node.lower() in vectors else f"v({node.lower()})"
    period = 1.0 / f0
    windows = [window_levels(vectors["time"], vectors[key],
                             settled["window_start"] + index * periods * period,
                             period, periods, count) for index in range(2)]
    levels = []
    for harmonic in range(1, count + 1):
        both = [harmonics.dbm(window[harmonic - 1], load) for window in windows]
        levels.append(min(both) if harmonic == 1 else max(both))
    return levels


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("raw", help="raw file of a transient with the antenna node")
    parser.add_argument("--count", type=int, default=5, help="harmonics, carrier included")
    harmonics.window_options(parser)
    args = parser.parse_args(argv)
    try:
        print(f"spectrum: reading {args.raw}", file=sys.stderr)
        vectors = harmonics.read_raw(args.raw)
        levels = measure(vectors, args.node, args.load, args.f0, args.settle, args.periods,
                         args.tolerance, args.count)
    except MeasurementError as error:
        print(f"spectrum: error: {error}", file=sys.stderr)
        return 1
    for harmonic, level in enumerate(levels, start=1):
        print(f"harmonic{harmonic}_dbm = {level:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
