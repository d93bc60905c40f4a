# FFT gain extractor tests

import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from figure_lines import parse_figures

from bqm import fft

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
WAVEFORMS = json.loads((CASES / "waveforms.json").read_text())
TOLERANCE = {"iq_phase_deg": 0.1, "s11_db": 0.05}


# synthetic waveforms

def describe(name):
    case = WAVEFORMS[name]
    if "base" in case:
        base = describe(case["base"])
        case = {**base, **case, "waves": {**base["waves"], **case.get("waves", {})}}
    return case


def write_waveform(folder, name):
    """Write a case from waveforms.json as <bench>.dat, in the ngspice wrdata format."""
    case = describe(name)

    # draw a non-uniform time base
    rng = np.random.default_rng(case["seed"])
    steps = rng.uniform(case["step_min"], case["step_max"], int(case["stop"] / case["step_min"]) + 1)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = np.append(time[time < case["stop"]], case["stop"])
    if "gap" in case:
        low, high = case["gap"]
        time = time[(time <= low) | (time >= high)]

    # sum the tones of each column
    columns = [time]
    for wave in case["waves"].values():
        values = np.full_like(time, wave.get("dc", 0.0))
        for hz, amplitude, phase_deg, *on in wave.get("tones", []):
            tone = amplitude * np.cos(2 * np.pi * hz * time + np.radians(phase_deg))
            values += np.where(time >= on[0], tone, 0.0) if on else tone
        columns.append(values)

    # write header and rows as wrdata does
    path = folder / f"{case['bench']}.dat"
    with open(path, "w") as handle:
        handle.write("".join(f" {name:<14}" for name in ["time", *case["waves"]]) + "\n")
        np.savetxt(handle, np.column_stack(columns), fmt="% .7e", delimiter=" ", newline=" \n")
    return case


def run(argv, capsys):
    code = fft.main(argv)
    out, err = capsys.readouterr()
    return code, out, err


def cases_with(key):
    return [name for name in WAVEFORMS if key in WAVEFORMS[name]]


# figures from known waveforms

@pytest.mark.parametrize("name", cases_with("expect"))
def test_figures(name, tmp_path, capsys):
    case = write_waveform(tmp_path, name)
    code, out, err = run([case["bench"], *case["args"], "--dir", str(tmp_path)], capsys)
    assert code == 0, err
    figures = parse_figures(out)
    assert list(figures) == list(case["expect"])
    for figure, expected in case["expect"].items():
        assert figures[figure] == pytest.approx(expected, abs=TOLERANCE.get(figure, 0.01)), figure


@pytest.mark.parametrize("name", cases_with("error"))
def test_rejected(name, tmp_path, capsys):
    case = write_waveform(tmp_path, name)
    code, out, err = run([case["bench"], *case["args"], "--dir", str(tmp_path)], capsys)
    assert code != 0
    assert out == ""
    assert case["error"] in err


# broken files

@pytest.mark.parametrize("file, message", [
    ("garbled_field.dat", "line 5: '2.00b2000e-03' is not a number"),
    ("cut_row.dat", "line 5: 4 fields, header has 5"),
    ("missing_column.dat", "missing column if_q"),
    ("nan_value.dat", "line 4: rf is nan"),
    ("time_backwards.dat", "line 5: time is not monotonic"),
    ("header_only.dat", "fewer than two samples"),
    ("no_header.dat", "header starting with 'time'"),
])
def test_broken_file(file, message, tmp_path, capsys):
    shutil.copy(CASES / file, tmp_path / "conversion.dat")
    code, out, err = run(["conversion", "--start", "0", "--dir", str(tmp_path)], capsys)
    assert code != 0
    assert out == ""
    assert message in err


def test_missing_file(tmp_path, capsys):
    code, out, err = run(["mismatch", "--offset-start", "5e-9", "--offset-stop", "25e-9",
                          "--start", "35e-9", "--dir", str(tmp_path)], capsys)
    assert code != 0
    assert out == ""
    assert "cannot read" in err and "mismatch.dat" in err


