"""Shared pieces of the command benches: decks, heating, ngspice runs and readings."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from syltrimref import measure  # noqa: E402

CODES = 16

# 10 K/mW between the heater's power and the core pair, from the specification
THERMAL_RESISTANCE_K_PER_MW = 10.0


# print rather than echo for VREF, because echo keeps six digits (10 uV)
FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)$")
TAPS = " ".join(f"a{code}" for code in range(1, CODES))


# static code through the buffers, 1 Ohm supplies and the sampling load's average
DC_ENVIRONMENT = """
.param code={code} heat={heat} steering={steering}
.include {root}/benches/supplies.inc
.include {root}/benches/static_code.inc
.include {root}/benches/steer_pins.inc
{hints}
Xip vdd vss vssh vddd vref {taps} ah as ast {ip}
RADC vref 0 500k
XCADC vref 0 cap_cmim w=36.5u l=36.5u
"""

# a start near the live state, so the settling never depends on the start-up circuit
# The emitters are set too, because the extracted core's 17 and 31 fF on E and E2 cannot
# follow a VB that starts at 1.04 V, and the first step then fails.
SETTLE_START = (".ic v(vref)=1.2 v(xip.xbgr.vb)=1.04 v(xip.xbgr.nb)=0.66 "
                "v(xip.xbgr.c1)=1.19 v(xip.xbgr.c2)=1.19 "
                "v(xip.xbgr.xcore.e)=0.39 v(xip.xbgr.xcore.e2)=0.445")
SETTLE_TIME = 100e-6
SETTLE_STEP = 0.1e-6

# Newton, gmin and source stepping fail at some points of slow_cold, and ngspice then falls
# back on a transient from the supplies. Its default 10 us stops while VREF is still slewing,
# so it runs for 500 us here. That transient can also end in the latched state above 1.6 V,
# where both collectors saturate and the amplifier's inputs are equal, so every DC reading is
# checked for a balanced input and for headroom across both cascodes.
OPTRAN = "optran 1 1 1 100n 500u 0"
# a mismatch sample's own offset reaches several mV, a slewing loop's 100 mV and more
BALANCE_V = 20e-3
# The live state keeps 0.87 V or more across each cascode at every corner, and a false DC
# solution at slow_cold kept 0.15 to 0.41 V.
HEADROOM_V = 0.5
EQUILIBRIUM = ("let balance = v(xip.xbgr.d1)-v(xip.xbgr.d2)\n"
               "let headroom1 = v(xip.xbgr.d1)-v(xip.xbgr.c1)\n"
               "let headroom2 = v(xip.xbgr.d2)-v(xip.xbgr.c2)")


def dc_environment(code=0, heat=0, ip="syltrimref", hints=None, steer=0):
    included = f".include {hints}" if hints else ""
    return DC_ENVIRONMENT.format(code=code, heat=heat, steering=steer, root=ROOT, hints=included,
                                 taps=TAPS, ip=ip)


def live_hints(head, folder, code=7, heat=0, ip="syltrimref", start=None):
    """Operating-point hints for this corner, from a transient that settles at the live state.

    Newton does not find the closed loop from zero, so every DC analysis starts from the last
    point of this run. It starts near the live state with the supplies already up, so a fault
    in the start-up circuit cannot hand the DC benches a dead state. With start (the hints of
    an earlier run) every node begins where that run ended, which turns only the heater on.

    The steered driver's own nodes are left out of that start. Held at their rails with STEN
    low, they settle within nanoseconds, but set by .ic beside the supply's they stopped the
    first step with a timestep too small on its source's gate. In some mismatch samples the
    first step still stopped at a HEAT heater, from the earlier run's end or from the start near
    the live state. The next start is then tried, the last with a first step ten times shorter,
    and each start that failed is recorded in the run folder."""
    name = f"settle_{code}_{heat}"

    def deck(initial, step):
        return "\n".join([head, dc_environment(code, heat, ip), initial, ".options method=gear",
                           ".control", f"tran {step:g} {SETTLE_TIME:g} {SETTLE_TIME - 1e-6:g} uic",
                           "set filetype=ascii", f"write {name}.raw", ".endc", ".end", ""])

    starts = [(SETTLE_START, SETTLE_STEP), (SETTLE_START, SETTLE_STEP / 10)]
    if start:
        earlier = "\n".join(line.replace(".nodeset", ".ic") for line in start.read_text().splitlines()
                            if ".xsteer." not in line)
        starts.insert(0, (earlier, SETTLE_STEP))
    failures = []
    for initial, step in starts:
        try:
            run(deck(initial, step), folder, name)
            break
        except BenchError as error:
            failures.append(str(error))
    else:
        raise BenchError(f"no start of {name} settled: {'; '.join(failures)}")
    if failures:
        (folder / f"{name}_fallback.txt").write_text("".join(f"start {index} failed: {error}\n"
                                                             for index, error in enumerate(failures)))

    # .nodeset lines for every circuit node at the last point, the supplies' own nodes included
    raw, hints = folder / f"{name}.raw", folder / f"{name}.inc"
    point = last_point(raw)
    lines = [f".nodeset {node}={value:5g}" for node, value in sorted(point.items())
             if node.startswith("v(") and "#" not in node]
    if not lines:
        raise BenchError(f"{raw} holds no node voltages")
    hints.write_text("\n".join(lines) + "\n")
    return hints


def last_point(raw):
    """Node voltages at the last time point of an ASCII raw file."""
    try:
        lines = raw.read_text().splitlines()
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split()[-1])
        start = lines.index("Variables:") + 1
        names = [lines[start + index].split()[1] for index in range(count)]
        values = [line.split()[-1] for line in lines[lines.index("Values:") + 1:] if line.strip()]
        return dict(zip(names, (float(value) for value in values[-count:])))
    except (OSError, StopIteration, ValueError, IndexError) as error:
        raise BenchError(f"unreadable raw file {raw}: {error}") from None


class BenchError(RuntimeError):
    pass


def signoff_files():
    """The header and netlist that signoff hands a command bench."""
    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        raise BenchError(f"{missing.args[0]} is not set; run this bench through signoff") from None
    for path in (header, netlist):
        if not path.is_file():
            raise BenchError(f"{path} is missing")
    return header, netlist, folder


# R1 from E2 to E, then R2 from E down through the trim segments, in the order of the chain
R1_NAMES = [f"xr1_{k}" for k in range(1, 19)]
R2_NAMES = [f"xr2_{k}" for k in range(1, 57)] + [f"xrs{k}" for k in range(15, 0, -1)]
MAP_NAMES = ["q1", "q2"] + R1_NAMES + R2_NAMES


def _chain(resistors, start, stop):
    """Indices of the resistors met walking from net start to net stop, one at a time.

    Every net on the way must touch exactly one resistor not yet walked."""
    order, net = [], start
    left = dict(resistors)
    while net != stop:
        touching = [index for index, ends in left.items() if net in ends]
        if len(touching) != 1:
            raise BenchError(f"the resistor chain branches or ends at net {net} "
                             f"({len(touching)} resistors)")
        index = touching[0]
        first, second = left.pop(index)
        net = second if first == net else first
        order.append(index)
    return order


def heated_netlist(netlist_text):
    """Copy of the netlist in which the pair and R1/R2 follow the heating parameters.

    Every pair unit and PTAT resistor takes core_rise (the uniform rise) plus its own map_
    parameter (the heating map's rise, zero unless a bench sets it). Devices are found by their
    nets, not their names, so the same code serves the schematic and Magic's extraction (X0,
    X1, ...). A pair unit is an npn13G2 whose collector is C1 (Q1) or C2 (Q2), and the units of
    each share one map parameter, because they are in parallel on the same nets. The PTAT
    resistors are the chain from E2 to E (R1) and on from E to VSS (R2 and the trim segments),
    named in the order the walk meets them, which is also the layout's order. The dummies with
    both ends on VSS are left alone. The extraction drops the instance parameter selft=0 of the
    schematic, so it is put back on every npn13G2 of the core that lacks it.

    The extraction holds the pair's dummy ring as npn13G2 devices with all four terminals on
    VSS. Such a device carries no current and holds no charge at any bias, and the schematic
    has none, but ngspice's VBIC model fails Newton's convergence test near zero bias: one of
    them alone in a deck takes 229 iterations to an operating point, against 3 without it, and
    the 28 of the ring made every operating point on the extraction 10 to 30 times slower.
    They are left out of the copy, each named in a comment; their wiring capacitance stays."""
    lines = []
    in_core = False
    bjt = 0
    resistors = {}
    for line in netlist_text.splitlines():
        stripped = line.strip()
        words = stripped.lower().split()
        if words[:2] == [".subckt", "core"]:
            in_core = True
        elif words[:1] == [".ends"] and in_core:
            in_core = False
        elif in_core and words[5:6] == ["npn13g2"] and len(set(words[1:5])) == 1:
            line = f"* shorted dummy left out: {stripped}"
        elif in_core and "npn13g2" in words[1:6]:
            line = stripped if "selft=" in stripped.lower() else f"{stripped} selft=0"
            if words[1] in ("c1", "c2"):
                unit = "q1" if words[1] == "c1" else "q2"
                line = f"{line} dtemp={{core_rise+map_{unit}}}"
                bjt += 1
        elif in_core and "rppd" in words[1:5] and words[1:3] != ["vss", "vss"]:
            resistors[len(lines)] = (words[1], words[2])
            line = stripped
        lines.append(line)
    if bjt != 36:
        raise BenchError(f"heating reached {bjt} pair units, expected 36")
    r1 = _chain(resistors, "e2", "e")
    r2 = _chain({index: ends for index, ends in resistors.items() if index not in r1}, "e", "vss")
    if len(r1) != len(R1_NAMES) or len(r2) != len(R2_NAMES) or len(r1) + len(r2) != len(resistors):
        raise BenchError(f"the PTAT chain holds {len(r1)} resistors of R1 and {len(r2)} of R2 "
                         f"with {len(resistors) - len(r1) - len(r2)} left over, expected "
                         f"{len(R1_NAMES)}, {len(R2_NAMES)} and none")
    for index, name in zip(r1 + r2, R1_NAMES + R2_NAMES):
        lines[index] = f"{lines[index]} trise={{core_rise+map_{name}}}"
    return "\n".join(lines) + "\n"


def map_parameters(rises=None):
    """The .param lines of the map's rises in K, by MAP_NAMES; zero without a map."""
    rises = rises or {}
    unknown = set(rises) - set(MAP_NAMES)
    if unknown:
        raise BenchError(f"rises for devices the map does not know: {sorted(unknown)}")
    if rises and len(rises) != len(MAP_NAMES):
        raise BenchError(f"the map gives {len(rises)} rises, expected {len(MAP_NAMES)}")
    return "\n".join(f".param map_{name}={rises.get(name, 0.0):.6g}" for name in MAP_NAMES)


