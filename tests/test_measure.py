import math

import numpy as np
import pytest

from syltrimref import (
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

# Box tempco

def test_box_tempco_known_value():
    # 2 mV over 100 C at a 1.001 V mean
    tempco = box_tempco_ppm([-15.0, 35.0, 85.0], [1.000, 1.001, 1.002])
    assert tempco == pytest.approx(2e-3 / (1.001 * 100.0) * 1e6, rel=1e-12)
    assert tempco == pytest.approx(19.98002, abs=1e-5)


def test_box_tempco_uses_extremes_not_endpoints():
    tempco = box_tempco_ppm([-20.0, 30.0, 85.0], [1.000, 1.003, 1.001])
    assert tempco == pytest.approx(3e-3 / ((3.004 / 3) * 105.0) * 1e6, rel=1e-12)


def test_box_tempco_same_for_falling_and_rising():
    rising = box_tempco_ppm([0.0, 50.0, 100.0], [1.19, 1.20, 1.21])
    falling = box_tempco_ppm([0.0, 50.0, 100.0], [1.21, 1.20, 1.19])
    assert rising == pytest.approx(falling, rel=1e-12)
    assert rising == pytest.approx(0.02 / (1.20 * 100.0) * 1e6, rel=1e-12)


@pytest.mark.parametrize(
    "temperatures, vref",
    [
        ([0.0, 50.0], [1.2, 1.2]),
        ([0.0, 50.0, 100.0], [1.2, 1.2]),
        ([0.0, 50.0, 50.0], [1.2, 1.2, 1.2]),
        ([100.0, 50.0, 0.0], [1.2, 1.2, 1.2]),
        ([0.0, 50.0, 100.0], [1.2, math.nan, 1.2]),
        ([0.0, math.inf, 100.0], [1.2, 1.2, 1.2]),
        ([0.0, 50.0, 100.0], [1.2, None, 1.2]),
        ([0.0, 50.0, 100.0], [1.2, "1.2", 1.2]),
        ([0.0, 50.0, 100.0], [-1.0, 0.0, 1.0]),
        ("abc", [1.2, 1.2, 1.2]),
    ],
)
def test_box_tempco_bad_input_raises(temperatures, vref):
    with pytest.raises(ValueError):
        box_tempco_ppm(temperatures, vref)


# Best code

TEMPERATURES = [-20.0, 32.5, 85.0]
FLAT = [1.2000, 1.2010, 1.2000]
STEEP = [1.1950, 1.2010, 1.2050]


def test_best_code_picks_smaller_tempco_in_both_orders():
    code, tempco = best_code(TEMPERATURES, np.array([FLAT, STEEP]))
    assert code == 0
    assert tempco == pytest.approx(box_tempco_ppm(TEMPERATURES, FLAT))

    code, tempco = best_code(TEMPERATURES, np.array([STEEP, FLAT]))
    assert code == 1
    assert tempco == pytest.approx(box_tempco_ppm(TEMPERATURES, FLAT))


def test_best_code_from_mapping_keeps_codes():
    code, _ = best_code(TEMPERATURES, {9: STEEP, 4: FLAT, 12: STEEP})
    assert code == 4
    code, _ = best_code(TEMPERATURES, {4: STEEP, 9: FLAT})
    assert code == 9


def test_best_code_tie_goes_to_lower_code():
    assert best_code(TEMPERATURES, {5: FLAT, 2: FLAT, 7: STEEP})[0] == 2
    assert best_code(TEMPERATURES, [STEEP, FLAT, FLAT])[0] == 1


@pytest.mark.parametrize(
    "table",
    [
        np.array(FLAT),
        [FLAT, [1.2, 1.2]],
        [FLAT, [1.2, math.nan, 1.2]],
        [FLAT, [1.2, None, 1.2]],
        {},
        {"3": FLAT},
        {1.0: FLAT},
        {0: FLAT, 1: [1.2, 1.2, 1.2, 1.2]},
    ],
)
def test_best_code_bad_table_raises(table):
    with pytest.raises(ValueError):
        best_code(TEMPERATURES, table)


# Heating difference

def test_heating_difference_sign_and_order():
    assert heating_difference([1.0, 2.0, 3.0], [1.5, 1.0, 3.0]) == pytest.approx((0.5, -1.0, 0.0))
    assert heating_difference([1.5, 1.0], [1.0, 2.0]) == pytest.approx((-0.5, 1.0))
    assert isinstance(heating_difference([1.0], [2.0]), tuple)


@pytest.mark.parametrize(
    "v_off, v_on",
    [
        ([1.0, 2.0], [1.0]),
        ([], []),
        ([1.0, math.nan], [1.0, 2.0]),
        ([1.0, 2.0], [math.inf, 2.0]),
        ([1.0, None], [1.0, 2.0]),
        ([1.0, 2.0], [1.0, "2.0"]),
    ],
)
def test_heating_difference_bad_input_raises(v_off, v_on):
    with pytest.raises(ValueError):
        heating_difference(v_off, v_on)


# Period average

RAMP_TIME = [0.0, 0.1, 0.35, 0.4, 0.9, 1.3, 2.0, 2.2]


def test_period_average_of_ramp_with_window_edges_between_samples():
    # v = t, so the mean over [a, b] is (a + b) / 2
    assert period_average(RAMP_TIME, RAMP_TIME, end=1.7, period=0.5) == pytest.approx(1.45, abs=1e-12)
    assert period_average(RAMP_TIME, RAMP_TIME, end=1.7, period=0.5, periods=2) == pytest.approx(1.2, abs=1e-12)
    assert period_average(RAMP_TIME, RAMP_TIME, end=0.3, period=0.25) == pytest.approx(0.175, abs=1e-12)


def test_period_average_full_record():
    assert period_average(RAMP_TIME, RAMP_TIME, end=2.2, period=1.1, periods=2) == pytest.approx(1.1, abs=1e-12)


def pulse_train(cycles):
    # 1 for 0.24, ramps of 0.01 each side, 0 otherwise: mean 0.25 per unit period
    shape = [(0.0, 0.0), (0.1, 0.0), (0.11, 1.0), (0.35, 1.0), (0.36, 0.0), (0.7, 0.0)]
    time, value = [], []
    for cycle in range(cycles):
        for t, v in shape:
            time.append(cycle + t)
            value.append(v)
    time.append(float(cycles))
    value.append(0.0)
    return time, value


@pytest.mark.parametrize("end", [1.0, 2.0, 1.105, 2.355, 1.5])
def test_period_average_of_pulse_train(end):
    time, value = pulse_train(3)
    assert period_average(time, value, end=end, period=1.0) == pytest.approx(0.25, abs=1e-12)


def test_period_average_of_pulse_half_period():
    time, value = pulse_train(3)
    # The pulse sits in the first half of every period
    assert period_average(time, value, end=1.5, period=0.5) == pytest.approx(0.5, abs=1e-12)
    assert period_average(time, value, end=2.0, period=0.5) == pytest.approx(0.0, abs=1e-12)


def test_period_average_of_offset_sine():
    steps = np.concatenate(([0.0], np.cumsum(np.tile([0.3e-6, 1.1e-6, 0.7e-6], 3000))))
    value = 0.7 + 0.2 * np.sin(2 * np.pi * 1e3 * steps) + 0.05 * np.sin(2 * np.pi * 3e3 * steps)
    average = period_average(steps, value, end=5.5e-3, period=1e-3, periods=3)
    assert average == pytest.approx(0.7, abs=1e-6)


def test_period_average_with_repeated_time_point():
    time = [0.0, 1.0, 1.0, 2.0]
    value = [0.0, 0.0, 1.0, 1.0]
    assert period_average(time, value, end=2.0, period=2.0) == pytest.approx(0.5, abs=1e-12)
    assert period_average(time, value, end=2.0, period=1.0) == pytest.approx(1.0, abs=1e-12)


@pytest.mark.parametrize(
    "time, value, end, period, periods",
    [
        (RAMP_TIME, RAMP_TIME, 1.7, 2.0, 1),
        (RAMP_TIME, RAMP_TIME, 2.3, 0.5, 1),
        (RAMP_TIME, RAMP_TIME, 1.7, 0.0, 1),
        (RAMP_TIME, RAMP_TIME, 1.7, -0.5, 1),
        (RAMP_TIME, RAMP_TIME, 1.7, 0.5, 0),
        (RAMP_TIME, RAMP_TIME, 1.7, 0.5, 1.5),
        (RAMP_TIME, RAMP_TIME, math.nan, 0.5, 1),
        (RAMP_TIME, RAMP_TIME, 1.7, math.inf, 1),
        ([0.0, 0.5, 0.4, 2.0], [0.0, 1.0, 2.0, 3.0], 1.7, 0.5, 1),
        (RAMP_TIME, RAMP_TIME[:-1], 1.7, 0.5, 1),
        (RAMP_TIME, RAMP_TIME[:3] + [math.nan] + RAMP_TIME[4:], 1.7, 0.5, 1),
        (RAMP_TIME, RAMP_TIME[:3] + [None] + RAMP_TIME[4:], 1.7, 0.5, 1),
        ([0.0], [1.0], 0.0, 0.5, 1),
    ],
)
def test_period_average_bad_input_raises(time, value, end, period, periods):
    with pytest.raises(ValueError):
        period_average(time, value, end, period, periods)


# Settling drift

def test_settling_drift_of_ramp():
    # window [1, 2] averages 1.5, the period before it [0.5, 1] 0.75
    assert settling_drift(RAMP_TIME, RAMP_TIME, end=2.0, period=0.5, periods=2) == pytest.approx(0.75, abs=1e-12)
    falling = [3.0 - t for t in RAMP_TIME]
    assert settling_drift(RAMP_TIME, falling, end=2.0, period=0.5, periods=2) == pytest.approx(-0.75, abs=1e-12)


def test_settling_drift_of_late_step():
    time = [0.0, 1.5, 1.5, 3.0]
    value = [0.0, 0.0, 1.0, 1.0]
    assert settling_drift(time, value, end=3.0, period=1.0) == pytest.approx(0.5, abs=1e-12)
    assert settling_drift(time, value, end=3.0, period=0.5, periods=2) == pytest.approx(0.0, abs=1e-12)


def test_settling_drift_of_settled_pulse_train():
    time, value = pulse_train(4)
    assert settling_drift(time, value, end=4.0, period=1.0, periods=3) == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize(
    "time, value, end, period, periods",
    [
        (RAMP_TIME, RAMP_TIME, 1.2, 0.5, 2),
        (RAMP_TIME, RAMP_TIME, 2.0, 0.5, 0),
        (RAMP_TIME, RAMP_TIME, 2.0, math.nan, 1),
        (RAMP_TIME, RAMP_TIME[:-1], 2.0, 0.5, 1),
        (RAMP_TIME, RAMP_TIME[:3] + [math.nan] + RAMP_TIME[4:], 2.0, 0.5, 1),
        ([], [], 2.0, 0.5, 1),
    ],
)
def test_settling_drift_bad_input_raises(time, value, end, period, periods):
    with pytest.raises(ValueError):
        settling_drift(time, value, end, period, periods)


# Reading wrdata files

TWO_VECTORS = """\
 0.00000000e+00  1.20000000e+00  0.00000000e+00 -1.00000000e-03 
 1.00000000e-07  1.20100000e+00  1.00000000e-07 -2.00000000e-03 
 2.50000000e-07  1.20200000e+00  2.50000000e-07 -3.00000000e-03 
"""

SINGLE_SCALE = """\
 0.00000000e+00  1.20000000e+00 -1.00000000e-03 
 1.00000000e-07  1.20100000e+00 -2.00000000e-03 
 2.50000000e-07  1.20200000e+00 -3.00000000e-03 
"""


def write(folder, text, name="wave.txt"):
    path = folder / name
    path.write_text(text)
    return path


def test_read_wrdata_with_scale_per_vector(tmp_path):
    scale, (first, second) = read_wrdata(write(tmp_path, TWO_VECTORS), 2)
    np.testing.assert_array_equal(scale, [0.0, 1e-7, 2.5e-7])
    np.testing.assert_array_equal(first, [1.200, 1.201, 1.202])
    np.testing.assert_array_equal(second, [-1e-3, -2e-3, -3e-3])


def test_read_wrdata_single_scale(tmp_path):
    scale, (first, second) = read_wrdata(write(tmp_path, SINGLE_SCALE), 2, single_scale=True)
    np.testing.assert_array_equal(scale, [0.0, 1e-7, 2.5e-7])
    np.testing.assert_array_equal(first, [1.200, 1.201, 1.202])
    np.testing.assert_array_equal(second, [-1e-3, -2e-3, -3e-3])


def test_read_wrdata_one_vector(tmp_path):
    scale, (only,) = read_wrdata(write(tmp_path, "0 1.5\n1e-9 1.25\n"), 1)
    np.testing.assert_array_equal(scale, [0.0, 1e-9])
    np.testing.assert_array_equal(only, [1.5, 1.25])


def test_read_wrdata_missing_file_raises(tmp_path):
    with pytest.raises(ValueError, match="does not exist"):
        read_wrdata(tmp_path / "absent.txt", 1)


@pytest.mark.parametrize("text", ["", "\n  \n"])
def test_read_wrdata_empty_file_raises(tmp_path, text):
    with pytest.raises(ValueError, match="no data"):
        read_wrdata(write(tmp_path, text), 1)


@pytest.mark.parametrize(
    "text, columns, single_scale",
    [
        (TWO_VECTORS, 2, True),
        (SINGLE_SCALE, 2, False),
        (TWO_VECTORS, 1, False),
        (TWO_VECTORS.replace(" -3.00000000e-03 \n", "\n"), 2, False),
    ],
)
def test_read_wrdata_wrong_column_count_raises(tmp_path, text, columns, single_scale):
    with pytest.raises(ValueError, match="columns"):
        read_wrdata(write(tmp_path, text), columns, single_scale=single_scale)


@pytest.mark.parametrize(
    "text",
    [
        SINGLE_SCALE.replace("1.20100000e+00", "1.201OOOOOe+00"),
        " time            v(a)            v(b)\n" + SINGLE_SCALE,
        SINGLE_SCALE.replace("1.20100000e+00", "nan"),
    ],
)
def test_read_wrdata_garbled_value_raises(tmp_path, text):
    with pytest.raises(ValueError):
        read_wrdata(write(tmp_path, text), 2, single_scale=True)


def test_read_wrdata_mismatched_scales_raise(tmp_path):
    text = TWO_VECTORS.replace("2.50000000e-07 -3", "2.60000000e-07 -3")
    with pytest.raises(ValueError, match="scale"):
        read_wrdata(write(tmp_path, text), 2)


@pytest.mark.parametrize("columns", [0, -1, 1.0, True])
def test_read_wrdata_bad_vector_count_raises(tmp_path, columns):
    with pytest.raises(ValueError):
        read_wrdata(write(tmp_path, SINGLE_SCALE), columns)


# Relative error

def test_error_pct_known_values():
    assert error_pct(1.01, 1.0) == pytest.approx(1.0, abs=1e-12)
    assert error_pct(0.99, 1.0) == pytest.approx(1.0, abs=1e-12)
    assert error_pct(-1.1, -1.0) == pytest.approx(10.0, abs=1e-12)
    assert error_pct(1.2, 1.2) == 0.0


def test_error_pct_divides_by_final():
    assert error_pct(1.0, 2.0) == pytest.approx(50.0, abs=1e-12)
    assert error_pct(2.0, 1.0) == pytest.approx(100.0, abs=1e-12)


@pytest.mark.parametrize(
    "value, final",
    [(1.0, 0.0), (0.0, -0.0), (math.nan, 1.0), (1.0, math.nan), (math.inf, 1.0), (1.0, -math.inf), (None, 1.0), ("1.0", 1.0)],
)
def test_error_pct_bad_input_raises(value, final):
    with pytest.raises(ValueError):
        error_pct(value, final)


# Fractional best code

GRID = [-20.0 + 5.0 * step for step in range(22)]


def peaked_vref(code, temperature, hottest=73.7, spacing=5.0, curvature=2e-6, ladder=6.8e-3):
    # The peak moves 5 K a code and sits mid-range (32.5 C) at code (73.7 - 32.5) / 5 = 8.24.
    peak = hottest - spacing * code
    return 1.2 - ladder * (code - 8.24) - curvature * (temperature - peak) ** 2


def peaked_table(**options):
    return [[peaked_vref(code, temperature, **options) for temperature in GRID] for code in range(16)]


def test_fractional_best_code_known_answer():
    code, tempco = fractional_best_code(GRID, peaked_table())
    assert code == pytest.approx(8.24, abs=1e-6)

    # At the best code the box spans 2e-6 V/K^2 * (52.5^2 - 2.5^2) K^2 = 5.5 mV.
    table = np.array(peaked_table())
    curve = 0.76 * table[8] + 0.24 * table[9]
    assert np.ptp(curve) == pytest.approx(5.5e-3, rel=1e-9)
    assert tempco == pytest.approx(5.5e-3 / (curve.mean() * 105.0) * 1e6, rel=1e-9)
    assert tempco == pytest.approx(43.72, abs=0.01)


def test_fractional_best_code_is_not_the_nearest_integer_code():
    table = peaked_table()
    code, tempco = fractional_best_code(GRID, table)
    integer_code, integer_tempco = best_code(GRID, np.array(table))

    assert integer_code == 8
    assert abs(code - integer_code) > 0.2
    assert integer_tempco - tempco > 2.0


@pytest.mark.parametrize("hottest, expected", [(73.7, 8.24), (52.1, 3.92), (103.9, 14.28)])
def test_fractional_best_code_mirrors_with_reversed_codes(hottest, expected):
    table = peaked_table(hottest=hottest)
    code, tempco = fractional_best_code(GRID, table)
    mirrored_code, mirrored_tempco = fractional_best_code(GRID, table[::-1])

    assert code == pytest.approx(expected, abs=1e-6)
    assert mirrored_code == pytest.approx(15.0 - expected, abs=1e-6)
    assert mirrored_tempco == pytest.approx(tempco, rel=1e-9)


def test_fractional_best_code_at_an_end():
    code, _ = fractional_best_code(GRID, peaked_table(hottest=20.0))
    assert code == 0.0
    code, _ = fractional_best_code(GRID, peaked_table(hottest=120.0))
    assert code == 15.0


def broken_tables():
    table = peaked_table()
    ragged = [list(row) for row in table]
    ragged[6] = ragged[6][:-1]
    not_finite = [list(row) for row in table]
    not_finite[4][10] = math.nan
    missing = [list(row) for row in table]
    missing[12][3] = None
    text = [list(row) for row in table]
    text[0][0] = "1.2"
    return [
        ("15 codes", GRID, table[:15]),
        ("17 codes", GRID, table + [table[-1]]),
        ("ragged", GRID, ragged),
        ("nan", GRID, not_finite),
        ("none", GRID, missing),
        ("string", GRID, text),
        ("short grid", GRID[:-1], table),
        ("long grid", GRID + [90.0], table),
        ("falling grid", GRID[::-1], table),
        ("nan grid", [math.nan] + GRID[1:], table),
        ("flat table", GRID, table[0]),
    ]


@pytest.mark.parametrize("case, temperatures, table", broken_tables(), ids=[case[0] for case in broken_tables()])
def test_fractional_best_code_bad_input_raises(case, temperatures, table):
    with pytest.raises(ValueError):
        fractional_best_code(temperatures, table)


# VREF at a fractional code

def plane_table():
    return [[1.25 - 6.8e-3 * code + 1e-5 * (temperature - 25.0) for temperature in GRID] for code in range(16)]


def test_vref_at_is_linear_in_code_and_temperature():
    assert vref_at(GRID, plane_table(), 3.25, 26.0) == pytest.approx(1.25 - 6.8e-3 * 3.25 + 1e-5, abs=1e-12)
    assert vref_at(GRID, plane_table(), 3.25) == pytest.approx(1.25 - 6.8e-3 * 3.25, abs=1e-12)


def test_vref_at_table_corners():
    table = plane_table()
    assert vref_at(GRID, table, 0, -20.0) == table[0][0]
    assert vref_at(GRID, table, 15, 85.0) == table[15][-1]
    assert vref_at(GRID, table, 15.0, 25.0) == table[15][9]


def test_vref_at_between_codes_of_a_curved_table():
    # Linear in code, not the curve's own value at 8.24
    expected = 0.76 * peaked_vref(8, 25.0) + 0.24 * peaked_vref(9, 25.0)
    assert vref_at(GRID, peaked_table(), 8.24) == pytest.approx(expected, abs=1e-12)
    assert vref_at(GRID, peaked_table()[::-1], 15 - 8.24) == pytest.approx(expected, abs=1e-12)


@pytest.mark.parametrize(
    "code, temperature",
    [(3.0, -20.5), (3.0, 85.5), (-0.01, 25.0), (15.01, 25.0), (math.nan, 25.0), (3.0, math.nan),
     (None, 25.0), (True, 25.0), ("3", 25.0), (3.0, "25")],
)
def test_vref_at_outside_the_table_raises(code, temperature):
    with pytest.raises(ValueError):
        vref_at(GRID, plane_table(), code, temperature)


@pytest.mark.parametrize("case, temperatures, table", broken_tables(), ids=[case[0] for case in broken_tables()])
def test_vref_at_bad_table_raises(case, temperatures, table):
    with pytest.raises(ValueError):
        vref_at(temperatures, table, 3.0)
