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

# Tian's formula from the voltage-injection run (vv, iv) and the current-injection run (vi2, ii2)
ANALYSIS = """
alter v.xip.xbgr.vi acmag=1
alter i.xip.xbgr.ii acmag=0
ac dec 20 10 100meg
let vv = v({node})
let iv = i(v.xip.xbgr.vi)
set voltage_run = $curplot
alter v.xip.xbgr.vi acmag=0
alter i.xip.xbgr.ii acmag=1
ac dec 20 10 100meg
let vi2 = v({node})
let ii2 = i(v.xip.xbgr.vi)
let vv = {$voltage_run}.vv
let iv = {$voltage_run}.iv
let loopgain = -1/(1-1/(2*(iv*vi2-vv*ii2)+vv+ii2))
let gain_db = db(loopgain)
let phase_deg = 180/pi*cph(loopgain)
wrdata loop_gain{code}.txt gain_db phase_deg
meas ac ugf when gain_db=0
meas ac phase_at_ugf find phase_deg at=ugf
let margin = 180 + phase_at_ugf
meas ac f180 when phase_deg=-180
meas ac gain_at_f180 find gain_db at=f180
let gain_margin = -gain_at_f180
meas ac dc_gain find gain_db at=10
echo "loop_pm_deg{code} = $&margin"
echo "loop_ugf_hz{code} = $&ugf"
echo "loop_gm_db{code} = $&gain_margin"
echo "loop_dc_gain_db{code} = $&dc_gain"
"""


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
                  ANALYSIS.replace("{code}", str(code)).replace("{node}", node)]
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
