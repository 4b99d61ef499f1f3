"""Jeweltx figure model and its parameter extraction"""

import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import model  # noqa: E402

CASES = ROOT / "tests/cases"
sys.path.insert(0, str(CASES))
import synth_raw  # noqa: E402

BENCHES_BALANCE = ROOT / "benches/stage_balance.sp"

# Hand-worked card: groups of 0.5, 1, 2 and 4 mA, a = 0.6, Za = 100 Ohm, Zd = 75 Ohm,
# 0.5 mS of conductance at code 15, 10 ps of skew and 2% of imbalance, halves of equal
# on-time, one half's third harmonic at -12 dBc and the load's rejection at 3f0 of 40 and 30 dB
CARD = {
    "current0": 0.5e-3, "current1": 1e-3, "current2": 2e-3, "current3": 4e-3,
    "supply_nominal": 1.2, "temp_nominal": 27, "vcas_nominal": 0.6,
    "vcas_supply_slope": 0.2, "vcas_temp_slope": -0.1e-3, "rtop_temp_coefficient": 1e-3,
    "fundamental_ratio": 0.6,
    "antenna_high_real": 100, "antenna_high_imag": 0, "drain_high_real": 75, "drain_high_imag": 0,
    "antenna_low_real": 0, "antenna_low_imag": -10, "drain_low_real": 20, "drain_low_imag": 0,
    "conductance": 0.5e-3, "branch_hd2": -20, "branch_hd2_phase": 0, "rejection_high": 13, "rejection_low": 4,
    "skew": 10e-12, "imbalance": 0.02, "on_time_difference": 0,
    "branch_hd3": -12, "rejection3_high": 40, "rejection3_low": 30,
}


def run_model(tmp_path, pins, supply=1.2, temp=27, changes=None):
    """Run the compiled model by .op from a zero start and return POUT and HD2."""
    point = run_point(tmp_path, pins, supply, temp, changes)
    return point["pout"], point["hd2"]


def run_point(tmp_path, pins, supply=1.2, temp=27, changes=None):
    """Run the compiled model by .op from a zero start and return POUT, HD2 and HD3."""
    osdi = ROOT / "build/model/jeweltx.osdi"
    if not osdi.is_file():
        pytest.fail(f"{osdi} is missing; run make model")
    card = " ".join(f"{key}={value}" for key, value in dict(CARD, **(changes or {})).items())
    deck = f"""Model at one point
.model card jeweltx {card}
.temp {temp}
Vsupply vdd 0 {supply}
Ven en 0 {pins['en'] * supply}
Vrange range 0 {pins['range'] * supply}
Vcode0 code0 0 {pins['code'] >> 0 & 1 and supply}
Vcode1 code1 0 {pins['code'] >> 1 & 1 and supply}
Vcode2 code2 0 {pins['code'] >> 2 & 1 and supply}
Vcode3 code3 0 {pins['code'] >> 3 & 1 and supply}
Nmodel vdd 0 en range code0 code1 code2 code3 pout hd2 hd3 card
.control
pre_osdi {osdi}
op
print v(pout) v(hd2) v(hd3)
.endc
.end
"""
    (tmp_path / "point.sp").write_text(deck)
    print(f"test_model: running the model at {pins}, {supply} V, {temp} C")
    result = subprocess.run(["ngspice", "-b", "point.sp"], cwd=tmp_path, capture_output=True, text=True)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    values = dict(re.findall(r"v\((pout|hd2|hd3)\)\s*=\s*(\S+)", output))
    assert set(values) == {"pout", "hd2", "hd3"}, output
    return {key: float(value) for key, value in values.items()}


def test_code15_high_range(tmp_path):
    # I = 7.5 mA, I1 = 4.5 mA, |1 + g Zd| = 1.0375, V = 0.43373 V, P = 1.8813 mW
    pout, hd2 = run_model(tmp_path, {"en": 1, "range": 1, "code": 15})
    assert pout == pytest.approx(2.7445, abs=0.001)
    # 2 w skew = 0.30662 rad, |1 - 1.02 exp(-j 0.30662)|^2 / 4 = 0.023886, -16.218 dB
    assert hd2 == pytest.approx(2.7445 - 20 - 13 - 16.218, abs=0.002)


