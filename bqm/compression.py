# Input compression reader

import argparse
import csv
import math
import re
import sys
from pathlib import Path

import numpy as np

from bqm.fft import (GAIN_WINDOW_S, IF_HZ, LO_HZ, RF_HZ, ExtractionError, check_window, netlist_source, phasor,
                     read_waveform)

CORNERS = ("tt", "ss", "ss_cold", "ff", "ff_hot", "ss_rc_low_hot")
LEVELS_DBM = (-30.0, -20.0, -15.0, -12.0, -10.0, -5.0)
REFERENCE_DBM = -30.0
COMPRESSION_DB = 1.0
START_S = 60e-9
SOURCE_OHMS = 100.0
COLUMNS = ("rf", "if_i", "if_q", "vs")
CSV_FIELDS = ("corner", "netlist", "prf_dbm", "cg_i_db", "cg_q_db", "cg_min_db", "p1db_dbm", "low_dbm", "high_dbm")

# The source EMF must give the level in the folder's name. A wider spread means --at never reached the deck.
LEVEL_TOLERANCE_DB = 0.05

RUN = re.compile(r"(?P<corner>\w+)@(?P<level>[^@]+)")
POINT = re.compile(r"(?P<corner>\w+?)_prf_dbm_(?P<level>[^_]+)")


# gains

def available_dbm(emf_peak):
    """Available power of a source of this peak EMF into a matched 100 ohm port."""
    return 10.0 * math.log10(emf_peak ** 2 / (8.0 * SOURCE_OHMS) / 1e-3)


def gains(waves, start=START_S):
    """I and Q gain against half the source EMF and against the port voltage, and the EMF's available power."""
    stop = start + GAIN_WINDOW_S
    time = waves["time"]
    check_window(time, start, stop, [RF_HZ, LO_HZ, IF_HZ])

    emf = abs(phasor(time, waves["vs"], RF_HZ, start, stop))
    port = abs(phasor(time, waves["rf"], RF_HZ, start, stop))
    if emf == 0 or port == 0:
        raise ExtractionError("RF tone at the source or the port is exactly zero")

    found = {"available_dbm": available_dbm(emf)}
    for channel in ("i", "q"):
        output = abs(phasor(time, waves[f"if_{channel}"], IF_HZ, start, stop))
        if output == 0:
            raise ExtractionError(f"IF_{channel.upper()} is exactly zero")
        found[f"cg_{channel}_db"] = 20.0 * math.log10(output / (emf / 2.0))
        found[f"port_{channel}_db"] = 20.0 * math.log10(output / port)
    return found


def input_p1db(levels, gains_i, gains_q, reference=REFERENCE_DBM, drop=COMPRESSION_DB):
    """Input power at which the worse channel falls `drop` dB below its own gain at `reference`,
    and the two measured levels that bracket it."""
    levels = np.asarray(levels, dtype=float)
    order = np.argsort(levels)
    levels = levels[order]
    gains_i, gains_q = np.asarray(gains_i, dtype=float)[order], np.asarray(gains_q, dtype=float)[order]
    at = np.flatnonzero(np.isclose(levels, reference))
    if at.size != 1:
        raise ExtractionError(f"no run at the reference level {reference:g} dBm")

    # worse compression of the two channels at each level
    compression = np.maximum(gains_i[at[0]] - gains_i, gains_q[at[0]] - gains_q)

    # interpolate over the first pair that brackets the drop
    for index in range(at[0] + 1, len(levels)):
        if compression[index] >= drop:
            low, high = levels[index - 1], levels[index]
            share = (drop - compression[index - 1]) / (compression[index] - compression[index - 1])
            return float(low + share * (high - low)), float(low), float(high)
    raise ExtractionError(f"the gain falls at most {compression.max():.3f} dB below its {reference:g} dBm value "
                          f"up to {levels[-1]:g} dBm, not {drop:g} dB")


# run folders

def read_level(path, text):
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise ExtractionError(f"{path}: {text!r} in the name is not a level in dBm")
    return value


def run_folder(folder):
    """Corner, level and deck folder of one run of make compression, its two names checked against each other."""
    outer = RUN.fullmatch(folder.name)
    if not outer:
        raise ExtractionError(f"{folder}: name is not CORNER@DBM")
    corner, level = outer["corner"], read_level(folder, outer["level"])
    bench = folder / "spec" / "conversion"
    runs = sorted(path for path in bench.iterdir() if path.is_dir()) if bench.is_dir() else []
    if len(runs) != 1:
        raise ExtractionError(f"{bench}: {len(runs)} run folders of bench conversion, not one")

    # check the deck folder's own name
    inner = POINT.fullmatch(runs[0].name)
    if not inner:
        raise ExtractionError(f"{runs[0]}: name is not CORNER_prf_dbm_DBM")
    if inner["corner"] != corner or read_level(runs[0], inner["level"]) != level:
        raise ExtractionError(f"{runs[0]}: name does not give {corner} at {level:g} dBm as {folder.name} does")
    return corner, level, runs[0]


