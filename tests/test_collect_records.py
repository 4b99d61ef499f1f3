"""Tests of the record collection from signoff run folders"""

import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "cases"))

import synth_raw  # noqa: E402

SCRIPT = os.path.join(HERE, "..", "tools", "collect_records.py")
CORNERS = ["tt", "slow_cold"]
CELLS = ("* The cells of bench test\n"
         "* output_stage, extracted by the project\n* output_stage\n"
         ".subckt output_stage VDD VSS\n.ends\n"
         "* lo_buffer\n.subckt lo_buffer VDD VSS\n.ends\n")


def write_run(out, bench, where, logs, vdd=1.2, temp=27, seed=None, cells=CELLS):
    folder = os.path.join(out, "spec", bench, where)
    os.makedirs(folder, exist_ok=True)
    section = "mos_tt_mismatch" if seed else "mos_tt"
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(f"* run at tt, {vdd} V, {temp} C\n"
                     f".lib /kit/cornerMOSlv.lib {section}\n"
                     f".option seed={seed or 1} reltol=1e-4\n"
                     f".temp {temp}\n.param vdd={vdd}\n.include cells.spice\n")
    with open(os.path.join(folder, "cells.spice"), "w") as handle:
        handle.write(cells)
    for name, text in logs.items():
        with open(os.path.join(folder, name), "w") as handle:
            handle.write(text)
    return folder


def collect(kind, out, csv_path, *arguments):
    completed = subprocess.run([sys.executable, SCRIPT, kind, str(out), str(csv_path),
                                "--command", "signoff sim test", *arguments],
                               capture_output=True, text=True)
    return completed


def read_rows(path):
    with open(path) as handle:
        lines = handle.read().splitlines()
    return lines[0], lines[1].split(","), [line.split(",") for line in lines[2:]]


def code_runs(out, skip=None):
    for offset, corner in enumerate(CORNERS):
        tx = (f"pout_high_dbm = {1.5 - offset}\npout_code14_dbm = {0.9 - offset}\n"
              f"pout_low_dbm = {-18.5 - offset}\n")
        codes = "".join(f"pout_{scope}_code{code}_dbm = {base - offset - 15 + code}\n"
                        for scope, base in (("high", 1.0), ("low", -19.0))
                        for code in (4, 8, 12)
                        if (corner, scope, code) != skip)
        write_run(out, "tx", corner, {"post.log": tx})
        write_run(out, "codes", corner, {"post.log": codes})


# Figures of one mc sample, with LON late and then early
MC_LOG = ("pout_high_dbm = -1.7\nhd2_high_dbm = -44\nhd3_high_dbm = -49\nhd2_high_dbc = -42.3\n"
          "pout_lon_early_dbm = -1.8\nhd2_lon_early_dbm = -47\nhd3_lon_early_dbm = -49\n"
          "hd2_lon_early_dbc = -45.2\n")


# Known answers
def test_codes_read_back(tmp_path):
    code_runs(tmp_path / "run")
    record = tmp_path / "power_vs_code.csv"
    completed = collect("codes", tmp_path / "run", record, "--corners", ",".join(CORNERS))
    assert completed.returncode == 0, completed.stderr
    comment, header, rows = read_rows(record)
    assert comment.startswith("# transistors: made by signoff sim test")
    assert "output_stage extracted with merged fingers, lo_buffer schematic" in comment
    assert header == ["source", "corner", "range", "code", "pout_dbm"]
    found = {(row[1], row[2], int(row[3])): float(row[4]) for row in rows}
    assert len(found) == 2 * 9
    assert found[("tt", "high", 15)] == 1.5
    assert found[("tt", "high", 14)] == 0.9
    assert found[("slow_cold", "low", 15)] == -19.5
    assert found[("slow_cold", "high", 4)] == pytest.approx(1.0 - 1 - 11)
    assert found[("tt", "low", 12)] == pytest.approx(-19.0 - 3)


def test_samples_keep_their_sign_and_seed(tmp_path):
    out = tmp_path / "run"
    for seed, value in ((1, -1.5), (2, 2.25), (3, -0.75)):
        logs = {"run.log": f"half_p_ma = 3.3\nhalf_n_ma = 3.2\nimbalance_pct = {value}\n"}
        write_run(out, "balance", f"slow_cold_sample_{seed}", logs, seed=seed)
    write_run(out, "balance", "slow_cold", {"run.log": "imbalance_pct = 9\n"})
    record = tmp_path / "stage.csv"
    completed = collect("stage", out, record, "--samples", "3")
    assert completed.returncode == 0, completed.stderr
    _, _, rows = read_rows(record)
    assert [(row[2], row[5]) for row in rows] == [("1", "-1.5"), ("2", "2.25"), ("3", "-0.75")]


