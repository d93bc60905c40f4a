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


def test_sine_switch_gives_one_half():
    transfer = np.cos(2 * np.pi * np.arange(64) / 64 + 0.3)
    assert abs(model.switching_fundamental(transfer)) == pytest.approx(0.5, rel=1e-9)


def test_port_voltage_divides_the_gain():
    assert model.conversion_gain_db(1.0, 100.0, 100.0, 0.5) == pytest.approx(20 * math.log10(2), abs=1e-9)
    with pytest.raises(model.ModelError):
        model.conversion_gain_db(1.0, 100.0, 100.0, 0.0)


def network(transconductance, output, quad, load):
    """Drain runs of an ideal two-channel transconductor into a memoryless quad of conductance `quad`.

    The static runs see only the transconductor's output admittance; the quad converts the
    current it takes with 2/pi into `load` ohms, so its running node is 1 / (output + quad).
    """
    node = 1 / (output + quad)
    quads = {channel: {"node": node, "conversion": 2 / np.pi * load * quad * node} for channel in "iq"}
    drains = {"port": {"vd_i": transconductance / output, "vd_q": transconductance / output,
                       "x_i": 1.0, "x_q": 1.0, "port": 0.5}}
    for kind in ("test", "held", "distortion"):
        drains[kind] = {k: {f"vd_{j}": (1 / output if j == k else 0.0) for j in "iq"} for k in "iq"}
        for k in "iq":
            drains[kind][k].update({"x_i": 0.0, "x_q": 0.0, "port": 0.0})
    return drains, quads


def test_static_node_gives_the_quasi_static_gain():
    # no capacitance on the quad node: the cascade falls back to fundamental x transimpedance / port
    transconductance, output, quad, load = 40e-3, 1e-3 + 2e-3j, 20e-3, 400.0
    drains, quads = network(transconductance, output, quad, load)
    stage = model.drain_average([drains])
    assert model.external_admittance([quads[k]["node"] for k in "iq"], stage["held"]) == pytest.approx([quad, quad])

    for quad_figures in quads.values():
        quad_figures["intercept_a"] = 6e-3
    x = np.linspace(-0.05, 0.05, 41)
    sweep = {"x_i": x, "y_i": transconductance * x - 0.5 * x ** 3, "x_q": x, "y_q": transconductance * x - 0.5 * x ** 3}
    cascade = model.cascade_model([drains], quads, sweep)
    fundamental = 2 / np.pi * transconductance * quad / abs(quad + output)
    for channel in "iq":
        assert cascade[channel]["gain_db"] == pytest.approx(20 * math.log10(fundamental * load / 0.5), abs=1e-9)


def coupled_run(admittance, drive, port_feedback):
    """Drain runs of two coupled drains driven by a current `drive` per volt of EMF."""
    impedance = np.linalg.inv(admittance)
    open_drains = impedance @ drive
    run = {"port": {"vd_i": open_drains[0], "vd_q": open_drains[1], "x_i": 0.9, "x_q": 0.9,
                    "port": 0.5 + port_feedback @ open_drains}}
    for kind in ("test", "held", "distortion"):
        run[kind] = {k: {"vd_i": impedance[0, column], "vd_q": impedance[1, column], "x_i": 0.0, "x_q": 0.0,
                         "port": port_feedback @ impedance[:, column]}
                     for column, k in enumerate("iq")}
    return run


def test_drive_matches_a_direct_solution():
    # two coupled drains: admittance matrix plus an added admittance on each
    admittance = np.array([[2e-3 + 5e-3j, -0.4e-3 - 0.5e-3j], [-0.4e-3 - 0.5e-3j, 3e-3 + 4e-3j]])
    drive = np.array([1e-3, 0.5e-3 - 0.2e-3j])
    added = np.array([10e-3 - 1e-3j, 15e-3 + 2e-3j])
    feedback = np.array([0.2 + 0.1j, -0.05j])
    expected = np.linalg.solve(admittance + np.diag(added), drive)
    result = model.drive_into(model.drain_average([coupled_run(admittance, drive, feedback)]), added)
    assert result["drain"] == pytest.approx(expected, rel=1e-12)
    assert result["port"] == pytest.approx(0.5 + feedback @ expected, rel=1e-12)
    assert result["vgs"] == pytest.approx([0.9, 0.9], rel=1e-12)


