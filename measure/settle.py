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


def falling_delay(time, phase, edge, level):
    """Time from a clock edge to the phase's next fall through level."""
    window = (time >= edge) & (time <= edge + 5e-9)
    t, v = time[window], phase[window] - level
    index = np.nonzero((v[:-1] > 0) & (v[1:] <= 0))[0]
    if len(index) == 0:
        raise common.MeasureError("no phase edge within 5 ns of the clock edge")
    i = index[0]
    return t[i] - v[i] * (t[i + 1] - t[i]) / (v[i + 1] - v[i]) - edge


def phase_errors(time, signal, starts, sample_delay, hold, lead):
    """Error at the sample instant against the held final value, and the step."""
    start_value = np.interp(starts, time, signal)
    at_sample = np.interp(starts + sample_delay, time, signal)
    final = np.interp(starts + hold - lead, time, signal)
    return at_sample - final, final - start_value


def tail_fit(time, signal, start, sample_delay, hold, lead):
    """Time constant and sample-instant share of the slowest part of one phase's residue."""
    final = np.interp(start + hold - lead, time, signal)
    sample = start + sample_delay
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

    # A phase samples when its summing-node switches open, as its phase falls. The
    # delay from the clock edge is read in the normal cycle before the first hold.
    level = 0.5 * np.max(common.column(table, "clk"))
    rise = phase1[0] - period
    delay1 = falling_delay(time, common.column(table, "phi1"), rise + period / 2, level)
    delay2 = falling_delay(time, common.column(table, "phi2"), rise + period, level)
    figures = {"phase1_fall_ns": 1e9 * delay1, "phase2_fall_ns": 1e9 * delay2}

    # core 1 transfers in phase 2, core 2 in phase 1; the output is sampled at the end of phase 2
    cases = (("core1", core1, phase2, delay2), ("core2", core2, phase1, delay1),
             ("output", core2, phase2, delay2))
    for name, signal, starts, delay in cases:
        sample_delay = period / 2 + delay
        error, step = phase_errors(time, signal, starts, sample_delay, hold, lead)
        figures[f"{name}_error_mv"] = 1e3 * np.max(np.abs(error))
        large = np.abs(step) >= MIN_STEP_V
        if name != "output":
            if not large.any():
                raise common.MeasureError(f"{name}: no held phase has a step of {MIN_STEP_V} V")
            figures[f"{name}_error_pct"] = 100 * np.max(np.abs(error[large] / step[large]))
            figures[f"{name}_step_mv"] = 1e3 * np.max(np.abs(step))
            index = int(np.argmax(np.abs(step)))
            constant, share = tail_fit(time, signal, starts[index], sample_delay, hold, lead)
            # a residue that is gone by the sampling edge has no tail to print
            if np.isfinite(constant):
                figures[f"{name}_tail_ns"] = 1e9 * constant
                figures[f"{name}_tail_mv"] = 1e3 * share

    # core 1's summing nodes over each hold, with no bench resistor on them; VCMI1
    # rings for a while after each edge, so it is averaged over the hold
    common_mode = 0.5 * (common.column(table, "s1p") + common.column(table, "s1n"))
    reference = common.column(table, "vcmi1")
    offsets, drifts = [], []
    for start in np.concatenate([phase1, phase2]):
        window = (time >= start + period) & (time <= start + hold - lead)
        late = np.interp(start + hold - lead, time, common_mode)
        offsets.append(late - np.mean(reference[window]))
        drifts.append(late - np.interp(start + period, time, common_mode))
    offsets, drifts = np.array(offsets), np.array(drifts)
    figures["summing1_hold_mv"] = 1e3 * offsets[np.argmax(np.abs(offsets))]
    figures["summing1_drift_uv"] = 1e6 * drifts[np.argmax(np.abs(drifts))]
    return figures


def run():
    folder = common.run_dir()
    table = common.read_table(os.path.join(folder, "settle.dat"))
    params = common.read_params(os.path.join(folder, "params.txt"))
    common.report(measure(table, params))


if __name__ == "__main__":
    common.main(run)
