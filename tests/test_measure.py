import math

import numpy as np
import pytest

from hokwakeosc import measure

HIGH = 1.8
LEVEL = 0.9
EDGE = 4e-9
STEP = 1e-9


def pulse_train(edges, end, step=STEP):
    """Sampled 0 to 1.8 V signal, low at the start, whose crossings of 0.9 V are at edges."""
    times, values = [0.0], [0.0]
    level = 0.0
    for edge in edges:
        times += [edge - EDGE / 2, edge + EDGE / 2]
        values += [level, HIGH - level]
        level = HIGH - level
    times.append(end)
    values.append(level)
    t = np.arange(0.0, end, step)
    return t, np.interp(t, times, values)


def square(freq=1e6, duty_pct=30.0, periods=10, start=0.1e-6):
    period = 1 / freq
    edges = []
    for index in range(periods):
        edges += [start + index * period, start + (index + duty_pct / 100) * period]
    return pulse_train(edges, start + periods * period + 0.05e-6)


def test_crossings_at_known_edges():
    t, v = pulse_train([1e-6, 1.3e-6, 2e-6, 2.45e-6], 3e-6)
    assert measure.crossings(t, v, LEVEL, "rise") == pytest.approx([1e-6, 2e-6], abs=1e-12)
    assert measure.crossings(t, v, LEVEL, "fall") == pytest.approx([1.3e-6, 2.45e-6], abs=1e-12)


def test_crossings_interpolate_between_samples():
    t = np.array([0.0, 1.0, 2.0])
    v = np.array([0.0, 1.0, 0.0])
    assert measure.crossings(t, v, 0.25, "rise") == pytest.approx([0.25])
    assert measure.crossings(t, v, 0.25, "fall") == pytest.approx([1.75])


@pytest.mark.parametrize(
    "t, v",
    [
        ([0.0, 1.0, 2.0], [0.0, 1.0]),
        ([0.0, 1.0, float("nan")], [0.0, 1.0, 0.0]),
        ([0.0, 1.0, 2.0], [0.0, float("nan"), 0.0]),
        ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0]),
        ([0.0, 1.0, 1.0], [0.0, 1.0, 0.0]),
        ([], []),
        ([0.0], [1.0]),
    ],
)
def test_crossings_reject_garbled_input(t, v):
    with pytest.raises(ValueError):
        measure.crossings(t, v, 0.5, "rise")


def test_crossings_reject_unknown_edge():
    with pytest.raises(ValueError):
        measure.crossings([0.0, 1.0], [0.0, 1.0], 0.5, "up")


def test_frequency_of_square_wave():
    t, v = square(1e6, 30.0)
    assert measure.frequency(t, v, LEVEL) == pytest.approx(1e6, rel=1e-6)
    t, v = square(0.5e6, 30.0)
    assert measure.frequency(t, v, LEVEL) == pytest.approx(0.5e6, rel=1e-6)


def test_frequency_skips_startup_edges():
    # two slow startup cycles at 0.5 MHz, then 1 MHz
    edges = [0.1e-6, 1.1e-6, 2.1e-6, 3.1e-6]
    edges += [4.1e-6 + index * 1e-6 + offset for index in range(6) for offset in (0.0, 0.5e-6)]
    t, v = pulse_train(edges, 10.5e-6)
    assert measure.frequency(t, v, LEVEL, skip=2) == pytest.approx(1e6, rel=1e-6)
    assert measure.frequency(t, v, LEVEL, skip=0) < 0.9e6


def test_frequency_count_limits_periods():
    periods = [1.0e-6, 1.0e-6, 1.0e-6, 0.5e-6, 0.5e-6]
    edges, time = [], 0.1e-6
    for period in periods:
        edges += [time, time + period / 2]
        time += period
    t, v = pulse_train(edges + [time], time + 0.1e-6)
    assert measure.frequency(t, v, LEVEL, skip=0, count=3) == pytest.approx(1e6, rel=1e-6)
    assert measure.frequency(t, v, LEVEL, skip=0) == pytest.approx(5 / 4e-6, rel=1e-6)


def test_frequency_needs_two_periods_after_skip():
    t, v = square(1e6, 50.0, periods=4)
    with pytest.raises(ValueError):
        measure.frequency(t, v, LEVEL, skip=2)
    with pytest.raises(ValueError):
        measure.frequency(t, v, LEVEL, skip=0, count=5)
    with pytest.raises(ValueError):
        measure.frequency(t, v, LEVEL, skip=0, count=1)
    with pytest.raises(ValueError):
        measure.frequency(t, np.zeros_like(t), LEVEL)


def test_duty_of_square_wave():
    t, v = square(1e6, 30.0)
    assert measure.duty(t, v, LEVEL) == pytest.approx(30.0, abs=0.5)
    assert measure.duty(t, HIGH - v, LEVEL) == pytest.approx(70.0, abs=0.5)


def test_duty_averages_cycles():
    edges = [0.1e-6, 0.3e-6, 1.1e-6, 1.5e-6, 2.1e-6, 2.3e-6, 3.1e-6, 3.5e-6, 4.1e-6]
    t, v = pulse_train(edges, 4.5e-6)
    assert measure.duty(t, v, LEVEL, skip=0) == pytest.approx(30.0, abs=1e-6)


