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
    "topvia2": (133, 0), "topmetal2": (134, 0),
}
METALS = ["metal1", "metal2", "metal3", "metal4", "metal5", "topmetal1", "topmetal2"]
# Cut above each metal with its size, array space and enclosure
CUTS = [("via1", 0.19, 0.29, 0.05), ("via2", 0.19, 0.29, 0.05), ("via3", 0.19, 0.29, 0.05),
        ("via4", 0.19, 0.29, 0.05), ("topvia1", 0.42, 0.42, 0.42), ("topvia2", 0.9, 1.06, 0.5)]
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

    def shifted(self, y, flip=False):
        """The same cell with its origin raised by y, and upside down if flip."""
        return Sheet(self.cell, self.trans * db.DCplxTrans(1, 0, flip, 0, y))

    def box(self, layer, x1, y1, x2, y2):
        box = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(box.transformed(self.trans))
        return (box.left, box.bottom, box.right, box.top)

    def label(self, layer, text, x, y):
        number = LAYERS[layer][0]
        point = self.trans * db.DPoint(x, y)
        self.cell.shapes(self.layout.layer(number, 25)).insert(db.DText(text, point.x, point.y))

    def pcell(self, name, x, y, angle=0, **params):
        cell = self.layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in params.items()})
        if cell is None:
            raise SystemExit(f"draw: the kit has no PCell {name}")
        place = db.DCplxTrans(1, angle, False, x, y)
        self.cell.insert(db.DCellInstArray(cell.cell_index(), self.trans * place))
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
        model = next(word for word in words if word.startswith(("sg13_", "cap_", "rppd")))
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
    """One unit cell in a row drawn above the axis, LO transistor over its cascode.

    Half "" is a dummy with every terminal on VSS, sized as the netlist's first unit. A slot
    whose unit the netlist lacks gets a dummy too, so that the array keeps its shape, and its
    gate port keeps a pin on a bare lead.
    """
    port = f"GATE{half}{index}" if half else None
    lo_name, cascode_name = f"Xlo_{half.lower()}{index}", f"Xcascode_{half.lower()}{index}"
    if lo_name not in devices or cascode_name not in devices:
        half = ""
        lo_name = next(name for name in devices if name.startswith("Xlo_"))
        cascode_name = next(name for name in devices if name.startswith("Xcascode_"))
    lo_model, _, lo = devices[lo_name]
    cascode_model, nodes, cas = devices[cascode_name]
    cascode = sheet.device(cascode_model, x, CASCODE_Y, cas["w"], cas["l"], cas["ng"])
    transistor = sheet.device(lo_model, x, LO_Y, lo["w"], lo["l"], lo["ng"])
    cascode_bar = sheet.gate_bar(cascode, 1)
    lo_bar = sheet.gate_bar(transistor, -1, reach=x + LO_GATE_X + 0.5)
    # Tap the rail up to TopMetal1, whose rail overlaps the TopVia1 far beyond its 0.42 um
    tap = (x + RAIL_TAP_X, RAIL[0] + 0.15, x + RAIL_TAP_X + 1.0, RAIL[1] - 0.05)
    sheet.stack("metal1", "metal5", *tap)
    sheet.cuts(("topvia1", 0.42, 0.42, 0.1), *tap)
    bar_middle = (lo_bar[1] + lo_bar[3]) / 2
    lx = x + LO_GATE_X
    if not half:
        # Short the dummy to VSS
        sheet.box("metal1", x, 0, cascode.right, RAIL[1])
        # Label the missing unit's gate on Metal3 alone, since its port stays in the netlist
        if port:
            sheet.box("metal3", lx, bar_middle - 0.25, lx + 0.5, TOP_RAIL[1])
            sheet.label("metal3", port, lx + 0.25, TOP_RAIL[1] - 0.2)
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
    sheet.stack("metal1", "metal3", lx, bar_middle - 0.25, lx + 0.5, bar_middle + 0.25)
    sheet.box("metal3", lx, bar_middle - 0.25, lx + 0.5, TOP_RAIL[1])
    sheet.label("metal3", port, lx + 0.25, TOP_RAIL[1] - 0.2)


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

    Returns the x of each group's channel line.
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
    return lines


def draw_output_stage(layout):
    """The output stage: switches, cascode gate lines, then the unit array."""
    print("draw: output_stage from ip/output_stage.sp")
    devices = read_devices(ROOT / "ip/output_stage.sp")
    cell = layout.create_cell("output_stage")
    top = Sheet(cell)
    # Place switches and gate lines
    lines = draw_switches(top, devices, 0.0)
    left = 0.0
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


