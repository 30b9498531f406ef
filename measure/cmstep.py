"""Common-mode settling after a current step into the outputs, clock held."""

import os

import numpy as np

from measure import common


def settling_time(time, values, start, tolerance, final_window):
    """Time after `start` from which `values` stay within `tolerance` of the final value."""
    after = time >= start
    if after.sum() < 4:
        raise common.MeasureError("no record after the step")
    stop = time[-1]
    tail = time >= stop - final_window
    final = values[tail].mean()
    outside = np.nonzero(after & (np.abs(values - final) > tolerance))[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last + 1 >= len(time) or time[last + 1] > stop - final_window:
        raise common.MeasureError("signal has not settled before the end of the record")
    # interpolate the crossing back into the band
    t0, t1 = time[last], time[last + 1]
    v0, v1 = abs(values[last] - final), abs(values[last + 1] - final)
    crossing = t0 + (v0 - tolerance) / (v0 - v1) * (t1 - t0) if v0 != v1 else t1
    return crossing - start


def measure(table, params):
    time = common.column(table, "time")
    tolerance = common.need(params, "settle_tol")
    window = common.need(params, "final_window")
    worst = {}
    for phase in (1, 2):
        start = common.need(params, f"tstep{phase}")
        stop = start + common.need(params, "step_record")
        inside = (time >= start - 5e-9) & (time <= stop)
        for core, (positive, negative) in ((1, ("v1p", "v1n")), (2, ("outp", "outn"))):
            cm = 0.5 * (common.column(table, positive) + common.column(table, negative))
            worst[(phase, core)] = settling_time(time[inside], cm[inside], start, tolerance, window)
    figures = {f"settle_phase{phase}_core{core}_ns": 1e9 * value
               for (phase, core), value in worst.items()}
    figures["settle_ns"] = 1e9 * max(worst.values())
    return figures


def check_alive(table, params):
    period = common.need(params, "tclk")
    instants = common.sample_instants(params, 8, int(common.need(params, "alive_cycle")))
    idd = common.mean_current_ma(table, ["i(vdda_meter)", "i(vddd_meter)"],
                                 instants[0] - period, instants[-1])
    return common.alive(table, instants, idd)


def run():
    folder = common.run_dir()
    table = common.read_table(os.path.join(folder, "cmstep.dat"))
    params = common.read_params(os.path.join(folder, "params.txt"))
    reasons = check_alive(table, params)
    if reasons:
        print("not alive, no figure: " + "; ".join(reasons))
        return
    common.report(measure(table, params))


if __name__ == "__main__":
    common.main(run)
