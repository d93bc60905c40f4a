# Model equation tests

import math

import numpy as np
import pytest

from bqm import model, ngspice


def square_wave(samples, amplitude=1.0):
    phase = 2 * np.pi * (np.arange(samples) + 0.5) / samples
    return amplitude * np.sign(np.cos(phase))


# conversion gain

def test_square_wave_switch_gives_two_over_pi():
    fundamental = model.switching_fundamental(square_wave(1024, amplitude=3e-3))
    assert abs(fundamental) == pytest.approx(2 / np.pi * 3e-3, rel=1e-4)
    assert model.conversion_gain_db(fundamental, 1000.0, 1.0) == pytest.approx(
        20 * math.log10(2 / np.pi * 3.0), abs=1e-3)


def test_sine_switch_gives_one_half():
    transfer = np.cos(2 * np.pi * np.arange(64) / 64 + 0.3)
    assert abs(model.switching_fundamental(transfer)) == pytest.approx(0.5, rel=1e-9)


def test_port_voltage_divides_the_gain():
    assert model.conversion_gain_db(1.0, 1.0, 0.5) == pytest.approx(20 * math.log10(2), abs=1e-9)
    with pytest.raises(model.ModelError):
        model.conversion_gain_db(1.0, 1.0, 0.0)


def test_too_few_lo_samples_fail():
    with pytest.raises(model.ModelError):
        model.switching_fundamental([1.0, -1.0])


# linearity

def two_tone_iip3(a1, a3, amplitude):
    """IIP3 amplitude extrapolated from a numerical two-tone test of y = a1 x + a3 x^3."""
    samples = 4096
    time = np.arange(samples) / samples
    x = amplitude * (np.cos(2 * np.pi * 100 * time) + np.cos(2 * np.pi * 110 * time))
    spectrum = np.fft.rfft(a1 * x + a3 * x ** 3) * 2 / samples
    fundamental = abs(spectrum[100])
    product = abs(spectrum[90])
    return amplitude * math.sqrt(fundamental / product)


def test_pure_cubic_gives_textbook_iip3():
    a1, a3 = 8.0, -40.0
    x = np.linspace(-0.05, 0.05, 201)
    coefficients = model.taylor_coefficients(x, 0.1 + a1 * x + a3 * x ** 3)
    assert coefficients[1] == pytest.approx(a1, rel=1e-9)
    assert coefficients[3] == pytest.approx(a3, rel=1e-6)

    amplitude = model.iip3_amplitude(coefficients[3] / coefficients[1])
    assert amplitude == pytest.approx(math.sqrt(4 / 3 * a1 / abs(a3)), rel=1e-6)
    assert amplitude == pytest.approx(two_tone_iip3(a1, a3, 1e-3), rel=1e-3)


def test_cascade_refers_the_if_stage_through_the_switching():
    gain, conversion = 20.0, 2 / np.pi
    back = [0.0, 0.9, 0.0, -0.5]
    ratio = model.cascade_cubic_ratio(0.0, gain, back, conversion)
    alone = model.iip3_amplitude(back[3] / back[1])
    assert model.iip3_amplitude(ratio) == pytest.approx(alone / (conversion * gain), rel=1e-9)


def test_cascade_adds_cubic_ratios_with_their_signs():
    assert model.cascade_cubic_ratio(-2.0, 1.0, [0.0, 1.0, 0.0, 2.0], 1.0) == pytest.approx(0.0, abs=1e-12)
    with pytest.raises(model.ModelError):
        model.iip3_amplitude(0.0)


def test_commutated_cubic_follows_the_switching():
    steering = square_wave(64)
    assert model.commutated_cubic_ratio(8.0 * steering, -40.0 * steering) == pytest.approx(-5.0)

    # a cubic that the quad does not commutate leaves no product at the IF
    assert abs(model.commutated_cubic_ratio(8.0 * steering, np.full(64, -40.0))) < 1e-12


def test_available_power():
    assert model.available_power_dbm(28.28e-3) == pytest.approx(-30.0, abs=0.01)
    assert model.available_power_dbm(1.0) == pytest.approx(10 * math.log10(1 / 800 / 1e-3), abs=1e-9)


def test_sweep_must_straddle_zero():
    x = np.linspace(0.01, 0.1, 50)
    with pytest.raises(model.ModelError):
        model.taylor_coefficients(x, x)


# noise

def test_square_wave_folds_eight_over_pi_squared():
    transfer = square_wave(1024)
    share = model.folding_share(model.switching_fundamental(transfer), transfer)
    assert share == pytest.approx(8 / np.pi ** 2, rel=1e-4)


def test_noiseless_mixer_has_zero_noise_figure():
    assert model.dsb_noise_figure_db(1e-22, 0.0, 0.0, 0.0, 0.81, 500.0) == pytest.approx(0.0, abs=1e-12)


def test_matched_resistor_alone_gives_three_db():
    # a shunt resistor equal to the source, ahead of a noiseless mixer
    figure = model.dsb_noise_figure_db(1e-22, 1e-22, 0.0, 0.0, 0.81, 500.0)
    assert figure == pytest.approx(10 * math.log10(2), abs=1e-9)


