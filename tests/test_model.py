"""Known-answer tests of the model bench's parameter extraction and of the model itself."""

import os

import numpy as np
import pytest

from measure import common, model, response
from sizing import caps


# DC transfer

def tanh_sweep(a0=2000.0, vsat=0.8, offset=0.0, shift=-0.15, points=3001, span=1.5e-3):
    vx = np.linspace(-span, span, points) + offset
    vd = vsat * np.tanh(a0 * (vx - offset) / vsat)
    vcm = 0.002 + shift * vd ** 2
    # a hard limit beyond the tanh, where the output devices leave saturation
    vd = np.clip(vd, -0.95 * vsat, 0.95 * vsat)
    return vx, vd, vcm


def test_transfer_tanh_known_answer():
    figures = model.transfer_figures(*tanh_sweep())
    assert figures["a0"] == pytest.approx(2000.0, rel=5e-3)
    assert figures["vsat_v"] == pytest.approx(0.8, rel=1e-2)
    assert figures["cm_shift_per_v"] == pytest.approx(-0.15, rel=1e-2)
    assert figures["cm0_v"] == pytest.approx(0.002, abs=1e-5)


def test_transfer_catches_factor_two():
    half = model.transfer_figures(*tanh_sweep(a0=1000.0))
    assert half["a0"] == pytest.approx(1000.0, rel=5e-3)
    narrow = model.transfer_figures(*tanh_sweep(vsat=0.4, span=3e-3))
    assert narrow["vsat_v"] == pytest.approx(0.4, rel=1e-2)


def test_transfer_offset_does_not_move_gain():
    figures = model.transfer_figures(*tanh_sweep(offset=2e-4))
    assert figures["a0"] == pytest.approx(2000.0, rel=5e-3)


def test_transfer_swing_is_the_smaller_side_in_both_orders():
    vx, vd, vcm = tanh_sweep()
    lopsided = np.clip(vd, -0.5, 0.7)
    figures = model.transfer_figures(vx, lopsided, vcm)
    mirrored = model.transfer_figures(-vx[::-1], -lopsided[::-1], vcm[::-1])
    assert figures["swing_v"] == pytest.approx(0.5, abs=0.01)
    assert mirrored["swing_v"] == pytest.approx(0.5, abs=0.01)


def test_transfer_inverted_fails():
    vx, vd, vcm = tanh_sweep()
    with pytest.raises(common.MeasureError):
        model.transfer_figures(vx, -vd, vcm)


def test_transfer_garbled_fails():
    vx, vd, vcm = tanh_sweep()
    bad = vd.copy()
    bad[100] = np.nan
    with pytest.raises(common.MeasureError):
        model.transfer_figures(vx, bad, vcm)
    with pytest.raises(common.MeasureError):
        model.transfer_figures(vx[:10], vd[:10], vcm[:10])
    with pytest.raises(common.MeasureError):
        model.transfer_figures(vx[::-1], vd, vcm)
    # a linear amplifier never loses gain within the sweep
    with pytest.raises(common.MeasureError):
        model.transfer_figures(vx, 2000.0 * vx, vcm)


# settling

def one_pole(tau=1.5e-9, delay=0.0, step=0.02, start=1e-9, stop=30e-9, dt=10e-12):
    time = np.arange(0.0, stop + dt / 2, dt)
    elapsed = np.maximum(time - start - delay, 0.0)
    values = 0.01 + step * (1.0 - np.exp(-elapsed / tau)) * (time >= start)
    return time, values


def test_settling_one_pole_known_answer():
    time, values = one_pole()
    tau, delay = model.settling_fit(time, values, 1e-9, 30e-9)
    assert tau == pytest.approx(1.5e-9, rel=1e-2)
    assert delay == pytest.approx(0.0, abs=2e-11)
    # the closed-loop bandwidth that the model bench prints
    assert 1 / (2 * np.pi * tau) == pytest.approx(106.1e6, rel=1e-2)


def test_settling_catches_factor_two_and_delay():
    time, values = one_pole(tau=3e-9, delay=0.5e-9, stop=60e-9)
    tau, delay = model.settling_fit(time, values, 1e-9, 60e-9)
    assert tau == pytest.approx(3e-9, rel=1e-2)
    assert delay == pytest.approx(0.5e-9, rel=2e-2)


def test_settling_falling_step():
    time, values = one_pole(step=-0.02)
    tau, _ = model.settling_fit(time, values, 1e-9, 30e-9)
    assert tau == pytest.approx(1.5e-9, rel=1e-2)


