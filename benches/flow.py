#!/usr/bin/env python3
"""flow bench: trimseq through the stock ORFS flow, then its routed slack at the slow and fast corners."""

import json
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
PLATFORM = FLOW_HOME / "platforms/ihp-sg13g2"
CORNERS = {
    "setup": PLATFORM / "lib/sg13g2_stdcell_slow_1p08V_125C.lib",
    "hold": PLATFORM / "lib/sg13g2_stdcell_fast_1p32V_m40C.lib",
}
SLACK = re.compile(r"^worst_slack_ns = (\S+)$", re.MULTILINE)


class FlowError(RuntimeError):
    pass


def route_violations(metrics_file):
    try:
        metrics = json.loads(Path(metrics_file).read_text())
        count = metrics["detailedroute__route__drc_errors"]
    except (OSError, ValueError, KeyError) as error:
        raise FlowError(f"no routing violation count in {metrics_file}: {error}") from None
    if not isinstance(count, int) or isinstance(count, bool) or count < 0:
        raise FlowError(f"unreadable routing violation count {count!r} in {metrics_file}")
    return count


def worst_slack_ns(log_text):
    """The one slack that sta.tcl prints, in seconds, as ns."""
    found = SLACK.findall(log_text)
    if len(found) != 1:
        raise FlowError(f"expected one worst slack in the timing log, found {len(found)}")
    try:
        slack = float(found[0])
    except ValueError:
        raise FlowError(f"unreadable slack {found[0]!r}") from None
    if slack != slack or abs(slack) > 1e-3:
        raise FlowError(f"implausible slack {found[0]} s")
    return slack * 1e9


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/flow")) / "orfs"
    work.mkdir(parents=True, exist_ok=True)
    with open(work / "make.log", "w") as log:
        status = subprocess.run(
            ["make", "-C", str(FLOW_HOME), f"DESIGN_CONFIG={ROOT / 'flow/trimseq/config.mk'}",
             f"WORK_HOME={work}", f"SYLTRIMREF_ROOT={ROOT}", "NUM_CORES=2"],
            stdout=log, stderr=subprocess.STDOUT).returncode
    if status != 0:
        raise FlowError(f"the flow failed (exit {status}); see {work / 'make.log'}")
    results = work / "results/ihp-sg13g2/trimseq/base"
    figures = {"violations": route_violations(work / "logs/ihp-sg13g2/trimseq/base/5_2_route.json")}

    # each corner on its own, as sign-off times it
    for check, library in CORNERS.items():
        environment = dict(os.environ, FLOW_ODB=str(results / "6_final.odb"),
                           FLOW_SPEF=str(results / "6_final.spef"), FLOW_SDC=str(results / "6_final.sdc"),
                           FLOW_LIB=str(library), FLOW_CHECK=check)
        timing = subprocess.run(["openroad", "-exit", "-no_init", str(ROOT / "flow/trimseq/sta.tcl")],
                                env=environment, capture_output=True, text=True)
        (work / f"sta_{check}.log").write_text(timing.stdout + timing.stderr)
        if timing.returncode != 0:
            raise FlowError(f"timing at the {check} corner failed; see {work / f'sta_{check}.log'}")
        figures[f"{check}_slack_ns"] = worst_slack_ns(timing.stdout)

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError) as error:
        sys.exit(f"flow: {error}")
