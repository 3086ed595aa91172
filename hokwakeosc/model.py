"""Period of the two-ramp relaxation oscillator from its block parameters.

Each half period is

    T_half = C (V_D + V_os - V_0) / (a I) + t_d,    I = V_R / R,

where a ramp of capacitance C charges from V_0 on a times the branch current I until it
crosses the threshold V_D, shifted by V_os, and t_d is the comparator's and the latch's
delay to the release of the other ramp. The period is the sum of the two halves.
"""

import math
from typing import NamedTuple

TARGET_HZ = 1e6


class Ramp(NamedTuple):
    capacitance_per_gain: float  # C / a, F
    v_0: float  # ramp line at release, V
    v_os: float  # threshold shift at the crossing, V
    t_comparator: float  # ramp crossing to set at mid-rail, s
    t_latch: float  # set at mid-rail to the other ramp's release, s


class Parameters(NamedTuple):
    v_d: float  # V
    v_r: float  # V
    r: float  # ohm
    ramp_a: Ramp
    ramp_b: Ramp


def _checked(parameters):
    for name, value in _flat(parameters).items():
        if not math.isfinite(value):
            raise ValueError(f"{name} is not finite")
    if parameters.r <= 0 or parameters.v_r <= 0:
        raise ValueError("V_R and R must be positive")
    for ramp in (parameters.ramp_a, parameters.ramp_b):
        if ramp.capacitance_per_gain <= 0:
            raise ValueError("C / a must be positive")
        if parameters.v_d + ramp.v_os <= ramp.v_0:
            raise ValueError("the ramp starts above its threshold")
    return parameters


def _flat(parameters):
    values = {"v_d": parameters.v_d, "v_r": parameters.v_r, "r": parameters.r}
    for side in ("a", "b"):
        ramp = getattr(parameters, f"ramp_{side}")
        values.update({f"{name}_{side}": value for name, value in ramp._asdict().items()})
    return values


def current(parameters):
    """Branch current I = V_R / R, A."""
    return parameters.v_r / parameters.r


def slope(parameters, ramp):
    """Ramp slope a I / C, V/s."""
    return current(parameters) / ramp.capacitance_per_gain


def delay(ramp):
    """t_d, s."""
    return ramp.t_comparator + ramp.t_latch


def half_period(parameters, ramp):
    """C (V_D + V_os - V_0) / (a I) + t_d, s."""
    swing = parameters.v_d + ramp.v_os - ramp.v_0
    return ramp.capacitance_per_gain * swing / current(parameters) + delay(ramp)


def period(parameters):
    parameters = _checked(parameters)
    return half_period(parameters, parameters.ramp_a) + half_period(parameters, parameters.ramp_b)


def frequency(parameters):
    return 1 / period(parameters)


def error_pct(model_hz, transistors_hz):
    """|f_model / f_transistors - 1| in percent."""
    for name, value in (("model", model_hz), ("transistors", transistors_hz)):
        if not math.isfinite(value) or value <= 0:
            raise ValueError(f"{name} frequency must be positive and finite")
    return abs(model_hz / transistors_hz - 1) * 100


def with_value(parameters, name, value):
    """Parameters with one flat parameter (v_d, r, v_0_a, t_latch_b, ...) replaced."""
    if name in ("v_d", "v_r", "r"):
        return parameters._replace(**{name: value})
    field, _, side = name.rpartition("_")
    if side not in ("a", "b") or field not in Ramp._fields:
        raise KeyError(f"no parameter {name}")
    ramp = getattr(parameters, f"ramp_{side}")
    return parameters._replace(**{f"ramp_{side}": ramp._replace(**{field: value})})


# terms of the period, each a group of flat parameters
# V_D and V_R move together, so they form one term, the ratio V_R / V_D
TERMS = {
    "reference V_D, V_R": ["v_d", "v_r"],
    "resistor R": ["r"],
    "ramp C / a": ["capacitance_per_gain_a", "capacitance_per_gain_b"],
    "start V_0": ["v_0_a", "v_0_b"],
    "threshold shift V_os": ["v_os_a", "v_os_b"],
    "comparator delay": ["t_comparator_a", "t_comparator_b"],
    "latch delay": ["t_latch_a", "t_latch_b"],
}


