"""The lock-in reading of steered heating: its thermal, electrical and noise parts at each code."""

from __future__ import annotations

import math
from dataclasses import dataclass
from typing import Mapping, Sequence

import numpy as np

from .heating import BLANKING_S, STEERING_HZ
from .measure import _finite_scalar, _finite_vector, period_average
from .noise import _density_at, _spectrum
from .procedure import CODES

# period pairs a code, from the sequencer's PairsPerCode
PAIRS_PER_CODE = 250
# the kit's rppd body coefficient (resistors_mod.lib)
RPPD_TC1 = 170e-6
# frequency steps per cycle of the fastest cosine in the noise integral
STEPS_PER_CYCLE = 20
CHUNK = 1 << 20


def _positive(name: str, value) -> float:
    number = _finite_scalar(name, value)
    if number <= 0:
        raise ValueError(f"{name} must be positive, got {value!r}")
    return number


def _codes(name: str, values) -> np.ndarray:
    array = _finite_vector(name, values)
    if array.size != CODES:
        raise ValueError(f"{name} has {array.size} values, expected {CODES}")
    return array


def _pairs(pairs) -> int:
    if isinstance(pairs, bool) or not isinstance(pairs, (int, np.integer)) or pairs < 1:
        raise ValueError(f"pairs must be a whole number of period pairs, got {pairs!r}")
    return int(pairs)


def reading_half_s(steering_hz: float = STEERING_HZ, blanking_s: float = BLANKING_S) -> float:
    """Length of one half period's reading, the half less its blanking."""
    frequency = _positive("steering_hz", steering_hz)
    blanking = _finite_scalar("blanking_s", blanking_s)
    half = 0.5 / frequency
    if not 0 <= blanking < half:
        raise ValueError(f"blanking_s must lie in [0, {half:g}) at {frequency:g} Hz, got {blanking_s!r}")
    return half - blanking


# Thermal part

def local_slope(temperatures, volts, at: float) -> tuple[float, float]:
    """dV/dT at `at` from a parabola fitted to one continuous sweep, and the fit's rms residual."""
    temperature = _finite_vector("temperatures", temperatures, minimum=5)
    voltage = _finite_vector("volts", volts, minimum=5)
    if temperature.size != voltage.size:
        raise ValueError(f"{temperature.size} temperatures but {voltage.size} readings")
    if not np.all(np.diff(temperature) > 0):
        raise ValueError("temperatures must be strictly increasing")
    at = _finite_scalar("at", at)
    if not temperature[0] <= at <= temperature[-1]:
        raise ValueError(f"{at:g} C is outside the sweep's {temperature[0]:g} to {temperature[-1]:g} C")

    curvature, slope, level = np.polyfit(temperature - at, voltage, 2)
    residual = voltage - np.polyval((curvature, slope, level), temperature - at)
    return float(slope), float(np.sqrt(np.mean(residual**2)))


def ratio_sensitivity(levels: Mapping[int, float], ratios: Mapping[int, float]) -> float:
    """dV/d ln(R2/R1) from VREF's level at each given code and the code's resistor ratio.

    A least-squares line through (ln ratio, level) over the codes given, at least three."""
    codes = sorted(levels)
    if codes != sorted(ratios) or len(codes) < 3:
        raise ValueError(f"levels and ratios must name the same three or more codes, got {codes} and {sorted(ratios)}")
    level = _finite_vector("levels", [levels[code] for code in codes])
    ratio = _finite_vector("ratios", [ratios[code] for code in codes])
    if np.any(ratio <= 0):
        raise ValueError("every resistor ratio must be positive")
    logarithm = np.log(ratio)
    if np.ptp(logarithm) == 0:
        raise ValueError("the ratios do not change over the codes")
    return float(np.polyfit(logarithm, level, 1)[0])


def imbalance_sensitivity(shift_v: float, offset_k: float, pair_share: float, slope: float) -> float:
    """VREF's change in V per K of Q1 running warmer than Q2.

    shift_v is the change when Q1 alone is offset_k warmer. That also warms the pair's mean by
    pair_share times offset_k (Q1's share of the pair's units), which the pair's slope takes back."""
    offset = _finite_scalar("offset_k", offset_k)
    if offset == 0:
        raise ValueError("offset_k must not be zero")
    share = _finite_scalar("pair_share", pair_share)
    if not 0 < share < 1:
        raise ValueError(f"pair_share must lie between 0 and 1, got {pair_share!r}")
    shift = _finite_scalar("shift_v", shift_v)
    return (shift - _finite_scalar("slope", slope) * share * offset) / offset


