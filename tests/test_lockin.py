import math

import numpy as np
import pytest

from syltrimref import lockin

PERIOD = 1e-3
HALF = PERIOD / 2
BLANKING = 50e-6
READ = HALF - BLANKING


# Reading response

def segments(pairs, period=PERIOD, blanking=BLANKING):
    """(start, stop, weight) of every read stretch of one code, near first, phase turned over
    after `pairs` periods."""
    weight = 1 / (2 * pairs * (period / 2 - blanking))
    stretches = []
    for index in range(2 * pairs):
        near_first = 1 if index < pairs else -1
        start = index * period
        stretches.append((start + blanking, start + period / 2, near_first * weight))
        stretches.append((start + period / 2 + blanking, start + period, -near_first * weight))
    return stretches


def brute_response(f, pairs, period=PERIOD, blanking=BLANKING):
    # the Fourier transform of the weighting, summed stretch by stretch
    total = 0j
    for start, stop, weight in segments(pairs, period, blanking):
        total += weight * (np.exp(-2j * np.pi * f * start) - np.exp(-2j * np.pi * f * stop)) / (2j * np.pi * f)
    return abs(total) ** 2


@pytest.mark.parametrize("blanking", [0.0, BLANKING])
@pytest.mark.parametrize("f", [0.37, 13.0, 499.5, 998.0, 1000.4, 1003.1, 2000.7, 3001.2, 7777.0])
def test_response_matches_the_weighting_stretch_by_stretch(f, blanking):
    expected = brute_response(f, 3, blanking=blanking)
    assert lockin.reading_response(f, 1 / PERIOD, blanking, 3) == pytest.approx(expected, rel=1e-9, abs=1e-18)


def test_constant_and_drift_read_nothing():
    assert lockin.reading_response(0.0) == 0.0
    low = lockin.reading_response(np.array([1e-3, 2e-3]))
    assert low[1] / low[0] == pytest.approx(16, rel=1e-4)


def test_odd_harmonics_read_zero_and_their_neighbours_read_most():
    # exactly at f_h a whole number of periods before and after the turnover cancels
    assert lockin.reading_response(np.array([1000.0, 3000.0])) == pytest.approx([0.0, 0.0], abs=1e-12)
    near = lockin.reading_response(1000.0 + 1.48)
    assert near > 100 * lockin.reading_response(1000.0 + 300.0)


WHITE = 50e-9


def white(top=1e6):
    frequency = np.geomspace(1e-3, top, 200)
    return frequency, np.full(frequency.size, WHITE)


@pytest.mark.parametrize("blanking", [0.0, BLANKING, 200e-6])
def test_white_noise_reads_its_density_over_the_time_read(blanking):
    # each code reads 2 P halves of (T/2 - t_b) near and as many dump
    pairs = 10
    covariance = lockin.reading_covariance(*white(), 3, 1 / PERIOD, blanking, pairs)
    expected = WHITE**2 / (2 * pairs * (HALF - blanking))
    assert covariance[0] == pytest.approx(expected, rel=2e-3)
    assert abs(covariance[1]) < 2e-3 * covariance[0]
    assert abs(covariance[2]) < 2e-3 * covariance[0]


def test_blanking_raises_white_noise_by_the_time_it_leaves_out():
    plain = lockin.reading_covariance(*white(), 1, 1 / PERIOD, 0.0, 10)[0]
    blanked = lockin.reading_covariance(*white(), 1, 1 / PERIOD, BLANKING, 10)[0]
    assert blanked / plain == pytest.approx(HALF / READ, rel=2e-3)


def test_default_reading_of_white_noise_at_a_half_second_a_code():
    frequency, density = white(1e5)
    rms = math.sqrt(lockin.reading_covariance(frequency, density, 1)[0])
    # 500 near halves of 450 us; the tail above 100 kHz holds about 0.2 % of the power
    assert rms == pytest.approx(WHITE / math.sqrt(500 * READ), rel=3e-3)


