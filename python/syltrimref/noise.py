"""VREF's noise figures from an ngspice .noise spectrum."""

from __future__ import annotations

import math
from pathlib import Path

import numpy as np

from .measure import _finite_scalar, _finite_vector, read_wrdata

MINIMUM_POINTS = 10
POINTS_PER_DECADE = 500


def _spectrum(frequencies, density) -> tuple[np.ndarray, np.ndarray]:
    frequency = _finite_vector("frequencies", frequencies, minimum=MINIMUM_POINTS)
    noise = _finite_vector("density", density, minimum=MINIMUM_POINTS)
    if frequency.size != noise.size:
        raise ValueError(f"{frequency.size} frequencies but {noise.size} density values")
    if not np.all(np.diff(frequency) > 0):
        raise ValueError("frequencies must be strictly increasing")
    if frequency[0] <= 0:
        raise ValueError(f"frequencies must be positive, the first is {frequency[0]:g} Hz")

    # Zero is refused with the negatives because the interpolation works on the logarithm.
    refused = np.flatnonzero(noise <= 0)
    if refused.size:
        index = refused[0]
        raise ValueError(f"density must be positive, it is {noise[index]:g} at {frequency[index]:g} Hz")
    return frequency, noise


def _positive(name: str, value) -> float:
    number = _finite_scalar(name, value)
    if number <= 0:
        raise ValueError(f"{name} must be positive, got {number!r}")
    return number


def _inside(frequency: np.ndarray, name: str, value: float) -> None:
    if not frequency[0] <= value <= frequency[-1]:
        raise ValueError(
            f"{name} = {value:g} Hz is outside the spectrum's {frequency[0]:g} to {frequency[-1]:g} Hz"
        )


def _density_at(frequency: np.ndarray, noise: np.ndarray, at) -> np.ndarray:
    return np.exp(np.interp(np.log(at), np.log(frequency), np.log(noise)))


def _expm1_ratio(x: np.ndarray) -> np.ndarray:
    ratio = np.ones_like(x)
    nonzero = x != 0
    ratio[nonzero] = np.expm1(x[nonzero]) / x[nonzero]
    return ratio


def _log_grid(start: float, stop: float) -> np.ndarray:
    if stop <= start:
        return np.array([start])
    count = max(2, math.ceil(POINTS_PER_DECADE * math.log10(stop / start)) + 1)
    return np.geomspace(start, stop, count)


def _odd_moment(x: np.ndarray) -> np.ndarray:
    # (sin x - x cos x) / x^2, by its series where the closed form cancels
    small = np.abs(x) < 1e-2
    safe = np.where(small, 1.0, x)
    closed = (np.sin(safe) - safe * np.cos(safe)) / safe**2
    series = x / 3 - x**3 / 30 + x**5 / 840
    return np.where(small, series, closed)


def _filtered_power(frequency, noise, low, tau, response, terms, split) -> float:
    """Integral of S(f) H(f) df from low to the spectrum's top.

    H is response(f) directly below split, and (sum of c cos(2 pi f delay)) / (pi f tau)^2 above,
    with (c, delay) taken from terms."""
    top = frequency[-1]
    split = min(max(split, low), top)

    # Below split, H is smooth
    below = _log_grid(low, split)
    power = _density_at(frequency, noise, below) ** 2
    total = float(np.trapezoid(power * response(below), below)) if below.size > 1 else 0.0

    # Above split, the cosines swing faster than a log grid can follow, so the smooth factor
    # S / (pi f tau)^2 is taken linear on each step and integrated against each cosine exactly.
    above = _log_grid(split, top)
    if above.size < 2:
        return total
    weight = _density_at(frequency, noise, above) ** 2 / (np.pi * tau * above) ** 2
    width = np.diff(above)
    middle = (above[:-1] + above[1:]) / 2
    mean = (weight[:-1] + weight[1:]) / 2
    slope = np.diff(weight) / width

    pieces = np.zeros_like(width)
    for coefficient, delay in terms:
        omega = 2 * np.pi * delay
        half = omega * width / 2
        zeroth = width * np.sinc(half / np.pi) * np.cos(omega * middle)
        first = -0.5 * width**2 * _odd_moment(half) * np.sin(omega * middle)
        pieces += coefficient * (mean * zeroth + slope * first)
    return total + float(np.sum(pieces))


