# RF port Touchstone files

import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import skrf

from bqm import fft
from bqm.fft import netlist_source

ROOT = Path(__file__).resolve().parents[1]
GENERATOR = "bqm/touchstone.py"
REFERENCE_OHMS = 100.0
BAND_HZ = (1.7e9, 1.9e9)
COLUMNS = ("s11mag", "s11_re", "s11_im")
FILE_NAME = "bqm_rf_{corner}.s1p"
FILE_PATTERN = re.compile(r"bqm_rf_(?P<corner>\w+)\.s1p")

# compare mode
MAGNITUDE_LIMIT_DB = 0.1
PHASE_LIMIT_DEG = 1.0
FREQUENCY_TOLERANCE = 1e-9

# a run's own checks: the dat columns against each other and against the printed figure
COLUMN_TOLERANCE_DB = 0.01
FIGURE_TOLERANCE_DB = 1e-3

RUN_TITLE = re.compile(r"(?m)^\* run at (?P<conditions>.*)$")


class TouchstoneError(Exception):
    pass


# run folders

def read_text(path):
    try:
        return Path(path).read_text(errors="replace")
    except OSError as error:
        raise TouchstoneError(f"cannot read {path}: {error.strerror}") from None


def judged_worst(folder):
    """The in-band worst S11 that the s11 bench printed, in dB."""
    found = re.findall(r"(?m)^s11_db\s*=\s*(\S+)", read_text(folder / "run.log"))
    if len(found) != 1:
        raise TouchstoneError(f"{folder / 'run.log'}: s11_db is printed {len(found)} times, not once")
    try:
        value = float(found[0])
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise TouchstoneError(f"{folder / 'run.log'}: s11_db is {found[0]!r}, not a number")
    return value


def read_run(folder):
    """Frequency, complex S11, conditions and netlist of one s11 run folder."""
    folder = Path(folder)
    try:
        columns = fft.read_waveform(folder / "s11.dat", COLUMNS, scale="frequency")
    except fft.ExtractionError as error:
        raise TouchstoneError(str(error)) from None
    frequency = columns["frequency"]
    s11 = columns["s11_re"] + 1j * columns["s11_im"]

    # check the sweep and the columns against each other
    if np.any(np.diff(frequency) <= 0) or not np.allclose([frequency[0], frequency[-1]], BAND_HZ, rtol=1e-6):
        raise TouchstoneError(f"{folder / 's11.dat'}: sweep runs {frequency[0]:.6g} to {frequency[-1]:.6g} Hz, "
                              f"not {BAND_HZ[0]:.6g} to {BAND_HZ[1]:.6g} Hz")
    if np.any(s11 == 0):
        raise TouchstoneError(f"{folder / 's11.dat'}: S11 is exactly zero")
    spread = np.abs(20 * np.log10(np.abs(s11)) - columns["s11mag"])
    if spread.max() > COLUMN_TOLERANCE_DB:
        at = frequency[int(np.argmax(spread))]
        raise TouchstoneError(f"{folder / 's11.dat'}: at {at / 1e9:.4f} GHz s11mag differs from "
                              f"s11_re and s11_im by {spread.max():.4f} dB")
    worst = judged_worst(folder)
    if abs(columns["s11mag"].max() - worst) > FIGURE_TOLERANCE_DB:
        raise TouchstoneError(f"{folder}: s11.dat peaks at {columns['s11mag'].max():.4f} dB "
                              f"but run.log gives s11_db = {worst:.4f}")

    # take the conditions that the deck was run at
    title = RUN_TITLE.search(read_text(folder / "run.sp"))
    if not title:
        raise TouchstoneError(f"{folder / 'run.sp'}: no '* run at ...' line")
    return {"frequency": frequency, "s11": s11, "conditions": title["conditions"],
            "source": netlist_source(read_text(folder / "cells.spice")), "folder": folder}


def find_runs(specs):
    """The s11 run folder of each corner, from one or more spec folders."""
    runs = {}
    for spec in map(Path, specs):
        bench = spec / "s11"
        if not bench.is_dir():
            raise TouchstoneError(f"{bench}: no runs of bench s11")
        for folder in sorted(path for path in bench.iterdir() if path.is_dir()):
            if folder.name in runs:
                raise TouchstoneError(f"{runs[folder.name]} and {folder} both run {folder.name}")
            runs[folder.name] = folder
    if not runs:
        raise TouchstoneError(f"no s11 run folders in {', '.join(map(str, specs))}")
    return runs


# tree

def git(*arguments):
    done = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise TouchstoneError(f"git {' '.join(arguments)}: {done.stderr.strip() or 'failed'}")
    return done.stdout


def tree_state():
    """Commit, its time and the tracked files that differ from it."""
    commit, seconds = git("log", "-1", "--format=%H %ct").split()
    changed = [line[3:] for line in git("status", "--porcelain", "--untracked-files=no").splitlines()]
    return {"commit": commit, "time": int(seconds), "changed": changed}


