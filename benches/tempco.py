#!/usr/bin/env python3
"""tempco bench: trim at 25 C with static heating, then every code from -20 to 85 C."""

import sys

import bench
from bench import BenchError, measure
from syltrimref import heating
from syltrimref.procedure import ImplausibleReadings, choose_code


def main():
    header, netlist, folder = bench.signoff_files()
    head = bench.deck_head("tempco", header, netlist)
    hints_off = bench.live_hints(head, folder, heat=0)
    hints_on = bench.live_hints(head, folder, heat=1, start=hints_off)

    # heater on without heating gives the power and the electrical coupling
    logs = bench.run_all({"off": bench.trim_deck(head, 0, "off", hints_off),
                          "cold": bench.trim_deck(head, 1, "cold", hints_on)}, folder)
    values = bench.readings(logs["off"], "trim_")
    v_off = bench.series(values, "off_v")
    bench.balanced(values)
    values = bench.readings(logs["cold"], "trim_")
    v_cold = bench.series(values, "cold_v")
    bench.balanced(values)
    power_mw = sum(bench.series(values, "cold_mw")) / bench.CODES
    driver_mw = sum(bench.series(values, "cold_driver_mw")) / bench.CODES

    # one static rise for the pair and R1/R2, from the mean power over the codes
    rise = bench.THERMAL_RESISTANCE_K_PER_MW * power_mw

    # each device's rise from the drawn core's heating map instead, the driver's heat included
    drawn = heating.core_map(bench.ROOT / "build/layout/core_positions.json", power_mw, driver_mw)
    rises = {"q1": drawn["q1_k"], "q2": drawn["q2_k"]}
    rises |= {name: drawn["rise"][name.upper()] for name in bench.R1_NAMES + bench.R2_NAMES}
    mapped_head = bench.deck_head("tempco", header, netlist, rises)

    logs = bench.run_all({"heated": bench.trim_deck(head, 1, "on", hints_on, rise),
                          "mapped": bench.trim_deck(mapped_head, 1, "mapped", hints_on),
                          "sweep": bench.sweep_deck(head, hints_off)}, folder)
    values = bench.readings(logs["heated"], "trim_")
    v_on = bench.series(values, "on_v")
    bench.balanced(values)
    values = bench.readings(logs["mapped"], "trim_")
    v_mapped = bench.series(values, "mapped_v")
    bench.balanced(values)
    temperatures, table = bench.temperature_table(head, hints_off, folder)

    try:
        result = choose_code(v_off, v_on)
    except ImplausibleReadings as error:
        raise BenchError(f"the procedure refused the readings: {error}") from None
    try:
        mapped = choose_code(v_off, v_mapped)
    except ImplausibleReadings as error:
        raise BenchError(f"the procedure refused the mapped readings: {error}") from None
    best, best_tempco = measure.best_code(temperatures, table)
    code = result.code

    bench.print_figures({
        "tempco_ppm": measure.box_tempco_ppm(temperatures, table[code]),
        "code": code,
        "best_code": best,
        "code_error": abs(code - best),
        "tempco_best_ppm": best_tempco,
        "vref_v": v_off[code],
        "heater_mw": power_mw,
        "coupling_uv": 1e6 * max(abs(cold - off) for cold, off in zip(v_cold, v_off)),
        "outside": int(result.outside),
        "map_code": mapped.code,
        "map_code_error": abs(mapped.code - best),
        "map_pair_mk": drawn["pair_difference_mk"],
        "map_resistor_k": drawn["resistor_difference_k"],
        "driver_mw": driver_mw,
    })


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError) as error:
        sys.exit(f"tempco: {error}")
