import math

import numpy as np
import pytest

from syltrimref.procedure import ImplausibleReadings, lockin_code

STEP = 12e-6


def line(zero, step=STEP, curvature=0.0):
    return [step * (zero - code) + curvature * (code - zero) ** 2 for code in range(16)]


@pytest.mark.parametrize("zero, code", [(7.3, 7), (7.6, 8), (0.2, 0), (14.8, 15), (3.0, 3), (11.49, 11)])
def test_straight_line_gives_its_zero(zero, code):
    result = lockin_code(line(zero))
    assert result.code == code
    assert result.zero == pytest.approx(zero, abs=1e-9)
    assert result.slope == pytest.approx(-STEP)
    assert not result.outside


def test_window_sits_around_the_zero_and_inside_the_range():
    assert lockin_code(line(7.3)).codes == (4, 5, 6, 7, 8, 9)
    assert lockin_code(line(0.2)).codes == (0, 1, 2, 3, 4, 5)
    assert lockin_code(line(14.8)).codes == (10, 11, 12, 13, 14, 15)
    assert lockin_code(line(7.3), window=4).codes == (5, 6, 7, 8)


def test_the_window_takes_out_the_curvature_of_the_whole_range():
    # d bends by 0.1 uV a code squared; the line through every code lands 0.15 codes off
    bent = line(5.4, curvature=0.1e-6)
    assert bent[5] > 0 > bent[6]
    result = lockin_code(bent)
    assert result.code == 5
    assert abs(result.zero - 5.4) < 0.04
    assert abs(lockin_code(bent, window=16).zero - 5.4) > 0.1


def test_zero_beyond_either_end_is_flagged():
    low = lockin_code(line(-0.8))
    high = lockin_code(line(16.1))
    assert (low.code, low.outside) == (0, True)
    assert (high.code, high.outside) == (15, True)
    assert lockin_code(line(-0.4)).outside is False


def test_a_noisy_sign_change_is_fitted_not_interpolated():
    # codes 6 and 7 swapped by noise: a single crossing would move by a whole code
    d = line(7.2)
    d[7], d[8] = d[8] + 6e-6, d[7] - 6e-6
    assert lockin_code(d).code == 7


def test_noise_moves_the_zero_as_the_fit_predicts():
    rng = np.random.default_rng(7)
    sigma = 1.0e-6
    zeros = [lockin_code(list(np.array(line(7.3)) + rng.normal(0, sigma, 16))).zero for _ in range(400)]
    # six codes: slope error sigma / sqrt(17.5), zero error sigma / STEP / sqrt(6) at the centre
    expected = sigma / STEP * math.sqrt(1 / 6 + (7.3 - 6.5) ** 2 / 17.5)
    assert np.std(zeros) == pytest.approx(expected, rel=0.15)


def test_scale_and_sign():
    # twice the step gives the same zero; a rising d is refused
    assert lockin_code(line(9.3, step=2 * STEP)).zero == pytest.approx(9.3)
    with pytest.raises(ImplausibleReadings, match="falls by -12.00 uV"):
        lockin_code([-value for value in line(7.3)])


@pytest.mark.parametrize("step", [2e-6, 150e-6])
def test_slope_outside_the_bounds_is_refused(step):
    with pytest.raises(ImplausibleReadings, match="a code"):
        lockin_code(line(7.3, step=step))


@pytest.mark.parametrize("bad", [
    [0.0] * 15,
    "0" * 16,
    None,
    line(7.3)[:-1] + [math.nan],
    line(7.3)[:-1] + [math.inf],
    line(7.3)[:-1] + ["1e-6"],
    line(7.3)[:-1] + [True],
])
def test_garbled_readings_are_refused(bad):
    with pytest.raises(ImplausibleReadings):
        lockin_code(bad)


@pytest.mark.parametrize("window", [1, 17, 2.5, True, "6"])
def test_bad_window_is_refused(window):
    with pytest.raises(ValueError):
        lockin_code(line(7.3), window=window)
