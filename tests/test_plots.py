# Datasheet plot tests

import importlib.util
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "doc" / "plots.py"
CORNERS = ("tt", "ss", "ss_cold", "ff", "ff_hot", "ss_rc_low_hot")
PNGS = ("bqm_s11.png", "bqm_conversion_gain.png", "bqm_iip3.png", "bqm_if_spectrum.png", "bqm_headroom.png")
EXTRACTED_CELLS = "* The cells of bench {bench}\n* bqm_core, extracted by Magic\n.subckt bqm_core vdd vss\n.ends bqm_core\n"
SCHEMATIC_CELLS = "* The cells of bench {bench}\n* bqm_core\n.subckt bqm_core vdd vss\n.ends bqm_core\n"

spec_loader = importlib.util.spec_from_file_location("plots", SCRIPT)
plots = importlib.util.module_from_spec(spec_loader)
spec_loader.loader.exec_module(plots)


# synthetic run folders

def write_s11(folder, offset):
    frequency = np.linspace(1.7e9, 1.9e9, 41)
    s11_db = -14 - 6 * np.cos(np.pi * (frequency - 1.8e9) / 0.2e9) - offset
    with open(folder / "s11.dat", "w") as handle:
        handle.write(" frequency      s11mag        \n")
        np.savetxt(handle, np.column_stack([frequency, s11_db]), fmt="% .7e", newline=" \n")
    (folder / "run.log").write_text(
        "No. of Data Rows : 41\n"
        f"s11_db              =  {s11_db.max():.6e} at=  {frequency[np.argmax(s11_db)]:.6e}\n"
        f"s11_1g8_db          =  {s11_db[20]:.6e}\n")


def write_conversion(folder, offset, waveform):
    (folder / "post.log").write_text(
        f"cg_i_db = {18 - offset:.4f}\ncg_q_db = {18.01 - offset:.4f}\ncg_min_db = {18 - offset:.4f}\n"
        "supply_ma = 9.35\niq_phase_deg = 90.004\n")
    margins = [0.64, 0.23 - offset / 20, 1.05, 0.39, 0.2 - offset / 20]
    names = ("switch_margin_v", "gm_margin_v", "follower_margin_v", "sink_margin_v", "bleed_margin_v")
    lines = [f"{name:<20}=  {value:.6e} at=  1.2e-07" for name, value in zip(names, margins)]
    (folder / "run.log").write_text("\n".join(["No. of Data Rows : 42049", *lines, f"headroom_v = {min(margins):.10e}"]) + "\n")

    # write a 20 MHz IF on a 20 ps grid, as the deck's wrdata does
    if waveform:
        time = np.arange(0, 160e-9 + 1e-15, 20e-12)
        rf = 14.1e-3 * np.cos(2 * np.pi * 1.82e9 * time)
        if_i = 0.11 * np.cos(2 * np.pi * 20e6 * time) + 1e-3 * np.cos(2 * np.pi * 1.8e9 * time)
        if_q = 0.11 * np.sin(2 * np.pi * 20e6 * time)
        idd = np.full_like(time, -9.35e-3)
        with open(folder / "conversion.dat", "w") as handle:
            handle.write("".join(f" {name:<14}" for name in ("time", "rf", "if_i", "if_q", "idd")) + "\n")
            np.savetxt(handle, np.column_stack([time, rf, if_i, if_q, idd]), fmt="% .7e", newline=" \n")


def write_model(folder, offset):
    (folder / "command.log").write_text(f"model at {folder.name}\niip3_dbm = {-6.5 - offset:.3f}\nnf_dsb_db = 11.2\n")


def make_run(root):
    spec = root / "spec"
    for index, corner in enumerate(CORNERS):
        offset = index * 0.4
        for bench in ("s11", "conversion", "model"):
            folder = spec / bench / corner
            folder.mkdir(parents=True)
            if bench != "model":
                (folder / "cells.spice").write_text(EXTRACTED_CELLS.format(bench=bench))
        write_s11(spec / "s11" / corner, offset)
        write_conversion(spec / "conversion" / corner, offset, corner == "tt")
        write_model(spec / "model" / corner, offset)
    (spec / "table.md").write_text("| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n")
    (spec / "values.csv").write_text("row,where,value,unit,netlist\n")
    return spec


@pytest.fixture
def run(tmp_path):
    return make_run(tmp_path)


def draw(spec, out, capsys, *more):
    code = plots.main([str(spec), str(out), *more])
    printed, errors = capsys.readouterr()
    return code, printed, errors


def edit(path, old, new):
    text = path.read_text()
    assert old in text, f"{old!r} not in {path}"
    path.write_text(text.replace(old, new))


# complete run

def test_complete_run(run, tmp_path, capsys):
    out = tmp_path / "png"
    code, printed, errors = draw(run, out, capsys)
    assert code == 0, errors
    for name in PNGS:
        path = out / name
        assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n", name
        assert path.stat().st_size < 100_000, name
        assert f"wrote {path}" in printed
    assert "read s11 (extracted layout)" in printed
    assert "read iip3 (model)" in printed


def test_command_line(run, tmp_path):
    out = tmp_path / "png"
    done = subprocess.run([sys.executable, str(SCRIPT), str(run), str(out), "--only", "iip3,headroom"],
                          capture_output=True, text=True, cwd=ROOT)
    assert done.returncode == 0, done.stderr
    assert sorted(path.name for path in out.iterdir()) == ["bqm_headroom.png", "bqm_iip3.png"]


