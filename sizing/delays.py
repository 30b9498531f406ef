#!/usr/bin/env python3
"""Delay tables of the clkgen standard cells, and the delay-chain check."""

import argparse
import csv
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TABLES = ROOT / "sizing" / "tables"

CORNERS = {
    "tt": {"mos": "mos_tt", "vdd": 1.2, "temp": 27},
    "ss": {"mos": "mos_ss", "vdd": 1.08, "temp": 0},
    "ff": {"mos": "mos_ff", "vdd": 1.32, "temp": 70},
}

# cell name, output pin first, then inputs; the first input is driven
CELLS = {
    "sg13g2_inv_1": ["Y", "A"],
    "sg13g2_buf_1": ["X", "A"],
    "sg13g2_buf_2": ["X", "A"],
    "sg13g2_buf_8": ["X", "A"],
    "sg13g2_nor2_1": ["Y", "A", "B"],
    "sg13g2_nor2_2": ["Y", "A", "B"],
    "sg13g2_dlygate4sd1_1": ["X", "A"],
}
INVERTING = {"sg13g2_inv_1", "sg13g2_nor2_1", "sg13g2_nor2_2"}
LOADS_FF = [5, 20, 100, 300]

# delay-chain rules
GAP_MIN_FAST_NS = 0.3
LOST_MAX_SLOW_NS = 2.4
PHASE_NS = 1e3 / 32 / 2
PHASE_LOAD_FF = 300


def deck(corner):
    c = CORNERS[corner]
    lines = [
        "clkgen cell delays",
        f".lib cornerMOSlv.lib {c['mos']}",
        ".include sg13g2_stdcell.spice",
        f".temp {c['temp']}",
        f"vdd vdd 0 {c['vdd']}",
        f"vin in 0 pulse(0 {c['vdd']} 1n 0.2n 0.2n 4n 10n)",
    ]
    names = []
    for cell, pins in CELLS.items():
        for load in LOADS_FF:
            tag = f"{cell.replace('sg13g2_', '')}_{load}"
            extra = " 0" * (len(pins) - 2)
            # every cell gets its own driver, so the input edge does not depend on the table size
            lines.append(f"xd{tag} a{tag} in vdd 0 sg13g2_buf_2")
            lines.append(f"x{tag} o{tag} a{tag}{extra} vdd 0 {cell}")
            lines.append(f"c{tag} o{tag} 0 {load}f")
            names.append((cell, load, tag))
    lines += [".control", "set num_threads=1", "tran 5p 12n"]
    mid = c["vdd"] / 2
    lo, hi = 0.2 * c["vdd"], 0.8 * c["vdd"]
    for cell, load, tag in names:
        out = f"v(o{tag})"
        # output edge that follows the rising input edge
        first, second = ("fall", "rise") if cell in INVERTING else ("rise", "fall")
        lines += [
            f"meas tran d1_{tag} trig v(a{tag}) val={mid} rise=1 targ {out} val={mid} {first}=1",
            f"meas tran d2_{tag} trig v(a{tag}) val={mid} fall=1 targ {out} val={mid} {second}=1",
            f"meas tran sr_{tag} trig {out} val={lo} rise=1 targ {out} val={hi} rise=1",
            f"meas tran sf_{tag} trig {out} val={hi} fall=1 targ {out} val={lo} fall=1",
        ]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", names


def run_corner(corner, run_dir):
    text, names = deck(corner)
    run_dir.mkdir(parents=True, exist_ok=True)
    path = run_dir / f"delays_{corner}.sp"
    path.write_text(text)
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    spiceinit = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    (run_dir / ".spiceinit").write_text(spiceinit.read_text())
    env = dict(os.environ, PDK_ROOT=pdk_root, PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", path.name], cwd=run_dir, env=env,
                            capture_output=True, text=True)
    values = dict(re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)", result.stdout, re.M))
    rows = []
    for cell, load, tag in names:
        keys = [f"d1_{tag}", f"d2_{tag}", f"sr_{tag}", f"sf_{tag}"]
        missing = [k for k in keys if k.lower() not in values]
        if missing:
            raise RuntimeError(f"{corner}: no result for {missing[0]}")
        d1, d2, sr, sf = (float(values[k.lower()]) * 1e9 for k in keys)
        # d1 follows the rising input, d2 the falling one
        if cell in INVERTING:
            fall, rise = d1, d2
        else:
            rise, fall = d1, d2
        rows.append({"cell": cell, "load_ff": load, "tpd_rise_ns": round(rise, 4),
                     "tpd_fall_ns": round(fall, 4), "slew_rise_ns": round(sr, 4),
                     "slew_fall_ns": round(sf, 4)})
    return rows


