"""Loop gain and phase margin from Tian's double injection (voltage run and current run)."""

import os

import numpy as np

from measure import common

# probe orientation in the decks: "vprobe b a dc 0 ac .." from the driving side a to the
# load side b, and "iprobe 0 a dc 0 ac .." injecting into a


def read_complex(path):
    """frequency and complex columns of an ngspice wrdata file of an .ac run."""
    if not os.path.isfile(path):
        raise common.MeasureError(f"missing data file {path}")
    with open(path) as handle:
        header = handle.readline().split()
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError:
            raise common.MeasureError(f"{path}: unparsed line") from None
    if not header or header[0] != "frequency" or len(header) % 2 != 1:
        raise common.MeasureError(f"{path}: header is not frequency plus complex pairs")
    if data.size == 0 or data.shape[1] != len(header) or not np.all(np.isfinite(data)):
        raise common.MeasureError(f"{path}: no usable data")
    columns = {}
    for index in range(1, len(header), 2):
        if header[index] != header[index + 1]:
            raise common.MeasureError(f"{path}: column {header[index]} is not a complex pair")
        columns[header[index].lower()] = data[:, index] + 1j * data[:, index + 1]
    return data[:, 0], columns


def tian_loop_gain(voltage_run, current_run, driver, load, probe):
    """Loop gain T (negative feedback gives T > 0 at low frequency) from the two runs."""
    va, vb = voltage_run[driver], voltage_run[load]
    # ngspice gives the probe current flowing from b through the source to a
    ib = -current_run[probe]
    voltage_gain = -va / vb
    current_gain = (1 - ib) / ib
    return (voltage_gain * current_gain - 1) / (voltage_gain + current_gain + 2)


def phase_margin(frequency, gain):
    """Phase margin in degrees and unity-gain frequency of a loop gain T."""
    magnitude = np.abs(gain)
    if np.real(gain[0]) <= 0:
        raise common.MeasureError("loop is not negative feedback at the lowest frequency")
    if magnitude[0] <= 1:
        raise common.MeasureError("loop gain is below one at the lowest frequency")
    below = np.nonzero(magnitude < 1)[0]
    if len(below) == 0:
        raise common.MeasureError("loop gain never falls below one")
    index = below[0]
    phase = np.unwrap(np.angle(gain))
    # unity crossing by interpolation in log frequency
    m0, m1 = np.log(magnitude[index - 1]), np.log(magnitude[index])
    share = m0 / (m0 - m1)
    crossing = np.exp(np.log(frequency[index - 1]) + share * (np.log(frequency[index]) - np.log(frequency[index - 1])))
    angle = phase[index - 1] + share * (phase[index] - phase[index - 1])
    return 180.0 + np.degrees(angle - 2 * np.pi * np.round(phase[0] / (2 * np.pi))), crossing


def loop_figures(folder, name, side):
    frequency, voltage_run = read_complex(os.path.join(folder, f"loop_{name}_v.dat"))
    other, current_run = read_complex(os.path.join(folder, f"loop_{name}_i.dat"))
    if len(other) != len(frequency) or not np.allclose(other, frequency):
        raise common.MeasureError(f"loop {name}: the two runs have different frequencies")
    gain = tian_loop_gain(voltage_run, current_run, f"v(a{side})", f"v(b{side})", f"i(vpr{side})")
    return phase_margin(frequency, gain)


def run():
    folder = common.run_dir()
    figures = {}
    # differential loop of core 1 while K4 transfers (phase 2, lower feedback factor)
    margin, unity = loop_figures(folder, "dm_core1_phase2", "1p")
    figures["pm_diff_deg"] = margin
    figures["ugf_diff_mhz"] = unity / 1e6
    margin, unity = loop_figures(folder, "dm_core1_phase1", "1p")
    figures["pm_diff_beta070_deg"] = margin
    margin, unity = loop_figures(folder, "dm_core2_phase1", "2p")
    figures["pm_diff_core2_deg"] = margin
    margins = []
    # the CMFB loop is broken inside core 1 only; core 2 is the same cell with more load
    for phase in (1, 2):
        margin, unity = loop_figures(folder, f"cm_core1_phase{phase}", "1p")
        figures[f"pm_cm_phase{phase}_deg"] = margin
        figures[f"ugf_cm_phase{phase}_mhz"] = unity / 1e6
        margins.append(margin)
    figures["pm_cm_deg"] = min(margins)
    common.report(figures)


if __name__ == "__main__":
    common.main(run)