# Range attenuator floorplan
# Heights in the P half above the axis; the N half is its mirror image. The arm
# resistors sit at the axis, so that the P and N heads of each midpoint face
# each other, with the arm switches above them and the outer nodes' buses
# beyond. The bypass row is drawn upside down above the OUTP bus, which it
# shares with the balun arm switch, and DRAINP runs over it.
ARM_ORIGIN = 0.55                   # bottom of the arm resistor bodies
MIDPOINT = 0.42                     # midpoint lines reach this far from the axis
ARM_BUS = (1.1, 2.5)                # arm node buses, Metal2 and Metal3
ROW = 3.2                           # bottom of the arm switches' active
# Carry DRAINP and OUTP on Metal2 and Metal3, 3.2 to 4 um wide, for 10 mA at 2 mA/um a layer.
OUTER_BUS = (9.6, 13.6)             # DRAINP over the drain arm, OUTP over the balun arm and bypass
BYPASS_ROW = 20.0                   # top of the bypass active
DRAIN_BUS = (20.4, 23.6)            # DRAINP over the bypass and the series arm
RISER = 3.0                         # DRAINP riser at the left edge
ENTRY = (0.5, 3.5)                  # DRAINP pin, level with the output stage's drain bus
# Feed each switch's gate on its source side, above the active in row-local heights. Gate wiring
# beside the drain straps coupled the balun arm's gate to its arm node by another 0.1 pF.
GATE_TRACK = (0.6, 1.1)             # Metal3 gate line, above the finger's end
GATE_PAD = (0.2, 1.0)
DUMMY_GAP = 0.3
STRAP_REACH = 0.8                   # contacted length at each strip's strapped end
GATE_RESISTORS = (16.0, 17.6, 19.2)  # drain arm, bypass and balun arm gate resistors
SERIES_ORIGIN = 17.5
CAP_ORIGIN = 0.3                    # lowest edge of a capacitor plate in one half
# Lead the N half's cross-coupled top plates further out, so that the P and N links pass each other.
CROSS_REACH = {"p": 0.0, "n": 2.5}


def microns(text):
    return float(text.rstrip("u"))


def draw_switch_row(sheet, model, params, x, drain_bottom, source_top, tap):
    """A PMOS switch between two dummies, active from y=0 up, in row-local heights.

    Sources and the well (and every dummy terminal) go up past the gate and the tap to
    source_top, drains go down to drain_bottom, and the gate bar above the active feeds a Metal3
    gate track.
    """
    fingers = int(params["ng"])
    finger = microns(params["w"]) / fingers
    dummy = f"{2 * finger:g}u"
    first = sheet.device(model, x, 0, dummy, params["l"], 2)
    main = sheet.device(model, first.right + DUMMY_GAP, 0, params["w"], params["l"], fingers)
    last = sheet.device(model, main.right + DUMMY_GAP, 0, dummy, params["l"], 2)

    # Contact each strip only near the end that its strap leaves from. Straps over the whole
    # finger would couple source to drain by about 0.4 pF in the balun arm switch.
    def stripe(strip, bottom, top, low, high):
        middle = (strip[0] + strip[2]) / 2
        sheet.box("metal1", middle - 0.105, low, middle + 0.105, high)
        sheet.cuts(CUTS[0], middle - 0.145, low, middle + 0.145, high)
        sheet.box("metal2", middle - 0.13, bottom, middle + 0.13, top)

    # Strap sources up and drains down
    for strip in first.strips + main.sources + last.strips:
        stripe(strip, finger - STRAP_REACH - 0.03, source_top, finger - STRAP_REACH, finger)
    for strip in main.drains:
        stripe(strip, drain_bottom, STRAP_REACH + 0.03, 0, STRAP_REACH)
    # Feed the gates from the track through pads between the source straps
    bar = sheet.gate_bar(main, 1)
    middle_bar = (bar[1] + bar[3]) / 2
    for strip in main.drains:
        middle = (strip[0] + strip[2]) / 2
        sheet.box("metal2", middle - 0.145, finger + GATE_PAD[0], middle + 0.145, finger + GATE_PAD[1])
        sheet.box("via1", middle - 0.095, middle_bar - 0.095, middle + 0.095, middle_bar + 0.095)
        sheet.cuts(CUTS[1], middle - 0.145, finger + GATE_TRACK[0], middle + 0.145, finger + GATE_PAD[1])
    track = (main.gates[0][0], main.gates[-1][2])
    sheet.box("metal3", track[0], finger + GATE_TRACK[0], track[1], finger + GATE_TRACK[1])
    # Tie each dummy's gates to its outer strip
    for device, strip in ((first, first.strips[-1]), (last, last.strips[0])):
        sheet.gate_bar(device, 1)
        middle = (strip[0] + strip[2]) / 2
        sheet.box("metal1", middle - 0.105, finger, middle + 0.105, bar[3])
    # Tie the well to the sources
    left, right = first.left, last.right
    top = finger + 0.31
    if tap:
        sheet.pcell("ntap1", left, finger + 1.5, w=f"{snap(right - left):.3f}u", l="1u")
        sheet.cuts(CUTS[0], left + 0.23, finger + 1.53, right - 0.23, finger + 2.47)
        top = finger + 2.74
    sheet.box("nwell", left - 0.31, -0.31, right + 0.31, top)
    return {"left": left, "right": right, "track": track, "finger": finger}


def lead(head):
    """A resistor head's Metal1 grown to hold a stack of vias."""
    return (head[0] - 0.1, head[1] - 0.05, head[2] + 0.1, head[3] + 0.05)


