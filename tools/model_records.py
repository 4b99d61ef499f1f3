#!/usr/bin/env python3
"""Jeweltx model records: power against code, supply and temperature, and HD2 under mismatch"""

import argparse
import csv
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import model  # noqa: E402
from collect_records import RecordError, read_netlist  # noqa: E402

CORNERS = ["tt", "slow_cold", "slow_hot", "fast_cold", "fast_hot"]
SUPPLIES = [round(1.08 + 0.02 * k, 2) for k in range(13)]
TEMPERATURES = list(range(-40, 90, 5))
HALVES = ("skew", "imbalance", "on_time_difference")
BUFFER_COLUMNS = ("skew_ps", "duty_difference_pct")


def read_card(path):
    """The parameters of the extracted card, jeweltx_card, in a model.card file."""
    card = {}
    current = None
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words[:1] == [".model"]:
            current = words[1]
        elif words[:1] == ["+"] and current == "jeweltx_card":
            key, separator, value = words[1].partition("=")
            if not separator:
                raise model.ModelError(f"{path}: unreadable card line {line!r}")
            card[key] = float(value)
    missing = [key for key in model.CARD if key not in card]
    if missing:
        raise model.ModelError(f"{path}: card lacks {', '.join(missing)}")
    return card


def run_netlist(runs):
    """The netlist of the model bench's runs, the same at every corner."""
    found = {read_netlist(runs / corner) for corner in CORNERS}
    if len(found) != 1:
        raise model.ModelError(f"{runs}: corners differ in their netlists: {sorted(found)}")
    return found.pop()


def evaluate(folder, card, points):
    """POUT and HD2 of the compiled model at each point: vdd, temp, en, range, code, and the
    halves' skew, imbalance and on-time difference.

    A point without its own skew, imbalance or on-time difference takes the card's,
    which the model bench took from the corner's block runs.
    """
    results = [None] * len(points)
    temperatures = sorted({point["temp"] for point in points})
    for group, temp in enumerate(temperatures):
        lines = [f"Jeweltx model records at {temp} C", ".option num_threads=1", f".temp {temp}"]
        names = []
        for index, point in enumerate(points):
            if point["temp"] != temp:
                continue
            changes = {key: point.get(key, card[key]) for key in HALVES}
            values = " ".join(f"{key}={changes.get(key, card[key]):.9g}" for key in model.CARD)
            supply = f"supply{index}"
            pins = [supply if point["en"] else "0", supply if point["range"] else "0"]
            pins += [supply if point["code"] >> bit & 1 else "0" for bit in range(4)]
            lines.append(f".model card{index} jeweltx {values}")
            lines.append(f"V{supply} {supply} 0 {point['vdd']}")
            lines.append(f"N{index} {supply} 0 {' '.join(pins)} pout{index} hd2{index} hd3{index} card{index}")
            names.append(index)
        lines += [".control", "op"]
        lines += [f"print v(pout{index}) v(hd2{index})" for index in names]
        lines += [".endc", ".end"]
        deck = folder / f"records{group}.sp"
        deck.write_text("\n".join(lines) + "\n")
        expect = [f"v({kind}{index})" for index in names for kind in ("pout", "hd2")]
        figures = model.run_deck(folder, f"records{group}", deck, [], expect)
        for index in names:
            results[index] = (figures[f"v(pout{index})"], figures[f"v(hd2{index})"])
    return results


def read_records(path):
    """Rows of a record CSV whose first line is its comment."""
    with open(path, newline="") as handle:
        first = handle.readline()
        if not first.startswith("#"):
            raise model.ModelError(f"{path}: first line is not the comment naming its run")
        rows = list(csv.DictReader(handle))
    if not rows:
        raise model.ModelError(f"{path}: no rows")
    return rows


def mismatch_points(buffer_rows, stage_rows, card):
    """Pair the buffer's and the stage's samples by seed, for the model's HD2 at code 15, high range.

    The two blocks draw their mismatch independently, so the pairing by seed is
    as good as any other. Each buffer sample gives the model's skew as the mean of
    its two edge pairs' skews, which is the N half's delay, and its on-time
    difference as the duty difference of the halves, as the model bench takes both.
    """
    stage = {row["seed"]: float(row["imbalance_pct"]) for row in stage_rows}
    points = []
    for row in buffer_rows:
        if row["seed"] not in stage:
            raise model.ModelError(f"stage records lack seed {row['seed']}")
        missing = [column for column in BUFFER_COLUMNS if not row.get(column)]
        if missing:
            raise model.ModelError(f"buffer record of seed {row['seed']} lacks {', '.join(missing)}")
        points.append({"seed": int(row["seed"]), "vdd": card["supply_nominal"], "temp": card["temp_nominal"],
                       "en": 1, "range": 1, "code": 15, "skew": float(row["skew_ps"]) * 1e-12,
                       "imbalance": stage[row["seed"]] / 100,
                       "on_time_difference": float(row["duty_difference_pct"]) / 100 * model.PERIOD})
    return points


