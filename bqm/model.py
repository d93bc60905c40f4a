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
from bqm.ngspice import (CHANNELS, DRAIN_OUTPUTS, HELD_NETS, IF_OUTPUTS, NOISE_SWEEP, RF_OUTPUTS, TEST_HZ, ModelError,
                         alter_each, crossing_steps, drain_steps, flicker_parts, hold_nets, noise_contributions,
                         noise_steps, progress, read_complex, read_noise_sweep, read_printed, read_sweep, read_table,
                         run_ngspice, set_gates, small_signal, take, transimpedance_sweep, write_deck)

RF_HZ = fft.RF_HZ
LO_HZ = fft.LO_HZ
IF_HZ = fft.IF_HZ
SOURCE_OHM = 100.0
BOLTZMANN = 1.380649e-23

# quad run: two tones into the quad sources, read over whole periods after the settling
QUAD_TONES_HZ = (1.82e9, 1.83e9)
QUAD_IF_HZ = (20e6, 30e6)
QUAD_IM3_HZ = (10e6, 40e6)
QUAD_TONE_A = 0.45e-3
QUAD_SETTLE_S = 36e-9
QUAD_WINDOW_S = 100e-9
TEST_CURRENT_A = 20e-6

# noise figure printed at these IF frequencies besides the IF itself
NOISE_POINTS = {"10khz": 10e3, "100khz": 100e3, "1mhz": 1e6}

# static LO states over one period, for the noise of one channel
# The drawn pair is symmetric: with both channels run, the noise figures at tt were 5.731 dB (I)
# and 5.728 dB (Q).
LO_STATES = 8
NOISE_CHANNEL = "i"

# polynomial fitted to the transconductor sweep
TAYLOR_DEGREE = 7

# mismatch sensitivities by small steps, of each role's device on one side of one channel
# The drawn pair is symmetric: at tt the sensitivities of all four devices of a role agreed
# within 1 %, so the other three take the sensed device's.
VTH_STEP_V = 1e-3
RESISTANCE_STEP = 1e-3
SENSED = ("i", "p")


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


def external_admittance(running, held):
    """Admittance to add on the held drains so that they see the quad's running node.

    running is the node's impedance in the quad run and held the static runs' admittance of the
    drains with the gates held at RF, as in the quad run.
    """
    return 1.0 / np.asarray(running, dtype=complex) - np.asarray(held, dtype=complex)


def drain_average(runs):
    """LO-period average of the transconductors and input network, seen from the drains in Norton form.

    Each run holds the drains at one state of the LO period and gives their voltages `vd`, the
    intrinsic gate drive `x` and the port voltage for a unit EMF ("port"), for a unit test current
    into each channel's drains with the gates free ("test") and held ("held"), and for a unit
    distortion current across each channel's devices ("distortion"). With the drain voltages v
    forced, the stage drives current - admittance v into the drains and reads port + port_drain v
    at the port and vgs + vgs_drain v at the gates. At RF these coefficients, which move at twice
    the LO, pass on their mean over the period.
    """
    if not runs:
        raise ModelError("no drain runs")
    order = list(CHANNELS)
    parts = []
    for run in runs:
        test = np.array([[run["test"][k][f"vd_{j}"] for k in order] for j in order])
        admittance = np.linalg.inv(test)
        drains = np.array([run["port"][f"vd_{j}"] for j in order])
        port_drain = np.array([run["test"][k]["port"] for k in order]) @ admittance
        vgs_drain = np.array([[run["test"][k][f"x_{j}"] for k in order] for j in order]) @ admittance
        held = np.linalg.inv(np.array([[run["held"][k][f"vd_{j}"] for k in order] for j in order]))
        distortion = np.array([[run["distortion"][k][f"vd_{j}"] for k in order] for j in order])
        parts.append({
            "admittance": admittance,
            "current": admittance @ drains,
            "held": np.diag(held),
            "distortion": admittance @ distortion,
            "port": run["port"]["port"] - port_drain @ drains,
            "port_drain": port_drain,
            "vgs": np.array([run["port"][f"x_{j}"] for j in order]) - vgs_drain @ drains,
            "vgs_drain": vgs_drain,
        })
    return {name: np.mean([part[name] for part in parts], axis=0) for name in parts[0]}


def drive_into(stage, external):
    """Drain, port and gate voltages per volt of EMF, and drain voltage per amp of distortion, with an
    admittance added on each drain."""
    total = stage["admittance"] + np.diag(np.asarray(external, dtype=complex))
    drains = np.linalg.solve(total, stage["current"])
    return {
        "drain": drains,
        "port": complex(stage["port"] + stage["port_drain"] @ drains),
        "vgs": stage["vgs"] + stage["vgs_drain"] @ drains,
        "distortion": np.diag(np.linalg.solve(total, stage["distortion"])),
    }


