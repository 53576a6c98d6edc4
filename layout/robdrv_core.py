# robdrv core layout

import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import (CONT, CONT_SPACE, TOPVIA, M5_TOPVIA_ENCLOSURE, TM1_WIDTH, TM1_SPACE, TOPVIA2, TV2_ENCLOSURE, TM2_WIDTH, WIDE_SPACE,
                  Canvas, UnitRows, snap, stop)

# Counts and sizes, equal to the core's schematic
N2 = 30
NL = 1
NMOS = {"w": 5.0, "l": 0.2, "ng": 2}
PMOS = {"w": 11.0, "l": 0.2, "ng": 2}
CAP = {"w": 18.0, "l": 18.0}
R_F2_LENGTH = 13.3  # the floorplan holds 9.5 to 15 um
R_F2 = {"w": 12.0, "l": R_F2_LENGTH, "b": 0}
R_FC = {"w": 6.0, "l": 7.4, "b": 0}
R_B2 = {"w": 0.5, "l": 12.0, "b": 0}
R_BL = {"w": 0.5, "l": 60.0, "b": 5}  # R_bp and R_bn

OUTPUT = "build/layout/robdrv_core.gds"

# Floorplan (um)
# Each rail is fed at one end, so Metal1 alone must carry the core's whole current:
# 3.55 mA at ff, 105 C, 1.08 V against 1 mA/um in the kit's technology LEF.
RAIL_GAP, RAIL = 0.95, 4.0  # rails in Metal1 and Metal2
OUT2_GAP, OUT2_WIDTH = 0.25, 0.7
PMOS_GAP = 0.2
LOAD_PAD = 0.3  # load drain via pads, this far into the gap between the rows
SIDE = 2.5  # rails past the row ends, with the X risers
SLOT = CAP["w"] + 2 * 0.6 + WIDE_SPACE  # one Metal5 plate and its space
BRIDGE = 4.0
XP_RISER = 12.0  # under the inner capacitor column on each side
GL_RISER = 3.5  # TopMetal1 spacing from the GLP riser at the centre
BIAS_ROWS = 4  # slots above the load capacitors, for R_bp and R_bn of 61 um
PAD = 4.0  # supply pads, Metal1 to TopMetal1

canvas = Canvas("robdrv_core")
layout, top = canvas.layout, canvas.top
rect, label, cuts, vias, stack = canvas.rect, canvas.label, canvas.cuts, canvas.vias, canvas.stack
pcell, place, top_via2 = canvas.pcell, canvas.place, canvas.top_via2


# check the ranges that the floorplan covers
if not (20 <= N2 <= 40 and NL == 1):
    stop(f"N2 = {N2} and NL = {NL}: the floorplan holds N2 of 20 to 40 and one load unit")
if not 9.5 <= R_F2_LENGTH <= 15.0:
    stop(f"R_F2 length {R_F2_LENGTH} um is outside the 9.5 to 15 um that the floorplan holds")
print(f"layout: robdrv_core with N2 = {N2}, NL = {NL}")

# create each PCell variant once
nmos, pmos = UnitRows.devices(canvas, NMOS, PMOS)
cap = pcell("cmim", **CAP)
r_f2 = pcell("rppd", **R_F2)
r_fc = pcell("rppd", **R_FC)
r_b2 = pcell("rppd", **R_B2)
r_bl = pcell("rppd", **R_BL)

# plan the rows with the load units about x = 0; an odd N2 puts its extra unit on the right
left = N2 // 2
kinds = ["dummy"] + ["stage2"] * left + ["load"] * NL + ["stage2"] * (N2 - left) + ["dummy"]
loads = [i for i, kind in enumerate(kinds) if kind == "load"]
x0 = snap(-sum(nmos.strips[1]) / 2 - nmos.pitch * (loads[0] + loads[-1]) / 2)
rows = UnitRows(canvas, nmos, pmos, kinds, x0, OUT2_GAP, OUT2_WIDTH, PMOS_GAP, RAIL_GAP, RAIL)
pitch, x_end, unit_x, drain = rows.pitch, rows.x_end, rows.unit_x, rows.drain
inner_left, inner_right = loads[0] - 1, loads[-1] + 1
wn, wp, gate_n, gate_p, yp, yt = rows.wn, rows.wp, rows.gate_n, rows.gate_p, rows.yp, rows.yt
out2_bottom, out2_top, out2_y = rows.out_bottom, rows.out_top, rows.out_y
vss_top, vss_bottom, vdd_bottom, vdd_top = rows.vss_top, rows.vss_bottom, rows.vdd_bottom, rows.vdd_top

