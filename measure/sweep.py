"""Clock and two-tone sweeps of the real-number model, written to doc/runs/."""

import argparse
import json
import os
import subprocess
import sys

import numpy as np

from measure import common, model
from sizing import caps

ROOT = model.ROOT
CONFIG = "signoff/suitebiquad.toml"
CORNERS = ("typ_1p20V_27C", "slow_1p08V_0C", "fast_1p32V_70C")
OUT = os.path.join(ROOT, "doc", "runs")
WORK = os.path.join(ROOT, "build", "sweeps")

CLOCKS_MHZ = np.arange(24, 41, 2)

# Two tones on the sample grid of a 4096-sample record at 32 MHz (7.8125 kHz
# a bin), 3.906 and 4.094 MHz, so that 2 f1 - f2 and 2 f2 - f1 (bins 476 and
# 548) and every harmonic up to the third fall in their own bins.
RECORD = 4096
SETTLE_CYCLES = 512
TONE_BINS = (500, 524)
TONE_LEVELS_V = np.geomspace(0.02, 0.3, 9)


def revision():
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, check=True,
                                capture_output=True, text=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                               check=True, capture_output=True, text=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "an unknown commit"
    return f"commit {commit}" + (" with uncommitted changes" if dirty else "")


def corner_parameters(corner):
    """Run the model bench at one corner; its block-bench record, or the reason it failed."""
    out = os.path.join(WORK, corner)
    line = ["signoff", "sim", CONFIG, "model", "--corner", corner, "--samples", "0", "-j", "1",
            "--out", out]
    result = subprocess.run(line, cwd=ROOT, capture_output=True, text=True)
    path = os.path.join(out, "spec", "model", corner, "model_params.json")
    if not os.path.isfile(path):
        tail = (result.stdout + result.stderr).strip().splitlines()[-3:]
        return None, f"model bench gave no parameters ({' / '.join(tail) or 'no output'})"
    with open(path) as handle:
        return json.load(handle), None


def clock_sweep(records):
    rows = []
    for corner in CORNERS:
        record, failure = records[corner]
        for clock in CLOCKS_MHZ:
            row = {"corner": corner, "clock_mhz": float(clock)}
            if failure:
                row["failure"] = failure
                rows.append(row)
                continue
            try:
                defines = model.model_defines(record["figures"], record["timing"], clock * 1e6)
                centre, quality, gain = model.model_step(os.path.join(WORK, corner),
                                                         f"clock_{int(clock)}mhz", defines)
            except common.MeasureError as error:
                row["failure"] = str(error)
            else:
                row.update(f0_mhz=centre / 1e6, error_pct=100 * (centre / (clock * 1e6 / 8) - 1),
                           q=quality, gain_db=gain)
            rows.append(row)
    return rows


def tone_levels(spectrum_values, bins):
    """Amplitudes at the given bins of a coherent record (no window)."""
    count = len(spectrum_values)
    spectrum = np.fft.rfft(spectrum_values - np.mean(spectrum_values)) * 2 / count
    return [abs(spectrum[k]) for k in bins]


def intermodulation(values, bins=TONE_BINS):
    """Fundamental and worst third-order product amplitudes of a two-tone record."""
    values = np.asarray(values, dtype=float)
    if len(values) != RECORD or not np.all(np.isfinite(values)):
        raise common.MeasureError("two-tone record has the wrong length or is not finite")
    first, second = bins
    products = (2 * first - second, 2 * second - first)
    levels = tone_levels(values, (first, second) + products)
    return min(levels[0], levels[1]), max(levels[2], levels[3])


def intercept_db(fundamental_db, product_db):
    """Output third-order intercept from the lowest levels, where the products rise 3 dB per dB."""
    fundamental_db, product_db = np.asarray(fundamental_db), np.asarray(product_db)
    if len(fundamental_db) < 2:
        raise common.MeasureError("two levels are needed for an intercept")
    return float(np.mean(fundamental_db[:2] + (fundamental_db[:2] - product_db[:2]) / 2))


def twotone_sweep(records):
    rows = []
    tones = [k * 32e6 / RECORD for k in TONE_BINS]
    for corner in CORNERS:
        record, failure = records[corner]
        for level in TONE_LEVELS_V:
            row = {"corner": corner, "tone_v": float(level)}
            if failure:
                row["failure"] = failure
                rows.append(row)
                continue
            try:
                defines = model.model_defines(record["figures"], record["timing"], model.CLOCK_HZ)
                table = model.run_model(os.path.join(WORK, corner), f"tones_{1e3 * level:.0f}mv", defines,
                                        {"tone_v": level, "tone1_hz": tones[0], "tone2_hz": tones[1],
                                         "cycles": SETTLE_CYCLES + RECORD})
                cycle = common.column(table, "cycle")
                keep = (cycle >= SETTLE_CYCLES) & (cycle < SETTLE_CYCLES + RECORD)
                fundamental, product = intermodulation(common.column(table, "vout")[keep])
            except common.MeasureError as error:
                row["failure"] = str(error)
            else:
                row.update(out_dbv=20 * np.log10(fundamental), im3_dbv=20 * np.log10(product),
                           im3_dbc=20 * np.log10(product / fundamental))
            rows.append(row)
    return rows


