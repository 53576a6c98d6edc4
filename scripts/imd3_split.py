#!/usr/bin/env python3
"""IMD3 of the driver split by block and by term."""

import argparse
import cmath
import math
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import loadbenefit_scratch as scratch
from loadbenefit_scratch import Design, say
from robdrv import levelsearch
from robdrv.fourier import phasor
from robdrv.twotone import imd3

DOC = scratch.ROOT / "doc" / "loadbenefit" / "split.rst"
DESIGN = Design()
TARGET = "make loadbenefit-split"
EPSILON = 0.01
IDENTITY_TOLERANCE = 0.01
EPSILON_TOLERANCE = 0.01
PRODUCTS = [("lower", 2 * levelsearch.TONE_LOW - levelsearch.TONE_HIGH),
            ("upper", 2 * levelsearch.TONE_HIGH - levelsearch.TONE_LOW)]


@dataclass(frozen=True)
class Group:
    """Identical instances in parallel that can be swapped for driven copies."""

    cell: str
    pattern: str
    count: int
    template: str
    gates: dict
    drains: dict

    @property
    def ports(self):
        return {**self.gates, **self.drains}


GROUPS = {
    "stage1": [Group("robdrv_input", r"^xs1u\d+ VDD VSS G1 G1P X robdrv_unit\n", scratch.N1,
                     "VDD VSS {INN} {INP} {OUT} robdrv_unit", {"INN": "G1", "INP": "G1P"}, {"OUT": "X"})],
    "stage2": [Group("robdrv_core", r"^xs2u\d+ VDD VSS X XP OUT2 robdrv_unit\n", scratch.N2,
                     "VDD VSS {INN} {INP} {OUT} robdrv_unit", {"INN": "X", "INP": "XP"}, {"OUT": "OUT2"})],
    "load": [Group("robdrv_core", r"^xldu\d+ VDD VSS GL GLP LOAD robdrv_unit\n", 1,
                   "VDD VSS {INN} {INP} {OUT} robdrv_unit", {"INN": "GL", "INP": "GLP"}, {"OUT": "LOAD"})],
    # the load at its own density, whose gates are coupled apart
    "density_load": [Group("robdrv_core", r"^xldu\d+ VDD VSS GLN GLP LOAD robdrv_unit\n", 1,
                           "VDD VSS {INN} {INP} {OUT} robdrv_unit", {"INN": "GLN", "INP": "GLP"}, {"OUT": "LOAD"})],
    "follower": [
        Group("robdrv_follower", r"^xmsf VDD gate OUT VSS sg13_lv_nmos w=200u l=0.2u ng=40\n", 1,
              "VDD {G} {S} VSS sg13_lv_nmos w=200u l=0.2u ng=40", {"G": "gate"}, {"S": "OUT"}),
        Group("robdrv_follower", r"^xsink OUT VBN VSS VSS sg13_lv_nmos w=800u l=0.4u ng=160\n", 1,
              "{D} {G} VSS VSS sg13_lv_nmos w=800u l=0.4u ng=160", {"G": "VBN"}, {"D": "OUT"}),
    ],
}


def copies(mode, epsilon):
    """(gate scale, drain scale, weight) of each driven copy besides the idle one."""
    return {
        "identity": [(1.0, 1.0, 1.0)],
        "linear": [(epsilon, epsilon, 1 / epsilon)],
        "gate": [(1.0, 0.0, 1.0), (0.0, epsilon, 1 / epsilon)],
        "drain": [(0.0, 1.0, 1.0), (epsilon, 0.0, 1 / epsilon)],
    }[mode]


def swap(netlist, tag, group, mode, epsilon):
    """Replace a group by copies whose terminals follow its nodes at set scales.

    Copy 0 idles at the DC point. Each port's current is the idle copy's plus
    the weighted change of every other copy, times the instance count.
    """
    netlist.substitute(group.cell, group.pattern, "", group.count)
    lines = [f"* {tag} as driven copies, {mode}"]

    # hold each node's DC value
    for port, node in group.ports.items():
        lines += [f"r{tag}h{port} {node} {tag}_{port}_dc 1e9", f"c{tag}h{port} {tag}_{port}_dc 0 1"]

    # driven copies, copy 0 idle
    plan = [(0.0, 0.0, 0.0)] + copies(mode, epsilon)
    for index, (gate_scale, drain_scale, _) in enumerate(plan):
        terminals = {}
        for port, node in group.ports.items():
            scale = gate_scale if port in group.gates else drain_scale
            held = f"v({tag}_{port}_dc)"
            drive = held if scale == 0 else f"{held} + {scale!r} * (v({node}) - {held})"
            lines += [f"b{tag}d{index}{port} {tag}_{index}_{port}_drive 0 v = {drive}",
                      f"v{tag}s{index}{port} {tag}_{index}_{port}_drive {tag}_{index}_{port} 0"]
            terminals[port] = f"{tag}_{index}_{port}"
        lines.append(f"x{tag}c{index} " + group.template.format(**terminals))

    # each port draws what the copies draw
    for port, node in group.ports.items():
        idle = f"i(v{tag}s0{port})"
        terms = [idle] + [f"{weight!r} * (i(v{tag}s{index}{port}) - {idle})"
                          for index, (_, _, weight) in enumerate(plan) if index > 0]
        lines.append(f"b{tag}i{port} {node} 0 i = {group.count} * ({' + '.join(terms)})")

    end = f".ends {group.cell}"
    netlist.replace(group.cell, end, "\n".join(lines) + "\n\n" + end)


