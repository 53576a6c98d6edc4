#!/usr/bin/env python3
"""Active load against no load over design variants."""

import argparse
import math
import sys
import time

import loadbenefit_scratch as scratch
from loadbenefit_scratch import Design, say

LIMIT_DB = 3.0
DOC = scratch.ROOT / "doc" / "loadbenefit"

COMMON = ["improvement (dB)", "IMD3 load (dBc)", "IMD3 no load (dBc)", "A2", "k A2^3", "gain (dB)",
          "I_u (uA)", "4 I_u/g_u (V)", "load swing/overdrive", "stage 2 swing/overdrive"]

MEASUREMENT = (
    "IMD3 is the worse of the products at 450 and 525 MHz over the weaker output tone, with tones at "
    "475 and 500 MHz each within 1% of 100 mV peak at OUT, from the level search of the benches. The "
    "improvement is IMD3 without the load less IMD3 with it, so a positive figure means the load helps. "
    "Without the load, LOAD and LF are tied together away from OUT2 and the load idles on its own bias. "
    "A2 is abs(v(OUT2)/v(X)) and the gain abs(v(OUT)/v(IN)) at 500 MHz, from an AC run of the same "
    "circuit with the load, and k = NL/30. I_u and 4 I_u/g_u belong to one stage 2 unit at the DC "
    "point, with g_u = gm_n + gm_p. A swing is max abs(v - mean) of an NMOS gate node (X for stage 2, "
    "GL for the load) over the last 40 ns of the final two-tone transient, taken over the pair "
    "overdrive of that block's own unit."
)


def common_cells(measured, without_dbc, design):
    figures = measured.figures
    a2 = figures["stage_gain"]
    return [
        f"{without_dbc - measured.imd3_dbc:.2f}",
        f"{measured.imd3_dbc:.2f}",
        f"{without_dbc:.2f}",
        f"{a2:.2f}",
        f"{design.k * a2 ** 3:.2f}",
        f"{figures['driver_gain']:.2f}",
        f"{figures['stage_current'] * 1e6:.1f}",
        f"{measured.stage_overdrive:.3f}",
        f"{measured.load_ratio:.2f}",
        f"{measured.stage_ratio:.2f}",
    ]


def sweep(attempt, designs):
    """Every design with its load, and each distinct circuit without it, at the four points."""
    points = scratch.points()
    tasks = []
    for point in points:
        folder = scratch.folder_of(attempt, point.name)
        header = scratch.write_header(folder, point)
        for design in designs:
            title = f"{attempt} {design.key} at {point.label}"
            tasks.append(((design.key, point.name), measure_with_load, (folder / design.key, header, design, title)))
        for design in dict.fromkeys(design.without_load() for design in designs):
            title = f"{attempt} {design.key} at {point.label}"
            tasks.append(((design.key, point.name), measure_without_load,
                          (folder / design.key, header, design, title)))
    say(f"{attempt}: {len(tasks)} level searches, {scratch.JOBS} at a time")
    return points, scratch.run_all(tasks)


def measure_with_load(folder, header, design, title):
    say(f"{title}: with the load")
    measured = scratch.measure_with_load(folder, header, design, title)
    say(f"{title}: IMD3 {measured.imd3_dbc:.2f} dBc with the load, A2 {measured.figures['stage_gain']:.2f}")
    return measured


def measure_without_load(folder, header, design, title):
    say(f"{title}: without the load")
    value = scratch.measure_without_load(folder, header, design, title)
    say(f"{title}: IMD3 {value:.2f} dBc without the load")
    return value


def operating_points(attempt, designs):
    """DC point and AC of each design at the four points, for the choices made before a sweep."""
    points = scratch.points()
    tasks = []
    for point in points:
        folder = scratch.folder_of(attempt, "choice", point.name)
        header = scratch.write_header(folder, point)
        for design in designs:
            cells = scratch.build(design).write(folder / design.key / "cells.sp")
            title = f"{attempt} choice {design.key} at {point.label}"
            tasks.append(((design.key, point.name), scratch.operating_point,
                          (folder / design.key / "op", header, cells, title)))
    say(f"{attempt}: {len(tasks)} operating points and AC runs")
    return scratch.run_all(tasks)


