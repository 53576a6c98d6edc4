# robdrv sink bias layout

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import Canvas, Device

# Sizes, equal to the bias block's schematic
SWITCH = {"w": 200.0, "l": 0.13, "ng": 20}
DIODE = {"w": 45.0, "l": 0.4, "ng": 9}
PULLDOWN = {"w": 1.0, "l": 0.5, "ng": 1}
R_REF = {"w": 2.0, "l": 31.92, "b": 0}
CAP = {"w": 70.0, "l": 70.0}

OUTPUT = "build/layout/robdrv_bias.gds"

# Floorplan (um)
# The diode sits on the bottom edge, which faces the follower's sink.
VSS_RAIL = (1.0, 4.0)
VDD_RAIL = (25.0, 28.0)
NMOS_Y, PMOS_Y = 6.0, 14.0
PULLDOWN_X, DIODE_X, SWITCH_X = 10.0, 12.2, 10.0
ENB_X, VBN_X = 7.5, 21.5  # the ports on the bottom edge
R_REF_X = 23.0
TAB_X, TAB_Y = 25.2, 10.0  # where VBN climbs to the capacitors' top plates
CAP_X, CAP_Y, CAP_GAP = 28.0, 2.0, 1.8
PAD = 4.0

canvas = Canvas("robdrv_bias")
rect, label, stack = canvas.rect, canvas.label, canvas.stack

pulldown = Device(canvas, canvas.pcell("nmos", **PULLDOWN))
diode = Device(canvas, canvas.pcell("nmos", **DIODE))
switch = Device(canvas, canvas.pcell("pmos", **SWITCH))
r_ref = canvas.pcell("rppd", **R_REF)
cap = canvas.pcell("cmim", **CAP)


def strip_x(device, x, strip):
    x1, x2 = device.strips[strip]
    return x + (x1 + x2) / 2


# place the NMOS, sources down to VSS and drains on the VBN bus
vbn_y = NMOS_Y + 0.5
for device, x in ((pulldown, PULLDOWN_X), (diode, DIODE_X)):
    canvas.place(device.cell, x, NMOS_Y)
    for strip, (x1, x2) in enumerate(device.strips):
        if strip % 2 == 0:
            rect("Metal1", x + x1, VSS_RAIL[1], x + x2, NMOS_Y)
        else:
            stack(strip_x(device, x, strip), vbn_y, 0, 1)
bus_left = strip_x(pulldown, PULLDOWN_X, 1) - 0.2
rect("Metal2", bus_left, vbn_y - 0.4, TAB_X + 0.5, vbn_y + 0.4)

# tie the diode's gate to its drains
gate_x, gate_y = canvas.gate_bar(diode, DIODE_X, NMOS_Y, True)
stack(gate_x, gate_y, 0, 1)
rect("Metal2", gate_x - 0.2, vbn_y, gate_x + 0.2, gate_y)

# place the reference switch, sources up to VDD and drains on the VREF bus
canvas.place(switch.cell, SWITCH_X, PMOS_Y)
vref_y = PMOS_Y + switch.height / 2
for strip, (x1, x2) in enumerate(switch.strips):
    if strip % 2 == 0:
        rect("Metal1", SWITCH_X + x1, PMOS_Y + switch.height, SWITCH_X + x2, VDD_RAIL[0])
    else:
        stack(strip_x(switch, SWITCH_X, strip), vref_y, 0, 1)
rect("Metal2", strip_x(switch, SWITCH_X, 1) - 0.2, vref_y - 0.2, R_REF_X + R_REF["w"] / 2 + 0.2, vref_y + 0.2)

# join ENB, the switch's and the pull-down's gates, and take it to the bottom edge
pulldown_gate = canvas.gate_bar(pulldown, PULLDOWN_X, NMOS_Y, True)
switch_gate = canvas.gate_bar(switch, SWITCH_X, PMOS_Y, False)
for x, y in (pulldown_gate, (SWITCH_X + 0.6, switch_gate[1])):
    stack(x, y, 0, 1)
    rect("Metal2", ENB_X - 0.25, y - 0.2, x, y + 0.2)