def conversion_gain_db(drain, conversion, node, port):
    """IF voltage over RF port voltage: the drain voltage converted as the quad converts its running node."""
    if port == 0 or node == 0:
        raise ModelError("the RF port or the quad node voltage is zero")
    gain = abs(drain * conversion / node / port)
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


def iip3_amplitude(cubic_ratio):
    """Input amplitude at which the extrapolated third-order product equals the fundamental."""
    if cubic_ratio == 0:
        raise ModelError("the cubic term is zero, IIP3 is unbounded")
    return math.sqrt(4.0 / (3.0 * abs(cubic_ratio)))


def transconductor_intercept(drain, vgs, distortion, cubic):
    """EMF amplitude at which the transconductors' third-order product meets the fundamental at the drains.

    drain and vgs are the drain and gate-source voltages per volt of EMF, distortion the drain voltage
    per amp of current across the devices, and cubic the devices' a3 in amps per cubic volt.
    """
    if vgs == 0 or distortion == 0:
        raise ModelError("the transconductor has no gate drive or its drains take no current")
    effective = abs(drain / vgs) / abs(distortion)
    return iip3_amplitude(cubic / effective) / abs(vgs)


def quad_intercept(current, drain, node):
    """EMF amplitude at which the quad sees its intercept current, injected into its running node."""
    if drain == 0:
        raise ModelError("the drains carry no RF")
    return current * abs(node) / abs(drain)


def cascade_intercept(first, second, in_phase=True):
    """Intercept of two stages in cascade, both referred to the same input: 1/A^2 = 1/A1^2 +- 1/A2^2."""
    inverse = 1.0 / first ** 2 + (1.0 if in_phase else -1.0) / second ** 2
    if inverse == 0:
        raise ModelError("the two stages' products cancel, the intercept is unbounded")
    return 1.0 / math.sqrt(abs(inverse))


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


# quad block

def quad_figures(time, output, node, tone, start, tones_hz=QUAD_TONES_HZ, if_hz=QUAD_IF_HZ, im3_hz=QUAD_IM3_HZ,
                 window_s=QUAD_WINDOW_S):
    """Conversion, running node impedance and intercept current of one channel's quad from its two-tone run.

    The run drives `tone` amps at each of tones_hz into the quad sources; output is the
    differential IF voltage and node the differential quad source voltage. The conversion is taken
    back to small signal through the two-tone compression of a cubic, 1 + 3 Re(rho), where rho is
    the lower product over the tones, negative for a compressive stage.
    """
    stop = start + window_s
    try:
        fft.check_window(time, start, stop, [LO_HZ, *tones_hz, *if_hz, *im3_hz])
        tones = [fft.phasor(time, output, hz, start, stop) for hz in if_hz]
        products = [fft.phasor(time, output, hz, start, stop) for hz in im3_hz]
        drive = fft.phasor(time, node, tones_hz[0], start, stop)
    except fft.ExtractionError as exc:
        raise ModelError(str(exc)) from None
    if 0 in tones or 0 in products:
        raise ModelError("a tone or a product of the quad run is exactly zero")

    # sin(0 A f) is Re(-jA exp(j 2 pi f t))
    current = -1j * tone
    rho = products[0] * tones[1] / tones[0] ** 2
    ratio = math.sqrt(abs(tones[0] * tones[1]) / abs(products[0] * products[1]))
    return {
        "conversion": tones[0] / current / (1.0 + 3.0 * rho.real),
        "node": drive / current,
        "intercept_a": tone * math.sqrt(ratio),
    }