def test_code15_low_range(tmp_path):
    # Za = -j10 Ohm, Zd = 20 Ohm: V = 4.5 mA * 10 / 1.01 = 0.044554 V, P = 19.849 uW
    pout, _ = run_model(tmp_path, {"en": 1, "range": 0, "code": 15})
    assert pout == pytest.approx(-17.0225, abs=0.001)


def test_code0_reads_floor(tmp_path):
    # No group on: the power floor of 1e-21 W, -180 dBm, and no NaN
    pout, hd2 = run_model(tmp_path, {"en": 1, "range": 1, "code": 0})
    assert pout == pytest.approx(-180.0, abs=1e-6)
    assert math.isfinite(hd2)


def test_enable_low_reads_floor(tmp_path):
    pout, hd2 = run_model(tmp_path, {"en": 0, "range": 1, "code": 15})
    assert pout == pytest.approx(-180.0, abs=1e-6)
    assert math.isfinite(hd2)


def test_code4_scales_with_its_group(tmp_path):
    # Group 2 alone, 2 mA: g = 0.5 mS * 2/7.5, I1 = 1.2 mA, |1 + g Zd| = 1.01, P = 0.14116 mW
    pout, _ = run_model(tmp_path, {"en": 1, "range": 1, "code": 4})
    assert pout == pytest.approx(-8.5026, abs=0.001)


def test_supply_scales_the_current(tmp_path):
    # 1.32 V: VCAS = 0.624 V, scale = 0.696 / 0.6 = 1.16, 1.2892 dB above 1.2 V
    pout, _ = run_model(tmp_path, {"en": 1, "range": 1, "code": 15}, supply=1.32)
    assert pout == pytest.approx(2.7445 + 1.2892, abs=0.002)


def test_temperature_scales_the_current(tmp_path):
    # 77 C: VCAS = 0.595 V, scale = 0.605 / 0.6 / 1.05 = 0.96032, -0.3517 dB
    pout, _ = run_model(tmp_path, {"en": 1, "range": 1, "code": 15}, temp=77)
    assert pout == pytest.approx(2.7445 - 0.3517, abs=0.002)


def test_hd3_code15_high_range(tmp_path):
    # The carrier of test_code15_high_range, -12 dBc from one half, 40 dB of rejection at 3f0
    point = run_point(tmp_path, {"en": 1, "range": 1, "code": 15})
    assert point["pout"] == pytest.approx(2.7445, abs=0.001)
    assert point["hd3"] == pytest.approx(2.7445 - 12 - 40, abs=0.002)


def test_hd3_code15_low_range(tmp_path):
    # The low range's carrier of test_code15_low_range and its own rejection, 30 dB
    point = run_point(tmp_path, {"en": 1, "range": 0, "code": 15})
    assert point["hd3"] == pytest.approx(-17.0225 - 12 - 30, abs=0.002)


@pytest.mark.parametrize("pins", [{"en": 1, "range": 1, "code": 0}, {"en": 0, "range": 1, "code": 15}])
def test_harmonics_from_zero_start_read_the_floor(tmp_path, pins):
    # No current: the carrier at the -180 dBm floor, and the harmonics at fixed offsets from it
    point = run_point(tmp_path, pins)
    assert point["pout"] == pytest.approx(-180.0, abs=1e-6)
    assert point["hd3"] == pytest.approx(-180.0 - 12 - 40, abs=1e-6)
    assert point["hd2"] == pytest.approx(-180.0 - 20 - 13 - 16.2184, abs=0.001)


def test_hd2_from_skew_alone(tmp_path):
    # 10 ps, no imbalance: |1 - exp(-j 0.30662)|^2 / 4 = sin^2(0.15331) = 0.023320, -16.323 dB
    point = run_point(tmp_path, {"en": 1, "range": 1, "code": 15}, changes={"imbalance": 0})
    assert point["hd2"] == pytest.approx(2.7445 - 20 - 13 - 16.3227, abs=0.002)


def test_hd2_from_imbalance_alone(tmp_path):
    # 2%, no skew: 0.02^2 / 4 = 1e-4, -40 dB
    point = run_point(tmp_path, {"en": 1, "range": 1, "code": 15}, changes={"skew": 0})
    assert point["hd2"] == pytest.approx(2.7445 - 20 - 13 - 40, abs=0.002)


