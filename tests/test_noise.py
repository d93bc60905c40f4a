# Noise against IF: sweep, switch flicker and corners

import math
from pathlib import Path

import numpy as np
import pytest

from bqm import core, model, ngspice

CASES = Path(__file__).resolve().parent / "cases"
SWEEP_HZ = 10e3 * 10 ** (np.arange(10) / 3)
SWITCH = "onoise.m.xcore.x5.msky130_fd_pr__nfet_01v8"
FOLLOWER = "onoise.m.xcore.x9.msky130_fd_pr__nfet_01v8"
TRANSCONDUCTOR = "onoise.m.xcore.x1.msky130_fd_pr__nfet_01v8"


def devices():
    return core.read_core(CASES / "model_core.spice")


# printed noise points

def point(switch_white, switch_flicker, follower, transconductor=1e-14):
    """Printed amplitudes of one noise point: a switch with its parts, a follower and a transconductor."""
    values = {
        SWITCH: math.sqrt(switch_white + switch_flicker),
        SWITCH + ".id": math.sqrt(switch_white),
        SWITCH + ".1overf": math.sqrt(switch_flicker),
        FOLLOWER: math.sqrt(follower),
        FOLLOWER + ".1overf": 0.0,
        TRANSCONDUCTOR: math.sqrt(transconductor),
        TRANSCONDUCTOR + ".1overf": 0.0,
    }
    values["onoise_spectrum"] = math.sqrt(switch_white + switch_flicker + follower + transconductor)
    return values


def write_sweep(path, rows):
    """Write a noise sweep as 'wrdata FILE all' does: the scale twice, then every vector."""
    names = list(rows[0][1])
    with open(path, "w") as handle:
        handle.write("".join(f" {name:<17}" for name in ["frequency", "frequency", *names]) + "\n")
        for hz, values in rows:
            handle.write("".join(f" {value:.9e}" for value in [hz, hz, *values.values()]) + " \n")


def flicker_source(white, corner_hz):
    """A density of the given white level whose 1/f part equals it at corner_hz."""
    return lambda hz: white * corner_hz / hz, white


# IF side over the sweep

def test_switch_flicker_stands_apart_from_the_if_side():
    roles = model.role_densities(point(2e-17, 5e-17, 3e-17), devices())
    assert roles["switch_flicker"] == pytest.approx(5e-17)
    assert roles["if_side"] == pytest.approx(2e-17 + 3e-17)
    assert roles["transconductor"] == pytest.approx(1e-14)


def test_sweep_gives_the_mean_if_side_of_the_states(tmp_path):
    # two states with different follower noise; the transconductor and the switch flicker stay out
    for index, scale in enumerate((1.0, 3.0)):
        rows = [(hz, point(1e-17, 4e-17 * 1e6 / hz, scale * (2e-17 + 2e-17 * 1e5 / hz))) for hz in SWEEP_HZ]
        write_sweep(tmp_path / f"s{index}_sweep_i.dat", rows)
    frequencies, if_side = model.if_side_sweep(tmp_path, 2, devices())
    assert frequencies == pytest.approx(SWEEP_HZ)
    assert if_side == pytest.approx(1e-17 + 2 * (2e-17 + 2e-17 * 1e5 / SWEEP_HZ), rel=1e-6)