def test_mismatch_samples_give_both_skew_signs(tmp_path):
    out = tmp_path / "run"
    for seed, late, early in ((1, -44.5, -41.7), (2, -49.0, -52.25)):
        log = (MC_LOG.replace("hd2_high_dbm = -44", f"hd2_high_dbm = {late}")
               .replace("hd2_lon_early_dbm = -47", f"hd2_lon_early_dbm = {early}"))
        write_run(out, "mc", f"slow_cold_sample_{seed}", {"post.log": log}, seed=seed)
    record = tmp_path / "mc.csv"
    completed = collect("mc", out, record, "--samples", "2")
    assert completed.returncode == 0, completed.stderr
    _, header, rows = read_rows(record)
    assert header == ["source", "corner", "seed", "lon", "pout_dbm", "hd2_dbm", "hd2_dbc"]
    assert [(row[2], row[3], row[5]) for row in rows] == [
        ("1", "late", "-44.5"), ("1", "early", "-41.7"), ("2", "late", "-49"), ("2", "early", "-52.25")]
    assert {row[4] for row in rows if row[3] == "early"} == {"-1.8"}


def test_mismatch_sample_without_its_early_run_fails(tmp_path):
    out = tmp_path / "run"
    log = "".join(line + "\n" for line in MC_LOG.splitlines() if "lon_early" not in line)
    write_run(out, "mc", "slow_cold_sample_1", {"post.log": log}, seed=1)
    completed = collect("mc", out, tmp_path / "mc.csv", "--samples", "1")
    assert completed.returncode != 0
    assert "pout_lon_early_dbm printed 0 times" in completed.stderr


def test_sweep_reads_supply_from_the_deck(tmp_path):
    out = tmp_path / "run"
    for vdd, value in ((1.32, 3.0), (1.08, -1.0)):
        write_run(out, "point", f"tt_vdd_{vdd}", {"post.log": f"pout_high_dbm = {value}\n"},
                  vdd=vdd)
    record = tmp_path / "supply.csv"
    completed = collect("supply", out, record, "--points", "1.08,1.32")
    assert completed.returncode == 0, completed.stderr
    _, _, rows = read_rows(record)
    assert rows == [["transistors", "1.08", "-1"], ["transistors", "1.32", "3"]]


def test_spectrum_matches_the_printed_figures(tmp_path):
    out = tmp_path / "run"
    time = synth_raw.time_axis(10e-9)
    folder = write_run(out, "tx", "tt", {
        "post.log": "pout_high_dbm = 1.000\nhd2_high_dbm = -44.000\nhd3_high_dbm = -29.000\n"})
    synth_raw.write_raw(os.path.join(folder, "high.raw"),
                        {"time": time, "v(ant)": synth_raw.tones(time, 1.0, -45.0, -30.0)})
    record = tmp_path / "spectrum.csv"
    completed = collect("spectrum", out, record)
    assert completed.returncode == 0, completed.stderr
    _, header, rows = read_rows(record)
    assert header == ["source", "harmonic", "frequency_ghz", "level_dbm"]
    assert [row[1] for row in rows] == ["1", "2", "3", "4", "5"]
    assert float(rows[1][2]) == pytest.approx(4.88)
    assert float(rows[1][3]) == pytest.approx(-44.0, abs=0.01)


def test_model_rows_are_kept(tmp_path):
    code_runs(tmp_path / "run")
    record = tmp_path / "power_vs_code.csv"
    with open(record, "w") as handle:
        handle.write("# transistors: made by an older run\n# model: made by make records-model\n"
                     "source,corner,range,code,pout_dbm\n"
                     "transistors,tt,high,15,0.0\nmodel,tt,high,15,1.7\n")
    completed = collect("codes", tmp_path / "run", record, "--corners", ",".join(CORNERS))
    assert completed.returncode == 0, completed.stderr
    with open(record) as handle:
        text = handle.read()
    assert "an older run" not in text
    assert "# model: made by make records-model" in text
    assert "model,tt,high,15,1.7" in text
    assert "transistors,tt,high,15,0.0" not in text