def test_hd2_of_balanced_halves_reads_its_floor(tmp_path):
    # No skew and no imbalance: the sum is zero and its logarithm takes the floor, -180 dB
    point = run_point(tmp_path, {"en": 1, "range": 1, "code": 15}, changes={"skew": 0, "imbalance": 0})
    assert point["hd2"] == pytest.approx(2.7445 - 20 - 13 - 180, abs=0.002)
    assert point["hd3"] == pytest.approx(2.7445 - 12 - 40, abs=0.002)


def test_hd2_from_on_time_alone(tmp_path):
    # 2 ps longer P half: D = 2 ps * 2.44 GHz = 0.00488, (pi / 2) D = 0.0076655 of the carrier, -42.309 dBc,
    # whatever one half's own second harmonic and its phase
    for phase in (0, 1.0):
        point = run_point(tmp_path, {"en": 1, "range": 1, "code": 15},
                          changes={"skew": 0, "imbalance": 0, "on_time_difference": 2e-12, "branch_hd2_phase": phase})
        assert point["hd2"] == pytest.approx(2.7445 - 13 - 42.3092, abs=0.002)
    point = run_point(tmp_path, {"en": 1, "range": 1, "code": 15},
                      changes={"skew": 0, "imbalance": 0, "on_time_difference": 2e-12, "branch_hd2": -30})
    assert point["hd2"] == pytest.approx(2.7445 - 13 - 42.3092, abs=0.002)


def test_hd2_on_time_partly_cancels_skew(tmp_path):
    # With K = 1 the sum is |j sin(w skew) - m exp(-j phi) cos(w skew)|^2, m = pi D / 2c = 0.076655.
    # At phi = -90 degrees: 0.152710 - 0.075756 = 0.076954, -22.275 dB, under the skew's -16.323 dB
    # alone. At +90 degrees the two add: 0.228466, -12.824 dB.
    changes = {"imbalance": 0, "on_time_difference": 2e-12}
    point = run_point(tmp_path, {"en": 1, "range": 1, "code": 15},
                      changes=dict(changes, branch_hd2_phase=-math.pi / 2))
    assert point["hd2"] == pytest.approx(2.7445 - 20 - 13 - 22.2754, abs=0.002)
    point = run_point(tmp_path, {"en": 1, "range": 1, "code": 15},
                      changes=dict(changes, branch_hd2_phase=math.pi / 2))
    assert point["hd2"] == pytest.approx(2.7445 - 20 - 13 - 12.8236, abs=0.002)


def test_hd2_on_time_against_imbalance(tmp_path):
    # No skew, phi = 0: |(1 - K) - m (1 + K)| / 2 = |-0.02 + 0.076655 * 2.02| / 2 = 0.067421, -23.424 dB
    point = run_point(tmp_path, {"en": 1, "range": 1, "code": 15},
                      changes={"skew": 0, "on_time_difference": -2e-12})
    assert point["hd2"] == pytest.approx(2.7445 - 20 - 13 - 23.4240, abs=0.002)


def test_hd2_on_time_from_zero_start_reads_the_floor(tmp_path):
    # No current: the duty term leaves the carrier's floor finite
    point = run_point(tmp_path, {"en": 0, "range": 1, "code": 15}, changes={"on_time_difference": 2e-12})
    assert point["pout"] == pytest.approx(-180.0, abs=1e-6)
    assert math.isfinite(point["hd2"])


@pytest.mark.parametrize("changes", [{"on_time_difference": 110e-12}, {"branch_hd2_phase": 4.0}])
def test_model_refuses_garbled_new_parameter(tmp_path, changes):
    # An on-time difference beyond a quarter period, or a phase beyond pi, stops the simulator
    with pytest.raises(AssertionError, match="out of bounds"):
        run_point(tmp_path, {"en": 1, "range": 1, "code": 15}, changes=changes)


def test_sweep_prints_the_harmonics_at_code15(tmp_path):
    # The model bench's own sweep deck over the hand-worked card
    print("test_model: running the sweep deck over the hand-worked card")
    model.write_spiceinit(tmp_path)
    model.write_card(tmp_path, CARD)
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n.param vdd=1.2\n")
    figures, power = model.run_model(tmp_path, header)
    assert figures["pout_high_dbm"] == pytest.approx(2.7445, abs=0.001)
    assert figures["hd2_high_dbm"] == pytest.approx(2.7445 - 20 - 13 - 16.2184, abs=0.002)
    assert figures["hd3_high_dbm"] == pytest.approx(2.7445 - 12 - 40, abs=0.002)
    assert power[("high", 15)] == pytest.approx(figures["pout_high_dbm"])


