#!/usr/bin/env python3
"""loop bench: loop gain by Tian's two-injection method at the amplifier output, codes 0 and 15."""

import os
import sys

import bench
from bench import BenchError

START = 7

# the break: at the amplifier output (the row); at the core's bases, or at one input-pair
# gate, for cross-checks outside CI
BREAKS = {"output": ("loop_break.inc", "xip.xbgr.ao"), "base": ("loop_break_base.inc", "xip.xbgr.vbx"),
          "gate": ("loop_break_gate.inc", "xip.xbgr.d1")}


def main():
    header, netlist, folder = bench.signoff_files()
    where = os.environ.get("LOOP_BREAK", "output")
    if where not in BREAKS:
        raise BenchError(f"LOOP_BREAK must be one of {sorted(BREAKS)}, not {where}")
    include, node = BREAKS[where]
    head = bench.deck_head("loop", header, netlist) + f".include {bench.ROOT / 'benches' / include}\n"
    hints = bench.live_hints(head, folder, code=START, ip="syltrimref_loop")
    lines = [head, bench.dc_environment(code=START, ip="syltrimref_loop", hints=hints), ".control",
             bench.OPTRAN, "op"]
    position = START
    for code in (0, 15):
        lines += bench.walk(position, code)
        position = code
        lines += [*bench.equilibrium_lines("loop_", code),
                  *bench.tian_lines("xip.xbgr.", node, "dec 20 10 100meg", 10, f"loop_{{}}{code}",
                                    record=f"loop_gain{code}.txt")]
    lines += [".endc", ".end", ""]
    values = bench.readings(bench.run("\n".join(lines), folder, "loop"), "loop_")
    bench.balanced(values)
    for code in (0, 15):
        bench.print_figures({name: values[f"{name}{code}"]
                             for name in ("pm_deg", "ugf_hz", "gm_db", "dc_gain_db")})


if __name__ == "__main__":
    try:
        main()
    except (BenchError, KeyError, ValueError) as error:
        sys.exit(f"loop: {error}")
