# I/Q mixer model

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from bqm import fft
from bqm.core import core_groups, device_path, fet_path, noise_role, read_core, switch_pairs
from bqm.kit import kit_files, kit_sigma
from bqm.ngspice import (CHANNELS, HELD_NETS, IF_OUTPUTS, NODE_OUTPUTS, RF_OUTPUTS, ModelError, alter_each,
                         hold_nets, noise_contributions, noise_steps, progress, read_complex, read_printed,
                         read_sweep, read_table, run_ngspice, set_gates, small_signal, state_sweep, sweep_command,
                         take, write_deck)

RF_HZ = fft.RF_HZ
LO_HZ = fft.LO_HZ
IF_HZ = fft.IF_HZ
SOURCE_OHM = 100.0
BOLTZMANN = 1.380649e-23

# LO states sampled over one period, averaged over the middle of the gain window
LO_STATES = 32
LO_WINDOW_S = (100e-9, 120e-9)

# IF test current of the LO run, read over the gain window
LO_RUN_S = 160e-9
LOAD_WINDOW_S = (60e-9, 160e-9)
TEST_CURRENT_A = 20e-6
TEST_PHASE_DEG = {"i": 0.0, "q": 90.0}

# noise runs at every other LO state
NOISE_STEP = 2

# polynomial fitted to the IIP3 sweep
TAYLOR_DEGREE = 7

# mismatch sensitivities by small steps
VTH_STEP_V = 1e-3
RESISTANCE_STEP = 1e-3


# conversion gain

def switching_fundamental(transfer):
    """Coefficient of the LO fundamental that moves RF to the lower IF, from N equally spaced samples over one LO period."""
    if np.ndim(transfer) != 1 or np.size(transfer) < 4:
        raise ModelError("the LO period needs at least four samples")
    return fourier(transfer, -1)


def fourier(samples, order):
    """Fourier coefficient of the given order from N equally spaced samples over one period."""
    samples = np.asarray(samples, dtype=complex)
    return np.mean(samples * np.exp(-2j * np.pi * order * np.arange(samples.size) / samples.size))