def test_sweep_refuses_missing_harmonic(tmp_path, monkeypatch):
    # A sweep deck that prints no HD3 at code 15 fails the bench
    benches = tmp_path / "benches"
    benches.mkdir()
    text = (ROOT / "benches/model_sweep.sp").read_text()
    assert "print hd2_high_dbm hd3_high_dbm" in text
    (benches / "model_sweep.sp").write_text(text.replace("print hd2_high_dbm hd3_high_dbm", "print hd2_high_dbm"))
    monkeypatch.setattr(model, "BENCHES", benches)
    print("test_model: running a sweep deck that prints no HD3")
    model.write_spiceinit(tmp_path)
    model.write_card(tmp_path, CARD)
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n.param vdd=1.2\n")
    with pytest.raises(model.ModelError, match="printed no hd3_high_dbm"):
        model.run_model(tmp_path, header)


def gate_waves(rise_skew, fall_skew, duty=0.502, delay=150e-12, periods=12, edge=30e-12):
    """Unit gates with known per-edge skews: GATEN falls rise_skew after GATEP rises
    and rises fall_skew after GATEP falls, on a 0.25 ps grid, 0 to 1.2 V."""
    period = model.PERIOD
    high = duty * period
    points_p, points_n = [(0.0, 0.0)], [(0.0, 1.2)]
    for k in range(periods):
        rise = delay + k * period
        fall = rise + high
        points_p += [(rise - edge / 2, 0.0), (rise + edge / 2, 1.2), (fall - edge / 2, 1.2), (fall + edge / 2, 0.0)]
        points_n += [(rise + rise_skew - edge / 2, 1.2), (rise + rise_skew + edge / 2, 0.0),
                     (fall + fall_skew - edge / 2, 0.0), (fall + fall_skew + edge / 2, 1.2)]
    time = np.arange(0.0, delay + periods * period, 0.25e-12)
    gatep = np.interp(time, *zip(*points_p))
    gaten = np.interp(time, *zip(*points_n))
    return time, gatep, gaten


def test_edge_skews_read_known_edges():
    # Rise pair +0.8 ps, fall pair -0.3 ps: the worse edge is +0.8 ps, and the N half is high
    # for T - W + 0.8 ps + 0.3 ps of each period
    time, gatep, gaten = gate_waves(0.8e-12, -0.3e-12)
    skews = model.edge_skews(time, gatep, gaten, 0.6, 2 * model.PERIOD, 7)
    assert skews["rise"] == pytest.approx(0.8e-12, abs=0.01e-12)
    assert skews["fall"] == pytest.approx(-0.3e-12, abs=0.01e-12)
    assert skews["edge"] == pytest.approx(0.8e-12, abs=0.01e-12)
    assert skews["duty_p"] == pytest.approx(0.502, abs=1e-5)
    assert skews["duty_n"] == pytest.approx(0.498 + 1.1e-12 / model.PERIOD, abs=1e-5)
    assert skews["mean"] == pytest.approx(0.25e-12, abs=0.01e-12)


def test_edge_skews_split_delay_from_on_time():
    # Both N edges 0.6 ps late on P halves of 50%: a delay of 0.6 ps and equal on-times.
    # The rise pair alone late by 1.2 ps: a delay of 0.6 ps and an N half 1.2 ps longer.
    time, gatep, gaten = gate_waves(0.6e-12, 0.6e-12, duty=0.5)
    skews = model.edge_skews(time, gatep, gaten, 0.6, 2 * model.PERIOD, 7)
    assert skews["mean"] == pytest.approx(0.6e-12, abs=0.01e-12)
    assert (skews["duty_p"] - skews["duty_n"]) * model.PERIOD == pytest.approx(0, abs=0.02e-12)
    time, gatep, gaten = gate_waves(1.2e-12, 0, duty=0.5)
    skews = model.edge_skews(time, gatep, gaten, 0.6, 2 * model.PERIOD, 7)
    assert skews["mean"] == pytest.approx(0.6e-12, abs=0.01e-12)
    assert (skews["duty_p"] - skews["duty_n"]) * model.PERIOD == pytest.approx(-1.2e-12, abs=0.02e-12)


def test_edge_skews_keep_the_sign_of_the_worse_edge():
    time, gatep, gaten = gate_waves(0.2e-12, -0.9e-12)
    skews = model.edge_skews(time, gatep, gaten, 0.6, 2 * model.PERIOD, 7)
    assert skews["edge"] == pytest.approx(-0.9e-12, abs=0.01e-12)


