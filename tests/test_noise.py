import math

import numpy as np
import pytest

from syltrimref.noise import band_rms, difference_rms, read_spectrum, reading_rms, spot

FREQUENCY = np.geomspace(1e-3, 1e5, 300)
DENSITY = 50e-9
K = 1e-12
WHITE = np.full(FREQUENCY.size, DENSITY)
FLICKER = np.sqrt(K / FREQUENCY)


def flicker_difference(ratio: float) -> float:
    # Variance of the difference for S = K / f over all frequencies, ratio = spacing / tau
    variance = (ratio + 1) ** 2 * math.log(ratio + 1) - 2 * ratio**2 * math.log(ratio)
    if ratio != 1:
        variance += (ratio - 1) ** 2 * math.log(ratio - 1)
    return math.sqrt(K * variance)


# Band rms

def test_band_rms_white():
    assert band_rms(FREQUENCY, WHITE, 10.0, 1e4) == pytest.approx(DENSITY * math.sqrt(1e4 - 10.0), rel=1e-9, abs=0)


def test_band_rms_flicker():
    assert band_rms(FREQUENCY, FLICKER, 0.1, 1e3) ** 2 == pytest.approx(K * math.log(1e4), rel=1e-9, abs=0)


@pytest.mark.parametrize("low, high", [(1e-4, 1.0), (1.0, 2e5), (10.0, 10.0), (100.0, 10.0)])
def test_band_rms_refuses_band(low, high):
    with pytest.raises(ValueError):
        band_rms(FREQUENCY, WHITE, low, high)


# Difference of two readings

@pytest.mark.parametrize("tau", [0.01, 0.03])
@pytest.mark.parametrize("ratio", [1.0, 1.01, 2.0, 7.3, 300.0])
def test_difference_white_is_independent_of_spacing(tau, ratio):
    expected = DENSITY / math.sqrt(tau)
    assert difference_rms(FREQUENCY, WHITE, tau, ratio * tau) == pytest.approx(expected, rel=1e-3, abs=0)


@pytest.mark.parametrize("tau", [0.01, 0.03])
@pytest.mark.parametrize("ratio", [1.0, 1.5, 4.0, 300.0])
def test_difference_flicker_known_value(tau, ratio):
    expected = flicker_difference(ratio)
    assert difference_rms(FREQUENCY, FLICKER, tau, ratio * tau) == pytest.approx(expected, rel=1e-3, abs=0)


def test_difference_flicker_grows_slowly_with_spacing():
    values = [difference_rms(FREQUENCY, FLICKER, 0.02, spacing) for spacing in (0.02, 0.2, 2.0)]
    assert values[0] < values[1] < values[2]
    assert values[2] / values[1] < values[1] / values[0] < 2
    assert difference_rms(FREQUENCY, FLICKER, 0.01, 0.1) == pytest.approx(values[1], rel=1e-4, abs=0)


def test_difference_flicker_spacing_halved():
    full = difference_rms(FREQUENCY, FLICKER, 0.01, 0.04)
    half = difference_rms(FREQUENCY, FLICKER, 0.01, 0.02)
    assert full / half == pytest.approx(flicker_difference(4.0) / flicker_difference(2.0), rel=1e-4, abs=0)
    assert full / half == pytest.approx(1.152, abs=1e-3)


def test_difference_refuses_bad_arguments():
    with pytest.raises(ValueError, match="overlap"):
        difference_rms(FREQUENCY, WHITE, 0.02, 0.01)
    with pytest.raises(ValueError, match="low enough"):
        difference_rms(FREQUENCY, WHITE, 0.01, 200.0)
    with pytest.raises(ValueError, match="1 / \\(10 spacing\\)"):
        difference_rms(FREQUENCY, WHITE, 0.01, 1.0, low=0.2)
    with pytest.raises(ValueError, match="high enough"):
        difference_rms(FREQUENCY[:200], WHITE[:200], 0.01, 1.0)
    for tau, spacing in [(0.0, 1.0), (-0.01, 1.0), (math.nan, 1.0), (0.01, math.inf)]:
        with pytest.raises(ValueError):
            difference_rms(FREQUENCY, WHITE, tau, spacing)


