# Datasheet plots

import argparse
import functools
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
import skrf  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from bqm import fft, touchstone  # noqa: E402

BAND_HZ = (1.7e9, 1.9e9)
BAND_RF_HZ = (1.70e9, 1.72e9, 1.76e9, 1.80e9, 1.84e9, 1.88e9, 1.90e9)
BAND_IF_HZ = 20e6
SPECTRUM_START_S = 60e-9
SPECTRUM_SAMPLES = 20000
SPECTRUM_RANGE_HZ = (10e6, 10e9)
MARGINS = ("switch_margin_v", "gm_margin_v", "follower_margin_v", "sink_margin_v", "bleed_margin_v")
PLOTS = ("s11", "gain", "iip3", "spectrum", "headroom", "noise")
FIGURE_SIZE = (6, 3.5)
SMITH_SIZE = (6, 4)
SMITH_RANGE = 0.45
DPI = 100
BAND_RUN = re.compile(r"(?P<corner>\w+)@(?P<rf>[^@]+)")
BAND_POINT = re.compile(r"(?P<corner>\w+?)_lo_hz_(?P<lo>[^_]+)_rf_hz_(?P<rf>[^_]+)")
COMPRESSION_CORNERS = ("tt", "ss", "ff_hot")
COMPRESSION_FIELDS = ("corner", "netlist", "prf_dbm", "cg_i_db", "cg_q_db", "cg_min_db", "p1db_dbm", "low_dbm",
                      "high_dbm")
NOISE_CORNERS = ("tt", "ss", "ff_hot")
NOISE_FIELDS = ("frequency_hz", "nf_dsb_db", "if_side_v2_hz", "switch_flicker_v2_hz", "switch_gate_v2_hz",
                "running_transimpedance_ohm")
# command.log prints nf_dsb_db to 4 decimals and noise_curve.csv to 7 digits, so each may be half a unit of its
# last place off the model's number
NOISE_AGREEMENT_DB = 0.5e-4 + 0.5e-5
NOISE_LIMIT_SPAN = 1.4


class PlotError(Exception):
    pass


# configuration

def read_config(path):
    """Corners and [[spec]] rows of a configuration, its included files first."""
    try:
        with open(path, "rb") as handle:
            config = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise PlotError(f"cannot read {path}: {error}") from None

    corners, rows = [], []
    included = config.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        more_corners, more_rows = read_config(ROOT / name)
        corners += more_corners
        rows += more_rows
    corners += [corner["name"] for corner in config.get("corner", [])]
    rows += config.get("spec", [])
    return corners, rows


def find_row(rows, figure, bound):
    """The one binding row that puts `bound` (min or max) on `figure`."""
    found = [row for row in rows if row.get("figure") == figure and bound in row and not row.get("stretch")]
    if len({row[bound] for row in found}) != 1:
        raise PlotError(f"the configuration has {len(found)} rows with a {bound} on {figure}, not one")
    return found[0]


# run folders

def run_folder(spec, bench, corner):
    folder = spec / bench / corner
    if not folder.is_dir():
        raise PlotError(f"{folder}: no run of bench {bench} at {corner}")
    return folder


def read_text(path):
    try:
        return path.read_text(errors="replace")
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error.strerror}") from None


def read_figure(path, name):
    """The number on the one line 'name = number' of a log."""
    found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S*)", read_text(path))
    if not found:
        raise PlotError(f"{path}: no line '{name} = ...'")
    if len(found) > 1:
        raise PlotError(f"{path}: {name} is printed {len(found)} times, not once")
    try:
        value = float(found[0])
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise PlotError(f"{path}: {name} is {found[0]!r}, not a number")
    return value


def netlist_source(folder):
    """Whether a deck's run simulated the extracted core or its schematic."""
    return touchstone.netlist_source(read_text(folder / "cells.spice"))


def common_source(sources):
    """The one netlist of every corner of a plot. Mixed runs are refused because a caption names one."""
    if len(set(sources.values())) != 1:
        listed = ", ".join(f"{corner} {source}" for corner, source in sources.items())
        raise PlotError(f"the runs mix netlists ({listed})")
    return next(iter(sources.values()))


def read_s11_curve(path):
    """Frequency and S11 in dB from the wrdata file of the s11 bench."""
    lines = read_text(path).splitlines()
    header = lines[0].split() if lines else []
    if header[:2] != ["frequency", "s11mag"]:
        raise PlotError(f"{path}: header is '{' '.join(header)}', not 'frequency s11mag ...'")
    try:
        data = np.loadtxt(lines[1:], ndmin=2, comments=None)
    except ValueError as error:
        raise PlotError(f"{path}: {error}") from None

    # check the band and the values
    if data.shape[0] < 2 or data.shape[1] != len(header) or not np.all(np.isfinite(data)):
        raise PlotError(f"{path}: expected rows of {len(header)} finite numbers")
    frequency, s11_db = data[:, 0], data[:, 1]
    if np.any(np.diff(frequency) <= 0) or not np.allclose([frequency[0], frequency[-1]], BAND_HZ, rtol=1e-6):
        raise PlotError(f"{path}: sweep runs {frequency[0]:.6g} to {frequency[-1]:.6g} Hz, "
                        f"not {BAND_HZ[0]:.6g} to {BAND_HZ[1]:.6g} Hz")
    return frequency, s11_db