def improvements(results, design, points):
    without = design.without_load()
    return [results[(without.key, point.name)] - results[(design.key, point.name)].imd3_dbc for point in points]


def verdict(results, designs, points, describe):
    """Sentences on the best design and on how many points reach the limit."""
    best = max(designs, key=lambda design: min(improvements(results, design, points)))
    values = improvements(results, best, points)
    reached = sum(value >= LIMIT_DB for design in designs for value in improvements(results, design, points))
    total = len(designs) * len(points)
    listed = ", ".join(f"{value:.2f}" for value in values[:-1]) + f" and {values[-1]:.2f} dB"
    labels = ", ".join(f"({point.label})" for point in points[:-1]) + f" and ({points[-1].label})"
    if min(values) >= LIMIT_DB:
        outcome = (f"It meets the specification's {LIMIT_DB:g} dB at all four points, so this design "
                   "satisfies load_benefit.")
    else:
        failing = sum(value < LIMIT_DB for value in values)
        where = "every point" if failing == len(values) else f"{failing} of the {len(values)} points"
        outcome = (f"It misses the specification's {LIMIT_DB:g} dB at {where}, so no design of this sweep "
                   "satisfies load_benefit.")
    count = "None" if reached == 0 else str(reached)
    return best, values, [
        f"The best design, taken as the one whose worst point is highest, is {describe(best)}. Its "
        f"improvement is {listed} at {labels}. {outcome} {count} of the {total} design and point pairs "
        f"reach {LIMIT_DB:g} dB.",
    ]


def write_document(number, variant, header, rows, notes, points, elapsed, measurement=MEASUREMENT):
    DOC.mkdir(parents=True, exist_ok=True)
    path = DOC / f"attempt{number}.rst"
    lines = [
        f".. generated by scripts/loadbenefit_study.py attempt{number} (make loadbenefit-attempt{number}); "
        "do not edit",
        "",
        variant,
        "",
        f"{scratch.run_sentence(points)} The sweep took {elapsed / 60:.0f} min with at most "
        f"{scratch.JOBS} ngspice runs at once.",
        "",
    ]
    lines += scratch.csv_table(header, rows)
    lines += ["", measurement, ""]
    for note in notes:
        lines += [note, ""]
    path.write_text("\n".join(lines))
    say(f"wrote {path}")


# attempt 1

RF2_GRID = [100.0, 192.0, 400.0]
NL_GRID = [1, 2, 4]


def attempt1():
    start = time.monotonic()
    designs = [Design(nl=nl, rf2=rf2) for rf2 in RF2_GRID for nl in NL_GRID]
    points, results = sweep("attempt1", designs)

    # tabulate
    rows = []
    for design in designs:
        without = design.without_load()
        for point in points:
            rows.append([str(design.nl), f"{design.rf2:g}", point.label]
                        + common_cells(results[(design.key, point.name)], results[(without.key, point.name)], design))
    best, _, notes = verdict(results, designs, points, lambda design: f"NL = {design.nl} with R_F2 = {design.rf2:g} ohm")
    variant = (
        "The product's driver with NL of 1, 2 and 4 load units against N2 = 30, and R_F2 of about 100, 192 "
        "(the product) and 400 ohm, where R_F2 keeps its 12 um wide rppd and its length is scaled "
        f"({scratch.RF2_LENGTH * 1e6:g} um for 192 ohm). Every unit keeps the product's size and its "
        "current from the g_m reference. Each load unit has its own C_c, the load's R_b is shortened "
        "with NL and R_FC is widened with NL, so the R_b C_c corner and the GL pole stay where they are."
    )
    write_document(1, variant, ["NL", "R_F2 (ohm)", "point"] + COMMON, rows, notes, points,
                   time.monotonic() - start)
    return best


# attempt 2

