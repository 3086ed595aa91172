import pytest

from hokwakeosc import search, trim
from hokwakeosc.runner import SimulationError


# code search

def fake_oscillator(freq_at_16, calls=None):
    def frequency_at(code):
        if calls is not None:
            calls.append(code)
        return trim.predicted_frequency(code, freq_at_16) * (1 + 0.002 * (code % 3))
    return frequency_at


@pytest.mark.parametrize("freq_at_16", [0.8e6, 0.93e6, 1.0e6, 1.07e6, 1.25e6])
def test_find_code_picks_the_nearest_code(freq_at_16):
    frequency_at = fake_oscillator(freq_at_16)
    best = min(range(32), key=lambda code: (abs(frequency_at(code) / 1e6 - 1), code))
    code, measured = search.find_code(frequency_at)
    assert code == best
    assert 16 in measured and len(measured) <= 6


def test_find_code_moves_towards_target():
    calls = []
    code, _ = search.find_code(fake_oscillator(0.9e6, calls))
    assert code > 16 and calls[0] == 16
    calls.clear()
    code, _ = search.find_code(fake_oscillator(1.1e6, calls))
    assert code < 16


def test_find_code_passes_failures_on():
    def broken(code):
        raise SimulationError("no oscillation")
    with pytest.raises(SimulationError):
        search.find_code(broken)


@pytest.mark.parametrize("freq_at_16", [27e3, 32.768e3, 41e3])
def test_find_code_in_the_32khz_range(freq_at_16):
    def frequency_at(code):
        return trim.predicted_frequency(code, freq_at_16) * (1 + 0.002 * (code % 3))
    best = min(range(32), key=lambda code: (abs(frequency_at(code) / 32768 - 1), code))
    code, measured = search.find_code(frequency_at, 32768.0)
    assert code == best
    assert 16 in measured and len(measured) <= 6