def draw_resistor(sheet, params, x, y, across=False):
    """An rppd with its body's lower left corner at (x, y); returns its two heads' Metal1, low end first."""
    w, l = microns(params["w"]), microns(params["l"])
    if across:
        sheet.pcell("rppd", x + l, y, angle=90, w=params["w"], l=params["l"], b=0)
        return ((x - 0.43, y + 0.02, x - 0.13, y + w - 0.02), (x + l + 0.13, y + 0.02, x + l + 0.43, y + w - 0.02))
    sheet.pcell("rppd", x, y, w=params["w"], l=params["l"], b=0)
    return ((x + 0.02, y - 0.43, x + w - 0.02, y - 0.13), (x + 0.02, y + l + 0.13, x + w - 0.02, y + l + 0.43))


def draw_arm_resistors(sheet, params, left, right):
    """One arm's resistor as equal parallel pieces spread under its switch row, midpoint heads at the axis."""
    width = microns(params["w"])
    pieces = max(1, round(width / 3.0))
    while abs(snap(width / pieces) * pieces - width) > 1e-6:
        pieces += 1
    piece = dict(params, w=f"{snap(width / pieces):g}u")
    pitch = (right - left) / pieces
    for k in range(pieces):
        x = snap(left + (k + 0.5) * pitch - width / pieces / 2)
        low, high = draw_resistor(sheet, piece, x, ARM_ORIGIN)
        sheet.cuts(CUTS[0], *low)
        sheet.cuts(CUTS[0], *high)


def draw_midpoint(sheet, x1, x2):
    """Half of a midpoint line; the other half's mirror completes it across the axis."""
    sheet.box("metal1", x1, 0, x2, MIDPOINT)
    sheet.box("metal2", x1, 0, x2, MIDPOINT)


def draw_capacitor(sheet, params, x, y):
    """A MIM with its Metal5 plate's lower left corner at (x, y); returns the plate and the top plate."""
    cell = sheet.layout.create_cell("cmim", "SG13_dev", {"w": params["w"], "l": params["l"]})

    # Measure the plates, since the kit insets the top plate by varying amounts.
    def extent(layer, dx, dy):
        box = cell.dbbox_per_layer(sheet.layout.layer(*LAYERS[layer]))
        return (box.left + dx, box.bottom + dy, box.right + dx, box.top + dy)

    plate = cell.dbbox_per_layer(sheet.layout.layer(*LAYERS["metal5"]))
    dx, dy = x - plate.left, y - plate.bottom
    sheet.pcell("cmim", dx, dy, w=params["w"], l=params["l"])
    return {"plate": extent("metal5", dx, dy), "top": extent("topmetal1", dx, dy)}


def tap_top_plate(sheet, cap, side, y, low, low_y1, low_y2, reach=0.0):
    """Lead the top plate out past its bottom plate, reach further, at height y and down to the layer low."""
    plate, top = cap["plate"], cap["top"]
    if side > 0:
        edge = plate[2] + 0.6 + reach
        sheet.box("topmetal1", top[2] - 0.5, y, edge + 1.64, y + 1.64)
    else:
        edge = plate[0] - 0.6 - 1.64
        sheet.box("topmetal1", edge, y, top[0] + 0.5, y + 1.64)
    sheet.box("metal5", edge, y, edge + 1.64, y + 1.64)
    sheet.cuts(CUTS[4], edge, y, edge + 1.64, y + 1.64)
    sheet.stack(low, "metal5", edge, max(y, low_y1), edge + 1.64, min(y + 1.64, low_y2))
    return edge


def draw_cross_capacitor(sheet, params, x, y, bus, other_bus, reach):
    """A capacitor from this half's outer bus to a node of the other half.

    The bottom plate lies over its own bus, and the top plate leads out at its low end and
    down through Metal4 across the axis to the other half's bus.
    """
    # Raise a small plate until it overlaps its bus by 1.5 um
    y = max(y, bus[0] + 2.0 - microns(params["l"]) - 1.2)
    cap = draw_capacitor(sheet, params, x, y)
    plate = cap["plate"]
    low, high = max(bus[0], plate[1] + 0.5), min(bus[1], plate[3] - 0.5)
    if high - low < 1.0:
        raise SystemExit(f"draw: a {params['w']} capacitor does not fit over its bus")
    sheet.stack("metal3", "metal5", plate[0] + 0.5, low, plate[2] - 0.5, high)
    low = cap["top"][1]
    edge = tap_top_plate(sheet, cap, 1, low, "metal4", low, low + 1.64, reach)
    sheet.box("metal4", edge, -other_bus[1], edge + 0.8, low + 1.64)
    sheet.cuts(CUTS[2], edge, -other_bus[1], edge + 0.8, -other_bus[0])
    return cap