def test_edge_skews_refuse_short_run():
    time, gatep, gaten = gate_waves(0.5e-12, 0.5e-12, periods=6)
    with pytest.raises(model.ModelError, match="before 7 periods"):
        model.edge_skews(time, gatep, gaten, 0.6, 2 * model.PERIOD, 7)


def test_edge_skews_refuse_a_still_gate():
    time, gatep, gaten = gate_waves(0.5e-12, 0.5e-12)
    with pytest.raises(model.ModelError, match="no falling crossing"):
        model.edge_skews(time, gatep, np.full_like(gaten, 1.2), 0.6, 2 * model.PERIOD, 7)


def test_gate_skews_refuse_missing_gate(tmp_path):
    time = np.linspace(0, 7e-9, 7001)
    synth_raw.write_raw(tmp_path / "drive_still.raw", {"time": time, "i(vforcep)": np.sin(time * 1e10),
                                                       "v(gatep0)": np.zeros_like(time)})
    with pytest.raises(model.ModelError, match=r"no vector v\(gaten0\)"):
        model.gate_skews(tmp_path, "drive_still", 1.2)


def test_branch_harmonics_of_each_half():
    # Third over fundamental of 0.25 in both halves, whatever its phase: -12.04 dBc
    phasors = {"p": np.array([2.0, 0.1, 0.5]), "n": np.array([-2.0, 0.1j, -0.5j])}
    assert model.branch_harmonic_db(phasors, 3) == pytest.approx(20 * math.log10(0.25))
    assert model.branch_harmonic_db(phasors, 2) == pytest.approx(20 * math.log10(0.05))


def test_differential_harmonic_of_the_halves():
    # Second harmonics of 0.11 and 0.09 in phase, fundamentals of 2 in antiphase: 0.02 / 4, -46.02 dBc
    phasors = {"p": np.array([2.0, 0.11, 0.5]), "n": np.array([-2.0, 0.09, -0.5])}
    assert model.differential_harmonic_db(phasors, 2) == pytest.approx(20 * math.log10(0.005))
    assert model.differential_harmonic_db(phasors, 3) == pytest.approx(20 * math.log10(0.25))


def test_branch_second_phase_ignores_delay_and_antiphase():
    # Second over fundamental of 0.1 at 30 degrees in the P half; the N half is the P half
    # in antiphase and delayed by 1 ps, which turns its fundamental by -w and its second by -2w
    turn = 2 * math.pi / model.PERIOD * 1e-12
    second = 0.1 * np.exp(1j * math.radians(30))
    p = np.array([2.0, 2.0 * second, 0.0])
    n = np.array([-2.0 * np.exp(-1j * turn), 2.0 * second * np.exp(-2j * turn), 0.0])
    assert model.branch_second_phase({"p": p, "n": n}) == pytest.approx(math.radians(30), abs=1e-9)


def test_branch_harmonics_refuse_a_dead_half():
    phasors = {"p": np.array([2.0, 0.1, 0.5]), "n": np.array([0.0, 0.1, 0.5])}
    with pytest.raises(model.ModelError, match="N half"):
        model.branch_harmonic_db(phasors, 3)


def test_balance_gives_n_over_p_less_one():
    assert model.balance_imbalance({"half_p_ma": 5.0, "half_n_ma": 5.1}) == pytest.approx(0.02)


@pytest.mark.parametrize("halves", [(5.0, 0.0), (-5.0, 5.0), (float("nan"), 5.0)])
def test_balance_refuses_garbled_halves(halves):
    with pytest.raises(model.ModelError, match="stage balance"):
        model.balance_imbalance({"half_p_ma": halves[0], "half_n_ma": halves[1]})


def test_load_grid_must_hold_the_harmonics():
    model.check_harmonic_grid({"f0_hz": 2.44e9, "f2_hz": 4.88e9, "f3_hz": 7.32e9})
    with pytest.raises(model.ModelError, match="f3_hz"):
        model.check_harmonic_grid({"f0_hz": 2.44e9, "f2_hz": 4.88e9, "f3_hz": 4.88e9})


