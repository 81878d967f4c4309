#!/usr/bin/env python3
"""noise bench: VREF's noise at the procedure's code and at codes 0 and 15."""

import statistics
import sys

import bench
from bench import BenchError
from syltrimref import noise
from syltrimref.procedure import ImplausibleReadings, choose_code

# Each reading averages VREF over TAU_S, which the datasheet allows from 10 to 30 ms. The
# sequencer reads code k unheated at step k and heated at step 16 + k, each step an electrical
# wait and a reading, and the step into the heated half adds the thermal wait.
TAU_S = 20e-3
ELECTRICAL_WAIT_S = 12e-6
THERMAL_WAIT_S = 5e-3
SPACING_S = 16 * (ELECTRICAL_WAIT_S + TAU_S) + THERMAL_WAIT_S

LOWEST_HZ = 1e-3
HIGHEST_HZ = 100e3
POINTS_PER_DECADE = 20
ENDS = (0, 15)


def unheated_and_rise(head, folder, hints_off, hints_on):
    """VREF of every code at 25 C with the heater off, and the uniform rise that the heater's
    power gives the heated trim run, as in the tempco bench."""
    off, cold = bench.unheated_runs(head, folder, hints_off, hints_on)
    rise = bench.THERMAL_RESISTANCE_K_PER_MW * statistics.fmean(bench.series(cold, "cold_mw"))
    return bench.series(off, "off_v"), rise


def noise_deck(head, hints, code):
    """.noise of VREF at one code, reached one step at a time from code 7.

    The noise analysis leaves its integrated-noise plot current, so the spectrum is written
    from the plot before it. Plot numbers run on from the operating points' and cannot be
    named ahead; the wrong plot holds no onoise_spectrum and fails the run."""
    # no .temp after the header: noise at the corner's own temperature, as the datasheet quotes it
    lines = [head, bench.dc_environment(code=bench.START_CODE, hints=hints), ".control",
             bench.OPTRAN, "op", "alter vdds acmag=1", *bench.walk(bench.START_CODE, code),
             *bench.equilibrium_lines("noise_", code),
             f"noise v(vref) vdds dec {POINTS_PER_DECADE} {LOWEST_HZ:g} {HIGHEST_HZ:g}",
             "setplot previous", f"wrdata spectrum_{code}.txt onoise_spectrum", ".endc", ".end", ""]
    return "\n".join(lines)


def figures(folder, code):
    frequency, density = noise.read_spectrum(folder / f"spectrum_{code}.txt")
    return {
        "spot_10_nv": 1e9 * noise.spot(frequency, density, 10),
        "spot_1k_nv": 1e9 * noise.spot(frequency, density, 1e3),
        "rms_0p1_10_uv": 1e6 * noise.band_rms(frequency, density, 0.1, 10),
        "rms_10_100k_uv": 1e6 * noise.band_rms(frequency, density, 10, 100e3),
        "d_noise_uv": 1e6 * noise.difference_rms(frequency, density, TAU_S, SPACING_S),
        "reading_uv": 1e6 * noise.reading_rms(frequency, density, TAU_S, 1 / (10 * SPACING_S)),
    }


def main():
    header, netlist, folder = bench.signoff_files()
    head = bench.deck_head("noise", header, netlist)
    hints_off = bench.live_hints(head, folder, heat=0)
    hints_on = bench.live_hints(head, folder, heat=1, start=hints_off)
    v_off, rise = unheated_and_rise(head, folder, hints_off, hints_on)

    # Every code gets its own deck and walk from code 7, because each step of a walk costs
    # about 10 s at fast_hot; code 0 runs beside the heated trim run.
    logs = bench.run_all({"heated": bench.trim_deck(head, 1, "on", hints_on, rise),
                          "noise_0": noise_deck(head, hints_off, 0)}, folder)
    heated = bench.readings(logs.pop("heated"), "trim_")
    bench.balanced(heated)
    try:
        code = choose_code(v_off, bench.series(heated, "on_v")).code
    except ImplausibleReadings as error:
        raise BenchError(f"the procedure refused the readings: {error}") from None
    logs |= bench.run_all({f"noise_{other}": noise_deck(head, hints_off, other)
                           for other in sorted({code, *ENDS} - {0})}, folder)
    for log in logs.values():
        bench.balanced(bench.readings(log, "noise_"))

    results = {**figures(folder, code), "code": code}
    for end in ENDS:
        results |= {f"{name}_code{end}": value for name, value in figures(folder, end).items()}
    bench.print_figures(results)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError) as error:
        sys.exit(f"noise: {error}")