def draw_attenuator_half(sheet, devices, half, place):
    """One half's switches, arms, capacitors and gate resistors; the P half is drawn above the axis."""
    def params(name):
        return devices[f"X{name}{half}"][2]

    model = devices[f"Xbypass_{half}"][0]
    # Check that the fingers leave room for the gate lines beside the buses
    for name in ("drain_arm_s", "out_arm_s", "bypass_"):
        finger = microns(params(name)["w"]) / int(params(name)["ng"])
        if ROW + finger + 1.4 > OUTER_BUS[0] + 1e-6 or BYPASS_ROW - finger - 1.4 < OUTER_BUS[1] - 1e-6:
            raise SystemExit(f"draw: X{name}{half} has {finger:g} um fingers, too long for the rows")
    # Draw the drain arm and balun arm switches over their resistors
    arm_row = sheet.shifted(ROW)
    drain_row = draw_switch_row(arm_row, model, params("drain_arm_s"), RISER + 1.0,
                                ARM_BUS[0] - ROW, OUTER_BUS[1] - ROW, True)
    out_row = draw_switch_row(arm_row, model, params("out_arm_s"), place["out"],
                              ARM_BUS[0] - ROW, OUTER_BUS[1] - ROW, True)
    draw_arm_resistors(sheet, params("drain_arm_r"), drain_row["left"], drain_row["right"])
    draw_arm_resistors(sheet, params("out_arm_r"), out_row["left"], out_row["right"])
    draw_midpoint(sheet, drain_row["left"], place["drain_hold"])
    draw_midpoint(sheet, place["out_hold"], out_row["right"])
    sheet.stack("metal2", "metal3", drain_row["left"], ARM_BUS[0], drain_row["right"] + 3.0, ARM_BUS[1])
    sheet.stack("metal2", "metal3", out_row["left"], ARM_BUS[0], out_row["right"], ARM_BUS[1])
    # Draw the bypass upside down over the OUTP bus, then the series arm beside it
    bypass_row = draw_switch_row(sheet.shifted(BYPASS_ROW, flip=True), model, params("bypass_"), place["bypass"],
                                 BYPASS_ROW - DRAIN_BUS[1], BYPASS_ROW - OUTER_BUS[0], False)
    sheet.box("nwell", bypass_row["left"] - 0.31, OUTER_BUS[0] + 1.0, bypass_row["right"] + 0.31,
              BYPASS_ROW - bypass_row["finger"])
    series_x = bypass_row["right"] + 2.5
    low, high = draw_resistor(sheet, params("series_"), series_x, SERIES_ORIGIN)
    # Keep the straps' Via2 clear of the buses' own arrays
    for layer in ("metal2", "metal3"):
        sheet.box(layer, low[0], OUTER_BUS[1], low[2], low[3])
        sheet.box(layer, high[0], high[1], high[2], DRAIN_BUS[0])
    sheet.cuts(CUTS[1], low[0], OUTER_BUS[1] + 0.3, low[2], low[3])
    sheet.cuts(CUTS[1], high[0], high[1], high[2], DRAIN_BUS[0] - 0.3)
    sheet.cuts(CUTS[0], *low)
    sheet.cuts(CUTS[0], *high)
    # Run the outer buses and the DRAINP riser
    sheet.stack("metal2", "metal3", 0, OUTER_BUS[0], drain_row["right"], OUTER_BUS[1])
    sheet.stack("metal2", "metal3", out_row["left"], OUTER_BUS[0], place["right"], OUTER_BUS[1])
    sheet.stack("metal2", "metal3", 0, DRAIN_BUS[0], high[2], DRAIN_BUS[1])
    for low, high in ((ENTRY[0], OUTER_BUS[0]), (OUTER_BUS[1], DRAIN_BUS[0])):
        sheet.box("metal2", 0, low, RISER, high)
        sheet.box("metal3", 0, low, RISER, high)
        sheet.cuts(CUTS[1], 0, low + (0.3 if low > ENTRY[0] else 0), RISER, high - 0.3)
    sheet.stack("metal3", "metal5", 0, ENTRY[0], RISER, ENTRY[1])
    sheet.label("metal3", f"DRAIN{half.upper()}", RISER / 2, (ENTRY[0] + ENTRY[1]) / 2)
    sheet.label("metal3", f"OUT{half.upper()}", place["right"] - 1.0, (OUTER_BUS[0] + OUTER_BUS[1]) / 2)
    # Draw the cross-coupled capacitors whose bottom plate is this half's outer node, so that
    # the plate lies over its own node's wiring and not over the other half's.
    other = "n" if half == "p" else "p"
    reach = CROSS_REACH[half]

    # Drain arm capacitors over the drain arm
    track_y = (ROW + drain_row["finger"] + GATE_TRACK[0], ROW + drain_row["finger"] + GATE_TRACK[1])
    drain_couple = draw_capacitor(sheet, params("drain_arm_c"), RISER + 0.6, CAP_ORIGIN)
    plate = drain_couple["plate"]
    tap_top_plate(sheet, drain_couple, -1, drain_couple["top"][3] - 1.9, "metal3", OUTER_BUS[0], DRAIN_BUS[1])
    gate = (max(plate[0] + 0.5, drain_row["track"][0]), min(plate[2] - 0.5, drain_row["track"][1]))
    sheet.stack("metal3", "metal5", gate[0], track_y[0], gate[1], track_y[1])
    draw_cross_capacitor(sheet, devices[f"Xdrain_arm_neutral_{other}"][2], plate[2] + 0.6, CAP_ORIGIN,
                         OUTER_BUS, ARM_BUS, reach)
    # Balun arm capacitors, tuning capacitor and their taps
    couple = draw_capacitor(sheet, params("out_arm_c"), place["couple"], -place["couple_height"] / 2)
    tap_top_plate(sheet, couple, 1, 11.0, "metal3", *OUTER_BUS)
    gate = (couple["plate"][0] + 0.5, couple["plate"][2] - 0.5)
    sheet.stack("metal3", "metal5", gate[0], track_y[0], gate[1], track_y[1])
    draw_cross_capacitor(sheet, devices[f"Xout_arm_neutral_{other}"][2], place["neutral"], CAP_ORIGIN,
                         OUTER_BUS, ARM_BUS, reach)
    draw_cross_capacitor(sheet, devices[f"Xtune_{other}"][2], place["tune"], CAP_ORIGIN, OUTER_BUS, OUTER_BUS, reach)

    # Lay the gate resistors across, each with its shunt or bypass gate head at that line
    # Feed the drain arm gate from its resistor through its capacitor's plate
    length = microns(params("drain_arm_rg")["l"])
    heads = draw_resistor(sheet, params("drain_arm_rg"), place["shunt_line"] - 0.03 - length, GATE_RESISTORS[0], across=True)
    end = lead(heads[0])
    sheet.stack("metal1", "metal4", *end)
    sheet.box("metal4", end[0], plate[3] - 1.5, end[2], end[3])
    sheet.cuts(CUTS[3], end[0], plate[3] - 1.5, end[2], plate[3] - 0.8)
    shunt_heads = [heads[1]]
    # Feed the bypass gate track from its resistor
    heads = draw_resistor(sheet, params("bypass_rg"), place["bypass_line"] + 0.53, GATE_RESISTORS[1], across=True)
    bypass_head = heads[0]
    end = lead(heads[1])
    sheet.stack("metal1", "metal3", *end)
    gate_y = (BYPASS_ROW - bypass_row["finger"] - GATE_TRACK[1], BYPASS_ROW - bypass_row["finger"] - GATE_TRACK[0])
    sheet.box("metal3", end[0], gate_y[0], end[2], end[3])
    sheet.box("metal3", end[0], gate_y[0], bypass_row["track"][0] + 0.1, gate_y[1])
    # Feed the balun arm gate from its resistor through its capacitor's plate
    heads = draw_resistor(sheet, params("out_arm_rg"), place["shunt_line"] + 0.53, GATE_RESISTORS[2], across=True)
    shunt_heads.append(heads[0])
    end = lead(heads[1])
    sheet.stack("metal1", "metal4", *end)
    landing = place["couple"] + 1.0
    sheet.box("metal4", end[0], end[1], landing + 0.5, end[3])
    sheet.box("metal4", landing, place["couple_height"] / 2 - 1.5, landing + 0.5, end[3])
    sheet.cuts(CUTS[3], landing, place["couple_height"] / 2 - 1.5, landing + 0.5, place["couple_height"] / 2 - 0.8)
    return bypass_head, shunt_heads


