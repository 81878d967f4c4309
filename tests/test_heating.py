import json
import math

import pytest

from syltrimref import heating

RING = {f"H{index}": ((10 * math.cos(index * math.pi / 2), 10 * math.sin(index * math.pi / 2)), 0.25)
        for index in range(4)}


def test_ring_gives_equal_rises_at_equal_radii():
    devices = {"A": (3.0, 0.0), "B": (0.0, 3.0), "C": (-3.0, 0.0), "D": (0.0, -3.0), "O": (0.0, 0.0)}
    rise = heating.rises(devices, RING, ["O"], 1.0)
    assert rise["A"] == pytest.approx(rise["B"], rel=1e-12)
    assert rise["A"] == pytest.approx(rise["C"], rel=1e-12)
    assert rise["A"] == pytest.approx(rise["D"], rel=1e-12)
    # the centre sets the scale: 10 K/mW of the heaters' 1 mW
    assert rise["O"] == pytest.approx(10.0, rel=1e-12)


def test_lone_source_follows_one_over_r():
    devices = {"near": (2.0, 0.0), "far": (8.0, 0.0)}
    rise = heating.rises(devices, {"H": ((0.0, 0.0), 1.5)}, ["near"], 1.0)
    assert rise["near"] == pytest.approx(15.0, rel=1e-12)
    assert rise["far"] == pytest.approx(15.0 * 2.0 / 8.0, rel=1e-12)


def test_distance_is_held_at_the_unit_size():
    devices = {"on": (0.0, 0.0), "edge": (5.0, 0.0), "far": (10.0, 0.0)}
    rise = heating.rises(devices, {"H": ((0.0, 0.0), 1.0)}, ["far"], 5.0)
    assert rise["on"] == pytest.approx(rise["edge"], rel=1e-12)
    assert rise["on"] == pytest.approx(2 * rise["far"], rel=1e-12)


def test_other_sources_add_on_the_heaters_scale():
    devices = {"P": (0.0, 0.0), "Q": (4.0, 0.0)}
    heaters = {"H": ((2.0, 0.0), 1.0)}
    alone = heating.rises(devices, heaters, ["P"], 1.0)
    both = heating.rises(devices, heaters, ["P"], 1.0, {"driver": ((0.0, 4.0), 2.0)})
    # scale 10 K/mW x 1 mW / (1/2 um) = 20 K um per mW
    assert both["P"] - alone["P"] == pytest.approx(20.0 * 2.0 / 4.0, rel=1e-12)
    assert both["Q"] - alone["Q"] == pytest.approx(20.0 * 2.0 / math.hypot(4.0, 4.0), rel=1e-12)


def positions(q1, q2, path):
    devices = {}
    for index, where in enumerate(q1, 1):
        devices[f"XQ1_{index}"] = where
    for index, where in enumerate(q2, 1):
        devices[f"XQ2_{index}"] = where
    for index in range(1, 19):
        devices[f"XR1_{index}"] = (20.0, index - 9.5)
    for index in range(1, 57):
        devices[f"XR2_{index}"] = (22.0, index / 4 - 7)
    for index in range(1, 16):
        devices[f"XRS{index}"] = (24.0, index - 8.0)
    for index, where in enumerate([(-12, 1), (-12, -1), (12, 1), (12, -1), (1, 12), (-1, 12), (1, -12), (-1, -12)], 1):
        devices[f"XH{index}"] = where
    path.write_text(json.dumps({"devices": devices, "unit_um": 1.0, "driver": [0.0, -40.0]}))
    return path


def test_swapping_q1_and_q2_flips_the_difference(tmp_path):
    near = [(1.0, 0.0), (0.0, 1.0), (-1.0, 0.0), (0.0, -1.0)]
    far = [(3.0 * math.cos(k * math.pi / 16), 3.0 * math.sin(k * math.pi / 16)) for k in range(32)]
    straight = heating.core_map(positions(near, far, tmp_path / "a.json"), 1.5, 1.7)
    swapped = heating.core_map(positions(far[:4], near * 8, tmp_path / "b.json"), 1.5, 1.7)
    assert straight["pair_difference_mk"] != pytest.approx(0.0, abs=1.0)
    # Q2 at the larger radius in one file and at the smaller in the other
    assert math.copysign(1, straight["pair_difference_mk"]) == -math.copysign(1, swapped["pair_difference_mk"])