def write_table(name, title, text, header, rows, keys, formats, note):
    path = os.path.join(OUT, f"{name}.rst")
    lines = [f".. generated by measure/sweep.py (make {name.replace('_', '-')}), do not edit", "",
             title, "=" * len(title), "", text, "", note, ""]
    failures = []
    table = []
    for row in rows:
        if "failure" in row:
            cells = [str(row[keys[0]]), format(row[keys[1]], formats[1])] + ["failed"] * (len(keys) - 2)
            failures.append(f"{row['corner']} at {format(row[keys[1]], formats[1])}: {row['failure']}")
        else:
            cells = [format(row[k], f) if f else str(row[k]) for k, f in zip(keys, formats)]
        table.append(cells)
    widths = [max([len(h)] + [len(cells[i]) for cells in table]) for i, h in enumerate(header)]
    rule = "  ".join("=" * w for w in widths)
    lines += [rule, "  ".join(h.ljust(w) for h, w in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(c.ljust(w) for c, w in zip(cells, widths)).rstrip() for cells in table]
    lines += [rule, ""]
    if failures:
        lines += ["Failed runs:", ""] + [f"- {item}" for item in failures] + [""]
    with open(path, "w") as handle:
        handle.write("\n".join(lines))
    return path


def plot_clock(rows, path, note):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5.5, 4.5), sharex=True)
    for corner in CORNERS:
        good = [r for r in rows if r["corner"] == corner and "failure" not in r]
        if not good:
            continue
        clocks = [r["clock_mhz"] for r in good]
        top.plot(clocks, [r["error_pct"] for r in good], marker="o", label=corner)
        bottom.plot(clocks, [r["q"] for r in good], marker="o", label=corner)
    top.axhspan(-1, 1, color="0.9")
    top.set_ylabel("f0 against fclk/8 (%)")
    bottom.set_ylabel("Q")
    bottom.set_xlabel("clock (MHz)")
    top.legend(fontsize=7)
    top.set_title(note, fontsize=7)
    for axis in (top, bottom):
        axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)


def plot_twotone(rows, path, note):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(5.5, 4))
    for corner in CORNERS:
        good = [r for r in rows if r["corner"] == corner and "failure" not in r]
        if not good:
            continue
        line, = axis.plot([r["out_dbv"] for r in good], [r["im3_dbv"] for r in good], marker="o",
                          label=f"{corner} third-order")
        axis.plot([r["out_dbv"] for r in good], [r["out_dbv"] for r in good], color=line.get_color(),
                  linestyle=":", linewidth=0.8, label=f"{corner} each tone")
    axis.set_xlabel("each tone at the output (dBV, differential)")
    axis.set_ylabel("level (dBV)")
    axis.legend(fontsize=7)
    axis.grid(True, alpha=0.3)
    axis.set_title(note, fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("sweep", choices=("clock", "twotone"))
    args = parser.parse_args(argv)
    os.makedirs(OUT, exist_ok=True)
    os.makedirs(WORK, exist_ok=True)

    made_by = revision()
    records = {corner: corner_parameters(corner) for corner in CORNERS}
    note = (f"Model runs at {made_by}, with parameters from the model bench "
            f"(signoff sim {CONFIG} model, extracted core) at each corner.")

    if args.sweep == "clock":
        rows = clock_sweep(records)
        text = ("The model's centre frequency, Q and centre gain from its step response, "
                "with the clock from 24 to 40 MHz. The error is against one eighth of the clock. "
                "The clkgen gaps and delays stay the same in nanoseconds at every clock. "
                f"The capacitor ratios are predistorted by {100 * (caps.PREDISTORTION - 1):+.1f} % "
                "(sizing/caps.py), so a fully settled model sits about that much above one eighth "
                "of the clock.")
        write_table("sweep_clock", "Clock sweep of the model", text,
                    ["corner", "clock (MHz)", "f0 (MHz)", "f0 error (%)", "Q", "gain (dB)"], rows,
                    ["corner", "clock_mhz", "f0_mhz", "error_pct", "q", "gain_db"],
                    ["", ".0f", ".4f", "+.3f", ".3f", "+.3f"], note)
        plot_clock(rows, os.path.join(OUT, "sweep_clock.png"), made_by)
    else:
        rows = twotone_sweep(records)
        intercepts = []
        for corner in CORNERS:
            good = [r for r in rows if r["corner"] == corner and "failure" not in r]
            if len(good) >= 2:
                oip3 = intercept_db([r["out_dbv"] for r in good], [r["im3_dbv"] for r in good])
                intercepts.append(f"{corner}: output third-order intercept {oip3:+.1f} dBV "
                                  f"({np.sqrt(2) * 10 ** (oip3 / 20):.2f} V peak differential).")
            else:
                intercepts.append(f"{corner}: no intercept, too few runs.")
        tones = ", ".join(f"{k * 32e6 / RECORD / 1e6:.4f} MHz" for k in TONE_BINS)
        text = (f"Two tones ({tones}) of equal level at the input, at a 32 MHz clock. "
                f"Each record is {RECORD} output samples after {SETTLE_CYCLES} cycles of settling, "
                "and the products at 2 f1 - f2 and 2 f2 - f1 sit in their own bins. "
                "The table gives the amplitude of each tone at the input in volts, and the smaller tone "
                "and the larger product at the output in dBV, all differential. "
                "The intercept is taken from the two lowest levels.\n\n"
                + "\n".join(f"- {item}" for item in intercepts))
        write_table("sweep_twotone", "Two-tone sweep of the model", text,
                    ["corner", "tone in (V)", "tone out (dBV)", "IM3 (dBV)", "IM3 (dBc)"], rows,
                    ["corner", "tone_v", "out_dbv", "im3_dbv", "im3_dbc"],
                    ["", ".4f", "+.2f", "+.2f", "+.2f"], note)
        plot_twotone(rows, os.path.join(OUT, "sweep_twotone.png"), made_by)
    failed = sum(1 for row in rows if "failure" in row)
    print(f"{len(rows) - failed} runs, {failed} failed; written to {os.path.relpath(OUT, ROOT)}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