def draw_attenuator_shared(top, devices, x0, x1, lines, heads):
    """Midpoint holds, divider, footers and RANGE logic between the drain arm and the balun arm.

    The logic lies in the P half, the divider's lower resistor and the footers in the N half.
    """
    bottom = top.mirrored()
    bypass_line, shunt_line = lines

    def params(name):
        return devices[f"X{name}"][2]

    def device(sheet, name, x, y):
        model, _, size = devices[f"X{name}"]
        return sheet.device(model, x, y, size["w"], size["l"], size["ng"])

    # Hold the midpoints and join their far ends to the divider tap
    low, high = draw_resistor(top, params("drain_arm_hold"), x0 + 0.5, ARM_ORIGIN)
    top.cuts(CUTS[0], *low)
    low, high = draw_resistor(bottom, params("out_arm_hold"), x1 - 2.5, ARM_ORIGIN)
    bottom.cuts(CUTS[0], *low)
    tap_y = (high[1], high[3])
    low, supply = draw_resistor(top, params("bias_top"), x0 + 5.0, tap_y[0] + 0.43)
    low, foot = draw_resistor(bottom, params("bias_bottom"), x0 + 5.0, tap_y[0] + 0.43)
    top.box("metal1", x0 + 0.5, tap_y[0], x0 + 6.0, tap_y[1])
    bottom.box("metal1", x0 + 5.0, tap_y[0], x1 - 0.5, tap_y[1])
    top.box("metal1", x0 + 5.0, -tap_y[1], x0 + 6.0, tap_y[1])
    # Decouple the tap, and lead the top plate out above its plate
    size = microns(params("bias_decouple")["l"]) + 1.2
    cap = draw_capacitor(top, params("bias_decouple"), x0 + 0.5, -size / 2)
    plate, plate_top = cap["plate"], cap["top"]
    pad = (x0 + 3.1, plate[3] + 0.6, x0 + 4.74, plate[3] + 2.24)
    top.box("topmetal1", pad[0], plate_top[3] - 0.5, pad[2], pad[3])
    top.stack("metal3", "topmetal1", *pad)
    top.stack("metal1", "metal3", x0 + 3.3, tap_y[0] - 0.15, x0 + 4.5, tap_y[1] + 0.15)
    top.box("metal3", x0 + 3.5, tap_y[0], x0 + 4.3, pad[3])

    # Invert RANGE and buffer it, NMOS over the substrate tie and PMOS under the VDD tie
    invert_n = device(top, "range_invert_n", x0 + 8.5, 3.8)
    buffer_n = device(top, "range_buffer_n", x0 + 12.6, 3.8)
    invert_p = device(top, "range_invert_p", x0 + 8.5, 8.5)
    buffer_p = device(top, "range_buffer_p", x0 + 12.6, 8.5)
    for device_n, device_p, column in ((invert_n, invert_p, x0 + 8.8), (buffer_n, buffer_p, x0 + 12.9)):
        low = top.gate_bar(device_n, 1)
        high = top.gate_bar(device_p, -1)
        top.box("metal1", column, low[1], column + 0.4, high[3])
        top.strap(device_n.drains, 5.1, 5.7)
        top.strap(device_p.drains, 8.6, 9.2)
        join = (device_n.drains[-1][0] + device_n.drains[-1][2]) / 2
        top.box("metal2", join - 0.13, 5.1, join + 0.13, 9.2)
        for strip in device_n.sources:
            middle = (strip[0] + strip[2]) / 2
            top.box("metal1", middle - 0.105, 3.3, middle + 0.105, device_n.bottom)
        for strip in device_p.sources:
            middle = (strip[0] + strip[2]) / 2
            top.box("metal1", middle - 0.105, device_p.top, middle + 0.105, 11.4)
    top.label("metal1", "RANGE", x0 + 9.0, 7.0)
    top.pcell("ptap1", x0 + 8.0, 2.4, w="9u", l="1u")
    top.pcell("ntap1", x0 + 8.0, 11.3, w="9u", l="1u")
    top.box("nwell", x0 + 8.19, 8.19, x0 + 17.24, 12.54)
    top.label("metal1", "VSS", x0 + 10.0, 2.9)
    # Feed VDD to the divider from the tie
    top.box("metal1", x0 + 5.0, supply[1], x0 + 6.0, 12.27)
    top.box("metal1", x0 + 5.0, 11.33, x0 + 8.5, 12.27)
    top.label("metal1", "VDD", x0 + 10.0, 11.8)
    # Carry the bypass gate line to the buffer and the bypass gate resistors
    top.box("metal2", bypass_line, 6.8, x0 + 13.3, 7.2)
    top.cuts(CUTS[0], x0 + 12.9, 6.8, x0 + 13.3, 7.2)
    top.cuts(CUTS[1], bypass_line, 6.8, bypass_line + 0.5, 7.2)
    reach = GATE_RESISTORS[1] + 0.55
    top.box("metal3", bypass_line, -reach, bypass_line + 0.5, reach)
    # Carry the shunt gate line to the gate resistors and the range footer
    join = (buffer_n.drains[-1][0] + buffer_n.drains[-1][2]) / 2
    top.box("metal2", join - 0.13, 6.8, shunt_line + 0.5, 7.2)
    top.cuts(CUTS[1], shunt_line, 6.8, shunt_line + 0.5, 7.2)
    reach = GATE_RESISTORS[2] + 0.55
    top.box("metal3", shunt_line, -reach, shunt_line + 0.5, reach)
    for sheet, (bypass_head, shunt_heads) in zip((top, bottom), heads):
        for head in [bypass_head] + shunt_heads:
            sheet.stack("metal1", "metal3", *lead(head))

    # Foot the divider in the N half: EN, then the shunt gate, to VSS
    footer = device(bottom, "bias_footer", x0 + 8.5, 7.0)
    range_footer = device(bottom, "bias_range_footer", x0 + 14.5, 7.0)
    enable = bottom.gate_bar(footer, -1)
    bottom.label("metal1", "EN", (enable[0] + enable[2]) / 2, (enable[1] + enable[3]) / 2)
    bar = bottom.gate_bar(range_footer, -1)
    bottom.stack("metal1", "metal3", shunt_line, bar[1] - 0.45, shunt_line + 0.5, bar[3])
    bottom.strap([footer.sources[0], footer.sources[1], range_footer.drains[0]], 7.2, 7.8)
    bottom.strap(footer.drains, 11.2, 11.8)
    middle = (footer.drains[0][0] + footer.drains[0][2]) / 2
    bottom.box("metal2", middle - 0.2, 11.2, middle + 0.2, 13.1)
    bottom.box("metal2", foot[0], 12.5, middle + 0.2, 13.1)
    bottom.box("metal2", foot[0], foot[1], foot[2], 13.1)
    bottom.cuts(CUTS[0], *foot)
    for strip in range_footer.sources:
        middle = (strip[0] + strip[2]) / 2
        bottom.box("metal1", middle - 0.105, range_footer.top, middle + 0.105, 12.9)
    bottom.pcell("ptap1", x0 + 14.0, 12.8, w="3u", l="1u")
    # Join the two substrate ties and the decoupling plate on VSS
    line = (x0 + 16.3, x0 + 16.8)
    top.box("metal3", line[0], -13.75, line[1], 3.35)
    top.stack("metal1", "metal3", line[0], 2.45, line[1], 3.35)
    bottom.stack("metal1", "metal3", line[0], 12.85, line[1], 13.75)
    top.stack("metal3", "metal5", line[0], -6.0, line[1], -5.0)
    return plate


