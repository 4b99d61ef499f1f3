"""Tests of the harmonic measurement"""

import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "cases"))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

import harmonics  # noqa: E402
import synth_raw  # noqa: E402

OUTPUT = os.path.join(HERE, "cases", "out")
SCRIPT = os.path.join(HERE, "..", "benches", "harmonics.py")


@pytest.fixture(scope="module", autouse=True)
def output_folder():
    os.makedirs(OUTPUT, exist_ok=True)


def case_path(name):
    return os.path.join(OUTPUT, name)


def run_script(*arguments):
    """Run the measurement as the bench does, without $SIGNOFF_DIR."""
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    completed = subprocess.run([sys.executable, SCRIPT, *arguments], capture_output=True,
                               text=True, env=environment)
    figures = {}
    for line in completed.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return completed, figures


def write_case(name, carrier_dbm, hd2_dbc, hd3_dbc=-80.0, stop=10e-9, binary=True):
    time = synth_raw.time_axis(stop)
    wave = synth_raw.tones(time, carrier_dbm, hd2_dbc, hd3_dbc)
    path = case_path(name)
    synth_raw.write_raw(path, {"time": time, "v(ant)": wave}, binary=binary)
    return path


def write_two_windows(name, first, second, stop=10e-9):
    """Two windows of eight periods with their own (carrier dBm, HD2 dBc)."""
    time = synth_raw.time_axis(stop)
    boundary = stop - 8 / synth_raw.F0
    wave = np.where(time < boundary, synth_raw.tones(time, *first),
                    synth_raw.tones(time, *second))
    path = case_path(name)
    synth_raw.write_raw(path, {"time": time, "v(ant)": wave})
    return path


# Known answers
@pytest.mark.parametrize("hd2_dbc", [-45.0, -60.0])
@pytest.mark.parametrize("binary", [True, False])
def test_known_hd2_reads_back(hd2_dbc, binary):
    path = write_case(f"known_{-hd2_dbc:.0f}_{'binary' if binary else 'ascii'}.raw",
                      1.0, hd2_dbc, hd3_dbc=-30.0, binary=binary)
    completed, figures = run_script(f"high={path}")
    assert completed.returncode == 0, completed.stderr
    assert figures["pout_high_dbm"] == pytest.approx(1.0, abs=0.1)
    assert figures["hd2_high_dbm"] == pytest.approx(1.0 + hd2_dbc, abs=0.1)
    assert figures["hd2_high_dbc"] == pytest.approx(hd2_dbc, abs=0.1)
    assert figures["hd3_high_dbm"] == pytest.approx(1.0 - 30.0, abs=0.1)


def test_ngspice_raw_reads_back():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    deck = os.path.join(HERE, "cases", "two_tone.sp")
    subprocess.run(["ngspice", "-b", deck], cwd=OUTPUT, check=True, capture_output=True)
    completed, figures = run_script(f"tone={case_path('two_tone.raw')}")
    assert completed.returncode == 0, completed.stderr
    assert figures["pout_tone_dbm"] == pytest.approx(0.0, abs=0.1)
    assert figures["hd2_tone_dbc"] == pytest.approx(-45.0, abs=0.1)


def test_difference_and_efficiency():
    time = synth_raw.time_axis(10e-9)
    high = synth_raw.tones(time, 2.0, -60.0)
    low = synth_raw.tones(time, -18.0, -60.0)
    supply = np.full_like(time, 1.2)
    current = np.full_like(time, -5e-3)
    synth_raw.write_raw(case_path("efficiency_high.raw"),
                        {"time": time, "v(ant)": high, "v(ct)": supply, "i(vcentre)": current})
    synth_raw.write_raw(case_path("efficiency_low.raw"), {"time": time, "v(ant)": low})
    completed, figures = run_script(
        f"high={case_path('efficiency_high.raw')}", f"low={case_path('efficiency_low.raw')}",
        "--difference", "range_step_db=high:low", "--efficiency", "high:v(ct):i(vcentre)")
    assert completed.returncode == 0, completed.stderr
    assert figures["range_step_db"] == pytest.approx(20.0, abs=0.05)
    expected = 100 * 1e-3 * 10 ** 0.2 / 6e-3
    assert figures["drain_eff_pct"] == pytest.approx(expected, rel=0.01)


# Worst window in both orders
@pytest.mark.parametrize("order", ["worse_first", "worse_last"])
def test_worse_window_is_reported(order):
    worse, better = (0.0, -50.0), (0.0, -56.0)
    windows = (worse, better) if order == "worse_first" else (better, worse)
    path = write_two_windows(f"windows_{order}.raw", *windows)
    completed, figures = run_script(f"high={path}")
    assert completed.returncode == 0, completed.stderr
    assert figures["hd2_high_dbm"] == pytest.approx(-50.0, abs=0.1)


