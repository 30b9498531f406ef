#!/usr/bin/env python3
"""Logic bench and reset test of rtl/clkgen.sv in Icarus, with SDF delays from the kit's Liberty."""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT / "sizing"))

import clkgen_spice  # noqa: E402

HERE = ROOT / "tb" / "logic"
SOURCE = ROOT / "rtl" / "clkgen.sv"
MODEL = ROOT / "model" / "biquad.sv"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
CORNERS = {
    "typ": "sg13g2_stdcell_typ_1p20V_25C.lib",
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
# loads and clock edge of the transistor bench tb/blocks/clkgen_gaps.sp
PHASE_LOAD_PF = 0.3
RESET_LOAD_PF = 0.1
CLOCK_SLEW_NS = 0.5
TIMEOUT_S = 300


class LogicError(Exception):
    pass


def kit_modules(cells):
    """The kit's Verilog of the cells used, without its timescale lines.

    Every specify delay in the kit's Verilog is zero and the SDF brings the
    real ones, so the bench sets a 1 ps precision of its own to keep them.
    """
    text = (KIT / "verilog" / "sg13g2_stdcell.v").read_text()
    modules = {}
    for cell in sorted(cells):
        match = re.search(rf"^module {cell}\b.*?^endmodule\b", text, re.M | re.S)
        if not match:
            raise LogicError(f"no module {cell} in the kit's Verilog")
        modules[cell] = match.group(0)
    return modules


def directions(module):
    inputs, outputs = [], []
    for kind, names in re.findall(r"^\s*(input|output)\s+([\w\s,]+);", module, re.M):
        target = inputs if kind == "input" else outputs
        target += [name.strip() for name in names.split(",") if name.strip()]
    if not outputs:
        raise LogicError("a kit module without outputs")
    return inputs, outputs


def dcalc_script(liberty, netlist, arcs):
    lines = [
        f"read_liberty {liberty}",
        f"read_verilog {netlist}",
        "link_design clkgen",
        f"set_input_transition {CLOCK_SLEW_NS} [get_ports CLK]",
        f"set_load {PHASE_LOAD_PF} [get_ports {{PHI1 PHI1D PHI2 PHI2D PHI1B PHI1DB PHI2B PHI2DB}}]",
        f"set_load {RESET_LOAD_PF} [get_ports {{RST RSTB}}]",
    ]
    # report_dcalc also gives the arcs that OpenSTA cuts to break the
    # cross-coupled NOR loop, which write_sdf leaves at zero
    for instance, pin_from, pin_to in arcs:
        lines.append(f'puts "arc {instance} {pin_from} {pin_to}"')
        lines.append(f"report_dcalc -from {instance}/{pin_from} -to {instance}/{pin_to} -digits 4")
    lines.append("exit")
    return "\n".join(lines) + "\n"


def parse_dcalc(text, arcs):
    """Rise and fall delay of each arc's output, in ns, from report_dcalc."""
    delays = {}
    current = None
    edge = None
    for line in text.splitlines():
        if line.startswith("arc "):
            fields = line.split()
            if len(fields) != 4:
                raise LogicError(f"unparsed line: {line}")
            current = tuple(fields[1:])
            delays[current] = {}
            edge = None
            continue
        match = re.match(r"^\w+ ([\^v]) -> \w+ ([\^v])$", line.strip())
        if match:
            if current is None:
                raise LogicError(f"arc edge before any arc: {line}")
            edge = "rise" if match.group(2) == "^" else "fall"
            continue
        match = re.match(r"^Delay = (\S+)$", line.strip())
        if match:
            if edge is None or edge in delays[current]:
                raise LogicError(f"delay without its edge in {current}")
            delays[current][edge] = float(match.group(1))
            edge = None
    for arc in arcs:
        if arc not in delays:
            raise LogicError(f"report_dcalc said nothing of {arc}")
    return {arc: value for arc, value in delays.items() if value}


def sdf_text(instances, delays):
    lines = ['(DELAYFILE', ' (SDFVERSION "3.0")', ' (DESIGN "clkgen")', ' (DIVIDER .)',
             ' (TIMESCALE 1ns)']
    for cell, name, _ in instances:
        paths = [(arc[1], arc[2], value) for arc, value in delays.items() if arc[0] == name]
        if not paths:
            continue
        lines += [" (CELL", f'  (CELLTYPE "{cell}")', f"  (INSTANCE {name})",
                  "  (DELAY", "   (ABSOLUTE"]
        for pin_from, pin_to, value in paths:
            rise = f"({value['rise']:.4f})" if "rise" in value else "()"
            fall = f"({value['fall']:.4f})" if "fall" in value else "()"
            lines.append(f"    (IOPATH {pin_from} {pin_to} {rise} {fall})")
        lines += ["   )", "  )", " )"]
    lines.append(")")
    return "\n".join(lines) + "\n"


def write_sdf(corner, source, modules, work):
    instances = clkgen_spice.parse_instances(source.read_text())
    arcs = []
    for cell, name, _ in instances:
        inputs, outputs = directions(modules[cell])
        arcs += [(name, pin_from, pin_to) for pin_from in inputs for pin_to in outputs]
    script = work / f"dcalc_{corner}.tcl"
    script.write_text(dcalc_script(KIT / "lib" / CORNERS[corner], source, arcs))
    result = subprocess.run(["sta", "-no_splash", "-exit", script.name], cwd=work,
                            capture_output=True, text=True, timeout=TIMEOUT_S)
    (work / f"dcalc_{corner}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "Error" in result.stdout + result.stderr:
        raise LogicError(f"OpenSTA failed at {corner}, see dcalc_{corner}.log")
    delays = parse_dcalc(result.stdout, arcs)
    cells_timed = {arc[0] for arc in delays}
    for cell, name, _ in instances:
        if name not in cells_timed and cell != "sg13g2_tiehi":
            raise LogicError(f"{name}: no delay arc at {corner}")
    path = work / f"clkgen_{corner}.sdf"
    path.write_text(sdf_text(instances, delays))
    return path


def simulate(work, name, corner, sources, sdf):
    binary = work / f"{name}.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-gspecify", "-I", str(MODEL.parent),
                               "-o", binary.name, "-s", name]
                              + [str(path) for path in sources],
                              cwd=work, capture_output=True, text=True, timeout=TIMEOUT_S)
    log = compiled.stdout + compiled.stderr
    if compiled.returncode != 0:
        (work / f"{name}.log").write_text(log)
        raise LogicError(f"iverilog failed on {name}:\n{log}")
    result = subprocess.run(["vvp", "-n", binary.name, f"+sdf={sdf.name}"], cwd=work,
                            capture_output=True, text=True, timeout=TIMEOUT_S)
    output = result.stdout + result.stderr
    (work / f"{name}_{corner}.log").write_text(log + output)
    if result.returncode != 0:
        raise LogicError(f"vvp failed on {name}:\n{output}")
    return output