def run_source(run):
    path = run / "cells.spice"
    try:
        return netlist_source(path.read_text(errors="replace"))
    except OSError as error:
        raise ExtractionError(f"cannot read {path}: {error.strerror}") from None


def read_run(run, level):
    """Gains of one run, its source EMF checked against its level."""
    path = run / "conversion.dat"
    try:
        found = gains(read_waveform(path, COLUMNS))
    except ExtractionError as error:
        raise ExtractionError(f"{path}: {error}") from None
    if abs(found["available_dbm"] - level) > LEVEL_TOLERANCE_DB:
        raise ExtractionError(f"{path}: the source EMF gives {found['available_dbm']:.3f} dBm, not {level:g} dBm")
    found["netlist"] = run_source(run)
    return found


def read_runs(root, corners, levels):
    """Gains at every corner and level, and each corner's P1dB."""
    if not root.is_dir():
        raise ExtractionError(f"{root}: no such folder")
    runs = {}
    for folder in sorted(path for path in root.iterdir() if path.is_dir()):
        corner, level, run = run_folder(folder)
        if corner in corners and level in levels:
            runs[corner, level] = run
        else:
            print(f"compression: {folder.name} is not among the corners and levels asked for, left out")

    # check that every run is there
    missing = [f"{corner} at {', '.join(f'{level:g}' for level in levels if (corner, level) not in runs)} dBm"
               for corner in corners if any((corner, level) not in runs for level in levels)]
    if missing:
        raise ExtractionError(f"{root}: no run of {'; '.join(missing)}")

    # read every run, then each corner's P1dB
    table = {}
    for corner in corners:
        points = []
        for level in levels:
            found = read_run(runs[corner, level], level)
            print(f"compression: {corner} at {level:g} dBm: I {found['cg_i_db']:.3f} dB, Q {found['cg_q_db']:.3f} dB "
                  f"from the EMF, lower {min(found['port_i_db'], found['port_q_db']):.3f} dB from the port "
                  f"({found['netlist']})")
            points.append(found)
        try:
            p1db = input_p1db(levels, [point["cg_i_db"] for point in points], [point["cg_q_db"] for point in points])
        except ExtractionError as error:
            raise ExtractionError(f"{corner}: {error}") from None
        table[corner] = {"levels": list(levels), "points": points, "p1db": p1db}
    return table


# output

def print_table(table, levels):
    print()
    print("Conversion gain against half the source EMF, I / Q (dB), and input P1dB")
    print(f"{'corner':<14}" + "".join(f"{f'{level:g} dBm':>16}" for level in levels) + f"{'P1dB':>12}  between")
    for corner, row in table.items():
        cells = "".join(f"{point['cg_i_db']:>8.2f} /{point['cg_q_db']:>6.2f}" for point in row["points"])
        p1db, low, high = row["p1db"]
        print(f"{corner:<14}{cells}{p1db:>8.2f} dBm  {low:g} and {high:g} dBm")


def write_csv(table, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(CSV_FIELDS)
        for corner, row in table.items():
            p1db, low, high = row["p1db"]
            for level, point in zip(row["levels"], row["points"]):
                writer.writerow([corner, point["netlist"], f"{level:g}", f"{point['cg_i_db']:.4f}",
                                 f"{point['cg_q_db']:.4f}", f"{min(point['cg_i_db'], point['cg_q_db']):.4f}",
                                 f"{p1db:.3f}", f"{low:g}", f"{high:g}"])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bqm.compression",
                                     description="Input 1 dB compression from the conversion runs of make compression.")
    parser.add_argument("root", type=Path, help="folder of the runs, each named CORNER@DBM")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), help="corners to read")
    parser.add_argument("--levels", nargs="+", type=float, default=list(LEVELS_DBM),
                        help="available input powers to read (dBm), the reference among them")
    parser.add_argument("--csv", type=Path, help="write the gains and P1dB to this CSV file")
    args = parser.parse_args(argv)

    levels = sorted(set(args.levels))
    try:
        if REFERENCE_DBM not in levels:
            raise ExtractionError(f"the levels must include the reference, {REFERENCE_DBM:g} dBm")
        print(f"compression: {args.root}, corners {', '.join(args.corners)}, "
              f"levels {', '.join(f'{level:g}' for level in levels)} dBm")
        table = read_runs(args.root, args.corners, levels)
    except ExtractionError as error:
        print(f"bqm.compression: {error}", file=sys.stderr)
        return 1

    print_table(table, levels)
    if args.csv:
        write_csv(table, args.csv)
        print(f"compression: wrote {args.csv}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
