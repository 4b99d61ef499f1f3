"""Tests of the record of a bench's figures"""

import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(HERE, "..", "tools", "record.py")
OUTPUT = os.path.join(HERE, "cases", "out", "record")

NOISE = """Circuit: jeweltx switching
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
supply_w            =  1.511285e-02 from=  3.000000e-09 to=  1.000000e-08
No. of Data Rows : 243122
"""


def write_corner(folder, corner, run_figures, post_figures=None):
    run = os.path.join(folder, "spec", "bench", corner)
    os.makedirs(run, exist_ok=True)
    with open(os.path.join(run, "run.log"), "w") as handle:
        handle.write(NOISE)
        for name, value in run_figures.items():
            handle.write(f"{name} = {value}\n")
    if post_figures is not None:
        with open(os.path.join(run, "post.log"), "w") as handle:
            handle.write("settling: reading switching.raw\n")
            for name, value in post_figures.items():
                handle.write(f"{name} = {value}\n")


def run_script(folder, *arguments):
    output = os.path.join(folder, "record.csv")
    if os.path.exists(output):
        os.remove(output)
    completed = subprocess.run([sys.executable, SCRIPT, folder, "bench", output, "--title",
                                "made by a test", *arguments], capture_output=True, text=True)
    rows = None
    if os.path.exists(output):
        with open(output) as handle:
            rows = handle.read().splitlines()
    return completed, rows


def case_folder(name):
    folder = os.path.join(OUTPUT, name)
    if os.path.isdir(folder):
        for root, _, files in os.walk(folder):
            for file in files:
                os.remove(os.path.join(root, file))
    os.makedirs(folder, exist_ok=True)
    return folder


# Known answers, corners in both orders
@pytest.mark.parametrize("order", [["fast_cold", "tt"], ["tt", "fast_cold"]])
def test_columns_follow_the_corners(order):
    folder = case_folder("columns")
    write_corner(folder, "fast_cold", {"peak_v": "1.7630000000e+00"}, {"pout_dbm": "4.340"})
    write_corner(folder, "tt", {"peak_v": "1.2360000000e+00"}, {"pout_dbm": "1.637"})
    completed, rows = run_script(folder, "--post", "--corner", order[0], "--corner", order[1])
    assert completed.returncode == 0, completed.stderr
    assert rows[0] == "# made by a test"
    assert rows[1] == f"figure,{order[0]},{order[1]}"
    values = {"fast_cold": ("1.763", "4.34"), "tt": ("1.236", "1.637")}
    assert rows[2] == f"peak_v,{values[order[0]][0]},{values[order[1]][0]}"
    assert rows[3] == f"pout_dbm,{values[order[0]][1]},{values[order[1]][1]}"
    assert len(rows) == 4


# Inputs that must fail
def test_missing_post_log_fails():
    folder = case_folder("no_post")
    write_corner(folder, "tt", {"peak_v": "1.2"})
    completed, rows = run_script(folder, "--post", "--corner", "tt")
    assert completed.returncode != 0
    assert "cannot read" in completed.stderr
    assert rows is None


def test_post_log_without_figures_fails():
    folder = case_folder("post_error")
    write_corner(folder, "tt", {"peak_v": "1.2"}, {})
    completed, rows = run_script(folder, "--post", "--corner", "tt")
    assert completed.returncode != 0
    assert "post script" in completed.stderr
    assert rows is None


def test_missing_corner_fails():
    folder = case_folder("no_corner")
    write_corner(folder, "tt", {"peak_v": "1.2"})
    completed, rows = run_script(folder, "--corner", "tt", "--corner", "slow_hot")
    assert completed.returncode != 0
    assert rows is None


def test_figure_missing_at_one_corner_fails():
    folder = case_folder("uneven")
    write_corner(folder, "tt", {"peak_v": "1.2", "crest_v": "1.9"})
    write_corner(folder, "fast_cold", {"peak_v": "1.5"})
    completed, rows = run_script(folder, "--corner", "tt", "--corner", "fast_cold")
    assert completed.returncode != 0
    assert "crest_v" in completed.stderr
    assert rows is None


def test_figure_printed_twice_with_two_values_fails():
    folder = case_folder("twice")
    write_corner(folder, "tt", {"peak_v": "1.2"})
    with open(os.path.join(folder, "spec", "bench", "tt", "run.log"), "a") as handle:
        handle.write("peak_v = 1.3\n")
    completed, rows = run_script(folder, "--corner", "tt")
    assert completed.returncode != 0
    assert rows is None


def test_value_that_is_not_finite_fails():
    folder = case_folder("nan")
    write_corner(folder, "tt", {"peak_v": "nan"})
    completed, rows = run_script(folder, "--corner", "tt")
    assert completed.returncode != 0
    assert rows is None


def test_log_without_figures_fails():
    folder = case_folder("empty")
    write_corner(folder, "tt", {})
    completed, rows = run_script(folder, "--corner", "tt")
    assert completed.returncode != 0
    assert "no figure" in completed.stderr
    assert rows is None
