"""Scratch copies of the driver for the load_benefit studies."""

import datetime
import hashlib
import math
import re
import subprocess
import sys
import threading
import tomllib
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from robdrv import levelsearch, spicerun  # noqa: E402
from robdrv.gateswing import pair_overdrive, peak_swing  # noqa: E402
from robdrv.spiceout import read_wrdata  # noqa: E402
from robdrv.twotone import imd3  # noqa: E402

ROOT = spicerun.ROOT
WORK = ROOT / "build" / "loadbenefit_study"
CELLS = ["robdrv_unit", "robdrv_input", "robdrv_core", "robdrv_follower", "robdrv_bias", "robdrv_gmref", "robdrv"]
ROW = "load_benefit"

# at most this many ngspice runs at once
JOBS = 3
MAX_JOBS = 6

N1 = 40
N2 = 30
LENGTH_UM = 0.2
RF2_OHM = 192.0
RF2_LENGTH = 8.5e-6
NMOS_WIDTH_UM = 5.0
PMOS_WIDTH_UM = 11.0
COUPLING_SIDE = 18e-6

# The divider's two rppd together come to about 1 kohm (w = 6 um at the
# typical 260 ohm/sq). Its Thevenin resistance at GL, 0.24 kohm at alpha 0.4,
# keeps the GL pole above 2 GHz for up to 16 load units, and the 1 kohm it
# puts across OUT2 costs little against R_F2.
DIVIDER_WIDTH = 6e-6
DIVIDER_LENGTH = 23.1e-6

TOP = """
.include {cells}
vdd vdd 0 {{vdd}}
rsrc src in 50
xdut vdd 0 in out robdrv
cload out 0 1p
"""

OPERATING_POINT = """* {title}
.include {header}
.option method=gear reltol=1e-4
{top}
vsrc src 0 dc 0 ac 1
.control
op
let reference_current = @n.xdut.xgmref.xpd.nsg13_lv_pmos[ids]
let stage_current = @n.xdut.xcore.xs2u1.xn.nsg13_lv_nmos[ids]
let stage_gmn = @n.xdut.xcore.xs2u1.xn.nsg13_lv_nmos[gm]
let stage_gmp = @n.xdut.xcore.xs2u1.xp.nsg13_lv_pmos[gm]
let load_current = @n.xdut.xcore.xldu1.xn.nsg13_lv_nmos[ids]
let load_gmn = @n.xdut.xcore.xldu1.xn.nsg13_lv_nmos[gm]
let load_gmp = @n.xdut.xcore.xldu1.xp.nsg13_lv_pmos[gm]
let x_dc = v(xdut.x)
let out2_dc = v(xdut.out2)
echo "reference_current = $&reference_current"
echo "stage_current = $&stage_current"
echo "stage_gmn = $&stage_gmn"
echo "stage_gmp = $&stage_gmp"
echo "load_current = $&load_current"
echo "load_gmn = $&load_gmn"
echo "load_gmp = $&load_gmp"
echo "x_dc = $&x_dc"
echo "out2_dc = $&out2_dc"
{extra}
ac lin 1 500e6 500e6
let stage_gain = mag(v(xdut.out2) / v(xdut.x))
let driver_gain = db(v(out) / v(in))
let divider_ratio = mag(v(xdut.xcore.gl) / v(xdut.out2))
echo "stage_gain = $&stage_gain"
echo "driver_gain = $&driver_gain"
echo "divider_ratio = $&divider_ratio"
.endc
.end
"""

REPLAY = """* {title}
.include {header}
.option method=gear reltol=1e-4
{circuit}
.control
set wr_singlescale
set wr_vecnames
tran 2p {stop:.3e} 0 5p
wrdata {data} {vectors}
echo "replay_done = 1"
.endc
.end
"""

PRINT_LOCK = threading.Lock()


class ScratchError(RuntimeError):
    """A scratch circuit that could not be built or measured."""


def say(message):
    with PRINT_LOCK:
        print(message, flush=True)


# load_benefit points

@dataclass(frozen=True)
class Point:
    vdd: float
    temp: float
    corner: str
    process: str
    res: str
    cap: str

    @property
    def name(self):
        return f"{self.vdd:.2f}V_{self.temp:g}C"

    @property
    def label(self):
        return f"{self.vdd:.2f} V, {self.temp:g} C"


