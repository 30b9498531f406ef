"""Known-answer tests of the bench post-scripts."""

import os
import shutil
import subprocess

import numpy as np
import pytest
from scipy.signal import lfilter

from measure import cmstep, common, loop, response, ripple, startup, tone

CASES = os.path.join(os.path.dirname(__file__), "cases")
CLOCK = 32e6


def design_filter(scale=1.0):
    # poles placed for a 4.000 MHz peak with Q 5.000 at a 32 MHz clock
    k2, k4, k5, k6 = 0.182, 0.736, 0.736, 0.197
    numerator = [scale * k2 * k5, -scale * k2 * k5]
    denominator = [1, k4 * k5 + k5 * k6 - 2, 1 - k5 * k6]
    return numerator, denominator


@pytest.fixture(autouse=True)
def typical_corner(monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "typ_1p20V_27C")


def clock_columns(time, period=1 / CLOCK, delay=10e-9, vddd=1.2):
    # phase 1 in the first half of each cycle after the delay, phase 2 in the second
    position = np.mod(time - delay, period) / period
    running = time >= delay
    return {"rst": 0.0 * time,
            "phi1": vddd * (running & (position > 0.02) & (position < 0.48)),
            "phi2": vddd * (running & (position > 0.52) & (position < 0.98))}


