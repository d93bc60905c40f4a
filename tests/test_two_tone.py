# Two-tone IIP3 extractor tests

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from figure_lines import parse_figures
from waveforms import emf, time_base, tones, write_run

from bqm import two_tone

ROOT = Path(__file__).resolve().parents[1]
START = 60e-9
STOP = 560e-9
FIGURES = ["pin_dbm",
           "fund_i_dbv", "im3_i_dbv", "floor_i_dbv", "iip3_i_dbm",
           "fund_q_dbv", "im3_q_dbv", "floor_q_dbv", "iip3_q_dbm",
           "iip3_dbm"]


# synthetic waveforms

def dbm(volts):
    return 10 * np.log10(volts ** 2 / (8 * 100) / 1e-3)


def source(time, pin_dbm):
    return tones(time, [(1.82e9, emf(pin_dbm), 30.0), (1.822e9, emf(pin_dbm), -70.0)])


def feedthrough(time):
    """DC offset and LO ripple that every IF output carries."""
    return 0.02 + tones(time, [(1.8e9, 5e-3, 10.0), (3.6e9, 3e-3, 40.0)])


def output(time, fundamentals, products, phase_deg=0.0):
    """IF tones at 20 and 22 MHz and IM3 products at 18 and 24 MHz of given amplitudes."""
    spectrum = [(20e6, fundamentals[0], phase_deg + 15.0), (22e6, fundamentals[1], phase_deg - 35.0),
                (18e6, products[0], phase_deg + 65.0), (24e6, products[1], phase_deg - 85.0)]
    return feedthrough(time) + tones(time, spectrum)


def cubic_output(time, pin_dbm, a1, a3, phase_deg=0.0):
    """y = a1 x + a3 x^3 of the ideally down-converted source EMF."""
    x = tones(time, [(20e6, emf(pin_dbm), phase_deg + 30.0), (22e6, emf(pin_dbm), phase_deg - 70.0)])
    return a1 * x + a3 * x ** 3


def write_tone_run(folder, time, columns):
    return write_run(folder / "two_tone.dat", time, columns)


def write_tones(folder, pin_dbm, fund_i, im3_i, fund_q, im3_q, stop=STOP):
    time = time_base(stop)
    return write_tone_run(folder, time, {"src": source(time, pin_dbm),
                                    "if_i": output(time, fund_i, im3_i),
                                    "if_q": output(time, fund_q, im3_q, phase_deg=90.0)})


def write_cubic(folder, pin_dbm, a1, a3):
    time = time_base(STOP)
    return write_tone_run(folder, time, {"src": source(time, pin_dbm),
                                    "if_i": cubic_output(time, pin_dbm, a1, a3),
                                    "if_q": cubic_output(time, pin_dbm, a1, a3, phase_deg=90.0)})


def run(argv, capsys):
    code = two_tone.main(argv)
    out, err = capsys.readouterr()
    return code, out, err


def extract(folder, capsys):
    code, out, err = run(["--start", str(START), "--dir", str(folder)], capsys)
    assert code == 0, err
    figures = parse_figures(out)
    assert list(figures) == FIGURES
    return figures


def assert_rejected(argv, message, capsys):
    code, out, err = run(argv, capsys)
    assert code != 0
    assert out == ""
    assert message in err


# figures from known waveforms

def test_known_levels(tmp_path, capsys):
    # 60 dB from fundamental to IM3 at -25 dBm puts IIP3 at +5 dBm, and 53.98 dB at +1.99 dBm
    write_tones(tmp_path, -25.0, (0.2, 0.2), (0.2e-3, 0.2e-3), (0.2, 0.2), (0.4e-3, 0.4e-3))
    figures = extract(tmp_path, capsys)
    expected = {"pin_dbm": -25.0, "fund_i_dbv": -13.9794, "im3_i_dbv": -73.9794, "iip3_i_dbm": 5.0,
                "fund_q_dbv": -13.9794, "im3_q_dbv": -67.9588, "iip3_q_dbm": 1.9897, "iip3_dbm": 1.9897}
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, abs=0.01), name


