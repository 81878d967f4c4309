#!/usr/bin/env python3
"""tempco bench: trim at 25 C with static heating, then every code from -20 to 85 C."""

import sys

import bench
from bench import BenchError, measure
from syltrimref.procedure import ImplausibleReadings, choose_code

# each code at 25 C: heater off, heater on unheated, heater on heated
TRIM_CONTROL = """
.control
let index = 0
while index < 16
  alterparam code = $&index
  alterparam heat = 0
  alterparam core_rise = 0
  reset
  dc temp 25 25 1
  let reading = v(vref)
  echo "off_v$&index = $&reading"

  alterparam heat = 1
  reset
  dc temp 25 25 1
  let reading = v(vref)
  let power = 1e3*(v(xip.xbgr.hc)-v(vssh))*v(vssh)
  echo "cold_v$&index = $&reading"
  echo "power_mw$&index = $&power"
  let rise = THERMAL*power
  alterparam core_rise = $&rise
  reset
  dc temp 25 25 1
  let reading = v(vref)
  echo "on_v$&index = $&reading"
  let index = index + 1
end
.endc
.end
"""


def main():
    header, netlist, folder = bench.signoff_files()
    copy = folder / "heated_netlist.spice"
    copy.write_text(bench.heated_netlist(netlist.read_text()))
    head = bench.deck_head("tempco", header, copy)

    control = TRIM_CONTROL.replace("THERMAL", f"{bench.THERMAL_RESISTANCE_K_PER_MW:g}")
    log = bench.run(head + bench.DC_ENVIRONMENT + control, folder, "trim")
    values = bench.readings(log, "")
    v_off = bench.series(values, "off_v")
    v_cold = bench.series(values, "cold_v")
    v_on = bench.series(values, "on_v")
    power = bench.series(values, "power_mw")

    bench.run(bench.sweep_deck(head, bench.DC_ENVIRONMENT), folder, "sweep")
    temperatures, table = bench.read_sweeps(folder)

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
        "heater_mw": power[code],
        "coupling_uv": 1e6 * max(abs(cold - off) for cold, off in zip(v_cold, v_off)),
        "outside": int(result.outside),
    })


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError) as error:
        sys.exit(f"tempco: {error}")