def points():
    """The row's four points, from the limits file."""
    with open(spicerun.LIMITS, "rb") as handle:
        specs = [spec for spec in tomllib.load(handle)["spec"] if spec["name"] == ROW]
    if len(specs) != 1:
        raise ScratchError(f"{spicerun.LIMITS}: expected one row {ROW}, found {len(specs)}")
    spec = specs[0]
    (corner_name,) = spec["corners"]
    corner = spicerun.corners()[corner_name]
    return [
        Point(float(vdd), float(temp), corner_name, corner["process"], corner.get("res", "typ"), corner.get("cap", "typ"))
        for temp in spec["at"]["temp"] for vdd in spec["at"]["vdd"]
    ]


def write_header(folder, point):
    """Corner header of one point, in the layout that signoff gives a bench."""
    models = spicerun.pdk_root() / spicerun.MODELS
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "header.spice"
    path.write_text("\n".join([
        f"* {point.corner} at {point.label}",
        f".lib {models}/cornerMOSlv.lib mos_{point.process}",
        f".lib {models}/cornerRES.lib res_{point.res}",
        f".lib {models}/cornerCAP.lib cap_{point.cap}",
        ".option seed=1",
        f".temp {point.temp:g}",
        f".param vdd={point.vdd:g}",
        "",
    ]))
    return path


def corner_sentence(all_points):
    point = all_points[0]
    return (f"process {point.process}, resistors {point.res} and capacitors {point.cap} "
            f"(the {point.corner} passives)")


# cell text

def number(value):
    return f"{value:.6g}"


SOURCES = {}


# Every attempt is a variant of the replica-load driver, whose cells are read
# from this revision, the last with the load at stage 2's current density.
BASE = "38ee848"


def sources():
    """The replica-load driver's cell files, read once from the base revision."""
    if not SOURCES:
        SOURCES.update({name: git("show", f"{BASE}:cells/{name}.sp") + "\n" for name in CELLS})
    return SOURCES


def digest(texts):
    return hashlib.sha256("".join(texts[name] for name in CELLS).encode()).hexdigest()[:12]


class Netlist:
    """Text of every cell, changed only by checked substitutions."""

    def __init__(self):
        self.cells = dict(sources())

    def replace(self, cell, old, new, count=1):
        found = self.cells[cell].count(old)
        if found != count:
            raise ScratchError(f"{cell}: expected {count} of {old!r}, found {found}")
        self.cells[cell] = self.cells[cell].replace(old, new)

    def substitute(self, cell, pattern, new, count):
        text, found = re.subn(pattern, new, self.cells[cell], flags=re.MULTILINE)
        if found != count:
            raise ScratchError(f"{cell}: expected {count} lines matching {pattern!r}, found {found}")
        self.cells[cell] = text

    def text(self):
        return "\n".join(self.cells[name] for name in CELLS)

    def write(self, path):
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(self.text())
        return path


@dataclass(frozen=True)
class Design:
    nl: int = 1
    rf2: float = RF2_OHM
    n1: int = N1
    length: float = LENGTH_UM
    alpha: float = 0.0
    load: bool = True
    density: int = 0

    def without_load(self):
        # the density load idles on its own bias in both circuits
        return Design(rf2=self.rf2, n1=self.n1, length=self.length, load=False,
                      nl=self.nl if self.density else 1, density=self.density)

    @property
    def key(self):
        parts = [f"rf{self.rf2:g}", f"n{self.n1}", f"l{self.length:g}"]
        if self.density:
            parts.append(f"m{self.density}")
        if self.load:
            parts = [f"nl{self.nl}", f"a{self.alpha:g}"] + parts
        else:
            parts = ["noload"] + ([f"nl{self.nl}"] if self.density else []) + parts
        return "_".join(parts)

    @property
    def k(self):
        return self.nl / N2