def read_noise_curve(path):
    """Frequency and DSB noise figure from a model run's noise_curve.csv, whose last row is the IF."""
    table = list(csv.reader(read_text(path).splitlines()))
    if not table or tuple(table[0]) != NOISE_FIELDS:
        raise PlotError(f"{path}: header is not {','.join(NOISE_FIELDS)}")
    if len(table) < 3:
        raise PlotError(f"{path}: {len(table) - 1} rows, expected two or more")

    # check every value
    values = []
    for line, fields in enumerate(table[1:], 2):
        if len(fields) != len(NOISE_FIELDS):
            raise PlotError(f"{path}: line {line}: {len(fields)} fields, header has {len(NOISE_FIELDS)}")
        values.append([read_number(path, line, name, text) for name, text in zip(NOISE_FIELDS, fields)])
    frequency, nf_db = np.array(values)[:, 0], np.array(values)[:, 1]

    # check the sweep: rising from above zero, the IF last
    if frequency[0] <= 0:
        raise PlotError(f"{path}: line 2: {frequency[0]:.6g} Hz is not a frequency")
    falling = np.flatnonzero(np.diff(frequency) <= 0)
    if falling.size:
        at = int(falling[0]) + 1
        raise PlotError(f"{path}: line {at + 2}: {frequency[at]:.6g} Hz does not rise from {frequency[at - 1]:.6g} Hz")
    if not math.isclose(frequency[-1], fft.IF_HZ, rel_tol=1e-6):
        raise PlotError(f"{path}: last row is at {frequency[-1]:.6g} Hz, not the IF {fft.IF_HZ / 1e6:g} MHz")
    return frequency, nf_db


def read_hz(path, text):
    """A frequency in Hz from a folder's name."""
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not math.isfinite(value) or value <= 0:
        raise PlotError(f"{path}: {text!r} in the name is not a frequency")
    return value


def band_point(folder):
    """Corner, RF frequency and run folder of one run of make band, its two folder names checked against each other."""
    outer = BAND_RUN.fullmatch(folder.name)
    if not outer:
        raise PlotError(f"{folder}: name is not CORNER@RF_HZ")
    corner, rf_hz = outer["corner"], read_hz(folder, outer["rf"])
    bench = folder / "spec" / "band_edge"
    runs = sorted(path for path in bench.iterdir() if path.is_dir()) if bench.is_dir() else []
    if len(runs) != 1:
        raise PlotError(f"{bench}: {len(runs)} run folders of bench band_edge, not one")

    # check the run's own name: the same corner and RF, the LO one IF below
    run = runs[0]
    inner = BAND_POINT.fullmatch(run.name)
    if not inner:
        raise PlotError(f"{run}: name is not CORNER_lo_hz_LO_rf_hz_RF")
    lo_hz, inner_rf_hz = read_hz(run, inner["lo"]), read_hz(run, inner["rf"])
    if inner["corner"] != corner or not math.isclose(inner_rf_hz, rf_hz, rel_tol=1e-9):
        raise PlotError(f"{run}: name gives {inner['corner']} at {inner_rf_hz:.6g} Hz "
                        f"but its outer folder {folder.name} gives {corner} at {rf_hz:.6g} Hz")
    if not math.isclose(rf_hz - lo_hz, BAND_IF_HZ, rel_tol=1e-6):
        raise PlotError(f"{run}: LO at {lo_hz:.6g} Hz is not {BAND_IF_HZ / 1e6:g} MHz below the RF")
    return corner, rf_hz, run


# readers, one for each plot

def read_s11(spec, corners, rows):
    curves, sources = {}, {}
    for corner in corners:
        folder = run_folder(spec, "s11", corner)
        curves[corner] = read_s11_curve(folder / "s11.dat")
        sources[corner] = netlist_source(folder)

        # check the curve against the figure that was judged
        worst = read_figure(folder / "run.log", "s11_db")
        if abs(curves[corner][1].max() - worst) > 1e-3:
            raise PlotError(f"{folder}: s11.dat peaks at {curves[corner][1].max():.4f} dB "
                            f"but run.log gives s11_db = {worst:.4f}")
    return {"curves": curves, "source": common_source(sources),
            "limit": find_row(rows, "s11.s11_db", "max")["max"]}


def read_gain(spec, corners, rows):
    gains, sources = {}, {}
    for corner in corners:
        folder = run_folder(spec, "conversion", corner)
        gains[corner] = [read_figure(folder / "post.log", name) for name in ("cg_i_db", "cg_q_db")]
        sources[corner] = netlist_source(folder)
    limits = {find_row(rows, f"conversion.{name}", "min")["min"] for name in ("cg_i_db", "cg_q_db")}
    if len(limits) != 1:
        raise PlotError(f"I and Q gain have different limits ({sorted(limits)})")
    return {"gains": gains, "source": common_source(sources), "limit": limits.pop()}


