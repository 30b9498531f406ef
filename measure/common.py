"""Shared helpers for the bench post-scripts."""

import os
import re
import sys

import numpy as np

# Typical supply current of the whole filter (VDDA plus VDDD) in mA. The alive
# check accepts half to one and a half times this value.
IDD_TYPICAL_MA = 1.8

# Alive windows
CM_WINDOW_V = 0.050
SUMMING_WINDOW_V = 0.030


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


def alive(table, instants, idd_ma, cores=(1, 2)):
    """Return a list of reasons the filter is not alive; empty when it is."""
    time = column(table, "time")
    reasons = []
    if not (0.5 * IDD_TYPICAL_MA <= idd_ma <= 1.5 * IDD_TYPICAL_MA):
        reasons.append(f"supply current {idd_ma:.3f} mA outside half to 1.5 times {IDD_TYPICAL_MA} mA")
    outputs = {1: ("v1p", "v1n"), 2: ("outp", "outn")}
    summing = {1: ("s1p", "s1n"), 2: ("s2p", "s2n")}
    for core in cores:
        vcmo = sample(time, column(table, f"vcmo{core}"), instants)
        vcmi = sample(time, column(table, f"vcmi{core}"), instants)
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
