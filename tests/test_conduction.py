import cmath
import json
import math
from pathlib import Path

import numpy as np
import pytest
from scipy.special import k0

from syltrimref import heating

ROOT = Path(__file__).resolve().parent.parent
FLOORPLAN = ROOT / "layout/floorplan.json"

# 1 W at 1 um on silicon at 148 W/(m K), in K/W
ONE_WATT_AT_1_UM = 1e6 / (2 * math.pi * 148.0)


# kernel

def image_sum_at_0_hz(distance_um, thickness_um, count=200_000):
    """The present surface rise and the images at +-2 n d, summed by brute force; the mean of
    two successive partial sums of the alternating series is taken."""
    n = np.arange(1, count + 2)
    terms = 2 * (-1.0) ** n / np.hypot(distance_um, 2 * n * thickness_um)
    partial = np.cumsum(terms)
    images = ONE_WATT_AT_1_UM * (partial[-2] + partial[-1]) / 2
    return heating.surface_rise(1.0, 1e-6 * distance_um) + images


@pytest.mark.parametrize("distance", [5.0, 46.0, 300.0, 1000.0])
def test_kernel_at_0_hz_is_the_surface_rise_and_its_images(distance):
    kernel = heating.conduction_kernel(distance, 0.0)
    assert kernel.imag == 0
    assert kernel.real == pytest.approx(image_sum_at_0_hz(distance, 300.0), rel=1e-8, abs=1e-9)


def test_kernel_at_0_hz_dies_out_beyond_the_thickness():
    # A slab with an isothermal bottom spreads as the odd K0 series, so 1 mm away reads about
    # 2 % of the half-space's 1/(2 pi k r).
    for distance in (600.0, 1000.0):
        series = sum(k0(math.pi * k * distance / 600.0) for k in range(1, 40, 2))
        assert heating.conduction_kernel(distance, 0.0).real == pytest.approx(
            ONE_WATT_AT_1_UM * 2 / 300.0 * series, rel=1e-7)
    assert heating.conduction_kernel(1000.0, 0.0).real == pytest.approx(0.02044, rel=1e-3)
    assert heating.conduction_kernel(300.0, 0.0).real == pytest.approx(1.436, rel=1e-3)


def test_deep_die_kernel_is_a_damped_thermal_wave():
    # delta = sqrt(9.1e-5 / (pi 1 kHz)) = 170.19 um; at 100 um the wave has fallen to 0.5557
    # and lags by 0.5876 rad
    assert heating.skin_depth_um(1000.0) == pytest.approx(170.19, rel=1e-4)
    kernel = heating.conduction_kernel(100.0, 1000.0, math.inf)
    delta = 1e6 * math.sqrt(9.1e-5 / (math.pi * 1000.0))
    assert kernel == pytest.approx(cmath.exp(-(1 + 1j) * 100.0 / delta) * ONE_WATT_AT_1_UM / 100.0, rel=1e-12)
    assert abs(kernel) == pytest.approx(0.55566 * ONE_WATT_AT_1_UM / 100.0, rel=1e-4)
    assert cmath.phase(kernel) == pytest.approx(-0.58757, rel=1e-4)


def test_images_fade_at_high_frequency():
    slab = heating.conduction_kernel(50.0, 20e3)
    deep = heating.conduction_kernel(50.0, 20e3, math.inf)
    assert slab == pytest.approx(deep, rel=1e-6)
    assert heating.conduction_kernel(50.0, 100.0) != pytest.approx(heating.conduction_kernel(50.0, 100.0, math.inf), rel=1e-3)


# lock-in reading

def test_a_flat_response_reads_its_static_value():
    for blanking in (0.0, 20e-6, 50e-6):
        reading = heating.lockin_reading(lambda f: np.full(f.shape, 7.0 + 0j), 1000.0, blanking)
        assert reading == pytest.approx(7.0, rel=1e-5)


def lag(static, corner_hz):
    return lambda f: static / (1 + 1j * f / corner_hz)