def test_core_map_reports_the_mean_of_each_group(tmp_path):
    ring = [(2.0 * math.cos(k * math.pi / 2), 2.0 * math.sin(k * math.pi / 2)) for k in range(4)]
    result = heating.core_map(positions(ring, ring * 8, tmp_path / "p.json"), 1.5, 1.7)
    assert result["pair_difference_mk"] == pytest.approx(0.0, abs=1e-9)
    # heaters alone give 15 K, and the driver adds its own share on top
    assert result["q1_k"] > 15.0
    assert result["r1_k"] == pytest.approx(heating.mean_rise(result["rise"], [f"XR1_{k}" for k in range(1, 19)]))


@pytest.mark.parametrize("body", [
    "not json",
    json.dumps({"devices": {}, "unit_um": 1.0}),
    json.dumps({"devices": {"XQ1_1": [0, 0]}, "unit_um": 1.0, "driver": [0, 0]}),
])
def test_core_map_refuses_a_broken_file(tmp_path, body):
    path = tmp_path / "broken.json"
    path.write_text(body)
    with pytest.raises(ValueError):
        heating.core_map(path, 1.5, 1.7)


def test_core_map_refuses_a_missing_file(tmp_path):
    with pytest.raises(ValueError):
        heating.core_map(tmp_path / "absent.json", 1.5, 1.7)


@pytest.mark.parametrize("devices, heaters, pair, nearest", [
    ({"A": (0, 0)}, {}, ["A"], 1.0),
    ({"A": (0, 0)}, {"H": ((1, 0), 1.0)}, [], 1.0),
    ({"A": (0, 0)}, {"H": ((1, 0), 1.0)}, ["B"], 1.0),
    ({"A": (0, math.nan)}, {"H": ((1, 0), 1.0)}, ["A"], 1.0),
    ({"A": ("0", 0)}, {"H": ((1, 0), 1.0)}, ["A"], 1.0),
    ({"A": (0, 0)}, {"H": ((1, 0), -1.0)}, ["A"], 1.0),
    ({"A": (0, 0)}, {"H": (1, 0)}, ["A"], 1.0),
    ({"A": (0, 0)}, {"H": ((1, 0), 1.0)}, ["A"], 0.0),
])
def test_rises_refuses_bad_input(devices, heaters, pair, nearest):
    with pytest.raises(ValueError):
        heating.rises(devices, heaters, pair, nearest)


# 1 mW at 100 um on silicon at 148 W/(m K), worked by hand
ONE_MW_AT_100_UM_K = 1e-3 / (2 * math.pi * 148.0 * 100e-6)


def test_surface_rise_of_one_source():
    assert ONE_MW_AT_100_UM_K == pytest.approx(10.7537e-3, rel=1e-4)
    assert heating.surface_rise(1e-3, 100e-6) == pytest.approx(ONE_MW_AT_100_UM_K, rel=1e-12)
    rise = heating.mean_surface_rise([(0.0, 0.0)], {"H": ((60.0, 80.0), 1.0)}, 9.0)
    assert rise == pytest.approx(ONE_MW_AT_100_UM_K, rel=1e-12)


def test_two_sources_add_and_devices_average():
    sources = {"near": ((50.0, 0.0), 2.0), "far": ((0.0, -100.0), 1.0)}
    rise = heating.mean_surface_rise([(0.0, 0.0)], sources, 1.0)
    # 2 mW at half the distance is four times the 1 mW figure
    assert rise == pytest.approx(5 * ONE_MW_AT_100_UM_K, rel=1e-12)
    pair = heating.mean_surface_rise([(0.0, 0.0), (200.0, 0.0)], {"H": ((100.0, 0.0), 1.0)}, 1.0)
    assert pair == pytest.approx(ONE_MW_AT_100_UM_K, rel=1e-12)
    lopsided = heating.mean_surface_rise([(0.0, 0.0), (150.0, 0.0)], {"H": ((100.0, 0.0), 1.0)}, 1.0)
    assert lopsided == pytest.approx(ONE_MW_AT_100_UM_K * (1 + 2) / 2, rel=1e-12)


def test_surface_distance_is_held_at_the_unit_size():
    on_top = heating.mean_surface_rise([(0.0, 0.0)], {"H": ((0.0, 0.0), 1.0)}, 10.0)
    inside = heating.mean_surface_rise([(0.0, 0.0)], {"H": ((3.0, 4.0), 1.0)}, 10.0)
    assert on_top == pytest.approx(10 * ONE_MW_AT_100_UM_K, rel=1e-12)
    assert inside == pytest.approx(on_top, rel=1e-12)


