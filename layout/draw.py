# robdrv layout drawing helpers

import os
import sys

import pya

# Kit rules used by every block (um)
GRID = 0.005
CONT, CONT_SPACE, CONT_ENCLOSURE = 0.16, 0.18, 0.07
VIA, VIA_SPACE, VIA_ENCLOSURE = 0.19, 0.22, 0.05
TOPVIA, M5_TOPVIA_ENCLOSURE = 0.42, 0.1
TM1_WIDTH, TM1_SPACE = 1.64, 1.64
TOPVIA2, TV2_ENCLOSURE, TM2_WIDTH = 0.9, 0.5, 2.0
WIDE_SPACE = 0.6  # Metal5 beside a plate, and TopMetal1 to another MIM

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "Metal1": (8, 0), "Metal2": (10, 0),
    "pSD": (14, 0), "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0),
    "MIM": (36, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0),
    "prBoundary": (189, 4),
}


def stop(message):
    print(f"layout: {message}", file=sys.stderr)
    sys.exit(1)


def snap(value):
    return round(value / GRID) * GRID


class Canvas:
    """One layout with one top cell, drawn in um."""

    def __init__(self, name):
        self.layout = pya.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.name = name

    def layer(self, name):
        return self.layout.layer(*LAYERS[name])

    def rect(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((snap(x1), snap(x2)))
        y1, y2 = sorted((snap(y1), snap(y2)))
        self.top.shapes(self.layer(layer)).insert(pya.DBox(x1, y1, x2, y2))

    def label(self, text, metal, x, y):
        self.top.shapes(self.layout.layer(LAYERS[metal][0], 25)).insert(pya.DText(text, pya.DTrans(snap(x), snap(y))))

    def cuts(self, layer, x1, y1, x2, y2, size, space):
        """As many square cuts as fit in a box, centred."""
        columns = max(1, int((x2 - x1 + space) // (size + space) + 1e-6))
        rows = max(1, int((y2 - y1 + space) // (size + space) + 1e-6))
        left = (x1 + x2) / 2 - (columns * size + (columns - 1) * space) / 2
        bottom = (y1 + y2) / 2 - (rows * size + (rows - 1) * space) / 2
        for column in range(columns):
            for row in range(rows):
                x = snap(left + column * (size + space))
                y = snap(bottom + row * (size + space))
                self.rect(layer, x, y, x + size, y + size)

    def vias(self, layer, x1, y1, x2, y2):
        """Via1 to Via4 cuts in a box that both metals cover."""
        e = VIA_ENCLOSURE
        self.cuts(layer, x1 + e, y1 + e, x2 - e, y2 - e, VIA, VIA_SPACE)

    def stack(self, x, y, low, high):
        """One via at each level from METALS[low] up to METALS[high] (TopMetal1 at most), on pads."""
        for level in range(low, high + 1):
            metal, half = METALS[level], 0.2
            if metal == "Metal1":
                half = 0.15
            elif metal == "Metal5" and level < high:
                half = TOPVIA / 2 + M5_TOPVIA_ENCLOSURE
            elif metal == "TopMetal1":
                half = TM1_WIDTH / 2
            self.rect(metal, x - half, y - half, x + half, y + half)
        for level in range(low, high):
            size = TOPVIA if VIAS[level] == "TopVia1" else VIA
            self.rect(VIAS[level], x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def pad(self, x, y, size, low, high):
        """Square pads of one size from METALS[low] up to METALS[high], joined by full via arrays.

        A supply or bias stack carries milliamps, so it takes every cut that fits, at the array
        spacings (V1.b1 to V4.b1, TV1.b, TV2.b) and the top vias' enclosures (TV1.d, TV2.c).
        """
        half = size / 2
        for level in range(low, high + 1):
            self.rect(METALS[level], x - half, y - half, x + half, y + half)
        for level in range(low, high):
            via = VIAS[level]
            cut, space, enclosure = {"TopVia1": (TOPVIA, 0.42, 0.42), "TopVia2": (TOPVIA2, 1.06, TV2_ENCLOSURE)}.get(via, (VIA, 0.29, 0.1))
            self.cuts(via, x - half + enclosure, y - half + enclosure, x + half - enclosure, y + half - enclosure, cut, space)

    def top_via2(self, x, y):
        """TopVia2 with its TopMetal1 and TopMetal2 pads."""
        half = TOPVIA2 / 2 + TV2_ENCLOSURE
        self.rect("TopMetal1", x - half, y - half, x + half, y + half)
        self.rect("TopVia2", x - TOPVIA2 / 2, y - TOPVIA2 / 2, x + TOPVIA2 / 2, y + TOPVIA2 / 2)
        self.rect("TopMetal2", x - TM2_WIDTH / 2, y - TM2_WIDTH / 2, x + TM2_WIDTH / 2, y + TM2_WIDTH / 2)

    def gate_bar(self, device, x, y, above):
        """Poly bar joining a MOS PCell's fingers beyond its active, with contacts under a Metal1 strip.

        The device's lower left corner is at (x, y). Returns the bar's centre.
        """
        bar = 2 * CONT_ENCLOSURE + CONT
        x1, x2 = x + device.gates[0][0], x + device.gates[-1][1]
        if x2 - x1 < bar:
            middle = (x1 + x2) / 2
            x1, x2 = middle - bar / 2, middle + bar / 2
        if above:
            centre = y + device.height + device.endcap + 0.05 + bar / 2
            self.rect("GatPoly", x1, centre - bar / 2 - 0.05, x2, centre + bar / 2)
            self.rect("Metal1", x1 - 0.05, centre - bar / 2 - 0.02, x2 + 0.05, centre + bar / 2 + 0.04)
        else:
            centre = y - device.endcap - 0.05 - bar / 2
            self.rect("GatPoly", x1, centre - bar / 2, x2, centre + bar / 2 + 0.05)
            self.rect("Metal1", x1 - 0.05, centre - bar / 2 - 0.04, x2 + 0.05, centre + bar / 2 + 0.02)
        self.cuts("Cont", x1 + CONT_ENCLOSURE, centre - CONT / 2, x2 - CONT_ENCLOSURE, centre + CONT / 2, CONT, CONT_SPACE)
        return (x1 + x2) / 2, centre

    def plate_bridges(self, x, y, slot, width, right, up, metals=("Metal5", "TopMetal1")):
        """Metal5 and TopMetal1 joints from the capacitor slot at (x, y) to the slot on the right or above."""
        half = width / 2
        for metal, reach in (("Metal5", 0.8), ("TopMetal1", 1.58)):
            if metal not in metals:
                continue
            if right:
                self.rect(metal, x + slot - reach, y + slot / 2 - half, x + slot + reach, y + slot / 2 + half)
            if up:
                self.rect(metal, x + slot / 2 - half, y + slot - reach, x + slot / 2 + half, y + slot + reach)

    def pcell(self, name, **params):
        values = {key: f"{value:g}u" if key in ("w", "l") else str(value) for key, value in params.items()}
        cell = self.layout.create_cell(name, "SG13_dev", values)
        if cell is None:
            stop(f"PCell {name} not found; set KLAYOUT_PATH to the kit's klayout folder")
        return cell

    def place(self, cell, x, y, rotation=0, mirror=False):
        self.top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(rotation, mirror, snap(x), snap(y))))

    def boxes(self, cell, layer):
        region = pya.Region(cell.begin_shapes_rec(self.layer(layer))).merged()
        dbu = self.layout.dbu
        return sorted((p.bbox().left * dbu, p.bbox().bottom * dbu, p.bbox().right * dbu, p.bbox().top * dbu) for p in region.each())

    def write(self, output):
        """Move the origin to the lower left corner and write the GDS."""
        box = self.top.bbox()
        self.top.transform(pya.Trans(-box.left, -box.bottom))
        os.makedirs(os.path.dirname(output), exist_ok=True)
        self.layout.write(output)
        size = self.top.dbbox()
        print(f"layout: wrote {output}, {size.width():.1f} x {size.height():.1f} um")


class Device:
    """Where a MOS PCell puts its source and drain metal, its fingers and its active."""

    def __init__(self, canvas, cell):
        self.cell = cell
        self.strips = [(x1, x2) for x1, _, x2, _ in canvas.boxes(cell, "Metal1")]
        poly = canvas.boxes(cell, "GatPoly")
        self.gates = [(x1, x2) for x1, _, x2, _ in poly]
        self.endcap = -poly[0][1]
        _, _, self.width, self.height = canvas.boxes(cell, "Activ")[-1]
        self.pitch = self.strips[-1][0] - self.strips[0][0]


class UnitRows:
    """One NMOS row and one PMOS row of two-finger units, the rails outside them and the output strip between.

    Every unit is drawn with its sources on the rails and a contacted poly bar across
    each row's gates. A dummy has its gate and drain tied to its source rail.
    """

    BAR = 2 * CONT_ENCLOSURE + CONT

    def __init__(self, canvas, nmos, pmos, kinds, x0, out_gap, out_width, pmos_gap, rail_gap, rail):
        if nmos.strips != pmos.strips or nmos.gates != pmos.gates:
            stop("the NMOS and PMOS units need the same columns to share one row plan")
        self.canvas, self.nmos, self.pmos, self.kinds = canvas, nmos, pmos, kinds
        self.pitch = nmos.pitch
        self.x0 = x0
        self.x_end = x0 + (len(kinds) - 1) * self.pitch + nmos.width
        self.unit_x = [x0 + i * self.pitch for i in range(len(kinds))]

        # stack the heights: NMOS active from 0, the output strip, PMOS active, gate wires and rails outside
        self.wn, self.wp = nmos.height, pmos.height
        self.gate_n = -nmos.endcap - 0.05 - self.BAR / 2
        self.out_bottom = self.wn + out_gap
        self.out_top = self.out_bottom + out_width
        self.out_y = (self.out_bottom + self.out_top) / 2
        self.yp = self.out_top + pmos_gap
        self.yt = self.yp + self.wp
        self.gate_p = self.yt + pmos.endcap + 0.05 + self.BAR / 2
        self.vss_top = -rail_gap
        self.vss_bottom = self.vss_top - rail
        self.vdd_bottom = self.yt + rail_gap
        self.vdd_top = self.vdd_bottom + rail

    @staticmethod
    def devices(canvas, nmos, pmos):
        """The unit's NMOS and PMOS PCells, each drawn with two fingers, one drain between two sources."""
        if nmos["ng"] != 2 or pmos["ng"] != 2:
            stop("the unit is drawn with two fingers, one drain between two sources")
        return Device(canvas, canvas.pcell("nmos", **nmos)), Device(canvas, canvas.pcell("pmos", **pmos))

    def drain(self, i):
        x1, x2 = self.nmos.strips[1]
        return self.unit_x[i] + (x1 + x2) / 2

    def gate_bar(self, i, y, toward):
        """Poly bar across a unit's two fingers, its contacts and Metal1 pad; toward is +1 where the active is above."""
        rect, bar = self.canvas.rect, self.BAR
        x1 = self.unit_x[i] + self.nmos.gates[0][0]
        x2 = self.unit_x[i] + self.nmos.gates[-1][1]
        rect("GatPoly", x1, y - toward * bar / 2, x2, y + toward * (bar / 2 + 0.05))
        count = int((x2 - x1 - 2 * CONT_ENCLOSURE + CONT_SPACE) // (CONT + CONT_SPACE))
        span = count * CONT + (count - 1) * CONT_SPACE
        start = (x1 + x2) / 2 - span / 2
        for n in range(count):
            cx = start + n * (CONT + CONT_SPACE)
            rect("Cont", cx, y - CONT / 2, cx + CONT, y + CONT / 2)
        rect("Metal1", start - 0.05, y - toward * (bar / 2 + 0.04), start + span + 0.05, y + toward * (bar / 2 + 0.02))

    def draw(self, to_output, gate_vias):
        """Draw every unit; the kinds in to_output join the output strip and those in gate_vias get gate vias."""
        rect, nmos = self.canvas.rect, self.nmos
        for i, kind in enumerate(self.kinds):
            x = self.unit_x[i]
            self.canvas.place(nmos.cell, x, 0)
            self.canvas.place(self.pmos.cell, x, self.yp)
            d1, d2 = x + nmos.strips[1][0], x + nmos.strips[1][1]

            # sources to the rails
            for s1, s2 in (nmos.strips[0], nmos.strips[2]):
                rect("Metal1", x + s1, self.vss_top, x + s2, 0)
                rect("Metal1", x + s1, self.yt, x + s2, self.vdd_bottom)

            # gates
            self.gate_bar(i, self.gate_n, 1)
            self.gate_bar(i, self.gate_p, -1)
            if kind in gate_vias:
                self.canvas.stack(self.drain(i), self.gate_n, 0, 1)
                self.canvas.stack(self.drain(i), self.gate_p, 0, 1)

            # drains
            if kind in to_output:
                rect("Metal1", d1, self.wn, d2, self.out_bottom)
                rect("Metal1", d1, self.out_top, d2, self.yp)
            elif kind == "dummy":
                rect("Metal1", d1, self.vss_top, d2, 0)
                rect("Metal1", d1, self.yt, d2, self.vdd_bottom)