def test_flicker_reads_at_the_steering_harmonics_not_at_low_frequency():
    # S = K / f near the odd harmonics gives (K / f_h) (1 / N L) (7 zeta(3) / pi^2) without
    # blanking; what leaks from low frequencies adds about a percent
    frequency = np.geomspace(1e-3, 1e6, 400)
    constant = 1e-12
    variance = lockin.reading_covariance(frequency, np.sqrt(constant / frequency), 1, 1 / PERIOD, 0.0, 10)[0]
    zeta3 = 1.2020569031595942
    expected = constant * 1e-3 / (20 * HALF) * 7 * zeta3 / math.pi**2
    assert variance == pytest.approx(expected, rel=0.05)


# Line fit's zero

def zero(values, codes):
    slope, intercept = np.polyfit(codes, values, 1)
    return -intercept / slope


def test_zero_rms_independent_readings_closed_form():
    codes = list(range(4, 10))
    sigma, step = 1e-6, -12e-6
    expected = sigma / abs(step) * math.sqrt(1 / 6 + (7.3 - 6.5) ** 2 / 17.5)
    covariance = np.array([sigma**2, 0, 0, 0, 0, 0])
    assert lockin.zero_rms(covariance, codes, 7.3, step) == pytest.approx(expected, rel=1e-12)


def test_zero_rms_correlated_readings_against_monte_carlo():
    codes = np.arange(4, 10)
    sigma, step, rho = 1e-6, -12e-6, 0.6
    covariance = sigma**2 * rho ** np.arange(6)
    matrix = covariance[np.abs(np.subtract.outer(np.arange(6), np.arange(6)))]
    rng = np.random.default_rng(11)
    line = step * (codes - 7.3)
    zeros = [zero(line + noise, codes) for noise in rng.multivariate_normal(np.zeros(6), matrix, 4000)]
    assert lockin.zero_rms(covariance, codes, 7.3, step) == pytest.approx(np.std(zeros), rel=0.05)
    # positive correlation moves the line's mean together, so the zero moves more
    assert lockin.zero_rms(covariance, codes, 7.3, step) > lockin.zero_rms(covariance * [1, 0, 0, 0, 0, 0], codes, 7.3, step)


# Thermal part

def quadratic(temperature):
    return 1.2 + 37e-6 * (temperature - 25) - 0.4e-6 * (temperature - 25) ** 2


@pytest.mark.parametrize("rise", [0.3, 0.65, 1.2])
def test_slope_at_half_the_rise_gives_the_difference_of_the_two_temperatures(rise):
    temperature = np.arange(22.0, 28.51, 0.5)
    slope, residual = lockin.local_slope(temperature, quadratic(temperature), 25 + rise / 2)
    assert slope * rise == pytest.approx(quadratic(25 + rise) - quadratic(25), rel=1e-9)
    assert residual < 1e-12
    # the slope at 25 C itself misses by the curvature
    assert lockin.local_slope(temperature, quadratic(temperature), 25.0)[0] == pytest.approx(37e-6)


def test_slope_residual_shows_a_jump():
    temperature = np.arange(22.0, 28.51, 0.5)
    volts = quadratic(temperature)
    volts[7:] += 30e-6
    assert lockin.local_slope(temperature, volts, 25.3)[1] > 5e-6


def test_ratio_sensitivity_from_the_level_ladder():
    ratios = {code: (71 - code) / 18 for code in range(1, 16)}
    levels = {code: 0.7 + 0.52 * math.log(ratio) for code, ratio in ratios.items()}
    assert lockin.ratio_sensitivity(levels, ratios) == pytest.approx(0.52, rel=1e-9)


