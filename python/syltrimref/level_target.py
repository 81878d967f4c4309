#!/usr/bin/env python3
"""Writes the level trim's target, VREF at 25 C at the tt part's fractional code of least tempco."""

import argparse
import json
import math
import sys
from pathlib import Path

if __name__ == "__main__":
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from syltrimref import CODES, generated, measure  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
OUTPUT = "python/syltrimref/level_target.json"
CORNER = "tt"
TRIM_TEMPERATURE = 25.0
KEYS = ("generated", "corner", "fractional_code", "tempco_ppm", "target_v")


def commit():
    return generated.commit(ROOT, OUTPUT)


def _record(path) -> dict:
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path} does not exist")
    try:
        record = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ValueError(f"{path} is not JSON: {error}") from None
    if not isinstance(record, dict):
        raise ValueError(f"{path} does not hold a JSON object")
    return record


def read_table(path) -> tuple[str, list, list]:
    """Corner, temperatures and the 16 VREF rows of a tempco run's vref_table.json.

    A mismatch sample's table names its seed, and is refused: the target is the nominal part's."""
    record = _record(path)
    missing = {"corner", "seed", "temperatures", "vref"} - set(record)
    if missing:
        raise ValueError(f"{path} lacks {sorted(missing)}")
    if not isinstance(record["corner"], str):
        raise ValueError(f"{path} names no corner: {record['corner']!r}")
    if record["seed"] is not None:
        raise ValueError(f"{path} is mismatch seed {record['seed']!r}, the target is taken from "
                         "the nominal part only")
    return record["corner"], record["temperatures"], record["vref"]


def target_json(run, command: str) -> str:
    """The target file's text from a tt run's vref_table.json."""
    corner, temperatures, table = read_table(run)
    # Judging a corner or seed against a target taken from itself would hide its own error.
    if corner != CORNER:
        raise ValueError(f"{run} is corner {corner!r}, the target is taken from {CORNER!r} only")

    code, tempco = measure.fractional_best_code(temperatures, table)
    target = measure.vref_at(temperatures, table, code, TRIM_TEMPERATURE)
    record = {
        "generated": f"by {command}; do not edit",
        "corner": corner,
        "fractional_code": code,
        "tempco_ppm": tempco,
        "target_v": target,
    }
    return json.dumps(record, indent=2) + "\n"


def read_target(path) -> float:
    """The level trim's target VREF at 25 C in volts, from a generated target file."""
    record = _record(path)
    missing = set(KEYS) - set(record)
    extra = set(record) - set(KEYS)
    if missing or extra:
        raise ValueError(f"{path} lacks {sorted(missing)} and has unknown {sorted(extra)}")
    if record["corner"] != CORNER:
        raise ValueError(f"{path} is corner {record['corner']!r}, expected {CORNER!r}")
    for name in KEYS[2:]:
        value = record[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"{path} {name} is not a finite number: {value!r}")
    if not 0 <= record["fractional_code"] <= CODES - 1:
        raise ValueError(f"{path} fractional_code {record['fractional_code']!r} is outside 0 to {CODES - 1}")
    return float(record["target_v"])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", help="a tt tempco run's vref_table.json")
    parser.add_argument("output")
    parser.add_argument("--by", required=True, help="the command that made the run, for the file's first key")
    arguments = parser.parse_args()

    try:
        text = target_json(arguments.run, f"{arguments.by} at commit {commit()}")
    except ValueError as error:
        raise SystemExit(f"level_target: {error}") from None
    output = Path(arguments.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(text)


if __name__ == "__main__":
    main()
