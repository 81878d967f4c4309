#!/usr/bin/env python3
"""lockin bench: the steered mode's lock-in reading of every code, the code it gives and its noise."""

import math
import subprocess
import sys
import time
from collections import defaultdict

import numpy as np

import bench
import steer
from bench import BenchError, measure
from syltrimref import heating, lockin, noise
from syltrimref.procedure import ImplausibleReadings, lockin_code

POSITIONS = bench.ROOT / "build/layout/core_positions.json"
FLOORPLAN = bench.ROOT / "layout/floorplan.json"
PARALLEL = 3

# Thermal part
# Q1 alone this much warmer moves VREF by millivolts, far above the DC solution's resolution
OFFSET_K = 0.5
# One continuous sweep a code around 25 C. At the configuration's reltol of 1e-4 the last point
# of each sweep lay about 15 uV off the others at slow_cold, and 1e-6 left the live state there;
# at 1e-5 every point lies within 0.1 uV of a parabola. The first point of a sweep is solved
# from the previous code's last one and landed 3.6 uV off the rest at fast_hot, so each sweep
# starts one step early and that point is left out.
SLOPE_SWEEP = (22.0, 28.5, 0.5)
SLOPE_OPTIONS = ".options reltol=1e-5"
SLOPE_RESIDUAL_V = 1e-6
SLOPE_JUMP_V = 0.2e-3
# code 0 has every tap switch open, so its R2 lacks the switch that the other codes carry
LADDER_CODES = range(1, bench.CODES)

# Electrical part
WINDOW_CODES = (0, 7, 15)
LOAD_PERIOD = 1e-6
READ_PERIODS = 10
# The window starts from the unsteered hints and turns the driver on at 1 us, because an operating
# point of the steered state with the sampling load did not converge at fast_hot, from the hints or
# from the unsteered solution. VREF settled within 1 uV by 12 us there, and two reads of 10 periods
# before the edge show what is left.
ENABLE_S = 1e-6
EDGE_S = 50e-6
READ_AFTER_BLANKING_S = 40e-6
STOP_S = EDGE_S + heating.BLANKING_S + READ_AFTER_BLANKING_S
# A 5 ns largest step keeps the time grid alike from one load period to the next, so the
# integration error of the 24 mV ripple repeats and cancels in every difference inside a window.
# Without it the period means scattered by 1 to 2 uV after the edge at reltol 1e-4, and reltol
# 1e-6 stopped on a timestep too small at VSS.
TIME_STEP = 5e-9
WINDOW_OPTIONS = ".options method=gear klu reltol=1e-5"
WINDOW_SAVED = "v(vref) v(xip.xbgr.d1) v(xip.xbgr.d2) v(xip.xbgr.c1) v(xip.xbgr.c2)"
# the rectified ripple keeps the transient within about 50 uV of the DC reading
WINDOW_GAP_V = 300e-6

# Noise part
LOWEST_HZ = 1e-3
HIGHEST_HZ = 100e3
POINTS_PER_DECADE = 20
FIT_CODES = 6


class Decks:
    """ngspice decks run at most PARALLEL at a time, with each part's ngspice minutes."""

    def __init__(self, folder):
        self.folder = folder
        self.waiting = []
        self.running = {}
        self.logs = {}
        self.minutes = defaultdict(float)

    def add(self, name, text, part, first=False):
        (self.folder / f"{name}.sp").write_text(text)
        self.waiting.insert(0 if first else len(self.waiting), (name, part))

    def _start(self):
        name, part = self.waiting.pop(0)
        out = open(self.folder / f"{name}.log", "w")
        err = open(self.folder / f"{name}.err", "w")
        process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=self.folder, stdout=out, stderr=err)
        self.running[name] = (process, out, err, part, time.monotonic())

    def stop(self):
        for process, out, err, *_ in self.running.values():
            process.kill()
            process.wait()
            out.close()
            err.close()
        self.running.clear()

    def run(self, names=None):
        """Runs decks until those named have finished, or all of them; returns their logs."""
        if names is None:
            names = set(self.logs) | set(self.running) | {name for name, _ in self.waiting}
        wanted = set(names)
        try:
            while not wanted <= set(self.logs):
                while self.waiting and len(self.running) < PARALLEL:
                    self._start()
                if not self.running:
                    raise BenchError(f"no deck left to run for {sorted(wanted - set(self.logs))}")
                time.sleep(0.5)
                for name, (process, out, err, part, start) in list(self.running.items()):
                    status = process.poll()
                    if status is None:
                        continue
                    out.close()
                    err.close()
                    del self.running[name]
                    self.minutes[part] += (time.monotonic() - start) / 60
                    self.logs[name] = bench.checked_log(self.folder, name, status)
        except BaseException:
            self.stop()
            raise
        return {name: self.logs[name] for name in wanted}


