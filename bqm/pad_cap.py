# Pad capacitance budget of the RF pins

import argparse
import math
import re
import sys
from pathlib import Path

from bqm import touchstone
from bqm.touchstone import TouchstoneError, read_text

LEVELS_DB = (-10.0, -8.0)
COIL_CAP_F = 150e-15
RUN_NAME = re.compile(r"(?P<corner>\w+?)_cpad_(?P<cpad>[^_]+)_lg_(?P<lg>[^_]+)")
WORST = re.compile(r"(?m)^s11_db\s*=\s*(\S+)\s+at=\s*(\S+)")
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


# run folders

def spice_number(text):
    """A SPICE value such as 150f, 8.2n or 1.5e-13, as a float."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise TouchstoneError(f"{text!r} is not a SPICE number")
    return float(match[1]) * SUFFIXES.get(match[2], 1.0)


def capacitance(text):
    try:
        return spice_number(text)
    except TouchstoneError as error:
        raise argparse.ArgumentTypeError(str(error)) from None


def read_point(folder):
    """Corner, pad capacitance, gate coil and in-band worst S11 of one s11_pad run."""
    name = RUN_NAME.fullmatch(folder.name)
    if not name:
        raise TouchstoneError(f"{folder}: name is not CORNER_cpad_C_lg_L")
    corner, cpad, lg = name["corner"], spice_number(name["cpad"]), spice_number(name["lg"])

    # check the deck's own parameters against the name
    deck = read_text(folder / "run.sp")
    for parameter, value in (("cpad", cpad), ("lg", lg)):
        found = re.findall(rf"(?m)^\.param {parameter}=(\S+)$", deck)
        if not found or not math.isclose(spice_number(found[-1]), value, rel_tol=1e-9, abs_tol=1e-18):
            raise TouchstoneError(f"{folder / 'run.sp'}: {parameter} is not {name[parameter]}")

    # take the worst S11 that the bench printed
    found = WORST.findall(read_text(folder / "run.log"))
    if len(found) != 1:
        raise TouchstoneError(f"{folder / 'run.log'}: s11_db is printed {len(found)} times, not once")
    try:
        worst, at = float(found[0][0]), float(found[0][1])
    except ValueError:
        worst = at = math.nan
    if not (math.isfinite(worst) and math.isfinite(at)):
        raise TouchstoneError(f"{folder / 'run.log'}: s11_db is {' at '.join(found[0])}, not a number")
    source = touchstone.netlist_source(read_text(folder / "cells.spice"))
    return {"corner": corner, "cpad": cpad, "lg": lg, "worst": worst, "at": at, "source": source}


def read_sweep(folder):
    """Every run of a sweep, keyed by (corner, cpad, lg)."""
    folder = Path(folder)
    runs = sorted(path for path in folder.iterdir() if path.is_dir()) if folder.is_dir() else []
    if not runs:
        raise TouchstoneError(f"{folder}: no s11_pad run folders")
    points = {}
    for run in runs:
        point = read_point(run)
        key = (point["corner"], point["cpad"], point["lg"])
        if key in points:
            raise TouchstoneError(f"{run}: a second run of {point['corner']} at {point['cpad'] * 1e15:g} fF "
                                  f"and {point['lg'] * 1e9:g} nH")
        points[key] = point
    print(f"  read {folder} ({len(points)} runs)")
    return points


# findings

def tolerance(curve, level):
    """Capacitance at which the worst S11 first reaches `level`, linear between the two sweep points about it.

    `curve` is a list of (capacitance, worst S11) in rising capacitance. Returns (capacitance, below, above),
    with below None where the first point already reaches the level, and (None, last point, None) where no
    point does.
    """
    if curve[0][1] >= level:
        return curve[0][0], None, curve[0]
    for below, above in zip(curve, curve[1:]):
        if above[1] >= level:
            share = (level - below[1]) / (above[1] - below[1])
            return below[0] + share * (above[0] - below[0]), below, above
    return None, curve[-1], None


def restoring(curve, target):
    """Coil values of a (coil, worst S11) curve whose worst S11 is at or below `target`."""
    return [coil for coil, worst in curve if worst <= target]


def describe_tolerance(corner, level, found):
    value, below, above = found
    if value is None:
        return f"{corner} stays below {level:g} dB up to {below[0] * 1e15:g} fF ({below[1]:.2f} dB there)"
    if below is None:
        return f"{corner} is at {above[1]:.2f} dB, at or above {level:g} dB, already at {value * 1e15:g} fF"
    return (f"{corner} reaches {level:g} dB at {value * 1e15:.0f} fF (between {below[0] * 1e15:g} fF, "
            f"{below[1]:.2f} dB and {above[0] * 1e15:g} fF, {above[1]:.2f} dB)")


def single(values, what, where):
    if len(values) != 1:
        raise TouchstoneError(f"{where}: {len(values)} values of {what}, not one")
    return next(iter(values))


def report(sweep, coil, coil_cap=COIL_CAP_F):
    """Print the capacitance and coil tables and what they give."""
    sources = {point["source"] for point in [*sweep.values(), *coil.values()]}
    source = single(sources, "the netlist", "the runs")
    corners = list(dict.fromkeys(corner for corner, _, _ in sweep))
    lg = single({lg for _, _, lg in sweep}, "the gate coil", "the capacitance sweep")
    capacitances = sorted({cpad for _, cpad, _ in sweep})
    if capacitances[0] != 0:
        raise TouchstoneError("the capacitance sweep has no 0 fF run")
    missing = [f"{corner} at {cpad * 1e15:g} fF" for corner in corners for cpad in capacitances
               if (corner, cpad, lg) not in sweep]
    if missing:
        raise TouchstoneError(f"the capacitance sweep has no run of {', '.join(missing)}")

    print(f"pad_cap: worst S11 from 1.7 to 1.9 GHz, LO static, {source}, gate coil {lg * 1e9:g} nH")
    print("| Pad capacitance a pin | " + " | ".join(corners) + " |")
    print("|---|" + "---|" * len(corners))
    for cpad in capacitances:
        print(f"| {cpad * 1e15:g} fF | " + " | ".join(f"{sweep[corner, cpad, lg]['worst']:.2f} dB"
                                                    for corner in corners) + " |")
    for corner in corners:
        curve = [(cpad, sweep[corner, cpad, lg]["worst"]) for cpad in capacitances]
        for level in LEVELS_DB:
            print("  " + describe_tolerance(corner, level, tolerance(curve, level)))

    # coil sweep at one capacitance
    coils = sorted({point_lg for _, cpad, point_lg in coil if math.isclose(cpad, coil_cap, rel_tol=1e-9)})
    if len(coils) < 2:
        raise TouchstoneError(f"the coil sweep has {len(coils)} coil values at {coil_cap * 1e15:g} fF")
    points = {(corner, point_lg): point for (corner, cpad, point_lg), point in coil.items()
              if math.isclose(cpad, coil_cap, rel_tol=1e-9)}
    missing = [f"{corner} at {value * 1e9:g} nH" for corner in corners for value in coils
               if (corner, value) not in points]
    if missing:
        raise TouchstoneError(f"the coil sweep has no run of {', '.join(missing)}")

    print(f"pad_cap: worst S11 with {coil_cap * 1e15:g} fF a pin against the gate coil, {source}")
    print("| Gate coil | " + " | ".join(corners) + " |")
    print("|---|" + "---|" * len(corners))
    for value in coils:
        print(f"| {value * 1e9:g} nH | " + " | ".join(f"{points[corner, value]['worst']:.2f} dB"
                                                   for corner in corners) + " |")
    common = set(coils)
    for corner in corners:
        target = sweep[corner, 0.0, lg]["worst"]
        found = restoring([(value, points[corner, value]["worst"]) for value in coils], target)
        common &= set(found)
        if found:
            print(f"  {corner} is back to its 0 fF figure ({target:.2f} dB) or better with "
                  f"{', '.join(f'{value * 1e9:g}' for value in found)} nH")
        else:
            print(f"  {corner} is back to its 0 fF figure ({target:.2f} dB) with none of the coils")
    if not common:
        print("  no coil restores every corner")
        return 0
    best = min(common, key=lambda value: max(points[corner, value]["worst"] for corner in corners))
    nearest = min(common, key=lambda value: abs(value - lg))
    for name, value in (("nearest to the present coil", nearest), ("best", best)):
        figures = ", ".join(f"{corner} {points[corner, value]['worst']:.2f} dB" for corner in corners)
        print(f"  every corner restored, {name}: {value * 1e9:g} nH ({figures})")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bqm.pad_cap",
                                     description="Print the worst in-band S11 against the RF pins' pad "
                                                 "capacitance and against the gate coil.")
    parser.add_argument("sweep", type=Path, help="s11_pad run folders of the capacitance sweep")
    parser.add_argument("coil", type=Path, help="s11_pad run folders of the coil sweep")
    parser.add_argument("--coil-cap", type=capacitance, default=COIL_CAP_F,
                        help="pad capacitance of the coil sweep (default 150f)")
    args = parser.parse_args(argv)

    try:
        print(f"pad_cap: reading {args.sweep} and {args.coil}")
        return report(read_sweep(args.sweep), read_sweep(args.coil), args.coil_cap)
    except TouchstoneError as error:
        print(f"pad_cap: error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
