"""Differential phase margin of the core alone from the coreloop bench."""

import os

import numpy as np

from measure import common
from measure.loop import phase_margin, read_complex, tian_loop_gain


def run():
    folder = common.run_dir()
    frequency, voltage_run = read_complex(os.path.join(folder, "coreloop_dm_v.dat"))
    other, current_run = read_complex(os.path.join(folder, "coreloop_dm_i.dat"))
    if len(other) != len(frequency) or not np.allclose(other, frequency):
        raise common.MeasureError("coreloop: the two runs have different frequencies")
    gain = tian_loop_gain(voltage_run, current_run, "v(ap)", "v(bp)", "i(vprp)")
    margin, unity = phase_margin(frequency, gain)
    common.report({
        "pm_diff_deg": margin,
        "ugf_diff_mhz": unity / 1e6,
        "loop_gain_10k_db": 20 * np.log10(np.abs(gain[0])),
    })


if __name__ == "__main__":
    common.main(run)
