"""Trim code selection, from the heater-off and heater-on sweeps or from the unheated level alone."""

from __future__ import annotations

import math
from dataclasses import dataclass
from numbers import Real
from typing import Sequence

CODES = 16


class ImplausibleReadings(ValueError):
    """The readings do not look like a working part on a working tester."""


@dataclass(frozen=True)
class TrimResult:
    code: int
    crossing: float | None
    outside: bool
    difference: tuple[float, ...]


def _readings(name: str, values: Sequence[float]) -> tuple[float, ...]:
    if isinstance(values, (str, bytes)) or not hasattr(values, "__len__"):
        raise ImplausibleReadings(f"{name} is not a sequence of readings")
    if len(values) != CODES:
        raise ImplausibleReadings(f"{name} has {len(values)} readings, expected {CODES}")

    checked = []
    for code, value in enumerate(values):
        if isinstance(value, bool) or not isinstance(value, Real):
            raise ImplausibleReadings(f"{name}[{code}] is not a number: {value!r}")
        if not math.isfinite(value):
            raise ImplausibleReadings(f"{name}[{code}] is not finite: {value!r}")
        checked.append(float(value))
    return tuple(checked)


def _check_ladder(name: str, values: tuple[float, ...], step_min: float, step_max: float) -> None:
    for code in range(CODES - 1):
        step = values[code] - values[code + 1]
        if not step_min <= step <= step_max:
            raise ImplausibleReadings(
                f"{name} step from code {code} to {code + 1} is {step * 1e3:.3f} mV, "
                f"outside {step_min * 1e3:g} to {step_max * 1e3:g} mV"
            )


def find_crossing(difference: Sequence[float]) -> float | None:
    """Interpolated code where d goes from positive to zero or below, None if it never does."""
    d = [float(value) for value in difference]
    if not d:
        raise ImplausibleReadings("d holds no values")
    if d[0] == 0.0 and all(value < 0.0 for value in d[1:]):
        return 0.0

    falling = [k for k in range(len(d) - 1) if d[k] > 0.0 >= d[k + 1]]
    rising = [k for k in range(len(d) - 1) if d[k] <= 0.0 < d[k + 1]]
    changes = sorted(falling + rising)
    if len(changes) > 1:
        raise ImplausibleReadings(f"d changes sign {len(changes)} times (after codes {changes})")
    if rising:
        raise ImplausibleReadings(f"d rises through zero after code {rising[0]}")
    if not falling:
        return None

    k = falling[0]
    return k + d[k] / (d[k] - d[k + 1])


def choose_code(
    v_off: Sequence[float],
    v_on: Sequence[float],
    *,
    step_min: float = 4e-3,
    step_max: float = 10e-3,
    span_min: float = 2e-3,
    span_max: float = 8e-3,
) -> TrimResult:
    """Pick the trim code from the 16 heater-off and 16 heater-on readings (volts, code 0 first)."""
    # Plausibility
    off = _readings("v_off", v_off)
    on = _readings("v_on", v_on)
    _check_ladder("v_off", off, step_min, step_max)
    _check_ladder("v_on", on, step_min, step_max)

    d = tuple(hot - cold for cold, hot in zip(off, on))
    for code in range(CODES - 1):
        if not d[code + 1] < d[code]:
            raise ImplausibleReadings(
                f"d does not fall from code {code} to {code + 1} "
                f"({d[code] * 1e6:.1f} uV then {d[code + 1] * 1e6:.1f} uV)"
            )

    span = d[0] - d[-1]
    if not span_min <= span <= span_max:
        raise ImplausibleReadings(
            f"d span from code 0 to {CODES - 1} is {span * 1e3:.3f} mV, "
            f"outside {span_min * 1e3:g} to {span_max * 1e3:g} mV"
        )

    # Sign change
    crossing = find_crossing(d)
    if crossing is not None:
        code = min(max(math.floor(crossing + 0.5), 0), CODES - 1)
        return TrimResult(code=code, crossing=crossing, outside=False, difference=d)

    # No sign change, take the nearer end
    code = 0 if abs(d[0]) <= abs(d[-1]) else CODES - 1
    return TrimResult(code=code, crossing=None, outside=True, difference=d)


def level_code(
    v_off: Sequence[float],
    target: float,
    *,
    step_min: float = 4e-3,
    step_max: float = 10e-3,
) -> int:
    """Code whose unheated reading at 25 C lies nearest target (volts)."""
    off = _readings("v_off", v_off)
    _check_ladder("v_off", off, step_min, step_max)
    if isinstance(target, bool) or not isinstance(target, Real) or not math.isfinite(target):
        raise ValueError(f"target is not a finite number: {target!r}")

    # An exact tie takes the lower code, the higher VREF of the two.
    distances = [abs(value - target) for value in off]
    return min(range(CODES), key=lambda code: (distances[code], code))


@dataclass(frozen=True)
class LockinResult:
    code: int
    zero: float
    outside: bool
    slope: float
    codes: tuple[int, ...]


def _line_zero(codes: Sequence[int], values: Sequence[float]) -> tuple[float, float]:
    """Least-squares line through (code, value); returns its zero and its slope."""
    count = len(codes)
    mean_code = sum(codes) / count
    mean_value = sum(values) / count
    spread = sum((code - mean_code) ** 2 for code in codes)
    slope = sum((code - mean_code) * (value - mean_value) for code, value in zip(codes, values)) / spread
    return mean_code - mean_value / slope, slope


def lockin_code(
    difference: Sequence[float],
    *,
    window: int = 6,
    slope_min: float = 4e-6,
    slope_max: float = 100e-6,
) -> LockinResult:
    """Pick the trim code from the 16 lock-in readings d(k) (volts, near less dump, code 0 first).

    A line is fitted to every code first, then again to the window of codes nearest its zero,
    and the second zero is rounded. Each reading carries the noise of a whole code's steering,
    so no single sign change is trusted."""
    d = _readings("d", difference)
    if isinstance(window, bool) or not isinstance(window, int) or not 2 <= window <= CODES:
        raise ValueError(f"window must be a whole number of codes from 2 to {CODES}, got {window!r}")

    # Plausibility, from the line through every code
    every = tuple(range(CODES))
    zero, slope = _line_zero(every, d)
    if not slope_min <= -slope <= slope_max:
        raise ImplausibleReadings(
            f"d falls by {-slope * 1e6:.2f} uV a code, outside {slope_min * 1e6:g} to {slope_max * 1e6:g} uV"
        )

    # The window nearest the first zero, held inside the range
    first = min(max(math.floor(zero + 0.5) - window // 2, 0), CODES - window)
    codes = tuple(range(first, first + window))
    zero, slope = _line_zero(codes, [d[code] for code in codes])
    if not slope < 0:
        raise ImplausibleReadings(f"d rises by {slope * 1e6:.2f} uV a code around its zero")

    code = math.floor(zero + 0.5)
    outside = not 0 <= code <= CODES - 1
    return LockinResult(code=min(max(code, 0), CODES - 1), zero=zero, outside=outside, slope=slope,
                        codes=codes)
