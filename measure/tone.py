"""THD of the sampled output and the mean supply current."""

import os

import numpy as np

from measure import common

HARMONICS = range(2, 10)

# THD is specified at 0.6 Vppd, so a record outside this window gives no THD figure
VOUT_PPD_RANGE = (0.57, 0.63)


def harmonic_bins(cycles, count):
    """Bins of harmonics 2 to 9 after folding.

    The record is Hann-windowed, which spreads every coherent line over its own
    bin and the two beside it, so the tone, DC and each harmonic must lie at
    least two bins from one another.
    """
    bins = {}
    for order in HARMONICS:
        folded = (order * cycles) % count
        folded = min(folded, count - folded)
        bins[order] = folded
    taken = sorted([0, cycles] + list(bins.values()))
    if min(np.diff(taken)) < 2:
        raise common.MeasureError(f"{cycles} cycles in {count} samples fold harmonics "
                                  "within a bin of each other, the tone or DC")
    return bins


def thd_db(samples, cycles):
    """THD in dBc and tone amplitude of a coherent record holding exactly `cycles` tone periods.

    The Hann window keeps the filter's decaying start-up ring, which sits near the
    tone, out of the harmonic bins. Each coherent line is read at its centre bin,
    where the window's gain is the same for every line, so the ratio needs no
    correction.
    """
    samples = np.asarray(samples, dtype=float)
    count = len(samples)
    if count < 16:
        raise common.MeasureError("record too short")
    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(count) / count)
    spectrum = np.fft.rfft((samples - samples.mean()) * window)
    fundamental = abs(spectrum[cycles])
    if fundamental == 0:
        raise common.MeasureError("no tone in the record")
    bins = harmonic_bins(cycles, count)
    power = sum(abs(spectrum[index]) ** 2 for index in bins.values())
    return 10 * np.log10(power / fundamental ** 2), 2 * fundamental / window.sum()


def measure(table, params):
    time = common.column(table, "time")
    count = int(common.need(params, "nsamples"))
    cycles = int(common.need(params, "tone_cycles"))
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
    distortion, amplitude = thd_db(output, cycles)
    least = min(common.sample(time, common.column(table, name), instants).min()
                for name in ("outp", "outn", "v1p", "v1n"))
    vcmo = common.sample(time, common.column(table, "vcmo2"), instants)
    cm = 0.5 * (common.sample(time, common.column(table, "outp"), instants)
                + common.sample(time, common.column(table, "outn"), instants))
    return {"thd_db": distortion, "idd_ma": idd, "vout_ppd": 2 * amplitude,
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