def results(output, keys):
    """RESULT lines of a bench; any SDF message or ERROR line voids the run."""
    found = {}
    for line in output.splitlines():
        if line.startswith("SDF") or line.startswith("ERROR") or "VCD warning" in line:
            raise LogicError(f"bench said: {line}")
        if line.startswith("RESULT "):
            fields = line.split()
            if len(fields) != 3:
                raise LogicError(f"unparsed line: {line}")
            try:
                value = float(fields[2])
            except ValueError:
                raise LogicError(f"unparsed line: {line}") from None
            if not math.isfinite(value):
                raise LogicError(f"unparsed line: {line}")
            found[fields[1]] = value
    missing = [key for key in keys if key not in found]
    if missing:
        raise LogicError(f"no result for {', '.join(missing)}")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", help="build folder (default: $SIGNOFF_DIR or build/logic)")
    args = parser.parse_args(argv)
    work = Path(args.work or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    work.mkdir(parents=True, exist_ok=True)

    instances = clkgen_spice.parse_instances(SOURCE.read_text())
    modules = kit_modules({cell for cell, _, _ in instances})
    cells = work / "cells.v"
    cells.write_text("`timescale 1ns/1ps\n\n" + "\n\n".join(modules.values()) + "\n")
    library = [KIT / "verilog" / "sg13g2_udp.v", cells, SOURCE]
    if not MODEL.is_file():
        raise LogicError(f"{MODEL} is missing")

    failures = 0
    unknown = 0
    for corner in CORNERS:
        sdf = write_sdf(corner, SOURCE, modules, work)
        bench = results(simulate(work, "clkgen_tb", corner, library + [MODEL, HERE / "clkgen_tb.sv"], sdf),
                        ["failures", "release_edges", "gap12_ns", "gap21_ns", "lag1_ns", "lag2_ns",
                         "ring_mhz"])
        reset = results(simulate(work, "reset_tb", corner, library + [HERE / "reset_tb.sv"], sdf),
                        ["unknown_outputs", "known_edges"])
        failures += int(bench["failures"])
        unknown = max(unknown, int(reset["unknown_outputs"]))
        for key in ("gap12_ns", "gap21_ns", "lag1_ns", "lag2_ns"):
            print(f"{key.replace('_ns', '')}_{corner}_ns = {bench[key]:.4f}")
        print(f"ring_{corner}_mhz = {bench['ring_mhz']:.4f}")
        print(f"release_edges_{corner} = {int(bench['release_edges'])}")
        print(f"known_edges_{corner} = {int(reset['known_edges'])}")
        print(f"failures_{corner} = {int(bench['failures'])}")
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (LogicError, ValueError, OSError, subprocess.TimeoutExpired) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        sys.exit(1)
