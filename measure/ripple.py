"""Supply ripple rejection to the output common mode and the differential output."""

import os

import numpy as np
from scipy.optimize import least_squares

from measure import common

# search range of the ring, per sample: pole radius and angle in cycles
RING_RADIUS = (0.5, 0.995)
RING_CYCLES = (2 / 32, 6 / 32)


def rejection_db(ripple_amplitude, amplitude):
    if ripple_amplitude <= 0:
        raise common.MeasureError("no ripple on the supply")
    # a zero output would give an infinite figure; hold it at the record's resolution
    floor = 1e-9
    return 20 * np.log10(ripple_amplitude / max(amplitude, floor))


def tone_beside_ring(values, frequency, sample_rate):
    """Amplitude of one frequency, fitted together with an offset, a drift and a damped ring."""
    # The record starts while the filter still rings from reset release, and
    # under mismatch a plain DFT reads more of that ring than of the ripple. The
    # ring's rate and frequency are left free because they move with corner.
    values = np.asarray(values, dtype=float)
    count = len(values)
    if count < 16:
        raise common.MeasureError("ripple record too short")
    if not np.all(np.isfinite(values)):
        raise common.MeasureError("ripple record not finite")
    index = np.arange(count, dtype=float)
    angle = 2 * np.pi * frequency / sample_rate
    fixed = np.column_stack([np.cos(angle * index), np.sin(angle * index),
                             np.ones(count), index / count])

    def columns(ring):
        radius, cycles = ring
        envelope = radius ** index
        return np.column_stack([fixed, envelope * np.cos(2 * np.pi * cycles * index),
                                envelope * np.sin(2 * np.pi * cycles * index)])

    def solve(ring):
        matrix = columns(ring)
        weights, *_ = np.linalg.lstsq(matrix, values, rcond=None)
        return weights, values - matrix @ weights

    # coarse grid first, so the local search starts near the ring
    grid = [(radius, cycles) for radius in np.linspace(0.80, 0.98, 7)
            for cycles in np.linspace(3 / 32, 5 / 32, 9)]
    start = min(grid, key=lambda ring: np.sum(solve(ring)[1] ** 2))
    bounds = ([RING_RADIUS[0], RING_CYCLES[0]], [RING_RADIUS[1], RING_CYCLES[1]])
    best = least_squares(lambda ring: solve(ring)[1], start, bounds=bounds, xtol=1e-12, ftol=1e-12)
    weights, _ = solve(best.x)
    return float(np.hypot(weights[0], weights[1]))


def measure(table, params):
    time = common.column(table, "time")
    period = common.need(params, "tclk")
    count = int(common.need(params, "nsamples"))
    first = int(common.need(params, "record_cycle"))
    frequency = common.need(params, "fripple")
    instants = common.sample_instants(params, count, first)
    if abs(count * period * frequency - round(count * period * frequency)) > 1e-6:
        raise common.MeasureError("record holds no whole number of ripple periods")
    idd = common.mean_current_ma(table, ["i(vdda_meter)", "i(vddd_meter)"],
                                 instants[0] - period, instants[-1])
    reasons = common.alive(table, instants, idd)
    if reasons:
        return None, reasons
    supply = common.sample(time, common.column(table, "vdda"), instants)
    ripple = common.tone_amplitude(supply, frequency, 1 / period)
    outp = common.sample(time, common.column(table, "outp"), instants)
    outn = common.sample(time, common.column(table, "outn"), instants)
    common_mode = tone_beside_ring(0.5 * (outp + outn), frequency, 1 / period)
    differential = tone_beside_ring(outp - outn, frequency, 1 / period)
    return {"psrr_cm_db": rejection_db(ripple, common_mode),
            "psrr_diff_db": rejection_db(ripple, differential),
            "ripple_mv": 1e3 * ripple}, []


def run():
    folder = common.run_dir()
    table = common.read_table(os.path.join(folder, "ripple.dat"))
    params = common.read_params(os.path.join(folder, "params.txt"))
    figures, reasons = measure(table, params)
    if reasons:
        print("not alive, no figure: " + "; ".join(reasons))
        return
    common.report(figures)


if __name__ == "__main__":
    common.main(run)