def test_settling_ringing_uses_envelope():
    time = np.arange(0.0, 40e-9 + 5e-12, 10e-12)
    elapsed = np.maximum(time - 1e-9, 0.0)
    values = 0.02 * (1 - np.exp(-elapsed / 2e-9) * np.cos(2 * np.pi * 600e6 * elapsed))
    tau, _ = model.settling_fit(time, values, 1e-9, 40e-9)
    assert tau == pytest.approx(2e-9, rel=0.1)


def test_settling_garbled_fails():
    time, values = one_pole()
    with pytest.raises(common.MeasureError):
        model.settling_fit(time, np.full_like(time, 0.3), 1e-9, 30e-9)
    with pytest.raises(common.MeasureError):
        model.settling_fit(time, values, 1e-9, 50e-9)
    bad = values.copy()
    bad[5] = np.inf
    with pytest.raises(common.MeasureError):
        model.settling_fit(time, bad, 1e-9, 30e-9)
    # a step still moving at the end of the window
    slow_time, slow_values = one_pole(tau=20e-9)
    with pytest.raises(common.MeasureError):
        model.settling_fit(slow_time, slow_values, 1e-9, 30e-9)


# slew

def slewing(rate=100e6, step=0.6, tau=1.5e-9, start=1e-9, stop=30e-9, dt=10e-12, jump=0.03):
    time = np.arange(0.0, stop + dt / 2, dt)
    ramp = (step - rate * tau) / rate
    elapsed = time - start
    values = np.where(elapsed < ramp, jump * step + rate * elapsed,
                      step - rate * tau * np.exp(-(elapsed - ramp) / tau))
    values = np.minimum(values, step)
    return time, np.where(elapsed < 0, 0.0, values)


def test_slew_known_slope():
    time, values = slewing()
    assert model.slew_rate(time, values, 1e-9, 30e-9) == pytest.approx(100e6, rel=2e-2)


def test_slew_catches_factor_two_and_sign():
    time, values = slewing(rate=50e6)
    assert model.slew_rate(time, values, 1e-9, 30e-9) == pytest.approx(50e6, rel=2e-2)
    time, values = slewing()
    assert model.slew_rate(time, -values, 1e-9, 30e-9) == pytest.approx(100e6, rel=2e-2)


def test_slew_garbled_fails():
    time, values = slewing()
    with pytest.raises(common.MeasureError):
        model.slew_rate(time[:10], values[:10], 1e-9, 30e-9)
    with pytest.raises(common.MeasureError):
        model.slew_rate(time, np.where(time > 1e-9, 0.6, 0.0), 1e-9, 30e-9)


# the model in Icarus

IDEAL = {"A0": 1e7, "VSAT_V": 100.0, "TAU_TRANSFER1_NS": 0.01, "TAU_HOLD1_NS": 0.01,
         "TAU_TRANSFER2_NS": 0.01, "DELAY_TRANSFER1_NS": 0.0, "DELAY_HOLD1_NS": 0.0,
         "DELAY_TRANSFER2_NS": 0.0, "SLEW_V_PER_NS": 1e3, "CM_SHIFT_PER_V": 0.0,
         "CM_TAU_NS": 0.01, "CP": 0.085, "GAP_NS": 0.95, "ON_DELAY_NS": 1.0}


def ideal_figures(clock_hz=32e6):
    k = caps.ratios(caps.read_swcap())
    numerator, denominator = caps.transfer(k["k2"], k["k4"], k["k5"], k["k6"])
    return response.bandpass_figures(numerator, denominator, clock_hz)


def test_ideal_model_matches_swcap(tmp_path):
    defines = dict(IDEAL, TCLK_NS=31.25)
    centre, quality, gain = model.model_step(str(tmp_path), "ideal", defines)
    ideal_centre, ideal_quality, ideal_gain = ideal_figures()
    assert centre == pytest.approx(ideal_centre, rel=1e-3)
    assert quality == pytest.approx(ideal_quality, rel=1e-3)
    assert gain == pytest.approx(ideal_gain, abs=0.02)


def test_ideal_model_scales_with_clock(tmp_path):
    defines = dict(IDEAL, TCLK_NS=25.0)
    centre, _, _ = model.model_step(str(tmp_path), "ideal40", defines)
    assert centre == pytest.approx(ideal_figures(40e6)[0], rel=1e-3)


