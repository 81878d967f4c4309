"""Area of each block estimated from its devices, for the datasheet (run with KLayout's Python).

Every device of ip/BLOCK.spice is drawn by the kit's PCell at its netlist size, and its bounding
box is summed. The drawn core's own ratio of layout area to device area is printed beside the
estimate, so the factor for spacing and wiring can be judged against a block that is drawn.

    $PYTHON_EXE doc/block_areas.py [build/gds/core.gds]
"""

import os
import re
import sys
from pathlib import Path

import klayout.db as db

PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
KLAYOUT_PYTHON = PDK / "libs.tech/klayout/python"
sys.path[:0] = [str(KLAYOUT_PYTHON), str(KLAYOUT_PYTHON / "pycell4klayout-api/source/python")]
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the SG13_dev PCell library)

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ["core", "load", "amp", "bias", "startup", "heater", "tapbuf"]

# spacing and wiring on top of the devices' own boxes; a capacitor array packs nearly solid
WIRING_FACTOR = 2.0
CAPACITOR_FACTOR = 1.1

PCELLS = {"rppd": "rppd", "sg13_hv_nmos": "nmosHV", "sg13_hv_pmos": "pmosHV",
          "sg13_lv_nmos": "nmos", "cap_cmim": "cmim"}
DEVICE = re.compile(r"^x\S+\s+.*?\b(npn13g2|rppd|sg13_hv_nmos|sg13_hv_pmos|sg13_lv_nmos|cap_cmim|"
                    r"sg13g2_buf_1)\b(.*)$", re.IGNORECASE)
PARAMETER = re.compile(r"(\w+)=(\S+)")

layout = db.Layout()
layout.dbu = 0.001


def npn_area():
    source = db.Layout()
    source.read(str(PDK / "libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"))
    return source.cell("npn13G2").dbbox().area()


def buffer_area():
    lef = (PDK / "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef").read_text()
    match = re.search(r"MACRO sg13g2_buf_1\n.*?SIZE ([\d.]+) BY ([\d.]+)", lef, re.DOTALL)
    if not match:
        raise SystemExit("block_areas: no size for sg13g2_buf_1 in the kit's LEF")
    return float(match.group(1)) * float(match.group(2))


def pcell_area(device, parameters, cache={}):
    key = (device, tuple(sorted(parameters.items())))
    if key not in cache:
        values = dict(parameters)
        if device == "rppd":
            values.setdefault("b", 0)
        cell = layout.create_cell(PCELLS[device], "SG13_dev", values)
        if cell is None:
            raise SystemExit(f"block_areas: the kit has no PCell for {device} {parameters}")
        cache[key] = cell.dbbox().area()
    return cache[key]


def block_area(name, fixed):
    """Device area of one block in um2, split into capacitors and everything else."""
    devices, capacitors = 0.0, 0.0
    for line in (ROOT / f"ip/{name}.spice").read_text().splitlines():
        match = DEVICE.match(line.strip())
        if not match:
            continue
        device = match.group(1).lower()
        parameters = {key.lower(): value for key, value in PARAMETER.findall(match.group(2))
                      if key.lower() in ("w", "l", "ng")}
        if device in fixed:
            devices += fixed[device]
        elif device == "cap_cmim":
            capacitors += pcell_area(device, parameters)
        else:
            devices += pcell_area(device, parameters)
    return devices, capacitors


def main():
    fixed = {"npn13g2": npn_area(), "sg13g2_buf_1": buffer_area()}
    drawn = None
    if len(sys.argv) > 1:
        gds = db.Layout()
        gds.read(sys.argv[1])
        drawn = gds.top_cell().dbbox().area()

    total = 0.0
    print(f"{'block':8} {'devices um2':>12} {'capacitors um2':>15} {'estimate um2':>13}")
    for name in BLOCKS:
        devices, capacitors = block_area(name, fixed)
        estimate = WIRING_FACTOR * devices + CAPACITOR_FACTOR * capacitors
        if name == "core" and drawn:
            print(f"# core drawn: {drawn:.0f} um2, {drawn / devices:.2f} times its devices "
                  f"(the pair's dummy ring and the heaters' spacing included)")
            estimate = drawn
        total += estimate
        print(f"{name:8} {devices:12.0f} {capacitors:15.0f} {estimate:13.0f}")
    print(f"{'macro':8} {'':12} {'':15} {total:13.0f}")


if __name__ == "__main__":
    main()
