"""Tests of the inductor estimate"""

import math
import os
import re
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "tools"))

import inductor_estimate  # noqa: E402

SCRIPT = os.path.join(HERE, "..", "tools", "inductor_estimate.py")
INDUCTORS = os.path.join(HERE, "..", "ip", "trap_inductors.sp")
F0 = 2.44e9


def run(*args, env=None):
    return subprocess.run([sys.executable, SCRIPT, *args], capture_output=True, text=True, env=env)


def test_current_sheet_matches_a_hand_value():
    # Octagon of 2 turns from 100 to 150 um: d_avg = 125 um, fill = 50/250 = 0.2.
    # mu0 n^2 d_avg c1/2 = 4 pi 1e-7 * 4 * 125e-6 * 1.07/2 = 3.3615e-10 H
    # ln(2.29/0.2) + 0.19 * 0.2^2 = 2.4380 + 0.0076 = 2.4456, so L = 0.8221 nH.
    # Twice the turns' factor, or the diameters swapped in the fill, land far off.
    assert inductor_estimate.current_sheet(2, 100, 150) == pytest.approx(0.8221e-9, rel=2e-3)


def test_current_sheet_scales_as_the_square_of_the_turns():
    one = inductor_estimate.current_sheet(1, 100, 150)
    assert inductor_estimate.current_sheet(2, 100, 150) == pytest.approx(4 * one, rel=1e-12)


# The split into Rs and Rp is first order in 1/Q: Q 10 reads 9.986 at f0, and Q 5 would read 4.97.
@pytest.mark.parametrize("quality", [10, 30])
@pytest.mark.parametrize("inductance", [0.5e-9, 1e-9, 2e-9])
def test_loss_resistances_give_the_quality_at_f0_and_3f0(inductance, quality):
    series, parallel = inductor_estimate.loss_resistances(inductance, F0, quality)
    reactance = 2 * math.pi * F0 * inductance
    assert series == pytest.approx(0.75 / quality * reactance)
    assert parallel == pytest.approx(4 * quality * reactance)
    for frequency in (F0, 3 * F0):
        assert inductor_estimate.quality_factor(inductance, series, parallel, frequency) == \
            pytest.approx(quality, rel=5e-3)


def test_quality_of_a_series_resistance_alone():
    # Rp far above the reactance leaves Q = w L / Rs: 2 pi 2.44e9 * 1e-9 / 1.5334 = 10.
    assert inductor_estimate.quality_factor(1e-9, 1.5331, 1e15, F0) == pytest.approx(10, rel=1e-3)


def test_substrate_capacitance_from_area_and_perimeter():
    # 1000 um^2 and 400 um of TopMetal2: 3233 + 12470 aF
    # 100 um^2 and 40 um of TopMetal1: 564.9 + 1495.32 aF
    areas = {"TopMetal2": (1000.0, 400.0), "TopMetal1": (100.0, 40.0)}
    assert inductor_estimate.substrate_capacitance(areas) == pytest.approx(17.76322e-15, rel=1e-9)


@pytest.mark.parametrize("turns, width, inner", [(2, 8, 113.8), (1, 10, 185.6), (2, 5, 80)])
def test_drawn_spiral_has_the_expected_outer_diameter(turns, width, inner):
    measured = inductor_estimate.draw(turns, width, 2.1, inner)
    spiral = measured["TopMetal2"][2]
    # The kit adds 10 nm of grid to the pitch of each further turn
    expected = inductor_estimate.outer_diameter(turns, width, 2.1, inner)
    assert spiral.width() == pytest.approx(expected, abs=0.05)
    assert expected == pytest.approx(inner + 2 * turns * width + 2 * (turns - 1) * 2.1)
    # The footprint holds the spiral, and the spiral has metal
    assert measured["IND"][2].width() > spiral.width()
    assert measured["TopMetal2"][0] > 0 and measured["TopMetal2"][1] > 0


def test_netlist_inductors_are_the_estimates():
    text = open(INDUCTORS).read()
    pattern = (r"\* \w[\w ]*, ([\d.]+) nH each, (\d+) turns? of ([\d.]+) um.*?\n(?:\*.*\n)*"
               r"X\w+ .* spiral l=(\S+)n rs=(\S+) rp=(\S+) csub=(\S+)f")
    found = re.findall(pattern, text)
    assert len(found) == 2
    for target, turns, width, inductance, series, parallel, substrate in found:
        result = inductor_estimate.estimate(float(target) * 1e-9, int(turns), float(width), 2.1, F0, 10.0)
        assert result["inductance_nh"] == pytest.approx(float(inductance), rel=2e-3)
        assert result["series_ohm"] == pytest.approx(float(series), rel=5e-3)
        assert result["parallel_ohm"] == pytest.approx(float(parallel), rel=5e-3)
        assert result["substrate_ff"] == pytest.approx(float(substrate), rel=5e-3)


@pytest.mark.parametrize("turns, inner, outer", [(0, 100, 150), (2, 150, 100), (2, 0, 100), (2, 100, 100)])
def test_no_spiral_fails(turns, inner, outer):
    with pytest.raises(inductor_estimate.EstimateError, match="no spiral"):
        inductor_estimate.current_sheet(turns, inner, outer)


def test_no_spiral_fails_from_the_command_line():
    completed = run("--inductance", "1", "--turns", "0", "--width", "8")
    assert completed.returncode == 1
    assert "no spiral" in completed.stderr


def test_unknown_layer_fails():
    with pytest.raises(inductor_estimate.EstimateError, match="Metal9"):
        inductor_estimate.substrate_capacitance({"TopMetal2": (10.0, 10.0), "Metal9": (10.0, 10.0)})


@pytest.mark.parametrize("target", [100e-9, 0.001e-9, -1e-9])
def test_target_out_of_range_fails(target):
    with pytest.raises(inductor_estimate.EstimateError, match="outside"):
        inductor_estimate.solve_inner(target, 1, 10, 2.1)


def test_target_out_of_range_fails_from_the_command_line():
    completed = run("--inductance", "100", "--turns", "1", "--width", "10")
    assert completed.returncode == 1
    assert "lies outside" in completed.stderr


def test_missing_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(inductor_estimate.EstimateError, match="PDK_ROOT"):
        inductor_estimate.draw(2, 8, 2.1, 113.8)


def test_missing_pdk_root_fails_from_the_command_line():
    env = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    completed = run("--inductance", "1", "--turns", "2", "--width", "8", env=env)
    assert completed.returncode == 1
    assert "PDK_ROOT is not set" in completed.stderr
    assert completed.stdout == ""


def test_unequal_lists_fail():
    completed = run("--inductance", "1", "--inductance", "0.5", "--turns", "2", "--width", "8")
    assert completed.returncode == 2
    assert "once for each inductor" in completed.stderr