def quad_run(folder):
    """Quad figures of both channels, the LO states and the running bias from the quad run."""
    gates = ["loi_p", "loi_n", "loq_p", "loq_n", "bufi_p", "bufi_n", "bufq_p", "bufq_n"]
    coil_currents = ["gm_ip", "gm_in", "gm_qp", "gm_qn"]
    table = read_table(Path(folder) / "quad.dat", ["vgm"] + gates + list(HELD_NETS) + coil_currents + ["if_i", "if_q"])
    time = table["time"]
    start, stop = QUAD_SETTLE_S, QUAD_SETTLE_S + QUAD_WINDOW_S
    quads = {channel: quad_figures(time, table[f"if_{channel}"], table[f"d{channel}_p"] - table[f"d{channel}_n"],
                                   QUAD_TONE_A, start)
             for channel in CHANNELS}

    # average each LO phase over the window, whose whole IF periods cancel the tones
    periods = round(QUAD_WINDOW_S * LO_HZ)
    states = lo_states(table, start, periods, np.arange(LO_STATES) / (LO_STATES * LO_HZ))

    # running transconductor currents and drain voltages
    currents, drains = {}, {}
    for channel in CHANNELS:
        both = [abs(fft.window_mean(time, table[f"gm_{channel}{side}"], start, stop, [LO_HZ])) for side in "pn"]
        currents[channel] = float(np.mean(both))
        for side in "pn":
            net = f"d{channel}_{side}"
            drains[net] = float(fft.window_mean(time, table[net], start, stop, [LO_HZ]))

    # load transimpedance with the quads commutating
    transimpedance = {}
    for channel in CHANNELS:
        try:
            response = fft.phasor(time, table[f"if_{channel}"], TEST_HZ, start, stop)
        except fft.ExtractionError as exc:
            raise ModelError(str(exc)) from None
        transimpedance[channel] = response / (-1j * TEST_CURRENT_A)

    # slope of each LO differential at its crossings
    slopes, crossing = {}, {}
    fine = np.linspace(0, 1 / LO_HZ, 2001)
    for channel in CHANNELS:
        lo = np.interp(start + fine[None, :] + np.arange(periods)[:, None] / LO_HZ, time,
                       table[f"lo{channel}_p"] - table[f"lo{channel}_n"]).mean(axis=0)
        derivative = np.gradient(lo, fine)
        crossings = np.flatnonzero(np.diff(np.sign(np.append(lo, lo[0]))) != 0) % lo.size
        if crossings.size != 2:
            raise ModelError(f"the {channel.upper()} LO crosses zero {crossings.size} times a period, not twice")
        slopes[channel] = float(np.mean(np.abs(derivative[crossings])))

        # every net at the rising crossing, between the samples that straddle it
        rising = int(crossings[np.argmax(derivative[crossings])])
        after = (rising + 1) % lo.size
        phase = fine[rising] + (fine[1] - fine[0]) * lo[rising] / (lo[rising] - lo[after])
        crossing[channel] = {name: float(values[0]) for name, values in
                             lo_states(table, start, periods, np.array([phase])).items()}
    gate_bias = float(fft.window_mean(time, table["vgm"], start, stop, [LO_HZ]))
    running = {"currents": currents, "drains": drains, "gate_bias": gate_bias, "slopes": slopes,
               "transimpedance": transimpedance, "quads": quads, "crossing": crossing}
    return [{name: float(states[name][index]) for name in states} for index in range(LO_STATES)], running


def lo_states(table, start, periods, phases):
    """Gate, buffer and held-net voltages at each phase of the LO period, averaged over the window's periods."""
    instants = start + phases[None, :] + np.arange(periods)[:, None] / LO_HZ
    time = table["time"]
    states = {}
    for name in ("i_p", "i_n", "q_p", "q_n"):
        for key, source in ((name, "lo" + name), ("buf" + name, "buf" + name)):
            states[key] = np.interp(instants, time, table[source]).mean(axis=0)
    for net in HELD_NETS:
        states[net] = np.interp(instants, time, table[net]).mean(axis=0)
    return states


# model bench

def build_steps(states, crossing, groups, devices, drains, gate_bias):
    steps = []

    # static LO states for the noise
    for index, state in enumerate(states):
        steps += set_gates(state) + hold_nets(state) + small_signal(f"s{index}", operating=False, if_side=False)
        steps += noise_steps(f"s{index}", NOISE_CHANNEL)

    # quad source capacitance at the LO crossing
    steps += crossing_steps(crossing, "cross", NOISE_CHANNEL)

    # steered states: each channel at its own LO peak
    peak = {channel: max(range(len(states)), key=lambda k: states[k][f"{channel}_p"] - states[k][f"{channel}_n"])
            for channel in CHANNELS}
    steered = {name: states[peak[name[-3]]][name] for name in states[0] if name not in HELD_NETS}
    steps += set_gates(steered) + hold_nets(None) + small_signal("base", dc_transimpedance=True)
    steps += transimpedance_sweep("base")

    # mismatch sensitivities at the steered state, on the p side of I for each role
    for (role, channel, side), names in sorted(groups.items()):
        if role == "switch" or (channel, side) != SENSED:
            continue
        key = f"{role}_{channel}_{side}"
        needs = sensitivity_needs(role)
        if role == "load":
            for part in ("rbody", "rhead"):
                paths = [f"@r.xcore.{name}.{part}" for name in names]
                steps += alter_each(paths, "resistance", f"* {1 + RESISTANCE_STEP:.9g}")
                steps += small_signal(f"d_{key}_{part}", **needs)
                steps += alter_each(paths, "resistance", f"/ {1 + RESISTANCE_STEP:.9g}")
        else:
            paths = [fet_path(name, devices[name]["model"]) for name in names]
            steps += alter_each(paths, "delvto", f"+ {VTH_STEP_V:.6g}") + small_signal(f"d_{key}", **needs)
            steps += alter_each(paths, "delvto", f"- {VTH_STEP_V:.6g}")

    # transconductor and input network into the drains held at their mean
    # Eight drain states over the LO period, averaged, moved the gain by 0.004 dB at tt.
    return "\n".join(steps + drain_steps(drains, gate_bias))