# One reading

def test_reading_white():
    expected = DENSITY / math.sqrt(2 * 0.02)
    assert reading_rms(FREQUENCY, WHITE, 0.02, 1e-3) == pytest.approx(expected, rel=1e-3, abs=0)


def test_reading_flicker():
    tau, low = 0.02, 1e-2
    variance = K * (math.log(1 / (2 * math.pi * low * tau)) + 1.5 - np.euler_gamma)
    assert reading_rms(FREQUENCY, FLICKER, tau, low) ** 2 == pytest.approx(variance, rel=1e-3, abs=0)


def test_reading_rising_spectrum_exactly():
    # S rising as f^3 leaves S / f^2 linear in f, which the integration above 1 / (4 tau) takes exactly.
    tau, low, top = 0.02, 1.0, 1012.5
    frequency = np.geomspace(low, top, 30)
    omega = 2 * math.pi * tau

    def primitive(f):
        return f * f / 4 - (math.cos(omega * f) / omega**2 + f * math.sin(omega * f) / omega) / 2

    variance = 1e-18 / (math.pi * tau) ** 2 * (primitive(top) - primitive(low))
    assert reading_rms(frequency, 1e-9 * frequency**1.5, tau, low) ** 2 == pytest.approx(variance, rel=1e-8, abs=0)


def test_reading_refuses_low_outside_spectrum():
    with pytest.raises(ValueError):
        reading_rms(FREQUENCY, WHITE, 0.02, 1e-4)


# Spot density

def test_spot_between_points():
    frequency = np.geomspace(1.0, 1e5, 12)
    density = 3e-7 / np.sqrt(frequency)
    assert spot(frequency, density, 1234.5) == pytest.approx(3e-7 / math.sqrt(1234.5), rel=1e-12, abs=0)
    assert spot(frequency, density, 1.0) == pytest.approx(3e-7, rel=1e-12, abs=0)


@pytest.mark.parametrize("at", [5e-4, 2e5, math.nan])
def test_spot_refuses_frequency_outside(at):
    with pytest.raises(ValueError):
        spot(FREQUENCY, FLICKER, at)


# Reading the spectrum

def write_spectrum(path, frequency, density):
    path.write_text("".join(f" {f:.15e}\t {d:.15e}\t\n" for f, d in zip(frequency, density)))
    return path


def test_read_spectrum(tmp_path):
    frequency = np.geomspace(1e-3, 1e5, 81)
    path = write_spectrum(tmp_path / "onoise.txt", frequency, 1e-7 / np.sqrt(frequency))
    read_frequency, density = read_spectrum(path)
    np.testing.assert_allclose(read_frequency, frequency, rtol=1e-14)
    np.testing.assert_allclose(density, 1e-7 / np.sqrt(frequency), rtol=1e-14)


@pytest.mark.parametrize(
    "fault, message",
    [
        ("missing", "does not exist"),
        ("empty", "no data"),
        ("garbled", "not a number"),
        ("three columns", "columns"),
        ("not finite", "not finite"),
        ("negative", "positive"),
        ("repeated frequency", "increasing"),
        ("short", "at least 10"),
    ],
)
def test_read_spectrum_refuses(tmp_path, fault, message):
    frequency = list(np.geomspace(1.0, 1e4, 20))
    density = [1e-8] * 20
    if fault == "short":
        frequency, density = frequency[:9], density[:9]
    elif fault == "negative":
        density[5] = -1e-8
    elif fault == "not finite":
        density[5] = math.inf
    elif fault == "repeated frequency":
        frequency[6] = frequency[5]
    path = write_spectrum(tmp_path / "onoise.txt", frequency, density)

    if fault == "missing":
        path = tmp_path / "absent.txt"
    elif fault == "empty":
        path.write_text("")
    elif fault == "garbled":
        path.write_text(path.read_text().replace("e+00", "e+0x", 1))
    elif fault == "three columns":
        path.write_text(path.read_text() + " 2e4 1e-8 1e-8\n")

    with pytest.raises(ValueError, match=message):
        read_spectrum(path)