def deck_head(title, header, netlist, rises=None):
    """First lines of a deck: the corner's header, a heatable copy of the netlist, the macro.

    rises, by MAP_NAMES in K, sets the heating map's rise of every pair unit and PTAT resistor."""
    text = netlist.read_text()
    if "core_rise" not in text:
        copy = Path(os.environ.get("SIGNOFF_DIR", netlist.parent)) / f"{netlist.stem}_heatable.spice"
        copy.write_text(heated_netlist(text))
        netlist = copy
    return "\n".join([
        f"* {title}",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'ip/bgr.spice'}",
        f".include {ROOT / 'ip/syltrimref.spice'}",
        ".param core_rise=0",
        map_parameters(rises),
        "",
    ])


def run_all(decks, folder):
    """Runs several decks at once, one ngspice thread each; returns their logs by name."""
    started = {}
    for name, text in decks.items():
        (folder / f"{name}.sp").write_text(text)
        # the models' warnings go to stderr, kept apart so they cannot split an echoed line
        out = open(folder / f"{name}.log", "w")
        err = open(folder / f"{name}.err", "w")
        started[name] = (subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder,
                                          stdout=out, stderr=err), out, err)
    logs = {}
    for name, (process, out, err) in started.items():
        status = process.wait()
        out.close()
        err.close()
        logs[name] = checked_log(folder, name, status)
    return logs