# The density load's bias, added to robdrv_gmref. Each diode is one finger of
# the unit device (half a unit) at m I_u / 2, so it has the load's current
# density at half the current. Both diodes are level-shifted, with the feed in
# the diode's drain and the gate set from that drain, so neither VBNL nor VBPL
# carries a current source, and each diode's drain sits nearer OUT2, where the
# load's own drains are. VBNL sits halfway from DN to VDD on an rppd divider.
# VBPL sits a V_GS below DPL on a minimum-length NMOS follower, whose higher
# threshold keeps DPL near OUT2 at 105 C, where a 2 um follower let it fall to
# 0.25 V and the VBPL feed into triode.
DENSITY_BIAS = """* density load bias, m = {m}
xmfn DN VBP VDD VDD sg13_lv_pmos w={feed_width}u l=0.2u ng={feed_fingers}
xdn DN VBNL VSS VSS sg13_lv_nmos w=2.5u l=0.2u ng=1
xrsn1 VDD VBNL VSS rppd w=0.5e-6 l=48e-6 b=5
xrsn2 VBNL DN VSS rppd w=0.5e-6 l=48e-6 b=5
xcvbnl VBNL VSS cap_cmim w=45e-6 l=45e-6
xmfp DPL VBNL VSS VSS sg13_lv_nmos w=2.5u l=0.2u ng=1
xdp DPL VBPL VDD VDD sg13_lv_pmos w=5.5u l=0.2u ng=1
xsf VDD DPL VBPL VSS sg13_lv_nmos w=1u l=0.13u ng=1
xrsf VBPL VSS VSS rppd w=0.5e-6 l=48e-6 b=5
xcvbpl VBPL VDD cap_cmim w=45e-6 l=45e-6
"""


def unit_lines(prefix, count, ports, unit):
    return "".join(f"{prefix}{index} {ports} {unit}\n" for index in range(1, count + 1))


