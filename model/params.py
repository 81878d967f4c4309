#!/usr/bin/env python3
"""Writes the model's parameter files: the fitted JSON of a corner, and the SystemVerilog include."""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from syltrimref import generated, model  # noqa: E402


def commit():
    return generated.commit(ROOT, "model/params_*.json")


def main():
    parser = argparse.ArgumentParser()
    commands = parser.add_subparsers(dest="command", required=True)
    fitted = commands.add_parser("json", help="a bench run's params.json as the committed file of its corner")
    fitted.add_argument("run")
    fitted.add_argument("output")
    fitted.add_argument("--by", required=True, help="the command that made the run, for the file's first key")
    include = commands.add_parser("svh", help="the SystemVerilog include from a committed file")
    include.add_argument("params")
    include.add_argument("output")
    arguments = parser.parse_args()

    try:
        if arguments.command == "json":
            corner, parameters = model.read_parameters(arguments.run)
            text = model.to_json(parameters, corner, f"{arguments.by} at commit {commit()}")
        else:
            corner, parameters = model.read_parameters(arguments.params)
            text = model.systemverilog(parameters, corner, f"make model from {arguments.params}")
    except ValueError as error:
        raise SystemExit(f"params: {error}") from None
    output = Path(arguments.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(text)


if __name__ == "__main__":
    main()