rect("Metal2", ENB_X - 0.25, 0, ENB_X + 0.25, switch_gate[1] + 0.2)
label("ENB", "Metal2", ENB_X, 0.2)

# take VBN to the bottom edge
rect("Metal2", VBN_X - 0.5, 0, VBN_X + 0.5, vbn_y)
label("VBN", "Metal2", VBN_X, 0.2)

# place R_REF upright, VBN at its lower head and VREF at its upper head
r_ref_y = vbn_y + 0.28
canvas.place(r_ref, R_REF_X, r_ref_y)
for y in (vbn_y, r_ref_y + R_REF["l"] + 0.28):
    head = (R_REF_X + 0.02, y - 0.15, R_REF_X + R_REF["w"] - 0.02, y + 0.15)
    rect("Metal2", *head)
    canvas.vias("Via1", *head)
vref_x = R_REF_X + R_REF["w"] / 2
rect("Metal2", vref_x - 0.2, vref_y - 0.2, vref_x + 0.2, r_ref_y + R_REF["l"] + 0.35)

# place the two decoupling capacitors, top plates on VBN and bottom plates on VSS
cap_pitch = CAP["w"] + CAP_GAP
for n in range(2):
    canvas.place(cap, CAP_X + n * cap_pitch, CAP_Y)
cap_right = CAP_X + 2 * CAP["w"] + CAP_GAP
rect("Metal5", CAP_X + CAP["w"], CAP_Y + 10, CAP_X + cap_pitch, CAP_Y + 30)
rect("TopMetal1", CAP_X + CAP["w"] - 1, CAP_Y + 40, CAP_X + cap_pitch + 1, CAP_Y + 60)

# reach the top plates from VBN on a Metal5 island beside the left plate
# The plates are VBN's decoupling for the follower's sink, so the way up is cut arrays, not single cuts.
rect("Metal2", TAB_X - 0.5, vbn_y, TAB_X + 0.5, TAB_Y)
canvas.pad(TAB_X, TAB_Y, 2.4, 1, 5)
rect("TopMetal1", TAB_X, TAB_Y - 1.2, CAP_X + 1, TAB_Y + 1.2)

# join the bottom plates to the VSS rail below them
vss_middle = sum(VSS_RAIL) / 2
for n in range(8):
    canvas.pad(CAP_X + 6 + n * (cap_right - CAP_X - 12) / 7, vss_middle, 2.0, 0, 4)

# draw the rails over their taps, with a supply pad at each end
width = cap_right + 0.6 + 2.0 + PAD + 0.5
for (bottom, top_edge), net in ((VSS_RAIL, "VSS"), (VDD_RAIL, "VDD")):
    middle = (bottom + top_edge) / 2
    rect("Metal1", 0.5, bottom, width - 0.5, top_edge)
    rect("Activ", 0.7, middle - 0.3, R_REF_X - 2.2, middle + 0.3)
    canvas.cuts("Cont", 0.8, middle - 0.08, R_REF_X - 2.3, middle + 0.08, 0.16, 0.2)
    for x in (0.5 + PAD / 2, width - 0.5 - PAD / 2):
        canvas.pad(x, middle, PAD, 0, 5)
    label(net, "Metal1", 1.0, middle)
rect("pSD", 0.6, vss_middle - 0.4, R_REF_X - 1.9, vss_middle + 0.4)
rect("NWell", SWITCH_X - 0.6, PMOS_Y - 0.7, R_REF_X - 1.8, VDD_RAIL[1] + 0.4)
rect("NWell", 0.3, VDD_RAIL[0] - 0.4, R_REF_X - 1.8, VDD_RAIL[1] + 0.4)

canvas.write(OUTPUT)
