"""Single-tone level search and harmonics in one ngspice session."""

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import spicerun
from .fourier import phasor
from .spiceout import SpiceOutputError, read_waveforms

FREQUENCY = 500e6
TARGET = 0.2
TOLERANCE = 0.01
ORDERS = (2, 3)

# Five periods from 10 ns on give HD2 within 0.1 dB and HD3 within 0.02 dB
# of the same run's periods from 30 ns on at tt. The 10 ps step limit gives 67
# points a period of the third harmonic and moves both by under 0.01 dB from
# a 5 ps limit, at half the run time.
SETTLE = 10e-9
STOP = 20e-9
STEP = "10p"

# The deck reads the gain to OUTPUT at FREQUENCY, sets the source for TARGET
# at the output, runs a transient, scales the source by the level that it
# gave and runs once more. Only alter changes the source between runs,
# because reset would parse the netlist again and draw new mismatch.
CONTROL = """
.control
set wr_singlescale
set wr_vecnames
set numdgt=12
{prelude}
* predict the level from the AC gain
ac lin 1 {frequency} {frequency}
let level = {target} / mag(v({output}))
set level = "$&level"

* run twice, correcting the level once
set pass = 1
repeat 2
  alter @vtone[sin] = [ 0 $level {frequency} ]
  tran 2p {stop} 0 {step}
  let tone_cos = v({output}) * cos(2 * pi * {frequency} * time)
  let tone_sin = v({output}) * sin(2 * pi * {frequency} * time)
  meas tran tone_c integ tone_cos from={settle} to={stop}
  meas tran tone_s integ tone_sin from={settle} to={stop}
  let tone = 2 * sqrt(tone_c * tone_c + tone_s * tone_s) / ({stop} - {settle})
  echo "pass $pass: tone $&tone V from $level V"
  set used = $level
  let level = $level * {target} / tone
  set level = "$&level"
  set pass = 2
end
wrdata {data} v({output})
let source_mv = 1e3 * $used
echo "source_mv = $&source_mv"
.endc
.end
"""


class LevelError(RuntimeError):
    """The output tone did not reach the target level."""


@dataclass(frozen=True)
class Result:
    tone_mv: float
    harmonics_dbc: dict
    figures: dict = field(default_factory=dict)
    data: Path | None = None


def tone_source(node):
    """One sine source from node to ground, AC 1 for the gain prediction."""
    return f"vtone {node} 0 dc 0 ac 1 sin(0 1m {FREQUENCY:.0f})"


def deck(title, circuit, output, data_file, header, netlist=None, prelude="", target=TARGET):
    """A whole level-search deck around circuit, which must use tone_source.

    header is the file of the corner's models, temperature and supply, and
    prelude holds control lines run first, at the DC point.
    """
    if not header:
        raise ValueError(f"{title}: no corner header, the deck would have no models, temperature or supply")
    lines = [f"* {title}", f".include {header}"]
    if netlist:
        lines.append(f".include {netlist}")
    lines += [".option method=gear reltol=1e-4", circuit]
    control = CONTROL.format(
        frequency=f"{FREQUENCY:.0f}", target=target, output=output, data=data_file,
        settle=f"{SETTLE:.3e}", stop=f"{STOP:.3e}", step=STEP,
        prelude=f"\n* DC point\nop\n{prelude}\n" if prelude else "",
    )
    return "\n".join(lines) + "\n" + control


def harmonics(time, value, frequency, start, stop, orders=ORDERS):
    """Fundamental peak amplitude and each harmonic in dBc over [start, stop]."""
    fundamental = abs(phasor(time, value, frequency, start, stop))
    if not fundamental > 0:
        raise ValueError(f"no fundamental at {frequency:.6g} Hz")
    levels = {}
    for order in orders:
        if order < 2:
            raise ValueError(f"harmonic order {order} is not a harmonic")
        amplitude = abs(phasor(time, value, order * frequency, start, stop))
        levels[order] = 20 * np.log10(amplitude / fundamental)
    return fundamental, levels


def check_level(tone, where="", target=TARGET):
    """Raise LevelError unless the output tone is within TOLERANCE of target."""
    if not abs(tone / target - 1) <= TOLERANCE:
        raise LevelError(f"{where}: output tone {tone * 1e3:.2f} mV, "
                         f"more than {TOLERANCE:.0%} from {target * 1e3:.1f} mV")


def run(folder, title, circuit, output, header, netlist=None, prelude="", target=TARGET):
    """Run one level search and return the harmonics at the target level.

    Raises LevelError when the final tone is more than TOLERANCE from target.
    """
    folder = Path(folder)
    if header and not Path(header).is_file():
        raise spicerun.SimulationError(f"{title}: corner header {header} does not exist")
    data = "tone.txt"
    text = deck(title, circuit, output, data, header, netlist, prelude, target)
    figures = spicerun.run_deck(folder, text)
    tone, levels = measure(folder / data, f"v({output})", target)
    return Result(tone_mv=tone * 1e3, harmonics_dbc=levels, figures=figures, data=folder / data)


def measure(path, vector, target=TARGET):
    """Fundamental and harmonics of one vector of a wrdata file, with the level checked."""
    time, (values,) = read_waveforms(path, [vector])
    try:
        tone, levels = harmonics(time, values, FREQUENCY, SETTLE, STOP)
    except ValueError as error:
        raise SpiceOutputError(f"{path}: {error}") from None
    check_level(tone, str(path), target)
    return tone, levels
