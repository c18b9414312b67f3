# Receiver core layout

import argparse
import math
import os
import sys
from pathlib import Path

# Device sizes in um, as in circuits/tia.spice, circuits/postamp.spice and circuits/core.spice.
# Each TIA resistor is drawn as two parallel halves of half its width.
SIZES = {
    "input": {"w": 96, "l": 0.13, "ng": 16},           # XM1 of each TIA
    "load": {"w": 4, "l": 28.5},                       # XRL, rppd
    "load_branch": {"w": 4, "l": 14},                  # XRLB, rppd
    "feedback": {"w": 2, "l": 8.48},                   # XRF, rppd
    "feedback_branch": {"w": 2, "l": 25.5},            # XRF2, rppd
    "gain_switch": {"w": 20, "l": 0.13, "ng": 2},      # XMS, in its own well on out
    "load_switch": {"w": 20, "l": 0.13, "ng": 2},      # XMLS
    "bleed": {"w": 168, "l": 0.18, "ng": 24},          # XM2, same finger as XM3
    "bleed_diode": {"w": 7, "l": 0.18, "ng": 1},       # XM3
    "ib_diode": {"w": 10, "l": 1, "ng": 1},            # XM4, same finger as XM5
    "mirror": {"w": 20, "l": 1, "ng": 2},              # XM5
    "bleed_unit": {"w": 5, "l": 1, "ng": 1},           # XM7
    "unit_switch": {"w": 2, "l": 0.13, "ng": 1},       # XM8
    "gate_filter": {"w": 0.5, "l": 14},                # XRG, rhigh
    "gate_cap": {"w": 36.5, "l": 36.5},                # XCG
    "clamp": {"w": 10, "l": 0.13, "ng": 2},            # XM6
    "dummy_cap": {"w": 18.26, "l": 18.26},             # XCdummy
    "lowpass_res": {"w": 1, "l": 4.9},                 # XRlowpass, rhigh
    "lowpass_cap": {"w": 36.5, "l": 36.5},             # XClowpass
    "supply_cap": {"w": 25.8, "l": 25.8},              # XCsupply
    "damped_cap": {"w": 68.3, "l": 68.3},              # XCdamped
    "damped_res": {"w": 4, "l": 2.2},                  # XRdamped, rppd
    "pa_bias": {"w": 50, "l": 2, "ng": 5},             # XMbias, same finger as the tails
    "pa_tail": {"w": 1500, "l": 2, "ng": 150},         # XMtail1, XMtail2
    "pa_pair1": {"w": 120, "l": 0.13, "ng": 12},       # XM1p, XM1n
    "pa_pair2": {"w": 60, "l": 0.13, "ng": 6},         # XM2p, XM2n
    "pa_load1": {"w": 4, "l": 2.81},                   # XR1p, XR1n, rppd
    "pa_load2": {"w": 4, "l": 2.96},                   # XR2p, XR2n, rppd
}

# Rows of the tail array, each cut into parts with a substrate tie between them, since the kit's rules allow
# no part of an NMOS's diffusion more than 20 um from a tie; and the largest MIM plate that the rules allow
TAIL_ROWS = 10
TAIL_PARTS = 3
# A tie between two parts: 0.6 um of contacted diffusion, 0.6 um from each part's diffusion (pSD 0.2 um past it)
TIE, TIE_GAP = 0.6, 0.6
MIM_MAX_AREA = 5625

# Gaps between the TIA resistor columns, and between the two bodies in one column.
# Both keep the pSD and EXTBlock of neighbouring bodies merged, since a gap between them would need 0.31 um.
# BODY_GAP must stay within 1.04 um (poly space between the heads) and 1.22 um.
COLUMN_GAP = 0.3
BODY_GAP = 1.2

GRID = 0.005
LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "psd": (14, 0), "nwell": (31, 0),
    "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0), "via3": (49, 0), "m4": (50, 0),
    "via4": (66, 0), "m5": (67, 0), "topvia1": (125, 0), "tm1": (126, 0), "mim": (36, 0),
}
METALS = ["m1", "m2", "m3", "m4", "m5"]
CUT, CUT_SPACE, ENCLOSE = 0.19, 0.29, 0.05
CONT, CONT_SPACE = 0.16, 0.20

# Height of a drain bus: two vias a strip, and little Metal2 over the fingers of the fast nets
DRAIN_BUS = 1.0
WIRE = 0.4


def snap(value):
    return round(value / GRID) * GRID


def units(value):
    """A size in the form the PCells take, in um."""
    return f"{snap(value):.3f}u"


# PCells

def fingers(size, split=1):
    """Finger width and count, with the count multiplied by split."""
    return size["w"] / size["ng"] / split, size["ng"] * split


def even_units(size):
    """Fingers for a device laid out in pairs of fingers, with an even count of pairs so that two can share one centroid."""
    split = 1 if size["ng"] % 4 == 0 else 2
    return fingers(size, split)


def half(size):
    """A resistor's size as one of two parallel halves."""
    return {"w": size["w"] / 2, "l": size["l"]}


def capacitor_units(size):
    """Equal square plates in parallel, each under the rules' largest MIM area."""
    area = size["w"] * size["l"]
    count = math.ceil(area / MIM_MAX_AREA)
    return count, snap(math.sqrt(area / count))


def pcells():
    """{name: (PCell, parameters)} for every device that the layout places."""
    input_finger, input_count = even_units(SIZES["input"])
    pair1_finger, pair1_count = even_units(SIZES["pa_pair1"])
    pair2_finger, pair2_count = even_units(SIZES["pa_pair2"])
    bleed_finger, bleed_count = fingers(SIZES["bleed"])
    mirror_finger, mirror_count = fingers(SIZES["mirror"])
    clamp_finger, clamp_count = fingers(SIZES["clamp"])
    switch_finger, switch_count = fingers(SIZES["gain_switch"])
    load_switch_finger, load_switch_count = even_units(SIZES["load_switch"])
    tail_finger, tail_count = fingers(SIZES["pa_tail"])
    bias_finger, bias_count = fingers(SIZES["pa_bias"])
    assert math.isclose(bleed_finger, SIZES["bleed_diode"]["w"] / SIZES["bleed_diode"]["ng"]), "XM3 must have XM2's finger"
    assert math.isclose(mirror_finger, SIZES["ib_diode"]["w"] / SIZES["ib_diode"]["ng"]), "XM4 must have XM5's finger"
    assert math.isclose(tail_finger, bias_finger), "the tails must have the bias diode's finger"
    tail_row = tail_count * 2 // TAIL_ROWS
    tail_part = tail_row // TAIL_PARTS
    assert tail_part * TAIL_PARTS == tail_row and tail_part % 2 == 0, "each part of a row must end on a source strip"
    assert all(capacitor_units(SIZES[name])[0] == 1 for name in ("lowpass_cap", "supply_cap", "damped_cap")), "one plate each"

    def mos(kind, finger, count, length):
        return kind, {"w": units(finger * count), "l": units(length), "ng": count}

    def res(kind, size):
        return kind, {"w": units(size["w"]), "l": units(size["l"]), "b": 0}

    def cap(side):
        return "cmim", {"w": units(side), "l": units(side)}

    return {
        "input": mos("nmos", input_finger, 2 * input_count + 4, SIZES["input"]["l"]),
        "bleed": mos("pmos", bleed_finger, bleed_count + SIZES["bleed_diode"]["ng"], SIZES["bleed"]["l"]),
        "mirror": mos("nmos", mirror_finger, mirror_count + SIZES["ib_diode"]["ng"], SIZES["mirror"]["l"]),
        "clamp": mos("nmos", clamp_finger, clamp_count, SIZES["clamp"]["l"]),
        "gain_switch": mos("pmos", switch_finger, switch_count, SIZES["gain_switch"]["l"]),
        "load_switch": mos("pmos", load_switch_finger, 2 * load_switch_count, SIZES["load_switch"]["l"]),
        "pair1": mos("nmos", pair1_finger, 2 * pair1_count, SIZES["pa_pair1"]["l"]),
        "pair2": mos("nmos", pair2_finger, 2 * pair2_count, SIZES["pa_pair2"]["l"]),
        "tail": mos("nmos", tail_finger, tail_part, SIZES["pa_tail"]["l"]),
        "bias": mos("nmos", bias_finger, bias_count, SIZES["pa_bias"]["l"]),
        "bleed_unit": mos("nmos", SIZES["bleed_unit"]["w"], 1, SIZES["bleed_unit"]["l"]),
        "unit_switch": mos("nmos", SIZES["unit_switch"]["w"], 1, SIZES["unit_switch"]["l"]),
        "load": res("rppd", half(SIZES["load"])),
        "load_branch": res("rppd", half(SIZES["load_branch"])),
        "feedback": res("rppd", half(SIZES["feedback"])),
        "feedback_branch": res("rppd", half(SIZES["feedback_branch"])),
        "gate_filter": res("rhigh", SIZES["gate_filter"]),
        "lowpass_res": res("rhigh", SIZES["lowpass_res"]),
        "damped_res": res("rppd", SIZES["damped_res"]),
        "pa_load1": res("rppd", SIZES["pa_load1"]),
        "pa_load2": res("rppd", SIZES["pa_load2"]),
        "gate_cap": cap(SIZES["gate_cap"]["w"]),
        "dummy_cap": cap(SIZES["dummy_cap"]["w"]),
        "lowpass_cap": cap(SIZES["lowpass_cap"]["w"]),
        "supply_cap": cap(SIZES["supply_cap"]["w"]),
        "damped_cap": cap(SIZES["damped_cap"]["w"]),
    }


