# Input compression reader tests

import csv
import importlib.util
import json
import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from bqm import compression
from bqm.fft import ExtractionError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
SETS = json.loads((CASES / "compression.json").read_text())
PLOTS = ROOT / "doc" / "plots.py"
EXTRACTED_CELLS = "* The cells of bench conversion\n* bqm_core, extracted by Magic\n.subckt bqm_core vdd vss\n.ends bqm_core\n"
STOP_S = 160e-9
PNG = b"\x89PNG\r\n\x1a\n"

spec_loader = importlib.util.spec_from_file_location("plots", PLOTS)
plots = importlib.util.module_from_spec(spec_loader)
spec_loader.loader.exec_module(plots)


# synthetic runs

def describe(name):
    case = SETS[name]
    return {**describe(case["base"]), **case} if "base" in case else case


def emf_peak(level_dbm):
    return math.sqrt(8 * 100 * 1e-3 * 10 ** (level_dbm / 10))


def write_waveform(path, level_dbm, gain_i_db, gain_q_db, reflection=0j, stop=STOP_S, seed=0):
    """Write a conversion.dat in the ngspice wrdata format: the source EMF, the port voltage
    it gives into a port of this reflection, and I and Q with these gains from half the EMF."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(4e-12, 10e-12, int(stop / 4e-12) + 1)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = np.append(time[time < stop], stop)

    # source and port, with LO leakage at the port
    emf = emf_peak(level_dbm)
    port = emf / 2 * (1 + reflection)
    phase = 2 * np.pi * 1.82e9 * time + 0.4
    vs = emf * np.cos(phase)
    rf = abs(port) * np.cos(phase + np.angle(port)) + 2e-3 * np.cos(2 * np.pi * 1.8e9 * time)

    # IF with LO feedthrough, Q leading I
    if_i = emf / 2 * 10 ** (gain_i_db / 20) * np.cos(2 * np.pi * 20e6 * time - 0.3)
    if_q = emf / 2 * 10 ** (gain_q_db / 20) * np.cos(2 * np.pi * 20e6 * time - 0.3 + np.pi / 2)
    if_i += 4e-3 * np.cos(2 * np.pi * 1.8e9 * time) + 0.01
    if_q += 4e-3 * np.cos(2 * np.pi * 1.8e9 * time + 1.0) - 0.01
    idd = np.full_like(time, -9.4e-3)

    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w") as handle:
        handle.write("".join(f" {name:<14}" for name in ("time", "rf", "if_i", "if_q", "idd", "vs")) + "\n")
        np.savetxt(handle, np.column_stack([time, rf, if_i, if_q, idd, vs]), fmt="% .7e", newline=" \n")


def run_folder(root, corner, level):
    return root / f"{corner}@{level:g}" / "spec" / "conversion" / f"{corner}_prf_dbm_{float(level)!r}"


def write_set(root, name, corner="tt", offset=0.0):
    """Lay out one corner's runs of a set as make compression leaves them."""
    case = describe(name)
    reflections = case["reflection"] * len(case["levels"]) if len(case["reflection"]) == 1 else case["reflection"]
    for index, level in enumerate(case["levels"]):
        folder = run_folder(root, corner, level)
        write_waveform(folder / "conversion.dat", level, case["gain_i_db"][index] - offset,
                       case["gain_q_db"][index] - offset, complex(*reflections[index]), seed=index)
        (folder / "cells.spice").write_text(EXTRACTED_CELLS)
        (root / f"{corner}@{level:g}.log").write_text(f"conversion {corner} prf_dbm={float(level)}\n")
    return case


def read(root, capsys, *more):
    code = compression.main([str(root), "--corners", "tt", *more])
    printed, errors = capsys.readouterr()
    return code, printed, errors


# gains

