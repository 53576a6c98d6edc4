"""Enable wake and shutdown tests."""

import numpy as np
import pytest

from robdrv.wake import edges, level_time, shutdown_time, wake_time

FREQUENCY = 500e6
PERIOD = 1 / FREQUENCY
EDGE = 0.2e-6
END = 2.2e-6
TIME = np.arange(0, END + PERIOD, PERIOD / 50)

# start, final and time constant of current, output mean and tone amplitude
RISING = (0, 0.01, 30e-9), (0, 0.6, 40e-9), (0, 0.3, 25e-9)
FALLING = (0.02, 0.01, 30e-9), (0.9, 0.6, 40e-9), (0.5, 0.3, 25e-9)


def approach(time, start, final, tau):
    return final + (start - final) * np.exp(-np.clip(time - EDGE, 0, None) / tau)


def bench(time, current, output, amplitude):
    tone = approach(time, *amplitude) * np.sin(2 * np.pi * FREQUENCY * time)
    return time, approach(time, *current), approach(time, *output) + tone


def crossing(start, final, tau, band):
    return tau * np.log(abs(start - final) / band)


def check(result, current, output, amplitude):
    # a one-period mean lags an exponential by about half a period
    expected = (crossing(*current, 0.02 * current[1]), crossing(*output, 0.01),
                crossing(*amplitude, 0.01 * amplitude[1]))
    settled = (result.current_settled, result.output_settled, result.amplitude_settled)
    assert settled == pytest.approx([instant + PERIOD / 2 for instant in expected], abs=PERIOD / 2)
    assert result.wake == max(settled)
    assert result.current == pytest.approx(current[1], rel=1e-3)
    assert result.output == pytest.approx(output[1], abs=1e-3)
    assert result.amplitude == pytest.approx(amplitude[1], rel=5e-3)


@pytest.mark.parametrize("waveforms", [RISING, FALLING], ids=["rising", "falling"])
def test_settling_tone_matches_exponentials(waveforms):
    check(wake_time(*bench(TIME, *waveforms), edge=EDGE, window_end=END), *waveforms)


@pytest.mark.parametrize("slowest", range(3), ids=["current", "output", "amplitude"])
def test_latest_of_three_counts(slowest):
    # the slow one settles after 80 to 90 ns and the others after 50 to 55 ns
    taus = [12e-9, 12e-9, 12e-9]
    taus[slowest] = 20e-9
    waveforms = [(start, final, tau) for (start, final, _), tau in zip(RISING, taus)]
    result = wake_time(*bench(TIME, *waveforms), edge=EDGE, window_end=END)
    check(result, *waveforms)
    assert result.wake == (result.current_settled, result.output_settled, result.amplitude_settled)[slowest]


def test_shutdown_crosses_ten_microamps():
    tau = 20e-9
    current = approach(TIME, 10e-3, 0.4e-6, tau)
    result = shutdown_time(TIME, current, edge=EDGE, window_end=END)
    assert result.settled
    assert result.threshold == 10e-6
    assert result.current == pytest.approx(0.4e-6, rel=1e-3)
    assert result.shutdown == pytest.approx(crossing(10e-3, 0.4e-6, tau, 9.6e-6) + PERIOD / 2, abs=PERIOD / 2)


def test_slow_leak_gives_failing_shutdown():
    # falls as 1/t and still draws 50 uA at the end of the window
    current = 10e-3 * 10e-9 / (np.clip(TIME - EDGE, 0, None) + 10e-9)
    result = shutdown_time(TIME, current, edge=EDGE, window_end=END)
    assert not result.settled
    assert result.shutdown == pytest.approx(END - EDGE)


def test_non_uniform_time_matches_uniform():
    steps = np.random.default_rng(1).uniform(0.3, 1.7, TIME.size)
    time = TIME[-1] * np.cumsum(steps) / steps.sum()

    # repeat one point as ngspice does at a breakpoint
    time = np.insert(time, 1000, time[1000])
    _, current, output = bench(time, *RISING)
    uniform_result = wake_time(*bench(TIME, *RISING), edge=EDGE, window_end=END)
    result = wake_time(time, current, output, edge=EDGE, window_end=END)
    assert result.wake == pytest.approx(uniform_result.wake, abs=PERIOD)
    assert result.amplitude == pytest.approx(uniform_result.amplitude, rel=5e-3)

    shutdown = approach(time, 10e-3, 0.4e-6, 20e-9)
    uniform_shutdown = approach(TIME, 10e-3, 0.4e-6, 20e-9)
    assert shutdown_time(time, shutdown, edge=EDGE, window_end=END).shutdown == pytest.approx(
        shutdown_time(TIME, uniform_shutdown, edge=EDGE, window_end=END).shutdown, abs=PERIOD)


def garble(word, time, current, output):
    if word == "non-finite":
        current = np.where(time > 1e-6, np.nan, current)
    elif word == "not increasing":
        time = np.r_[time[:100], time[98], time[101:]]
    elif word == "equal length":
        output = output[:-1]
    elif word == "not settled":
        output = output + 1e5 * time
    return time, current, output, time[-1] + 1e-9 if word == "outside" else EDGE


@pytest.mark.parametrize("word", ["non-finite", "not increasing", "equal length", "outside", "not settled"])
def test_garbled_input_fails(word):
    time, current, output, edge = garble(word, *bench(TIME, *RISING))
    with pytest.raises(ValueError, match=word):
        wake_time(time, current, output, edge=edge, window_end=END)


def test_level_time_matches_exponential():
    values = approach(TIME, 0, 8e-6, 50e-9)
    instant, final = level_time(TIME, values, edge=EDGE, window_end=END, band=0.02 * 8e-6)
    assert final == pytest.approx(8e-6, rel=1e-4)
    assert instant == pytest.approx(crossing(0, 8e-6, 50e-9, 0.02 * 8e-6) + PERIOD / 2, abs=PERIOD / 2)


def test_level_time_fails_unsettled():
    values = TIME * 1e3
    with pytest.raises(ValueError):
        level_time(TIME, values, edge=EDGE, window_end=END, band=1e-5)


def test_edges_found_both_ways():
    time = np.linspace(0, 10e-6, 10001)
    level = np.where((time > 3e-6) & (time < 7e-6), 1.2, 0.0)
    rising, falling = edges(time, level, 0.6)
    assert rising == pytest.approx([3e-6], abs=2e-9)
    assert falling == pytest.approx([7e-6], abs=2e-9)


def test_edges_reject_garbled_level():
    time = np.linspace(0, 1e-6, 11)
    level = np.zeros(11)
    level[4] = np.nan
    with pytest.raises(ValueError):
        edges(time, level, 0.6)