def write_table(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in data:
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


# response

def test_bandpass_figures_design():
    centre, quality, gain = response.bandpass_figures(*design_filter(), CLOCK)
    assert centre == pytest.approx(4.000e6, rel=2e-3)
    assert quality == pytest.approx(5.0, rel=1e-2)
    assert gain == pytest.approx(0.0, abs=0.1)


def test_bandpass_gain_catches_factor_two():
    _, _, gain = response.bandpass_figures(*design_filter(scale=2.0), CLOCK)
    assert gain == pytest.approx(6.02, abs=0.1)
    _, _, inverted = response.bandpass_figures(*design_filter(scale=-1.0), CLOCK)
    assert inverted == pytest.approx(0.0, abs=0.1)


def test_bandpass_other_centre():
    # a filter at 3 MHz must not read as 4 MHz
    theta = 2 * np.pi * 3e6 / CLOCK
    radius = 0.93
    centre, _, _ = response.bandpass_figures([1, -1], [1, -2 * radius * np.cos(theta), radius ** 2], CLOCK)
    assert centre == pytest.approx(3e6, rel=0.03)


def response_record(folder, step=0.05, sign=1.0, nsamples=128, gain=1.0):
    period = 1 / CLOCK
    params = {"tclk": period, "tdclk": 10e-9, "nsamples": nsamples, "step_cycle": 20, "tsample_lead": 1e-9}
    with open(os.path.join(folder, "params.txt"), "w") as handle:
        handle.write("".join(f"{key} = {value:g}\n" for key, value in params.items()))
    instants = common.sample_instants({key: float(value) for key, value in params.items()}, 148, 1)
    time = np.sort(np.concatenate([instants, instants - 0.3e-9, instants + 0.3e-9,
                                   instants - period / 4, instants - 3 * period / 4]))
    time = np.concatenate([[0.0], time, [instants[-1] + 5e-9]])
    cycle = np.clip(np.floor((time - 10e-9 + 1e-9) / period) - 19, 0, None).astype(int)
    steps = lfilter([0, 0.182 * 0.736, -0.182 * 0.736], [1, 0.736 * 0.736 + 0.736 * 0.197 - 2, 1 - 0.736 * 0.197],
                    np.ones(200))
    output = gain * sign * step * np.where(cycle > 0, steps[np.maximum(cycle - 1, 0)], 0.0)
    inputs = sign * step * (cycle > 0)
    ones = np.ones_like(time)
    write_table(os.path.join(folder, "response.dat"), {
        "time": time, "inp": 0.55 + inputs / 2, "inn": 0.55 - inputs / 2,
        "outp": 0.55 + output / 2, "outn": 0.55 - output / 2,
        "v1p": 0.55 * ones, "v1n": 0.55 * ones, "s1p": 0.25 * ones, "s1n": 0.25 * ones,
        "s2p": 0.25 * ones, "s2n": 0.25 * ones, "vcmo1": 0.55 * ones, "vcmo2": 0.55 * ones,
        "vcmi1": 0.25 * ones, "vcmi2": 0.25 * ones,
        "i(vdda_meter)": -2.1e-3 * ones, "i(vddd_meter)": -0.2e-3 * ones, **clock_columns(time)})


def test_response_script_both_step_signs(tmp_path):
    for sign in (1.0, -1.0):
        response_record(str(tmp_path), sign=sign)
        table = common.read_table(str(tmp_path / "response.dat"))
        figures, reasons = response.measure(table, common.read_params(str(tmp_path / "params.txt")))
        assert not reasons
        assert figures["f0_mhz"] == pytest.approx(4.0, rel=3e-3)
        assert figures["q"] == pytest.approx(5.0, rel=2e-2)
        assert figures["gain_db"] == pytest.approx(0.0, abs=0.1)
        assert figures["idd_ma"] == pytest.approx(2.3, rel=1e-6)


@pytest.mark.parametrize("nsamples", [24, 12])
def test_response_short_record(tmp_path, nsamples):
    # the bench's samples after the step, at twice the gain and with the sign swapped
    for gain, sign, gain_db in ((1.0, 1.0, 0.0), (2.0, 1.0, 6.02), (1.0, -1.0, 0.0)):
        response_record(str(tmp_path), sign=sign, nsamples=nsamples, gain=gain)
        table = common.read_table(str(tmp_path / "response.dat"))
        figures, reasons = response.measure(table, common.read_params(str(tmp_path / "params.txt")))
        assert not reasons
        assert figures["f0_mhz"] == pytest.approx(4.0, rel=3e-3)
        assert figures["q"] == pytest.approx(5.0, rel=2e-2)
        assert figures["gain_db"] == pytest.approx(gain_db, abs=0.1)


def test_response_refuses_too_few_samples(tmp_path):
    response_record(str(tmp_path), nsamples=8)
    table = common.read_table(str(tmp_path / "response.dat"))
    with pytest.raises(common.MeasureError):
        response.measure(table, common.read_params(str(tmp_path / "params.txt")))


def test_response_dead_filter_prints_nothing(tmp_path):
    response_record(str(tmp_path))
    table = common.read_table(str(tmp_path / "response.dat"))
    table["i(vdda_meter)"] = table["i(vdda_meter)"] * 0.0
    table["s2p"] = table["s2p"] + 0.08
    figures, reasons = response.measure(table, common.read_params(str(tmp_path / "params.txt")))
    assert figures is None
    assert any("supply current" in reason for reason in reasons)
    assert any("s2p" in reason for reason in reasons)


def test_missing_and_garbled_input(tmp_path):
    with pytest.raises(common.MeasureError):
        common.read_table(str(tmp_path / "none.dat"))
    path = tmp_path / "bad.dat"
    path.write_text("time outp\n0 0.5\n1e-9 nan_value\n")
    with pytest.raises(common.MeasureError):
        common.read_table(str(path))
    path.write_text("time outp\n0 0.5 0.7\n")
    with pytest.raises(common.MeasureError):
        common.read_table(str(path))
    with pytest.raises(common.MeasureError):
        common.read_params(str(tmp_path / "params.txt"))


def test_script_exits_non_zero_without_data(tmp_path):
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    for name in ("response", "tone", "ripple", "cmstep", "startup", "loop"):
        result = subprocess.run(["python3", "-m", f"measure.{name}"], cwd=root,
                                env={**os.environ, "SIGNOFF_DIR": str(tmp_path)}, capture_output=True, text=True)
        assert result.returncode != 0, name
        assert "=" not in result.stdout, name


# tone

TONE = 15 / 118


def tone_phase(count=118):
    return 2 * np.pi * TONE * np.arange(count)


def thd_of(record):
    return tone.thd_db(tone.harmonics_beside_ring(record, TONE))


def test_thd_known_harmonic():
    phase = tone_phase()
    record = 0.3 * np.sin(phase) + 0.003 * np.sin(3 * phase + 0.4)
    amplitudes = tone.harmonics_beside_ring(record, TONE)
    assert tone.thd_db(amplitudes) == pytest.approx(-40.0, abs=0.05)
    assert amplitudes[1] == pytest.approx(0.3, rel=1e-6)
    doubled = 0.3 * np.sin(phase) + 0.006 * np.sin(3 * phase + 0.4)
    assert thd_of(doubled) == pytest.approx(-33.98, abs=0.05)


def test_thd_fifth_does_not_cancel_third():
    phase = tone_phase()
    record = np.sin(phase) + 0.004 * np.sin(3 * phase) - 0.004 * np.sin(5 * phase)
    assert thd_of(record) == pytest.approx(20 * np.log10(0.004 * np.sqrt(2)), abs=0.05)


def test_thd_seventh_beside_the_tone():
    # the seventh folds to 13 cycles in 118, two from the tone
    phase = tone_phase()
    record = np.sin(phase) + 0.002 * np.sin(7 * phase + 1.0)
    assert thd_of(record) == pytest.approx(20 * np.log10(0.002), abs=0.05)


def ringing_record(third, fifth, count=118, ring=0.05):
    # the filter's ring from reset release, near the tone and decaying over 12.4 clocks
    phase = tone_phase(count)
    index = np.arange(count)
    return (0.29 * np.sin(phase + 0.2) + third * np.sin(3 * phase + 0.4) + fifth * np.cos(5 * phase)
            + 2e-5 * np.sin(9 * phase + 1.0) + ring * np.exp(-index / 12.4) * np.sin(2 * np.pi * 0.1256 * index + 0.3)
            + 1e-3 + 2e-5 * index / count)


@pytest.mark.parametrize("third, fifth", [(1e-4, 3e-5), (3e-5, 1e-4)])
def test_thd_read_beside_a_decaying_ring(third, fifth):
    known = 20 * np.log10(np.sqrt(third ** 2 + fifth ** 2 + 2e-5 ** 2) / 0.29)
    for count in (118, 80, 62):
        amplitudes = tone.harmonics_beside_ring(ringing_record(third, fifth, count), TONE)
        assert tone.thd_db(amplitudes) == pytest.approx(known, abs=0.5)
        assert amplitudes[1] == pytest.approx(0.29, rel=1e-4)
        assert amplitudes[3] == pytest.approx(third, rel=0.05)
        assert amplitudes[5] == pytest.approx(fifth, rel=0.05)
    # a DFT of the whole tone period reads the ring in the harmonics' bins
    spectrum = np.fft.rfft(ringing_record(third, fifth))
    bins = [min(order * 15 % 118, 118 - order * 15 % 118) for order in tone.HARMONICS]
    plain = 10 * np.log10(sum(abs(spectrum[index]) ** 2 for index in bins) / abs(spectrum[15]) ** 2)
    assert plain > known + 10


def test_thd_refuses_broken_records():
    record = ringing_record(1e-4, 3e-5)
    garbled = record.copy()
    garbled[40] = np.nan
    with pytest.raises(common.MeasureError):
        tone.harmonics_beside_ring(garbled, TONE)
    with pytest.raises(common.MeasureError):
        tone.harmonics_beside_ring(record[:40], TONE)
    with pytest.raises(common.MeasureError):
        tone.thd_db({order: 0.0 for order in range(1, 10)})


@pytest.mark.parametrize("frequency, count", [(16 / 128, 128), (1 / 4, 100), (15 / 119, 80), (TONE, 50)])
def test_folding_record_is_refused(frequency, count):
    # 16 in 128 puts the eighth on DC and 1 in 4 the second at half the clock; 15 in 119 puts
    # the seventh one cycle in 119 from the tone, and 15 in 118 the eighth two in 118 from DC
    with pytest.raises(common.MeasureError):
        tone.folded_lines(frequency, count)


def test_bench_record_parts_its_lines():
    lines = tone.folded_lines(TONE, 60)
    assert [round(118 * lines[order]) for order in range(1, 10)] == [15, 30, 45, 58, 43, 28, 13, 2, 17]


def tone_record(folder, vppd):
    period = 1 / CLOCK
    params = {"tclk": period, "tdclk": 10e-9, "nsamples": 62, "tone_cycles": 15, "tone_clocks": 118,
              "record_cycle": 26}
    with open(os.path.join(folder, "params.txt"), "w") as handle:
        handle.write("".join(f"{key} = {value:g}\n" for key, value in params.items()))
    instants = common.sample_instants({key: float(value) for key, value in params.items()}, 62, 26)
    time = np.sort(np.concatenate([[0.0], instants, instants - period / 4, instants - 3 * period / 4,
                                   [instants[-1] + 5e-9]]))
    tone_wave = 0.25 * vppd * np.sin(2 * np.pi * 15 * (time - instants[0]) / (118 * period))
    ones = np.ones_like(time)
    write_table(os.path.join(folder, "tone.dat"), {
        "time": time, "outp": 0.55 + tone_wave, "outn": 0.55 - tone_wave,
        "v1p": 0.55 + tone_wave, "v1n": 0.55 - tone_wave, "s1p": 0.25 * ones, "s1n": 0.25 * ones,
        "s2p": 0.25 * ones, "s2n": 0.25 * ones, "vcmo1": 0.55 * ones, "vcmo2": 0.55 * ones,
        "vcmi1": 0.25 * ones, "vcmi2": 0.25 * ones,
        "i(vdda_meter)": -2.1e-3 * ones, "i(vddd_meter)": -0.2e-3 * ones, **clock_columns(time)})


@pytest.mark.parametrize("vppd, printed", [(0.6, True), (0.565, False), (0.635, False)])
def test_tone_needs_its_output_level(tmp_path, monkeypatch, capsys, vppd, printed):
    tone_record(str(tmp_path), vppd)
    monkeypatch.setattr(common, "run_dir", lambda: str(tmp_path))
    tone.run()
    output = capsys.readouterr().out
    assert f"vout_ppd = {vppd:g}" in output
    assert ("thd_db =" in output) == printed
    assert ("no thd figure" in output) != printed


def test_tone_needs_the_tone_period(tmp_path, monkeypatch):
    tone_record(str(tmp_path), 0.6)
    params = tmp_path / "params.txt"
    params.write_text("".join(line for line in params.read_text().splitlines(keepends=True)
                              if not line.startswith("tone_clocks")))
    monkeypatch.setattr(common, "run_dir", lambda: str(tmp_path))
    with pytest.raises(common.MeasureError):
        tone.run()


# ripple

def test_rejection_known_amplitude():
    assert ripple.rejection_db(0.01, 1e-4) == pytest.approx(40.0, abs=1e-9)
    assert ripple.rejection_db(0.01, 2e-4) == pytest.approx(33.98, abs=0.01)
    with pytest.raises(common.MeasureError):
        ripple.rejection_db(0.0, 1e-4)


def ripple_table(ring=8e-3, differential=1e-4, common_mode=1e-3, phase=0.3):
    # 10 mV of supply ripple, 0.1 mV of it differential (40 dB) and 1 mV common
    # mode (20 dB), under a differential ring from reset release that decays
    # through the record and a slow common-mode drift
    period = 1 / CLOCK
    params = {"tclk": period, "tdclk": 10e-9, "nsamples": 32, "record_cycle": 24, "fripple": 1e6}
    time = np.arange(0.0, 10e-9 + 58 * period, 0.25e-9)
    released = np.clip(time - 0.36e-6, 0, None)
    transient = ring * (np.exp(-released / 0.42e-6) * np.cos(2 * np.pi * 4.02e6 * released + 0.4) - np.cos(0.4))
    drift = 3e-4 * np.exp(-time / 2e-6)
    wave = np.sin(2 * np.pi * 1e6 * time + phase)
    ones = np.ones_like(time)
    table = {
        "time": time, "vdda": 1.2 + 0.01 * np.sin(2 * np.pi * 1e6 * time),
        "outp": 0.55 + drift + transient / 2 + (common_mode + differential / 2) * wave,
        "outn": 0.55 + drift - transient / 2 + (common_mode - differential / 2) * wave,
        "v1p": 0.55 * ones, "v1n": 0.55 * ones, "s1p": 0.25 * ones, "s1n": 0.25 * ones,
        "s2p": 0.25 * ones, "s2n": 0.25 * ones, "vcmo1": 0.55 * ones, "vcmo2": 0.55 * ones,
        "vcmi1": 0.25 * ones, "vcmi2": 0.25 * ones,
        "i(vdda_meter)": -2.1e-3 * ones, "i(vddd_meter)": -0.2e-3 * ones, **clock_columns(time)}
    return table, params


def test_ripple_read_through_the_reset_ring():
    table, params = ripple_table()
    figures, reasons = ripple.measure(table, params)
    assert not reasons
    assert figures["psrr_diff_db"] == pytest.approx(40.0, abs=0.05)
    assert figures["psrr_cm_db"] == pytest.approx(20.0, abs=0.05)
    assert figures["ripple_mv"] == pytest.approx(10.0, rel=1e-3)
    # a plain DFT of the same record reads the ring as ripple, in either sign
    instants = common.sample_instants(params, 32, 24)
    for ring in (8e-3, -8e-3):
        table, _ = ripple_table(ring=ring)
        output = common.sample(table["time"], table["outp"] - table["outn"], instants)
        assert abs(ripple.rejection_db(0.01, common.tone_amplitude(output, 1e6, CLOCK)) - 40.0) > 1.0


@pytest.mark.parametrize("settings, diff_db", [
    ({"differential": 2e-4}, 33.98),
    ({"differential": -1e-4}, 40.0),
    ({"ring": -8e-3}, 40.0),
    ({"ring": 0.0}, 40.0),
    ({"differential": 1e-5}, 60.0),
    ({"phase": 2.0}, 40.0),
])
def test_ripple_fit_known_answers(settings, diff_db):
    table, params = ripple_table(**settings)
    figures, _ = ripple.measure(table, params)
    assert figures["psrr_diff_db"] == pytest.approx(diff_db, abs=0.05)


def test_ripple_refuses_broken_records():
    with pytest.raises(common.MeasureError):
        ripple.tone_beside_ring(np.full(32, np.nan), 1e6, CLOCK)
    with pytest.raises(common.MeasureError):
        ripple.tone_beside_ring(np.zeros(8), 1e6, CLOCK)
    table, params = ripple_table()
    del table["outn"]
    with pytest.raises(common.MeasureError):
        ripple.measure(table, params)
    table, params = ripple_table()
    params["nsamples"] = 24
    with pytest.raises(common.MeasureError):
        ripple.measure(table, params)


def test_ripple_script_reads_one_record(tmp_path, monkeypatch, capsys):
    table, params = ripple_table()
    write_table(str(tmp_path / "ripple.dat"), table)
    (tmp_path / "params.txt").write_text("".join(f"{key} = {value:g}\n" for key, value in params.items()))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    ripple.run()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["psrr_diff_db"]) == pytest.approx(40.0, abs=0.05)
    assert float(printed["psrr_cm_db"]) == pytest.approx(20.0, abs=0.05)


