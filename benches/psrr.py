#!/usr/bin/env python3
"""psrr bench: VDD to VREF at 1 kHz, codes 0 and 15."""

import sys

import bench
from bench import BenchError

START = 7


def main():
    header, netlist, folder = bench.signoff_files()
    head = bench.deck_head("psrr", header, netlist)
    hints = bench.live_hints(head, folder, code=START)
    lines = [head, bench.dc_environment(code=START, hints=hints), ".control", bench.OPTRAN, "op",
             "alter vdds acmag=1"]
    position = START
    for code in (0, 15):
        lines += bench.walk(position, code)
        position = code
        lines += [*bench.equilibrium_lines("psrr_", code),
                  "ac dec 10 100 10meg", "let rejection = -db(v(vref))", f"wrdata psrr_curve{code}.txt rejection",
                  "meas ac at_1k find rejection at=1k", f'echo "psrr_db{code} = $&at_1k"',
                  "meas ac at_100k find rejection at=100k", f'echo "psrr_100k_db{code} = $&at_100k"']
    lines += [".endc", ".end", ""]
    values = bench.readings(bench.run("\n".join(lines), folder, "psrr"), "psrr_")
    bench.balanced(values)
    # every code's value is printed under the row's name, so each is judged
    for code in (0, 15):
        bench.print_figures({"psrr_db": values[f"db{code}"], "psrr_100k_db": values[f"100k_db{code}"]})


if __name__ == "__main__":
    try:
        main()
    except (BenchError, KeyError, ValueError) as error:
        sys.exit(f"psrr: {error}")