# Thermal part

def slope_deck(head, hints):
    """Every code in one continuous dc sweep around 25 C, stepped out from code 7 as the tempco
    sweep is."""
    start, stop, step = SLOPE_SWEEP
    lines = [head, bench.dc_environment(code=bench.START_CODE, hints=hints), SLOPE_OPTIONS, ".control",
             bench.OPTRAN, "op"]
    for code in range(bench.START_CODE - 1, -1, -1):
        lines += bench.set_code(code) + ["dc temp 25 25 1"]
    for code in range(bench.CODES):
        lines += bench.set_code(code) + [f"dc temp {start} {stop} {step}",
                                         f"wrdata slope_{code}.txt {bench.SWEEP_SAVED}"]
    return "\n".join(lines + [".endc", ".end", ""])


def slopes(folder, at):
    """dV/dT of every code at `at` from its sweep, and the largest rms residual of the fits."""
    values, worst = [], 0.0
    for code in range(bench.CODES):
        temperatures, (volts, balance, *headroom) = measure.read_wrdata(folder / f"slope_{code}.txt", 4)
        temperatures, volts = temperatures[1:], volts[1:]
        jump = max(abs(after - before) for before, after in zip(volts, volts[1:]))
        if max(abs(balance)) > bench.BALANCE_V or min(map(min, headroom)) < bench.HEADROOM_V or jump > SLOPE_JUMP_V:
            raise BenchError(f"the sweep of code {code} left the live state: inputs {max(abs(balance)) * 1e3:.2f} mV "
                             f"apart, headroom {min(map(min, headroom)):.2f} V, jump {jump * 1e6:.1f} uV")
        slope, residual = lockin.local_slope(temperatures, volts, at)
        if residual > SLOPE_RESIDUAL_V:
            raise BenchError(f"the sweep of code {code} is not smooth: {residual * 1e6:.2f} uV rms about its parabola")
        values.append(slope)
        worst = max(worst, residual)
    return values, worst


def offset_rises():
    return {name: 0.0 for name in bench.MAP_NAMES} | {"q1": OFFSET_K}


def resistor_rises(rise_by_device, power_w):
    """R2's reading rise less R1's at each code, in K; code k shorts the k lowest segments."""
    def mean(names):
        return sum(rise_by_device[name.upper()] for name in names) / len(names)

    r1 = mean(bench.R1_NAMES)
    upper = [name for name in bench.R2_NAMES if not name.startswith("xrs")]
    return [power_w * (mean(upper + [f"xrs{segment}" for segment in range(code + 1, bench.CODES)]) - r1)
            for code in range(bench.CODES)]


def resistor_ratios():
    """R2/R1 at codes 1 to 15 in units, every resistor being one rppd unit."""
    return {code: (len(bench.R2_NAMES) - code) / len(bench.R1_NAMES) for code in LADDER_CODES}


# Electrical part

def window_start(hints, folder):
    """The hints as initial conditions, the steered driver's own nodes left out as live_hints does."""
    start = folder / "window_start.inc"
    start.write_text("\n".join(line.replace(".nodeset", ".ic") for line in hints.read_text().splitlines()
                               if ".xsteer." not in line) + "\n")
    return start


def window_deck(head, start, code, into):
    """Code `code` with the steering at the other position, then one edge into `into`."""
    first_near = 0 if into == "near" else 1
    lines = [head, f".param code={code} heat=0 enable_time={ENABLE_S:g} first_near={first_near} "
             f"edge_time={EDGE_S:g}",
             f".include {bench.ROOT}/benches/supplies.inc", f".include {bench.ROOT}/benches/static_code.inc",
             f".include {bench.ROOT}/benches/steer_edge.inc", f".include {start}",
             f"Xip vdd vss vssh vddd vref {bench.TAPS} ah as ast syltrimref",
             f".include {bench.ROOT}/benches/adc_load.inc", ".temp 25", WINDOW_OPTIONS,
             ".control", f"save {WINDOW_SAVED}",
             # no XSPICE device here today; this keeps trtol at its default if one is added
             "set xtrtol=7",
             f"tran {TIME_STEP:g} {STOP_S + LOAD_PERIOD:g} 0 {TIME_STEP:g} uic", f"wrdata {window_name(code, into)}.txt {WINDOW_SAVED}",
             ".endc", ".end", ""]
    return "\n".join(lines)


