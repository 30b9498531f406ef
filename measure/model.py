"""Model bench: block benches of the core, the real-number model, and the transistor response at typical."""

import json
import os
import shutil
import subprocess
import sys

import numpy as np

from measure import common, response

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TYPICAL = "typ_1p20V_27C"

CLOCK_HZ = 32e6
STRETCH_CLOCK_HZ = 40e6

# clkgen at each corner, from the gaps bench in the CI run of 29cf0ad
# (schematic): the gap between the early phases, and the time left for linear
# settling in the shorter phase at 32 MHz. Gate delays do not scale with the
# clock, so a faster clock loses the same nanoseconds.
CLOCK_TIMING = {
    "typ_1p20V_27C": {"gap_ns": 0.9485, "settle_ns": 13.69},
    "slow_1p08V_0C": {"gap_ns": 1.534, "settle_ns": 12.08},
    "fast_1p32V_70C": {"gap_ns": 0.6507, "settle_ns": 14.39},
}

# summing-node parasitic over C_I: the OTA input (about 127 fF, the rest of
# beta 0.46 in the loop bench) and 15 fF of wiring, over 1674.5 fF
SUMMING_PARASITIC = 0.085

# the response bench's record: the step in cycle 24, 24 samples after it
STEP_CYCLE = 24
STEP_SAMPLES = 24
STEP_V = 0.2

# error range of the settling fits
SETTLE_HIGH = 0.1
SETTLE_LOW = 0.002
CM_HIGH = 0.3
CM_LOW = 0.03

# gain curve fitted where the gain is above this share of A0
GAIN_FLOOR = 0.4

STDCELLS = os.path.join("ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")


# parameter extraction

def transfer_figures(vx, vd, vcm):
    """A0, the tanh level and the common-mode shift from a DC sweep of the core.

    vx is the differential input, vd the differential output and vcm the output
    common mode against VCMO. The local gain of vd = VSAT tanh(A0 vx / VSAT) is
    A0 (1 - (vd / VSAT)^2), and the common mode is taken as vcm0 + k vd^2.
    """
    vx, vd, vcm = (np.asarray(a, dtype=float) for a in (vx, vd, vcm))
    if not (len(vx) == len(vd) == len(vcm)) or len(vx) < 50:
        raise common.MeasureError("transfer sweep too short")
    if not (np.all(np.isfinite(vx)) and np.all(np.isfinite(vd)) and np.all(np.isfinite(vcm))):
        raise common.MeasureError("transfer sweep not finite")
    if np.any(np.diff(vx) <= 0):
        raise common.MeasureError("transfer sweep input is not increasing")
    crossings = np.nonzero((vd[:-1] < 0) & (vd[1:] >= 0))[0]
    if len(crossings) != 1:
        raise common.MeasureError("differential output does not rise through zero once")
    gain = np.gradient(vd, vx)
    near = np.abs(vd) <= 0.03
    if near.sum() < 5:
        raise common.MeasureError("too few sweep points near zero output")
    a0 = np.polyfit(vx[near], vd[near], 1)[0]
    if a0 <= 0:
        raise common.MeasureError("transfer gain is not positive")

    # central region where the gain stays above the floor
    centre = crossings[0]
    low = centre
    while low > 0 and gain[low - 1] >= GAIN_FLOOR * a0:
        low -= 1
    high = centre
    while high < len(vd) - 1 and gain[high + 1] >= GAIN_FLOOR * a0:
        high += 1
    region = slice(low, high + 1)
    if low == 0 or high == len(vd) - 1:
        raise common.MeasureError("the gain does not fall within the sweep")
    level = vd[region]
    drop = 1.0 - gain[region] / a0
    weight = np.sum(level ** 4)
    if weight <= 0:
        raise common.MeasureError("no swing in the gain region")
    curvature = np.sum(drop * level ** 2) / weight
    if curvature <= 0:
        raise common.MeasureError("gain does not fall with the output swing")
    cm0 = np.interp(0.0, vd[region], vcm[region])
    shift = np.sum((vcm[region] - cm0) * level ** 2) / weight
    return {"a0": a0, "vsat_v": 1.0 / np.sqrt(curvature), "cm_shift_per_v": shift,
            "swing_v": min(-vd[low], vd[high]), "cm0_v": cm0}