def checked_log(folder, name, status):
    log = folder / f"{name}.log"
    text = log.read_text(errors="replace")
    both = text + (folder / f"{name}.err").read_text(errors="replace")
    errors = [line for line in both.splitlines()
              if line.lstrip().lower().startswith("error") or "simulation interrupted" in line.lower()
              or "timestep too small" in line.lower()]
    if status != 0 or errors:
        raise BenchError(f"ngspice failed on {folder / name}.sp (exit {status}): {errors[:3]}; see {log}")
    return text


def run(deck_text, folder, name):
    """Runs one deck in folder; returns its log, raising on any ngspice error."""
    return run_all({name: deck_text}, folder)[name]


def readings(log_text, prefix):
    """Values echoed as 'prefix_NAME = number'."""
    values = {}
    for line in log_text.splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1).startswith(prefix):
            try:
                value = float(match.group(2))
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                raise BenchError(f"unreadable value in '{line.strip()}'")
            values[match.group(1)[len(prefix):]] = value
    return values


def series(values, name, count=CODES):
    missing = [code for code in range(count) if f"{name}{code}" not in values]
    if missing:
        raise BenchError(f"no reading {name} for codes {missing}")
    return [values[f"{name}{code}"] for code in range(count)]


def set_code(code, heat=0):
    """Control lines that move the static code and heater pins without a reset.

    alter keeps the last solution as the next starting point, where alterparam and reset
    would send every operating point back to the hints and cost a gmin stepping each. An open
    input is 1 GOhm, as in static_code.inc, because 1 TOhm left each solve's rounding at 30 uV."""
    lines = []
    for tap in range(1, CODES):
        on = tap == code
        lines.append(f"alter rah{tap} resistance={'1k' if on else '1G'}")
        lines.append(f"alter ral{tap} resistance={'1G' if on else '1k'}")
    lines.append(f"alter rhh resistance={'1k' if heat else '1G'}")
    lines.append(f"alter rhl resistance={'1G' if heat else '1k'}")
    return lines


