#!/usr/bin/env python3
"""Shortest benches at the corner crossings."""

import argparse
import concurrent.futures
import datetime
import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from robdrv import spicerun  # noqa: E402

ROOT = spicerun.ROOT
CELLS = ["robdrv_unit", "robdrv_input", "robdrv_core", "robdrv_follower", "robdrv_bias", "robdrv_gmref", "robdrv_enable"]

# Each crossing takes the process, supply and temperature of one end of the
# ranges and the passives of another, which no locked corner does.
CROSSINGS = {
    "ss_cold_high_supply": dict(process="ss", vdd=1.32, temp=-40, res="bcs", cap="wcs",
                                about="ss, -40 C, 1.32 V"),
    "ff_hot_low_supply": dict(process="ff", vdd=1.08, temp=105, res="bcs", cap="bcs",
                              about="ff, 105 C, 1.08 V"),
    "ss_cold_high_res": dict(process="ss", vdd=1.08, temp=-40, res="wcs", cap="wcs",
                             about="ss, -40 C, 1.08 V, high resistors"),
    "ff_cold_high_rc": dict(process="ff", vdd=1.32, temp=-40, res="wcs", cap="wcs",
                            about="ff, -40 C, 1.32 V, high resistors and capacitors"),
}

# bench, its post script, and the figures judged here against the specification's limits
BENCHES = {
    "ac": (None, {"gain_db": (12, None), "f_low_mhz": (None, 40), "f_high_mhz": (1000, None),
                  "load_balance": (0.9, None)}),
    "stability": ("benches/stability_post.py", {"pm_main_deg": (45, None), "pm_input_deg": (45, None),
                                                "pm_load_deg": (45, None)}),
    "startup": ("benches/startup_post.py", {"settle_us": (None, 5)}),
    "biasloops": ("benches/biasloops.py", {"pm_vbpl_deg": (45, None), "pm_vbnl_deg": (45, None)}),
    "powerdown": ("benches/powerdown_post.py", {"pd_current_ua": (None, 1), "out_pd_mv": (None, 50),
                                                "wake_us": (None, 3), "shutdown_us": (None, 1)}),
}

# The power-down bench also runs at ff, 105 C, 1.32 V. There and at the
# ff, 105 C, 1.08 V crossing, the leakage corner, the power-down current is
# held to 10 uA.
HIGH_SUPPLY_LEAKAGE = {
    "ff_hot_high_supply": dict(process="ff", vdd=1.32, temp=105, res="bcs", cap="bcs",
                               about="ff, 105 C, 1.32 V"),
}
LEAKAGE = {"ff_hot_low_supply", "ff_hot_high_supply"}
LEAKAGE_LIMITS = {"pd_current_ua": (None, 10)}

# benches that are scripts of their own, run with a header and a netlist like signoff's
COMMANDS = {"biasloops"}


def header(corner):
    """Model, temperature and supply lines of one crossing."""
    models = spicerun.pdk_root() / spicerun.MODELS
    return "\n".join([
        f".lib {models}/cornerMOSlv.lib mos_{corner['process']}",
        f".lib {models}/cornerRES.lib res_{corner['res']}",
        f".lib {models}/cornerCAP.lib cap_{corner['cap']}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
        ".option method=gear reltol=1e-4",
    ])


def cell_includes(core=None):
    """Include lines of every block, with an extracted core netlist in place of the schematic."""
    paths = [ROOT / "cells" / f"{name}.sp" for name in CELLS]
    if core:
        paths[CELLS.index("robdrv_core")] = Path(core).resolve()
    return [f".include {path}" for path in paths]


def deck(bench, corner, core):
    """The bench deck with the crossing's header and every cell in place of the top-level include."""
    text = (ROOT / "benches" / f"{bench}.sp").read_text()
    title, body = text.split("\n", 1)
    cells = cell_includes(core)
    include = f".include $ROOT/cells/robdrv.sp"
    if include not in body:
        raise SystemExit(f"crossings: {bench}.sp does not include the top level as expected")
    body = body.replace(include, "\n".join(cells + [f".include {ROOT / 'cells' / 'robdrv.sp'}"]))
    return f"{title}\n{header(corner)}\n{body.replace('$ROOT', str(ROOT))}"


