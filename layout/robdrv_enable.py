# robdrv enable buffer layout

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import Canvas, Device

# Sizes, equal to the enable buffer's schematic
N1 = {"w": 1.0, "l": 0.13, "ng": 1}
P1 = {"w": 2.0, "l": 0.13, "ng": 1}
N2 = {"w": 1.0, "l": 0.13, "ng": 1}
P2 = {"w": 40.0, "l": 0.13, "ng": 4}

OUTPUT = "build/layout/robdrv_enable.gds"

# Floorplan (um)
WIDTH = 20.0
VSS_RAIL = (0.5, 2.5)
VDD_RAIL = (18.5, 20.5)
NMOS_Y, PMOS_Y = 4.5, 7.5
FIRST_X, SECOND_X = 8.0, 12.0  # the EN inverter, then the output inverter
PAD = 4.0

canvas = Canvas("robdrv_enable")
rect, label, stack = canvas.rect, canvas.label, canvas.stack

# place the two inverters, NMOS below and PMOS above
n1 = Device(canvas, canvas.pcell("nmos", **N1))
p1 = Device(canvas, canvas.pcell("pmos", **P1))
n2 = Device(canvas, canvas.pcell("nmos", **N2))
p2 = Device(canvas, canvas.pcell("pmos", **P2))
for device, x, y in ((n1, FIRST_X, NMOS_Y), (p1, FIRST_X, PMOS_Y), (n2, SECOND_X, NMOS_Y), (p2, SECOND_X, PMOS_Y)):
    canvas.place(device.cell, x, y)


def centre(device, x, strip):
    x1, x2 = device.strips[strip]
    return x + (x1 + x2) / 2


# take the sources to the rails, the even strips
for device, x in ((n1, FIRST_X), (n2, SECOND_X)):
    for strip in range(0, len(device.strips), 2):
        x1, x2 = device.strips[strip]
        rect("Metal1", x + x1, VSS_RAIL[1], x + x2, NMOS_Y)
for device, x in ((p1, FIRST_X), (p2, SECOND_X)):
    for strip in range(0, len(device.strips), 2):
        x1, x2 = device.strips[strip]
        rect("Metal1", x + x1, PMOS_Y + device.height, x + x2, VDD_RAIL[0])

# join each inverter's gates with a Metal1 link between the bars
gate_n1 = canvas.gate_bar(n1, FIRST_X, NMOS_Y, True)
gate_p1 = canvas.gate_bar(p1, FIRST_X, PMOS_Y, False)
gate_n2 = canvas.gate_bar(n2, SECOND_X, NMOS_Y, True)
gate_p2 = canvas.gate_bar(p2, SECOND_X, PMOS_Y, False)
for (x, y1), (_, y2) in ((gate_n1, gate_p1), (gate_n2, gate_p2)):
    rect("Metal1", x - 0.15, y1, x + 0.15, y2)
link_y = (gate_n1[1] + gate_p1[1]) / 2

# run EN from the first inverter's gates to the left edge on Metal3
en_x = FIRST_X - 0.4
rect("Metal1", en_x - 0.15, link_y - 0.15, gate_n1[0] + 0.15, link_y + 0.15)
stack(en_x, link_y, 0, 2)
rect("Metal3", 0, link_y - 0.25, en_x + 0.2, link_y + 0.25)
label("EN", "Metal3", 0.2, link_y)

# join ENB, the first inverter's drains, to the second inverter's gates and to the bottom edge
enb_x = centre(n1, FIRST_X, 1)
enb_low, enb_high = NMOS_Y + n1.height / 2, PMOS_Y + p1.height / 2
stack(enb_x, enb_low, 0, 1)
stack(enb_x, enb_high, 0, 1)
rect("Metal2", enb_x - 0.2, -0.5, enb_x + 0.2, enb_high)
rect("Metal2", enb_x, link_y - 0.2, gate_n2[0], link_y + 0.2)
stack(gate_n2[0], link_y, 0, 1)
label("ENB", "Metal2", enb_x, -0.3)

# join ENI, the second inverter's drains, and take it to the bottom edge
eni_x = centre(p2, SECOND_X, 3)
eni_low, eni_high = NMOS_Y + n2.height / 2, PMOS_Y + p2.height / 2
stack(centre(n2, SECOND_X, 1), eni_low, 0, 1)
for strip in range(1, len(p2.strips), 2):
    stack(centre(p2, SECOND_X, strip), eni_high, 0, 1)
rect("Metal2", centre(p2, SECOND_X, 1) - 0.2, eni_high - 0.2, eni_x + 0.2, eni_high + 0.2)
rect("Metal2", centre(n2, SECOND_X, 1) - 0.2, eni_low - 0.2, eni_x + 0.2, eni_low + 0.2)
rect("Metal2", eni_x - 0.2, -0.5, eni_x + 0.2, eni_high)
label("ENI", "Metal2", eni_x, -0.3)

# draw the rails over their taps, with a supply pad at each end
for (bottom, top_edge), net in ((VSS_RAIL, "VSS"), (VDD_RAIL, "VDD")):
    middle = (bottom + top_edge) / 2
    rect("Metal1", 0.5, bottom, WIDTH - 0.5, top_edge)
    rect("Activ", 0.7, middle - 0.3, WIDTH - 0.7, middle + 0.3)
    canvas.cuts("Cont", 0.8, middle - 0.08, WIDTH - 0.8, middle + 0.08, 0.16, 0.2)
    for x in (0.5 + PAD / 2, WIDTH - 0.5 - PAD / 2):
        canvas.pad(x, middle, PAD, 0, 5)
    label(net, "Metal1", 1.0, middle)
vss_middle = sum(VSS_RAIL) / 2
rect("pSD", 0.6, vss_middle - 0.4, WIDTH - 0.6, vss_middle + 0.4)
rect("NWell", FIRST_X - 0.6, PMOS_Y - 0.45, SECOND_X + p2.width + 0.6, VDD_RAIL[1] + 0.4)
rect("NWell", 0.3, VDD_RAIL[0] - 0.4, WIDTH - 0.3, VDD_RAIL[1] + 0.4)

canvas.write(OUTPUT)