def sensitivity_needs(role):
    """Runs that a device's mismatch needs: the operating point for the offset, and for the imbalance the
    RF transfer of a transconductor or the IF transimpedance of a load or follower."""
    return {"operating": role != "transconductor", "rf": role == "transconductor",
            "if_side": role in ("load", "follower")}


def read_small_signal(values, prefix, operating=True, rf=True, if_side=True):
    where = f"small-signal run {prefix}"
    result = {}
    if operating:
        result = {"dc_" + channel: take(values, [f"{prefix}_dc_{channel}"], where)[0] for channel in CHANNELS}
    if rf:
        for name in RF_OUTPUTS:
            result[name] = read_complex(values, prefix + "_rf", name, where)
    if if_side:
        for name in IF_OUTPUTS:
            result[name] = read_complex(values, prefix + "_if", name, where)
    if f"{prefix}_dc_z_i_re" in values:
        for name in IF_OUTPUTS:
            result["dc_" + name] = read_complex(values, prefix + "_dc", name, where)
            result["test_" + name] = read_complex(values, prefix + "_test", name, where)
    return result


def read_drains(values, states):
    """The drain runs at each drain state: responses to the EMF, to test currents with the gates free and
    held, and to distortion currents."""
    runs = []
    for index in range(states):
        prefix = f"drain{index}"
        where = f"drain run {index}"

        def response(name):
            return {output: read_complex(values, f"{prefix}_{name}", output, where) for output in DRAIN_OUTPUTS}

        run = {"port": response("port")}
        for kind in ("test", "held", "distortion"):
            run[kind] = {channel: response(f"{kind}_{channel}") for channel in CHANNELS}
        runs.append(run)
    return runs


def role_densities(values, devices):
    """Output densities of one noise point by role, with the switches' flicker apart from the rest of
    their noise, which joins the IF side."""
    roles = {}
    flicker = flicker_parts(values)
    for path, density in noise_contributions(values).items():
        role = noise_role(device_path(path), devices)
        if role == "switch":
            if path not in flicker:
                raise ModelError(f"the noise run printed no flicker part for the switch {path}")
            roles["switch_flicker"] = roles.get("switch_flicker", 0.0) + flicker[path]
            role, density = "if_side", density - flicker[path]
        roles[role] = roles.get(role, 0.0) + density
    return roles


def require_roles(roles, names, where):
    """Fail where a noise run holds no device of a role that the model adds up."""
    missing = [name for name in names if name not in roles]
    if missing:
        raise ModelError(f"the noise run of {where} has no {', '.join(missing)} noise")


def noise_by_role(blocks, prefix, devices, channel=NOISE_CHANNEL):
    sums = {}
    for run in ("rf", "if"):
        name = f"{prefix}_{run}_{channel}"
        if name not in blocks:
            raise ModelError(f"noise run {name} printed nothing")
        sums[(run, channel)] = role_densities(blocks[name], devices)
    return sums


def if_side_sweep(folder, states, devices, channel=NOISE_CHANNEL):
    """Mean IF-side output density over the static states at each frequency of the noise sweep."""
    sweeps = []
    for index in range(states):
        sweep = []
        for hz, values in read_noise_sweep(Path(folder) / f"s{index}_sweep_{channel}.dat"):
            roles = role_densities(values, devices)
            require_roles(roles, ("if_side", "switch_flicker"), f"state {index} at {hz:.4g} Hz")
            sweep.append((hz, roles["if_side"]))
        sweeps.append(sweep)
    frequencies = [hz for hz, _ in sweeps[0]]
    if any([hz for hz, _ in sweep] != frequencies for sweep in sweeps):
        raise ModelError("the static states' noise sweeps do not share their frequencies")
    return np.array(frequencies), np.mean([[density for _, density in sweep] for sweep in sweeps], axis=0)


