import json
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from syltrimref import ImplausibleReadings, TrimResult, best_code, choose_code, find_crossing, level_code
from syltrimref.level_target import KEYS, read_target, target_json

ROOM = 25.0
HEATED = 40.0
LADDER = 6.8e-3


def peak_temperature(code, hottest, spacing=5.0):
    return hottest - spacing * code


def vref(code, temperature, hottest, slope=0.0, curvature=2e-6):
    peak = peak_temperature(code, hottest)
    return 1.251 - LADDER * code + slope * (temperature - ROOM) - curvature * (temperature - peak) ** 2


def sweep(hottest, slope=0.0, curvature=2e-6):
    v_off = [vref(code, ROOM, hottest, slope, curvature) for code in range(16)]
    v_on = [vref(code, HEATED, hottest, slope, curvature) for code in range(16)]
    return v_off, v_on


def model_crossing(hottest, slope=0.0, curvature=2e-6, spacing=5.0):
    # d(k) = 15 slope + 30 c (Tpeak(k) - 32.5) is linear in k, so interpolation hits the root.
    return (hottest - 32.5 + slope / (2 * curvature)) / spacing


def dyadic_sweep(difference):
    # Powers of two keep v_on - v_off exact, so crossings land exactly on a half code.
    v_off = [1.25 - code / 128 for code in range(16)]
    v_on = [cold + d for cold, d in zip(v_off, difference)]
    return v_off, v_on


# Clean synthetic parts

@pytest.mark.parametrize(
    "hottest, slope, code",
    [
        (71.5, 0.0, 8),
        (71.5, 3e-6, 8),
        (62.0, 0.0, 6),
        (61.0, -5e-6, 5),
        (41.0, 0.0, 2),
        (34.0, 0.0, 0),
        (104.0, 0.0, 14),
        (107.0, 0.0, 15),
    ],
)
def test_model_part_gives_known_code(hottest, slope, code):
    v_off, v_on = sweep(hottest, slope)
    result = choose_code(v_off, v_on)

    assert isinstance(result, TrimResult)
    assert result.crossing == pytest.approx(model_crossing(hottest, slope), abs=1e-6)
    assert result.code == code
    assert result.outside is False
    assert len(result.difference) == 16
    assert result.difference[0] > 0 > result.difference[-1]


def test_model_difference_and_span():
    v_off, v_on = sweep(71.5)
    result = choose_code(v_off, v_on)

    expected = [30 * 2e-6 * (peak_temperature(code, 71.5) - 32.5) for code in range(16)]
    assert result.difference == pytest.approx(expected, abs=1e-9)
    assert result.difference[0] - result.difference[-1] == pytest.approx(4.5e-3, abs=1e-9)


def test_chosen_code_has_lowest_box_tempco_over_range():
    temperatures = np.linspace(-20.0, 85.0, 22)
    table = np.array([[vref(code, t, 71.5) for t in temperatures] for code in range(16)])
    v_off, v_on = sweep(71.5)

    assert choose_code(v_off, v_on).code == best_code(temperatures, table)[0] == 8


def test_typed_in_part():
    v_off = [
        1.2461299, 1.2400204, 1.2337041, 1.2273052, 1.2209879, 1.2144485, 1.2080712, 1.2016520,
        1.1946897, 1.1879069, 1.1812337, 1.1742979, 1.1672680, 1.1600444, 1.1530351, 1.1459232,
    ]
    v_on = [
        1.2479345, 1.2415783, 1.2350107, 1.2283646, 1.2217978, 1.2150132, 1.2083854, 1.2017209,
        1.1945100, 1.1874781, 1.1805519, 1.1733716, 1.1660943, 1.1586226, 1.1513617, 1.1440034,
    ]
    result = choose_code(v_off, v_on)

    # d(7) = +68.9 uV and d(8) = -179.7 uV, so the crossing is 7 + 68.9 / 248.6
    assert result.difference[7] == pytest.approx(68.9e-6, abs=1e-10)
    assert result.difference[8] == pytest.approx(-179.7e-6, abs=1e-10)
    assert result.crossing == pytest.approx(7 + 68.9 / 248.6, abs=1e-6)
    assert result.code == 7
    assert result.outside is False


