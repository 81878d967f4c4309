"""Thermal and flicker noise of one rppd unit in ngspice, against the model card."""

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

PDK_ROOT = Path(os.environ.get("PDK_ROOT", ""))
KIT = PDK_ROOT / "ihp-sg13g2"
MODELS = KIT / "libs.tech/ngspice/models"
R3_CMC = KIT / "libs.tech/ngspice/osdi/r3_cmc.osdi"
NGSPICE = shutil.which("ngspice") or "ngspice"

BOLTZMANN = 1.380649e-23
# the model card's nominal temperature, so neither the sheet resistance nor kfn moves with it
TEMPERATURE_C = 27.0
WIDTH = 1e-6
LENGTH = 96e-6
CURRENTS = (0.0, 3e-6, 10e-6)
FREQUENCIES = np.array([10.0**k for k in range(0, 6)])
# The closed form below takes the card's own values and leaves out only the body's bias
# dependence (dfinf = 1e-4 at a quarter volt) and the model's older Boltzmann constant, each
# under 1e-4 of the result, so 0.5 % leaves room while a wrong current law misses by far more.
TOLERANCE = 5e-3


def card_value(text, name):
    match = re.search(rf"^\s*(?:\+|\.param)?\s*{name}\s*=\s*([-+0-9.eE]+)\s*(?:;.*)?$", text, re.MULTILINE)
    assert match, f"{name} not found in the kit's rppd model"
    return float(match.group(1))


def card():
    """The rppd subcircuit's and res_rppd card's values that set its noise, at the typical corner."""
    text = (MODELS / "resistors_mod.lib").read_text()
    start = text.index(".subckt rppd")
    rppd = text[start:text.index(".ends rppd", start)]
    widening = re.search(r"^\+?\s*weff\s*=\s*w\s*\+\s*([0-9.eE+-]+)\s*$", rppd, re.MULTILINE)
    assert widening, "the rppd subcircuit's weff is not w plus a constant"

    corners = (MODELS / "cornerRES.lib").read_text()
    typical = corners[corners.index(".LIB res_typ\n"):]
    typical = typical[:typical.index(".ENDL")]
    values = {name: card_value(rppd, name) for name in ("rzspec", "xw", "kfn", "afn", "bfn")}
    return values | {"widening": float(widening.group(1)), "rsh": card_value(typical, "rsh_rppd")}


def closed_form(values):
    """The unit's resistance, its thermal density squared (V^2/Hz), and its flicker density
    squared as a function of current and frequency.

    The subcircuit hands the model W = w plus its widening and L = l; the card's xw widens the
    body once more, and each end adds rzspec / w. The flicker current kfn (I/W)^afn W/L / f^bfn
    takes the subcircuit's W and L in um (sw_fngeo = 0) and flows through the body alone,
    because the ideal source is an open."""
    instance_um = (WIDTH + values["widening"]) * 1e6
    length_um = LENGTH * 1e6
    body = values["rsh"] * length_um / (instance_um + values["xw"])
    ends = 2 * values["rzspec"] / WIDTH
    thermal = 4 * BOLTZMANN * (TEMPERATURE_C + 273.15) * (body + ends)

    def flicker(current, frequency):
        density = values["kfn"] * (current / instance_um) ** values["afn"] * instance_um / length_um
        return density / frequency ** values["bfn"] * body**2

    return body + ends, thermal, flicker


def write_deck(folder):
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {R3_CMC}\n")
    control = []
    for index, current in enumerate(CURRENTS):
        control += [f"alter iunit dc={current:g}", "op", "print v(p)",
                    f"noise v(p) iunit dec 1 {FREQUENCIES[0]:g} {FREQUENCIES[-1]:g}",
                    # the integrated-noise plot is current after each analysis
                    "setplot previous", f"wrdata spectrum_{index}.txt onoise_spectrum"]
    deck = "\n".join([
        "rppd unit noise",
        f".lib {MODELS}/cornerRES.lib res_typ",
        f".temp {TEMPERATURE_C:g}",
        "iunit 0 p dc 0 ac 1",
        f"xunit p 0 0 rppd w={WIDTH:g} l={LENGTH:g}",
        ".control", *control, ".endc", ".end", ""])
    (folder / "rppd.sp").write_text(deck)


@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    assert shutil.which(NGSPICE), "ngspice not found"
    for path in (MODELS / "resistors_mod.lib", MODELS / "cornerRES.lib", R3_CMC):
        assert path.is_file(), f"IHP SG13G2 kit file {path} not found under PDK_ROOT ({PDK_ROOT})"

    folder = tmp_path_factory.mktemp("rppd")
    write_deck(folder)
    run = subprocess.run([NGSPICE, "-b", "rppd.sp"], cwd=folder, capture_output=True, text=True)
    log = run.stdout + run.stderr
    (folder / "ngspice.log").write_text(log)
    assert run.returncode == 0, log[-3000:]
    for marker in ("Error", "error:", "doAnalyses", "aborted"):
        assert marker not in log, log[-3000:]

    volts = [float(value) for value in re.findall(r"^v\(p\) = (\S+)$", log, re.MULTILINE)]
    assert len(volts) == len(CURRENTS), log[-3000:]
    spectra = []
    for index in range(len(CURRENTS)):
        table = np.loadtxt(folder / f"spectrum_{index}.txt", ndmin=2)
        assert table.shape == (len(FREQUENCIES), 2), f"spectrum {index}: {table.shape}"
        np.testing.assert_allclose(table[:, 0], FREQUENCIES, rtol=1e-6)
        spectra.append(table[:, 1] ** 2)
    return volts, spectra


def test_resistance_matches_card(simulated):
    volts, _ = simulated
    resistance, _, _ = closed_form(card())
    for current, volt in zip(CURRENTS[1:], volts[1:]):
        assert volt / current == pytest.approx(resistance, rel=2e-3)


def test_thermal_alone_without_current(simulated):
    _, spectra = simulated
    _, thermal, _ = closed_form(card())
    quiet = spectra[0]
    assert quiet.max() / quiet.min() == pytest.approx(1.0, abs=1e-4), "not flat at zero current"
    assert math.sqrt(quiet.mean()) == pytest.approx(math.sqrt(thermal), rel=TOLERANCE)


@pytest.mark.parametrize("index", [1, 2])
def test_flicker_with_current(simulated, index):
    _, spectra = simulated
    _, thermal, flicker = closed_form(card())
    assert flicker(CURRENTS[index], 1.0) > 20 * thermal, "flicker does not dominate at 1 Hz"
    expected = thermal + flicker(CURRENTS[index], FREQUENCIES)
    np.testing.assert_allclose(np.sqrt(spectra[index]), np.sqrt(expected), rtol=TOLERANCE)


def test_flicker_grows_with_current(simulated):
    _, spectra = simulated
    values = card()
    low, high = (spectra[index][0] - spectra[0][0] for index in (1, 2))
    ratio = CURRENTS[2] / CURRENTS[1]
    assert high / low == pytest.approx(ratio ** values["afn"], rel=TOLERANCE)
