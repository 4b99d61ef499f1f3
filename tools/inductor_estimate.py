#!/usr/bin/env python3
"""Jeweltx inductor estimate"""

import argparse
import math
import os
import sys

MU0 = 4e-7 * math.pi

# Current-sheet coefficients of an octagonal spiral
OCTAGON = (1.07, 2.29, 0.0, 0.19)

# Capacitance to the substrate from the kit's Magic extraction rules, aF/um^2 and aF/um
SUBSTRATE = {"TopMetal2": (3.233, 31.175), "TopMetal1": (5.649, 37.383)}
LAYERS = {"TopMetal2": (134, 0), "TopMetal1": (126, 0), "IND": (27, 0)}


class EstimateError(Exception):
    pass


def current_sheet(turns, inner_um, outer_um):
    """Inductance in H of an octagonal spiral by the current-sheet expression."""
    if turns < 1 or inner_um <= 0 or outer_um <= inner_um:
        raise EstimateError(f"no spiral of {turns} turns from {inner_um} to {outer_um} um")
    c1, c2, c3, c4 = OCTAGON
    average = 0.5 * (inner_um + outer_um) * 1e-6
    fill = (outer_um - inner_um) / (outer_um + inner_um)
    return MU0 * turns ** 2 * average * c1 / 2 * (math.log(c2 / fill) + c3 * fill + c4 * fill ** 2)


def outer_diameter(turns, width_um, space_um, inner_um):
    """Outer diameter of the kit's inductor2 across its flats."""
    return inner_um + 2 * turns * width_um + 2 * (turns - 1) * space_um


def solve_inner(target_h, turns, width_um, space_um, low_um=20.0, high_um=600.0):
    """Inner diameter whose spiral has the target inductance, by bisection."""
    def inductance(inner):
        return current_sheet(turns, inner, outer_diameter(turns, width_um, space_um, inner))
    if not inductance(low_um) < target_h < inductance(high_um):
        raise EstimateError(f"{target_h * 1e9:.3f} nH lies outside {low_um} to {high_um} um "
                            f"for {turns} turns of {width_um} um")
    for _ in range(60):
        middle = 0.5 * (low_um + high_um)
        if inductance(middle) < target_h:
            low_um = middle
        else:
            high_um = middle
    return round(0.5 * (low_um + high_um), 2)


def substrate_capacitance(areas):
    """Capacitance in F to the substrate from {layer: (area um^2, perimeter um)}."""
    total = 0.0
    for layer, (area, perimeter) in areas.items():
        if layer not in SUBSTRATE:
            raise EstimateError(f"no substrate capacitance for layer {layer}")
        per_area, per_edge = SUBSTRATE[layer]
        total += (area * per_area + perimeter * per_edge) * 1e-18
    return total


def loss_resistances(inductance, f0, quality):
    """Series and parallel resistance that give the same Q at f0 and 3f0.

    With x = Rs/(w0 L) and y = w0 L/Rp, 1/Q = x + y at f0 and x/3 + 3y at 3f0,
    so x = 0.75/Q and y = 0.25/Q.
    """
    reactance = 2 * math.pi * f0 * inductance
    return 0.75 / quality * reactance, reactance * quality / 0.25


def quality_factor(inductance, series, parallel, frequency):
    """Q of L in series with Rs, both across Rp."""
    omega = 2 * math.pi * frequency
    branch = complex(series, omega * inductance)
    impedance = branch * parallel / (branch + parallel)
    return impedance.imag / impedance.real


def draw(turns, width_um, space_um, inner_um):
    """Draw the kit's inductor2 PCell and measure its metal and footprint."""
    try:
        kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
    except KeyError:
        raise EstimateError("PDK_ROOT is not set")
    sys.path[:0] = [kit, os.path.join(kit, "pycell4klayout-api/source/python")]
    import klayout.db as db
    sys.modules["pya"] = db
    import sg13g2_pycell_lib  # noqa: F401

    layout = db.Layout()
    cell = layout.create_cell("inductor2", "SG13_dev", {
        "w": f"{width_um}u", "s": f"{space_um}u", "d": f"{inner_um}u", "nr_r": turns})
    if cell is None:
        raise EstimateError("the kit has no PCell inductor2")
    measured = {}
    for name, (number, datatype) in LAYERS.items():
        region = db.Region(cell.begin_shapes_rec(layout.layer(number, datatype))).merged()
        measured[name] = (region.area() * layout.dbu ** 2, region.perimeter() * layout.dbu,
                          region.bbox().to_dtype(layout.dbu))
    if measured["TopMetal2"][0] <= 0:
        raise EstimateError("the PCell drew no TopMetal2")
    return measured


def estimate(target_h, turns, width_um, space_um, f0, quality):
    inner = solve_inner(target_h, turns, width_um, space_um)
    measured = draw(turns, width_um, space_um, inner)
    spiral = measured["TopMetal2"][2]
    outer = spiral.width()
    expected = outer_diameter(turns, width_um, space_um, inner)
    if abs(outer - expected) > 0.1:
        raise EstimateError(f"drawn spiral is {outer:.2f} um across, expected {expected:.2f} um")
    inductance = current_sheet(turns, inner, outer)
    capacitance = substrate_capacitance({layer: measured[layer][:2] for layer in SUBSTRATE})
    series, parallel = loss_resistances(inductance, f0, quality)
    footprint = measured["IND"][2]
    return {
        "turns": turns, "width_um": width_um, "space_um": space_um, "inner_um": inner,
        "outer_um": round(outer, 2), "inductance_nh": inductance * 1e9,
        "substrate_ff": capacitance * 1e15, "series_ohm": series, "parallel_ohm": parallel,
        "q_f0": quality_factor(inductance, series, parallel, f0),
        "q_3f0": quality_factor(inductance, series, parallel, 3 * f0),
        "footprint_um": (round(footprint.width(), 2), round(footprint.height(), 2)),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--inductance", type=float, required=True, action="append",
                        help="target inductance in nH, once per inductor")
    parser.add_argument("--turns", type=int, required=True, action="append")
    parser.add_argument("--width", type=float, required=True, action="append", help="um")
    parser.add_argument("--space", type=float, default=2.1, help="um (default 2.1)")
    parser.add_argument("--f0", type=float, default=2.44e9, help="LO frequency in Hz")
    parser.add_argument("--quality", type=float, default=10.0, help="Q at f0 and 3f0")
    args = parser.parse_args(argv)
    if not len(args.inductance) == len(args.turns) == len(args.width):
        parser.error("give --inductance, --turns and --width once for each inductor")

    try:
        for target, turns, width in zip(args.inductance, args.turns, args.width):
            print(f"inductor_estimate: drawing {target} nH, {turns} turns of {width} um",
                  file=sys.stderr)
            result = estimate(target * 1e-9, turns, width, args.space, args.f0, args.quality)
            width_um, height_um = result.pop("footprint_um")
            fields = [f"{key}={value:.4g}" if isinstance(value, float) else f"{key}={value}"
                      for key, value in result.items()]
            print(" ".join(fields + [f"footprint_um={width_um:g}x{height_um:g}"]))
    except EstimateError as error:
        print(f"inductor_estimate: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
