#!/usr/bin/env python3
"""startup bench: supply ramps, steps, a brown-out and a high start, each against the live DC value."""

import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor

import bench
from bench import BenchError

CODE = 7

# three ngspice runs at a time, one thread each
WORKERS = 3

SOURCES = """
.param code={code} heat=0 steering=0
VDDS vdds 0 {vdd_source}
RDD vdds vdd 1
VDDDS vddds 0 {vddd_source}
RDDD vddds vddd 1
RSS vss 0 1
RSSH vssh 0 1
.include {root}/benches/static_code.inc
.include {root}/benches/steer_pins.inc
.include {root}/benches/adc_load.inc
Xip vdd vss vssh vddd vref {taps} ah as ast syltrimref
{initial}
.options method=gear
.control
tran 200n {stop:g} {uic}
{measures}
.endc
.end
"""

# VREF is read over the load period that ends at each time
WINDOW = 1e-6

RAMP_V = "pwl(0 0 10u {vdd})"

HOLD = """VHOLD hold 0 dc 2.0
VRELEASE release 0 pwl(0 1 1u 1 1.1u 0)
SHOLD vref hold release 0 hold_switch
.model hold_switch sw vt=0.5 vh=0 ron=1 roff=1e12"""
VDDD_UP = "pwl(0 0 10u {vddd})"


def reading(name, end, start=None):
    start = end - WINDOW if start is None else start
    return [f"meas tran {name} avg v(vref) from={start:g} to={end:g}", f'echo "value_{name} = $&{name}"']


def transient(head, code, vdd_source, readings, stop, vddd_source=VDDD_UP, initial="", uic="uic", waveform=""):
    measures = [line for name, end, start in readings for line in reading(name, end, start)]
    if waveform:
        measures.append(f"wrdata {waveform} v(vref) v(vdd)")
    return head + SOURCES.format(code=code, vdd_source=vdd_source, vddd_source=vddd_source, root=bench.ROOT,
                                 taps=bench.TAPS, initial=initial, stop=stop, uic=uic,
                                 measures="\n".join(measures))


def cases(head):
    """The transient decks by name, with the readings each one echoes."""
    decks = {}

    # VDD and VDDD ramp together in 10 us, code 7
    decks["together"] = transient(head, CODE, RAMP_V, [("at_50us", 50e-6, None), ("final", 200e-6, 190e-6)],
                                  200e-6, waveform="startup_wave.txt")

    # VDDD 100 us late
    late_vddd = "pwl(0 0 100u 0 110u {vddd})"
    decks["late"] = transient(head, CODE, RAMP_V, [("late_at_50us", 150e-6, None),
                                                   ("before_vddd", 90e-6, 89e-6)], 150e-6, vddd_source=late_vddd)

    # hot plug, the corner's VDD in 100 ns, code 0
    decks["hotplug"] = transient(head, 0, "pwl(0 0 100n {vdd})", [("hotplug_at_50us", 50e-6, None)], 50e-6,
                                 vddd_source="pwl(0 0 100n {vddd})")

    # 2.7 V up to 3.6 V at 40 us and back at 90 us, code 15
    steps = "pwl(0 0 10u 2.7 40u 2.7 40.1u 3.6 90u 3.6 90.1u 2.7)"
    decks["steps"] = transient(head, 15, steps, [("step_up_at_50us", 90e-6, None),
                                                 ("step_down_at_50us", 140e-6, None)], 140e-6)

    # brown-out to 1.5 V for 10 us, code 15
    brownout = "pwl(0 0 10u 2.7 30u 2.7 30.1u 1.5 40u 1.5 40.1u 2.7)"
    decks["brownout"] = transient(head, 15, brownout, [("brownout_at_50us", 90e-6, None)], 90e-6)

    # VREF held at 2.0 V through 1 Ohm with the supplies up, let go at 1 us, code 15
    # An .ic on VREF alone is not enough, because ngspice holds the node through a conductance
    # that the amplifier's output overrides (1.49 V at tt).
    decks["high_start"] = transient(head, 15, "{vdd}", [("high_start_at_50us", 51.1e-6, None)], 51.1e-6,
                                    vddd_source="{vddd}", initial=HOLD, uic="")
    return decks