def draw_range_attenuator(layout):
    """The range attenuator: drain arm, shared column, then the balun arm with the bypass over it."""
    print("draw: range_attenuator from ip/range_attenuator.sp")
    devices = read_devices(ROOT / "ip/range_attenuator.sp")
    cell = layout.create_cell("range_attenuator")
    top = Sheet(cell)
    model = devices["Xbypass_p"][0]

    # Measure a row's length from its devices
    def row_length(name):
        params = devices[name][2]
        finger = microns(params["w"]) / int(params["ng"])
        dummy = measure(layout, model, {"w": f"{2 * finger:g}u", "l": params["l"], "ng": 2}).width
        return 2 * (dummy + DUMMY_GAP) + measure(layout, model, params).width

    drain_right = RISER + 1.0 + max(row_length(f"Xdrain_arm_s{half}") for half in "pn")
    x0 = drain_right + 4.5
    x1 = x0 + 22.0
    lines = (x0 - 0.9, x0 + 15.0)
    out = x1 + 1.0
    right = out + max(row_length(f"Xout_arm_s{half}") for half in "pn") + 1.0
    out_gate = max(microns(devices[f"Xout_arm_rg{half}"][2]["l"]) for half in "pn")
    couple = max(microns(devices[f"Xout_arm_c{half}"][2]["l"]) for half in "pn") + 1.2
    decouple = microns(devices["Xbias_decouple"][2]["l"]) + 1.2
    neutral = max(microns(devices[f"Xout_arm_neutral_{half}"][2]["w"]) for half in "pn") + 1.2
    place = {
        "out": out, "right": right, "drain_hold": x0 + 2.5, "out_hold": x1 - 2.5,
        "bypass_line": lines[0], "shunt_line": lines[1],
        "bypass": lines[1] + 0.53 + out_gate + 0.43 + 2.5,
        "couple_height": couple,
    }
    place["couple"] = x0 + 0.5 + decouple + 0.6
    place["neutral"] = place["couple"] + 2 * (couple + 3.5)
    place["tune"] = place["neutral"] + neutral + 6.0
    # Draw the halves, the N half as the P half's mirror with its balun arm capacitor further on
    heads = []
    for sheet, half in ((top, "p"), (top.mirrored(), "n")):
        here = dict(place, couple=place["couple"] + (couple + 3.5 if half == "n" else 0))
        heads.append(draw_attenuator_half(sheet, devices, half, here))
    draw_attenuator_shared(top, devices, x0, x1, lines, heads)
    return cell


