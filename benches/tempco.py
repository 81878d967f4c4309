#!/usr/bin/env python3
"""tempco bench: trim at 25 C with static heating, then every code from -20 to 85 C."""

import sys

import bench
from bench import BenchError, measure
from syltrimref.procedure import ImplausibleReadings, choose_code


def main():
    header, netlist, folder = bench.signoff_files()
    head = bench.deck_head("tempco", header, netlist)
    hints_off = bench.live_hints(head, folder, heat=0)
    hints_on = bench.live_hints(head, folder, heat=1, start=hints_off)

    # heater on without heating gives the power and the electrical coupling
    values = bench.readings(bench.run(bench.trim_deck(head, 0, "off", hints_off), folder, "off"), "trim_")
    v_off = bench.series(values, "off_v")
    bench.balanced(values)
    values = bench.readings(bench.run(bench.trim_deck(head, 1, "cold", hints_on), folder, "cold"), "trim_")
    v_cold = bench.series(values, "cold_v")
    bench.balanced(values)
    power = bench.series(values, "cold_mw")

    # one static rise for the pair and R1/R2, from the mean power over the codes
    power_mw = sum(power) / len(power)
    rise = bench.THERMAL_RESISTANCE_K_PER_MW * power_mw
    values = bench.readings(bench.run(bench.trim_deck(head, 1, "on", hints_on, rise), folder, "heated"), "trim_")
    v_on = bench.series(values, "on_v")
    bench.balanced(values)

    bench.run(bench.sweep_deck(head, hints_off), folder, "sweep")
    temperatures, table = bench.temperature_table(head, hints_off, folder)

    try:
        result = choose_code(v_off, v_on)
    except ImplausibleReadings as error:
        raise BenchError(f"the procedure refused the readings: {error}") from None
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
    })


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError) as error:
        sys.exit(f"tempco: {error}")