def test_a_first_order_lag_without_blanking():
    # tau = T/4: the steady square wave's window means differ by G0 (1 - tanh(T / 4 tau))
    period = 1e-3
    reading = heating.lockin_reading(lag(2.0, 1 / (2 * math.pi * period / 4)), 1 / period, 0.0, rtol=1e-9)
    assert reading == pytest.approx(2.0 * (1 - math.tanh(1.0)), rel=1e-7)
    assert reading == pytest.approx(0.476812, rel=1e-5)


def test_a_first_order_lag_with_blanking():
    # tau = T/4, t_b = T/8: G0 - 2 G0 / (1 + q) tau (exp(-t_b / tau) - q) / (T/2 - t_b), q = exp(-2)
    period = 1e-3
    reading = heating.lockin_reading(lag(1.0, 1 / (2 * math.pi * period / 4)), 1 / period, period / 8, rtol=1e-9)
    q = math.exp(-2)
    assert reading == pytest.approx(1 - 2 / (1 + q) * (2 / 3) * (math.exp(-0.5) - q), rel=1e-7)
    assert reading == pytest.approx(0.446630, rel=1e-5)


def test_the_kernel_sum_is_converged():
    # the harmonic sum at the map's tolerance against a much tighter one and against the
    # general reading of the deep-die kernel
    distances = np.array([10.0, 46.0, 300.0])
    loose = heating.lockin_kernel(distances, 1000.0, 20e-6, math.inf)
    tight = heating.lockin_kernel(distances, 1000.0, 20e-6, math.inf, rtol=1e-12)
    assert loose == pytest.approx(tight, rel=1e-6)
    for distance, value in zip(distances, tight):
        def wave(frequency):
            delta = 1e6 * np.sqrt(9.1e-5 / (np.pi * frequency))
            return np.exp(-(1 + 1j) * distance / delta) * ONE_WATT_AT_1_UM / distance

        general = heating.lockin_reading(wave, 1000.0, 20e-6, rtol=1e-10)
        assert value == pytest.approx(general, rel=1e-7, abs=1e-9)


def test_the_slab_kernel_reads_its_images():
    # each image path reads as a deep die at its own length, twice, with sign (-1)^n
    distance, frequency = 40.0, 100.0
    deep = [heating.lockin_kernel(np.hypot(distance, 600.0 * n), frequency, 0.0, math.inf) * np.hypot(distance, 600.0 * n)
            for n in range(30)]
    expected = sum((1 if n == 0 else 2) * (-1) ** n * value / np.hypot(distance, 600.0 * n)
                   for n, value in enumerate(deep))
    assert heating.lockin_kernel(distance, frequency, 0.0) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("frequency", [100.0, 1000.0])
def test_the_slab_kernel_reads_as_the_general_reading_of_the_slab(frequency):
    def slab(frequencies):
        return np.array([heating.conduction_kernel(46.0, f) for f in frequencies])

    general = heating.lockin_reading(slab, frequency, 50e-6, rtol=1e-8)
    assert heating.lockin_kernel(46.0, frequency, 50e-6) == pytest.approx(general, rel=1e-7)


def test_lockin_keeps_most_of_the_static_rise_at_low_frequency():
    static = heating.conduction_kernel(46.0, 0.0).real
    assert heating.lockin_kernel(46.0, 100.0, 0.0) == pytest.approx(static, rel=0.05)
    assert heating.lockin_kernel(46.0, 1000.0, 0.0) < 0.85 * static


def test_the_table_follows_the_sum():
    rng = np.random.default_rng(3)
    distances = np.exp(rng.uniform(0.0, math.log(1e4), 400))
    exact = heating.lockin_kernel(distances, 500.0, 10e-6)
    table = heating.tabulated_kernel(distances, 500.0, 10e-6)
    assert np.max(np.abs(table - exact) * distances / ONE_WATT_AT_1_UM) < 1e-7
    outside = heating.tabulated_kernel([0.5, 2e4], 500.0, 10e-6)
    assert outside == pytest.approx(heating.lockin_kernel([0.5, 2e4], 500.0, 10e-6), rel=1e-12)


