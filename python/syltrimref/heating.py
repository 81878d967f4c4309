"""Local temperature rise of the core's devices from the drawn positions of the heat sources."""

from __future__ import annotations

import functools
import json
import math
from pathlib import Path
from typing import Mapping, Sequence

import numpy as np
from scipy.interpolate import CubicSpline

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
# the steered mode's near heaters, any number, kept out of the XH group that HEAT drives
STEERED_HEATERS = "XHN"


def _grouped(devices: Mapping) -> dict[str, list[str]]:
    groups = {prefix: sorted(name for name in devices if name.upper().startswith(prefix))
              for prefix in DEVICE_COUNTS}
    groups["XH"] = [name for name in groups["XH"] if not name.upper().startswith(STEERED_HEATERS)]
    groups[STEERED_HEATERS] = sorted(name for name in devices if name.upper().startswith(STEERED_HEATERS))
    return groups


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
    groups = _grouped(devices)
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


# Steered heating read by lock-in
SILICON_DIFFUSIVITY_M2_PER_S = 9.1e-5
DIE_THICKNESS_UM = 300.0
SOURCE_SIZE_UM = 2.0
STEERING_HZ = 1000.0
BLANKING_S = 50e-6
FEED_STEP_UM = 2.0
LOCKIN_RTOL = 1e-7
STEERING_POSITIONS = {"near": 1.0, "dump": -1.0}
STEERED_COUNTS = {prefix: count for prefix, count in DEVICE_COUNTS.items() if prefix != "XH"}

# Images are summed until exp(-2 n d / delta) falls below exp(-IMAGE_DECAY).
IMAGE_DECAY = 30.0
IMAGE_TERMS_AT_0_HZ = 256
MOST_HARMONIC = 1 << 23

# Gauss-Legendre points of a square source, on [-1/2, 1/2]
_NODES, _WEIGHTS = np.polynomial.legendre.leggauss(3)
_NODES, _WEIGHTS = _NODES / 2, _WEIGHTS / 2


def skin_depth_um(frequency_hz: float, diffusivity_m2_per_s: float = SILICON_DIFFUSIVITY_M2_PER_S) -> float:
    """Thermal diffusion length delta = sqrt(D / (pi f)) in um."""
    frequency = _positive("frequency_hz", frequency_hz)
    diffusivity = _positive("diffusivity_m2_per_s", diffusivity_m2_per_s)
    return 1e6 * math.sqrt(diffusivity / (math.pi * frequency))


def _distances(name: str, distance_um) -> np.ndarray:
    try:
        distance = np.asarray(distance_um)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a distance in um: {distance_um!r}") from None
    if distance.dtype.kind not in "iuf" or distance.size == 0:
        raise ValueError(f"{name} is not a distance in um: {distance_um!r}")
    distance = distance.astype(float)
    if not np.all(np.isfinite(distance)) or np.any(distance <= 0):
        raise ValueError(f"{name} must be positive and finite, got {distance_um!r}")
    return distance


def _thickness(thickness_um) -> float:
    if thickness_um == math.inf:
        return math.inf
    return _positive("thickness_um", thickness_um)


def conduction_kernel(distance_um, frequency_hz: float, thickness_um: float = DIE_THICKNESS_UM):
    """Complex rise in K/W of a surface point per watt of a surface point source at frequency_hz.

    The die has an adiabatic top and an isothermal bottom thickness_um down (math.inf for a
    half-space). The half-space term exp(-(1 + j) R / delta) / (2 pi k R) is summed over the
    bottom's images, which lie at heights +-2 n d with sign (-1)^n."""
    distance = _distances("distance_um", distance_um)
    frequency = _finite("frequency_hz", frequency_hz)
    if frequency < 0:
        raise ValueError(f"frequency_hz must not be negative, got {frequency_hz!r}")
    thickness = _thickness(thickness_um)
    loss = 0.0 if frequency == 0 else (1 + 1j) / skin_depth_um(frequency)
    scale = 1e6 / (2 * math.pi * SILICON_CONDUCTIVITY_W_PER_M_K)

    def term(path):
        return scale * np.exp(-loss * path) / path

    total = term(distance).astype(complex)
    if math.isinf(thickness):
        return total

    # At low frequency the images fall off only as 1/n, so we stop after a fixed count and
    # add the alternating series' remainder from its first terms, (-1)^K (f/2 - f'/4).
    if frequency == 0:
        count = IMAGE_TERMS_AT_0_HZ
    else:
        count = min(IMAGE_TERMS_AT_0_HZ, math.ceil(IMAGE_DECAY * skin_depth_um(frequency) / (2 * thickness)))
    for n in range(1, count + 1):
        total += 2 * (-1) ** n * term(np.hypot(distance, 2 * n * thickness))
    n = count + 1
    path = np.hypot(distance, 2 * n * thickness)
    slope = term(path) * (-loss - 1 / path) * 4 * n * thickness ** 2 / path
    total += 2 * (-1) ** n * (term(path) / 2 - slope / 4)
    return total


