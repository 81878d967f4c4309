#!/usr/bin/env python3
"""heaterloop bench: the heater driver's loop and the main loop with the heater on, and the turn-on transient."""

import sys

import bench
from bench import BenchError

CODE = 7
MAIN_CODES = (0, 15)

# the break: between the error amplifier's output and the gates of the reference and output PMOS
AMPLIFIER_OUTPUT = "gate"
MIRROR_GATES = "gate_mirror"

# HEAT's buffer input rises at EDGE; the last microsecond of a test-mode step gives the final values
EDGE = 2e-6
STEP = 20e-6

HEATER = "xip.xbgr.xheater."
MAIN = "xip.xbgr."


def analysis(here, other, node, tag):
    """Tian's loop gain at one break, with the other break's sources at zero."""
    return "\n".join([f"alter v.{other}vi acmag=0", f"alter i.{other}ii acmag=0",
                      *bench.tian_lines(here, node, "dec 20 100 1g", 100, f"heaterloop_{tag}{{}}")])


# HEAT through its buffer from a 1 kOhm source with 2 ns edges; the static pull-down is lifted
TRANSIENT = """
alter rhl resistance=1G
tran 5n {stop:g} 0 5n
let power = (v(xip.xbgr.hc)-v(vssh))*v(vssh)
meas tran final_w avg power from={final_from:g} to={stop:g}
meas tran vref_before avg v(vref) from={before_from:g} to={edge:g}
meas tran vref_final avg v(vref) from={final_from:g} to={stop:g}
let late = (abs(power - final_w) gt 0.01*final_w) * (time gt {edge:g})
let settle_us = 1e6*(vecmax(late*time) - {edge:g})
let after = time gt {edge:g}
let vref_peak_uv = 1e6*vecmax(after*abs(v(vref) - vref_before))
let vref_shift_uv = 1e6*(vref_final - vref_before)
let vref_late = (abs(v(vref) - vref_final) gt 30e-6) * (time gt {edge:g})
let vref_settle_us = 1e6*(vecmax(vref_late*time) - {edge:g})
let power_mw = 1e3*final_w
let lower = max(max(v(xip.xbgr.xcore.hm1), v(xip.xbgr.xcore.hm2)), max(v(xip.xbgr.xcore.hm3), v(xip.xbgr.xcore.hm4))) - v(vssh)
let upper = v(xip.xbgr.hc) - min(min(v(xip.xbgr.xcore.hm1), v(xip.xbgr.xcore.hm2)), min(v(xip.xbgr.xcore.hm3), v(xip.xbgr.xcore.hm4)))
let heater_vce_v = vecmax(max(lower, upper))
echo "heaterloop_settle_us = $&settle_us"
echo "heaterloop_power_mw = $&power_mw"
echo "heaterloop_vref_peak_uv = $&vref_peak_uv"
echo "heaterloop_vref_shift_uv = $&vref_shift_uv"
echo "heaterloop_vref_settle_us = $&vref_settle_us"
echo "heaterloop_heater_vce_v = $&heater_vce_v"
"""


def broken_netlist(netlist_text):
    """Copy of the netlist with Tian's sources between the heater's amplifier and its mirror gates."""
    lines = []
    in_heater = False
    moved = 0
    for line in netlist_text.splitlines():
        fields = line.split()
        lowered = line.strip().lower()
        if lowered.startswith(".subckt heater "):
            in_heater = True
        elif in_heater and lowered.startswith(".ends"):
            lines += [f"Vi {AMPLIFIER_OUTPUT} {MIRROR_GATES} dc 0 ac 0", f"Ii 0 {AMPLIFIER_OUTPUT} dc 0 ac 0"]
            in_heater = False
        elif (in_heater and len(fields) > 5 and fields[0].upper().startswith("XM")
              and fields[2] == AMPLIFIER_OUTPUT and fields[5] == "sg13_hv_pmos"):
            fields[2] = MIRROR_GATES
            line = " ".join(fields)
            moved += 1
        lines.append(line)
    if moved != 2:
        raise BenchError(f"the heater's break reached {moved} mirror gates, expected the reference and the output PMOS")
    return "\n".join(lines) + "\n"


def transient_lines():
    stop = EDGE + STEP
    return [f"VHEATSTEP heat_step 0 pulse(0 {{vddd}} {EDGE:g} 2n 2n 1 2)", "RHEATSTEP heat_step ah 1k",
            ".control", bench.OPTRAN,
            TRANSIENT.format(stop=stop, edge=EDGE, final_from=stop - 1e-6, before_from=EDGE - 1e-6),
            ".endc", ".end", ""]


def main():
    header, netlist, folder = bench.signoff_files()
    copy = folder / "heaterloop_netlist.spice"
    copy.write_text(broken_netlist(netlist.read_text()))
    head = (bench.deck_head("heaterloop", header, copy)
            + f".include {bench.ROOT / 'benches' / 'loop_break.inc'}\n")
    ip = "syltrimref_loop"

    # the heater's loop at code 7, then the main loop at codes 0 and 15, all with the heater on
    hints_off = bench.live_hints(head, folder, code=CODE, heat=0, ip=ip)
    hints_on = bench.live_hints(head, folder, code=CODE, heat=1, ip=ip, start=hints_off)
    loop = [head, bench.dc_environment(code=CODE, heat=1, ip=ip, hints=hints_on), ".control", bench.OPTRAN,
            "op", *bench.equilibrium_lines("heaterloop_", CODE),
            analysis(HEATER, MAIN, HEATER + AMPLIFIER_OUTPUT, "")]
    position = CODE
    for code in MAIN_CODES:
        lines_walk = bench.walk(position, code, heat=1)
        position = code
        loop += [*lines_walk, *bench.equilibrium_lines("heaterloop_", code),
                 analysis(MAIN, HEATER, MAIN + "ao", f"main_{code}_")]
    loop += [".endc", ".end", ""]
    step = [head, bench.dc_environment(code=CODE, heat=0, ip=ip, hints=hints_off), *transient_lines()]
    logs = bench.run_all({"heaterloop_ac": "\n".join(loop), "heaterloop_tran": "\n".join(step)}, folder)

    values = bench.readings(logs["heaterloop_ac"] + logs["heaterloop_tran"], "heaterloop_")
    bench.balanced(values)
    figures = {name: values[name] for name in ("pm_deg", "ugf_hz", "gm_db", "dc_gain_db", "settle_us",
                                               "power_mw", "heater_vce_v", "vref_peak_uv", "vref_shift_uv", "vref_settle_us")}
    figures["main_pm_deg"] = min(values[f"main_{code}_pm_deg"] for code in MAIN_CODES)
    figures["main_gm_db"] = min(values[f"main_{code}_gm_db"] for code in MAIN_CODES)
    bench.print_figures(figures)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, KeyError, ValueError) as error:
        sys.exit(f"heaterloop: {error}")