@pytest.mark.parametrize("reflection", [0.0, 0.25, -0.3 + 0.1j, 0.4j])
def test_emf_against_port(reflection, tmp_path):
    path = tmp_path / "conversion.dat"
    write_waveform(path, -20, 17.0, 16.5, reflection)
    found = compression.gains(compression.read_waveform(path, compression.COLUMNS))
    assert found["cg_i_db"] == pytest.approx(17.0, abs=0.01)
    assert found["cg_q_db"] == pytest.approx(16.5, abs=0.01)
    assert found["available_dbm"] == pytest.approx(-20, abs=0.01)

    # the port voltage is |1 + reflection| times half the EMF
    factor = 20 * math.log10(abs(1 + reflection))
    assert found["cg_i_db"] - found["port_i_db"] == pytest.approx(factor, abs=1e-3)
    assert found["cg_q_db"] - found["port_q_db"] == pytest.approx(factor, abs=1e-3)


def test_available_power():
    assert compression.available_dbm(28.28427e-3) == pytest.approx(-30, abs=1e-4)
    assert compression.available_dbm(emf_peak(-12)) == pytest.approx(-12, abs=1e-9)


# P1dB from known sets

@pytest.mark.parametrize("name", [name for name in SETS if "expect" in SETS[name]])
def test_known_p1db(name, tmp_path, capsys):
    case = write_set(tmp_path, name)
    code, printed, errors = read(tmp_path, capsys)
    assert code == 0, errors
    assert printed.count("compression: tt at ") == len(case["levels"])
    expect = case["expect"]
    table = compression.read_runs(tmp_path, ["tt"], [float(level) for level in case["levels"]])
    p1db, low, high = table["tt"]["p1db"]
    assert p1db == pytest.approx(expect["p1db_dbm"], abs=0.02)
    assert (low, high) == (expect["low_dbm"], expect["high_dbm"])
    assert f"{p1db:.2f} dBm  {expect['low_dbm']:g} and {expect['high_dbm']:g} dBm" in printed
    for point, gain_i, gain_q in zip(table["tt"]["points"], case["gain_i_db"], case["gain_q_db"]):
        assert point["cg_i_db"] == pytest.approx(gain_i, abs=0.01)
        assert point["cg_q_db"] == pytest.approx(gain_q, abs=0.01)


def test_match_moves_port_misreads(tmp_path):
    case = write_set(tmp_path, "match_moves")
    table = compression.read_runs(tmp_path, ["tt"], [float(level) for level in case["levels"]])
    points = table["tt"]["points"]

    # the port voltage reads a gain that rises from -30 to -12 dBm
    port = [min(point["port_i_db"], point["port_q_db"]) for point in points]
    assert port[3] - port[0] == pytest.approx(16.3 - 17.0 + 20 * math.log10(1.25), abs=0.01)
    assert table["tt"]["p1db"][0] == pytest.approx(case["expect"]["p1db_dbm"], abs=0.02)


@pytest.mark.parametrize("levels, gains_i, gains_q, expect", [
    ([-30, -20, -10], [18, 17.5, 16.5], [18, 17.8, 16.0], (-20 + 10 / 3, -20, -10)),
    ([-10, -30, -20], [16.5, 18, 17.5], [16.0, 18, 17.8], (-20 + 10 / 3, -20, -10)),
    ([-30, -20, -10], [18, 17.0, 15.0], [18, 17.5, 15.0], (-20.0, -30, -20)),
])
def test_interpolation(levels, gains_i, gains_q, expect):
    p1db, low, high = compression.input_p1db(levels, gains_i, gains_q)
    assert p1db == pytest.approx(expect[0])
    assert (low, high) == expect[1:]


def test_reference_level_required():
    with pytest.raises(ExtractionError, match="no run at the reference level -30 dBm"):
        compression.input_p1db([-20, -10], [17, 15], [17, 15])


# sets and runs that must fail

def test_never_compresses(tmp_path, capsys):
    case = write_set(tmp_path, "never_compresses")
    code, printed, errors = read(tmp_path, capsys, "--csv", str(tmp_path / "out.csv"))
    assert code != 0
    assert "tt: the gain falls at most" in errors and case["error"] in errors
    assert "P1dB" not in printed
    assert not (tmp_path / "out.csv").exists()