def write_csv(path, comment, header, rows):
    """Write the model's rows and comment into a record, keeping every other source's."""
    comments, kept = [], []
    if path.exists():
        lines = path.read_text().splitlines()
        comments = [line for line in lines if line.startswith("#") and not line.startswith("# model:")]
        table = [line for line in lines if line and not line.startswith("#")]
        if not table or table[0].split(",") != header:
            raise model.ModelError(f"{path}: its columns differ from {header}")
        kept = [row for row in csv.reader(table[1:]) if row and row[0] != "model"]
    with open(path, "w", newline="") as handle:
        for line in comments + [f"# {comment}"]:
            handle.write(line + "\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(header)
        writer.writerows(kept + rows)
    print(f"model_records: wrote {len(rows)} model rows to {path}", file=sys.stderr)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", help="the model bench's run folder, holding CORNER/model.card")
    parser.add_argument("--agree", help="the agree bench's run folder, holding CORNER/command.log")
    parser.add_argument("--records", default=str(ROOT / "doc/records"), help="folder of the CSV records")
    parser.add_argument("--limit", type=float, default=-43.0, help="HD2 limit of the mismatch row in dBm")
    parser.add_argument("--command", required=True, help="the signoff sim command of the model run")
    parser.add_argument("--work", default=str(ROOT / "build/records/model_points"), help="folder for the model decks")
    args = parser.parse_args(argv)
    runs, records, work = Path(args.runs), Path(args.records), Path(args.work)
    work.mkdir(parents=True, exist_ok=True)
    records.mkdir(parents=True, exist_ok=True)
    try:
        source = (f"model: made by {args.command}, then tools/model_records.py on its cards; "
                  f"{run_netlist(runs)}")
        model.write_spiceinit(work)
        cards = {corner: read_card(runs / corner / "model.card") for corner in CORNERS}

        # Power against code at each corner's own supply and temperature
        rows = []
        for corner, card in cards.items():
            points = [{"vdd": card["supply_nominal"], "temp": card["temp_nominal"], "en": 1, "range": high,
                       "code": code} for high in (1, 0) for code in range(1, 16)]
            for point, (pout, _) in zip(points, evaluate(work, card, points)):
                rows.append(["model", corner, "high" if point["range"] else "low", point["code"], f"{pout:.4f}"])
        write_csv(records / "power_vs_code.csv", source,
                  ["source", "corner", "range", "code", "pout_dbm"], rows)

        # Power against supply and temperature at tt, code 15, high range
        typical = cards["tt"]
        points = [{"vdd": vdd, "temp": typical["temp_nominal"], "en": 1, "range": 1, "code": 15} for vdd in SUPPLIES]
        rows = [["model", point["vdd"], f"{pout:.4f}"] for point, (pout, _) in zip(points, evaluate(work, typical, points))]
        write_csv(records / "power_vs_supply.csv", source, ["source", "vdd", "pout_dbm"], rows)
        points = [{"vdd": typical["supply_nominal"], "temp": temp, "en": 1, "range": 1, "code": 15} for temp in TEMPERATURES]
        rows = [["model", point["temp"], f"{pout:.4f}"] for point, (pout, _) in zip(points, evaluate(work, typical, points))]
        write_csv(records / "power_vs_temperature.csv", source, ["source", "temp", "pout_dbm"], rows)

        # Map the buffer's and the stage's mismatch samples through the model's HD2 at slow_cold
        cold = cards["slow_cold"]
        points = mismatch_points(read_records(records / "mismatch_buffer.csv"),
                                 read_records(records / "mismatch_stage.csv"), cold)
        results = evaluate(work, cold, points)
        # Mark the rows LON late, the skew of the buffer's samples
        rows = [["model", "slow_cold", point["seed"], "late", f"{pout:.4f}", f"{hd2:.3f}", f"{hd2 - pout:.3f}"]
                for point, (pout, hd2) in zip(points, results)]
        write_csv(records / "mismatch_mc.csv",
                  source + ", slow_cold card, with the skew_ps and duty_difference_pct of mismatch_buffer.csv "
                  "and the imbalance_pct of mismatch_stage.csv paired by seed",
                  ["source", "corner", "seed", "lon", "pout_dbm", "hd2_dbm", "hd2_dbc"], rows)
        passing = sum(hd2 <= args.limit for _, hd2 in results)
        worst = max(hd2 for _, hd2 in results)
        print(f"model_records: HD2 at most {args.limit} dBm in {passing} of {len(results)} samples, "
              f"worst {worst:.2f} dBm", file=sys.stderr)

        # Parameters and agreement at each corner
        rows = []
        for corner in CORNERS:
            log = runs / corner / "command.log"
            figures = model.parse_figures(log.read_text(), log)
            if args.agree:
                log = Path(args.agree) / corner / "command.log"
                figures.update(model.parse_figures(log.read_text(), log))
            for name, value in figures.items():
                if name != "step_high_db" and name != "step_low_db":
                    rows.append(["model", corner, name, f"{value:.6g}"])
        write_csv(records / "model_parameters.csv", source,
                  ["source", "corner", "figure", "value"], rows)
    except (model.ModelError, RecordError, OSError, ValueError) as error:
        print(f"model_records: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
