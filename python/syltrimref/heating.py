"""Local temperature rise of the core's devices from the drawn positions of the heat sources."""

from __future__ import annotations

import json
import math
from pathlib import Path
from typing import Mapping, Sequence

from .measure import heating_difference
from .procedure import CODES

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


def _finite(name: str, value) -> float:
    if isinstance(value, (bool, str, bytes)):
        raise ValueError(f"{name} is not a number: {value!r}")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise ValueError(f"{name} is not finite: {value!r}")
    return number


def _positive(name: str, value) -> float:
    number = _finite(name, value)
    if number <= 0:
        raise ValueError(f"{name} must be positive, got {value!r}")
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


DEVICE_COUNTS = {"XQ1_": 4, "XQ2_": 32, "XR1_": 18, "XR2_": 56, "XRS": 15, "XH": 8}


def read_positions(positions_file: Path):
    """Device positions, unit size, driver position and device names by group, from the layout."""
    try:
        drawn = json.loads(Path(positions_file).read_text())
        devices = drawn["devices"]
        unit = drawn["unit_um"]
        driver = drawn["driver"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise ValueError(f"unreadable positions in {positions_file}: {error}") from None
    if not isinstance(devices, dict):
        raise ValueError(f"devices in {positions_file} is not a table of names")
    groups = {prefix: sorted(name for name in devices if name.upper().startswith(prefix))
              for prefix in DEVICE_COUNTS}
    wrong = {prefix: len(groups[prefix]) for prefix, count in DEVICE_COUNTS.items()
             if len(groups[prefix]) != count}
    if wrong:
        raise ValueError(f"positions file has the wrong device counts: {wrong}")
    return devices, unit, driver, groups


def core_map(positions_file: Path, heater_mw: float, driver_mw: float) -> dict:
    """Rises of the drawn core from the layout script's positions.

    The heaters share heater_mw equally. Returns every device's rise and the two differences
    that matter: Q1 against Q2, and R1 against R2 (its trim segments included)."""
    devices, unit, driver, groups = read_positions(positions_file)

    share = heater_mw / len(groups["XH"])
    heaters = {name: (devices[name], share) for name in groups["XH"]}
    rise = rises(devices, heaters, groups["XQ1_"] + groups["XQ2_"], unit, {"driver": (driver, driver_mw)})
    q1 = mean_rise(rise, groups["XQ1_"])
    q2 = mean_rise(rise, groups["XQ2_"])
    r1 = mean_rise(rise, groups["XR1_"])
    r2 = mean_rise(rise, groups["XR2_"] + groups["XRS"])
    return {"rise": rise, "q1_k": q1, "q2_k": q2, "pair_difference_mk": 1e3 * (q1 - q2),
            "r1_k": r1, "r2_k": r2, "resistor_difference_k": r1 - r2}


# Conduction estimate
SILICON_CONDUCTIVITY_W_PER_M_K = 148.0
SILICON_HEAT_CAPACITY_J_PER_M3_K = 1.63e6
DIE_SIZE_M = (2e-3, 2e-3, 0.3e-3)
DIE_HEAT_CAPACITY_J_PER_K = SILICON_HEAT_CAPACITY_J_PER_M3_K * math.prod(DIE_SIZE_M)
TESTER_WAIT_S = 5e-3
JUNCTION_AMBIENT_MIN_K_PER_W = 50.0
JUNCTION_AMBIENT_MAX_K_PER_W = 100.0


def surface_rise(power_w: float, distance_m: float,
                 conductivity_w_per_m_k: float = SILICON_CONDUCTIVITY_W_PER_M_K) -> float:
    """Rise in K at distance_m from a small source on the surface of a silicon half-space."""
    power = _positive("power_w", power_w)
    distance = _positive("distance_m", distance_m)
    conductivity = _positive("conductivity_w_per_m_k", conductivity_w_per_m_k)
    return power / (2 * math.pi * conductivity * distance)


def mean_surface_rise(devices: Sequence[Point], sources: Mapping[str, tuple[Point, float]],
                      nearest_um: float) -> float:
    """Mean rise in K of the devices, with positions in um and the sources' powers in mW.

    The distance is held at least nearest_um, as in the heating map."""
    nearest = _positive("nearest_um", nearest_um)
    if not devices:
        raise ValueError("no devices to average")
    if not sources:
        raise ValueError("no heat sources")
    places = [_point(f"device {index}", where) for index, where in enumerate(devices)]
    checked = []
    for name, entry in sources.items():
        try:
            where, power = entry
        except (TypeError, ValueError):
            raise ValueError(f"source {name} needs a position and a power") from None
        checked.append((_point(name, where), _positive(f"power of {name}", power)))

    total = 0.0
    for device in places:
        for where, power_mw in checked:
            distance_um = max(math.dist(where, device), nearest)
            total += surface_rise(1e-3 * power_mw, 1e-6 * distance_um)
    return total / len(places)


def die_rise(power_w: float, wait_s: float = TESTER_WAIT_S,
             heat_capacity_j_per_k: float = DIE_HEAT_CAPACITY_J_PER_K) -> float:
    """Uniform rise in K of the whole die after wait_s at power_w.

    The package's time constant (R_ja times C, about 0.1 to 0.2 s) is far longer than the
    tester's wait, so we take the die as adiabatic and the rise as P t / C."""
    power = _positive("power_w", power_w)
    wait = _positive("wait_s", wait_s)
    capacity = _positive("heat_capacity_j_per_k", heat_capacity_j_per_k)
    return power * wait / capacity


def package_rise(power_w: float, junction_ambient_k_per_w: float) -> float:
    """Settled rise in K of the die above ambient."""
    return _positive("power_w", power_w) * _positive("junction_ambient_k_per_w",
                                                                     junction_ambient_k_per_w)


def heating_step_slope(v_off: Sequence[float], v_on: Sequence[float], rise_k: float) -> float:
    """Fall of the heating difference in V per code per K.

    v_off and v_on are a bench's 16 readings in V, code 0 first, and rise_k is the uniform rise
    at which v_on was taken. The difference v_on - v_off falls by (d(0) - d(15)) / 15 a code,
    so the step at another rise is this slope times that rise. A difference that grows with
    the code gives a negative slope."""
    rise = _positive("rise_k", rise_k)
    difference = heating_difference(v_off, v_on)
    if len(difference) != CODES:
        raise ValueError(f"{len(difference)} readings, not {CODES}")
    return (difference[0] - difference[-1]) / (CODES - 1) / rise


def conduction_estimate(positions_file: Path, heater_mw: float, driver_mw: float,
                        package_mw: float) -> dict:
    """Physical estimate of the heating beside the lumped model.

    The heaters share heater_mw equally, and package_mw is all that HEAT adds to the supply.
    Every power must be positive, the driver's included, because the bench reads it with HEAT
    asserted and a zero there is a failed reading rather than a cold driver."""
    heater = _positive("heater_mw", heater_mw)
    driver_power = _positive("driver_mw", driver_mw)
    package = _positive("package_mw", package_mw)
    devices, unit, driver, groups = read_positions(positions_file)

    # The local field settles within about a millisecond even 300 um away, so it is complete
    # at the tester's wait and adds to the die's own rise.
    pair = [devices[name] for name in groups["XQ1_"] + groups["XQ2_"]]
    share = heater / len(groups["XH"])
    heaters = {name: (devices[name], share) for name in groups["XH"]}
    heater_rise = mean_surface_rise(pair, heaters, unit)
    driver_rise = mean_surface_rise(pair, {"driver": (driver, driver_power)}, unit)

    package_w = 1e-3 * package
    return {
        "local_rise_k": heater_rise + driver_rise,
        "heater_rise_k": heater_rise,
        "driver_rise_k": driver_rise,
        "die_rise_k": die_rise(package_w),
        "package_rise_min_k": package_rise(package_w, JUNCTION_AMBIENT_MIN_K_PER_W),
        "package_rise_max_k": package_rise(package_w, JUNCTION_AMBIENT_MAX_K_PER_W),
        "conductivity_w_per_m_k": SILICON_CONDUCTIVITY_W_PER_M_K,
        "die_heat_capacity_j_per_k": DIE_HEAT_CAPACITY_J_PER_K,
        "wait_s": TESTER_WAIT_S,
        "junction_ambient_min_k_per_w": JUNCTION_AMBIENT_MIN_K_PER_W,
        "junction_ambient_max_k_per_w": JUNCTION_AMBIENT_MAX_K_PER_W,
    }
