"""Noise summary case."""

import math
from pathlib import Path

HERE = Path(__file__).resolve().parent
NAME = "noise_parts.txt"

BOLTZMANN = 1.380649e-23
TEMP_C = 27.0
RESISTANCE = 50.0
GAIN = 6.0
SOURCE = math.sqrt(4 * BOLTZMANN * (TEMP_C + 273.15) * RESISTANCE) * GAIN

# Generators of each device as ngspice prints them after a noise run. The
# MOS device names its flicker generator twice, as the kit's OSDI model does.
DEVICES = {
    "rsrc": [("thermal", SOURCE), ("1overf", 0.0)],
    "n.xdut.xs1u1.xn.nsg13_lv_nmos": [
        ("flicker", 0.0), ("flicker", 1e-10), ("idid", 3e-9), ("igig", 1e-9), ("rgate", 2e-10)],
    "n.xdut.xcore.x14.nr1": [
        ("body 1/f noise", 1e-12), ("body thermal noise", 1.2e-9),
        ("end 1 parasitic shot noise", 0.0), ("end 1 resistance thermal noise", 1e-10),
        ("end 2 parasitic shot noise", 0.0), ("end 2 resistance thermal noise", 1e-10)],
    "r.xdut.xinput.xcinp2.r1": [("1overf", 0.0), ("thermal", 5e-11)],
}


def device(generators):
    return math.sqrt(sum(value * value for _, value in generators))


def total():
    return math.sqrt(sum(device(generators) ** 2 for generators in DEVICES.values()))


def lines():
    """The summary in ngspice's order: frequency, input noise, then sorted names."""
    entries = []
    for name, generators in DEVICES.items():
        entries.append((f"onoise_{name}", device(generators)))
        entries += [(f"onoise_{name}_{generator}", value) for generator, value in generators]
    entries.append(("onoise_spectrum", total()))
    text = ["frequency = 5.000000000000e+08", f"inoise_spectrum = {total() / GAIN:.12e}"]
    text += [f"{name} = {value:.12e}" for name, value in sorted(entries)]
    return text


def main():
    (HERE / NAME).write_text("\n".join(lines()) + "\n")
    print(f"wrote {NAME}")


if __name__ == "__main__":
    main()