def build(design):
    """The cells of one design point."""
    netlist = Netlist()
    scale = design.length / LENGTH_UM
    long_units = design.length != LENGTH_UM
    unit = "robdrv_unit_long" if long_units else "robdrv_unit"
    side = number(COUPLING_SIDE * scale)

    # stage 1 count
    if design.n1 != N1:
        netlist.substitute("robdrv_input", r"^xs1u\d+ VDD VSS G1 G1P X robdrv_unit\n", "", N1)
        netlist.replace("robdrv_input", f"* stage 1, N1 = {N1} units\n",
                        f"* stage 1, N1 = {design.n1} units\n"
                        + unit_lines("xs1u", design.n1, "VDD VSS G1 G1P X", "robdrv_unit"))

    # R_F2, rppd 12 um wide
    if design.rf2 != RF2_OHM:
        netlist.replace("robdrv_core", "xrf2 OUT2 XF VSS rppd w=12e-6 l=8.5e-6 b=0",
                        f"xrf2 OUT2 XF VSS rppd w=12e-6 l={number(RF2_LENGTH * design.rf2 / RF2_OHM)} b=0")

    # longer unit for stage 2 and the load, with its own diode on VBPL
    if long_units:
        long_text = "".join(line for line in netlist.cells["robdrv_unit"].splitlines(keepends=True)
                            if not line.startswith("* L "))
        for old, new in [
            (".subckt robdrv_unit ", ".subckt robdrv_unit_long "),
            (".ends robdrv_unit", ".ends robdrv_unit_long"),
            (f"w={NMOS_WIDTH_UM:g}u l={LENGTH_UM:g}u", f"w={number(NMOS_WIDTH_UM * scale)}u l={number(design.length)}u"),
            (f"w={PMOS_WIDTH_UM:g}u l={LENGTH_UM:g}u", f"w={number(PMOS_WIDTH_UM * scale)}u l={number(design.length)}u"),
        ]:
            if long_text.count(old) != 1:
                raise ScratchError(f"robdrv_unit: expected one {old!r}")
            long_text = long_text.replace(old, new)
        netlist.cells["robdrv_unit"] += "\n" + long_text
        netlist.substitute("robdrv_core", r"^(xs2u\d+ VDD VSS) X (XP OUT2) robdrv_unit$", r"\1 XN \2 robdrv_unit_long", N2)
        netlist.substitute("robdrv_core", r"^(xcc2u\d+ XP X) cap_cmim w=18e-6 l=18e-6$",
                           rf"\1 cap_cmim w={side} l={side}", N2)

        # The longer NMOS needs a lower V_GS than stage 1's, which sets X. Stage 2's
        # NMOS gates are therefore coupled from X and self-biased from OUT2, and
        # R_F2 is DC-blocked, so that OUT2 and the load's gates sit at the longer
        # unit's own V_GS.
        nmos_side = number(COUPLING_SIDE * scale * math.sqrt(NMOS_WIDTH_UM / PMOS_WIDTH_UM))
        netlist.replace("robdrv_core", "xrf2 OUT2 XF VSS", "xrf2 OUT2 RFM VSS")
        netlist.replace("robdrv_core", "* stage 2 PMOS coupling and bias, one unit share each\n", "\n".join(
            ["* stage 2 NMOS coupling and self-bias, R_F2 blocking"]
            + [f"xcn2u{index} XN X cap_cmim w={nmos_side} l={nmos_side}" for index in range(1, N2 + 1)]
            + ["xrbn2 OUT2 XN VSS rppd w=0.5e-6 l=76e-6 b=0"]
            + [f"xcf2{index} RFM XF cap_cmim w=70e-6 l=70e-6" for index in range(1, 5)]
            + ["", "* stage 2 PMOS coupling and bias, one unit share each", ""]))
        netlist.replace("robdrv_gmref", ".subckt robdrv_gmref VDD VSS VBP\n", ".subckt robdrv_gmref VDD VSS VBP VBPL\n")
        netlist.replace("robdrv_gmref", ".ends robdrv_gmref", "\n".join([
            "* long unit bias",
            "xm5l VBPL VN VSS VSS sg13_lv_nmos w=128u l=2u ng=16",
            f"xpdl VBPL VBPL VDD VDD sg13_lv_pmos w={number(PMOS_WIDTH_UM * scale)}u l={number(design.length)}u ng=2",
            "xcvbpl VBPL VDD cap_cmim w=52e-6 l=52e-6",
            "",
            ".ends robdrv_gmref",
        ]))
        netlist.replace("robdrv", "xgmref VDD VSS VBP robdrv_gmref", "xgmref VDD VSS VBP VBPL robdrv_gmref")

    # active load units, their coupling and one shared R_b
    for line in ["* active load, NL = 1 unit\n", "xldu1 VDD VSS GL GLP LOAD robdrv_unit\n",
                 "xccl1 GLP GL cap_cmim w=18e-6 l=18e-6\n", "xrbl VBP GLP VSS rppd w=0.5e-6 l=60e-6 b=5\n",
                 "* load feedback\n", "xrfc LF GL VSS rppd w=6e-6 l=7.4e-6 b=0\n"]:
        netlist.replace("robdrv_core", line, "")
    load = [f"* active load, NL = {design.nl} unit{'s' if design.nl > 1 else ''}"]
    if design.density:
        # both gates coupled from GL, each biased from its own diode
        load += unit_lines("xldu", design.nl, "VDD VSS GLN GLP LOAD", unit).splitlines()
        load += [f"xccl{index} GLP GL cap_cmim w={side} l={side}" for index in range(1, design.nl + 1)]
        load += [f"xccn{index} GLN GL cap_cmim w={side} l={side}" for index in range(1, design.nl + 1)]
        load.append(f"xrbl VBPL GLP VSS rppd w=0.5e-6 l={number(60e-6 / design.nl)} b=5")
        load.append(f"xrbn VBNL GLN VSS rppd w=0.5e-6 l={number(60e-6 / design.nl)} b=5")
    else:
        load += unit_lines("xldu", design.nl, "VDD VSS GL GLP LOAD", unit).splitlines()
        load += [f"xccl{index} GLP GL cap_cmim w={side} l={side}" for index in range(1, design.nl + 1)]
        load.append(f"xrbl VBP GLP VSS rppd w=0.5e-6 l={number(60e-6 / design.nl)} b=5")
    if design.alpha:
        resistor = DIVIDER_LENGTH * (1 - design.alpha)
        lower = DIVIDER_LENGTH * design.alpha
        load += [
            "",
            f"* load gate divider, alpha = {design.alpha:g}",
            f"xrfc LF GL VSS rppd w={number(DIVIDER_WIDTH)} l={number(resistor)} b=0",
            f"xrd GL REP VSS rppd w={number(DIVIDER_WIDTH)} l={number(lower)} b=0",
            "",
            "* OUT2 bias replica, decoupled",
            f"xrep VDD VSS REP REPP REP {unit}",
            f"xccrep REPP REP cap_cmim w={side} l={side}",
            "xrbrep VBP REPP VSS rppd w=0.5e-6 l=60e-6 b=5",
            "xcrep1 REP VSS cap_cmim w=45e-6 l=45e-6",
            "xcrep2 REP VSS cap_cmim w=45e-6 l=45e-6",
        ]
    else:
        # R_FC scaled in width with NL, so that the GL pole stays where it is
        load += ["", "* load feedback", f"xrfc LF GL VSS rppd w={number(6e-6 * design.nl)} l=7.4e-6 b=0"]
    netlist.replace("robdrv_core", ".ends robdrv_core", "\n".join(load) + "\n\n.ends robdrv_core")

    # density load bias and its ports
    if design.density:
        netlist.replace("robdrv_core", ".subckt robdrv_core VDD VSS X XF OUT2 LOAD LF VBP\n",
                        ".subckt robdrv_core VDD VSS X XF OUT2 LOAD LF VBP VBPL VBNL\n")
        netlist.replace("robdrv_gmref", ".subckt robdrv_gmref VDD VSS VBP\n", ".subckt robdrv_gmref VDD VSS VBP VBPL VBNL\n")
        netlist.replace("robdrv_gmref", ".ends robdrv_gmref", DENSITY_BIAS.format(
            m=design.density, feed_width=number(PMOS_WIDTH_UM * design.density / 2), feed_fingers=design.density)
            + "\n.ends robdrv_gmref")
        netlist.replace("robdrv", "xgmref VDD VSS VBP robdrv_gmref", "xgmref VDD VSS VBP VBPL VBNL robdrv_gmref")

    # top level, the load on OUT2 or idling on its own
    ends = "OUT2 OUT2" if design.load else "LF LF"
    bias = "VBPL" if long_units else ("VBP VBPL VBNL" if design.density else "VBP")
    netlist.replace("robdrv", "xcore VDD VSS X X OUT2 OUT2 OUT2 VBP robdrv_core",
                    f"xcore VDD VSS X X OUT2 {ends} {bias} robdrv_core")
    return netlist