def _reaches_high(frequency: np.ndarray, tau: float) -> None:
    # Above 10 / tau the missing tail of white noise is near 1 % of the result.
    if frequency[-1] < 10 / tau:
        raise ValueError(
            f"the spectrum does not reach high enough: it ends at {frequency[-1]:g} Hz,"
            f" below 10 / tau = {10 / tau:g} Hz"
        )


def read_spectrum(path: str | Path) -> tuple[np.ndarray, np.ndarray]:
    """Frequencies in Hz and VREF's noise density in V/rtHz from `wrdata FILE onoise_spectrum`."""
    frequency, (density,) = read_wrdata(path, 1)
    try:
        return _spectrum(frequency, density)
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from error


def spot(frequencies, density, at: float) -> float:
    """Noise density at one frequency, interpolated log-log."""
    frequency, noise = _spectrum(frequencies, density)
    at = _finite_scalar("at", at)
    _inside(frequency, "at", at)
    return float(_density_at(frequency, noise, at))


def band_rms(frequencies, density, low: float, high: float) -> float:
    """RMS noise in volts between low and high.

    Between the spectrum's points the log-log interpolation makes S = density^2 a power of f,
    and each such piece is integrated in closed form."""
    frequency, noise = _spectrum(frequencies, density)
    low = _finite_scalar("low", low)
    high = _finite_scalar("high", high)
    if low >= high:
        raise ValueError(f"low = {low:g} Hz is not below high = {high:g} Hz")
    _inside(frequency, "low", low)
    _inside(frequency, "high", high)

    inner = frequency[(frequency > low) & (frequency < high)]
    edges = np.concatenate(([low], inner, [high]))
    power = _density_at(frequency, noise, edges) ** 2

    # S f is exponential in ln f on each piece
    span = np.log(edges[1:] / edges[:-1])
    product = power * edges
    growth = np.log(product[1:] / product[:-1])
    pieces = product[:-1] * span * _expm1_ratio(growth)
    return math.sqrt(float(np.sum(pieces)))


def difference_rms(frequencies, density, tau: float, spacing: float, low: float | None = None) -> float:
    """RMS noise of the difference of two boxcar readings of length tau, spacing apart.

    The integral runs from low, by default the spectrum's lowest frequency, to its top."""
    frequency, noise = _spectrum(frequencies, density)
    tau = _positive("tau", tau)
    spacing = _positive("spacing", spacing)
    if spacing < tau:
        raise ValueError(f"spacing {spacing:g} s is shorter than tau {tau:g} s, the readings would overlap")

    # Limits
    limit = 1 / (10 * spacing)
    if low is None:
        low = float(frequency[0])
        if low > limit:
            raise ValueError(
                f"the spectrum does not reach low enough: it starts at {low:g} Hz,"
                f" above 1 / (10 spacing) = {limit:g} Hz"
            )
    else:
        low = _finite_scalar("low", low)
        _inside(frequency, "low", low)
        if low > limit:
            raise ValueError(f"low = {low:g} Hz is above 1 / (10 spacing) = {limit:g} Hz")
    _reaches_high(frequency, tau)

    def response(f):
        return np.sinc(f * tau) ** 2 * 4 * np.sin(np.pi * f * spacing) ** 2

    # (1 - cos 2 pi f tau)(1 - cos 2 pi f spacing) as single cosines
    terms = ((1.0, 0.0), (-1.0, tau), (-1.0, spacing), (0.5, spacing + tau), (0.5, spacing - tau))
    variance = _filtered_power(frequency, noise, low, tau, response, terms, 1 / (4 * spacing))
    return math.sqrt(variance)


def reading_rms(frequencies, density, tau: float, low: float) -> float:
    """RMS noise of one boxcar reading of length tau about the mean, counting noise above low."""
    frequency, noise = _spectrum(frequencies, density)
    tau = _positive("tau", tau)
    low = _finite_scalar("low", low)
    _inside(frequency, "low", low)
    if low >= frequency[-1]:
        raise ValueError(f"low = {low:g} Hz is at the spectrum's top")
    _reaches_high(frequency, tau)

    def response(f):
        return np.sinc(f * tau) ** 2

    # (1 - cos 2 pi f tau) / 2
    terms = ((0.5, 0.0), (-0.5, tau))
    variance = _filtered_power(frequency, noise, low, tau, response, terms, 1 / (4 * tau))
    return math.sqrt(variance)
