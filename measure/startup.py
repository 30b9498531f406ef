"""Start-up time: from VDDA at 95 % to the last cycle at which the filter is not alive.

A record that ends dead bounds the start-up time from below by its last instant.
That bound is given as the figure only when the record reaches at least
min_dead_span past the 95 % point, which the bench sets beyond the limit.
"""

import os

import numpy as np

from measure import common


def start_time(time, supply, target, instants, alive_flags, min_dead_span):
    """Time from the supply's 95 % crossing to the last failing instant, and whether
    it is only a lower bound because the record ends dead."""
    crossing = np.nonzero(supply >= 0.95 * target)[0]
    if len(crossing) == 0:
        raise common.MeasureError("supply never reaches 95 %")
    t95 = time[crossing[0]]
    flags = np.asarray(alive_flags, dtype=bool)
    if not flags[-1]:
        bound = instants[-1] - t95
        if bound < min_dead_span:
            raise common.MeasureError(f"filter is not alive at the end of a record only "
                                      f"{1e6 * bound:.3g} us past the 95 % point")
        return bound, True
    failing = np.nonzero(~flags)[0]
    if len(failing) == 0:
        raise common.MeasureError("filter never failed the alive check, so the record starts too late")
    return max(instants[failing[-1]] - t95, 0.0), False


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
    span = common.need(params, "min_dead_span")
    return start_time(time, supply, supply[-1], instants, flags, span)


def run():
    folder = common.run_dir()
    params = common.read_params(os.path.join(folder, "params.txt"))
    times = []
    for ramp in ("fast", "slow"):
        table = common.read_table(os.path.join(folder, f"startup_{ramp}.dat"))
        value, dead = measure(table, params)
        if dead:
            print(f"{ramp} ramp: not alive at the end of the record, start-up at least "
                  f"{1e6 * value:.6g} us")
        print(f"start_{ramp}_ramp_us = {1e6 * value:.6g}")
        times.append(value)
    print(f"start_us = {1e6 * max(times):.6g}")


if __name__ == "__main__":
    common.main(run)
