#!/usr/bin/env python3
"""tempco bench: trim at 25 C with static heating, then every code from -20 to 85 C.

Beside the heating procedure it judges the level trim (the code nearest the generated target),
and it prints the conduction estimate of the heating that the tester would see on silicon."""

import json
import os
import statistics
import sys

import bench
import lockin
from bench import BenchError, measure
from syltrimref import heating
from syltrimref.level_target import read_target
from syltrimref.procedure import ImplausibleReadings, choose_code, level_code, lockin_code

TARGET = bench.ROOT / "python/syltrimref/level_target.json"
POSITIONS = bench.ROOT / "build/layout/core_positions.json"


def mean(values):
    return sum(values) / len(values)


def pick(procedure, choose, *readings):
    try:
        return choose(*readings)
    except ImplausibleReadings as error:
        raise BenchError(f"{procedure} refused the readings: {error}") from None


def write_table(folder, temperatures, table):
    """The run's VREF table, from which make level-target takes the level trim's target at tt."""
    seed = os.environ.get("SIGNOFF_SEED") or None
    record = {"corner": os.environ.get("SIGNOFF_CORNER"), "seed": seed,
              "temperatures": temperatures, "vref": table}
    (folder / "vref_table.json").write_text(json.dumps(record) + "\n")


def main():
    header, netlist, folder = bench.signoff_files()
    head = bench.deck_head("tempco", header, netlist)
    hints_off = bench.live_hints(head, folder, heat=0)
    hints_on = bench.live_hints(head, folder, heat=1, start=hints_off)

    # heater on without heating gives the power and the electrical coupling
    off, cold = bench.unheated_runs(head, folder, hints_off, hints_on)
    v_off = bench.series(off, "off_v")
    v_cold = bench.series(cold, "cold_v")
    power_mw = mean(bench.series(cold, "cold_mw"))
    driver_mw = mean(bench.series(cold, "cold_driver_mw"))
    # all that HEAT adds to the supply: heaters, driver and the driver's amplifier
    package_mw = mean(bench.series(cold, "cold_supply_mw")) - mean(bench.series(off, "off_supply_mw"))

    # one static rise for the pair and R1/R2, from the mean power over the codes
    rise = bench.THERMAL_RESISTANCE_K_PER_MW * power_mw

    # each device's rise from the drawn core's heating map instead, the driver's heat included
    drawn = heating.core_map(POSITIONS, power_mw, driver_mw)
    rises = {"q1": drawn["q1_k"], "q2": drawn["q2_k"]}
    rises |= {name: drawn["rise"][name.upper()] for name in bench.R1_NAMES + bench.R2_NAMES}
    mapped_head = bench.deck_head("tempco", header, netlist, rises)

    logs = bench.run_all({"heated": bench.trim_deck(head, 1, "on", hints_on, rise),
                          "mapped": bench.trim_deck(mapped_head, 1, "mapped", hints_on),
                          "sweep": bench.sweep_deck(head, hints_off),
                          # code 7 of each heater state from the other state's hints
                          "cold_again": bench.second_start_deck(head, 1, "cold_again", hints_off),
                          "off_again": bench.second_start_deck(head, 0, "off_again", hints_on),
                          # the steered mode's thermal reading, for the mismatch seeds
                          **lockin.thermal_decks(header, netlist, hints_off)},
                         folder)
    again = bench.readings(logs["cold_again"], "trim_") | bench.readings(logs["off_again"], "trim_")
    bench.balanced(again)
    try:
        starts = [again["cold_again_v"] - v_cold[bench.START_CODE],
                  again["off_again_v"] - v_off[bench.START_CODE]]
    except KeyError as missing:
        raise BenchError(f"no reading {missing.args[0]} from the second starts") from None
    values = bench.readings(logs["heated"], "trim_")
    v_on = bench.series(values, "on_v")
    bench.balanced(values)
    values = bench.readings(logs["mapped"], "trim_")
    v_mapped = bench.series(values, "mapped_v")
    bench.balanced(values)
    temperatures, table = bench.temperature_table(head, hints_off, folder)
    write_table(folder, temperatures, table)

    result = pick("the procedure", choose_code, v_off, v_on)
    mapped = pick("the procedure on the mapped readings", choose_code, v_off, v_mapped)
    best, best_tempco = measure.best_code(temperatures, table)
    code = result.code

    # the level trim: the code whose unheated VREF lies nearest the target from the tt run
    try:
        target = read_target(TARGET)
    except ValueError as error:
        raise BenchError(f"no level trim target ({error}); run make level-target") from None
    level = pick("the level trim", level_code, v_off, target)

    # the lock-in procedure on the thermal part of the steered reading alone
    steered, *_ = lockin.thermal_part(logs, off, folder)
    steered_code = pick("the lock-in procedure", lockin_code, steered.total).code

    # the heating difference's step per code at the conduction estimate's rises, from this
    # bench's own slope at the specification's 10 K/mW
    conduction = heating.conduction_estimate(POSITIONS, power_mw, driver_mw, package_mw)
    slope = heating.heating_step_slope(v_off, v_on, rise)

    bench.print_figures({
        "tempco_ppm": measure.box_tempco_ppm(temperatures, table[code]),
        "code": code,
        "best_code": best,
        "code_error": abs(code - best),
        "tempco_best_ppm": best_tempco,
        "vref_v": v_off[code],
        "heater_mw": power_mw,
        "coupling_uv": 1e6 * max(abs(c - o) for c, o in zip(v_cold, v_off)),
        "coupling_median_uv": 1e6 * statistics.median(c - o for c, o in zip(v_cold, v_off)),
        "coupling_start_uv": 1e6 * max(abs(value) for value in starts),
        "outside": int(result.outside),
        "map_code": mapped.code,
        "map_code_error": abs(mapped.code - best),
        "map_pair_mk": drawn["pair_difference_mk"],
        "map_resistor_k": drawn["resistor_difference_k"],
        "driver_mw": driver_mw,
        "level_code": level,
        "level_code_error": abs(level - best),
        "level_tempco_ppm": measure.box_tempco_ppm(temperatures, table[level]),
        "level_vref_v": v_off[level],
        "lockin_thermal_code": steered_code,
        "lockin_thermal_code_error": abs(steered_code - best),
        "package_mw": package_mw,
        "model_step_uv": 1e6 * slope * rise,
        "local_rise_mk": 1e3 * conduction["local_rise_k"],
        "die_rise_mk": 1e3 * conduction["die_rise_k"],
        "package_rise_min_k": conduction["package_rise_min_k"],
        "package_rise_max_k": conduction["package_rise_max_k"],
        "local_step_uv": 1e6 * slope * conduction["local_rise_k"],
        "die_step_uv": 1e6 * slope * conduction["die_rise_k"],
        "package_step_min_uv": 1e6 * slope * conduction["package_rise_min_k"],
        "package_step_max_uv": 1e6 * slope * conduction["package_rise_max_k"],
    })


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError) as error:
        sys.exit(f"tempco: {error}")