def test_unequal_tones_are_averaged_in_db(tmp_path, capsys):
    # means of 0.2 and 0.1 V and of 0.4 and 0.1 mV in dB, 56.99 dB apart
    write_tones(tmp_path, -20.0, (0.2, 0.1), (0.4e-3, 0.1e-3), (0.2, 0.1), (0.4e-3, 0.1e-3))
    figures = extract(tmp_path, capsys)
    assert figures["fund_i_dbv"] == pytest.approx(-16.9897, abs=0.01)
    assert figures["im3_i_dbv"] == pytest.approx(-73.9794, abs=0.01)
    assert figures["iip3_i_dbm"] == pytest.approx(-20.0 + 56.9897 / 2, abs=0.01)


def test_floor_is_below_products(tmp_path, capsys):
    write_tones(tmp_path, -25.0, (0.2, 0.2), (0.2e-3, 0.2e-3), (0.2, 0.2), (0.2e-3, 0.2e-3))
    figures = extract(tmp_path, capsys)
    assert figures["floor_i_dbv"] < figures["im3_i_dbv"] - 40
    assert figures["floor_q_dbv"] < figures["im3_q_dbv"] - 40


@pytest.mark.parametrize("a3", [-40.0, 40.0])
def test_pure_cubic(a3, tmp_path, capsys):
    # IIP3 of y = a1 x + a3 x^3 is a tone of peak EMF sqrt(4/3 |a1/a3|), here -6.81 dBm
    a1 = 5.0
    expected = dbm(np.sqrt(4 / 3 * abs(a1 / a3)))
    write_cubic(tmp_path, -40.0, a1, a3)
    figures = extract(tmp_path, capsys)
    assert figures["pin_dbm"] == pytest.approx(-40.0, abs=0.01)
    assert figures["fund_i_dbv"] == pytest.approx(20 * np.log10(a1 * emf(-40.0)), abs=0.02)
    for name in ("iip3_i_dbm", "iip3_q_dbm", "iip3_dbm"):
        assert figures[name] == pytest.approx(expected, abs=0.02), name


@pytest.mark.parametrize("worse", ["i", "q"])
def test_worse_channel_is_picked(worse, tmp_path, capsys):
    # IIP3 of +5 dBm on one channel and +2 dBm on the other
    good, bad = ((0.2, 0.2), (0.2e-3, 0.2e-3)), ((0.2, 0.2), (0.2e-3 * 10 ** 0.3, 0.2e-3 * 10 ** 0.3))
    levels = (*bad, *good) if worse == "i" else (*good, *bad)
    write_tones(tmp_path, -25.0, *levels)
    figures = extract(tmp_path, capsys)
    better = "q" if worse == "i" else "i"
    assert figures[f"iip3_{worse}_dbm"] == pytest.approx(2.0, abs=0.01)
    assert figures[f"iip3_{better}_dbm"] == pytest.approx(5.0, abs=0.01)
    assert figures["iip3_dbm"] == pytest.approx(2.0, abs=0.01)


# slopes over two levels

def test_cubic_slopes(tmp_path, capsys):
    write_cubic(tmp_path / "low", -40.0, 5.0, -40.0)
    write_cubic(tmp_path / "high", -34.0, 5.0, -40.0)
    code, out, err = run(["--start", str(START), "--slope", str(tmp_path / "high"), str(tmp_path / "low")], capsys)
    assert code == 0, err
    figures = parse_figures(out)
    assert list(figures) == ["fund_slope_i", "im3_slope_i", "fund_slope_q", "im3_slope_q"]
    for channel in ("i", "q"):
        assert figures[f"fund_slope_{channel}"] == pytest.approx(1.0, abs=0.01)
        assert figures[f"im3_slope_{channel}"] == pytest.approx(3.0, abs=0.01)


