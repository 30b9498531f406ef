"""Start-up time: from VDDA at 95 % to the first clock cycle from which the filter stays started.

A cycle counts as started when every core's VCMO and VCMI and the supply current
lie within a tight band of their values at the end of the record, and the filter
passes the alive check there, which for the whole filter includes RST low and
both phases toggling. At least min_live_span of started record must follow.
A record that ends dead, or starts too late for that span, bounds the start-up
time from below, and gives the bound as its figure only when it reaches
min_dead_span.
"""

import os
import sys

import numpy as np

from measure import common

# bands around the final values
REFERENCE_BAND_V = 0.005
CURRENT_BAND = 0.03
# span at the end of the record that sets the final values
FINAL_SPAN = 1e-6


def start_time(time, supply, target, instants, started, min_dead_span, min_live_span):
    """Time from the supply's 95 % crossing to the first instant from which every
    instant is started, and whether it is only a lower bound because the record
    ends dead."""
    crossing = np.nonzero(supply >= 0.95 * target)[0]
    if len(crossing) == 0:
        raise common.MeasureError("supply never reaches 95 %")
    t95 = time[crossing[0]]
    flags = np.asarray(started, dtype=bool)
    if not flags[-1]:
        bound = instants[-1] - t95
        if bound < min_dead_span:
            raise common.MeasureError(f"filter has not started at the end of a record only "
                                      f"{1e6 * bound:.3g} us past the 95 % point")
        return bound, True
    failing = np.nonzero(~flags)[0]
    if len(failing) == 0:
        raise common.MeasureError("filter never failed the start-up test, so the record starts too late")
    start = instants[failing[-1] + 1]
    if instants[-1] - start < min_live_span:
        # every instant before the start failed, so a late start still bounds the figure
        if start - t95 >= min_dead_span:
            return start - t95, True
        raise common.MeasureError(f"only {1e6 * (instants[-1] - start):.3g} us of started record, "
                                  f"{1e6 * min_live_span:.3g} us needed")
    return max(start - t95, 0.0), False


def cycle_currents(table, instants, period):
    return np.array([common.mean_current_ma(table, ["i(vdda_meter)", "i(vddd_meter)"],
                                            instant - period, instant) for instant in instants])


def started_per_cycle(table, instants, period, clocked):
    """One flag a cycle: references and current settled, and the filter alive."""
    time = common.column(table, "time")
    currents = cycle_currents(table, instants, period)
    tail = instants >= instants[-1] - FINAL_SPAN
    settled = np.abs(currents - currents[tail].mean()) <= CURRENT_BAND * abs(currents[tail].mean())
    for core in (1, 2):
        for name in (f"vcmo{core}", f"vcmi{core}"):
            values = common.sample(time, common.column(table, name), instants)
            settled &= np.abs(values - values[tail].mean()) <= REFERENCE_BAND_V
    flags = []
    for index, instant in enumerate(instants):
        reasons = common.alive(table, np.array([instant]), currents[index], period=period, clocked=clocked)
        flags.append(bool(settled[index]) and not reasons)
    return np.array(flags)


def measure(table, params, clocked=True):
    time = common.column(table, "time")
    period = common.need(params, "tclk")
    delay = common.need(params, "tdclk")
    count = int((time[-1] - delay) / period) - 1
    instants = common.sample_instants(params, count, 1)
    flags = started_per_cycle(table, instants, period, clocked)
    supply = common.column(table, "vdda")
    return start_time(time, supply, supply[-1], instants, flags,
                      common.need(params, "min_dead_span"), common.need(params, "min_live_span"))


def corner_of_supply(vddd):
    """Corner name of a supply, for a deck that runs without SIGNOFF_CORNER."""
    names = [name for name, values in common.CORNERS.items() if abs(values["vddd"] - vddd) < 1e-6]
    return names[0] if len(names) == 1 else None


def node_names(table):
    """The check record's columns under the names of the final record (xdut.vcmo1 as vcmo1)."""
    renamed = {}
    for key, values in table.items():
        name = key.lower()
        if name.startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        renamed[name.removeprefix("xdut.")] = values
    return renamed


def check(vddd):
    """Decide, from the record so far, whether the fast-ramp run may stop.

    The deck calls this at each check point with startup_check.dat and params.txt in
    the current folder, and sources decide.cir, which it has set to go on. It is
    rewritten to stop only when the post-script would already find the start with
    min_live_span of started record after it. Any error leaves the run going on to
    its full length, which the post-script then judges as before.
    """
    name = corner_of_supply(vddd)
    if name is None:
        return
    os.environ["SIGNOFF_CORNER"] = name
    try:
        params = common.read_params("params.txt")
        table = node_names(common.read_table("startup_check.dat"))
        _, dead = measure(table, params, clocked=True)
    except common.MeasureError:
        return
    if not dead:
        with open("decide.cir", "w") as handle:
            handle.write("*ng_script\nlet done = 1\n")


def run():
    folder = common.run_dir()
    params = common.read_params(os.path.join(folder, "params.txt"))
    times = []
    # the slow ramp runs with the clock held, so only the cores and bias start
    for ramp, clocked in (("fast", True), ("slow", False)):
        table = common.read_table(os.path.join(folder, f"startup_{ramp}.dat"))
        value, dead = measure(table, params, clocked)
        if dead:
            print(f"{ramp} ramp: not started early enough in the record, start-up at least "
                  f"{1e6 * value:.6g} us")
        print(f"start_{ramp}_ramp_us = {1e6 * value:.6g}")
        times.append(value)
    print(f"start_us = {1e6 * max(times):.6g}")


if __name__ == "__main__":
    if len(sys.argv) == 3 and sys.argv[1] == "--check":
        check(float(sys.argv[2]))
    else:
        common.main(run)
