"""Stand-alone ngspice runs."""

import os
import re
import subprocess
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "robdrv.limits.toml"
MODELS = "ihp-sg13g2/libs.tech/ngspice/models"
OSDI = "ihp-sg13g2/libs.tech/ngspice/osdi"

# One thread a run, so that parallel runs share the cores evenly.
SPICEINIT = """set num_threads=1
set ng_nomodcheck
osdi {osdi}/psp103.osdi
osdi {osdi}/psp103_nqs.osdi
osdi {osdi}/r3_cmc.osdi
osdi {osdi}/mosvar.osdi
"""

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


class SimulationError(RuntimeError):
    """An ngspice run that failed or printed no figures."""


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not Path(root, MODELS).is_dir():
        raise SimulationError(f"PDK_ROOT does not hold {MODELS}")
    return Path(root)


def corners():
    """Corners of the project's limits file, by name."""
    with open(LIMITS, "rb") as handle:
        return {corner["name"]: corner for corner in tomllib.load(handle)["corner"]}


def corner_lines(name):
    """Model, temperature and supply lines of one corner."""
    corner = corners()[name]
    models = pdk_root() / MODELS
    process = corner["process"]
    res = corner.get("res", "typ")
    cap = corner.get("cap", "typ")
    return "\n".join([
        f".lib {models}/cornerMOSlv.lib mos_{process}",
        f".lib {models}/cornerRES.lib res_{res}",
        f".lib {models}/cornerCAP.lib cap_{cap}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ])


def signoff_header():
    """Corner header that signoff writes for a command bench, from SIGNOFF_HEADER."""
    header = os.environ.get("SIGNOFF_HEADER")
    if not header:
        raise SimulationError(
            "SIGNOFF_HEADER is not set: run the bench through signoff, whose header holds the corner's "
            "models, temperature and supply")
    if not Path(header).is_file():
        raise SimulationError(f"SIGNOFF_HEADER names {header}, which does not exist")
    return header


def failure(returncode, errors, log):
    """One line on why an ngspice run failed, for the report that prints only the last line.

    A negative return code is the signal that ended ngspice (9, SIGKILL, is
    also what the kernel's out-of-memory killer sends); with no error line,
    the log's last line is given.
    """
    if returncode < 0:
        status = f"ended by signal {-returncode}"
    else:
        status = f"exit status {returncode}"
    if errors:
        shown = "; ".join(line.strip() for line in errors[:3])
        more = f" and {len(errors) - 3} more" if len(errors) > 3 else ""
        return f"{status}, {shown}{more}"
    last = [line.strip() for line in log.splitlines() if line.strip()]
    return f"{status}, last line: {last[-1] if last else '(empty log)'}"


def run_deck(folder, deck, osdi=()):
    """Run one deck in its own folder and return the figures that it echoed.

    osdi lists more compiled Verilog-A models to load beside the kit's.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    init = SPICEINIT.format(osdi=pdk_root() / OSDI)
    for path in osdi:
        if not Path(path).is_file():
            raise SimulationError(f"compiled model {path} does not exist")
        init += f"osdi {Path(path).resolve()}\n"
    (folder / ".spiceinit").write_text(init)
    (folder / "run.sp").write_text(deck)
    result = subprocess.run(
        ["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True
    )
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    errors = re.findall(r"^\s*Error.*$", log, re.MULTILINE | re.IGNORECASE)
    if result.returncode != 0 or errors:
        raise SimulationError(f"ngspice failed in {folder} ({failure(result.returncode, errors, log)}; see run.log)")
    values = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            values[match.group(1)] = float(match.group(2))
    if not values:
        raise SimulationError(f"ngspice printed no figures in {folder}")
    return values