# runs

def folder_of(*parts):
    path = WORK.joinpath(*parts)
    path.mkdir(parents=True, exist_ok=True)
    return path


def top(cells):
    return TOP.format(cells=cells)


def headroom_lines(devices):
    """V_DS - V_DSsat of each (name, instance, kind) at the DC point, as echoed figures."""
    lines = []
    for name, instance, kind in devices:
        device = f"@n.xdut.{instance}.n{kind}"
        lines += [f"let {name}_margin = abs({device}[vds]) - abs({device}[vdss])",
                  f'echo "{name}_margin = $&{name}_margin"']
    return "\n".join(lines)


# the density load's devices and its bias, at the DC point
DENSITY_DEVICES = [
    ("load_n", "xcore.xldu1.xn", "sg13_lv_nmos"),
    ("load_p", "xcore.xldu1.xp", "sg13_lv_pmos"),
    ("feed_n", "xgmref.xmfn", "sg13_lv_pmos"),
    ("diode_n", "xgmref.xdn", "sg13_lv_nmos"),
    ("feed_p", "xgmref.xmfp", "sg13_lv_nmos"),
    ("diode_p", "xgmref.xdp", "sg13_lv_pmos"),
]
DENSITY_FIGURES = "\n".join([
    "let load_pmos_current = abs(@n.xdut.xcore.xldu1.xp.nsg13_lv_pmos[ids])",
    'echo "load_pmos_current = $&load_pmos_current"',
    "let vbpl_dc = v(xdut.vbpl)",
    'echo "vbpl_dc = $&vbpl_dc"',
    "let vbnl_dc = v(xdut.vbnl)",
    'echo "vbnl_dc = $&vbnl_dc"',
    "let dpl_dc = v(xdut.xgmref.dpl)",
    'echo "dpl_dc = $&dpl_dc"',
    "let dn_dc = v(xdut.xgmref.dn)",
    'echo "dn_dc = $&dn_dc"',
    "let power_mw = -1e3 * i(vdd) * v(vdd)",
    'echo "power_mw = $&power_mw"',
    headroom_lines(DENSITY_DEVICES),
])
DENSITY_NEEDED = ["load_pmos_current", "vbpl_dc", "vbnl_dc", "dpl_dc", "dn_dc", "power_mw"] + [
    f"{name}_margin" for name, _, _ in DENSITY_DEVICES]
