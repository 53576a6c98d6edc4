# robdrv top-level assembly

import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import LAYERS, METALS, VIAS, Canvas, snap, stop

OUTPUT = "build/layout/robdrv.gds"
LEF = "lef/robdrv.lef"
LEAVES = ["robdrv_input", "robdrv_core", "robdrv_follower", "robdrv_gmref", "robdrv_bias", "robdrv_enable"]

# Floorplan (um)
GAP = 4.0  # between blocks in a row
PAD = 4.0  # the leaves' supply pads
STRAP = 4.0  # TopMetal2 from each supply pad to its bus
BUS = 30.0  # TopMetal2 supply buses below and above the driver
BUS_GAP = 4.0
TRACK = 1.6  # pitch of the Metal3 trunks in the channel between the rows
TRUNK = 0.6
# VBN's decoupling is in the bias block and the sink it holds is in the follower, so VBN runs wide
WIDE = {"VBN": 1.5}
VERTICAL = 0.5
STUB = 3.0  # pin stubs past the blocks' edges
TM2_SPACE = 2.0

# Channel nets, bottom trunk first, with the ports that each joins
CHANNEL = {
    "VBP": ["robdrv_input", "robdrv_core", "robdrv_gmref"],
    "VBPL": ["robdrv_core", "robdrv_gmref"],
    "VBNL": ["robdrv_core", "robdrv_gmref"],
    "VBN": ["robdrv_follower", "robdrv_bias"],
    "ENI": ["robdrv_follower", "robdrv_gmref", "robdrv_enable"],
    "ENB": ["robdrv_follower", "robdrv_gmref", "robdrv_bias", "robdrv_enable"],
}
ROW_A = ["robdrv_input", "robdrv_core", "robdrv_follower"]

# Points on the drawn core, in its own coordinates
# X and OUT2 leave the core midway between its left and right supply pads.
CORE_SIGNAL_Y = 6.68
CORE_OUT2_DROP = 92.42  # the centre of R_F2's OUT2 head, right of the X riser
CORE_XF_HEAD = (5.3, 14.4)  # R_F2's XF head on Metal1, above the VSS feed on Metal2
CORE_XF_DROP_Y = 7.6  # Metal3 and Metal4 on the head from here up, above the OUT2 wire
CORE_DETOUR_Y = -2.5  # XF returns to X on Metal4 under the core
CORE_DETOUR_X = 32.0  # where it meets X, left of the core's supply pads
X_WIDTH, DETOUR = 1.5, 1.4

# A point on the drawn follower's upper VSS rail, between its sink rows, clear of its metals above
# Metal3. The bias block's VSS returns there, so VBN's diode and the sink that mirrors it share one
# rail (DR21).
FOLLOWER_SINK_RAIL_X = 89.0

canvas = Canvas("robdrv")
layout, top = canvas.layout, canvas.top
rect, label, stack = canvas.rect, canvas.label, canvas.stack


class Leaf:
    """A drawn block read from its GDS: its cell, size, port labels and supply pads."""

    def __init__(self, name):
        path = f"build/layout/{name}.gds"
        if not os.path.isfile(path):
            stop(f"{path} is missing; make layout draws every block first")
        source = pya.Layout()
        source.read(path)
        cell = source.top_cell()
        if cell.name != name:
            stop(f"{path} holds {cell.name}, not {name}")
        box = cell.dbbox()
        if abs(box.left) > 1e-6 or abs(box.bottom) > 1e-6:
            stop(f"{name} does not have its origin at its lower left corner")
        self.name, self.width, self.height = name, box.width(), box.height()
        self.cell = layout.create_cell(name)
        self.cell.copy_tree(cell)
        self.ports = {}
        for metal in METALS:
            for shape in cell.shapes(source.layer(LAYERS[metal][0], 25)).each():
                if shape.is_text():
                    text = shape.text
                    self.ports.setdefault(text.string, []).append((metal, text.x * source.dbu, text.y * source.dbu))
        self.pads = supply_pads(source, cell)
        self.x = self.y = 0.0

    def port(self, name):
        if name not in self.ports:
            stop(f"{self.name} has no {name} label")
        metal, x, y = self.ports[name][0]
        return metal, self.x + x, self.y + y

    def place(self, x, y):
        self.x, self.y = snap(x), snap(y)
        top.insert(pya.DCellInstArray(self.cell.cell_index(), pya.DTrans(self.x, self.y)))

    @property
    def right(self):
        return self.x + self.width

    @property
    def top(self):
        return self.y + self.height