# cmstep

def test_settling_known_exponential():
    time = np.linspace(0, 200e-9, 20001)
    start = 20e-9
    tau = 2e-9
    values = 0.55 + np.where(time > start, 0.01 * np.exp(-(time - start) / tau), 0.0)
    settle = cmstep.settling_time(time, values, start, 1e-3, 20e-9)
    assert settle == pytest.approx(tau * np.log(10), rel=1e-3)
    slow = 0.55 + np.where(time > start, 0.01 * np.exp(-(time - start) / (2 * tau)), 0.0)
    assert cmstep.settling_time(time, slow, start, 1e-3, 20e-9) == pytest.approx(2 * tau * np.log(10), rel=1e-3)
    falling = 0.55 - np.where(time > start, 0.01 * np.exp(-(time - start) / tau), 0.0)
    assert cmstep.settling_time(time, falling, start, 1e-3, 20e-9) == pytest.approx(tau * np.log(10), rel=1e-3)


def test_settling_unsettled_fails():
    time = np.linspace(0, 100e-9, 1001)
    values = 0.55 + 0.01 * np.sin(2 * np.pi * time / 10e-9)
    with pytest.raises(common.MeasureError):
        cmstep.settling_time(time, values, 10e-9, 1e-3, 20e-9)


def cmstep_table(tau_core1, tau_core2):
    time = np.linspace(0, 600e-9, 60001)
    columns = {"time": time}
    for name, tau in (("v1", tau_core1), ("out", tau_core2)):
        wave = 0.55 + 0.01 * sum(np.where(time > start, np.exp(-(time - start) / tau), 0.0) *
                                 (time < start + 200e-9) for start in (100e-9, 400e-9))
        columns[f"{name}p"] = wave
        columns[f"{name}n"] = wave
    return columns


