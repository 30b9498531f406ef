"""Start-up time: from VDDA at 95 % to the last cycle at which the filter is not alive."""

import os

import numpy as np

from measure import common


def start_time(time, supply, target, instants, alive_flags):
    """Time from the supply's 95 % crossing to the last failing instant, or an error."""
    crossing = np.nonzero(supply >= 0.95 * target)[0]
    if len(crossing) == 0:
        raise common.MeasureError("supply never reaches 95 %")
    t95 = time[crossing[0]]
    flags = np.asarray(alive_flags, dtype=bool)
    if not flags[-1]:
        raise common.MeasureError("filter is not alive at the end of the record")
    failing = np.nonzero(~flags)[0]
    if len(failing) == 0:
        raise common.MeasureError("filter never failed the alive check, so the record starts too late")
    return max(instants[failing[-1]] - t95, 0.0)


def alive_per_cycle(table, params, instants):
    period = common.need(params, "tclk")
    flags = []
    for instant in instants:
        idd = common.mean_current_ma(table, ["i(vdda_meter)", "i(vddd_meter)"],
                                     instant - period, instant)
        flags.append(not common.alive(table, np.array([instant]), idd))
    return flags


def measure(table, params):
    time = common.column(table, "time")
    period = common.need(params, "tclk")
    delay = common.need(params, "tdclk")
    count = int((time[-1] - delay) / period) - 1
    instants = common.sample_instants(params, count, 1)
    flags = alive_per_cycle(table, params, instants)
    supply = common.column(table, "vdda")
    return start_time(time, supply, supply[-1], instants, flags)


def run():
    folder = common.run_dir()
    params = common.read_params(os.path.join(folder, "params.txt"))
    times = []
    for ramp in ("fast", "slow"):
        table = common.read_table(os.path.join(folder, f"startup_{ramp}.dat"))
        value = measure(table, params)
        print(f"start_{ramp}_ramp_us = {1e6 * value:.6g}")
        times.append(value)
    print(f"start_us = {1e6 * max(times):.6g}")


if __name__ == "__main__":
    common.main(run)