# draw the two rows; stage 2 drains on OUT2, the load's on LOAD below
rows.draw(to_output={"stage2"}, gate_vias={"stage2", "load"})

# join the load drains to LOAD on Metal2, each through its own via
load_n = wn + LOAD_PAD
load_p = yp - LOAD_PAD
for i in loads:
    d1, d2 = unit_x[i] + nmos.strips[1][0], unit_x[i] + nmos.strips[1][1]
    rect("Metal1", d1, wn, d2, load_n)
    stack(drain(i), load_n, 0, 1)
    rect("Metal1", d1, load_p, d2, yp)
    stack(drain(i), load_p, 0, 1)
rect("Metal2", drain(loads[0]) - 0.2, load_n - 0.2, drain(loads[-1]) + 0.2, load_p + 0.2)
label("LOAD", "Metal2", drain(loads[0]), out2_y)

# draw the rails over their substrate and well taps
for bottom, top_edge in ((vss_bottom, vss_top), (vdd_bottom, vdd_top)):
    middle = (bottom + top_edge) / 2
    rect("Metal1", x0 - SIDE, bottom, x_end + SIDE, top_edge)
    rect("Metal2", x0 - SIDE, bottom, x_end + SIDE, top_edge)
    # keep Via1 to three rows, since a larger array needs a wider space (V1.b1)
    vias("Via1", x0 - SIDE, middle - 0.56, x_end + SIDE, middle + 0.56)
    rect("Activ", x0 - SIDE + 0.2, middle - 0.3, x_end + SIDE - 0.2, middle + 0.3)
    cuts("Cont", x0 - SIDE + 0.3, middle - 0.08, x_end + SIDE - 0.3, middle + 0.08, CONT, CONT_SPACE + 0.02)
tap_y = (vss_bottom + vss_top) / 2
rect("pSD", x0 - SIDE + 0.1, tap_y - 0.4, x_end + SIDE - 0.1, tap_y + 0.4)
rect("NWell", x0 - SIDE - 0.3, yp - 0.31, x_end + SIDE + 0.3, vdd_top + 0.3)
label("VSS", "Metal1", x0 - SIDE + 0.5, tap_y)
label("VDD", "Metal1", x0 - SIDE + 0.5, (vdd_bottom + vdd_top) / 2)

# run X and XP on Metal2 beside the gate bars, with GL and GLP between them at the load
for y in (gate_n, gate_p):
    rect("Metal2", x0 - SIDE + 0.3, y - 0.25, drain(inner_left) + 0.3, y + 0.25)
    rect("Metal2", drain(inner_right) - 0.3, y - 0.25, x_end + SIDE - 0.3, y + 0.25)
    rect("Metal2", drain(loads[0]) - 0.3, y - 0.25, drain(loads[-1]) + 0.3, y + 0.25)

# run OUT2 on Metal1 between the rows, over the load on Metal3, and on to R_F2
f2_x = x_end + SIDE + 1.3 + 0.61
rect("Metal1", drain(1) - 0.3, out2_bottom, drain(inner_left) + 0.3, out2_top)
rect("Metal1", drain(inner_right) - 0.3, out2_bottom, f2_x - 0.2, out2_top)
for i in (inner_left, inner_right):
    stack(drain(i), out2_y, 0, 2)
rect("Metal3", drain(inner_left) - 0.2, out2_y - 0.25, drain(inner_right) + 0.2, out2_y + 0.25)
label("OUT2", "Metal1", x_end + 1.0, out2_y)

# plan the capacitor array: a stage 2 block on each side, load capacitors and bias resistors in the centre column
load_caps = 2 * NL
rows = load_caps + BIAS_ROWS
per_side = [left, N2 - left]
side_columns = math.ceil(max(per_side) / rows)
if min(per_side) < (load_caps + 1) * side_columns:
    stop("the X and XP joints need a full capacitor row above the load capacitors")
# keep the plates a wide space above the Metal5 landings of the gate risers
y_slot0 = snap(math.ceil((gate_p + TOPVIA / 2 + M5_TOPVIA_ENCLOSURE + WIDE_SPACE - 0.3) / 0.1) * 0.1)
plate_bottom = y_slot0 + 0.3
# keep the jumpers to the bottom plates a TopMetal1 space below the top plates
jump_y = snap(y_slot0 + 0.9 + 0.18 - TM1_SPACE - TM1_WIDTH / 2 - 0.02)


def slot(side, column, row):
    """Lower left corner of a slot; side -1 left, +1 right, 0 centre; column 0 beside the centre."""
    x = -SLOT / 2 if side == 0 else (SLOT / 2 + column * SLOT if side > 0 else -SLOT / 2 - (column + 1) * SLOT)
    return x, y_slot0 + row * SLOT