PLAIN_FIGURES = "\n".join(["let power_mw = -1e3 * i(vdd) * v(vdd)", 'echo "power_mw = $&power_mw"'])


def operating_point(folder, header, cells, title, density=False):
    """Unit currents and g_m at the DC point, and A2, gain and GL/OUT2 at 500 MHz."""
    deck = OPERATING_POINT.format(title=title, header=header, top=top(cells),
                                  extra=DENSITY_FIGURES if density else PLAIN_FIGURES)
    values = spicerun.run_deck(folder, deck)
    needed = ["reference_current", "stage_current", "stage_gmn", "stage_gmp", "load_current", "load_gmn",
              "load_gmp", "x_dc", "out2_dc", "stage_gain", "driver_gain", "divider_ratio", "power_mw"]
    needed += DENSITY_NEEDED if density else []
    missing = [name for name in needed if name not in values]
    if missing:
        raise ScratchError(f"{folder}: no {', '.join(missing)} in run.log")

    # a reference left in its zero state shows as idle units
    if min(values["reference_current"], values["stage_current"]) < 20e-6:
        raise ScratchError(f"{folder}: reference {values['reference_current'] * 1e6:.1f} uA and stage 2 unit "
                           f"{values['stage_current'] * 1e6:.1f} uA, the g_m reference has not started")
    return values


def search(folder, header, cells, title):
    """Level search at OUT, and the source levels that it ended with."""
    circuit = top(cells) + levelsearch.tone_sources("src")
    result = levelsearch.run(folder, title, circuit, "out", header)
    figures = {}
    for line in (folder / "run.log").read_text().splitlines():
        match = spicerun.FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    for name in ("source_low_mv", "source_high_mv"):
        if name not in figures:
            raise ScratchError(f"{folder}: no {name} in run.log")
    return result, (figures["source_low_mv"] * 1e-3, figures["source_high_mv"] * 1e-3)


def fixed_sources(levels):
    """The level search's two tone sources, set to fixed levels."""
    text = levelsearch.tone_sources("src")
    for name, level, frequency in (("low", levels[0], levelsearch.TONE_LOW), ("high", levels[1], levelsearch.TONE_HIGH)):
        old = f"sin(0 1m {frequency:.0f})"
        if text.count(old) != 1:
            raise ScratchError(f"tone source {name} is not written as {old!r}")
        text = text.replace(old, f"sin(0 {level!r} {frequency:.0f})")
    return text


def replay(folder, header, circuit, levels, vectors, title):
    """One two-tone transient at fixed source levels; returns time and the vectors."""
    data = "waves.txt"
    deck = REPLAY.format(title=title, header=header, circuit=circuit + fixed_sources(levels),
                         stop=levelsearch.STOP, data=data, vectors=" ".join(vectors))
    spicerun.run_deck(folder, deck)
    t, waves = read_wrdata(folder / data)
    missing = [vector for vector in vectors if vector not in waves]
    if missing:
        raise ScratchError(f"{folder}: {data} lacks {', '.join(missing)}")
    return t, waves


def output_imd3(t, waves, where):
    result = imd3(t, waves["v(out)"], levelsearch.TONE_LOW, levelsearch.TONE_HIGH, levelsearch.SETTLE)
    levelsearch.check_levels(result.tone1, result.tone2, where)
    return result


@dataclass
class Measured:
    imd3_dbc: float
    figures: dict
    stage_swing: float
    load_swing: float
    stage_overdrive: float
    load_overdrive: float

    @property
    def stage_ratio(self):
        return self.stage_swing / self.stage_overdrive

    @property
    def load_ratio(self):
        return self.load_swing / self.load_overdrive


