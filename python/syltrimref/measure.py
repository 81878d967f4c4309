"""Measurements on simulated and tester data."""

from __future__ import annotations

import math
import operator
from pathlib import Path
from typing import Mapping, Sequence

import numpy as np

from .procedure import CODES


def _numbers(name: str, values) -> np.ndarray:
    # Go through the dtype so that None, booleans and numeric strings are refused, not converted.
    try:
        array = np.asarray(values)
    except ValueError as error:
        raise ValueError(f"{name} is not a regular array of numbers") from error
    if array.dtype.kind not in "iuf":
        raise ValueError(f"{name} contains a value that is not a number")
    return array.astype(float)


def _finite_vector(name: str, values, minimum: int = 1) -> np.ndarray:
    array = _numbers(name, values)
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size < minimum:
        raise ValueError(f"{name} has {array.size} values, needs at least {minimum}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} contains a value that is not finite")
    return array


def _finite_scalar(name: str, value) -> float:
    if isinstance(value, (bool, str, bytes)):
        raise ValueError(f"{name} is not a number: {value!r}")
    try:
        number = float(value)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not a number: {value!r}") from error
    if not math.isfinite(number):
        raise ValueError(f"{name} is not finite: {value!r}")
    return number


def box_tempco_ppm(temperatures: Sequence[float], vref: Sequence[float]) -> float:
    """Box-method temperature coefficient in ppm/C."""
    temperature = _finite_vector("temperatures", temperatures, minimum=3)
    voltage = _finite_vector("vref", vref, minimum=3)
    if temperature.size != voltage.size:
        raise ValueError(f"{temperature.size} temperatures but {voltage.size} vref values")
    if not np.all(np.diff(temperature) > 0):
        raise ValueError("temperatures must be strictly increasing")

    mean = voltage.mean()
    if mean == 0:
        raise ValueError("vref averages to zero")
    box = (voltage.max() - voltage.min()) / (mean * (temperature[-1] - temperature[0]))
    return float(box * 1e6)


def best_code(
    temperatures: Sequence[float],
    vref_by_code: np.ndarray | Mapping[int, Sequence[float]],
) -> tuple[int, float]:
    """Code with the smallest box tempco and that tempco, the lower code on a tie."""
    # Rows by code
    if isinstance(vref_by_code, Mapping):
        rows = {}
        for code, values in vref_by_code.items():
            if isinstance(code, bool) or not isinstance(code, (int, np.integer)):
                raise ValueError(f"code {code!r} is not an integer")
            rows[int(code)] = values
    else:
        table = _numbers("vref_by_code", vref_by_code)
        if table.ndim != 2:
            raise ValueError(f"vref_by_code must be codes x temperatures, got shape {table.shape}")
        rows = dict(enumerate(table))
    if not rows:
        raise ValueError("vref_by_code holds no codes")

    best = None
    for code in sorted(rows):
        tempco = box_tempco_ppm(temperatures, rows[code])
        if best is None or tempco < best[1]:
            best = (code, tempco)
    return best


def _code_table(temperatures: Sequence[float], table) -> tuple[np.ndarray, np.ndarray]:
    temperature = _finite_vector("temperatures", temperatures, minimum=3)
    if not np.all(np.diff(temperature) > 0):
        raise ValueError("temperatures must be strictly increasing")
    volts = _numbers("table", table)
    if volts.ndim != 2 or volts.shape[0] != CODES:
        raise ValueError(f"table must be {CODES} codes x temperatures, got shape {volts.shape}")
    if volts.shape[1] != temperature.size:
        raise ValueError(f"{temperature.size} temperatures but {volts.shape[1]} vref values a code")
    if not np.all(np.isfinite(volts)):
        raise ValueError("table contains a value that is not finite")
    return temperature, volts


def fractional_best_code(temperatures: Sequence[float], table) -> tuple[float, float]:
    """Fractional code of least box tempco and that tempco, the lower code on a tie.

    VREF between two codes is taken linear in the code at every temperature."""
    temperature, volts = _code_table(temperatures, table)

    # Between two codes the box height is piecewise linear in x and the mean is linear, so the
    # ratio is least at an end or where two temperatures' lines cross. We try exactly those x.
    first, second = np.triu_indices(temperature.size, 1)
    best = None
    for code in range(CODES - 1):
        low, rise = volts[code], volts[code + 1] - volts[code]
        slope = rise[first] - rise[second]
        parallel = slope == 0.0
        crossings = (low[second] - low[first])[~parallel] / slope[~parallel]
        crossings = crossings[(crossings > 0.0) & (crossings < 1.0)]
        for t in np.unique(np.concatenate(([0.0, 1.0], crossings))):
            tempco = box_tempco_ppm(temperature, low + t * rise)
            if best is None or tempco < best[1]:
                best = (float(code + t), tempco)
    return best


