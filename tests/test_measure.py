"""Tests of the measurement code against signals with known answers"""

import os
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from measure import figures, raw

CASES = Path(__file__).parent / "cases"


def second_order(frequency, fc, q):
    s = 1j * frequency / fc
    return 1 / (1 + s / q + s * s)


def test_cutoff_of_butterworth_second_order():
    frequency = np.logspace(0, 4, 801)
    response = second_order(frequency, 250.0, 1 / np.sqrt(2))
    assert figures.cutoff_hz(frequency, response) == pytest.approx(250.0, rel=2e-3)


def test_cutoff_of_peaked_second_order():
    frequency = np.logspace(0, 4, 801)
    q = 1.0
    response = second_order(frequency, 250.0, q)
    x2 = (2 - 1 / q**2 + np.sqrt((2 - 1 / q**2) ** 2 + 4)) / 2
    expected = 250.0 * np.sqrt(x2)
    reference = 20 * np.log10(abs(second_order(np.array([10.0]), 250.0, q))[0])
    assert reference > 0
    # the reference gain is slightly above 0 dB, so the -3 dB point lies a little lower
    assert figures.cutoff_hz(frequency, response) == pytest.approx(expected, rel=5e-3)
    assert figures.cutoff_hz(frequency, response) < expected


def test_cutoff_without_a_crossing_fails():
    frequency = np.logspace(0, 2, 50)
    with pytest.raises(figures.MeasureError):
        figures.cutoff_hz(frequency, second_order(frequency, 1e4, 0.7))


def test_attenuation_at_twice_the_cutoff():
    frequency = np.logspace(0, 4, 801)
    response = second_order(frequency, 250.0, 1 / np.sqrt(2))
    expected = 10 * np.log10(1 + 2.0**4) - 10 * np.log10(1 + (10 / 250) ** 4)
    assert figures.attenuation_db(frequency, response) == pytest.approx(expected, abs=0.02)


def test_thd_of_a_known_third_harmonic():
    rng = np.random.default_rng(7)
    time = np.sort(rng.uniform(0, 0.06, 30000))
    time = np.concatenate(([0.0], time, [0.06]))
    f0 = 25.0
    signal = 0.2 + np.sin(2 * np.pi * f0 * time + 0.3) + 0.01 * np.sin(2 * np.pi * 3 * f0 * time + 1.1)
    assert figures.thd_db(time, signal, f0) == pytest.approx(-40.0, abs=0.05)


def test_thd_adds_harmonics_in_power():
    time = np.linspace(0, 0.06, 60001)
    f0 = 25.0
    signal = np.sin(2 * np.pi * f0 * time) + 0.01 * np.cos(2 * np.pi * 3 * f0 * time) - 0.005 * np.sin(4 * np.pi * f0 * time)
    expected = 20 * np.log10(np.hypot(0.01, 0.005))
    assert figures.thd_db(time, signal, f0) == pytest.approx(expected, abs=0.05)


def test_tone_reads_amplitude_and_mean_of_the_last_period():
    time = np.linspace(0, 0.06, 60001)
    signal = 0.05 + 0.3 * np.sin(2 * np.pi * 25 * time) * (time > 0.02)
    amplitudes, mean = figures.tone(time, signal, 25.0)
    assert amplitudes[0] == pytest.approx(0.3, rel=1e-3)
    assert mean == pytest.approx(0.05, abs=1e-4)


def test_thd_needs_a_whole_period():
    time = np.linspace(0, 0.03, 3001)
    with pytest.raises(figures.MeasureError):
        figures.thd_db(time, np.sin(2 * np.pi * 25 * time), 25.0)


def test_noise_of_a_flat_density():
    frequency = np.logspace(-1, 3, 400)
    density = np.full_like(frequency, 1e-6)
    assert figures.noise_vrms(frequency, density) == pytest.approx(np.sqrt(249.0) * 1e-6, rel=1e-6)


def test_noise_of_a_sloped_density():
    frequency = np.logspace(-1, 3, 4000)
    density = 1e-6 * np.sqrt(100.0 / frequency)
    expected = 1e-6 * np.sqrt(100.0 * np.log(250.0))
    assert figures.noise_vrms(frequency, density) == pytest.approx(expected, rel=2e-3)


def test_noise_band_outside_the_sweep_fails():
    frequency = np.logspace(1, 3, 100)
    with pytest.raises(figures.MeasureError):
        figures.noise_vrms(frequency, np.ones_like(frequency))


def test_phase_margin_of_a_two_pole_loop():
    frequency = np.logspace(0, 7, 3001)
    s = 1j * frequency
    loop = 1000 / ((1 + s / 10) * (1 + s / 1e4))
    magnitude = np.abs(loop)
    k = np.argmin(abs(magnitude - 1))
    expected = 180 + np.degrees(np.angle(loop[k]))
    assert figures.phase_margin_deg(frequency, loop) == pytest.approx(expected, abs=0.3)
    assert 15 < expected < 60