def test_settling_worst_in_both_orders():
    params = {"settle_tol": 1e-3, "final_window": 20e-9, "tstep1": 100e-9, "tstep2": 400e-9, "step_record": 150e-9}
    for first, second in ((2e-9, 4e-9), (4e-9, 2e-9)):
        figures = cmstep.measure(cmstep_table(first, second), params)
        assert figures["settle_ns"] == pytest.approx(4e-9 * np.log(10) * 1e9, rel=1e-2)


# loop

def run_loop_case(folder, c2, sign=""):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    deck = open(os.path.join(CASES, "twopole_loop.sp")).read()
    deck = deck.replace("c2=0.5p", f"c2={c2}")
    if sign:
        deck = deck.replace("gdrv a 0 x 0", "gdrv 0 a x 0")
    with open(os.path.join(folder, "loop.sp"), "w") as handle:
        handle.write(deck)
    subprocess.run(["ngspice", "-b", "loop.sp"], cwd=folder, check=True, capture_output=True)
    frequency, voltage_run = loop.read_complex(os.path.join(folder, "loop_test_v.dat"))
    _, current_run = loop.read_complex(os.path.join(folder, "loop_test_i.dat"))
    return frequency, loop.tian_loop_gain(voltage_run, current_run, "v(a)", "v(b)", "i(vpr)")