def test_drain_states_pass_their_mean():
    # a transconductance that moves over the LO period passes its mean at RF
    admittance = np.diag([2e-3 + 5e-3j, 2e-3 + 5e-3j])
    runs = [coupled_run(admittance, np.array([g, g]), np.zeros(2)) for g in (30e-3, 40e-3, 50e-3)]
    result = model.drive_into(model.drain_average(runs), [10e-3, 10e-3])
    assert result["drain"] == pytest.approx(40e-3 / (12e-3 + 5e-3j) * np.ones(2), rel=1e-12)
    with pytest.raises(model.ModelError):
        model.drain_average([])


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


def cascade_two_tone(c1, c2, amplitude):
    """Numerical two-tone IIP3 of two unit-gain cubic stages in cascade."""
    samples = 4096
    time = np.arange(samples) / samples
    x = amplitude * (np.cos(2 * np.pi * 100 * time) + np.cos(2 * np.pi * 110 * time))
    first = x + c1 * x ** 3
    spectrum = np.fft.rfft(first + c2 * first ** 3) * 2 / samples
    return amplitude * math.sqrt(abs(spectrum[100]) / abs(spectrum[90]))


@pytest.mark.parametrize("c1, c2", [(-4.0, -12.0), (-12.0, -4.0), (-4.0, 12.0), (12.0, -4.0)])
def test_cascade_of_two_known_intercepts(c1, c2):
    first, second = model.iip3_amplitude(c1), model.iip3_amplitude(c2)
    in_phase = (c1 < 0) == (c2 < 0)
    expected = math.sqrt(4 / 3 / abs(c1 + c2))
    assert model.cascade_intercept(first, second, in_phase) == pytest.approx(expected, rel=1e-9)
    assert model.cascade_intercept(first, second, in_phase) == pytest.approx(cascade_two_tone(c1, c2, 1e-3), rel=2e-3)


def test_cascade_in_phase_and_in_antiphase():
    assert model.cascade_intercept(1.0, 1.0) == pytest.approx(1 / math.sqrt(2))
    assert model.cascade_intercept(2.0, 1.0, in_phase=True) == pytest.approx(1 / math.sqrt(1.25))
    assert model.cascade_intercept(2.0, 1.0, in_phase=False) == pytest.approx(1 / math.sqrt(0.75))
    assert model.cascade_intercept(1.0, 2.0, in_phase=False) == pytest.approx(1 / math.sqrt(0.75))
    with pytest.raises(model.ModelError):
        model.cascade_intercept(1.0, 1.0, in_phase=False)
    with pytest.raises(model.ModelError):
        model.iip3_amplitude(0.0)


def test_transconductor_without_feedback_gives_textbook_iip3():
    a1, a3, impedance, drive = 40e-3, -0.5, 150 - 60j, 0.8 - 0.3j
    emf = model.transconductor_intercept(a1 * drive * impedance, drive, impedance, a3)
    assert emf * abs(drive) == pytest.approx(math.sqrt(4 / 3 * a1 / abs(a3)), rel=1e-12)


def test_transconductor_feedback_raises_the_intercept():
    # a loop gain of 3 takes a quarter of the distortion current to the drain, and the input refers through it
    a1, a3, impedance = 40e-3, -0.5, 150.0
    emf = model.transconductor_intercept(a1 * impedance, 1.0, impedance / 4, a3)
    assert emf == pytest.approx(2 * math.sqrt(4 / 3 * a1 / abs(a3)), rel=1e-12)
    with pytest.raises(model.ModelError):
        model.transconductor_intercept(1.0, 0.0, impedance, a3)


def test_quad_intercept_refers_through_the_running_node():
    assert model.quad_intercept(6e-3, 2.0 + 0j, 150.0 - 50j) == pytest.approx(6e-3 * abs(150 - 50j) / 2.0)
    with pytest.raises(model.ModelError):
        model.quad_intercept(6e-3, 0.0, 150.0)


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
        ngspice.read_sweep(tmp_path / "drain_sweep.dat", ["x_i"])
    with pytest.raises(model.ModelError):
        model.quad_run(tmp_path)
    with pytest.raises(model.ModelError):
        model.transistor_gains(tmp_path)


