"""Shared helpers for the bench post-scripts."""

import os
import re
import sys

import numpy as np

# Running filter at each corner: VDDD, VCMO and VCMI (mean of the two cores, at
# the sample instants) and the whole filter's supply current in mA, from the
# response bench without mismatch (doc/error_budget.rst, Alive windows)
CORNERS = {
    "typ_1p20V_27C": {"vddd": 1.20, "vcmo": 0.563, "vcmi": 0.251, "idd_ma": 2.32},
    "slow_1p08V_0C": {"vddd": 1.08, "vcmo": 0.569, "vcmi": 0.255, "idd_ma": 1.83},
    "fast_1p32V_70C": {"vddd": 1.32, "vcmo": 0.557, "vcmi": 0.248, "idd_ma": 3.02},
}

# Alive windows
CM_WINDOW_V = 0.050
SUMMING_WINDOW_V = 0.070
VCMO_WINDOW_V = 0.060
VCMI_WINDOW_V = 0.040
IDD_FLOOR_BELOW_MA = 0.3
IDD_CEILING_RATIO = 1.5
LOGIC_LOW = 0.2
LOGIC_HIGH = 0.8


class MeasureError(Exception):
    pass


def run_dir():
    path = os.environ.get("SIGNOFF_DIR", ".")
    if not os.path.isdir(path):
        raise MeasureError(f"run folder {path} does not exist")
    return path