def analytic_margin(frequency, c2):
    gm, r1, c1, r2 = 10e-3, 100e3, 1e-12, 10e3
    s = 2j * np.pi * frequency
    load = r2 + 1 / (s * c2)
    driver = 1 / (1 / r1 + s * c1 + 1 / load)
    return loop.phase_margin(frequency, gm * driver / (s * c2) / load)


@pytest.mark.parametrize("c2", ["0.5p", "1f"])
def test_two_pole_loop_margin(tmp_path, c2):
    frequency, gain = run_loop_case(str(tmp_path), c2)
    margin, unity = loop.phase_margin(frequency, gain)
    expected, expected_unity = analytic_margin(frequency, common.spice_number(c2))
    assert margin == pytest.approx(expected, abs=0.2)
    assert unity == pytest.approx(expected_unity, rel=1e-2)


def test_two_pole_margins_differ():
    frequency = np.logspace(3, 11, 2000)
    low, _ = analytic_margin(frequency, 0.5e-12)
    high, _ = analytic_margin(frequency, 1e-15)
    assert high > low + 20


def test_positive_feedback_refused(tmp_path):
    frequency, gain = run_loop_case(str(tmp_path), "0.5p", sign="-")
    with pytest.raises(common.MeasureError):
        loop.phase_margin(frequency, gain)


def test_one_pole_margin():
    # A0 / (1 + s / p) crosses unity at p sqrt(A0^2 - 1), just short of 90 degrees of lag
    frequency = np.logspace(2, 12, 4001)
    gain, pole = 1000.0, 1e5
    margin, unity = loop.phase_margin(frequency, gain / (1 + 1j * frequency / pole))
    assert unity == pytest.approx(pole * np.sqrt(gain ** 2 - 1), rel=1e-4)
    assert margin == pytest.approx(180 - np.degrees(np.arctan(np.sqrt(gain ** 2 - 1))), abs=0.01)
    assert margin == pytest.approx(90.0, abs=0.1)


def test_two_equal_poles_at_crossover():
    # 2 / (1 + s / p)^2 has |T| = 1 and 45 degrees from each pole at p
    frequency = np.logspace(2, 12, 4001)
    pole = 1e8
    margin, unity = loop.phase_margin(frequency, 2.0 / (1 + 1j * frequency / pole) ** 2)
    assert unity == pytest.approx(pole, rel=1e-4)
    assert margin == pytest.approx(90.0, abs=0.01)
    # with a dominant pole at crossover / sqrt(3) and a gain of 4 the dominant
    # pole adds 60 degrees, so 30 degrees remain
    dominant = pole / np.sqrt(3)
    gain = 4.0 / ((1 + 1j * frequency / dominant) * (1 + 1j * frequency / pole) ** 2)
    margin, unity = loop.phase_margin(frequency, gain)
    assert unity == pytest.approx(pole, rel=1e-4)
    assert margin == pytest.approx(30.0, abs=0.01)


def test_loop_picks_least_margin(monkeypatch, capsys):
    for order in ((70.0, 65.0), (65.0, 70.0)):
        values = {"cm_core1_phase1": order[0], "cm_core1_phase2": order[1]}
        monkeypatch.setattr(loop, "loop_figures", lambda folder, name, side: (values.get(name, 60.0), 1e8))
        monkeypatch.setattr(common, "run_dir", lambda: ".")
        loop.run()
        assert "pm_cm_deg = 65" in capsys.readouterr().out


# startup

def test_start_time_lost_and_regained():
    instants = np.arange(1, 101) * 100e-9
    time = np.linspace(0, 10.1e-6, 1011)
    supply = np.clip(time / 1e-6, 0, 1) * 1.2
    flags = np.ones(100, dtype=bool)
    flags[10:30] = False
    value, dead = startup.start_time(time, supply, 1.2, instants, flags, 5e-6, 5e-6)
    t95 = time[np.nonzero(supply >= 0.95 * 1.2)[0][0]]
    assert value == pytest.approx(instants[30] - t95, rel=1e-6)
    assert not dead
    # a later failure moves the start, and leaves 3.8 us of started record
    flags[60] = False
    value, dead = startup.start_time(time, supply, 1.2, instants, flags, 5e-6, 3e-6)
    assert value == pytest.approx(instants[61] - t95, rel=1e-6)
    assert not dead
    with pytest.raises(common.MeasureError):
        startup.start_time(time, supply, 1.2, instants, flags, 10.2e-6, 5e-6)
    # past min_dead_span the late start is a lower bound
    value, dead = startup.start_time(time, supply, 1.2, instants, flags, 5e-6, 5e-6)
    assert dead
    assert value == pytest.approx(instants[61] - t95, rel=1e-6)


def test_start_up_takes_the_slower_ramp(monkeypatch, capsys, tmp_path):
    (tmp_path / "params.txt").write_text("tclk = 31.25n\n")
    for fast, slow in ((2.5e-6, 6.0e-6), (6.0e-6, 2.5e-6)):
        values = {"fast": fast, "slow": slow}
        monkeypatch.setattr(common, "run_dir", lambda: str(tmp_path))
        monkeypatch.setattr(common, "read_table", lambda path: os.path.basename(path).split("_")[1][:4])
        monkeypatch.setattr(startup, "measure", lambda table, params, clocked: (values[table], False))
        startup.run()
        output = capsys.readouterr().out
        assert f"start_fast_ramp_us = {1e6 * fast:g}" in output
        assert f"start_slow_ramp_us = {1e6 * slow:g}" in output
        assert "start_us = 6\n" in output


