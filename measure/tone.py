"""THD of the sampled output and the mean supply current."""

import os

import numpy as np
from scipy.optimize import least_squares

from measure import common

HARMONICS = range(2, 10)

# THD is specified at 0.6 Vppd, so a record outside this window gives no THD figure
VOUT_PPD_RANGE = (0.57, 0.63)

# search range of the start-up ring, per sample: pole radius and angle in cycles
RING_RADIUS = (0.5, 0.97)
RING_CYCLES = (2 / 32, 6 / 32)


def folded_lines(frequency, count):
    """Folded frequencies of the tone and harmonics 2 to 9, in cycles per sample.

    The fit parts two lines only when the record holds at least one cycle of
    their difference, and a line on DC or at half the clock has no sine term.
    A line near DC or half the clock also meets its own mirror image.
    """
    aliases = [(order * frequency) % 1.0 for order in range(1, 10)]
    images = [0.0] + aliases + [1.0 - alias for alias in aliases]
    images = np.sort(images)
    gaps = np.diff(np.append(images, images[0] + 1.0))
    if count * gaps.min() < 1.0:
        raise common.MeasureError(f"{count} samples hold less than a cycle between two folded lines "
                                  f"of a tone at {frequency:.5f} of the clock, so the fit cannot part them")
    return {order: min(alias, 1.0 - alias) for order, alias in enumerate(aliases, start=1)}


def harmonics_beside_ring(samples, frequency):
    """Amplitudes of the tone (order 1) and its harmonics 2 to 9, fitted together with
    an offset, a drift and the filter's start-up ring.

    The record starts while the filter still rings at its resonance, right beside
    the tone and the folded seventh and ninth. The ring's rate and frequency are
    left free because they move with corner.
    """
    samples = np.asarray(samples, dtype=float)
    count = len(samples)
    if not np.all(np.isfinite(samples)):
        raise common.MeasureError("tone record not finite")
    folded_lines(frequency, count)
    index = np.arange(count, dtype=float)
    columns = [np.ones(count), index / count]
    for order in range(1, 10):
        angle = 2 * np.pi * order * frequency
        columns += [np.cos(angle * index), np.sin(angle * index)]
    fixed = np.column_stack(columns)
    if count < 2 * (fixed.shape[1] + 4):
        raise common.MeasureError("tone record too short")

    def solve(ring):
        radius, cycles = ring
        envelope = radius ** index
        matrix = np.column_stack([fixed, envelope * np.cos(2 * np.pi * cycles * index),
                                  envelope * np.sin(2 * np.pi * cycles * index)])
        weights, *_ = np.linalg.lstsq(matrix, samples, rcond=None)
        return weights, samples - matrix @ weights

    # coarse grid first, so the local search starts near the ring
    grid = [(radius, cycles) for radius in np.linspace(0.80, 0.96, 5)
            for cycles in np.linspace(3 / 32, 5 / 32, 9)]
    start = min(grid, key=lambda ring: np.sum(solve(ring)[1] ** 2))
    bounds = ([RING_RADIUS[0], RING_CYCLES[0]], [RING_RADIUS[1], RING_CYCLES[1]])
    best = least_squares(lambda ring: solve(ring)[1], start, bounds=bounds, xtol=1e-12, ftol=1e-12)
    weights, _ = solve(best.x)
    return {order: float(np.hypot(weights[2 * order], weights[2 * order + 1]))
            for order in range(1, 10)}


def thd_db(amplitudes):
    """THD in dBc from the amplitudes of the tone and harmonics 2 to 9."""
    if amplitudes[1] <= 0:
        raise common.MeasureError("no tone in the record")
    power = sum(amplitudes[order] ** 2 for order in HARMONICS)
    return 10 * np.log10(power / amplitudes[1] ** 2)


def measure(table, params):
    time = common.column(table, "time")
    count = int(common.need(params, "nsamples"))
    frequency = common.need(params, "tone_cycles") / common.need(params, "tone_clocks")
    first = int(common.need(params, "record_cycle"))
    period = common.need(params, "tclk")
    instants = common.sample_instants(params, count, first)
    idd = common.mean_current_ma(table, ["i(vdda_meter)", "i(vddd_meter)"],
                                 instants[0] - period, instants[-1])
    reasons = common.alive(table, instants, idd)
    if reasons:
        return None, reasons
    output = (common.sample(time, common.column(table, "outp"), instants)
              - common.sample(time, common.column(table, "outn"), instants))
    amplitudes = harmonics_beside_ring(output, frequency)
    least = min(common.sample(time, common.column(table, name), instants).min()
                for name in ("outp", "outn", "v1p", "v1n"))
    vcmo = common.sample(time, common.column(table, "vcmo2"), instants)
    cm = 0.5 * (common.sample(time, common.column(table, "outp"), instants)
                + common.sample(time, common.column(table, "outn"), instants))
    return {"thd_db": thd_db(amplitudes), "idd_ma": idd, "vout_ppd": 2 * amplitudes[1],
            "vout_min_v": least, "cm_shift_mv": 1e3 * np.max(np.abs(cm - vcmo))}, []


def amplitude_reason(vout_ppd):
    low, high = VOUT_PPD_RANGE
    if low <= vout_ppd <= high:
        return None
    return f"output {vout_ppd:.4f} Vppd lies outside {low} to {high} Vppd"


def run():
    folder = common.run_dir()
    table = common.read_table(os.path.join(folder, "tone.dat"))
    params = common.read_params(os.path.join(folder, "params.txt"))
    figures, reasons = measure(table, params)
    if reasons:
        print("not alive, no figure: " + "; ".join(reasons))
        return
    reason = amplitude_reason(figures["vout_ppd"])
    if reason:
        print("no thd figure: " + reason)
        del figures["thd_db"]
    common.report(figures)


if __name__ == "__main__":
    common.main(run)
