"""Tests of the settling measurement"""

import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "cases"))

import synth_raw  # noqa: E402

OUTPUT = os.path.join(HERE, "cases", "out")
SCRIPT = os.path.join(HERE, "..", "benches", "settling.py")
PERIOD = 1 / synth_raw.F0
VDD = 1.2
EDGE = 37.5e-12


@pytest.fixture(scope="module", autouse=True)
def output_folder():
    os.makedirs(OUTPUT, exist_ok=True)


def run_script(path, *arguments):
    """Run the measurement as the bench does, without $SIGNOFF_DIR."""
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    completed = subprocess.run([sys.executable, SCRIPT, path, *arguments], capture_output=True,
                               text=True, env=environment)
    figures = {}
    for line in completed.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return completed, figures


def pin(time, start, edges):
    """A pin that starts at a level (0 or 1) and toggles at each edge time."""
    level = np.full_like(time, VDD * start)
    value = start
    for edge in edges:
        value = 1 - value
        ramp = np.clip((time - edge + EDGE / 2) / EDGE, 0.0, 1.0)
        level = level + (2 * value - 1) * VDD * ramp
    return level


def steps(time, levels):
    """A level in dBm that holds each (start time, dBm) until the next."""
    out = np.full_like(time, levels[0][1])
    for start, level in levels[1:]:
        out = np.where(time >= start, level, out)
    return out


def wave(time, carrier_dbm, hd2_dbm):
    """A carrier and a second harmonic whose levels in dBm may vary in time."""
    omega = 2 * np.pi * synth_raw.F0
    return (synth_raw.amplitude_for_dbm(carrier_dbm) * np.cos(omega * time)
            + synth_raw.amplitude_for_dbm(hd2_dbm) * np.cos(2 * omega * time + 0.7))


def write_case(name, time, columns):
    path = os.path.join(OUTPUT, name)
    synth_raw.write_raw(path, {"time": time, **columns})
    return path


# Known answers
@pytest.mark.parametrize("direction", ["fall", "rise"])
def test_carrier_step_reads_back(direction):
    time = synth_raw.time_axis(40e-9)
    high, low = 4.0, -16.0
    before, after = (high, low) if direction == "fall" else (low, high)
    carrier = steps(time, [(0, before), (13e-9, after)])
    range_pin = pin(time, 1 if direction == "fall" else 0, [10e-9])
    path = write_case(f"step_{direction}.raw", time,
                      {"v(ant)": wave(time, carrier, carrier - 70), "v(range)": range_pin})
    completed, figures = run_script(path, "--pin", "range")
    assert completed.returncode == 0, completed.stderr
    assert figures[f"range_{direction}_at_ns"] == pytest.approx(10.0, abs=0.001)
    assert figures[f"range_{direction}_pout_dbm"] == pytest.approx(after, abs=0.05)
    assert 3.0 <= figures[f"range_{direction}_carrier_ns"] <= 3.0 + PERIOD * 1e9


def test_hd2_step_reads_back():
    time = synth_raw.time_axis(40e-9)
    hd2 = steps(time, [(0, -40.0), (15e-9, -60.0)])
    en = pin(time, 0, [10e-9])
    path = write_case("hd2_step.raw", time, {"v(ant)": wave(time, 2.0, hd2), "v(en)": en})
    completed, figures = run_script(path, "--pin", "en")
    assert completed.returncode == 0, completed.stderr
    assert figures["en_rise_hd2_dbm"] == pytest.approx(-60.0, abs=0.1)
    assert figures["en_rise_hd2_peak_dbm"] == pytest.approx(-40.0, abs=0.1)
    assert figures["en_rise_hd2_ns"] == pytest.approx(5.0, abs=PERIOD * 1e9)


def test_change_that_stays_in_band_takes_no_time():
    time = synth_raw.time_axis(40e-9)
    range_pin = pin(time, 1, [10e-9])
    path = write_case("in_band.raw", time,
                      {"v(ant)": wave(time, 2.0, -60.0), "v(range)": range_pin})
    completed, figures = run_script(path, "--pin", "range")
    assert completed.returncode == 0, completed.stderr
    assert figures["range_fall_carrier_ns"] == 0.0
    assert figures["range_fall_hd2_ns"] == 0.0
    assert figures["range_fall_hd2_peak_dbm"] == pytest.approx(-60.0, abs=0.1)