ALPHAS = [0.4, 0.6]
DIVIDER_RF2 = [192.0, 500.0]
NL_SCAN = range(1, 17)


# the divider point of the study in the architecture, "Linearity and the active load"
STUDY_POINTS = {(0.4, 500.0): 4}


def choose(means):
    """Smallest NL whose k alpha^3 A2^3 reaches 1, or the one below if nearer; the peak if it never does."""
    for nl in sorted(means):
        if means[nl] >= 1:
            if nl - 1 in means and abs(math.log(means[nl - 1])) < abs(math.log(means[nl])):
                return nl - 1
            return nl
    return max(sorted(means), key=lambda nl: means[nl])


def balance(figures, design):
    return design.k * (figures["divider_ratio"] * figures["stage_gain"]) ** 3


def attempt2():
    start = time.monotonic()
    points = scratch.points()

    # pick NL from the measured A2 and divider ratio
    scan = [Design(nl=nl, rf2=rf2, alpha=alpha) for alpha in ALPHAS for rf2 in DIVIDER_RF2 for nl in NL_SCAN]
    figures = operating_points("attempt2", scan)
    designs, scan_rows = [], []
    for alpha in ALPHAS:
        for rf2 in DIVIDER_RF2:
            means = {}
            for nl in NL_SCAN:
                design = Design(nl=nl, rf2=rf2, alpha=alpha)
                logs = [math.log(balance(figures[(design.key, point.name)], design)) for point in points]
                means[nl] = math.exp(sum(logs) / len(logs))
            chosen = choose(means)
            say(f"attempt2: alpha {alpha:g}, R_F2 {rf2:g} ohm: NL {chosen}, k alpha^3 A2^3 {means[chosen]:.2f}")
            counts = {nl for nl in (chosen - 1, chosen, chosen + 1) if nl >= 1}
            counts |= {nl for (extra_alpha, extra_rf2), nl in STUDY_POINTS.items()
                       if (extra_alpha, extra_rf2) == (alpha, rf2)}
            designs += [Design(nl=nl, rf2=rf2, alpha=alpha) for nl in sorted(counts)]
            scan_rows.append([f"{alpha:g}", f"{rf2:g}", str(chosen)] + [f"{means[nl]:.2f}" for nl in NL_SCAN])

    _, results = sweep("attempt2", designs)

    # tabulate
    rows = []
    for design in designs:
        without = design.without_load()
        for point in points:
            measured = results[(design.key, point.name)]
            rows.append([f"{design.alpha:g}", f"{design.rf2:g}", str(design.nl), point.label]
                        + common_cells(measured, results[(without.key, point.name)], design)
                        + [f"{measured.figures['divider_ratio']:.3f}", f"{balance(measured.figures, design):.2f}"])
    best, _, notes = verdict(results, designs, points,
                             lambda design: f"alpha = {design.alpha:g}, NL = {design.nl} with R_F2 = {design.rf2:g} ohm")
    scan_header = ["alpha", "R_F2 (ohm)", "NL chosen"] + [f"NL {nl}" for nl in NL_SCAN]
    notes = [
        "The alpha column is the nominal ratio of the rppd lengths. The divider's measured ratio "
        "abs(v(GL)/v(OUT2)) at 500 MHz is given beside it, and k alpha^3 A2^3 uses the measured ratio. "
        "NL was chosen before the sweep from AC runs alone. The geometric mean of k alpha^3 A2^3 over "
        "the four points rises with NL to a peak and then falls, because the load's own conductance "
        "lowers A2. The count taken is the smallest at which the mean reaches 1 (or the one below it if "
        "that is nearer 1), or the count at the peak where the mean never reaches 1, and one count either "
        "side of it was added. NL = 4 at alpha = 0.4 and R_F2 = 500 ohm is added as the divider point "
        "of the study in the architecture (\"Linearity and the active load\"). The geometric means were:",
        "\n".join(scratch.csv_table(scan_header, scan_rows)),
    ] + notes
    variant = (
        "The product's driver with the load's NMOS gates fed from a divider, R_FC from OUT2 (LF) to GL "
        "and a second rppd R_D from GL to REP, alpha = R_D / (R_FC + R_D) of about 0.4 and 0.6, both "
        f"{scratch.DIVIDER_WIDTH * 1e6:g} um wide and together {scratch.DIVIDER_LENGTH * 1e6:g} um long "
        "(about 1 kohm). REP is a replica of the OUT2 bias, one extra unit with its NMOS gate on its "
        "drain and its PMOS biased from VBP through its own C_c and R_b like the others, decoupled to "
        "VSS by two 45 um cap_cmim plates (about 6 pF). R_F2 is 192 ohm (the product) or about 500 ohm "
        "(12 um wide rppd, length scaled), and NL is chosen from the measured A2."
    )
    write_document(2, variant, ["alpha", "R_F2 (ohm)", "NL", "point"] + COMMON
                   + ["alpha (AC)", "k alpha^3 A2^3"], rows, notes, points, time.monotonic() - start)
    return best


