from pathlib import Path

import numpy as np
import pytest

from hokwakeosc import noise
from hokwakeosc.runner import SimulationError

CASES = Path(__file__).parent / "cases"

FREQ_HZ = np.geomspace(1, 1e10, 201)
DELAY = 40e-9
HALF_PERIOD = 0.5e-6


def white(density):
    return noise.Spectrum(FREQ_HZ, np.full(FREQ_HZ.shape, density))


def low_pass(density, corner_hz):
    """density below corner_hz, falling as f^-3 above it."""
    return noise.Spectrum(FREQ_HZ, density / np.sqrt(1 + (FREQ_HZ / corner_hz) ** 6))


def test_white_vd_integrates_to_known_rms():
    # each trip averages 20 nV/rtHz over 40 ns, and trips half a period apart do not overlap
    variance = noise.vd_variance_v2(white(20e-9), DELAY, HALF_PERIOD)
    assert np.sqrt(variance) == pytest.approx(20e-9 / np.sqrt(DELAY), rel=0.01)


def test_flicker_power_integrates_to_a_logarithm():
    flicker = noise.Spectrum(FREQ_HZ, 1e-6 / np.sqrt(FREQ_HZ))
    grid = noise.frequency_grid(10, 1000, 1e-3)
    assert noise.integrate(grid, noise.power(flicker, grid)) == pytest.approx(1e-12 * np.log(100), rel=1e-3)


def test_average_power_gain():
    gain = noise.sinc_squared(np.array([0, 0.5e6, 1e6]), 1e-6)
    assert gain == pytest.approx([1, 4 / np.pi**2, 0], abs=1e-12)


def test_known_slope_turns_voltage_into_time():
    assert noise.time_s(1e-3, 1.25e6) == pytest.approx(0.8e-9, rel=1e-9)
    with pytest.raises(ValueError):
        noise.time_s(1e-3, -1.25e6)
    with pytest.raises(ValueError):
        noise.time_s(1e-3, 0)


def test_two_white_trips_add_in_power():
    silent = white(1e-15)
    variance = noise.threshold_variance_v2(white(80e-9), silent, DELAY, HALF_PERIOD, 1e9)
    assert variance == pytest.approx(2 * (80e-9) ** 2 / (2 * DELAY), rel=0.01)


def test_threshold_density_held_above_the_bandwidth():
    rising = noise.Spectrum(FREQ_HZ, 80e-9 * np.maximum(1, FREQ_HZ / 5e6))
    silent = white(1e-15)
    held = noise.threshold_variance_v2(rising, silent, DELAY, HALF_PERIOD, 5e6)
    flat = noise.threshold_variance_v2(white(80e-9), silent, DELAY, HALF_PERIOD, 5e6)
    assert held == pytest.approx(flat, rel=0.01)


def test_shared_vd_counts_twice_an_own_threshold():
    # slow noise sits at the same level at both trips of a period
    slow = low_pass(1e-6, 1e3)
    silent = white(1e-15)
    own = noise.threshold_variance_v2(slow, silent, DELAY, HALF_PERIOD, 1e9)
    shared = noise.vd_variance_v2(slow, DELAY, HALF_PERIOD)
    assert shared == pytest.approx(2 * own, rel=0.01)
    assert noise.threshold_variance_v2(slow, slow, DELAY, HALF_PERIOD, 1e9) == pytest.approx(2 * own, rel=0.01)


def test_white_current_share():
    # (sigma_T / T)^2 = S / (4 I^2 T_half) whether the noise is shared or not
    current = 2.5e-6
    expected = (1e-12) ** 2 / (4 * current**2 * HALF_PERIOD)
    shared = noise.current_share_variance(white(1e-12), None, current, HALF_PERIOD)
    own = noise.current_share_variance(white(1e-12), white(np.sqrt(2) * 1e-12), current, HALF_PERIOD)
    assert shared == pytest.approx(expected, rel=0.01)
    assert own == pytest.approx(expected, rel=0.01)