def cascade_model(drain_runs, quads, sweep):
    """Gain and IIP3 of both channels: the transconductor's drive into the quad's running node, then the quad."""
    stage = drain_average(drain_runs)

    # add each quad's running admittance to its held drain
    external = external_admittance([quads[channel]["node"] for channel in CHANNELS], stage["held"])
    drive = drive_into(stage, external)

    figures = {}
    for index, channel in enumerate(CHANNELS):
        quad = quads[channel]
        drain = drive["drain"][index]
        cubic = taylor_coefficients(sweep[f"x_{channel}"], sweep[f"y_{channel}"])[3]
        first = transconductor_intercept(drain, drive["vgs"][index], drive["distortion"][index], cubic)
        second = quad_intercept(quad["intercept_a"], drain, quad["node"])
        figures[channel] = {
            "gain_db": conversion_gain_db(drain, quad["conversion"], quad["node"], drive["port"]),
            "per_emf": drain * quad["conversion"] / quad["node"],
            "iip3_dbm": available_power_dbm(cascade_intercept(first, second, in_phase=True)),
            "transconductor_iip3_dbm": available_power_dbm(first),
            "quad_iip3_dbm": available_power_dbm(second),
            "quad_node_ohm": abs(quad["node"]),
            "quad_conversion_ohm": abs(quad["conversion"]),
        }
    return figures


def static_noise(noise, small, cascade, channel, temperature_c):
    """Mean densities of one channel over the static LO states, with the folding share and the
    transimpedance that take the load-short densities to the IF.

    The load-short densities reach the IF through the static states' RF transfer, scaled so that
    its LO fundamental gives the cascade's conversion from the EMF. The IF side leaves out the
    switches' flicker, which the static states overstate.
    """
    states = len(noise)
    for index, point in enumerate(noise):
        require_roles(point[("rf", channel)], ("source", "input_network", "transconductor"), f"state {index} at RF")
        require_roles(point[("if", channel)], ("if_side", "switch_flicker"), f"state {index} at the IF")
    mean = {}
    for role in ("source", "input_network", "transconductor"):
        mean[role] = sum(point[("rf", channel)][role] for point in noise) / states
    mean["if_side"] = sum(point[("if", channel)]["if_side"] for point in noise) / states

    # fold through the fundamental of the signal path
    transfer = np.array([point[f"h_{channel}"] for point in small])
    fundamental = switching_fundamental(transfer)
    share = folding_share(fundamental, transfer)

    # check the source noise against 4kTR through the same transfer
    expected = 4 * BOLTZMANN * (temperature_c + 273.15) * SOURCE_OHM * np.mean(np.abs(transfer) ** 2)
    if not math.isclose(mean["source"], expected, rel_tol=0.02):
        raise ModelError(f"source noise {mean['source']:.4g} A^2/Hz against 4kTR |H|^2 = {expected:.4g}")
    return mean, share, cascade["per_emf"] / fundamental


def noise_curve(mean, share, transimpedance, if_side, switches):
    """DSB noise figure at each IF frequency, from the RF part and that frequency's IF side and switch flicker."""
    return np.array([dsb_noise_figure_db(mean["source"], mean["input_network"], mean["transconductor"],
                                         other + switch, share, transimpedance)
                     for other, switch in zip(if_side, switches)])


# switch flicker

def switch_flicker_gains(current, slope, capacitance, lo_hz=LO_HZ):
    """Differential load current per volt of slow noise at one switch's gate: the direct and the indirect
    term of Darabi and Abidi.

    The noise moves both crossings of the pair by v / S, and each moves the current I from one load
    to the other for that time. The quad source capacitance C_P follows the gate of whichever
    switch is on, so it takes a charge C_P v from one load at one crossing and gives it back
    through the other at the next. Both terms draw the current from the switch's own load.
    """
    if slope <= 0:
        raise ModelError("the LO differential has no crossing slope")
    if current <= 0 or capacitance <= 0:
        raise ModelError(f"the switch pair runs at {current:.4g} A with {capacitance:.4g} F on its source")
    return 4.0 * current * lo_hz / slope, 2.0 * lo_hz * capacitance


def switch_flicker_density(gate_density, gain, transimpedance, switches=4):
    """IF output density of the quad's switches from each switch's gate-referred flicker density.

    A differential load current i acts as a floating test current of i / 2 across the loads.
    """
    return switches * gain ** 2 * np.asarray(gate_density) * np.abs(transimpedance) ** 2 / 4.0


