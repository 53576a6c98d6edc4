"""Model fits and runs at one corner."""

import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from . import levelsearch, modelfit, reference, spicerun
from .spiceout import SpiceOutputError, read_wrdata

SOURCE = spicerun.ROOT / "model" / "robdrv.va"
SETTLE = levelsearch.SETTLE
STOP = 60e-9

# Output levels of the single-tone sweep (V peak). They reach 200 mV, the
# peak of two 100 mV tones, and stop there, because a7 and above take over
# past it at the slow corners.
TARGETS = (0.02, 0.065, 0.11, 0.155, 0.2)

# the driver, and the driver with LOAD and LF tied away from OUT2
DRIVERS = {
    "load": (
        ".include {root}/cells/robdrv.sp\n"
        "xdut vdd 0 in out vdd robdrv\n",
        "xdut.vbp",
    ),
    "noload": (
        "xinput vdd 0 in x x vbp robdrv_input\n"
        "xcore vdd 0 x x out2 lf lf vbp vbpl vbnl robdrv_core\n"
        "xfollower vdd 0 out2 out vbn vdd 0 robdrv_follower\n"
        "xbias vdd 0 vbn 0 robdrv_bias\n"
        "xgmref vdd 0 vbp vbpl vbnl vdd 0 robdrv_gmref\n",
        "vbp",
    ),
}

BENCH = """vdd vdd 0 {vdd}
rsrc src in 50
cload out 0 1p
"""

# wrdata settings and the reference check at the DC point
START = """.control
set wr_singlescale
set wr_vecnames
set numdgt=12
op
{check}
"""

AC = """vsrc src 0 dc 0 ac 1
""" + START + """ac lin 37 {low:.0f} {high:.0f}
let gain = v(out) / v(in)
wrdata response.txt gain
.endc
.end
"""

# The source level of each point comes from the AC gain, so each output
# lands near its target. Only alter changes the source between runs.
SWEEP = """vsrc src 0 dc 0 ac 1 sin(0 1m {frequency:.0f})
""" + START + """ac lin 1 {frequency:.0f} {frequency:.0f}
let unit = 1 / mag(v(out))
set unit = "$&unit"
echo "# output_target_v file" > tone_levels.txt
foreach target {targets}
  let level = $target * $unit
  set level = "$&level"
  alter @vsrc[sin] = [ 0 $level {frequency:.0f} ]
  tran 2p {stop:.3e} 0 {step}
  wrdata tone_{{$target}}.txt v(in) v(out)
  echo "$target tone_{{$target}}.txt" >> tone_levels.txt
end
.endc
.end
"""

MODEL = """.model robdrv_model robdrv a1={a1:.9g} f_out={f_out:.9g} a3={a3:.9g} a5={a5:.9g} f_nl={f_nl:.9g}
rsrc src in 50
nmodel in out robdrv_model
cload out 0 1p
"""


@dataclass(frozen=True)
class Parameters:
    a1: float
    f_out: float
    a3: float = 0.0
    a5: float = 0.0
    f_nl: float = modelfit.F_NL_RANGE[1]

    def model_line(self):
        return MODEL.format(a1=self.a1, f_out=self.f_out, a3=self.a3, a5=self.a5, f_nl=self.f_nl)


