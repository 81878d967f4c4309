"""The model's equations, its fit and its parameter files."""

import json
import math
from dataclasses import replace

import numpy as np
import pytest

from syltrimref import model

VT0 = 1.3806503e-23 * 298.15 / 1.602176462e-19
PLAIN = model.Parameters(vg0=1.2, vbe_ref=0.65, xti=3.0, nf=1.0, tnf=0.0, r1=18 * 1430.0, rseg=1430.0,
                         rswitch=150.0, tcswitch=0.0, k_div=20 / 23, rise=15.0)
# VBE1 held at vbe_ref: vg0 equal to it, xti = 1 against the collector current's VT, no resistor tc
FLAT = replace(PLAIN, vg0=0.65, xti=1.0, tc1=0.0, tc2=0.0)
TEMPERATURES = np.arange(-20.0, 86.0, 5.0)
# close to the fit at tt, whose flattest code is 7
FITTED = replace(PLAIN, vg0=0.987, vbe_ref=0.651, xti=3.85, nf=1.027, tnf=1.58e-4, rswitch=161.0,
                 tcswitch=2e-3)


def test_vref_at_the_reference_temperature_by_hand():
    code0 = (0.65 + 2 * (71 / 18) * VT0 * math.log(8)) / (20 / 23)
    assert model.vref(PLAIN, 25.0, 0) == pytest.approx(code0, abs=1e-9)
    shorted = 5 * 1430.0 * 150.0 / (5 * 1430.0 + 150.0)
    code5 = (0.65 + 2 * ((66 * 1430.0 + shorted) / (18 * 1430.0)) * VT0 * math.log(8)) / (20 / 23)
    assert model.vref(PLAIN, 25.0, 5) == pytest.approx(code5, abs=1e-9)


def test_code_0_above_code_15_and_every_step_falls():
    volts = model.vref(PLAIN, TEMPERATURES[None, :], np.arange(16)[:, None])
    assert np.all(volts[0] > volts[15])
    assert np.all(np.diff(volts, axis=0) < 0)
    # one segment of R2 is about 7 mV at VREF
    step = volts[7, 9] - volts[8, 9]
    assert 6e-3 < step < 8e-3


def test_heating_raises_the_ptat_term():
    # with VBE1 flat, heating adds exactly the PTAT term's rise, and cooling nothing
    heated = model.vref(FLAT, 25.0, 3, heated=True) - model.vref(FLAT, 25.0, 3)
    r2 = 68 * 1430.0 + 3 * 1430.0 * 150.0 / (3 * 1430.0 + 150.0)
    expected = 2 * (r2 / (18 * 1430.0)) * (1.3806503e-23 / 1.602176462e-19) * 15.0 * math.log(8) / (20 / 23)
    assert heated == pytest.approx(expected, rel=1e-9)
    assert heated > 0
    assert model.vref(replace(FLAT, rise=0.0), 25.0, 3, heated=True) == model.vref(FLAT, 25.0, 3)


def test_heating_leaves_the_tap_switch_at_ambient():
    # the switch's own tc moves the heated and unheated VREF alike
    warm_switch = replace(FLAT, tcswitch=0.01)
    shift = (model.vref(warm_switch, 25.0, 3, heated=True) - model.vref(warm_switch, 25.0, 3)
             - (model.vref(FLAT, 25.0, 3, heated=True) - model.vref(FLAT, 25.0, 3)))
    assert shift == pytest.approx(0.0, abs=1e-12)


def test_codes_outside_the_range_are_refused():
    for code in (-1, 16, 2.5):
        with pytest.raises(ValueError):
            model.vref(PLAIN, 25.0, code)


def synthetic(parameters, temperatures=TEMPERATURES):
    return model.vref(parameters, np.asarray(temperatures)[None, :], np.arange(16)[:, None])


def test_fit_recovers_known_parameters():
    truth = replace(PLAIN, vg0=1.05, vbe_ref=0.652, xti=3.6, nf=1.025, tnf=1.5e-4, rswitch=160.0,
                    tcswitch=2e-3)
    result = model.fit(TEMPERATURES, synthetic(truth))
    assert result.worst_mv < 1e-4
    for name, value in (("vbe_ref", 0.652), ("nf", 1.025), ("tnf", 1.5e-4), ("rswitch", 160.0),
                        ("tcswitch", 2e-3)):
        assert getattr(result.parameters, name) == pytest.approx(value, rel=2e-3), name


def test_fit_on_some_codes_ignores_the_others():
    volts = synthetic(PLAIN)
    volts[4] += 0.1
    result = model.fit(TEMPERATURES, volts, codes=[code for code in range(16) if code != 4])
    assert result.worst_mv < 1e-4
    assert model.worst_error_mv(result.parameters, TEMPERATURES, volts) == pytest.approx(100.0, rel=1e-3)


@pytest.mark.parametrize("damage", ["nan", "short", "codes"])
def test_fit_refuses_garbled_input(damage):
    volts = synthetic(PLAIN)
    codes = None
    if damage == "nan":
        volts[3, 5] = math.nan
    elif damage == "short":
        volts = volts[:15]
    else:
        codes = [0, 16]
    with pytest.raises(ValueError):
        model.fit(TEMPERATURES, volts, codes=codes)


@pytest.mark.parametrize("sign", [1, -1])
def test_worst_error_takes_the_largest_magnitude(sign):
    volts = synthetic(PLAIN)
    volts[2, 3] += sign * 0.4e-3
    volts[9, 10] -= sign * 0.1e-3
    assert model.worst_error_mv(PLAIN, TEMPERATURES, volts) == pytest.approx(0.4, rel=1e-6)


def test_parameter_file_round_trip_and_refusals(tmp_path):
    text = model.to_json(PLAIN, "tt", "a test")
    assert json.loads(text)["generated"].startswith("by a test")
    assert model.from_json(text) == ("tt", PLAIN)
    record = json.loads(text)
    del record["xti"]
    with pytest.raises(ValueError):
        model.from_json(json.dumps(record))
    with pytest.raises(ValueError):
        model.from_json(text[:-20])
    record = json.loads(text) | {"vg0": "1.2"}
    with pytest.raises(ValueError):
        model.from_json(json.dumps(record))
    with pytest.raises(ValueError):
        model.read_parameters(tmp_path / "absent.json")


def test_systemverilog_include_holds_every_parameter():
    text = model.systemverilog(PLAIN, "tt", "a test")
    assert text.splitlines()[0].startswith("// generated by a test")
    assert "parameter real SYLTRIMREF_VG0 = 1.2;" in text
    assert "parameter real SYLTRIMREF_SEGMENTS = 71;" in text
    assert "parameter real SYLTRIMREF_RISE = 15;" in text
    assert len([line for line in text.splitlines() if line.startswith("parameter real")]) == 15


def test_predicted_code_follows_the_ratio():
    # a larger R2/R1 needs more of R2 shorted, so the code rises; a smaller one lowers it
    centre = model.predict_trim(FITTED)
    higher = model.predict_trim(replace(FITTED, r1=FITTED.r1 / 1.03))
    lower = model.predict_trim(replace(FITTED, r1=FITTED.r1 * 1.03))
    assert centre.code == centre.best_code == 7
    assert lower.code < centre.code < higher.code
    # the trim takes the ratio out again
    assert max(lower.tempco_ppm, centre.tempco_ppm, higher.tempco_ppm) < 10