def make_pcells(folder):
    """Write each device, made by the kit's PCells through KLayout, to its own GDS file."""
    root = os.environ.get("PDK_ROOT") or "/opt/pdk"
    library = os.path.join(root, "ihp-sg13g2/libs.tech/klayout/python")
    sys.path[:0] = [library, os.path.join(library, "pycell4klayout-api/source/python")]
    import klayout.db
    sys.modules["pya"] = klayout.db
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

    folder.mkdir(parents=True, exist_ok=True)
    for name, (kind, parameters) in pcells().items():
        layout = klayout.db.Layout()
        cell = layout.create_cell(kind, "SG13_dev", parameters)
        if cell is None:
            sys.exit(f"core: the PCell {kind} refused {parameters}")
        cell.name = f"pcell_{name}"
        options = klayout.db.SaveLayoutOptions()
        options.write_context_info = False
        layout.write(str(folder / f"{name}.gds"), options)
        print(f"core: PCell {name}: {kind} {parameters}")


# Geometry read back from the PCells

class Device:
    """A PCell's cell and the shapes that wiring needs, in its own coordinates."""

    def __init__(self, gdstk, path):
        library = gdstk.read_gds(str(path), unit=1e-6)
        self.cell = next(cell for cell in library.cells if cell.name.startswith("pcell_"))
        boxes = {}
        for polygon in self.cell.polygons:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            boxes.setdefault((polygon.layer, polygon.datatype), []).append(tuple(snap(v) for v in (x0, y0, x1, y1)))
        self.boxes = boxes
        metal = sorted(set(boxes.get(LAYERS["m1"], [])))
        active = boxes.get(LAYERS["activ"], [])
        if active:
            self.active = max(active, key=lambda box: (box[2] - box[0]) * (box[3] - box[1]))
            self.strips = sorted({box for box in metal if box[3] - box[1] > 0.5}, key=lambda box: box[0])
            self.gates = sorted({box for box in boxes.get(LAYERS["poly"], [])}, key=lambda box: box[0])
        else:
            self.ends = sorted(metal, key=lambda box: box[1])
        self.mim = boxes.get(LAYERS["mim"], [None])[0]
        self.plate = boxes.get(LAYERS["m5"], [None])[0]
        self.top = boxes.get(LAYERS["tm1"], [None])[0]
        (x0, y0), (x1, y1) = self.cell.bounding_box()
        self.box = (x0, y0, x1, y1)


# Drawing

