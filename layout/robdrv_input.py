# robdrv input stage layout

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import (CONT, CONT_SPACE, M5_TOPVIA_ENCLOSURE, TM1_SPACE, TM1_WIDTH, TM2_WIDTH, TOPVIA, TOPVIA2, TV2_ENCLOSURE, VIA,
                  WIDE_SPACE,
                  Canvas, UnitRows, stop)

# Counts and sizes, equal to the input stage's schematic
N1 = 28
NMOS = {"w": 5.0, "l": 0.2, "ng": 2}
PMOS = {"w": 11.0, "l": 0.2, "ng": 2}
CAP = {"w": 58.0, "l": 58.0}
R_BIG = {"w": 0.5, "l": 76.0, "b": 0}
R_B1 = {"w": 0.5, "l": 15.5, "b": 0}

OUTPUT = "build/layout/robdrv_input.gds"

# Floorplan (um)
RAIL_GAP, RAIL = 0.95, 4.0  # rails in Metal1 and Metal2, fed from pads at both ends
PAD = 4.0
X_GAP, X_WIDTH = 0.25, 0.7
PMOS_GAP = 0.2
SIDE = 2.5  # taps past the row ends
ROW_LEFT = 8.0  # NMOS active of the left dummy, clear of the supply pads
SLOT = CAP["w"] + 2 * 0.6 + WIDE_SPACE  # one Metal5 plate and its space
SLOT_X = 1.7  # the plates' Metal5 starts at 2.0, right of the IN feed
PLATE_Y = 17.0  # lowest MIM, 2 um of TopMetal1 space above the VDD pads
BRIDGE = 4.0
PORT = 0.5
XF_Y, X_Y = 1.5, 6.0  # port heights on the right edge, 2 um from each other and from the pads
G1_RISER = 66.0  # under the lower G1 plate
G1P_RISER = 25.0  # under the lower G1P plate
RB1_X = 150.0  # R_b1's G1P head, over the upper right plate

# Plates by column and row: two on G1, four on G1P
PLATES = {(1, 0): "G1", (2, 0): "G1", (0, 0): "G1P", (0, 1): "G1P", (1, 1): "G1P", (2, 1): "G1P"}

canvas = Canvas("robdrv_input")
rect, label, cuts, vias, stack = canvas.rect, canvas.label, canvas.cuts, canvas.vias, canvas.stack
pcell, place = canvas.pcell, canvas.place


def via_array(layer, x1, y1, x2, y2):
    """Cuts at the array spacing, for a box wider than three cuts each way (Vn.b1)."""
    cuts(layer, x1 + 0.1, y1 + 0.1, x2 - 0.1, y2 - 0.1, VIA, 0.29)


# check the plan against the schematic
if sorted(PLATES.values()).count("G1") != 2 or len(PLATES) != 6:
    stop("C_IN is two plates on G1 and four on G1P")
print(f"layout: robdrv_input with N1 = {N1}")

# create each PCell variant once
nmos, pmos = UnitRows.devices(canvas, NMOS, PMOS)
cap = pcell("cmim", **CAP)
r_big = pcell("rppd", **R_BIG)
r_b1 = pcell("rppd", **R_B1)

# plan the rows, with a dummy unit at each end
kinds = ["dummy"] + ["stage1"] * N1 + ["dummy"]
rows = UnitRows(canvas, nmos, pmos, kinds, ROW_LEFT, X_GAP, X_WIDTH, PMOS_GAP, RAIL_GAP, RAIL)
x0, x_end, drain = rows.x0, rows.x_end, rows.drain
width = SLOT_X + 3 * SLOT - 0.3
gate_n, gate_p, yp = rows.gate_n, rows.gate_p, rows.yp
x_bottom, x_top, x_mid = rows.out_bottom, rows.out_top, rows.out_y
vss_top, vss_bottom, vdd_bottom, vdd_top = rows.vss_top, rows.vss_bottom, rows.vdd_bottom, rows.vdd_top
if PLATE_Y + 0.02 < vdd_top + 2.0:
    stop("the plates' TopMetal1 must stay 2 um from the VDD pads")

# draw the two rows, every stage 1 drain on X
rows.draw(to_output={"stage1"}, gate_vias={"stage1"})

# draw the rails over their substrate and well taps, with a supply pad at each end
for bottom, top_edge in ((vss_bottom, vss_top), (vdd_bottom, vdd_top)):
    middle = (bottom + top_edge) / 2
    rect("Metal1", 0, bottom, width, top_edge)
    rect("Metal2", 0, bottom, width, top_edge)
    # keep Via1 to three rows, since a larger array needs a wider space (V1.b1), and off the pads
    vias("Via1", PAD + 0.5, middle - 0.56, width - PAD - 0.5, middle + 0.56)
    rect("Activ", 0.6, middle - 0.3, width - 0.6, middle + 0.3)
    cuts("Cont", 0.7, middle - 0.08, width - 0.7, middle + 0.08, CONT, CONT_SPACE + 0.02)
    canvas.pad(PAD / 2, middle, PAD, 0, 5)
    canvas.pad(width - PAD / 2, middle, PAD, 0, 5)
vss_y = (vss_bottom + vss_top) / 2
vdd_y = (vdd_bottom + vdd_top) / 2
rect("pSD", 0.5, vss_y - 0.4, width - 0.5, vss_y + 0.4)
rect("NWell", x0 - SIDE - 0.3, yp - 0.31, x_end + SIDE + 0.3, vdd_top + 0.3)
rect("NWell", 0.2, vdd_bottom - 0.3, width - 0.2, vdd_top + 0.3)
label("VSS", "Metal1", PAD / 2, vss_y)
label("VDD", "Metal1", PAD / 2, vdd_y)