def running_transimpedance(static, static_test, running_test):
    """IF transimpedance with the quads commutating: the static one with the admittance that the
    commutated quad sources add, as found at the quad run's test frequency."""
    return 1.0 / (1.0 / np.asarray(static) + 1.0 / running_test - 1.0 / static_test)


def quad_source_capacitance(impedance, hz=LO_HZ):
    """Capacitance on each quad source node from the differential impedance of the pair of nodes, which
    a floating test current sees in series."""
    if impedance == 0:
        raise ModelError("the quad source impedance is zero")
    return 2.0 * (1.0 / impedance).imag / (2.0 * math.pi * hz)


def gate_flicker(points):
    """Gate-referred 1/f density of a switch at each frequency of its noise run: the flicker parts at the
    output over the squared transfer, which is the output total over the input-referred total."""
    densities = []
    for hz, values in points:
        parts = flicker_parts(values)
        if not parts:
            raise ModelError(f"the switch noise run printed no flicker part at {hz:.4g} Hz")
        output, referred = take(values, ["onoise_spectrum", "inoise_spectrum"], "switch noise run")
        if output == 0:
            raise ModelError(f"the switch noise run has no output noise at {hz:.4g} Hz")
        densities.append(sum(parts.values()) * (referred / output) ** 2)
    return np.array(densities)


def doubling_frequency(frequencies, densities, reference):
    """Frequency at which a density that rises toward low frequencies reaches twice the reference, by
    log-log interpolation between the two points that straddle it."""
    order = np.argsort(frequencies)[::-1]
    hz = np.asarray(frequencies, dtype=float)[order]
    density = np.asarray(densities, dtype=float)[order]
    target = 2.0 * reference
    reached = np.flatnonzero(density >= target)
    if reached.size == 0:
        raise ModelError(f"the density stays under twice its {hz[0] / 1e6:g} MHz value down to {hz[-1] / 1e3:g} kHz")
    at = reached[0]
    if at == 0:
        raise ModelError(f"the density is twice the reference at {hz[0] / 1e6:g} MHz already")
    share = math.log(target / density[at - 1]) / math.log(density[at] / density[at - 1])
    return math.exp(math.log(hz[at - 1]) + share * math.log(hz[at] / hz[at - 1]))


def switch_fields(devices, groups, crossing, channel=NOISE_CHANNEL):
    """Fields of the switch deck: the fingers of the switch from the channel's p-side quad source to its
    p-side load, and its terminals at the LO crossing."""
    names = [name for (role, owner, _), members in groups.items() if role == "switch" and owner == channel
             for name in members]
    common = f"d{channel}_p"
    fingers = switch_pairs(devices, names).get(common, {}).get(f"lo{channel}_p")
    if not fingers:
        raise ModelError(f"the core has no switch from {common} driven by lo{channel}_p")
    lines = []
    for name in fingers:
        drain, _, _, _ = devices[name]["nets"]
        terminals = "source gate drain" if drain == common else "drain gate source"
        parameters = " ".join(f"{key}={value}" for key, value in devices[name]["parameters"].items())
        lines.append(f"{name} {terminals} 0 {devices[name]['model']} {parameters}")
    gate = 0.5 * (crossing[f"{channel}_p"] + crossing[f"{channel}_n"])
    return {"switch": "\n".join(lines), "gate": f"{gate:.9g}", "source": f"{crossing[common]:.9g}",
            "drain": f"{crossing[f'l{channel}_p']:.9g}", "sweep": NOISE_SWEEP, "if": f"{IF_HZ:.6g}"}