@dataclass(frozen=True)
class Thermal:
    pair: tuple[float, ...]
    imbalance: tuple[float, ...]
    resistor: tuple[float, ...]
    total: tuple[float, ...]

    @property
    def step(self) -> float:
        """Mean fall of the total a code."""
        return (self.total[0] - self.total[-1]) / (CODES - 1)


def thermal_difference(slopes, rise_k: float, imbalance_v_per_k, imbalance_k: float,
                       ratio_v, resistor_k, tc: float = RPPD_TC1) -> Thermal:
    """The reading's thermal part at each code, in V.

    slopes is dV/dT of every code at 25 C plus half the rise, so that slope times rise is the
    change between the two halves' temperatures. imbalance_v_per_k is VREF's change per K of Q1
    above Q2 and imbalance_k the reading's Q1-less-Q2 rise. ratio_v is dV/d ln(R2/R1) and
    resistor_k R2's reading rise less R1's at each code, which move the ratio by tc a kelvin."""
    slope = _codes("slopes", slopes)
    rise = _finite_scalar("rise_k", rise_k)
    imbalance = _codes("imbalance_v_per_k", imbalance_v_per_k) * _finite_scalar("imbalance_k", imbalance_k)
    resistor = _codes("ratio_v", ratio_v) * _finite_scalar("tc", tc) * _codes("resistor_k", resistor_k)
    pair = slope * rise
    total = pair + imbalance + resistor
    return Thermal(*(tuple(float(value) for value in part) for part in (pair, imbalance, resistor, total)))


# Electrical part

@dataclass(frozen=True)
class EdgeWindow:
    settled: float
    kick_vs: float
    start_drift: float
    end_drift: float


def edge_window(time, volts, edge: float, end: float, period: float, periods: int,
                blanking_s: float = BLANKING_S) -> EdgeWindow:
    """One steering edge inside one transient.

    settled is VREF's mean over the periods of the load before the edge less the same at the
    window's end, and kick_vs the area of VREF less that final mean from the blanking's end to
    the window's end. Both spans hold whole periods of the load, so its ripple cancels. The
    drifts compare each mean with the periods before it."""
    period = _positive("period", period)
    blanking = _finite_scalar("blanking_s", blanking_s)
    edge = _finite_scalar("edge", edge)
    end = _finite_scalar("end", end)
    if blanking < 0:
        raise ValueError(f"blanking_s must not be negative, got {blanking_s!r}")
    after = (end - edge - blanking) / period
    if after < periods or abs(after - round(after)) > 1e-6:
        raise ValueError(f"the window after blanking holds {after:.6g} load periods, "
                         f"not a whole number of at least {periods}")

    before = period_average(time, volts, edge, period, periods)
    final = period_average(time, volts, end, period, periods)
    earlier = period_average(time, volts, edge - periods * period, period, periods)
    previous = period_average(time, volts, end - periods * period, period, periods)
    start = edge + blanking
    kick = (period_average(time, volts, end, period, round(after)) - final) * (end - start)
    return EdgeWindow(settled=final - before, kick_vs=kick, start_drift=before - earlier,
                      end_drift=final - previous)


def in_phase(into_near: EdgeWindow, into_dump: EdgeWindow, steering_hz: float = STEERING_HZ,
             blanking_s: float = BLANKING_S) -> float:
    """The electrical part of the reading, near halves less dump halves, in V.

    into_near is the window whose edge steers into the near heaters, into_dump the other. Each
    settled step is an estimate of the near level less the dump level, with its own sign, and
    each kick lands in the half that its edge opens, averaged over that half's reading."""
    half = reading_half_s(steering_hz, blanking_s)
    settled = (into_near.settled - into_dump.settled) / 2
    return settled + (into_near.kick_vs - into_dump.kick_vs) / half


def by_code(values: Mapping[int, float]) -> tuple[float, ...]:
    """Every code's value, linear between the codes given, which must include both ends."""
    codes = sorted(values)
    if not codes or codes[0] != 0 or codes[-1] != CODES - 1:
        raise ValueError(f"the codes must include 0 and {CODES - 1}, got {codes}")
    known = _finite_vector("values", [values[code] for code in codes])
    return tuple(float(value) for value in np.interp(np.arange(CODES), codes, known))


# Noise part

