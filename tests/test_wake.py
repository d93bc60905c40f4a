# Wake-up extractor tests

import numpy as np
import pytest

from bqm import wake
from bqm.fft import ExtractionError

LO = 1.8e9
EN = 86e-9
WINDOW = 320e-9
REFERENCE = (135e-9, 155e-9)
LEVELS = {"ibias": 0.73, "vgm": 0.73, "vlo_cm": 1.10, "vlo_in": 1.05, "vbleed": 0.74, "g_p": 0.73, "g_n": 0.73,
          "ci_p": 1.05, "ci_n": 1.05, "cq_p": 1.05, "cq_n": 1.05, "if_i_p": 0.57, "if_i_n": 0.57, "if_q_p": 0.57,
          "if_q_n": 0.57}
GATE_CM, SWING = 1.10, 0.70


def time_base(stop, seed):
    steps = np.random.default_rng(seed).uniform(2e-12, 8e-12, int(stop / 2e-12) + 1)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop], stop)


def run(stop, seed=1, start=None, bias=None, outputs=None, swing=None):
    """A synthetic run: every net at its level, with the given settling shapes of time after start."""
    time = time_base(stop, seed)
    after = np.clip(time - (start if start is not None else 0.0), 0.0, None)
    waves = {"time": time}
    for name, level in LEVELS.items():
        waves[name] = np.full_like(time, level)
    for name, shape in (bias or {}).items():
        waves[name] = LEVELS[name] * (1 + shape(after))
    for name, shape in (outputs or {}).items():
        waves[name] = LEVELS[name] + shape(after)
    amplitude = SWING * (1 + (swing(after) if swing else 0.0))
    for p, n in wake.SWINGS.values():
        waves[p] = GATE_CM + amplitude / 2 * np.sin(2 * np.pi * LO * time)
        waves[n] = GATE_CM - amplitude / 2 * np.sin(2 * np.pi * LO * time)
    return waves


def reference():
    return run(155e-9, seed=2)


def decay(amplitude, tau):
    return lambda t: amplitude * np.exp(-t / tau)


def times(**shapes):
    return wake.wake_up(run(EN + WINDOW + 1e-9, start=EN, **shapes), reference(), EN, WINDOW, *REFERENCE)


# known settling times

def test_bias_net_settles_where_its_error_crosses_one_percent():
    print("vlo_cm 50 % low, 30 ns time constant: crosses 1 % at 30 ln 50 ns")
    figures = times(bias={"vlo_cm": decay(-0.5, 30e-9)})
    assert figures["bias_settle_ns"] == pytest.approx(30 * np.log(50), abs=1e9 / LO)
    assert figures["wake_up_ns"] == figures["bias_settle_ns"]
    assert figures["if_settle_ns"] == 0 and figures["lo_swing_settle_ns"] == 0


def test_output_settles_where_its_error_crosses_five_millivolts():
    print("if_q_n 20 mV high, 50 ns time constant: crosses 5 mV at 50 ln 4 ns")
    figures = times(outputs={"if_q_n": decay(20e-3, 50e-9)})
    assert figures["if_settle_ns"] == pytest.approx(50 * np.log(4), abs=1e9 / LO)
    assert figures["bias_settle_ns"] == 0


def test_swing_settles_where_its_error_crosses_a_tenth_of_a_decibel():
    print("LO swing 30 % short, 20 ns time constant: crosses 0.1 dB at 20 ln(0.3 / (1 - 10^-0.005)) ns")
    figures = times(swing=decay(-0.3, 20e-9))
    expected = 20 * np.log(0.3 / (1 - 10 ** (-0.1 / 20)))
    assert figures["lo_swing_settle_ns"] == pytest.approx(expected, abs=1e9 / LO)


# the latest net decides, whichever it is