def bridges(x, y, right, up, metals=("Metal5", "TopMetal1")):
    canvas.plate_bridges(x, y, SLOT, BRIDGE, right, up, metals)


# fill each side row by row from the centre outwards, and join the plates
filled = {(side, n % side_columns, n // side_columns) for side, count in ((-1, per_side[0]), (1, per_side[1])) for n in range(count)}
for side, column, row in sorted(filled):
    x, y = slot(side, column, row)
    place(cap, x + 0.9, y + 0.9)
    bridges(x, y, (side, column + side, row) in filled, (side, column, row + 1) in filled)

# stack C_cp and C_cn in the centre column
# Their bottom plates are joined on Metal5 alone, because the top plates are GLP and GLN.
for row in range(load_caps):
    x, y = slot(0, 0, row)
    place(cap, x + 0.9, y + 0.9)
    bridges(x, y, False, row + 1 < load_caps, metals=("Metal5",))
side_top = y_slot0 + math.ceil(max(per_side) / side_columns) * SLOT

# join X and XP across the centre column above the load capacitors
y_cross = y_slot0 + load_caps * SLOT
rect("Metal5", -SLOT / 2 - 1.3, y_cross + 0.3, SLOT / 2 + 1.3, y_cross + 2.3)
rect("TopMetal1", -SLOT / 2 - 2.08, y_cross + 1.08, SLOT / 2 + 2.08, y_cross + 3.08)

# raise XP from the gate wire to the top plates on each side
for x in (-XP_RISER, XP_RISER):
    stack(x, gate_p, 1, 5)
    rect("TopMetal1", x - TM1_WIDTH / 2, gate_p, x + TM1_WIDTH / 2, y_slot0 + 2.5)


def plate_tab(x):
    """x moved outwards until a Metal5 tab there lies on one plate, clear of the gaps between slots."""
    while min(abs(abs(x) - (SLOT / 2 + k * SLOT)) for k in range(8)) < 0.8:
        x += math.copysign(0.4, x)
    return x


def jumper(x_riser, x_plate):
    """Join a riser's Metal5 island to a bottom plate in TopMetal1 only.

    The X bottom plates have about 370 times the gate area of X. Joined below TopMetal1 they would
    charge those gates while Metal5 is etched (Ant.b), so each plate is reached from a Metal5 tab.
    """
    half = TM1_WIDTH / 2
    rect("TopMetal1", min(x_riser, x_plate) - half, jump_y - half, max(x_riser, x_plate) + half, jump_y + half)
    stack(x_plate, jump_y, 4, 5)
    rect("Metal5", x_plate - 0.31, jump_y, x_plate + 0.31, plate_bottom + 0.5)


# raise X at the row ends from the gate wire, and jump to the bottom plates outside the row
for x, out in ((x0 - 1.6, -1), (x_end + 1.6, 1)):
    stack(x, gate_n, 1, 2)
    rect("Metal3", x - 0.4, gate_n - 0.2, x + 0.4, jump_y + 0.2)
    rect("Metal3", x, jump_y - 0.2, x + out * 1.5, jump_y + 0.2)
    stack(x + out * 1.5, jump_y, 2, 5)
    jumper(x + out * 1.5, plate_tab(x + out * 4.5))
label("X", "Metal3", x0 - 1.6, out2_y)

# raise GLP from the load PMOS gates to the top plate of C_cp
stack(0, gate_p, 1, 5)
rect("TopMetal1", -TM1_WIDTH / 2, gate_p, TM1_WIDTH / 2, y_slot0 + 2.5)

# take GL from R_FC's lower head up to the bottom plates of C_cp and C_cn
y_gl = vss_bottom - 0.55
stack(GL_RISER, y_gl, 2, 3)
rect("Metal4", GL_RISER - 0.2, y_gl, GL_RISER + 0.2, jump_y)
stack(GL_RISER, jump_y, 3, 5)
jumper(GL_RISER, GL_RISER + 3.0)

# place R_FC left of the rows, GL at its lower head and LF at its upper head
fc_x = x0 - SIDE - 1.3 - R_FC["w"] - 0.2
fc_y = y_gl + 0.28
place(r_fc, fc_x, fc_y)
head = (fc_x + 0.02, fc_y - 0.43, fc_x + R_FC["w"] - 0.02, fc_y - 0.13)
rect("Metal2", *head)
vias("Via1", *head)
vias("Via2", *head)
rect("Metal3", fc_x + 0.02, y_gl - 0.25, GL_RISER + 0.2, y_gl + 0.25)
label("LF", "Metal1", fc_x + R_FC["w"] / 2, fc_y + R_FC["l"] + 0.28)

# place R_F2 right of the rows, turned so that OUT2 meets its left head and XF is its right head
place(r_f2, f2_x, out2_y + R_F2["w"] / 2, 3)
label("XF", "Metal1", f2_x + R_F2["l"] + 0.28, out2_y)

# place the bias resistors in the centre column, heads down: R_bp, R_bn, R_b2
bias_y = y_cross + 3.49
bp_x, bn_x, b2_x = -9.0, -3.6, 4.0
vbpl_x, vbnl_x, vbp_x = -4.35, 1.5, 3.0
gln_x = bn_x + 0.25
for x in (bp_x, bn_x):
    place(r_bl, x, bias_y)
place(r_b2, b2_x, bias_y)
head_y = bias_y - 0.28
b2_top = bias_y + R_B2["l"] + 0.28
array_top = snap(max(side_top, bias_y + r_bl.dbbox().top + 0.5))

# join R_b2's lower head to XP at the TopMetal1 joint
stack(b2_x + 0.25, head_y, 0, 5)
rect("TopMetal1", b2_x + 0.25 - TM1_WIDTH / 2, y_cross + 1.08, b2_x + 0.25 + TM1_WIDTH / 2, head_y)

# take R_bp's left head to GLP on Metal3, down the centre column
stack(bp_x + 0.25, head_y, 0, 2)
rect("Metal3", bp_x + 0.05, gate_p - 0.2, bp_x + 0.45, head_y)
rect("Metal3", bp_x + 0.05, gate_p - 0.2, 0.2, gate_p + 0.2)

# take GLN from the load NMOS gates up to R_bn's left head on Metal4
stack(0, gate_n, 1, 2)
rect("Metal3", gln_x - 0.2, gate_n - 0.2, 0.2, gate_n + 0.2)
stack(gln_x, gate_n, 2, 3)
stack(gln_x, head_y, 0, 3)
gln_pad = snap(y_cross + 3.08 + TM1_SPACE + TOPVIA2 / 2 + TV2_ENCLOSURE + 0.05)
rect("Metal4", gln_x - 0.2, gate_n, gln_x + 0.2, gln_pad)

# reach the top plate of C_cn from GLN over TopMetal2
# Join the plate to GLN in TopMetal2 only. Its 311 um2 of TopMetal1 on the load NMOS gate's 1 um2
# would exceed the Ant.b ratio of 200 while TopMetal1 is etched.
stack(gln_x, gln_pad, 3, 5)
top_via2(gln_x, gln_pad)
plate_via = y_cross - 1.08 - TV2_ENCLOSURE - TOPVIA2 / 2 - 0.5
top_via2(gln_x, plate_via)
rect("TopMetal2", gln_x - TM2_WIDTH / 2, plate_via, gln_x + TM2_WIDTH / 2, gln_pad)

# take VBPL, VBNL and VBP to the array's upper edge
for head_x, exit_x, y in ((bp_x + 3.65, vbpl_x, head_y), (bn_x + 3.65, vbnl_x, head_y), (b2_x + 0.25, vbp_x, b2_top)):
    stack(head_x, y, 0, 1)
    rect("Metal2", min(head_x, exit_x) - 0.2, y - 0.2, max(head_x, exit_x) + 0.2, y + 0.2)
    rect("Metal2", exit_x - 0.2, y - 0.2, exit_x + 0.2, array_top)
label("VBPL", "Metal2", vbpl_x, array_top - 0.5)
label("VBNL", "Metal2", vbnl_x, array_top - 0.5)
label("VBP", "Metal2", vbp_x, array_top - 0.5)

# feed both rails at both ends from supply pads beside R_FC and R_F2
# The capacitor array covers the VDD rail, so VDD turns down to a pad below the array. VSS runs
# out on Metal2 alone, over R_FC's and R_F2's Metal1 heads.
vdd_pad_y = vss_top + 5.6
for pad_x, rail_end in ((fc_x - 1.7 - PAD / 2, x0 - SIDE), (f2_x + R_F2_LENGTH + 0.43 + 1.57 + PAD / 2, x_end + SIDE)):
    outer = pad_x - PAD / 2 if pad_x < rail_end else pad_x + PAD / 2
    rect("Metal2", outer, vss_bottom, rail_end, vss_top)
    canvas.pad(pad_x, tap_y, PAD, 0, 5)
    for metal in ("Metal1", "Metal2"):
        rect(metal, outer, vdd_bottom, rail_end, vdd_top)
        rect(metal, pad_x - PAD / 2, vdd_pad_y, pad_x + PAD / 2, vdd_top)
    canvas.pad(pad_x, vdd_pad_y, PAD, 0, 5)

canvas.write(OUTPUT)
