import numpy as np
import pytest

from hokwakeosc import measure
from hokwakeosc.runner import SimulationError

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


def clock_square(freq, stop, duty=0.5, start=0.0, step=1e-9):
    t = np.arange(0, stop, step)
    phase = ((t - start) * freq) % 1
    v = np.where((t >= start) & (phase < duty), HIGH, 0.0)
    return t, v


def levels(t, edges, first=0.0):
    """Rail-to-rail signal that toggles at each edge time, starting at first."""
    v = np.full(len(t), first)
    for edge in edges:
        v = np.where(t >= edge, HIGH - v, v)
    return v


# clock frequency

def test_clock_frequency_of_known_square():
    t, v = clock_square(1.25e6, 14e-6)
    assert measure.clock_frequency(t, v, HIGH) == pytest.approx(1.25e6, rel=1e-3)
    t, v = clock_square(0.625e6, 14e-6)
    assert measure.clock_frequency(t, v, HIGH) == pytest.approx(0.625e6, rel=1e-3)


def test_clock_frequency_ignores_start_up():
    t, v = clock_square(1e6, 14e-6)
    slow = t < 2.5e-6
    v[slow] = np.where((t[slow] * 0.5e6) % 1 < 0.5, HIGH, 0.0)
    assert measure.clock_frequency(t, v, HIGH) == pytest.approx(1e6, rel=2e-3)


def test_clock_frequency_fails_when_not_running():
    t = np.arange(0, 14e-6, 1e-9)
    with pytest.raises(SimulationError, match="does not run"):
        measure.clock_frequency(t, np.zeros_like(t), HIGH)
    t, v = clock_square(1e6, 14e-6)
    with pytest.raises(SimulationError, match="rail to rail"):
        measure.clock_frequency(t, 0.3 * HIGH + 0.4 * v, HIGH)
    v[t > 9e-6] = 0.0
    with pytest.raises(SimulationError, match="stops"):
        measure.clock_frequency(t, v, HIGH)


def test_clock_frequency_rejects_garbled_input():
    t, v = clock_square(1e6, 14e-6)
    with pytest.raises(SimulationError, match="samples"):
        measure.clock_frequency(t[:-1], v, HIGH)
    v[100] = np.nan
    with pytest.raises(SimulationError):
        measure.clock_frequency(t, v, HIGH)


# wake-up times

def wake_record(ready_after, rewake_after, on=1e-6, pulse=16e-6, width=50e-9, drop=0.3e-6):
    t = np.arange(0, 30e-6, 1e-9)
    en = levels(t, [on, pulse, pulse + width])
    clock_ok = levels(t, [on + ready_after, pulse + drop, pulse + width + rewake_after])
    return t, en, clock_ok


def test_wake_times_known_answer():
    t, en, clock_ok = wake_record(9.4e-6, 8.7e-6)
    ready, rewake = measure.wake_times(t, en, clock_ok, HIGH)
    assert ready == pytest.approx(9.4e-6, abs=3e-9)
    assert rewake == pytest.approx(8.7e-6, abs=3e-9)
    t, en, clock_ok = wake_record(4.7e-6, 10.2e-6)
    ready, rewake = measure.wake_times(t, en, clock_ok, HIGH)
    assert ready == pytest.approx(4.7e-6, abs=3e-9)
    assert rewake == pytest.approx(10.2e-6, abs=3e-9)


def test_wake_times_fail_without_clock_ok():
    t, en, clock_ok = wake_record(9.4e-6, 8.7e-6)
    with pytest.raises(SimulationError, match="does not rise"):
        measure.wake_times(t, en, np.zeros_like(t), HIGH)
    clock_ok[t > 16.5e-6] = 0.0
    with pytest.raises(SimulationError, match="again"):
        measure.wake_times(t, en, clock_ok, HIGH)


def test_wake_times_fail_when_clock_ok_is_high_early():
    t, en, clock_ok = wake_record(9.4e-6, 8.7e-6)
    with pytest.raises(SimulationError, match="high when en rises"):
        measure.wake_times(t, en, HIGH - clock_ok, HIGH)


def test_wake_times_fail_on_a_swapped_enable():
    t, en, clock_ok = wake_record(9.4e-6, 8.7e-6)
    with pytest.raises(SimulationError, match="en has"):
        measure.wake_times(t, HIGH - en, clock_ok, HIGH)
    with pytest.raises(SimulationError, match="en has"):
        measure.wake_times(t, np.zeros_like(t), clock_ok, HIGH)


