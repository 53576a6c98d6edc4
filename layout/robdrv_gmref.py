# robdrv g_m reference layout

import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import CONT, CONT_SPACE, TM1_WIDTH, Canvas, Device, stop

OUTPUT = "build/layout/robdrv_gmref.gds"

# Sizes, equal to the reference's schematic
UNIT = {"w": 16.0, "l": 2.0, "ng": 2}  # M1, M3, M4, M6, and an eighth of M2 and M5
SWITCH = {"w": 10.0, "l": 0.13, "ng": 1}
SWITCH5 = {"w": 100.0, "l": 0.13, "ng": 10}  # the ten copies under M5 in one diffusion
R_SU = {"w": 0.5, "l": 170.0, "b": 0}
R_S = {"w": 1.0, "l": 42.0, "b": 0}
R_BENT = {"w": 0.5, "l": 48.0, "b": 5}  # R_SN1, R_SN2 and R_SF
CAP_VBP, CAP_LOAD = 52.0, 45.0

# Floorplan (um)
# It is drawn with the reference on the left and mirrored at the end, so that
# VBPL, VBNL and VBP leave the bottom edge in the same order as the core's.
WIDTH = 184.0
VSS_Y, VDD_Y, RAIL, PAD = 4.0, 34.0, 2.0, 4.0  # rail centres, rail height, supply pads
Y_N = 10.0  # bottom of every NMOS
Y_P = 21.85  # bottom of the matched PMOS row
Y_PU = 21.5  # bottom of the 10 um PMOS switches beside it
P_TOP = 32.05  # top of the other PMOS
UNIT_GAP = 0.6  # between NMOS units, each in its own diffusion
X_N, X_P = 8.0, 49.42  # the PMOS row sits centred over M1
X_SN, X_PDVBP = 80.0, 105.0
ENI_DROP = 116.5
STUB, TAP_Y, CAP_Y = 2.0, 1.3, 2.9
TRACKS = {"S5": (6.2, 1.2), "SRC": (7.8, 1.2)}  # NMOS sources under the row, M1 on S5 with M5
LEVELS = {"ENB": 14.7, "SU": 15.55, "VBNL": 16.4, "SFS": 17.25, "VN": 18.35, "VPG": 19.2,
          "VBP": 20.05, "ENI": 20.9, "ST": 21.7, "DN": 22.5, "DPL": 23.3, "VBPL": 24.1}
VPG_P = 21.5  # gate track of the PMOS row
DRAIN_PAD = 20.8  # PMOS drains that leave the row on Metal3
ENB_M4, SU_M4 = 21.15, 22.1  # long runs on Metal4
PORTS = {"VBP": 20.0, "ENI": 121.5, "VBNL": 129.3, "VBPL": 140.0, "ENB": 146.0}
RISERS = {"DN": 133.0, "SFS": 136.0}
ROW1, ROW2 = 36.3, 41.5  # bottoms of the two resistor rows above VDD
X_RSN, X_RS = 126.0, 118.0  # heads of R_SN1 and R_S on the right, the others on the left at X_RSN + 2

canvas = Canvas("robdrv_gmref")
rect, label, cuts, vias, stack, pad = canvas.rect, canvas.label, canvas.cuts, canvas.vias, canvas.stack, canvas.pad
variants, devices = {}, {}
taps = {net: [] for net in list(LEVELS) + list(TRACKS)}


def variant(name, params):
    key = (name, tuple(sorted(params.items())))
    if key not in variants:
        variants[key] = canvas.pcell(name, **params)
    return variants[key]


def device(name, params):
    cell = variant(name, params)
    if cell.cell_index() not in devices:
        devices[cell.cell_index()] = Device(canvas, cell)
    return devices[cell.cell_index()]


class Mos:
    """A MOS PCell placed with its active's lower left corner at (x, y)."""

    def __init__(self, name, x, y, params):
        self.device = device(name, params)
        canvas.place(variant(name, params), x, y)
        self.x, self.bottom, self.top = x, y, y + self.device.height
        self.pmos = name == "pmos"

    def strip(self, i):
        x1, x2 = self.device.strips[i]
        return self.x + x1, self.x + x2

    def column(self, i):
        return sum(self.strip(i)) / 2

    def gate(self, i=0):
        return self.x + sum(self.device.gates[i]) / 2


