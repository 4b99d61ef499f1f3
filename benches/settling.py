#!/usr/bin/env python3
"""Jeweltx settling after a change of EN or RANGE"""

import argparse
import os
import sys

import numpy as np
from numpy.lib.stride_tricks import sliding_window_view

from harmonics import MeasurementError, dbm, measure, read_raw

SAMPLES_PER_PERIOD = 512
HOPS_PER_PERIOD = 8
HD2_PERIODS = 8


def vector(vectors, node):
    key = node.lower() if node.lower() in vectors else f"v({node.lower()})"
    if key not in vectors:
        raise MeasurementError(f"no vector {node} in the raw file")
    return vectors[key]


def pin_changes(vectors, pins):
    """Each edge of each pin as (name, mid time, start time), in time order.

    The mid time is where the pin crosses half its swing, and the start time
    where it has left its old level by a tenth of the swing.
    """
    time = vectors["time"]
    changes = []
    for pin in pins:
        level = vector(vectors, pin)
        low, high = float(np.min(level)), float(np.max(level))
        if high - low < 0.1:
            raise MeasurementError(f"pin {pin} never changes")
        above = level > low + 0.5 * (high - low)
        for index in np.nonzero(above[1:] != above[:-1])[0]:
            rising = bool(above[index + 1])
            name = f"{pin.lower()}_{'rise' if rising else 'fall'}"
            mid = _crossing(time, level, index, low + 0.5 * (high - low))
            departure = low + (0.1 if rising else 0.9) * (high - low)
            start = _departure(time, level, index, departure, rising)
            changes.append((name, mid, start))
    changes.sort(key=lambda change: change[1])
    names = [change[0] for change in changes]
    if len(set(names)) != len(names):
        raise MeasurementError(f"changes {names} repeat a name")
    return changes


def _crossing(time, level, index, threshold):
    """Time at which the level passes the threshold between two samples."""
    first, second = level[index], level[index + 1]
    if first == second:
        return float(time[index])
    share = (threshold - first) / (second - first)
    return float(time[index] + share * (time[index + 1] - time[index]))


def _departure(time, level, index, threshold, rising):
    """Last sample before the mid crossing that still sits at the old level."""
    old = level[: index + 1] < threshold if rising else level[: index + 1] > threshold
    earlier = np.nonzero(old)[0]
    if len(earlier) == 0:
        raise MeasurementError("a pin edge starts with the run")
    return float(time[earlier[-1]])


def sliding(time, signal, f0):
    """Carrier and HD2 amplitudes in windows that slide by an eighth of a period.

    The carrier comes from one LO period with no taper, stamped at the window's
    centre. HD2 comes from eight LO periods with a Hann taper, so that the
    carrier's own change during a switching event stays out of the second
    harmonic. Over whole periods the taper leaves a steady harmonic's
    amplitude unchanged.
    """
    period = 1.0 / f0
    step = period / SAMPLES_PER_PERIOD
    count = int(np.floor((time[-1] - time[0]) / step)) + 1
    grid = time[0] + np.arange(count) * step
    wave = np.interp(grid, time, signal)
    hop = SAMPLES_PER_PERIOD // HOPS_PER_PERIOD

    def read(periods, harmonic, taper):
        length = periods * SAMPLES_PER_PERIOD
        if count < length:
            raise MeasurementError(f"run is shorter than {periods} LO periods")
        frames = sliding_window_view(wave, length)[::hop]
        phase = 2 * np.pi * harmonic * periods * np.arange(length) / length
        weight = taper(length)
        scale = 2.0 / np.sum(weight)
        real = frames @ (weight * np.cos(phase))
        imaginary = frames @ (weight * np.sin(phase))
        stamps = grid[: len(frames) * hop : hop] + length * step / 2
        return stamps, scale * np.hypot(real, imaginary), length * step / 2

    def rectangular(length):
        return np.ones(length)

    def hann(length):
        return 0.5 - 0.5 * np.cos(2 * np.pi * (np.arange(length) + 0.5) / length)

    carrier = read(1, 1, rectangular)
    hd2 = read(HD2_PERIODS, 2, hann)
    return carrier, hd2


def in_segment(stamps, half_width, start, end):
    """Windows stamped at or after the change that end before the next one."""
    inside = (stamps >= start) & (stamps + half_width <= end)
    if not np.any(inside):
        raise MeasurementError(f"no window fits between {start * 1e9:.3f} and {end * 1e9:.3f} ns")
    return inside