def supply_pads(source, cell):
    """The leaf's 4 um TopMetal1 pads with the net of each, traced through its metals and vias."""
    l2n = pya.LayoutToNetlist(pya.RecursiveShapeIterator(source, cell, []))
    layers = {name: l2n.make_layer(source.layer(*LAYERS[name]), name) for name in METALS[:6] + VIAS[:5]}
    for metal in METALS[:6]:
        l2n.connect(layers[metal])
        l2n.connect(layers[metal], l2n.make_text_layer(source.layer(LAYERS[metal][0], 25), metal + "_text"))
    for level, via in enumerate(VIAS[:5]):
        l2n.connect(layers[via])
        l2n.connect(layers[METALS[level]], layers[via])
        l2n.connect(layers[via], layers[METALS[level + 1]])
    l2n.extract_netlist()
    pads = []
    for polygon in pya.Region(cell.begin_shapes_rec(source.layer(*LAYERS["TopMetal1"]))).merged().each():
        box = polygon.bbox().to_dtype(source.dbu)
        if abs(box.width() - PAD) < 0.01 and abs(box.height() - PAD) < 0.01:
            net = l2n.probe_net(layers["TopMetal1"], box.center())
            name = net.expanded_name() if net else ""
            if name not in ("VDD", "VSS"):
                stop(f"{cell.name} has a supply pad at {box.center()} on net '{name}'")
            pads.append((name, box.center().x, box.center().y))
    for net in ("VDD", "VSS"):
        sides = {x < cell.dbbox().center().x for name, x, _ in pads if name == net}
        if sides != {True, False}:
            stop(f"{cell.name} needs a {net} pad at each end")
    return pads


def metal_wire(metal, x1, y1, x2, y2, width):
    """A straight wire between two points on one metal, horizontal or vertical."""
    half = width / 2
    if abs(y1 - y2) < 1e-6:
        rect(metal, min(x1, x2) - half, y1 - half, max(x1, x2) + half, y1 + half)
    elif abs(x1 - x2) < 1e-6:
        rect(metal, x1 - half, min(y1, y2) - half, x1 + half, max(y1, y2) + half)
    else:
        stop(f"a {metal} wire from ({x1:.2f}, {y1:.2f}) to ({x2:.2f}, {y2:.2f}) is not straight")


leaves = {name: Leaf(name) for name in LEAVES}
input_stage, core, follower = (leaves[name] for name in ROW_A)
gmref, bias, enable = leaves["robdrv_gmref"], leaves["robdrv_bias"], leaves["robdrv_enable"]

# place the signal path left to right, X and OUT2 level with the core's
core.place(0, 0)
signal_y = CORE_SIGNAL_Y
input_stage.place(-GAP - input_stage.width, signal_y - input_stage.ports["X"][0][2])
follower.place(core.right + GAP, signal_y - follower.ports["OUT2"][0][2])

# place the reference over the core, the bias over the follower's VBN and the enable buffer left of the reference
trunk_y, y = {}, max(leaf.top for leaf in (input_stage, core, follower)) + 2.0
for net in CHANNEL:
    pitch = max(TRACK, WIDE.get(net, TRUNK) + 1.0)
    trunk_y[net] = y + pitch / 2
    y += pitch
row_b = max(trunk_y.values()) + 3.0
core_bias = sum(core.port(net)[1] for net in ("VBPL", "VBNL", "VBP")) / 3
gmref_bias = sum(gmref.ports[net][0][1] for net in ("VBPL", "VBNL", "VBP")) / 3
gmref.place(core_bias - gmref_bias, row_b)
bias_return = min(x for net, x, _ in bias.pads if net == "VSS")
bias.place(follower.x + FOLLOWER_SINK_RAIL_X - bias_return, row_b)
if bias.x < gmref.right + GAP:
    stop("the bias block cannot sit over the follower's sink rail without meeting the reference")
enable.place(gmref.x - GAP - enable.width, row_b)

def via_joint(x, y, low, high, size=None):
    """Join METALS[low] to METALS[high] at (x, y): square pads of a given size on via arrays, or one cut a level."""
    if size:
        canvas.pad(x, y, size, low, high)
    else:
        stack(x, y, low, high)


# join X: stage 1's drains, R_BIG's far end, the core's input and R_F2's far end
# X sits inside R_F2's loop, so every ohm of its wiring adds to R_F2's 300 ohm: the wires are
# wide and every joint is a via array.
_, x_end_x, x_end_y = input_stage.port("X")
metal_wire("Metal3", x_end_x, signal_y, core.x + core.port("X")[1], signal_y, X_WIDTH)
_, xf_x, xf_y = input_stage.port("XF")
xf_joint = x_end_x + GAP / 2
metal_wire("Metal3", xf_x, xf_y, xf_joint, xf_y, 0.5)
via_joint(xf_joint, xf_y, 1, 2, 1.0)
metal_wire("Metal2", xf_joint, xf_y, xf_joint, signal_y, 1.0)
via_joint(xf_joint, signal_y, 1, 2, 1.0)

