#!/usr/bin/env python3
"""Capacitor sizing for the biquad and a read-back of ip/swcap.sp.

Run with no argument to repeat the grid search, or with --check to rebuild
H(z) from the cap_cmim instances in the netlist.
"""

import argparse
import math
import os
import re
import sys

import numpy as np
from scipy.optimize import brentq, minimize_scalar

# cap_cmim, typical (fF per um2 and per um of perimeter)
AREA_FF = 1.5
PERIMETER_FF = 0.04

FCLK_HZ = 32e6
GRID_UM = 0.05

# The specification's centre is 4.000 MHz (K4 = K5 = 0.736, K6 = 0.197,
# K2 = 0.182). The transistor filter settles incompletely and centres low:
# -0.6 % at typical, -1.8 % at slow and -0.3 % at fast (response bench,
# schematic). The ratios are predistorted by +1.0 %, the middle of that spread,
# for the same Q and 0 dB, as the plan allows for systematic errors.
F0_SPEC_HZ = 4.000e6
PREDISTORTION = 1.010
F0_TARGET_HZ = F0_SPEC_HZ * PREDISTORTION
K_DESIGN = {"k2": 0.1818, "k4": 0.7426, "k5": 0.7426, "k6": 0.1971}
Q_TARGET = 5.00
F0_TOLERANCE = 0.003
Q_TOLERANCE = 0.015
GAIN_TOLERANCE_DB = 0.2

CI_MIN_FF = 1500.0
CI_MAX_FF = 2000.0

# The unit and C_I are kept at 8.05 um and 17 units (1.674 pF): a free search
# over the unit finds plates that quantise as well, but with C_I near 1.94 pF,
# which loads the OTAs 15 % more where the filter is short of settling at slow.
UNIT_SIDE_UM = 8.05

# smallest non-unit plate we accept, well above the kit's 1.14 um
MIN_SIDE_UM = 2.0

BRANCHES = ("ci1", "ci2", "c2", "c4", "c5", "c6")

SWCAP = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))),
                     "ip", "swcap.sp")


def cmim_ff(w_um, l_um, area_ff=AREA_FF):
    return area_ff * w_um * l_um + PERIMETER_FF * 2.0 * (w_um + l_um)


def side_for(c_ff, area_ff=AREA_FF):
    # square plate whose capacitance is c_ff
    a = area_ff
    b = 4.0 * PERIMETER_FF
    return (-b + math.sqrt(b * b + 4.0 * a * c_ff)) / (2.0 * a)


def snap(x_um):
    return round(x_um / GRID_UM) * GRID_UM


# transfer functions

def transfer(k2, k4, k5, k6):
    """H(z) of the design topology as (numerator, denominator) in z."""
    num = np.array([k2 * k5, -k2 * k5])
    den = np.array([1.0, k4 * k5 + k5 * k6 - 2.0, 1.0 - k5 * k6])
    return num, den


def transfer_k6_switched(k2, k4, k5, k6):
    """K6 as a switched non-delaying damping capacitor around core 2."""
    num = np.array([k2 * k5, -k2 * k5])
    den = np.polyadd(np.polymul([1.0 + k6, -1.0], [1.0, -1.0]), [k4 * k5, 0.0])
    return num, den


def response(num, den, fclk=FCLK_HZ):
    """Peak frequency, Q (peak over -3 dB bandwidth) and peak gain in dB."""
    period = 1.0 / fclk
    nyquist = fclk / 2.0

    def magnitude(f):
        z = np.exp(2j * np.pi * f * period)
        return np.abs(np.polyval(num, z) / np.polyval(den, z))

    grid = np.linspace(nyquist * 1e-4, nyquist * (1 - 1e-4), 4001)
    values = magnitude(grid)
    i = int(np.argmax(values))
    if i == 0 or i == len(grid) - 1:
        raise ValueError("response has no interior peak")
    best = minimize_scalar(lambda f: -magnitude(f), bounds=(grid[i - 1], grid[i + 1]),
                           method="bounded", options={"xatol": 1e-3})
    f0 = float(best.x)
    peak = float(magnitude(f0))
    level = peak / math.sqrt(2.0)
    low = brentq(lambda f: magnitude(f) - level, grid[0], f0)
    high = brentq(lambda f: magnitude(f) - level, f0, grid[-1])
    return f0, f0 / (high - low), 20.0 * math.log10(peak)


def errors(f0, q, gain_db):
    return (f0 / F0_TARGET_HZ - 1.0, q / Q_TARGET - 1.0, gain_db)


def within(f0, q, gain_db):
    df, dq, dg = errors(f0, q, gain_db)
    return abs(df) <= F0_TOLERANCE and abs(dq) <= Q_TOLERANCE and abs(dg) <= GAIN_TOLERANCE_DB


