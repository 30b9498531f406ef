"""Rejection of supply ripple to the output common mode and to the differential output.

The output's ripple is the rippled run less a run of the same sample without
ripple, which takes away the filter's start-up transient.
"""

import os

import numpy as np

from measure import common


def rejection_db(ripple_amplitude, output, frequency, sample_rate):
    amplitude = common.tone_amplitude(output, frequency, sample_rate)
    if ripple_amplitude <= 0:
        raise common.MeasureError("no ripple on the supply")
    # a zero output would give an infinite figure; hold it at the record's resolution
    floor = 1e-9
    return 20 * np.log10(ripple_amplitude / max(amplitude, floor))


def measure(table, quiet, params):
    time = common.column(table, "time")
    period = common.need(params, "tclk")
    count = int(common.need(params, "nsamples"))
    first = int(common.need(params, "record_cycle"))
    frequency = common.need(params, "fripple")
    instants = common.sample_instants(params, count, first)
    if abs(count * period * frequency - round(count * period * frequency)) > 1e-6:
        raise common.MeasureError("record holds no whole number of ripple periods")
    idd = common.mean_current_ma(table, ["i(vdda_meter)", "i(vddd_meter)"],
                                 instants[0] - period, instants[-1])
    reasons = common.alive(table, instants, idd)
    if reasons:
        return None, reasons
    supply = common.sample(time, common.column(table, "vdda"), instants)
    ripple = common.tone_amplitude(supply, frequency, 1 / period)
    quiet_time = common.column(quiet, "time")
    outp = (common.sample(time, common.column(table, "outp"), instants)
            - common.sample(quiet_time, common.column(quiet, "outp"), instants))
    outn = (common.sample(time, common.column(table, "outn"), instants)
            - common.sample(quiet_time, common.column(quiet, "outn"), instants))
    return {"psrr_cm_db": rejection_db(ripple, 0.5 * (outp + outn), frequency, 1 / period),
            "psrr_diff_db": rejection_db(ripple, outp - outn, frequency, 1 / period),
            "ripple_mv": 1e3 * ripple}, []


def run():
    folder = common.run_dir()
    table = common.read_table(os.path.join(folder, "ripple.dat"))
    quiet = common.read_table(os.path.join(folder, "quiet.dat"))
    params = common.read_params(os.path.join(folder, "params.txt"))
    figures, reasons = measure(table, quiet, params)
    if reasons:
        print("not alive, no figure: " + "; ".join(reasons))
        return
    common.report(figures)


if __name__ == "__main__":
    common.main(run)
