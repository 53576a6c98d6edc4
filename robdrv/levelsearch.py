"""Two-tone level search in one ngspice session."""

from dataclasses import dataclass, field
from pathlib import Path

from . import spicerun
from .twotone import imd3_file

TONE_LOW = 475e6
TONE_HIGH = 500e6
TARGET = 0.1
TOLERANCE = 0.01
SETTLE = 40e-9
STOP = 80e-9

# A 20 ps step limit, 100 points a period of the upper tone, gives IMD3 within
# 0.03 dB of a 5 ps limit at tt and ff_hot, in under half the run time. The
# model's single-tone sweep takes the same limit.
STEP = "20p"

# The tones are fed through 50 ohm from two sources in series. The deck reads
# the gain to OUTPUT at both tone frequencies, sets each source for TARGET at
# the output, runs a transient, scales each source by the tone level that it
# gave and runs once more. Only alter changes the sources between runs,
# because reset would parse the netlist again and draw new mismatch.
CONTROL = """
.control
set wr_singlescale
set wr_vecnames
set numdgt=12
{prelude}
* predict the levels from the AC gain
ac lin 1 {low} {low}
let level = {target} / mag(v({output}))
set level_low = "$&level"
ac lin 1 {high} {high}
let level = {target} / mag(v({output}))
set level_high = "$&level"

* run twice, correcting the levels once
set pass = 1
repeat 2
  alter @vtone_low[sin] = [ 0 $level_low {low} ]
  alter @vtone_high[sin] = [ 0 $level_high {high} ]
  tran 2p {stop} 0 {step}
  let low_cos = v({output}) * cos(2 * pi * {low} * time)
  let low_sin = v({output}) * sin(2 * pi * {low} * time)
  let high_cos = v({output}) * cos(2 * pi * {high} * time)
  let high_sin = v({output}) * sin(2 * pi * {high} * time)
  meas tran low_c integ low_cos from={settle} to={stop}
  meas tran low_s integ low_sin from={settle} to={stop}
  meas tran high_c integ high_cos from={settle} to={stop}
  meas tran high_s integ high_sin from={settle} to={stop}
  let tone_low = 2 * sqrt(low_c * low_c + low_s * low_s) / ({stop} - {settle})
  let tone_high = 2 * sqrt(high_c * high_c + high_s * high_s) / ({stop} - {settle})
  echo "pass $pass: tones $&tone_low V and $&tone_high V from $level_low V and $level_high V"
  set used_low = $level_low
  set used_high = $level_high
  let level = $level_low * {target} / tone_low
  set level_low = "$&level"
  let level = $level_high * {target} / tone_high
  set level_high = "$&level"
  set pass = 2
end
wrdata {data} v({output}){probes}
let source_low_mv = 1e3 * $used_low
let source_high_mv = 1e3 * $used_high
echo "source_low_mv = $&source_low_mv"
echo "source_high_mv = $&source_high_mv"
.endc
.end
"""


class LevelError(RuntimeError):
    """The output tones did not reach the target level."""


@dataclass(frozen=True)
class Result:
    imd3_dbc: float
    tone_low_mv: float
    tone_high_mv: float
    product_low_mv: float
    product_high_mv: float
    figures: dict = field(default_factory=dict)
    data: Path | None = None


def tone_sources(node):
    """Two series tone sources from ground to node, AC on the lower one."""
    return "\n".join([
        f"vtone_low {node} tone_mid dc 0 ac 1 sin(0 1m {TONE_LOW:.0f})",
        f"vtone_high tone_mid 0 dc 0 sin(0 1m {TONE_HIGH:.0f})",
    ])


def deck(title, circuit, output, data_file, header, netlist=None, prelude="", probes=(), target=TARGET):
    """A whole level-search deck around circuit, which must use tone_sources.

    header is the file of the corner's models, temperature and supply.
    prelude holds control lines run first, at the DC point, and probes
    are more vectors written beside the output.
    """
    if not header:
        raise ValueError(f"{title}: no corner header, the deck would have no models, temperature or supply")
    lines = [f"* {title}", f".include {header}"]
    if netlist:
        lines.append(f".include {netlist}")
    lines += [".option method=gear reltol=1e-4", circuit]
    control = CONTROL.format(
        low=f"{TONE_LOW:.0f}", high=f"{TONE_HIGH:.0f}", target=target, output=output,
        settle=f"{SETTLE:.3e}", stop=f"{STOP:.3e}", step=STEP, data=data_file,
        prelude=f"\n* DC point\nop\n{prelude}\n" if prelude else "",
        probes="".join(f" {probe}" for probe in probes),
    )
    return "\n".join(lines) + "\n" + control


def check_levels(tone_low, tone_high, where="", target=TARGET):
    """Raise LevelError unless both output tones are within TOLERANCE of target."""
    for tone in (tone_low, tone_high):
        if not abs(tone / target - 1) <= TOLERANCE:
            raise LevelError(
                f"{where}: output tones {tone_low * 1e3:.2f} mV and {tone_high * 1e3:.2f} mV, "
                f"more than {TOLERANCE:.0%} from {target * 1e3:.1f} mV")


def run(folder, title, circuit, output, header, netlist=None, prelude="", probes=(), target=TARGET, osdi=()):
    """Run one level search and return IMD3 at the target level per tone.

    The result carries the figures that the deck echoed and the path of the
    written waveforms, which hold the probes too. osdi lists compiled
    Verilog-A models that the circuit uses.

    Raises LevelError when a final tone is more than TOLERANCE from target.
    """
    folder = Path(folder)
    if header and not Path(header).is_file():
        raise spicerun.SimulationError(f"{title}: corner header {header} does not exist")
    data = "tones.txt"
    text = deck(title, circuit, output, data, header, netlist, prelude, probes, target)
    figures = spicerun.run_deck(folder, text, osdi)
    result = imd3_file(folder / data, f"v({output})", TONE_LOW, TONE_HIGH, SETTLE)
    check_levels(result.tone1, result.tone2, str(folder), target)
    return Result(
        imd3_dbc=result.imd3_dbc,
        tone_low_mv=result.tone1 * 1e3,
        tone_high_mv=result.tone2 * 1e3,
        product_low_mv=result.product_lower * 1e3,
        product_high_mv=result.product_upper * 1e3,
        figures=figures,
        data=folder / data,
    )