def test_slow_shared_current_counts_twice_an_own_current():
    slow = low_pass(1e-12, 1e3)
    own_difference = noise.Spectrum(FREQ_HZ, np.sqrt(2) * slow.density)
    shared = noise.current_share_variance(slow, None, 2.5e-6, HALF_PERIOD)
    own = noise.current_share_variance(slow, own_difference, 2.5e-6, HALF_PERIOD)
    assert shared == pytest.approx(2 * own, rel=0.01)


def test_reset_kt_over_c():
    assert np.sqrt(noise.reset_variance_v2(27, 2e-12)) == pytest.approx(45.52e-6, rel=1e-3)
    assert noise.reset_variance_v2(-40, 2e-12) < noise.reset_variance_v2(105, 2e-12)


def test_thermal_density_of_one_kilohm():
    assert noise.thermal_density(27, 1e3) == pytest.approx(4.071e-9, rel=1e-3)


def test_bandwidth_of_one_pole():
    gain = 2e4 / np.sqrt(1 + (FREQ_HZ / 4e6) ** 2)
    input_referred = white(80e-9)
    output = noise.Spectrum(FREQ_HZ, input_referred.density * gain)
    assert noise.bandwidth_hz(output, input_referred) == pytest.approx(4e6, rel=0.02)
    with pytest.raises(ValueError):
        noise.bandwidth_hz(white(1e-3), white(1e-6))


def test_estimate_adds_parts_in_power():
    spectra = {
        "threshold_out": noise.Spectrum(FREQ_HZ, 80e-9 * 2e4 / np.sqrt(1 + (FREQ_HZ / 4e6) ** 2)),
        "threshold": white(80e-9),
        "vd": white(1e-15),
        "rtop": white(1e-15),
        "ramp": white(1e-12),
        "difference": white(np.sqrt(2) * 1e-12),
    }
    slope, current = 1.25e6, 2.5e-6
    estimate = noise.estimate(spectra, slope, HALF_PERIOD, DELAY, current, 0.65, 27)

    threshold_s = np.sqrt(2 * (80e-9) ** 2 / (2 * DELAY)) / slope
    current_s = np.sqrt((1e-12) ** 2 / (4 * current**2 * HALF_PERIOD)) * 2 * HALF_PERIOD
    reset_s = np.sqrt(2 * noise.BOLTZMANN * 300.15 * slope / current) / slope
    assert estimate.period_s == pytest.approx(1e-6)
    assert estimate.capacitance_f == pytest.approx(2e-12)
    assert estimate.threshold_s == pytest.approx(threshold_s, rel=0.02)
    assert estimate.current_s == pytest.approx(current_s, rel=0.01)
    assert estimate.reset_s == pytest.approx(reset_s, rel=1e-3)
    total = np.sqrt(threshold_s**2 + current_s**2 + reset_s**2)
    assert estimate.jitter_pct == pytest.approx(100 * total / 1e-6, rel=0.02)


def test_spectrum_file_reads(tmp_path):
    path = tmp_path / "spectrum.dat"
    path.write_text("1 2e-8 1 1e-12\n10 1.5e-8 10 9e-13\n100 1e-8 100 8e-13\n")
    spectra = noise.read_spectra(path, ["vd", "ramp"])
    assert spectra["vd"].density[1] == 1.5e-8
    assert list(spectra["ramp"].freq_hz) == [1, 10, 100]


@pytest.mark.parametrize(
    "case, names",
    [
        ("wrdata_empty.dat", ["vd"]),
        ("wrdata_not_number.dat", ["vd", "ramp"]),
        ("wrdata_three_columns.dat", ["vd"]),
        ("noise_falling_frequency.dat", ["vd"]),
        ("noise_zero_density.dat", ["vd"]),
    ],
)
def test_garbled_spectrum_fails(case, names):
    with pytest.raises(SimulationError):
        noise.read_spectra(CASES / case, names)


def test_missing_spectrum_fails(tmp_path):
    with pytest.raises(SimulationError, match="not found"):
        noise.read_spectra(tmp_path / "absent.dat", ["vd"])
