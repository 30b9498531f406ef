"""Settling error of each core at its sample instants, from phases held far past their end."""

import os

import numpy as np

from measure import common

# steps smaller than this give no relative figure
MIN_STEP_V = 0.02


def held_phases(params):
    """Start of every held phase 1 and phase 2, and the time each holds its input."""
    period = common.need(params, "tclk")
    delay = common.need(params, "tdclk")
    first = common.need(params, "first_cycle")
    count = int(common.need(params, "stretched_cycles"))
    hold = common.need(params, "hold_cycles") * period
    starts = delay + first * period + np.arange(count) * (period + 2 * hold)
    return starts, starts + hold + period / 2, hold


def phase_errors(time, signal, starts, period, hold, lead):
    """Error at the normal sample instant against the held final value, and the step."""
    start_value = np.interp(starts, time, signal)
    at_sample = np.interp(starts + period / 2 - lead, time, signal)
    final = np.interp(starts + hold - lead, time, signal)
    return at_sample - final, final - start_value


def tail_fit(time, signal, start, period, hold, lead):
    """Time constant and sample-instant share of the slowest part of one phase's residue."""
    final = np.interp(start + hold - lead, time, signal)
    sample = start + period / 2 - lead
    # the tail is read between the normal sample instant and a quarter of the hold
    window = (time >= sample) & (time <= start + hold / 4)
    residue = np.abs(signal[window] - final)
    keep = residue > 20e-6
    if keep.sum() < 5:
        return float("nan"), 0.0
    slope, offset = np.polyfit(time[window][keep], np.log(residue[keep]), 1)
    if slope >= 0:
        raise common.MeasureError("phase residue does not decay")
    return -1 / slope, np.exp(offset + slope * sample)


def measure(table, params):
    time = common.column(table, "time")
    period = common.need(params, "tclk")
    lead = params.get("tsample_lead", 1e-9)
    phase1, phase2, hold = held_phases(params)
    if phase2[-1] + hold > time[-1]:
        raise common.MeasureError("record ends before the last held phase")
    core1 = common.column(table, "v1p") - common.column(table, "v1n")
    core2 = common.column(table, "outp") - common.column(table, "outn")
    figures = {}
    # core 1 transfers in phase 2, core 2 in phase 1; the output is sampled at the end of phase 2
    cases = (("core1", core1, phase2), ("core2", core2, phase1), ("output", core2, phase2))
    for name, signal, starts in cases:
        error, step = phase_errors(time, signal, starts, period, hold, lead)
        figures[f"{name}_error_mv"] = 1e3 * np.max(np.abs(error))
        large = np.abs(step) >= MIN_STEP_V
        if name != "output":
            if not large.any():
                raise common.MeasureError(f"{name}: no held phase has a step of {MIN_STEP_V} V")
            figures[f"{name}_error_pct"] = 100 * np.max(np.abs(error[large] / step[large]))
            figures[f"{name}_step_mv"] = 1e3 * np.max(np.abs(step))
            index = int(np.argmax(np.abs(step)))
            constant, share = tail_fit(time, signal, starts[index], period, hold, lead)
            figures[f"{name}_tail_ns"] = 1e9 * constant
            figures[f"{name}_tail_mv"] = 1e3 * share
    return figures


def run():
    folder = common.run_dir()
    table = common.read_table(os.path.join(folder, "settle.dat"))
    params = common.read_params(os.path.join(folder, "params.txt"))
    common.report(measure(table, params))


if __name__ == "__main__":
    common.main(run)