def equilibrium_lines(prefix, tag):
    return [EQUILIBRIUM, f'echo "{prefix}balance{tag} = $&balance"',
            f'echo "{prefix}headroom1_{tag} = $&headroom1"', f'echo "{prefix}headroom2_{tag} = $&headroom2"']


def balanced(values):
    """Raises unless every echoed reading has balanced amplifier inputs and cascode headroom."""
    balance = {key: value for key, value in values.items() if key.startswith("balance")}
    headroom = {key: value for key, value in values.items() if key.startswith("headroom")}
    if not balance or len(headroom) != 2 * len(balance):
        raise BenchError("no amplifier balance and cascode headroom were echoed")
    off = {key: value for key, value in balance.items() if abs(value) > BALANCE_V}
    low = {key: value for key, value in headroom.items() if value < HEADROOM_V}
    if off or low:
        raise BenchError(f"not the live equilibrium: inputs {off}, cascode headroom {low}")


def walk(start, end, heat=0):
    """Control lines that step the code one at a time from start to end, solving at each."""
    step = 1 if end > start else -1
    lines = []
    for code in range(start + step, end + step, step):
        lines += set_code(code, heat) + ["op"]
    return lines


TEMPERATURES = list(range(-20, 90, 5))
# largest VREF change between neighbouring points of a sweep; the steepest code moves about
# 0.5 mV in 5 K, a point on a false solution by tens of mV
SWEEP_JUMP_V = 2e-3
SWEEP_SAVED = ("v(vref) v(xip.xbgr.d1)-v(xip.xbgr.d2) v(xip.xbgr.d1)-v(xip.xbgr.c1) "
               "v(xip.xbgr.d2)-v(xip.xbgr.c2)")