VARIANTS = {
    "product": [],
    "identity": [("stage1", "identity"), ("stage2", "identity"), ("load", "identity"), ("follower", "identity")],
    "stage2_linear": [("stage2", "linear")],
    "stage2_gate": [("stage2", "gate")],
    "stage2_drain": [("stage2", "drain")],
    "load_linear": [("load", "linear")],
    "load_gate": [("load", "gate")],
    "load_drain": [("load", "drain")],
    "stage1_linear": [("stage1", "linear")],
    "follower_linear": [("follower", "linear")],
    "all_linear": [("stage1", "linear"), ("stage2", "linear"), ("load", "linear"), ("follower", "linear")],
    "all_linear_fine": [("stage1", "linear"), ("stage2", "linear"), ("load", "linear"), ("follower", "linear")],
}


def variant_netlist(name):
    netlist = scratch.build(DESIGN)
    epsilon = EPSILON / 3 if name.endswith("_fine") else EPSILON
    for block, mode in VARIANTS[name]:
        groups = GROUPS["density_load" if block == "load" and DESIGN.density else block]
        for number, group in enumerate(groups):
            swap(netlist, f"{block}{number}", group, mode, epsilon)
    return netlist


@dataclass
class Spectrum:
    tones: tuple
    products: dict


def spectrum(folder, header, name, levels, title):
    cells = variant_netlist(name).write(folder / name / "cells.sp")
    t, waves = scratch.replay(folder / name, header, scratch.top(cells), levels, ["v(out)"], f"{title} {name}")
    result = imd3(t, waves["v(out)"], levelsearch.TONE_LOW, levelsearch.TONE_HIGH, levelsearch.SETTLE)
    window = (result.t_start, result.t_stop)
    tones = tuple(phasor(t, waves["v(out)"], frequency, *window)
                  for frequency in (levelsearch.TONE_LOW, levelsearch.TONE_HIGH))
    products = {product: phasor(t, waves["v(out)"], frequency, *window) for product, frequency in PRODUCTS}
    return Spectrum(tones, products)


def split_point(point):
    title = f"split at {point.label}"
    folder = scratch.folder_of("split" if not DESIGN.density else f"split_{DESIGN.key}", point.name)
    header = scratch.write_header(folder, point)

    # level search on the product
    say(f"{title}: level search")
    cells = scratch.build(DESIGN).write(folder / "search_cells.sp")
    result, levels = scratch.search(folder / "search", header, cells, title)
    say(f"{title}: IMD3 {result.imd3_dbc:.2f} dBc, sources {levels[0] * 1e3:.4f} and {levels[1] * 1e3:.4f} mV")
    return point, header, folder, levels, result


def run_variant(point, header, folder, levels, name):
    title = f"split at {point.label}"
    say(f"{title}: {name}")
    return spectrum(folder, header, name, levels, title)


def contributions(spectra):
    """Each source's IM3 phasor at OUT, by first-order superposition."""
    total = spectra["product"].products
    rows = {}
    for product, _ in PRODUCTS:
        value = {"total": total[product]}
        for block in ("stage2", "load"):
            linear = spectra[f"{block}_linear"].products[product]
            whole = total[product] - linear
            gate = spectra[f"{block}_gate"].products[product] - linear
            drain = spectra[f"{block}_drain"].products[product] - linear
            value[block] = whole
            value[f"{block}_gate"] = gate
            value[f"{block}_drain"] = drain
            value[f"{block}_cross"] = whole - gate - drain
        value["stage1"] = total[product] - spectra["stage1_linear"].products[product]
        value["follower"] = total[product] - spectra["follower_linear"].products[product]
        value["rest"] = spectra["all_linear"].products[product]
        value["residue"] = total[product] - sum(value[name] for name in ("stage2", "load", "stage1", "follower", "rest"))
        rows[product] = value
    return rows


def reference_phase(tones, product):
    low, high = tones
    if product == "lower":
        return 2 * cmath.phase(low) - cmath.phase(high)
    return 2 * cmath.phase(high) - cmath.phase(low)


