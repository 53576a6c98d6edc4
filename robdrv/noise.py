"""Output noise at one frequency."""

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

BOLTZMANN = 1.380649e-23
KELVIN = 273.15
REFERENCE_K = 290.0
TOTAL = "onoise_spectrum"
PREFIX = "onoise_"

# ngspice 45 refuses .noise under KLU, and a deck that falls back to another
# analysis would still print figures, so every solver line of the log is read.
SOLVER = re.compile(r"^Using (.+?) as Direct Linear Solver", re.MULTILINE)
SPARSE = "SPARSE 1.3"

# The kit's resistors are r3_cmc instances, the only generators of this name.
RESISTOR_GENERATOR = "_body thermal noise"

SUM_TOLERANCE = 1e-3
SOURCE_TOLERANCE = 0.01

LINE = re.compile(r"^(\S.*?)\s+=\s+([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)$")


class NoiseError(ValueError):
    """A noise run whose output is missing, garbled or fails a check."""


@dataclass(frozen=True)
class Result:
    output_nv: float
    source_nv: float
    nf_db: float
    source_ratio: float
    resistor_share: float
    resistors: dict = field(default_factory=dict)


def check_solver(log, where=""):
    """Raise NoiseError unless every analysis of the log used the sparse solver."""
    solvers = SOLVER.findall(log)
    if not solvers:
        raise NoiseError(f"{where}: the log names no linear solver")
    others = sorted(set(solvers) - {SPARSE})
    if others:
        raise NoiseError(f"{where}: the log names {', '.join(others)}, not only {SPARSE}")


def read_parts(path):
    """Names and densities (V/sqrt(Hz)) of a 'print all' of the noise plot, in file order.

    ngspice can give two generators of one device the same name, so the
    result is a list of pairs, not a dict.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise NoiseError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise NoiseError(f"{path}: cannot read ({error})") from None

    parts = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = LINE.match(line.strip())
        if not match:
            raise NoiseError(f"{path}:{number}: cannot read '{line.strip()}'")
        name, value = match.group(1), float(match.group(2))
        if not (math.isfinite(value) and value >= 0):
            raise NoiseError(f"{path}:{number}: {name} is {value}")
        if name.startswith(PREFIX):
            parts.append((name, value))
    if not any(name == TOTAL for name, _ in parts):
        raise NoiseError(f"{path}: no {TOTAL}")
    return parts


def devices(parts):
    """Each device's own density, by name without the prefix.

    A device is a name that other names extend with an underscore and a
    generator, as ngspice writes them.
    """
    stems = {name[:index] for name, _ in parts if name != TOTAL
             for index, letter in enumerate(name) if letter == "_"}
    totals = {}
    for name, value in parts:
        if name != TOTAL and name in stems:
            if name[len(PREFIX):] in totals:
                raise NoiseError(f"device {name} appears more than once")
            totals[name[len(PREFIX):]] = value
    return totals


def analyse(parts, source, gain, temp_c, resistance):
    """Output noise, noise figure and checks of one noise run.

    source is the instance name of the source resistor, gain the magnitude
    of OUT over the source's EMF at the same frequency and temp_c the
    source resistor's temperature. The noise figure takes the source at
    REFERENCE_K and every other device at its own temperature.
    """
    if not (gain > 0 and resistance > 0 and temp_c > -KELVIN):
        raise NoiseError(f"need gain > 0, resistance > 0 and a temperature above 0 K "
                         f"(got {gain}, {resistance}, {temp_c})")
    total = dict(parts)[TOTAL]
    own = devices(parts)

    # the devices add up to the total in power
    summed = math.sqrt(sum(value * value for value in own.values()))
    if not abs(summed / total - 1) <= SUM_TOLERANCE:
        raise NoiseError(f"the {len(own)} devices add up to {summed:.6e} V/sqrt(Hz), "
                         f"not the total {total:.6e}")

    # the source gives 4kTR times the gain squared
    if source not in own:
        raise NoiseError(f"no noise from the source resistor {source}")
    kelvin = temp_c + KELVIN
    expected = math.sqrt(4 * BOLTZMANN * kelvin * resistance) * gain
    ratio = (own[source] / expected) ** 2
    if not abs(ratio - 1) <= SOURCE_TOLERANCE:
        raise NoiseError(f"the source gives {own[source]:.6e} V/sqrt(Hz) at the output, "
                         f"{ratio:.4f} times 4kTR |gain|^2 ({expected:.6e})")

    # every kit resistor makes noise
    thermal = {name[len(PREFIX):-len(RESISTOR_GENERATOR)]: value
               for name, value in parts if name.endswith(RESISTOR_GENERATOR)}
    if not thermal:
        raise NoiseError("no kit resistor appears in the noise")
    silent = sorted(name for name, value in thermal.items() if value == 0)
    if silent:
        raise NoiseError(f"kit resistors without thermal noise: {', '.join(silent)}")
    missing = sorted(set(thermal) - set(own))
    if missing:
        raise NoiseError(f"kit resistors without a total: {', '.join(missing)}")
    resistors = {name: own[name] for name in thermal}
    share = sum(value * value for value in resistors.values()) / total ** 2

    # noise figure with the source at the reference temperature
    source_power = own[source] ** 2
    added = total ** 2 - source_power
    factor = 1 + added / (source_power * REFERENCE_K / kelvin)
    return Result(
        output_nv=total * 1e9,
        source_nv=own[source] * 1e9,
        nf_db=10 * math.log10(factor),
        source_ratio=ratio,
        resistor_share=share,
        resistors=resistors,
    )