def test_missing_option(tmp_path):
    with pytest.raises(SystemExit) as exit:
        fft.main(["conversion", "--dir", str(tmp_path)])
    assert exit.value.code != 0


# run folder

def test_run_folder_required(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    code, out, err = run(["conversion", "--start", "15e-9"], capsys)
    assert code != 0
    assert out == ""
    assert "SIGNOFF_DIR" in err


def test_dir_overrides_environment(tmp_path, monkeypatch, capsys):
    (tmp_path / "empty").mkdir()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "empty"))
    write_waveform(tmp_path, "s11_gamma_0p2")
    code, out, err = run(["s11_transient", "--off", "2e-9", "12e-9", "--on", "20e-9", "40e-9",
                          "--dir", str(tmp_path)], capsys)
    assert code == 0, err
    assert parse_figures(out)["s11_db"] == pytest.approx(-13.9794, abs=0.05)


def test_command_line(tmp_path):
    write_waveform(tmp_path, "conversion_i16_q17")
    result = subprocess.run([sys.executable, "-m", "bqm.fft", "conversion", "--start", "12e-9"],
                            cwd=ROOT, env={**os.environ, "SIGNOFF_DIR": str(tmp_path)},
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    assert list(figures) == ["cg_i_db", "cg_q_db", "cg_min_db", "supply_ma", "iq_phase_deg"]
    assert figures["cg_min_db"] == pytest.approx(16.0, abs=0.01)
    assert figures["supply_ma"] == pytest.approx(9.4, abs=0.01)


# building blocks

def test_phase_wraps_to_plus_180():
    assert fft.iq_phase_deg(1 + 0j, complex(-1, 0.0)) == 180.0
    assert fft.iq_phase_deg(1 + 0j, complex(-1, -0.0)) == 180.0
    assert fft.iq_phase_deg(1j, 1 + 0j) == pytest.approx(-90.0)


def test_phasor_on_coarse_uniform_grid():
    time = np.linspace(0.0, 20e-9, 289)
    values = 0.3 * np.cos(2 * np.pi * fft.LO_HZ * time - 1.0)
    value = fft.phasor(time, values, fft.LO_HZ, 5e-9, 15e-9)
    assert abs(value) == pytest.approx(0.3, rel=1e-9)
    assert np.angle(value) == pytest.approx(-1.0, abs=1e-9)


def test_window_mean_between_samples():
    time = np.linspace(0.0, 10e-9, 1001)
    mean = fft.window_mean(time, time * 1e9, 2.0025e-9, 7.0025e-9, [fft.LO_HZ])
    assert mean == pytest.approx(4.5025, rel=1e-9)


def test_leakage_window_not_whole():
    time = np.linspace(0.0, 20e-9, 4001)
    port = 1e-4 * np.cos(2 * np.pi * fft.LO_HZ * time)
    with pytest.raises(fft.ExtractionError, match="not a whole number"):
        fft.lo_leakage(time, port, port, 2e-9, 11.9e-9)


def test_leakage_of_known_harmonics():
    time = np.linspace(0.0, 20e-9, 8001)
    port = 2e-4 * np.cos(2 * np.pi * fft.LO_HZ * time + 0.3) + 3e-4 * np.cos(2 * np.pi * 4 * fft.LO_HZ * time)
    common = 0.9 + 1e-3 * np.sin(2 * np.pi * fft.LO_HZ * time)
    figures = fft.lo_leakage(time, port, common, 5e-9, 15e-9)
    assert figures["lo_leakage_dbm"] == pytest.approx(10 * np.log10(3e-4 ** 2 / 200 / 1e-3), abs=1e-3)
    assert figures["lo_leakage_lo_dbm"] == pytest.approx(10 * np.log10(2e-4 ** 2 / 200 / 1e-3), abs=1e-3)
    assert figures["lo_leakage_harmonic"] == 4
    assert figures["lo_leakage_cm_mv"] == pytest.approx(1.0, rel=1e-4)
