"""Tests of the antenna spectrum"""

import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "cases"))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

import harmonics  # noqa: E402
import spectrum  # noqa: E402
import synth_raw  # noqa: E402

OUTPUT = os.path.join(HERE, "cases", "out")
SCRIPT = os.path.join(HERE, "..", "benches", "spectrum.py")

# Carrier in dBm, then harmonics 2 to 5 in dBc, all distinct so that a swap shows
LEVELS = (1.0, -45.0, -30.0, -52.0, -38.0)


@pytest.fixture(scope="module", autouse=True)
def output_folder():
    os.makedirs(OUTPUT, exist_ok=True)


def wave(time, levels):
    """A carrier and its harmonics, each with its own phase."""
    carrier = synth_raw.amplitude_for_dbm(levels[0])
    total = carrier * np.cos(2 * np.pi * synth_raw.F0 * time)
    for harmonic, dbc in enumerate(levels[1:], start=2):
        total += carrier * 10 ** (dbc / 20) * np.cos(
            2 * np.pi * harmonic * synth_raw.F0 * time + 0.4 * harmonic)
    return total


def write_case(name, first, second=None, stop=10e-9):
    """One set of levels, or a second set in the last window of eight periods."""
    time = synth_raw.time_axis(stop)
    signal = wave(time, first)
    if second is not None:
        boundary = stop - 8 / synth_raw.F0
        signal = np.where(time < boundary, signal, wave(time, second))
    path = os.path.join(OUTPUT, name)
    synth_raw.write_raw(path, {"time": time, "v(ant)": signal})
    return path


def run_script(*arguments):
    completed = subprocess.run([sys.executable, SCRIPT, *arguments], capture_output=True,
                               text=True)
    figures = {}
    for line in completed.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return completed, figures


def levels_of(path, count=5):
    vectors = harmonics.read_raw(path)
    return spectrum.measure(vectors, "ant", 50.0, synth_raw.F0, 3e-9, 8, 0.05, count)


# Known answers
def test_known_spectrum_reads_back():
    path = write_case("spectrum_known.raw", LEVELS)
    completed, figures = run_script(path)
    assert completed.returncode == 0, completed.stderr
    assert figures["harmonic1_dbm"] == pytest.approx(LEVELS[0], abs=0.1)
    for harmonic, dbc in enumerate(LEVELS[1:], start=2):
        assert figures[f"harmonic{harmonic}_dbm"] == pytest.approx(LEVELS[0] + dbc, abs=0.1)


def test_first_three_match_the_harmonic_measurement():
    path = write_case("spectrum_agree.raw", LEVELS)
    vectors = harmonics.read_raw(path)
    settled = harmonics.measure(vectors, "ant", 50.0, synth_raw.F0, 3e-9, 8, 0.05)
    levels = levels_of(path)
    assert levels[0] == pytest.approx(settled["pout"], abs=1e-9)
    assert levels[1] == pytest.approx(settled["hd2"], abs=1e-9)
    assert levels[2] == pytest.approx(settled["hd3"], abs=1e-9)


# Worse window in both orders
@pytest.mark.parametrize("order", ["worse_first", "worse_last"])
def test_worse_window_is_reported(order):
    worse = (0.0, -45.0, -30.0, -40.0, -38.0)
    better = (0.0, -51.0, -36.0, -46.0, -44.0)
    windows = (worse, better) if order == "worse_first" else (better, worse)
    levels = levels_of(write_case(f"spectrum_{order}.raw", *windows))
    assert levels[1:] == pytest.approx([-45.0, -30.0, -40.0, -38.0], abs=0.1)


@pytest.mark.parametrize("order", ["lower_first", "lower_last"])
def test_lower_carrier_is_reported(order):
    lower = (0.0, -50.0, -40.0, -60.0, -60.0)
    higher = (0.04, -50.0, -40.0, -60.0, -60.0)
    windows = (lower, higher) if order == "lower_first" else (higher, lower)
    levels = levels_of(write_case(f"spectrum_carrier_{order}.raw", *windows))
    assert levels[0] == pytest.approx(0.0, abs=0.01)


# Inputs that must fail
def test_unsettled_run_is_refused():
    path = write_case("spectrum_unsettled.raw", (0.0,) + LEVELS[1:], (0.2,) + LEVELS[1:])
    completed, figures = run_script(path)
    assert completed.returncode != 0
    assert "not settled" in completed.stderr
    assert not figures


def test_missing_file_fails():
    completed, figures = run_script(os.path.join(OUTPUT, "no_such_spectrum.raw"))
    assert completed.returncode != 0
    assert "cannot read" in completed.stderr
    assert not figures


def test_truncated_file_fails():
    whole = write_case("spectrum_whole.raw", LEVELS)
    with open(whole, "rb") as handle:
        data = handle.read()
    path = os.path.join(OUTPUT, "spectrum_truncated.raw")
    with open(path, "wb") as handle:
        handle.write(data[:-100])
    completed, figures = run_script(path)
    assert completed.returncode != 0
    assert "promises" in completed.stderr
    assert not figures


def test_too_many_harmonics_fail():
    path = write_case("spectrum_count.raw", LEVELS)
    completed, figures = run_script(path, "--count", "400")
    assert completed.returncode != 0
    assert not figures
