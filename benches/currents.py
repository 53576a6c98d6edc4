#!/usr/bin/env python3
"""robdrv bias currents of each block with and without the wire resistance between blocks."""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from robdrv import spicerun  # noqa: E402

# Each group is found in the whole driver's flat extraction by its devices'
# model and nets: the reference's M1, the unit PMOS of each stage and the
# follower's sink. Their total widths and the unit counts check the match.
GROUPS = {
    "reference": ("sg13_lv_nmos", {"gate": "xgmref_vn", "drain": "xgmref_vn"}, 16.0, 1),
    "unit_input": ("sg13_lv_pmos", {"gate": "xinput_g1p"}, 28 * 11.0, 28),
    "unit_core": ("sg13_lv_pmos", {"gate": "xcore_xp"}, 30 * 11.0, 30),
    "follower": ("sg13_lv_nmos", {"gate": "vbn", "drain": "out"}, 800.0, 1),
}

DECK = """* robdrv bias currents, {title}
.include {header}
.include {netlist}
vdd vdd 0 {{vdd}}
vsrc src 0 dc 0
rsrc src in 50
xdut vdd 0 in out vdd robdrv
cload out 0 1p
.control
op
{lets}
.endc
.end
"""


class BenchError(RuntimeError):
    """The extraction does not hold the devices or the wire resistance that the bench reads."""


def base(net):
    """The net that a piece of an extracted net belongs to."""
    return net.split("__")[0].lower()


def subckt_lines(text, name):
    match = re.search(rf"^\.subckt {name}\b.*?^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise BenchError(f"no subcircuit {name} in the netlist")
    return match.group(0).splitlines()


def devices(lines):
    """Each MOS finger as (name, model, drain, gate, source, width in um)."""
    found = []
    for line in lines:
        words = line.split()
        if len(words) > 5 and words[0].lower().startswith("x") and words[5] in ("sg13_lv_nmos", "sg13_lv_pmos"):
            width = re.search(r"\bw=([0-9.]+)u\b", line)
            if not width:
                raise BenchError(f"no width in '{line}'")
            found.append((words[0].lower(), words[5], words[1], words[2], words[3], float(width.group(1))))
    return found


def group_members(fingers, name):
    model, nets, width, count = GROUPS[name]
    members = []
    for device, kind, drain, gate, source, finger_width in fingers:
        if kind != model or base(gate) != nets["gate"]:
            continue
        if "drain" in nets and nets["drain"] not in (base(drain), base(source)):
            continue
        members.append((device, kind, finger_width))
    total = sum(finger_width for _, _, finger_width in members)
    if abs(total - width) > 1e-6:
        raise BenchError(f"{name}: {len(members)} fingers of {total:g} um in all, expected {width:g} um")
    return members, count


def expression(members, count):
    """ngspice lines that leave the group's mean current per unit in the vector total."""
    terms = [f"abs(@n.xdut.{device}.n{kind}[ids])" for device, kind, _ in members]
    lines = ["let total = 0"]
    for start in range(0, len(terms), 8):
        lines.append("let total = total + " + " + ".join(terms[start:start + 8]))
    lines.append(f"let total = total / {count}")
    return lines


def shorted(text):
    """The netlist with every piece of each extracted net joined back into one node, its wire resistance gone."""
    kept = []
    resistors = 0
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower().startswith("rw"):
            if base(words[1]) != base(words[2]):
                raise BenchError(f"wire resistor {words[0]} joins two nets, {words[1]} and {words[2]}")
            resistors += 1
            continue
        if words and words[0].lower().startswith("cw") and len(words) == 4:
            first, second = base(words[1]), base(words[2])
            if first == second:
                continue
            kept.append(f"{words[0]} {first} {second} {words[3]}")
            continue
        if words and words[0].lower().startswith("x") and not line.startswith(".") and "__" in line:
            kept.append(" ".join(base(word) if "__" in word and "=" not in word else word for word in words))
            continue
        kept.append(line)
    if resistors == 0:
        raise BenchError("the netlist holds no wire resistance, so it is not a resistance extraction")
    return "\n".join(kept) + "\n", resistors


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/currents"))
    header = spicerun.signoff_header()
    netlist_path = os.environ.get("SIGNOFF_NETLIST")
    if not netlist_path or not Path(netlist_path).is_file():
        raise BenchError("SIGNOFF_NETLIST does not name a netlist")
    text = Path(netlist_path).read_text()
    fingers = devices(subckt_lines(text, "robdrv"))
    groups = {name: group_members(fingers, name) for name in GROUPS}

    lets = []
    for name, (members, count) in groups.items():
        lets += expression(members, count)
        lets += [f"let {name}_ua = 1e6 * total", f'echo "{name}_ua = $&{name}_ua"']

    # the extraction as it is, then with its wire resistance shorted
    folder.mkdir(parents=True, exist_ok=True)
    joined, resistors = shorted(text)
    without = folder / "shorted.spice"
    without.write_text(joined)
    print(f"currents: {len(fingers)} MOS fingers, {resistors} wire resistors shorted in {without}", flush=True)
    results = {}
    for title, path in (("rc", netlist_path), ("c", without)):
        deck = DECK.format(title=title, header=header, netlist=path, lets="\n".join(lets))
        print(f"currents: operating point with {title} in {folder / title}", flush=True)
        results[title] = spicerun.run_deck(folder / title, deck)

    change = {}
    for name in GROUPS:
        figure = f"{name}_ua"
        for title in ("rc", "c"):
            if figure not in results[title]:
                raise BenchError(f"the {title} run printed no {figure}")
        with_wires, without_wires = results["rc"][figure], results["c"][figure]
        change[name] = 100 * (with_wires / without_wires - 1)
        print(f"{name}_rc_ua = {with_wires:.4f}")
        print(f"{name}_c_ua = {without_wires:.4f}")
        print(f"{name}_change_pct = {change[name]:.4f}")

    # the rows' figures: each change as a magnitude, the worse of the two stages for the units
    print(f"unit_shift_pct = {max(abs(change['unit_input']), abs(change['unit_core'])):.4f}")
    print(f"reference_shift_pct = {abs(change['reference']):.4f}")
    print(f"follower_shift_pct = {abs(change['follower']):.4f}")

if __name__ == "__main__":
    try:
        main()
    except (BenchError, spicerun.SimulationError, ValueError) as error:
        print(f"currents: {error}", file=sys.stderr)
        sys.exit(1)
