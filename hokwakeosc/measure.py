"""Waveform measurements on sampled signals."""

import numpy as np

from hokwakeosc.runner import SimulationError

# clk_raw edges
SKIP = 3
PERIODS = 4


def _signal(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.ndim != 1:
        raise ValueError("time and signal must be one-dimensional")
    if len(t) != len(v):
        raise ValueError(f"time has {len(t)} samples, signal has {len(v)}")
    if len(t) < 2:
        raise ValueError("fewer than 2 samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("non-finite sample")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time is not strictly increasing")
    return t, v


def _finite(name, value):
    value = float(value)
    if not np.isfinite(value):
        raise ValueError(f"{name} is not finite")
    return value


def crossings(t, v, level, edge):
    """Times at which v crosses level on the given edge, "rise" or "fall".

    A sample exactly at level counts as high.
    """
    t, v = _signal(t, v)
    level = _finite("level", level)
    high = v >= level
    if edge == "rise":
        index = np.flatnonzero(~high[:-1] & high[1:])
    elif edge == "fall":
        index = np.flatnonzero(high[:-1] & ~high[1:])
    else:
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def rises_after_skip(t, v, level, skip, periods):
    """Rising crossings after the first skip, at least periods + 1 of them."""
    if skip < 0:
        raise ValueError("skip must not be negative")
    rises = crossings(t, v, level, "rise")[skip:]
    if len(rises) < periods + 1:
        raise ValueError(
            f"{len(rises)} rising edges after skipping {skip}, need {periods + 1}"
        )
    return rises




def rise_frequency(t, v, vdd, first, last):
    """Frequency of v from its rising edge number first to number last, counted from 1.

    v must swing rail to rail between those edges.
    """
    if not 1 <= first < last:
        raise ValueError("edges must be counted from 1, first before last")
    rises = crossings(t, v, vdd / 2, "rise")
    if len(rises) < last:
        raise SimulationError(f"{len(rises)} rising edges, need {last}")
    t, v = _signal(t, v)
    window = v[(t >= rises[first - 1]) & (t <= rises[last - 1])]
    if window.min() > 0.1 * vdd or window.max() < 0.9 * vdd:
        raise SimulationError(f"swings from {window.min():.3f} V to {window.max():.3f} V, not rail to rail")
    return (last - first) / (rises[last - 1] - rises[first - 1])


def pulse_widths(t, v, level):
    """Widths of the complete high pulses and of the complete low pulses."""
    rises = crossings(t, v, level, "rise")
    falls = crossings(t, v, level, "fall")
    if len(rises) + len(falls) < 2:
        raise ValueError("no complete pulse")

    # edges alternate, so each width is one edge to the next
    edges = np.concatenate([rises, falls])
    rising = np.concatenate([np.ones(len(rises), bool), np.zeros(len(falls), bool)])
    order = np.argsort(edges)
    edges, rising = edges[order], rising[order]
    widths = np.diff(edges)
    return widths[rising[:-1]], widths[~rising[:-1]]


def narrowest_pulse_ratio(t, v, level, period):
    """Smallest complete high or low pulse width over period."""
    period = _finite("period", period)
    if period <= 0:
        raise ValueError("period must be positive")
    high, low = pulse_widths(t, v, level)
    return float(np.min(np.concatenate([high, low]))) / period



def error_pct(freq_hz, target_hz=1e6):
    """Frequency error from target in percent, as a magnitude."""
    freq_hz = _finite("frequency", freq_hz)
    target_hz = _finite("target", target_hz)
    if freq_hz <= 0 or target_hz <= 0:
        raise ValueError("frequency and target must be positive")
    return abs(freq_hz / target_hz - 1) * 100


def worst(values):
    """Largest absolute value."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise ValueError("no values")
    if not np.all(np.isfinite(values)):
        raise ValueError("non-finite value")
    return float(np.max(np.abs(values)))


def clock_frequency(t, v, vdd, skip=SKIP, periods=PERIODS):
    """Frequency of clk_raw from its rising edges after start-up.

    Raises SimulationError when clk_raw does not swing rail to rail, has too few edges
    or stops before the end of the record.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    try:
        rises = rises_after_skip(t, v, vdd / 2, skip, periods)
    except ValueError as error:
        raise SimulationError(f"clk_raw does not run: {error}") from None

    running = v[t >= rises[0]]
    if running.min() > 0.1 * vdd or running.max() < 0.9 * vdd:
        raise SimulationError(
            f"clk_raw swings from {running.min():.3f} V to {running.max():.3f} V, not rail to rail"
        )
    period = (rises[-1] - rises[0]) / (len(rises) - 1)
    if t[-1] - rises[-1] > 2 * period:
        raise SimulationError(f"clk_raw stops after {rises[-1]:g} s")
    return 1 / period


def _crossings(t, v, level, edge, name):
    try:
        return crossings(t, v, level, edge)
    except ValueError as error:
        raise SimulationError(f"{name}: {error}") from None


def wake_times(t, en, clock_ok, vdd):
    """Return (ready, rewake) in seconds from a run with one en-low pulse after clock_ok.

    ready is from the first en rise to the first clock_ok rise, and rewake from the en
    rise that ends the pulse to the clock_ok rise that follows its fall.
    """
    level = vdd / 2
    en_rises = _crossings(t, en, level, "rise", "en")
    en_falls = _crossings(t, en, level, "fall", "en")
    if len(en_rises) != 2 or len(en_falls) != 1 or not en_rises[0] < en_falls[0] < en_rises[1]:
        raise SimulationError(
            f"en has {len(en_rises)} rises and {len(en_falls)} falls, needs a rise, one low pulse and a rise"
        )
    on, pulse, back = en_rises[0], en_falls[0], en_rises[1]

    ok_rises = _crossings(t, clock_ok, level, "rise", "clock_ok")
    ok_falls = _crossings(t, clock_ok, level, "fall", "clock_ok")
    if np.interp(on, t, clock_ok) >= level:
        raise SimulationError("clock_ok is high when en rises")
    ready = ok_rises[ok_rises > on]
    if len(ready) == 0 or ready[0] > pulse:
        raise SimulationError("clock_ok does not rise between the en rise and the en-low pulse")
    dropped = ok_falls[ok_falls > pulse]
    if len(dropped) == 0:
        raise SimulationError("clock_ok does not fall after the en-low pulse")
    again = ok_rises[ok_rises > max(dropped[0], back)]
    if len(again) == 0:
        raise SimulationError("clock_ok does not rise again after the en-low pulse")
    return float(ready[0] - on), float(again[0] - back)


# a clean clk_raw period lies within this share of the settled period
CLEAN_SHARE = 0.05


def clean_cycles(t, clk_raw, clock_ok, vdd, end):
    """Clean clk_raw periods counted back from the first clock_ok rise.

    The settled period is the mean of the periods that start at or after that rise and end
    by end. A clean period lies within CLEAN_SHARE of it, and the count takes the
    consecutive clean periods that end at or before the clock_ok rise, from the last one back.
    """
    level = vdd / 2
    ok_rises = _crossings(t, clock_ok, level, "rise", "clock_ok")
    if len(ok_rises) == 0:
        raise SimulationError("clock_ok never rises")
    return clean_cycles_before(t, clk_raw, vdd, ok_rises[0], end)


def clean_cycles_before(t, clk_raw, vdd, ready, end, start=None):
    """Clean clk_raw periods that end at or before ready, as in clean_cycles.

    Only periods that start after start count, so that a range change can be judged on the
    new range's periods alone.
    """
    rises = _crossings(t, clk_raw, vdd / 2, "rise", "clk_raw")
    after = rises[(rises >= ready) & (rises <= end)]
    if len(after) < 3:
        raise SimulationError(f"{len(after)} clk_raw edges between clock_ok and {end:g} s, need 3")
    periods = np.diff(after)
    settled = float(np.mean(periods))
    if np.any(np.abs(periods / settled - 1) > CLEAN_SHARE):
        raise SimulationError("clk_raw has not settled after clock_ok")

    edges = rises[rises <= ready]
    if start is not None:
        edges = edges[edges > start]
    before = np.diff(edges)
    count = 0
    for period in before[::-1]:
        if abs(period / settled - 1) > CLEAN_SHARE:
            break
        count += 1
    return count, settled


def delay_after(t, cause, effect, level, edge, after):
    """Time from the first edge of cause after the time after to the first edge of effect after it."""
    start = first_crossing(t, cause, level, edge, after)
    return start, first_crossing(t, effect, level, edge, start) - start


def first_crossing(t, v, level, edge, after):
    """Time of the first crossing of level on edge ("rise" or "fall") later than after."""
    after = _finite("after", after)
    times = crossings(t, v, level, edge)
    later = times[times > after]
    if len(later) == 0:
        raise ValueError(f"no {edge} through {level:g} after {after:g} s")
    return float(later[0])


def ramp_line(t, v, after, low, high):
    """Slope and intercept at t = 0 of a straight-line fit to a rising ramp.

    The fit takes the samples from the ramp's first rise through low after the time after
    to its first rise through high, so the start and the top of the ramp stay out of it.
    """
    t, v = _signal(t, v)
    low, high = _finite("low", low), _finite("high", high)
    if not low < high:
        raise ValueError("low must be below high")
    start = first_crossing(t, v, low, "rise", after)
    end = first_crossing(t, v, high, "rise", start)
    inside = (t >= start) & (t <= end)
    if np.count_nonzero(inside) < 5:
        raise ValueError(f"{np.count_nonzero(inside)} samples on the ramp, need 5")
    slope, intercept = np.polyfit(t[inside], v[inside], 1)
    if slope <= 0:
        raise ValueError("ramp does not rise")
    return float(slope), float(intercept)
