"""Trim code search for the geometric timing resistor.

Tap k has R(k) = R16 * step**(16 - k) for codes 0 to 31, so a higher code runs faster.
"""

import math
from collections.abc import Mapping

LOWEST = 0
HIGHEST = 31

# a sample is trimmable while its ideal code lies within half a code of the range
REACH_LOW = LOWEST - 0.5
REACH_HIGH = HIGHEST + 0.5


def _positive(name, value):
    value = float(value)
    if not (math.isfinite(value) and value > 0):
        raise ValueError(f"{name} must be positive and finite, not {value}")
    return value


def checked_code(code):
    """code as an int, or ValueError when it is not an integer from 0 to 31."""
    if isinstance(code, bool) or int(code) != code or not LOWEST <= code <= HIGHEST:
        raise ValueError(f"code must be an integer from {LOWEST} to {HIGHEST}, not {code}")
    return int(code)


def _measured(codes_and_freqs):
    """Checked {code: frequency} from a mapping or (code, frequency) pairs."""
    pairs = codes_and_freqs.items() if isinstance(codes_and_freqs, Mapping) else codes_and_freqs
    seen = {}
    for code, freq in pairs:
        code, freq = checked_code(code), _positive("frequency", freq)
        if code in seen and seen[code] != freq:
            raise ValueError(f"code {code} measured twice with different frequencies")
        seen[code] = freq
    return seen


def predicted_frequency(code, freq_at_16, step=1.0195, delay_share=0.03):
    """Frequency at code, from the frequency at code 16 and the delay's share of its period."""
    period_16 = 1 / _positive("freq_at_16", freq_at_16)
    return 1 / (period_16 * ((1 - delay_share) * step ** (16 - code) + delay_share))


def predict_code(freq_at_16, target=1e6, step=1.0195, delay_share=0.03):
    """Return (code, clipped) for the code whose predicted frequency is nearest target.

    clipped is True when that code lies outside 0 to 31 and was replaced by the end of
    the range, which means the target cannot be reached.
    """
    freq_at_16 = _positive("freq_at_16", freq_at_16)
    target = _positive("target", target)
    step = float(step)
    if not step > 1:
        raise ValueError("step must be above 1")
    if not 0 <= delay_share < 1:
        raise ValueError("delay_share must be from 0 to below 1")

    # solve f(k) = target, then compare the integer codes on either side
    share = (freq_at_16 / target - delay_share) / (1 - delay_share)
    if share <= 0:
        return HIGHEST, True
    ideal = 16 - math.log(share) / math.log(step)
    if ideal > HIGHEST + 1:
        return HIGHEST, True
    if ideal < LOWEST - 1:
        return LOWEST, True
    candidates = (math.floor(ideal), math.floor(ideal) + 1)
    errors = [
        abs(predicted_frequency(code, freq_at_16, step, delay_share) / target - 1)
        for code in candidates
    ]
    code = candidates[0] if errors[0] <= errors[1] else candidates[1]
    clipped_code = min(max(code, LOWEST), HIGHEST)
    return clipped_code, clipped_code != code


def nearest(codes_and_freqs, target=1e6):
    """Code whose measured frequency is nearest target, ties going to the lower code.

    Takes a mapping of code to frequency or an iterable of (code, frequency) pairs.
    """
    target = _positive("target", target)
    seen = _measured(codes_and_freqs)
    if not seen:
        raise ValueError("no measured codes")

    # equal errors in exact arithmetic can differ in the last bit, so compare with a margin
    errors = {code: abs(freq / target - 1) for code, freq in seen.items()}
    best = min(errors.values())
    return min(code for code, error in errors.items() if error <= best + 1e-12)


def neighbour(code, freq, target=1e6):
    """Adjacent code to try next, up when freq is below target, held within 0 to 31."""
    code = checked_code(code)
    freq = _positive("frequency", freq)
    target = _positive("target", target)
    following = code + 1 if freq < target else code - 1
    return min(max(following, LOWEST), HIGHEST)


def ideal_code(codes_and_freqs, target=1e6):
    """Fractional code at which the frequency equals target.

    log frequency is taken as linear in code between the two measured codes that
    bracket target, or beyond them from the two measured codes nearest target when
    none do, which extrapolates past 0 or 31. Raises ValueError for fewer than two
    codes, a bad value, or a frequency that does not rise with code.
    """
    target = _positive("target", target)
    seen = _measured(codes_and_freqs)
    if len(seen) < 2:
        raise ValueError(f"{len(seen)} measured codes, need at least 2")

    codes = sorted(seen)
    logs = [math.log(seen[code]) for code in codes]
    if any(upper <= lower for lower, upper in zip(logs, logs[1:])):
        raise ValueError("frequency does not rise with code: " + ", ".join(
            f"{code}: {seen[code]:g}" for code in codes))

    # bracketing pair, else the end pair on target's side
    level = math.log(target)
    index = sum(1 for value in logs if value <= level)
    index = min(max(index, 1), len(codes) - 1)
    lower, upper = index - 1, index
    slope = (logs[upper] - logs[lower]) / (codes[upper] - codes[lower])
    return codes[lower] + (level - logs[lower]) / slope


def spare_codes(ideal):
    """Distance of an ideal code to the nearer end of the trimmable range, negative outside it."""
    ideal = float(ideal)
    if not math.isfinite(ideal):
        raise ValueError("ideal code is not finite")
    return min(ideal - REACH_LOW, REACH_HIGH - ideal)


def closest_to_end(spares, count=3):
    """Keys of the count entries with the fewest spare codes, fewest first, ties by key."""
    if count < 1:
        raise ValueError("count must be at least 1")
    items = []
    for key, spare in (spares.items() if isinstance(spares, Mapping) else spares):
        spare = float(spare)
        if not math.isfinite(spare):
            raise ValueError(f"spare codes of {key} are not finite")
        items.append((spare, key))
    if len(items) < count:
        raise ValueError(f"{len(items)} entries, need at least {count}")
    return [key for _, key in sorted(items)[:count]]


def range_figures(freqs):
    """Trim range of a part from the frequency of every code, lowest code first.

    Returns the frequency at code 16, the reach above and below it in percent and the
    largest step between adjacent codes in percent.
    """
    freqs = [_positive(f"frequency of code {code}", freq) for code, freq in enumerate(freqs)]
    if len(freqs) != HIGHEST - LOWEST + 1:
        raise ValueError(f"{len(freqs)} frequencies, expected {HIGHEST - LOWEST + 1}")
    if any(upper <= lower for lower, upper in zip(freqs, freqs[1:])):
        raise ValueError("frequency does not rise with code")
    middle = freqs[16 - LOWEST]
    return {
        "freq16": middle,
        "up_pct": (freqs[-1] / middle - 1) * 100,
        "down_pct": (1 - freqs[0] / middle) * 100,
        "step_pct": max((upper / lower - 1) * 100 for lower, upper in zip(freqs, freqs[1:])),
    }
