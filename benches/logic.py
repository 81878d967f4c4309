#!/usr/bin/env python3
"""logic bench: trimseq in Icarus around the VREF model, its lock-in sequence and its reset test."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from syltrimref.procedure import CODES, ImplausibleReadings, choose_code  # noqa: E402

BENCH = ROOT / "benches" / "logic"
MODEL_PARAMETERS = ROOT / "build" / "model"
RTL = [ROOT / "rtl" / "trimseq.sv"]
STEPS = 2 * CODES

SEQUENCE_SOURCES = RTL + [BENCH / "vref_pkg.sv", BENCH / "vref_model.sv", BENCH / "sequence_tb.sv"]
RESET_SOURCES = RTL + [BENCH / "reset_tb.sv"]
LOCKIN_SOURCES = RTL + [BENCH / "lockin_tb.sv"]

# Short lock-in runs, at 1 MHz and 10 MHz. The first has 3 cycles a half period and a warm-up
# longer than a code, the second a half period of one cycle and a warm-up shorter than a code.
LOCKIN_RUNS = (
    {"PeriodCycles": 6, "PairsPerCode": 3, "WarmupPairs": 5, "ClockNs": 1000},
    {"PeriodCycles": 2, "PairsPerCode": 2, "WarmupPairs": 1, "ClockNs": 100},
)

FIGURE = re.compile(r"^(\w+) = (-?\d+)$")
MESSAGE = re.compile(r"^FAIL: ")
FINISH = re.compile(r"^\S+:\d+: \$finish called at \d+ \(\w+\)$")


class BenchError(RuntimeError):
    pass


def parse_output(text, names):
    """Integer figures of a testbench's output, every other line a failure message or $finish."""
    figures = {}
    messages = []
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.strip()
        if not line or FINISH.match(line):
            continue
        if MESSAGE.match(line):
            messages.append(line)
            continue
        match = FIGURE.match(line)
        if not match:
            raise BenchError(f"line {number} not understood: {line!r}")
        name, value = match.group(1), int(match.group(2))
        if name not in names:
            raise BenchError(f"line {number} prints an unexpected figure {name}")
        if name in figures:
            raise BenchError(f"{name} printed twice")
        if value < 0:
            raise BenchError(f"{name} is negative ({value})")
        figures[name] = value

    missing = [name for name in names if name not in figures]
    if missing:
        raise BenchError(f"no {', '.join(missing)} in the output")
    return figures, messages


def read_readings(path):
    """VREF at steps 0 to 31 from the tester's file, one 'step volts' line a step."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no readings file {path}")

    values = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if len(fields) != 2:
            raise BenchError(f"{path.name} line {number} not understood: {line!r}")
        try:
            step, volts = int(fields[0]), float(fields[1])
        except ValueError:
            raise BenchError(f"{path.name} line {number} not understood: {line!r}") from None
        if step != len(values):
            raise BenchError(f"{path.name} line {number} is step {step}, expected {len(values)}")
        if not math.isfinite(volts):
            raise BenchError(f"{path.name} step {step} is not finite")
        values.append(volts)

    if len(values) != STEPS:
        raise BenchError(f"{path.name} holds {len(values)} readings, expected {STEPS}")
    return values


def procedure_check(readings, model_best_code):
    """Failed checks (0 or 1), the procedure's code or None, and a message for a miss."""
    try:
        result = choose_code(readings[:CODES], readings[CODES:])
    except ImplausibleReadings as error:
        return 1, None, f"FAIL: the procedure refused the readings: {error}"
    if result.code != model_best_code:
        return 1, result.code, f"FAIL: the procedure picked code {result.code}, the model's best is {model_best_code}"
    return 0, result.code, None


def lockin_halves(settings):
    """Half periods of a lock-in sequence: four a pair of periods, over the warm-up and 16 codes."""
    return 4 * (settings["WarmupPairs"] + 16 * settings["PairsPerCode"])


def lockin_check(figures, settings):
    """Failed checks (0 or 1) and a message when a lock-in run checked another number of halves,
    which means that the testbench stopped early or ran with other parameters than these."""
    expected = lockin_halves(settings)
    if figures["halves"] != expected:
        return 1, (f"FAIL: lock-in run {settings} checked {figures['halves']} half periods, "
                   f"expected {expected}")
    return 0, None


def run(command, folder):
    done = subprocess.run([str(part) for part in command], cwd=folder, capture_output=True, text=True)
    if done.returncode != 0:
        raise BenchError(f"{Path(str(command[0])).name} exited with {done.returncode}\n"
                         f"{done.stdout[-2000:]}{done.stderr[-2000:]}")
    return done.stdout


def simulate(name, sources, folder, plusargs=(), top=None, parameters=None):
    top = top or f"{name}_tb"
    image = folder / f"{name}.vvp"
    overrides = [f"-P{top}.{key}={value}" for key, value in (parameters or {}).items()]
    if not (MODEL_PARAMETERS / "syltrimref_params.svh").is_file():
        raise BenchError(f"no {MODEL_PARAMETERS / 'syltrimref_params.svh'}; run make model first")
    run(["iverilog", "-g2012", "-Wall", "-I", BENCH, "-I", MODEL_PARAMETERS, "-s", top, *overrides,
         "-o", image, *sources], folder)
    output = run(["vvp", "-n", image, *plusargs], folder)
    (folder / f"{name}.log").write_text(output)
    return output


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    folder.mkdir(parents=True, exist_ok=True)
    readings_file = folder / "readings.txt"
    readings_file.unlink(missing_ok=True)

    sequence, sequence_messages = parse_output(
        simulate("sequence", SEQUENCE_SOURCES, folder, [f"+readings={readings_file}"]),
        ("failures", "model_best_code"))
    reset, reset_messages = parse_output(
        simulate("reset", RESET_SOURCES, folder), ("failures", "unknown_outputs"))

    lockin_failures, lockin_messages, halves = 0, [], 0
    for number, settings in enumerate(LOCKIN_RUNS, start=1):
        figures, messages = parse_output(
            simulate(f"lockin_{number}", LOCKIN_SOURCES, folder, top="lockin_tb",
                     parameters=settings),
            ("failures", "halves"))
        count_failed, message = lockin_check(figures, settings)
        lockin_failures += figures["failures"] + count_failed
        lockin_messages += messages + ([message] if message else [])
        halves += figures["halves"]

    procedure_failures, code, message = procedure_check(read_readings(readings_file),
                                                        sequence["model_best_code"])
    messages = sequence_messages + reset_messages + lockin_messages + ([message] if message else [])
    for line in messages:
        print(line, file=sys.stderr)

    failures = sequence["failures"] + reset["failures"] + lockin_failures + procedure_failures
    print(f"failures = {failures}")
    print(f"unknown_outputs = {reset['unknown_outputs']}")
    print(f"lockin_halves = {halves}")
    print(f"model_best_code = {sequence['model_best_code']}")
    if code is not None:
        print(f"procedure_code = {code}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError) as error:
        sys.exit(f"logic: {error}")