def test_die_rise_is_adiabatic():
    assert heating.DIE_HEAT_CAPACITY_J_PER_K == pytest.approx(1.63 * 0.2 * 0.2 * 0.03, rel=1e-12)
    assert heating.die_rise(2e-3, 4e-3, 1e-3) == pytest.approx(8e-3, rel=1e-12)
    assert heating.die_rise(2.7e-3) == pytest.approx(2.7e-3 * 5e-3 / 1.956e-3, rel=1e-12)


def test_package_rise():
    assert heating.package_rise(2.7e-3, 50.0) == pytest.approx(0.135, rel=1e-12)
    assert heating.package_rise(2.7e-3, 100.0) == pytest.approx(0.27, rel=1e-12)


def ladder(step_v, start_v=400e-6):
    v_off = [1.2 + 50e-6 * code - 2e-6 * code * code for code in range(16)]
    v_on = [off + start_v - step_v * code for code, off in enumerate(v_off)]
    return v_off, v_on


def test_step_slope_of_a_known_ladder():
    v_off, v_on = ladder(20e-6)
    assert heating.heating_step_slope(v_off, v_on, 10.0) == pytest.approx(2e-6, rel=1e-9)
    assert heating.heating_step_slope(v_on, v_off, 10.0) == pytest.approx(-2e-6, rel=1e-9)
    # 365 uV a code at 15 K
    v_off, v_on = ladder(365e-6, 6e-3)
    assert heating.heating_step_slope(v_off, v_on, 15.0) == pytest.approx(365e-6 / 15, rel=1e-9)


@pytest.mark.parametrize("v_off, v_on, rise", [
    (ladder(20e-6)[0][:15], ladder(20e-6)[1][:15], 10.0),
    (ladder(20e-6)[0] + [1.2], ladder(20e-6)[1] + [1.2], 10.0),
    (ladder(20e-6)[0], ladder(20e-6)[1][:15], 10.0),
    (ladder(20e-6)[0][:15] + [math.nan], ladder(20e-6)[1], 10.0),
    (ladder(20e-6)[0], ladder(20e-6)[1][:15] + [math.inf], 10.0),
    (ladder(20e-6)[0][:15] + ["1.2"], ladder(20e-6)[1], 10.0),
    (ladder(20e-6)[0][:15] + [None], ladder(20e-6)[1], 10.0),
    ("0123456789abcdef", ladder(20e-6)[1], 10.0),
    (None, ladder(20e-6)[1], 10.0),
    (ladder(20e-6)[0], ladder(20e-6)[1], 0.0),
    (ladder(20e-6)[0], ladder(20e-6)[1], -10.0),
    (ladder(20e-6)[0], ladder(20e-6)[1], math.nan),
    (ladder(20e-6)[0], ladder(20e-6)[1], math.inf),
])
def test_step_slope_refuses_bad_readings(v_off, v_on, rise):
    with pytest.raises(ValueError):
        heating.heating_step_slope(v_off, v_on, rise)


def estimate_positions(path, **changes):
    devices = {f"XQ1_{index}": (0.0, 0.0) for index in range(1, 5)}
    devices |= {f"XQ2_{index}": (0.0, 0.0) for index in range(1, 33)}
    for index in range(8):
        angle = index * math.pi / 4
        devices[f"XH{index + 1}"] = (100.0 * math.cos(angle), 100.0 * math.sin(angle))
    # resistors far off, so that they only make the file whole
    devices |= {f"XR1_{index}": (5000.0, index) for index in range(1, 19)}
    devices |= {f"XR2_{index}": (5000.0, index) for index in range(1, 57)}
    devices |= {f"XRS{index}": (5000.0, index) for index in range(1, 16)}
    drawn = {"devices": devices, "unit_um": 9.0, "driver": [0.0, 300.0]} | changes
    path.write_text(json.dumps(drawn))
    return path