def test_transconductor_noise_folds_from_every_harmonic():
    share = 8 / np.pi ** 2
    figure = model.dsb_noise_figure_db(1e-22, 0.0, 1e-22, 0.0, share, 500.0)
    assert figure == pytest.approx(10 * math.log10(1 + 1 / share), abs=1e-9)


def test_if_side_noise_adds_at_the_output():
    source, share, impedance = 2e-22, 0.81, 400.0
    output = share * source * impedance ** 2
    figure = model.dsb_noise_figure_db(source, 0.0, 0.0, output, share, impedance)
    assert figure == pytest.approx(10 * math.log10(2), abs=1e-9)


# matching

def test_switch_offset_matches_a_shifted_crossing():
    # a hard-switched pair on a triangle LO whose threshold is shifted by one sigma
    current, impedance, shift = 1e-3, 500.0, 20e-3
    period = 1 / model.LO_HZ
    time = np.linspace(0, period, 200001, endpoint=False)
    lo = 0.6 * (1 - 4 * np.abs(time / period - 0.5))
    slope = 2.4 / period
    split = np.where(lo > shift, current, 0.0) - np.where(lo <= shift, current, 0.0)
    # each side of the output gets half of the change of the differential current
    expected = impedance * abs(split.mean()) / 2
    assert model.switch_offset(current, slope, impedance, shift) == pytest.approx(expected, rel=1e-3)


def test_image_rejection():
    assert model.image_rejection_db(0.0, 1.0) == pytest.approx(41.18, abs=0.01)
    assert model.image_rejection_db(0.1, 0.0) == pytest.approx(44.8, abs=0.1)
    assert model.image_rejection_db(-0.1, -1.0) == pytest.approx(model.image_rejection_db(0.1, 1.0), abs=0.05)


def test_worst_error_in_both_orders():
    assert model.worst_error({"i": 18.0, "q": 17.0}, {"i": 17.8, "q": 17.5}) == (pytest.approx(0.5), "q")
    assert model.worst_error({"i": 17.0, "q": 18.0}, {"i": 17.5, "q": 17.8}) == (pytest.approx(0.5), "i")


def test_root_sum_square():
    assert model.root_sum_square([3.0, -4.0]) == pytest.approx(5.0)


# model bench

def test_missing_files_fail(tmp_path):
    with pytest.raises(model.ModelError):
        ngspice.read_sweep(tmp_path / "sweep.dat", ["x_i"])
    with pytest.raises(model.ModelError):
        model.lo_states(tmp_path)
    with pytest.raises(model.ModelError):
        model.transistor_gains(tmp_path)


def test_truncated_lo_run_fails(tmp_path):
    time = np.arange(0, 110e-9, 5e-12)
    columns = ["loi_p", "loi_n", "loq_p", "loq_n", "bufi_p", "bufi_n", "bufq_p", "bufq_n",
               "gm_ip", "gm_in", "gm_qp", "gm_qn"] + list(ngspice.HELD_NETS)
    rows = np.column_stack([time] + [np.zeros_like(time)] * len(columns))
    np.savetxt(tmp_path / "lo.dat", rows, header=" ".join(["time"] + columns), comments="")
    with pytest.raises(model.ModelError, match="truncated"):
        model.lo_states(tmp_path)


def test_bench_without_run_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert model.main([]) == 1
    assert "no run folder" in capsys.readouterr().err


# commutated quad source node

def node_samples(samples=32):
    phase = 2 * np.pi * np.arange(samples) / samples
    admittance = 10e-3 + 3e-3 * np.cos(2 * phase) + 1j * 2 * np.pi * model.RF_HZ * (300e-15 + 20e-15 * np.cos(2 * phase))
    drive = 0.5 + 0.1 * np.cos(2 * phase)
    transfer = 5e-3 * np.cos(phase)
    return admittance, drive, transfer


def test_node_without_lo_motion_is_quasi_static():
    admittance, drive, transfer = node_samples()
    assert model.commutated_node_factor(admittance, drive, transfer, lo_hz=1.0) == pytest.approx(1.0, abs=1e-6)


def test_node_without_capacitance_is_quasi_static():
    admittance, drive, transfer = node_samples()
    assert model.commutated_node_factor(admittance.real, drive, transfer) == pytest.approx(1.0, abs=1e-9)


def test_node_sideband_sees_its_own_frequency():
    # fixed node and transfer, drive current moving at the LO: the lower sideband lands at RF - LO
    samples = 32
    phase = 2 * np.pi * np.arange(samples) / samples
    conductance, capacitance = 10e-3, 300e-15
    omega, lo_omega = 2 * np.pi * model.RF_HZ, 2 * np.pi * model.LO_HZ
    admittance = np.full(samples, conductance + 1j * omega * capacitance)
    current = 1 + np.cos(phase)
    factor = model.commutated_node_factor(admittance, current / admittance, np.full(samples, 2e-3))
    expected = abs(conductance + 1j * omega * capacitance) / abs(conductance + 1j * (omega - lo_omega) * capacitance)
    assert factor == pytest.approx(expected, rel=1e-9)