def test_limits_from_configuration():
    corners, rows = plots.read_config(ROOT / "signoff" / "bidquadmixer.toml")
    assert tuple(corners) == CORNERS
    assert plots.find_row(rows, "s11.s11_db", "max")["max"] == -8
    assert plots.find_row(rows, "model.iip3_dbm", "min")["corners"] == ["ss"]
    assert plots.find_row(rows, "conversion.headroom_v", "min")["min"] == 0.1


def test_spectrum_level(run):
    found = plots.read_spectrum(run, CORNERS, [])
    tone = int(np.argmin(np.abs(found["frequency"] - 20e6)))
    assert found["level"][tone] == pytest.approx(20 * np.log10(0.11 / np.sqrt(2)), abs=0.01)
    feedthrough = int(np.argmin(np.abs(found["frequency"] - 1.8e9)))
    assert found["level"][feedthrough] == pytest.approx(20 * np.log10(1e-3 / np.sqrt(2)), abs=0.1)


def test_schematic_run_is_named(run, tmp_path, capsys):
    for corner in CORNERS:
        (run / "s11" / corner / "cells.spice").write_text(SCHEMATIC_CELLS.format(bench="s11"))
    code, printed, errors = draw(run, tmp_path / "png", capsys, "--only", "s11")
    assert code == 0, errors
    assert "read s11 (schematic)" in printed


# broken runs

@pytest.mark.parametrize("path, message", [
    ("model/ss/command.log", "cannot read"),
    ("conversion/ff_hot/post.log", "cannot read"),
    ("conversion/tt/conversion.dat", "cannot read"),
    ("s11/ss_cold/s11.dat", "cannot read"),
    ("s11/ff/cells.spice", "cannot read"),
])
def test_missing_file(run, tmp_path, capsys, path, message):
    (run / path).unlink()
    out = tmp_path / "png"
    code, printed, errors = draw(run, out, capsys)
    assert code != 0
    assert message in errors and path in errors
    assert not out.exists()


def test_missing_corner(run, tmp_path, capsys):
    for path in (run / "model" / "ss_rc_low_hot").iterdir():
        path.unlink()
    (run / "model" / "ss_rc_low_hot").rmdir()
    code, printed, errors = draw(run, tmp_path / "png", capsys)
    assert code != 0
    assert "no run of bench model at ss_rc_low_hot" in errors


@pytest.mark.parametrize("path, old, message", [
    ("model/ff/command.log", "iip3_dbm = ", "no line 'iip3_dbm = ...'"),
    ("conversion/ss/run.log", "bleed_margin_v", "no line 'bleed_margin_v = ...'"),
    ("conversion/tt/post.log", "cg_q_db", "no line 'cg_q_db = ...'"),
    ("s11/ff_hot/run.log", "s11_db ", "no line 's11_db = ...'"),
])
def test_missing_figure(run, tmp_path, capsys, path, old, message):
    edit(run / path, old, "other_figure ")
    code, printed, errors = draw(run, tmp_path / "png", capsys)
    assert code != 0
    assert message in errors and path in errors


@pytest.mark.parametrize("path, old, new, message", [
    ("model/ss/command.log", "iip3_dbm = -6.900", "iip3_dbm = -6.9o0", "iip3_dbm is '-6.9o0', not a number"),
    ("model/ss/command.log", "iip3_dbm = -6.900", "iip3_dbm = failed", "iip3_dbm is 'failed', not a number"),
    ("model/tt/command.log", "iip3_dbm = -6.500", "iip3_dbm = nan", "iip3_dbm is 'nan', not a number"),
    ("conversion/ff/post.log", "cg_i_db = 16.8000", "cg_i_db = 16.80.00", "cg_i_db is '16.80.00', not a number"),
    ("model/ff/command.log", "nf_dsb_db", "iip3_dbm", "iip3_dbm is printed 2 times, not once"),
])
def test_garbled_figure(run, tmp_path, capsys, path, old, new, message):
    edit(run / path, old, new)
    code, printed, errors = draw(run, tmp_path / "png", capsys)
    assert code != 0
    assert message in errors and path in errors


def test_garbled_curve(run, tmp_path, capsys):
    edit(run / "s11/ss/s11.dat", "1.7050000e+09", "1.70500x0e+09")
    code, printed, errors = draw(run, tmp_path / "png", capsys)
    assert code != 0
    assert "s11/ss/s11.dat" in errors


def test_curve_against_figure(run, tmp_path, capsys):
    edit(run / "s11/tt/run.log", "s11_db              =  -1.400000e+01", "s11_db              =  -1.500000e+01")
    code, printed, errors = draw(run, tmp_path / "png", capsys)
    assert code != 0
    assert "but run.log gives s11_db" in errors


def test_short_waveform(run, tmp_path, capsys):
    path = run / "conversion/tt/conversion.dat"
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(lines[:6000]))
    code, printed, errors = draw(run, tmp_path / "png", capsys)
    assert code != 0
    assert "truncated run" in errors


def test_mixed_netlists(run, tmp_path, capsys):
    (run / "conversion" / "ff" / "cells.spice").write_text(SCHEMATIC_CELLS.format(bench="conversion"))
    code, printed, errors = draw(run, tmp_path / "png", capsys)
    assert code != 0
    assert "the runs mix netlists" in errors and "ff schematic" in errors


def test_partial_errors_write_nothing(run, tmp_path, capsys):
    out = tmp_path / "png"
    (run / "model" / "ff" / "command.log").unlink()
    code, printed, errors = draw(run, out, capsys)
    assert code != 0
    assert "1 of 5 plots lack data, nothing written" in errors
    assert not out.exists()