# attempt 3

LENGTHS = [0.3, 0.4]
LOW_RF2 = 100.0
N1_SCAN = [48, 56, 64, 72, 80, 88, 96, 104]


def describe3(design):
    if design.length != scratch.LENGTH_UM:
        return f"L = {design.length:g} um for stage 2 and the load with NL = {design.nl}"
    return f"R_F2 = {design.rf2:g} ohm and N1 = {design.n1} with NL = {design.nl}"


def attempt3():
    start = time.monotonic()
    points = scratch.points()

    # pick N1 for the low R_F2 from the gain at 500 MHz
    scan = [Design()] + [Design(rf2=LOW_RF2, n1=n1) for n1 in N1_SCAN]
    figures = operating_points("attempt3", scan)

    def mean_gain(design):
        return sum(figures[(design.key, point.name)]["driver_gain"] for point in points) / len(points)

    target = mean_gain(Design())
    n1 = min(N1_SCAN, key=lambda count: abs(mean_gain(Design(rf2=LOW_RF2, n1=count)) - target))
    say(f"attempt3: N1 {n1} with R_F2 {LOW_RF2:g} ohm, mean gain "
        f"{mean_gain(Design(rf2=LOW_RF2, n1=n1)):.2f} dB against {target:.2f} dB")
    gains = ", ".join(f"{mean_gain(Design(rf2=LOW_RF2, n1=count)):.2f} dB at N1 = {count}" for count in N1_SCAN)

    designs = [Design(nl=nl, length=length) for length in LENGTHS for nl in (1, 2)]
    designs += [Design(nl=nl, rf2=LOW_RF2, n1=n1) for nl in (1, 2)]
    _, results = sweep("attempt3", designs)

    # tabulate
    rows = []
    for design in designs:
        without = design.without_load()
        if design.length != scratch.LENGTH_UM:
            variant = f"L {design.length:g} um"
        else:
            variant = f"R_F2 {design.rf2:g} ohm, N1 {design.n1}"
        for point in points:
            rows.append([variant, str(design.nl), point.label]
                        + common_cells(results[(design.key, point.name)], results[(without.key, point.name)], design))
    best, _, notes = verdict(results, designs, points, describe3)
    notes = [
        f"N1 was chosen before the sweep from AC runs alone, to hold the mean gain over the four points at "
        f"the product's {target:.2f} dB. With R_F2 = {LOW_RF2:g} ohm and NL = 1 the mean gain was {gains}.",
    ] + notes
    scale = ", ".join(f"{length / scratch.LENGTH_UM:g}" for length in LENGTHS)
    variant = (
        "Two variants aimed at the unit's drain-side terms. In the first, stage 2 and the load use a "
        f"longer unit, L = {' and '.join(f'{length:g}' for length in LENGTHS)} um with both widths scaled by "
        f"the same factor ({scale}) and each C_c scaled in area with the PMOS gate, and NL is 1 or 2. The "
        "load stays an exact copy of the stage 2 unit. Their PMOS gates are biased from VBPL, a second "
        "diode PMOS of the longer unit fed by a second mirror output of the g_m reference, so they carry "
        "the reference current. Stage 1 keeps the 0.2 um unit, whose V_GS sets X, while the longer NMOS "
        "needs a lower V_GS. Stage 2's NMOS gates (XN) are therefore coupled from X through cap_cmim "
        "(one plate a unit, scaled with the NMOS gate area), self-biased from OUT2 through a 76 um rppd "
        "like R_BIG, and R_F2 is DC-blocked by four 70 um cap_cmim plates (about 29 pF), so that OUT2 and "
        f"the load's gates sit at the longer unit's own V_GS. In the second, R_F2 is cut to about {LOW_RF2:g} ohm (12 um wide rppd) to lower A2, so "
        "that the gate cubic dominates, N1 is raised to hold the gain, and NL is 1 or 2. In the longer "
        "unit's rows, stage 2's swing is taken at its own NMOS gates (XN) and A2 against X."
    )
    write_document(3, variant, ["variant", "NL", "point"] + COMMON, rows, notes, points,
                   time.monotonic() - start)
    return best