def test_slope_needs_two_levels(tmp_path, capsys):
    write_cubic(tmp_path / "one", -40.0, 5.0, -40.0)
    write_cubic(tmp_path / "same", -40.0, 5.0, -40.0)
    assert_rejected(["--start", str(START), "--slope", str(tmp_path / "one")], "two levels", capsys)
    assert_rejected(["--start", str(START), "--slope", str(tmp_path / "one"), str(tmp_path / "same")],
                    "less than 1 dB apart", capsys)


# rejected waveforms

def test_truncated_run(tmp_path, capsys):
    write_tones(tmp_path, -25.0, (0.2, 0.2), (0.2e-3, 0.2e-3), (0.2, 0.2), (0.2e-3, 0.2e-3), stop=400e-9)
    assert_rejected(["--start", str(START), "--dir", str(tmp_path)], "truncated run", capsys)


def test_short_window(tmp_path, capsys):
    write_tones(tmp_path, -25.0, (0.2, 0.2), (0.2e-3, 0.2e-3), (0.2, 0.2), (0.2e-3, 0.2e-3))
    assert_rejected(["--start", "70e-9", "--dir", str(tmp_path)], "truncated run", capsys)


def test_garbled_field(tmp_path, capsys):
    path = write_tones(tmp_path, -25.0, (0.2, 0.2), (0.2e-3, 0.2e-3), (0.2, 0.2), (0.2e-3, 0.2e-3))
    lines = path.read_text().splitlines(keepends=True)
    fields = lines[99].split()
    fields[2] = fields[2].replace("e", "x")
    lines[99] = " " + " ".join(fields) + " \n"
    path.write_text("".join(lines))
    assert_rejected(["--start", str(START), "--dir", str(tmp_path)], "line 100:", capsys)


def test_cut_last_row(tmp_path, capsys):
    path = write_tones(tmp_path, -25.0, (0.2, 0.2), (0.2e-3, 0.2e-3), (0.2, 0.2), (0.2e-3, 0.2e-3))
    text = path.read_text()
    path.write_text(text[:-30])
    assert_rejected(["--start", str(START), "--dir", str(tmp_path)], "fields, header has 4", capsys)


def test_missing_column(tmp_path, capsys):
    time = time_base(STOP)
    write_tone_run(tmp_path, time, {"rf": source(time, -25.0), "if_i": feedthrough(time), "if_q": feedthrough(time)})
    assert_rejected(["--start", str(START), "--dir", str(tmp_path)], "missing column src", capsys)


def test_missing_file(tmp_path, capsys):
    assert_rejected(["--start", str(START), "--dir", str(tmp_path)], "cannot read", capsys)


def test_unequal_source_tones(tmp_path, capsys):
    time = time_base(STOP)
    src = tones(time, [(1.82e9, emf(-25.0), 0.0), (1.822e9, emf(-24.0), 0.0)])
    write_tone_run(tmp_path, time, {"src": src, "if_i": output(time, (0.2, 0.2), (2e-4, 2e-4)),
                               "if_q": output(time, (0.2, 0.2), (2e-4, 2e-4))})
    assert_rejected(["--start", str(START), "--dir", str(tmp_path)], "not equal", capsys)


def test_dead_channel(tmp_path, capsys):
    time = time_base(STOP)
    write_tone_run(tmp_path, time, {"src": source(time, -25.0), "if_i": output(time, (0.2, 0.2), (2e-4, 2e-4)),
                               "if_q": np.zeros_like(time)})
    assert_rejected(["--start", str(START), "--dir", str(tmp_path)], "IF_Q at 20 MHz is exactly zero", capsys)


# run folder

def test_run_folder_required(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert_rejected(["--start", str(START)], "SIGNOFF_DIR", capsys)


def test_command_line(tmp_path):
    write_tones(tmp_path, -25.0, (0.2, 0.2), (0.2e-3, 0.2e-3), (0.2, 0.2), (0.2e-3, 0.2e-3))
    result = subprocess.run([sys.executable, "-m", "bqm.two_tone", "--start", "60e-9"],
                            cwd=ROOT, env={**os.environ, "SIGNOFF_DIR": str(tmp_path)},
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    assert list(figures) == FIGURES
    assert figures["iip3_dbm"] == pytest.approx(5.0, abs=0.01)