@pytest.mark.parametrize("order", ["rising", "falling"])
def test_unsettled_run_is_refused(order):
    windows = ((0.0, -60.0), (0.1, -60.0))
    if order == "falling":
        windows = windows[::-1]
    path = write_two_windows(f"unsettled_{order}.raw", *windows)
    completed, figures = run_script(f"high={path}")
    assert completed.returncode != 0
    assert "not settled" in completed.stderr
    assert not figures


# Inputs that must fail
def test_short_run_is_refused():
    path = write_case("short.raw", 0.0, -60.0, stop=8e-9)
    completed, figures = run_script(f"high={path}")
    assert completed.returncode != 0
    assert "settling" in completed.stderr
    assert not figures


@pytest.mark.parametrize("binary", [True, False])
def test_truncated_file_fails(binary):
    whole = write_case(f"whole_{'binary' if binary else 'ascii'}.raw", 0.0, -60.0,
                       binary=binary)
    with open(whole, "rb") as handle:
        data = handle.read()
    path = case_path(f"truncated_{'binary' if binary else 'ascii'}.raw")
    with open(path, "wb") as handle:
        handle.write(data[: len(data) - 200])
    completed, figures = run_script(f"high={path}")
    assert completed.returncode != 0
    assert "promises" in completed.stderr
    assert not figures


@pytest.mark.parametrize("damage", [
    (b"No. Points: ", b"No. Pts: "),
    (b"Flags: real", b"Flags: complex"),
    (b"\t1\tv(ant)\tvoltage", b"\tv(ant)"),
    (b"Variables:\n", b"Variables:\n\x00\xff\n"),
])
def test_garbled_header_fails(damage):
    whole = write_case("header_source.raw", 0.0, -60.0)
    with open(whole, "rb") as handle:
        data = handle.read()
    assert damage[0] in data
    path = case_path("garbled.raw")
    with open(path, "wb") as handle:
        handle.write(data.replace(damage[0], damage[1], 1))
    completed, figures = run_script(f"high={path}")
    assert completed.returncode != 0
    assert "error" in completed.stderr
    assert not figures


def test_missing_file_fails():
    completed, figures = run_script(f"high={case_path('no_such_file.raw')}")
    assert completed.returncode != 0
    assert "cannot read" in completed.stderr
    assert not figures


def test_missing_node_fails():
    path = write_case("other_node.raw", 0.0, -60.0)
    completed, figures = run_script(f"high={path}", "--node", "outp")
    assert completed.returncode != 0
    assert not figures


def test_reader_rejects_trailing_data():
    whole = write_case("trailing_source.raw", 0.0, -60.0)
    with open(whole, "ab") as handle:
        handle.write(b"\x00" * 16)
    with pytest.raises(harmonics.MeasurementError):
        harmonics.read_raw(whole)


@pytest.mark.parametrize("order", ["higher_first", "higher_last"])
def test_leak_run_reports_higher_window(order):
    windows = ((-150.0, -60.0), (-153.0, -60.0))
    if order == "higher_last":
        windows = windows[::-1]
    leak = write_two_windows(f"leak_{order}.raw", *windows)
    high = write_case("leak_reference.raw", 2.0, -60.0)
    completed, figures = run_script(f"high={high}", f"off={leak}", "--leak", "off",
                                    "--difference", "keyed_db=high:off")
    assert completed.returncode == 0, completed.stderr
    assert figures["pout_off_dbm"] == pytest.approx(-150.0, abs=0.1)
    assert figures["keyed_db"] == pytest.approx(152.0, abs=0.1)
    assert "hd2_off_dbm" not in figures


@pytest.mark.parametrize("phase", [-2.0, 0.7])
def test_phasors_keep_phase_at_time_zero(phase):
    # A window that starts 3.3 periods in still reads the phase at t = 0, for f0 and 2f0
    period = 1 / 2.44e9
    time = np.linspace(0, 12 * period, 24001)
    wave = 0.8 * np.cos(2 * np.pi * time / period + phase) + 0.1 * np.cos(4 * np.pi * time / period - phase)
    phasors = harmonics.window_phasors(time, wave, 3.3 * period, period, 4)
    assert phasors[0] == pytest.approx(0.8 * np.exp(1j * phase), abs=1e-4)
    assert phasors[1] == pytest.approx(0.1 * np.exp(-1j * phase), abs=1e-4)
    assert abs(phasors[2]) < 1e-4
