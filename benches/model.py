#!/usr/bin/env python3
"""Jeweltx figure model from block runs"""

import argparse
import cmath
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import harmonics  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
OSDI = ROOT / "build/model/jeweltx.osdi"
PERIOD = 409.836e-12
FREQUENCY = 1.0 / PERIOD
SETTLE = 3.3e-9          # drive runs: VCAS settles with a tau of 0.75 ns at slow_cold
WINDOW_PERIODS = 4       # LO periods in each of the drive runs' two windows
SETTLED_PCT = 0.5        # largest change of the fundamental between the windows
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^\s*([A-Za-z_][\w()]*)\s*=\s*({NUMBER})\s*$")
FAILURE = re.compile(r"error|aborted|failed|no such vector|not found|timestep too small|\bnan\b", re.I)

# Card parameters, in the order of model/jeweltx.va
CARD = ["current0", "current1", "current2", "current3",
        "supply_nominal", "temp_nominal", "vcas_nominal", "vcas_supply_slope", "vcas_temp_slope",
        "rtop_temp_coefficient", "fundamental_ratio",
        "antenna_high_real", "antenna_high_imag", "drain_high_real", "drain_high_imag",
        "antenna_low_real", "antenna_low_imag", "drain_low_real", "drain_low_imag",
        "conductance", "branch_hd2", "branch_hd2_phase", "rejection_high", "rejection_low", "skew",
        "imbalance", "on_time_difference", "branch_hd3", "rejection3_high", "rejection3_low"]


class ModelError(Exception):
    pass


def say(text):
    print(f"model: {text}", file=sys.stderr, flush=True)


