import numpy as np
import pytest

from hokwakeosc import blocks, model
from hokwakeosc.runner import SimulationError

VDD = 1.8


def ramp(c_per_a=2e-12, v_0=0.0, v_os=0.0, t_comparator=10e-9, t_latch=2e-9):
    return model.Ramp(c_per_a, v_0, v_os, t_comparator, t_latch)


def parameters(**changes):
    base = model.Parameters(0.6, 0.6, 240e3, ramp(), ramp())
    return base._replace(**changes)


# equation

def test_half_period_known_answer():
    # I = 2.5 uA, so each half is 2 pF x 0.6 V / 2.5 uA + 12 ns = 492 ns
    p = parameters()
    assert model.current(p) == pytest.approx(2.5e-6, rel=1e-12)
    assert model.half_period(p, p.ramp_a) == pytest.approx(492e-9, rel=1e-9)
    assert model.period(p) == pytest.approx(984e-9, rel=1e-9)
    assert model.frequency(p) == pytest.approx(1 / 984e-9, rel=1e-9)
    assert model.slope(p, p.ramp_a) == pytest.approx(1.25e6, rel=1e-9)


def test_half_period_signs():
    # a positive V_os lengthens the half, a positive V_0 shortens it, each by 10 mV / 1.25 V/us
    longer = parameters(ramp_a=ramp(v_os=0.01))
    shorter = parameters(ramp_a=ramp(v_0=0.01))
    assert model.period(longer) == pytest.approx(984e-9 + 8e-9, rel=1e-9)
    assert model.period(shorter) == pytest.approx(984e-9 - 8e-9, rel=1e-9)
    # twice R halves the current and doubles the charging time
    slow = parameters(r=480e3)
    assert model.period(slow) == pytest.approx(2 * 960e-9 + 24e-9, rel=1e-9)


@pytest.mark.parametrize("changes", [
    {"r": 0.0}, {"v_r": -0.6}, {"v_d": float("nan")},
    {"ramp_b": ramp(c_per_a=-2e-12)}, {"ramp_a": ramp(v_0=0.7)},
])
def test_bad_parameters_fail(changes):
    with pytest.raises(ValueError):
        model.period(parameters(**changes))


def test_error_pct_in_both_orders():
    assert model.error_pct(1.02e6, 1.0e6) == pytest.approx(2.0)
    assert model.error_pct(1.0e6, 1.02e6) == pytest.approx(100 * (1 - 1 / 1.02))
    for bad in (0.0, -1e6, float("inf")):
        with pytest.raises(ValueError):
            model.error_pct(bad, 1e6)
        with pytest.raises(ValueError):
            model.error_pct(1e6, bad)


# terms

def test_term_shares_name_the_moved_term():
    reference = parameters()
    point = parameters(v_d=0.606)
    shares = model.term_shares(reference, point)
    expected = (model.frequency(point) / model.frequency(reference) - 1) * 100
    assert shares["reference V_D, V_R"] == pytest.approx(expected, rel=1e-9)
    assert expected < 0
    for term, share in shares.items():
        if term != "reference V_D, V_R":
            assert share == pytest.approx(0.0, abs=1e-9)


def test_term_shares_add_up():
    reference = parameters()
    point = parameters(v_d=0.61, r=230e3, ramp_b=ramp(t_comparator=14e-9, v_os=-0.002))
    shares = model.term_shares(reference, point)
    total = (model.frequency(point) / model.frequency(reference) - 1) * 100
    assert sum(shares.values()) == pytest.approx(total, rel=1e-9)
    assert shares["resistor R"] > 0 and shares["comparator delay"] < 0


def test_sensitivities_known_answer():
    p = parameters()
    found = model.sensitivities(p)
    # dT/dV_D is C / (a I) for each half
    assert found["v_d"] == pytest.approx(2 * 2e-12 / 2.5e-6, rel=1e-6)
    assert found["t_latch_a"] == pytest.approx(1.0, rel=1e-6)
    assert found["v_0_b"] == pytest.approx(-2e-12 / 2.5e-6, rel=1e-6)
    assert found["r"] == pytest.approx(2 * 480e-9 / 240e3, rel=1e-6)


def test_sigma_over_mean():
    assert model.sigma_over_mean([1.0, 2.0, 3.0]) == pytest.approx(0.5)
    assert model.sigma_over_mean([3.0, 1.0, 2.0]) == pytest.approx(0.5)
    for bad in ([1.0], [1.0, -1.0], [1.0, float("nan")]):
        with pytest.raises(ValueError):
            model.sigma_over_mean(bad)


# block readers

def released_record(slope=1.25e6, v_0=-0.002, kick=0.003, delay=12e-9, release=1e-6, v_d=0.6):
    t = np.arange(0, 2.5e-6, 0.5e-9)
    rst = np.where(t < release, VDD, 0.0)
    rst = np.interp(t, [0, release - 0.5e-9, release + 0.5e-9, 3e-6], [VDD, VDD, 0, 0])
    ramp_v = np.where(t < release, 0.004, v_0 + slope * (t - release))
    ramp_v = np.minimum(ramp_v, VDD)
    crossing = release + (v_d + kick - v_0) / slope
    vd = np.where(t < crossing - 50e-9, v_d, v_d + kick)
    set_out = np.interp(t, [0, crossing + delay - 0.5e-9, crossing + delay + 0.5e-9, 3e-6], [0, 0, VDD, VDD])
    return t, ramp_v, vd, rst, set_out