def write_table(corner, rows):
    path = TABLES / f"delay_{corner}.csv"
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    return path


def read_table(corner):
    path = TABLES / f"delay_{corner}.csv"
    table = {}
    with open(path) as handle:
        for row in csv.DictReader(handle):
            key = (row["cell"], int(row["load_ff"]))
            table[key] = {k: float(v) for k, v in row.items() if k not in ("cell", "load_ff")}
    if not table:
        raise RuntimeError(f"{path} is empty")
    return table


def delay(table, cell, load_ff, edge):
    """Output edge delay at a load, interpolated linearly between table loads."""
    loads = sorted(load for name, load in table if name == cell)
    if not loads:
        raise KeyError(cell)
    load_ff = min(max(load_ff, loads[0]), loads[-1])
    for low, high in zip(loads, loads[1:]):
        if low <= load_ff <= high:
            a = table[(cell, low)][f"tpd_{edge}_ns"]
            b = table[(cell, high)][f"tpd_{edge}_ns"]
            return a + (b - a) * (load_ff - low) / (high - low)
    return table[(cell, loads[0])][f"tpd_{edge}_ns"]


def chain_timing(table, stages):
    """Gap and skew of the non-overlap loop with a chain of delay gates.

    The early phase leaves its NOR, the chain delays its falling edge, and the
    delayed phase releases the other NOR. Both chain edges are counted and the
    worse one taken for each figure. The gap is seen at the driven phase nets,
    so the output driver's rise and fall at the phase load enter it too. The
    hold NOR and the inverter that make the delayed phase only lengthen the
    gap, so they are left out and the gap is a lower bound.
    """
    element = "sg13g2_dlygate4sd1_1"
    chain_rise = stages * delay(table, element, 10, "rise")
    chain_fall = stages * delay(table, element, 10, "fall")
    nor_rise = delay(table, "sg13g2_nor2_2", 20, "rise")
    driver_rise = delay(table, "sg13g2_buf_8", PHASE_LOAD_FF, "rise")
    driver_fall = delay(table, "sg13g2_buf_8", PHASE_LOAD_FF, "fall")
    skew = max(chain_rise, chain_fall)
    gap = min(chain_fall, chain_rise) + nor_rise + driver_rise - driver_fall
    return gap, skew


def pick_stages(tables, max_stages=6):
    """Shortest chain that meets the fast gap, and the time it costs at slow.

    The delayed complement falls one hold NOR after the early phase rises, so
    each phase loses the gap and that NOR's fall, and the chain skew only
    moves the falling edges.
    """
    for stages in range(1, max_stages + 1):
        gap_fast, _ = chain_timing(tables["ff"], stages)
        gap_slow, _ = chain_timing(tables["ss"], stages)
        if gap_fast >= GAP_MIN_FAST_NS:
            lost = gap_slow + delay(tables["ss"], "sg13g2_nor2_2", 20, "fall")
            return stages, gap_fast, lost
    raise RuntimeError("no chain length meets the fast-corner gap")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", action="store_true", help="simulate and rewrite the tables")
    parser.add_argument("--run-dir", default="/tmp/delays_run")
    parser.add_argument("--stages", type=int, help="chain length used in rtl/clkgen.sv")
    args = parser.parse_args(argv)

    if args.run:
        for corner in CORNERS:
            rows = run_corner(corner, Path(args.run_dir))
            print(f"wrote {write_table(corner, rows)}")

    tables = {corner: read_table(corner) for corner in CORNERS}
    stages, gap_fast, lost = pick_stages(tables)
    print(f"chain_stages = {stages}")
    print(f"gap_fast_ns = {gap_fast:.3f}")
    print(f"lost_slow_ns = {lost:.3f}")
    if lost > LOST_MAX_SLOW_NS:
        print(f"lost time at slow exceeds {LOST_MAX_SLOW_NS} ns", file=sys.stderr)
        return 1
    if args.stages is not None and args.stages != stages:
        print(f"clkgen uses {args.stages} stages, the tables give {stages}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