def read_table(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise MeasureError(f"missing data file {path}")
    with open(path) as handle:
        header = handle.readline().split()
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise MeasureError(f"{path}:{number}: unparsed line") from None
    if not header or not rows:
        raise MeasureError(f"{path}: no data")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite values")
    table = {name: data[:, index] for index, name in enumerate(header)}
    return table


def column(table, name):
    for key in table:
        if key.lower() == name.lower():
            return table[key]
    raise MeasureError(f"column {name} missing (have {', '.join(table)})")


_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
           "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.lower())
    if not match:
        raise MeasureError(f"not a number: {text}")
    value = float(match.group(1))
    if match.group(2):
        value *= _SUFFIX[match.group(2)]
    return value


def read_params(path):
    """Evaluated deck parameters, one "name = value" a line, as the decks echo them."""
    if not os.path.isfile(path):
        raise MeasureError(f"missing parameter file {path}")
    params = {}
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            if not line.strip():
                continue
            name, equals, value = line.partition("=")
            if not equals:
                raise MeasureError(f"{path}:{number}: unparsed line")
            params[name.strip().lower()] = spice_number(value.strip())
    return params


def need(params, name):
    if name not in params:
        raise MeasureError(f"deck parameter {name} missing")
    return params[name]


def sample(time, values, instants):
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise MeasureError("sample instants lie outside the record")
    return np.interp(instants, time, values)


def sample_instants(params, count, first):
    """End of phase 2 of clock cycles first .. first + count - 1."""
    period = need(params, "tclk")
    delay = need(params, "tdclk")
    lead = params.get("tsample_lead", 1e-9)
    cycles = first + np.arange(count)
    return delay + cycles * period - lead


def corner():
    name = os.environ.get("SIGNOFF_CORNER")
    if name is None:
        raise MeasureError("SIGNOFF_CORNER is not set, so the alive windows are unknown")
    if name not in CORNERS:
        raise MeasureError(f"no alive windows for corner {name}")
    return CORNERS[name]


def judged_window(instants, period):
    """From one clock period before the first instant to the last instant."""
    if period is None:
        if len(instants) < 2:
            raise MeasureError("one sample instant and no clock period")
        period = float(np.median(np.diff(instants)))
    return instants[0] - period, instants[-1], period


def clock_reasons(table, instants, period, vddd):
    """RST low and both phases reaching both levels in every clock period of the window."""
    time = column(table, "time")
    start, stop, period = judged_window(instants, period)
    if start < time[0] or stop > time[-1]:
        raise MeasureError("judged window lies outside the record")
    reasons = []
    inside = (time >= start) & (time <= stop)
    reset = column(table, "rst")[inside]
    if reset.max() > LOGIC_LOW * vddd:
        reasons.append(f"RST reaches {reset.max():.3f} V, the filter is held in reset")
    cycles = max(int(round((stop - start) / period)), 1)
    for name in ("phi1", "phi2"):
        values = column(table, name)
        for cycle in range(cycles):
            inside = (time >= start + cycle * period) & (time <= start + (cycle + 1) * period)
            if values[inside].max() < LOGIC_HIGH * vddd or values[inside].min() > LOGIC_LOW * vddd:
                reasons.append(f"{name} does not toggle in the cycle ending "
                               f"{1e9 * (start + (cycle + 1) * period):.1f} ns")
                break
    return reasons


def alive(table, instants, idd_ma, cores=(1, 2), period=None, clocked=True):
    """Return a list of reasons the filter is not alive; empty when it is.

    A record with the clock held (clocked False) is not judged on RST and the phases.
    """
    time = column(table, "time")
    windows = corner()
    reasons = []
    floor = windows["idd_ma"] - IDD_FLOOR_BELOW_MA
    ceiling = IDD_CEILING_RATIO * windows["idd_ma"]
    if not (floor <= idd_ma <= ceiling):
        reasons.append(f"supply current {idd_ma:.3f} mA outside {floor:.2f} to {ceiling:.2f} mA")
    if clocked:
        reasons += clock_reasons(table, instants, period, windows["vddd"])
    outputs = {1: ("v1p", "v1n"), 2: ("outp", "outn")}
    summing = {1: ("s1p", "s1n"), 2: ("s2p", "s2n")}
    for core in cores:
        vcmo = sample(time, column(table, f"vcmo{core}"), instants)
        vcmi = sample(time, column(table, f"vcmi{core}"), instants)
        worst = np.max(np.abs(vcmo - windows["vcmo"]))
        if worst > VCMO_WINDOW_V:
            reasons.append(f"VCMO{core} {1e3 * worst:.1f} mV from {windows['vcmo']} V")
        worst = np.max(np.abs(vcmi - windows["vcmi"]))
        if worst > VCMI_WINDOW_V:
            reasons.append(f"VCMI{core} {1e3 * worst:.1f} mV from {windows['vcmi']} V")
        positive, negative = outputs[core]
        cm = 0.5 * (sample(time, column(table, positive), instants)
                    + sample(time, column(table, negative), instants))
        worst = np.max(np.abs(cm - vcmo))
        if worst > CM_WINDOW_V:
            reasons.append(f"core {core} output common mode {1e3 * worst:.1f} mV from VCMO")
        for node in summing[core]:
            worst = np.max(np.abs(sample(time, column(table, node), instants) - vcmi))
            if worst > SUMMING_WINDOW_V:
                reasons.append(f"core {core} summing node {node} {1e3 * worst:.1f} mV from VCMI")
    return reasons


def mean_current_ma(table, names, start, stop):
    """Mean of the sum of supply currents (A, as ngspice gives i(v)) over [start, stop], in mA."""
    time = column(table, "time")
    total = np.zeros_like(time)
    for name in names:
        total = total + column(table, name)
    window = (time >= start) & (time <= stop)
    if window.sum() < 2:
        raise MeasureError("no current samples in the window")
    # ngspice reports source current flowing into the positive node, so a load draws negative
    return -1e3 * np.trapezoid(total[window], time[window]) / (time[window][-1] - time[window][0])


def tone_amplitude(values, frequency, sample_rate):
    """Amplitude of one frequency over a whole number of its periods."""
    count = len(values)
    phase = np.exp(-2j * np.pi * frequency * np.arange(count) / sample_rate)
    return 2.0 * abs(np.dot(values - values.mean(), phase)) / count


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(function):
    try:
        function()
    except MeasureError as error:
        print(f"measure error: {error}", file=sys.stderr)
        sys.exit(2)