# Runs that must fail
def test_missing_figure_fails(tmp_path):
    code_runs(tmp_path / "run", skip=("slow_cold", "low", 8))
    record = tmp_path / "codes.csv"
    completed = collect("codes", tmp_path / "run", record, "--corners", ",".join(CORNERS))
    assert completed.returncode != 0
    assert "pout_low_code8_dbm printed 0 times" in completed.stderr
    assert not record.exists()


def test_missing_corner_fails(tmp_path):
    code_runs(tmp_path / "run")
    completed = collect("codes", tmp_path / "run", tmp_path / "codes.csv",
                        "--corners", "tt,slow_cold,fast_hot")
    assert completed.returncode != 0
    assert "no run folder" in completed.stderr


@pytest.mark.parametrize("value", ["nan", "1.2.3", "-"])
def test_garbled_figure_fails(tmp_path, value):
    out = tmp_path / "run"
    write_run(out, "mc", "slow_cold_sample_1", {
        "post.log": MC_LOG.replace("hd2_high_dbm = -44", f"hd2_high_dbm = {value}")},
        seed=1)
    completed = collect("mc", out, tmp_path / "mc.csv", "--samples", "1")
    assert completed.returncode != 0
    assert "hd2_high_dbm" in completed.stderr


def test_repeated_figure_fails(tmp_path):
    out = tmp_path / "run"
    write_run(out, "mc", "slow_cold_sample_1", {
        "post.log": MC_LOG + "hd2_high_dbm = -50\n"}, seed=1)
    completed = collect("mc", out, tmp_path / "mc.csv", "--samples", "1")
    assert completed.returncode != 0
    assert "printed 2 times" in completed.stderr


def test_missing_sample_fails(tmp_path):
    out = tmp_path / "run"
    for seed in (1, 3):
        write_run(out, "mc", f"slow_cold_sample_{seed}", {
            "post.log": MC_LOG}, seed=seed)
    completed = collect("mc", out, tmp_path / "mc.csv", "--samples", "3")
    assert completed.returncode != 0
    assert "expected 1 to 3" in completed.stderr


def test_nominal_deck_under_a_sample_name_fails(tmp_path):
    out = tmp_path / "run"
    folder = write_run(out, "mc", "slow_cold_sample_1", {
        "post.log": MC_LOG}, seed=1)
    with open(os.path.join(folder, "run.sp")) as handle:
        deck = handle.read().replace("mos_tt_mismatch", "mos_tt")
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(deck)
    completed = collect("mc", out, tmp_path / "mc.csv", "--samples", "1")
    assert completed.returncode != 0
    assert "expected a mismatch seed" in completed.stderr


def test_runs_on_other_netlists_fail(tmp_path):
    out = tmp_path / "run"
    code_runs(out)
    schematic = CELLS.replace("* output_stage, extracted by the project\n", "")
    write_run(out, "codes", "slow_cold",
              {"post.log": open(os.path.join(out, "spec", "codes", "slow_cold",
                                             "post.log")).read()},
              cells=schematic)
    completed = collect("codes", out, tmp_path / "codes.csv", "--corners", ",".join(CORNERS))
    assert completed.returncode != 0
    assert "differ in their netlists" in completed.stderr


def test_sweep_with_a_missing_point_fails(tmp_path):
    out = tmp_path / "run"
    write_run(out, "point", "tt_temp_-40", {"post.log": "pout_high_dbm = 3\n"}, temp=-40)
    completed = collect("temperature", out, tmp_path / "temperature.csv", "--points=-40,85")
    assert completed.returncode != 0
    assert "expected [-40.0, 85.0]" in completed.stderr


def test_spectrum_that_disagrees_with_the_bench_fails(tmp_path):
    out = tmp_path / "run"
    time = synth_raw.time_axis(10e-9)
    folder = write_run(out, "tx", "tt", {
        "post.log": "pout_high_dbm = 1.000\nhd2_high_dbm = -50.000\nhd3_high_dbm = -29.000\n"})
    synth_raw.write_raw(os.path.join(folder, "high.raw"),
                        {"time": time, "v(ant)": synth_raw.tones(time, 1.0, -45.0, -30.0)})
    completed = collect("spectrum", out, tmp_path / "spectrum.csv")
    assert completed.returncode != 0
    assert "harmonic 2" in completed.stderr