def _harmonic_weights(harmonics: np.ndarray, frequency_hz: float, blanking_s: float) -> np.ndarray:
    """Weights c_m, so that the reading is the sum of Re(c_m G(m f)) over odd m.

    For square-wave power (1 W in the near half, none in the dump half) the steady-state rise
    has coefficients 1 / (j pi m) at the odd harmonics, and the mean over [t_b, T/2] less the
    mean over [T/2 + t_b, T] gives c_m = 2 T (1 + exp(j m w t_b)) / (pi^2 m^2 (T/2 - t_b))."""
    period = 1.0 / frequency_hz
    phase = 2 * math.pi * frequency_hz * blanking_s
    return (2 * period / (math.pi ** 2 * (period / 2 - blanking_s))
            * (1 + np.exp(1j * harmonics * phase)) / harmonics.astype(float) ** 2)


def _steering(frequency_hz, blanking_s) -> tuple[float, float]:
    frequency = _positive("frequency_hz", frequency_hz)
    blanking = _finite("blanking_s", blanking_s)
    if not 0 <= blanking < 0.5 / frequency:
        raise ValueError(f"blanking_s must lie in [0, T/2), got {blanking_s!r} at {frequency} Hz")
    return frequency, blanking


def lockin_reading(response, frequency_hz: float, blanking_s: float, rtol: float = 1e-6,
                   most_harmonic: int = MOST_HARMONIC) -> float:
    """The lock-in reading of a rise whose response to 1 W at f Hz is response(f).

    response takes an array of frequencies and returns the complex rises. The odd harmonics are
    summed until |G(m f)| / m, which bounds the rest while |G| does not grow with frequency,
    falls below rtol times the sum."""
    frequency, blanking = _steering(frequency_hz, blanking_s)
    tolerance = _positive("rtol", rtol)
    total, start, block = 0.0, 1, 1024
    while True:
        harmonics = np.arange(start, start + 2 * block, 2)
        rises = np.asarray(response(harmonics * frequency), dtype=complex)
        if rises.shape != harmonics.shape or not np.all(np.isfinite(rises)):
            raise ValueError("response must give one finite rise for each frequency")
        total += float(np.sum((_harmonic_weights(harmonics, frequency, blanking) * rises).real))
        last = harmonics[-1]
        if abs(rises[-1]) / last <= tolerance * abs(total):
            return total
        if last >= most_harmonic:
            raise ValueError(f"the lock-in reading did not converge by harmonic {last}")
        start, block = last + 2, 2 * block


