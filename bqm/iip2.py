# Second-order intercept extractor

import argparse
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from bqm.fft import ExtractionError, check_finite, check_window, print_figures, read_waveform, window_samples
from bqm.two_tone import available_dbm

LO_HZ = 1.8e9
RF_HZ = (1.83e9, 1.85e9)
TONE_HZ = (30e6, 50e6)
IM2_HZ = 20e6
WINDOW_S = 100e-9

# Every IF product of the two tones falls on a multiple of 10 MHz, so the fit takes those up to
# 100 MHz with the LO ripple, a DC level and a ramp.
IF_FIT_HZ = tuple(10e6 * k for k in range(1, 11)) + (LO_HZ, 2 * LO_HZ)

# The bench drives equal tones, so a larger spread means a broken source.
TONE_SPREAD_DB = 0.1

# The second run must carry the source reversed: its even part is at most this share of the odd.
REVERSAL_TOLERANCE = 1e-3

# A product within this of the mismatch-free schematic's even part is the method's floor, not the circuit's.
FLOOR_MARGIN_DB = 10.0

# acceptance of the worst and the median sample: the product's slope against a tone 6 dB lower,
# and its move at 5 ps steps and reltol 1e-5
CHECK_DBM = -31.0
SLOPE_RANGE = (1.8, 2.2)
STEP_MOVE_DB = 1.0

RUNS = ("iip2_pos.dat", "iip2_neg.dat")
COLUMNS = ("src", "if_i", "if_q")
CHANNELS = ("i", "q")


# fit

def fit_phasors(time, values, start, stop, frequencies):
    """Least-squares fit of a DC level, a ramp and a tone at each frequency over a window.

    Each sample is weighted by its share of the window, so the uneven steps of a transient count
    as the time they span. Returns each tone as X with values = Re(X exp(j 2 pi f t)).
    """
    check_window(time, start, stop, list(frequencies))
    t, x = window_samples(time, values, start, stop)
    weights = np.zeros_like(t)
    steps = np.diff(t)
    weights[:-1] += steps / 2
    weights[1:] += steps / 2

    # basis: DC, ramp, then cos and sin of each tone
    middle = 0.5 * (start + stop)
    columns = [np.ones_like(t), (t - middle) / (stop - start)]
    for hz in frequencies:
        columns += [np.cos(2 * np.pi * hz * t), np.sin(2 * np.pi * hz * t)]
    basis = np.stack(columns, axis=1)
    root = np.sqrt(weights)[:, None]
    coefficients, *_ = np.linalg.lstsq(basis * root, x * root[:, 0], rcond=None)

    # cos a + sin b is Re((a - jb) exp(j w t))
    return {hz: complex(coefficients[2 + 2 * k], -coefficients[3 + 2 * k]) for k, hz in enumerate(frequencies)}


def dbv(amplitude, what):
    if amplitude == 0:
        raise ExtractionError(f"{what} is exactly zero")
    return 20.0 * np.log10(amplitude)


# pair of runs

def check_pair(positive, negative):
    """Fail unless both runs span the same time."""
    spans = [(run["time"][0], run["time"][-1]) for run in (positive, negative)]
    step = min(np.median(np.diff(run["time"])) for run in (positive, negative))
    if abs(spans[0][0] - spans[1][0]) > step or abs(spans[0][1] - spans[1][1]) > step:
        raise ExtractionError(f"the runs of the pair span {spans[0][0]:.9g} to {spans[0][1]:.9g} s and "
                              f"{spans[1][0]:.9g} to {spans[1][1]:.9g} s, not the same time")


def intercept(positive, negative, start):
    """Input power per tone, tone and product levels of both channels, and their IIP2.

    The product is read from the even part of the pair, (y(v) + y(-v)) / 2, and the tones from the
    odd part, (y(v) - y(-v)) / 2, so that what flips with the RF source is never read as a product.
    """
    check_pair(positive, negative)
    stop = start + WINDOW_S

    # source tones, odd, and the reversal, whose even part must vanish
    runs = [fit_phasors(run["time"], run["src"], start, stop, RF_HZ) for run in (positive, negative)]
    sources = []
    for hz in RF_HZ:
        odd = 0.5 * (runs[0][hz] - runs[1][hz])
        even = 0.5 * (runs[0][hz] + runs[1][hz])
        if abs(even) > REVERSAL_TOLERANCE * abs(odd):
            raise ExtractionError(f"the source tone at {hz / 1e9:g} GHz is not reversed in the second run "
                                  f"(even part {abs(even):.4g} V against odd {abs(odd):.4g} V)")
        sources.append(available_dbm(dbv(abs(odd), "source tone")))
    if abs(sources[0] - sources[1]) > TONE_SPREAD_DB:
        raise ExtractionError(f"source tones are {sources[0]:.3f} and {sources[1]:.3f} dBm, not equal")
    pin = float(np.mean(sources))
    figures = {"pin_dbm": pin}

    # each channel's tones from the odd part and product from the even part
    for channel in CHANNELS:
        what = f"IF_{channel.upper()}"
        runs = [fit_phasors(run["time"], run[f"if_{channel}"], start, stop, IF_FIT_HZ) for run in (positive, negative)]
        tones = [dbv(abs(0.5 * (runs[0][hz] - runs[1][hz])), f"{what} tone at {hz / 1e6:g} MHz") for hz in TONE_HZ]
        product = dbv(abs(0.5 * (runs[0][IM2_HZ] + runs[1][IM2_HZ])), f"{what} product at 20 MHz")
        odd = abs(0.5 * (runs[0][IM2_HZ] - runs[1][IM2_HZ]))
        tone = float(np.mean(tones))
        figures[f"tone_{channel}_dbv"] = tone
        figures[f"im2_{channel}_dbv"] = product
        figures[f"odd_{channel}_dbv"] = dbv(odd, f"{what} odd part at 20 MHz")
        figures[f"iip2_{channel}_dbm"] = pin + tone - product

    figures["iip2_dbm"] = min(figures[f"iip2_{channel}_dbm"] for channel in CHANNELS)
    return figures