def test_start_time_dead_record_gives_lower_bound():
    instants = np.arange(1, 101) * 100e-9
    time = np.linspace(0, 10.1e-6, 1011)
    supply = np.clip(time / 1e-6, 0, 1) * 1.2
    flags = np.ones(100, dtype=bool)
    flags[90:] = False
    t95 = time[np.nonzero(supply >= 0.95 * 1.2)[0][0]]
    value, dead = startup.start_time(time, supply, 1.2, instants, flags, 5e-6, 5e-6)
    assert dead
    assert value == pytest.approx(instants[-1] - t95, rel=1e-6)
    # a record too short to bound the start-up beyond the span must fail
    with pytest.raises(common.MeasureError):
        startup.start_time(time, supply, 1.2, instants, flags, 9.5e-6, 5e-6)


def test_start_time_never_failing_fails():
    instants = np.arange(1, 11) * 100e-9
    time = np.linspace(0, 1.1e-6, 111)
    supply = np.ones_like(time) * 1.2
    with pytest.raises(common.MeasureError):
        startup.start_time(time, supply, 1.2, instants, np.ones(10, dtype=bool), 0.5e-6, 0.1e-6)
    with pytest.raises(common.MeasureError):
        startup.start_time(time, supply * 0.5, 1.2, instants, np.ones(10, dtype=bool), 0.5e-6, 0.1e-6)


STARTUP_PARAMS = {"tclk": 31.25e-9, "tdclk": 10e-9, "min_dead_span": 10.2e-6, "min_live_span": 5e-6}


def startup_record(stop=10.4e-6, tramp=10e-9, settle=1.0e-6, release=1.5e-6, clocked=True, dead=False):
    # supplies ramp, the references and the current rise to their final values
    # with a 50 ns time constant from `settle` on, and RST falls at `release`
    time = np.arange(0, stop + 0.5e-9, 1e-9)
    supply = 1.2 * np.clip(time / tramp, 0, 1)
    rise = np.where(time > settle, 1 - np.exp(-(time - settle) / 50e-9), 0.0)
    if dead:
        rise = 0.0 * time
    columns = {"time": time, "vdda": supply}
    for core, (positive, negative), (plus, minus) in ((1, ("v1p", "v1n"), ("s1p", "s1n")),
                                                      (2, ("outp", "outn"), ("s2p", "s2n"))):
        columns[f"vcmo{core}"] = 0.566 * rise
        columns[f"vcmi{core}"] = 0.252 * rise
        for name in (positive, negative):
            columns[name] = 0.556 * rise
        for name in (plus, minus):
            columns[name] = 0.252 * rise
    columns["i(vdda_meter)"] = -2.15e-3 * rise
    columns["i(vddd_meter)"] = -0.15e-3 * rise
    clock = clock_columns(time)
    if clocked:
        clock["rst"] = np.where(time < release, 1.2, 0.0)
    else:
        clock = {"rst": 1.2 + 0 * time, "phi1": 1.2 + 0 * time, "phi2": 0 * time}
    columns.update(clock)
    return columns


def test_start_up_waits_for_references_and_reset():
    period = STARTUP_PARAMS["tclk"]
    grid = STARTUP_PARAMS["tdclk"] + np.arange(1, 400) * period - 1e-9
    t95 = 9.5e-9
    # references settle last: within the band of 0.566 V after 50 ns x ln(0.566 V / band)
    value, dead = startup.measure(startup_record(settle=2e-6, release=1e-6), STARTUP_PARAMS)
    settled = 2e-6 + 50e-9 * np.log(0.566 / startup.REFERENCE_BAND_V)
    assert not dead
    assert value == pytest.approx(grid[grid >= settled][0] - t95, abs=1e-9)
    # reset ends last: the first instant whose cycle has RST low from its start
    value, dead = startup.measure(startup_record(settle=1e-6, release=3e-6), STARTUP_PARAMS)
    assert value == pytest.approx(grid[grid - period >= 3e-6][0] - t95, abs=1e-9)


def test_start_up_refuses_a_filter_held_in_reset():
    # every reference settles but RST never falls, so the record ends not started
    value, dead = startup.measure(startup_record(release=1.0), STARTUP_PARAMS)
    assert dead
    assert value > 10e-6
    # the slow ramp runs with the clock held, and its record is judged on the cores alone
    value, dead = startup.measure(startup_record(clocked=False, settle=2e-6), STARTUP_PARAMS, clocked=False)
    assert not dead
    assert value == pytest.approx(2e-6 + 50e-9 * np.log(0.566 / startup.REFERENCE_BAND_V) - 9.5e-9, abs=32e-9)


def test_start_up_dead_and_short_records():
    value, dead = startup.measure(startup_record(dead=True), STARTUP_PARAMS)
    assert dead
    assert value == pytest.approx(10.4e-6 - 32e-9 - 9.5e-9, abs=40e-9)
    with pytest.raises(common.MeasureError):
        startup.measure(startup_record(dead=True, stop=8e-6), STARTUP_PARAMS)
    # started at 4 us with only 4 us of record after it
    with pytest.raises(common.MeasureError):
        startup.measure(startup_record(stop=8e-6, settle=4e-6), STARTUP_PARAMS)
    value, dead = startup.measure(startup_record(stop=9.5e-6, settle=4e-6), STARTUP_PARAMS)
    assert not dead
    # a start at 11 us with 3 us after it is known to lie past the limit
    value, dead = startup.measure(startup_record(stop=14e-6, settle=11e-6), STARTUP_PARAMS)
    assert dead
    assert value > 11e-6