def _square_wave_sum(path_um: np.ndarray, delta_um: float, weights_of, rtol: float) -> np.ndarray:
    """Sum over odd m of Re(c_m exp(-(1 + j) a sqrt(m))) with a = path / delta.

    Each path stops once exp(-a sqrt(M)) / M, which bounds the rest relative to the flat
    response, is below rtol."""
    ratio = path_um / delta_um
    total = np.zeros_like(ratio)
    active = np.arange(ratio.size)
    start, block = 1, 512
    while active.size:
        harmonics = np.arange(start, start + 2 * block, 2)
        weights = weights_of(harmonics)
        roots = np.sqrt(harmonics)
        step = max(1, 4_000_000 // block)
        for first in range(0, active.size, step):
            chosen = active[first:first + step]
            argument = ratio[chosen, None] * roots
            terms = np.exp(-argument) * (weights.real * np.cos(argument) + weights.imag * np.sin(argument))
            total[chosen] += terms.sum(axis=1)
        last = harmonics[-1]
        bound = np.exp(-ratio[active] * math.sqrt(last)) / last
        active = active[bound > rtol]
        if active.size and last >= MOST_HARMONIC:
            raise ValueError(f"the lock-in sum did not converge for a path of {path_um[active].min():.3g} um; "
                             "a source sits too close to a device")
        start, block = last + 2, min(2 * block, 1 << 16)
    return total


def lockin_kernel(distance_um, frequency_hz: float, blanking_s: float,
                  thickness_um: float = DIE_THICKNESS_UM, rtol: float = LOCKIN_RTOL) -> np.ndarray:
    """Lock-in reading in K/W at surface points distance_um from a point source that carries
    1 W in the near half of each steering period and none in the dump half.

    A source that carries its power in the dump half reads the negative of this."""
    distance = _distances("distance_um", distance_um)
    frequency, blanking = _steering(frequency_hz, blanking_s)
    thickness = _thickness(thickness_um)
    tolerance = _positive("rtol", rtol)
    delta = skin_depth_um(frequency)

    unique, inverse = np.unique(np.round(distance.ravel(), 9), return_inverse=True)
    images = 0 if math.isinf(thickness) else math.ceil(IMAGE_DECAY * delta / (2 * thickness))
    depths = 2 * thickness * np.arange(images + 1) if images else np.zeros(1)
    signs = np.where(depths > 0, 2.0, 1.0) * (-1.0) ** np.arange(depths.size)
    paths = np.hypot(unique[:, None], depths[None, :])

    def weights_of(harmonics):
        return _harmonic_weights(harmonics, frequency, blanking)

    flat = np.unique(np.round(paths.ravel(), 9), return_inverse=True)
    sums = _square_wave_sum(flat[0], delta, weights_of, tolerance)[flat[1]].reshape(paths.shape)
    scale = 1e6 / (2 * math.pi * SILICON_CONDUCTIVITY_W_PER_M_K)
    reading = (scale * sums / paths * signs).sum(axis=1)
    return reading[inverse].reshape(distance.shape)


# The map reads the kernel from a cubic spline of R times the reading against log R, which
# stays within 1e-8 of the summed kernel relative to 1 / (2 pi k R) from 1 um to 10 mm.
TABLE_RANGE_UM = (1.0, 1e4)
TABLE_POINTS_PER_E = 40


@functools.lru_cache(maxsize=32)
def _kernel_table(frequency_hz: float, blanking_s: float, thickness_um: float) -> CubicSpline:
    low, high = (math.log(bound) for bound in TABLE_RANGE_UM)
    grid = np.linspace(low, high, math.ceil(TABLE_POINTS_PER_E * (high - low)) + 1)
    distance = np.exp(grid)
    return CubicSpline(grid, distance * lockin_kernel(distance, frequency_hz, blanking_s, thickness_um))


def tabulated_kernel(distance_um, frequency_hz: float, blanking_s: float,
                     thickness_um: float = DIE_THICKNESS_UM) -> np.ndarray:
    """lockin_kernel read from its table, and summed outside the table's range."""
    distance = _distances("distance_um", distance_um)
    frequency, blanking = _steering(frequency_hz, blanking_s)
    thickness = _thickness(thickness_um)
    inside = (distance >= TABLE_RANGE_UM[0]) & (distance <= TABLE_RANGE_UM[1])
    reading = np.empty_like(distance)
    if inside.any():
        table = _kernel_table(frequency, blanking, thickness)
        reading[inside] = table(np.log(distance[inside])) / distance[inside]
    if not inside.all():
        reading[~inside] = lockin_kernel(distance[~inside], frequency, blanking, thickness)
    return reading


def _source_points(where: tuple[float, float], size_um: float | None) -> tuple[np.ndarray, np.ndarray]:
    """Points and weights of a square source of side size_um, or the point itself."""
    if size_um is None:
        return np.array([where]), np.ones(1)
    dx, dy = np.meshgrid(size_um * _NODES, size_um * _NODES)
    points = np.column_stack([where[0] + dx.ravel(), where[1] + dy.ravel()])
    return points, np.outer(_WEIGHTS, _WEIGHTS).ravel()


def _segment_points(start, end, step_um: float) -> tuple[np.ndarray, np.ndarray]:
    """Midpoints of equal pieces of a segment no longer than step_um, weighted by length."""
    start, end = np.asarray(start), np.asarray(end)
    length = float(np.hypot(*(end - start)))
    pieces = max(1, math.ceil(length / step_um))
    fractions = (np.arange(pieces) + 0.5) / pieces
    return start + fractions[:, None] * (end - start), np.full(pieces, length / pieces)


def _items(name: str, value) -> dict:
    if not isinstance(value, dict):
        raise ValueError(f"{name} in the floorplan is not a table")
    return value


def read_floorplan(floorplan_file: Path) -> dict:
    """The floorplan's driver, dump heaters and heater feeds, positions in um from the core's origin.

    Returns {"driver": (x, y), "dump": {name: (x, y)}, "feeds": {name: (sign, points, weights)}}
    with each feed's weights its share of the steered power, spread over its length."""
    try:
        drawn = json.loads(Path(floorplan_file).read_text())
        driver = drawn["driver"]
        dump = _items("dump", drawn["dump"])
        feeds = _items("feeds", drawn["feeds"])
        driver_at = _point("driver", _items("driver", driver)["at"])
        dump_at = {name: _point(f"dump heater {name}", _items(name, item)["at"]) for name, item in dump.items()}
    except KeyError as error:
        raise ValueError(f"floorplan {floorplan_file} lacks the key {error}") from None
    except (OSError, ValueError, TypeError) as error:
        raise ValueError(f"unreadable floorplan {floorplan_file}: {error}") from None
    if not dump_at:
        raise ValueError(f"no dump heaters in {floorplan_file}")

    checked = {}
    for name, item in feeds.items():
        _items(name, item)
        position = item.get("steering")
        if position not in STEERING_POSITIONS:
            raise ValueError(f"feed {name} must name its steering position (near or dump), got {position!r}")
        share = _finite(f"share of feed {name}", item.get("share"))
        if share < 0:
            raise ValueError(f"share of feed {name} must not be negative, got {share!r}")
        if ("points" in item) == ("segments" in item):
            raise ValueError(f"feed {name} needs either points or segments")
        shape = item.get("points", item.get("segments"))
        if not isinstance(shape, list) or not shape:
            raise ValueError(f"feed {name} has no points or segments")
        if "points" in item:
            points = np.array([_point(f"feed {name}", where) for where in shape])
            weights = np.full(len(points), share / len(points))
        else:
            pieces = []
            for index, segment in enumerate(shape):
                if not isinstance(segment, list) or len(segment) != 2:
                    raise ValueError(f"segment {index} of feed {name} is not a pair of positions")
                start, end = (_point(f"feed {name}", where) for where in segment)
                if start == end:
                    raise ValueError(f"segment {index} of feed {name} has no length")
                pieces.append(_segment_points(start, end, FEED_STEP_UM))
            points = np.concatenate([piece[0] for piece in pieces])
            lengths = np.concatenate([piece[1] for piece in pieces])
            weights = share * lengths / lengths.sum()
        checked[name] = (STEERING_POSITIONS[position], points, weights)
    return {"driver": driver_at, "dump": dump_at, "feeds": checked}


def read_steering_positions(positions_file: Path) -> tuple[dict, float, dict]:
    """Device positions, unit size and the steered map's groups from the layout's positions.

    The groups are q1, q2, r1, r2 (its trim segments included) and near, the XHN heaters,
    of which there may be any number. A core without them is steered into its XH heaters."""
    try:
        drawn = json.loads(Path(positions_file).read_text())
        devices = drawn["devices"]
        unit = _positive("unit_um", drawn["unit_um"])
    except KeyError as error:
        raise ValueError(f"positions file {positions_file} lacks the key {error}") from None
    except (OSError, ValueError, TypeError) as error:
        raise ValueError(f"unreadable positions in {positions_file}: {error}") from None
    if not isinstance(devices, dict):
        raise ValueError(f"devices in {positions_file} is not a table of names")
    found = _grouped(devices)
    wrong = {prefix: len(found[prefix]) for prefix, count in STEERED_COUNTS.items()
             if len(found[prefix]) != count}
    if wrong:
        raise ValueError(f"positions file has the wrong device counts: {wrong}")
    near = found[STEERED_HEATERS] or found["XH"]
    if not near:
        raise ValueError(f"no near heaters (XHN or XH) in {positions_file}")
    groups = {"q1": found["XQ1_"], "q2": found["XQ2_"], "r1": found["XR1_"],
              "r2": found["XR2_"] + found["XRS"], "near": near}
    places = {name: _point(name, devices[name]) for names in groups.values() for name in names}
    return places, unit, groups


def steered_sources(near: Mapping[str, Point], floorplan: Mapping, driver_share: float = 0.0,
                    source_um: float | None = SOURCE_SIZE_UM) -> dict:
    """Every heat source of the steered mode, per watt steered.

    The near heaters share +1 W and the floorplan's dump heaters -1 W, so that a source's
    weight carries the sign of its steering position. The driver adds driver_share (its power
    in the near position less that in the dump position, per watt steered) and the feeds
    their own shares. Returns {name: (points, weights)}; heaters are squares of side
    source_um, or points when it is None."""
    share = _finite("driver_share", driver_share)
    size = None if source_um is None else _positive("source_um", source_um)
    if not near:
        raise ValueError("no near heaters")
    names = [*near, *floorplan["dump"], *floorplan["feeds"]] + (["driver"] if share else [])
    if len(set(names)) != len(names):
        raise ValueError(f"heat sources share a name: {sorted(name for name in set(names) if names.count(name) > 1)}")
    sources = {}
    for group, sign in ((near, 1.0), (floorplan["dump"], -1.0)):
        for name, where in group.items():
            points, weights = _source_points(_point(name, where), size)
            sources[name] = (points, sign * weights / len(group))
    if share:
        sources["driver"] = (np.array([floorplan["driver"]]), np.array([share]))
    for name, (sign, points, weights) in floorplan["feeds"].items():
        sources[name] = (points, sign * weights)
    return sources


def _source_column(places: np.ndarray, points: np.ndarray, weights: np.ndarray, frequency_hz: float,
                   blanking_s: float, nearest_um: float, thickness_um: float) -> np.ndarray:
    distance = np.hypot(places[:, None, 0] - points[None, :, 0], places[:, None, 1] - points[None, :, 1])
    reading = tabulated_kernel(np.maximum(distance, nearest_um), frequency_hz, blanking_s, thickness_um)
    return reading @ weights


def steering_rises(devices: Mapping[str, Point], sources: Mapping, frequency_hz: float, blanking_s: float,
                   nearest_um: float, thickness_um: float = DIE_THICKNESS_UM) -> dict[str, float]:
    """Lock-in reading's rise of every device in K per watt steered.

    sources is what steered_sources returns. Distances are held at least nearest_um."""
    nearest = _positive("nearest_um", nearest_um)
    names = list(devices)
    if not names:
        raise ValueError("no devices")
    places = np.array([_point(name, devices[name]) for name in names])
    total = np.zeros(len(names))
    for points, weights in sources.values():
        total += _source_column(places, points, weights, frequency_hz, blanking_s, nearest, thickness_um)
    return dict(zip(names, total.tolist()))


def steering_figures(rise: Mapping[str, float], groups: Mapping[str, Sequence[str]]) -> dict:
    """The pair's reading rise and the two balances that matter.

    imbalance_percent is Q1's mean less Q2's as a percent of the pair's mean over all its
    units, and resistor_percent is R2's mean against R1's."""
    q1 = mean_rise(rise, groups["q1"])
    q2 = mean_rise(rise, groups["q2"])
    pair = mean_rise(rise, list(groups["q1"]) + list(groups["q2"]))
    r1 = mean_rise(rise, groups["r1"])
    r2 = mean_rise(rise, groups["r2"])
    if pair <= 0 or r1 <= 0:
        raise ValueError(f"the pair or R1 reads no rise ({pair:.3g} and {r1:.3g} K/W); "
                         "are the near and dump heaters swapped?")
    return {"pair_k_per_w": pair, "pair_k_per_mw": 1e-3 * pair, "q1_k_per_w": q1, "q2_k_per_w": q2,
            "imbalance_percent": 100 * (q1 - q2) / pair, "r1_k_per_w": r1, "r2_k_per_w": r2,
            "resistor_percent": 100 * (r2 - r1) / r1}


def worst_case(cases: Mapping[str, float]) -> tuple[str, float]:
    """The case of largest magnitude, first of equals."""
    if not cases:
        raise ValueError("no cases")
    name = max(cases, key=lambda case: abs(_finite(case, cases[case])))
    return name, cases[name]


MOVES_UM = {"+x": (1.0, 0.0), "-x": (-1.0, 0.0), "+y": (0.0, 1.0), "-y": (0.0, -1.0)}


def steering_spread(devices: Mapping[str, Point], groups: Mapping[str, Sequence[str]], floorplan: Mapping,
                    frequency_hz: float, blanking_s: float, nearest_um: float, driver_share: float = 0.0,
                    move_um: float = 0.5, sizes_um: Sequence[float] = (1.0, SOURCE_SIZE_UM, 3.0),
                    thickness_um: float = DIE_THICKNESS_UM) -> dict:
    """The imbalance with each heater, near or dump, moved by move_um in x or y, one at a
    time, at each source size, and the worst of them.

    Returns the worst case's name and imbalance in percent and every case's imbalance."""
    step = _positive("move_um", move_um)
    nearest = _positive("nearest_um", nearest_um)
    if not sizes_um:
        raise ValueError("no source sizes")
    names = [name for group in ("q1", "q2", "r1", "r2") for name in groups[group]]
    places = np.array([_point(name, devices[name]) for name in names])
    near = {name: devices[name] for name in groups["near"]}
    heaters = list(near) + list(floorplan["dump"])

    def imbalance(total):
        return steering_figures(dict(zip(names, total.tolist())), groups)["imbalance_percent"]

    cases = {}
    for size in sizes_um:
        size = _positive("source size", size)
        sources = steered_sources(near, floorplan, driver_share, size)
        columns = {name: _source_column(places, points, weights, frequency_hz, blanking_s, nearest, thickness_um)
                   for name, (points, weights) in sources.items()}
        total = sum(columns.values())
        cases[f"{size:g} um"] = imbalance(total)
        for heater in heaters:
            points, weights = sources[heater]
            for move, (dx, dy) in MOVES_UM.items():
                moved = points + step * np.array([dx, dy])
                column = _source_column(places, moved, weights, frequency_hz, blanking_s, nearest, thickness_um)
                cases[f"{size:g} um, {heater} {move}"] = imbalance(total - columns[heater] + column)
    name, value = worst_case(cases)
    return {"worst_case": name, "worst_percent": value, "cases": cases}


def steering_map(positions_file: Path, floorplan_file: Path, frequency_hz: float = STEERING_HZ,
                 blanking_s: float = BLANKING_S, source_um: float | None = SOURCE_SIZE_UM, driver_share: float = 0.0,
                 spread: bool = True) -> dict:
    """The steered mode's lock-in map of the drawn core and the floorplan around it.

    Returns the figures of steering_figures, each device's reading rise in K/W steered and,
    with spread, the worst imbalance over heater moves and source sizes."""
    devices, unit, groups = read_steering_positions(positions_file)
    floorplan = read_floorplan(floorplan_file)
    near = {name: devices[name] for name in groups["near"]}
    sources = steered_sources(near, floorplan, driver_share, source_um)
    names = [name for group in ("q1", "q2", "r1", "r2") for name in groups[group]]
    rise = steering_rises({name: devices[name] for name in names}, sources, frequency_hz, blanking_s, unit)
    result = steering_figures(rise, groups) | {"rise": rise}
    if spread:
        worst = steering_spread(devices, groups, floorplan, frequency_hz, blanking_s, unit, driver_share)
        result |= {"spread_case": worst["worst_case"], "spread_percent": worst["worst_percent"]}
    return result
