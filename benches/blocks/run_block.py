#!/usr/bin/env python3
"""Run one block testbench at a process corner and temperature."""

import argparse
import json
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]

CORNERS = {
    "tt": dict(mos="mos_tt", res="res_typ", cap="cap_typ", hbt="hbt_typ", vdd=3.0, vddd=1.2),
    "slow": dict(mos="mos_ss", res="res_wcs", cap="cap_wcs", hbt="hbt_wcs", vdd=2.7, vddd=1.08),
    "fast": dict(mos="mos_ff", res="res_bcs", cap="cap_bcs", hbt="hbt_bcs", vdd=3.6, vddd=1.32),
}

OSDI_MODELS = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")

FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = ([-+0-9.eE]+)\s*$")
INCLUDE = re.compile(r"^(\s*\.(?:include|inc|lib)\s+)(\S+)(.*)$", re.IGNORECASE)


def kit_paths():
    pdk_root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")).resolve()
    tech = pdk_root / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not tech.is_dir():
        sys.exit(f"run_block: no ngspice setup under {tech}, set PDK_ROOT")
    return tech / "models", tech / "osdi"


def header_lines(corner, temp, models):
    setting = CORNERS[corner]
    return [
        f"* corner {corner} at {temp:g} C",
        f".lib {models / 'cornerMOSlv.lib'} {setting['mos']}",
        f".lib {models / 'cornerMOShv.lib'} {setting['mos']}",
        f".lib {models / 'cornerRES.lib'} {setting['res']}",
        f".lib {models / 'cornerCAP.lib'} {setting['cap']}",
        f".lib {models / 'cornerHBT.lib'} {setting['hbt']}",
        f".temp {temp:g}",
        f".param vdd = {setting['vdd']:g} vddd = {setting['vddd']:g}",
        "",
    ]


def absolute_includes(lines, deck_dir):
    # Relative include paths are resolved against the deck's own folder,
    # because the run deck is written somewhere else.
    result = []
    for line in lines:
        match = INCLUDE.match(line)
        if match:
            path = match.group(2).strip("\"'")
            if not os.path.isabs(path) and not path.startswith("$"):
                path = str((deck_dir / path).resolve())
                line = f"{match.group(1)}{path}{match.group(3)}"
        result.append(line)
    return result


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck", type=Path, help="ngspice deck without corner lines")
    parser.add_argument("--corner", choices=sorted(CORNERS), default="tt")
    parser.add_argument("--temp", type=float, default=25.0)
    parser.add_argument("--build", type=Path, default=ROOT / "build" / "blocks",
                        help="folder that receives the run folder")
    parser.add_argument("--param", action="append", default=[],
                        help="NAME=VALUE, a .param placed after the deck's own")
    args = parser.parse_args()

    deck = args.deck.resolve()
    models, osdi = kit_paths()
    run_dir = args.build.resolve() / f"{deck.stem}_{args.corner}_{args.temp:g}"
    run_dir.mkdir(parents=True, exist_ok=True)

    spiceinit = ["set num_threads=1"] + [f"osdi {osdi / name}" for name in OSDI_MODELS]
    (run_dir / ".spiceinit").write_text("\n".join(spiceinit) + "\n")

    title, *body = deck.read_text().splitlines()
    run_deck = [title] + header_lines(args.corner, args.temp, models) + absolute_includes(body, deck.parent)
    if args.param:
        end = max(index for index, line in enumerate(run_deck) if line.strip().lower() == ".end")
        run_deck[end:end] = [f".param {setting}" for setting in args.param]
    (run_dir / "run.sp").write_text("\n".join(run_deck) + "\n")

    with open(run_dir / "ngspice.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=run_dir,
                                stdout=log, stderr=subprocess.STDOUT).returncode

    figures = {}
    for line in (run_dir / "ngspice.log").read_text(errors="replace").splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    (run_dir / "figures.json").write_text(json.dumps(figures, indent=2) + "\n")

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if status != 0 or not figures:
        sys.exit(f"run_block: ngspice failed (exit {status}), see {run_dir / 'ngspice.log'}")


if __name__ == "__main__":
    main()
