# Datasheet plot tests

import importlib.util
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "doc" / "plots.py"
CORNERS = ("tt", "ss", "ss_cold", "ff", "ff_hot", "ss_rc_low_hot")
PNGS = ("bqm_s11.png", "bqm_conversion_gain.png", "bqm_iip3.png", "bqm_if_spectrum.png", "bqm_headroom.png",
        "bqm_noise.png")
NOISE_HZ = np.array([*np.logspace(4, 7, 10), 20e6])
NOISE_CORNER_HZ = 1e6
NOISE_SLOPE = 0.85
BAND_RF = ("1.70e9", "1.72e9", "1.76e9", "1.80e9", "1.84e9", "1.88e9", "1.90e9")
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


def noise_figure_db(frequency, offset):
    return 6 + offset + 10 * np.log10(1 + (NOISE_CORNER_HZ / frequency) ** NOISE_SLOPE)


def output_corner_hz():
    """Where the synthetic output noise is twice its 20 MHz value, the same at every offset."""
    rise = (NOISE_CORNER_HZ / 20e6) ** NOISE_SLOPE
    return NOISE_CORNER_HZ / (1 + 2 * rise) ** (1 / NOISE_SLOPE)


def write_model(folder, offset):
    nf_db = noise_figure_db(NOISE_HZ, offset)
    if_side = 5e-17 * (1 + 2e6 / NOISE_HZ)
    flicker = 5e-17 * (1 + (NOISE_CORNER_HZ / NOISE_HZ) ** NOISE_SLOPE)
    columns = [NOISE_HZ, nf_db, if_side, flicker, flicker / 2.7, np.full_like(NOISE_HZ, 754.5)]
    with open(folder / "noise_curve.csv", "w") as handle:
        handle.write("frequency_hz,nf_dsb_db,if_side_v2_hz,switch_flicker_v2_hz,switch_gate_v2_hz,"
                     "running_transimpedance_ohm\n")
        np.savetxt(handle, np.column_stack(columns), fmt="%.6e", delimiter=",")
    (folder / "command.log").write_text(
        f"model at {folder.name}\niip3_dbm = {-6.5 - offset:.3f}\nnf_dsb_db = {nf_db[-1]:.4f}\n"
        f"if_side_corner_khz = {1.6 * output_corner_hz() / 1e3:.4f}\n"
        f"output_corner_khz = {output_corner_hz() / 1e3:.4f}\n")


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


def edit_field(path, line, column, new):
    """Replace one field of a CSV, or remove it where new is None; line 1 is the header."""
    rows = [row.split(",") for row in path.read_text().splitlines()]
    if new is None:
        del rows[line - 1][column]
    else:
        rows[line - 1][column] = new
    path.write_text("".join(",".join(row) + "\n" for row in rows))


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
    assert sorted(path.name for path in out.iterdir()) == sorted(PNGS)
    assert "read s11 (extracted layout)" in printed
    assert "read iip3 (model)" in printed
    assert "read noise (model)" in printed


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
    assert plots.find_row(rows, "band_edge.cg_min_db", "min")["min"] == 12
    assert plots.find_row(rows, "model.nf_dsb_db", "max")["max"] == 15


def test_spectrum_level(run):
    found = plots.read_spectrum(run, CORNERS, [])
    tone = int(np.argmin(np.abs(found["frequency"] - 20e6)))
    assert found["level"][tone] == pytest.approx(20 * np.log10(0.11 / np.sqrt(2)), abs=0.01)
    feedthrough = int(np.argmin(np.abs(found["frequency"] - 1.8e9)))
    assert found["level"][feedthrough] == pytest.approx(20 * np.log10(1e-3 / np.sqrt(2)), abs=0.1)


def test_noise_from_model_runs(run):
    _, rows = plots.read_config(ROOT / "signoff" / "bidquadmixer.toml")
    found = plots.read_noise(run, CORNERS, rows)
    assert found["source"] == "model"
    assert found["limit"] == 15
    assert sorted(found["curves"]) == sorted(plots.NOISE_CORNERS)
    for corner in plots.NOISE_CORNERS:
        frequency, nf_db = found["curves"][corner]
        offset = CORNERS.index(corner) * 0.4
        assert frequency.tolist() == pytest.approx(NOISE_HZ.tolist(), rel=1e-6)
        assert nf_db.tolist() == pytest.approx(noise_figure_db(NOISE_HZ, offset).tolist(), abs=1e-5)
        assert found["output_hz"][corner] == pytest.approx(output_corner_hz(), rel=1e-6)
        assert found["if_side_hz"][corner] == pytest.approx(1.6 * output_corner_hz(), rel=1e-6)