def settled_after(stamps, good, change):
    """Time from the change to the first window from which every window is good.

    A change after which no window leaves the band takes no time.
    """
    if not good[-1]:
        raise MeasurementError(f"the change at {change * 1e9:.3f} ns never settles")
    bad = np.nonzero(~good)[0]
    if len(bad) == 0:
        return 0.0
    return float(stamps[bad[-1] + 1] - change)


def segment(vectors, start, end):
    """The vectors between two times."""
    keep = (vectors["time"] >= start) & (vectors["time"] <= end)
    return {name: values[keep] for name, values in vectors.items()}


def analyse(vectors, pins, node, load, f0, band_db, hd2_limit_dbm, off_changes, off_depth_db,
            periods, tolerance_db):
    """Figures of every change, as (name, value) pairs in time order."""
    time = vectors["time"]
    if np.any(np.diff(time) < 0):
        raise MeasurementError("time does not increase")
    signal = vector(vectors, node)
    changes = pin_changes(vectors, pins)
    unknown = set(off_changes) - {change[0] for change in changes}
    if unknown:
        raise MeasurementError(f"no change named {sorted(unknown)} in the run")
    (carrier_stamps, carrier, carrier_half), (hd2_stamps, hd2, hd2_half) = sliding(time, signal, f0)
    carrier_dbm = np.array([dbm(value, load) for value in carrier])
    hd2_dbm = np.array([dbm(value, load) for value in hd2])

    figures = []
    previous = None
    for index, (name, change, _) in enumerate(changes):
        end = changes[index + 1][2] if index + 1 < len(changes) else time[-1]
        off = name in off_changes

        # Take the final level from the end of the segment, as tx does
        final = measure(segment(vectors, change, end), node, load, f0, 0.0, periods,
                        tolerance_db, leak=off)
        figures.append((f"{name}_at_ns", change * 1e9))
        figures.append((f"{name}_pout_dbm", final["pout"]))
        if not off:
            figures.append((f"{name}_hd2_dbm", final["hd2"]))

        # Time the carrier into its band, or below the on level for a key-off
        inside = in_segment(carrier_stamps, carrier_half, change, end)
        stamps, levels = carrier_stamps[inside], carrier_dbm[inside]
        if off:
            if previous is None:
                raise MeasurementError(f"{name} has no on level before it")
            good = levels <= previous["pout"] - off_depth_db
            figures.append((f"{name}_off_ns", 1e9 * settled_after(stamps, good, change)))
        else:
            good = np.abs(levels - final["pout"]) <= band_db
            figures.append((f"{name}_carrier_ns", 1e9 * settled_after(stamps, good, change)))

        # Time HD2 under its limit and keep its peak
        inside = in_segment(hd2_stamps, hd2_half, change, end)
        stamps, levels = hd2_stamps[inside], hd2_dbm[inside]
        figures.append((f"{name}_hd2_ns", 1e9 * settled_after(stamps, levels < hd2_limit_dbm, change)))
        figures.append((f"{name}_hd2_peak_dbm", float(np.max(levels))))
        previous = final
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("raw", help="raw file, relative to $SIGNOFF_DIR when set")
    parser.add_argument("--pin", action="append", required=True,
                        help="a pin whose every edge is a change (repeatable)")
    parser.add_argument("--off", action="append", default=[], metavar="CHANGE",
                        help="a change after which the carrier is keyed off, such as en_fall")
    parser.add_argument("--node", default="ant", help="antenna node (default ant)")
    parser.add_argument("--load", type=float, default=50.0, help="antenna load in ohm")
    parser.add_argument("--f0", type=float, default=2.44e9, help="LO frequency in Hz")
    parser.add_argument("--band", type=float, default=0.2,
                        help="carrier band around its final value in dB")
    parser.add_argument("--hd2-limit", type=float, default=-45.0, help="HD2 limit in dBm")
    parser.add_argument("--off-depth", type=float, default=40.0,
                        help="depth below the on level that counts as keyed off, in dB")
    parser.add_argument("--periods", type=int, default=8,
                        help="LO periods in each of the two final windows")
    parser.add_argument("--tolerance", type=float, default=0.05,
                        help="largest carrier difference between the final windows in dB")
    args = parser.parse_args(argv)

    folder = os.environ.get("SIGNOFF_DIR", "")
    path = os.path.join(folder, args.raw) if folder and not os.path.isabs(args.raw) else args.raw
    try:
        print(f"settling: reading {path}", file=sys.stderr)
        vectors = read_raw(path)
        figures = analyse(vectors, args.pin, args.node, args.load, args.f0, args.band,
                          args.hd2_limit, args.off, args.off_depth, args.periods, args.tolerance)
    except MeasurementError as error:
        print(f"settling: error: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