def score(f0, q, gain_db):
    df, dq, dg = errors(f0, q, gain_db)
    return max(abs(df) / F0_TOLERANCE, abs(dq) / Q_TOLERANCE, abs(dg) / GAIN_TOLERANCE_DB)


# grid search

def realisations(target_ff, unit_ff, unit_side):
    """Ways to build target_ff from unit plates and at most one smaller square."""
    options = []
    n = int(round(target_ff / unit_ff))
    if n >= 1:
        options.append((n, 0.0))
    base = int(math.floor(target_ff / unit_ff))
    for count in (base, base - 1):
        rest = target_ff - count * unit_ff
        if count < 0 or rest <= 0:
            continue
        side = snap(side_for(rest))
        if MIN_SIDE_UM <= side < unit_side:
            options.append((count, side))
    return options


def value_ff(count, side, unit_ff, unit_side=None, area_ff=AREA_FF):
    if unit_side is not None:
        unit_ff = cmim_ff(unit_side, unit_side, area_ff)
    return count * unit_ff + (cmim_ff(side, side, area_ff) if side > 0 else 0.0)


def holds_at_corners(unit_side, n_int, parts):
    # the area term moves 10 % at wcs and bcs while the perimeter term stays
    for area_ff in (0.9 * AREA_FF, 1.1 * AREA_FF):
        ci = value_ff(n_int, 0.0, None, unit_side, area_ff)
        k = [value_ff(*parts[b], None, unit_side, area_ff) / ci for b in ("c2", "c4", "c5", "c6")]
        if not within(*response(*transfer(*k))):
            return False
    return True


def search(sides=None):
    if sides is None:
        sides = np.arange(6.0, 14.0 + GRID_UM / 2, GRID_UM)
    best = None
    for unit_side in sides:
        unit_side = round(float(unit_side), 2)
        unit_ff = cmim_ff(unit_side, unit_side)
        n_low = int(math.ceil(CI_MIN_FF / unit_ff))
        n_high = int(math.floor(CI_MAX_FF / unit_ff))
        for n_int in range(n_low, n_high + 1):
            ci = n_int * unit_ff
            for r5 in realisations(K_DESIGN["k5"] * ci, unit_ff, unit_side):
                k5 = value_ff(*r5, unit_ff) / ci
                # the other ratios only enter H(z) as products with K5
                targets = {
                    "c4": K_DESIGN["k4"] * K_DESIGN["k5"] / k5 * ci,
                    "c6": K_DESIGN["k6"] * K_DESIGN["k5"] / k5 * ci,
                    "c2": K_DESIGN["k2"] * K_DESIGN["k5"] / k5 * ci,
                }
                choices = {b: realisations(t, unit_ff, unit_side) for b, t in targets.items()}
                for r4 in choices["c4"]:
                    for r6 in choices["c6"]:
                        for r2 in choices["c2"]:
                            k4 = value_ff(*r4, unit_ff) / ci
                            k6 = value_ff(*r6, unit_ff) / ci
                            k2 = value_ff(*r2, unit_ff) / ci
                            products = (k4 * k5 / (K_DESIGN["k4"] * K_DESIGN["k5"]),
                                        k5 * k6 / (K_DESIGN["k5"] * K_DESIGN["k6"]),
                                        k2 * k5 / (K_DESIGN["k2"] * K_DESIGN["k5"]))
                            if max(abs(p - 1.0) for p in products) > 0.03:
                                continue
                            f0, q, gain = response(*transfer(k2, k4, k5, k6))
                            if not within(f0, q, gain):
                                continue
                            parts = {"c2": r2, "c4": r4, "c5": r5, "c6": r6}
                            if not holds_at_corners(unit_side, n_int, parts):
                                continue
                            odd = sum(1 for r in (r2, r4, r5, r6) if r[1] > 0)
                            key = (odd, score(f0, q, gain))
                            if best is None or key < best[0]:
                                best = (key, {
                                    "unit_side_um": unit_side, "unit_ff": unit_ff,
                                    "n_int": n_int, "ci_ff": ci,
                                    "c2": r2, "c4": r4, "c5": r5, "c6": r6,
                                    "k2": k2, "k4": k4, "k5": k5, "k6": k6,
                                    "f0": f0, "q": q, "gain_db": gain,
                                })
    if best is None:
        raise RuntimeError("no capacitor set meets the quantisation limits")
    return best[1]


# netlist read-back

CAP_LINE = re.compile(
    r"^x(ci1|ci2|c2|c4|c5|c6)([pn])_(\w+)\s+(\S+)\s+(\S+)\s+cap_cmim\s+"
    r"w=([0-9.]+)u\s+l=([0-9.]+)u\s*$", re.IGNORECASE)

# (PLUS, MINUS) of the unswitched plates, per side
FIXED_NODES = {
    ("ci1", "p"): ("s1n", "v1p"), ("ci1", "n"): ("s1p", "v1n"),
    ("ci2", "p"): ("s2n", "outp"), ("ci2", "n"): ("s2p", "outn"),
    ("c2", "p"): ("s1n", "inp"), ("c2", "n"): ("s1p", "inn"),
    ("c6", "p"): ("s1p", "outp"), ("c6", "n"): ("s1n", "outn"),
}


