"""Tests of the ladder model against cases with known answers"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy import optimize

from measure import figures, raw
from model import fit, ngspice
from model.ladder import BOLTZMANN, DIVIDER_OHMS, PROTOTYPE, SINGLE_INPUT, Admittance, Block, Ladder, ModelError, Parameters

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench" / "model"))
import model_tb  # noqa: E402

GM = 240e-9
CUTOFF = 250.0
UNIT = GM / (2 * math.pi * CUTOFF)
FREQUENCY = np.logspace(0, 3, 3001)


def ideal_ladder(cubic=(0.0, 0.0, 0.0, 0.0), go=0.0, noise=None, structure=SINGLE_INPUT):
    ota = Admittance([[0, 0], [-GM, go]], np.zeros((2, 2)))
    fddta = Admittance([[0, 0, 0], [0, 0, 0], [-GM, GM, 2 * go]], np.zeros((3, 3)))
    drawn = tuple(g * UNIT / 2 for g in PROTOTYPE)
    return Ladder(Parameters(ota=ota, fddta=fddta, drawn=drawn, wire=0.0, load=0.0, source_ohms=0.0,
                             structure=structure, cubic=cubic, output_noise=noise))


def static_map(x, ratio):
    """Output of the Go = 0 ladder at dc: f(y) = f(x) / 2 with f(u) = u + ratio u^3."""
    y = np.empty_like(x)
    for k, value in enumerate(x):
        target = (value + ratio * value**3) / 2
        y[k] = optimize.brentq(lambda u: u + ratio * u**3 - target, -abs(value) - 1, abs(value) + 1, xtol=1e-15)
    return y


def static_thd_db(amplitude, ratio, samples=256):
    time = np.arange(samples) / samples
    y = static_map(amplitude * np.sin(2 * math.pi * time), ratio)
    spectrum = np.abs(np.fft.rfft(y))
    return 20 * np.log10(np.sqrt(np.sum(spectrum[2:10] ** 2)) / spectrum[1])


# linear response

def test_prototype_cutoff_is_exactly_the_design_cutoff():
    print("model: Go = 0 ladder on the Butterworth prototype")
    ladder = ideal_ladder()
    response = ladder.response(FREQUENCY)
    # a 3.000 dB drop lies just inside the half-power point of a fifth-order Butterworth
    expected = CUTOFF * (10**0.3 - 1) ** 0.1
    assert figures.cutoff_hz(FREQUENCY, response) == pytest.approx(expected, rel=2e-5)
    assert abs(ladder.response([1e-3])[0]) == pytest.approx(0.5, rel=1e-9)
    assert abs(ladder.response([CUTOFF])[0]) == pytest.approx(0.5 / math.sqrt(2), rel=2e-4)


def test_prototype_attenuation_at_twice_the_cutoff():
    ladder = ideal_ladder()
    expected = 10 * math.log10(1 + 2.0**10) - 10 * math.log10(1 + (10 / CUTOFF) ** 10)
    assert figures.attenuation_db(FREQUENCY, ladder.response(FREQUENCY)) == pytest.approx(expected, abs=0.02)


def test_output_conductance_lowers_the_gain_and_cutoff():
    ideal = ideal_ladder()
    lossy = ideal_ladder(go=GM / 50)
    assert abs(lossy.response([1e-3])[0]) < 0.5 * 0.97
    assert figures.cutoff_hz(FREQUENCY, lossy.response(FREQUENCY)) != pytest.approx(
        figures.cutoff_hz(FREQUENCY, ideal.response(FREQUENCY)), rel=1e-3)


def test_node_capacitance_adds_drawn_wire_and_devices():
    ota = Admittance([[0, 0], [-GM, 0]], [[1e-12, 0], [0, 2e-12]])
    fddta = Admittance([[0, 0, 0], [0, 0, 0], [-GM, GM, 0]], np.diag([3e-12, 5e-12, 7e-12]))
    ladder = Ladder(Parameters(ota=ota, fddta=fddta, drawn=(10e-12,) * 5, wire=1e-12, load=4e-12, source_ohms=0.0,
                               structure=SINGLE_INPUT))
    # node 1: OTA output, fddta1 output and port a, fddta2 port a
    assert ladder.node_capacitance()[0] == pytest.approx((2 * 10e-12 + 1e-12 + 2e-12 + 7e-12 + 3e-12 + 3e-12) / 2)
    # node 5: fddta4 port b, fddta5 port b and output, the load
    assert ladder.node_capacitance()[4] == pytest.approx((2 * 10e-12 + 1e-12 + 5e-12 + 5e-12 + 7e-12 + 4e-12) / 2)


# distortion

def test_third_harmonic_of_a_known_cubic():
    print("model: harmonic balance against the static map of the Go = 0 ladder")
    ratio = 13.0
    ladder = ideal_ladder(cubic=(ratio, 0.0, 0.0, 0.0))
    amplitude = 20e-3
    tones = np.abs(ladder.harmonics(amplitude, 0.01))
    assert tones[3] / tones[1] == pytest.approx(3 * ratio * amplitude**2 / 16, rel=0.02)
    assert ladder.thd_db(amplitude, 0.01) == pytest.approx(static_thd_db(amplitude, ratio), abs=0.05)


def test_a_compressive_cubic_turns_the_third_harmonic_over():
    expansive = ideal_ladder(cubic=(13.0, 0.0, 0.0, 0.0)).harmonics(20e-3, 0.01)
    compressive = ideal_ladder(cubic=(-13.0, 0.0, 0.0, 0.0)).harmonics(20e-3, 0.01)
    assert abs(compressive[3]) == pytest.approx(abs(expansive[3]), rel=0.02)
    assert np.real(compressive[3] / compressive[1] * np.conj(expansive[3] / expansive[1])) < 0


def test_amplitude_at_one_percent_of_a_known_cubic():
    ratio = 13.0
    ladder = ideal_ladder(cubic=(ratio, 0.0, 0.0, 0.0))
    found, tried = ladder.amplitude_at_thd(-40.0, 0.01)
    expected = optimize.brentq(lambda a: static_thd_db(a, ratio) + 40.0, 10e-3, 200e-3, xtol=1e-7)
    assert found == pytest.approx(expected, rel=2e-3)
    assert [a for a, _ in tried][:7] == [5e-3, 10e-3, 20e-3, 30e-3, 40e-3, 50e-3, 60e-3]


def test_a_linear_ladder_never_reaches_one_percent():
    with pytest.raises(ModelError):
        ideal_ladder().amplitude_at_thd(-40.0, 25.0)


# noise

def test_flat_noise_of_the_input_ota_refers_to_its_own_gm():
    print("model: flat noise current of the input OTA alone")
    density = 1e-26
    ladder = ideal_ladder(noise=lambda f: np.full(np.shape(f), density))
    ladder.noise_nodes = [("output", 1, 1)]
    grid = np.logspace(0, math.log10(250), 400)
    referred = ladder.input_noise_density(grid)
    assert np.allclose(referred, math.sqrt(density) / GM, rtol=1e-9)
    assert figures.noise_vrms(grid, referred) == pytest.approx(math.sqrt(density * 249) / GM, rel=1e-6)


def test_noise_of_two_otas_on_a_node_adds_in_power():
    density = 1e-26
    ladder = ideal_ladder(noise=lambda f: np.full(np.shape(f), density))
    ladder.noise_nodes = [("output", 1, 1)]
    one = ladder.input_noise_density([10.0])[0]
    ladder.noise_nodes = [("output", 1, 2)]
    assert ladder.input_noise_density([10.0])[0] == pytest.approx(math.sqrt(2) * one, rel=1e-9)


def divider_gain():
    series, shunt = DIVIDER_OHMS
    return shunt / (shunt + 2 * series)


def test_divider_scales_the_prototype_gain_and_keeps_its_cutoff():
    print("model: input divider and a doubled input FDDTA on the prototype")
    single = ideal_ladder()
    divided = Ladder(Parameters(ota=single.parameters.ota, fddta=single.parameters.fddta, drawn=single.parameters.drawn,
                                wire=0.0, load=0.0, source_ohms=0.0))
    assert abs(divided.response([1e-3])[0]) == pytest.approx(divider_gain(), rel=1e-9)
    assert figures.cutoff_hz(FREQUENCY, divided.response(FREQUENCY)) == pytest.approx(
        figures.cutoff_hz(FREQUENCY, single.response(FREQUENCY)), rel=1e-6)


def test_divider_noise_is_its_thevenin_resistance_over_the_gain():
    series, shunt = DIVIDER_OHMS
    single = ideal_ladder()
    divided = Ladder(Parameters(ota=single.parameters.ota, fddta=single.parameters.fddta, drawn=single.parameters.drawn,
                                wire=0.0, load=0.0, source_ohms=0.0, output_noise=lambda f: np.zeros(np.shape(f)),
                                temperature_c=27.0))
    divided.noise_nodes = []
    thevenin = 1 / (1 / shunt + 1 / (2 * series))
    expected = math.sqrt(4 * BOLTZMANN * 300.15 * thevenin) / divider_gain()
    assert divided.input_noise_density([10.0])[0] == pytest.approx(expected, rel=1e-6)


def test_missing_noise_fails():
    with pytest.raises(ModelError):
        ideal_ladder().input_noise_density([10.0])


# fits

def test_fit_of_a_known_cubic():
    print("model: cubic fit of a synthetic sweep")
    voltage = np.arange(-60e-3, 60.01e-3, 2.5e-3)
    current = 0.3e-9 + 241e-9 * voltage + 0.8e-6 * voltage**2 + 3.2e-6 * voltage**3
    gm, g3 = fit.cubic(voltage, current, 30e-3)
    assert gm == pytest.approx(241e-9, rel=1e-9)
    assert g3 == pytest.approx(3.2e-6, rel=1e-6)


def test_fit_of_a_negative_cubic_keeps_its_sign():
    voltage = np.arange(-60e-3, 60.01e-3, 2.5e-3)
    _, g3 = fit.cubic(voltage, 241e-9 * voltage - 3.2e-6 * voltage**3, 30e-3)
    assert g3 == pytest.approx(-3.2e-6, rel=1e-6)


def test_cubic_fails_on_a_sweep_it_cannot_fit():
    voltage = np.arange(-30e-3, 30.01e-3, 2.5e-3)
    with pytest.raises(ModelError):
        fit.cubic(voltage, 241e-9 * np.sign(voltage) * 1e-3, 30e-3)
    with pytest.raises(ModelError):
        fit.cubic(voltage[:4], voltage[:4], 30e-3)


def test_fit_of_a_known_surface():
    vi, vo = np.meshgrid(np.arange(-60e-3, 60.01e-3, 2.5e-3), np.arange(-30e-3, 30.01e-3, 5e-3))
    vi, vo = vi.ravel(), vo.ravel()
    delivered = 241e-9 * vi - 2e-9 * vo + 3.2e-6 * vi**3 - 0.08e-6 * vi**2 * vo + 0.3e-6 * vo**3
    gm, (r30, r21, r12, r03) = fit.transfer_surface(vi, vo, delivered, 30e-3)
    assert gm == pytest.approx(241e-9, rel=1e-9)
    assert (r30 * gm, r21 * gm, r03 * gm) == pytest.approx((3.2e-6, -0.08e-6, 0.3e-6), rel=1e-6)
    assert abs(r12 * gm) < 1e-12
    common = -2.8e-9 - 1.0e-6 * vi**2 - 1.02e-6 * vo**2
    assert fit.common_square(vi, vo, common, 30e-3) == pytest.approx((-1.0e-6, -1.02e-6), rel=1e-6)


def test_fit_of_white_and_flicker_noise():
    frequency = np.logspace(np.log10(0.5), 3, 34)
    density = np.sqrt(1.6e-26 + 7e-25 / frequency)
    noise = fit.flicker_noise(frequency, density)
    assert noise.white == pytest.approx(1.6e-26, rel=1e-6)
    assert noise.flicker == pytest.approx(7e-25, rel=1e-6)
    assert noise.corner_hz() == pytest.approx(7e-25 / 1.6e-26, rel=1e-6)


def test_noise_fit_fails_on_a_density_it_cannot_follow():
    frequency = np.logspace(np.log10(0.5), 3, 34)
    with pytest.raises(ModelError):
        fit.flicker_noise(frequency, 1e-13 * frequency)
    with pytest.raises(ModelError):
        fit.flicker_noise(frequency, np.full(34, np.nan))


def test_cmim_coefficients_and_a_design_capacitor():
    sides = (50.0, 200.0)
    area, perimeter = 1.65e-15, 44e-18
    values = [area * s**2 + 4 * perimeter * s for s in sides]
    assert fit.cmim_coefficients(sides, values) == pytest.approx((area, perimeter), rel=1e-9)
    assert fit.drawn_at_corner(150.4e-12, fit.CMIM_AREA, fit.CMIM_PERIMETER) == pytest.approx(150.4e-12, rel=1e-12)
    assert fit.drawn_at_corner(150.4e-12, 1.1 * fit.CMIM_AREA, 1.1 * fit.CMIM_PERIMETER) == pytest.approx(
        1.1 * 150.4e-12, rel=1e-12)


def test_admittance_from_port_currents():
    omega = 2 * math.pi * 100.0
    columns = [[0.5e-9 + 1j * omega * 1.1e-12, -241e-9 + 1j * omega * 0.3e-12],
               [0.0, 2e-9 + 1j * omega * 1.7e-12]]
    admittance = fit.admittance(columns, 100.0)
    assert admittance.conductance == pytest.approx(np.array([[0.5e-9, 0.0], [-241e-9, 2e-9]]))
    assert admittance.capacitance == pytest.approx(np.array([[1.1e-12, 0.0], [0.3e-12, 1.7e-12]]))
    with pytest.raises(ModelError):
        fit.admittance([[1.0, 2.0]], 100.0)


# common mode

def tabulated(gm_slope, current_slope, base_current, step=3e-3):
    """An OTA whose Gm and output common-mode current move linearly with the output common mode."""
    base = Admittance([[0, 0], [-GM, 2e-9]], np.zeros((2, 2)))
    plus = (base, Admittance([[0, 0], [-GM - gm_slope * step, 2e-9]], np.zeros((2, 2))))
    minus = (base, Admittance([[0, 0], [-GM + gm_slope * step, 2e-9]], np.zeros((2, 2))))
    current = np.array([0.0, base_current])
    return Block(base, step, plus, minus, current,
                 (current, current + [0.0, current_slope * step]), (current, current - [0.0, current_slope * step]))


def test_block_interpolates_a_quadratic_exactly():
    base = Admittance([[1.0]], [[0.0]])
    step = 2e-3
    plus = (Admittance([[1.0 + 3 * step + 5 * step**2]], [[0.0]]),)
    minus = (Admittance([[1.0 - 3 * step + 5 * step**2]], [[0.0]]),)
    block = Block(base, step, plus, minus, [0.0], ([0.0],), ([0.0],))
    assert block.at([1.3e-3]).conductance[0, 0] == pytest.approx(1.0 + 3 * 1.3e-3 + 5 * 1.3e-3**2, rel=1e-12)


def test_common_mode_of_one_node_balances_its_currents():
    print("model: common mode where the output currents balance")
    ota = tabulated(gm_slope=0.0, current_slope=1e-6, base_current=1e-9)
    fddta_base = Admittance([[0, 0, 0], [0, 0, 0], [-GM, GM, 4e-9]], np.zeros((3, 3)))
    fddta = Block(fddta_base, 3e-3, (fddta_base,) * 3, (fddta_base,) * 3, np.zeros(3),
                  (np.zeros(3), np.zeros(3), [0, 0, 2e-6 * 3e-3]), (np.zeros(3), np.zeros(3), [0, 0, -2e-6 * 3e-3]))
    ladder = Ladder(Parameters(ota=ota, fddta=fddta, source_ohms=0.0, structure=SINGLE_INPUT))
    # node 1 holds the OTA's output (1 nA + 1 uS c) and fddta1's output (2 uS c)
    assert ladder.common_mode[1] == pytest.approx(-1e-9 / 3e-6, rel=1e-6)
    assert ladder.common_mode[2] == pytest.approx(0.0, abs=1e-12)


# bench inputs

def test_log_checks_fail_on_errors_and_fallbacks():
    with pytest.raises(ngspice.SpiceError):
        ngspice.check("Note: something\nError: no such vector\n", "deck")
    with pytest.raises(ngspice.SpiceError):
        ngspice.check("Transient op started\n", "deck")
    with pytest.raises(ngspice.SpiceError):
        ngspice.check("Warning from checkvalid: vector x is not available\n", "deck")
    ngspice.check("Note: Starting dynamic gmin stepping\n", "deck")


def test_log_values_and_steps():
    text = "rail_v = 0.5735\nstep rail = 0.56 drop = 8.47\nstep rail = 0.60 drop = 1.17\n"
    assert ngspice.value(text, "rail_v") == pytest.approx(0.5735)
    assert ngspice.steps(text, "rail", "drop") == [(0.56, 8.47), (0.60, 1.17)]
    with pytest.raises(ngspice.SpiceError):
        ngspice.value(text, "cutoff_hz")
    with pytest.raises(ngspice.SpiceError):
        ngspice.value("rail_v = nan(ind)\n", "rail_v")
    with pytest.raises(ngspice.SpiceError):
        ngspice.steps("step rail = 0.56 drop = x\n", "rail", "drop")


def test_missing_deck_fails(tmp_path):
    with pytest.raises(ngspice.SpiceError):
        ngspice.run(tmp_path / "none.sp")


def test_missing_block_results_fail(tmp_path):
    with pytest.raises(raw.RawError):
        model_tb.read_blocks(tmp_path, 27.0)


def test_garbled_block_results_fail(tmp_path):
    (tmp_path / "ota_cases.raw").write_bytes(b"Title: x\nPlotname: AC Analysis\nNo. Variables: two\n")
    with pytest.raises(raw.RawError):
        model_tb.read_block(tmp_path / "ota_cases.raw", model_tb.OTA_PORTS)


def test_block_results_with_a_plot_missing_fail(tmp_path):
    path = tmp_path / "ota_cases.raw"
    path.write_text("Title: x\nDate: x\nPlotname: Operating Point\nFlags: real\nNo. Variables: 2\nNo. Points: 1\n"
                    "Variables:\n\t0\tcm_i\tnotype\n\t1\tcm_o\tnotype\nValues:\n 0\t1e-10\n\t2e-9\n")
    with pytest.raises(model_tb.BenchError):
        model_tb.read_block(path, model_tb.OTA_PORTS)


def test_missing_environment_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(model_tb.BenchError):
        model_tb.environment()


def test_two_tone_amplitude_on_a_square_law():
    tones = [(20e-3, -56.0), (60e-3, -56.0 + 40 * math.log10(3))]
    assert model_tb.amplitude_between(tones, -40.0) == pytest.approx(20e-3 * 10 ** (16 / 40), rel=1e-9)
    assert model_tb.amplitude_between(tones[::-1], -40.0) == pytest.approx(20e-3 * 10 ** (16 / 40), rel=1e-9)