def test_known_curve_and_corners():
    # RF part: source, input network and transconductor at the load short
    mean = {"source": 1e-22, "input_network": 0.5e-22, "transconductor": 0.3e-22}
    share, transimpedance = 0.8, 500.0
    rf = (share * (mean["source"] + mean["input_network"]) + mean["transconductor"]) * transimpedance ** 2
    signal = share * mean["source"] * transimpedance ** 2
    frequencies = np.append(SWEEP_HZ, 20e6)

    # IF side with a corner at 200 kHz, switches with a pure 1/f density
    other = 2e-17 * (1 + 200e3 / frequencies)
    switches = 1e-16 * 1e6 / frequencies
    curve = model.noise_curve(mean, share, transimpedance, other, switches)
    assert curve == pytest.approx(10 * np.log10((rf + other + switches) / signal), abs=1e-9)

    # the output's doubling, solved on a dense grid, against the log-log interpolation between the
    # sweep's points, three a decade, which bends less than the curve does
    total = rf + other + switches
    dense = np.logspace(4, np.log10(20e6), 200001)
    exact = dense[np.argmin(np.abs(rf + 2e-17 * (1 + 200e3 / dense) + 1e-10 / dense - 2 * total[-1]))]
    found = model.doubling_frequency(frequencies, 10 ** (curve / 10), 10 ** (curve[-1] / 10))
    assert found == pytest.approx(exact, rel=0.05)

    # the IF side alone doubles higher than the whole output, whose RF part is flat
    side = model.doubling_frequency(frequencies, other + switches, other[-1] + switches[-1])
    assert side > exact


def test_doubling_of_a_power_law_is_exact():
    frequencies = np.append(SWEEP_HZ, 20e6)
    densities = 3e-17 * (20e6 / frequencies) ** 0.85
    expected = 20e6 / 2 ** (1 / 0.85)
    assert model.doubling_frequency(frequencies, densities, densities[-1]) == pytest.approx(expected, rel=1e-9)
    # the same points in another order
    order = np.random.default_rng(3).permutation(frequencies.size)
    assert model.doubling_frequency(frequencies[order], densities[order], densities[-1]) == pytest.approx(expected)


def test_doubling_outside_the_sweep_fails():
    frequencies = np.append(SWEEP_HZ, 20e6)
    with pytest.raises(model.ModelError, match="stays under twice"):
        model.doubling_frequency(frequencies, np.full(frequencies.size, 1e-17), 1e-17)


# switch flicker terms

def test_direct_and_indirect_terms_by_hand():
    # 4 I / (S T) = 4 x 2 mA x 1.8 GHz / 12 GV/s = 1.2 mS, 2 f C = 2 x 1.8 GHz x 300 fF = 1.08 mS
    direct, indirect = model.switch_flicker_gains(2e-3, 12e9, 300e-15)
    assert direct == pytest.approx(1.2e-3)
    assert indirect == pytest.approx(1.08e-3)

    # four switches of 1e-16 V^2/Hz each through 2.28 mS into half of a 500 ohm floating transimpedance
    density = model.switch_flicker_density(1e-16, direct + indirect, 500.0)
    assert density == pytest.approx(4 * (2.28e-3 * 1e-8 * 250.0) ** 2)


def test_direct_term_matches_a_shifted_crossing():
    # a hard-switched pair on a triangle LO whose gate carries a slow 1 mV
    current, shift = 2e-3, 1e-3
    period = 1 / model.LO_HZ
    time = np.linspace(0, period, 400001, endpoint=False)
    lo = 0.6 * (1 - 4 * np.abs(time / period - 0.5))
    slope = 2.4 / period

    def differential(offset):
        return np.where(lo + offset > 0, current, -current).mean()

    moved = differential(shift) - differential(0.0)
    direct, _ = model.switch_flicker_gains(current, slope, 1e-15)
    assert direct * shift == pytest.approx(moved, rel=2e-3)


def test_indirect_term_matches_the_charge_of_each_crossing():
    # the source node follows the gate of whichever switch is on, so a slow v on one gate moves it by v
    # at each crossing, through the switch that turns on
    capacitance, noise = 300e-15, 1e-3
    node = np.array([noise, 0.0, noise, 0.0])
    drawn = {"p": 0.0, "n": 0.0}
    for step in range(1, node.size):
        load = "p" if node[step] > node[step - 1] else "n"
        drawn[load] += capacitance * (node[step] - node[step - 1])
    periods = (node.size - 1) / 2
    _, indirect = model.switch_flicker_gains(2e-3, 12e9, capacitance)
    assert (drawn["p"] - drawn["n"]) * model.LO_HZ / periods == pytest.approx(indirect * noise)


