# robdrv follower layout

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import CONT, CONT_SPACE, CONT_ENCLOSURE, TM1_WIDTH, VIA, VIA_SPACE, Canvas, Device, stop

# Sizes, equal to the follower's schematic
# The sink is four PCells of 40 fingers, which LVS merges into the schematic's one device.
MSF = {"w": 200.0, "l": 0.2, "ng": 40}
SINK = {"w": 200.0, "l": 0.4, "ng": 40}
SINK_ROWS = 4
PDOUT = {"w": 2.0, "l": 0.13, "ng": 1}
C_C2 = {"w": 45.0, "l": 45.0}
R_G = {"w": 0.5, "l": 99.9, "b": 0}

OUTPUT = "build/layout/robdrv_follower.gds"

# Floorplan (um)
RAIL_GAP, RAIL = 0.95, 5.0  # rails in Metal1 to Metal3
PAD = 4.0
ARRAY_SPACE = 0.29  # via arrays of more than three rows and columns (V1.b1, Vn.b1)
BAND_INSET = 0.3  # Metal2 bands over the active
CAP_X, CAP_Y = 5.8, 1.5  # MIM corner, clear of the left pads' TopMetal1 by 2 um
GATE_X = 52.5  # gate riser, its Metal5 a wide space from the bottom plate
VBN_X = 53.7
SPINE_X1, SPINE_X2 = 54.8, 58.8  # OUT in Metal4 and Metal5
ROW_X = 60.2
PDOUT_GAP = 0.9
ENB_X = 95.2
WIDTH = 101.5
RG_X, RG_Y = 0.8, 49.25  # R_G turned along x, its poly from RG_X and below RG_Y
OUT2_Y, OUT2_WIDTH = 17.5, 3.0
OUT_WIDTH = 3.0

canvas = Canvas("robdrv_follower")
rect, label, cuts, stack, pad = canvas.rect, canvas.label, canvas.cuts, canvas.stack, canvas.pad
pcell, place = canvas.pcell, canvas.place


def via_array(layer, x1, y1, x2, y2):
    """Via1 to Via4 cuts at the large-array spacing in a box that both metals cover."""
    cuts(layer, x1 + 0.1, y1 + 0.1, x2 - 0.1, y2 - 0.1, VIA, ARRAY_SPACE)


def via_column(layer, x, y1, y2):
    cuts(layer, x - VIA / 2, y1, x + VIA / 2, y2, VIA, VIA_SPACE)


def strip_centre(device, x, k):
    x1, x2 = device.strips[k]
    return x + (x1 + x2) / 2


def drop_vias(device, x, strips, y1, y2):
    """Via1 columns on the chosen source or drain strips, their Metal1 widened for the via's enclosure."""
    for k in strips:
        centre = strip_centre(device, x, k)
        rect("Metal1", centre - 0.105, y1, centre + 0.105, y2)
        via_column("Via1", centre, y1 + 0.05, y2 - 0.05)


def extend_strips(device, x, strips, y1, y2):
    for k in strips:
        x1, x2 = device.strips[k]
        rect("Metal1", x + x1, y1, x + x2, y2)


def shared_bar(device, x, y1, y2):
    """Poly bar between two facing rows, from the lower row's finger ends to the upper row's, contacted in Metal1."""
    x1, x2 = x + device.gates[0][0], x + device.gates[-1][1]
    centre = (y1 + y2) / 2
    rect("GatPoly", x1, y1, x2, y2)
    cuts("Cont", x1 + CONT_ENCLOSURE, centre - CONT / 2, x2 - CONT_ENCLOSURE, centre + CONT / 2, CONT, CONT_SPACE)
    rect("Metal1", x1 - 0.05, centre - CONT / 2 - 0.05, x2 + 0.05, centre + CONT / 2 + 0.05)
    return centre


# check the counts against the schematic
if SINK_ROWS * SINK["w"] != 800.0 or SINK_ROWS * SINK["ng"] != 160:
    stop("the sink rows must add up to w = 800u with 160 fingers")
print(f"layout: robdrv_follower with the sink in {SINK_ROWS} rows of {SINK['ng']} fingers")

# create each PCell variant once
msf = Device(canvas, pcell("nmos", **MSF))
sink = Device(canvas, pcell("nmos", **SINK))
pdout = Device(canvas, pcell("nmos", **PDOUT))
cap = pcell("cmim", **C_C2)
r_g = pcell("rppd", **R_G)
sink_end = ROW_X + sink.width
endcap = sink.endcap

# stack the rows: a VSS rail between rows 1 and 2 and between rows 3 and 4, VBN bars outside them
row_y = [0.0]
vss_rails = []
vss_rails.append((row_y[0] + sink.height + RAIL_GAP, row_y[0] + sink.height + RAIL_GAP + RAIL))
row_y.append(vss_rails[0][1] + RAIL_GAP)
bar_1 = (row_y[1] + sink.height + endcap, row_y[1] + sink.height + endcap + 0.4)
row_y.append(bar_1[1] + endcap)
vss_rails.append((row_y[2] + sink.height + RAIL_GAP, row_y[2] + sink.height + RAIL_GAP + RAIL))
row_y.append(vss_rails[1][1] + RAIL_GAP)
msf_y = row_y[3] + sink.height + 2.04
vdd_rail = (msf_y + msf.height + RAIL_GAP, msf_y + msf.height + RAIL_GAP + RAIL)
rails = [("VSS", *vss_rails[0]), ("VSS", *vss_rails[1]), ("VDD", *vdd_rail)]
vbn_riser_top = vdd_rail[1] + 0.55
if RG_Y - 0.68 < vdd_rail[1] + 0.9:
    stop("R_G is too close to the VDD rail")