def write_check_record(folder, columns):
    # as the deck writes it at a check point: node vectors under their own names
    names = {"time": "time", "i(vdda_meter)": "i(vdda_meter)", "i(vddd_meter)": "i(vddd_meter)",
             "vdda": "v(vdda)", "outp": "v(outp)", "outn": "v(outn)"}
    header = [names.get(name, f"v(xdut.{name})") for name in columns]
    rows = np.column_stack(list(columns.values()))
    np.savetxt(folder / "startup_check.dat", rows, header=" ".join(header), comments="")
    (folder / "params.txt").write_text("".join(f"{name} = {value}\n" for name, value in STARTUP_PARAMS.items()))
    (folder / "decide.cir").write_text("*ng_script\nlet done = 0\n")


def test_start_up_check_stops_only_a_record_that_holds_the_start(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("SIGNOFF_CORNER", "none")
    # started near 2.2 us: 5.8 us of started record is enough, 4.8 us is not
    write_check_record(tmp_path, startup_record(stop=8e-6, settle=2e-6, release=1e-6))
    startup.check(1.2)
    assert "let done = 1" in (tmp_path / "decide.cir").read_text()
    write_check_record(tmp_path, startup_record(stop=7e-6, settle=2e-6, release=1e-6))
    startup.check(1.2)
    assert "let done = 0" in (tmp_path / "decide.cir").read_text()
    # a dead record, a supply of no corner and a garbled record all leave the run going on
    write_check_record(tmp_path, startup_record(stop=11e-6, dead=True))
    startup.check(1.2)
    assert "let done = 0" in (tmp_path / "decide.cir").read_text()
    write_check_record(tmp_path, startup_record(stop=8e-6, settle=2e-6, release=1e-6))
    startup.check(1.5)
    assert "let done = 0" in (tmp_path / "decide.cir").read_text()
    (tmp_path / "startup_check.dat").write_text("time v(vdda)\n0 nan\n")
    startup.check(1.2)
    assert "let done = 0" in (tmp_path / "decide.cir").read_text()


def test_start_up_corner_of_supply():
    assert startup.corner_of_supply(1.08) == "slow_1p08V_0C"
    assert startup.corner_of_supply(1.32) == "fast_1p32V_70C"
    assert startup.corner_of_supply(1.25) is None


# noise

def test_ktc_known_answer():
    from measure import noise
    # switches alone at C_I = 1 pF with the design ratios
    value = noise.ktc_noise_vrms(1e-12, 1e-12, 0.736e-12, 0.736e-12, 0.197, 27.0)
    assert value == pytest.approx(279.4e-6, rel=0.01)
    # kT/C scales as 1 / sqrt(C): doubling every capacitor loses 3 dB
    doubled = noise.ktc_noise_vrms(2e-12, 2e-12, 1.472e-12, 1.472e-12, 0.197, 27.0)
    assert doubled == pytest.approx(value / np.sqrt(2), rel=1e-6)
    with pytest.raises(common.MeasureError):
        noise.ktc_noise_vrms(0.0, 1e-12, 0.736e-12, 0.736e-12, 0.197, 27.0)


def test_noise_script_needs_its_file(tmp_path):
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    result = subprocess.run(["python3", "-m", "measure.noise"], cwd=root,
                            env={**os.environ, "SIGNOFF_DIR": str(tmp_path)}, capture_output=True, text=True)
    assert result.returncode != 0
    assert "vn_uvrms" not in result.stdout


def test_alive_judges_worst_output_common_mode(tmp_path):
    response_record(str(tmp_path))
    params = common.read_params(str(tmp_path / "params.txt"))
    instants = common.sample_instants(params, 128, 20)
    table = common.read_table(str(tmp_path / "response.dat"))
    time = table["time"]
    assert common.alive(table, instants, 2.3) == []
    # a dip that reaches 60 mV at its peaks fails, though it averages 30 mV,
    # and so does a shift of 60 mV either way
    dip = -0.03 * (1 - np.cos(2 * np.pi * 8e6 * time))
    for change in (dip, 0.06 + 0 * time, -0.06 + 0 * time):
        shifted = dict(table)
        shifted["outp"] = table["outp"] + change
        shifted["outn"] = table["outn"] + change
        reasons = common.alive(shifted, instants, 2.3)
        assert any("core 2 output common mode" in reason for reason in reasons)


def live_record(tmp_path):
    response_record(str(tmp_path))
    params = common.read_params(str(tmp_path / "params.txt"))
    instants = common.sample_instants(params, 128, 20)
    return common.read_table(str(tmp_path / "response.dat")), instants


def test_alive_accepts_a_live_record(tmp_path):
    table, instants = live_record(tmp_path)
    assert common.alive(table, instants, 2.3) == []
    # one instant needs the clock period to judge the phases
    assert common.alive(table, instants[:1], 2.3, period=1 / CLOCK) == []
    with pytest.raises(common.MeasureError):
        common.alive(table, instants[:1], 2.3)


def test_alive_refuses_a_dead_core(tmp_path):
    # core 2's bias never started: no references, outputs at the rail, 1 mA less
    table, instants = live_record(tmp_path)
    for name in ("vcmo2", "vcmi2", "s2p", "s2n"):
        table[name] = 0.0 * table[name]
    table["outp"] = 0.0 * table["outp"] + 1.2
    table["outn"] = 0.0 * table["outn"] + 1.2
    reasons = common.alive(table, instants, 0.8)
    assert any("supply current" in reason for reason in reasons)
    assert any("VCMO2" in reason for reason in reasons)
    assert any("VCMI2" in reason for reason in reasons)
    assert not any("core 1" in reason or "VCMO1" in reason for reason in reasons)


def test_alive_refuses_a_filter_held_in_reset(tmp_path):
    # reset ties the summing nodes to VCMI and the CMFB holds the outputs, so
    # only RST and the still phases show it
    table, instants = live_record(tmp_path)
    # the clock generator holds phase 1 in reset
    table["rst"] = 0.0 * table["rst"] + 1.2
    table["phi1"] = 0.0 * table["phi1"] + 1.2
    table["phi2"] = 0.0 * table["phi2"]
    reasons = common.alive(table, instants, 2.3)
    assert any("RST" in reason for reason in reasons)
    assert any("phi1" in reason for reason in reasons)
    assert any("phi2" in reason for reason in reasons)
    assert len(reasons) == 3


def test_alive_refuses_stopped_phases(tmp_path):
    table, instants = live_record(tmp_path)
    time = table["time"]
    stopped = time > instants[60]
    table["phi1"] = np.where(stopped, 1.2, table["phi1"])
    table["phi2"] = np.where(stopped, 0.0, table["phi2"])
    reasons = common.alive(table, instants, 2.3)
    assert len(reasons) == 2
    assert any("phi1" in reason for reason in reasons)
    assert any("phi2" in reason for reason in reasons)
    # a record judged before the phases stopped is alive
    assert common.alive(table, instants[:50], 2.3) == []


def test_alive_current_floor_follows_the_corner(tmp_path, monkeypatch):
    table, instants = live_record(tmp_path)
    assert any("supply current" in reason for reason in common.alive(table, instants, 1.95))
    # the slow corner's filter draws about 1.8 mA, which the fast corner refuses
    monkeypatch.setenv("SIGNOFF_CORNER", "slow_1p08V_0C")
    for name in ("vcmo1", "vcmo2", "v1p", "v1n", "outp", "outn"):
        table[name] = table[name] + 0.019
    assert common.alive(table, instants, 1.8) == []
    monkeypatch.setenv("SIGNOFF_CORNER", "fast_1p32V_70C")
    reasons = common.alive(table, instants, 1.8)
    assert any("supply current" in reason for reason in reasons)


def test_alive_needs_a_known_corner(tmp_path, monkeypatch):
    table, instants = live_record(tmp_path)
    monkeypatch.delenv("SIGNOFF_CORNER")
    with pytest.raises(common.MeasureError):
        common.alive(table, instants, 2.3)
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    with pytest.raises(common.MeasureError):
        common.alive(table, instants, 2.3)


def sampled_step(first, late):
    # the design's H(z) driven by a unit step; the sampled input moves at
    # sample `first` and the filter sees it `late` samples later
    numerator, denominator = design_filter()
    count = 64
    inputs = (np.arange(count) >= first).astype(float)
    drive = (np.arange(count) >= first + late).astype(float)
    return inputs, lfilter(np.r_[0.0, numerator], denominator, drive)


def test_fit_step_between_instants_and_a_cycle_late():
    # a step that lands between two sample instants is seen at the next one
    # (late 0 or 1 against the instant where the sampled input moved); one a
    # whole cycle late more must give the same figures
    for late in (0, 1, 2):
        inputs, output = sampled_step(10, late)
        numerator, denominator, share = response.fit_step(0.2 * inputs + 0.1, 0.2 * output)
        centre, quality, gain = response.bandpass_figures(numerator, denominator, CLOCK)
        assert share < 1e-6, late
        assert centre == pytest.approx(4.000e6, rel=2e-3), late
        assert quality == pytest.approx(5.0, rel=1e-2), late
        assert gain == pytest.approx(0.0, abs=0.05), late


def test_fit_step_refuses_a_response_it_cannot_explain():
    inputs, output = sampled_step(10, 0)
    noisy = output + 0.2 * np.sin(np.arange(len(output)) * 2.1)
    with pytest.raises(common.MeasureError):
        response.fit_step(inputs, noisy)
    with pytest.raises(common.MeasureError):
        response.fit_step(inputs[:20], output[:20])
    with pytest.raises(common.MeasureError):
        response.fit_step(np.zeros_like(inputs), output)


@pytest.mark.parametrize("count", [48, 8 + response.STEP_SAMPLES])
def test_fit_step_takes_the_ring_and_offset_before_the_step(count):
    # as a mismatch sample: the filter still rings from reset about a 15 mV
    # output offset when a 0.2 V step comes at sample 8
    numerator, denominator = design_filter()
    drive = (np.arange(count) >= 8).astype(float)
    state = [0.02, -0.015]
    output, _ = lfilter(np.r_[0.0, numerator], denominator, 0.2 * drive, zi=state)
    output = output + 0.015
    numerator_fit, denominator_fit, share = response.fit_step(0.2 * drive + 0.1, output)
    centre, quality, gain = response.bandpass_figures(numerator_fit, denominator_fit, CLOCK)
    assert share < 1e-6
    assert centre == pytest.approx(4.000e6, rel=2e-3)
    assert quality == pytest.approx(5.0, rel=1e-2)
    assert gain == pytest.approx(0.0, abs=0.05)


def test_noise_script_needs_the_temperature(tmp_path):
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    (tmp_path / "noise.txt").write_text("vn_ota_phase1 = 2.5e-05\nvn_ota_phase2 = 2.4e-05\n")
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_TEMP"}
    result = subprocess.run(["python3", "-m", "measure.noise"], cwd=root,
                            env={**environment, "SIGNOFF_DIR": str(tmp_path)}, capture_output=True, text=True)
    assert result.returncode != 0
    assert "vn_uvrms" not in result.stdout
    result = subprocess.run(["python3", "-m", "measure.noise"], cwd=root,
                            env={**environment, "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_TEMP": "27"},
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "vn_uvrms" in result.stdout