def compile_model(folder):
    """Compile the Verilog-A source into folder and return the OSDI file."""
    if shutil.which("openvaf") is None:
        raise spicerun.SimulationError("openvaf is not on PATH, the model cannot be compiled")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / "robdrv.osdi"
    result = subprocess.run(["openvaf", str(SOURCE), "-o", str(target)], capture_output=True, text=True)
    (folder / "openvaf.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not target.is_file():
        raise spicerun.SimulationError(f"openvaf failed on {SOURCE} (see {folder / 'openvaf.log'})")
    return target


def _deck(title, header, netlist, driver, control, **fields):
    if not header:
        raise ValueError(f"{title}: no corner header, the deck would have no models, temperature or supply")
    circuit, vbp = DRIVERS[driver]
    lines = [f"* {title}", f".include {header}"]
    lines += [f".include {netlist}"] if netlist else []
    lines += [".option method=gear reltol=1e-4", circuit.format(root=spicerun.ROOT), reference.sense_line(vbp), BENCH]
    return "\n".join(lines) + control.format(check=reference.check_lines(), **fields)


def output_pole(folder, header, netlist=None, driver="load"):
    """Fit a1 and f_out to the transistors' AC response in the band."""
    folder = Path(folder)
    text = _deck(f"robdrv {driver} AC in the band", header, netlist, driver, AC,
                 low=modelfit.BAND[0], high=modelfit.BAND[1])
    figures = spicerun.run_deck(folder, text)
    frequency, vectors = read_wrdata(folder / "response.txt")
    if "gain" not in vectors:
        raise SpiceOutputError(f"{folder / 'response.txt'}: no vector 'gain'")
    return modelfit.output_pole(frequency, vectors["gain"]), figures


def prepare(folder, header, netlist=None, report=print):
    """Compile the model and fit a1 and f_out, the first steps of both model benches."""
    folder = Path(folder)
    report(f"compiling {SOURCE.name} in {folder / 'osdi'}")
    osdi = compile_model(folder / "osdi")
    report(f"AC response in {folder / 'ac'}")
    pole, figures = output_pole(folder / "ac", header, netlist)
    modelfit.check_residual(pole.residual, "the output pole fit", modelfit.AC_RESIDUAL_LIMIT)
    return osdi, pole, figures


def odd_terms(folder, header, pole, netlist=None, driver="load", targets=TARGETS):
    """Fit a3, a5 and f_nl to the transistors' single-tone sweep at 500 MHz."""
    folder = Path(folder)
    text = _deck(f"robdrv {driver} single-tone sweep", header, netlist, driver, SWEEP,
                 frequency=modelfit.FREQUENCY, targets=" ".join(f"{t:g}" for t in targets), stop=STOP,
                 step=levelsearch.STEP)
    figures = spicerun.run_deck(folder, text)
    amplitude, gain = modelfit.tone_gains(folder / "tone_levels.txt", SETTLE, STOP)
    if amplitude.size != len(targets):
        raise modelfit.FitError(f"{folder}: {amplitude.size} sweep points, expected {len(targets)}")
    return modelfit.odd_terms(amplitude, gain, pole.a1, pole.f_out), figures


def model_twotone(folder, header, parameters, osdi, target=levelsearch.TARGET):
    """Level search of the model at target per tone."""
    circuit = parameters.model_line() + levelsearch.tone_sources("src")
    return levelsearch.run(folder, "robdrv model two-tone", circuit, "out", header, target=target, osdi=[osdi])


def transistor_twotone(folder, header, netlist=None, driver="load", target=levelsearch.TARGET):
    """Level search of the transistors at target per tone."""
    circuit, vbp = DRIVERS[driver]
    text = circuit.format(root=spicerun.ROOT) + reference.sense_line(vbp) + "\n" + BENCH + levelsearch.tone_sources("src")
    return levelsearch.run(folder, f"robdrv {driver} two-tone", text, "out", header, netlist,
                           prelude=reference.check_lines(), target=target)


def model_gain(folder, header, parameters, osdi):
    """The model's small-signal gain at 500 MHz in dB, from an AC run of the model."""
    text = "\n".join([
        "* robdrv model small-signal gain",
        f".include {header}",
        parameters.model_line(),
        "vsrc src 0 dc 0 ac 1",
        ".control",
        f"ac lin 1 {modelfit.FREQUENCY:.0f} {modelfit.FREQUENCY:.0f}",
        "let model_gain_db = db(v(out) / v(in))",
        'echo "model_gain_db = $&model_gain_db"',
        ".endc",
        ".end",
    ])
    return spicerun.run_deck(folder, text, [osdi])["model_gain_db"]
