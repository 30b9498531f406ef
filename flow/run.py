#!/usr/bin/env python3
"""rtl/clkgen.sv through the kit's stock OpenROAD flow at 40 MHz, slow and fast corners."""

import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "sizing"))

import clkgen_spice  # noqa: E402

WORK = ROOT / "build" / "flow"
TIMEOUT_S = 1200


class FlowError(Exception):
    pass


def metrics(path):
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise FlowError(f"{path}: {error}") from None


def figure(data, key, path):
    if key not in data:
        raise FlowError(f"{path.name} has no {key}")
    value = data[key]
    if not isinstance(value, (int, float)):
        raise FlowError(f"{path.name}: {key} is {value!r}")
    return value


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not name an ORFS flow folder")
    if WORK.exists():
        shutil.rmtree(WORK)
    WORK.mkdir(parents=True)

    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}",
               f"WORK_HOME={WORK}", f"CLKGEN_ROOT={ROOT}", "NUM_CORES=2", "finish"]
    with open(WORK / "flow.log", "w") as log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, timeout=TIMEOUT_S)
    if result.returncode != 0:
        tail = (WORK / "flow.log").read_text().splitlines()[-30:]
        raise FlowError("the flow failed:\n" + "\n".join(tail))

    # a cell skipped by global_connect has its power pins open
    skipped = re.findall(r"ODB-0383\] (\S+) is marked do not touch", (WORK / "flow.log").read_text())
    if skipped:
        raise FlowError(f"power pins left open on {', '.join(sorted(set(skipped)))}")

    logs = WORK / "logs" / "ihp-sg13g2" / "clkgen" / "base"
    results = WORK / "results" / "ihp-sg13g2" / "clkgen" / "base"
    route = metrics(logs / "5_2_route.json")
    final = metrics(logs / "6_report.json")

    # every cell of the source must come out of the flow as it went in
    source = {name: cell for cell, name, _ in clkgen_spice.parse_instances((ROOT / "rtl" / "clkgen.sv").read_text())}
    netlist = results / "6_final.v"
    if not netlist.is_file():
        raise FlowError(f"missing {netlist}")
    placed = {}
    for cell, name in re.findall(r"^\s*(sg13g2_\w+)\s+\\?([\w\[\]]+)\s*\(", netlist.read_text(), re.M):
        placed[name] = cell
    changed = [name for name, cell in source.items() if placed.get(name) != cell]
    if changed:
        raise FlowError(f"the flow changed or removed {', '.join(sorted(changed))}")

    setup = figure(final, "finish__timing__setup__ws", logs / "6_report.json")
    hold = figure(final, "finish__timing__hold__ws", logs / "6_report.json")
    violations = figure(route, "detailedroute__route__drc_errors", logs / "5_2_route.json")
    electrical = sum(figure(final, f"finish__timing__drv__{kind}", logs / "6_report.json")
                     for kind in ("max_slew", "max_cap", "max_fanout"))
    print(f"added_cells = {len(placed) - len(source)}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {int(violations)}")
    print(f"electrical_violations = {int(electrical)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (FlowError, OSError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