@pytest.mark.parametrize("call", [
    lambda: heating.conduction_kernel(0.0, 1000.0),
    lambda: heating.conduction_kernel(-5.0, 1000.0),
    lambda: heating.conduction_kernel(math.nan, 1000.0),
    lambda: heating.conduction_kernel("10", 1000.0),
    lambda: heating.conduction_kernel([], 1000.0),
    lambda: heating.conduction_kernel(10.0, -1.0),
    lambda: heating.conduction_kernel(10.0, 1000.0, 0.0),
    lambda: heating.lockin_kernel(10.0, 0.0, 0.0),
    lambda: heating.lockin_kernel(10.0, 1000.0, 0.5e-3),
    lambda: heating.lockin_kernel(10.0, 1000.0, -1e-6),
    lambda: heating.lockin_kernel(10.0, 1000.0, math.nan),
    lambda: heating.lockin_reading(lambda f: np.ones(3), 1000.0, 0.0),
    lambda: heating.lockin_reading(lambda f: np.full(f.shape, math.nan), 1000.0, 0.0),
])
def test_kernels_refuse_bad_input(call):
    with pytest.raises(ValueError):
        call()


# sources and the map

def floorplan_file(path, **changes):
    drawn = {
        "driver": {"at": [0.0, 300.0]},
        "dump": {"D1": {"at": [0.0, -30.0]}},
        "feeds": {},
    } | changes
    path.write_text(json.dumps(drawn))
    return path


def reading(distance, frequency=1000.0, blanking=20e-6):
    return float(heating.lockin_kernel(distance, frequency, blanking))


def test_the_dump_field_reads_with_the_opposite_sign(tmp_path):
    plan = heating.read_floorplan(floorplan_file(tmp_path / "f.json"))
    sources = heating.steered_sources({"H1": (0.0, 30.0)}, plan, source_um=None)
    rise = heating.steering_rises({"A": (0.0, 10.0), "B": (0.0, -10.0), "O": (0.0, 0.0)},
                                  sources, 1000.0, 20e-6, 1.0)
    assert rise["A"] == pytest.approx(reading(20.0) - reading(40.0), rel=1e-7)
    assert rise["B"] == pytest.approx(-rise["A"], rel=1e-7)
    assert rise["O"] == pytest.approx(0.0, abs=1e-9)
    assert rise["A"] > 0.3 * reading(20.0)


def test_dump_heaters_and_feeds_share_their_power(tmp_path):
    plan = heating.read_floorplan(floorplan_file(
        tmp_path / "f.json",
        dump={"D1": {"at": [0.0, -30.0]}, "D2": {"at": [60.0, 0.0]}},
        feeds={"near_feed": {"steering": "near", "share": 0.1, "points": [[0.0, 50.0], [0.0, -50.0]]},
               "dump_feed": {"steering": "dump", "share": 0.2,
                             "segments": [[[-40.0, -1.0], [-40.0, 1.0]], [[-40.0, 1.0], [-40.0, 7.0]]]}}))
    sources = heating.steered_sources({"H1": (0.0, 30.0), "H2": (-30.0, 0.0)}, plan, driver_share=0.05,
                                      source_um=None)
    rise = heating.steering_rises({"O": (0.0, 0.0)}, sources, 1000.0, 20e-6, 1.0)["O"]
    # a 2 um and a 6 um segment split into 2 um pieces, each a quarter of the feed's share
    feed = sum(reading(math.hypot(40.0, y)) for y in (0.0, 2.0, 4.0, 6.0)) / 4
    expected = (reading(30.0) - (reading(30.0) + reading(60.0)) / 2 + 0.1 * reading(50.0)
                - 0.2 * feed + 0.05 * reading(300.0))
    assert rise == pytest.approx(expected, rel=1e-7)


def test_a_square_source_averages_the_kernel(tmp_path):
    plan = heating.read_floorplan(floorplan_file(tmp_path / "f.json", dump={"D1": {"at": [0.0, 5000.0]}}))
    sources = heating.steered_sources({"H1": (12.0, 0.0)}, plan, source_um=3.0)
    square = heating.steering_rises({"O": (0.0, 0.0)}, sources, 1000.0, 20e-6, 1.0)["O"]
    # midpoint grid of 60 by 60 over the 3 um square
    offsets = (np.arange(60) + 0.5) / 60 * 3.0 - 1.5
    x, y = np.meshgrid(12.0 + offsets, offsets)
    brute = heating.lockin_kernel(np.hypot(x, y), 1000.0, 20e-6).mean() - reading(5000.0)
    assert square == pytest.approx(brute, rel=1e-5)
    assert square != pytest.approx(reading(12.0) - reading(5000.0), rel=1e-4)