def test_imbalance_sensitivity_takes_back_the_pair_mean():
    # Q1 0.5 K warmer: 17 uV/mK of imbalance and 4/36 of 0.5 K on the pair's 100 uV/K slope
    shift = -17e-3 * 0.5 + 100e-6 * (4 / 36) * 0.5
    assert lockin.imbalance_sensitivity(shift, 0.5, 4 / 36, 100e-6) == pytest.approx(-17e-3, rel=1e-12)
    assert lockin.imbalance_sensitivity(-shift, -0.5, 4 / 36, 100e-6) == pytest.approx(-17e-3, rel=1e-3)


def test_thermal_difference_adds_its_parts():
    slopes = [24.3e-6 * (7.4 - code) for code in range(16)]
    imbalance = [-17e-3] * 16
    ratio = [0.5] * 16
    resistor = [0.01] * 16
    result = lockin.thermal_difference(slopes, 0.6, imbalance, 2e-6, ratio, resistor)
    assert result.pair[0] == pytest.approx(24.3e-6 * 7.4 * 0.6)
    assert result.imbalance[5] == pytest.approx(-34e-9)
    assert result.resistor[9] == pytest.approx(0.5 * 170e-6 * 0.01)
    assert result.total[3] == pytest.approx(result.pair[3] + result.imbalance[3] + result.resistor[3])
    assert result.step == pytest.approx(24.3e-6 * 0.6)


# Electrical part

EDGE, END, LOAD = 25e-6, 115e-6, 1e-6


def window(before, after, kick, tau, ripple=10e-3):
    time = np.arange(0, 120e-6 + 1e-12, 2e-9)
    phase = (time / LOAD) % 1
    volts = np.where(time <= EDGE, before, after + kick * np.exp(-(time - EDGE) / tau))
    return time, volts + ripple * (phase - 0.5)


def expected_window(before, after, kick, tau):
    def mean_kick(start, stop):
        return kick * tau * (math.exp(-(start - EDGE) / tau) - math.exp(-(stop - EDGE) / tau)) / (stop - start)

    final = after + mean_kick(END - 10e-6, END)
    start = EDGE + BLANKING
    area = mean_kick(start, END) * (END - start) - (final - after) * (END - start)
    return final - before, area


@pytest.mark.parametrize("before, after, kick", [(1.2, 1.2000012, 50e-3), (1.2000012, 1.2, -30e-3)])
def test_window_gives_settled_step_and_kick_area(before, after, kick):
    time, volts = window(before, after, kick, 15e-6)
    result = lockin.edge_window(time, volts, EDGE, END, LOAD, 10)
    settled, area = expected_window(before, after, kick, 15e-6)
    assert result.settled == pytest.approx(settled, abs=2e-9)
    assert result.kick_vs == pytest.approx(area, rel=1e-3)
    assert abs(result.start_drift) < 1e-9


def test_in_phase_term_from_both_edges():
    near, dump, tau = 1.2000010, 1.2000004, 15e-6
    into_near = lockin.edge_window(*window(dump, near, 50e-3, tau), EDGE, END, LOAD, 10)
    into_dump = lockin.edge_window(*window(near, dump, -20e-3, tau), EDGE, END, LOAD, 10)
    settled_near, area_near = expected_window(dump, near, 50e-3, tau)
    settled_dump, area_dump = expected_window(near, dump, -20e-3, tau)
    expected = (settled_near - settled_dump) / 2 + (area_near - area_dump) / READ
    result = lockin.in_phase(into_near, into_dump)
    assert result == pytest.approx(expected, rel=1e-3)
    assert result > near - dump + 50e-6
    # swapped edges read the other sign
    assert lockin.in_phase(into_dump, into_near) == pytest.approx(-result)


def test_a_kick_common_to_both_edges_cancels_and_opposite_kicks_add():
    same = lockin.EdgeWindow(settled=0.0, kick_vs=1e-9, start_drift=0.0, end_drift=0.0)
    other = lockin.EdgeWindow(settled=0.0, kick_vs=-1e-9, start_drift=0.0, end_drift=0.0)
    assert lockin.in_phase(same, same) == 0.0
    # 1 mV for 1 us on each edge with opposite signs reads about 4 uV at 1 kHz without blanking
    assert lockin.in_phase(same, other, 1000.0, 0.0) == pytest.approx(4e-6)
    assert lockin.in_phase(same, other) == pytest.approx(4e-6 * HALF / READ)


