#!/usr/bin/env python3
"""robdrv EN toggled three times: every wake and shutdown, and the restart of the unit current from zero."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from robdrv import modes  # noqa: E402

TOGGLES = 3


def main():
    time, vectors, supply = modes.read("toggle.txt")
    # EN follows the supply ramp, so its first rise is the ramp's, not a toggle
    rises, falls = modes.enable_edges(time, vectors["v(en)"], supply, TOGGLES + 1, TOGGLES)
    rises, end = rises[1:], time[-1]

    # the unit current as the driver started, before the first toggle, from the replica on VBP
    started = modes.window(time, vectors["unit"], falls[0]).mean()
    if not started > 0:
        raise ValueError(f"the replica unit carries {started:.3g} A before the first toggle")
    modes.show("unit_start_ua", started * 1e6)

    wakes, shutdowns, ratios, zeros = [], [], [], []
    for number, (fall, rise) in enumerate(zip(falls, rises), 1):
        stop = falls[number] if number < TOGGLES else end
        down = modes.shutdown(time, vectors, fall, rise)
        zero = abs(modes.window(time, vectors["unit"], rise).mean())
        settled, restart, reference, vbp = modes.wake_terms(time, vectors, rise, stop)
        ratio = reference / started
        modes.show(f"shutdown{number}_us", down.shutdown * 1e6)
        modes.show(f"unit_off{number}_ua", zero * 1e6)
        modes.show(f"wake{number}_us", settled.wake * 1e6)
        modes.show(f"restart{number}_us", restart * 1e6)
        modes.show(f"vbp_settle{number}_us", vbp * 1e6)
        modes.show(f"wake_supply{number}_us", settled.current_settled * 1e6)
        modes.show(f"unit_wake{number}_ua", reference * 1e6)
        modes.show(f"restart_ratio{number}", ratio)
        wakes.append(settled.wake)
        shutdowns.append(down.shutdown)
        ratios.append(ratio)
        zeros.append(zero)

    modes.show("wake_worst_us", max(wakes) * 1e6)
    modes.show("shutdown_worst_us", max(shutdowns) * 1e6)
    modes.show("restart_ratio_min", min(ratios))
    modes.show("unit_off_worst_ua", max(zeros) * 1e6)


if __name__ == "__main__":
    main()
