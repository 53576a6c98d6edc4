"""Write a one-transistor layout whose gate carries a Metal1 plate of a chosen size, for the antenna tests."""

import sys

import klayout.db as db


def write(path, plate):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("antenna_case")

    def box(layer, x1, y1, x2, y2):
        cell.shapes(layout.layer(layer, 0)).insert(db.DBox(x1, y1, x2, y2))

    # an NMOS of 1 um by 0.13 um, its gate run out to a contacted poly pad
    box(1, 0.0, 0.0, 1.0, 1.0)
    box(5, 0.435, -0.3, 0.565, 1.6)
    box(5, 0.35, 1.6, 0.65, 1.9)
    box(6, 0.42, 1.67, 0.58, 1.83)

    # the Metal1 on the gate: a pad, or a plate that charges the gate while Metal1 is etched
    box(8, 0.35, 1.6, 0.35 + plate, 1.6 + plate)
    layout.write(path)


if __name__ == "__main__":
    write(sys.argv[1], float(sys.argv[2]))