def reading_response(frequency, steering_hz: float = STEERING_HZ, blanking_s: float = BLANKING_S,
                     pairs: int = PAIRS_PER_CODE) -> np.ndarray:
    """|W(f)|^2 of one code's reading, so that its variance is the integral of S(f) |W(f)|^2 df.

    The reading weights VREF by +1 over the near halves and -1 over the dump halves, each less
    its blanking and divided by the time read, for `pairs` periods and then `pairs` more with the
    phase turned over. One period gives sinc(f L) (1 - exp(-j pi f T)), the periods a Dirichlet
    kernel and the turnover 1 - exp(-j 2 pi f P T), which together make
    (4 / N^2) sinc^2(f L) sin^4(pi f P T) / cos^2(pi f T / 2) with N = 2 P halves."""
    half = reading_half_s(steering_hz, blanking_s)
    count = _pairs(pairs)
    f = np.asarray(frequency, dtype=float)
    period = 1.0 / steering_hz
    lobe = np.cos(np.pi * f * period / 2) ** 2
    turnover = np.sin(np.pi * f * count * period) ** 4
    # at the odd harmonics themselves both vanish and the limit is zero
    ratio = np.divide(turnover, lobe, out=np.zeros_like(f), where=lobe > 1e-30)
    return 4.0 / (2 * count) ** 2 * np.sinc(f * half) ** 2 * ratio


def reading_covariance(frequencies, density, lags: int, steering_hz: float = STEERING_HZ,
                       blanking_s: float = BLANKING_S, pairs: int = PAIRS_PER_CODE) -> np.ndarray:
    """Covariance in V^2 of two codes' readings `lag` codes apart, for lag = 0 to lags - 1.

    S(f) is VREF's one-sided density, taken log-log between the spectrum's points and zero
    outside them. Codes follow one another every 2 P periods, so the covariance is the integral of
    S |W|^2 cos(2 pi f lag 2 P T). The grid is uniform and fine enough for the fastest cosine and
    for the reading's lobes, which are about 1 / (P T) wide."""
    frequency, noise = _spectrum(frequencies, density)
    if isinstance(lags, bool) or not isinstance(lags, (int, np.integer)) or lags < 1:
        raise ValueError(f"lags must be a positive whole number, got {lags!r}")
    count = _pairs(pairs)
    reading_half_s(steering_hz, blanking_s)
    code_s = 2 * count / steering_hz
    step = 1.0 / (STEPS_PER_CYCLE * code_s * max(1, lags - 1))

    low, high = frequency[0], frequency[-1]
    points = math.ceil((high - low) / step) + 1
    delays = 2 * np.pi * code_s * np.arange(lags)
    total = np.zeros(lags)
    for first in range(0, points - 1, CHUNK):
        f = low + step * np.arange(first, min(first + CHUNK + 1, points))
        f[-1] = min(f[-1], high)
        weight = _density_at(frequency, noise, f) ** 2 * reading_response(f, steering_hz, blanking_s, count)
        for index, delay in enumerate(delays):
            total[index] += np.trapezoid(weight * np.cos(delay * f), f)
    return total


def zero_rms(covariance, codes: Sequence[int], zero: float, slope: float) -> float:
    """RMS in codes of the zero of a least-squares line through the readings of the given codes.

    The zero moves by -(da + (x0 - mean) db) / slope for changes da of the line's mean and db of
    its slope, so by sum(g_i d_i) / slope with g_i = 1/n + (x0 - mean)(x_i - mean) / Sxx, and
    its variance is g' C g / slope^2 with C_ij the covariance at lag |i - j|."""
    lag_covariance = _finite_vector("covariance", covariance)
    x = _finite_vector("codes", codes, minimum=2)
    if np.any(np.diff(x) != 1):
        raise ValueError(f"the codes must be consecutive, got {list(codes)}")
    if lag_covariance.size < x.size:
        raise ValueError(f"{x.size} codes need the covariance at {x.size} lags, got {lag_covariance.size}")
    step = _finite_scalar("slope", slope)
    if step == 0:
        raise ValueError("the line has no slope")
    centre = x.mean()
    weights = 1 / x.size + (_finite_scalar("zero", zero) - centre) * (x - centre) / np.sum((x - centre) ** 2)
    lag = np.abs(np.subtract.outer(np.arange(x.size), np.arange(x.size)))
    variance = float(weights @ lag_covariance[lag] @ weights)
    if variance < 0:
        raise ValueError("the covariance gives the zero a negative variance")
    return math.sqrt(variance) / abs(step)