def test_balance_deck_takes_the_bias_from_the_netlist():
    # The corner's netlist holds cascode_bias, so the model bench drops the deck's own copy
    kept = model.flatten(BENCHES_BALANCE)
    dropped = model.flatten(BENCHES_BALANCE, omit=["ip/cascode_bias.sp"])
    assert ".subckt cascode_bias" in kept.lower()
    assert ".subckt cascode_bias" not in dropped.lower()
    assert "output_stage" in dropped


def test_card_names_match_the_model():
    declared = re.findall(r"parameter\s+real\s+(\w+)", (ROOT / "model/jeweltx.va").read_text())
    assert set(model.CARD) <= set(declared)
    assert set(CARD) == set(model.CARD)


def test_card_refuses_missing_parameter(tmp_path):
    card = dict(CARD)
    del card["conductance"]
    with pytest.raises(model.ModelError, match="conductance"):
        model.write_card(tmp_path, card)


def test_card_refuses_garbled_parameter(tmp_path):
    card = dict(CARD, fundamental_ratio=float("nan"))
    with pytest.raises(model.ModelError, match="fundamental_ratio"):
        model.write_card(tmp_path, card)


@pytest.mark.parametrize("key", ["skew", "imbalance", "branch_hd3", "rejection3_high", "rejection3_low",
                                 "on_time_difference", "branch_hd2_phase"])
def test_card_refuses_missing_new_parameter(tmp_path, key):
    card = dict(CARD)
    del card[key]
    with pytest.raises(model.ModelError, match=key):
        model.write_card(tmp_path, card)


@pytest.mark.parametrize("key", ["skew", "imbalance", "branch_hd3", "rejection3_high", "rejection3_low",
                                 "on_time_difference", "branch_hd2_phase"])
@pytest.mark.parametrize("value", [float("nan"), float("inf")])
def test_card_refuses_garbled_new_parameter(tmp_path, key, value):
    with pytest.raises(model.ModelError, match=key):
        model.write_card(tmp_path, dict(CARD, **{key: value}))


def test_forced_drains_read_a_resistor(tmp_path):
    # 3.1 kOhm across the drains is 2/3.1k = 0.645 mS a half: 20 log(1 + 0.645 mS * 75) = 0.411 dB
    print("test_model: forcing the drains across 3.1 kOhm and 0.1 pF")
    stop = model.SETTLE + 2 * model.WINDOW_PERIODS * model.PERIOD
    drive = model.forced_drive(tmp_path, CASES / "forced_resistor.sp", [], complex(75, 0), stop)
    assert drive["conductance"] == pytest.approx(2 / 3.1e3, rel=0.02)
    # The capacitor shows only as susceptance, 2 w C = 3.07 mS, so a 90 degree slip would show
    assert drive["susceptance"] == pytest.approx(2 * 2 * math.pi / model.PERIOD * 0.1e-12, rel=0.02)
    loss = model.loadline_loss_db(drive["conductance"], complex(75, 0))
    assert loss == pytest.approx(0.41, abs=0.05)
    assert loss > 0


def test_runner_reads_a_figure(tmp_path):
    figures = model.run_deck(tmp_path, "figure", CASES / "print_figure.sp", [], ["figure_v"])
    assert figures["figure_v"] == pytest.approx(1.5)


def test_runner_refuses_missing_figure(tmp_path):
    with pytest.raises(model.ModelError, match="printed no absent_v"):
        model.run_deck(tmp_path, "figure", CASES / "print_figure.sp", [], ["figure_v", "absent_v"])


def test_runner_refuses_simulator_error(tmp_path):
    broken = tmp_path / "broken.sp"
    broken.write_text((CASES / "print_figure.sp").read_text().replace("Rload node 0 1k", "Rload node 0 nonsense"))
    with pytest.raises(model.ModelError):
        model.run_deck(tmp_path, "broken", broken, [], ["figure_v"])


def test_runner_refuses_unknown_parameter(tmp_path):
    with pytest.raises(model.ModelError, match="absent"):
        model.run_deck(tmp_path, "figure", CASES / "print_figure.sp", [], ["figure_v"], {"absent": 1.0})


def test_drive_refuses_truncated_run(tmp_path):
    print("test_model: a drive run too short for its windows")
    with pytest.raises(model.ModelError, match="shorter"):
        model.forced_drive(tmp_path, CASES / "forced_resistor.sp", [], complex(75, 0), 2e-9)


def test_tools_present():
    for tool in ("ngspice", "openvaf"):
        assert shutil.which(tool), f"{tool} is not on PATH"