def _step_window(time, values, start, stop):
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    if len(time) != len(values) or len(time) < 20:
        raise common.MeasureError("step record too short")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise common.MeasureError("step record not finite")
    if np.any(np.diff(time) <= 0):
        raise common.MeasureError("step record time does not increase")
    if start < time[0] or stop > time[-1] or stop <= start:
        raise common.MeasureError("step window lies outside the record")
    inside = (time >= start) & (time <= stop)
    t, v = time[inside], values[inside]
    if len(t) < 20:
        raise common.MeasureError("too few points in the step window")
    initial = np.interp(start, time, values)
    tail = t >= stop - 0.1 * (stop - start)
    final = float(np.mean(v[tail]))
    step = final - initial
    if abs(step) < 1e-6:
        raise common.MeasureError("no step in the window")
    return t - start, v, initial, final, step


def settling_fit(time, values, start, stop, high=SETTLE_HIGH, low=SETTLE_LOW):
    """Time constant and delay of a step's settling, error = exp(-(t - delay) / tau).

    The error is taken as its envelope from the right (the largest error at or
    after each instant, as a share of the step), so that ringing or a crossing
    of the final value does not cut the fit short. The fit runs over the part of
    the envelope between `high` and `low`.
    """
    t, v, _, final, step = _step_window(time, values, start, stop)
    error = np.abs(v - final) / abs(step)
    envelope = np.maximum.accumulate(error[::-1])[::-1]
    inside = (envelope <= high) & (envelope >= low)
    if not np.any(envelope > high):
        raise common.MeasureError("step settles before the record shows it")
    if not np.any(envelope < low):
        raise common.MeasureError("step does not settle within the window")
    if inside.sum() < 5:
        raise common.MeasureError("too few points in the settling fit")
    slope, intercept = np.polyfit(t[inside], np.log(envelope[inside]), 1)
    if slope >= 0:
        raise common.MeasureError("settling error does not fall")
    tau = -1.0 / slope
    return tau, intercept * tau


def slew_rate(time, values, start, stop):
    """Mean slope from 20 % to 60 % of a large step, magnitude."""
    t, v, initial, _, step = _step_window(time, values, start, stop)
    share = (v - initial) / step
    t20 = np.nonzero(share >= 0.2)[0]
    t60 = np.nonzero(share >= 0.6)[0]
    if len(t20) == 0 or len(t60) == 0:
        raise common.MeasureError("large step does not reach 60 %")
    if t60[0] <= t20[0]:
        raise common.MeasureError("large step jumps past 60 % at once")
    return 0.4 * abs(step) / (t[t60[0]] - t[t20[0]])


# simulations

