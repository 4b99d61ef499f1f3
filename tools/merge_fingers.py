#!/usr/bin/env python3
"""Jeweltx finger merge of an extracted netlist"""

import argparse
import re
import sys
from collections import OrderedDict

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")


class MergeError(Exception):
    pass


def number(text, where):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([fpnum]?)", text.lower())
    if not match:
        raise MergeError(f"{where}: {text!r} is not a number")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def join_continuations(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise MergeError("the netlist starts with a continuation line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parse_mos(line, where):
    fields = line.split()
    if len(fields) < 6:
        raise MergeError(f"{where}: a transistor needs four nets and a model: {line!r}")
    name, drain, gate, source, body, model = fields[:6]
    values = {}
    for field in fields[6:]:
        key, separator, value = field.partition("=")
        if not separator:
            raise MergeError(f"{where}: unreadable parameter {field!r}")
        values[key.lower()] = value
    for key in ("w", "l"):
        if key not in values:
            raise MergeError(f"{where}: transistor {name} has no {key}")
    return name, [drain, gate, source, body], model, values


def merge(text):
    """Merge the fingers of every transistor that share nets, model and length."""
    output = []
    groups = None
    counts = {"fingers": 0, "devices": 0, "dummies": 0}
    for index, line in enumerate(join_continuations(text), 1):
        where = f"line {index}"
        lower = line.strip().lower()

        # Open and close each subcircuit
        if lower.startswith(".subckt"):
            if groups is not None:
                raise MergeError(f"{where}: subcircuit opens inside another")
            groups = OrderedDict()
            output.append(line)
            continue
        if lower.startswith(".ends"):
            if groups is None:
                raise MergeError(f"{where}: .ends without .subckt")
            output.extend(emit(groups, counts))
            groups = None
            output.append(line)
            continue

        # Collect the fingers of each device
        fields = lower.split()
        if groups is not None and len(fields) >= 6 and fields[0].startswith("x") and fields[5] in MOS_MODELS:
            name, nets, model, values = parse_mos(line.strip(), where)
            drain, gate, source, body = nets
            counts["fingers"] += 1

            # Drop dummies whose every terminal is one net
            if len({net.lower() for net in nets}) == 1:
                counts["dummies"] += 1
                continue

            # Order drain and source, because neighbouring fingers share them swapped
            swapped = drain.lower() > source.lower()
            if swapped:
                drain, source = source, drain
            key = (drain.lower(), gate.lower(), source.lower(), body.lower(), model.lower(),
                   number(values["l"], where))
            entry = groups.setdefault(key, {"name": name, "nets": (drain, gate, source, body),
                                            "model": model, "l": values["l"], "w": 0.0, "ng": 0,
                                            "as": 0.0, "ad": 0.0, "ps": 0.0, "pd": 0.0})
            entry["w"] += number(values["w"], where)
            entry["ng"] += int(number(values.get("ng", "1"), where))
            pairs = (("as", "ad"), ("ps", "pd"))
            for near, far in pairs:
                first, second = (far, near) if swapped else (near, far)
                entry[near] += number(values.get(first, "0"), where)
                entry[far] += number(values.get(second, "0"), where)
            continue
        output.append(line)

    if groups is not None:
        raise MergeError("the netlist ends inside a subcircuit")
    if counts["fingers"] == 0:
        raise MergeError("no transistor found")
    return "\n".join(output) + "\n", counts


def emit(groups, counts):
    lines = []
    for entry in groups.values():
        counts["devices"] += 1
        nets = " ".join(entry["nets"])
        lines.append(
            f"{entry['name']} {nets} {entry['model']} w={entry['w'] * 1e6:.6g}u l={entry['l']} "
            f"ng={entry['ng']} as={entry['as'] * 1e12:.6g}p ad={entry['ad'] * 1e12:.6g}p "
            f"ps={entry['ps'] * 1e6:.6g}u pd={entry['pd'] * 1e6:.6g}u pre_layout=0")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source", help="extracted netlist")
    parser.add_argument("target", help="merged netlist to write")
    args = parser.parse_args(argv)
    try:
        try:
            with open(args.source) as handle:
                text = handle.read()
        except OSError as error:
            raise MergeError(f"cannot read {args.source}: {error.strerror}")
        merged, counts = merge(text)
    except MergeError as error:
        print(f"merge_fingers: error: {error}", file=sys.stderr)
        return 1
    with open(args.target, "w") as handle:
        handle.write(merged)
    print(f"merge_fingers: {args.source}: {counts['fingers']} fingers into "
          f"{counts['devices']} devices, {counts['dummies']} dummies dropped")
    return 0


if __name__ == "__main__":
    sys.exit(main())
