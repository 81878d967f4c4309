#!/usr/bin/env python3
"""testmode bench: the whole IP with trimseq stepping the codes, the procedure, then normal mode."""

import subprocess
import sys

import bench
from bench import BenchError, measure
from syltrimref.procedure import ImplausibleReadings, choose_code

STEP = 12e-6
# Step 16 turns the heater on and jumps from code 15 to 0 (about 100 mV), so it gets a longer
# dwell. The tester waits there for the heat anyway.
HEAT_STEP = 20e-6
FAST_STEP = 1e-6
FIRST_STEP = 20e-6
PERIOD = 1e-6
READ_PERIODS = 5
# each reading ends half a us before the next edge, so it spans whole load periods
READ_GUARD = 0.5e-6
NORMAL_END = 80e-6
NORMAL_PERIODS = 20
NORMAL_TEMPERATURES = {"cold": -20, "room": 25, "hot": 85}


def clock_edges(fast_steps):
    """Rising TCLK edges after steps 0 to 31; the first fast_steps are passed quickly.

    The heated run passes the unheated half in 1 us steps, because none of its readings are
    used, and the unheated run stops after its half."""
    edges = []
    time = FIRST_STEP
    for step in range(32):
        if step < fast_steps:
            time += FAST_STEP
        else:
            time += HEAT_STEP if step == 16 else STEP
        edges.append(time)
    return edges


def clock_source(edges):
    points = ["0 0"]
    for edge in edges:
        points += [f"{edge:.9g} 0", f"{edge + 2e-9:.9g} {{vddd}}",
                   f"{edge + 102e-9:.9g} {{vddd}}", f"{edge + 104e-9:.9g} 0"]
    return "pwl(" + " ".join(points) + ")"


MIDDLES = ("hm1", "hm2", "hm3", "hm4")
NAMES = ("vref", "c1", "e1", "c2", "e2", "hc", "vssh") + MIDDLES
SAVED = ("v(vref) v(xip.xbgr.c1) v(xip.xbgr.xcore.e) v(xip.xbgr.c2) v(xip.xbgr.xcore.e2) "
         "v(xip.xbgr.hc) v(vssh) " + " ".join(f"v(xip.xbgr.xcore.{node})" for node in MIDDLES))

SOURCES = """
VDDS vdds 0 pwl(0 0 10u {{vdd}})
RDD vdds vdd 1
VDDDS vddds 0 pwl(0 0 10u {{vddd}})
RDDD vddds vddd 1
RSS vss 0 1
RSSH vssh 0 1

* tester pins through 1 kOhm with 2 ns edges
VRSTN rstn_s 0 pwl(0 0 15u 0 15.002u {{vddd}})
RRSTN rstn_s rstn 1k
VTEST test_s 0 pwl(0 0 {test_rise} 0 {test_rise_end} {{vddd}})
RTEST test_s test 1k
VTCLK tclk_s 0 {clock}
RTCLK tclk_s tclk 1k
{trim_pins}
* LOCKIN held low, so the sequencer runs the stepped mode and holds STEN and STEER low
RLOCKIN lockin 0 1k
Xseq tclk rstn test lockin trim0 trim1 trim2 trim3 vddd vss {taps} ah as ast trimseq_cosim
Xip vdd vss vssh vddd vref {taps} ah as ast syltrimref
.include {adc_load}
.options method=gear klu
"""

# ngspice lowers trtol from 7 to 1 for the whole circuit once an XSPICE device is in it, which
# took 1.7 times as long here. xtrtol restores the default that the benches without one run with.
CONTROL = """
.control
save {saved}
set xtrtol=7
tran 20n {stop_run} uic
wrdata {name}.txt {saved}
.endc
.end
"""


def trim_pins(code):
    lines = []
    for bit in range(4):
        level = "{vddd}" if (code >> bit) & 1 else "0"
        lines.append(f"VTRIM{bit} trim{bit}_s 0 {level}")
        lines.append(f"RTRIM{bit} trim{bit}_s trim{bit} 1k")
    return "\n".join(lines)


def transient_deck(head, name, test, code, stop, edges=(), temperature=25):
    test_rise = FIRST_STEP if test else 1.0
    sources = SOURCES.format(
        test_rise=f"{test_rise:g}", test_rise_end=f"{test_rise + 2e-9:g}",
        clock=clock_source(edges) if edges else "0",
        trim_pins=trim_pins(code), taps=bench.TAPS,
        adc_load=bench.ROOT / "benches/adc_load.inc")
    return head + f".temp {temperature}\n" + sources + CONTROL.format(saved=SAVED, stop_run=f"{stop + 1e-6:g}", name=name)


def waveforms(folder, name):
    time, vectors = measure.read_wrdata(folder / f"{name}.txt", len(NAMES))
    return time, dict(zip(NAMES, vectors))


def step_reading(time, value, edges, step):
    return measure.period_average(time, value, edges[step] - READ_GUARD, PERIOD, READ_PERIODS)