def test_slow_settling_lowers_centre(tmp_path):
    defines = dict(IDEAL, TCLK_NS=31.25, TAU_TRANSFER1_NS=4.0, TAU_TRANSFER2_NS=4.0)
    centre, _, _ = model.model_step(str(tmp_path), "slow", defines)
    assert centre < 0.99 * ideal_figures()[0]


def test_low_gain_lowers_centre_gain(tmp_path):
    defines = dict(IDEAL, TCLK_NS=31.25, A0=50.0)
    _, _, gain = model.model_step(str(tmp_path), "lowgain", defines)
    assert gain < ideal_figures()[2] - 0.2


def test_model_run_without_output_fails(tmp_path):
    with pytest.raises(common.MeasureError):
        model.run_model(str(tmp_path), "broken", dict(IDEAL, TCLK_NS=31.25), {"cycles": 10})


def test_clock_timing_without_window_fails():
    with pytest.raises(common.MeasureError):
        model.model_defines({}, {"gap_ns": 11.0, "settle_ns": 3.0}, 40e6)


def test_ratio_header_is_current():
    from model import ratios
    path = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))),
                        "model", "swcap_ratios.svh")
    with open(path) as handle:
        assert handle.read() == ratios.text()


# two-tone sweep

def two_tone_record(low=0.1, high=0.12, lower_product=1e-4, upper_product=3e-5):
    from measure import sweep
    n = np.arange(sweep.RECORD)
    first, second = sweep.TONE_BINS

    def tone(k, amplitude):
        return amplitude * np.cos(2 * np.pi * k * n / sweep.RECORD + 0.3 * k)

    return (tone(first, low) + tone(second, high) + tone(2 * first - second, lower_product)
            + tone(2 * second - first, upper_product) + 0.05)


def test_intermodulation_known_answer_both_orders():
    from measure import sweep
    fundamental, product = sweep.intermodulation(two_tone_record())
    assert fundamental == pytest.approx(0.1, rel=1e-9)
    assert product == pytest.approx(1e-4, rel=1e-9)
    fundamental, product = sweep.intermodulation(two_tone_record(0.12, 0.1, 3e-5, 1e-4))
    assert fundamental == pytest.approx(0.1, rel=1e-9)
    assert product == pytest.approx(1e-4, rel=1e-9)


def test_intermodulation_garbled_fails():
    from measure import sweep
    with pytest.raises(common.MeasureError):
        sweep.intermodulation(two_tone_record()[:-1])
    record = two_tone_record()
    record[7] = np.nan
    with pytest.raises(common.MeasureError):
        sweep.intermodulation(record)


def test_intercept_known_answer():
    from measure import sweep
    # a product 80 dB below a -20 dBV tone, rising 3 dB a dB
    assert sweep.intercept_db([-20.0, -10.0], [-100.0, -70.0]) == pytest.approx(20.0)
    with pytest.raises(common.MeasureError):
        sweep.intercept_db([-20.0], [-100.0])


# simulations

def test_deck_keeps_title_and_drops_project_includes(tmp_path, monkeypatch):
    body = tmp_path / "bench.sp"
    body.write_text("* a bench\n.include ip/biquad.sp\nr1 a 0 1k\n.end\n")
    monkeypatch.setattr(model, "ROOT", str(tmp_path))
    deck = model.spice_deck(str(tmp_path), "run", "bench.sp", ["/x/header.spice"])
    with open(deck) as handle:
        lines = handle.read().splitlines()
    assert lines[:2] == ["* a bench", ".include /x/header.spice"]
    assert ".include ip/biquad.sp" not in lines
    with pytest.raises(common.MeasureError):
        model.spice_deck(str(tmp_path), "run", "missing.sp", [])


def test_failed_simulation_fails(tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text("* broken deck\nx1 a b nosuchcell\n.control\nop\nwrdata out.dat v(a)\n.endc\n.end\n")
    with pytest.raises(common.MeasureError):
        model.run_ngspice(str(tmp_path), str(deck), ["out.dat"])


def test_missing_output_fails(tmp_path):
    deck = tmp_path / "quiet.sp"
    deck.write_text("* quiet deck\nr1 a 0 1k\nv1 a 0 1\n.control\nop\n.endc\n.end\n")
    with pytest.raises(common.MeasureError):
        model.run_ngspice(str(tmp_path), str(deck), ["out.dat"])