def check(spectra, where):
    """Worst identity error and epsilon drift, as fractions of the total.

    The copies at unit scale must reproduce the product, and the linear copies
    must not depend on their scale.
    """
    identity, drift = 0.0, 0.0
    for product, _ in PRODUCTS:
        total = spectra["product"].products[product]
        error = abs(spectra["identity"].products[product] - total) / abs(total)
        change = abs(spectra["all_linear_fine"].products[product] - spectra["all_linear"].products[product])
        identity, drift = max(identity, error), max(drift, change / abs(total))
    if identity > IDENTITY_TOLERANCE:
        say(f"{where}: copies at unit scale move a product by {identity:.2%} of the total, over "
            f"{IDENTITY_TOLERANCE:.0%}")
    if drift > EPSILON_TOLERANCE:
        say(f"{where}: a third of the scale moves a product of the linear copies by {drift:.2%} of the total, "
            f"over {EPSILON_TOLERANCE:.0%}")
    return identity, drift


LABELS = {
    "total": "total",
    "stage2": "stage 2",
    "stage2_gate": "stage 2, gate term",
    "stage2_drain": "stage 2, drain term",
    "stage2_cross": "stage 2, cross term",
    "load": "load",
    "load_gate": "load, gate term",
    "load_drain": "load, drain term",
    "load_cross": "load, cross term",
    "stage1": "stage 1",
    "follower": "follower",
    "rest": "rest (all four linear)",
    "residue": "residue",
}
BLOCKS = ["stage2", "load", "stage1", "follower", "rest"]


def exceeded(checks):
    """A sentence on the points whose identity or scale check exceeds its tolerance."""
    over = [f"({point.label}, identity {identity:.2%}, scale {drift:.2%})" for point, identity, drift in checks
            if identity > IDENTITY_TOLERANCE or drift > EPSILON_TOLERANCE]
    if not over:
        return (f"Both stay within the method's {IDENTITY_TOLERANCE:.0%} and {EPSILON_TOLERANCE:.0%} at every "
                "point.")
    return (f"The method asks for {IDENTITY_TOLERANCE:.0%} and {EPSILON_TOLERANCE:.0%}, and these points exceed "
            f"it: {', '.join(over)}. The split at those points carries an error of that size.")


def describe(design):
    if design.density:
        return (f"The driver with the load at {design.density} times the unit current (N1 = {design.n1}, N2 = 30, "
                f"NL = {design.nl}, R_F2 = {design.rf2:g} ohm, the fourth load_benefit attempt's design)")
    return f"The replica-load driver (N1 = {design.n1}, N2 = 30, NL = 1, R_F2 = {design.rf2:g} ohm)"