def groups_of(q1, q2):
    return {"q1": q1, "q2": q2, "r1": ["R1"], "r2": ["R2"], "near": []}


def test_figures_of_known_rises():
    rise = {f"Q1_{k}": 2.0 for k in range(4)} | {f"Q2_{k}": 1.0 for k in range(32)} | {"R1": 1.0, "R2": 1.1}
    groups = groups_of([f"Q1_{k}" for k in range(4)], [f"Q2_{k}" for k in range(32)])
    figures = heating.steering_figures(rise, groups)
    assert figures["pair_k_per_w"] == pytest.approx(40 / 36, rel=1e-12)
    assert figures["pair_k_per_mw"] == pytest.approx(40 / 36e3, rel=1e-12)
    assert figures["imbalance_percent"] == pytest.approx(90.0, rel=1e-12)
    assert figures["resistor_percent"] == pytest.approx(10.0, rel=1e-12)
    swapped = heating.steering_figures(rise | {f"Q1_{k}": 0.5 for k in range(4)} | {"R2": 0.9}, groups)
    assert swapped["imbalance_percent"] == pytest.approx(-50.0 / (34 / 36), rel=1e-12)
    assert swapped["resistor_percent"] == pytest.approx(-10.0, rel=1e-12)
    with pytest.raises(ValueError):
        heating.steering_figures({name: -value for name, value in rise.items()}, groups)


@pytest.mark.parametrize("cases, worst", [
    ({"a": 0.01, "b": -0.03, "c": 0.02}, ("b", -0.03)),
    ({"c": 0.02, "b": -0.03, "a": 0.01}, ("b", -0.03)),
    ({"a": 0.03, "b": -0.01}, ("a", 0.03)),
    ({"b": -0.01, "a": 0.03}, ("a", 0.03)),
])
def test_the_worst_case_in_both_orders(cases, worst):
    assert heating.worst_case(cases) == worst


@pytest.mark.parametrize("cases", [{}, {"a": 0.01, "b": math.nan}, {"a": "0.01"}])
def test_the_worst_case_refuses_bad_values(cases):
    with pytest.raises(ValueError):
        heating.worst_case(cases)


def test_the_spread_moves_each_heater(tmp_path):
    # Q1 left and Q2 right of two unequal heaters, so that every move gives its own imbalance
    devices = {"A": (-5.0, 0.0), "B": (5.0, 0.0), "R1": (0.0, 20.0), "R2": (0.0, 22.0),
               "H1": (-20.0, 0.0), "H2": (25.0, 3.0)}
    groups = groups_of(["A"], ["B"]) | {"near": ["H1", "H2"]}
    plan = heating.read_floorplan(floorplan_file(tmp_path / "f.json", dump={"D1": {"at": [0.0, -400.0]}}))
    spread = heating.steering_spread(devices, groups, plan, 1000.0, 20e-6, 1.0, sizes_um=(1.0, 3.0))
    assert len(spread["cases"]) == 2 * (1 + 3 * 4)

    def direct(moved, size):
        sources = heating.steered_sources({"H1": moved, "H2": devices["H2"]}, plan, source_um=size)
        rise = heating.steering_rises({name: devices[name] for name in ("A", "B", "R1", "R2")},
                                      sources, 1000.0, 20e-6, 1.0)
        return heating.steering_figures(rise, groups)["imbalance_percent"]

    assert spread["cases"]["3 um, H1 +x"] == pytest.approx(direct((-19.5, 0.0), 3.0), rel=1e-9)
    assert spread["cases"]["1 um, H1 -y"] == pytest.approx(direct((-20.0, -0.5), 1.0), rel=1e-9)
    assert spread["cases"]["1 um"] == pytest.approx(direct((-20.0, 0.0), 1.0), rel=1e-9)
    # H1 moved towards Q1 warms it most
    assert spread["worst_case"].endswith("H1 +x")
    assert spread["worst_percent"] == max(spread["cases"].values(), key=abs)