@pytest.mark.parametrize("slow, fast", [("vgm", "cq_p"), ("cq_p", "vgm")])
def test_latest_bias_net_decides_in_both_orders(slow, fast):
    print(f"{slow} with 60 ns and {fast} with 20 ns time constants")
    figures = times(bias={slow: decay(0.3, 60e-9), fast: decay(0.3, 20e-9)})
    assert figures["bias_settle_ns"] == pytest.approx(60 * np.log(30), abs=1e9 / LO)


@pytest.mark.parametrize("bias_tau, output_tau", [(60e-9, 20e-9), (20e-9, 60e-9)])
def test_latest_group_decides_in_both_orders(bias_tau, output_tau):
    figures = times(bias={"vbleed": decay(0.3, bias_tau)}, outputs={"if_i_p": decay(0.15, output_tau)})
    expected = max(bias_tau * np.log(30), output_tau * np.log(30)) * 1e9
    print(f"bias {bias_tau * 1e9:.0f} ns, output {output_tau * 1e9:.0f} ns: wake-up {figures['wake_up_ns']:.2f} ns")
    assert figures["wake_up_ns"] == pytest.approx(expected, abs=1e9 / LO)


# tolerances

def test_steady_error_over_tolerance_never_settles():
    print("g_n 1.5 % off for good: the whole window, not a settled time")
    figures = times(bias={"g_n": lambda t: np.full_like(t, 0.015)})
    assert figures["bias_settle_ns"] == pytest.approx(WINDOW * 1e9)


def test_steady_error_under_tolerance_is_settled():
    print("g_n 0.7 % and if_i_n 3 mV off for good: settled from the start")
    figures = times(bias={"g_n": lambda t: np.full_like(t, 0.007)},
                    outputs={"if_i_n": lambda t: np.full_like(t, 3e-3)})
    assert figures["wake_up_ns"] == 0


# runs that cannot be read

def test_truncated_wake_run_fails():
    with pytest.raises(ExtractionError, match="truncated"):
        wake.wake_up(run(EN + 200e-9), reference(), EN, WINDOW, *REFERENCE)


def test_short_reference_run_fails():
    with pytest.raises(ExtractionError, match="truncated"):
        wake.wake_up(run(EN + WINDOW + 1e-9), run(140e-9), EN, WINDOW, *REFERENCE)


def test_window_of_part_periods_fails():
    with pytest.raises(ExtractionError, match="whole number"):
        wake.wake_up(run(EN + WINDOW + 1e-9), reference(), EN, WINDOW + 0.2e-9, *REFERENCE)


def test_reference_without_lo_fails():
    dead = reference()
    for p, n in wake.SWINGS.values():
        dead[p] = dead[n] = np.full_like(dead["time"], GATE_CM)
    with pytest.raises(ExtractionError, match="LO swing"):
        wake.wake_up(run(EN + WINDOW + 1e-9), dead, EN, WINDOW, *REFERENCE)


def write(path, waves, drop=None):
    names = [name for name in waves if name != drop]
    rows = np.column_stack([waves[name] for name in names])
    lines = [" ".join(f"{name:>14}" for name in names)] + [" ".join(f"{value:14.7e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def test_missing_column_fails(tmp_path, capsys):
    write(tmp_path / "wake.dat", run(EN + WINDOW + 1e-9), drop="vlo_in")
    write(tmp_path / "reference.dat", reference())
    args = ["--dir", str(tmp_path), "--en", str(EN), "--window", str(WINDOW), "--reference", *map(str, REFERENCE)]
    assert wake.main(args) == 1
    assert "missing column vlo_in" in capsys.readouterr().err


def test_files_give_the_figures(tmp_path, capsys):
    write(tmp_path / "wake.dat", run(EN + WINDOW + 1e-9, start=EN, bias={"vgm": decay(0.3, 40e-9)}))
    write(tmp_path / "reference.dat", reference())
    args = ["--dir", str(tmp_path), "--en", str(EN), "--window", str(WINDOW), "--reference", *map(str, REFERENCE)]
    assert wake.main(args) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["wake_up_ns"]) == pytest.approx(40 * np.log(30), abs=1e9 / LO)
