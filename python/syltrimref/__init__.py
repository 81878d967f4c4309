"""Trim procedure and measurement helpers for the syltrimref bandgap reference."""

from .measure import (
    best_code,
    box_tempco_ppm,
    error_pct,
    fractional_best_code,
    heating_difference,
    period_average,
    read_wrdata,
    settling_drift,
    vref_at,
)
from .procedure import CODES, ImplausibleReadings, TrimResult, choose_code, find_crossing, level_code

__all__ = [
    "CODES",
    "ImplausibleReadings",
    "TrimResult",
    "best_code",
    "box_tempco_ppm",
    "choose_code",
    "error_pct",
    "find_crossing",
    "fractional_best_code",
    "heating_difference",
    "level_code",
    "period_average",
    "read_wrdata",
    "settling_drift",
    "vref_at",
]