def test_released_ramp_known_answer():
    t, ramp_v, vd, rst, set_out = released_record()
    slope, v_0, v_os, t_comparator = blocks.released_ramp(t, ramp_v, vd, rst, set_out, VDD, 0.6, 0.5e-6)
    assert slope == pytest.approx(1.25e6, rel=1e-6)
    assert v_0 == pytest.approx(-0.002, abs=1e-5)
    assert v_os == pytest.approx(0.003, abs=1e-6)
    assert t_comparator == pytest.approx(12e-9, abs=0.1e-9)

    t, ramp_v, vd, rst, set_out = released_record(slope=0.8e6, kick=-0.004, delay=20e-9)
    slope, v_0, v_os, t_comparator = blocks.released_ramp(t, ramp_v, vd, rst, set_out, VDD, 0.6, 0.5e-6)
    assert slope == pytest.approx(0.8e6, rel=1e-6)
    assert v_os == pytest.approx(-0.004, abs=1e-6)
    assert t_comparator == pytest.approx(20e-9, abs=0.1e-9)


def test_released_ramp_fails_on_bad_records():
    t, ramp_v, vd, rst, set_out = released_record()
    with pytest.raises(SimulationError):
        blocks.released_ramp(t, ramp_v, vd, rst, VDD - set_out, VDD, 0.6, 0.5e-6)
    with pytest.raises(SimulationError):
        blocks.released_ramp(t, np.minimum(ramp_v, 0.5), vd, rst, set_out, VDD, 0.6, 0.5e-6)
    with pytest.raises(SimulationError):
        blocks.released_ramp(t, ramp_v, vd, VDD - rst, set_out, VDD, 0.6, 0.5e-6)


def test_latch_delay_known_answer():
    t = np.arange(0, 6e-6, 0.1e-9)
    set_in = np.interp(t, [0, 4e-6 - 0.25e-9, 4e-6 + 0.25e-9, 4.05e-6, 4.0505e-6, 6e-6], [0, 0, VDD, VDD, 0, 0])
    rst = np.interp(t, [0, 4.0008e-6 - 0.2e-9, 4.0008e-6 + 0.2e-9, 6e-6], [VDD, VDD, 0, 0])
    assert blocks.latch_delay(t, set_in, rst, VDD, 3.9e-6) == pytest.approx(0.8e-9, abs=0.02e-9)
    with pytest.raises(SimulationError):
        blocks.latch_delay(t, set_in, VDD - rst, VDD, 3.9e-6)
    with pytest.raises(SimulationError):
        blocks.latch_delay(t, set_in, np.full_like(t, VDD), VDD, 3.9e-6)


def test_hold_level():
    t = np.linspace(0, 1e-6, 101)
    v = np.where(t < 0.5e-6, 1.0, 0.6)
    assert blocks.hold_level(t, v, 0.6e-6, 0.9e-6) == pytest.approx(0.6)
    with pytest.raises(SimulationError):
        blocks.hold_level(t, v, 2e-6, 3e-6)


# printout and mismatch terms

def printed(p):
    values = {"v_d_v": p.v_d, "v_r_v": p.v_r, "r_kohm": p.r / 1e3}
    for side in ("a", "b"):
        ramp_values = getattr(p, f"ramp_{side}")
        values.update({
            f"c_per_a_{side}_pf": ramp_values.capacitance_per_gain * 1e12,
            f"v_0_{side}_mv": ramp_values.v_0 * 1e3,
            f"v_os_{side}_mv": ramp_values.v_os * 1e3,
            f"t_comparator_{side}_ns": ramp_values.t_comparator * 1e9,
            f"t_latch_{side}_ns": ramp_values.t_latch * 1e9,
        })
    return values


def test_from_printed_round_trip():
    p = parameters(ramp_b=ramp(c_per_a=2.1e-12, v_0=-0.003, v_os=0.0004, t_comparator=28e-9, t_latch=0.5e-9))
    back = model.from_printed(printed(p))
    assert model.period(back) == pytest.approx(model.period(p), rel=1e-12)
    assert back.ramp_b.v_0 == pytest.approx(-0.003)
    assert back.ramp_a.t_latch == pytest.approx(2e-9)


def test_from_printed_fails_on_missing_or_garbled():
    values = printed(parameters())
    del values["t_latch_b_ns"]
    with pytest.raises(ValueError, match="t_latch_b_ns"):
        model.from_printed(values)
    values = printed(parameters())
    values["r_kohm"] = "high"
    with pytest.raises(ValueError):
        model.from_printed(values)


def test_term_sigmas_name_the_spread_term():
    # V_D of 0.594 and 0.606 V is a sigma of 1.41% of V_D, and the charging time is 97.6% of the period
    samples = [parameters(v_d=0.594), parameters(v_d=0.606)]
    sigmas = model.term_sigmas(samples)
    shares = [model.term_shares(parameters(), sample)["reference V_D, V_R"] for sample in samples]
    expected = abs(shares[0] - shares[1]) / np.sqrt(2)
    assert sigmas["reference V_D, V_R"] == pytest.approx(expected, rel=1e-6)
    assert 1.3 < sigmas["reference V_D, V_R"] < 1.45
    assert sigmas["resistor R"] == pytest.approx(0.0, abs=1e-9)

    swapped = model.term_sigmas(samples[::-1])
    assert swapped["reference V_D, V_R"] == pytest.approx(sigmas["reference V_D, V_R"], rel=1e-9)
    with pytest.raises(ValueError):
        model.term_sigmas(samples[:1])
