"""Charge-domain model of the biquad for the error budget.

Each phase conserves the charge on the summing-node islands of the two
integrators. Finite OTA gain leaves the summing node at -v/A, incomplete
settling leaves a share `settling` of each output step undone, and each
capacitor may be scaled to model mismatch or parasitics. The half circuit is
used, so cross-coupled branches see the negated voltage.
"""

import math
import sys

import numpy as np

from measure.response import bandpass_figures

FCLK_HZ = 32e6
RATIOS = {"k2": 0.182, "k4": 0.736, "k5": 0.736, "k6": 0.197}


def impulse_response(ratios=RATIOS, gain=math.inf, settling=0.0, parasitic=0.0,
                     scale=None, count=256):
    """Differenced step response of Vout to Vin, sampled at the end of phase 2."""
    scale = scale or {}
    ci1 = 1.0 * scale.get("ci1", 1.0)
    ci2 = 1.0 * scale.get("ci2", 1.0)
    c2 = ratios["k2"] * scale.get("c2", 1.0)
    c4 = ratios["k4"] * scale.get("c4", 1.0)
    c5 = ratios["k5"] * scale.get("c5", 1.0)
    c6 = ratios["k6"] * scale.get("c6", 1.0)
    cp1 = parasitic
    cp2 = parasitic
    inverse = 0.0 if math.isinf(gain) else 1.0 / gain

    def solve_v1(charge, vin, vout, with_c4):
        # charge = ci1 (vs - v1) + c2 (vs - vin) + (c6 + c4) (vs + vout) + cp1 vs, vs = -v1 / A
        shunt = c6 + (c4 if with_c4 else 0.0)
        total = ci1 + c2 + shunt + cp1
        return -(charge + c2 * vin - shunt * vout) / (ci1 + total * inverse)

    def island1(v1, vin, vout, with_c4):
        vs = -v1 * inverse
        shunt = c6 + (c4 if with_c4 else 0.0)
        return ci1 * (vs - v1) + c2 * (vs - vin) + shunt * (vs + vout) + cp1 * vs

    v1 = 0.0
    vout = 0.0
    vs2 = 0.0
    sampled_v1 = 0.0
    charge1 = 0.0
    outputs = []
    for cycle in range(count + 1):
        vin = 1.0 if cycle >= 1 else 0.0

        # phase 1: C5 brings its sampled charge into core 2, core 1 follows K6 and K2
        charge2 = ci2 * (vs2 - vout) + cp2 * vs2 + c5 * sampled_v1
        target = -charge2 / (ci2 + (ci2 + cp2 + c5) * inverse)
        vout = vout + (target - vout) * (1.0 - settling)
        vs2 = (charge2 + ci2 * vout) / (ci2 + cp2 + c5)
        target = solve_v1(charge1, vin, vout, False)
        v1 = v1 + (target - v1) * (1.0 - settling)
        charge1 = island1(v1, vin, vout, False)
        outputs.append(vout)

        # phase 2: C4 joins core 1 uncharged; core 2 holds while C5 samples V1
        target = solve_v1(charge1, vin, vout, True)
        v1 = v1 + (target - v1) * (1.0 - settling)
        vs1 = -v1 * inverse
        # C4 leaves with its charge, which resets in the next phase 1
        charge1 = island1(v1, vin, vout, True) - c4 * (vs1 + vout)
        sampled_v1 = v1
    step = np.array(outputs)
    return np.diff(step)


def figures(**kwargs):
    centre, quality, gain = bandpass_figures(impulse_response(**kwargs), FCLK_HZ)
    return centre, quality, gain


def table():
    ideal_f0, ideal_q, ideal_gain = figures()
    rows = [("ideal", {})]
    rows += [(f"A0 {db} dB", {"gain": 10 ** (db / 20)}) for db in (50, 60, 70)]
    rows += [(f"settling error {100 * eps:g} %", {"settling": eps}) for eps in (0.001, 0.004, 0.01, 0.03)]
    rows += [(f"summing-node parasitic {p:g} C_I", {"parasitic": p}) for p in (0.05, 0.1)]
    rows += [("C4 +0.1 %", {"scale": {"c4": 1.001}}), ("C5 +0.1 %", {"scale": {"c5": 1.001}}),
             ("C6 +0.1 %", {"scale": {"c6": 1.001}}), ("C_I1 +0.1 %", {"scale": {"ci1": 1.001}})]
    print(f"{'case':32s} {'f0 MHz':>9s} {'df0 %':>7s} {'Q':>7s} {'dQ %':>7s} {'gain dB':>8s}")
    for name, kwargs in rows:
        centre, quality, gain = figures(**kwargs)
        print(f"{name:32s} {centre / 1e6:9.4f} {100 * (centre / ideal_f0 - 1):7.3f} "
              f"{quality:7.3f} {100 * (quality / ideal_q - 1):7.2f} {gain:8.3f}")


if __name__ == "__main__":
    sys.path.insert(0, ".")
    table()
