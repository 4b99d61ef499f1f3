#!/usr/bin/env python3
"""Jeweltx harmonic measurement"""

import argparse
import math
import os
import sys

import numpy as np


class MeasurementError(Exception):
    pass


def read_raw(path):
    """Return {name: array} for the one real plot of an ngspice raw file."""
    try:
        with open(path, "rb") as handle:
            data = handle.read()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror}")

    # Parse the text header
    header = {}
    names = []
    position = 0
    body_format = None
    while body_format is None:
        end = data.find(b"\n", position)
        if end < 0:
            raise MeasurementError(f"{path}: header ends before its data")
        line = data[position:end].decode("ascii", "replace").rstrip("\r")
        position = end + 1
        if line in ("Binary:", "Values:"):
            body_format = line[:-1].lower()
        elif line == "Variables:":
            count = _header_int(header, "No. Variables", path)
            for _ in range(count):
                end = data.find(b"\n", position)
                if end < 0:
                    raise MeasurementError(f"{path}: variable list is cut off")
                fields = data[position:end].decode("ascii", "replace").split()
                position = end + 1
                if len(fields) < 3 or not fields[0].isdigit():
                    raise MeasurementError(f"{path}: unreadable variable line {fields}")
                names.append(fields[1].lower())
        elif ":" in line:
            key, value = line.split(":", 1)
            header[key.strip()] = value.strip()
        elif line.strip():
            raise MeasurementError(f"{path}: unreadable header line {line!r}")

    # Check the header against itself
    if header.get("Flags", "").lower() != "real":
        raise MeasurementError(f"{path}: flags {header.get('Flags')!r}, expected real")
    count = _header_int(header, "No. Variables", path)
    points = _header_int(header, "No. Points", path)
    if len(names) != count or count < 2 or names[0] != "time":
        raise MeasurementError(f"{path}: variables {names} do not match the header")
    if points < 2:
        raise MeasurementError(f"{path}: only {points} points")

    # Read exactly the points that the header promises
    if body_format == "binary":
        expected = points * count * 8
        if len(data) - position != expected:
            raise MeasurementError(
                f"{path}: {len(data) - position} bytes of data, header promises {expected}")
        values = np.frombuffer(data, dtype="<f8", count=points * count, offset=position)
    else:
        tokens = data[position:].split()
        expected = points * (count + 1)
        if len(tokens) != expected:
            raise MeasurementError(
                f"{path}: {len(tokens)} numbers of data, header promises {expected}")
        try:
            table = np.array(tokens, dtype=float).reshape(points, count + 1)
        except ValueError:
            raise MeasurementError(f"{path}: data holds a token that is not a number")
        if not np.array_equal(table[:, 0], np.arange(points)):
            raise MeasurementError(f"{path}: point indices are out of order")
        values = table[:, 1:].ravel()
    values = values.reshape(points, count)
    if not np.all(np.isfinite(values)):
        raise MeasurementError(f"{path}: data holds a value that is not finite")
    return {name: values[:, index] for index, name in enumerate(names)}


def _header_int(header, key, path):
    try:
        return int(header[key])
    except (KeyError, ValueError):
        raise MeasurementError(f"{path}: header has no readable {key!r}")


def window_phasors(time, signal, start, period, periods, samples_per_period=512):
    """Phasors at f0, 2f0 and 3f0 over an integer number of periods.

    Each phasor X stands for Re{X exp(j n w t)}, with its phase taken at t = 0.
    """
    count = periods * samples_per_period
    grid = start + np.arange(count) * (period / samples_per_period)
    wave = np.interp(grid, time, signal)
    spectrum = np.fft.rfft(wave) * 2.0 / count
    harmonics = np.arange(1, 4)
    return spectrum[harmonics * periods] * np.exp(-2j * np.pi * harmonics * start / period)


def window_amplitudes(time, signal, start, period, periods, samples_per_period=512):
    """Amplitudes at f0, 2f0 and 3f0 over an integer number of periods."""
    return np.abs(window_phasors(time, signal, start, period, periods, samples_per_period))


def dbm(amplitude, load):
    power = amplitude ** 2 / (2.0 * load)
    return 10.0 * math.log10(power / 1e-3) if power > 0 else -math.inf