def test_numpy_input_is_accepted():
    v_off, v_on = sweep(71.5)
    assert choose_code(np.array(v_off), np.array(v_on)).code == 8


# Rounding at and near the half code

@pytest.mark.parametrize("zero, code", [(7.5, 8), (6.5, 7), (0.5, 1), (14.5, 15)])
def test_crossing_exactly_between_codes_rounds_up(zero, code):
    v_off, v_on = dyadic_sweep([(zero - k) / 4096 for k in range(16)])
    result = choose_code(v_off, v_on)

    assert result.crossing == zero
    assert result.code == code
    assert result.outside is False


@pytest.mark.parametrize("hottest, code", [(69.95, 7), (70.05, 8)])
def test_crossing_just_either_side_of_half(hottest, code):
    v_off, v_on = sweep(hottest)
    result = choose_code(v_off, v_on)

    assert abs(result.crossing - 7.5) == pytest.approx(0.01, abs=1e-6)
    assert result.code == code


@pytest.mark.parametrize("zero", [0, 7, 15])
def test_zero_difference_at_a_code_returns_that_code(zero):
    v_off, v_on = dyadic_sweep([(zero - k) / 4096 for k in range(16)])
    result = choose_code(v_off, v_on)

    assert result.difference[zero] == 0.0
    assert result.crossing == float(zero)
    assert result.code == zero
    assert result.outside is False


# No sign change

def test_all_positive_returns_code_15_outside():
    v_off, v_on = sweep(110.0)
    result = choose_code(v_off, v_on)

    assert min(result.difference) > 0
    assert result.code == 15
    assert result.crossing is None
    assert result.outside is True


def test_all_negative_returns_code_0_outside():
    v_off, v_on = sweep(30.0)
    result = choose_code(v_off, v_on)

    assert max(result.difference) < 0
    assert result.code == 0
    assert result.crossing is None
    assert result.outside is True


# Sequencer and heater faults

def test_slipped_step_raises():
    v_off, v_on = sweep(71.5)
    slipped = [v_on[15]] + v_on[:15]
    d = [hot - cold for cold, hot in zip(v_off, slipped)]
    assert d[0] == pytest.approx(-102e-3, abs=2e-3)
    assert all(4.8e-3 < value < 9.1e-3 for value in d[1:])

    with pytest.raises(ImplausibleReadings, match="v_on step"):
        choose_code(v_off, slipped)


def test_slipped_step_raises_even_with_open_ladder_limits():
    v_off, v_on = sweep(71.5)
    slipped = [v_on[15]] + v_on[:15]

    with pytest.raises(ImplausibleReadings, match="does not fall"):
        choose_code(v_off, slipped, step_min=-1.0, step_max=1.0)


def test_dead_heater_raises_on_span():
    v_off, _ = sweep(71.5)
    v_on = [cold + 3.0e-6 - code * 0.01e-6 for code, cold in enumerate(v_off)]

    with pytest.raises(ImplausibleReadings, match="span"):
        choose_code(v_off, v_on)


def test_noisy_dead_heater_raises():
    v_off, _ = sweep(71.5)
    noise = [0.4, -0.3, 0.1, 0.5, -0.2, 0.0, 0.3, -0.4, 0.2, -0.1, 0.4, -0.5, 0.1, 0.3, -0.2, 0.0]
    v_on = [cold + (3.0 + extra) * 1e-6 for cold, extra in zip(v_off, noise)]

    with pytest.raises(ImplausibleReadings):
        choose_code(v_off, v_on)


# Garbled readings

@pytest.mark.parametrize("which", ["v_off", "v_on"])
def test_missing_reading_raises(which):
    v_off, v_on = sweep(71.5)
    readings = {"v_off": v_off, "v_on": v_on}
    readings[which] = readings[which][:15]

    with pytest.raises(ImplausibleReadings, match=f"{which} has 15 readings"):
        choose_code(readings["v_off"], readings["v_on"])


def test_extra_reading_raises():
    v_off, v_on = sweep(71.5)
    with pytest.raises(ImplausibleReadings, match="17 readings"):
        choose_code(v_off + [1.1], v_on)