def test_truncated_waveform(tmp_path, capsys):
    write_set(tmp_path, "compresses")
    path = run_folder(tmp_path, "tt", -10) / "conversion.dat"
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(lines[:len(lines) * 3 // 4]))
    code, printed, errors = read(tmp_path, capsys)
    assert code != 0
    assert "truncated run" in errors and str(path) in errors


def test_missing_waveform(tmp_path, capsys):
    write_set(tmp_path, "compresses")
    path = run_folder(tmp_path, "tt", -15) / "conversion.dat"
    path.unlink()
    code, printed, errors = read(tmp_path, capsys)
    assert code != 0
    assert "cannot read" in errors and str(path) in errors


def test_missing_column(tmp_path, capsys):
    write_set(tmp_path, "compresses")
    path = run_folder(tmp_path, "tt", -30) / "conversion.dat"
    path.write_text(path.read_text().replace(" vs ", " src", 1))
    code, printed, errors = read(tmp_path, capsys)
    assert code != 0
    assert "missing column vs" in errors


def test_missing_run(tmp_path, capsys):
    write_set(tmp_path, "compresses")
    shutil.rmtree(tmp_path / "tt@-12")
    code, printed, errors = read(tmp_path, capsys)
    assert code != 0
    assert "no run of tt at -12 dBm" in errors


def test_missing_corner(tmp_path, capsys):
    write_set(tmp_path, "compresses")
    code = compression.main([str(tmp_path), "--corners", "tt", "ss"])
    printed, errors = capsys.readouterr()
    assert code != 0
    assert "no run of ss at -30, -20, -15, -12, -10, -5 dBm" in errors


def test_level_not_applied(tmp_path, capsys):
    write_set(tmp_path, "compresses")
    path = run_folder(tmp_path, "tt", -10) / "conversion.dat"
    write_waveform(path, -30, 17.0, 17.1)
    code, printed, errors = read(tmp_path, capsys)
    assert code != 0
    assert "the source EMF gives -30.00" in errors and "not -10 dBm" in errors


@pytest.mark.parametrize("inner, message", [
    ("ss_prf_dbm_-12.0", "does not give tt at -12 dBm"),
    ("tt_prf_dbm_-13.0", "does not give tt at -12 dBm"),
    ("tt_lo_hz_1.8e9", "name is not CORNER_prf_dbm_DBM"),
])
def test_garbled_run_name(tmp_path, capsys, inner, message):
    write_set(tmp_path, "compresses")
    folder = run_folder(tmp_path, "tt", -12)
    folder.rename(folder.parent / inner)
    code, printed, errors = read(tmp_path, capsys)
    assert code != 0
    assert message in errors


def test_reference_not_asked(tmp_path, capsys):
    write_set(tmp_path, "compresses")
    code, printed, errors = read(tmp_path, capsys, "--levels", "-20", "-10")
    assert code != 0
    assert "the levels must include the reference, -30 dBm" in errors


# command line and CSV

def test_command_line_writes_csv(tmp_path):
    case = write_set(tmp_path, "compresses")
    out = tmp_path / "out" / "compression.csv"
    done = subprocess.run([sys.executable, "-m", "bqm.compression", str(tmp_path), "--corners", "tt", "--levels",
                           *[str(level) for level in case["levels"]], "--csv", str(out)],
                          capture_output=True, text=True, cwd=ROOT)
    assert done.returncode == 0, done.stderr
    assert "compression: tt at -12 dBm: I 16.400 dB" in done.stdout
    assert "-11.33 dBm  -12 and -10 dBm" in done.stdout

    with open(out, newline="") as handle:
        rows = list(csv.DictReader(handle))
    assert [row["prf_dbm"] for row in rows] == ["-30", "-20", "-15", "-12", "-10", "-5"]
    assert {row["netlist"] for row in rows} == {"extracted layout"}
    assert {(row["p1db_dbm"], row["low_dbm"], row["high_dbm"]) for row in rows} == {("-11.333", "-12", "-10")}
    assert float(rows[3]["cg_min_db"]) == pytest.approx(16.3, abs=0.01)


# datasheet plot

def draw(csv_path, out, capsys):
    code = plots.main(["--compression", str(csv_path), str(out)])
    printed, errors = capsys.readouterr()
    return code, printed, errors


def test_plot_from_csv(tmp_path, capsys):
    out = tmp_path / "png"
    code, printed, errors = draw(CASES / "compression.csv", out, capsys)
    assert code == 0, errors
    path = out / "bqm_compression.png"
    assert sorted(path.name for path in out.iterdir()) == ["bqm_compression.png"]
    assert path.read_bytes()[:8] == PNG
    assert path.stat().st_size < 100_000
    assert "read compression (extracted layout)" in printed

    found = plots.read_compression(CASES / "compression.csv", list(compression.CORNERS), [])
    levels, gain, p1db = found["curves"]["ss"]
    assert levels.tolist() == [-30, -20, -15, -12, -10, -5]
    assert gain[3] == pytest.approx(16.1)
    assert p1db == pytest.approx(-12.5)


def test_plot_command_line(tmp_path):
    out = tmp_path / "png"
    done = subprocess.run([sys.executable, str(PLOTS), "--compression", str(CASES / "compression.csv"), str(out)],
                          capture_output=True, text=True, cwd=ROOT)
    assert done.returncode == 0, done.stderr
    assert f"wrote {out / 'bqm_compression.png'}" in done.stdout


def test_plot_from_reader(tmp_path, capsys):
    runs = tmp_path / "runs"
    for offset, corner in enumerate(plots.COMPRESSION_CORNERS):
        write_set(runs, "compresses", corner, offset)
    csv_path = tmp_path / "compression.csv"
    code = compression.main([str(runs), "--corners", *plots.COMPRESSION_CORNERS, "--csv", str(csv_path)])
    assert code == 0, capsys.readouterr().err
    code, printed, errors = draw(csv_path, tmp_path / "png", capsys)
    assert code == 0, errors
    assert (tmp_path / "png" / "bqm_compression.png").read_bytes()[:8] == PNG


@pytest.mark.parametrize("old, new, message", [
    ("ff_hot,extracted layout,-10,13.7000", "ff_hot,extracted layout,-10,13.7x00", "cg_i_db is '13.7x00', not a number"),
    ("ss,extracted layout,-12,16.1000,16.1500,16.1000", "ss,extracted layout,-12,16.1000,16.1500,16.2000",
     "cg_min_db is not the lower"),
    ("tt,extracted layout,-5,11.0000,10.1000,10.1000,-11.333", "tt,extracted layout,-5,11.0000,10.1000,10.1000,-11.5",
     "tt has a second P1dB"),
    ("ss,extracted layout,-20", "ss,schematic,-20", "the runs mix netlists"),
    ("ss,extracted layout,-20", "ss,,-20", "netlist '' is not extracted layout or schematic"),
    ("ss,extracted layout,-20", "ss,extracted layout,-30", "ss at -30 dBm is listed twice"),
    ("ss,extracted layout,-20", "ss_hot,extracted layout,-20", "ss_hot is not a corner of the configuration"),
    (",-12.500,-15,-12\n", ",-12.500,-15\n", "8 fields, header has 9"),
    ("corner,netlist", "corner,source", "header is not corner,netlist"),
])
def test_plot_garbled_csv(tmp_path, capsys, old, new, message):
    path = tmp_path / "compression.csv"
    text = (CASES / "compression.csv").read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    out = tmp_path / "png"
    code, printed, errors = draw(path, out, capsys)
    assert code != 0
    assert message in errors
    assert not out.exists()


def test_plot_missing_corner(tmp_path, capsys):
    path = tmp_path / "compression.csv"
    path.write_text("".join(line for line in (CASES / "compression.csv").read_text().splitlines(keepends=True)
                            if not line.startswith("ff_hot,")))
    code, printed, errors = draw(path, tmp_path / "png", capsys)
    assert code != 0
    assert "no rows of ff_hot" in errors


def test_plot_missing_csv(tmp_path, capsys):
    code, printed, errors = draw(tmp_path / "nothing.csv", tmp_path / "png", capsys)
    assert code != 0
    assert "no such compression CSV" in errors
