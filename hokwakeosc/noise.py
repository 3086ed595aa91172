"""Period jitter estimated from .noise spectra at fixed operating points.

ngspice has no periodic noise analysis and its devices are silent in transient, so these
figures are estimates.
"""

from typing import NamedTuple

import numpy as np

from hokwakeosc.runner import SimulationError, read_wrdata

BOLTZMANN = 1.380649e-23  # J/K
ZERO_CELSIUS = 273.15  # K

# integration grid
DECADE_POINTS = 100
RIPPLE_POINTS = 40


class Spectrum(NamedTuple):
    freq_hz: np.ndarray
    density: np.ndarray  # V/rtHz or A/rtHz, as ngspice prints it


class Estimate(NamedTuple):
    period_s: float
    threshold_s: float
    vd_s: float
    current_s: float
    reference_s: float
    reset_s: float
    bandwidth_hz: float
    capacitance_f: float

    @property
    def total_s(self):
        """rms period jitter, the parts being independent."""
        return float(np.sqrt(self.threshold_s**2 + self.current_s**2 + self.reset_s**2))

    @property
    def jitter_pct(self):
        return 100 * self.total_s / self.period_s


def _positive(name, value):
    value = float(value)
    if not (np.isfinite(value) and value > 0):
        raise ValueError(f"{name} must be positive and finite, not {value!r}")
    return value


def read_spectra(path, names):
    """Noise densities that wrdata wrote for the vectors names, as a Spectrum for each."""
    freq_hz, columns = read_wrdata(path, names)
    if len(freq_hz) < 2:
        raise SimulationError(f"{path}: {len(freq_hz)} frequency, needs at least 2")
    if freq_hz[0] <= 0 or np.any(np.diff(freq_hz) <= 0):
        raise SimulationError(f"{path}: frequencies are not positive and rising")
    for name, density in columns.items():
        if np.any(density <= 0):
            raise SimulationError(f"{path}: {name} has a density of zero or less")
    return {name: Spectrum(freq_hz, density) for name, density in columns.items()}


def frequency_grid(low_hz, high_hz, window_s):
    """Integration grid from low_hz to high_hz.

    It is geometric at the bottom, and nowhere coarser than a fortieth of the 1/window_s
    ripple of a sinc-squared weight over window_s.
    """
    low_hz, high_hz = _positive("low", low_hz), _positive("high", high_hz)
    window_s = _positive("window", window_s)
    if not low_hz < high_hz:
        raise ValueError("low must be below high")
    decades = np.log10(high_hz / low_hz)
    geometric = np.geomspace(low_hz, high_hz, int(np.ceil(DECADE_POINTS * decades)) + 1)
    linear = np.arange(low_hz, high_hz, 1 / (RIPPLE_POINTS * window_s))
    return np.union1d(np.union1d(geometric, linear), [high_hz])


def power(spectrum, grid_hz):
    """Power spectral density on grid_hz, interpolated log-log, in the density's unit squared per Hz."""
    freq_hz, density = spectrum
    grid_hz = np.asarray(grid_hz, dtype=float)
    if grid_hz[0] < freq_hz[0] * (1 - 1e-9) or grid_hz[-1] > freq_hz[-1] * (1 + 1e-9):
        raise ValueError("grid reaches outside the spectrum")
    log_power = np.interp(np.log(grid_hz), np.log(freq_hz), 2 * np.log(density))
    return np.exp(log_power)


def integrate(grid_hz, power_per_hz):
    return float(np.trapezoid(power_per_hz, grid_hz))


def sinc_squared(freq_hz, window_s):
    """Power gain of an average over window_s."""
    return np.sinc(np.asarray(freq_hz) * window_s) ** 2


def bandwidth_hz(output, input_referred):
    """-3 dB frequency of the gain output / input_referred, taken from its first point."""
    if not np.array_equal(output.freq_hz, input_referred.freq_hz):
        raise ValueError("output and input-referred spectra have different frequencies")
    gain = output.density / input_referred.density
    below = np.flatnonzero(gain < gain[0] / np.sqrt(2))
    if len(below) == 0:
        raise ValueError("gain does not fall by 3 dB within the spectrum")
    index = below[0]
    if index == 0:
        raise ValueError("gain is already 3 dB down at the first frequency")

    # log-log between the points either side
    log_f = np.log(output.freq_hz[index - 1:index + 1])
    log_gain = np.log(gain[index - 1:index + 1])
    target = np.log(gain[0] / np.sqrt(2))
    return float(np.exp(np.interp(target, log_gain[::-1], log_f[::-1])))


def time_s(voltage_v, slope_v_per_s):
    """Time error of a ramp of slope_v_per_s that meets a threshold voltage_v away."""
    return float(voltage_v / _positive("slope", slope_v_per_s))


