"""ngspice wrdata files."""

from pathlib import Path

import numpy as np

COMMENT = "#"


class SpiceOutputError(ValueError):
    """A simulator output file that cannot be read in full."""


def read_wrdata(path):
    """Read a file written by wrdata with wr_singlescale and wr_vecnames set.

    Returns the scale and a dict of vectors keyed by their header names.
    A complex vector appears in the file as two adjacent columns of the same
    name (real, imaginary) and is returned as one complex array.  Lines
    starting with '#' ahead of the header are taken as comments.
    """
    path = Path(path)

    def fail(message):
        return SpiceOutputError(f"{path}: {message}")

    # read the text
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise fail("no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise fail(f"cannot read ({error})") from None

    lines = [(number, line) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    while lines and lines[0][1].lstrip().startswith(COMMENT):
        lines.pop(0)
    if not lines:
        raise fail("empty file")

    # check the header
    names = lines[0][1].split()
    try:
        float(names[0])
    except ValueError:
        pass
    else:
        raise fail("no header line, set wr_vecnames before wrdata")
    if len(lines) < 2:
        raise fail("header but no data")
    if names[0] in names[1:]:
        raise fail(f"scale '{names[0]}' written more than once, set wr_singlescale before wrdata")

    # parse the rows
    rows = []
    for number, line in lines[1:]:
        fields = line.split()
        if len(fields) != len(names):
            raise fail(f"line {number} has {len(fields)} values but the header names {len(names)} columns")
        rows.append(fields)
    try:
        table = np.array(rows, dtype=float)
    except ValueError:
        for (number, _), fields in zip(lines[1:], rows):
            for field in fields:
                try:
                    float(field)
                except ValueError:
                    raise fail(f"line {number}: '{field}' is not a number") from None
        raise
    bad = np.argwhere(~np.isfinite(table))
    if bad.size:
        row, column = bad[0]
        raise fail(f"line {lines[1 + row][0]}: {names[column]} is {table[row, column]}")

    # check the scale
    scale = table[:, 0]
    steps = np.diff(scale)
    moving = steps[steps != 0]
    if moving.size:
        backward = np.flatnonzero(steps * np.sign(moving[0]) < 0)
        if backward.size:
            raise fail(f"scale '{names[0]}' is not monotonic at line {lines[backward[0] + 2][0]}")

    # pair the complex columns
    vectors = {}
    column = 1
    while column < len(names):
        name = names[column]
        if name in vectors:
            raise fail(f"vector '{name}' appears more than once")
        paired = column + 1 < len(names) and names[column + 1] == name
        if paired and names[0] == "time":
            raise fail(f"vector '{name}' written twice in a transient file")
        if paired:
            vectors[name] = table[:, column] + 1j * table[:, column + 1]
            column += 2
        else:
            vectors[name] = table[:, column].copy()
            column += 1
    return scale.copy(), vectors


def read_waveforms(path, names):
    """Time and the named real vectors of a transient wrdata file."""
    time, data = read_wrdata(path)
    for name in names:
        if name not in data:
            raise SpiceOutputError(f"{path}: no vector '{name}' (has {', '.join(data)})")
        if np.iscomplexobj(data[name]):
            raise SpiceOutputError(f"{path}: vector '{name}' is complex, not a transient waveform")
    return time, [data[name] for name in names]


def write_wrdata(path, scale_name, scale, vectors, comment=None):
    """Write vectors in the layout of wrdata, complex ones as two columns."""
    names = [scale_name]
    columns = [np.asarray(scale, dtype=float)]
    for name, values in vectors.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            columns += [values.real, values.imag]
        else:
            names.append(name)
            columns.append(values.astype(float))

    # format as ngspice does with its default digits
    lines = [] if comment is None else [f"{COMMENT} {comment}"]
    lines.append("".join(f" {name:<15}" for name in names))
    for row in np.column_stack(columns):
        lines.append("".join(f"{value: .8e} " for value in row))
    Path(path).write_text("\n".join(lines) + "\n")
