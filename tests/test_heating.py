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