# take R_F2's far end down its head on a column of cuts, and back to X on Metal4 under the core
_, core_xf_x, _ = core.port("XF")
head_bottom, head_top = CORE_XF_HEAD
canvas.cuts("Via1", core_xf_x - 0.1, head_bottom, core_xf_x + 0.1, head_top, 0.19, 0.22)
drop = (core_xf_x - 0.2, core_xf_x + DETOUR - 0.2)
rect("Metal2", drop[0], head_bottom - 0.1, drop[1], head_top + 0.1)
drop_x = sum(drop) / 2
for metal, via in (("Metal3", "Via2"), ("Metal4", "Via3")):
    rect(metal, drop[0], CORE_XF_DROP_Y, drop[1], head_top + 0.1)
    canvas.vias(via, drop[0], CORE_XF_DROP_Y, drop[1], head_top + 0.1)
detour = [(drop_x, head_top), (drop_x, CORE_DETOUR_Y), (CORE_DETOUR_X, CORE_DETOUR_Y), (CORE_DETOUR_X, signal_y)]
for (x1, y1), (x2, y2) in zip(detour, detour[1:]):
    metal_wire("Metal4", x1, y1, x2, y2, DETOUR)
via_joint(CORE_DETOUR_X, signal_y, 2, 3, X_WIDTH)

# join OUT2: the core's output, the load's drains, R_FC's far end and the follower's input
_, lf_x, lf_y = core.port("LF")
_, load_x, load_y = core.port("LOAD")
stack(lf_x, lf_y, 0, 4)
stack(load_x, load_y, 1, 4)
rect("Metal5", lf_x - 0.2, lf_y - 0.2, load_x + 0.2, load_y + 0.2)
stack(CORE_OUT2_DROP, signal_y, 0, 2)
metal_wire("Metal3", CORE_OUT2_DROP, signal_y, follower.port("OUT2")[1], signal_y, 0.5)

# run the bias and enable nets through the channel
# Ports on the lower row rise on Metal2, ports on the upper row fall on Metal4, so the two never meet.
for net, names in CHANNEL.items():
    y = trunk_y[net]
    width = WIDE.get(net)
    xs = []
    for name in names:
        leaf = leaves[name]
        metal, x, port_y = leaf.port(net)
        if metal != "Metal2":
            stop(f"{name}'s {net} should leave on Metal2, not {metal}")
        if name in ROW_A:
            metal_wire("Metal2", x, port_y, x, y, width or VERTICAL)
            via_joint(x, y, 1, 2, width)
        else:
            landing = row_b - 1.0 - (width or 0) / 2
            metal_wire("Metal2", x, port_y, x, landing, width or VERTICAL)
            via_joint(x, landing, 1, 3, width)
            metal_wire("Metal4", x, landing, x, y, width or VERTICAL)
            via_joint(x, y, 2, 3, width)
        xs.append(x)
    metal_wire("Metal3", min(xs), y, max(xs), y, width or TRUNK)

# bring IN, OUT and EN out past the blocks' edges on Metal3, as wide as each port
pins = {}
for net, leaf, outward, half in (("IN", input_stage, -1, 3.0), ("OUT", follower, 1, 1.0), ("EN", enable, -1, 0.25)):
    _, x, y = leaf.port(net)
    edge = leaf.x if outward < 0 else leaf.right
    box = (min(edge, edge + outward * STUB), y - half, max(edge, edge + outward * STUB), y + half)
    rect("Metal3", *box)
    label(net, "Metal3", (box[0] + box[2]) / 2, y)
    pins[net] = ("Metal3", box)

# feed every block's supply pads from TopMetal2 buses below (VSS) and above (VDD) the driver
bottom = min(min(leaf.y for leaf in leaves.values()), CORE_DETOUR_Y - 1.0) - BUS_GAP - BUS
upper = max(leaf.top for leaf in leaves.values()) + BUS_GAP
left = min(leaf.x for leaf in leaves.values()) - STUB - 1.0
right = max(leaf.right for leaf in leaves.values()) + STUB + 1.0
buses = {"VSS": (left, bottom, right, bottom + BUS), "VDD": (left, upper, right, upper + BUS)}
straps = []
sink_rail = (follower.x + FOLLOWER_SINK_RAIL_X, max(y for _, _, y in follower.ports["VSS"]) + follower.y)
canvas.pad(*sink_rail, PAD, 2, 6)
for leaf in leaves.values():
    for net, x, y in leaf.pads:
        x, y = leaf.x + x, leaf.y + y
        canvas.pad(x, y, PAD, 5, 6)
        end = buses[net][3] if net == "VSS" else buses[net][1]
        if leaf is bias and (net, x) == ("VSS", sink_rail[0]):
            end = sink_rail[1]
        straps.append((net, (x - STRAP / 2, min(y, end), x + STRAP / 2, max(y, end)), (x, y)))
