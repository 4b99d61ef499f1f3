"""Tests of the finger merge"""

import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "tools"))

import merge_fingers  # noqa: E402

CASE = os.path.join(HERE, "cases", "fingers.spice")
SCRIPT = os.path.join(HERE, "..", "tools", "merge_fingers.py")


def devices(text):
    lines = [line.split() for line in text.splitlines() if line.startswith("X")]
    return {fields[0]: (fields[1:6], dict(field.split("=") for field in fields[6:]))
            for fields in lines}


def test_fingers_merge_with_their_junctions():
    with open(CASE) as handle:
        merged, counts = merge_fingers.merge(handle.read())
    found = devices(merged)
    nets, values = found["X0"]
    assert nets == ["DRAIN", "GATE", "SOURCE", "VSS", "sg13_lv_nmos"]
    assert values["w"] == "2u" and values["ng"] == "2"
    # The second finger lists its nets swapped, so its as belongs to the drain
    assert values["ad"] == "0.76p" and values["as"] == "0.68p"
    assert values["pd"] == "4.76u" and values["ps"] == "4.68u"
    assert counts == {"fingers": 5, "devices": 3, "dummies": 1}


def test_other_length_and_model_stay_apart():
    with open(CASE) as handle:
        found = devices(merge_fingers.merge(handle.read())[0])
    assert set(found) == {"X0", "X3", "X4"}
    assert found["X4"][1]["l"] == "0.3u" and found["X4"][1]["w"] == "1u"
    assert found["X3"][0][4] == "sg13_lv_pmos"


def test_wiring_is_kept():
    with open(CASE) as handle:
        merged = merge_fingers.merge(handle.read())[0]
    assert "Cw0 DRAIN VSS 1.5e-15" in merged
    assert ".subckt pair VDD VSS GATE DRAIN SOURCE" in merged


@pytest.mark.parametrize("text, message", [
    (".subckt a D G S B\nX0 D G S B sg13_lv_nmos w=1u l=0.13u as=oops\n.ends\n", "not a number"),
    (".subckt a D G S B\nX0 D G S B sg13_lv_nmos l=0.13u\n.ends\n", "has no w"),
    (".subckt a D G S B\nX0 D G S B sg13_lv_nmos w=1u l=0.13u\n", "ends inside"),
    (".subckt a D G S B\nR0 D S 1k\n.ends\n", "no transistor"),
])
def test_garbled_netlist_fails(text, message):
    with pytest.raises(merge_fingers.MergeError, match=message):
        merge_fingers.merge(text)


def test_missing_file_fails(tmp_path):
    completed = subprocess.run([sys.executable, SCRIPT, str(tmp_path / "none.spice"),
                                str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert completed.returncode == 1
    assert "cannot read" in completed.stderr
    assert not (tmp_path / "out.spice").exists()