def window_name(code, into):
    return f"window_{into}_{code}"


def read_window(folder, code, into, dc_volts):
    """The window's settled step and kick, checked for the live state and against the DC reading."""
    name = window_name(code, into)
    time_s, (vref, d1, d2, c1, c2) = measure.read_wrdata(folder / f"{name}.txt", 5)
    at_edge = {label: float(np.interp(EDGE_S, time_s, wave)) for label, wave in
               (("d1", d1), ("d2", d2), ("c1", c1), ("c2", c2))}
    balance = at_edge["d1"] - at_edge["d2"]
    headroom = min(at_edge["d1"] - at_edge["c1"], at_edge["d2"] - at_edge["c2"])
    if abs(balance) > bench.BALANCE_V or headroom < bench.HEADROOM_V:
        raise BenchError(f"{name} is not at the live equilibrium before its edge: inputs {balance * 1e3:.2f} mV "
                         f"apart, cascode headroom {headroom:.2f} V")
    window = lockin.edge_window(time_s, vref, EDGE_S, STOP_S, LOAD_PERIOD, READ_PERIODS)
    gap = measure.period_average(time_s, vref, EDGE_S, LOAD_PERIOD, READ_PERIODS) - dc_volts
    if abs(gap) > WINDOW_GAP_V:
        raise BenchError(f"{name} reads {gap * 1e6:.0f} uV from the DC reading of code {code} before its edge")
    return window, gap


# Noise part

def noise_deck(head, hints, code):
    """.noise of VREF at 25 C with the near heaters steered, at one code reached a step at a time.

    The steering is turned on from the solved unsteered state, as the steer bench does, because
    a fresh operating point of the steered state does not converge from the hints."""
    lines = [head, bench.dc_environment(code=bench.START_CODE, hints=hints), ".temp 25", ".control",
             bench.OPTRAN, "op", *steer.position_lines("near"), "alter vdds acmag=1",
             *bench.walk(bench.START_CODE, code), *bench.equilibrium_lines("noise_", code),
             f"noise v(vref) vdds dec {POINTS_PER_DECADE} {LOWEST_HZ:g} {HIGHEST_HZ:g}",
             "setplot previous", f"wrdata {noise_name(code)}.txt onoise_spectrum", ".endc", ".end", ""]
    return "\n".join(lines)


def noise_name(code):
    return f"spectrum_{code}"


def fitted(difference, what):
    try:
        return lockin_code(difference)
    except ImplausibleReadings as error:
        raise BenchError(f"the lock-in procedure refused the {what}: {error}") from None


def thermal_decks(header, netlist, hints):
    """The DC runs of the thermal part beside the heater-off trim run, by name."""
    head = bench.deck_head("lockin", header, netlist)
    offset_head = bench.deck_head("lockin, Q1 offset", header, netlist, offset_rises())
    return {"positions": steer.steer_deck(head + ".temp 25\n", hints),
            "offset": bench.trim_deck(offset_head, 0, "offset", hints),
            "slope": slope_deck(head, hints)}


def thermal_part(logs, off, folder):
    """The thermal d(k), the reading's rise, the steered power and the slope fits' residual.

    off holds the readings of the heater-off trim run, logs those of thermal_decks' runs."""
    values = bench.readings(logs["positions"], "steer_")
    bench.balanced(values)
    power_w = 1e-3 * steer.driver_figures(values)["steered_mw"]
    thermal_map = heating.steering_map(POSITIONS, FLOORPLAN, spread=False)
    rise = thermal_map["pair_k_per_w"] * power_w
    imbalance_k = (thermal_map["q1_k_per_w"] - thermal_map["q2_k_per_w"]) * power_w

    # The halves' temperatures differ by the rise, so the slope at their midpoint times the rise
    # is their difference for a parabola.
    slope, residual = slopes(folder, 25 + rise / 2)
    shifted = bench.readings(logs["offset"], "trim_")
    bench.balanced(off)
    bench.balanced(shifted)
    v_off = bench.series(off, "off_v")
    v_shifted = bench.series(shifted, "offset_v")
    share = heating.DEVICE_COUNTS["XQ1_"] / (heating.DEVICE_COUNTS["XQ1_"] + heating.DEVICE_COUNTS["XQ2_"])
    imbalance = [lockin.imbalance_sensitivity(after - before, OFFSET_K, share, code_slope)
                 for before, after, code_slope in zip(v_off, v_shifted, slope)]
    ratio = lockin.ratio_sensitivity({code: v_off[code] for code in LADDER_CODES}, resistor_ratios())
    thermal = lockin.thermal_difference(slope, rise, imbalance, imbalance_k, [ratio] * bench.CODES,
                                        resistor_rises(thermal_map["rise"], power_w))
    return thermal, rise, power_w, residual