# attempt 4

DENSITIES = [4, 6, 8, 10, 12]
DENSITY_NL = [1, 2]
RF2_SCAN = [192.0, 240.0, 300.0, 380.0, 480.0, 600.0, 800.0, 1100.0, 1500.0]

# today's product, IMD3 with the load at the four points (loadbenefit bench, core extracted)
PRODUCT_IMD3 = {"1.08V_-40C": -45.44, "1.32V_-40C": -50.62, "1.08V_105C": -42.39, "1.32V_105C": -49.30}

# the ff, 105 C, 1.08 V crossing, where the load PMOS has least room besides ss_hot
CROSSING = scratch.Point(vdd=1.08, temp=105.0, corner="ff", process="ff", res="bcs", cap="bcs")

MARGINS = [("load_n", "load NMOS"), ("load_p", "load PMOS"), ("feed_n", "VBNL feed"), ("diode_n", "VBNL diode"),
           ("feed_p", "VBPL feed"), ("diode_p", "VBPL diode")]


def log_mean(values):
    return math.exp(sum(math.log(value) for value in values) / len(values))


def restored_rf2(scan, target, design_of):
    """R_F2 whose A2, as a geometric mean over the points, equals the product's, by log interpolation."""
    pairs = [(math.log(rf2), math.log(log_mean(scan(design_of(rf2))) / target)) for rf2 in RF2_SCAN]
    for (x0, y0), (x1, y1) in zip(pairs, pairs[1:]):
        if y0 <= 0 <= y1:
            return round(math.exp(x0 + (x1 - x0) * (0 - y0) / (y1 - y0)))
    return None


def crossing_points(designs):
    """DC point and AC of each design at the ff, 105 C, 1.08 V crossing."""
    folder = scratch.folder_of("attempt4", "crossing")
    header = scratch.write_header(folder, CROSSING)
    tasks = []
    for design in designs:
        cells = scratch.build(design).write(folder / design.key / "cells.sp")
        tasks.append((design.key, scratch.operating_point,
                      (folder / design.key / "op", header, cells, f"attempt4 {design.key} at the crossing", True)))
    return scratch.run_all(tasks)