# draw the sink rows: sources into the rail beside each row, drains up to a Metal2 band
sources = range(0, len(sink.strips), 2)
drains = range(1, len(sink.strips), 2)
bands = []
for row, y in enumerate(row_y):
    place(sink.cell, ROW_X, y)
    rail = vss_rails[row // 2]
    if row % 2 == 0:
        extend_strips(sink, ROW_X, sources, y + sink.height, rail[0] + 0.5)
    else:
        extend_strips(sink, ROW_X, sources, rail[1] - 0.5, y)
    band = (y + BAND_INSET, y + sink.height - BAND_INSET)
    drop_vias(sink, ROW_X, drains, *band)
    bands.append(band)

# join each row's gates to VBN: a bar below row 1, one shared by rows 2 and 3, one above row 4
vbn_bars = [canvas.gate_bar(sink, ROW_X, row_y[0], False)[1]]
vbn_bars.append(shared_bar(sink, ROW_X, *bar_1))
vbn_bars.append(canvas.gate_bar(sink, ROW_X, row_y[3], True)[1])
# VBN's decoupling sits in the bias block, so the sink's gates must reach it through little
# resistance: every bar is strapped in Metal2 over a row of cuts, and each joins a 1 um riser
# on cut arrays. On single cuts the gates sat about 100 ohm from the decoupling and the
# whole driver's upper band edge fell from 1.2 to 0.96 GHz.
bar_end = ROW_X + sink.gates[-1][1]
for y in vbn_bars:
    rect("Metal1", VBN_X - 0.4, y - 0.18, ROW_X + sink.gates[0][0], y + 0.18)
    rect("Metal2", VBN_X - 0.4, y - 0.2, bar_end, y + 0.2)
    cuts("Via1", VBN_X - 0.3, y - 0.1, bar_end - 0.1, y + 0.1, VIA, VIA_SPACE)
    for metal in ("Metal2", "Metal3", "Metal4"):
        rect(metal, VBN_X - 0.4, y - 0.4, VBN_X + 0.4, y + 0.4)
    for via in ("Via2", "Via3"):
        canvas.vias(via, VBN_X - 0.4, y - 0.4, VBN_X + 0.4, y + 0.4)
rect("Metal4", VBN_X - 0.5, vbn_bars[0] - 0.4, VBN_X + 0.5, vbn_riser_top)

# place xpdout beside row 4, its source into the lower rail and its drain under row 4's band
pd_x = sink_end + PDOUT_GAP
place(pdout.cell, pd_x, row_y[3])
extend_strips(pdout, pd_x, [0], vss_rails[1][1] - 0.5, row_y[3])
drop_vias(pdout, pd_x, [1], bands[3][0], row_y[3] + pdout.height - 0.1)
_, enb_y = canvas.gate_bar(pdout, pd_x, row_y[3], True)
rect("Metal1", pd_x + pdout.gates[0][0] - 0.2, enb_y - 0.18, ENB_X + 0.15, enb_y + 0.18)
stack(ENB_X, enb_y, 0, 3)
rect("Metal4", ENB_X - 0.3, enb_y, ENB_X + 0.3, vbn_riser_top)

# take the sink bands to the OUT spine
for row, (y1, y2) in enumerate(bands):
    right = pd_x + pdout.width + 0.2 if row == 3 else sink_end
    rect("Metal2", SPINE_X1, y1, right, y2)
    rect("Metal3", SPINE_X1, y1, SPINE_X2, y2)
    via_array("Via2", SPINE_X1, y1, SPINE_X2, y2)
    via_array("Via3", SPINE_X1, y1, SPINE_X2, y2)

# draw MSF: drains up to VDD in Metal1 and a Metal2 band, sources to OUT in Metal2 to Metal4
# Split bands keep each 0.16 um strip to about half its finger pair's current.
place(msf.cell, ROW_X, msf_y)
msf_drains = range(0, len(msf.strips), 2)
msf_sources = range(1, len(msf.strips), 2)
middle = msf_y + msf.height / 2
out_band = (msf_y + BAND_INSET, middle - 0.15)
vdd_band = (middle + 0.15, msf_y + msf.height - BAND_INSET)
extend_strips(msf, ROW_X, msf_drains, msf_y + msf.height, vdd_rail[0] + 0.5)
drop_vias(msf, ROW_X, msf_sources, *out_band)
drop_vias(msf, ROW_X, msf_drains, *vdd_band)
msf_end = ROW_X + msf.width
rect("Metal2", ROW_X, out_band[0], msf_end, out_band[1])
rect("Metal2", ROW_X, vdd_band[0], msf_end, vdd_rail[0] + 0.5)
via_array("Via2", ROW_X, out_band[0], msf_end, out_band[1])
for metal in ("Metal3", "Metal4"):
    rect(metal, SPINE_X1, out_band[0], msf_end, vdd_band[1])
via_array("Via3", SPINE_X1, out_band[0], msf_end, vdd_band[1])
bands.append((out_band[0], vdd_band[1]))

# run the OUT spine in Metal4 and Metal5 from row 1 to MSF
for metal in ("Metal4", "Metal5"):
    rect(metal, SPINE_X1, bands[0][0], SPINE_X2, bands[-1][1])
for y1, y2 in bands:
    via_array("Via4", SPINE_X1, y1, SPINE_X2, y2)

# take OUT to the right edge in Metal3 between rows 2 and 3
out_y = vbn_bars[1]
rect("Metal3", SPINE_X1, out_y - OUT_WIDTH / 2, WIDTH, out_y + OUT_WIDTH / 2)

# draw the rails over their taps, with a supply pad at each end
for name, bottom, top_edge in rails:
    centre = (bottom + top_edge) / 2
    for metal in ("Metal1", "Metal2", "Metal3"):
        rect(metal, 0, bottom, WIDTH, top_edge)
    for via in ("Via1", "Via2"):
        via_array(via, PAD + 0.3, bottom, WIDTH - PAD - 0.3, top_edge)
    rect("Activ", 0.6, centre - 0.3, WIDTH - 0.6, centre + 0.3)
    cuts("Cont", 0.7, centre - 0.08, WIDTH - 0.7, centre + 0.08, CONT, CONT_SPACE + 0.02)
    if name == "VSS":
        rect("pSD", 0.5, centre - 0.4, WIDTH - 0.5, centre + 0.4)
    else:
        rect("NWell", 0.2, bottom + 0.5, WIDTH - 0.2, top_edge - 0.5)
    for x in (PAD / 2, WIDTH - PAD / 2):
        pad(x, centre, PAD, 0, 5)
    label(name, "Metal1", PAD + 1.0, centre)

# join the two VSS rails at both sides
for x in (0, WIDTH - PAD):
    for metal in ("Metal1", "Metal2"):
        rect(metal, x, vss_rails[0][1], x + PAD, vss_rails[1][0])
    via_array("Via1", x, vss_rails[0][1], x + PAD, vss_rails[1][0])

# place C_C2 left of the rows, its bottom plate on OUT2 from the left edge
place(cap, CAP_X, CAP_Y)
cap_top = CAP_Y + C_C2["l"]
out2_x = CAP_X + 3.5
pad(out2_x, OUT2_Y, OUT2_WIDTH, 2, 4)
rect("Metal3", 0, OUT2_Y - OUT2_WIDTH / 2, out2_x, OUT2_Y + OUT2_WIDTH / 2)

# raise the MSF gate bar to the top plate
_, gate_y = canvas.gate_bar(msf, ROW_X, msf_y, False)
rect("Metal1", GATE_X - 0.15, gate_y - 0.18, ROW_X + msf.gates[0][0], gate_y + 0.18)
stack(GATE_X, gate_y, 0, 5)
rect("TopMetal1", CAP_X + C_C2["w"] - 2.0, gate_y - TM1_WIDTH / 2, GATE_X + TM1_WIDTH / 2, gate_y + TM1_WIDTH / 2)

# place R_G along the upper edge, ENI at its right head and the gate at its left head
place(r_g, RG_X, RG_Y, 3)
head_y = RG_Y - R_G["w"] / 2
gate_head, eni_head = RG_X - 0.28, RG_X + R_G["l"] + 0.28
gate_tap = CAP_X + 1.7
stack(gate_head, head_y, 0, 1)
rect("Metal2", gate_head - 0.2, head_y - 0.25, gate_tap, head_y + 0.25)
stack(gate_tap, head_y, 1, 5)
rect("TopMetal1", gate_tap - TM1_WIDTH / 2, cap_top - 2.0, gate_tap + TM1_WIDTH / 2, head_y)
stack(eni_head, head_y, 0, 1)

# bring VBN and ENB over the VDD rail into Metal2
for x in (VBN_X, ENB_X):
    stack(x, vbn_riser_top, 1, 3)

# take the ports to the edges, each on its own metal
box = canvas.top.dbbox()
ports = [("VBN", VBN_X, vbn_riser_top), ("ENB", ENB_X, vbn_riser_top), ("ENI", eni_head, head_y)]
for name, x, y in ports:
    rect("Metal2", x - 0.25, y - 0.2, x + 0.25, box.top)
    label(name, "Metal2", x, box.top - 0.2)
label("OUT2", "Metal3", box.left + 0.2, OUT2_Y)
label("OUT", "Metal3", box.right - 0.2, out_y)
if abs(box.left) > 1e-6 or abs(box.right - WIDTH) > 1e-6:
    stop(f"the pads must set the side edges, but the block spans {box.left:.3f} to {box.right:.3f} um")

canvas.write(OUTPUT)