def step_drift(time, value, edges, step):
    return measure.settling_drift(time, value, edges[step] - READ_GUARD, PERIOD, READ_PERIODS)


def largest_vce(wave):
    """Largest VCE of the pair and of every heater, upper and lower unit of each stack."""
    heaters = [max(wave["hc"] - wave[middle]) for middle in MIDDLES]
    heaters += [max(wave[middle] - wave["vssh"]) for middle in MIDDLES]
    return max(max(wave["c1"] - wave["e1"]), max(wave["c2"] - wave["e2"]), *heaters)


def main():
    header, netlist, folder = bench.signoff_files()
    subprocess.run(["make", "-s", "rtl"], cwd=bench.ROOT, check=True)
    cosim = folder / "trimseq_cosim.inc"
    cosim.write_text((bench.ROOT / "benches/trimseq_cosim.inc").read_text().replace("@ROOT@", str(bench.ROOT)))
    head = bench.deck_head("testmode", header, netlist) + f".include {cosim}\n"

    # heater power at 25 C with the heater on and no heating, every code
    hints_off = bench.live_hints(head, folder, heat=0)
    hints_on = bench.live_hints(head, folder, heat=1, start=hints_off)
    values = bench.readings(bench.run(bench.trim_deck(head, 1, "cold", hints_on), folder, "power"), "trim_")
    bench.balanced(values)
    power_mw = sum(bench.series(values, "cold_mw")) / bench.CODES
    rise = bench.THERMAL_RESISTANCE_K_PER_MW * power_mw

    # both sequences, without and with the heater's rise, beside the DC sweep of every code
    heated_head = head.replace(".param core_rise=0", f".param core_rise={rise:.6g}")
    unheated_edges = clock_edges(0)
    heated_edges = clock_edges(16)
    bench.run_all({
        "unheated": transient_deck(head, "unheated", True, 0, unheated_edges[15], unheated_edges[:16]),
        "heated": transient_deck(heated_head, "heated", True, 0, heated_edges[31], heated_edges),
        "sweep": bench.sweep_deck(head, hints_off),
    }, folder)

    time, wave = waveforms(folder, "unheated")
    v_off = [step_reading(time, wave["vref"], unheated_edges, step) for step in range(16)]
    drift = [step_drift(time, wave["vref"], unheated_edges, step) for step in range(16)]
    vce = largest_vce(wave)
    time, wave = waveforms(folder, "heated")
    v_on = [step_reading(time, wave["vref"], heated_edges, step) for step in range(16, 32)]
    drift += [step_drift(time, wave["vref"], heated_edges, step) for step in range(16, 32)]
    heater_w = (wave["hc"] - wave["vssh"]) * wave["vssh"]
    sequence_power_mw = 1e3 * sum(step_reading(time, heater_w, heated_edges, step)
                                  for step in range(16, 32)) / 16
    vce = max(vce, largest_vce(wave))

    try:
        result = choose_code(v_off, v_on)
    except ImplausibleReadings as error:
        raise BenchError(f"the procedure refused the readings: {error}") from None
    code = result.code

    # normal mode at the chosen code, at 25 C and at both ends of the range
    normal = {}
    bench.run_all({f"normal_{name}": transient_deck(head, f"normal_{name}", False, code, NORMAL_END,
                                                      temperature=temperature)
                   for name, temperature in NORMAL_TEMPERATURES.items()}, folder)
    for name in NORMAL_TEMPERATURES:
        time, wave = waveforms(folder, f"normal_{name}")
        normal[name] = measure.period_average(time, wave["vref"], NORMAL_END, PERIOD, NORMAL_PERIODS)
        drift.append(measure.settling_drift(time, wave["vref"], NORMAL_END, PERIOD, NORMAL_PERIODS))
        vce = max(vce, largest_vce(wave))
    vref = normal["room"]

    # best code of the DC sweep, and each transient reading against DC at its code and temperature
    temperatures, table = bench.temperature_table(head, hints_off, folder)
    best, _ = measure.best_code(temperatures, table)
    room = temperatures.index(25.0)
    sequence_gap = max(abs(v_off[k] - table[k][room]) for k in range(16))
    gaps = {name: abs(normal[name] - table[code][temperatures.index(float(temperature))])
            for name, temperature in NORMAL_TEMPERATURES.items()}

    bench.print_figures({
        "code": code,
        "best_code": best,
        "code_error": abs(code - best),
        "vref_v": vref,
        "heater_mw": sequence_power_mw,
        "heater_dc_mw": power_mw,
        "vce_max_v": vce,
        "dc_gap_uv": 1e6 * max(sequence_gap, *gaps.values()),
        "dc_gap_sequence_uv": 1e6 * sequence_gap,
        "dc_gap_cold_uv": 1e6 * gaps["cold"],
        "dc_gap_room_uv": 1e6 * gaps["room"],
        "dc_gap_hot_uv": 1e6 * gaps["hot"],
        "outside": int(result.outside),
        "settle_uv": 1e6 * max(map(abs, drift)),
    })


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, subprocess.CalledProcessError) as error:
        sys.exit(f"testmode: {error}")