# clean cycles before clock_ok

def start_up_record(periods, ok_after_rise, ok_shift=5e-9, first=0.2e-6, stop=16e-6):
    """clk_raw with the given periods and then 1 us ones, and clock_ok rising ok_shift after rise ok_after_rise."""
    rises = [first]
    for period in periods:
        rises.append(rises[-1] + period)
    while rises[-1] < stop - 1.5e-6:
        rises.append(rises[-1] + 1e-6)
    edges = []
    for index, rise in enumerate(rises[:-1]):
        edges += [rise, rise + (rises[index + 1] - rise) / 2]
    t = np.arange(0, stop, 1e-9)
    clk_raw = levels(t, edges)
    clock_ok = levels(t, [rises[ok_after_rise - 1] + ok_shift])
    return t, clk_raw, clock_ok


RUNTS = [124e-9, 498e-9, 903e-9]


def test_clean_cycles_known_answer():
    t, clk_raw, clock_ok = start_up_record(RUNTS, 12)
    count, settled = measure.clean_cycles(t, clk_raw, clock_ok, HIGH, 16e-6)
    assert count == 8
    assert settled == pytest.approx(1e-6, rel=1e-3)
    t, clk_raw, clock_ok = start_up_record(RUNTS, 9)
    assert measure.clean_cycles(t, clk_raw, clock_ok, HIGH, 16e-6)[0] == 5


def test_clean_cycles_stop_at_clock_ok():
    t, clk_raw, clock_ok = start_up_record(RUNTS, 12, ok_shift=-5e-9)
    assert measure.clean_cycles(t, clk_raw, clock_ok, HIGH, 16e-6)[0] == 7


def test_clean_cycles_are_consecutive_from_clock_ok():
    t, clk_raw, clock_ok = start_up_record([300e-9, 1e-6, 600e-9, 1.06e-6], 10)
    assert measure.clean_cycles(t, clk_raw, clock_ok, HIGH, 16e-6)[0] == 5
    t, clk_raw, clock_ok = start_up_record([300e-9, 1e-6, 600e-9, 1.04e-6], 10)
    assert measure.clean_cycles(t, clk_raw, clock_ok, HIGH, 16e-6)[0] == 6


def test_clean_cycles_fail_when_never_settled():
    t, clk_raw, clock_ok = start_up_record(RUNTS, 12)
    rises = 0.2e-6 + np.cumsum([0] + [0.6e-6 * 1.08 ** k for k in range(20)])
    edges = [edge for rise, next_rise in zip(rises, rises[1:]) for edge in (rise, (rise + next_rise) / 2)]
    with pytest.raises(SimulationError, match="not settled"):
        measure.clean_cycles(t, levels(t, edges), clock_ok, HIGH, 16e-6)


def test_clean_cycles_fail_on_missing_or_garbled_input():
    t, clk_raw, clock_ok = start_up_record(RUNTS, 12)
    with pytest.raises(SimulationError, match="never rises"):
        measure.clean_cycles(t, clk_raw, np.zeros_like(t), HIGH, 16e-6)
    with pytest.raises(SimulationError, match="edges between"):
        measure.clean_cycles(t, clk_raw, clock_ok, HIGH, 11e-6)
    with pytest.raises(SimulationError, match="samples"):
        measure.clean_cycles(t[:-1], clk_raw, clock_ok, HIGH, 16e-6)
    clk_raw[2000] = np.nan
    with pytest.raises(SimulationError):
        measure.clean_cycles(t, clk_raw, clock_ok, HIGH, 16e-6)


# clean cycles of a new range before clock_ok, and the delay from one edge to another

def range_change_record(old, new, old_count, first_new, new_count, ok_after, ok_shift=20e-9):
    """clk_raw of old_count periods old, one period first_new, then new_count periods new.

    clock_ok rises ok_shift after the rise that ends new period ok_after; the change is at
    the end of the old periods.
    """
    rises = [0.5e-6]
    for period in [old] * old_count + [first_new] + [new] * new_count:
        rises.append(rises[-1] + period)
    edges = []
    for rise, next_rise in zip(rises, rises[1:]):
        edges += [rise, (rise + next_rise) / 2]
    t = np.arange(0, rises[-1] + 0.2e-6, 10e-9)
    change = rises[old_count]
    ready = rises[old_count + 1 + ok_after] + ok_shift
    return t, levels(t, edges), ready, change