for net, box, _ in straps:
    rect("TopMetal2", *box)
for net, box in buses.items():
    rect("TopMetal2", *box)
    # the pin's label in the middle, where the supply would enter
    label(net, "TopMetal2", (box[0] + box[2]) / 2, (box[1] + box[3]) / 2)
    pins[net] = ("TopMetal2", box)


def overlaps(a, b, space):
    return a[0] < b[2] + space and b[0] < a[2] + space and a[1] < b[3] + space and b[1] < a[3] + space


# check that no strap meets another net's strap or pad, or a leaf's own TopMetal2
for leaf in leaves.values():
    for polygon in pya.Region(leaf.cell.begin_shapes_rec(canvas.layer("TopMetal2"))).merged().each():
        box = polygon.bbox().to_dtype(layout.dbu)
        for net, strap, _ in straps:
            if overlaps(strap, (leaf.x + box.left, leaf.y + box.bottom, leaf.x + box.right, leaf.y + box.top), TM2_SPACE):
                stop(f"a {net} strap at x = {strap[0] + STRAP / 2:.1f} crosses {leaf.name}'s own TopMetal2")
for n, (net, strap, _) in enumerate(straps):
    for other, box, centre in straps[n + 1:]:
        if other != net and overlaps(strap, box, TM2_SPACE):
            stop(f"the {net} strap at x = {strap[0] + STRAP / 2:.1f} meets the {other} strap at x = {centre[0]:.1f}")

# keep the shift that moves the origin to the lower left corner, for the abstract
assembled = top.dbbox()
origin = pya.DTrans(-assembled.left, -assembled.bottom)
canvas.write(OUTPUT)


def lef_rects(region):
    """Rectangles that cover a Manhattan region."""
    boxes = []
    for polygon in region.decompose_trapezoids_to_region().each():
        box = polygon.bbox().to_dtype(layout.dbu)
        boxes.append((box.left, box.bottom, box.right, box.top))
    return boxes


def write_lef(path):
    """A LEF abstract: each pin on its own metal, and every other shape under an obstruction."""
    size = top.dbbox()
    dbu = layout.dbu
    pin_regions = {}
    lines = [
        "# robdrv abstract, generated by layout/robdrv.py (make layout); do not edit",
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "UNITS",
        "  DATABASE MICRONS 1000 ;",
        "END UNITS",
        "",
        "MACRO robdrv",
        "  CLASS BLOCK ;",
        "  ORIGIN 0 0 ;",
        "  FOREIGN robdrv 0 0 ;",
        f"  SIZE {size.width():.3f} BY {size.height():.3f} ;",
    ]
    uses = {"VDD": ("INOUT", "POWER"), "VSS": ("INOUT", "GROUND"), "IN": ("INPUT", "SIGNAL"), "OUT": ("OUTPUT", "SIGNAL"), "EN": ("INPUT", "SIGNAL")}
    for net in ("IN", "OUT", "EN", "VDD", "VSS"):
        metal, box = pins[net]
        placed = pya.DBox(*box).transformed(origin)
        pin_regions.setdefault(metal, pya.Region()).insert(placed.to_itype(dbu))
        direction, use = uses[net]
        lines += [
            f"  PIN {net}",
            f"    DIRECTION {direction} ;",
            f"    USE {use} ;",
            "    PORT",
            f"      LAYER {metal} ;",
            f"        RECT {placed.left:.3f} {placed.bottom:.3f} {placed.right:.3f} {placed.top:.3f} ;",
            "    END",
            f"  END {net}",
        ]
    lines.append("  OBS")
    for metal in METALS:
        region = pya.Region(top.begin_shapes_rec(canvas.layer(metal))).merged()
        # cover each leaf whole, and the top level's own wires shape by shape
        covered = pya.Region()
        for leaf in leaves.values():
            covered.insert(pya.DBox(leaf.x, leaf.y, leaf.right, leaf.top).transformed(origin).to_itype(dbu))
        region = (region - covered) + covered - pin_regions.get(metal, pya.Region())
        boxes = lef_rects(region.merged())
        if boxes:
            lines.append(f"    LAYER {metal} ;")
            lines += [f"      RECT {b[0]:.3f} {b[1]:.3f} {b[2]:.3f} {b[3]:.3f} ;" for b in boxes]
    lines += ["  END", "END robdrv", "", "END LIBRARY", ""]
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        handle.write("\n".join(lines))
    print(f"layout: wrote {path}")


write_lef(LEF)