def attempt4():
    start = time.monotonic()
    points = scratch.points()

    # restore A2 with R_F2, from AC runs alone
    scan = [Design()] + [Design(nl=nl, density=m, rf2=rf2) for m in DENSITIES for nl in DENSITY_NL for rf2 in RF2_SCAN]
    figures = operating_points("attempt4", scan)

    def a2_of(design):
        return [figures[(design.key, point.name)]["stage_gain"] for point in points]

    target = log_mean(a2_of(Design()))
    designs, scan_rows, unrestored = [], [], []
    for m in DENSITIES:
        for nl in DENSITY_NL:
            rf2 = restored_rf2(a2_of, target, lambda value: Design(nl=nl, density=m, rf2=value))
            scan_rows.append([str(m), str(nl), "none" if rf2 is None else str(rf2)]
                             + [f"{log_mean(a2_of(Design(nl=nl, density=m, rf2=value))):.2f}" for value in RF2_SCAN])
            if rf2 is None:
                unrestored.append((m, nl))
                say(f"attempt4: m {m}, NL {nl}: no R_F2 up to {RF2_SCAN[-1]:g} ohm restores the mean A2 of {target:.2f}")
                continue
            designs.append(Design(nl=nl, density=m, rf2=float(rf2)))
            say(f"attempt4: m {m}, NL {nl}: R_F2 {rf2} ohm restores the mean A2 of {target:.2f}")

    # the grid and today's product, with and without the load
    crossing = crossing_points(designs)
    _, results = sweep("attempt4", [Design()] + designs)

    # tabulate
    rows = []
    qualified = []
    for design in designs:
        without = design.without_load()
        beats = True
        for point in points:
            measured = results[(design.key, point.name)]
            values = measured.figures
            beats &= measured.imd3_dbc < PRODUCT_IMD3[point.name]
            rows.append([str(design.density), str(design.nl), f"{design.rf2:g}", point.label]
                        + density_cells(measured, results[(without.key, point.name)], values))
        values = crossing[design.key]
        rows.append([str(design.density), str(design.nl), f"{design.rf2:g}", "ff, 1.08 V, 105 C", "", "", "",
                     f"{values['stage_gain']:.2f}", f"{values['driver_gain']:.2f}"] + operating_cells(values))
        if beats:
            qualified.append(design)
    product = Design()
    product_rows = []
    for point in points:
        measured = results[(product.key, point.name)]
        product_rows.append([point.label, f"{results[(product.without_load().key, point.name)] - measured.imd3_dbc:.2f}",
                             f"{measured.imd3_dbc:.2f}", f"{results[(product.without_load().key, point.name)]:.2f}",
                             f"{measured.figures['stage_gain']:.2f}", f"{measured.figures['driver_gain']:.2f}",
                             f"{measured.figures['power_mw']:.2f}", f"{PRODUCT_IMD3[point.name]:.2f}"])

    best, _, notes = verdict(results, designs, points, lambda design: (
        f"m = {design.density} with NL = {design.nl} and R_F2 = {design.rf2:g} ohm"))
    if qualified:
        listed = "; ".join(f"m = {design.density}, NL = {design.nl}" for design in qualified)
        outcome = (f"IMD3 with the load beats today's product at every point for {listed}.")
    else:
        outcome = ("No design of the grid has IMD3 with the load below today's product at every point.")
    notes = [
        "R_F2 was chosen before the sweep from AC runs alone, so that the geometric mean of A2 over the four "
        f"points equals the product's ({target:.2f}), by interpolating log A2 against log R_F2. R_F2 keeps its "
        "12 um wide rppd and its length is scaled. The geometric mean of A2 over the four points was:",
        "\n".join(scratch.csv_table(["m", "NL", "R_F2 chosen (ohm)"] + [f"R_F2 {value:g}" for value in RF2_SCAN],
                                    scan_rows)),
    ] + ([
        "No R_F2 in the scan restores A2 for " + ", ".join(f"m = {m} with NL = {nl}" for m, nl in unrestored)
        + ", so those designs were not swept. A2 tends to N2 g_u over the conductance at OUT2 as R_F2 grows, "
        "and with these loads it stays below the product's A2 over the whole scan (the table above)."
    ] if unrestored else []) + [
        "Today's product, run in the same way on the schematics (the last column gives its loadbenefit bench "
        "figure with the core extracted, which the qualification compares against):",
        "\n".join(scratch.csv_table(["point", "improvement (dB)", "IMD3 load (dBc)", "IMD3 no load (dBc)", "A2",
                                     "gain (dB)", "power (mW)", "IMD3 load, bench (dBc)"], product_rows)),
        outcome,
    ] + notes
    variant = (
        "The load is the stage 2 unit, NL of 1 or 2, with both gates AC-coupled from GL through one cap_cmim "
        "each (C_cp to GLP, C_cn to GLN, the unit's 0.49 pF) and biased through rppd from VBPL and VBNL "
        "(185 kohm per unit, corner near 1.8 MHz). R_FC still runs from OUT2 to GL. VBNL is the gate of a "
        "VBNL diode, one finger of the unit NMOS, fed at m/2 times the unit current by m/2 unit PMOS on VBP. "
        "VBPL is the gate of a VBPL diode, one finger of the unit PMOS, whose drain DPL is sunk by one finger "
        "of the unit NMOS on VBNL. Both diodes are level-shifted, so that no current source sits on VBNL or "
        "VBPL: VBNL sits halfway from the VBNL diode's drain DN to VDD on a 150 kohm rppd divider, and VBPL "
        "a V_GS below DPL on an NMOS follower of 1 um by 0.13 um with 150 kohm to VSS. VBNL is decoupled to "
        "VSS and VBPL to VDD by 3 pF each. The load then runs at about m times the unit current, at the "
        "unit's own density times m."
    )
    header = (["m", "NL", "R_F2 (ohm)", "point"] + ["improvement (dB)", "IMD3 load (dBc)", "IMD3 no load (dBc)",
                                                   "A2", "gain (dB)"] + OPERATING_HEADER)
    write_document(4, variant, header, rows, notes, points, time.monotonic() - start,
                   measurement=DENSITY_MEASUREMENT)
    return best