def main():
    global DESIGN, DOC, TARGET
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=scratch.JOBS, choices=range(1, scratch.MAX_JOBS + 1),
                        help="ngspice runs at once")
    parser.add_argument("--density", type=int, default=0, help="the load at this many unit currents, 0 for the replica")
    parser.add_argument("--rf2", type=float, default=scratch.RF2_OHM, help="R_F2 in ohm")
    parser.add_argument("--out", default=str(DOC), help="document to write")
    args = parser.parse_args()
    scratch.JOBS = args.jobs
    DESIGN = Design(density=args.density, rf2=args.rf2)
    DOC = Path(args.out)
    TARGET = "make loadbenefit-split4" if args.density else "make loadbenefit-split"
    start = time.monotonic()
    points = scratch.points()

    # level search on the product at each point
    searches = scratch.run_all([(point.name, split_point, (point,)) for point in points])

    # every variant at the product's source levels
    tasks = []
    for point in points:
        _, header, folder, levels, _ = searches[point.name]
        for name in VARIANTS:
            tasks.append(((point.name, name), run_variant, (point, header, folder, levels, name)))
    spectra = scratch.run_all(tasks)

    # tabulate
    rows, summary, checks = [], [], []
    for point in points:
        by_name = {name: spectra[(point.name, name)] for name in VARIANTS}
        identity, drift = check(by_name, point.label)
        checks.append((point, identity, drift))
        parts = contributions(by_name)
        tones = by_name["product"].tones
        weaker = min(abs(tone) for tone in tones)
        search = searches[point.name][4]
        for name in LABELS:
            cells = [point.label, LABELS[name]]
            for product, _ in PRODUCTS:
                value = parts[product][name]
                total = parts[product]["total"]
                relative = value * cmath.exp(-1j * reference_phase(tones, product))
                cells += [f"{20 * math.log10(abs(value) / weaker):.1f}", f"{scratch.phase_deg(relative):.0f}",
                          f"{(value / total).real:.2f}"]
            rows.append(cells)
        for product, frequency in PRODUCTS:
            values = parts[product]
            largest = max(BLOCKS, key=lambda name: abs(values[name]))
            stage_term = max(("gate", "drain", "cross"), key=lambda term: abs(values[f"stage2_{term}"]))
            load_term = max(("gate", "drain", "cross"), key=lambda term: abs(values[f"load_{term}"]))
            apart = scratch.phase_deg(values["load"] / values["stage2"])
            summary.append([point.label, f"{frequency / 1e6:.0f}", f"{search.imd3_dbc:.2f}", LABELS[largest],
                            stage_term, load_term, f"{apart:.0f}"])
    elapsed = time.monotonic() - start

    # write the document
    DOC.parent.mkdir(parents=True, exist_ok=True)
    header = ["point", "source", "450 MHz (dBc)", "450 MHz phase (deg)", "450 MHz share",
              "525 MHz (dBc)", "525 MHz phase (deg)", "525 MHz share"]
    worst_identity = max(value for _, value, _ in checks)
    worst_drift = max(value for _, _, value in checks)
    lines = [
        f".. generated by scripts/imd3_split.py ({TARGET}); do not edit",
        "",
        f"{describe(DESIGN)} with its IM3 products at OUT split by block and, for stage 2 and the load, by term.",
        "",
        f"{scratch.run_sentence(points)} The split took {elapsed / 60:.0f} min with at most {scratch.JOBS} "
        "ngspice runs at once.",
        "",
        "Method",
        "~~~~~~",
        "",
        "The level search of the benches first sets both output tones to 100 mV at each point. Every "
        "variant below is then run once with exactly those source levels, and the complex IM3 phasors at "
        "450 and 525 MHz are taken at OUT over the last 40 ns of the transient.",
        "",
        "In a scratch copy, the instances of one block (the 40 units of stage 1, the 30 of stage 2, the "
        "load unit, or the follower's MSF and sink) are replaced by driven copies of the same device. Each "
        "copy's terminals are held by ideal sources at the node's DC value plus a scale times its signal, "
        "with the DC value taken from the node through 1 Gohm into 1 F. The currents that the copies draw "
        "are drawn from the real nodes by ideal current sources, times the instance count. A copy at "
        f"scale {EPSILON:g} and weight {1 / EPSILON:g} gives the device's own linear response, with every "
        "capacitance and its frequency dependence, and a copy at scale 0 holds a terminal at its DC value. "
        "So a block is made linear, or keeps the nonlinearity of its gates alone (drain linear) or of its "
        "drain alone (gates linear), while the DC point and the small-signal circuit stay the product's.",
        "",
        "A block's contribution is the product's phasor less the phasor with that block linear. The gate "
        "and drain terms of stage 2 and of the load are the phasor with that term alone nonlinear, less the "
        "phasor with the block linear, and the cross term is what the block's contribution leaves. The "
        "rest is the phasor with all four blocks linear (the rppd and cap_cmim models, the bias and the "
        "g_m reference). The residue is the total less the sum of the five sources.",
        "",
        "This is first-order superposition. Each source is taken with every other block as nonlinear as "
        "in the product, so a product of two sources (for example stage 1's IM3 compressed by stage 2) is "
        "counted in both and shows in the residue. A drain held at DC removes its cross terms with the "
        "gate as well, which is why the cross term is listed apart. The shares are the real part of each "
        "contribution over the total, so the shares of the five sources and the residue add up to 1.",
        "",
        f"The copies at unit scale reproduce the product's products within {worst_identity:.2%} of the "
        f"total at every point, and a third of the scale moves the all-linear phasor by at most "
        f"{worst_drift:.2%} of the total. " + exceeded(checks),
        "",
        "Split",
        "~~~~~",
        "",
        "Levels are in dB against the weaker output tone. Phases are in degrees against 2 phi(f1) - phi(f2) "
        "of the output tones for 450 MHz and 2 phi(f2) - phi(f1) for 525 MHz, so 0 degrees is an "
        "expansive term in phase with the tones and 180 degrees a compressive one.",
        "",
    ]
    lines += scratch.csv_table(header, rows)
    lines += [
        "",
        "Largest sources",
        "~~~~~~~~~~~~~~~",
        "",
        "For each product the table gives the level search's IMD3, the block with the largest contribution, "
        "the largest term within stage 2 and within the load, and the angle of the load's contribution "
        "against stage 2's.",
        "",
    ]
    lines += scratch.csv_table(["point", "product (MHz)", "IMD3 (dBc)", "largest block", "stage 2 term",
                                "load term", "load against stage 2 (deg)"], summary)
    lines.append("")
    DOC.write_text("\n".join(lines))
    say(f"wrote {DOC}, {elapsed / 60:.1f} min")
    return 0


if __name__ == "__main__":
    sys.exit(main())