# run G1 and G1P on Metal2 along the gate bars; G1 goes on to R_BIG and its riser
rect("Metal2", x0 - SIDE + 0.3, gate_n - 0.25, G1_RISER + 0.3, gate_n + 0.25)
rect("Metal2", x0 - SIDE + 0.3, gate_p - 0.25, x_end + SIDE - 0.3, gate_p + 0.25)

# run X on Metal1 between the rows, and out to the right edge on Metal3
x_exit = x_end + 1.2
rect("Metal1", drain(1) - 0.3, x_bottom, x_exit + 0.6, x_top)
exit_box = (x_exit - 0.6, x_bottom, x_exit + 0.6, x_top)
rect("Metal2", *exit_box)
rect("Metal3", *exit_box)
vias("Via1", *exit_box)
vias("Via2", *exit_box)
rect("Metal3", x_exit - PORT / 2, x_mid, x_exit + PORT / 2, X_Y)
rect("Metal3", x_exit - PORT / 2, X_Y - PORT / 2, width, X_Y + PORT / 2)
label("X", "Metal3", width - 0.3, X_Y)

# place R_BIG right of the rows, G1 at its left head and XF at its right head
big_x = x_end + SIDE + 1.0
place(r_big, big_x, XF_Y + R_BIG["w"] / 2, 3)
g1_head = big_x - 0.28
if not (g1_head + 1.0 < G1_RISER and PLATES[(1, 0)] == "G1" and SLOT_X + SLOT + 3.0 < G1_RISER < SLOT_X + 2 * SLOT - 3.0):
    stop("the G1 riser must lie right of R_BIG's G1 head and under the lower middle plate")
xf_head = big_x + R_BIG["l"] + 0.28
stack(g1_head, XF_Y, 0, 1)
rect("Metal2", g1_head - 0.2, gate_n, g1_head + 0.2, XF_Y + 0.2)
stack(xf_head, XF_Y, 0, 2)
rect("Metal3", xf_head - 0.2, XF_Y - PORT / 2, width, XF_Y + PORT / 2)
label("XF", "Metal3", width - 0.3, XF_Y)

def slot(column, row):
    return SLOT_X + column * SLOT, PLATE_Y - 0.9 + row * SLOT


def bridges(x, y, right, up, metals=("Metal5", "TopMetal1")):
    canvas.plate_bridges(x, y, SLOT, BRIDGE, right, up, metals)


# place C_IN's plates, bottom plates on IN joined in Metal5, top plates joined in TopMetal1 within each gate net
for (column, row), net in PLATES.items():
    x, y = slot(column, row)
    place(cap, x + 0.9, y + 0.9)
    for right, up in ((True, False), (False, True)):
        neighbour = (column + 1, row) if right else (column, row + 1)
        if neighbour in PLATES:
            same = PLATES[neighbour] == net
            bridges(x, y, right, up, ("Metal5", "TopMetal1") if same else ("Metal5",))
plate_top = PLATE_Y + 2 * SLOT - WIDE_SPACE - 1.2

# feed IN from the left edge on Metal3 into the bottom plates' Metal5
feed_y = PLATE_Y + SLOT - 0.9
feed = (0, feed_y - 3.0, SLOT_X + 0.8, feed_y + 3.0)
for metal in ("Metal3", "Metal4", "Metal5"):
    rect(metal, *feed)
via_array("Via3", 0, feed[1], SLOT_X + 0.3, feed[3])
via_array("Via4", 0, feed[1], SLOT_X + 0.3, feed[3])
label("IN", "Metal3", 0.3, feed_y)

def plate_jumper(x, y):
    """Join a riser's TopMetal1 island at y to the plate above it in TopMetal2 only.

    The top plates on G1 and G1P are 240 and 218 times their gates' area of
    TopMetal1, over the kit's antenna ratio of 200 (Ant.b). Joined in TopMetal2
    they are not yet on the gates while TopMetal1 is etched.
    """
    plate_via = PLATE_Y + 2.5
    canvas.top_via2(x, y)
    canvas.top_via2(x, plate_via)
    rect("TopMetal2", x - TM2_WIDTH / 2, y, x + TM2_WIDTH / 2, plate_via)


# raise G1P from its gate wire to the lower left plate
stack(G1P_RISER, gate_p, 1, 5)
plate_jumper(G1P_RISER, gate_p)

# raise G1 from its gate wire on Metal4 to the lower middle plate, its island a TopMetal1 space below the plate
join_y = PLATE_Y + 0.35 - TM1_SPACE - TOPVIA2 / 2 - TV2_ENCLOSURE - 1.0
stack(G1_RISER, gate_n, 1, 3)
rect("Metal4", G1_RISER - 0.3, gate_n, G1_RISER + 0.3, join_y)
stack(G1_RISER, join_y, 3, 5)
plate_jumper(G1_RISER, join_y)

# place R_b1 over the upper plates, G1P at its left head and VBP at its right head
b1_y = plate_top + 0.6 + WIDE_SPACE + (TOPVIA / 2 + M5_TOPVIA_ENCLOSURE) + 0.3
place(r_b1, RB1_X + 0.28, b1_y + R_B1["w"] / 2, 3)
stack(RB1_X, b1_y, 0, 5)
rect("TopMetal1", RB1_X - TM1_WIDTH / 2, plate_top - 2.5, RB1_X + TM1_WIDTH / 2, b1_y)
vbp_x = RB1_X + 0.28 + R_B1["l"] + 0.28
vbp_top = b1_y + 2.0
stack(vbp_x, b1_y, 0, 1)
rect("Metal2", vbp_x - PORT / 2, b1_y - 0.2, vbp_x + PORT / 2, vbp_top)
label("VBP", "Metal2", vbp_x, vbp_top - 0.3)

canvas.write(OUTPUT)