OPERATING_HEADER = (["I_u (uA)", "load NMOS (uA)", "load PMOS (uA)", "PMOS/NMOS", "VBPL (V)", "VBNL (V)"]
                    + [f"{label} margin (V)" for _, label in MARGINS] + ["power (mW)"])


def operating_cells(values):
    return ([f"{values['stage_current'] * 1e6:.1f}", f"{values['load_current'] * 1e6:.0f}",
             f"{values['load_pmos_current'] * 1e6:.0f}",
             f"{values['load_pmos_current'] / values['load_current']:.2f}",
             f"{values['vbpl_dc']:.3f}", f"{values['vbnl_dc']:.3f}"]
            + [f"{values[f'{name}_margin']:.3f}" for name, _ in MARGINS] + [f"{values['power_mw']:.2f}"])


def density_cells(measured, without_dbc, values):
    return [f"{without_dbc - measured.imd3_dbc:.2f}", f"{measured.imd3_dbc:.2f}", f"{without_dbc:.2f}",
            f"{values['stage_gain']:.2f}", f"{values['driver_gain']:.2f}"] + operating_cells(values)


DENSITY_MEASUREMENT = (
    "IMD3 is the worse of the products at 450 and 525 MHz over the weaker output tone, with tones at "
    "475 and 500 MHz each within 1% of 100 mV peak at OUT, from the level search of the benches. The "
    "improvement is IMD3 without the load less IMD3 with it, so a positive figure means the load helps. "
    "Without the load, LOAD and LF are tied together away from OUT2 and the load idles on its own bias. "
    "A2 is abs(v(OUT2)/v(X)) and the gain abs(v(OUT)/v(IN)) at 500 MHz, from an AC run of the circuit with "
    "the load. I_u is one stage 2 unit's current and the load's currents are its NMOS's and PMOS's at the DC "
    "point. A margin is abs(V_DS) less abs(V_DSsat) (the PSP model's vdss) at the DC point, and the power "
    "is the supply current times VDD there. The crossing rows give the DC point and AC figures alone."
)


# the choice of m

SS_HOT = scratch.Point(vdd=1.08, temp=105.0, corner="ss_hot", process="ss", res="wcs", cap="wcs")
ENVELOPE_V = 0.08