def read_iip3(spec, corners, rows):
    values = {}
    for corner in corners:
        values[corner] = read_figure(run_folder(spec, "model", corner) / "command.log", "iip3_dbm")
    row = find_row(rows, "model.iip3_dbm", "min")
    held = row.get("corners", corners)
    if unknown := [corner for corner in held if corner not in corners]:
        raise PlotError(f"the IIP3 row holds at {', '.join(unknown)}, which is not among the corners")
    return {"values": values, "source": "model", "limit": row["min"], "held": held}


def read_spectrum(spec, corners, rows):
    folder = run_folder(spec, "conversion", "tt")
    try:
        waves = fft.read_waveform(folder / "conversion.dat", ["if_i"])
        start, stop = SPECTRUM_START_S, SPECTRUM_START_S + fft.GAIN_WINDOW_S
        fft.check_window(waves["time"], start, stop, [fft.IF_HZ, fft.LO_HZ, fft.RF_HZ])
    except fft.ExtractionError as error:
        raise PlotError(str(error)) from None

    # resample the window evenly and take the rms of each bin
    # The window holds whole periods of every tone, so no taper is applied.
    time = start + np.arange(SPECTRUM_SAMPLES) * (stop - start) / SPECTRUM_SAMPLES
    values = np.interp(time, waves["time"], waves["if_i"])
    rms = np.abs(np.fft.rfft(values)) / SPECTRUM_SAMPLES * math.sqrt(2)
    rms[0] /= math.sqrt(2)
    frequency = np.fft.rfftfreq(SPECTRUM_SAMPLES, (stop - start) / SPECTRUM_SAMPLES)
    level = 20 * np.log10(np.maximum(rms, 1e-12))
    return {"frequency": frequency, "level": level, "source": netlist_source(folder), "window": (start, stop)}


def read_headroom(spec, corners, rows):
    margins, sources = {}, {}
    for corner in corners:
        folder = run_folder(spec, "conversion", corner)
        margins[corner] = [read_figure(folder / "run.log", name) for name in ("headroom_v", *MARGINS)]
        sources[corner] = netlist_source(folder)
    return {"margins": margins, "source": common_source(sources),
            "limit": find_row(rows, "conversion.headroom_v", "min")["min"]}


def read_noise(spec, corners, rows):
    if unknown := [corner for corner in NOISE_CORNERS if corner not in corners]:
        raise PlotError(f"the noise plot draws {', '.join(unknown)}, which is not among the corners")
    curves, output_hz, if_side_hz = {}, {}, {}
    for corner in NOISE_CORNERS:
        folder = run_folder(spec, "model", corner)
        frequency, nf_db = read_noise_curve(folder / "noise_curve.csv")
        curves[corner] = (frequency, nf_db)

        # check the curve against the figure that was judged
        log = folder / "command.log"
        judged = read_figure(log, "nf_dsb_db")
        if abs(nf_db[-1] - judged) > NOISE_AGREEMENT_DB:
            raise PlotError(f"{folder}: noise_curve.csv gives {nf_db[-1]:.4f} dB at {fft.IF_HZ / 1e6:g} MHz "
                            f"but command.log gives nf_dsb_db = {judged:.4f}")

        # take the two corners, which the model finds on the same sweep
        for name, found in (("output_corner_khz", output_hz), ("if_side_corner_khz", if_side_hz)):
            found[corner] = read_figure(log, name) * 1e3
            if not frequency[0] <= found[corner] <= frequency[-1]:
                raise PlotError(f"{log}: {name} = {found[corner] / 1e3:.4f} lies outside the curve, "
                                f"{frequency[0] / 1e3:g} to {frequency[-1] / 1e3:g} kHz")
    return {"curves": curves, "output_hz": output_hz, "if_side_hz": if_side_hz, "source": "model",
            "limit": find_row(rows, "model.nf_dsb_db", "max")["max"]}


