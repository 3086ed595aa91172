import math

import pytest

from hokwakeosc import trim

STEP = 1.0195
SHARE = 0.03


def freq_at_16_for(code, target=1e6):
    """Frequency at code 16 that puts the model's frequency at code exactly on target."""
    return target * ((1 - SHARE) * STEP ** (16 - code) + SHARE)


def test_step_is_under_the_resistor_ratio():
    ratio = trim.predicted_frequency(17, 1e6) / trim.predicted_frequency(16, 1e6)
    assert 1.018 < ratio < 1.0195
    assert trim.predicted_frequency(16, 1e6) == pytest.approx(1e6)


@pytest.mark.parametrize("code", [0, 5, 16, 20, 31])
def test_predict_code_hits_exact_codes(code):
    assert trim.predict_code(freq_at_16_for(code)) == (code, False)


def test_predict_code_direction():
    # slow at code 16 needs a higher code
    code, clipped = trim.predict_code(0.95e6)
    assert code > 16 and not clipped
    code, clipped = trim.predict_code(1.05e6)
    assert code < 16 and not clipped


def test_predict_code_matches_a_search_of_all_codes():
    for index in range(400):
        freq_at_16 = 0.78e6 + index * 0.001e6
        errors = [abs(trim.predicted_frequency(code, freq_at_16) / 1e6 - 1) for code in range(32)]
        best = min(range(32), key=lambda code: (errors[code], code))
        code, clipped = trim.predict_code(freq_at_16)
        if 0 < best < 31:
            assert (code, clipped) == (best, False), freq_at_16


def test_predict_code_reports_clipping():
    assert trim.predict_code(0.5e6) == (31, True)
    assert trim.predict_code(0.01e6) == (31, True)
    assert trim.predict_code(2e6) == (0, True)
    assert trim.predict_code(freq_at_16_for(32)) == (31, True)
    assert trim.predict_code(freq_at_16_for(-1)) == (0, True)
    assert trim.predict_code(freq_at_16_for(31.4)) == (31, False)
    assert trim.predict_code(freq_at_16_for(-0.4)) == (0, False)


@pytest.mark.parametrize(
    "arguments",
    [(0.0,), (-1e6,), (float("nan"),), (1e6, 0.0), (1e6, 1e6, 1.0), (1e6, 1e6, STEP, 1.0)],
)
def test_predict_code_rejects_bad_input(arguments):
    with pytest.raises(ValueError):
        trim.predict_code(*arguments)


def test_nearest_in_either_order():
    measured = [(15, 0.98e6), (16, 1.004e6), (17, 1.022e6)]
    assert trim.nearest(measured, 1e6) == 16
    assert trim.nearest(list(reversed(measured)), 1e6) == 16
    assert trim.nearest(dict(measured), 1e6) == 16
    assert trim.nearest([(15, 0.98e6), (16, 0.995e6)], 1e6) == 16
    assert trim.nearest([(16, 0.995e6), (15, 0.98e6)], 1e6) == 16


def test_nearest_ties_go_to_the_lower_code():
    assert trim.nearest([(16, 0.99e6), (17, 1.01e6)], 1e6) == 16
    assert trim.nearest([(17, 1.01e6), (16, 0.99e6)], 1e6) == 16


@pytest.mark.parametrize(
    "measured",
    [[], [(16, 0.0)], [(16, -1e6)], [(32, 1e6)], [(16.5, 1e6)], [(16, 1e6), (16, 1.1e6)]],
)
def test_nearest_rejects_bad_input(measured):
    with pytest.raises(ValueError):
        trim.nearest(measured, 1e6)


def test_neighbour():
    assert trim.neighbour(16, 0.99e6, 1e6) == 17
    assert trim.neighbour(16, 1.01e6, 1e6) == 15
    assert trim.neighbour(31, 0.9e6, 1e6) == 31
    assert trim.neighbour(0, 1.1e6, 1e6) == 0


@pytest.mark.parametrize("code, freq", [(32, 1e6), (-1, 1e6), (3.5, 1e6), (16, 0.0), (16, math.nan)])
def test_neighbour_rejects_bad_input(code, freq):
    with pytest.raises(ValueError):
        trim.neighbour(code, freq, 1e6)


# ideal code

def geometric(codes, ideal, target=1e6):
    """Frequencies of a resistor-only oscillator that meets target at the fractional code ideal."""
    return {code: target * STEP ** (code - ideal) for code in codes}


def test_ideal_code_between_measured_codes():
    assert trim.ideal_code(geometric([16, 19, 20], 19.3)) == pytest.approx(19.3, abs=1e-9)
    assert trim.ideal_code(geometric([5, 6], 5.75)) == pytest.approx(5.75, abs=1e-9)
    measured = list(geometric([27, 28, 16], 27.6).items())
    assert trim.ideal_code(measured) == pytest.approx(27.6, abs=1e-9)
    assert trim.ideal_code(list(reversed(measured))) == pytest.approx(27.6, abs=1e-9)