class Block:
    """Shapes in one cell, drawn in that cell's coordinates."""

    def __init__(self, gdstk, name):
        self.gdstk = gdstk
        self.cell = gdstk.Cell(name)

    mirror = None
    shift = 0

    def rect(self, layer, x0, y0, x1, y1):
        """Draw a box given in this block's own frame, which may be mirrored and shifted; returns it in that frame."""
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        left, right = (x0, x1) if self.mirror is None else (snap(2 * self.mirror - x1), snap(2 * self.mirror - x0))
        number, datatype = LAYERS[layer]
        self.cell.add(self.gdstk.rectangle((left, y0 + self.shift), (right, y1 + self.shift), layer=number, datatype=datatype))
        return (x0, y0, x1, y1)

    def cuts(self, layer, x0, y0, x1, y1, size=CUT, space=CUT_SPACE):
        """An array of square cuts, centred in a box."""
        pitch = size + space
        nx = max(1, int((x1 - x0 - size) / pitch + 1e-6) + 1)
        ny = max(1, int((y1 - y0 - size) / pitch + 1e-6) + 1)
        left = snap((x0 + x1) / 2 - (nx - 1) * pitch / 2 - size / 2)
        bottom = snap((y0 + y1) / 2 - (ny - 1) * pitch / 2 - size / 2)
        for i in range(nx):
            for j in range(ny):
                self.rect(layer, left + i * pitch, bottom + j * pitch, left + i * pitch + size, bottom + j * pitch + size)

    def via(self, lower, upper, x0, y0, x1, y1):
        """Vias from metal lower up to metal upper over a box, with a pad on every metal between."""
        side = CUT + 2 * ENCLOSE
        if x1 - x0 < side:
            x0, x1 = (x0 + x1) / 2 - side / 2, (x0 + x1) / 2 + side / 2
        if y1 - y0 < side:
            y0, y1 = (y0 + y1) / 2 - side / 2, (y0 + y1) / 2 + side / 2
        low, high = METALS.index(lower), METALS.index(upper)
        for level in range(low, high + 1):
            self.rect(METALS[level], x0, y0, x1, y1)
        for level in range(low, high):
            self.cuts(f"via{level + 1}", x0 + ENCLOSE, y0 + ENCLOSE, x1 - ENCLOSE, y1 - ENCLOSE)

    def via_at(self, lower, upper, x, y, width=CUT + 2 * ENCLOSE, height=CUT + 2 * ENCLOSE):
        self.via(lower, upper, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def place(self, device, x, y):
        if self.mirror is None:
            self.cell.add(self.gdstk.Reference(device.cell, (snap(x), snap(y + self.shift))))
        else:
            self.cell.add(self.gdstk.Reference(device.cell, (snap(2 * self.mirror - x), snap(y + self.shift)), rotation=math.pi, x_reflection=True))

    def label(self, layer, text, x, y):
        if self.mirror is not None:
            x = 2 * self.mirror - x
        self.cell.add(self.gdstk.Label(text, (snap(x), snap(y + self.shift)), layer=LAYERS[layer][0], texttype=25))

    def tap(self, x0, y0, x1, y1):
        """Contacted diffusion under Metal1, a well tie unless pSD is drawn over it."""
        self.rect("activ", x0, y0, x1, y1)
        self.rect("m1", x0, y0, x1, y1)
        self.cuts("cont", x0 + 0.1, y0 + 0.1, x1 - 0.1, y1 - 0.1, CONT, CONT_SPACE)

    def ring(self, x0, y0, x1, y1, kind, width=0.6):
        """A substrate (p) or well (n) tie ring of contacted diffusion under Metal1, inside the box."""
        for box in ((x0, y0, x1, y0 + width), (x0, y1 - width, x1, y1), (x0, y0, x0 + width, y1), (x1 - width, y0, x1, y1)):
            self.rect("activ", *box)
            self.rect("m1", *box)
        pitch = CONT + CONT_SPACE
        inset = (width - CONT) / 2
        for y in (y0 + inset, y1 - inset - CONT):
            count = int((x1 - x0 - 2 * width - CONT) / pitch) + 1
            start = (x0 + x1) / 2 - (count - 1) * pitch / 2 - CONT / 2
            for i in range(count):
                self.rect("cont", start + i * pitch, y, start + i * pitch + CONT, y + CONT)
        for x in (x0 + inset, x1 - inset - CONT):
            count = int((y1 - y0 - CONT - 2 * inset) / pitch) + 1
            start = (y0 + y1) / 2 - (count - 1) * pitch / 2 - CONT / 2
            for i in range(count):
                self.rect("cont", x, start + i * pitch, x + CONT, start + i * pitch + CONT)
        if kind == "p":
            self.rect("psd", x0 - 0.2, y0 - 0.2, x1 + 0.2, y0 + width + 0.2)
            self.rect("psd", x0 - 0.2, y1 - width - 0.2, x1 + 0.2, y1 + 0.2)
            self.rect("psd", x0 - 0.2, y0 - 0.2, x0 + width + 0.2, y1 + 0.2)
            self.rect("psd", x1 - width - 0.2, y0 - 0.2, x1 + 0.2, y1 + 0.2)
        else:
            self.rect("nwell", x0 - 0.4, y0 - 0.4, x1 + 0.4, y1 + 0.4)


def bands(height, low, middle, high, drain=None):
    """Three Metal2 buses over a row of fingers: narrow drain buses at the edges, the source bus between them."""
    drain = DRAIN_BUS if drain is None else drain
    source = min(height - 1.8 - 2 * drain, 1.2)
    return [(low, 0.3, 0.3 + drain), (middle, (height - source) / 2, (height + source) / 2), (high, height - 0.3 - drain, height - 0.3)]


class Mos:
    """A placed multi-finger transistor PCell and its wiring to Metal2.

    strips: the net of each source or drain strip, left to right. gates: for each finger, (net, side),
    side "top", "bottom", or "tie" for a gate joined through a bar on the bottom side to the first strip
    of its own net (a diode or a dummy). buses: (net, low, high), Metal2 over the diffusion, heights from its bottom.
    """

    LINE_PITCH = 0.8

    def __init__(self, block, device, x, y, strips, gates, buses, lines=None):
        self.block, self.device = block, device
        self.x, self.y = x, y
        block.place(device, x, y)
        ax0, ay0, ax1, ay1 = device.active
        self.bottom, self.top = y + ay0, y + ay1
        self.left, self.right = x + ax0, x + ax1
        self.strip_x = [x + (box[0] + box[2]) / 2 for box in device.strips]
        assert len(self.strip_x) == len(strips), f"{len(self.strip_x)} strips, {len(strips)} nets"
        fingers = [box for box in device.gates if box[1] < ay0 and box[3] > ay1]
        assert len(fingers) == len(gates), f"{len(fingers)} fingers, {len(gates)} gates"
        self.finger_x = [(x + box[0], x + box[2]) for box in fingers]
        self.strips, self.gates = strips, gates
        self.buses = {}
        self.lines = {}
        for net, low, high in buses:
            self.bus(net, low, high)
        self.gate_wiring(lines or {})

    def bus(self, net, low, high):
        chosen = [x for x, name in zip(self.strip_x, self.strips) if name == net]
        y0, y1 = self.bottom + low, self.bottom + high
        for x in chosen:
            self.block.via("m1", "m2", x - 0.145, y0, x + 0.145, y1)
        box = self.block.rect("m2", min(chosen) - 0.145, y0, max(chosen) + 0.145, y1)
        self.buses.setdefault(net, []).append(box)
        return box

    def gate_wiring(self, lines):
        runs = []
        for index, (net, side) in enumerate(self.gates):
            if runs and runs[-1][0] == net and runs[-1][1] == side:
                runs[-1][3] = index
            else:
                runs.append([net, side, index, index])
        order = {"top": [], "bottom": []}
        for net, side, first, last in runs:
            if side != "tie" and net not in order[side]:
                order[side].append(net)
        for side in order:
            order[side] = lines.get(side, order[side])
        stubs = {}
        for net, side, first, last in runs:
            up = side == "top"
            edge = self.top if up else self.bottom
            sign = 1 if up else -1
            x0 = min(self.finger_x[first][0], (self.finger_x[first][0] + self.finger_x[first][1]) / 2 - 0.15)
            x1 = max(self.finger_x[last][1], (self.finger_x[last][0] + self.finger_x[last][1]) / 2 + 0.15)
            self.block.rect("poly", x0, edge + sign * 0.12, x1, edge + sign * 0.52)
            centres = [(a + b) / 2 for a, b in self.finger_x[first:last + 1]]
            for cx in centres:
                self.block.rect("cont", cx - 0.08, edge + sign * 0.26, cx + 0.08, edge + sign * 0.42)
            bar_x0, bar_x1 = centres[0] - 0.13, centres[-1] + 0.13
            if side == "tie":
                strip = next(self.strip_x[i] for i in range(first, last + 2) if self.strips[i] == net)
                bar_x0, bar_x1 = min(bar_x0, strip - 0.08), max(bar_x1, strip + 0.08)
                self.block.rect("m1", strip - 0.08, edge + 0.1, strip + 0.08, edge - 0.47)
                self.block.rect("m1", bar_x0, edge - 0.21, bar_x1, edge - 0.47)
                continue
            self.block.rect("m1", bar_x0, edge + sign * 0.21, bar_x1, edge + sign * 0.47)
            level = order[side].index(net)
            centre = edge + sign * (1.0 + level * self.LINE_PITCH)
            middle = len(centres) // 2
            cx = centres[middle] if len(centres) % 2 else (centres[middle - 1] + centres[middle]) / 2
            self.block.rect("m1", cx - 0.13, edge + sign * 0.3, cx + 0.13, centre)
            self.block.via_at("m1", "m2", cx, centre)
            stubs.setdefault((net, side), []).append(cx)
        for (net, side), xs in stubs.items():
            edge, sign = (self.top, 1) if side == "top" else (self.bottom, -1)
            centre = edge + sign * (1.0 + order[side].index(net) * self.LINE_PITCH)
            self.lines[net] = self.block.rect("m2", min(xs) - 0.3, centre - 0.2, max(xs) + 0.3, centre + 0.2)

    def line_y(self, net):
        box = self.lines[net]
        return (box[1] + box[3]) / 2


# Blocks

def input_row(block, devices):
    """Both TIAs' input devices in one common-centroid row, with shorted dummies at both ends."""
    finger, count = even_units(SIZES["input"])
    pattern = ["dummy"] + ["main", "replica", "replica", "main"] * (count // 4) + ["dummy"]
    drains = {"dummy": "vss", "main": "tia_out", "replica": "replica_out"}
    gates = {"dummy": ("vss", "tie"), "main": ("gate", "top"), "replica": ("rgate", "bottom")}
    strips = ["vss"]
    for kind in pattern:
        strips += [drains[kind], "vss"]
    return Mos(block, devices["input"], 0, 0, strips, [gates[kind] for kind in pattern for _ in range(2)],
               bands(finger, "replica_out", "vss", "tia_out"))


# Columns of a resistor group: the main TIA's halves outside, the replica's inside
MAIN, REPLICA, ALL = (0, 3), (1, 2), (0, 1, 2, 3)


def columns(block, lower, upper, x, y, width, length):
    """Four resistor columns, each a lower and an upper half joined at their shared node.

    Returns the ends at each level (bottom, lower top, upper bottom, top), four boxes a level, left to right.
    """
    levels = [[], [], [], []]
    for i in range(4):
        left = x + i * (width + COLUMN_GAP)
        low = resistor(block, lower, left, y)
        high = resistor(block, upper, left, y + length + BODY_GAP)
        block.rect("m1", low[1][0], low[1][1], low[1][2], high[0][3])
        for level, box in zip(levels, low + high):
            level.append(box)
    return levels


def join(block, ends, chosen, layer="m2"):
    """A bar across some ends of one level: Metal2 with a via on each, or Metal1 alone; returns the bar."""
    boxes = [ends[i] for i in chosen]
    if layer == "m2":
        for box in boxes:
            block.via("m1", "m2", box[0] + 0.05, box[1], box[2] - 0.05, box[3])
    return block.rect(layer, boxes[0][0], boxes[0][1], boxes[-1][2], boxes[0][3])


def stub(block, bar, y):
    """Metal1 from the middle of a bar up or down to a via at height y; returns the via's x."""
    x = (bar[0] + bar[2]) / 2
    block.rect("m1", x - 0.15, min(y, bar[1]), x + 0.15, max(y, bar[3]))
    block.via_at("m1", "m2", x, y, 0.4, 0.3)
    return x


def switch_tap(block, mos, net):
    """An n-tap over the top of a PMOS, joined to its strips of one net, and the well around both."""
    tap = (mos.left, mos.top + 0.5, mos.right, mos.top + 1.1)
    block.tap(*tap)
    for x, name in zip(mos.strip_x, mos.strips):
        if name == net:
            block.rect("m1", x - 0.08, mos.top - 0.1, x + 0.08, tap[1] + 0.1)
    return block.rect("nwell", mos.left - 0.31, mos.bottom - 0.31, mos.right + 0.31, tap[3] + 0.31)


def resistors(block, devices, row):
    """Both TIAs' feedback and load resistors and their gain switches, above the input row.

    Each resistor is two parallel halves of half the width, placed A B B A in its group with the main TIA's (A)
    outside, so that main and replica share each centroid. XRF lies under XRF2 on the left and XRLB under XRL on
    the right, and the switches XMS and XMLS of both TIAs lie between the two groups.
    """
    axis = (row.left + row.right) / 2
    narrow, wide = SIZES["feedback"]["w"] / 2, SIZES["load"]["w"] / 2
    assert narrow == SIZES["feedback_branch"]["w"] / 2 and wide == SIZES["load_branch"]["w"] / 2, "the halves in a column must be equally wide"
    switch, load_switch = devices["gain_switch"], devices["load_switch"]
    switch_width, switch_height = switch.active[2] - switch.active[0], switch.active[3] - switch.active[1]
    load_width, load_height = load_switch.active[2] - load_switch.active[0], load_switch.active[3] - load_switch.active[1]

    # Place across: feedback group, switches, load group, replica_out riser.
    # The two XMS wells sit on different nets, so they are kept 2 um apart (NW.b1 asks 1.8 um).
    well, margin = 0.31, 0.8
    pitch = switch_width + 2 * well + 2.0
    column = max(switch_width + pitch, load_width) + 2 * (well + margin)
    left_width, right_width = 4 * narrow + 3 * COLUMN_GAP, 4 * wide + 3 * COLUMN_GAP
    left = axis - (left_width + column + right_width + margin + WIRE) / 2
    right = left + left_width + column
    middle = left + left_width + column / 2
    main_x = middle - pitch / 2
    replica_x = middle + pitch / 2
    lane_x = right + right_width + margin + WIRE / 2

    # heights of the lines and shared nodes
    base = row.lines["gate"][3] + 3.4
    rfb_y, lb_replica_y, lb_main_y = base - 2.0, base - 1.2, base - 0.28
    feedback_length, load_branch_length = SIZES["feedback"]["l"], SIZES["load_branch"]["l"]
    branch_main, branch_replica = base + feedback_length + 0.28, base + feedback_length + BODY_GAP - 0.28
    out_main, out_replica = base + load_branch_length + 0.28, base + load_branch_length + BODY_GAP - 0.28
    levels = sorted([branch_main, branch_replica, out_main, out_replica])
    assert all(b - a >= 0.6 for a, b in zip(levels, levels[1:])), f"shared nodes too close: {levels}"

    # resistor groups
    feedback = columns(block, devices["feedback"], devices["feedback_branch"], left, base, narrow, feedback_length)
    load = columns(block, devices["load_branch"], devices["load"], right, base, wide, load_branch_length)

    # gain switches, each in its own well on out
    switch_bottom = (levels[0] + levels[-1]) / 2 - switch_height / 2
    assert switch_bottom + 0.3 <= levels[0] - 0.15 and levels[-1] + 0.15 <= switch_bottom + switch_height - 0.3, "XMS must span the shared nodes"
    switches = {}
    for name, x, out, branch in (("main", main_x, out_main, branch_main), ("replica", replica_x, out_replica, branch_replica)):
        nets = {"out": f"{name}_out", "branch": f"{name}_branch"}
        mos = Mos(block, switch, x - switch_width / 2 - switch.active[0], switch_bottom - switch.active[1],
                  [nets["out"], nets["branch"], nets["out"]], [("high", "bottom")] * 2,
                  [(nets["branch"], branch - 0.15 - switch_bottom, branch + 0.15 - switch_bottom),
                   (nets["out"], out - 0.15 - switch_bottom, out + 0.15 - switch_bottom)])
        switch_tap(block, mos, nets["out"])
        switches[name] = mos

    # load switches in one vdd well, fingers A B B A
    count = even_units(SIZES["load_switch"])[1]
    pattern = ["main", "replica", "replica", "main"] * (count // 4)
    strips = ["vdd"]
    for kind in pattern:
        strips += [f"{kind}_lb", "vdd"]
    load_bottom = lb_replica_y - 0.4
    load_top = load_bottom + load_height
    loads = Mos(block, load_switch, middle - load_width / 2 - load_switch.active[0], load_bottom - load_switch.active[1], strips,
                [("high", "top")] * (2 * count),
                [("replica_lb", 0.25, 0.55), ("main_lb", lb_main_y - 0.15 - load_bottom, lb_main_y + 0.15 - load_bottom),
                 ("vdd", lb_main_y + 0.65 - load_bottom, load_height - 0.3)])
    tap = (loads.left, load_bottom - 1.1, loads.right, load_bottom - 0.5)
    block.tap(*tap)
    for x, name in zip(loads.strip_x, loads.strips):
        if name == "vdd":
            block.rect("m1", x - 0.08, tap[3] - 0.1, x + 0.08, load_bottom + 0.1)
    block.rect("nwell", loads.left - well, tap[1] - well, loads.right + well, load_top + well)
    assert switch_bottom - well - (load_top + well) >= 2.0, "the wells of XMS and XMLS must be 2 um apart"

    # one gate line for all switches
    lines = [loads.lines["high"], switches["main"].lines["high"], switches["replica"].lines["high"]]
    high = block.rect("m2", min(box[0] for box in lines), lines[0][1], max(box[2] for box in lines), lines[1][3])
    block.label("m2", "high", (high[0] + high[2]) / 2, (high[1] + high[3]) / 2)

    # fb and rfb at the lower ends
    fb = join(block, feedback[0], MAIN)
    x = stub(block, join(block, feedback[0], REPLICA, "m1"), rfb_y)
    rfb = block.rect("m2", x - 0.2, rfb_y - 0.15, x + 0.2, rfb_y + 0.15)

    # branch nodes to the XMS drains
    bar = join(block, feedback[1], MAIN)
    block.rect("m2", bar[2], bar[1], switches["main"].buses["main_branch"][0][0], bar[3])
    bar = join(block, feedback[2], REPLICA)
    block.rect("m2", bar[2], bar[1], switches["replica"].buses["replica_branch"][0][0], bar[3])

    # out nodes to the XMS sources
    bar = join(block, load[1], MAIN)
    block.rect("m2", switches["main"].buses["main_out"][0][2], bar[1], bar[0], bar[3])
    bar = join(block, load[2], REPLICA)
    block.rect("m2", switches["replica"].buses["replica_out"][0][2], bar[1], lane_x + 0.3, bar[3])
    replica_level = bar

    # load branches to the XMLS drains
    bar = join(block, load[0], MAIN)
    block.rect("m2", loads.buses["main_lb"][0][2], bar[1], bar[0], bar[3])
    x = stub(block, join(block, load[0], REPLICA, "m1"), lb_replica_y)
    block.rect("m2", loads.buses["replica_lb"][0][2], lb_replica_y - 0.15, x, lb_replica_y + 0.15)

    # vdd up to Metal4
    top = join(block, load[3], ALL)
    x = (top[0] + top[2]) / 2
    supply = (x - 0.5, (top[1] + top[3]) / 2 - 0.4, x + 0.5, (top[1] + top[3]) / 2 + 0.4)
    block.via("m2", "m4", *supply)
    vdd = loads.buses["vdd"][0]
    block.via("m2", "m4", middle + 0.8, vdd[1], middle + 1.6, vdd[3])

    # tia_out riser from the input row
    bar = join(block, feedback[3], MAIN)
    block.rect("m2", bar[2], bar[1], main_x + WIRE / 2, bar[3])
    drain = row.buses["tia_out"][0]
    for box in (drain, switches["main"].buses["main_out"][0], bar):
        block.via("m2", "m3", main_x - WIRE / 2, box[1], main_x + WIRE / 2, box[3])
    riser = block.rect("m3", main_x - WIRE / 2, drain[1], main_x + WIRE / 2, bar[3])

    # replica_out from XRF2 down to XMS
    x = stub(block, join(block, feedback[3], REPLICA, "m1"), bar[3] + 0.75)
    hop = block.rect("m2", x - 0.2, bar[3] + 0.6, replica_x + WIRE / 2, bar[3] + 0.9)
    source = switches["replica"].buses["replica_out"][0]
    for box in (source, hop):
        block.via("m2", "m3", replica_x - WIRE / 2, box[1], replica_x + WIRE / 2, box[3])
    block.rect("m3", replica_x - WIRE / 2, source[1], replica_x + WIRE / 2, hop[3])

    # Take replica_out up beside the load group.
    # It rises outside the span of the main gate line, so the two never cross.
    drain = row.buses["replica_out"][0]
    block.rect("m2", drain[2] - 0.3, drain[1], lane_x + 0.3, drain[3])
    line = block.rect("m2", lane_x - 0.3, supply[3] + 0.6, lane_x + 0.3, supply[3] + 0.9)
    for box in (drain, replica_level, line):
        block.via("m2", "m3", lane_x - WIRE / 2, box[1], lane_x + WIRE / 2, box[3])
    block.rect("m3", lane_x - WIRE / 2, drain[1], lane_x + WIRE / 2, line[3])

    return {"left": left, "right": lane_x + WIRE / 2, "top": top[3], "fb": fb, "rfb": rfb, "out": riser, "replica": line, "high": high,
            "vdd_y": (vdd[1] + vdd[3]) / 2, "supply": supply}


def cap_top(block, x, y):
    """Bring a MIM's top plate down from TopMetal1 to a Metal5 island at (x, y), and on to Metal2."""
    block.rect("tm1", x - 0.82, y - 0.82, x + 0.82, y + 0.82)
    block.rect("topvia1", x - 0.21, y - 0.21, x + 0.21, y + 0.21)
    block.via("m2", "m5", x - 0.31, y - 0.31, x + 0.31, y + 0.31)


def side(block, devices, edge, out_bus, fb_y, names):
    """One TIA's bleed and mirror devices, gate filter and its capacitor, to the left of the input stage's ring at edge."""

    # bleed and its diode in one well
    pmos = devices["bleed"]
    width = pmos.active[2] - pmos.active[0]
    right = edge - 3.8
    bleed_count = fingers(SIZES["bleed"])[1]
    strips = ["pbias"] + ["vdd" if i % 2 else "out" for i in range(1, bleed_count + 2)]
    gates = [("pbias", "tie")] + [("pgate", "top")] * bleed_count
    height = pmos.active[3] - pmos.active[1]
    bleed = Mos(block, pmos, right - width - pmos.active[0], -pmos.active[1], strips, gates,
                [("pbias", 0.3, 1.3), ("vdd", 0.3, min(out_bus[1], height - 0.3 - DRAIN_BUS) - 0.6), ("out", height - 0.3 - DRAIN_BUS, height - 0.3)])
    nring = (bleed.left - 1.8, bleed.bottom - 1.8, edge - 2.0, bleed.lines["pgate"][3] + 1.4)
    block.ring(*nring, "n")
    vdd_bus = bleed.buses["vdd"][0]
    block.rect("m2", vdd_bus[2], vdd_bus[1], nring[2], vdd_bus[3])
    block.via("m1", "m2", nring[2] - 0.6, vdd_bus[1], nring[2], vdd_bus[3])

    # out joins the input row's drain bus
    out = bleed.buses["out"][0]
    block.rect("m2", out[2] - 1.2, min(out[1], out_bus[1]), out[2], max(out[3], out_bus[3]))
    block.rect("m2", out[2] - 1.2, out_bus[1], out_bus[0] + 0.3, out_bus[3])

    # ib diode and bias mirror, and the overload clamp, in one substrate ring
    mirror, clamp = devices["mirror"], devices["clamp"]
    pring_top = nring[1] - 1.6
    clamp_right = edge - 3.8
    clamp_width = clamp.active[2] - clamp.active[0]
    top = pring_top - 2.0
    mirror_count = fingers(SIZES["mirror"])[1] + SIZES["ib_diode"]["ng"]
    clamp_count = fingers(SIZES["clamp"])[1]
    finger = mirror.active[3] - mirror.active[1]
    band = (finger - 1.2) / 3
    mirror_strips = ["ib", "vss"] + ["vss" if i % 2 else "pbias" for i in range(mirror_count - 1)]
    clamp_x = clamp_right - clamp_width - clamp.active[0]
    mirror_right = clamp_right - clamp_width - 1.5
    mirror_width = mirror.active[2] - mirror.active[0]
    bias = Mos(block, mirror, mirror_right - mirror_width - mirror.active[0], top - mirror.active[3], mirror_strips,
               [("ib", "tie")] * mirror_count, [("ib", 0.3, 0.3 + band), ("vss", 0.6 + band, 0.6 + 2 * band), ("pbias", 0.9 + 2 * band, 0.9 + 3 * band)])
    clamp_strips = ["out" if i % 2 == 0 else "fb" for i in range(clamp_count + 1)]
    clamp_height = clamp.active[3] - clamp.active[1]
    overload = Mos(block, clamp, clamp_x, top - clamp.active[3], clamp_strips, [("fb", "tie")] * clamp_count,
                   [("fb", 0.3, 0.3 + DRAIN_BUS), ("out", clamp_height - 0.3 - DRAIN_BUS, clamp_height - 0.3)])
    pring = (bias.left - 1.8, bias.bottom - 1.0 - 0.6, edge - 2.0, pring_top)
    block.ring(*pring, "p")
    vss_bus = bias.buses["vss"][0]
    block.rect("m2", pring[0], vss_bus[1], vss_bus[2], vss_bus[3])
    block.via("m1", "m2", pring[0], vss_bus[1], pring[0] + 0.6, vss_bus[3])

    # ib out to its port
    ib_bus = bias.buses["ib"][0]
    block.rect("m2", pring[0] - 1.0, ib_bus[1], ib_bus[2], ib_bus[3])
    block.label("m2", names["ib"], pring[0] - 0.6, (ib_bus[1] + ib_bus[3]) / 2)

    # clamp source up to out
    clamp_out = overload.buses["out"][0]
    x = (clamp_out[0] + clamp_out[2]) / 2
    block.via("m2", "m3", x - WIRE / 2, clamp_out[1], x + WIRE / 2, clamp_out[3])
    block.via("m2", "m3", x - WIRE / 2, out_bus[1], x + WIRE / 2, out_bus[3])
    block.rect("m3", x - WIRE / 2, clamp_out[1], x + WIRE / 2, out_bus[3])

    # clamp drain and gate up to the feedback node
    clamp_fb = overload.buses["fb"][0]
    fb_x = edge - 1.0
    block.rect("m2", clamp_fb[0], clamp_fb[1], fb_x + WIRE / 2, clamp_fb[3])
    block.via("m2", "m3", fb_x - WIRE / 2, clamp_fb[1], fb_x + WIRE / 2, clamp_fb[3])
    block.rect("m3", fb_x - WIRE / 2, clamp_fb[1], fb_x + WIRE / 2, fb_y + 0.2)
    block.via("m2", "m3", fb_x - WIRE / 2, fb_y - 0.2, fb_x + WIRE / 2, fb_y + 0.2)

    # pbias: diode drain, mirror drain and the gate filter
    filter_device = devices["gate_filter"]
    pbias_bus = bias.buses["pbias"][0]
    pbias_y = (pbias_bus[1] + pbias_bus[3]) / 2
    filter_x = nring[0] - 2.1
    body = filter_device.ends[0]
    filter_y = pbias_y - (body[1] + body[3]) / 2
    block.place(filter_device, filter_x - (filter_device.ends[0][0] + filter_device.ends[0][2]) / 2, filter_y)
    low = [v + d for v, d in zip(filter_device.ends[0], (filter_x - (body[0] + body[2]) / 2, filter_y) * 2)]
    high = [v + d for v, d in zip(filter_device.ends[1], (filter_x - (body[0] + body[2]) / 2, filter_y) * 2)]
    block.via("m1", "m2", *low)
    block.rect("m2", low[0], pbias_y - 0.2, pbias_bus[2], pbias_y + 0.2)
    diode = bleed.buses["pbias"][0]
    x = (diode[0] + diode[2]) / 2
    block.via("m2", "m3", x - 0.145, diode[1], x + 0.145, diode[3])
    block.via("m2", "m3", x - 0.145, pbias_y - 0.2, x + 0.145, pbias_y + 0.2)
    block.rect("m3", x - 0.145, pbias_y - 0.2, x + 0.145, diode[3])

    # pgate: bleed gates, the gate filter and the capacitor's top plate
    pgate = bleed.lines["pgate"]
    block.via("m1", "m2", *high)
    block.rect("m2", high[0], high[1], high[2], pgate[3])
    block.rect("m2", high[0], pgate[1], pgate[2], pgate[3])
    capacitor = devices["gate_cap"]
    plate_right = edge - 2.0
    plate_bottom = nring[3] + 1.0
    cap_x = plate_right - capacitor.plate[2]
    cap_y = plate_bottom - capacitor.plate[1]
    block.place(capacitor, cap_x, cap_y)
    island_x = bleed.left + 0.8
    island_y = plate_bottom - 1.5
    mim_bottom = cap_y + capacitor.top[1]
    block.rect("tm1", island_x - 0.82, island_y, island_x + 0.82, mim_bottom + 1.0)
    cap_top(block, island_x, island_y)
    block.via("m2", "m3", island_x - 0.31, pgate[1], island_x + 0.31, pgate[3])
    block.rect("m3", island_x - 0.31, pgate[1], island_x + 0.31, island_y)
    plate = tuple(v + d for v, d in zip(capacitor.plate, (cap_x, cap_y) * 2))

    # nring up to the vdd rail
    vdd_x = (nring[0] + nring[2]) / 2
    block.via("m1", "m3", vdd_x - 0.4, nring[3] - 0.6, vdd_x + 0.4, nring[3])

    # Place the bleed unit XM7 and its switch XM8 left of the gate filter, XM7's gate line level with the ib bus
    unit, switch = devices["bleed_unit"], devices["unit_switch"]
    ib_y = (ib_bus[1] + ib_bus[3]) / 2
    unit_bottom = ib_y - (unit.active[3] - unit.active[1]) - 1.0
    switch_right = filter_x - 2.0 - 1.8
    switch_width = switch.active[2] - switch.active[0]
    unit_width = unit.active[2] - unit.active[0]
    unit_right = switch_right - switch_width - 1.0
    band = 0.5
    xm8 = Mos(block, switch, switch_right - switch_width - switch.active[0], unit_bottom - switch.active[1], ["unit", "pbias"],
              [("high", "top")], [("unit", 0.3, 0.3 + band), ("pbias", 1.2, 1.2 + band)])
    xm7 = Mos(block, unit, unit_right - unit_width - unit.active[0], unit_bottom - unit.active[1], ["vss", "unit"],
              [("ib", "top")], [("unit", 0.3, 0.3 + band), ("vss", 3.5, 4.5)])
    uring = tuple(round(v, 2) for v in (xm7.left - 1.8, unit_bottom - 1.6, switch_right + 1.8, xm7.lines["ib"][3] + 1.4))
    block.ring(*uring, "p")
    block.rect("m1", uring[2] - 0.6, pring[1], pring[0] + 0.6, pring[1] + 0.6)

    # unit node, vss, ib and pbias
    left_unit, right_unit = xm7.buses["unit"][0], xm8.buses["unit"][0]
    block.rect("m2", left_unit[0], left_unit[1], right_unit[2], left_unit[3])
    vss_unit = xm7.buses["vss"][0]
    block.rect("m2", uring[0], vss_unit[1], vss_unit[2], vss_unit[3])
    block.via("m1", "m2", uring[0], vss_unit[1], uring[0] + 0.6, vss_unit[3])
    ib_line = xm7.lines["ib"]
    block.rect("m2", ib_line[0], ib_line[1], pring[0] - 0.5, ib_line[3])
    pbias_unit = xm8.buses["pbias"][0]
    pbias_x = uring[2] + 0.8
    block.rect("m2", pbias_unit[0], pbias_unit[1], pbias_x + 0.2, pbias_unit[3])
    block.via("m2", "m3", pbias_x - 0.2, pbias_unit[1], pbias_x + 0.2, pbias_unit[3])
    block.rect("m3", pbias_x - 0.2, pbias_unit[1], pbias_x + 0.2, pbias_y + 0.2)
    block.via("m2", "m3", pbias_x - 0.2, pbias_y - 0.2, pbias_x + 0.2, pbias_y + 0.2)
    block.rect("m2", pbias_x - 0.2, pbias_y - 0.2, low[0], pbias_y + 0.2)
    return {"nring": nring, "pring": pring, "plate": plate, "vdd_x": vdd_x, "high": xm8.lines["high"]}


def pair_row(block, devices, name, x, y, nets):
    """One post-amplifier pair, A and B interleaved as ABBA, A's gates on top and B's below."""
    finger, count = even_units(SIZES[f"pa_{name}"])
    pattern = ["A", "B", "B", "A"] * (count // 4)
    strips = [nets["tail"]]
    for kind in pattern:
        strips += [nets[f"drain_{kind}"], nets["tail"]]
    gates = [(nets[f"gate_{kind}"], "top" if kind == "A" else "bottom") for kind in pattern for _ in range(2)]
    device = devices[name]
    return Mos(block, device, x - device.active[0], y - device.active[1], strips, gates,
               bands(finger, nets["drain_B"], nets["tail"], nets["drain_A"]))


def resistor(block, device, x, y):
    """Place a resistor with its body's lower left corner at (x, y); returns its lower and upper ends."""
    body_x, body_y = device.ends[0][0] - 0.02, device.ends[0][3] + 0.13
    block.place(device, x - body_x, y - body_y)
    return [tuple(v + d for v, d in zip(end, (x - body_x, y - body_y) * 2)) for end in device.ends]


def join_down(block, end, bus, x=None):
    """Metal3 from a resistor end down (or up) to a Metal2 bus."""
    x = (end[0] + end[2]) / 2 if x is None else x
    block.via("m1", "m3", x - 0.3, end[1], x + 0.3, end[3])
    block.via("m2", "m3", x - 0.3, bus[1], x + 0.3, bus[3])
    block.rect("m3", x - 0.3, min(bus[1], end[1]), x + 0.3, max(bus[3], end[3]))


def postamp(block, devices, axis, floor):
    """Both post-amplifier pairs and their loads, in one substrate ring."""
    pair1, pair2 = devices["pair1"], devices["pair2"]
    width1 = pair1.active[2] - pair1.active[0]
    width2 = pair2.active[2] - pair2.active[0]
    bottom = floor + 2.6
    first = pair_row(block, devices, "pair1", axis - width1 / 2, bottom,
                     {"tail": "tail1", "drain_A": "midn", "drain_B": "midp", "gate_A": "reference", "gate_B": "tia_out"})
    midn_x, midp_x = first.right + 1.0, first.right + 2.0
    second = pair_row(block, devices, "pair2", first.right + 3.4, bottom,
                      {"tail": "tail2", "drain_A": "outn", "drain_B": "outp", "gate_A": "midp", "gate_B": "midn"})

    # midn and midp across to the second pair's gates
    midn, midp = first.buses["midn"][0], first.buses["midp"][0]
    block.rect("m2", midn[2], midn[1], midn_x + 0.3, midn[3])
    block.rect("m2", midp[2], midp[1], midp_x + 0.3, midp[3])
    low, high = second.lines["midn"], second.lines["midp"]
    block.rect("m2", midn_x - 0.3, low[1], low[0], low[3])
    block.rect("m2", midp_x - 0.3, high[1], high[0], high[3])
    for x, a, b in ((midn_x, low, midn), (midp_x, midp, high)):
        block.via("m2", "m3", x - 0.3, a[1], x + 0.3, a[3])
        block.via("m2", "m3", x - 0.3, b[1], x + 0.3, b[3])
        block.rect("m3", x - 0.3, a[1], x + 0.3, b[3])

    # loads above the pairs, each joined down to its drain bus
    base = first.lines["reference"][3] + 1.4
    tops = []
    for row, load, drains in ((first, "pa_load1", ("midn", "midp")), (second, "pa_load2", ("outn", "outp"))):
        span = row.right - row.left
        for fraction, drain in zip((0.25, 0.75), drains):
            device = devices[load]
            ends = resistor(block, device, row.left + span * fraction - SIZES[load]["w"] / 2, base)
            join_down(block, ends[0], row.buses[drain][0])
            block.via("m1", "m2", *ends[1])
            tops.append(ends[1])
    supply = block.rect("m2", tops[0][0], min(t[1] for t in tops) - 0.05, tops[-1][2], max(t[3] for t in tops) + 0.05)
    ring = (first.left - 2.0, floor, second.right + 2.0, supply[3] + 1.4)
    block.ring(*ring, "p")

    # outputs
    for net in ("outp", "outn"):
        bus = second.buses[net][0]
        block.label("m2", net, (bus[0] + bus[2]) / 2, (bus[1] + bus[3]) / 2)
    return {"first": first, "second": second, "supply": supply, "ring": ring}


class Row:
    """The parts of one tail row, with their Metal2 buses and gate line joined across the ties between them."""

    def __init__(self, block, parts):
        self.parts = parts
        self.bottom, self.top = parts[0].bottom, parts[0].top
        self.left, self.right = parts[0].left, parts[-1].right
        self.buses = {net: [block.rect("m2", parts[0].buses[net][0][0], box[1], parts[-1].buses[net][0][2], box[3])]
                      for net, (box, *_) in parts[0].buses.items()}
        self.lines = {net: block.rect("m2", box[0], box[1], parts[-1].lines[net][2], box[3])
                      for net, box in parts[0].lines.items()}


def tails(block, devices, axis, floor, pairs):
    """The post-amplifier's tails and their bias diode, in rows under the low-pass capacitor.

    Each row is three parts with a substrate tie between them, joined to the row's source bus; units of tail1 and
    tail2 alternate along the row across the ties, and the order flips from row to row.
    """
    device, diode = devices["tail"], devices["bias"]
    width = device.active[2] - device.active[0]
    height = device.active[3] - device.active[1]
    count = len(device.strips) - 1
    band = (height - 1.8) / 3
    pitch = width + TIE + 2 * TIE_GAP
    span = TAIL_PARTS * width + (TAIL_PARTS - 1) * (TIE + 2 * TIE_GAP)
    left = axis - span / 2
    ib_x = axis - 6.0
    tail2_x = (pairs["second"].left + pairs["second"].right) / 2
    rows = []
    for r in range(TAIL_ROWS):
        kinds = ["tail1", "tail2"] if r % 2 == 0 else ["tail2", "tail1"]
        y = floor + 1.6 + r * (height + 2.0)
        parts = []
        for p in range(TAIL_PARTS):
            strips = ["vss"]
            for unit in range(count // 2):
                strips += [kinds[(p * count // 2 + unit) % 2], "vss"]
            parts.append(Mos(block, device, left + p * pitch - device.active[0], y - device.active[1], strips,
                             [("ib_pa", "top")] * count,
                             [("tail1", 0.3, 0.3 + band), ("vss", 0.6 + band + 0.3, 0.6 + 2 * band + 0.3),
                              ("tail2", 1.5 + 2 * band, 1.5 + 3 * band)]))
        row = Row(block, parts)
        source = row.buses["vss"][0]
        for before in parts[:-1]:
            x0 = before.right + TIE_GAP
            block.tap(x0, row.bottom, x0 + TIE, row.top)
            block.rect("psd", x0 - 0.2, row.bottom - 0.2, x0 + TIE + 0.2, row.top + 0.2)
            block.via("m1", "m2", x0, source[1], x0 + TIE, source[3])
        rows.append(row)

    # bias diode above the last row
    diode_count = len(diode.strips) - 1
    diode_width = diode.active[2] - diode.active[0]
    y = rows[-1].top + 2.0
    bias = Mos(block, diode, ib_x - diode_width / 2 - diode.active[0], y - diode.active[1],
               ["ib_pa" if i % 2 == 0 else "vss" for i in range(diode_count + 1)], [("ib_pa", "tie")] * diode_count,
               [("ib_pa", 0.3, 0.3 + band), ("vss", 0.9 + band, 0.9 + 2 * band)])
    ring = (left - 2.0, floor, left + span + 2.0, bias.top + 1.6)
    block.ring(*ring, "p")

    # vss buses to the ring, ib lines to one Metal3 line
    for mos in rows + [bias]:
        bus = mos.buses["vss"][0]
        block.rect("m2", ring[0], bus[1], ring[2], bus[3])
        for x in (ring[0], ring[2] - 0.6):
            block.via("m1", "m2", x, bus[1], x + 0.6, bus[3])
    for mos in rows:
        line = mos.lines["ib_pa"]
        block.rect("m2", ib_x - 0.3, line[1], line[2], line[3])
        block.via("m2", "m3", ib_x - 0.3, line[1], ib_x + 0.3, line[3])
    ib_bus = bias.buses["ib_pa"][0]
    block.via("m2", "m3", ib_x - 0.3, ib_bus[1], ib_x + 0.3, ib_bus[3])
    block.rect("m3", ib_x - 0.3, rows[0].lines["ib_pa"][1], ib_x + 0.3, ib_bus[3])
    block.label("m3", "ib_pa", ib_x, ib_bus[1])

    # tails down to their pairs
    for net, x, pair in (("tail1", axis, pairs["first"]), ("tail2", tail2_x, pairs["second"])):
        for mos in rows:
            bus = mos.buses[net][0]
            block.via("m2", "m3", x - 0.4, bus[1], x + 0.4, bus[3])
        target = pair.buses[net][0]
        block.via("m2", "m3", x - 0.4, target[1], x + 0.4, target[3])
        block.rect("m3", x - 0.4, target[1], x + 0.4, rows[-1].buses[net][0][3])
    return {"rows": rows, "ring": ring, "bias": bias}


def draw(gdstk, devices):
    block = Block(gdstk, "core")
    row = input_row(block, devices)
    axis = (row.left + row.right) / 2
    upper = resistors(block, devices, row)

    # substrate ring of the input stage
    half_width = max((row.right - row.left) / 2 + 2.0, max(axis - upper["left"], upper["right"] - axis) + 1.6)
    ring = (axis - half_width, row.lines["rgate"][1] - 1.4, axis + half_width, upper["top"] + 1.6)
    block.ring(*ring, "p")
    block.label("m1", "vss", ring[0] + 0.3, (ring[1] + ring[3]) / 2)
    sources = row.buses["vss"][0]
    block.rect("m2", ring[0], sources[1], ring[2], sources[3])
    for x in (ring[0], ring[2] - 0.6):
        block.via("m1", "m2", x, sources[1], x + 0.6, sources[3])

    # feedback lines out to both sides
    fb_x = ring[0] - 1.0
    fb = block.rect("m2", fb_x - WIRE / 2, upper["fb"][1], upper["fb"][0], upper["fb"][3])
    rfb = block.rect("m2", upper["rfb"][2], upper["rfb"][1], 2 * axis - fb_x + WIRE / 2, upper["rfb"][3])
    block.label("m2", "fb", upper["fb"][0] - 0.3, (fb[1] + fb[3]) / 2)
    block.label("m2", "rfb", rfb[2] - 0.3, (rfb[1] + rfb[3]) / 2)
    block.label("m2", "gate", (row.lines["gate"][0] + row.lines["gate"][2]) / 2, (row.lines["gate"][1] + row.lines["gate"][3]) / 2)
    block.label("m2", "rgate", row.lines["rgate"][0] + 0.3, (row.lines["rgate"][1] + row.lines["rgate"][3]) / 2)

    # both sides, the replica's mirrored about the row's centre and moved to meet its drain bus
    main_bus, replica_bus = row.buses["tia_out"][0], row.buses["replica_out"][0]
    main = side(block, devices, ring[0], main_bus, (fb[1] + fb[3]) / 2, {"ib": "ib_tia"})
    shift = (replica_bus[1] + replica_bus[3]) / 2 - (main_bus[1] + main_bus[3]) / 2
    block.mirror, block.shift = axis, shift
    mirrored = (2 * axis - replica_bus[2], replica_bus[1] - shift, 2 * axis - replica_bus[0], replica_bus[3] - shift)
    replica = side(block, devices, ring[0], mirrored, (rfb[1] + rfb[3]) / 2 - shift, {"ib": "ib_rep"})
    block.mirror, block.shift = None, 0

    def outside(box, mirrored_side):
        x0, y0, x1, y1 = box
        if mirrored_side:
            return (2 * axis - x1, y0 + shift, 2 * axis - x0, y1 + shift)
        return box

    # vss rail under the input ring, joining both side rings
    main_corner = (main["pring"][2] - 0.6, main["pring"][3] - 0.6, main["pring"][2], main["pring"][3])
    replica_corner = outside(main_corner, True)
    rail = (main_corner[0], ring[1] - 1.4, replica_corner[2], ring[1] + 0.6)
    block.rect("m4", *rail)
    for corner in (main_corner, replica_corner):
        block.rect("m4", corner[0], min(corner[1], rail[1]), corner[2], max(corner[3], rail[3]))
        block.via("m1", "m4", *corner)
    block.via("m1", "m4", ring[0], ring[1], ring[0] + 0.6, ring[1] + 0.6)

    # replica's 0.5 pF on rgate, under the input stage
    dummy = devices["dummy_cap"]
    plate_top = ring[1] + 0.6
    dummy_x = axis - (dummy.plate[0] + dummy.plate[2]) / 2
    dummy_y = plate_top - dummy.plate[3]
    block.place(dummy, dummy_x, dummy_y)
    dummy_plate = tuple(v + d for v, d in zip(dummy.plate, (dummy_x, dummy_y) * 2))
    block.cuts("via4", dummy_plate[0] + 1.0, rail[1] + 0.3, dummy_plate[2] - 1.0, rail[3] - 0.3)
    rgate = row.lines["rgate"]
    island_y = (rgate[1] + rgate[3]) / 2
    block.rect("tm1", axis - 0.82, dummy_y + dummy.top[3] - 1.0, axis + 0.82, island_y)
    cap_top(block, axis, island_y)

    # vdd rail through the load switches' sources, under both gate capacitors
    vdd_y = upper["vdd_y"]
    plates = (main["plate"], outside(main["plate"], True))
    vdd_rail = block.rect("m4", plates[0][0] + 1.0, vdd_y - 0.75, plates[1][2] - 1.0, vdd_y + 0.75)
    assert all(plate[1] + 0.5 <= vdd_rail[1] and vdd_rail[3] <= plate[3] - 0.5 for plate in plates), "the vdd rail must cross both gate capacitors"
    block.label("m4", "vdd", axis, vdd_y)
    for plate in plates:
        block.cuts("via4", plate[0] + 1.0, vdd_rail[1] + 0.3, plate[2] - 1.0, vdd_rail[3] - 0.3)
    for x, nring in ((main["vdd_x"], main["nring"]), (2 * axis - main["vdd_x"], outside(main["nring"], True))):
        block.rect("m3", x - 0.4, nring[3] - 0.6, x + 0.4, vdd_rail[3])
        block.via("m3", "m4", x - 0.4, vdd_rail[1], x + 0.4, vdd_rail[3])

    # Take the high line over Metal4 to each bleed unit's switch.
    # The risers leave the line clear of the tia_out riser at its left end.
    high = upper["high"]
    route_y = high[3] + 2.0
    for line, x in ((main["high"], high[0] + 1.75), (outside(main["high"], True), high[2] - 0.6)):
        target = (line[0] + line[2]) / 2
        block.via("m2", "m3", x - 0.2, high[1], x + 0.2, high[3])
        block.rect("m3", x - 0.2, high[1], x + 0.2, route_y + 0.2)
        block.via("m3", "m4", x - 0.2, route_y - 0.2, x + 0.2, route_y + 0.2)
        block.rect("m4", min(x, target) - 0.2, route_y - 0.2, max(x, target) + 0.2, route_y + 0.2)
        block.via("m3", "m4", target - 0.2, route_y - 0.2, target + 0.2, route_y + 0.2)
        block.rect("m3", target - 0.2, line[1], target + 0.2, route_y + 0.2)
        block.via("m2", "m3", target - 0.2, line[1], target + 0.2, line[3])

    # post-amplifier above the input stage
    floor = ring[3] + 1.0
    pairs = postamp(block, devices, axis, floor)
    for x in (ring[0] + 4.0, ring[2] - 4.0):
        block.rect("m1", x, ring[3] - 0.6, x + 1.0, floor + 0.6)
    pair_in = pairs["first"].lines["tia_out"]
    riser = upper["out"]
    block.via("m2", "m3", riser[0], pair_in[1], riser[2], pair_in[3])
    block.rect("m3", riser[0], riser[1], riser[2], pair_in[3])

    # vdd riser left of the ring
    supply_x = fb_x
    supply = upper["supply"]
    block.rect("m4", supply_x - 0.4, supply[1], supply[2], supply[3])
    block.rect("m2", supply_x - 0.4, pairs["supply"][1], pairs["supply"][0], pairs["supply"][3])
    block.via("m2", "m3", supply_x - 0.4, pairs["supply"][1], supply_x + 0.4, pairs["supply"][3])
    for box in (vdd_rail, supply):
        block.via("m3", "m4", supply_x - 0.4, box[1], supply_x + 0.4, box[3])
    block.rect("m3", supply_x - 0.4, vdd_rail[1], supply_x + 0.4, pairs["supply"][3])

    # replica low-pass: rhigh beside the post-amplifier, capacitor over the tails
    ref_x = pairs["ring"][2] + 1.5
    line = upper["replica"]
    lowpass = resistor(block, devices["lowpass_res"], ref_x - SIZES["lowpass_res"]["w"] / 2, line[3] + 3.0)
    block.rect("m2", line[2], line[1], ref_x + 0.3, line[3])
    join_down(block, lowpass[0], line, ref_x)
    floor = pairs["ring"][3] + 1.0
    for x in (pairs["ring"][0] + 4.0, pairs["ring"][2] - 4.0):
        block.rect("m1", x, pairs["ring"][3] - 0.6, x + 1.0, floor + 0.6)
    array = tails(block, devices, axis, floor, pairs)
    reference = pairs["first"].lines["reference"]
    block.rect("m2", reference[2], reference[1], ref_x + 0.3, reference[3])
    # Place the damped 7 pF over the tails, then 2 pF on vss and 1 pF on vdd side by side above it
    damped, ground, supply_cap = devices["damped_cap"], devices["lowpass_cap"], devices["supply_cap"]

    def put(device, left, bottom):
        x, y = left - device.plate[0], bottom - device.plate[1]
        block.place(device, x, y)
        return (tuple(v + d for v, d in zip(device.plate, (x, y) * 2)), tuple(v + d for v, d in zip(device.top, (x, y) * 2)))

    width = damped.plate[2] - damped.plate[0]
    damped_plate, damped_top = put(damped, axis - width / 2, floor + 1.0)
    ground_plate, ground_top = put(ground, damped_plate[0], damped_plate[3] + 2.0)
    supply_plate, supply_top = put(supply_cap, damped_plate[2] - (supply_cap.plate[2] - supply_cap.plate[0]), damped_plate[3] + 2.0)
    assert supply_plate[0] - ground_plate[2] >= 2.0, "the 2 pF and 1 pF plates must be 2 um apart"
    assert ground_plate[3] <= array["ring"][3] and supply_plate[3] <= array["ring"][3], "the plates must stay over the tails"
    for top in (ground_top, supply_top):
        centre = (top[0] + top[2]) / 2
        block.rect("tm1", centre - 1.5, damped_top[3] - 1.0, centre + 1.5, top[1] + 1.0)
    island_y = floor + 1.0 - 0.6 - 0.31 - 0.3
    block.rect("tm1", ref_x - 0.82, island_y, ref_x + 0.82, damped_top[1] + 1.0)
    cap_top(block, ref_x, island_y)
    block.via("m1", "m3", ref_x - 0.3, lowpass[1][1], ref_x + 0.3, lowpass[1][3])
    block.via("m2", "m3", ref_x - 0.3, reference[1], ref_x + 0.3, reference[3])
    block.rect("m3", ref_x - 0.3, lowpass[1][1], ref_x + 0.3, island_y)

    # 2 pF bottom plate to the tails' source buses under it
    for mos in array["rows"]:
        bus = mos.buses["vss"][0]
        if ground_plate[1] + 1.0 < bus[1] and bus[3] < ground_plate[3] - 1.0:
            block.via("m2", "m5", axis - 20.0, bus[1], axis - 19.0, bus[3])

    # 1 pF bottom plate up from the post-amplifier's supply over Metal4
    supply_line = pairs["supply"]
    vdd_x = supply_line[2] - 1.0
    block.via("m2", "m4", vdd_x - 0.4, supply_line[1], vdd_x + 0.4, supply_line[3])
    block.rect("m4", vdd_x - 0.4, supply_line[1], vdd_x + 0.4, supply_plate[1] + 3.0)
    block.via("m4", "m5", vdd_x - 0.4, supply_plate[1] + 1.0, vdd_x + 0.4, supply_plate[1] + 3.0)

    # damping resistor right of the tails: one end to the ring, the other over Metal4 to the 7 pF bottom plate
    damper = devices["damped_res"]
    res_x = array["ring"][2] + 1.5
    res_y = (damped_plate[1] + damped_plate[3]) / 2
    ends = resistor(block, damper, res_x, res_y)
    low_end, high_end = ends
    block.rect("m1", array["ring"][2] - 0.3, low_end[1], low_end[2], low_end[3])
    block.via("m1", "m4", *high_end)
    plate_x = damped_plate[2] - 3.0
    block.rect("m4", plate_x - 0.4, high_end[1], high_end[2], high_end[3])
    block.via("m4", "m5", plate_x - 0.4, high_end[1], plate_x + 0.4, high_end[3])
    return block


def main():
    parser = argparse.ArgumentParser(description="Draw the receiver core.")
    parser.add_argument("--pcells", action="store_true", help="only write the kit's PCells, through KLayout")
    parser.add_argument("--build", default="build/layout", help="folder of the PCells' GDS files")
    parser.add_argument("--out", default="build/gds/core.gds")
    arguments = parser.parse_args()
    folder = Path(arguments.build)
    if arguments.pcells:
        make_pcells(folder)
        return

    # Read the PCells back and draw the core around them
    import gdstk
    devices = {name: Device(gdstk, folder / f"{name}.gds") for name in pcells()}
    block = draw(gdstk, devices)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    for device in devices.values():
        library.add(device.cell)
    library.add(block.cell)
    out = Path(arguments.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(out))
    (x0, y0), (x1, y1) = block.cell.bounding_box()
    print(f"core: wrote {out}, {x1 - x0:.1f} x {y1 - y0:.1f} um ({(x1 - x0) * (y1 - y0):.0f} um2)")


if __name__ == "__main__":
    main()