def matching_model(values, base, groups, devices, files, factor, running):
    """Offset and imbalance sigmas from each device's sensitivity and the kit's mismatch."""
    # Terms that act through the load nodes see the running load, which the commutated quad
    # source capacitance lowers, so their static sensitivities are scaled by the running share.
    share = {channel: abs(running["transimpedance"][channel]) / abs(base[f"test_z_{channel}"]) for channel in CHANNELS}
    offset = {channel: [] for channel in CHANNELS}
    imbalance = []
    sensed = SENSED[0]
    for (role, channel, side), names in sorted(groups.items()):
        if role == "switch":
            continue
        key = f"{role}_{channel}_{side}"
        sensed_key = f"{role}_{sensed}_{SENSED[1]}"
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
            prefix = f"d_{sensed_key}_{part}" if role == "load" else f"d_{sensed_key}"
            moved = read_small_signal(values, prefix, **sensitivity_needs(role))

            # one finger's draw moves the output by the group's step over the finger count
            spread = sigma[part] / math.sqrt(len(names))
            # The transconductors' DC mismatch is commutated to the LO frequency and leaves no offset.
            scale = share[channel] if role in ("load", "bleed") else 1.0
            if role != "transconductor":
                offset[channel].append((moved[f"dc_{sensed}"] - base[f"dc_{sensed}"]) / step * spread * scale)
            if role in ("transconductor", "load", "follower"):
                transfer = {name: abs(moved.get(f"{name}_{sensed}", base[f"{name}_{sensed}"]))
                            / abs(base[f"{name}_{sensed}"]) for name in ("h", "z")}
                change = transfer["h"] * transfer["z"]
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
    seconds = {}

    # transistors: the conversion transient
    seconds["reference"] = run_ngspice(write_deck("transient.sp", folder), folder)

    # quads commutating with two tones into their sources
    stop = f"{(QUAD_SETTLE_S + QUAD_WINDOW_S) * 1e9:.6g}n"
    seconds["quad"] = run_ngspice(write_deck("quad.sp", folder, stop=stop, tone=f"{QUAD_TONE_A:.6g}",
                                             test=f"{TEST_CURRENT_A:.6g}"), folder)
    states, running = quad_run(folder)

    # one switch at the LO crossing for its gate-referred flicker
    crossing = running["crossing"][NOISE_CHANNEL]
    seconds["switch"] = run_ngspice(write_deck("switch.sp", folder, **switch_fields(devices, groups, crossing)), folder)

    # static states for the noise, sensitivities, and the transconductor into the held drains
    steps = build_steps(states, crossing, groups, devices, running["drains"], running["gate_bias"])
    seconds["states"] = run_ngspice(write_deck("states.sp", folder, steps=steps), folder)
    figures = evaluate_runs(folder, devices, groups, files, factor, temperature, states, running)
    figures["reference_s"] = seconds["reference"]
    figures["model_s"] = seconds["quad"] + seconds["switch"] + seconds["states"]
    return figures


def flicker_model(folder, values, base, running, devices, states, if_side_at_if, channel=NOISE_CHANNEL):
    """IF side and switch flicker at each frequency of the noise sweep and at the IF, with the terms."""
    frequencies, if_side = if_side_sweep(folder, states, devices, channel)
    if_side = np.append(if_side, if_side_at_if)

    # gate-referred flicker of one switch at the same frequencies
    points = read_noise_sweep(Path(folder) / "switch_sweep.dat")
    try:
        blocks = read_printed((Path(folder) / "switch.log").read_text())
    except OSError as exc:
        raise ModelError(f"cannot read the switch log: {exc.strerror}") from None
    if "switch_if" not in blocks:
        raise ModelError("the switch noise run at the IF printed nothing")
    points.append((IF_HZ, blocks["switch_if"]))
    if not np.allclose([hz for hz, _ in points], np.append(frequencies, IF_HZ), rtol=1e-6):
        raise ModelError("the switch noise run and the static states' sweeps do not share their frequencies")
    gate = gate_flicker(points)

    # running transimpedance over the sweep
    names = [f"z_{channel}_re", f"z_{channel}_im"]
    table = read_table(Path(folder) / "base_z.dat", names, scale="frequency")
    if not np.allclose(table["frequency"], frequencies, rtol=1e-6):
        raise ModelError("the transimpedance sweep and the noise sweeps do not share their frequencies")
    static = np.append(table[names[0]] + 1j * table[names[1]], base[f"z_{channel}"])
    transimpedance = running_transimpedance(static, base[f"test_z_{channel}"], running["transimpedance"][channel])

    # switch flicker by the direct and the indirect term
    capacitance = quad_source_capacitance(read_complex(values, "cross", f"zd_{channel}", "crossing run"))
    direct, indirect = switch_flicker_gains(running["currents"][channel], running["slopes"][channel], capacitance)
    switches = switch_flicker_density(gate, direct + indirect, transimpedance)
    terms = {"capacitance": capacitance, "direct": direct, "indirect": indirect, "gate": gate,
             "transimpedance": transimpedance}
    return np.append(frequencies, IF_HZ), if_side, switches, terms