def read_band(band, corners, rows):
    """Lower of I and Q gain at each corner and RF frequency, from the run folders of make band."""
    points, sources, where = {corner: {} for corner in corners}, {corner: {} for corner in corners}, {}
    for folder in sorted(path for path in band.iterdir() if path.is_dir()):
        corner, rf_hz, run = band_point(folder)
        if corner not in corners:
            raise PlotError(f"{folder}: {corner} is not a corner of the configuration")
        known = [hz for hz in BAND_RF_HZ if math.isclose(hz, rf_hz, rel_tol=1e-9)]
        if not known:
            raise PlotError(f"{folder}: RF {rf_hz:.6g} Hz is not one of the band's frequencies "
                            f"({', '.join(f'{hz:.6g}' for hz in BAND_RF_HZ)})")
        if (corner, known[0]) in where:
            raise PlotError(f"{where[corner, known[0]]} and {run} both run {corner} at {known[0]:.6g} Hz")
        where[corner, known[0]] = run

        # take the lower channel, checked against the figure that was judged
        gains = [read_figure(run / "post.log", name) for name in ("cg_i_db", "cg_q_db")]
        judged = read_figure(run / "post.log", "cg_min_db")
        if abs(min(gains) - judged) > 1e-3:
            raise PlotError(f"{run / 'post.log'}: cg_min_db = {judged:.4f} "
                            f"but the lower of cg_i_db and cg_q_db is {min(gains):.4f}")
        points[corner][known[0]] = min(gains)
        sources[corner][known[0]] = netlist_source(run)

    # every corner at every frequency
    missing = [f"{corner} at {', '.join(f'{hz / 1e9:g}' for hz in BAND_RF_HZ if hz not in points[corner])} GHz"
               for corner in corners if len(points[corner]) < len(BAND_RF_HZ)]
    if missing:
        raise PlotError(f"{band}: no run of {'; '.join(missing)}")
    curves = {corner: (np.array(BAND_RF_HZ), np.array([points[corner][hz] for hz in BAND_RF_HZ]))
              for corner in corners}

    # name a corner once where its runs agree, so that a mixed band lists only the odd points
    named = {}
    for corner in corners:
        if len(set(sources[corner].values())) == 1:
            named[corner] = sources[corner][BAND_RF_HZ[0]]
        else:
            named.update({f"{corner} at {hz / 1e9:g} GHz": sources[corner][hz] for hz in BAND_RF_HZ})
    return {"curves": curves, "source": common_source(named),
            "limit": find_row(rows, "band_edge.cg_min_db", "min")["min"]}


def short_tree(tree):
    """'git commit HASH, clean' as 'commit abc1234', keeping what follows the hash."""
    match = re.fullmatch(r"git commit (?P<commit>[0-9a-f]{40})(?P<rest>.*)", tree)
    return f"commit {match['commit'][:7]}{match['rest']}" if match else tree


def read_smith(spec, corners, rows, touchstone_dir):
    """Static S11 over the band from the Touchstone files, and the LO-running S11 of the s11_transient runs."""
    curves, running, sources, trees = {}, {}, {}, set()
    for corner in corners:
        path = touchstone_dir / touchstone.FILE_NAME.format(corner=corner)
        try:
            data = touchstone.read_file(path)
            sources[f"{corner} static"] = touchstone.comment_field(data, "Netlist", path).split(",")[0]
            trees.add(short_tree(touchstone.comment_field(data, "Tree", path)))
        except touchstone.TouchstoneError as error:
            raise PlotError(str(error)) from None
        at = np.flatnonzero(np.isclose(data["frequency"], fft.S11_HZ, rtol=1e-9))
        if at.size != 1:
            raise PlotError(f"{path}: no point at {fft.S11_HZ / 1e9:g} GHz")
        curves[corner] = (data["frequency"], data["s11"], int(at[0]))

        # take the running S11, checked against the figure that was judged
        folder = run_folder(spec, "s11_transient", corner)
        post = folder / "post.log"
        value = complex(read_figure(post, "s11_re"), read_figure(post, "s11_im"))
        judged = read_figure(post, "s11_db")
        if value == 0 or abs(20 * np.log10(abs(value)) - judged) > 0.02:
            raise PlotError(f"{post}: s11_re and s11_im give {20 * np.log10(max(abs(value), 1e-12)):.4f} dB "
                            f"but s11_db = {judged:.4f}")
        running[corner] = value
        sources[f"{corner} running"] = netlist_source(folder)

    limits = {find_row(rows, f"{bench}.s11_db", "max")["max"] for bench in ("s11", "s11_transient")}
    if len(limits) != 1:
        raise PlotError(f"the static and the running S11 have different limits ({sorted(limits)})")
    runs = (f"LO static from {display_path(touchstone_dir)} ({', '.join(sorted(trees))})",
            f"LO running from the s11_transient runs in {display_path(spec)}")
    return {"curves": curves, "running": running, "source": common_source(sources), "runs": runs,
            "limit": limits.pop()}