def write_spiceinit(folder):
    """Load the kit's compiled devices and the model, one thread a run."""
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise ModelError("PDK_ROOT is not set")
    files = sorted((Path(kit) / "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
    if not files:
        raise ModelError(f"no compiled devices under {kit}/ihp-sg13g2/libs.tech/ngspice/osdi")
    if not OSDI.is_file():
        raise ModelError(f"{OSDI} is missing; run make model")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue"]
    lines += [f"osdi '{path}'" for path in files + [OSDI]]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def flatten(path, omit=()):
    """The deck's text with every .include of $ROOT replaced by the file it names.

    An include named in omit is dropped, because the corner's netlist already
    holds that block, and ngspice would silently keep the first of two copies.
    """
    lines = []
    for line in Path(path).read_text().splitlines():
        match = re.match(r"\s*\.include\s+\$ROOT/(\S+)\s*$", line, re.I)
        if match and match.group(1) in omit:
            continue
        if match:
            lines.extend(flatten(ROOT / match.group(1), omit).splitlines())
        else:
            lines.append(line.replace("$ROOT", str(ROOT)))
    return "\n".join(lines)


def parse_figures(text, where):
    """Every "name = number" line of a simulator's output, the last value of each name."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            value = float(match.group(2))
            if not math.isfinite(value):
                raise ModelError(f"{where}: {match.group(1)} is {value}")
            figures[match.group(1).lower()] = value
    return figures


def run_deck(folder, name, bench, includes, expect, parameters=None, variables=None, omit=()):
    """Run one deck in batch mode and return every "name = number" that it printed."""
    lines = flatten(bench, omit).splitlines()
    body = lines[1:]

    # Set the deck's own parameters and control variables
    for key, value in (parameters or {}).items():
        pattern = re.compile(rf"(^\.param\b.*\b{key}=)(\S+)", re.I)
        hits = [index for index, line in enumerate(body) if pattern.search(line)]
        if len(hits) != 1:
            raise ModelError(f"{bench}: parameter {key} is set on {len(hits)} .param lines")
        body[hits[0]] = pattern.sub(rf"\g<1>{value:.9g}", body[hits[0]])
    if variables:
        if ".control" not in [line.strip().lower() for line in body]:
            raise ModelError(f"{bench}: no .control block for its variables")
        at = [line.strip().lower() for line in body].index(".control") + 1
        body[at:at] = [f"set {key} = {value:.9g}" for key, value in variables.items()]

    # Run it
    deck = [lines[0]] + [f".include {path}" for path in includes] + body
    (folder / f"{name}.sp").write_text("\n".join(deck) + "\n")
    say(f"running {name}.sp")
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder,
                            capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(output)
    if result.returncode != 0:
        raise ModelError(f"{name}.sp: ngspice exited with {result.returncode}, see {name}.log")
    for line in output.splitlines():
        if FAILURE.search(line) and not line.lstrip().lower().startswith("warning"):
            raise ModelError(f"{name}.sp: {line.strip()}")

    # Read the figures, and insist on every one that the caller needs
    figures = parse_figures(output, f"{name}.sp")
    missing = [key for key in expect if key not in figures]
    if missing:
        raise ModelError(f"{name}.sp printed no {', '.join(missing)}")
    return figures


def drive_phasors(folder, name):
    """Fundamental, second and third harmonic of the current that each half sinks, from drive.raw."""
    vectors = harmonics.read_raw(folder / "drive.raw")
    (folder / "drive.raw").rename(folder / f"{name}.raw")
    time = vectors["time"]
    start = time[-1] - 2 * WINDOW_PERIODS * PERIOD
    if start < SETTLE - 1e-15:
        raise ModelError(f"{name}: run of {time[-1] * 1e9:.2f} ns is shorter than its windows")
    phasors = {}
    for half in ("p", "n"):
        key = f"i(vforce{half})"
        if key not in vectors:
            raise ModelError(f"{name}: no vector {key}")
        windows = [harmonics.window_phasors(time, -vectors[key], start + index * WINDOW_PERIODS * PERIOD,
                                            PERIOD, WINDOW_PERIODS) for index in range(2)]
        change = 100 * abs(abs(windows[1][0]) / abs(windows[0][0]) - 1)
        if change > SETTLED_PCT:
            raise ModelError(f"{name}: the {half.upper()} half's fundamental moved {change:.2f}% "
                             f"between its windows, not settled")
        phasors[half] = (windows[0] + windows[1]) / 2
    return phasors


def crossing(time, wave, level, direction, after):
    """First time after a given time at which the wave crosses a level, rising (+1) or falling (-1)."""
    above = wave > level
    if direction > 0:
        edges = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        edges = np.nonzero(above[:-1] & ~above[1:])[0]
    edges = edges[time[edges + 1] > after]
    for index in edges:
        # Interpolate between the two points about the crossing, as ngspice's meas does
        t0, t1 = time[index], time[index + 1]
        v0, v1 = wave[index], wave[index + 1]
        at = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
        if at > after:
            return at
    raise ModelError(f"no {'rising' if direction > 0 else 'falling'} crossing of {level:.3f} V "
                     f"after {after * 1e9:.4f} ns")


def edge_skews(time, gatep, gaten, level, start, periods):
    """Per-edge skew and duty of a pair of unit gates, as benches/lo_buffer.sp measures them.

    Each period: the first GATEP rise after start + k T, the GATEN fall that opposes
    it, searched from a quarter period before, the GATEP fall after it and the GATEN
    rise that opposes that. The skews are GATEN's edge less the opposite GATEP edge,
    so LON late is positive. Returns the rise and fall pairs' mean skews in s, the
    worse of the two in magnitude, their mean, which is the N half's delay, and
    the duty of each half.
    """
    if time[-1] < start + (periods + 1) * PERIOD * (1 - 1e-9):
        raise ModelError(f"gate waveforms end at {time[-1] * 1e9:.3f} ns, before {periods} periods from "
                         f"{start * 1e9:.3f} ns")
    rises, falls, duty_p, duty_n = [], [], [], []
    for k in range(periods):
        rise_p = crossing(time, gatep, level, +1, start + k * PERIOD)
        fall_n = crossing(time, gaten, level, -1, rise_p - PERIOD / 4)
        fall_p = crossing(time, gatep, level, -1, rise_p)
        rise_n = crossing(time, gaten, level, +1, fall_p - PERIOD / 4)
        fall_n2 = crossing(time, gaten, level, -1, rise_n)
        rises.append(fall_n - rise_p)
        falls.append(rise_n - fall_p)
        duty_p.append((fall_p - rise_p) / PERIOD)
        duty_n.append((fall_n2 - rise_n) / PERIOD)
    rise, fall = float(np.mean(rises)), float(np.mean(falls))
    for value, what in ((rise, "rise"), (fall, "fall")):
        if abs(value) > PERIOD / 4:
            raise ModelError(f"{what} pair skew of {value * 1e12:.1f} ps is not an opposing edge")
    return {"rise": rise, "fall": fall, "edge": max(rise, fall, key=abs), "mean": (rise + fall) / 2,
            "duty_p": float(np.mean(duty_p)), "duty_n": float(np.mean(duty_n))}


def gate_skews(folder, name, supply):
    """Skews and duties of unit gates 0 of the two halves over the drive run's windows."""
    vectors = harmonics.read_raw(folder / f"{name}.raw")
    for key in ("v(gatep0)", "v(gaten0)"):
        if key not in vectors:
            raise ModelError(f"{name}: no vector {key}")
    time = vectors["time"]
    start = time[-1] - 2 * WINDOW_PERIODS * PERIOD
    return edge_skews(time, vectors["v(gatep0)"], vectors["v(gaten0)"], supply / 2,
                      start, 2 * WINDOW_PERIODS - 1)


def forced_drive(folder, bench, includes, drain, stop):
    """The stage's fundamental with its drains at VDD, then forced as the load would swing them.

    drain is the load's drain impedance, drain volts per ampere sunk. The swing on
    DRAINP is V = -drain * I1, so the forced run sees the phase that the load gives.
    Returns the drive at VDD, the forced drive and the in-phase conductance of one half.
    """
    variables = {"stop": stop}
    run_deck(folder, "drive_still", bench, includes, [],
             {"force_amplitude": 0.0, "force_phase": 0.0}, variables)
    still = drive_phasors(folder, "drive_still")
    current = (still["p"][0] - still["n"][0]) / 2
    swing = -drain * current

    # Force v = VDD + Re{V exp(jwt)}, which is a sine of phase arg(V) + 90 degrees
    amplitude = abs(swing)
    phase = math.degrees(cmath.phase(swing)) + 90.0
    say(f"forcing the drains with {amplitude:.4f} V at {phase:.1f} degrees")
    run_deck(folder, "drive_forced", bench, includes, [],
             {"force_amplitude": amplitude, "force_phase": phase}, variables)
    forced = drive_phasors(folder, "drive_forced")
    forced_current = (forced["p"][0] - forced["n"][0]) / 2
    admittance = (forced_current - current) / swing
    return {"still": still, "current": current, "forced": forced_current,
            "swing": swing, "conductance": admittance.real, "susceptance": admittance.imag}


def loadline_loss_db(conductance, drain):
    """Loss of antenna power when a conductance of one half sits across the load's drain impedance."""
    return 20 * math.log10(abs(1 + conductance * drain))


def extract(folder, includes, corner_vdd, corner_temp):
    """Every card parameter from the block runs at the corner."""
    bias = run_deck(folder, "bias", BENCHES / "model_bias.sp", includes,
                    ["current0_a", "current1_a", "current2_a", "current3_a", "current15_a",
                     "current15_n_a", "vcas_v", "supply_low_v", "supply_high_v",
                     "current15_supply_low_a", "current15_supply_high_a",
                     "vcas_supply_low_v", "vcas_supply_high_v",
                     "current15_temp_low_a", "current15_temp_high_a",
                     "vcas_temp_low_v", "vcas_temp_high_v"],
                    variables={"temp_low": corner_temp - 25, "temp_high": corner_temp + 25})
    load = run_deck(folder, "load", BENCHES / "model_load.sp", includes,
                    ["antenna_high_real_ohm", "antenna_high_imag_ohm", "drain_high_real_ohm",
                     "drain_high_imag_ohm", "antenna_low_real_ohm", "antenna_low_imag_ohm",
                     "drain_low_real_ohm", "drain_low_imag_ohm", "rejection_high_db",
                     "rejection_low_db", "rejection3_high_db", "rejection3_low_db",
                     "f0_hz", "f2_hz", "f3_hz", "drain_difference_f0_ohm", "drain_common_2f0_ohm"])
    check_harmonic_grid(load)
    drain_high = complex(load["drain_high_real_ohm"], load["drain_high_imag_ohm"])
    drain_low = complex(load["drain_low_real_ohm"], load["drain_low_imag_ohm"])
    stop = SETTLE + 2 * WINDOW_PERIODS * PERIOD
    drive = forced_drive(folder, BENCHES / "model_drive.sp", includes, drain_high, stop)

    # Take the skews and duties at the unit gates from the run with the drains at VDD,
    # which is the buffer bench's circuit with its 5 ps at the pins
    skews = gate_skews(folder, "drive_still", corner_vdd)
    on_time_difference = (skews["duty_p"] - skews["duty_n"]) * PERIOD

    # Take the halves' imbalance from the stage balance deck, whose bias the netlist holds
    balance = run_deck(folder, "balance", BENCHES / "stage_balance.sp", includes,
                       ["half_p_ma", "half_n_ma", "imbalance_pct"], omit=["ip/cascode_bias.sp"])
    imbalance = balance_imbalance(balance)

    # Group currents and the bias's slopes
    vcas = bias["vcas_v"]
    full = bias["current15_a"]
    if min(bias[f"current{k}_a"] for k in range(4)) <= 0 or full <= 0:
        raise ModelError("a group current is not positive")
    supply_step = bias["supply_high_v"] - bias["supply_low_v"]
    vcas_supply_slope = (bias["vcas_supply_high_v"] - bias["vcas_supply_low_v"]) / supply_step
    vcas_temp_slope = (bias["vcas_temp_high_v"] - bias["vcas_temp_low_v"]) / 50.0

    # Take the top resistor's coefficient from the current that the temperature steps give
    coefficients = []
    for side, step in (("low", -25.0), ("high", 25.0)):
        headroom = (corner_vdd - bias[f"vcas_temp_{side}_v"]) / (corner_vdd - vcas)
        coefficients.append((headroom * full / bias[f"current15_temp_{side}_a"] - 1) / step)
    rtop_temp_coefficient = sum(coefficients) / 2

    # Check the supply scaling against the supply steps
    errors = []
    for side in ("low", "high"):
        supply = bias[f"supply_{side}_v"]
        scaled = (supply - bias[f"vcas_supply_{side}_v"]) / (corner_vdd - vcas)
        errors.append(100 * (scaled * full / bias[f"current15_supply_{side}_a"] - 1))

    # Refuse a stage that gains in-phase current under its load's swing
    if drive["conductance"] < 0:
        raise ModelError(f"output conductance {1e3 * drive['conductance']:.4f} mS is negative")

    # Fundamental over DC, and one half's second and third harmonics
    half_dc = (bias["current15_a"] + bias["current15_n_a"]) / 2
    fundamental_ratio = abs(drive["current"]) / half_dc
    branch_hd2 = branch_harmonic_db(drive["still"], 2)
    branch_hd2_phase = branch_second_phase(drive["still"])
    branch_hd3 = branch_harmonic_db(drive["still"], 3)

    card = {
        "current0": bias["current0_a"], "current1": bias["current1_a"],
        "current2": bias["current2_a"], "current3": bias["current3_a"],
        "supply_nominal": corner_vdd, "temp_nominal": corner_temp, "vcas_nominal": vcas,
        "vcas_supply_slope": vcas_supply_slope, "vcas_temp_slope": vcas_temp_slope,
        "rtop_temp_coefficient": rtop_temp_coefficient, "fundamental_ratio": fundamental_ratio,
        "antenna_high_real": load["antenna_high_real_ohm"], "antenna_high_imag": load["antenna_high_imag_ohm"],
        "drain_high_real": drain_high.real, "drain_high_imag": drain_high.imag,
        "antenna_low_real": load["antenna_low_real_ohm"], "antenna_low_imag": load["antenna_low_imag_ohm"],
        "drain_low_real": drain_low.real, "drain_low_imag": drain_low.imag,
        "conductance": drive["conductance"], "branch_hd2": branch_hd2, "branch_hd2_phase": branch_hd2_phase,
        "rejection_high": load["rejection_high_db"], "rejection_low": load["rejection_low_db"],
        "skew": skews["mean"], "imbalance": imbalance, "on_time_difference": on_time_difference,
        "branch_hd3": branch_hd3,
        "rejection3_high": load["rejection3_high_db"], "rejection3_low": load["rejection3_low_db"],
    }
    checks = {
        "additivity_pct": 100 * (sum(bias[f"current{k}_a"] for k in range(4)) / full - 1),
        "supply_scale_error_pct": max(errors, key=abs),
        "forced_swing_v": abs(drive["swing"]),
        "susceptance_ms": 1e3 * drive["susceptance"],
        "skew_rise_ps": 1e12 * skews["rise"],
        "skew_fall_ps": 1e12 * skews["fall"],
        "skew_edge_ps": 1e12 * skews["edge"],
        "duty_difference_pct": 100 * (skews["duty_p"] - skews["duty_n"]),
        "differential_hd2_dbc": differential_harmonic_db(drive["still"], 2),
        "drain_difference_f0_ohm": load["drain_difference_f0_ohm"],
        "drain_common_2f0_ohm": load["drain_common_2f0_ohm"],
    }
    return card, checks


def check_harmonic_grid(load):
    """Refuse a load run whose points are not f0, 2f0 and 3f0."""
    for key, multiple in (("f0_hz", 1), ("f2_hz", 2), ("f3_hz", 3)):
        if abs(load[key] / (multiple * FREQUENCY) - 1) > 1e-3:
            raise ModelError(f"load run's {key} is {load[key]:.6g} Hz, not {multiple} times {FREQUENCY:.6g} Hz")


def branch_harmonic_db(phasors, order):
    """One half's harmonic of the given order over its fundamental, the mean of the halves, in dBc."""
    ratios = []
    for half in ("p", "n"):
        fundamental = abs(phasors[half][0])
        if not fundamental > 0:
            raise ModelError(f"the {half.upper()} half's fundamental is {fundamental}")
        ratios.append(abs(phasors[half][order - 1]) / fundamental)
    return 20 * math.log10(max(sum(ratios) / 2, 1e-15))


def branch_second_phase(phasors):
    """Phase in rad of one half's second harmonic less twice its fundamental's, for the mean of the halves.

    A delay of a half leaves this phase alone, and so does the antiphase of the
    halves' fundamentals.
    """
    ratios = []
    for half in ("p", "n"):
        fundamental = phasors[half][0]
        if not abs(fundamental) > 0:
            raise ModelError(f"the {half.upper()} half's fundamental is {fundamental}")
        ratios.append(phasors[half][1] * abs(fundamental) / fundamental ** 2)
    return cmath.phase(sum(ratios) / 2)


def differential_harmonic_db(phasors, order):
    """The halves' differential harmonic over their differential fundamental, in dBc.

    The drive run holds every difference between the halves at once: delay, duty and
    amplitude. The card does not use this figure; it checks the HD2 relation, whose
    imbalance comes from another run.
    """
    fundamental = abs(phasors["p"][0] - phasors["n"][0])
    if not fundamental > 0:
        raise ModelError(f"the halves' differential fundamental is {fundamental}")
    return 20 * math.log10(max(abs(phasors["p"][order - 1] - phasors["n"][order - 1]) / fundamental, 1e-15))


def balance_imbalance(balance):
    """Amplitude of the N half over the P half, less 1, from the stage balance run."""
    p, n = balance["half_p_ma"], balance["half_n_ma"]
    if not (p > 0 and n > 0):
        raise ModelError(f"stage balance gave halves of {p} and {n} mA")
    return n / p - 1


def write_card(folder, card):
    """The model's cards: as extracted, and the same with no output conductance."""
    missing = [key for key in CARD if key not in card]
    if missing:
        raise ModelError(f"card lacks {', '.join(missing)}")
    for key in CARD:
        if not math.isfinite(card[key]):
            raise ModelError(f"card parameter {key} is {card[key]}")
    lines = []
    for name, changes in (("jeweltx_card", {}), ("jeweltx_lossless", {"conductance": 0.0})):
        lines.append(f".model {name} jeweltx")
        lines += [f"+ {key}={changes.get(key, card[key]):.9g}" for key in CARD]
    (folder / "model.card").write_text("\n".join(lines) + "\n")


def print_parameters(card, checks):
    """Every parameter with its unit."""
    for k in range(4):
        print(f"current{k}_ma = {1e3 * card[f'current{k}']:.5f}")
    print(f"vcas_v = {card['vcas_nominal']:.5f}")
    print(f"vcas_supply_slope_v_per_v = {card['vcas_supply_slope']:.5f}")
    print(f"vcas_temp_slope_mv_per_k = {1e3 * card['vcas_temp_slope']:.5f}")
    print(f"rtop_temp_coefficient_ppm_per_k = {1e6 * card['rtop_temp_coefficient']:.2f}")
    print(f"fundamental_ratio = {card['fundamental_ratio']:.5f}")
    for range_name in ("high", "low"):
        for part in ("antenna", "drain"):
            print(f"{part}_{range_name}_real_ohm = {card[f'{part}_{range_name}_real']:.4f}")
            print(f"{part}_{range_name}_imag_ohm = {card[f'{part}_{range_name}_imag']:.4f}")
        print(f"rejection_{range_name}_db = {card[f'rejection_{range_name}']:.3f}")
    print(f"conductance_ms = {1e3 * card['conductance']:.5f}")
    print(f"branch_hd2_dbc = {card['branch_hd2']:.3f}")
    print(f"branch_hd3_dbc = {card['branch_hd3']:.3f}")
    for range_name in ("high", "low"):
        print(f"rejection3_{range_name}_db = {card[f'rejection3_{range_name}']:.3f}")
    print(f"branch_hd2_phase_deg = {math.degrees(card['branch_hd2_phase']):.3f}")
    print(f"skew_mean_ps = {1e12 * card['skew']:.4f}")
    print(f"imbalance_n_over_p_pct = {100 * card['imbalance']:.5f}")
    print(f"on_time_difference_ps = {1e12 * card['on_time_difference']:.4f}")
    for key, value in checks.items():
        print(f"{key} = {value:.5f}")


def run_model(folder, header):
    """The compiled model over codes 4 to 15 in both ranges."""
    expect = ["pout_high_dbm", "pout_low_dbm", "loadline_loss_high_db", "loadline_loss_low_db",
              "hd2_high_dbm", "hd3_high_dbm"]
    expect += [f"v(pout_{range_name}{code})" for range_name in ("high", "low") for code in range(4, 16)]
    figures = run_deck(folder, "sweep", BENCHES / "model_sweep.sp", [header], expect)
    power = {(range_name, code): figures[f"v(pout_{range_name}{code})"]
             for range_name in ("high", "low") for code in range(4, 16)}
    return figures, power


def whole_circuit(folder, includes):
    """Antenna power, HD2 and HD3 of the whole circuit at code 15 in both ranges."""
    run_deck(folder, "whole", BENCHES / "model_whole.sp", includes, [])
    results = {}
    for range_name in ("high", "low"):
        vectors = harmonics.read_raw(folder / f"{range_name}.raw")
        results[range_name] = harmonics.measure(vectors, "ant", 50.0, 2.44e9, 3e-9, 8, 0.05)
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["steps", "agree"],
                        help="steps: the model over codes 4 to 15; agree: model against the whole circuit")
    args = parser.parse_args(argv)
    try:
        # Find the corner's files
        names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP"]
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise ModelError(f"{', '.join(missing)} not set; run under signoff")
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        includes = [header, os.environ["SIGNOFF_NETLIST"]]
        corner_vdd = float(os.environ["SIGNOFF_VDD"])
        corner_temp = float(os.environ["SIGNOFF_TEMP"])
        write_spiceinit(folder)

        # Extract the parameters and run the model
        card, checks = extract(folder, includes, corner_vdd, corner_temp)
        write_card(folder, card)
        print_parameters(card, checks)
        figures, power = run_model(folder, header)
        for range_name in ("high", "low"):
            print(f"model_pout_{range_name}_dbm = {figures[f'pout_{range_name}_dbm']:.4f}")
            print(f"loadline_loss_{range_name}_db = {figures[f'loadline_loss_{range_name}_db']:.4f}")
        print(f"model_hd2_dbm = {figures['hd2_high_dbm']:.3f}")
        # The relation's HD2 at the drains, to read against differential_hd2_dbc
        differential = figures["hd2_high_dbm"] - figures["pout_high_dbm"] + card["rejection_high"]
        print(f"model_differential_hd2_dbc = {differential:.3f}")
        print(f"model_hd3_dbm = {figures['hd3_high_dbm']:.3f}")

        if args.bench == "steps":
            # Print every step, once per step
            for range_name in ("high", "low"):
                for code in range(4, 15):
                    step = power[(range_name, code + 1)] - power[(range_name, code)]
                    print(f"step_{range_name}_db = {step:.4f}")
        else:
            # Compare the model with the whole circuit at code 15
            transistors = whole_circuit(folder, includes)
            for range_name in ("high", "low"):
                error = figures[f"pout_{range_name}_dbm"] - transistors[range_name]["pout"]
                print(f"transistor_pout_{range_name}_dbm = {transistors[range_name]['pout']:.4f}")
                print(f"pout_error_{range_name}_db = {error:.4f}")

            # The harmonics at code 15 in the high range, printed beside the model's; no row reads them
            for order in ("hd2", "hd3"):
                error = figures[f"{order}_high_dbm"] - transistors["high"][order]
                print(f"transistor_{order}_dbm = {transistors['high'][order]:.3f}")
                print(f"{order}_error_db = {error:.3f}")
    except (ModelError, harmonics.MeasurementError, OSError) as error:
        print(f"model: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
