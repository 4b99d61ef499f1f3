# Jeweltx layout
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [str(KIT), str(KIT / "pycell4klayout-api/source/python")]
import klayout.db as db  # noqa: E402

# Load the kit's PCells, whose code imports pya
sys.modules["pya"] = db
import sg13g2_pycell_lib  # noqa: E402,F401

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "nwell": (31, 0),
    "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0),
    "metal3": (30, 0), "via3": (49, 0), "metal4": (50, 0), "via4": (66, 0),
    "metal5": (67, 0), "topvia1": (125, 0), "topmetal1": (126, 0),
}
METALS = ["metal1", "metal2", "metal3", "metal4", "metal5", "topmetal1"]
# Cut above each metal with its size, array space and enclosure
CUTS = [("via1", 0.19, 0.29, 0.05), ("via2", 0.19, 0.29, 0.05), ("via3", 0.19, 0.29, 0.05),
        ("via4", 0.19, 0.29, 0.05), ("topvia1", 0.42, 0.42, 0.42)]
GRID = 0.005


def snap(value):
    return round(value / GRID) * GRID


class Device:
    """A placed PCell, in the coordinates of the sheet that placed it."""

    def __init__(self, cell, x, y):
        layout = cell.layout()

        def merged(name):
            region = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[name]))).merged()
            boxes = [polygon.bbox().to_dtype(layout.dbu) for polygon in region.each()]
            return sorted((b.left + x, b.bottom + y, b.right + x, b.top + y) for b in boxes)

        self.strips = merged("metal1")
        self.gates = merged("poly")
        self.left, self.bottom, self.right, self.top = max(merged("activ"), key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
        self.sources, self.drains = self.strips[0::2], self.strips[1::2]

    @property
    def width(self):
        return self.right - self.left


class Sheet:
    """Draws into one cell through a transformation, so that a mirrored row is the same code."""

    def __init__(self, cell, trans=None):
        self.cell, self.layout = cell, cell.layout()
        self.trans = trans or db.DCplxTrans()

    def mirrored(self):
        return Sheet(self.cell, self.trans * db.DCplxTrans(1, 0, True, 0, 0))

    def box(self, layer, x1, y1, x2, y2):
        box = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(box.transformed(self.trans))
        return (box.left, box.bottom, box.right, box.top)

    def label(self, layer, text, x, y):
        number = LAYERS[layer][0]
        point = self.trans * db.DPoint(x, y)
        self.cell.shapes(self.layout.layer(number, 25)).insert(db.DText(text, point.x, point.y))

    def pcell(self, name, x, y, **params):
        cell = self.layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in params.items()})
        if cell is None:
            raise SystemExit(f"draw: the kit has no PCell {name}")
        self.cell.insert(db.DCellInstArray(cell.cell_index(), self.trans * db.DCplxTrans(x, y)))
        return cell

    def device(self, model, x, y, w, l, ng):
        return Device(self.pcell("nmos" if "nmos" in model else "pmos", x, y, w=w, l=l, ng=ng), x, y)

    def cuts(self, cut, x1, y1, x2, y2):
        """Fill a box with as many cuts as fit inside its enclosure."""
        name, size, space, margin = cut
        x1, x2, y1, y2 = min(x1, x2) + margin, max(x1, x2) - margin, min(y1, y2) + margin, max(y1, y2) - margin
        columns = int((x2 - x1 - size + 1e-6) // (size + space)) + 1
        rows = int((y2 - y1 - size + 1e-6) // (size + space)) + 1
        if columns < 1 or rows < 1:
            raise SystemExit(f"draw: no room for {name} in ({x1:.3f},{y1:.3f};{x2:.3f},{y2:.3f})")
        left = x1 + (x2 - x1 - columns * size - (columns - 1) * space) / 2
        bottom = y1 + (y2 - y1 - rows * size - (rows - 1) * space) / 2
        for column in range(columns):
            for row in range(rows):
                x, y = snap(left + column * (size + space)), snap(bottom + row * (size + space))
                self.box(name, x, y, x + size, y + size)

    def stack(self, lower, upper, x1, y1, x2, y2):
        """Metal from layer lower to layer upper over one box, with the cuts between them."""
        first, last = METALS.index(lower), METALS.index(upper)
        for level in range(first, last + 1):
            self.box(METALS[level], x1, y1, x2, y2)
        for level in range(first, last):
            self.cuts(CUTS[level], x1, y1, x2, y2)
        return (x1, y1, x2, y2)

    def gate_bar(self, device, side, reach=None):
        """Contact every gate finger through a poly bar above (side 1) or below (side -1) the channel."""
        edge = device.top + 0.18 if side > 0 else device.bottom - 0.48
        left, right = device.gates[0][0] - 0.1, device.gates[-1][2] + 0.1
        if reach is not None:
            left, right = min(left, reach), max(right, reach)
        self.box("poly", left, edge, right, edge + 0.3)
        for gate in device.gates:
            middle = (gate[0] + gate[2]) / 2
            self.box("cont", middle - 0.08, edge + 0.07, middle + 0.08, edge + 0.23)
        return self.box("metal1", left, edge + 0.04, right, edge + 0.26)

    def strap(self, strips, y1, y2, x1=None, x2=None):
        """Metal2 across some strips between y1 and y2, with a column of Via1 on each."""
        for strip in strips:
            middle = (strip[0] + strip[2]) / 2
            self.box("metal1", middle - 0.105, y1, middle + 0.105, y2)
            self.cuts(CUTS[0], middle - 0.145, y1, middle + 0.145, y2)
        left = strips[0][0] - 0.1 if x1 is None else x1
        right = strips[-1][2] + 0.1 if x2 is None else x2
        return self.box("metal2", left, y1, right, y2)

    def extend(self, strips, y1, y2):
        for strip in strips:
            self.box("metal1", strip[0], y1, strip[2], y2)


def read_devices(path):
    """Instance name: (model, nodes, parameters) for every X line of a subcircuit file."""
    devices = {}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words or not words[0].startswith("X"):
            continue
        model = next(word for word in words if word.startswith(("sg13_", "cap_")))
        at = words.index(model)
        params = dict(word.split("=", 1) for word in words[at + 1:])
        devices[words[0]] = (model, words[1:at], params)
    return devices


# Output stage floorplan
# Units along each row, left to right, and the half on the top row. Each binary
# group sits symmetrically about the middle column, and each group of two or
# more puts half its P units on each row, so that every group's P and N
# centroids meet at the centre of the array.
UNITS = [7, 8, 3, 9, 4, 10, 1, 0, 2, 11, 5, 12, 6, 13, 14]
TOP = "PNPNPNPPNPNPNPN"
PITCH = 9.4                         # unit column pitch
# Stack each drain bus on Metal4 and Metal5, 3 um wide, for 10 mA at 2 mA/um a layer.
BUS = (0.5, 3.5)                    # near drain bus, above the axis
CASCODE_Y, LO_Y = 3.6, 7.0          # bottom of the cascode and LO actives
TRACKS = [6.3 + 0.85 * k for k in range(4)]  # cascode gate tracks, Metal4
RAIL = (9.45, 10.55)                # VSS rail with its substrate tie
# Carry VSS on TopMetal1, since a row returns up to 10 mA and Metal1 takes 1 mA/um.
TOP_RAIL = (9.35, 11.0)
# Offset the two rows' drain drops, so that they pass each other 1.3 um apart at the axis.
DROPS = {"top": [0.8, 4.6], "bottom": [2.9, 6.7]}
LO_GATE_X, RAIL_TAP_X, CASCODE_GATE_X = 2.4, 4.5, 7.4
SLICE = 4.8                         # switch group pitch
CHANNEL = 0.6                       # cascode gate line width and space


def draw_unit(sheet, devices, x, half, index, drops, near):
    """One unit cell in a row drawn above the axis, LO transistor over its cascode; half "" is a dummy."""
    name = half.lower() or "p"
    lo_model, _, lo = devices[f"Xlo_{name}{index}"]
    cascode_model, nodes, cas = devices[f"Xcascode_{name}{index}"]
    cascode = sheet.device(cascode_model, x, CASCODE_Y, cas["w"], cas["l"], cas["ng"])
    transistor = sheet.device(lo_model, x, LO_Y, lo["w"], lo["l"], lo["ng"])
    cascode_bar = sheet.gate_bar(cascode, 1)
    lo_bar = sheet.gate_bar(transistor, -1, reach=x + LO_GATE_X + 0.5)
    # Tap the rail up to TopMetal1, whose rail overlaps the TopVia1 far beyond its 0.42 um
    tap = (x + RAIL_TAP_X, RAIL[0] + 0.15, x + RAIL_TAP_X + 1.0, RAIL[1] - 0.05)
    sheet.stack("metal1", "metal5", *tap)
    sheet.cuts(("topvia1", 0.42, 0.42, 0.1), *tap)
    if not half:
        # Short the dummy to VSS
        sheet.box("metal1", x, 0, cascode.right, RAIL[1])
        return
    # Strap drains and sources
    drain = sheet.strap(cascode.drains, cascode.bottom + 0.1, cascode.bottom + 0.7, x, cascode.right)
    source = sheet.strap(cascode.sources, cascode.top - 0.7, cascode.top - 0.1, x, cascode.right)
    lo_drain = sheet.strap(transistor.drains, transistor.bottom + 0.1, transistor.bottom + 0.7, x, transistor.right)
    # Join the unit node
    sheet.box("metal2", x, source[1], transistor.right, lo_drain[3])
    # Tie the LO source to the rail
    for strip in transistor.sources:
        middle = (strip[0] + strip[2]) / 2
        sheet.box("metal1", middle - 0.105, transistor.bottom, middle + 0.105, transistor.top)
        sheet.box("metal1", middle - 0.2, transistor.top, middle + 0.2, RAIL[0] + 0.1)
    # Drop the drain to its bus
    bus = BUS if near else (-BUS[1], -BUS[0])
    for offset in drops:
        sheet.box("metal3", x + offset, bus[0], x + offset + 0.8, drain[3])
        sheet.cuts(CUTS[1], x + offset, drain[1], x + offset + 0.8, drain[3])
        sheet.cuts(CUTS[2], x + offset, bus[0], x + offset + 0.8, bus[1])
    # Lift the cascode gate to its track
    gx = x + CASCODE_GATE_X
    sheet.stack("metal1", "metal3", gx, cascode_bar[1], gx + 0.4, cascode_bar[1] + 0.4)
    track = TRACKS[int(nodes[1][-1])]
    sheet.box("metal3", gx, cascode_bar[1], gx + 0.4, track + 0.5)
    sheet.cuts(CUTS[2], gx, track, gx + 0.4, track + 0.5)
    # Bring the LO gate to the edge
    bar_middle = (lo_bar[1] + lo_bar[3]) / 2
    lx = x + LO_GATE_X
    sheet.stack("metal1", "metal3", lx, bar_middle - 0.25, lx + 0.5, bar_middle + 0.25)
    sheet.box("metal3", lx, bar_middle - 0.25, lx + 0.5, TOP_RAIL[1])
    sheet.label("metal3", f"GATE{half}{index}", lx + 0.25, TOP_RAIL[1] - 0.2)


def draw_row(sheet, devices, x0, near, drops):
    """A row of units between two dummies, with its drain bus; the other row is its mirror."""
    for column in range(-1, 16):
        x = x0 + (column + 1) * PITCH
        if column in (-1, 15):
            draw_unit(sheet, devices, x, "", 0, drops, True)
            continue
        index = UNITS[column]
        half = TOP[column] if near == "P" else "PN".replace(TOP[column], "")
        draw_unit(sheet, devices, x, half, index, drops, half == near)
    right = x0 + 17 * PITCH
    for layer in ("metal4", "metal5"):
        sheet.box(layer, x0, BUS[0], right + 1.0, BUS[1])
    sheet.cuts(CUTS[3], x0, BUS[0], right + 1.0, BUS[1])
    sheet.label("metal4", f"DRAIN{near}", right + 0.5, (BUS[0] + BUS[1]) / 2)
    return right


def measure(layout, model, params):
    name = "nmos" if "nmos" in model else "pmos"
    return Device(layout.create_cell(name, "SG13_dev", {k: params[k] for k in ("w", "l", "ng")}), 0, 0)


def draw_switches(sheet, devices, x0):
    """Per group the CODE inverter, the park PMOS and the pass gate to VCAS, left to right.

    Returns a free spot on each group's node, left of its pass gate, and the x of its channel line.
    """
    groups = range(4)
    widest = {name: max(measure(sheet.layout, *devices[f"X{name}{k}"][::2]).width for k in groups)
              for name in ("code_n", "code_p", "park", "pass_n", "pass_p")}
    x_code_n = x0 + 1.5
    x_tie = x_code_n + widest["code_n"] + 1.4
    x_code_p = x_tie + 1.9
    x_park = x_code_p + widest["code_p"] + 0.8
    x_pass_n = x_park + widest["park"] + 1.0
    x_pass_p = x_pass_n + widest["pass_n"] + 1.0
    x_well_tie = x_pass_p + widest["pass_p"] + 0.8
    x_vcas = x_pass_p - 0.7
    channel = x_well_tie + 1.0 + 1.5
    lines = {k: channel + (3 - k) * 2 * CHANNEL for k in groups}
    bottoms = [(k - 1.5) * SLICE - 1.15 for k in groups]
    taps = []
    for k, b in zip(groups, bottoms):
        place = {}
        for name, x in (("code_n", x_code_n), ("code_p", x_code_p), ("park", x_park), ("pass_n", x_pass_n), ("pass_p", x_pass_p)):
            model, _, size = devices[f"X{name}{k}"]
            place[name] = sheet.device(model, x, b, size["w"], size["l"], size["ng"])
        code_n, code_p, park, pass_n, pass_p = place.values()
        bars = {name: sheet.gate_bar(device, 1) for name, device in place.items()}
        top = b + 2.9
        # Join the inverter output
        sheet.strap(code_n.drains, b + 0.1, b + 0.4, code_n.drains[0][0] - 0.1, code_p.drains[-1][2] + 0.1)
        sheet.strap(code_p.drains, b + 0.1, b + 0.4)
        # Join the cascode gate node and its well
        line = lines[k]
        node = sheet.box("metal2", park.left, b + 0.1, line + CHANNEL, b + 1.4)
        for device in (park, pass_n, pass_p):
            sheet.strap(device.drains, b + 0.1, device.top - 0.1)
        sheet.cuts(CUTS[1], line, node[1], line + CHANNEL, node[3])
        sheet.pcell("ntap1", x_well_tie, b + 0.5, w="1u", l="1u")
        sheet.cuts(CUTS[0], x_well_tie + 0.08, b + 0.53, x_well_tie + 0.92, node[3])
        sheet.box("nwell", x_pass_p - 0.31, b - 0.31, x_well_tie + 1.31, b + 2.31)
        # Tie the sources below the channels
        rail = (b - 0.6, b - 0.3)
        for tied, left, right in (([code_n], x0, code_n.right), ([code_p, park], x_tie, park.right),
                                  ([pass_n, pass_p], pass_n.left, pass_p.right)):
            for device in tied:
                sheet.extend(device.sources, rail[0], device.bottom)
            sheet.box("metal1", left, rail[0], right, rail[1])
        sheet.stack("metal1", "metal3", x_vcas, rail[0] - 0.05, x_vcas + 0.4, rail[1] + 0.05)
        # Lift the gates to their lines
        stubs = {}
        for name, bar in bars.items():
            middle = (bar[0] + bar[2]) / 2
            stubs[name] = sheet.box("metal1", middle - 0.2, bar[1], middle + 0.2, top + 0.05)
        code = [stubs[name] for name in ("code_n", "code_p", "park", "pass_n")]
        for stub in code:
            sheet.cuts(CUTS[0], stub[0], top - 0.45, stub[2], top + 0.05)
        sheet.box("metal2", x0, top - 0.4, code[-1][2], top)
        sheet.label("metal2", f"CODE{k}", x0 + 0.3, top - 0.2)
        # Carry the inverter output to the pass PMOS
        gate = stubs["pass_p"]
        sheet.stack("metal1", "metal4", gate[0], top - 0.45, gate[2], top + 0.05)
        riser = x_tie + 0.3
        sheet.box("metal3", riser, b + 0.1, riser + 0.4, top)
        sheet.cuts(CUTS[1], riser, b + 0.1, riser + 0.4, b + 0.4)
        sheet.cuts(CUTS[2], riser, top - 0.4, riser + 0.4, top)
        sheet.box("metal4", riser, top - 0.4, gate[2], top)
        taps.append((x_pass_n - 0.7, b + 1.0))
    # Draw the VDD well and its tie
    low, high = bottoms[0], bottoms[-1] + 2.0
    sheet.box("nwell", x_tie - 0.31, low - 0.31, x_park + widest["park"] + 0.31, high + 0.31)
    sheet.pcell("ntap1", x_tie, low, w="1u", l=f"{snap(high - low):.3f}u")
    sheet.box("metal1", x_tie + 0.08, low - 0.6, x_tie + 0.92, low + 0.5)
    sheet.box("metal1", x_tie + 0.08, high - 0.5, x_tie + 0.92, high - 0.03)
    sheet.label("metal1", "VDD", x_tie + 0.5, high - 0.25)
    # Keep the tie column 0.4 um off the rails' ties, so that contacts and pSD stay apart.
    sheet.pcell("ptap1", x0, -RAIL[0] + 0.35, w="1u", l=f"{snap(2 * RAIL[0] - 0.7):.3f}u")
    sheet.box("metal1", x0, -RAIL[1], x0 + 1.0, RAIL[1])
    # Run VCAS through all groups
    sheet.box("metal3", x_vcas, bottoms[0] - 0.65, x_vcas + 0.4, high + 0.9)
    sheet.label("metal3", "VCAS", x_vcas + 0.2, high + 0.7)
    return taps, lines


def draw_capacitors(sheet, devices, right, taps):
    """The MIM capacitors in two columns that end at right, each joined to its node's tap on Metal4.

    Returns the left edge.
    """
    if "Xdecouple0" not in devices:
        return right
    for x, y in taps:
        sheet.stack("metal2", "metal4", x, y - 0.2, x + 0.4, y + 0.2)
        sheet.box("metal4", right, y - 0.2, x + 0.4, y + 0.2)

    # Measure each capacitor's plates, since the kit insets the top plate by varying amounts.
    def extent(cell, layer):
        box = cell.dbbox_per_layer(sheet.layout.layer(*LAYERS[layer]))
        return box.left, box.bottom, box.right, box.top

    caps = []
    for k in range(4):
        size = devices[f"Xdecouple{k}"][2]
        cell = sheet.layout.create_cell("cmim", "SG13_dev", {"w": size["w"], "l": size["l"]})
        caps.append((cell, extent(cell, "metal5"), extent(cell, "topmetal1")))
    bar = right - 0.5 - 1.64 - 0.6 - max(caps[k][1][2] - caps[k][1][0] for k in (1, 2)) - 1.0
    left = right
    # Place groups 1 and 2 right, 0 and 3 left
    for lower, upper, side in ((1, 2, 1), (0, 3, -1)):
        plates = []
        for k in (lower, upper):
            cell, plate, plate_top = caps[k]
            y = taps[k][1]
            if k == lower:
                oy = max(-RAIL[1] - plate[1], y + 0.82 - plate_top[3])
            else:
                oy = min(RAIL[1] - plate[3], y - 0.82 - plate_top[1])
            if oy + plate_top[1] > y - 0.82 + 1e-6 or oy + plate_top[3] < y + 0.82 - 1e-6:
                raise SystemExit(f"draw: capacitor {k} cannot reach its tap")
            ox = bar + 1.0 - plate[0] if side > 0 else bar - plate[2]
            sheet.pcell("cmim", ox, oy, w=devices[f"Xdecouple{k}"][2]["w"], l=devices[f"Xdecouple{k}"][2]["l"])
            plates.append((oy + plate[1], oy + plate[3]))
            # Tap the top plate
            if side > 0:
                edge, inner = ox + plate[2] + 0.6, ox + plate_top[2] - 0.5
                sheet.box("topmetal1", inner, y - 0.82, edge + 1.64, y + 0.82)
            else:
                edge, inner = ox + plate[0] - 0.6 - 1.64, ox + plate_top[0] + 0.5
                sheet.box("topmetal1", edge, y - 0.82, inner, y + 0.82)
            sheet.stack("metal4", "topmetal1", edge, y - 0.82, edge + 1.64, y + 0.82)
            sheet.box("metal4", edge, y - 0.2, right, y + 0.2)
            left = min(left, edge)
        if plates[0][1] + 0.6 > plates[1][0]:
            raise SystemExit("draw: capacitors overlap")
    # Join the bottom plates to VSS
    sheet.box("metal5", bar, -RAIL[1], bar + 1.0, RAIL[1])
    for sign in (1, -1):
        sheet.stack("metal1", "metal5", bar, sign * RAIL[0], bar + 1.0, sign * RAIL[1])
    return left - 0.5


def draw_output_stage(layout):
    """The output stage: capacitors, switches, cascode gate lines, then the unit array."""
    print("draw: output_stage from ip/output_stage.sp")
    devices = read_devices(ROOT / "ip/output_stage.sp")
    cell = layout.create_cell("output_stage")
    top = Sheet(cell)
    # Place switches, capacitors and gate lines
    taps, lines = draw_switches(top, devices, 0.0)
    left = draw_capacitors(top, devices, 0.0, taps)
    array = max(lines.values()) + CHANNEL + 1.5
    for x in lines.values():
        top.box("metal3", x, -TRACKS[-1] - 0.5, x + CHANNEL, TRACKS[-1] + 0.5)
    # Draw the top row and its mirror
    for sheet, near, drops in ((top, "P", DROPS["top"]), (top.mirrored(), "N", DROPS["bottom"])):
        right = draw_row(sheet, devices, array, near, drops)
        for k, x in lines.items():
            sheet.box("metal4", x, TRACKS[k], right, TRACKS[k] + 0.5)
            sheet.cuts(CUTS[2], x, TRACKS[k], x + CHANNEL, TRACKS[k] + 0.5)
        sheet.pcell("ptap1", left, RAIL[0] + 0.05, w=f"{snap(right - left):.3f}u", l="1u")
        sheet.box("metal1", left, RAIL[0], right, RAIL[1])
        sheet.box("topmetal1", 0.0, TOP_RAIL[0], right, TOP_RAIL[1])
    top.label("topmetal1", "VSS", right - 1.0, (TOP_RAIL[0] + TOP_RAIL[1]) / 2)
    return cell


def main():
    layout = db.Layout()
    layout.dbu = 0.001
    folder = ROOT / "build/layout"
    folder.mkdir(parents=True, exist_ok=True)
    for draw in (draw_output_stage,):
        cell = draw(layout)
        path = folder / f"{cell.name}.gds"
        cell.write(str(path))
        box = cell.dbbox()
        print(f"draw: wrote {path.relative_to(ROOT)}, {box.width():.2f} x {box.height():.2f} um")


if __name__ == "__main__":
    main()