def test_phase_margin_rejects_a_loop_of_the_wrong_sign():
    frequency = np.logspace(0, 7, 3001)
    s = 1j * frequency
    with pytest.raises(figures.MeasureError):
        figures.phase_margin_deg(frequency, -1000 / ((1 + s / 10) * (1 + s / 1e4)))


@pytest.mark.parametrize("values", [{"ss_0C": 231.0, "ff_70C": 262.0}, {"ff_70C": 262.0, "ss_0C": 231.0}])
def test_worst_picks_the_same_corner_in_either_order(values):
    assert figures.worst(values, "min") == ("ss_0C", 231.0)
    assert figures.worst(values, "max") == ("ff_70C", 262.0)


ASCII_RAW = """\
Title: three-point ascii case written for the reader tests
Date: Wed Dec 23 00:00:00 2026
Plotname: AC Analysis
Flags: complex
No. Variables: 2
No. Points: 3
Variables:
\t0\tfrequency\tfrequency
\t1\tv(out)\tvoltage
Values:
 0\t1.000000e+01,0.000000e+00
\t1.000000e+00,-1.000000e-02
 1\t1.000000e+02,0.000000e+00
\t9.900990e-01,-9.900990e-02
 2\t1.000000e+03,0.000000e+00
\t5.000000e-01,-5.000000e-01
"""


def test_ascii_raw_file(tmp_path):
    path = tmp_path / "ac_ascii.raw"
    path.write_text(ASCII_RAW)
    plot = raw.read(path)[0]
    assert plot.name == "AC Analysis"
    assert plot["v(out)"][2] == pytest.approx(0.5 - 0.5j)
    assert plot["frequency"].real.tolist() == [10.0, 100.0, 1000.0]


def test_garbled_raw_file_fails(tmp_path):
    # declare five points where the values hold three, and cut the last line short
    path = tmp_path / "garbled.raw"
    path.write_text(ASCII_RAW.replace("No. Points: 3", "No. Points: 5")[:-20])
    with pytest.raises(raw.RawError):
        raw.read(path)


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(raw.RawError):
        raw.read(tmp_path / "none.raw")


def test_truncated_binary_raw_file_fails(tmp_path):
    source = _simulate_rc(tmp_path)
    blob = source.read_bytes()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(blob[: len(blob) - 100])
    with pytest.raises(raw.RawError):
        raw.read(cut)


def test_binary_raw_file_from_ngspice(tmp_path):
    plot = raw.read(_simulate_rc(tmp_path))[0]
    frequency = plot["frequency"].real
    assert figures.cutoff_hz(frequency, plot["v(out)"], reference_hz=10.0) == pytest.approx(1000.0, rel=5e-3)


def _simulate_rc(folder):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is needed for this test"
    rawfile = folder / "rc.raw"
    environment = dict(os.environ, HOME=str(folder))
    subprocess.run([ngspice, "-b", str(CASES / "rc_lowpass.cir")],
                   cwd=folder, env=environment, check=True, capture_output=True)
    return rawfile


def landing_record(code_before, code_after, period=1 / 32768, edge=100e-12, after_cycles=4.0):
    """Done and code bits that change on one clock edge at 1 ms, as the search logic does."""
    t_edge = 1e-3
    time = np.array([0.0, t_edge, t_edge + edge, t_edge + after_cycles * period])
    done = np.array([0.0, 0.0, 1.2, 1.2])
    bits = []
    for weight in range(7):
        before = 1.2 * ((code_before >> weight) & 1)
        after = 1.2 * ((code_after >> weight) & 1)
        bits.append(np.array([before, before, after, after]))
    return time, done, bits


def test_code_is_read_after_its_last_bit_lands():
    time, done, bits = landing_record(73, 72)
    code, t_done = figures.code_after_done(time, done, bits, 0.6, 3 / 32768)
    assert code == 72
    assert t_done == pytest.approx(1e-3 + 50e-12, abs=1e-12)


def test_code_reading_in_both_directions():
    time, done, bits = landing_record(72, 73)
    assert figures.code_after_done(time, done, bits, 0.6, 3 / 32768)[0] == 73
    time, done, bits = landing_record(64, 0)
    assert figures.code_after_done(time, done, bits, 0.6, 3 / 32768)[0] == 0


def test_code_reading_fails_when_the_record_ends_early():
    time, done, bits = landing_record(73, 72, after_cycles=1.0)
    with pytest.raises(figures.MeasureError):
        figures.code_after_done(time, done, bits, 0.6, 3 / 32768)


