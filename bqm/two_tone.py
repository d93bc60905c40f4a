# Two-tone IIP3 extractor

import argparse
import os
import sys

import numpy as np

from bqm.fft import ExtractionError, check_finite, check_window, phasor, print_figures, read_waveform

LO_HZ = 1.8e9
RF_HZ = (1.82e9, 1.822e9)
IF_HZ = (20e6, 22e6)
IM3_HZ = (18e6, 24e6)
WINDOW_S = 500e-9
SOURCE_OHMS = 100.0

# Only mixing products of order ten or more fall on these 2 MHz bins, so their level is the
# floor under the products, numerical error and what is left of the start-up transient.
FLOOR_HZ = (10e6, 32e6)

# The bench drives equal tones, so a larger spread means a broken source.
TONE_SPREAD_DB = 0.1

WAVEFORM = "two_tone.dat"
COLUMNS = ("src", "if_i", "if_q")
CHANNELS = ("i", "q")


# levels

def level_dbv(time, values, frequency, start, stop, what):
    """Level of one tone in dB relative to 1 V peak."""
    amplitude = abs(phasor(time, values, frequency, start, stop))
    if amplitude == 0:
        raise ExtractionError(f"{what} at {frequency / 1e6:g} MHz is exactly zero")
    return 20.0 * np.log10(amplitude)


def available_dbm(emf_dbv):
    """Available power of a source of this EMF into the matched port, P = V^2 / (8 R)."""
    return emf_dbv - 10.0 * np.log10(8.0 * SOURCE_OHMS * 1e-3)


# figures

def intermodulation(waves, start):
    """Input power, fundamental, IM3 and floor of both channels, and their IIP3.

    The fundamental and IM3 levels are the means in dB of the two tones and of the two
    products, so each IIP3 is the mean of the lower and the upper side's.
    """
    stop = start + WINDOW_S
    time = waves["time"]
    check_window(time, start, stop, [LO_HZ, *RF_HZ, *IF_HZ, *IM3_HZ, *FLOOR_HZ])

    # measure the source tones
    sources = [available_dbm(level_dbv(time, waves["src"], hz, start, stop, "source tone")) for hz in RF_HZ]
    if abs(sources[0] - sources[1]) > TONE_SPREAD_DB:
        raise ExtractionError(f"source tones are {sources[0]:.3f} and {sources[1]:.3f} dBm, not equal")
    pin = float(np.mean(sources))
    figures = {"pin_dbm": pin}

    # measure each channel
    for channel in CHANNELS:
        values = waves[f"if_{channel}"]
        what = f"IF_{channel.upper()}"
        fundamental = np.mean([level_dbv(time, values, hz, start, stop, what) for hz in IF_HZ])
        im3 = np.mean([level_dbv(time, values, hz, start, stop, what) for hz in IM3_HZ])
        floor = max(level_dbv(time, values, hz, start, stop, what) for hz in FLOOR_HZ)
        figures[f"fund_{channel}_dbv"] = fundamental
        figures[f"im3_{channel}_dbv"] = im3
        figures[f"floor_{channel}_dbv"] = floor
        figures[f"iip3_{channel}_dbm"] = pin + (fundamental - im3) / 2.0

    figures["iip3_dbm"] = min(figures[f"iip3_{channel}_dbm"] for channel in CHANNELS)
    return figures


def slopes(runs):
    """Slopes in dB/dB of the fundamental and IM3 against input power, fitted over the runs."""
    pins = [figures["pin_dbm"] for figures in runs]
    if max(pins) - min(pins) < 1.0:
        raise ExtractionError(f"input levels {', '.join(f'{pin:.2f}' for pin in pins)} dBm are less than 1 dB apart")
    result = {}
    for channel in CHANNELS:
        for kind in ("fund", "im3"):
            levels = [figures[f"{kind}_{channel}_dbv"] for figures in runs]
            result[f"{kind}_slope_{channel}"] = float(np.polyfit(pins, levels, 1)[0])
    return result


# command line

def parse_arguments(argv):
    parser = argparse.ArgumentParser(prog="python3 -m bqm.two_tone",
                                     description="Extract the two-tone IIP3 from a transient waveform.")
    parser.add_argument("--start", type=float, required=True, help="window start (s)")
    folders = parser.add_mutually_exclusive_group()
    folders.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR)")
    folders.add_argument("--slope", nargs="+", metavar="DIR",
                         help="run folders at two or more levels: print the slopes instead")
    return parser.parse_args(argv)


def run_figures(folder, start):
    return intermodulation(read_waveform(os.path.join(folder, WAVEFORM), COLUMNS), start)


def main(argv=None):
    args = parse_arguments(argv)
    try:
        if args.slope:
            if len(args.slope) < 2:
                raise ExtractionError("--slope needs run folders at two levels or more")
            figures = slopes([run_figures(folder, args.start) for folder in args.slope])
        else:
            folder = args.dir or os.environ.get("SIGNOFF_DIR")
            if not folder:
                raise ExtractionError("no run folder, set SIGNOFF_DIR or pass --dir")
            figures = run_figures(folder, args.start)

        check_finite(figures)
    except ExtractionError as exc:
        print(f"bqm.two_tone: {exc}", file=sys.stderr)
        return 1

    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