def test_clean_cycles_before_known_answer_into_a_slower_range():
    t, clk_raw, ready, change = range_change_record(1e-6, 2e-6, 6, 1.5e-6, 14, 9)
    count, settled = measure.clean_cycles_before(t, clk_raw, HIGH, ready, t[-1], change)
    assert count == 9
    assert settled == pytest.approx(2e-6, rel=1e-3)


def test_clean_cycles_before_known_answer_into_a_faster_range():
    t, clk_raw, ready, change = range_change_record(2e-6, 1e-6, 4, 1.5e-6, 16, 11)
    count, settled = measure.clean_cycles_before(t, clk_raw, HIGH, ready, t[-1], change)
    assert count == 11
    assert settled == pytest.approx(1e-6, rel=1e-3)


def test_clean_cycles_before_count_only_after_the_start():
    # old and new periods alike: without a start the old range's periods count too
    t, clk_raw, ready, change = range_change_record(1e-6, 1e-6, 6, 1e-6, 14, 9)
    assert measure.clean_cycles_before(t, clk_raw, HIGH, ready, t[-1], change)[0] == 9
    assert measure.clean_cycles_before(t, clk_raw, HIGH, ready, t[-1])[0] == 16


def test_clean_cycles_before_stop_at_ready():
    t, clk_raw, ready, change = range_change_record(1e-6, 2e-6, 6, 1.5e-6, 14, 9)
    early = ready - 40e-9
    assert measure.clean_cycles_before(t, clk_raw, HIGH, early, t[-1], change)[0] == 8


def test_clean_cycles_before_fail_on_missing_or_garbled_input():
    t, clk_raw, ready, change = range_change_record(1e-6, 2e-6, 6, 1.5e-6, 14, 9)
    with pytest.raises(SimulationError, match="edges between"):
        measure.clean_cycles_before(t, clk_raw, HIGH, ready, ready + 3e-6, change)
    with pytest.raises(SimulationError, match="samples"):
        measure.clean_cycles_before(t[:-1], clk_raw, HIGH, ready, t[-1], change)
    with pytest.raises(SimulationError):
        measure.clean_cycles_before(t, np.zeros_like(t), HIGH, ready, t[-1], change)
    clk_raw[500] = np.nan
    with pytest.raises(SimulationError):
        measure.clean_cycles_before(t, clk_raw, HIGH, ready, t[-1], change)


def test_clean_cycles_before_fail_when_not_settled_after_ready():
    t, clk_raw, ready, change = range_change_record(1e-6, 2e-6, 6, 1.5e-6, 14, 9)
    rises = measure.crossings(t, clk_raw, LEVEL, "rise")
    late = rises[-3]
    stretched = np.where(t > late, levels(t - late, [0.4e-6, 1.9e-6, 3.4e-6]), clk_raw)
    with pytest.raises(SimulationError, match="not settled"):
        measure.clean_cycles_before(t, stretched, HIGH, ready, t[-1], change)


def test_delay_after_known_answer_each_edge():
    t = np.arange(0, 20e-6, 1e-9)
    cause = levels(t, [2e-6, 5e-6, 9e-6, 13e-6])
    effect = levels(t, [2.3e-6, 6.2e-6, 10.1e-6, 13.9e-6])
    start, delay = measure.delay_after(t, cause, effect, LEVEL, "rise", 8e-6)
    assert start == pytest.approx(9e-6, abs=2e-9)
    assert delay == pytest.approx(1.1e-6, abs=2e-9)
    start, delay = measure.delay_after(t, cause, effect, LEVEL, "fall", 8e-6)
    assert start == pytest.approx(13e-6, abs=2e-9)
    assert delay == pytest.approx(0.9e-6, abs=2e-9)
    start, delay = measure.delay_after(t, cause, effect, LEVEL, "fall", 3e-6)
    assert start == pytest.approx(5e-6, abs=2e-9)
    assert delay == pytest.approx(1.2e-6, abs=2e-9)