def describe_tree(tree, run=None):
    if run is not None and (run["folder"] / "run.sp").stat().st_mtime < tree["time"]:
        return f"unknown, the run predates git commit {tree['commit']}"
    if not tree["changed"]:
        return f"git commit {tree['commit']}, clean"
    count = len(tree["changed"])
    return f"git commit {tree['commit']}, dirty ({count} tracked file{'s' * (count > 1)} changed)"


# Touchstone files

def header_lines(corner, run, command, config, tree):
    return [
        f" bidquadmixer RF port (rf_p, rf_n), S11 against {REFERENCE_OHMS:g} ohm differential, LO static",
        f" Generated by {GENERATOR} from a run of the s11 bench; rerun it rather than editing this file.",
        f" Run: {command.replace('{corner}', corner)}",
        f" Configuration: {config}",
        f" Corner: {corner} ({run['conditions']})",
        f" Tree: {describe_tree(tree, run)}",
        f" Netlist: {run['source']}, with the coils and the wire loads between the cells as models",
    ]


def write_file(path, corner, run, command, config, tree):
    frequency = skrf.Frequency.from_f(run["frequency"], unit="Hz")
    network = skrf.Network(frequency=frequency, s=run["s11"].reshape(-1, 1, 1), z0=REFERENCE_OHMS,
                           name=f"bqm_rf_{corner}")
    network.comments = "\n".join(header_lines(corner, run, command, config, tree))
    network.write_touchstone(str(path), skrf_comment=False, form="ri",
                             format_spec_A="{:.8e}", format_spec_B="{:.8e}", format_spec_freq="{:.9e}")


def read_file(path):
    """Frequency, complex S11 and comment lines of a one-port file of ours."""
    path = Path(path)
    if not path.is_file():
        raise TouchstoneError(f"{path}: no such file")
    try:
        network = skrf.Network(str(path))
    except Exception as error:
        raise TouchstoneError(f"{path}: unreadable ({type(error).__name__}: {error})") from None
    if network.nports != 1 or len(network.f) < 2:
        raise TouchstoneError(f"{path}: {network.nports} ports and {len(network.f)} points, "
                              "not one port over a sweep")
    if not np.allclose(network.z0, REFERENCE_OHMS):
        raise TouchstoneError(f"{path}: reference {network.z0[0, 0].real:g} ohm, not {REFERENCE_OHMS:g} ohm")
    s11 = network.s[:, 0, 0]
    if not np.all(np.isfinite(s11)):
        raise TouchstoneError(f"{path}: S11 is not finite at every point")
    comments = [line[1:] for line in read_text(path).splitlines() if line.startswith("!")]
    return {"frequency": network.f, "s11": s11, "comments": comments}


def comment_field(data, name, path):
    found = [line.split(":", 1)[1].strip() for line in data["comments"] if line.strip().startswith(f"{name}:")]
    if len(found) != 1:
        raise TouchstoneError(f"{path}: {len(found)} '{name}:' comment lines, not one")
    return found[0]


def write_all(specs, out, command, config, known_tree=True):
    """Write one file per corner and return the corners, after reading every run.

    With known_tree, a run older than the commit is refused, because the files would then name a tree
    that need not be the one simulated.
    """
    tree = tree_state()
    runs = {}
    for corner, folder in find_runs(specs).items():
        runs[corner] = read_run(folder)
        if known_tree and describe_tree(tree, runs[corner]).startswith("unknown"):
            raise TouchstoneError(f"{folder}: the run predates commit {tree['commit'][:7]}, "
                                  "so the tree it simulated is unknown; rerun it")
        print(f"  read {folder} ({len(runs[corner]['frequency'])} points, {runs[corner]['source']})")

    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    for corner, run in runs.items():
        path = out / FILE_NAME.format(corner=corner)
        write_file(path, corner, run, command, config, tree)
        print(f"  wrote {path} (tree {describe_tree(tree, run)})")
    return list(runs)


# comparison

def differences(fresh, committed):
    """Magnitude difference in dB and phase difference in degrees, point by point."""
    magnitude = 20 * np.log10(np.abs(fresh)) - 20 * np.log10(np.abs(committed))
    phase = np.degrees(np.angle(fresh / committed))
    return magnitude, phase


