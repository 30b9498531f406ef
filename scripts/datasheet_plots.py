"""Draw the datasheet's transistor curves from the run folders of a sign-off run.

    python3 -m scripts.datasheet_plots SPEC_FOLDER "RUN DESCRIPTION"

SPEC_FOLDER is build/signoff/suitebiquad/spec (or a signoff sim folder's spec).
It writes doc/response_corners.png (|H| of the fitted H(z) of the nominal response
run at each corner) and doc/psrr_sweep.png (the core's output common-mode and
VCMR rejection against ripple frequency, from the corepsrr bench).
"""

import os
import sys

import numpy as np

from measure import common, response

CORNERS = ["typ_1p20V_27C", "slow_1p08V_0C", "fast_1p32V_70C"]


def run_folder(spec_folder, bench, corner):
    folder = os.path.join(spec_folder, bench, corner)
    if not os.path.isdir(folder):
        raise common.MeasureError(f"missing run folder {folder}")
    return folder


def response_plot(spec_folder, run, picture, plt):
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for corner in CORNERS:
        numerator, denominator, rate = response.fit_folder(run_folder(spec_folder, "response", corner))
        centre, quality, gain = response.bandpass_figures(numerator, denominator, rate)
        frequency = np.linspace(0.1e6, 0.5 * rate, 2000)
        magnitude = 20 * np.log10(response.magnitude(numerator, denominator, frequency, rate))
        axes.plot(frequency / 1e6, magnitude, linewidth=1,
                  label=f"{corner}: {centre / 1e6:.3f} MHz, Q {quality:.2f}, {gain:.2f} dB")
    axes.set_xlim(0, 16)
    axes.set_ylim(-40, 5)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("|H| (dB)")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7)
    axes.set_title(f"response bench, extracted cores, {run}", fontsize=8)
    figure.tight_layout()
    figure.savefig(picture)
    plt.close(figure)


def psrr_plot(spec_folder, run, picture, plt):
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for corner in CORNERS:
        table = common.read_table(os.path.join(run_folder(spec_folder, "corepsrr", corner),
                                               "psrr_sweep.dat"))
        frequency = common.column(table, "frequency")
        line, = axes.semilogx(frequency, common.column(table, "cm_rejection_db"), linewidth=1,
                              label=f"{corner}, output CM")
        axes.semilogx(frequency, common.column(table, "vcmr_rejection_db"), linewidth=0.8,
                      linestyle="--", color=line.get_color(), label=f"{corner}, VCMR")
    axes.axhline(20, color="grey", linewidth=0.8)
    axes.set_xlabel("ripple frequency on VDDA (Hz)")
    axes.set_ylabel("rejection (dB)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7)
    axes.set_title(f"corepsrr bench, one extracted core, small signal, {run}", fontsize=8)
    figure.tight_layout()
    figure.savefig(picture)
    plt.close(figure)


def main():
    if len(sys.argv) != 3:
        raise common.MeasureError("usage: datasheet_plots SPEC_FOLDER \"RUN DESCRIPTION\"")
    spec_folder, run = sys.argv[1:]
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    response_plot(spec_folder, run, "doc/response_corners.png", plt)
    psrr_plot(spec_folder, run, "doc/psrr_sweep.png", plt)


if __name__ == "__main__":
    common.main(main)