@pytest.mark.parametrize("bad", [math.nan, math.inf, -math.inf, None, "1.2", True])
@pytest.mark.parametrize("which", ["v_off", "v_on"])
def test_bad_value_raises(bad, which):
    v_off, v_on = sweep(71.5)
    readings = {"v_off": list(v_off), "v_on": list(v_on)}
    readings[which][9] = bad

    with pytest.raises(ImplausibleReadings, match=rf"{which}\[9\]"):
        choose_code(readings["v_off"], readings["v_on"])


def test_string_instead_of_sequence_raises():
    _, v_on = sweep(71.5)
    with pytest.raises(ImplausibleReadings):
        choose_code("1.2" * 16, v_on)


def test_implausible_is_a_value_error():
    assert issubclass(ImplausibleReadings, ValueError)


# Difference shape

def test_non_monotonic_difference_raises():
    v_off, v_on = sweep(71.5)
    d = [hot - cold for cold, hot in zip(v_off, v_on)]
    d[4], d[5] = d[5], d[4]
    swapped = [cold + value for cold, value in zip(v_off, d)]

    with pytest.raises(ImplausibleReadings, match="from code 4 to 5"):
        choose_code(v_off, swapped)


def test_flat_difference_step_raises():
    d = [(7.5 - k) / 4096 for k in range(16)]
    d[11] = d[10]
    v_off, v_on = dyadic_sweep(d)

    with pytest.raises(ImplausibleReadings, match="from code 10 to 11"):
        choose_code(v_off, v_on)


@pytest.mark.parametrize("curvature, span", [(2e-6 / 3, 1.5e-3), (4e-6, 9e-3)])
def test_span_out_of_bounds_raises(curvature, span):
    v_off, v_on = sweep(71.5, curvature=curvature)

    with pytest.raises(ImplausibleReadings, match="span"):
        choose_code(v_off, v_on)

    result = choose_code(v_off, v_on, span_min=1e-3, span_max=10e-3)
    assert result.difference[0] - result.difference[-1] == pytest.approx(span, abs=1e-9)
    assert result.code == 8


# Ladder steps

@pytest.mark.parametrize("which", ["v_off", "v_on"])
@pytest.mark.parametrize("step", [12e-3, 2e-3])
def test_ladder_step_out_of_bounds_raises(which, step):
    v_off, v_on = sweep(71.5)
    readings = {"v_off": list(v_off), "v_on": list(v_on)}
    ladder = readings[which]
    nominal = ladder[5] - ladder[6]
    for code in range(6, 16):
        ladder[code] -= step - nominal

    with pytest.raises(ImplausibleReadings, match=f"{which} step from code 5 to 6"):
        choose_code(readings["v_off"], readings["v_on"])


def test_ladder_limits_are_parameters():
    v_off, v_on = sweep(71.5)
    shifted_off = v_off[:6] + [value - 5e-3 for value in v_off[6:]]
    shifted_on = v_on[:6] + [value - 5e-3 for value in v_on[6:]]

    with pytest.raises(ImplausibleReadings):
        choose_code(shifted_off, shifted_on)
    with pytest.raises(ImplausibleReadings):
        choose_code(shifted_off, shifted_on, step_max=11e-3)
    assert choose_code(shifted_off, shifted_on, step_max=13e-3).code == 8


# Crossing search on its own

def test_find_crossing_rejects_more_than_one_sign_change():
    with pytest.raises(ImplausibleReadings, match="3 times"):
        find_crossing([3e-3, 1e-3, -1e-3, 2e-3, 1e-3, -2e-3])
    with pytest.raises(ImplausibleReadings, match="2 times"):
        find_crossing([2e-3, 0.0, 1e-3, 0.5e-3])


def test_find_crossing_on_slipped_difference_raises():
    with pytest.raises(ImplausibleReadings, match="rises"):
        find_crossing([-102e-3, 9e-3, 8.5e-3, 8e-3, 7e-3, 6e-3, 4.9e-3])


def test_find_crossing_rejects_rising_difference():
    with pytest.raises(ImplausibleReadings, match="rises"):
        find_crossing([-2e-3, -1e-3, 1e-3, 2e-3])