def compare_file(corner, fresh_path, committed_path):
    """Fail on any point off by more than the limits; return the largest differences."""
    fresh, committed = read_file(fresh_path), read_file(committed_path)
    for first, second, path in ((fresh, committed, committed_path), (committed, fresh, fresh_path)):
        for hz in first["frequency"]:
            if not np.any(np.isclose(second["frequency"], hz, rtol=FREQUENCY_TOLERANCE, atol=0)):
                raise TouchstoneError(f"{corner}: {hz / 1e9:.4f} GHz is missing from {path}")
    if len(fresh["frequency"]) != len(committed["frequency"]):
        raise TouchstoneError(f"{corner}: {len(fresh['frequency'])} points in {fresh_path} against "
                              f"{len(committed['frequency'])} in {committed_path}")

    # compare both netlists and every point
    sources = [comment_field(data, "Netlist", path).split(",")[0]
               for data, path in ((fresh, fresh_path), (committed, committed_path))]
    if sources[0] != sources[1]:
        raise TouchstoneError(f"{corner}: the sign-off ran the {sources[0]}, {committed_path} the {sources[1]}")
    magnitude, phase = differences(fresh["s11"], committed["s11"])
    for index, hz in enumerate(fresh["frequency"]):
        if abs(magnitude[index]) > MAGNITUDE_LIMIT_DB or abs(phase[index]) > PHASE_LIMIT_DEG:
            raise TouchstoneError(f"{corner}: at {hz / 1e9:.4f} GHz S11 differs by {magnitude[index]:+.3f} dB "
                                  f"and {phase[index]:+.3f} deg (limits {MAGNITUDE_LIMIT_DB} dB, "
                                  f"{PHASE_LIMIT_DEG} deg)")
    worst_magnitude, worst_phase = int(np.argmax(np.abs(magnitude))), int(np.argmax(np.abs(phase)))
    return ((abs(magnitude[worst_magnitude]), fresh["frequency"][worst_magnitude]),
            (abs(phase[worst_phase]), fresh["frequency"][worst_phase]))


def compare_all(corners, fresh, committed):
    """Compare each fresh file with its committed one, every corner of either set."""
    committed_corners = sorted(FILE_PATTERN.fullmatch(path.name)["corner"] for path in Path(committed).glob("*.s1p")
                               if FILE_PATTERN.fullmatch(path.name))
    if missing := [corner for corner in corners if corner not in committed_corners]:
        raise TouchstoneError(f"corner {', '.join(missing)}: run by the sign-off but no file in {committed}")
    if extra := [corner for corner in committed_corners if corner not in corners]:
        raise TouchstoneError(f"corner {', '.join(extra)}: a file in {committed} but no s11 run of the sign-off")

    worst = {"magnitude": (0.0, None, None), "phase": (0.0, None, None)}
    for corner in corners:
        name = FILE_NAME.format(corner=corner)
        (magnitude, magnitude_hz), (phase, phase_hz) = compare_file(corner, Path(fresh) / name,
                                                                    Path(committed) / name)
        print(f"  {corner}: within {magnitude:.4f} dB and {phase:.4f} deg")
        if magnitude >= worst["magnitude"][0]:
            worst["magnitude"] = (magnitude, corner, magnitude_hz)
        if phase >= worst["phase"][0]:
            worst["phase"] = (phase, corner, phase_hz)
    return worst


# command line

def parse_arguments(argv):
    parser = argparse.ArgumentParser(prog="python3 -m bqm.touchstone",
                                     description="Write the RF port's S11 as Touchstone files, or compare "
                                                 "the sign-off's with the committed ones.")
    modes = parser.add_subparsers(dest="mode", required=True)

    mode = modes.add_parser("write", help="write one file per corner from s11 run folders")
    mode.add_argument("out", type=Path, help="folder for the files")
    mode.add_argument("spec", type=Path, nargs="+", help="spec folders that hold s11/CORNER run folders")
    mode.add_argument("--command", required=True, help="command that made the runs, {corner} for the corner")
    mode.add_argument("--config", required=True, help="configuration of the runs")

    mode = modes.add_parser("check", help="write the sign-off's files afresh and compare them with the committed")
    mode.add_argument("spec", type=Path, help="spec folder of the sign-off")
    mode.add_argument("--fresh", type=Path, default=ROOT / "build" / "touchstone", help="folder for the fresh files")
    mode.add_argument("--committed", type=Path, default=ROOT / "doc" / "touchstone", help="committed files")
    mode.add_argument("--command", required=True, help="command that made the sign-off's runs")
    mode.add_argument("--config", required=True, help="configuration of the sign-off")
    return parser.parse_args(argv)


def main(argv=None):
    args = parse_arguments(argv)
    try:
        if args.mode == "write":
            print(f"touchstone: writing {args.out} from {', '.join(map(str, args.spec))}")
            corners = write_all(args.spec, args.out, args.command, args.config)
            print(f"touchstone: wrote the files of {len(corners)} corners ({', '.join(corners)})")
            return 0

        print(f"touchstone: writing {args.fresh} from {args.spec}")
        corners = write_all([args.spec], args.fresh, args.command, args.config, known_tree=False)
        print(f"touchstone: comparing with {args.committed}")
        worst = compare_all(corners, args.fresh, args.committed)
    except TouchstoneError as error:
        print(f"touchstone: error: {error}", file=sys.stderr)
        return 1

    magnitude, magnitude_corner, magnitude_hz = worst["magnitude"]
    phase, phase_corner, phase_hz = worst["phase"]
    print(f"touchstone: all {len(corners)} corners within the limits; largest difference {magnitude:.4f} dB "
          f"({magnitude_corner} at {magnitude_hz / 1e9:.4f} GHz) and {phase:.4f} deg "
          f"({phase_corner} at {phase_hz / 1e9:.4f} GHz)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
