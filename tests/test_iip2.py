# Second-order intercept extractor tests

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from figure_lines import parse_figures
from waveforms import emf, time_base, tones, write_run

from bqm import iip2
from bqm.fft import ExtractionError

ROOT = Path(__file__).resolve().parents[1]
START = 60e-9
STOP = 160e-9
FIGURES = ["pin_dbm",
           "tone_i_dbv", "im2_i_dbv", "odd_i_dbv", "iip2_i_dbm",
           "tone_q_dbv", "im2_q_dbv", "odd_q_dbv", "iip2_q_dbm",
           "iip2_dbm"]


# synthetic pairs of runs

def even(time):
    """What does not flip with the RF: offset, a drift, and the LO ripple."""
    return 0.02 + 3e-3 * time / STOP + tones(time, [(1.8e9, 5e-3, 10.0), (3.6e9, 3e-3, 40.0)])


def output(time, sign, tone_levels, product, odd_product=0.0, phase_deg=0.0):
    """IF tones at 30 and 50 MHz that flip with the RF, a 20 MHz product that does not, a linear
    20 MHz component and a ramp that flip with it, and the even part."""
    odd = tones(time, [(30e6, tone_levels[0], phase_deg + 15.0), (50e6, tone_levels[1], phase_deg - 35.0),
                       (20e6, odd_product, phase_deg + 120.0)]) + 2e-3 * time / STOP
    return even(time) + tones(time, [(20e6, product, phase_deg + 65.0)]) + sign * odd


def write_pair(folder, pin_dbm, tones_i, product_i, tones_q, product_q, odd_product=0.0, stops=(STOP, STOP),
               reverse=True):
    for name, sign, stop, seed in ((iip2.RUNS[0], 1.0, stops[0], 1), (iip2.RUNS[1], -1.0, stops[1], 2)):
        time = time_base(stop, seed)
        source_sign = sign if reverse else 1.0
        columns = {
            "src": source_sign * tones(time, [(1.83e9, emf(pin_dbm), 30.0), (1.85e9, emf(pin_dbm), -70.0)]),
            "if_i": output(time, sign, tones_i, product_i, odd_product),
            "if_q": output(time, sign, tones_q, product_q, odd_product, phase_deg=90.0),
        }
        write_run(Path(folder) / name, time, columns)
    return Path(folder)


def run(argv, capsys):
    code = iip2.main(argv)
    out, err = capsys.readouterr()
    return code, out, err


def extract(folder, capsys):
    code, out, err = run(["pair", "--start", str(START), "--dir", str(folder)], capsys)
    assert code == 0, err
    figures = parse_figures(out)
    assert list(figures) == FIGURES
    return figures


def assert_rejected(argv, message, capsys):
    code, out, err = run(argv, capsys)
    assert code != 0
    assert out == ""
    assert message in err


# figures from known pairs

def test_known_product(tmp_path, capsys):
    # 80 dB from the tones to the product at -25 dBm puts IIP2 at +55 dBm, and 74 dB at +49 dBm
    write_pair(tmp_path, -25.0, (0.1, 0.1), 10e-6, (0.1, 0.1), 20e-6)
    figures = extract(tmp_path, capsys)
    expected = {"pin_dbm": -25.0, "tone_i_dbv": -20.0, "im2_i_dbv": -100.0, "iip2_i_dbm": 55.0,
                "tone_q_dbv": -20.0, "im2_q_dbv": -93.9794, "iip2_q_dbm": 48.9794, "iip2_dbm": 48.9794}
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, abs=0.01), name


def test_linear_component_and_ramp_cancel(tmp_path, capsys):
    # a 20 MHz component 0.23 % of the tone that flips with the RF, 47 dB above the product, is not read as one
    write_pair(tmp_path, -25.0, (0.1, 0.1), 1e-6, (0.1, 0.1), 1e-6, odd_product=0.23e-3)
    figures = extract(tmp_path, capsys)
    for channel in ("i", "q"):
        assert figures[f"im2_{channel}_dbv"] == pytest.approx(-120.0, abs=0.1)
        assert figures[f"odd_{channel}_dbv"] == pytest.approx(20 * np.log10(0.23e-3), abs=0.01)
        assert figures[f"iip2_{channel}_dbm"] == pytest.approx(75.0, abs=0.1)


def test_single_run_would_misread(tmp_path):
    # the odd component read from one run alone is taken for a product 47 dB too high
    write_pair(tmp_path, -25.0, (0.1, 0.1), 1e-6, (0.1, 0.1), 1e-6, odd_product=0.23e-3)
    positive, _ = iip2.read_pair(tmp_path)
    one = iip2.fit_phasors(positive["time"], positive["if_i"], START, START + iip2.WINDOW_S, iip2.IF_FIT_HZ)
    assert 20 * np.log10(abs(one[20e6])) > -80.0


@pytest.mark.parametrize("levels", [(0.2, 0.05), (0.05, 0.2)])
def test_tones_in_both_orders(levels, tmp_path, capsys):
    # the mean of 0.2 and 0.05 V in dB is -20 dBV either way
    write_pair(tmp_path, -25.0, levels, 10e-6, levels[::-1], 10e-6)
    figures = extract(tmp_path, capsys)
    for channel in ("i", "q"):
        assert figures[f"tone_{channel}_dbv"] == pytest.approx(-20.0, abs=0.01)
        assert figures[f"iip2_{channel}_dbm"] == pytest.approx(55.0, abs=0.01)