def sweep_deck(head, hints):
    """All codes, heater off, -20 to 85 C in 5 K steps, each sweep from 25 C outward.

    Every code change is solved as the first point of a dc sweep, which starts from the last
    solution. An op there gives the same points, but at fast_hot each op fell back on gmin
    stepping and took about 9 s, against under a second for a sweep point."""
    lines = [head, dc_environment(code=7, hints=hints), ".control", OPTRAN, "op"]
    for code in range(6, -1, -1):
        lines += set_code(code) + ["dc temp 25 25 1"]
    for code in range(CODES):
        lines += set_code(code)
        lines += ["dc temp 25 85 5", f"wrdata sweep_up_{code}.txt {SWEEP_SAVED}",
                  "dc temp 25 -20 -5", f"wrdata sweep_down_{code}.txt {SWEEP_SAVED}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def chain_deck(head, hints, codes):
    """The given codes as chains of operating points, each temperature from the one before.

    ngspice solves the first point of a dc temp sweep afresh, and at slow_cold some sweeps
    landed on points that are not solutions of the circuit. A chain does not, but each of its
    points costs an op, so only the codes whose sweep failed are run this way."""
    lines = [head, dc_environment(code=7, hints=hints), ".control", OPTRAN, "op"]
    position = 7
    for code in codes:
        lines += walk(position, code)
        position = code
        for temperature in range(20, -25, -5):
            lines += [f"option temp={temperature}", "op"]
        for index, temperature in enumerate(TEMPERATURES):
            tag = f"{code}_{index}"
            lines += [f"option temp={temperature}", "op", f"let chain_v{tag} = v(vref)",
                      f"print chain_v{tag}", *equilibrium_lines("chain_", tag)]
        lines += ["option temp=25", "op"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def reading_lines(name, code):
    """VREF, the heater's and driver's power, the power drawn from VDD (through the 1 Ohm RDD)
    and the amplifier's equilibrium at one code."""
    return ["op", f"let trim_{name}_v{code} = v(vref)", f"print trim_{name}_v{code}",
            "let power = 1e3*(v(xip.xbgr.hc)-v(vssh))*v(vssh)", f'echo "trim_{name}_mw{code} = $&power"',
            "let driver = 1e3*(v(vdd)-v(xip.xbgr.hc))*v(vssh)", f'echo "trim_{name}_driver_mw{code} = $&driver"',
            "let supply = 1e3*v(vdd)*(v(vdds)-v(vdd))", f'echo "trim_{name}_supply_mw{code} = $&supply"',
            *equilibrium_lines("trim_", f"{name}{code}")]


# the code that each trim run starts from
START_CODE = 7


def trim_deck(head, heat, name, hints, rise=0.0):
    """Every code at 25 C, stepped from code 7 outward with the heater held in one state.

    Each operating point starts from the last, and the hints serve the first of each run,
    because a jump of the heater or of several codes at once can leave Newton stranded."""
    lines = [head.replace(".param core_rise=0", f".param core_rise={rise:.6g}"),
             dc_environment(code=START_CODE, heat=heat, hints=hints), ".temp 25", ".control", OPTRAN]
    for run in (range(START_CODE, CODES), range(START_CODE - 1, -1, -1)):
        lines += ["reset" if run.start == START_CODE - 1 else "op"]
        for code in run:
            lines += set_code(code, heat) + reading_lines(name, code)
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def unheated_runs(head, folder, hints_off, hints_on):
    """The trim runs at 25 C with the heater off and with it on but no heating, side by side.

    Returns each run's readings, checked for the live equilibrium."""
    logs = run_all({"off": trim_deck(head, 0, "off", hints_off),
                    "cold": trim_deck(head, 1, "cold", hints_on)}, folder)
    runs = []
    for name in ("off", "cold"):
        values = readings(logs[name], "trim_")
        balanced(values)
        runs.append(values)
    return runs


def second_start_deck(head, heat, name, hints):
    """Code 7 alone, with the heater in state heat, solved from the other heater state's hints.

    Its reading is a second start of the first point of the trim run in this heater state, and
    the two differ by as much as the DC solution is resolved (design notes, resolution of a DC
    reading)."""
    lines = [head, dc_environment(code=START_CODE, heat=heat, hints=hints), ".temp 25", ".control",
             OPTRAN, "op", f"let trim_{name}_v = v(vref)", f"print trim_{name}_v",
             *equilibrium_lines("trim_", name), ".endc", ".end", ""]
    return "\n".join(lines)


def sweep_fault(temperatures, volts, balance, headroom):
    """Why one code's sweep is not the live state, or None."""
    if temperatures != list(map(float, TEMPERATURES)):
        return f"temperatures {temperatures}"
    worst = max(abs(value) for value in balance)
    least = min(headroom)
    jump = max(abs(after - before) for before, after in zip(volts, volts[1:]))
    if worst > BALANCE_V or least < HEADROOM_V or jump > SWEEP_JUMP_V:
        return (f"inputs {worst * 1e3:.1f} mV apart, cascode headroom {least:.2f} V, "
                f"jump {jump * 1e3:.1f} mV between neighbouring points")
    return None


def read_sweeps(folder):
    """VREF of every code from the sweep files, and the codes whose sweep is not the live state."""
    table, faults = {}, {}
    for code in range(CODES):
        up_t, (up_v, up_balance, *up_headroom) = measure.read_wrdata(folder / f"sweep_up_{code}.txt", 4)
        down_t, (down_v, down_balance, *down_headroom) = measure.read_wrdata(folder / f"sweep_down_{code}.txt", 4)
        temperatures = [float(value) for value in list(down_t[::-1]) + list(up_t[1:])]
        volts = list(down_v[::-1]) + list(up_v[1:])
        fault = sweep_fault(temperatures, volts, list(up_balance) + list(down_balance),
                            [value for check in up_headroom + down_headroom for value in check])
        if fault:
            faults[code] = fault
        else:
            table[code] = volts
    return table, faults


def read_chain(log_text, codes):
    """VREF of the chained codes from the chain deck's log; raises if any left the live state."""
    values = readings(log_text, "chain_")
    table = {}
    for code in codes:
        volts = series(values, f"v{code}_", len(TEMPERATURES))
        tags = [f"{code}_{index}" for index in range(len(TEMPERATURES))]
        try:
            balance = [values[f"balance{tag}"] for tag in tags]
            headroom = [values[f"headroom{side}_{tag}"] for tag in tags for side in (1, 2)]
        except KeyError as missing:
            raise BenchError(f"the chain of code {code} echoed no {missing.args[0]}") from None
        fault = sweep_fault(list(map(float, TEMPERATURES)), volts, balance, headroom)
        if fault:
            raise BenchError(f"code {code} left the live equilibrium in its chain too: {fault}")
        table[code] = volts
    return table


def temperature_table(head, hints, folder):
    """VREF of every code over -20 to 85 C: the sweeps, and a chain for each code they fail.

    The sweep deck must have run in folder."""
    table, faults = read_sweeps(folder)
    if faults:
        codes = sorted(faults)
        print(f"# sweeps of codes {codes} left the live state ({faults[codes[0]]}); "
              "they are run again as chains of operating points", file=sys.stderr)
        table.update(read_chain(run(chain_deck(head, hints, codes), folder, "chain"), codes))
    return list(map(float, TEMPERATURES)), [table[code] for code in range(CODES)]


def tian_lines(here, node, sweep, low_hz, name, record=""):
    """Control lines of Tian's two-injection loop gain at the break whose sources are v.{here}vi and
    i.{here}ii, read at node: the voltage-injection run (vv, iv), the current-injection run (vi2,
    ii2), and the phase margin, unity-gain frequency, gain margin and gain at low_hz echoed under
    name.format(figure). record, if given, is a file that takes gain and phase."""
    lines = [f"alter v.{here}vi acmag=1", f"alter i.{here}ii acmag=0", f"ac {sweep}",
             f"let vv = v({node})", f"let iv = i(v.{here}vi)", "set voltage_run = $curplot",
             f"alter v.{here}vi acmag=0", f"alter i.{here}ii acmag=1", f"ac {sweep}",
             f"let vi2 = v({node})", f"let ii2 = i(v.{here}vi)",
             "let vv = {$voltage_run}.vv", "let iv = {$voltage_run}.iv",
             "let loopgain = -1/(1-1/(2*(iv*vi2-vv*ii2)+vv+ii2))",
             "let gain_db = db(loopgain)", "let phase_deg = 180/pi*cph(loopgain)"]
    if record:
        lines.append(f"wrdata {record} gain_db phase_deg")
    lines += ["meas ac ugf when gain_db=0", "meas ac phase_at_ugf find phase_deg at=ugf",
              "let margin = 180 + phase_at_ugf", "meas ac f180 when phase_deg=-180",
              "meas ac gain_at_f180 find gain_db at=f180", "let gain_margin = -gain_at_f180",
              f"meas ac dc_gain find gain_db at={low_hz:g}"]
    for figure, vector in (("pm_deg", "margin"), ("ugf_hz", "ugf"), ("gm_db", "gain_margin"),
                           ("dc_gain_db", "dc_gain")):
        lines.append(f'echo "{name.format(figure)} = $&{vector}"')
    return lines


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
