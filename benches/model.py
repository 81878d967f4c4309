#!/usr/bin/env python3
"""model bench: the Verilog-A model of VREF fitted to the transistors, then compared on another grid."""

import os
import subprocess
import sys
from dataclasses import replace

import numpy as np

import bench
from bench import BenchError, measure
from syltrimref import model
from syltrimref.procedure import ImplausibleReadings, choose_code

# The fit sweeps run from 22.5 C outward in 10 K steps, so no fitted temperature is one of the
# compared 5 K grid, and -20 and 85 C are reached only by the comparison.
FIT_UP = (22.5, 82.5, 10)
FIT_DOWN = (22.5, -17.5, -10)
FIT_TEMPERATURES = [float(value) for value in np.arange(-17.5, 83.0, 10.0)]
FIT_JUMP_V = 2 * bench.SWEEP_JUMP_V
# a code whose fit sweep leaves the live state is left out of the fit, but no more than four
FIT_CODES_MIN = 12
# the compiled model against the same equations in Python, both on ten digits
MATCH_V = 2e-6
TRIM_TEMPERATURE = 25.0


def fit_deck(head, hints):
    """All codes, heater off, on the fit's temperatures, each sweep from 22.5 C outward."""
    # code changes are solved as the first point of a sweep, as in bench.sweep_deck, because an
    # op there falls back on gmin stepping at fast_hot
    lines = [head, bench.dc_environment(code=7, hints=hints), ".control", bench.OPTRAN, "op"]
    for code in range(6, -1, -1):
        lines += bench.set_code(code) + ["dc temp {0:g} {0:g} 1".format(FIT_UP[0])]
    for code in range(bench.CODES):
        lines += bench.set_code(code)
        lines += ["dc temp {:g} {:g} {:g}".format(*FIT_UP),
                  f"wrdata fit_up_{code}.txt {bench.SWEEP_SAVED}",
                  "dc temp {:g} {:g} {:g}".format(*FIT_DOWN),
                  f"wrdata fit_down_{code}.txt {bench.SWEEP_SAVED}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read_fit(folder):
    """VREF of every code on the fit's temperatures, and the codes whose sweep left the live state."""
    table, faults = {}, {}
    for code in range(bench.CODES):
        up_t, (up_v, up_balance, *up_headroom) = measure.read_wrdata(folder / f"fit_up_{code}.txt", 4)
        down_t, (down_v, down_balance, *down_headroom) = measure.read_wrdata(folder / f"fit_down_{code}.txt", 4)
        temperatures = [float(value) for value in list(down_t[::-1]) + list(up_t[1:])]
        volts = list(down_v[::-1]) + list(up_v[1:])
        if not np.allclose(temperatures, FIT_TEMPERATURES):
            raise BenchError(f"the fit sweep of code {code} ran at {temperatures}")
        worst = max(abs(value) for value in list(up_balance) + list(down_balance))
        least = min(min(values) for values in up_headroom + down_headroom)
        jump = max(abs(after - before) for before, after in zip(volts, volts[1:]))
        if worst > bench.BALANCE_V or least < bench.HEADROOM_V or jump > FIT_JUMP_V:
            faults[code] = (f"inputs {worst * 1e3:.1f} mV apart, cascode headroom {least:.2f} V, "
                            f"jump {jump * 1e3:.1f} mV")
        else:
            table[code] = volts
    return table, faults


def heater_rise(folder, name):
    """Rise of the pair in K from the heater's power at the end of a settling run."""
    point = bench.last_point(folder / f"{name}.raw")
    try:
        current = point["v(vssh)"]
        power_mw = 1e3 * (point["v(xip.xbgr.hc)"] - current) * current
    except KeyError as missing:
        raise BenchError(f"the settling run {name} holds no {missing.args[0]}") from None
    if not 0.5 < power_mw < 3:
        raise BenchError(f"the heater power of {power_mw:.3f} mW is not that of a working heater")
    return bench.THERMAL_RESISTANCE_K_PER_MW * power_mw, power_mw


def compile_model(folder):
    osdi = folder / "syltrimref.osdi"
    done = subprocess.run(["openvaf", str(bench.ROOT / "model/syltrimref.va"), "-o", str(osdi)],
                          capture_output=True, text=True)
    if done.returncode != 0 or not osdi.is_file():
        raise BenchError(f"OpenVAF failed on model/syltrimref.va: {done.stdout[-400:]} {done.stderr[-400:]}")
    return osdi


def model_deck(osdi, parameters):
    """One instance of the compiled model per code, heater off and on, swept over temperature."""
    lines = ["* syltrimref model", f".model vrefmodel syltrimref_vref {model.spice_parameters(parameters)}",
             "VHIGH high 0 1.2", "VLOW low 0 0"]
    for heat in (0, 1):
        for code in range(bench.CODES):
            bits = " ".join("high" if code >> bit & 1 else "low" for bit in (3, 2, 1, 0))
            lines.append(f"N{code}_{heat} out{code}_{heat} 0 {bits} {'high' if heat else 'low'} vrefmodel")
    lines += [".control", f"pre_osdi {osdi}", "dc temp -20 85 5"]
    for heat in (0, 1):
        saved = " ".join(f"v(out{code}_{heat})" for code in range(bench.CODES))
        lines.append(f"wrdata model_{heat}.txt {saved}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read_model(folder, temperatures):
    rows = {}
    for heat in (0, 1):
        scale, vectors = measure.read_wrdata(folder / f"model_{heat}.txt", bench.CODES)
        if not np.allclose(scale, temperatures):
            raise BenchError(f"the model ran at {list(scale)}, expected {temperatures}")
        rows[heat] = np.array(vectors)
    return rows[0], rows[1]


def trimmed(temperatures, off, on):
    """The procedure's code from the model's 25 C readings, its VREF there and its tempco."""
    index = temperatures.index(TRIM_TEMPERATURE)
    try:
        result = choose_code(list(off[:, index]), list(on[:, index]))
    except ImplausibleReadings as error:
        raise BenchError(f"the procedure refused the model's readings: {error}") from None
    best, best_tempco = measure.best_code(temperatures, off)
    tempco = measure.box_tempco_ppm(temperatures, off[result.code])
    return result.code, best, float(off[result.code, index]), tempco, best_tempco


def main():
    header, netlist, folder = bench.signoff_files()
    osdi = compile_model(folder)
    head = bench.deck_head("model", header, netlist)

    # transistors: the fit grid and the compared grid, heater off
    hints = bench.live_hints(head, folder)
    bench.run_all({"sweep": bench.sweep_deck(head, hints), "fit": fit_deck(head, hints)}, folder)
    fit_rows, fit_faults = read_fit(folder)
    if len(fit_rows) < FIT_CODES_MIN:
        raise BenchError(f"only {len(fit_rows)} codes kept the live state in the fit sweep: {fit_faults}")
    for code, fault in sorted(fit_faults.items()):
        print(f"# code {code} left out of the fit, its sweep left the live state ({fault})", file=sys.stderr)
    temperatures, table = bench.temperature_table(head, hints, folder)
    table = np.array(table)

    # transistors at 25 C with the heater on and the pair and R1/R2 heated by its rise
    bench.live_hints(head, folder, heat=1, start=hints)
    rise, power_mw = heater_rise(folder, "settle_7_1")
    hints_on = folder / "settle_7_1.inc"
    logs = bench.run_all({"heated": bench.trim_deck(head, 1, "on", hints_on, rise)}, folder)
    values = bench.readings(logs["heated"], "trim_")
    bench.balanced(values)
    heated = np.array(bench.series(values, "on_v"))

    # fit on the fit grid; the codes it could not use still get a start from the others
    codes = sorted(fit_rows)
    volts = np.array([fit_rows.get(code, fit_rows[codes[0]]) for code in range(bench.CODES)])
    try:
        result = model.fit(FIT_TEMPERATURES, volts, codes=codes)
    except ValueError as error:
        raise BenchError(f"the fit failed: {error}") from None
    parameters = replace(result.parameters, rise=rise)
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    (folder / "params.json").write_text(model.to_json(parameters, corner, "benches/model.py"))

    # the compiled model on the compared grid
    bench.run(model_deck(osdi, parameters), folder, "model")
    off, on = read_model(folder, temperatures)
    index = temperatures.index(TRIM_TEMPERATURE)
    codes_all = np.arange(bench.CODES)
    python_off = model.vref(parameters, np.array(temperatures)[None, :], codes_all[:, None])
    python_on = model.vref(parameters, TRIM_TEMPERATURE, codes_all, heated=True)
    mismatch = max(np.max(np.abs(off - python_off)), np.max(np.abs(on[:, index] - python_on)))
    if mismatch > MATCH_V:
        raise BenchError(f"the compiled model and model.py differ by {mismatch * 1e6:.2f} uV")

    code, best, trim_vref, tempco, best_tempco = trimmed(temperatures, off, on)
    print(f"# fitted: {len(codes)} codes ({', '.join(map(str, codes))}) at {len(FIT_TEMPERATURES)} "
          f"temperatures, {FIT_TEMPERATURES[0]:g} to {FIT_TEMPERATURES[-1]:g} C in 10 K steps, heater off "
          f"({result.points} points)")
    print(f"# compared only: {bench.CODES} codes at {len(temperatures)} temperatures, "
          f"{temperatures[0]:g} to {temperatures[-1]:g} C in 5 K steps, heater off, "
          f"and {bench.CODES} codes at {TRIM_TEMPERATURE:g} C heated by {rise:.3f} K")
    print("# parameters: " + model.spice_parameters(parameters))
    bench.print_figures({
        "err_mv": 1e3 * float(np.max(np.abs(off - table))),
        "fit_err_mv": result.worst_mv,
        "heated_err_mv": 1e3 * float(np.max(np.abs(on[:, index] - heated))),
        "match_uv": 1e6 * mismatch,
        "heater_mw": power_mw,
        "rise_k": rise,
        "trim_code": code,
        "trim_vref_v": trim_vref,
        "tempco_ppm": tempco,
        "best_code": best,
        "tempco_best_ppm": best_tempco,
        **{name: getattr(parameters, name) for name in model.FITTED},
    })


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError) as error:
        sys.exit(f"model: {error}")