def measure(vectors, node, load, f0, settle, periods, tolerance_db, leak=False):
    """Carrier, HD2 and HD3 in dBm from the worse of the last two windows.

    A leak run (the carrier with the driver disabled) reports the higher
    carrier of its two windows and is not held to the settling tolerance,
    because a carrier near the numerical floor never repeats to 0.05 dB.
    """
    key = node.lower() if node.lower() in vectors else f"v({node.lower()})"
    if key not in vectors:
        raise MeasurementError(f"no vector {node} in the raw file")
    time = vectors["time"]
    if np.any(np.diff(time) < 0):
        raise MeasurementError("time does not increase")
    period = 1.0 / f0
    span = 2 * periods * period
    first = time[-1] - span
    if first < time[0] + settle - 1e-15:
        raise MeasurementError(
            f"run covers {(time[-1] - time[0]) * 1e9:.3f} ns, needs {settle * 1e9:.3f} ns "
            f"of settling and two windows of {periods} periods")

    # Take both windows and compare their carriers
    windows = [window_amplitudes(time, vectors[key], first + index * periods * period,
                                 period, periods) for index in range(2)]
    carriers = [dbm(window[0], load) for window in windows]
    if leak:
        return {"pout": max(carriers), "window_start": first, "window_end": time[-1]}
    if abs(carriers[0] - carriers[1]) > tolerance_db:
        raise MeasurementError(
            f"not settled: carrier {carriers[0]:.3f} dBm then {carriers[1]:.3f} dBm")

    # Report the worse window of each figure
    harmonics = [[dbm(window[k], load) for window in windows] for k in (1, 2)]
    return {"pout": min(carriers), "hd2": max(harmonics[0]), "hd3": max(harmonics[1]),
            "window_start": first, "window_end": time[-1]}


def mean_power(vectors, node, current, start, end):
    """Mean power into a supply source between two times."""
    for name in (node, current):
        if name not in vectors:
            raise MeasurementError(f"no vector {name} in the raw file")
    time = vectors["time"]
    grid = np.linspace(start, end, 8192)
    power = -np.interp(grid, time, vectors[node]) * np.interp(grid, time, vectors[current])
    return float(np.mean(power))


def window_options(parser):
    """The antenna node, load and windows, shared by every reader of the antenna's raw file."""
    parser.add_argument("--node", default="ant", help="antenna node (default ant)")
    parser.add_argument("--load", type=float, default=50.0, help="antenna load in ohm")
    parser.add_argument("--f0", type=float, default=2.44e9, help="LO frequency in Hz")
    parser.add_argument("--settle", type=float, default=3e-9, help="settling time in s")
    parser.add_argument("--periods", type=int, default=8, help="LO periods a window")
    parser.add_argument("--tolerance", type=float, default=0.05,
                        help="largest carrier difference between windows in dB")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="+", metavar="RUN=FILE",
                        help="a run's name and its raw file, relative to $SIGNOFF_DIR when set")
    window_options(parser)
    parser.add_argument("--leak", action="append", default=[], metavar="RUN",
                        help="a run whose carrier is leakage with the driver disabled")
    parser.add_argument("--difference", action="append", default=[], metavar="NAME=RUN:RUN",
                        help="print a carrier ratio in dB")
    parser.add_argument("--efficiency", metavar="RUN:NODE:CURRENT",
                        help="print drain_eff_pct from a supply node and its source current")
    args = parser.parse_args(argv)

    folder = os.environ.get("SIGNOFF_DIR", "")
    results = {}
    vectors = {}
    try:
        # Measure every run
        for item in args.runs:
            name, separator, path = item.partition("=")
            if not separator or not name or not path:
                raise MeasurementError(f"run {item!r} is not NAME=FILE")
            path = os.path.join(folder, path) if folder and not os.path.isabs(path) else path
            print(f"harmonics: reading {path}", file=sys.stderr)
            vectors[name] = read_raw(path)
            results[name] = measure(vectors[name], args.node, args.load, args.f0,
                                    args.settle, args.periods, args.tolerance,
                                    leak=name in args.leak)
            result = results[name]
            print(f"pout_{name}_dbm = {result['pout']:.3f}")
            if name in args.leak:
                continue
            print(f"hd2_{name}_dbm = {result['hd2']:.3f}")
            print(f"hd3_{name}_dbm = {result['hd3']:.3f}")
            print(f"hd2_{name}_dbc = {result['hd2'] - result['pout']:.3f}")

        # Form the carrier ratios
        for item in args.difference:
            name, separator, pair = item.partition("=")
            upper, colon, lower = pair.partition(":")
            if not separator or not colon or upper not in results or lower not in results:
                raise MeasurementError(f"difference {item!r} does not name two runs")
            print(f"{name} = {results[upper]['pout'] - results[lower]['pout']:.3f}")

        # Relate antenna power to the stage's supply
        if args.efficiency:
            fields = args.efficiency.split(":")
            if len(fields) != 3 or fields[0] not in results:
                raise MeasurementError(f"efficiency {args.efficiency!r} is not RUN:NODE:CURRENT")
            run, node, current = fields
            result = results[run]
            supply = mean_power(vectors[run], node.lower(), current.lower(),
                                result["window_start"], result["window_end"])
            if supply <= 0:
                raise MeasurementError(f"supply power {supply} W is not positive")
            antenna = 1e-3 * 10 ** (result["pout"] / 10)
            print(f"drain_eff_pct = {100 * antenna / supply:.3f}")
    except MeasurementError as error:
        print(f"harmonics: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
