"""Tests of the datasheet plots"""

import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "tools"))

import plot_datasheet  # noqa: E402

SCRIPT = os.path.join(HERE, "..", "tools", "plot_datasheet.py")
COMMENT = "# transistors: made by signoff sim signoff/records/records.toml tx --out build/x\n"
RECORDS = {
    "power_vs_code": "source,corner,range,code,pout_dbm\n"
                     "transistors,tt,high,4,-9.8\ntransistors,tt,high,15,1.6\n"
                     "transistors,slow_cold,low,15,-21.4\n",
    "power_vs_supply": "source,vdd,pout_dbm\ntransistors,1.08,0.2\ntransistors,1.32,3.0\n",
    "power_vs_temperature": "source,temp,pout_dbm\ntransistors,-40,2.0\ntransistors,85,1.1\n",
    "spectrum_tt": "source,harmonic,frequency_ghz,level_dbm\n"
                   "transistors,1,2.44,1.6\ntransistors,2,4.88,-58.3\n",
    "mismatch_mc": "source,corner,seed,lon,pout_dbm,hd2_dbm,hd2_dbc\n"
                   "transistors,slow_cold,1,late,-1.7,-47.0,-45.3\n"
                   "transistors,slow_cold,1,early,-1.7,-49.1,-47.4\n"
                   "transistors,slow_cold,2,late,-1.8,-43.3,-41.5\n"
                   "transistors,slow_cold,2,early,-1.8,-44.6,-42.8\n",
}
PLOTS = ["power_vs_code", "power_vs_supply", "power_vs_temperature", "spectrum_tt",
         "hd2_mismatch"]


def write_records(folder, changes=None):
    os.makedirs(folder, exist_ok=True)
    for name, table in RECORDS.items():
        text = COMMENT + table
        if changes and name in changes:
            text = changes[name](text)
        if text is not None:
            with open(os.path.join(folder, f"{name}.csv"), "w") as handle:
                handle.write(text)


def run_script(records, out):
    return subprocess.run([sys.executable, SCRIPT, str(records), str(out)],
                          capture_output=True, text=True)


def test_plots_are_drawn(tmp_path):
    write_records(tmp_path / "records")
    completed = run_script(tmp_path / "records", tmp_path / "plots")
    assert completed.returncode == 0, completed.stderr
    for name in PLOTS:
        assert (tmp_path / "plots" / f"{name}.png").stat().st_size > 1000


def test_model_rows_are_drawn_beside_the_transistors(tmp_path):
    model = ("# model: made by make records-model\n", "model,tt,high,4,-9.5\nmodel,tt,high,15,1.8\n")
    write_records(tmp_path / "records", {
        "power_vs_code": lambda text: text.replace("source,", model[0] + "source,") + model[1]})
    completed = run_script(tmp_path / "records", tmp_path / "plots")
    assert completed.returncode == 0, completed.stderr


def test_model_is_a_line_and_transistors_are_markers():
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots()
    rows = [{"source": "transistors", "x": 2.0, "y": 1.0},
            {"source": "model", "x": 1.0, "y": 0.5}, {"source": "model", "x": 3.0, "y": 1.5}]
    plot_datasheet.draw(axes, rows, "x", "y")
    styles = {line.get_label(): (line.get_linestyle(), line.get_marker()) for line in axes.lines}
    plt.close(figure)
    assert styles["transistors"] == ("None", "o")
    assert styles["model"] == ("-", "None")


# Records that must fail
def test_missing_record_fails(tmp_path):
    write_records(tmp_path / "records", {"spectrum_tt": lambda text: None})
    completed = run_script(tmp_path / "records", tmp_path / "plots")
    assert completed.returncode != 0
    assert "cannot read" in completed.stderr
    assert not (tmp_path / "plots").exists()


@pytest.mark.parametrize("name, damage, message", [
    ("power_vs_code", lambda text: text.replace(COMMENT, ""), "first line"),
    ("power_vs_code", lambda text: text.replace("pout_dbm", "pout"), "header"),
    ("power_vs_supply", lambda text: text.replace("0.2", "0.2x"), "not a number"),
    ("power_vs_supply", lambda text: text.replace("3.0", "nan"), "not finite"),
    ("power_vs_temperature", lambda text: text.replace("-40,2.0", "-40"), "cells"),
    ("power_vs_code", lambda text: text.replace("slow_cold", "nokit_corner"), "not one of"),
    ("mismatch_mc", lambda text: text.replace("transistors,slow_cold,2", "model,slow_cold,2"),
     "no comment"),
    ("spectrum_tt", lambda text: text.replace("transistors,", "measured,"), "no comment"),
    ("spectrum_tt", lambda text: text.replace("made by", "from"), "SOURCE: made by"),
    ("mismatch_mc", lambda text: text.split("source,")[0] + "source,corner,seed,lon,pout_dbm,"
     "hd2_dbm,hd2_dbc\n", "no transistor rows"),
    ("mismatch_mc", lambda text: text.replace("1,early", "1,sideways"), "not one of"),
])
def test_garbled_record_fails(tmp_path, name, damage, message):
    write_records(tmp_path / "records", {name: damage})
    completed = run_script(tmp_path / "records", tmp_path / "plots")
    assert completed.returncode != 0
    assert f"{name}.csv" in completed.stderr
    assert message in completed.stderr
    assert not (tmp_path / "plots").exists()