def main():
    started = time.monotonic()
    header, netlist, folder = bench.signoff_files()
    head = bench.deck_head("lockin", header, netlist)
    hints_start = time.monotonic()
    hints = bench.live_hints(head, folder)
    decks = Decks(folder)
    decks.minutes["thermal"] += (time.monotonic() - hints_start) / 60

    decks.add("sweep", bench.sweep_deck(head, hints), "thermal")
    decks.add("off", bench.trim_deck(head, 0, "off", hints), "thermal")
    for name, text in thermal_decks(header, netlist, hints).items():
        decks.add(name, text, "thermal")
    start = window_start(hints, folder)
    for code in WINDOW_CODES:
        for into in ("near", "dump"):
            decks.add(window_name(code, into), window_deck(head, start, code, into), "electrical")

    # Thermal part
    logs = decks.run(["positions", "off", "offset", "slope"])
    off = bench.readings(logs["off"], "trim_")
    thermal, rise, power_w, residual = thermal_part(logs, off, folder)
    v_off = bench.series(off, "off_v")

    # the noise run starts at the code of the thermal part alone and is run again if the
    # electrical part moves it
    noise_code = fitted(thermal.total, "thermal part alone").code
    decks.add(noise_name(noise_code), noise_deck(head, hints, noise_code), "noise", first=True)

    # Electrical part, linear between the codes read
    decks.run([window_name(code, into) for code in WINDOW_CODES for into in ("near", "dump")])
    electrical, drifts, gaps = {}, [], []
    for code in WINDOW_CODES:
        into_near, gap_near = read_window(folder, code, "near", v_off[code])
        into_dump, gap_dump = read_window(folder, code, "dump", v_off[code])
        electrical[code] = lockin.in_phase(into_near, into_dump)
        drifts += [window.start_drift for window in (into_near, into_dump)]
        drifts += [window.end_drift for window in (into_near, into_dump)]
        gaps += [gap_near, gap_dump]
    difference = [heat + wire for heat, wire in zip(thermal.total, lockin.by_code(electrical))]

    result = fitted(difference, "readings")
    if result.code != noise_code:
        decks.add(noise_name(result.code), noise_deck(head, hints, result.code), "noise", first=True)
    decks.run()
    bench.balanced(bench.readings(decks.logs[noise_name(result.code)], "noise_"))

    # Noise part, an estimate from .noise through the reading's own response
    frequency, density = noise.read_spectrum(folder / f"{noise_name(result.code)}.txt")
    covariance = lockin.reading_covariance(frequency, density, FIT_CODES)
    code_noise = lockin.zero_rms(covariance, result.codes, result.zero, result.slope)

    chain_start = time.monotonic()
    temperatures, table = bench.temperature_table(head, hints, folder)
    decks.minutes["thermal"] += (time.monotonic() - chain_start) / 60
    best, _ = measure.best_code(temperatures, table)

    print("# noise_code_rms and reading_noise_uv are estimates from .noise, read through the "
          "lock-in's square-wave response and the line fit", file=sys.stderr)
    code = result.code
    bench.print_figures({
        "lockin_code": code,
        "best_code": best,
        "lockin_code_error": abs(code - best),
        "lockin_zero": result.zero,
        "outside": int(result.outside),
        "lockin_rise_k": rise,
        "steered_mw": 1e3 * power_w,
        "step_uv": 1e6 * thermal.step,
        "imbalance_uv": 1e6 * thermal.imbalance[code],
        "resistor_uv": 1e6 * thermal.resistor[code],
        "slope_residual_uv": 1e6 * residual,
        "electrical_uv": 1e6 * max(abs(value) for value in electrical.values()),
        **{f"electrical_code{window_code}_uv": 1e6 * value for window_code, value in electrical.items()},
        "window_drift_uv": 1e6 * max(map(abs, drifts)),
        "window_dc_gap_uv": 1e6 * max(map(abs, gaps)),
        "noise_code_rms": code_noise,
        "reading_noise_uv": 1e6 * math.sqrt(covariance[0]),
        "thermal_min": decks.minutes["thermal"],
        "electrical_min": decks.minutes["electrical"],
        "noise_min": decks.minutes["noise"],
        "wall_min": (time.monotonic() - started) / 60,
    })


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError) as error:
        sys.exit(f"lockin: {error}")