def positions_file(path, near=None, **changes):
    devices = {f"XQ1_{index}": (9.0 * math.cos(index * math.pi / 2), 9.0 * math.sin(index * math.pi / 2))
               for index in range(1, 5)}
    devices |= {f"XQ2_{index}": (18.0 * math.cos(index * math.pi / 16), 18.0 * math.sin(index * math.pi / 16))
                for index in range(1, 33)}
    devices |= {f"XR1_{index}": (index - 9.5, -70.0) for index in range(1, 19)}
    devices |= {f"XR2_{index}": (index / 4 - 7, -72.0) for index in range(1, 57)}
    devices |= {f"XRS{index}": (index - 8.0, -74.0) for index in range(1, 16)}
    for index, (x, y) in enumerate(near or [(40.0, 0.0), (0.0, 40.0), (-40.0, 0.0), (0.0, -40.0)], 1):
        devices[f"XH{index}"] = (x, y)
    drawn = {"devices": devices, "unit_um": 9.0, "driver": [0.0, 300.0]} | changes
    path.write_text(json.dumps(drawn))
    return path


def test_the_map_of_a_known_core(tmp_path):
    result = heating.steering_map(positions_file(tmp_path / "p.json"), FLOORPLAN, 1000.0, 50e-6)
    devices, _, groups = heating.read_steering_positions(tmp_path / "p.json")
    plan = heating.read_floorplan(FLOORPLAN)
    sources = heating.steered_sources({name: devices[name] for name in groups["near"]}, plan)
    rise = heating.steering_rises({"XQ1_1": devices["XQ1_1"]}, sources, 1000.0, 50e-6, 9.0)
    assert result["rise"]["XQ1_1"] == pytest.approx(rise["XQ1_1"], rel=1e-12)
    # Q1 on the inner circle sits farther from the heaters than Q2's mean, so it reads cooler
    assert result["imbalance_percent"] < -1.0
    assert result["pair_k_per_mw"] == pytest.approx(1e-3 * result["pair_k_per_w"], rel=1e-12)
    assert 10.0 < result["pair_k_per_w"] < 30.0
    assert abs(result["spread_percent"]) >= abs(result["imbalance_percent"])
    assert heating.STEERING_HZ == 1000.0 and heating.BLANKING_S == 50e-6


def test_the_committed_floorplan_reads():
    plan = heating.read_floorplan(FLOORPLAN)
    assert plan["dump"] == {"XHD1": (300.0, 0.0), "XHD2": (-300.0, 0.0)}
    assert plan["driver"] == (0.0, 300.0)
    for sign, points, weights in plan["feeds"].values():
        assert sign in (1.0, -1.0)
        assert weights.sum() == pytest.approx(0.01, rel=1e-12)
        assert len(points) == len(weights)


BROKEN_FLOORPLANS = [
    {"dump": None},
    {"dump": {}},
    {"dump": {"D1": [0.0, -30.0]}},
    {"dump": {"D1": {"where": [0.0, -30.0]}}},
    {"dump": {"D1": {"at": [0.0, "x"]}}},
    {"dump": {"D1": {"at": [0.0, None]}}},
    {"dump": {"D1": {"at": [0.0, -30.0, 1.0]}}},
    {"driver": {"at": [0.0]}},
    {"driver": [0.0, 300.0]},
    {"feeds": {"F": {"steering": "both", "share": 0.01, "points": [[0.0, 50.0]]}}},
    {"feeds": {"F": {"share": 0.01, "points": [[0.0, 50.0]]}}},
    {"feeds": {"F": {"steering": "near", "points": [[0.0, 50.0]]}}},
    {"feeds": {"F": {"steering": "near", "share": -0.01, "points": [[0.0, 50.0]]}}},
    {"feeds": {"F": {"steering": "near", "share": 0.01}}},
    {"feeds": {"F": {"steering": "near", "share": 0.01, "points": []}}},
    {"feeds": {"F": {"steering": "near", "share": 0.01, "points": [[0.0, 50.0]],
                     "segments": [[[0.0, 50.0], [0.0, 60.0]]]}}},
    {"feeds": {"F": {"steering": "near", "share": 0.01, "segments": [[[0.0, 50.0], [0.0, 50.0]]]}}},
    {"feeds": {"F": {"steering": "near", "share": 0.01, "segments": [[[0.0, 50.0]]]}}},
    {"feeds": {"F": {"steering": "near", "share": 0.01, "points": [[0.0, math.inf]]}}},
]