def threshold_variance_v2(threshold, vd, delay_s, half_period_s, bandwidth):
    """Variance of the sum of the two trip thresholds of one period, V².

    threshold is the comparator's input-referred density with V_D in it, and vd the
    density of V_D alone. Each trip averages its threshold over the comparator's delay.
    Above the comparator's bandwidth the input-referred density holds its value there,
    because beyond it the rising density is later stages' noise over a falling gain, which
    the real edge, far steeper than the small signal, does not see.
    """
    delay_s = _positive("delay", delay_s)
    half_period_s = _positive("half period", half_period_s)
    bandwidth = _positive("bandwidth", bandwidth)
    grid = frequency_grid(threshold.freq_hz[0], threshold.freq_hz[-1], half_period_s)

    held = power(threshold, [bandwidth])[0]
    threshold_v2 = np.where(grid > bandwidth, held, power(threshold, grid))
    vd_v2 = power(vd, grid)
    window = sinc_squared(grid, delay_s)

    # the two trips, half a period apart, see the same V_D
    shared = np.cos(2 * np.pi * grid * half_period_s)
    return 2 * integrate(grid, threshold_v2 * window) + 2 * integrate(grid, vd_v2 * window * shared)


def vd_variance_v2(vd, delay_s, half_period_s):
    """Part of threshold_variance_v2 from V_D alone, V²."""
    delay_s = _positive("delay", delay_s)
    half_period_s = _positive("half period", half_period_s)
    grid = frequency_grid(vd.freq_hz[0], vd.freq_hz[-1], half_period_s)
    window = sinc_squared(grid, delay_s)
    shared = np.cos(2 * np.pi * grid * half_period_s)
    return 2 * integrate(grid, power(vd, grid) * window * (1 + shared))


def current_share_variance(ramp, difference, current_a, half_period_s):
    """Variance of the period's relative error from the two ramps' charging currents.

    ramp is the density of one ramp's current, and difference that of the difference of
    the two ramps' currents, both in A/rtHz. Their shared part, the bias of both sources,
    has the power ramp² - difference²/2, and with difference None the whole current is
    shared. Each ramp's current is averaged over its own half period, and the two halves
    are adjacent.
    """
    current_a = _positive("current", current_a)
    half_period_s = _positive("half period", half_period_s)
    grid = frequency_grid(ramp.freq_hz[0], ramp.freq_hz[-1], half_period_s)

    ramp_a2 = power(ramp, grid)
    shared_a2 = ramp_a2 if difference is None else ramp_a2 - power(difference, grid) / 2
    window = sinc_squared(grid, half_period_s)
    adjacent = np.cos(2 * np.pi * grid * half_period_s)

    # period error over period is the mean of the two halves' current errors over 2 I
    charge = 2 * integrate(grid, ramp_a2 * window) + 2 * integrate(grid, shared_a2 * window * adjacent)
    if charge < 0:
        raise ValueError("the two ramps' currents are more than fully correlated")
    return charge / (2 * current_a) ** 2


def reset_variance_v2(temp_c, capacitance_f):
    """kT/C that a reset switch leaves on the ramp when it opens, V²."""
    temp_k = _positive("temperature in K", temp_c + ZERO_CELSIUS)
    return BOLTZMANN * temp_k / _positive("capacitance", capacitance_f)


def thermal_density(temp_c, resistance_ohm):
    """sqrt(4kTR), V/rtHz."""
    temp_k = _positive("temperature in K", temp_c + ZERO_CELSIUS)
    return float(np.sqrt(4 * BOLTZMANN * temp_k * _positive("resistance", resistance_ohm)))


def estimate(spectra, slope_v_per_s, half_period_s, delay_s, current_a, v_r, temp_c):
    """Period jitter and its parts, s.

    spectra holds Spectrum entries threshold_out (the comparator's output), threshold
    (input-referred to the ramp), vd, rtop, ramp and difference. The period is two half
    periods, and the ramp's capacitance is current_a / slope_v_per_s. reference_s is the
    part of current_s that V_R alone would give.
    """
    period_s = 2 * _positive("half period", half_period_s)
    v_r = _positive("V_R", v_r)
    bandwidth = bandwidth_hz(spectra["threshold_out"], spectra["threshold"])

    threshold_v2 = threshold_variance_v2(spectra["threshold"], spectra["vd"], delay_s, half_period_s, bandwidth)
    vd_v2 = vd_variance_v2(spectra["vd"], delay_s, half_period_s)
    current_share2 = current_share_variance(spectra["ramp"], spectra["difference"], current_a, half_period_s)

    # V_R moves both currents alike
    rtop = spectra["rtop"]
    as_current = Spectrum(rtop.freq_hz, rtop.density * current_a / v_r)
    reference_share2 = current_share_variance(as_current, None, current_a, half_period_s)

    capacitance_f = current_a / _positive("slope", slope_v_per_s)
    reset_v2 = 2 * reset_variance_v2(temp_c, capacitance_f)

    return Estimate(
        period_s=period_s,
        threshold_s=time_s(np.sqrt(threshold_v2), slope_v_per_s),
        vd_s=time_s(np.sqrt(vd_v2), slope_v_per_s),
        current_s=float(np.sqrt(current_share2)) * period_s,
        reference_s=float(np.sqrt(reference_share2)) * period_s,
        reset_s=time_s(np.sqrt(reset_v2), slope_v_per_s),
        bandwidth_hz=bandwidth,
        capacitance_f=capacitance_f,
    )