def test_running_transimpedance():
    static = np.array([800.0, 790 - 20j, 700 - 150j])
    running = model.running_transimpedance(static, static[-1], 600 - 100j)
    assert running[-1] == pytest.approx(600 - 100j)
    assert model.running_transimpedance(static, static[-1], static[-1]) == pytest.approx(static)


def test_quad_source_capacitance_of_two_capacitors_in_series():
    capacitance = 310e-15
    impedance = 2 / (2j * np.pi * model.LO_HZ * capacitance)
    assert model.quad_source_capacitance(impedance) == pytest.approx(capacitance)


def test_gate_flicker_is_referred_through_the_transfer():
    # output parts over the squared transfer from the gate, which is onoise over inoise
    values = {"onoise_spectrum": 4e-9, "inoise_spectrum": 2e-7, "onoise.m.x1.msky130_fd_pr__nfet_01v8.1overf": 3e-9,
              "onoise.m.x2.msky130_fd_pr__nfet_01v8.1overf": 1e-9}
    density = model.gate_flicker([(1e4, values)])
    assert density == pytest.approx([(9e-18 + 1e-18) * (2e-7 / 4e-9) ** 2])


def test_switch_fields():
    groups = core.core_groups(devices())
    crossing = {"i_p": 1.08, "i_n": 1.10, "di_p": 0.40, "li_p": 1.39}
    fields = model.switch_fields(devices(), groups, crossing)
    assert fields["switch"] == ("x5 drain gate source 0 sky130_fd_pr__nfet_01v8 "
                                "ad=1.45 pd=10.29 as=2.9 ps=20.58 w=10 l=0.15")
    assert float(fields["gate"]) == pytest.approx(1.09)
    assert float(fields["source"]) == pytest.approx(0.40)
    assert float(fields["drain"]) == pytest.approx(1.39)


# missing or garbled runs

def test_noise_run_without_switch_flicker_fails():
    values = point(2e-17, 5e-17, 3e-17)
    del values[SWITCH + ".1overf"]
    with pytest.raises(model.ModelError, match="no flicker part for the switch xcore.x5"):
        model.role_densities(values, devices())


def test_noise_run_with_a_missing_role_fails():
    states = []
    for _ in range(2):
        states.append({("rf", "i"): {"source": 1e-22, "input_network": 1e-23},
                       ("if", "i"): {"if_side": 1e-17, "switch_flicker": 1e-18}})
    small = [{"h_i": 1.0}, {"h_i": -1.0}]
    with pytest.raises(model.ModelError, match="state 0 at RF has no transconductor noise"):
        model.static_noise(states, small, {"per_emf": 10.0}, "i", 27.0)


def test_sweep_without_a_switch_fails(tmp_path):
    rows = []
    for hz in SWEEP_HZ:
        values = point(1e-17, 1e-17, 1e-17)
        for name in [SWITCH, SWITCH + ".id", SWITCH + ".1overf"]:
            del values[name]
        values["onoise_spectrum"] = math.sqrt(1e-17 + 1e-14)
        rows.append((hz, values))
    write_sweep(tmp_path / "s0_sweep_i.dat", rows)
    with pytest.raises(model.ModelError, match="has no switch_flicker noise"):
        model.if_side_sweep(tmp_path, 1, devices())


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(model.ModelError, match="cannot read"):
        model.if_side_sweep(tmp_path, 1, devices())


def test_gate_flicker_without_flicker_fails():
    with pytest.raises(model.ModelError, match="no flicker part"):
        model.gate_flicker([(1e4, {"onoise_spectrum": 1e-9, "inoise_spectrum": 1e-8})])


def test_deck_field_left_empty_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    with pytest.raises(model.ModelError, match=r"no value for \$DRAIN"):
        ngspice.write_deck("switch.sp", tmp_path, switch="", gate="1", source="0.4", sweep="dec 3 1e4 1e7",
                           **{"if": "2e7"})
