"""Plot |H| of a response run: python3 -m measure.plot_response RUN_FOLDER OUTPUT.png"""

import os
import sys

import numpy as np

from measure import common, response


def main():
    if len(sys.argv) != 3:
        raise common.MeasureError("usage: plot_response RUN_FOLDER OUTPUT.png")
    folder, picture = sys.argv[1:]
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    numerator, denominator, rate = response.fit_folder(folder)
    centre, quality, gain = response.bandpass_figures(numerator, denominator, rate)
    frequency = np.linspace(0.1e6, 0.5 * rate, 2000)
    magnitude = 20 * np.log10(response.magnitude(numerator, denominator, frequency, rate))

    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    axes.plot(frequency / 1e6, magnitude)
    axes.axvline(centre / 1e6, color="grey", linewidth=0.8)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("|H| of the fitted H(z) (dB)")
    axes.set_ylim(max(magnitude.min(), -50), gain + 5)
    axes.grid(True, linewidth=0.3)
    axes.set_title(f"schematic, {os.path.basename(folder.rstrip('/'))}: "
                   f"f0 {centre / 1e6:.3f} MHz, Q {quality:.2f}, {gain:.2f} dB", fontsize=9)
    figure.tight_layout()
    figure.savefig(picture)


if __name__ == "__main__":
    common.main(main)