def test_duty_rejects_missing_cycles():
    t, v = square(1e6, 30.0, periods=2)
    with pytest.raises(ValueError):
        measure.duty(t, v, LEVEL, skip=2)
    with pytest.raises(ValueError):
        measure.duty(t, np.full_like(t, HIGH), LEVEL)


def test_pulse_widths_are_complete_pulses_only():
    t, v = pulse_train([1e-6, 1.45e-6, 2e-6, 2.3e-6, 3e-6], 3.5e-6)
    high, low = measure.pulse_widths(t, v, LEVEL)
    assert high == pytest.approx([0.45e-6, 0.3e-6], abs=1e-12)
    assert low == pytest.approx([0.55e-6, 0.7e-6], abs=1e-12)


def test_pulse_widths_reject_a_flat_signal():
    t = np.linspace(0, 1e-6, 101)
    with pytest.raises(ValueError):
        measure.pulse_widths(t, np.zeros_like(t), LEVEL)


@pytest.mark.parametrize("widths", [(0.45, 0.30), (0.30, 0.45)])
def test_narrowest_pulse_ratio_in_either_order(widths):
    period = 1e-6
    edges = []
    for index, width in enumerate(widths):
        edges += [0.1e-6 + index * period, 0.1e-6 + index * period + width * period]
    edges.append(0.1e-6 + len(widths) * period)
    t, v = pulse_train(edges, 2.5e-6)
    assert measure.narrowest_pulse_ratio(t, v, LEVEL, period) == pytest.approx(0.30, abs=1e-6)


def test_narrowest_pulse_ratio_sees_low_pulses():
    t, v = pulse_train([0.1e-6, 0.9e-6, 1.0e-6, 1.5e-6], 2e-6)
    assert measure.narrowest_pulse_ratio(t, v, LEVEL, 1e-6) == pytest.approx(0.1, abs=1e-6)


def test_narrowest_pulse_ratio_rejects_bad_input():
    t, v = square()
    with pytest.raises(ValueError):
        measure.narrowest_pulse_ratio(t, v, LEVEL, 0.0)
    with pytest.raises(ValueError):
        measure.narrowest_pulse_ratio(t, np.zeros_like(t), LEVEL, 1e-6)


def test_settling_time_rising_and_falling():
    tau, t0 = 1e-6, 2e-6
    t = np.linspace(0, 20e-6, 20001)
    elapsed = np.clip(t - t0, 0, None)
    expected = t0 + tau * math.log(100)

    rising = 1 - np.exp(-elapsed / tau)
    assert measure.settling_time(t, rising, t0, 0.01, final=1.0) == pytest.approx(expected, rel=1e-3)

    falling = 1 + np.exp(-elapsed / tau)
    assert measure.settling_time(t, falling, t0, 0.01, final=1.0) == pytest.approx(expected, rel=1e-3)


def test_settling_time_takes_the_last_entry():
    t = np.arange(0, 10.0, 0.5)
    v = np.zeros_like(t)
    v[t < 2] = 1.0
    v[t == 6] = 0.5
    assert measure.settling_time(t, v, 0.0, 0.1) == pytest.approx(6.4)


def test_settling_time_default_final_is_last_value():
    t = np.linspace(0, 10, 1001)
    v = 3 - 3 * np.exp(-t)
    v[-1] = 3.0
    assert measure.settling_time(t, v, 0.0, 0.03) == pytest.approx(math.log(100), rel=1e-3)


def test_settling_time_raises_when_never_settled():
    t = np.linspace(0, 1, 101)
    with pytest.raises(ValueError):
        measure.settling_time(t, t, 0.0, 0.01, final=2.0)
    with pytest.raises(ValueError):
        measure.settling_time(t, t, 2.0, 0.01)
    with pytest.raises(ValueError):
        measure.settling_time(t, t, 0.0, 0.0)


def test_error_pct():
    assert measure.error_pct(1.01e6) == pytest.approx(1.0)
    assert measure.error_pct(0.99e6) == pytest.approx(1.0)
    assert measure.error_pct(2e6) == pytest.approx(100.0)
    assert measure.error_pct(1.5e5, target_hz=1e5) == pytest.approx(50.0)
    for bad in (0.0, -1e6, float("nan")):
        with pytest.raises(ValueError):
            measure.error_pct(bad)


@pytest.mark.parametrize("values", [[1.0, -3.0, 2.0], [-3.0, 1.0], [1.0, -3.0], [3.0, -1.0], [-1.0, 3.0]])
def test_worst_is_largest_magnitude(values):
    assert measure.worst(values) == 3.0


@pytest.mark.parametrize("values", [[], [1.0, float("nan")]])
def test_worst_rejects_bad_input(values):
    with pytest.raises(ValueError):
        measure.worst(values)


def test_first_rise_after():
    t, v = pulse_train([1e-6, 1.6e-6, 2e-6, 2.5e-6, 3e-6], 3.5e-6)
    assert measure.first_rise_after(t, v, LEVEL, 1.5e-6) == pytest.approx(2e-6, abs=1e-12)
    assert measure.first_rise_after(t, v, LEVEL, 0.0) == pytest.approx(1e-6, abs=1e-12)
    assert measure.first_rise_after(t, v, LEVEL, 2.2e-6) == pytest.approx(3e-6, abs=1e-12)
    with pytest.raises(ValueError):
        measure.first_rise_after(t, v, LEVEL, 3.1e-6)