def run_command(folder, bench, corner, core):
    """Run a command bench with the crossing's header and every cell's text as its netlist."""
    script, _ = BENCHES[bench]
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header(corner) + "\n")
    paths = [Path(line.split(maxsplit=1)[1]) for line in cell_includes(core)]
    (folder / "cells.spice").write_text("\n".join(path.read_text() for path in paths) + "\n")
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_HEADER=str(folder / "header.spice"),
                       SIGNOFF_NETLIST=str(folder / "cells.spice"))
    result = subprocess.run([sys.executable, str(ROOT / script)], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    (folder / "command.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise spicerun.SimulationError(f"{script} failed in {folder} (see command.log)")
    values = {}
    for line in result.stdout.splitlines():
        match = spicerun.FIGURE.match(line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def run_bench(folder, bench, corner, core):
    """Run one bench at one crossing and return its figures."""
    if bench in COMMANDS:
        return run_command(folder, bench, corner, core)
    post, _ = BENCHES[bench]
    values = spicerun.run_deck(folder, deck(bench, corner, core))
    if post:
        environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(corner["vdd"]),
                           SIGNOFF_TEMP=str(corner["temp"]))
        result = subprocess.run([sys.executable, str(ROOT / post)], cwd=ROOT, env=environment,
                                capture_output=True, text=True)
        (folder / "post.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise spicerun.SimulationError(f"{post} failed in {folder} (see post.log)")
        for line in result.stdout.splitlines():
            match = spicerun.FIGURE.match(line)
            if match:
                values[match.group(1)] = float(match.group(2))
    return values


def verdict(value, low, high):
    if low is not None and value < low:
        return "not met"
    if high is not None and value > high:
        return "not met"
    return "met"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="doc/crossings.rst")
    parser.add_argument("--workdir", default="build/crossings")
    parser.add_argument("--core", help="extracted core netlist to use in place of the schematic")
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)), help="runs side by side")
    args = parser.parse_args()
    core = Path(args.core).resolve() if args.core else None
    if core and not core.is_file():
        raise SystemExit(f"crossings: no core netlist {core}")

    # list every bench at every crossing, and the power-down bench at the high supply
    runs = [(name, corner, bench) for name, corner in CROSSINGS.items() for bench in BENCHES]
    runs += [(name, corner, "powerdown") for name, corner in HIGH_SUPPLY_LEAKAGE.items()]
    runs = [(name, corner, bench, dict(BENCHES[bench][1], **LEAKAGE_LIMITS)
             if bench == "powerdown" and name in LEAKAGE else BENCHES[bench][1])
            for name, corner, bench in runs]

    # run them side by side, one ngspice thread each
    def run(task):
        name, corner, bench, _ = task
        print(f"crossings: {bench} at {corner['about']} started", flush=True)
        values = run_bench(Path(args.workdir) / name / bench, bench, corner, core)
        print(f"crossings: {bench} at {corner['about']} finished", flush=True)
        return values

    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(run, runs))

    # judge the figures
    rows = []
    failed = 0
    for (name, corner, bench, limits), values in zip(runs, results):
        for figure, (low, high) in limits.items():
            if figure not in values:
                raise SystemExit(f"crossings: {bench} printed no {figure} at {name}")
            state = verdict(values[figure], low, high)
            failed += state != "met"
            limit = f"at least {low}" if low is not None else f"at most {high}"
            rows.append([corner["about"], bench, figure, f"{values[figure]:.4g}", limit, state])
        if "iref_ua" in values:
            rows.append([corner["about"], bench, "iref_ua", f"{values['iref_ua']:.4g}", "", "printed"])

    # write the table
    source = f"the extracted core ({core.name})" if core else "the schematic"
    lines = [
        ".. generated by scripts/crossings.py (make crossings); do not edit",
        "",
        f"Run on {datetime.date.today().isoformat()} in ngspice on {source}, outside CI.",
        "",
        ".. csv-table::",
        '   :header: "crossing", "bench", "figure", "value", "limit", "state"',
        "",
    ]
    lines += ["   " + ", ".join(f'"{cell}"' for cell in row) for row in rows]
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text("\n".join(lines) + "\n")
    print(f"crossings: wrote {args.out}, {failed} figures not met")
    return 0


if __name__ == "__main__":
    sys.exit(main())
