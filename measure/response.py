"""Centre frequency, Q and centre gain from a fit of the sampled step response.

We fit H(z) = (b1 z + b0) / (z^2 + a1 z + a2), two poles and a zero, to the
output samples by least squares, trying the step at each of a few sample
instants around the one where the sampled input moved. A pure delay does not
change |H|, so a step that the filter sees a cycle late gives the same figures.
Under mismatch the filter still rings from reset about an output offset of
tens of millivolts when the step comes, so the fit also takes the filter's
state before the step and a constant offset, from samples before the step.
"""

import os

import numpy as np
from scipy.optimize import brentq, least_squares, minimize_scalar
from scipy.signal import lfilter

from measure import common

# a fit that leaves more than this share of the response unexplained is refused
RESIDUAL_LIMIT = 0.02

# samples taken before the step, for the filter's state and offset
PRE_SAMPLES = 8

# fewest samples from the step on that the fit accepts
STEP_SAMPLES = 12


def magnitude(numerator, denominator, frequency, sample_rate):
    z = np.exp(2j * np.pi * np.asarray(frequency, dtype=float) / sample_rate)
    return np.abs(np.polyval(numerator, z) / np.polyval(denominator, z))


def bandpass_figures(numerator, denominator, sample_rate):
    """Peak frequency, Q (peak over -3 dB width) and peak gain in dB of H(z)."""
    def curve(f):
        return magnitude(numerator, denominator, f, sample_rate)

    nyquist = sample_rate / 2
    grid = np.linspace(nyquist * 1e-3, nyquist * 0.999, 4000)
    values = curve(grid)
    if not np.all(np.isfinite(values)):
        raise common.MeasureError("fitted response is not finite")
    top = int(np.argmax(values))
    if top == 0 or top == len(grid) - 1:
        raise common.MeasureError("response has no interior peak")
    best = minimize_scalar(lambda f: -curve(f), bounds=(grid[top - 1], grid[top + 1]),
                           method="bounded", options={"xatol": 1e-7 * sample_rate})
    centre = best.x
    peak = curve(centre)
    level = peak / np.sqrt(2)
    below = np.nonzero(values[:top] < level)[0]
    above = np.nonzero(values[top:] < level)[0]
    if len(below) == 0 or len(above) == 0:
        raise common.MeasureError("no -3 dB point on one side of the peak")
    low = brentq(lambda f: curve(f) - level, grid[below[-1]], grid[below[-1] + 1])
    high = brentq(lambda f: curve(f) - level, grid[top + above[0] - 1], grid[top + above[0]])
    return centre, centre / (high - low), 20 * np.log10(peak)


def step_model(parameters, drive):
    a1, a2, b1, b0, state1, state2, offset = parameters
    response, _ = lfilter([0.0, b1, b0], [1.0, a1, a2], drive, zi=[state1, state2])
    return response + offset


def fit_at(output, start):
    """Fit of the normalised output to a unit step at sample `start`; parameters and residual."""
    count = len(output)
    drive = (np.arange(count) >= start).astype(float)
    # equation-error estimate as the starting point
    rows = np.column_stack([-output[1:-1], -output[:-2], drive[1:-1], drive[:-2], np.ones(count - 2)])
    estimate, *_ = np.linalg.lstsq(rows, output[2:], rcond=None)
    a1, a2, b1, b0, constant = estimate
    offset = constant / (1 + a1 + a2) if abs(1 + a1 + a2) > 1e-9 else 0.0
    first = output[0] - offset
    guess = [a1, a2, b1, b0, -a1 * first - a2 * first, -a2 * first, offset]
    result = least_squares(lambda p: step_model(p, drive) - output, guess, method="lm",
                           xtol=1e-12, ftol=1e-12)
    return result.x, float(np.sqrt(np.mean(result.fun ** 2)))


def fit_step(inputs, output):
    """Two-pole, one-zero fit of a sampled step response.

    inputs and output are sampled at the same instants, the first of them before
    the step. Returns the numerator, the denominator and the residual share.
    """
    inputs = np.asarray(inputs, dtype=float)
    output = np.asarray(output, dtype=float)
    if len(inputs) != len(output) or len(output) < STEP_SAMPLES + 2:
        raise common.MeasureError("step record too short")
    if not (np.all(np.isfinite(inputs)) and np.all(np.isfinite(output))):
        raise common.MeasureError("step record not finite")
    step = inputs[-1] - inputs[0]
    if abs(step) < 1e-4:
        raise common.MeasureError("input step not found")
    moved = np.nonzero(np.abs(inputs - inputs[0]) > 0.5 * abs(step))[0]
    first = int(moved[0])
    if first < 1 or first > len(output) - STEP_SAMPLES:
        raise common.MeasureError("input step lies outside the record")
    normalised = (output - output[0]) / step
    scale = np.sqrt(np.mean(normalised[first:] ** 2))
    if scale == 0:
        raise common.MeasureError("output does not respond to the step")
    fits = [fit_at(normalised, start) for start in range(max(first - 1, 1), first + 3)]
    parameters, residual = min(fits, key=lambda fit: fit[1])
    share = residual / scale
    if share > RESIDUAL_LIMIT:
        raise common.MeasureError(f"two-pole fit leaves {100 * share:.2g} % of the response")
    a1, a2, b1, b0 = parameters[:4]
    poles = np.roots([1.0, a1, a2])
    if np.any(np.abs(poles) >= 1) or np.all(np.isreal(poles)):
        raise common.MeasureError("fitted poles are not a stable complex pair")
    return np.array([b1, b0]), np.array([1.0, a1, a2]), share


def record_instants(params):
    """End of phase 2 of the cycles that the fit reads, from PRE_SAMPLES before the step."""
    count = int(common.need(params, "nsamples"))
    step_cycle = int(common.need(params, "step_cycle"))
    if step_cycle - PRE_SAMPLES < 1:
        raise common.MeasureError("the step comes too early for the samples before it")
    return common.sample_instants(params, count + PRE_SAMPLES, step_cycle - PRE_SAMPLES)


def measure(table, params):
    time = common.column(table, "time")
    period = common.need(params, "tclk")
    instants = record_instants(params)

    idd = common.mean_current_ma(table, ["i(vdda_meter)", "i(vddd_meter)"],
                                 instants[0] - 2 * period, instants[-1])
    reasons = common.alive(table, instants, idd)
    if reasons:
        return None, reasons

    output = (common.sample(time, common.column(table, "outp"), instants)
              - common.sample(time, common.column(table, "outn"), instants))
    inputs = (common.sample(time, common.column(table, "inp"), instants)
              - common.sample(time, common.column(table, "inn"), instants))
    numerator, denominator, share = fit_step(inputs, output)
    centre, quality, gain = bandpass_figures(numerator, denominator, 1.0 / period)
    return {"f0_mhz": centre / 1e6, "q": quality, "gain_db": gain, "idd_ma": idd,
            "fit_residual_pct": 100 * share}, []


def fit_folder(folder):
    """Numerator, denominator and sample rate of the fit to a response run's record."""
    table = common.read_table(os.path.join(folder, "response.dat"))
    params = common.read_params(os.path.join(folder, "params.txt"))
    period = common.need(params, "tclk")
    instants = record_instants(params)
    time = common.column(table, "time")
    output = (common.sample(time, common.column(table, "outp"), instants)
              - common.sample(time, common.column(table, "outn"), instants))
    inputs = (common.sample(time, common.column(table, "inp"), instants)
              - common.sample(time, common.column(table, "inn"), instants))
    numerator, denominator, _ = fit_step(inputs, output)
    return numerator, denominator, 1.0 / period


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