@pytest.mark.parametrize("worse", ["i", "q"])
def test_worse_channel_is_picked(worse, tmp_path, capsys):
    products = (20e-6, 10e-6) if worse == "i" else (10e-6, 20e-6)
    write_pair(tmp_path, -25.0, (0.1, 0.1), products[0], (0.1, 0.1), products[1])
    figures = extract(tmp_path, capsys)
    better = "q" if worse == "i" else "i"
    assert figures[f"iip2_{worse}_dbm"] == pytest.approx(48.9794, abs=0.01)
    assert figures[f"iip2_{better}_dbm"] == pytest.approx(55.0, abs=0.01)
    assert figures["iip2_dbm"] == pytest.approx(48.9794, abs=0.01)


# rejected pairs

def test_runs_of_different_length(tmp_path, capsys):
    write_pair(tmp_path, -25.0, (0.1, 0.1), 10e-6, (0.1, 0.1), 10e-6, stops=(STOP, 170e-9))
    assert_rejected(["pair", "--start", str(START), "--dir", str(tmp_path)], "not the same time", capsys)


def test_truncated_window(tmp_path, capsys):
    write_pair(tmp_path, -25.0, (0.1, 0.1), 10e-6, (0.1, 0.1), 10e-6, stops=(140e-9, 140e-9))
    assert_rejected(["pair", "--start", str(START), "--dir", str(tmp_path)], "truncated run", capsys)


def test_source_not_reversed(tmp_path, capsys):
    write_pair(tmp_path, -25.0, (0.1, 0.1), 10e-6, (0.1, 0.1), 10e-6, reverse=False)
    assert_rejected(["pair", "--start", str(START), "--dir", str(tmp_path)], "not reversed", capsys)


def test_missing_run(tmp_path, capsys):
    write_pair(tmp_path, -25.0, (0.1, 0.1), 10e-6, (0.1, 0.1), 10e-6)
    (tmp_path / iip2.RUNS[1]).unlink()
    assert_rejected(["pair", "--start", str(START), "--dir", str(tmp_path)], "cannot read", capsys)


def test_missing_column(tmp_path, capsys):
    time = time_base(STOP)
    for name in iip2.RUNS:
        write_run(tmp_path / name, time, {"src": time, "if_i": time})
    assert_rejected(["pair", "--start", str(START), "--dir", str(tmp_path)], "missing column if_q", capsys)


# samples and their checks

def sample_figures(values):
    return {number: {"iip2_i_dbm": value, "iip2_q_dbm": -value} for number, value in values.items()}


@pytest.mark.parametrize("values", [{1: 50.0, 2: 40.0, 3: 60.0, 4: 45.0}, {1: 45.0, 2: 60.0, 3: 40.0, 4: 50.0}])
def test_worst_and_median(values):
    figures = sample_figures(values)
    worst, median = iip2.ranked(figures, "i")
    assert values[worst] == 40.0
    assert values[median] == 45.0
    worst, median = iip2.ranked(figures, "q")
    assert values[worst] == 60.0
    assert values[median] == 50.0


def test_bound_near_the_floor():
    floor = {"im2_i_dbv": -120.0}
    assert iip2.bound({"im2_i_dbv": -111.0}, "i", floor) == "at least "
    assert iip2.bound({"im2_i_dbv": -109.0}, "i", floor) == ""


def test_acceptance():
    base = {"pin_dbm": -25.0, "im2_i_dbv": -100.0}
    level = {"pin_dbm": -31.0, "im2_i_dbv": -112.0}
    assert iip2.acceptance(base, level, {"im2_i_dbv": -100.5}, "i") == (pytest.approx(2.0), pytest.approx(-0.5), True)

    # a product on the floor does not fall, and one that moves 1.5 dB at the finer step is numerical
    assert iip2.acceptance(base, {"pin_dbm": -31.0, "im2_i_dbv": -106.0}, base, "i")[2] is False
    assert iip2.acceptance(base, level, {"im2_i_dbv": -98.5}, "i")[2] is False
    with pytest.raises(ExtractionError, match="not lower"):
        iip2.acceptance(base, {"pin_dbm": -25.0, "im2_i_dbv": -112.0}, base, "i")


def test_rerun_edits_must_match_once(tmp_path):
    sample = tmp_path / "tt_sample_3"
    sample.mkdir()
    (sample / "run.sp").write_text("title\n.param pin_dbm=-25\n.control\ntran 10p 160n\n.endc\n.end\n")
    (sample / "cells.spice").write_text("")
    init = tmp_path / ".spiceinit"
    init.write_text("")
    with pytest.raises(ExtractionError, match="set step = 10p"):
        iip2.rerun(sample, tmp_path / "check", init, fine=True)
    (sample / "run.sp").write_text("title\n.control\nset step = 10p\n.endc\n.end\n")
    with pytest.raises(ExtractionError, match="pin_dbm"):
        iip2.rerun(sample, tmp_path / "check", init, level_dbm=-31.0)


# run folder

def test_run_folder_required(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert_rejected(["pair", "--start", str(START)], "SIGNOFF_DIR", capsys)


def test_command_line(tmp_path):
    write_pair(tmp_path, -25.0, (0.1, 0.1), 10e-6, (0.1, 0.1), 10e-6)
    result = subprocess.run([sys.executable, "-m", "bqm.iip2", "pair", "--start", "60e-9"],
                            cwd=ROOT, env={**os.environ, "SIGNOFF_DIR": str(tmp_path)},
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    assert list(figures) == FIGURES
    assert figures["iip2_dbm"] == pytest.approx(55.0, abs=0.01)