def vref_at(temperatures: Sequence[float], table, code: float, temperature: float = 25.0) -> float:
    """VREF at a fractional code and a temperature, linear in both between the table's points."""
    grid, volts = _code_table(temperatures, table)
    code = _finite_scalar("code", code)
    temperature = _finite_scalar("temperature", temperature)
    if not 0.0 <= code <= CODES - 1:
        raise ValueError(f"code {code!r} is outside 0 to {CODES - 1}")
    if not grid[0] <= temperature <= grid[-1]:
        raise ValueError(f"temperature {temperature!r} C is outside the table's {grid[0]:g} to {grid[-1]:g} C")

    lower = min(int(math.floor(code)), CODES - 2)
    row = volts[lower] + (code - lower) * (volts[lower + 1] - volts[lower])
    return float(np.interp(temperature, grid, row))


def heating_difference(v_off: Sequence[float], v_on: Sequence[float]) -> tuple[float, ...]:
    """d(k) = v_on(k) - v_off(k) for every code."""
    cold = _finite_vector("v_off", v_off)
    hot = _finite_vector("v_on", v_on)
    if cold.size != hot.size:
        raise ValueError(f"{cold.size} heater-off readings but {hot.size} heater-on readings")
    return tuple(float(value) for value in hot - cold)


def period_average(
    time: Sequence[float],
    value: Sequence[float],
    end: float,
    period: float,
    periods: int = 1,
) -> float:
    """Mean of a piecewise-linear waveform over [end - periods * period, end]."""
    t = _finite_vector("time", time, minimum=2)
    v = _finite_vector("value", value, minimum=2)
    if t.size != v.size:
        raise ValueError(f"{t.size} time points but {v.size} values")
    if np.any(np.diff(t) < 0):
        raise ValueError("time goes backwards")
    end = _finite_scalar("end", end)
    period = _finite_scalar("period", period)
    if period <= 0:
        raise ValueError(f"period must be positive, got {period!r}")
    try:
        count = operator.index(periods)
    except TypeError as error:
        raise ValueError(f"periods must be a whole number, got {periods!r}") from error
    if isinstance(periods, bool) or count < 1:
        raise ValueError(f"periods must be at least 1, got {periods!r}")

    start = end - count * period
    if start < t[0] or end > t[-1]:
        raise ValueError(
            f"window {start:.6g} to {end:.6g} is not covered by samples {t[0]:.6g} to {t[-1]:.6g}"
        )

    # Window edges
    inside = (t > start) & (t < end)
    edges = np.interp([start, end], t, v)
    times = np.concatenate(([start], t[inside], [end]))
    values = np.concatenate(([edges[0]], v[inside], [edges[1]]))

    area = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times))
    return float(area / (end - start))


def settling_drift(
    time: Sequence[float],
    value: Sequence[float],
    end: float,
    period: float,
    periods: int = 1,
) -> float:
    """Mean over [end - periods * period, end] less the mean over the one period before it.

    A waveform that has settled before the window reads near zero, one still rising reads
    positive."""
    window = period_average(time, value, end, period, periods)
    before = period_average(time, value, end - periods * _finite_scalar("period", period), period)
    return window - before


def read_wrdata(
    path: str | Path,
    columns: int,
    *,
    single_scale: bool = False,
) -> tuple[np.ndarray, tuple[np.ndarray, ...]]:
    """Read an ngspice wrdata file of real vectors and return (scale, vectors).

    Without wr_singlescale every vector comes with its own copy of the scale,
    so a row holds 2 * columns numbers, otherwise 1 + columns.
    """
    if isinstance(columns, bool) or not isinstance(columns, (int, np.integer)) or columns < 1:
        raise ValueError(f"columns must be a positive number of vectors, got {columns!r}")
    width = 1 + columns if single_scale else 2 * columns

    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path} does not exist")

    rows = []
    with path.open() as stream:
        for number, line in enumerate(stream, start=1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != width:
                raise ValueError(f"{path} line {number} has {len(fields)} columns, expected {width}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError as error:
                raise ValueError(f"{path} line {number} holds a value that is not a number") from error
    if not rows:
        raise ValueError(f"{path} holds no data")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path} holds a value that is not finite")

    if single_scale:
        return data[:, 0], tuple(data[:, 1 + index] for index in range(columns))

    scale = data[:, 0]
    vectors = []
    for index in range(columns):
        # Every vector carries its own scale, and a mismatch means rows from different plots.
        if not np.array_equal(data[:, 2 * index], scale):
            raise ValueError(f"{path} scale of vector {index} differs from the first scale")
        vectors.append(data[:, 2 * index + 1])
    return scale, tuple(vectors)


def error_pct(value: float, final: float) -> float:
    """Relative error of value against final, in percent."""
    value = _finite_scalar("value", value)
    final = _finite_scalar("final", final)
    if final == 0:
        raise ValueError("final is zero")
    return 100.0 * abs(value - final) / abs(final)