def test_quad_run_with_a_missing_column_fails(tmp_path):
    time = np.arange(0, 150e-9, 10e-12)
    columns = ["vgm", "loi_p", "loi_n", "loq_p", "loq_n", "bufi_p", "bufi_n", "bufq_p", "bufq_n",
               "gm_ip", "gm_in", "gm_qp", "gm_qn", "if_i"] + list(ngspice.HELD_NETS)
    rows = np.column_stack([time] + [np.zeros_like(time)] * len(columns))
    np.savetxt(tmp_path / "quad.dat", rows, header=" ".join(["time"] + columns), comments="")
    with pytest.raises(model.ModelError, match="missing column if_q"):
        model.quad_run(tmp_path)


def test_missing_drain_run_fails():
    values = {f"drain0_port_{name}_{part}": 1.0 for name in ngspice.DRAIN_OUTPUTS for part in ("re", "im")}
    with pytest.raises(model.ModelError, match="drain run 0: no value for drain0_test_i"):
        model.read_drains(values, 1)


def test_bench_without_run_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert model.main([]) == 1
    assert "no run folder" in capsys.readouterr().err


# quad run

def quad_waveform(conversion, node, cubic, tone=0.45e-3, stop=150e-9, step=10e-12):
    """IF and node voltages of a memoryless cubic quad driven by the quad run's two tones."""
    time = np.arange(0, stop + step / 2, step)
    current = [tone * np.sin(2 * np.pi * hz * time) for hz in model.QUAD_TONES_HZ]
    baseband = [tone * np.sin(2 * np.pi * hz * time) for hz in model.QUAD_IF_HZ]
    drive = sum(baseband)
    output = abs(conversion) * (drive + cubic * drive ** 3)
    phase = np.angle(node)
    voltage = sum(abs(node) * tone * np.sin(2 * np.pi * hz * time + phase) for hz in model.QUAD_TONES_HZ)
    return time, output, voltage, current


@pytest.mark.parametrize("cubic", [-15e3, 15e3])
def test_quad_run_reads_conversion_node_and_intercept(cubic):
    time, output, voltage, _ = quad_waveform(410.0, 170 - 55j, cubic)
    figures = model.quad_figures(time, output, voltage, 0.45e-3, model.QUAD_SETTLE_S)

    # the two-tone compression of a cubic is taken back out of the conversion
    assert figures["conversion"] == pytest.approx(410.0, rel=1e-4)
    assert figures["node"] == pytest.approx(170 - 55j, rel=1e-6)
    assert figures["intercept_a"] == pytest.approx(math.sqrt(4 / 3 / abs(cubic)), rel=1e-2)


def test_quad_run_tells_a_weaker_product():
    time, output, voltage, _ = quad_waveform(410.0, 170.0, -15e3)
    strong = model.quad_figures(time, output, voltage, 0.45e-3, model.QUAD_SETTLE_S)
    time, output, voltage, _ = quad_waveform(410.0, 170.0, -15e3 / 4)
    weak = model.quad_figures(time, output, voltage, 0.45e-3, model.QUAD_SETTLE_S)
    assert weak["intercept_a"] / strong["intercept_a"] == pytest.approx(2.0, rel=1e-2)


def test_quad_run_without_product_fails():
    time, output, voltage, _ = quad_waveform(410.0, 170.0, 0.0)
    with pytest.raises(model.ModelError, match="exactly zero"):
        model.quad_figures(time, np.zeros_like(output), voltage, 0.45e-3, model.QUAD_SETTLE_S)


def test_truncated_quad_run_fails():
    time, output, voltage, _ = quad_waveform(410.0, 170.0, -15e3, stop=120e-9)
    with pytest.raises(model.ModelError, match="truncated"):
        model.quad_figures(time, output, voltage, 0.45e-3, model.QUAD_SETTLE_S)
