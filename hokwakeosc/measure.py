"""Waveform measurements on sampled signals."""

import numpy as np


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


def frequency(t, v, level, skip=2, count=None):
    """Mean frequency over count rising-edge periods (all if None) after skip rising edges."""
    if count is not None and count < 2:
        raise ValueError("count must be at least 2 periods")
    rises = rises_after_skip(t, v, level, skip, count or 2)
    if count is not None:
        rises = rises[: count + 1]
    return float((len(rises) - 1) / (rises[-1] - rises[0]))


def duty(t, v, level, skip=2):
    """High time over period in percent, averaged over whole cycles from rise to rise."""
    rises = rises_after_skip(t, v, level, skip, 1)
    falls = crossings(t, v, level, "fall")
    ratios = []
    for start, end in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > start) & (falls < end)]
        if len(inside) != 1:
            raise ValueError(f"cycle from {start:g} s has {len(inside)} falling edges")
        ratios.append((inside[0] - start) / (end - start))
    return 100.0 * float(np.mean(ratios))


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


def settling_time(t, v, t0, tolerance, final=None):
    """Time after t0 at which v enters and then stays within final ± tolerance.

    final defaults to the last sample, which makes the result only as good as the end
    of the record, so give final when the signal may still be moving there.
    """
    t, v = _signal(t, v)
    t0 = _finite("t0", t0)
    tolerance = _finite("tolerance", tolerance)
    if tolerance <= 0:
        raise ValueError("tolerance must be positive")
    final = v[-1] if final is None else _finite("final", final)

    after = np.flatnonzero(t >= t0)
    if len(after) == 0:
        raise ValueError(f"no samples at or after t0 = {t0:g} s")
    outside = np.abs(v[after] - final) > tolerance
    if outside[-1]:
        raise ValueError("signal never settles within tolerance")
    if not outside.any():
        return t0

    # interpolate the entry into the band after the last sample outside it
    last = after[np.flatnonzero(outside)[-1]]
    edge = final + tolerance if v[last] > final else final - tolerance
    fraction = (edge - v[last]) / (v[last + 1] - v[last])
    return float(t[last] + fraction * (t[last + 1] - t[last]))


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


def first_rise_after(t, v, level, t0):
    """Time of the first rising crossing of level after t0."""
    t0 = _finite("t0", t0)
    rises = crossings(t, v, level, "rise")
    later = rises[rises > t0]
    if len(later) == 0:
        raise ValueError(f"no rising edge after {t0:g} s")
    return float(later[0])