def read_swcap(path=SWCAP, area_ff=AREA_FF):
    """Capacitance per branch and side (fF) from the cap_cmim lines of swcap."""
    if not os.path.isfile(path):
        raise FileNotFoundError(f"no switched-capacitor netlist at {path}")
    with open(path) as handle:
        text = handle.read()
    lines = text.splitlines()
    starts = [i for i, raw in enumerate(lines) if re.match(r"\s*\.subckt\s+swcap\s", raw, re.I)]
    if len(starts) != 1:
        raise ValueError(f"{path} holds no single swcap subcircuit")
    ends = [i for i in range(starts[0], len(lines)) if re.match(r"\s*\.ends\b", lines[i], re.I)]
    if not ends:
        raise ValueError(f"{path}: swcap subcircuit is not closed")

    totals = {}
    for index in range(starts[0] + 1, ends[0]):
        number = index + 1
        line = re.split(r"\s[$;]", lines[index])[0].strip()
        if not line.lower().startswith("x") or "cap_cmim" not in line.lower():
            continue
        match = CAP_LINE.match(line)
        if not match:
            raise ValueError(f"{path}:{number}: cannot read cap_cmim line: {line}")
        branch, side, _, plus, minus, w, l = match.groups()
        branch, side = branch.lower(), side.lower()
        w, l = float(w), float(l)
        if w < 1.14 or l < 1.14:
            raise ValueError(f"{path}:{number}: plate below the kit's minimum width")
        fixed = FIXED_NODES.get((branch, side))
        if fixed and (plus.lower(), minus.lower()) != fixed:
            raise ValueError(f"{path}:{number}: {branch}{side} connects {plus} {minus}, "
                             f"expected PLUS {fixed[0]} MINUS {fixed[1]}")
        totals[(branch, side)] = totals.get((branch, side), 0.0) + cmim_ff(w, l, area_ff)

    for branch in BRANCHES:
        for side in "pn":
            if (branch, side) not in totals:
                raise ValueError(f"{path}: no cap_cmim found for branch {branch}{side}")
        p, n = totals[(branch, "p")], totals[(branch, "n")]
        if abs(p - n) > 1e-6 * max(p, n):
            raise ValueError(f"{path}: branch {branch} differs between sides ({p} fF, {n} fF)")
    return {b: totals[(b, "p")] for b in BRANCHES}


def ratios(caps):
    return {
        "k2": caps["c2"] / caps["ci1"],
        "k4": caps["c4"] / caps["ci1"],
        "k6": caps["c6"] / caps["ci1"],
        "k5": caps["c5"] / caps["ci2"],
    }


def check(path=SWCAP, area_ff=AREA_FF):
    k = ratios(read_swcap(path, area_ff))
    return k, response(*transfer(k["k2"], k["k4"], k["k5"], k["k6"]))


def describe(count, side, unit_side):
    text = f"{count} x {unit_side:.2f} um"
    if side > 0:
        text += f" + 1 x {side:.2f} um"
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--check", action="store_true", help="rebuild H(z) from ip/swcap.sp")
    parser.add_argument("--netlist", default=SWCAP)
    args = parser.parse_args(argv)

    if args.check:
        for corner, area in (("typ", AREA_FF), ("wcs", 1.1 * AREA_FF), ("bcs", 0.9 * AREA_FF)):
            k, (f0, q, gain) = check(args.netlist, area)
            flag = "ok" if within(f0, q, gain) else "MISS"
            print(f"{corner}: k2 = {k['k2']:.4f} k4 = {k['k4']:.4f} k5 = {k['k5']:.4f} "
                  f"k6 = {k['k6']:.4f}  f0 = {f0 / 1e6:.4f} MHz  q = {q:.3f}  "
                  f"gain = {gain:+.3f} dB  {flag}")
        _, (f0, q, gain) = check(args.netlist)
        return 0 if within(f0, q, gain) else 1

    best = search(sides=[UNIT_SIDE_UM])
    unit = best["unit_side_um"]
    print(f"unit {unit:.2f} x {unit:.2f} um = {best['unit_ff']:.2f} fF")
    print(f"C_I  {best['n_int']} x {unit:.2f} um = {best['ci_ff']:.1f} fF")
    for branch in ("c2", "c4", "c5", "c6"):
        count, side = best[branch]
        key = "k" + branch[1]
        print(f"{key.upper()}   {describe(count, side, unit)} = "
              f"{value_ff(count, side, best['unit_ff']):.1f} fF, ratio {best[key]:.4f}")
    print(f"f0 = {best['f0'] / 1e6:.4f} MHz  q = {best['q']:.3f}  gain = {best['gain_db']:+.3f} dB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