def restored_designs(points):
    """The grid's designs whose A2 R_F2 can restore, each at its R_F2, from AC runs alone."""
    scan = [Design()] + [Design(nl=nl, density=m, rf2=rf2) for m in DENSITIES for nl in DENSITY_NL for rf2 in RF2_SCAN]
    figures = operating_points("margins", scan)

    def a2_of(design):
        return [figures[(design.key, point.name)]["stage_gain"] for point in points]

    target = log_mean(a2_of(Design()))
    designs = []
    for m in DENSITIES:
        for nl in DENSITY_NL:
            rf2 = restored_rf2(a2_of, target, lambda value: Design(nl=nl, density=m, rf2=value))
            if rf2 is not None:
                designs.append(Design(nl=nl, density=m, rf2=float(rf2)))
    return designs


def margins():
    """The load's and its feeds' headroom at ss_hot and at the ff, 105 C, 1.08 V crossing."""
    start = time.monotonic()
    points = scratch.points()
    designs = restored_designs(points)
    tasks = []
    for where in (SS_HOT, CROSSING):
        folder = scratch.folder_of("margins", where.corner)
        header = scratch.write_header(folder, where)
        for design in designs:
            cells = scratch.build(design).write(folder / design.key / "cells.sp")
            tasks.append(((design.key, where.corner), scratch.operating_point,
                          (folder / design.key / "op", header, cells, f"margins {design.key} at {where.corner}", True)))
    results = scratch.run_all(tasks)
    rows = []
    for design in designs:
        for where, label in ((SS_HOT, "ss_hot"), (CROSSING, "ff, 1.08 V, 105 C")):
            values = results[(design.key, where.corner)]
            rows.append([str(design.density), str(design.nl), f"{design.rf2:g}", label,
                         f"{values['stage_gain']:.2f}", f"{values['driver_gain']:.2f}"] + operating_cells(values))
    fit = [design for design in designs if min(results[(design.key, where.corner)]["load_p_margin"]
                                               for where in (SS_HOT, CROSSING)) >= ENVELOPE_V]
    chosen = max(fit, key=lambda design: (design.density, -design.nl)) if fit else None
    verdict_text = (f"The largest m whose load PMOS keeps {ENVELOPE_V:g} V above V_DSsat at both is m = "
                    f"{chosen.density} with NL = {chosen.nl} (R_F2 = {chosen.rf2:g} ohm)." if chosen else
                    f"No design keeps {ENVELOPE_V:g} V above V_DSsat on its load PMOS at both.")
    path = DOC / "attempt4_margins.rst"
    lines = [
        ".. generated by scripts/loadbenefit_study.py margins (make loadbenefit-margins); do not edit",
        "",
        "The fourth attempt's designs, each at the R_F2 that restores A2, at the DC point and in AC at the "
        "locked corner ss_hot (ss, 1.08 V, 105 C, high resistors and capacitors) and at the crossing ff, "
        "1.08 V, 105 C with low resistors and capacitors, where the load PMOS has least room. The OUT2 "
        f"envelope at the two-tone peak takes about {ENVELOPE_V:g} V of the load's V_DS, so m is chosen as "
        "the largest whose load PMOS keeps that much above V_DSsat at both.",
        "",
        f"{scratch.run_origin()}. These runs took {(time.monotonic() - start) / 60:.0f} min.",
        "",
    ]
    lines += scratch.csv_table(["m", "NL", "R_F2 (ohm)", "where", "A2", "gain (dB)"] + OPERATING_HEADER, rows)
    lines += ["", verdict_text, ""]
    DOC.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))
    say(f"wrote {path}")
    return chosen or Design()


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("attempt", choices=["attempt1", "attempt2", "attempt3", "attempt4", "margins"])
    parser.add_argument("--jobs", type=int, default=scratch.JOBS, choices=range(1, scratch.MAX_JOBS + 1),
                        help="ngspice runs at once")
    args = parser.parse_args()
    scratch.JOBS = args.jobs
    start = time.monotonic()
    best = {"attempt1": attempt1, "attempt2": attempt2, "attempt3": attempt3, "attempt4": attempt4, "margins": margins}[args.attempt]()
    say(f"{args.attempt}: best design {best.key}, {(time.monotonic() - start) / 60:.1f} min")
    return 0


if __name__ == "__main__":
    sys.exit(main())