# HD3 trap floorplan
# Heights in the P half above the axis; the N half is its mirror image. The trap
# MIM sits at the axis, where a Metal5 bar joins its bottom plate to the N
# half's on trap_mid, and the blocker MIM stands beside it. Each pin is a pad of
# TopMetal1 and TopMetal2 in one row along the outer edge, where its inductor
# lands: TRAP over the trap MIM, then STAGE and LINK over the blocker, so that
# the trap leg runs from STAGE to one side and the blocker to the other. A
# substrate tie rings the block. The bleed resistor lies along the axis, from
# under the trap_mid bar out between the blocker plates to the ring's far side,
# so that it is its own mirror image.
PLATE_ORIGIN = 0.5                  # bottom of both Metal5 plates, from the axis
TIE = 1.0                           # width of the substrate tie's Activ
TIE_GAP = 1.0                       # from the tie to any plate or pad
TIE_AXIS = 0.2                      # the halves' tie pieces stop this far from the axis
TIE_CORNER = 0.4                    # Activ gap at the ring's corners, for pSD space
PLATE_GAP = 2.0                     # between the trap's and the blocker's Metal5 plates
PAD = 6.0                           # pin pads, square
# The LINK pad keeps TopMetal1's 1.64 um from the blocker's top plate, which the kit
# draws up to 0.03 um past the MIM, itself 0.6 um inside the Metal5 plate.
PAD_RISE = 1.2                      # pad row above the blocker's Metal5 plate
PAD_SPACE = 2.0                     # TopMetal2 space between pads
BLEED_INSET = 1.0                   # bleed body's start inside the trap plate's far edge