def term_shares(reference, point):
    """Frequency change from reference to point in percent, one term at a time.

    Each term's share is the change with that term's parameters at the point and every
    other parameter at the reference. The shares add up to the whole change except for
    the cross terms, returned as "interaction".
    """
    f_reference = frequency(reference)
    flat_point = _flat(_checked(point))
    shares = {}
    for term, names in TERMS.items():
        moved = reference
        for name in names:
            moved = with_value(moved, name, flat_point[name])
        shares[term] = (frequency(moved) / f_reference - 1) * 100
    total = (frequency(point) / f_reference - 1) * 100
    shares["interaction"] = total - sum(shares.values())
    return shares


# steps of the central difference for parameters near zero
SMALLEST_STEP = {"v": 1e-6, "r": 1e-3, "capacitance": 1e-18, "t": 1e-12}


def sensitivities(parameters):
    """Partial derivatives of the period, in s per unit of each flat parameter."""
    parameters = _checked(parameters)
    result = {}
    for name, value in _flat(parameters).items():
        step = max(abs(value) * 1e-6, SMALLEST_STEP[name.split("_")[0]])
        up = period(with_value(parameters, name, value + step))
        down = period(with_value(parameters, name, value - step))
        result[name] = (up - down) / (2 * step)
    return result


def sigma_over_mean(frequencies):
    """Sample standard deviation over mean of a list of frequencies."""
    values = [float(value) for value in frequencies]
    if len(values) < 2:
        raise ValueError("need at least two samples")
    if not all(math.isfinite(value) and value > 0 for value in values):
        raise ValueError("frequencies must be positive and finite")
    mean = sum(values) / len(values)
    variance = sum((value - mean) ** 2 for value in values) / (len(values) - 1)
    return math.sqrt(variance) / mean


# units of the model bench's printout
PRINTED = {
    "v_d": ("v_d_v", 1.0), "v_r": ("v_r_v", 1.0), "r": ("r_kohm", 1e3),
    "capacitance_per_gain": ("c_per_a_{side}_pf", 1e-12), "v_0": ("v_0_{side}_mv", 1e-3),
    "v_os": ("v_os_{side}_mv", 1e-3), "t_comparator": ("t_comparator_{side}_ns", 1e-9),
    "t_latch": ("t_latch_{side}_ns", 1e-9),
}


def printed_names():
    """Names under which the model bench prints every parameter."""
    names = []
    for field, (name, _) in PRINTED.items():
        names += [name.format(side=side) for side in ("a", "b")] if "{side}" in name else [name]
    return names


def from_printed(values):
    """Parameters from the figures that the model bench prints, in its units."""
    missing = [name for name in printed_names() if name not in values]
    if missing:
        raise ValueError("missing figures: " + ", ".join(missing))

    def value(field, side=None):
        name, scale = PRINTED[field]
        return float(values[name.format(side=side)]) * scale

    ramps = [Ramp(*(value(field, side) for field in Ramp._fields)) for side in ("a", "b")]
    return _checked(Parameters(value("v_d"), value("v_r"), value("r"), *ramps))


def term_sigmas(samples):
    """Sigma over mean of the frequency, in percent, that each term alone gives over samples.

    Each sample's term shares are taken against the mean of the samples' parameters, so a
    term's sigma is the spread that its own parameters cause with every other one at the mean.
    """
    if len(samples) < 2:
        raise ValueError("need at least two samples")
    flats = [_flat(_checked(sample)) for sample in samples]
    mean = {name: sum(flat[name] for flat in flats) / len(flats) for name in flats[0]}
    reference = samples[0]
    for name, value in mean.items():
        reference = with_value(reference, name, value)
    shares = [term_shares(reference, sample) for sample in samples]
    result = {}
    for term in shares[0]:
        values = [share[term] for share in shares]
        average = sum(values) / len(values)
        result[term] = math.sqrt(sum((value - average) ** 2 for value in values) / (len(values) - 1))
    return result