def test_ideal_code_with_delay_is_near_the_model():
    # the comparator delay bends log frequency a little off a straight line in code
    freq_at_16 = freq_at_16_for(19.4)
    measured = {code: trim.predicted_frequency(code, freq_at_16) for code in (16, 19, 20)}
    assert trim.ideal_code(measured) == pytest.approx(19.4, abs=0.01)


def test_ideal_code_beyond_both_ends():
    assert trim.ideal_code(geometric([0, 1, 16], -1.2)) == pytest.approx(-1.2, abs=1e-9)
    assert trim.ideal_code(geometric([16, 30, 31], 32.4)) == pytest.approx(32.4, abs=1e-9)


def test_ideal_code_follows_the_target():
    measured = geometric([2, 3], 2.5)
    assert trim.ideal_code(measured, 1e6 * STEP ** 0.25) == pytest.approx(2.75, abs=1e-9)
    assert trim.ideal_code(measured, 1e6 / STEP ** 0.25) == pytest.approx(2.25, abs=1e-9)


@pytest.mark.parametrize(
    "measured",
    [
        {},
        {16: 1e6},
        {16: 1e6, 17: 0.0},
        {16: 1e6, 17: float("nan")},
        {16: 1e6, 17: -1.02e6},
        {16: 1.02e6, 17: 1e6},
        {16: 1e6, 17: 1e6},
        {16: 1e6, 32: 1.3e6},
        [(16, 1e6), (17, 1.02e6), (17, 1.03e6)],
        {16: "fast", 17: 1.02e6},
    ],
)
def test_ideal_code_rejects_bad_input(measured):
    with pytest.raises(ValueError):
        trim.ideal_code(measured)


def test_spare_codes_to_the_nearer_end():
    assert trim.spare_codes(0.3) == pytest.approx(0.8)
    assert trim.spare_codes(30.7) == pytest.approx(0.8)
    assert trim.spare_codes(15.5) == pytest.approx(16.0)
    assert trim.spare_codes(-1.2) == pytest.approx(-0.7)
    assert trim.spare_codes(32.0) == pytest.approx(-0.5)
    with pytest.raises(ValueError):
        trim.spare_codes(float("nan"))


def test_closest_to_end_in_either_order():
    spares = [(4, 2.1), (9, 0.6), (12, 1.4), (20, 0.9), (27, 3.0)]
    assert trim.closest_to_end(spares, 3) == [9, 20, 12]
    assert trim.closest_to_end(list(reversed(spares)), 3) == [9, 20, 12]
    assert trim.closest_to_end(dict(spares), 1) == [9]
    assert trim.closest_to_end([(1, -0.4), (2, 0.2)], 1) == [1]
    assert trim.closest_to_end([(2, 0.2), (1, -0.4)], 1) == [1]


@pytest.mark.parametrize("spares, count", [([(1, 0.5), (2, 0.7)], 3), ([(1, float("nan"))], 1), ([(1, 0.5)], 0)])
def test_closest_to_end_rejects_bad_input(spares, count):
    with pytest.raises(ValueError):
        trim.closest_to_end(spares, count)


# trim range over all codes

def geometric_codes(freq_at_16=1e6, step=1.0195):
    return [freq_at_16 * step ** (code - 16) for code in range(32)]


def test_range_figures_of_a_geometric_trim():
    figures = trim.range_figures(geometric_codes())
    assert figures["freq16"] == pytest.approx(1e6)
    assert figures["up_pct"] == pytest.approx((1.0195 ** 15 - 1) * 100)
    assert figures["down_pct"] == pytest.approx((1 - 1.0195 ** -16) * 100)
    assert figures["step_pct"] == pytest.approx(1.95)


@pytest.mark.parametrize("where", [1, 30])
def test_range_figures_find_the_largest_step_at_either_end(where):
    freqs = geometric_codes()
    # one step of 3% and the step after it shrunk, so the sequence still rises
    freqs[where] = freqs[where - 1] * 1.03
    freqs[where + 1] = max(freqs[where + 1], freqs[where] * 1.001)
    assert trim.range_figures(freqs)["step_pct"] == pytest.approx(3.0)


@pytest.mark.parametrize("freqs", [
    geometric_codes()[:31],
    geometric_codes()[::-1],
    geometric_codes()[:16] + [float("nan")] + geometric_codes()[17:],
    geometric_codes()[:5] + [0.0] + geometric_codes()[6:],
])
def test_range_figures_reject_bad_input(freqs):
    with pytest.raises(ValueError):
        trim.range_figures(freqs)
