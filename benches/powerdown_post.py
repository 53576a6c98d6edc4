#!/usr/bin/env python3
"""robdrv power-down from a supply ramp with EN low: current and OUT with EN low, wake and shutdown."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from robdrv import modes  # noqa: E402


def main():
    time, vectors, supply = modes.read("powerdown.txt")
    (rise,), (fall,) = modes.enable_edges(time, vectors["v(en)"], supply, 1, 1)
    end = time[-1]

    # EN low before the wake and after the shutdown, the larger of each
    before = modes.power_down(time, vectors, rise)
    after = modes.power_down(time, vectors, end)
    modes.show("pd_current_before_ua", before[0] * 1e6)
    modes.show("pd_current_after_ua", after[0] * 1e6)
    modes.show("pd_current_ua", max(before[0], after[0]) * 1e6)
    modes.show("out_pd_mv", max(before[1], after[1]) * 1e3)
    ramp = time <= rise - modes.FINAL_WINDOW
    modes.show("out_ramp_mv", np.abs(vectors["v(out)"][ramp]).max() * 1e3)

    # wake, with its terms apart
    settled, restart, reference, vbp = modes.wake_terms(time, vectors, rise, fall)
    modes.show("wake_us", settled.wake * 1e6)
    modes.show("wake_supply_us", settled.current_settled * 1e6)
    modes.show("wake_output_us", settled.output_settled * 1e6)
    modes.show("wake_tone_us", settled.amplitude_settled * 1e6)
    modes.show("restart_us", restart * 1e6)
    modes.show("vbp_settle_us", vbp * 1e6)
    modes.show("unit_wake_ua", reference * 1e6)
    modes.show("on_current_ma", settled.current * 1e3)

    # shutdown, the falling edge to under 10 uA
    down = modes.shutdown(time, vectors, fall, end)
    modes.show("shutdown_us", down.shutdown * 1e6)
    if not down.settled:
        print(f"powerdown: the supply current stays above {down.threshold * 1e6:.3g} uA after EN falls")


if __name__ == "__main__":
    main()