def wire(metal, x1, y1, x2, y2, width):
    half = width / 2
    rect(metal, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def reach(mos, i, y):
    """Extend a source or drain strip from the nearer edge of the active to y."""
    x1, x2 = mos.strip(i)
    rect("Metal1", x1, mos.top if y > mos.top else mos.bottom, x2, y)


def to_rail(mos, i):
    """Run a source strip to VSS below an NMOS or VDD above a PMOS."""
    if mos.pmos:
        reach(mos, i, VDD_Y - RAIL / 2)
    else:
        reach(mos, i, VSS_Y + RAIL / 2)


def contacts(mos, side, xs):
    """Poly bar across the fingers above (side 1) or below (-1) the active, contacted at each x."""
    edge = mos.top if side > 0 else mos.bottom
    ends = [mos.x + end for gate in mos.device.gates for end in gate]
    rect("GatPoly", min(ends + [x - 0.15 for x in xs]), edge + side * 0.10, max(ends + [x + 0.15 for x in xs]), edge + side * 0.50)
    y = edge + side * 0.35
    for x in xs:
        rect("Cont", x - CONT / 2, y - CONT / 2, x + CONT / 2, y + CONT / 2)
        rect("Metal1", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    return y


def level_y(net):
    return LEVELS[net] if net in LEVELS else TRACKS[net][0]


def land(net, x, y_from):
    """Run Metal1 from a gate pad to the net's level and drop a via there."""
    wire("Metal1", x, y_from, x, level_y(net), 0.2)
    stack(x, level_y(net), 0, 1)
    taps[net].append(x)


def land_strip(net, mos, i):
    reach(mos, i, level_y(net))
    stack(mos.column(i), level_y(net), 0, 1)
    taps[net].append(mos.column(i))


def riser(x, y1, y2):
    wire("Metal3", x, y1, x, y2, 0.4)


def to_level(net, x):
    stack(x, level_y(net), 1, 2)
    taps[net].append(x)


def heads(cell, x, y, rotation):
    """Centres of a resistor's two heads once placed, lower first."""
    move = pya.DTrans(rotation, False, x, y)
    return sorted(((move * pya.DBox(*box)).center() for box in canvas.boxes(cell, "Metal1")), key=lambda p: (p.y, p.x))


print("layout: robdrv_gmref")

# draw the 1:8 pair and M5 as 17 units in one row, each in its own diffusion, M1 in the centre
kinds = ["dummy"] + ["m5", "m2"] * 4 + ["m1"] + ["m2", "m5"] * 4 + ["dummy"]
source_of = {"m1": "S5", "m2": "SRC", "m5": "S5"}
drain_of = {"m1": "VN", "m2": "VPG", "m5": "VBP"}
pitch = device("nmos", UNIT).width + UNIT_GAP
for i, kind in enumerate(kinds):
    unit = Mos("nmos", X_N + i * pitch, Y_N, UNIT)
    gate_y = contacts(unit, 1, [unit.gate(0), unit.gate(1)])
    if kind == "dummy":
        # tie gate, drain and sources to VSS
        for strip in range(3):
            to_rail(unit, strip)
            reach(unit, strip, gate_y)
        rect("Metal1", unit.strip(0)[0], gate_y - 0.15, unit.strip(2)[1], gate_y + 0.15)
        continue
    for strip in (0, 2):
        land_strip(source_of[kind], unit, strip)
    land_strip(drain_of[kind], unit, 1)
    for x in (unit.gate(0), unit.gate(1)):
        stack(x, gate_y, 0, 1)
        taps["VN"].append(x)
if abs(gate_y - LEVELS["VN"]) > 1e-6:
    stop("the VN level must run through the NMOS gate pads")

# draw the PMOS mirror and M6 in one diffusion with shared sources, gates below
p_kinds = ["dummy", "m3", "m4", "m6", "dummy"]
p_pitch = device("pmos", UNIT).pitch
p_units = {}
for j, kind in enumerate(p_kinds):
    unit = Mos("pmos", X_P + j * p_pitch, Y_P, UNIT)
    p_units[kind] = unit
    for strip in (0, 2):
        to_rail(unit, strip)
    gate_y = contacts(unit, -1, [unit.gate(0), unit.gate(1)])
    if kind == "dummy":
        # tie gate and drain to VDD
        to_rail(unit, 1)
        for strip in range(3):
            reach(unit, strip, gate_y)
        rect("Metal1", unit.strip(0)[0], gate_y - 0.15, unit.strip(2)[1], gate_y + 0.15)
        continue
    for x in (unit.gate(0), unit.gate(1)):
        stack(x, gate_y, 0, 1)
    if kind == "m3":
        reach(unit, 1, gate_y)
        stack(unit.column(1), gate_y, 0, 1)
        vpg_left = unit.gate(0)
    else:
        reach(unit, 1, DRAIN_PAD)
        stack(unit.column(1), DRAIN_PAD, 0, 2)
vpg_right = p_units["m6"].gate(1)
wire("Metal2", vpg_left, VPG_P, vpg_right, VPG_P, 0.5)

# join the PMOS gate track to VPG, M4's drain to VN, and take SU from M6 over Metal4
stack(vpg_left, VPG_P, 1, 2)
riser(vpg_left, VPG_P, LEVELS["VPG"])
to_level("VPG", vpg_left)
m4 = p_units["m4"].column(1)
riser(m4, DRAIN_PAD, LEVELS["VN"])
to_level("VN", m4)
m6 = p_units["m6"].column(1)
riser(m6, DRAIN_PAD, SU_M4)
stack(m6, SU_M4, 2, 3)

# place the PMOS switches on ENB and ENI beside the PMOS row
sn = Mos("pmos", X_SN, Y_PU, SWITCH)
to_rail(sn, 0)
reach(sn, 1, P_TOP + 0.05)
stack(sn.column(1), P_TOP + 0.05, 0, 2)
sn_gate = contacts(sn, -1, [sn.gate()])
stack(sn.gate(), sn_gate, 0, 3)
wire("Metal4", sn.gate(), ENB_M4, PORTS["ENB"], ENB_M4, 0.4)
if abs(sn_gate - ENB_M4) > 1e-6:
    stop("the ENB run on Metal4 must meet the gate pad of xsn")

pdvbp = Mos("pmos", X_PDVBP, Y_PU, SWITCH)
to_rail(pdvbp, 0)
land_strip("VBP", pdvbp, 1)
eni_y = contacts(pdvbp, 1, [pdvbp.column(1)])
stack(pdvbp.column(1), eni_y, 0, 1)
wire("Metal2", pdvbp.column(1), eni_y, ENI_DROP, eni_y, 0.5)
stack(ENI_DROP, eni_y, 1, 2)
riser(ENI_DROP, eni_y, LEVELS["ENI"])
to_level("ENI", ENI_DROP)

# place the source switches, the start-up and the load bias NMOS above VSS
sw1 = Mos("nmos", 117.5, Y_N, SWITCH)
sw5 = Mos("nmos", 119.5, Y_N, SWITCH5)
sw2 = Mos("nmos", 126.0, Y_N, SWITCH)
for switch in (sw1, sw5, sw2):
    y = contacts(switch, 1, [switch.gate(len(switch.device.gates) // 2)])
    land("ENI", switch.gate(len(switch.device.gates) // 2), y)
to_rail(sw1, 0)
land_strip("S5", sw1, 1)
for strip in range(0, 11, 2):
    to_rail(sw5, strip)
for strip in range(1, 11, 2):
    land_strip("S5", sw5, strip)
to_rail(sw2, 0)
reach(sw2, 1, TRACKS["SRC"][0])
stack(sw2.column(1), TRACKS["SRC"][0], 0, 1)

# start-up: xmsten, xmst and xminv
msten = Mos("nmos", 129.0, Y_N, {"w": 2.0, "l": 0.13, "ng": 1})
mst = Mos("nmos", 130.6, Y_N, {"w": 1.0, "l": 1.0, "ng": 1})
minv = Mos("nmos", 134.0, Y_N, {"w": 2.0, "l": 1.0, "ng": 1})
to_rail(msten, 0)
land("ENI", msten.gate(), contacts(msten, 1, [msten.gate()]))
bridge = Y_N - 0.6
reach(msten, 1, bridge)
reach(mst, 0, bridge)
rect("Metal1", msten.strip(1)[0], bridge - 0.15, mst.strip(0)[1], bridge + 0.15)
land("ST", mst.gate(), contacts(mst, 1, [mst.gate()]))
land_strip("VPG", mst, 1)
to_rail(minv, 0)
land("SU", minv.gate(), contacts(minv, 1, [minv.gate()]))
land_strip("ST", minv, 1)

# power-down of VN and VBNL
pdvn = Mos("nmos", 137.5, Y_N, {"w": 1.0, "l": 0.13, "ng": 1})
pdvbnl = Mos("nmos", 140.0, Y_N, {"w": 1.0, "l": 0.5, "ng": 1})
to_rail(pdvn, 0)
land("ENB", pdvn.column(0), contacts(pdvn, 1, [pdvn.column(0)]))
land_strip("VN", pdvn, 1)
to_rail(pdvbnl, 0)
land("ENB", pdvbnl.gate() - 0.03, contacts(pdvbnl, 1, [pdvbnl.gate() - 0.03]))
land_strip("VBNL", pdvbnl, 1)

# load bias NMOS: xdn, xmfp, the follower xsf and its switch xssf
dn = Mos("nmos", 142.5, Y_N, {"w": 2.5, "l": 0.2, "ng": 1})
mfp = Mos("nmos", 145.0, Y_N, {"w": 2.5, "l": 0.2, "ng": 1})
sf = Mos("nmos", 147.5, Y_N, {"w": 1.0, "l": 0.13, "ng": 1})
ssf = Mos("nmos", 150.0, Y_N, {"w": 5.0, "l": 0.13, "ng": 1})
for mos, drain in ((dn, "DN"), (mfp, "DPL")):
    to_rail(mos, 0)
    land("VBNL", mos.column(0), contacts(mos, 1, [mos.column(0)]))
    land_strip(drain, mos, 1)
land("DPL", sf.column(0), contacts(sf, 1, [sf.column(0)]))
sf_source = Y_N - 1.0
reach(sf, 0, sf_source)
stack(sf.column(0), sf_source, 0, 1)
wire("Metal2", PORTS["VBPL"], sf_source, sf.column(0), sf_source, 0.5)
stack(PORTS["VBPL"], sf_source, 1, 2)
sf_drain = LEVELS["VBPL"] + 0.9
reach(sf, 1, sf_drain)
stack(sf.column(1), sf_drain, 0, 2)
riser(sf.column(1), sf_drain, VDD_Y)
stack(sf.column(1), VDD_Y, 1, 2)
to_rail(ssf, 0)
land("ENI", ssf.column(0), contacts(ssf, 1, [ssf.column(0)]))
land_strip("SFS", ssf, 1)

# place the PMOS below VDD on the right: xpdvpg, xmpu, xpd, xmfn, xdp, xpdvbpl
pdvpg = Mos("pmos", 153.0, P_TOP - 1.0, {"w": 1.0, "l": 0.13, "ng": 1})
mpu = Mos("pmos", 155.0, P_TOP - 0.5, {"w": 0.5, "l": 10.0, "ng": 1})
pd = Mos("pmos", 167.5, P_TOP - 5.5, {"w": 11.0, "l": 0.2, "ng": 2})
mfn = Mos("pmos", 170.0, P_TOP - 5.5, {"w": 33.0, "l": 0.2, "ng": 6})
dp = Mos("pmos", 175.0, P_TOP - 5.5, {"w": 5.5, "l": 0.2, "ng": 1})
pdvbpl = Mos("pmos", 177.0, P_TOP - 1.0, {"w": 1.0, "l": 0.5, "ng": 1})
for mos in (pdvpg, mpu, pd, mfn, dp, pdvbpl):
    for strip in range(0, len(mos.device.strips), 2):
        to_rail(mos, strip)
land("ENI", pdvpg.column(0), contacts(pdvpg, -1, [pdvpg.column(0)]))
land_strip("VPG", pdvpg, 1)
mpu_gate = contacts(mpu, -1, [mpu.gate()])
stack(mpu.gate(), mpu_gate, 0, 2)
riser(mpu.gate(), mpu_gate, VSS_Y)
stack(mpu.gate(), VSS_Y, 1, 2)
land_strip("ST", mpu, 1)

# the VBP diode and the feed of the VBNL diode share one gate line on Metal2
gate_line = contacts(pd, -1, [pd.column(0), pd.column(2)])
contacts(mfn, -1, [mfn.column(strip) for strip in range(0, 7, 2)])
rect("Metal1", pd.column(0) - 0.15, gate_line - 0.15, pd.column(2) + 0.15, gate_line + 0.15)
for x in [pd.column(0), pd.column(2)] + [mfn.column(strip) for strip in range(0, 7, 2)]:
    stack(x, gate_line, 0, 1)
wire("Metal2", pd.column(0), gate_line, mfn.column(6), gate_line, 0.4)
land_strip("VBP", pd, 1)
for strip in (1, 3, 5):
    land_strip("DN", mfn, strip)
land("VBPL", dp.column(0), contacts(dp, -1, [dp.column(0)]))
land_strip("DPL", dp, 1)
land("ENI", pdvbpl.gate() - 0.03, contacts(pdvbpl, -1, [pdvbpl.gate() - 0.03]))
land_strip("VBPL", pdvbpl, 1)

# place the resistors: R_SU under VSS, the dividers, R_SF and R_S above VDD
r_su = variant("rppd", R_SU)
su_x = WIDTH / 2 + R_SU["l"] / 2
canvas.place(r_su, su_x, 0.9, 1)
su_vss, su_head = sorted(heads(r_su, su_x, 0.9, 1), key=lambda p: p.x)
rect("Metal1", su_vss.x - 0.15, su_vss.y, su_vss.x + 0.15, VSS_Y - RAIL / 2)
stack(su_head.x, su_head.y, 0, 2)
riser(su_head.x, su_head.y, SU_M4)
to_level("SU", su_head.x)
stack(su_head.x, SU_M4, 2, 3)
wire("Metal4", m6, SU_M4, su_head.x, SU_M4, 0.4)

bent = variant("rppd", R_BENT)
rsn1_vbnl, rsn1_vddn = heads(bent, X_RSN, ROW1, 1)
rsn2_vbnl, rsn2_dn = heads(bent, X_RSN + 2.0, ROW1 + 3.9, 3)
rsf_sfs, rsf_vbpl = heads(bent, X_RSN + 2.0, ROW2 + 3.9, 3)
canvas.place(bent, X_RSN, ROW1, 1)
canvas.place(bent, X_RSN + 2.0, ROW1 + 3.9, 3)
canvas.place(bent, X_RSN + 2.0, ROW2 + 3.9, 3)
r_s = variant("rppd", R_S)
rs_src, rs_s2 = sorted(heads(r_s, X_RS, ROW2, 1), key=lambda p: p.x)
canvas.place(r_s, X_RS, ROW2, 1)

# join the dividers at VBNL and bring every net up to its head
rect("Metal1", rsn1_vbnl.x, rsn1_vbnl.y - 0.23, rsn2_vbnl.x, rsn1_vbnl.y + 0.23)
vbnl_x = (rsn1_vbnl.x + rsn2_vbnl.x) / 2
for head, net_x, start in ((rsn1_vbnl, PORTS["VBNL"], None), (rsn1_vddn, sn.column(1), P_TOP + 0.05),
                           (rsn2_dn, RISERS["DN"], "DN"), (rsf_sfs, RISERS["SFS"], "SFS"),
                           (rsf_vbpl, PORTS["VBPL"], None)):
    x = vbnl_x if head is rsn1_vbnl else head.x
    stack(x, head.y, 0, 1)
    wire("Metal2", x, head.y, net_x, head.y, 0.4)
    stack(net_x, head.y, 1, 2)
    if isinstance(start, str):
        to_level(start, net_x)
        riser(net_x, LEVELS[start], head.y)
    elif start is not None:
        riser(net_x, start, head.y)

# join R_S's heads to SRC and to its switch through wide risers and two cuts a level
# Every ohm in series with R_S's 10.9 kohm moves the reference by 0.01%, and single
# cuts and 0.4 um risers added about 95 ohm.
for head, net_x in ((rs_src, rs_src.x), (rs_s2, sw2.column(1))):
    for dy in (-0.205, 0.205):
        stack(head.x, head.y + dy, 0, 1)
    rect("Metal2", min(head.x, net_x) - 0.5, head.y - 0.5, max(head.x, net_x) + 0.5, head.y + 0.5)
    for y in (head.y, TRACKS["SRC"][0]):
        rect("Metal2", net_x - 0.5, y - 0.5, net_x + 0.5, y + 0.5)
        rect("Metal3", net_x - 0.5, y - 0.5, net_x + 0.5, y + 0.5)
        vias("Via2", net_x - 0.5, y - 0.5, net_x + 0.5, y + 0.5)
    wire("Metal3", net_x, TRACKS["SRC"][0], net_x, head.y, 1.0)

# bring the ports down to the bottom edge on Metal2, with the top plates' stacks on VBP, VBNL and VBPL
port_top = {"VBP": LEVELS["VBP"], "ENI": LEVELS["ENI"], "VBNL": rsn1_vbnl.y, "VBPL": rsf_vbpl.y, "ENB": ENB_M4}
for name, x in PORTS.items():
    rect("Metal2", x - 0.3, 0, x + 0.3, STUB)
    stack(x, TAP_Y, 1, 5 if name.startswith("VB") else 2)
    riser(x, TAP_Y, port_top[name])
    to_level(name, x)
    label(name, "Metal2", x, 0.25)
stack(PORTS["ENB"], ENB_M4, 2, 3)

# draw the levels and the source tracks through every tap
for net, xs in taps.items():
    y, width = (LEVELS[net], 0.5) if net in LEVELS else TRACKS[net]
    wire("Metal2", min(xs), y, max(xs), y, width)

# double S5 in Metal3 and Metal4 between the VBP and ENI risers
# M5's 80 uA runs along the row to the switches at its end, and a drop there
# lowers M5's gate drive against M1's.
s5_y, s5_width = TRACKS["S5"]
s5_left, s5_right = PORTS["VBP"] + 0.6, PORTS["ENI"] - 0.6
for metal in ("Metal3", "Metal4"):
    rect(metal, s5_left, s5_y - s5_width / 2, s5_right, s5_y + s5_width / 2)
vias("Via2", s5_left, s5_y - 0.3, s5_right, s5_y + 0.3)
vias("Via3", s5_left, s5_y - 0.3, s5_right, s5_y + 0.3)
print(f"layout: {len(kinds)} NMOS units, {len(p_kinds)} PMOS units, {sum(map(len, taps.values()))} taps on {len(taps)} nets")

# draw the rails over their substrate and well taps, with a supply pad at each end
for y, name in ((VSS_Y, "VSS"), (VDD_Y, "VDD")):
    rect("Metal1", 0, y - RAIL / 2, WIDTH, y + RAIL / 2)
    rect("Metal2", 0, y - RAIL / 2, WIDTH, y + RAIL / 2)
    vias("Via1", PAD + 0.6, y - 0.56, WIDTH - PAD - 0.6, y + 0.56)
    rect("Activ", 0.5, y - 0.3, WIDTH - 0.5, y + 0.3)
    cuts("Cont", 0.6, y - 0.08, WIDTH - 0.6, y + 0.08, CONT, CONT_SPACE + 0.02)
    for x in (PAD / 2, WIDTH - PAD / 2):
        pad(x, y, PAD, 0, 5)
    label(name, "Metal1", PAD + 1.0, y)
rect("pSD", 0.4, VSS_Y - 0.4, WIDTH - 0.4, VSS_Y + 0.4)
rect("NWell", 0.2, VDD_Y - 1.4, WIDTH - 0.2, VDD_Y + 1.3)
rect("NWell", X_N - 1.5, Y_PU - 0.4, ENI_DROP, VDD_Y)
rect("NWell", ENI_DROP, P_TOP - 6.15, WIDTH - 0.2, VDD_Y)

# place the capacitors over the block, VBP's on the left, and join their plates
plates = (("xcvbp", CAP_VBP, 6.2, "VBP", VDD_Y, (15.0, 30.0, 45.0)),
          ("xcvbnl", CAP_LOAD, 86.0, "VBNL", VSS_Y, (95.0, 105.0, 115.0)),
          ("xcvbpl", CAP_LOAD, 132.8, "VBPL", VDD_Y, (155.0, 165.0, 172.0)))
for _, size, x, net, rail_y, feeds in plates:
    canvas.place(variant("cmim", {"w": size, "l": size}), x, CAP_Y)
    port_x = PORTS[net]
    rect("TopMetal1", port_x - TM1_WIDTH / 2, TAP_Y, port_x + TM1_WIDTH / 2, CAP_Y + 2.0)
    for feed in feeds:
        stack(feed, rail_y, 1, 4)

# mirror, so that the ports leave in the core's order, and write
canvas.top.transform(pya.Trans(pya.Trans.M90))
canvas.write(OUTPUT)