def spice_deck(folder, name, body, includes):
    """Write a deck of the bench body behind the header, netlist and includes."""
    path = os.path.join(ROOT, body)
    if not os.path.isfile(path):
        raise common.MeasureError(f"missing deck {body}")
    with open(path) as handle:
        lines = handle.read().splitlines()
    if not lines or not lines[0].startswith("*"):
        raise common.MeasureError(f"{body} has no title line")
    text = [lines[0]] + [f".include {item}" for item in includes]
    text += [line for line in lines[1:] if not line.lower().startswith(".include ip/")]
    deck = os.path.join(folder, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write("\n".join(text) + "\n")
    return deck


def run_ngspice(folder, deck, outputs):
    log = os.path.splitext(deck)[0] + ".log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT)
    with open(log) as handle:
        text = handle.read()
    if result.returncode != 0:
        raise common.MeasureError(f"ngspice failed on {os.path.basename(deck)} (exit {result.returncode})")
    for line in text.splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "timestep too small" in lowered or "fatal" in lowered:
            raise common.MeasureError(f"{os.path.basename(deck)}: {line.strip()}")
    for output in outputs:
        if not os.path.isfile(os.path.join(folder, output)):
            raise common.MeasureError(f"{os.path.basename(deck)} wrote no {output}")


def environment():
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not os.path.isfile(header):
        raise common.MeasureError("SIGNOFF_HEADER does not name a file")
    if not netlist or not os.path.isfile(netlist):
        raise common.MeasureError("SIGNOFF_NETLIST does not name a file")
    return header, netlist


def block_parameters(folder):
    header, netlist = environment()
    includes = [header, netlist]

    deck = spice_deck(folder, "core_transfer", "tb/blocks/core_transfer.sp", includes)
    run_ngspice(folder, deck, ["core_transfer.dat"])
    table = common.read_table(os.path.join(folder, "core_transfer.dat"))
    figures = transfer_figures(common.column(table, "vx"), common.column(table, "vd"),
                               common.column(table, "vcm"))

    deck = spice_deck(folder, "core_settle", "tb/blocks/core_settle.sp", includes)
    run_ngspice(folder, deck, ["core_settle.dat", "params.txt"])
    table = common.read_table(os.path.join(folder, "core_settle.dat"))
    params = common.read_params(os.path.join(folder, "params.txt"))
    time = common.column(table, "time")
    small, large, cm = (common.need(params, name) for name in ("tsmall", "tlarge", "tcm"))
    for key, name in (("transfer1", "da"), ("hold1", "db"), ("transfer2", "dc")):
        tau, delay = settling_fit(time, common.column(table, name), small, large)
        figures[f"tau_{key}_ns"] = tau * 1e9
        figures[f"delay_{key}_ns"] = delay * 1e9
    figures["slew_v_per_us"] = slew_rate(time, common.column(table, "da"), large, time[-1]) * 1e-6
    tau, _ = settling_fit(time, common.column(table, "cmb"), cm, time[-1], CM_HIGH, CM_LOW)
    figures["cm_tau_ns"] = tau * 1e9
    return figures


def model_defines(figures, timing, clock_hz):
    half_ns = 0.5e9 / clock_hz
    on_delay = 0.5e9 / CLOCK_HZ - timing["gap_ns"] - timing["settle_ns"]
    if on_delay <= 0 or timing["gap_ns"] + on_delay >= half_ns:
        raise common.MeasureError("clock timing leaves no settling window")
    return {
        "TCLK_NS": 1e9 / clock_hz,
        "GAP_NS": timing["gap_ns"],
        "ON_DELAY_NS": on_delay,
        "CP": SUMMING_PARASITIC,
        "A0": figures["a0"],
        "VSAT_V": figures["vsat_v"],
        "TAU_TRANSFER1_NS": figures["tau_transfer1_ns"],
        "DELAY_TRANSFER1_NS": figures["delay_transfer1_ns"],
        "TAU_HOLD1_NS": figures["tau_hold1_ns"],
        "DELAY_HOLD1_NS": figures["delay_hold1_ns"],
        "TAU_TRANSFER2_NS": figures["tau_transfer2_ns"],
        "DELAY_TRANSFER2_NS": figures["delay_transfer2_ns"],
        "SLEW_V_PER_NS": figures["slew_v_per_us"] * 1e-3,
        "CM_SHIFT_PER_V": figures["cm_shift_per_v"],
        "CM_TAU_NS": figures["cm_tau_ns"],
    }


def run_model(folder, name, defines, plusargs):
    """Compile and run the model bench; the table of its per-cycle samples."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise common.MeasureError(f"{tool} is not installed")
    binary = os.path.join(folder, f"{name}.vvp")
    log = os.path.join(folder, f"{name}.log")
    out = os.path.join(folder, f"{name}.dat")
    compile_line = ["iverilog", "-g2012", "-I", os.path.join(ROOT, "model"), "-s", "biquad_bench",
                    "-o", binary]
    compile_line += [f"-Pbiquad_bench.{key}={float(value)!r}" for key, value in defines.items()]
    compile_line += [os.path.join(ROOT, "model", "biquad.sv"), os.path.join(ROOT, "model", "bench.sv")]
    run_line = ["vvp", "-n", binary, f"+out={out}"] + [f"+{key}={value}" for key, value in plusargs.items()]
    with open(log, "w") as handle:
        for line in (compile_line, run_line):
            handle.write(" ".join(line) + "\n")
            handle.flush()
            result = subprocess.run(line, cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
            if result.returncode != 0:
                raise common.MeasureError(f"{line[0]} failed for {name} (exit {result.returncode})")
    with open(log) as handle:
        text = handle.read()
    if "FATAL" in text or "error" in text.lower():
        raise common.MeasureError(f"model run {name} reported an error")
    return common.read_table(out)


def step_figures(table):
    """f0, Q and centre gain of the model from its step record."""
    cycle = common.column(table, "cycle")
    first = STEP_CYCLE - response.PRE_SAMPLES
    keep = (cycle >= first) & (cycle < STEP_CYCLE + STEP_SAMPLES)
    if keep.sum() != STEP_SAMPLES + response.PRE_SAMPLES:
        raise common.MeasureError("model record misses samples around the step")
    time = common.column(table, "time_ns")[keep] * 1e-9
    numerator, denominator, _ = response.fit_step(common.column(table, "vin")[keep],
                                                  common.column(table, "vout")[keep])
    period = float(np.median(np.diff(time)))
    return response.bandpass_figures(numerator, denominator, 1.0 / period)


def model_step(folder, name, defines):
    table = run_model(folder, name, defines, {"step_v": STEP_V, "step_cycle": STEP_CYCLE,
                                              "cycles": STEP_CYCLE + STEP_SAMPLES + 2})
    return step_figures(table)


def transistor_response(folder):
    """The response bench's circuit with the extracted core; its fit, or why the filter is not alive."""
    header, netlist = environment()
    pdk = os.environ.get("PDK_ROOT")
    if not pdk or not os.path.isfile(os.path.join(pdk, STDCELLS)):
        raise common.MeasureError("PDK_ROOT holds no sg13g2 standard-cell netlist")
    includes = [header, netlist, os.path.join(pdk, STDCELLS),
                os.path.join(ROOT, "ip", "clkgen.sp"), os.path.join(ROOT, "ip", "swcap.sp"),
                os.path.join(ROOT, "ip", "biquad.sp")]
    deck = spice_deck(folder, "response", "tb/response.sp", includes)
    run_ngspice(folder, deck, ["response.dat", "params.txt"])
    table = common.read_table(os.path.join(folder, "response.dat"))
    params = common.read_params(os.path.join(folder, "params.txt"))
    return response.measure(table, params)


def model_parameters(corner_name, folder):
    """Block-bench figures and the model's defines at 32 MHz, written to model_params.json."""
    if corner_name not in CLOCK_TIMING:
        raise common.MeasureError(f"no clkgen timing for corner {corner_name}")
    figures = block_parameters(folder)
    record = {"corner": corner_name, "figures": figures, "timing": CLOCK_TIMING[corner_name]}
    with open(os.path.join(folder, "model_params.json"), "w") as handle:
        json.dump(record, handle, indent=1)
    return record


def run():
    folder = common.run_dir()
    corner_name = os.environ.get("SIGNOFF_CORNER")
    if corner_name is None:
        raise common.MeasureError("SIGNOFF_CORNER is not set")
    record = model_parameters(corner_name, folder)
    figures, timing = record["figures"], record["timing"]

    centre, quality, gain = model_step(folder, "model_32mhz", model_defines(figures, timing, CLOCK_HZ))
    stretch, _, _ = model_step(folder, "model_40mhz", model_defines(figures, timing, STRETCH_CLOCK_HZ))

    printed = {
        "a0_db": 20 * np.log10(figures["a0"]),
        "vsat_v": figures["vsat_v"],
        "swing_v": figures["swing_v"],
        "cm_shift_mv": 1e3 * figures["cm_shift_per_v"] * 0.3 ** 2,
        "tau_transfer1_ns": figures["tau_transfer1_ns"],
        "tau_hold1_ns": figures["tau_hold1_ns"],
        "tau_transfer2_ns": figures["tau_transfer2_ns"],
        "bandwidth_transfer1_mhz": 1e3 / (2 * np.pi * figures["tau_transfer1_ns"]),
        "bandwidth_hold1_mhz": 1e3 / (2 * np.pi * figures["tau_hold1_ns"]),
        "bandwidth_transfer2_mhz": 1e3 / (2 * np.pi * figures["tau_transfer2_ns"]),
        "slew_v_per_us": figures["slew_v_per_us"],
        "cm_tau_ns": figures["cm_tau_ns"],
        "f0_mhz": centre / 1e6,
        "q": quality,
        "gain_db": gain,
        "f0_40mhz_mhz": stretch / 1e6,
        "f0_40mhz_error_pct": 100 * abs(stretch / (STRETCH_CLOCK_HZ / 8) - 1),
    }
    # As in the response bench, a filter that is not alive gives no figure to compare.
    if corner_name == TYPICAL:
        transistors, reasons = transistor_response(folder)
        if reasons:
            print("transistor filter not alive, no comparison: " + "; ".join(reasons))
        else:
            printed["transistor_f0_mhz"] = transistors["f0_mhz"]
            printed["transistor_q"] = transistors["q"]
            printed["f0_error_pct"] = 100 * abs(centre / 1e6 / transistors["f0_mhz"] - 1)
    common.report(printed)


if __name__ == "__main__":
    try:
        run()
    except (common.MeasureError, OSError, ValueError) as error:
        print(f"model bench error: {error}", file=sys.stderr)
        sys.exit(2)