def test_key_off_time():
    time = synth_raw.time_axis(36e-9)
    on = 4.0
    decay = np.where(time < 20.5e-9, 1.0, np.exp(-(time - 20.5e-9) / 0.5e-9))
    level = on + 20 * np.log10(np.maximum(decay, 1e-12))
    level = np.where(time < 2e-9, -200.0, level)
    en = pin(time, 0, [2e-9, 20e-9])
    path = write_case("key_off.raw", time, {"v(ant)": wave(time, level, level - 60), "v(en)": en})
    completed, figures = run_script(path, "--pin", "en", "--off", "en_fall")
    assert completed.returncode == 0, completed.stderr
    assert figures["en_rise_pout_dbm"] == pytest.approx(on, abs=0.05)
    expected = 0.5 + 0.5 * np.log(100)
    assert figures["en_fall_off_ns"] == pytest.approx(expected, abs=PERIOD * 1e9)
    assert "en_fall_carrier_ns" not in figures


def test_envelope_does_not_leak_into_hd2():
    time = synth_raw.time_axis(60e-9)
    decay = np.where(time < 10e-9, 1.0, 0.1 + 0.9 * np.exp(-(time - 10e-9) / 3e-9))
    level = 20 * np.log10(decay)
    range_pin = pin(time, 1, [10e-9])
    path = write_case("leak.raw", time,
                      {"v(ant)": wave(time, level, level - 80), "v(range)": range_pin})
    completed, figures = run_script(path, "--pin", "range")
    assert completed.returncode == 0, completed.stderr
    assert figures["range_fall_pout_dbm"] == pytest.approx(-20.0, abs=0.05)
    assert figures["range_fall_hd2_peak_dbm"] < -55.0
    expected = 3e-9 * np.log(0.9 / (10 ** (0.2 / 20) - 1) / 0.1) * 1e9
    assert figures["range_fall_carrier_ns"] == pytest.approx(expected, abs=PERIOD * 1e9)


# Worst pick in both orders
@pytest.mark.parametrize("order", ["large_first", "large_last"])
def test_settling_takes_the_last_excursion(order):
    time = synth_raw.time_axis(40e-9)
    large, small = 3.0, 1.0
    first, second = (large, small) if order == "large_first" else (small, large)
    carrier = steps(time, [(0, 0.0), (12e-9, first), (14e-9, 0.0), (16e-9, second),
                           (17e-9, 0.0)])
    range_pin = pin(time, 1, [10e-9])
    path = write_case(f"excursion_{order}.raw", time,
                      {"v(ant)": wave(time, carrier, -80.0), "v(range)": range_pin})
    completed, figures = run_script(path, "--pin", "range")
    assert completed.returncode == 0, completed.stderr
    assert 7.0 <= figures["range_fall_carrier_ns"] <= 7.0 + PERIOD * 1e9


@pytest.mark.parametrize("order", ["higher_first", "higher_last"])
def test_hd2_peak_is_the_higher_burst(order):
    time = synth_raw.time_axis(40e-9)
    higher, lower = -36.0, -39.0
    first, second = (higher, lower) if order == "higher_first" else (lower, higher)
    hd2 = steps(time, [(0, -70.0), (12e-9, first), (16e-9, -70.0), (19e-9, second),
                       (23e-9, -70.0)])
    range_pin = pin(time, 1, [10e-9])
    path = write_case(f"bursts_{order}.raw", time,
                      {"v(ant)": wave(time, 2.0, hd2), "v(range)": range_pin})
    completed, figures = run_script(path, "--pin", "range")
    assert completed.returncode == 0, completed.stderr
    assert figures["range_fall_hd2_peak_dbm"] == pytest.approx(higher, abs=0.2)
    assert figures["range_fall_hd2_ns"] == pytest.approx(13.0, abs=PERIOD * 1e9)


