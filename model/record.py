#!/usr/bin/env python3
"""The model record: the trim procedure on the fitted model over heater rises and R2/R1 spreads."""

import argparse
import json
import sys
from dataclasses import replace
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(ROOT / "model"))

from params import commit  # noqa: E402
from syltrimref import model  # noqa: E402

RISES_K = (10.0, 12.5, 15.0, 17.5, 20.0)
SPREADS = (-0.01, 0.0, 0.01)
BEGIN = ".. model record begins"
END = ".. model record ends"
HEADINGS = ("corner", "rise (K)", "R2/R1 change", "code", "best code", "code error", "tempco (ppm/C)",
            "best tempco (ppm/C)")


def rows(corner, parameters):
    for spread in SPREADS:
        for rise in RISES_K:
            # R2/R1 raised by spread, through R1 alone so that R2(code) keeps its segments
            varied = replace(parameters, rise=rise, r1=parameters.r1 / (1 + spread))
            prediction = model.predict_trim(varied)
            yield (corner, f"{rise:g}", f"{spread * 100:+.0f} %" if spread else "0 %", str(prediction.code),
                   str(prediction.best_code), str(abs(prediction.code - prediction.best_code)),
                   f"{prediction.tempco_ppm:.2f}", f"{prediction.best_tempco_ppm:.2f}")


def table(lines):
    widths = [max(len(line[index]) for line in [HEADINGS] + lines) for index in range(len(HEADINGS))]
    rule = "  ".join("=" * width for width in widths)
    body = ["  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip() for line in lines]
    heading = "  ".join(cell.ljust(width) for cell, width in zip(HEADINGS, widths)).rstrip()
    return [rule, heading, rule, *body, rule]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("params", nargs="+", help="committed parameter files, one a corner")
    parser.add_argument("--doc", help="rst file whose record section is replaced")
    arguments = parser.parse_args()

    lines, sources = [], []
    for path in arguments.params:
        try:
            corner, parameters = model.read_parameters(path)
            generated = json.loads(Path(path).read_text())["generated"]
            lines += rows(corner, parameters)
        except ValueError as error:
            raise SystemExit(f"record: {path}: {error}") from None
        made_by = generated.removeprefix("by ").removesuffix("; do not edit")
        sources.append(f"``{path}`` ({made_by})")

    text = table(lines)
    print("\n".join(text))
    if not arguments.doc:
        return
    doc = Path(arguments.doc)
    old = doc.read_text()
    if old.count(BEGIN) != 1 or old.count(END) != 1 or old.index(BEGIN) > old.index(END):
        raise SystemExit(f"record: {doc} has no single record section between '{BEGIN}' and '{END}'")
    made = [f"Written by ``make model-record`` at commit {commit()} from the fits in "
            + ", ".join(sources[:-1]) + f" and {sources[-1]}.", ""]
    section = "\n".join([BEGIN, "", *made, *text, "", END])
    doc.write_text(old[:old.index(BEGIN)] + section + old[old.index(END) + len(END):])


if __name__ == "__main__":
    main()
