#!/usr/bin/env python3
"""startup bench: VDD and VDDD ramp in 10 us, and VDDD 100 us late, against the live DC value."""

import sys

import bench
from bench import BenchError

CODE = 7

RAMP = """
.param code={code} heat=0
VDDS vdds 0 pwl(0 0 10u {{vdd}})
RDD vdds vdd 1
VDDDS vddds 0 pwl(0 0 {delay:g} 0 {ramp_end:g} {{vddd}})
RDDD vddds vddd 1
RSS vss 0 1
RSSH vssh 0 1
.include {root}/benches/static_code.inc
.include {root}/benches/adc_load.inc
Xip vdd vss vssh vddd vref {taps} ah syltrimref
.options method=gear
.control
tran 200n 200u uic
meas tran at_50us avg v(vref) from={end_50:g} to={end_50_stop:g}
meas tran final avg v(vref) from=190u to=200u
meas tran before_vddd avg v(vref) from=89u to=90u
echo "value_at_50us = $&at_50us"
echo "value_final = $&final"
echo "value_before_vddd = $&before_vddd"
.endc
.end
"""


def ramp_deck(head, delay):
    # the load period that ends 50 us after the ramp that starts last
    end = delay + 50e-6
    return head + RAMP.format(code=CODE, delay=max(delay, 1e-9), ramp_end=delay + 10e-6,
                              end_50=end - 1e-6, end_50_stop=end, root=bench.ROOT, taps=bench.TAPS)


def main():
    header, netlist, folder = bench.signoff_files()
    head = bench.deck_head("startup", header, netlist)

    # live DC value at this code, corner and temperature
    hints = bench.live_hints(head, folder, code=CODE)
    live_deck = "\n".join([head, bench.dc_environment(code=CODE, hints=hints), ".control", bench.OPTRAN,
                           "op", "let live = v(vref)", 'echo "value_live = $&live"',
                           *bench.equilibrium_lines("value_", ""), ".endc", ".end", ""])
    values = bench.readings(bench.run(live_deck, folder, "live"), "value_")
    bench.balanced(values)
    live = values["live"]

    logs = bench.run_all({"together": ramp_deck(head, 0.0), "late": ramp_deck(head, 100e-6)}, folder)
    together = bench.readings(logs["together"], "value_")
    late = bench.readings(logs["late"], "value_")

    def error(value):
        return 100 * abs(value - live) / live

    bench.print_figures({
        "vref_live_v": live,
        "error_pct": error(together["at_50us"]),
        "final_error_pct": error(together["final"]),
        "late_error_pct": error(late["at_50us"]),
        "before_vddd_v": late["before_vddd"],
    })


if __name__ == "__main__":
    try:
        main()
    except (BenchError, KeyError, ValueError) as error:
        sys.exit(f"startup: {error}")