def commutated_node_factor(admittance, drive, transfer, rf_hz=RF_HZ, lo_hz=LO_HZ):
    """Fundamental of a quad source node solved as a periodically time-varying node, over its quasi-static value.

    At each LO state the node has admittance G + jwC, is driven to the voltage `drive` by the
    transconductor, and passes `transfer` amps per volt to the load short. Its charge does not follow
    the switching, so the node obeys d(C v)/dt + G v = i with i = admittance * drive, solved over
    the sidebands of the RF.
    """
    admittance = np.asarray(admittance, dtype=complex)
    drive = np.asarray(drive, dtype=complex)
    transfer = np.asarray(transfer, dtype=complex)
    omega, lo_omega = 2 * np.pi * rf_hz, 2 * np.pi * lo_hz
    conductance = admittance.real
    capacitance = admittance.imag / omega
    current = admittance * drive
    harmonics = range(-(admittance.size // 4), admittance.size // 4 + 1)

    # harmonic balance over the sidebands
    size = len(harmonics)
    matrix = np.zeros((size, size), dtype=complex)
    for row, n in enumerate(harmonics):
        for column, m in enumerate(harmonics):
            matrix[row, column] = fourier(conductance, n - m) + 1j * (omega + n * lo_omega) * fourier(capacitance, n - m)
    voltage = np.linalg.solve(matrix, [fourier(current, n) for n in harmonics])

    # lower IF: every sideband n reaches it through the transfer's harmonic -1 - n
    dynamic = sum(fourier(transfer, -1 - n) * voltage[row] for row, n in enumerate(harmonics))
    static = switching_fundamental(transfer * drive)
    if static == 0:
        raise ModelError("the quad source node passes no signal")
    return abs(dynamic) / abs(static)


def conversion_gain_db(fundamental, transimpedance, port):
    """IF voltage over RF port voltage: RF-to-load current, times the load's transimpedance, over the port's share of the EMF."""
    if port == 0:
        raise ModelError("the RF port voltage is zero")
    gain = abs(fundamental) * abs(transimpedance) / abs(port)
    if gain == 0:
        raise ModelError("the conversion gain is zero")
    return 20.0 * math.log10(gain)


# linearity

def taylor_coefficients(x, y, degree=TAYLOR_DEGREE):
    """Coefficients a0, a1, ... of y about x = 0 from a least-squares polynomial."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.shape != y.shape or x.size <= degree + 1:
        raise ModelError(f"a degree-{degree} fit needs more than {degree + 1} points, got {x.size}")
    if not (x.min() < 0 < x.max()):
        raise ModelError("the sweep does not straddle zero")
    scale = np.max(np.abs(x))
    coefficients = np.polynomial.polynomial.polyfit(x / scale, y, degree)
    return coefficients / scale ** np.arange(degree + 1)


def commutated_cubic_ratio(linear, cubic):
    """a3/a1 of the RF stage after the quad, from its Taylor coefficients at N LO states over one period."""
    fundamental = switching_fundamental(linear)
    if fundamental == 0:
        raise ModelError("the RF stage has no linear conversion")
    return switching_fundamental(cubic) / fundamental


def cascade_cubic_ratio(front_ratio, front_gain, back, conversion):
    """a3/a1 of the RF stage followed by the IF stage, whose input is the RF stage's output scaled by the switching."""
    if back[1] == 0:
        raise ModelError("the IF stage has no linear gain")
    return front_ratio + back[3] / back[1] * (conversion * front_gain) ** 2


def iip3_amplitude(cubic_ratio):
    """Input amplitude at which the extrapolated third-order product equals the fundamental."""
    if cubic_ratio == 0:
        raise ModelError("the cubic term is zero, IIP3 is unbounded")
    return math.sqrt(4.0 / (3.0 * abs(cubic_ratio)))


def available_power_dbm(emf_peak, source_ohm=SOURCE_OHM):
    """Available power of a sine EMF of the given peak behind its source resistance."""
    return 10.0 * math.log10(emf_peak ** 2 / (8.0 * source_ohm) / 1e-3)


# noise

def folding_share(fundamental, transfer):
    """Share of the mean squared transfer over the LO period that the two fundamental sidebands carry."""
    mean_square = np.mean(np.abs(np.asarray(transfer, dtype=complex)) ** 2)
    if mean_square == 0:
        raise ModelError("the RF transfer is zero at every LO state")
    return 2.0 * abs(fundamental) ** 2 / mean_square


def dsb_noise_figure_db(source, input_network, transconductor, if_side, share, transimpedance):
    """DSB noise figure from mean noise densities over the LO states.

    source, input_network and transconductor are current densities at the load
    short at RF (A^2/Hz), if_side is a voltage density at the IF output (V^2/Hz).
    The source and input network fold through the two fundamental sidebands only,
    the transconductor's white noise through every harmonic at its RF transfer.
    """
    if source <= 0:
        raise ModelError("the source noise at the output is zero")
    z2 = abs(transimpedance) ** 2
    folded_source = share * source * z2
    total = folded_source + share * input_network * z2 + transconductor * z2 + if_side
    return 10.0 * math.log10(total / folded_source)


# matching

def root_sum_square(terms):
    return math.sqrt(sum(term * term for term in terms))


def switch_offset(dc_current, lo_slope, transimpedance, pair_sigma):
    """Output offset sigma of one switch pair whose threshold mismatch moves both LO crossings."""
    if lo_slope <= 0:
        raise ModelError("the LO differential has no crossing slope")
    return abs(transimpedance) * 2.0 * dc_current * pair_sigma / (lo_slope * (1.0 / LO_HZ))


def image_rejection_db(gain_error_db, phase_error_deg):
    """Image rejection that a gain and phase error between I and Q leave."""
    ratio = 10.0 ** (gain_error_db / 20.0)
    phase = math.radians(phase_error_deg)
    wanted = 1.0 + 2.0 * ratio * math.cos(phase) + ratio * ratio
    image = 1.0 - 2.0 * ratio * math.cos(phase) + ratio * ratio
    if image <= 0:
        raise ModelError("I and Q are matched exactly, the image rejection is unbounded")
    return 10.0 * math.log10(wanted / image)


def worst_error(model, transistors):
    """Largest magnitude of model less transistors over the channels, with its channel."""
    errors = {channel: model[channel] - transistors[channel] for channel in model}
    channel = max(errors, key=lambda name: abs(errors[name]))
    return abs(errors[channel]), channel


# LO drive

def lo_states(folder):
    """Gate voltages at LO_STATES instants of one period, averaged over the LO window, with running bias."""
    table = read_table(Path(folder) / "lo.dat", ["loi_p", "loi_n", "loq_p", "loq_n", "bufi_p", "bufi_n", "bufq_p", "bufq_n"]
                       + list(HELD_NETS) + ["gm_ip", "gm_in", "gm_qp", "gm_qn", "if_i", "if_q"])
    time = table["time"]
    start, stop = LO_WINDOW_S
    periods = round((stop - start) * LO_HZ)
    try:
        fft.check_window(time, start, stop, [LO_HZ])
    except fft.ExtractionError as exc:
        raise ModelError(str(exc)) from None

    # average each phase over the window
    phases = np.arange(LO_STATES) / (LO_STATES * LO_HZ)
    instants = start + phases[None, :] + np.arange(periods)[:, None] / LO_HZ
    states = {}
    for name in ("i_p", "i_n", "q_p", "q_n"):
        for key, source in ((name, "lo" + name), ("buf" + name, "buf" + name)):
            states[key] = np.interp(instants, time, table[source]).mean(axis=0)
    for net in HELD_NETS:
        states[net] = np.interp(instants, time, table[net]).mean(axis=0)

    # running transconductor currents
    currents = {}
    for channel in CHANNELS:
        both = [abs(fft.window_mean(time, table[f"gm_{channel}{side}"], start, stop, [LO_HZ])) for side in "pn"]
        currents[channel] = float(np.mean(both))

    # load transimpedance with the quads commutating
    transimpedance = {}
    for channel in CHANNELS:
        try:
            response = fft.phasor(time, table[f"if_{channel}"], IF_HZ, *LOAD_WINDOW_S)
        except fft.ExtractionError as exc:
            raise ModelError(str(exc)) from None
        test = -1j * TEST_CURRENT_A * np.exp(1j * np.radians(TEST_PHASE_DEG[channel]))
        transimpedance[channel] = response / test

    # slope of each LO differential at its crossings
    slopes = {}
    fine = np.linspace(0, 1 / LO_HZ, 2001)
    for channel in CHANNELS:
        lo = np.interp(start + fine[None, :] + np.arange(periods)[:, None] / LO_HZ, time,
                       table[f"lo{channel}_p"] - table[f"lo{channel}_n"]).mean(axis=0)
        derivative = np.gradient(lo, fine)
        crossings = np.flatnonzero(np.diff(np.sign(np.append(lo, lo[0]))) != 0) % lo.size
        if crossings.size != 2:
            raise ModelError(f"the {channel.upper()} LO crosses zero {crossings.size} times a period, not twice")
        slopes[channel] = float(np.mean(np.abs(derivative[crossings])))
    running = {"currents": currents, "slopes": slopes, "transimpedance": transimpedance}
    return [{name: float(states[name][index]) for name in states} for index in range(LO_STATES)], running


# model bench

def build_steps(states, groups, devices):
    steps = []

    # quasi-static LO states
    for index, state in enumerate(states):
        steps += set_gates(state) + hold_nets(state) + small_signal(f"s{index}", node=True)
        if index % NOISE_STEP == 0:
            steps += noise_steps(f"s{index}")
        steps += state_sweep(index)

    # steered states: each channel at its own LO peak
    peak = {channel: max(range(len(states)), key=lambda k: states[k][f"{channel}_p"] - states[k][f"{channel}_n"])
            for channel in CHANNELS}
    steered = {name: states[peak[name[-3]]][name] for name in states[0] if name not in HELD_NETS}
    steps += set_gates(steered) + hold_nets(None) + small_signal("base", dc_transimpedance=True)

    # IIP3 sweep through transconductor, steered quad, load and follower
    steps += ["alter cshort_i = 1e-18", "alter cshort_q = 1e-18", sweep_command()]
    for channel, source in (("i", "si"), ("q", "sq")):
        steps += [f"let x_{channel} = v(g_p) - v(g_n) - v({source}_p) + v({source}_n)",
                  f"let u_{channel} = v(xcore.l{channel}_p) - v(xcore.l{channel}_n)",
                  f"let y_{channel} = v(if_{channel}_p) - v(if_{channel}_n)"]
    steps += ["set wr_singlescale", "set wr_vecnames", "option numdgt=10",
              "wrdata sweep.dat x_i u_i y_i x_q u_q y_q", "destroy all"]

    # mismatch sensitivities at the steered state
    for (role, channel, side), names in sorted(groups.items()):
        if role == "switch":
            continue
        key = f"{role}_{channel}_{side}"
        if role == "load":
            for part in ("rbody", "rhead"):
                paths = [f"@r.xcore.{name}.{part}" for name in names]
                steps += alter_each(paths, "resistance", f"* {1 + RESISTANCE_STEP:.9g}") + small_signal(f"d_{key}_{part}")
                steps += alter_each(paths, "resistance", f"/ {1 + RESISTANCE_STEP:.9g}")
        else:
            paths = [fet_path(name, devices[name]["model"]) for name in names]
            steps += alter_each(paths, "delvto", f"+ {VTH_STEP_V:.6g}") + small_signal(f"d_{key}")
            steps += alter_each(paths, "delvto", f"- {VTH_STEP_V:.6g}")
    return "\n".join(steps)


def read_small_signal(values, prefix):
    where = f"small-signal run {prefix}"
    result = {"dc_" + channel: take(values, [f"{prefix}_dc_{channel}"], where)[0] for channel in CHANNELS}
    for name in RF_OUTPUTS:
        result[name] = read_complex(values, prefix + "_rf", name, where)
    for name in IF_OUTPUTS:
        result[name] = read_complex(values, prefix + "_if", name, where)
    if f"{prefix}_node_zn_i_re" in values:
        for name in NODE_OUTPUTS:
            result[name] = read_complex(values, prefix + "_node", name, where)
    if f"{prefix}_dc_z_i_re" in values:
        for name in IF_OUTPUTS:
            result["dc_" + name] = read_complex(values, prefix + "_dc", name, where)
    return result


def noise_by_role(blocks, prefix, devices):
    sums = {}
    for run in ("rf", "if"):
        for channel in CHANNELS:
            name = f"{prefix}_{run}_{channel}"
            if name not in blocks:
                raise ModelError(f"noise run {name} printed nothing")
            roles = {}
            for path, density in noise_contributions(blocks[name]).items():
                role = noise_role(device_path(path), devices)
                roles[role] = roles.get(role, 0.0) + density
            sums[(run, channel)] = roles
    return sums


def gain_model(small, running, channel):
    """Conversion gain from the quasi-static RF transfer and the load's running transimpedance."""
    transfer = np.array([point[f"h_{channel}"] for point in small])
    port = np.mean([point["port"] for point in small])
    admittance = np.array([1 / point[f"zn_{channel}"] for point in small])
    node = commutated_node_factor(admittance, [point[f"node_{channel}"] for point in small],
                                  np.array([point[f"tn_{channel}"] for point in small]) * admittance)
    fundamental = switching_fundamental(transfer) * node
    transimpedance = running["transimpedance"][channel]
    return {
        "transfer": transfer,
        "node_factor": node,
        "fundamental": fundamental,
        "port": port,
        "transimpedance": transimpedance,
        "static_transimpedance": np.mean([point[f"z_{channel}"] for point in small]),
        "gain_db": conversion_gain_db(fundamental, transimpedance, port),
        "vgs": np.mean([point[f"vgs_{channel}"] for point in small]),
    }


def iip3_model(sweep, state_sweeps, gain, channel):
    """IIP3 from the RF stage's Taylor coefficients over the LO states and the IF stage's at the steered state."""
    linear, cubic = [], []
    for table in state_sweeps:
        coefficients = taylor_coefficients(table[f"x_{channel}"], table[f"i_{channel}"])
        linear.append(coefficients[1])
        cubic.append(coefficients[3])
    front_ratio = commutated_cubic_ratio(linear, cubic)

    # IF stage: follower and sink driven from the load, with the quad steered
    x, u, y = sweep[f"x_{channel}"], sweep[f"u_{channel}"], sweep[f"y_{channel}"]
    load = taylor_coefficients(x, u)
    back = taylor_coefficients(u - np.interp(0.0, x, u), y)
    conversion = abs(switching_fundamental(linear)) / np.max(np.abs(linear))
    ratio = cascade_cubic_ratio(front_ratio, load[1], back, conversion)
    return {
        "conversion": conversion,
        "iip3_dbm": available_power_dbm(iip3_amplitude(ratio) / abs(gain["vgs"])),
        "rf_stage_iip3_dbm": available_power_dbm(iip3_amplitude(front_ratio) / abs(gain["vgs"])),
    }


def noise_model(noise, gain, channel, temperature_c):
    """DSB noise figure of one channel from the noise runs at every NOISE_STEP-th LO state."""
    states = len(noise)
    mean = {}
    for role in ("source", "input_network", "transconductor"):
        mean[role] = sum(point[("rf", channel)].get(role, 0.0) for point in noise) / states
    mean["if_side"] = sum(point[("if", channel)].get("if_side", 0.0) for point in noise) / states

    # fold through the fundamental of the signal path, the node's commutation included
    transfer = gain["transfer"][::NOISE_STEP]
    share = folding_share(gain["fundamental"], transfer)
    figure = dsb_noise_figure_db(mean["source"], mean["input_network"], mean["transconductor"], mean["if_side"],
                                 share, gain["transimpedance"])

    # check the source noise against 4kTR through the same transfer
    expected = 4 * BOLTZMANN * (temperature_c + 273.15) * SOURCE_OHM * np.mean(np.abs(transfer) ** 2)
    if not math.isclose(mean["source"], expected, rel_tol=0.02):
        raise ModelError(f"source noise {mean['source']:.4g} A^2/Hz against 4kTR |H|^2 = {expected:.4g}")
    return figure, mean


def matching_model(values, base, groups, devices, files, factor, running):
    """Offset and imbalance sigmas from each device's sensitivity and the kit's mismatch."""
    # Terms that act through the load nodes see the running load, which the commutated quad
    # source capacitance lowers, so their static sensitivities are scaled by the running share.
    share = {channel: abs(running["transimpedance"][channel]) / abs(base[f"z_{channel}"]) for channel in CHANNELS}
    offset = {channel: [] for channel in CHANNELS}
    imbalance = []
    for (role, channel, side), names in sorted(groups.items()):
        if role == "switch":
            continue
        key = f"{role}_{channel}_{side}"
        device = devices[names[0]]
        width = float(device["parameters"].get("w", 0))
        length = float(device["parameters"].get("l", 0))
        alike = all(devices[name]["parameters"].get(key) == device["parameters"].get(key)
                    for name in names for key in ("w", "l"))
        if not width or not length or not alike:
            raise ModelError(f"the fingers of {key} are not alike")
        sigma = kit_sigma(files, factor, device["model"], width, length)
        parts = [("rbody", RESISTANCE_STEP), ("rhead", RESISTANCE_STEP)] if role == "load" else [("vth", VTH_STEP_V)]
        for part, step in parts:
            prefix = f"d_{key}_{part}" if role == "load" else f"d_{key}"
            moved = read_small_signal(values, prefix)

            # one finger's draw moves the output by the group's step over the finger count
            spread = sigma[part] / math.sqrt(len(names))
            # The transconductors' DC mismatch is commutated to the LO frequency and leaves no offset.
            scale = share[channel] if role in ("load", "bleed") else 1.0
            if role != "transconductor":
                offset[channel].append((moved[f"dc_{channel}"] - base[f"dc_{channel}"]) / step * spread * scale)
            if role in ("transconductor", "load", "follower"):
                change = (abs(moved[f"h_{channel}"]) * abs(moved[f"z_{channel}"])
                          / (abs(base[f"h_{channel}"]) * abs(base[f"z_{channel}"])))
                imbalance.append(20 * math.log10(change) / step * spread)

    # switch pairs, whose threshold mismatch moves the LO crossings
    for channel in CHANNELS:
        switches = [name for (role, ch, _), names in groups.items() if role == "switch" and ch == channel for name in names]
        for common, gates in switch_pairs(devices, switches).items():
            if len(gates) != 2:
                raise ModelError(f"the switches on {common} do not form a pair")
            pair = []
            for names in gates.values():
                device = devices[names[0]]
                sigma = kit_sigma(files, factor, device["model"], float(device["parameters"]["w"]),
                                  float(device["parameters"]["l"]))
                pair.append(sigma["vth"] / math.sqrt(len(names)))
            offset[channel].append(switch_offset(running["currents"][channel], running["slopes"][channel],
                                                 abs(base[f"dc_z_{channel}"]) * share[channel], root_sum_square(pair)))

    return ({channel: 3 * root_sum_square(terms) * 1e3 for channel, terms in offset.items()},
            3 * root_sum_square(imbalance))


def transistor_gains(folder):
    waves = read_table(Path(folder) / "transient.dat", ["rf", "if_i", "if_q"])
    try:
        cg_i, cg_q, phase = fft.iq_gains(waves, 60e-9)
    except fft.ExtractionError as exc:
        raise ModelError(str(exc)) from None
    return {"i": cg_i, "q": cg_q}, phase


def run(folder):
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise ModelError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner's header and cells")
    temperature = float(os.environ.get("SIGNOFF_TEMP", "nan"))
    if not math.isfinite(temperature):
        raise ModelError("SIGNOFF_TEMP is not set")

    devices = read_core(netlist)
    groups = core_groups(devices)
    files, factor = kit_files(header)

    # transistors: the conversion transient
    run_ngspice(write_deck("transient.sp", folder), folder)

    # LO drive at the quad gates
    run_ngspice(write_deck("lo.sp", folder, stop=f"{LO_RUN_S * 1e9:.6g}n"), folder)
    states, running = lo_states(folder)

    # core at the LO states, IIP3 sweep and sensitivities
    run_ngspice(write_deck("states.sp", folder, steps=build_steps(states, groups, devices)), folder)
    return evaluate_runs(folder, devices, groups, files, factor, temperature, states, running)


def evaluate_runs(folder, devices, groups, files, factor, temperature, states, running):
    """Model figures from the runs that run() left in the folder."""
    transistors, _ = transistor_gains(folder)
    try:
        text = (Path(folder) / "states.log").read_text()
    except OSError as exc:
        raise ModelError(f"cannot read the states log: {exc.strerror}") from None
    blocks = read_printed(text)
    values = blocks[""]
    small = [read_small_signal(values, f"s{index}") for index in range(len(states))]
    noise = [noise_by_role(blocks, f"s{index}", devices) for index in range(0, len(states), NOISE_STEP)]
    base = read_small_signal(values, "base")
    sweep = read_sweep(Path(folder) / "sweep.dat", ["x_i", "u_i", "y_i", "x_q", "u_q", "y_q"])
    state_sweeps = [read_sweep(Path(folder) / f"state{index}.dat", ["x_i", "i_i", "x_q", "i_q"])
                    for index in range(len(states))]

    # figures by channel
    figures = {}
    gains, iip3, noise_figures = {}, {}, {}
    progress("reading the states, the sweeps and the noise runs")
    for channel in CHANNELS:
        gain = gain_model(small, running, channel)
        gains[channel] = gain["gain_db"]
        linearity = iip3_model(sweep, state_sweeps, gain, channel)
        iip3[channel] = linearity["iip3_dbm"]
        noise_figures[channel], _ = noise_model(noise, gain, channel, temperature)
        figures[f"cg_{channel}_db"] = gain["gain_db"]
        figures[f"cg_{channel}_transistor_db"] = transistors[channel]
        figures[f"switching_{channel}"] = linearity["conversion"]
        figures[f"node_factor_{channel}_db"] = 20 * math.log10(gain["node_factor"])
        figures[f"load_running_{channel}_ohm"] = abs(gain["transimpedance"])
        figures[f"load_static_{channel}_ohm"] = abs(gain["static_transimpedance"])
        figures[f"rf_stage_iip3_{channel}_dbm"] = linearity["rf_stage_iip3_dbm"]
        figures[f"iip3_{channel}_dbm"] = iip3[channel]
        figures[f"nf_dsb_{channel}_db"] = noise_figures[channel]
    offsets, imbalance = matching_model(values, base, groups, devices, files, factor, running)

    figures["cg_error_db"], _ = worst_error(gains, transistors)
    figures["iip3_dbm"] = min(iip3.values())
    figures["nf_dsb_db"] = max(noise_figures.values())
    figures["offset_i_3sigma_mv"] = offsets["i"]
    figures["offset_q_3sigma_mv"] = offsets["q"]
    figures["imbalance_3sigma_db"] = imbalance
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bqm.model",
                                     description="Model figures of the mixer at one corner, from block simulations.")
    parser.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    try:
        folder = args.dir or os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise ModelError("no run folder, set SIGNOFF_DIR or pass --dir")
        figures = run(folder)
        fft.check_finite(figures)
    except (ModelError, fft.ExtractionError) as exc:
        print(f"bqm.model: {exc}", file=sys.stderr)
        return 1

    progress("the noise figure is an estimate from .noise with the switches held static")
    fft.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