def live_deck(head, hints, vdd):
    """Live DC values at codes 7, 0 and 15, and at 2.7 and 3.6 V for code 15.

    Every operating point starts from the last, so the walk between codes keeps to the live
    state that the hints give at code 7."""
    lines = [head, bench.dc_environment(code=CODE, hints=hints), ".control", bench.OPTRAN, "op",
             "let live = v(vref)", 'echo "value_live7 = $&live"',
             "let injector = 1e6*@n.xip.xbgr.xstartup.xmi.nsg13_hv_nmos[ids]",
             'echo "value_injector_ua = $&injector"',
             "let node_a = v(xip.xbgr.xstartup.a)", 'echo "value_node_a_v = $&node_a"',
             *bench.equilibrium_lines("value_", "7")]
    for code, rest in ((0, bench.walk(CODE, 0)), (15, bench.walk(0, 15))):
        lines += rest + ["let live = v(vref)", f'echo "value_live{code} = $&live"',
                         *bench.equilibrium_lines("value_", str(code))]
    for supply in (2.7, 3.6):
        lines += [f"alter vdds dc={supply}", "op", "let live = v(vref)",
                  f'echo "value_live15_{supply * 10:.0f} = $&live"',
                  *bench.equilibrium_lines("value_", f"15_{supply * 10:.0f}")]
    lines += [f"alter vdds dc={vdd}", ".endc", ".end", ""]
    return "\n".join(lines)


def error_pct(value, live):
    """Distance of a reading from its live value, in percent."""
    if not (math.isfinite(value) and math.isfinite(live)) or live <= 0:
        raise BenchError(f"no error from a reading of {value} against a live value of {live}")
    return 100 * abs(value - live) / live


def errors(readings, live):
    """Every figure in percent; each case against the live value at its own code and supply."""
    def at(name, reference):
        if name not in readings:
            raise BenchError(f"no reading {name}")
        return error_pct(readings[name], live[reference])

    return {
        "error_pct": at("at_50us", "live7"),
        "final_error_pct": at("final", "live7"),
        "late_error_pct": at("late_at_50us", "live7"),
        "hotplug_error_pct": at("hotplug_at_50us", "live0"),
        "step_error_pct": max(at("step_up_at_50us", "live15_36"), at("step_down_at_50us", "live15_27")),
        "brownout_error_pct": at("brownout_at_50us", "live15_27"),
        "high_start_error_pct": at("high_start_at_50us", "live15"),
    }


def main():
    header, netlist, folder = bench.signoff_files()
    head = bench.deck_head("startup", header, netlist)
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not math.isfinite(vdd):
        raise BenchError("SIGNOFF_VDD is not set")

    def live_values():
        hints = bench.live_hints(head, folder, code=CODE)
        return bench.readings(bench.run(live_deck(head, hints, vdd), folder, "live"), "value_")

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        live_job = pool.submit(live_values)
        jobs = {name: pool.submit(bench.run, text, folder, name) for name, text in cases(head).items()}
        live = live_job.result()
        logs = {name: job.result() for name, job in jobs.items()}

    bench.balanced(live)
    readings = {}
    for log in logs.values():
        readings.update(bench.readings(log, "value_"))

    figures = {"vref_live_v": live["live7"]}
    figures.update(errors(readings, live))
    figures["before_vddd_v"] = readings["before_vddd"]
    figures["injector_ua"] = abs(live["injector_ua"])
    figures["node_a_v"] = live["node_a_v"]
    bench.print_figures(figures)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, KeyError, ValueError) as error:
        sys.exit(f"startup: {error}")