def test_noise_only(run, tmp_path, capsys):
    out = tmp_path / "png"
    code, printed, errors = draw(run, out, capsys, "--only", "noise")
    assert code == 0, errors
    assert sorted(path.name for path in out.iterdir()) == ["bqm_noise.png"]
    path = out / "bqm_noise.png"
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert path.stat().st_size < 100_000
    assert "read noise (model)" in printed and f"wrote {path}" in printed


def test_schematic_run_is_named(run, tmp_path, capsys):
    for corner in CORNERS:
        (run / "s11" / corner / "cells.spice").write_text(SCHEMATIC_CELLS.format(bench="s11"))
    code, printed, errors = draw(run, tmp_path / "png", capsys, "--only", "s11")
    assert code == 0, errors
    assert "read s11 (schematic)" in printed


# broken runs

@pytest.mark.parametrize("path, message", [
    ("model/ss/command.log", "cannot read"),
    ("model/ss/noise_curve.csv", "cannot read"),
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
    ("model/tt/command.log", "nf_dsb_db = ", "no line 'nf_dsb_db = ...'"),
    ("model/ss/command.log", "if_side_corner_khz = ", "no line 'if_side_corner_khz = ...'"),
    ("model/ff_hot/command.log", "output_corner_khz = ", "no line 'output_corner_khz = ...'"),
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
    ("model/ff_hot/command.log", "output_corner_khz = 842", "output_corner_khz = 8.4o",
     "output_corner_khz is '8.4o.5759', not a number"),
    ("model/tt/command.log", "if_side_corner_khz", "output_corner_khz",
     "output_corner_khz is printed 2 times, not once"),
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


@pytest.mark.parametrize("line, column, new, message", [
    (1, 3, None, "header is not frequency_hz,nf_dsb_db,if_side_v2_hz,switch_flicker_v2_hz,switch_gate_v2_hz,"
                 "running_transimpedance_ohm"),
    (1, 1, "nf_ssb_db", "header is not frequency_hz,nf_dsb_db,"),
    (5, 5, None, "line 5: 5 fields, header has 6"),
    (5, 1, "2.08o782e+01", "line 5: nf_dsb_db is '2.08o782e+01', not a number"),
    (7, 2, "nan", "line 7: if_side_v2_hz is 'nan', not a number"),
    (9, 0, "", "line 9: frequency_hz is '', not a number"),
    (2, 0, "0.000000e+00", "line 2: 0 Hz is not a frequency"),
    (9, 0, "5.000000e+06", "line 10: 4.64159e+06 Hz does not rise from 5e+06 Hz"),
    (12, 0, "1.500000e+07", "last row is at 1.5e+07 Hz, not the IF 20 MHz"),
])
def test_garbled_noise_curve(run, tmp_path, capsys, line, column, new, message):
    edit_field(run / "model/ss/noise_curve.csv", line, column, new)
    out = tmp_path / "png"
    code, printed, errors = draw(run, out, capsys)
    assert code != 0
    assert message in errors and "model/ss/noise_curve.csv" in errors
    assert "1 of 6 plots lack data, nothing written" in errors
    assert not out.exists()


def test_noise_curve_rows_removed(run, tmp_path, capsys):
    path = run / "model/ff_hot/noise_curve.csv"
    path.write_text(path.read_text().splitlines()[0] + "\n")
    code, printed, errors = draw(run, tmp_path / "png", capsys, "--only", "noise")
    assert code != 0
    assert "model/ff_hot/noise_curve.csv: 0 rows, expected two or more" in errors


@pytest.mark.parametrize("shift, agrees", [(0.00003, True), (0.0002, False), (-0.0002, False)])
def test_noise_curve_against_figure(run, tmp_path, capsys, shift, agrees):
    # shift the CSV's 20 MHz figure, leaving command.log as the model printed it
    path = run / "model/tt/noise_curve.csv"
    nf_db = float(path.read_text().splitlines()[-1].split(",")[1])
    edit_field(path, 12, 1, f"{nf_db + shift:.6e}")
    code, printed, errors = draw(run, tmp_path / "png", capsys, "--only", "noise")
    if agrees:
        assert code == 0, errors
    else:
        assert code != 0
        assert f"noise_curve.csv gives {nf_db + shift:.4f} dB at 20 MHz but command.log gives nf_dsb_db = " in errors
        assert "model/tt" in errors


def test_noise_corner_outside_curve(run, tmp_path, capsys):
    edit(run / "model/ss/command.log", f"output_corner_khz = {output_corner_hz() / 1e3:.4f}",
         "output_corner_khz = 8.0000")
    code, printed, errors = draw(run, tmp_path / "png", capsys, "--only", "noise")
    assert code != 0
    assert "output_corner_khz = 8.0000 lies outside the curve, 10 to 20000 kHz" in errors
    assert "model/ss/command.log" in errors


def test_noise_unknown_corner(run):
    _, rows = plots.read_config(ROOT / "signoff" / "bidquadmixer.toml")
    with pytest.raises(plots.PlotError, match="the noise plot draws ff_hot, which is not among the corners"):
        plots.read_noise(run, [corner for corner in CORNERS if corner != "ff_hot"], rows)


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
    assert "1 of 6 plots lack data, nothing written" in errors
    assert not out.exists()


# band runs, laid out as make band leaves them

def band_gains(corner, rf):
    """I and Q gain of a synthetic band run: I is the lower at 1.72, 1.80 and 1.88 GHz, Q at the others."""
    offset = CORNERS.index(corner) * 0.4 if corner in CORNERS else 0
    gain = 18 - offset - (float(rf) - 1.8e9) / 0.1e9
    step = -0.25 if rf in BAND_RF and BAND_RF.index(rf) % 2 == 0 else 0.25
    return gain, gain + step


def write_band_run(band, corner, rf, cells=EXTRACTED_CELLS):
    rf_hz = float(rf)
    folder = band / f"{corner}@{rf}" / "spec" / "band_edge" / f"{corner}_lo_hz_{rf_hz - 20e6!r}_rf_hz_{rf_hz!r}"
    folder.mkdir(parents=True)
    cg_i, cg_q = band_gains(corner, rf)
    (folder / "post.log").write_text(f"cg_i_db = {cg_i:.4f}\ncg_q_db = {cg_q:.4f}\ncg_min_db = {min(cg_i, cg_q):.4f}\n"
                                     "iq_phase_deg = 90.0120\n")
    (folder / "cells.spice").write_text(cells.format(bench="band_edge"))
    (folder / "run.sp").write_text(f"* band_edge at {corner}\n.end\n")
    return folder


@pytest.fixture
def band(tmp_path):
    band = tmp_path / "band"
    for corner in CORNERS:
        for rf in BAND_RF:
            write_band_run(band, corner, rf)
            (band / f"{corner}@{rf}.log").write_text("band_edge done\n")
    return band


def draw_band(band, out, capsys):
    code = plots.main(["--band", str(band), str(out)])
    printed, errors = capsys.readouterr()
    return code, printed, errors


def band_folder(band, corner, rf):
    return next((band / f"{corner}@{rf}" / "spec" / "band_edge").iterdir())


def test_band_lower_channel(band):
    _, rows = plots.read_config(ROOT / "signoff" / "bidquadmixer.toml")
    found = plots.read_band(band, list(CORNERS), rows)
    assert found["source"] == "extracted layout"
    assert found["limit"] == 12
    for corner in CORNERS:
        frequency, gain = found["curves"][corner]
        assert frequency.tolist() == [float(rf) for rf in BAND_RF]
        assert gain.tolist() == pytest.approx([min(band_gains(corner, rf)) for rf in BAND_RF], abs=1e-4)

    # Q is the lower channel at 1.70 GHz, I at 1.72 GHz
    frequency, gain = found["curves"]["ss"]
    assert gain[0] == pytest.approx(18 - 0.4 + 1.0 - 0.25, abs=1e-4)
    assert gain[1] == pytest.approx(18 - 0.4 + 0.8, abs=1e-4)


def test_band_command_line(band, tmp_path):
    out = tmp_path / "png"
    done = subprocess.run([sys.executable, str(SCRIPT), "--band", str(band), str(out)],
                          capture_output=True, text=True, cwd=ROOT)
    assert done.returncode == 0, done.stderr
    assert sorted(path.name for path in out.iterdir()) == ["bqm_band_gain.png"]
    path = out / "bqm_band_gain.png"
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert path.stat().st_size < 100_000
    assert "read band (extracted layout)" in done.stdout
    assert f"wrote {path}" in done.stdout


def test_band_schematic_run_is_named(band, tmp_path, capsys):
    for corner in CORNERS:
        for rf in BAND_RF:
            (band_folder(band, corner, rf) / "cells.spice").write_text(SCHEMATIC_CELLS.format(bench="band_edge"))
    code, printed, errors = draw_band(band, tmp_path / "png", capsys)
    assert code == 0, errors
    assert "read band (schematic)" in printed


def test_band_only_refused(band, tmp_path, capsys):
    with pytest.raises(SystemExit) as stopped:
        plots.main(["--band", str(band), str(tmp_path / "png"), "--only", "gain"])
    assert stopped.value.code == 2
    assert "--only does not go with --band" in capsys.readouterr().err


# broken band runs

def remove_run(band, corner, rf):
    shutil.rmtree(band / f"{corner}@{rf}")


@pytest.mark.parametrize("removed, message", [
    ([("ss_cold", rf) for rf in BAND_RF], "no run of ss_cold at 1.7, 1.72, 1.76, 1.8, 1.84, 1.88, 1.9 GHz"),
    ([("ff", "1.84e9")], "no run of ff at 1.84 GHz"),
    ([("tt", "1.90e9"), ("ss_rc_low_hot", "1.72e9")], "no run of tt at 1.9 GHz; ss_rc_low_hot at 1.72 GHz"),
])
def test_band_missing_run(band, tmp_path, capsys, removed, message):
    for corner, rf in removed:
        remove_run(band, corner, rf)
    out = tmp_path / "png"
    code, printed, errors = draw_band(band, out, capsys)
    assert code != 0
    assert message in errors
    assert "1 of 1 plots lack data, nothing written" in errors
    assert not out.exists()


def test_band_missing_folder(tmp_path, capsys):
    code, printed, errors = draw_band(tmp_path / "nothing", tmp_path / "png", capsys)
    assert code != 0
    assert "no such band folder" in errors


def test_band_missing_post_log(band, tmp_path, capsys):
    path = band_folder(band, "ff_hot", "1.80e9") / "post.log"
    path.unlink()
    code, printed, errors = draw_band(band, tmp_path / "png", capsys)
    assert code != 0
    assert "cannot read" in errors and str(path) in errors


@pytest.mark.parametrize("name", ["cg_i_db", "cg_q_db", "cg_min_db"])
def test_band_missing_figure(band, tmp_path, capsys, name):
    path = band_folder(band, "ss", "1.88e9") / "post.log"
    edit(path, f"{name} = ", "other_figure = ")
    code, printed, errors = draw_band(band, tmp_path / "png", capsys)
    assert code != 0
    assert f"no line '{name} = ...'" in errors and str(path) in errors


@pytest.mark.parametrize("old, new, message", [
    ("cg_i_db = 18.0000", "cg_i_db = 18.00.00", "cg_i_db is '18.00.00', not a number"),
    ("cg_q_db = 17.7500", "cg_q_db = nan", "cg_q_db is 'nan', not a number"),
    ("cg_q_db = 17.7500", "cg_q_db = failed", "cg_q_db is 'failed', not a number"),
    ("iq_phase_deg", "cg_i_db", "cg_i_db is printed 2 times, not once"),
    ("cg_min_db = 17.7500", "cg_min_db = 18.0000", "cg_min_db = 18.0000 but the lower of cg_i_db and cg_q_db is 17.7500"),
])
def test_band_garbled_figure(band, tmp_path, capsys, old, new, message):
    path = band_folder(band, "ss", "1.76e9") / "post.log"
    edit(path, old, new)
    out = tmp_path / "png"
    code, printed, errors = draw_band(band, out, capsys)
    assert code != 0
    assert message in errors and str(path) in errors
    assert not out.exists()


@pytest.mark.parametrize("outer, message", [
    ("tt-1.72e9", "name is not CORNER@RF_HZ"),
    ("tt@1.72e9@2", "name is not CORNER@RF_HZ"),
    ("tt@fast", "'fast' in the name is not a frequency"),
    ("tt@nan", "'nan' in the name is not a frequency"),
    ("tt@1.74e9", "name gives tt at 1.72e+09 Hz but its outer folder tt@1.74e9 gives tt at 1.74e+09 Hz"),
    ("ss@1.72e9x", "'1.72e9x' in the name is not a frequency"),
])
def test_band_garbled_outer_name(band, tmp_path, capsys, outer, message):
    (band / "tt@1.72e9").rename(band / outer)
    code, printed, errors = draw_band(band, tmp_path / "png", capsys)
    assert code != 0
    assert message in errors


@pytest.mark.parametrize("inner, message", [
    ("tt_rf_hz_1720000000.0", "name is not CORNER_lo_hz_LO_rf_hz_RF"),
    ("tt", "name is not CORNER_lo_hz_LO_rf_hz_RF"),
    ("tt_lo_hz_1700000000.0_rf_hz_1.72e9GHz", "'1.72e9GHz' in the name is not a frequency"),
    ("ss_lo_hz_1700000000.0_rf_hz_1720000000.0", "name gives ss at 1.72e+09 Hz but its outer folder tt@1.72e9"),
    ("tt_lo_hz_1700000000.0_rf_hz_1760000000.0", "name gives tt at 1.76e+09 Hz but its outer folder tt@1.72e9"),
    ("tt_lo_hz_1680000000.0_rf_hz_1720000000.0", "LO at 1.68e+09 Hz is not 20 MHz below the RF"),
])
def test_band_garbled_inner_name(band, tmp_path, capsys, inner, message):
    folder = band_folder(band, "tt", "1.72e9")
    folder.rename(folder.parent / inner)
    code, printed, errors = draw_band(band, tmp_path / "png", capsys)
    assert code != 0
    assert message in errors and "tt@1.72e9" in errors


def test_band_unknown_corner(band, tmp_path, capsys):
    write_band_run(band, "tt_cold", "1.72e9")
    code, printed, errors = draw_band(band, tmp_path / "png", capsys)
    assert code != 0
    assert "tt_cold is not a corner of the configuration" in errors


def test_band_unknown_frequency(band, tmp_path, capsys):
    for corner in CORNERS:
        write_band_run(band, corner, "1.74e9")
    code, printed, errors = draw_band(band, tmp_path / "png", capsys)
    assert code != 0
    assert "RF 1.74e+09 Hz is not one of the band's frequencies" in errors


@pytest.mark.parametrize("spelling", ["1.72e+09", "1720000000.0", "1.7200e9"])
def test_band_same_point_twice(band, tmp_path, capsys, spelling):
    # the second spelling sorts before or after the first one, so both orders are met
    shutil.copytree(band / "ff@1.72e9", band / f"ff@{spelling}")
    code, printed, errors = draw_band(band, tmp_path / "png", capsys)
    assert code != 0
    assert "both run ff at 1.72e+09 Hz" in errors
    assert "ff@1.72e9" in errors and f"ff@{spelling}" in errors


@pytest.mark.parametrize("runs, message", [
    (0, "0 run folders of bench band_edge, not one"),
    (2, "2 run folders of bench band_edge, not one"),
])
def test_band_run_folder_count(band, tmp_path, capsys, runs, message):
    folder = band_folder(band, "ss_cold", "1.88e9")
    if runs:
        shutil.copytree(folder, folder.parent / "ss_cold_lo_hz_1860000000.0_rf_hz_1880000000.0_again")
    else:
        shutil.rmtree(folder)
    code, printed, errors = draw_band(band, tmp_path / "png", capsys)
    assert code != 0
    assert message in errors and "ss_cold@1.88e9" in errors


def test_band_mixed_netlists(band, tmp_path, capsys):
    (band_folder(band, "ff", "1.84e9") / "cells.spice").write_text(SCHEMATIC_CELLS.format(bench="band_edge"))
    code, printed, errors = draw_band(band, tmp_path / "png", capsys)
    assert code != 0
    assert "the runs mix netlists" in errors and "ff at 1.84 GHz schematic" in errors
    assert "ff at 1.8 GHz extracted layout" in errors and "ss_cold extracted layout" in errors


def test_band_schematic_corner(band, tmp_path, capsys):
    for rf in BAND_RF:
        (band_folder(band, "ss_cold", rf) / "cells.spice").write_text(SCHEMATIC_CELLS.format(bench="band_edge"))
    code, printed, errors = draw_band(band, tmp_path / "png", capsys)
    assert code != 0
    assert "the runs mix netlists (tt extracted layout, ss extracted layout, ss_cold schematic, " in errors