def test_settled_steps_average_with_their_signs():
    into_near = lockin.EdgeWindow(settled=2e-6, kick_vs=0.0, start_drift=0.0, end_drift=0.0)
    into_dump = lockin.EdgeWindow(settled=-1e-6, kick_vs=0.0, start_drift=0.0, end_drift=0.0)
    assert lockin.in_phase(into_near, into_dump) == pytest.approx(1.5e-6)


def test_window_must_hold_whole_load_periods_after_blanking():
    time, volts = window(1.2, 1.2, 0.0, 1e-6)
    with pytest.raises(ValueError, match="whole number"):
        lockin.edge_window(time, volts, EDGE, END - 0.5e-6, LOAD, 10)
    with pytest.raises(ValueError, match="not covered"):
        lockin.edge_window(time, volts, EDGE, 125e-6, LOAD, 10)


def test_by_code_interpolates_between_the_codes_read():
    values = lockin.by_code({0: 1e-6, 7: -1e-6, 15: 3e-6})
    assert values[0] == 1e-6 and values[7] == -1e-6 and values[15] == 3e-6
    assert values[3] == pytest.approx(1e-6 - 3 * 2e-6 / 7)
    assert values[11] == pytest.approx(-1e-6 + 4 * 4e-6 / 8)


# Refusals

@pytest.mark.parametrize("call", [
    lambda: lockin.by_code({0: 1e-6, 7: 0.0}),
    lambda: lockin.by_code({0: 1e-6, 15: math.nan}),
    lambda: lockin.reading_response(100.0, 1000.0, 0.5e-3),
    lambda: lockin.reading_response(100.0, 1000.0, 50e-6, 2.5),
    lambda: lockin.reading_covariance(*white(), 0),
    lambda: lockin.reading_covariance(white()[0], np.append(white()[1][:-1], math.nan), 2),
    lambda: lockin.reading_covariance(white()[0][:-1], white()[1], 2),
    lambda: lockin.zero_rms([1e-12] * 3, [4, 5, 6, 7], 5.5, -1e-5),
    lambda: lockin.zero_rms([1e-12] * 6, [4, 5, 7, 8, 9, 10], 5.5, -1e-5),
    lambda: lockin.zero_rms([1e-12] * 6, range(4, 10), 5.5, 0.0),
    lambda: lockin.local_slope([25, 24, 26, 27, 28], [1.2] * 5, 25.5),
    lambda: lockin.local_slope(np.arange(22.0, 28.0), [1.2] * 6, 30.0),
    lambda: lockin.local_slope(np.arange(22.0, 28.0), [1.2] * 5 + ["x"], 25.0),
    lambda: lockin.ratio_sensitivity({1: 1.2, 2: 1.19}, {1: 3.9, 2: 3.8}),
    lambda: lockin.ratio_sensitivity({1: 1.2, 2: 1.19, 3: 1.18}, {1: 3.9, 2: 3.8, 4: 3.7}),
    lambda: lockin.imbalance_sensitivity(8e-3, 0.0, 4 / 36, 1e-4),
    lambda: lockin.imbalance_sensitivity(8e-3, 0.5, 1.5, 1e-4),
    lambda: lockin.thermal_difference([1e-6] * 15, 0.6, [0.0] * 16, 0.0, [0.5] * 16, [0.0] * 16),
    lambda: lockin.thermal_difference([1e-6] * 16, None, [0.0] * 16, 0.0, [0.5] * 16, [0.0] * 16),
])
def test_missing_or_garbled_input_is_refused(call):
    with pytest.raises(ValueError):
        call()