def measure_with_load(folder, header, design, title):
    """Operating point, AC, level search and gate swings of one design with its load on OUT2."""
    cells = build(design).write(folder / "cells.sp")
    figures = operating_point(folder / "op", header, cells, title, density=bool(design.density))
    result, levels = search(folder / "search", header, cells, title)

    # the density sweep tabulates its operating point, not the gate swings
    if design.density:
        return Measured(imd3_dbc=result.imd3_dbc, figures=figures, stage_swing=math.nan, load_swing=math.nan,
                        stage_overdrive=math.nan, load_overdrive=math.nan)

    # replay the final transient to see the gates
    stage_gate = "v(xdut.x)" if design.length == LENGTH_UM else "v(xdut.xcore.xn)"
    vectors = ["v(out)", stage_gate, "v(xdut.xcore.gl)"]
    t, waves = replay(folder / "replay", header, top(cells), levels, vectors, title)
    again = output_imd3(t, waves, str(folder / "replay"))
    if abs(again.imd3_dbc - result.imd3_dbc) > 0.05:
        raise ScratchError(f"{folder}: replay reads {again.imd3_dbc:.3f} dBc against the level search's "
                           f"{result.imd3_dbc:.3f} dBc")
    window = (again.t_start, again.t_stop)
    stage_overdrive = pair_overdrive(figures["stage_current"], figures["stage_gmn"] + figures["stage_gmp"])
    load_overdrive = pair_overdrive(figures["load_current"], figures["load_gmn"] + figures["load_gmp"])
    return Measured(
        imd3_dbc=result.imd3_dbc,
        figures=figures,
        stage_swing=peak_swing(t, waves[stage_gate], *window),
        load_swing=peak_swing(t, waves["v(xdut.xcore.gl)"], *window),
        stage_overdrive=stage_overdrive,
        load_overdrive=load_overdrive,
    )


def measure_without_load(folder, header, design, title):
    cells = build(design).write(folder / "cells.sp")
    result, _ = search(folder / "search", header, cells, title)
    return result.imd3_dbc


def run_all(tasks):
    """Run (key, function, arguments) tasks on JOBS threads, each with one ngspice at a time."""
    results = {}
    with ThreadPoolExecutor(max_workers=min(JOBS, MAX_JOBS)) as pool:
        futures = {pool.submit(function, *arguments): key for key, function, arguments in tasks}
        done, pending = wait(futures, return_when=FIRST_EXCEPTION)
        for future in done:
            if future.exception() is not None:
                for other in pending:
                    other.cancel()
                raise future.exception()
        for future, key in futures.items():
            results[key] = future.result()
    return results


# documents

def ngspice_version():
    output = subprocess.run(["ngspice", "-v"], capture_output=True, text=True).stdout
    match = re.search(r"ngspice-(\S+)", output)
    if not match:
        raise ScratchError("cannot read the ngspice version")
    return f"ngspice-{match.group(1)}"


def git(*arguments):
    result = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise ScratchError(f"git {' '.join(arguments)} failed: {result.stderr.strip()}")
    return result.stdout.strip()


def run_sentence(all_points):
    """Date, simulator, corner and the state of cells/ that the run read."""
    return (f"{run_origin()}, at {corner_sentence(all_points)}, "
            f"{', '.join(f'({point.label})' for point in all_points[:-1])} and ({all_points[-1].label}).")


def run_origin():
    """Date, simulator and the cells that the run read."""
    return (f"Run on {datetime.date.today().isoformat()} with {ngspice_version()} on the schematics of the "
            f"replica-load driver's cells/ at revision {BASE} (sha256 of the seven cell files "
            f"{digest(sources())})")


def csv_table(header, rows):
    lines = [".. csv-table::", "   :header: " + ", ".join(f'"{name}"' for name in header), ""]
    lines += ["   " + ", ".join(f'"{cell}"' if "," in cell else cell for cell in row) for row in rows]
    return lines


def phase_deg(value):
    """Angle in degrees, wrapped to (-180, 180]."""
    angle = float(np.degrees(np.angle(value)))
    return angle + 360.0 if angle <= -180.0 else angle