@pytest.mark.parametrize("changes", BROKEN_FLOORPLANS)
def test_a_broken_floorplan_fails(tmp_path, changes):
    with pytest.raises(ValueError):
        heating.read_floorplan(floorplan_file(tmp_path / "f.json", **changes))


@pytest.mark.parametrize("missing", ["driver", "dump", "feeds"])
def test_a_floorplan_without_a_key_fails(tmp_path, missing):
    path = floorplan_file(tmp_path / "f.json")
    drawn = json.loads(path.read_text())
    del drawn[missing]
    path.write_text(json.dumps(drawn))
    with pytest.raises(ValueError, match=missing):
        heating.read_floorplan(path)


def test_a_missing_or_garbled_floorplan_fails(tmp_path):
    with pytest.raises(ValueError):
        heating.read_floorplan(tmp_path / "absent.json")
    (tmp_path / "garbled.json").write_text('{"dump": ')
    with pytest.raises(ValueError):
        heating.read_floorplan(tmp_path / "garbled.json")
    with pytest.raises(ValueError):
        heating.steering_map(positions_file(tmp_path / "p.json"), tmp_path / "absent.json")


def test_a_heater_name_used_twice_fails(tmp_path):
    plan = heating.read_floorplan(floorplan_file(tmp_path / "f.json", dump={"H1": {"at": [0.0, -30.0]}}))
    with pytest.raises(ValueError):
        heating.steered_sources({"H1": (0.0, 30.0)}, plan)


@pytest.mark.parametrize("changes", [
    {"unit_um": None},
    {"unit_um": -9.0},
    {"devices": [["XQ1_1", 0.0, 0.0]]},
])
def test_broken_positions_fail(tmp_path, changes):
    with pytest.raises(ValueError):
        heating.read_steering_positions(positions_file(tmp_path / "p.json", **changes))


def test_positions_with_a_bad_device_fail(tmp_path):
    path = positions_file(tmp_path / "p.json")
    drawn = json.loads(path.read_text())
    for name, where in (("XQ1_2", [0.0, "9"]), ("XQ2_7", [0.0]), ("XH1", None), ("XR2_3", [math.nan, 0.0])):
        broken = tmp_path / f"{name}.json"
        broken.write_text(json.dumps(drawn | {"devices": drawn["devices"] | {name: where}}))
        with pytest.raises(ValueError, match=name):
            heating.read_steering_positions(broken)
    without = {name: where for name, where in drawn["devices"].items() if not name.startswith("XH")}
    (tmp_path / "no_heaters.json").write_text(json.dumps(drawn | {"devices": without}))
    with pytest.raises(ValueError, match="XH"):
        heating.read_steering_positions(tmp_path / "no_heaters.json")
    short = {name: where for name, where in drawn["devices"].items() if name != "XQ2_5"}
    (tmp_path / "short.json").write_text(json.dumps(drawn | {"devices": short}))
    with pytest.raises(ValueError, match="XQ2_"):
        heating.read_steering_positions(tmp_path / "short.json")


@pytest.mark.parametrize("missing", ["devices", "unit_um"])
def test_positions_without_a_key_fail(tmp_path, missing):
    path = positions_file(tmp_path / "p.json")
    drawn = json.loads(path.read_text())
    del drawn[missing]
    path.write_text(json.dumps(drawn))
    with pytest.raises(ValueError, match=missing):
        heating.read_steering_positions(path)


def test_missing_or_garbled_positions_fail(tmp_path):
    with pytest.raises(ValueError):
        heating.read_steering_positions(tmp_path / "absent.json")
    (tmp_path / "garbled.json").write_text('{"devices": ')
    with pytest.raises(ValueError):
        heating.steering_map(tmp_path / "garbled.json", FLOORPLAN)
