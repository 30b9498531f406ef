"""Centre frequency, Q and centre gain from the differenced step response."""

import os

import numpy as np
from scipy.optimize import brentq, minimize_scalar

from measure import common


def magnitude(impulse, frequency, sample_rate):
    index = np.arange(len(impulse))
    return abs(np.dot(impulse, np.exp(-2j * np.pi * np.outer(frequency, index) / sample_rate).T))


def bandpass_figures(impulse, sample_rate):
    """Peak frequency, Q (peak over -3 dB width) and peak gain in dB of an impulse response."""
    impulse = np.asarray(impulse, dtype=float)
    if len(impulse) < 16 or not np.all(np.isfinite(impulse)):
        raise common.MeasureError("impulse response too short or not finite")
    nyquist = sample_rate / 2
    grid = np.linspace(nyquist * 1e-3, nyquist * 0.999, 4000)
    curve = magnitude(impulse, grid, sample_rate)
    top = int(np.argmax(curve))
    if top == 0 or top == len(grid) - 1:
        raise common.MeasureError("response has no interior peak")
    best = minimize_scalar(lambda f: -magnitude(impulse, [f], sample_rate)[0],
                           bounds=(grid[top - 1], grid[top + 1]), method="bounded",
                           options={"xatol": 1e-6 * sample_rate})
    centre = best.x
    peak = magnitude(impulse, [centre], sample_rate)[0]
    level = peak / np.sqrt(2)

    def excess(f):
        return magnitude(impulse, [f], sample_rate)[0] - level

    below = np.nonzero(curve[:top] < level)[0]
    above = np.nonzero(curve[top:] < level)[0]
    if len(below) == 0 or len(above) == 0:
        raise common.MeasureError("no -3 dB point on one side of the peak")
    low = brentq(excess, grid[below[-1]], grid[below[-1] + 1])
    high = brentq(excess, grid[top + above[0] - 1], grid[top + above[0]])
    return centre, centre / (high - low), 20 * np.log10(peak)


def measure(table, params):
    time = common.column(table, "time")
    period = common.need(params, "tclk")
    count = int(common.need(params, "nsamples"))
    step_cycle = int(common.need(params, "step_cycle"))
    first = step_cycle - 1
    instants = common.sample_instants(params, count + 1, first)

    start = instants[0] - 2 * period
    stop = instants[-1]
    idd = common.mean_current_ma(table, ["i(vdda_meter)", "i(vddd_meter)"], start, stop)
    reasons = common.alive(table, instants, idd)
    if reasons:
        return None, reasons

    output = (common.sample(time, common.column(table, "outp"), instants)
              - common.sample(time, common.column(table, "outn"), instants))
    inputs = (common.sample(time, common.column(table, "inp"), instants)
              - common.sample(time, common.column(table, "inn"), instants))
    step = inputs[-1] - inputs[0]
    if abs(step) < 1e-4:
        raise common.MeasureError("input step not found")
    impulse = np.diff(output) / step
    centre, quality, gain = bandpass_figures(impulse, 1.0 / period)
    return {"f0_mhz": centre / 1e6, "q": quality, "gain_db": gain, "idd_ma": idd}, []


def run():
    folder = common.run_dir()
    table = common.read_table(os.path.join(folder, "response.dat"))
    params = common.read_params(os.path.join(folder, "params.txt"))
    figures, reasons = measure(table, params)
    if reasons:
        print("not alive, no figure: " + "; ".join(reasons))
        return
    common.report(figures)


if __name__ == "__main__":
    common.main(run)