def test_find_crossing_interpolates():
    assert find_crossing([3e-3, 1e-3, -3e-3]) == pytest.approx(1.25)
    assert find_crossing([3e-3, 2e-3, 1e-3]) is None
    assert find_crossing([-1e-3, -2e-3]) is None


# Level trim

CASES = Path(__file__).resolve().parent / "cases"
SCRIPT = Path(__file__).resolve().parent.parent / "python" / "syltrimref" / "level_target.py"


def binary_ladder():
    # Steps of 1/128 V keep the midpoints between codes exact.
    return [1.25 - code / 128 for code in range(16)]


def test_level_code_known_answer():
    v_off, _ = sweep(71.5)
    assert level_code(v_off, v_off[5]) == 5
    assert level_code(v_off, v_off[5] + 1e-3) == 5
    assert level_code(v_off, v_off[5] - 1e-3) == 5
    assert level_code(np.array(v_off), np.float64(v_off[11])) == 11


@pytest.mark.parametrize("offset, code", [(0.1e-3, 7), (-0.1e-3, 8), (3.8e-3, 7), (-3.8e-3, 8)])
def test_level_code_takes_the_nearer_code(offset, code):
    v_off = binary_ladder()
    middle = (v_off[7] + v_off[8]) / 2
    assert level_code(v_off, middle + offset) == code


def test_level_code_tie_takes_the_lower_code():
    v_off = binary_ladder()
    middle = (v_off[7] + v_off[8]) / 2
    assert v_off[7] - middle == middle - v_off[8]
    assert level_code(v_off, middle) == 7


@pytest.mark.parametrize("target, code", [(1.5, 0), (binary_ladder()[0] + 1e-3, 0), (1.0, 15), (binary_ladder()[15] - 1e-3, 15)])
def test_level_code_beyond_the_ends(target, code):
    assert level_code(binary_ladder(), target) == code


def test_level_code_ladder_limits_are_parameters():
    v_off = binary_ladder()
    with pytest.raises(ImplausibleReadings, match="v_off step"):
        level_code(v_off, 1.2, step_max=7e-3)
    assert level_code(v_off, 1.2, step_max=8e-3) == 6


@pytest.mark.parametrize(
    "readings",
    [
        binary_ladder()[:15],
        binary_ladder() + [1.1],
        binary_ladder()[:9] + [math.nan] + binary_ladder()[10:],
        binary_ladder()[:9] + ["1.18"] + binary_ladder()[10:],
        binary_ladder()[:9] + [None] + binary_ladder()[10:],
        "1.2" * 16,
        [binary_ladder()[15]] + binary_ladder()[:15],
        binary_ladder()[:9] + binary_ladder()[8:15],
    ],
    ids=["missing", "extra", "nan", "string", "none", "text", "slipped", "repeated"],
)
def test_level_code_bad_readings_raise(readings):
    with pytest.raises(ImplausibleReadings):
        level_code(readings, 1.2)


@pytest.mark.parametrize("target", [math.nan, math.inf, None, "1.2", True])
def test_level_code_bad_target_raises(target):
    with pytest.raises(ValueError, match="target"):
        level_code(binary_ladder(), target)


# Level target

TEMPCO_GRID = [-20.0 + 5.0 * step for step in range(22)]


def level_vref(code, temperature):
    # The peak sits mid-range (32.5 C) at code 8.24.
    return 1.2 - LADDER * (code - 8.24) - 2e-6 * (temperature - (73.7 - 5.0 * code)) ** 2


def write_table(folder, corner="tt", **changes):
    record = {
        "corner": corner,
        "seed": None,
        "temperatures": TEMPCO_GRID,
        "vref": [[level_vref(code, temperature) for temperature in TEMPCO_GRID] for code in range(16)],
    }
    record.update(changes)
    path = folder / "vref_table.json"
    path.write_text(json.dumps(record))
    return path


def test_level_target_from_a_tt_table(tmp_path):
    record = json.loads(target_json(write_table(tmp_path), "make level-target"))

    assert tuple(record) == KEYS
    assert record["generated"] == "by make level-target; do not edit"
    assert record["corner"] == "tt"
    assert record["fractional_code"] == pytest.approx(8.24, abs=1e-6)
    assert record["tempco_ppm"] == pytest.approx(43.72, abs=0.01)
    expected = 0.76 * level_vref(8, ROOM) + 0.24 * level_vref(9, ROOM)
    assert record["target_v"] == pytest.approx(expected, abs=1e-12)