def evaluate_runs(folder, devices, groups, files, factor, temperature, states, running):
    """Model figures from the runs that run() left in the folder."""
    transistors, _ = transistor_gains(folder)
    try:
        text = (Path(folder) / "states.log").read_text()
    except OSError as exc:
        raise ModelError(f"cannot read the states log: {exc.strerror}") from None
    blocks = read_printed(text)
    values = blocks[""]
    small = [read_small_signal(values, f"s{index}", operating=False, if_side=False) for index in range(len(states))]
    noise = [noise_by_role(blocks, f"s{index}", devices) for index in range(len(states))]
    base = read_small_signal(values, "base")
    sweep = read_sweep(Path(folder) / "drain_sweep.dat", ["x_i", "y_i", "x_q", "y_q"])
    progress("reading the quad run, the drain runs and the noise runs")
    cascade = cascade_model(read_drains(values, 1), running["quads"], sweep)

    # figures by channel
    figures = {}
    gains, iip3 = {}, {}
    for channel in CHANNELS:
        model = cascade[channel]
        gains[channel] = model["gain_db"]
        iip3[channel] = model["iip3_dbm"]
        figures[f"cg_{channel}_db"] = model["gain_db"]
        figures[f"cg_{channel}_transistor_db"] = transistors[channel]
        figures[f"quad_conversion_{channel}_ohm"] = model["quad_conversion_ohm"]
        figures[f"quad_node_{channel}_ohm"] = model["quad_node_ohm"]
        figures[f"load_running_{channel}_ohm"] = abs(running["transimpedance"][channel])
        figures[f"transconductor_iip3_{channel}_dbm"] = model["transconductor_iip3_dbm"]
        figures[f"quad_iip3_{channel}_dbm"] = model["quad_iip3_dbm"]
        figures[f"iip3_{channel}_dbm"] = iip3[channel]
    offsets, imbalance = matching_model(values, base, groups, devices, files, factor, running)

    figures["cg_error_db"], _ = worst_error(gains, transistors)
    figures["iip3_dbm"] = min(iip3.values())
    figures.update(noise_figures(folder, values, base, running, devices, noise, small, cascade, temperature))
    figures["offset_i_3sigma_mv"] = offsets["i"]
    figures["offset_q_3sigma_mv"] = offsets["q"]
    figures["imbalance_3sigma_db"] = imbalance
    return figures


def noise_figures(folder, values, base, running, devices, noise, small, cascade, temperature):
    """Noise figure against IF with its two corners and the switch flicker terms; writes noise_curve.csv."""
    mean, share, transimpedance = static_noise(noise, small, cascade[NOISE_CHANNEL], NOISE_CHANNEL, temperature)
    frequencies, if_side, switches, terms = flicker_model(folder, values, base, running, devices, len(noise),
                                                          mean["if_side"])
    curve = noise_curve(mean, share, transimpedance, if_side, switches)
    write_noise_curve(Path(folder) / "noise_curve.csv", frequencies, curve, if_side, switches, terms)

    figures = {}
    for name, hz in NOISE_POINTS.items():
        figures[f"nf_dsb_{name}_db"] = float(curve[nearest(frequencies, hz)])
    figures["nf_dsb_db"] = float(curve[-1])
    side = if_side + switches
    figures["if_side_corner_khz"] = doubling_frequency(frequencies, side, side[-1]) / 1e3
    figures["output_corner_khz"] = doubling_frequency(frequencies, 10 ** (curve / 10), 10 ** (curve[-1] / 10)) / 1e3
    figures["quad_source_cap_ff"] = terms["capacitance"] * 1e15
    figures["switch_direct_ms"] = terms["direct"] * 1e3
    figures["switch_indirect_ms"] = terms["indirect"] * 1e3
    figures["switch_flicker_10khz_nv"] = math.sqrt(terms["gate"][nearest(frequencies, 10e3)]) * 1e9
    return figures


def nearest(frequencies, hz):
    """Index of the sweep point at hz, which must lie within 0.1 %."""
    index = int(np.argmin(np.abs(np.log(np.asarray(frequencies) / hz))))
    if abs(frequencies[index] / hz - 1) > 1e-3:
        raise ModelError(f"the noise sweep has no point at {hz:.4g} Hz")
    return index


def write_noise_curve(path, frequencies, curve, if_side, switches, terms):
    """The noise figure and the IF output densities against frequency, for the datasheet's plot."""
    lines = ["frequency_hz,nf_dsb_db,if_side_v2_hz,switch_flicker_v2_hz,switch_gate_v2_hz,running_transimpedance_ohm"]
    for row in zip(frequencies, curve, if_side, switches, terms["gate"], np.abs(terms["transimpedance"])):
        lines.append(",".join(f"{value:.6e}" for value in row))
    Path(path).write_text("\n".join(lines) + "\n")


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