def read_pair(folder):
    return [read_waveform(os.path.join(folder, name), COLUMNS) for name in RUNS]


def pair_figures(folder, start):
    return intercept(*read_pair(folder), start)


# samples, floor and systematic figure

def sample_folders(folder, corner="tt"):
    """Sample run folders of one corner, in sample order."""
    runs = sorted(Path(folder).glob(f"{corner}_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if not runs:
        raise ExtractionError(f"{folder}: no samples at {corner}")
    return runs


def sample_number(folder):
    return int(Path(folder).name.rsplit("_", 1)[1])


def ranked(figures, channel):
    """Worst and median sample of one channel: the lowest IIP2 and the lower middle one."""
    order = sorted(figures, key=lambda sample: figures[sample][f"iip2_{channel}_dbm"])
    return order[0], order[(len(order) - 1) // 2]


def bound(figures, channel, floor):
    """'at least' where the sample's product lies within FLOOR_MARGIN_DB of the floor, else ''."""
    return "at least " if figures[f"im2_{channel}_dbv"] < floor[f"im2_{channel}_dbv"] + FLOOR_MARGIN_DB else ""


# reruns of one sample's own deck

def edit_once(text, old, new, what):
    count = text.count(old)
    if count != 1:
        raise ExtractionError(f"{what}: '{old.strip()}' stands {count} times in the deck, not once")
    return text.replace(old, new)


def rerun(sample, folder, spiceinit, level_dbm=None, fine=False):
    """Run a sample's own deck again in a folder of its own, at another level or at 5 ps and reltol 1e-5.

    The deck keeps its seed and its cells, so the run draws the sample's own mismatch.
    """
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    text = (Path(sample) / "run.sp").read_text()
    what = f"{sample}/run.sp"
    if level_dbm is not None:
        text, count = re.subn(r"(?m)^\.param pin_dbm\s*=\s*\S+\s*$", f".param pin_dbm={level_dbm:g}", text)
        if count != 1:
            raise ExtractionError(f"{what}: the pin_dbm parameter stands {count} times in the deck, not once")
    if fine:
        text = edit_once(text, "set step = 10p", "set step = 5p", what)
        text = edit_once(text, "reltol=1e-4", "reltol=1e-5", what)
    (folder / "run.sp").write_text(text)
    shutil.copy(Path(sample) / "cells.spice", folder / "cells.spice")
    shutil.copy(spiceinit, folder / ".spiceinit")

    print(f"iip2: running {folder}", flush=True)
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise ExtractionError(f"ngspice exited with {result.returncode} in {folder}, see run.log")
    for line in (folder / "run.log").read_text().splitlines():
        if re.match(r"\s*(Error|error):|.*(singular matrix|Timestep too small)", line):
            raise ExtractionError(f"{folder}/run.log: {line.strip()}")
    return folder


def check_samples(chosen, samples, checks, spiceinit, start, jobs):
    """The product's slope against a level 6 dB lower and its move at the finer step, for each chosen sample."""
    tasks = {}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        for number in sorted(chosen):
            source = samples[number]
            tasks[number, "level"] = pool.submit(rerun, source, Path(checks) / f"tt_sample_{number}_level",
                                                 spiceinit, level_dbm=CHECK_DBM)
            tasks[number, "fine"] = pool.submit(rerun, source, Path(checks) / f"tt_sample_{number}_fine",
                                                spiceinit, fine=True)
        folders = {key: task.result() for key, task in tasks.items()}
    return {key: pair_figures(folder, start) for key, folder in folders.items()}


def acceptance(base, level, fine, channel):
    """Slope of the product against the input between the two levels, its move at the finer step,
    and whether both hold."""
    change = base["pin_dbm"] - level["pin_dbm"]
    if change < 1.0:
        raise ExtractionError(f"the check level is {level['pin_dbm']:.2f} dBm against {base['pin_dbm']:.2f} dBm, "
                              f"not lower by 1 dB or more")
    slope = (base[f"im2_{channel}_dbv"] - level[f"im2_{channel}_dbv"]) / change
    move = fine[f"im2_{channel}_dbv"] - base[f"im2_{channel}_dbv"]
    accepted = SLOPE_RANGE[0] <= slope <= SLOPE_RANGE[1] and abs(move) < STEP_MOVE_DB
    return slope, move, accepted


def summary(samples_folder, systematic_folder, floor_folder, checks, spiceinit, start, jobs):
    """Print the floor, the systematic figure, and the worst and median sample of each channel with
    their checks. Returns False where a check fails."""
    floor = pair_figures(floor_folder, start)
    systematic = pair_figures(systematic_folder, start)
    samples = {sample_number(folder): folder for folder in sample_folders(samples_folder)}
    figures = {}
    for number, folder in samples.items():
        print(f"iip2: reading sample {number}", flush=True)
        figures[number] = pair_figures(folder, start)

    print(f"iip2 floor, mismatch-free schematic: product I {floor['im2_i_dbv']:.2f} dBV, "
          f"Q {floor['im2_q_dbv']:.2f} dBV at {floor['pin_dbm']:.2f} dBm a tone "
          f"(IIP2 I {floor['iip2_i_dbm']:.2f} dBm, Q {floor['iip2_q_dbm']:.2f} dBm)")
    print(f"iip2 systematic, mismatch-free extracted: "
          f"I {bound(systematic, 'i', floor)}{systematic['iip2_i_dbm']:.2f} dBm, "
          f"Q {bound(systematic, 'q', floor)}{systematic['iip2_q_dbm']:.2f} dBm")

    # worst and median of each channel
    chosen = {}
    for channel in CHANNELS:
        worst, median = ranked(figures, channel)
        values = [figures[number][f"iip2_{channel}_dbm"] for number in figures]
        chosen[channel] = (worst, median)
        print(f"iip2 {channel.upper()} over {len(values)} samples: worst {bound(figures[worst], channel, floor)}"
              f"{figures[worst][f'iip2_{channel}_dbm']:.2f} dBm (sample {worst}), median {np.median(values):.2f} dBm, "
              f"lower middle {bound(figures[median], channel, floor)}{figures[median][f'iip2_{channel}_dbm']:.2f} dBm "
              f"(sample {median})")
        for number in sorted(figures):
            sample = figures[number]
            print(f"iip2 {channel.upper()} sample {number}: {bound(sample, channel, floor)}"
                  f"{sample[f'iip2_{channel}_dbm']:.2f} dBm, product {sample[f'im2_{channel}_dbv']:.2f} dBV")

    # checks of the chosen samples
    numbers = {number for pair in chosen.values() for number in pair}
    reruns = check_samples(numbers, samples, checks, spiceinit, start, jobs)
    passed = True
    for channel in CHANNELS:
        for role, number in zip(("worst", "median"), chosen[channel]):
            level, fine = reruns[number, "level"], reruns[number, "fine"]
            slope, move, accepted = acceptance(figures[number], level, fine, channel)
            passed &= accepted
            print(f"iip2 {channel.upper()} {role} sample {number}: product slope {slope:.2f} dB/dB "
                  f"(from {level['pin_dbm']:.2f} dBm), move at 5 ps and reltol 1e-5 {move:+.2f} dB: "
                  f"{'accepted' if accepted else 'not accepted'}")
    return passed


# command line

def parse_arguments(argv):
    parser = argparse.ArgumentParser(prog="python3 -m bqm.iip2",
                                     description="Extract the second-order intercept from pairs of two-tone runs.")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("pair", help="figures of one pair of runs")
    command.add_argument("--start", type=float, required=True, help="window start (s)")
    command.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR)")

    command = commands.add_parser("summary", help="floor, systematic figure, and the samples with their checks")
    command.add_argument("--start", type=float, required=True, help="window start (s)")
    command.add_argument("--samples", required=True, help="the bench's folder of mismatch samples")
    command.add_argument("--systematic", required=True, help="run folder of the mismatch-free extracted tree")
    command.add_argument("--floor", required=True, help="run folder of the mismatch-free schematic")
    command.add_argument("--checks", required=True, help="folder for the reruns of the chosen samples")
    command.add_argument("--spiceinit", required=True, help="the sign-off run's .spiceinit")
    command.add_argument("-j", "--jobs", type=int, default=1, help="reruns side by side")
    return parser.parse_args(argv)


def main(argv=None):
    args = parse_arguments(argv)
    try:
        if args.command == "pair":
            folder = args.dir or os.environ.get("SIGNOFF_DIR")
            if not folder:
                raise ExtractionError("no run folder, set SIGNOFF_DIR or pass --dir")
            figures = pair_figures(folder, args.start)
            check_finite(figures)
            print_figures(figures)
            return 0
        passed = summary(args.samples, args.systematic, args.floor, args.checks, args.spiceinit, args.start,
                         args.jobs)
    except ExtractionError as exc:
        print(f"bqm.iip2: {exc}", file=sys.stderr)
        return 1
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