def test_level_target_round_trip(tmp_path):
    text = target_json(write_table(tmp_path), "make level-target")
    target = tmp_path / "level_target.json"
    target.write_text(text)
    assert read_target(target) == json.loads(text)["target_v"]


def test_level_target_from_a_tt_table_picks_the_nearest_code(tmp_path):
    target = tmp_path / "level_target.json"
    target.write_text(target_json(write_table(tmp_path), "make level-target"))
    v_off = [level_vref(code, ROOM) for code in range(16)]
    assert level_code(v_off, read_target(target)) == 8


@pytest.mark.parametrize(
    "changes",
    [
        {"corner": "slow_cold"},
        {"corner": None},
        {"seed": 3},
        {"seed": "1"},
        {"vref": None},
        {"temperatures": TEMPCO_GRID[:-1]},
        {"temperatures": [30.0 + 5.0 * step for step in range(22)]},
    ],
    ids=["other corner", "no corner", "mismatch seed", "seed as text", "no vref", "short grid", "no 25 C"],
)
def test_level_target_refuses_table(tmp_path, changes):
    with pytest.raises(ValueError):
        target_json(write_table(tmp_path, **changes), "make level-target")


def test_level_target_refuses_a_table_that_names_no_seed(tmp_path):
    path = write_table(tmp_path)
    record = json.loads(path.read_text())
    del record["seed"]
    path.write_text(json.dumps(record))
    with pytest.raises(ValueError, match="seed"):
        target_json(path, "make level-target")


def test_level_target_refuses_missing_and_garbled_tables(tmp_path):
    with pytest.raises(ValueError, match="does not exist"):
        target_json(tmp_path / "vref_table.json", "make level-target")
    (tmp_path / "vref_table.json").write_text('{"corner": "tt", "temperatures": [')
    with pytest.raises(ValueError, match="not JSON"):
        target_json(tmp_path / "vref_table.json", "make level-target")
    (tmp_path / "vref_table.json").write_text('{"corner": "tt", "temperatures": []}')
    with pytest.raises(ValueError, match="vref"):
        target_json(tmp_path / "vref_table.json", "make level-target")


def test_read_target_case():
    assert read_target(CASES / "level_target_good.json") == 1.2004


@pytest.mark.parametrize(
    "name, message",
    [
        ("level_target_slow_cold.json", "corner"),
        ("level_target_no_target.json", "target_v"),
        ("level_target_garbled.json", "not JSON"),
        ("level_target_absent.json", "does not exist"),
    ],
)
def test_read_target_bad_file_raises(name, message):
    with pytest.raises(ValueError, match=message):
        read_target(CASES / name)


@pytest.mark.parametrize(
    "changes",
    [{"target_v": None}, {"target_v": "1.2"}, {"tempco_ppm": math.nan}, {"fractional_code": 15.5},
     {"fractional_code": True}, {"spare": 1}],
)
def test_read_target_bad_value_raises(tmp_path, changes):
    record = json.loads((CASES / "level_target_good.json").read_text())
    record.update(changes)
    path = tmp_path / "level_target.json"
    path.write_text(json.dumps(record))
    with pytest.raises(ValueError):
        read_target(path)


def test_level_target_script(tmp_path):
    output = tmp_path / "out" / "level_target.json"
    subprocess.run([sys.executable, str(SCRIPT), str(write_table(tmp_path)), str(output), "--by", "make level-target"],
                   check=True, capture_output=True, text=True)
    record = json.loads(output.read_text())
    assert record["generated"].startswith("by make level-target at commit ")
    assert record["generated"].endswith("; do not edit")
    assert read_target(output) == record["target_v"]


def test_level_target_script_refuses_other_corner(tmp_path):
    output = tmp_path / "level_target.json"
    done = subprocess.run([sys.executable, str(SCRIPT), str(write_table(tmp_path, corner="fast_hot")), str(output),
                           "--by", "make level-target"], capture_output=True, text=True)
    assert done.returncode != 0
    assert "fast_hot" in done.stderr
    assert not output.exists()
