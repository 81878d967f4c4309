"""Trim procedure and measurement helpers for the syltrimref bandgap reference."""

from .measure import (
    best_code,
    box_tempco_ppm,
    error_pct,
    heating_difference,
    period_average,
    read_wrdata,
    settling_drift,
)
from .procedure import CODES, ImplausibleReadings, TrimResult, choose_code, find_crossing

__all__ = [
    "CODES",
    "ImplausibleReadings",
    "TrimResult",
    "best_code",
    "box_tempco_ppm",
    "choose_code",
    "error_pct",
    "find_crossing",
    "heating_difference",
    "period_average",
    "read_wrdata",
    "settling_drift",
]