def test_delay_after_fails_without_an_effect():
    t = np.arange(0, 20e-6, 1e-9)
    cause = levels(t, [2e-6, 5e-6, 9e-6, 13e-6])
    effect = levels(t, [2.3e-6, 6.2e-6, 10.1e-6])
    with pytest.raises(ValueError, match="no fall"):
        measure.delay_after(t, cause, effect, LEVEL, "fall", 12e-6)
    with pytest.raises(ValueError, match="no rise"):
        measure.delay_after(t, cause, effect, LEVEL, "rise", 14e-6)
    with pytest.raises(ValueError):
        measure.delay_after(t, cause, effect, LEVEL, "rise", float("nan"))


# ramp readers

def test_first_crossing_after_a_time():
    t, v = pulse_train([1e-6, 1.6e-6, 2e-6, 2.5e-6, 3e-6], 3.5e-6)
    assert measure.first_crossing(t, v, LEVEL, "rise", 1.5e-6) == pytest.approx(2e-6, abs=1e-12)
    assert measure.first_crossing(t, v, LEVEL, "rise", 0.0) == pytest.approx(1e-6, abs=1e-12)
    assert measure.first_crossing(t, v, LEVEL, "fall", 1.7e-6) == pytest.approx(2.5e-6, abs=1e-12)
    with pytest.raises(ValueError):
        measure.first_crossing(t, v, LEVEL, "rise", 3.1e-6)


def test_ramp_line_of_known_slope():
    t = np.arange(0, 2e-6, 1e-9)
    released = 0.5e-6
    v = np.where(t < released, 0.004, 0.004 + 1.25e6 * (t - released))
    v = np.minimum(v, 1.8)
    slope, intercept = measure.ramp_line(t, v, 0.0, 0.1, 0.6)
    assert slope == pytest.approx(1.25e6, rel=1e-6)
    assert slope * released + intercept == pytest.approx(0.004, abs=1e-6)

    # a falling ramp, or one that stops short, is refused
    with pytest.raises(ValueError):
        measure.ramp_line(t, 1.8 - v, 0.0, 0.1, 0.6)
    with pytest.raises(ValueError):
        measure.ramp_line(t, np.minimum(v, 0.5), 0.0, 0.1, 0.6)
    with pytest.raises(ValueError):
        measure.ramp_line(t, v, 0.0, 0.6, 0.1)
    with pytest.raises(ValueError):
        measure.ramp_line(t[:-1], v, 0.0, 0.1, 0.6)


# frequency between two counted rising edges

def test_rise_frequency_known_answer():
    t, v = pulse_train([1e-6, 1.3e-6, 2e-6, 2.3e-6, 3e-6, 3.5e-6, 4e-6, 4.7e-6, 5.5e-6, 5.6e-6], 6e-6)
    # rises at 1, 2, 3, 4 and 5.5 us
    assert measure.rise_frequency(t, v, HIGH, 1, 4) == pytest.approx(1e6, rel=1e-4)
    assert measure.rise_frequency(t, v, HIGH, 3, 5) == pytest.approx(2 / 2.5e-6, rel=1e-4)
    assert measure.rise_frequency(t, v, HIGH, 4, 5) == pytest.approx(1 / 1.5e-6, rel=1e-4)


def test_rise_frequency_counts_rising_edges_only():
    # the falls are far from the middle of each period, so counting them would show
    t, v = pulse_train([1e-6, 1.1e-6, 2e-6, 2.1e-6, 3e-6, 3.1e-6, 5e-6, 5.1e-6], 6e-6)
    assert measure.rise_frequency(t, v, HIGH, 2, 4) == pytest.approx(2 / 3e-6, rel=1e-4)


def test_rise_frequency_fails_on_missing_or_garbled_input():
    t, v = pulse_train([1e-6, 1.5e-6, 2e-6, 2.5e-6, 3e-6, 3.5e-6], 4e-6)
    with pytest.raises(SimulationError, match="3 rising edges, need 4"):
        measure.rise_frequency(t, v, HIGH, 1, 4)
    with pytest.raises(ValueError):
        measure.rise_frequency(t, v, HIGH, 3, 2)
    with pytest.raises(ValueError):
        measure.rise_frequency(t, v, HIGH, 0, 2)
    with pytest.raises(SimulationError, match="not rail to rail"):
        measure.rise_frequency(t, 0.4 * v + 0.6, HIGH, 1, 3)
    with pytest.raises(ValueError):
        measure.rise_frequency(t[:-1], v, HIGH, 1, 3)
    v[300] = np.nan
    with pytest.raises(ValueError):
        measure.rise_frequency(t, v, HIGH, 1, 3)
