#!/usr/bin/env python3
"""logic bench: trimseq in Icarus around the VREF model, and its reset test."""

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


def run(command, folder):
    done = subprocess.run([str(part) for part in command], cwd=folder, capture_output=True, text=True)
    if done.returncode != 0:
        raise BenchError(f"{Path(str(command[0])).name} exited with {done.returncode}\n"
                         f"{done.stdout[-2000:]}{done.stderr[-2000:]}")
    return done.stdout


def simulate(name, sources, folder, plusargs=()):
    image = folder / f"{name}.vvp"
    if not (MODEL_PARAMETERS / "syltrimref_params.svh").is_file():
        raise BenchError(f"no {MODEL_PARAMETERS / 'syltrimref_params.svh'}; run make model first")
    run(["iverilog", "-g2012", "-Wall", "-I", BENCH, "-I", MODEL_PARAMETERS, "-s", f"{name}_tb", "-o", image, *sources], folder)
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

    procedure_failures, code, message = procedure_check(read_readings(readings_file),
                                                        sequence["model_best_code"])
    for line in sequence_messages + reset_messages + ([message] if message else []):
        print(line, file=sys.stderr)

    print(f"failures = {sequence['failures'] + reset['failures'] + procedure_failures}")
    print(f"unknown_outputs = {reset['unknown_outputs']}")
    print(f"model_best_code = {sequence['model_best_code']}")
    if code is not None:
        print(f"procedure_code = {code}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError) as error:
        sys.exit(f"logic: {error}")