def test_code_reading_fails_without_done():
    time, done, bits = landing_record(73, 72)
    with pytest.raises(figures.MeasureError):
        figures.code_after_done(time, np.zeros_like(done), bits, 0.6, 3 / 32768)


def test_trial_common_mode_errors_of_known_trials():
    # two trials: settle ends at 1 and 3 ms, compare at 2 and 4 ms; the gates sit
    # 2 mV low in the first and 1 mV high in the second
    time = np.linspace(0, 5e-3, 50001)
    settle = np.where((time < 1e-3) | ((time > 2.5e-3) & (time < 3e-3)), 1.2, 0.0)
    compare = np.where(((time > 2e-3) & (time < 2.1e-3)) | ((time > 4e-3) & (time < 4.1e-3)), 1.2, 0.0)
    vcm = np.where(time < 2.5e-3, 0.25, 0.30)
    gate_cm = np.where(time < 2.5e-3, 0.248, 0.301)
    errors = figures.trial_common_mode_errors(time, settle, compare, gate_cm, vcm, 0.6)
    assert errors == pytest.approx([-2e-3, 1e-3], abs=1e-6)


def test_trial_common_mode_drifts_of_known_trials():
    # settle ends at 1 and 3 ms; after the first the gates fall 3 mV with a 10 us
    # time constant, after the second they stay put
    time = np.linspace(0, 4e-3, 400001)
    settle = np.where((time < 1e-3) | ((time > 2.5e-3) & (time < 3e-3)), 1.2, 0.0)
    fall = np.where((time > 1e-3) & (time < 2.5e-3), -3e-3 * (1 - np.exp(-(time - 1e-3) / 10e-6)), 0.0)
    gate_cm = 0.27 + fall
    drifts = figures.trial_common_mode_drifts(time, settle, gate_cm, 0.6)
    assert drifts == pytest.approx([-3e-3 * (1 - np.exp(-4.0)), 0.0], abs=2e-6)


def test_trial_common_mode_drifts_need_the_record_after_settle():
    time = np.linspace(0, 1.02e-3, 1021)
    settle = np.where(time < 1e-3, 1.2, 0.0)
    with pytest.raises(figures.MeasureError):
        figures.trial_common_mode_drifts(time, settle, time * 0 + 0.25, 0.6)


@pytest.mark.parametrize("measure", [figures.trial_common_mode_errors, figures.compare_common_mode_errors])
def test_common_mode_errors_need_a_compare(measure):
    time = np.linspace(0, 2e-3, 2001)
    settle = np.where(time < 1e-3, 1.2, 0.0)
    with pytest.raises(figures.MeasureError):
        measure(time, settle, np.zeros_like(time), time * 0 + 0.25, time * 0 + 0.25, 0.6)


def test_compare_common_mode_errors_of_known_trials():
    # settle ends at 1 and 3 ms, compare at 2 and 4 ms; the gates drift from vcm
    # through each ramp, to 0.4 mV low at the first compare and 0.7 mV high at the second
    time = np.linspace(0, 5e-3, 50001)
    settle = np.where((time < 1e-3) | ((time > 2.5e-3) & (time < 3e-3)), 1.2, 0.0)
    compare = np.where(((time > 2e-3) & (time < 2.1e-3)) | ((time > 4e-3) & (time < 4.1e-3)), 1.2, 0.0)
    vcm = np.where(time < 2.5e-3, 0.25, 0.30)
    ramp_one = np.clip((time - 1e-3) / 1e-3, 0, 1) * -0.4e-3
    ramp_two = np.clip((time - 3e-3) / 1e-3, 0, 1) * 0.7e-3
    gate_cm = np.where(time < 2.5e-3, 0.25 + ramp_one, 0.30 + ramp_two)
    errors = figures.compare_common_mode_errors(time, settle, compare, gate_cm, vcm, 0.6)
    assert errors == pytest.approx([-0.4e-3, 0.7e-3], abs=2e-6)


def test_compare_common_mode_errors_fail_on_a_short_column():
    time = np.linspace(0, 2e-3, 2001)
    settle = np.where(time < 1e-3, 1.2, 0.0)
    with pytest.raises(figures.MeasureError):
        figures.compare_common_mode_errors(time, settle, settle, time[:-1] * 0, time * 0, 0.6)


@pytest.mark.parametrize("temperature, expected", [(27, [7, 47]), (0, [20]), (70, [50]), (55, [35])])
def test_drift_temperatures_stay_within_the_range(temperature, expected):
    assert figures.drift_temperatures(temperature) == expected


def test_drift_temperatures_reject_a_corner_outside_the_range():
    with pytest.raises(figures.MeasureError):
        figures.drift_temperatures(85)
