"""Jeweltx model records: cards, record files and the mismatch pairing"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import model_records  # noqa: E402

from test_model import CARD  # noqa: E402


def write_card(folder, card):
    model_records.model.write_card(folder, card)
    return folder / "model.card"


def test_card_reads_back(tmp_path):
    card = model_records.read_card(write_card(tmp_path, CARD))
    assert card == pytest.approx(CARD)


def test_card_refuses_missing_parameter(tmp_path):
    path = write_card(tmp_path, CARD)
    text = path.read_text().replace("+ conductance=0.0005\n", "", 1)
    path.write_text(text)
    with pytest.raises(model_records.model.ModelError, match="conductance"):
        model_records.read_card(path)


def test_record_keeps_other_sources(tmp_path):
    path = tmp_path / "power_vs_supply.csv"
    path.write_text("# transistors: made by a run\nsource,vdd,pout_dbm\ntransistors,1.2,1.6\nmodel,1.2,9.9\n")
    model_records.write_csv(path, "model: made by another run", ["source", "vdd", "pout_dbm"],
                            [["model", 1.2, "1.7"]])
    lines = path.read_text().splitlines()
    assert lines == ["# transistors: made by a run", "# model: made by another run", "source,vdd,pout_dbm",
                     "transistors,1.2,1.6", "model,1.2,1.7"]


def test_record_refuses_other_columns(tmp_path):
    path = tmp_path / "power_vs_supply.csv"
    path.write_text("# transistors: made by a run\nsource,temp,pout_dbm\ntransistors,27,1.6\n")
    with pytest.raises(model_records.model.ModelError, match="columns"):
        model_records.write_csv(path, "model: made by a run", ["source", "vdd", "pout_dbm"], [])


def test_records_need_their_comment(tmp_path):
    path = tmp_path / "mismatch_stage.csv"
    path.write_text("source,corner,seed,imbalance_pct\ntransistors,slow_cold,1,0.1\n")
    with pytest.raises(model_records.model.ModelError, match="comment"):
        model_records.read_records(path)


def test_mismatch_pairs_by_seed_in_seconds_and_fractions():
    buffer = [{"seed": "2", "skew_ps": "-3.5", "duty_difference_pct": "-3.0"},
              {"seed": "1", "skew_ps": "2.0", "duty_difference_pct": "1.5"}]
    stage = [{"seed": "1", "imbalance_pct": "0.4"}, {"seed": "2", "imbalance_pct": "-0.2"}]
    points = model_records.mismatch_points(buffer, stage, CARD)
    assert [point["seed"] for point in points] == [2, 1]
    assert points[0]["skew"] == pytest.approx(-3.5e-12)
    assert points[0]["imbalance"] == pytest.approx(-0.002)
    assert points[1]["imbalance"] == pytest.approx(0.004)
    # 1.5% of the 409.836 ps period
    assert points[1]["on_time_difference"] == pytest.approx(6.1475e-12, abs=0.001e-12)
    assert points[0]["on_time_difference"] == pytest.approx(-0.03 * model_records.model.PERIOD)


def test_mismatch_takes_the_delay_and_not_the_worse_edge():
    # Edge pairs of +3 and -1 ps delay the N half by their mean, 1 ps. The worse edge, 3 ps,
    # would count again the part that the duty difference already holds.
    buffer = [{"seed": "1", "skew_rise_ps": "3.0", "skew_fall_ps": "-1.0", "skew_edge_ps": "3.0",
               "skew_ps": "1.0", "duty_difference_pct": "0.98"}]
    points = model_records.mismatch_points(buffer, [{"seed": "1", "imbalance_pct": "0"}], CARD)
    assert points[0]["skew"] == pytest.approx(1.0e-12)


@pytest.mark.parametrize("column", ["skew_ps", "duty_difference_pct"])
def test_mismatch_refuses_a_buffer_record_without_its_column(column):
    row = {"seed": "1", "skew_edge_ps": "1.0", "skew_ps": "0.5", "duty_difference_pct": "0.2"}
    del row[column]
    with pytest.raises(model_records.model.ModelError, match=column):
        model_records.mismatch_points([row], [{"seed": "1", "imbalance_pct": "0.1"}], CARD)


@pytest.mark.parametrize("key", ["on_time_difference", "branch_hd2_phase"])
def test_card_refuses_missing_duty_parameters(tmp_path, key):
    path = write_card(tmp_path, CARD)
    lines = [line for line in path.read_text().splitlines() if not line.startswith(f"+ {key}=")]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(model_records.model.ModelError, match=key):
        model_records.read_card(path)


def test_mismatch_refuses_missing_seed():
    with pytest.raises(model_records.model.ModelError, match="seed 3"):
        model_records.mismatch_points([{"seed": "3", "skew_edge_ps": "1"}], [], CARD)


def test_points_take_the_cards_skew_unless_their_own(tmp_path):
    # The card's 10 ps and 2% give -16.218 dB; a sample's 0 ps and 2% give -40 dB
    print("test_model_records: evaluating the hand-worked card at two points")
    model_records.model.write_spiceinit(tmp_path)
    point = {"vdd": 1.2, "temp": 27, "en": 1, "range": 1, "code": 15}
    results = model_records.evaluate(tmp_path, CARD, [point, dict(point, skew=0.0)])
    assert results[0][0] == pytest.approx(2.7445, abs=0.001)
    assert results[0][1] == pytest.approx(2.7445 - 20 - 13 - 16.2184, abs=0.002)
    assert results[1][1] == pytest.approx(2.7445 - 20 - 13 - 40, abs=0.002)


def test_points_take_their_own_on_time(tmp_path):
    # No skew or imbalance and a P half 2 ps longer: (pi / 2) 0.00488 of the carrier, -42.309 dBc
    print("test_model_records: evaluating the hand-worked card with a sample's on-time difference")
    model_records.model.write_spiceinit(tmp_path)
    point = {"vdd": 1.2, "temp": 27, "en": 1, "range": 1, "code": 15,
             "skew": 0.0, "imbalance": 0.0, "on_time_difference": 2e-12}
    results = model_records.evaluate(tmp_path, CARD, [point])
    assert results[0][1] == pytest.approx(2.7445 - 13 - 42.3092, abs=0.002)