def display_path(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def read_number(path, line, name, text):
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise PlotError(f"{path}: line {line}: {name} is {text!r}, not a number")
    return value


def read_compression(path, corners, rows):
    """Lower of I and Q gain against available input power, and the P1dB, from make compression's CSV."""
    text = read_text(path)
    table = list(csv.reader(text.splitlines()))
    if not table or tuple(table[0]) != COMPRESSION_FIELDS:
        raise PlotError(f"{path}: header is not {','.join(COMPRESSION_FIELDS)}")

    # collect each corner's levels
    found, sources = {}, {}
    for line, fields in enumerate(table[1:], 2):
        if len(fields) != len(COMPRESSION_FIELDS):
            raise PlotError(f"{path}: line {line}: {len(fields)} fields, header has {len(COMPRESSION_FIELDS)}")
        row = dict(zip(COMPRESSION_FIELDS, fields))
        corner = row["corner"]
        if corner not in corners:
            raise PlotError(f"{path}: line {line}: {corner} is not a corner of the configuration")
        numbers = {name: read_number(path, line, name, row[name]) for name in COMPRESSION_FIELDS[2:]}
        if abs(min(numbers["cg_i_db"], numbers["cg_q_db"]) - numbers["cg_min_db"]) > 1e-3:
            raise PlotError(f"{path}: line {line}: cg_min_db is not the lower of cg_i_db and cg_q_db")
        p1db = tuple(numbers[name] for name in ("p1db_dbm", "low_dbm", "high_dbm"))
        point = found.setdefault(corner, {"levels": {}, "p1db": p1db})
        if point["p1db"] != p1db:
            raise PlotError(f"{path}: line {line}: {corner} has a second P1dB")
        if numbers["prf_dbm"] in point["levels"]:
            raise PlotError(f"{path}: line {line}: {corner} at {numbers['prf_dbm']:g} dBm is listed twice")
        point["levels"][numbers["prf_dbm"]] = numbers["cg_min_db"]
        if row["netlist"] not in ("extracted layout", "schematic"):
            raise PlotError(f"{path}: line {line}: netlist {row['netlist']!r} is not extracted layout or schematic")
        if corner in COMPRESSION_CORNERS:
            sources[f"{corner} at {numbers['prf_dbm']:g} dBm"] = row["netlist"]

    # every plotted corner, its P1dB between two of its levels
    missing = [corner for corner in COMPRESSION_CORNERS if corner not in found]
    if missing:
        raise PlotError(f"{path}: no rows of {', '.join(missing)}")
    curves = {}
    for corner in COMPRESSION_CORNERS:
        levels = sorted(found[corner]["levels"])
        p1db, low, high = found[corner]["p1db"]
        if len(levels) < 2 or low not in levels or high not in levels or not low <= p1db <= high:
            raise PlotError(f"{path}: {corner} P1dB {p1db:g} dBm is not between two of its levels")
        curves[corner] = (np.array(levels), np.array([found[corner]["levels"][level] for level in levels]), p1db)
    return {"curves": curves, "source": common_source(sources)}


# drawing

def new_figure(title, source, corners):
    figure, axes = plt.subplots(figsize=FIGURE_SIZE, dpi=DPI)
    axes.set_title(f"{title}\n{source}, corner{'s' * (len(corners) > 1)} {', '.join(corners)}", fontsize=9)
    axes.tick_params(labelsize=8)
    axes.grid(True, color="0.88", linewidth=0.6)
    axes.set_axisbelow(True)
    return figure, axes


def corner_axis(axes, corners):
    axes.set_xticks(range(len(corners)), corners)
    axes.set_xlim(-0.6, len(corners) - 0.4)


def draw_s11(data, corners):
    figure, axes = new_figure("S11, 100 ohm differential, LO static", data["source"], corners)
    for corner in corners:
        frequency, s11_db = data["curves"][corner]
        axes.plot(frequency / 1e9, s11_db, linewidth=1.2, label=corner)
    axes.axhline(data["limit"], color="red", linestyle="--", linewidth=1, label=f"limit {data['limit']:g} dB")
    axes.set_xlim(BAND_HZ[0] / 1e9, BAND_HZ[1] / 1e9)
    axes.set_ylim(top=data["limit"] + 2)
    axes.set_xlabel("Frequency (GHz)", fontsize=8)
    axes.set_ylabel("S11 (dB)", fontsize=8)
    axes.legend(fontsize=7, loc="center left", bbox_to_anchor=(1.01, 0.5))
    return figure


def draw_gain(data, corners):
    figure, axes = new_figure("Conversion gain, RF 1.82 GHz, IF 20 MHz", data["source"], corners)
    place = np.arange(len(corners))
    for offset, (channel, color) in enumerate([("I", "tab:blue"), ("Q", "tab:orange")]):
        gains = [data["gains"][corner][offset] for corner in corners]
        bars = axes.bar(place + (offset - 0.5) * 0.36, gains, 0.36, color=color, label=channel)
        axes.bar_label(bars, fmt="%.2f", fontsize=6, padding=1)
    axes.axhline(data["limit"], color="red", linestyle="--", linewidth=1, label=f"limit {data['limit']:g} dB")
    corner_axis(axes, corners)
    axes.set_ylim(0, max(max(gains) for gains in data["gains"].values()) + 5)
    axes.set_ylabel("Gain (dB)", fontsize=8)
    axes.legend(fontsize=7, ncol=3, loc="upper center")
    return figure


def draw_iip3(data, corners):
    figure, axes = new_figure("Two-tone IIP3, available power", data["source"], corners)
    values = [data["values"][corner] for corner in corners]
    axes.plot(range(len(corners)), values, "o", color="tab:blue", label="IIP3")
    for place, value in enumerate(values):
        axes.annotate(f"{value:.1f}", (place, value), textcoords="offset points", xytext=(0, 6),
                      ha="center", fontsize=7)

    # draw the limit only where the row holds
    for corner in data["held"]:
        place = corners.index(corner)
        axes.hlines(data["limit"], place - 0.35, place + 0.35, color="red", linestyle="--", linewidth=1.5,
                    label=f"limit {data['limit']:g} dBm ({', '.join(data['held'])})")
    corner_axis(axes, corners)
    low, high = min(values + [data["limit"]]), max(values + [data["limit"]])
    axes.set_ylim(low - 3, high + 3)
    axes.set_ylabel("IIP3 (dBm)", fontsize=8)
    handles, labels = axes.get_legend_handles_labels()
    unique = dict(zip(labels, handles))
    axes.legend(unique.values(), unique.keys(), fontsize=7, loc="lower right")
    return figure


def draw_spectrum(data, corners):
    start, stop = data["window"]
    figure, axes = new_figure(f"IF spectrum, differential I output, {start * 1e9:g} to {stop * 1e9:g} ns",
                              data["source"], ["tt"])
    frequency, level = data["frequency"], data["level"]
    shown = (frequency >= SPECTRUM_RANGE_HZ[0]) & (frequency <= SPECTRUM_RANGE_HZ[1])
    floor = level[shown].max() - 120
    axes.vlines(frequency[shown] / 1e6, floor, level[shown], linewidth=0.8, color="tab:blue")
    axes.set_xscale("log")

    # mark the IF tone
    tone = int(np.argmin(np.abs(frequency - fft.IF_HZ)))
    axes.plot(frequency[tone] / 1e6, level[tone], "v", color="red", markersize=6)
    axes.annotate(f"{fft.IF_HZ / 1e6:g} MHz, {level[tone]:.1f} dBV", (frequency[tone] / 1e6, level[tone]),
                  textcoords="offset points", xytext=(8, 2), fontsize=7, color="red")

    axes.set_xlim(SPECTRUM_RANGE_HZ[0] / 1e6, SPECTRUM_RANGE_HZ[1] / 1e6)
    axes.set_ylim(floor, level[shown].max() + 10)
    axes.set_xlabel("Frequency (MHz)", fontsize=8)
    axes.set_ylabel("Level (dBV rms)", fontsize=8)
    return figure


def draw_headroom(data, corners):
    figure, axes = new_figure("Headroom, least Vds - Vdsat over the gain window", data["source"], corners)
    names = ("headroom", "switch", "gm", "follower", "sink", "bleed")
    colors = ("black", "tab:blue", "tab:orange", "tab:green", "tab:purple", "tab:brown")
    width = 0.8 / len(names)
    place = np.arange(len(corners))
    for index, (name, color) in enumerate(zip(names, colors)):
        values = [data["margins"][corner][index] for corner in corners]
        axes.bar(place + (index - (len(names) - 1) / 2) * width, values, width, color=color, label=name)
    axes.axhline(data["limit"], color="red", linestyle="--", linewidth=1, label=f"limit {data['limit']:g} V")
    corner_axis(axes, corners)
    axes.set_ylim(0, max(max(values) for values in data["margins"].values()) * 1.4)
    axes.set_ylabel("Margin (V)", fontsize=8)
    axes.legend(fontsize=7, ncol=4, loc="upper right")
    return figure


def frequency_label(hz):
    return f"{hz / 1e6:.3g} MHz" if hz >= 1e6 else f"{hz / 1e3:.3g} kHz"


def draw_noise(data, corners):
    figure, axes = new_figure("DSB noise figure against IF, estimate", data["source"], NOISE_CORNERS)
    for index, corner in enumerate(NOISE_CORNERS):
        frequency, nf_db = data["curves"][corner]
        output_hz, if_side_hz = data["output_hz"][corner], data["if_side_hz"][corner]
        color = f"C{index}"
        axes.plot(frequency, nf_db, marker="o", markersize=3, linewidth=1.2, color=color,
                  label=f"{corner}, output corner {frequency_label(output_hz)}, IF side {frequency_label(if_side_hz)}")

        # mark the output corner on the curve, interpolated along the log axis
        at_db = np.interp(math.log10(output_hz), np.log10(frequency), nf_db)
        axes.plot(output_hz, at_db, "o", markersize=8, markerfacecolor="none", markeredgecolor=color)

    # draw the limit only at the IF, where the row holds
    limit = data["limit"]
    axes.hlines(limit, fft.IF_HZ / NOISE_LIMIT_SPAN, fft.IF_HZ * NOISE_LIMIT_SPAN, color="red", linestyle="--",
                linewidth=1.5, label=f"limit {limit:g} dB at {fft.IF_HZ / 1e6:g} MHz")
    axes.plot([], [], "o", markersize=8, markerfacecolor="none", markeredgecolor="0.3",
              label=f"output corner, noise twice its {fft.IF_HZ / 1e6:g} MHz value")

    # label the decades in kHz and MHz
    axes.set_xscale("log")
    low = min(curve[0][0] for curve in data["curves"].values())
    high = fft.IF_HZ * NOISE_LIMIT_SPAN
    decades = [10.0 ** power for power in range(math.ceil(math.log10(low)), math.floor(math.log10(high)) + 1)]
    axes.set_xticks(decades, [frequency_label(hz) for hz in decades])
    axes.xaxis.set_minor_formatter(plt.NullFormatter())
    axes.set_xlim(low / NOISE_LIMIT_SPAN, high * 1.1)
    figures = np.concatenate([curve[1] for curve in data["curves"].values()])
    axes.set_ylim(min(figures.min(), limit) - 2, max(figures.max(), limit) + 3)
    axes.set_xlabel("IF frequency", fontsize=8)
    axes.set_ylabel("DSB NF (dB)", fontsize=8)
    axes.legend(fontsize=7, loc="upper right")
    return figure


def draw_band(data, corners):
    figure, axes = new_figure(f"Conversion gain, lower of I and Q, LO {BAND_IF_HZ / 1e6:g} MHz below the RF",
                              data["source"], corners)
    for corner in corners:
        frequency, gain = data["curves"][corner]
        axes.plot(frequency / 1e9, gain, marker="o", markersize=3, linewidth=1.2, label=corner)
    axes.axhline(data["limit"], color="red", linestyle="--", linewidth=1, label=f"limit {data['limit']:g} dB")
    axes.set_xticks([hz / 1e9 for hz in BAND_RF_HZ], [f"{hz / 1e9:.2f}" for hz in BAND_RF_HZ])
    axes.set_xlim(BAND_HZ[0] / 1e9 - 0.01, BAND_HZ[1] / 1e9 + 0.01)
    gains = np.concatenate([gain for frequency, gain in data["curves"].values()])
    axes.set_ylim(min(gains.min(), data["limit"]) - 2, max(gains.max(), data["limit"]) + 2)
    axes.set_xlabel("RF frequency (GHz)", fontsize=8)
    axes.set_ylabel("Gain (dB)", fontsize=8)
    axes.legend(fontsize=7, loc="center left", bbox_to_anchor=(1.01, 0.5))
    return figure


def draw_smith(data, corners):
    figure, axes = plt.subplots(figsize=SMITH_SIZE, dpi=DPI)
    skrf.plotting.smith(ax=axes, chart_type="z", draw_labels=True, ref_imm=1.0)
    for text in axes.texts:
        text.set_fontsize(6)
    static, running = data["runs"]
    axes.set_title(f"S11, 100 ohm differential, {BAND_HZ[0] / 1e9:g} to {BAND_HZ[1] / 1e9:g} GHz, {data['source']}\n"
                   f"corners {', '.join(corners)}\n{static}\n{running}", fontsize=7)

    # draw each corner's band, its static point and its running point at the same frequency
    for index, corner in enumerate(corners):
        frequency, s11, at = data["curves"][corner]
        color = f"C{index}"
        axes.plot(s11.real, s11.imag, color=color, linewidth=1.2, label=corner)
        axes.plot(s11[at].real, s11[at].imag, "o", color=color, markersize=5)
        axes.plot(data["running"][corner].real, data["running"][corner].imag, "*", color=color, markersize=8)
    radius = 10 ** (data["limit"] / 20)
    axes.add_patch(plt.Circle((0, 0), radius, fill=False, color="red", linestyle="--", linewidth=1))

    # explain the markers once
    axes.plot([], [], "o", color="0.3", markersize=5, label=f"{fft.S11_HZ / 1e9:g} GHz, LO static")
    axes.plot([], [], "*", color="0.3", markersize=8, label=f"{fft.S11_HZ / 1e9:g} GHz, LO running")
    axes.plot([], [], color="red", linestyle="--", linewidth=1, label=f"limit {data['limit']:g} dB")
    axes.set_xlim(-SMITH_RANGE, SMITH_RANGE)
    axes.set_ylim(-SMITH_RANGE, SMITH_RANGE)
    axes.set_aspect("equal")
    axes.legend(fontsize=7, loc="center left", bbox_to_anchor=(1.02, 0.5))
    return figure


def draw_compression(data, corners):
    figure, axes = new_figure("Conversion gain from half the source EMF, lower of I and Q, RF 1.82 GHz",
                              f"{data['source']}, make compression", COMPRESSION_CORNERS)
    for corner in COMPRESSION_CORNERS:
        levels, gain, p1db = data["curves"][corner]
        line, = axes.plot(levels, gain, marker="o", markersize=3, linewidth=1.2,
                          label=f"{corner}, P1dB {p1db:.1f} dBm")

        # mark the P1dB on the curve
        axes.axvline(p1db, color=line.get_color(), linestyle=":", linewidth=0.8)
        axes.plot(p1db, np.interp(p1db, levels, gain), "v", color=line.get_color(), markersize=6)

    levels = np.concatenate([curve[0] for curve in data["curves"].values()])
    gains = np.concatenate([curve[1] for curve in data["curves"].values()])
    axes.set_xlim(levels.min() - 1, levels.max() + 1)
    axes.set_ylim(gains.min() - 2, gains.max() + 2)
    axes.set_xlabel("Available input power (dBm)", fontsize=8)
    axes.set_ylabel("Gain (dB)", fontsize=8)
    axes.legend(fontsize=7, loc="lower left")
    return figure


READERS = {"s11": read_s11, "gain": read_gain, "iip3": read_iip3, "spectrum": read_spectrum, "headroom": read_headroom,
           "noise": read_noise, "band": read_band, "compression": read_compression}
DRAWERS = {"s11": draw_s11, "gain": draw_gain, "iip3": draw_iip3, "spectrum": draw_spectrum, "headroom": draw_headroom,
           "noise": draw_noise, "band": draw_band, "smith": draw_smith, "compression": draw_compression}
FILES = {"s11": "bqm_s11.png", "gain": "bqm_conversion_gain.png", "iip3": "bqm_iip3.png",
         "spectrum": "bqm_if_spectrum.png", "headroom": "bqm_headroom.png", "noise": "bqm_noise.png",
         "band": "bqm_band_gain.png", "smith": "bqm_smith.png", "compression": "bqm_compression.png"}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet plots from a sign-off run, "
                                                 "with --band the gain across the band from make band, "
                                                 "with --smith the RF port's S11 on a Smith chart, "
                                                 "or with --compression the gain against input power "
                                                 "from make compression.")
    parser.add_argument("spec", nargs="?", type=Path,
                        help="spec folder of the run (default build/signoff/bidquadmixer/spec), "
                             "with --band the folder of make band's runs (default build/band), "
                             "or with --compression make compression's CSV (default build/compression/compression.csv)")
    parser.add_argument("out", nargs="?", type=Path, default=ROOT / "doc", help="folder for the PNGs (default doc)")
    parser.add_argument("--config", type=Path, default=ROOT / "signoff/bidquadmixer.toml",
                        help="configuration that gives the corners and limits")
    parser.add_argument("--only", help=f"some of the plots, with commas between them: {', '.join(PLOTS)}")
    parser.add_argument("--band", action="store_true",
                        help=f"draw only {FILES['band']}, one curve per corner, from make band's runs")
    parser.add_argument("--smith", action="store_true",
                        help=f"draw only {FILES['smith']} from the Touchstone files and the spec folder's "
                             "s11_transient runs")
    parser.add_argument("--touchstone", type=Path, default=ROOT / "doc" / "touchstone",
                        help="folder of the Touchstone files for --smith (default doc/touchstone)")
    parser.add_argument("--compression", action="store_true",
                        help=f"draw only {FILES['compression']}, at {', '.join(COMPRESSION_CORNERS)}, "
                             "from make compression's CSV")
    args = parser.parse_args(argv)

    if args.spec is None:
        if args.band:
            args.spec = ROOT / "build/band"
        elif args.compression:
            args.spec = ROOT / "build/compression/compression.csv"
        else:
            args.spec = ROOT / "build/signoff/bidquadmixer/spec"
    single = [name for name in ("band", "smith", "compression") if getattr(args, name)]
    if len(single) > 1:
        parser.error(f"--{single[0]} does not go with --{single[1]}")
    if single:
        if args.only:
            parser.error(f"--only does not go with --{single[0]}")
        chosen = single
    else:
        chosen = args.only.split(",") if args.only else list(PLOTS)
        if unknown := [name for name in chosen if name not in PLOTS]:
            parser.error(f"no plot {', '.join(unknown)}; there are {', '.join(PLOTS)}")

    # read every plot's data before drawing any, so that a failed run leaves the old PNGs alone
    errors, found = [], {}
    try:
        corners, rows = read_config(args.config)
        if args.compression:
            if not args.spec.is_file():
                raise PlotError(f"{args.spec}: no such compression CSV")
        elif not args.spec.is_dir():
            raise PlotError(f"{args.spec}: no such {'band' if args.band else 'spec'} folder")
    except PlotError as error:
        print(f"plots: error: {error}", file=sys.stderr)
        return 1
    print(f"plots: {args.spec}, corners {', '.join(corners)}")
    readers = {**READERS, "smith": functools.partial(read_smith, touchstone_dir=args.touchstone)}
    for name in chosen:
        try:
            found[name] = readers[name](args.spec, corners, rows)
            print(f"  read {name} ({found[name]['source']})")
        except PlotError as error:
            errors.append(f"{name}: {error}")
            print(f"  read {name}: failed")
    if errors:
        for error in errors:
            print(f"plots: error: {error}", file=sys.stderr)
        print(f"plots: {len(errors)} of {len(chosen)} plots lack data, nothing written", file=sys.stderr)
        return 1

    # draw and write
    args.out.mkdir(parents=True, exist_ok=True)
    for name in chosen:
        path = args.out / FILES[name]
        figure = DRAWERS[name](found[name], corners)
        figure.tight_layout()
        figure.savefig(path, dpi=DPI)
        plt.close(figure)
        print(f"  wrote {path} ({path.stat().st_size // 1024} kB)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