def test_conduction_estimate_of_a_known_core(tmp_path):
    result = heating.conduction_estimate(estimate_positions(tmp_path / "p.json"), 1.6, 1.2, 2.7)
    assert result["heater_rise_k"] == pytest.approx(1.6 * ONE_MW_AT_100_UM_K, rel=1e-12)
    assert result["driver_rise_k"] == pytest.approx(1.2 * ONE_MW_AT_100_UM_K / 3, rel=1e-12)
    assert result["local_rise_k"] == pytest.approx(2.0 * ONE_MW_AT_100_UM_K, rel=1e-12)
    assert result["die_rise_k"] == pytest.approx(2.7e-3 * 5e-3 / 1.956e-3, rel=1e-12)
    assert result["package_rise_min_k"] == pytest.approx(0.135, rel=1e-12)
    assert result["package_rise_max_k"] == pytest.approx(0.27, rel=1e-12)
    assert result["die_heat_capacity_j_per_k"] == pytest.approx(1.956e-3, rel=1e-12)
    assert result["wait_s"] == 5e-3
    assert (result["junction_ambient_min_k_per_w"], result["junction_ambient_max_k_per_w"]) == (50.0, 100.0)


def test_conduction_estimate_averages_the_pair(tmp_path):
    devices = json.loads(estimate_positions(tmp_path / "p.json").read_text())["devices"]
    # Q1 on the ring's centre and Q2 at the driver, where the heaters and the driver differ
    devices |= {f"XQ2_{index}": (0.0, 300.0) for index in range(1, 33)}
    result = heating.conduction_estimate(estimate_positions(tmp_path / "q.json", devices=devices), 1.6, 1.2, 2.7)
    heaters = {name: (where, 0.2) for name, where in devices.items() if name.startswith("XH")}
    q1 = heating.mean_surface_rise([(0.0, 0.0)], heaters | {"D": ((0.0, 300.0), 1.2)}, 9.0)
    q2 = heating.mean_surface_rise([(0.0, 300.0)], heaters | {"D": ((0.0, 300.0), 1.2)}, 9.0)
    assert result["local_rise_k"] == pytest.approx((4 * q1 + 32 * q2) / 36, rel=1e-12)
    assert q2 > 2 * q1


@pytest.mark.parametrize("changes", [
    {"unit_um": None},
    {"unit_um": 0.0},
    {"driver": [0.0]},
    {"devices": [["XQ1_1", 0.0, 0.0]]},
    {"devices": {f"XQ1_{index}": (0.0, 0.0) for index in range(1, 4)}},
])
def test_conduction_estimate_refuses_a_broken_file(tmp_path, changes):
    with pytest.raises(ValueError):
        heating.conduction_estimate(estimate_positions(tmp_path / "p.json", **changes), 1.5, 1.2, 2.7)


@pytest.mark.parametrize("missing", ["devices", "unit_um", "driver"])
def test_conduction_estimate_refuses_a_missing_key(tmp_path, missing):
    path = estimate_positions(tmp_path / "p.json")
    drawn = json.loads(path.read_text())
    del drawn[missing]
    path.write_text(json.dumps(drawn))
    with pytest.raises(ValueError):
        heating.conduction_estimate(path, 1.5, 1.2, 2.7)


@pytest.mark.parametrize("prefix, count", [("XQ1_", 3), ("XQ2_", 33), ("XH", 7)])
def test_conduction_estimate_refuses_wrong_counts(tmp_path, prefix, count):
    path = estimate_positions(tmp_path / "p.json")
    drawn = json.loads(path.read_text())
    devices = {name: where for name, where in drawn["devices"].items() if not name.startswith(prefix)}
    devices |= {f"{prefix}{index}": (0.0, 0.0) for index in range(1, count + 1)}
    path.write_text(json.dumps(drawn | {"devices": devices}))
    with pytest.raises(ValueError):
        heating.conduction_estimate(path, 1.5, 1.2, 2.7)


def test_conduction_estimate_refuses_a_missing_or_garbled_file(tmp_path):
    with pytest.raises(ValueError):
        heating.conduction_estimate(tmp_path / "absent.json", 1.5, 1.2, 2.7)
    (tmp_path / "garbled.json").write_text("{\"devices\": ")
    with pytest.raises(ValueError):
        heating.conduction_estimate(tmp_path / "garbled.json", 1.5, 1.2, 2.7)


@pytest.mark.parametrize("powers", [
    (math.nan, 1.2, 2.7), (1.5, math.nan, 2.7), (1.5, 1.2, math.nan),
    (math.inf, 1.2, 2.7), (1.5, 1.2, -2.7), (0.0, 1.2, 2.7), (1.5, 0.0, 2.7),
    (1.5, None, 2.7), ("1.5", 1.2, 2.7),
])
def test_conduction_estimate_refuses_bad_powers(tmp_path, powers):
    with pytest.raises(ValueError):
        heating.conduction_estimate(estimate_positions(tmp_path / "p.json"), *powers)