def test_changes_of_two_pins_take_their_own_segments():
    time = synth_raw.time_axis(60e-9)
    carrier = steps(time, [(0, -200.0), (5e-9, 4.0), (25e-9, -16.0), (45e-9, 4.5)])
    en = pin(time, 0, [4e-9])
    range_pin = pin(time, 1, [24e-9, 44e-9])
    path = write_case("two_pins.raw", time,
                      {"v(ant)": wave(time, carrier, carrier - 70), "v(en)": en,
                       "v(range)": range_pin})
    completed, figures = run_script(path, "--pin", "en", "--pin", "range")
    assert completed.returncode == 0, completed.stderr
    assert figures["en_rise_pout_dbm"] == pytest.approx(4.0, abs=0.05)
    assert figures["range_fall_pout_dbm"] == pytest.approx(-16.0, abs=0.05)
    assert figures["range_rise_pout_dbm"] == pytest.approx(4.5, abs=0.05)
    assert figures["range_rise_at_ns"] == pytest.approx(44.0, abs=0.001)
    for name in ("en_rise", "range_fall", "range_rise"):
        assert 1.0 <= figures[f"{name}_carrier_ns"] <= 1.0 + PERIOD * 1e9


# Inputs that must fail
def plain_case(name, stop=40e-9, edges=(10e-9,)):
    time = synth_raw.time_axis(stop)
    return write_case(name, time, {"v(ant)": wave(time, 2.0, -60.0),
                                   "v(range)": pin(time, 1, list(edges))})


@pytest.mark.parametrize("cut", [200, 100000])
def test_truncated_file_fails(cut):
    path = plain_case("settling_whole.raw")
    with open(path, "rb") as handle:
        data = handle.read()
    truncated = os.path.join(OUTPUT, "settling_truncated.raw")
    with open(truncated, "wb") as handle:
        handle.write(data[: len(data) - cut])
    completed, figures = run_script(truncated, "--pin", "range")
    assert completed.returncode != 0
    assert "promises" in completed.stderr
    assert not figures


@pytest.mark.parametrize("damage", [
    (b"No. Points: ", b"No. Pts: "),
    (b"Flags: real", b"Flags: complex"),
    (b"\t2\tv(range)\tvoltage", b"\tv(range)"),
])
def test_garbled_header_fails(damage):
    path = plain_case("settling_source.raw")
    with open(path, "rb") as handle:
        data = handle.read()
    assert damage[0] in data
    garbled = os.path.join(OUTPUT, "settling_garbled.raw")
    with open(garbled, "wb") as handle:
        handle.write(data.replace(damage[0], damage[1], 1))
    completed, figures = run_script(garbled, "--pin", "range")
    assert completed.returncode != 0
    assert "error" in completed.stderr
    assert not figures


def test_missing_pin_fails():
    completed, figures = run_script(plain_case("settling_pin.raw"), "--pin", "en")
    assert completed.returncode != 0
    assert "no vector en" in completed.stderr
    assert not figures


def test_pin_that_never_changes_fails():
    time = synth_raw.time_axis(40e-9)
    path = write_case("settling_flat.raw", time, {"v(ant)": wave(time, 2.0, -60.0),
                                                  "v(range)": np.full_like(time, VDD)})
    completed, figures = run_script(path, "--pin", "range")
    assert completed.returncode != 0
    assert "never changes" in completed.stderr
    assert not figures


def test_short_segment_fails():
    completed, figures = run_script(plain_case("settling_short.raw", edges=(10e-9, 14e-9)),
                                    "--pin", "range")
    assert completed.returncode != 0
    assert "needs" in completed.stderr
    assert not figures


def test_unsettled_segment_fails():
    time = synth_raw.time_axis(40e-9)
    carrier = np.where(time < 10e-9, 0.0, (time - 10e-9) * 0.05e9)
    path = write_case("settling_drift.raw", time,
                      {"v(ant)": wave(time, carrier, -80.0), "v(range)": pin(time, 1, [10e-9])})
    completed, figures = run_script(path, "--pin", "range")
    assert completed.returncode != 0
    assert "not settled" in completed.stderr
    assert not figures


def test_hd2_above_limit_at_the_end_fails():
    time = synth_raw.time_axis(40e-9)
    path = write_case("settling_hd2_high.raw", time,
                      {"v(ant)": wave(time, 2.0, -40.0), "v(range)": pin(time, 1, [10e-9])})
    completed, figures = run_script(path, "--pin", "range")
    assert completed.returncode != 0
    assert "never settles" in completed.stderr
    assert not figures


@pytest.mark.parametrize("off", ["en_fall", "range_fall"])
def test_key_off_needs_an_on_level_before_it(off):
    completed, figures = run_script(plain_case(f"settling_off_{off}.raw"), "--pin", "range",
                                    "--off", off)
    assert completed.returncode != 0
    assert not figures
