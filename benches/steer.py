#!/usr/bin/env python3
"""steer bench: the steered mode's heating map at f_h and the steered driver in both positions."""

import sys

import bench
from bench import BenchError
from syltrimref import heating

POSITIONS = bench.ROOT / "build/layout/core_positions.json"
FLOORPLAN = bench.ROOT / "layout/floorplan.json"

# steered current and heater voltage of each position, through the switch that carries it
SWITCHES = {"near": ("xip.xbgr.xsteer.xsn", "xip.xbgr.hn"),
            "dump": ("xip.xbgr.xsteer.xsd", "xip.xbgr.xsteer.dump")}


def position_lines(position):
    """STEN high with STEER at one position, then the supply current, each heater set's current
    and voltage and the amplifier's equilibrium."""
    near = position == "near"
    lines = ["alter rseh resistance=1k", "alter rsel resistance=1G",
             f"alter rsth resistance={'1k' if near else '1G'}",
             f"alter rstl resistance={'1G' if near else '1k'}", "op",
             "let idd = v(vdds)-v(vdd)", f'echo "steer_idd_{position} = $&idd"']
    for name, (switch, heaters) in SWITCHES.items():
        lines += [f"let current = abs(@n.{switch}.nsg13_hv_nmos[ids])",
                  f'echo "steer_i_{name}_{position} = $&current"',
                  f"let vce = v({heaters})-v(vssh)", f'echo "steer_vce_{name}_{position} = $&vce"']
    return lines + bench.equilibrium_lines("steer_", position)


def steer_deck(head, hints):
    lines = [head, bench.dc_environment(code=bench.START_CODE, hints=hints), ".control", bench.OPTRAN, "op"]
    for position in ("near", "dump"):
        lines += position_lines(position)
    return "\n".join(lines + [".endc", ".end", ""])


def driver_figures(values):
    """Steered power, worst heater VCE and the supply's step between the two positions."""
    try:
        near_ma = 1e3 * values["i_near_near"]
        dump_ma = 1e3 * values["i_dump_dump"]
        left_ma = 1e3 * max(values["i_dump_near"], values["i_near_dump"])
        near_mw = near_ma * values["vce_near_near"]
        dump_mw = dump_ma * values["vce_dump_dump"]
        vce = max(values["vce_near_near"], values["vce_dump_dump"])
        step_ma = 1e3 * (values["idd_near"] - values["idd_dump"])
    except KeyError as missing:
        raise BenchError(f"the steer deck echoed no {missing.args[0]}") from None
    if near_ma <= 0 or dump_ma <= 0:
        raise BenchError(f"no steered current ({near_ma:.3g} mA near, {dump_ma:.3g} mA dump)")
    return {"steered_ma": near_ma, "steered_mw": near_mw, "dump_mw": dump_mw, "off_side_ma": left_ma,
            "steered_vce_v": vce, "steer_step_pct": 100 * step_ma / near_ma}


def main():
    header, netlist, folder = bench.signoff_files()
    head = bench.deck_head("steer", header, netlist)
    hints = bench.live_hints(head, folder)
    values = bench.readings(bench.run(steer_deck(head, hints), folder, "positions"), "steer_")
    bench.balanced(values)
    driver = driver_figures(values)

    thermal = heating.steering_map(POSITIONS, FLOORPLAN)
    bench.print_figures({
        "steering_hz": heating.STEERING_HZ,
        "blanking_us": 1e6 * heating.BLANKING_S,
        "reading_k_per_mw": thermal["pair_k_per_mw"],
        "imbalance_pct": thermal["imbalance_percent"],
        "imbalance_spread_pct": abs(thermal["spread_percent"]),
        "resistor_difference_pct": thermal["resistor_percent"],
        **driver,
        "steered_rise_k": thermal["pair_k_per_mw"] * driver["steered_mw"],
    })


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError) as error:
        sys.exit(f"steer: {error}")
