"""Local temperature rise of the core's devices from the drawn positions of the heat sources."""

from __future__ import annotations

import json
import math
from pathlib import Path
from typing import Mapping, Sequence

# 10 K/mW between the heaters' power and the pair's mean rise, from the specification
THERMAL_RESISTANCE_K_PER_MW = 10.0

Point = Sequence[float]


def _point(name: str, value) -> tuple[float, float]:
    try:
        x, y = value
        point = (float(x), float(y))
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not an (x, y) position: {value!r}") from None
    if isinstance(x, (bool, str)) or isinstance(y, (bool, str)) or not all(map(math.isfinite, point)):
        raise ValueError(f"{name} is not an (x, y) position: {value!r}")
    return point


def _positive(name: str, value) -> float:
    if isinstance(value, (bool, str)):
        raise ValueError(f"{name} is not a number: {value!r}")
    number = float(value)
    if not math.isfinite(number) or number <= 0:
        raise ValueError(f"{name} must be positive and finite, got {value!r}")
    return number


def spreading(source: Point, device: Point, nearest: float) -> float:
    """1/r on a half-space, with r held at least the unit's size."""
    return 1.0 / max(math.dist(source, device), nearest)


def rises(
    devices: Mapping[str, Point],
    heaters: Mapping[str, tuple[Point, float]],
    pair: Sequence[str],
    nearest_um: float,
    others: Mapping[str, tuple[Point, float]] | None = None,
    k_per_mw: float = THERMAL_RESISTANCE_K_PER_MW,
) -> dict[str, float]:
    """Rise in K of every device.

    heaters and others map a source's name to its position and power in mW. The scale is set
    so that the heaters alone give the devices named in pair a mean rise of k_per_mw times the
    heaters' total power, and the other sources (the driver) add on the same scale."""
    nearest = _positive("nearest_um", nearest_um)
    places = {name: _point(name, where) for name, where in devices.items()}
    if not heaters:
        raise ValueError("no heater positions")
    if not pair:
        raise ValueError("no pair devices named")
    missing = [name for name in pair if name not in places]
    if missing:
        raise ValueError(f"pair devices without a position: {missing}")

    def sources(group, label):
        checked = {}
        for name, entry in group.items():
            try:
                where, power = entry
            except (TypeError, ValueError):
                raise ValueError(f"{label} {name} needs a position and a power") from None
            checked[name] = (_point(name, where), _positive(f"power of {name}", power))
        return checked

    heat = sources(heaters, "heater")
    extra = sources(others or {}, "source")

    def raw(group, device):
        return sum(power * spreading(where, device, nearest) for where, power in group.values())

    total_mw = sum(power for _, power in heat.values())
    pair_raw = sum(raw(heat, places[name]) for name in pair) / len(pair)
    scale = _positive("k_per_mw", k_per_mw) * total_mw / pair_raw
    return {name: scale * (raw(heat, where) + raw(extra, where)) for name, where in places.items()}


def mean_rise(rise: Mapping[str, float], names: Sequence[str]) -> float:
    if not names:
        raise ValueError("no devices to average")
    try:
        return sum(rise[name] for name in names) / len(names)
    except KeyError as missing:
        raise ValueError(f"no rise for {missing.args[0]}") from None


def core_map(positions_file: Path, heater_mw: float, driver_mw: float) -> dict:
    """Rises of the drawn core from the layout script's positions.

    The heaters share heater_mw equally. Returns every device's rise and the two differences
    that matter: Q1 against Q2, and R1 against R2 (its trim segments included)."""
    try:
        drawn = json.loads(Path(positions_file).read_text())
        devices = drawn["devices"]
        unit = drawn["unit_um"]
        driver = drawn["driver"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise ValueError(f"unreadable positions in {positions_file}: {error}") from None
    groups = {prefix: sorted(name for name in devices if name.upper().startswith(prefix))
              for prefix in ("XQ1_", "XQ2_", "XR1_", "XR2_", "XRS", "XH")}
    expected = {"XQ1_": 4, "XQ2_": 32, "XR1_": 18, "XR2_": 56, "XRS": 15, "XH": 8}
    wrong = {prefix: len(groups[prefix]) for prefix, count in expected.items() if len(groups[prefix]) != count}
    if wrong:
        raise ValueError(f"positions file has the wrong device counts: {wrong}")

    share = heater_mw / len(groups["XH"])
    heaters = {name: (devices[name], share) for name in groups["XH"]}
    rise = rises(devices, heaters, groups["XQ1_"] + groups["XQ2_"], unit, {"driver": (driver, driver_mw)})
    q1 = mean_rise(rise, groups["XQ1_"])
    q2 = mean_rise(rise, groups["XQ2_"])
    r1 = mean_rise(rise, groups["XR1_"])
    r2 = mean_rise(rise, groups["XR2_"] + groups["XRS"])
    return {"rise": rise, "q1_k": q1, "q2_k": q2, "pair_difference_mk": 1e3 * (q1 - q2),
            "r1_k": r1, "r2_k": r2, "resistor_difference_k": r1 - r2}
