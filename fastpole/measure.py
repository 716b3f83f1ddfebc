"""Measurements on simulated waveforms and spectra of the recording channel."""

import math

import numpy as np
from scipy.optimize import curve_fit

BOLTZMANN = 1.380649e-23


class MeasureError(ValueError):
    """A trace that cannot give the figure asked of it."""


# INPUT CHECKS

def _trace(t, v, name="trace"):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise MeasureError(f"{name}: time and value differ in shape")
    if t.size < 2:
        raise MeasureError(f"{name}: fewer than two points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError(f"{name}: not a number in the data")
    if np.any(np.diff(t) <= 0):
        raise MeasureError(f"{name}: time does not increase")
    return t, v


def _span(t, start, stop, name):
    if not start < stop:
        raise MeasureError(f"{name}: empty interval {start} to {stop}")
    if start < t[0] or stop > t[-1]:
        raise MeasureError(f"{name}: interval {start} to {stop} lies outside the trace "
                           f"({t[0]} to {t[-1]})")


# AVERAGES

def mean_between(t, v, start, stop):
    """Time average of a piecewise-linear trace from start to stop."""
    t, v = _trace(t, v)
    _span(t, start, stop, "mean")
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, v)], v[inside], [np.interp(stop, t, v)]))
    return float(np.trapezoid(values, times) / (stop - start))


def crossings(t, v, level, rising=True):
    """Times at which the trace crosses level upwards (or downwards), interpolated."""
    t, v = _trace(t, v)
    above = v > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1, v0, v1 = t[index], t[index + 1], v[index], v[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def period_means(t, v, edges):
    """Mean of v over each interval between consecutive clock edges, at the interval's end."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2:
        raise MeasureError("period means: fewer than two clock edges")
    means = np.array([mean_between(t, v, a, b) for a, b in zip(edges[:-1], edges[1:])])
    return edges[:-1], edges[1:], means


# TONES

def tone(t, v, frequency, start, cycles):
    """Complex amplitude of the component at frequency over whole cycles from start."""
    t, v = _trace(t, v)
    if frequency <= 0 or cycles < 1:
        raise MeasureError("tone: frequency and cycle count must be positive")
    stop = start + cycles / frequency
    _span(t, start, stop, "tone")
    grid = np.linspace(start, stop, 64 * int(cycles) + 1 if cycles < 200 else 8 * int(cycles) + 1)
    grid = np.union1d(grid, t[(t > start) & (t < stop)])
    values = np.interp(grid, t, v)
    phasor = np.exp(-2j * math.pi * frequency * grid)
    return complex(2.0 * np.trapezoid(values * phasor, grid) / (stop - start))


def signed_gain(output, source):
    """Gain magnitude, negative where the output is inverted (phase beyond 90 degrees)."""
    if source == 0:
        raise MeasureError("gain: no input tone")
    ratio = output / source
    return float(abs(ratio) * (1.0 if ratio.real >= 0 else -1.0))


# POLE

def finite_series(times, values, what, unit):
    """Two arrays of one shape, at least five long and finite, or a MeasureError naming what."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.size < 5 or times.shape != values.shape:
        raise MeasureError(f"{what}: fewer than five {unit}")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values))):
        raise MeasureError(f"{what}: not a number in the data")
    return times, values


def fit_decay(times, values, tau_guess):
    """Fit values = final + step * exp(-(times - times[0]) / tau); returns (tau, final, step)."""
    times, values = finite_series(times, values, "decay fit", "points")
    origin = times[0]

    def model(x, tau, final, step):
        return final + step * np.exp(-(x - origin) / tau)

    guess = (tau_guess, values[-1], values[0] - values[-1])
    try:
        (tau, final, step), covariance = curve_fit(model, times, values, p0=guess, maxfev=4000)
    except RuntimeError as error:
        raise MeasureError(f"decay fit did not converge: {error}") from error
    if not (np.isfinite(tau) and tau > 0):
        raise MeasureError(f"decay fit gave no time constant ({tau})")
    residual = values - model(times, tau, final, step)
    if np.sqrt(np.mean(residual ** 2)) > 0.05 * abs(step):
        raise MeasureError("decay fit: the trace is not a single exponential")
    return float(tau), float(final), float(step)


def pole_ratio(tau, clock):
    """fL / fck from the decay time constant and the clock frequency."""
    if tau <= 0 or clock <= 0:
        raise MeasureError("pole ratio: time constant and clock must be positive")
    return 1.0 / (2.0 * math.pi * tau * clock)


# RECOVERY

def recovery_time(period_ends, means, baseline, pulse_end, horizon, tolerance):
    """Time after pulse_end from which every period mean stays within tolerance of baseline
    up to horizon after the pulse. Raises when the output has not recovered by then."""
    period_ends = np.asarray(period_ends, dtype=float)
    means = np.asarray(means, dtype=float)
    if period_ends.shape != means.shape or period_ends.size == 0:
        raise MeasureError("recovery: no period means")
    if not np.all(np.isfinite(means)):
        raise MeasureError("recovery: not a number in the data")
    stop = pulse_end + horizon
    if period_ends[-1] < stop:
        raise MeasureError(f"recovery: the trace ends {stop - period_ends[-1]:.3g} s before the horizon")
    after = (period_ends > pulse_end) & (period_ends <= stop)
    if not np.any(after):
        raise MeasureError("recovery: no period after the pulse")
    ends = period_ends[after]
    outside = np.abs(means[after] - baseline) > tolerance
    if outside[-1]:
        raise MeasureError("recovery: the output is still outside the tolerance at the horizon")
    if not np.any(outside):
        return 0.0
    last = np.nonzero(outside)[0][-1]
    return float(ends[last] - pulse_end)


# NOISE

def integrated_noise(frequency, density, low, high):
    """RMS of a noise density (per root hertz) integrated from low to high."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or frequency.size < 2:
        raise MeasureError("noise: frequency and density differ in shape")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise MeasureError("noise: not a number in the spectrum")
    if np.any(np.diff(frequency) <= 0) or np.any(density < 0):
        raise MeasureError("noise: frequency must increase and density must not be negative")
    if not 0 < low < high or low < frequency[0] or high > frequency[-1]:
        raise MeasureError(f"noise: band {low} to {high} Hz lies outside the spectrum")
    grid = np.geomspace(low, high, 2001)
    power = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(np.maximum(density, 1e-300) ** 2)))
    return float(math.sqrt(np.trapezoid(power, grid)))


def sc_resistor_noise(temp_celsius, resistance, c1, low, high):
    """Input-referred RMS noise of a resistor across C2, its current referred through C1."""
    if resistance <= 0 or c1 <= 0 or not 0 < low < high:
        raise MeasureError("resistor noise: values must be positive")
    current = 4.0 * BOLTZMANN * (temp_celsius + 273.15) / resistance
    return math.sqrt(current / (2.0 * math.pi * c1) ** 2 * (1.0 / low - 1.0 / high))


def settled_level(ends, means, tau):
    """Final value of period means that settle as final + a exp(-t/tau), with tau held.
    Returns the final value and the rms residual of the fit."""
    ends, means = finite_series(ends, means, "settling fit", "periods")
    if tau <= 0:
        raise MeasureError("settling fit: time constant must be positive")
    decay = np.exp(-(ends - ends[0]) / tau)
    basis = np.column_stack((np.ones_like(decay), decay))
    coefficients = np.linalg.lstsq(basis, means, rcond=None)[0]
    residual = means - basis @ coefficients
    return float(coefficients[0]), float(np.sqrt(np.mean(residual ** 2)))