def draw_trap_half(sheet, devices, half, x_trap, x_block, pad_y):
    """One half's trap MIM, blocker MIM and pads, with the trap_mid bar up to the axis."""
    trap = draw_capacitor(sheet, devices[f"Xtrap_{half}"][2], x_trap, PLATE_ORIGIN)
    block = draw_capacitor(sheet, devices[f"Xblock_{half}"][2], x_block, PLATE_ORIGIN)
    # Join the trap's bottom plate to its mirror on trap_mid
    plate = trap["plate"]
    sheet.box("metal5", plate[0], 0, plate[2], PLATE_ORIGIN + 0.1)
    pad_top = pad_y + PAD

    def pad(name, left):
        sheet.stack("topmetal1", "topmetal2", left, pad_y, left + PAD, pad_top)
        sheet.label("topmetal2", f"{name}{half.upper()}", left + PAD / 2, pad_y + PAD / 2)
        return left

    # Lead each top plate up into its pad on TopMetal1
    top = trap["top"]
    middle = (top[0] + top[2]) / 2
    lead = min(PAD, top[2] - top[0]) / 2
    sheet.box("topmetal1", middle - lead, top[3] - 1.0, middle + lead, pad_top)
    trap_pad = pad("TRAP", middle - PAD / 2)
    top = block["top"]
    stage_pad = pad("STAGE", top[0])
    sheet.box("topmetal1", top[0], top[3] - 1.0, top[0] + PAD, pad_top)
    # Raise the blocker's bottom plate into its pad through TopVia1, clear of the MIM
    plate = block["plate"]
    link_pad = pad("LINK", plate[2] - PAD)
    sheet.box("metal5", link_pad, plate[3] - 0.1, plate[2], pad_top)
    sheet.cuts(CUTS[4], link_pad, pad_y, plate[2], pad_top)
    for left, right in ((trap_pad, stage_pad), (stage_pad, link_pad)):
        if right - (left + PAD) < PAD_SPACE - 1e-6:
            raise SystemExit(f"draw: hd3_trap pads at {left:.2f} and {right:.2f} um overlap; "
                             "the MIMs are too small for the pad row")
    return trap, block


def draw_tie_half(sheet, width, height):
    """One half of the substrate tie ring: both sides from near the axis and the outer edge."""
    side = snap(height - TIE_AXIS)
    for x in (0.0, width - TIE):
        sheet.pcell("ptap1", x, TIE_AXIS, w=f"{TIE:g}u", l=f"{side:.3f}u")
        sheet.box("metal1", x + 0.08, 0, x + TIE - 0.08, height - 0.08)
    across = snap(width - 2 * (TIE + TIE_CORNER))
    sheet.pcell("ptap1", TIE + TIE_CORNER, height - TIE, w=f"{across:.3f}u", l=f"{TIE:g}u")
    sheet.box("metal1", 0.08, height - TIE + 0.08, width - 0.08, height - 0.08)


def draw_bleed(sheet, params, trap, width):
    """The bleed resistor from the trap_mid bar to the ring, its body centred on the axis."""
    w, l = microns(params["w"]), microns(params["l"])
    x = trap["plate"][2] - BLEED_INSET
    ring = width - TIE
    if x + l + 0.43 > ring - TIE_GAP + 1e-6:
        raise SystemExit(f"draw: hd3_trap bleed resistor of {l:g} um reaches the ring; "
                         "the blocker plates are too small to hold it")
    low, high = draw_resistor(sheet, params, x, -w / 2, across=True)
    # Raise the trap_mid head into the bar on Metal5
    sheet.stack("metal1", "metal5", *lead(low))
    # Run the VSS head into the ring's Metal1 along the axis
    sheet.box("metal1", high[0], high[1], ring + TIE / 2, high[3])


def draw_hd3_trap(layout):
    """The HD3 trap: trap MIMs at the axis on trap_mid, blockers beside them, bleed on the axis, pads outside."""
    print("draw: hd3_trap from ip/hd3_trap.sp")
    devices = read_devices(ROOT / "ip/hd3_trap.sp")
    cell = layout.create_cell("hd3_trap")
    top = Sheet(cell)

    # Size the floorplan from the larger of each pair, so that both halves fit
    def plate(name):
        return max(microns(devices[f"X{name}_{half}"][2][key]) for half in "pn" for key in ("w", "l")) + 1.2

    x_trap = TIE + TIE_GAP
    x_block = x_trap + plate("trap") + PLATE_GAP
    width = x_block + plate("block") + TIE_GAP + TIE
    pad_y = PLATE_ORIGIN + max(plate("trap"), plate("block")) + PAD_RISE
    height = pad_y + PAD + TIE_GAP + TIE
    traps = []
    for sheet, half in ((top, "p"), (top.mirrored(), "n")):
        traps.append(draw_trap_half(sheet, devices, half, x_trap, x_block, pad_y)[0])
        draw_tie_half(sheet, width, height)
    draw_bleed(top, devices["Xtrap_bleed"][2], traps[0], width)
    top.label("metal1", "VSS", TIE / 2, height / 2)
    return cell


def main():
    layout = db.Layout()
    layout.dbu = 0.001
    folder = ROOT / "build/layout"
    folder.mkdir(parents=True, exist_ok=True)
    for draw in (draw_output_stage, draw_range_attenuator, draw_hd3_trap):
        cell = draw(layout)
        path = folder / f"{cell.name}.gds"
        cell.write(str(path))
        box = cell.dbbox()
        print(f"draw: wrote {path.relative_to(ROOT)}, {box.width():.2f} x {box.height():.2f} um")


if __name__ == "__main__":
    main()
