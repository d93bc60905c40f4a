# FFT gain extractor

import argparse
import os
import re
import sys

import numpy as np

RF_HZ = 1.82e9
LO_HZ = 1.8e9
IF_HZ = 20e6
S11_HZ = 1.8e9
GAIN_WINDOW_S = 100e-9

PERIOD_TOLERANCE = 1e-6
SAMPLES_PER_PERIOD = 8

# LO leakage: harmonics up to 6 x LO reach 10.8 GHz, inside the 1 to 12.75 GHz of the spurious-emission requirement
LEAKAGE_HARMONICS = (1, 2, 3, 4, 5, 6)
SOURCE_OHM = 100.0
STATIONARY_TOLERANCE = 0.2
STATIONARY_RANGE_DB = 20.0

COLUMNS = {
    "conversion": ("rf", "if_i", "if_q", "idd"),
    "band_edge": ("rf", "if_i", "if_q"),
    "mismatch": ("rf", "rf_cm", "if_i", "if_q"),
    "s11_transient": ("vs", "vport", "vport_cm"),
}


EXTRACTED = re.compile(r"(?m)^\* bqm_core, extracted by ")


class ExtractionError(Exception):
    pass


def netlist_source(cells):
    """Whether the text of a run's cells.spice holds the extracted core or its schematic."""
    return "extracted layout" if EXTRACTED.search(cells) else "schematic"


# waveform file

def read_waveform(path, names, scale="time"):
    """Read an ngspice wrdata file into a dict of columns, keyed by vector name, its scale first."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as exc:
        raise ExtractionError(f"cannot read {path}: {exc.strerror}") from None

    # check the header
    header = lines[0].split() if lines else []
    if not header or header[0] != scale:
        raise ExtractionError(f"{path}: first line must be a header starting with '{scale}'")
    missing = [name for name in names if name not in header]
    if missing:
        raise ExtractionError(f"{path}: missing column {', '.join(missing)} (header: {' '.join(header)})")

    # parse the rows
    rows = [number for number, line in enumerate(lines[1:], 2) if line.strip()]
    if len(rows) < 2:
        raise ExtractionError(f"{path}: fewer than two samples")
    try:
        data = np.loadtxt(lines[1:], ndmin=2, comments=None)
    except ValueError:
        raise ExtractionError(f"{path}: {find_garbled(lines, len(header))}") from None
    if data.shape[1] != len(header):
        raise ExtractionError(f"{path}: rows have {data.shape[1]} fields, header has {len(header)}")

    # reject NaN and a scale running backwards
    bad = np.argwhere(~np.isfinite(data))
    if bad.size:
        row, column = bad[0]
        raise ExtractionError(f"{path}: line {rows[row]}: {header[column]} is {data[row, column]}")
    back = np.flatnonzero(np.diff(data[:, 0]) < 0)
    if back.size:
        raise ExtractionError(f"{path}: line {rows[back[0] + 1]}: {scale} is not monotonic")

    columns = {scale: data[:, 0]}
    for name in names:
        columns[name] = data[:, header.index(name)]
    return columns


def find_garbled(lines, width):
    """Describe the first data line that does not hold `width` numbers."""
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != width:
            return f"line {number}: {len(fields)} fields, header has {width}"
        for field in fields:
            try:
                float(field)
            except ValueError:
                return f"line {number}: {field!r} is not a number"
    return "unreadable data"


# windows

def check_window(time, start, stop, frequencies):
    """Fail unless [start, stop] holds whole periods of every tone and is sampled finely throughout."""
    span = stop - start
    if not span > 0:
        raise ExtractionError(f"window {start:.9g} to {stop:.9g} s is empty")

    # check whole periods
    for frequency in frequencies:
        cycles = frequency * span
        whole = round(cycles)
        if whole < 1 or abs(cycles - whole) > PERIOD_TOLERANCE * cycles:
            raise ExtractionError(
                f"window {start:.9g} to {stop:.9g} s holds {cycles:.6f} periods of "
                f"{frequency:.6g} Hz, not a whole number")

    # check coverage
    slack = 0.1 * np.median(np.diff(time))
    if time[0] > start + slack or time[-1] < stop - slack:
        raise ExtractionError(
            f"waveform spans {time[0]:.9g} to {time[-1]:.9g} s but the window is "
            f"{start:.9g} to {stop:.9g} s (truncated run?)")

    # check the longest step, letting a grid of exactly SAMPLES_PER_PERIOD pass despite rounding
    limit = (1.0 + 1e-9) / (SAMPLES_PER_PERIOD * max(frequencies)) if frequencies else np.inf
    inside = time[(time > start) & (time < stop)]
    steps = np.diff(np.concatenate(([start], inside, [stop])))
    longest = int(np.argmax(steps))
    if steps[longest] > limit:
        at = start if longest == 0 else inside[longest - 1]
        raise ExtractionError(
            f"step of {steps[longest]:.4g} s at {at:.9g} s is longer than {limit:.4g} s "
            f"(under-sampled waveform)")


def window_samples(time, values, start, stop):
    """Samples inside [start, stop], with both ends interpolated."""
    inside = (time > start) & (time < stop)
    ends = np.interp([start, stop], time, values)
    return (np.concatenate(([start], time[inside], [stop])),
            np.concatenate(([ends[0]], values[inside], [ends[1]])))


def phasor(time, values, frequency, start, stop):
    """Complex amplitude of one tone over a window, as values = Re(X exp(j 2 pi f t))."""
    check_window(time, start, stop, [frequency])
    t, x = window_samples(time, values, start, stop)
    return 2.0 / (stop - start) * np.trapezoid(x * np.exp(-2j * np.pi * frequency * t), t)


def window_mean(time, values, start, stop, ripple_hz):
    """Mean over a window that holds whole periods of every ripple tone."""
    check_window(time, start, stop, ripple_hz)
    t, x = window_samples(time, values, start, stop)
    return np.trapezoid(x, t) / (stop - start)


# figures

def gain_db(output, reference):
    if output == 0 or reference == 0:
        raise ExtractionError("tone is exactly zero, gain is undefined")
    return 20.0 * np.log10(abs(output) / abs(reference))


def iq_phase_deg(if_i, if_q):
    """Phase of IF_Q minus phase of IF_I, wrapped to (-180, 180]."""
    phase = float(np.degrees(np.angle(if_q * np.conj(if_i))))
    return phase + 360.0 if phase <= -180.0 else phase


def iq_gains(waves, start, rf_hz=RF_HZ, lo_hz=LO_HZ):
    """I and Q conversion gain and their phase over the gain window from `start`, the IF at rf_hz - lo_hz."""
    if not rf_hz > lo_hz > 0:
        raise ExtractionError(f"RF {rf_hz:.6g} Hz must lie above the LO {lo_hz:.6g} Hz")
    if_hz = rf_hz - lo_hz
    stop = start + GAIN_WINDOW_S
    time = waves["time"]
    check_window(time, start, stop, [rf_hz, lo_hz, if_hz])

    rf = phasor(time, waves["rf"], rf_hz, start, stop)
    if_i = phasor(time, waves["if_i"], if_hz, start, stop)
    if_q = phasor(time, waves["if_q"], if_hz, start, stop)

    return gain_db(if_i, rf), gain_db(if_q, rf), iq_phase_deg(if_i, if_q)


def lo_leakage(time, port, common, start, stop):
    """LO power leaving the RF port into the source's 100 ohm, at 1 to 6 times the LO, with the RF source off.

    The window must hold an even number of LO periods: each component is also read on both halves, and one
    that is not the same on each (a tone near the LO, such as the RF at 1.82 GHz) is refused.
    """
    periods = round(LO_HZ * (stop - start))
    check_window(time, start, stop, [k * LO_HZ for k in LEAKAGE_HARMONICS])
    if periods % 2:
        raise ExtractionError(f"leakage window {start:.9g} to {stop:.9g} s holds {periods} LO periods, "
                              f"an odd number, so its halves are not whole")

    # read each harmonic on the whole window and on its halves
    middle = start + 0.5 * (stop - start)
    components = {}
    for k in LEAKAGE_HARMONICS:
        hz = k * LO_HZ
        whole = phasor(time, port, hz, start, stop)
        change = abs(phasor(time, port, hz, start, middle) - phasor(time, port, hz, middle, stop))
        components[k] = (10.0 * np.log10(abs(whole) ** 2 / (2.0 * SOURCE_OHM) / 1e-3), change / abs(whole))

    # refuse a component near the largest that is not stationary
    largest = max(components, key=lambda k: components[k][0])
    for k, (dbm, change) in components.items():
        if dbm > components[largest][0] - STATIONARY_RANGE_DB and change > STATIONARY_TOLERANCE:
            raise ExtractionError(
                f"the {k} x LO component changes by {100 * change:.0f} % between the halves of the leakage "
                f"window {start:.9g} to {stop:.9g} s: a tone other than the LO is present")

    return {
        "lo_leakage_dbm": components[largest][0],
        "lo_leakage_lo_dbm": components[1][0],
        "lo_leakage_harmonic": float(largest),
        "lo_leakage_cm_mv": abs(phasor(time, common, LO_HZ, start, stop)) * 1e3,
    }


# benches

def band_edge(waves, start, rf_hz, lo_hz):
    cg_i, cg_q, phase = iq_gains(waves, start, rf_hz, lo_hz)
    return {"cg_i_db": cg_i, "cg_q_db": cg_q, "cg_min_db": min(cg_i, cg_q), "iq_phase_deg": phase}


def conversion(waves, start):
    cg_i, cg_q, phase = iq_gains(waves, start)
    idd = window_mean(waves["time"], waves["idd"], start, start + GAIN_WINDOW_S, [LO_HZ])
    return {
        "cg_i_db": cg_i,
        "cg_q_db": cg_q,
        "cg_min_db": min(cg_i, cg_q),
        "supply_ma": abs(idd) * 1e3,
        "iq_phase_deg": phase,
    }


def mismatch(waves, offset_start, offset_stop, start):
    time = waves["time"]
    offset_i = window_mean(time, waves["if_i"], offset_start, offset_stop, [LO_HZ])
    offset_q = window_mean(time, waves["if_q"], offset_start, offset_stop, [LO_HZ])
    cg_i, cg_q, phase = iq_gains(waves, start)
    return {
        "offset_i_mv": offset_i * 1e3,
        "offset_q_mv": offset_q * 1e3,
        "cg_i_db": cg_i,
        "cg_q_db": cg_q,
        "imbalance_db": cg_i - cg_q,
        "iq_phase_deg": phase,
        **lo_leakage(time, waves["rf"], waves["rf_cm"], offset_start, offset_stop),
    }


def s11_transient(waves, off, on):
    time = waves["time"]
    source = phasor(time, waves["vs"], S11_HZ, *on)
    if source == 0:
        raise ExtractionError("source EMF is zero in the RF-on window")

    # subtract the LO leakage seen with RF off
    port = phasor(time, waves["vport"], S11_HZ, *on) - phasor(time, waves["vport"], S11_HZ, *off)
    s11 = 2.0 * port / source - 1.0
    return {
        "s11_db": 20.0 * np.log10(abs(s11)),
        "s11_re": s11.real,
        "s11_im": s11.imag,
        **lo_leakage(time, waves["vport"], waves["vport_cm"], *off),
    }


# command line

def check_finite(figures):
    """Refuse a set of figures in which any is not finite, before one is printed."""
    for name, value in figures.items():
        if not np.isfinite(value):
            raise ExtractionError(f"{name} is {value}")


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")


def parse_arguments(argv):
    common = argparse.ArgumentParser(add_help=False)
    common.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR)")

    parser = argparse.ArgumentParser(prog="python3 -m bqm.fft", description="Extract gains from a transient waveform.")
    benches = parser.add_subparsers(dest="bench", required=True)

    bench = benches.add_parser("conversion", parents=[common])
    bench.add_argument("--start", type=float, required=True, help="gain window start (s)")

    bench = benches.add_parser("band_edge", parents=[common])
    bench.add_argument("--start", type=float, required=True, help="gain window start (s)")
    bench.add_argument("--rf", type=float, required=True, help="RF frequency (Hz)")
    bench.add_argument("--lo", type=float, required=True, help="LO frequency (Hz)")

    bench = benches.add_parser("mismatch", parents=[common])
    bench.add_argument("--offset-start", type=float, required=True, help="offset window start (s)")
    bench.add_argument("--offset-stop", type=float, required=True, help="offset window stop (s)")
    bench.add_argument("--start", type=float, required=True, help="gain window start (s)")

    bench = benches.add_parser("s11_transient", parents=[common])
    bench.add_argument("--off", type=float, nargs=2, required=True, metavar=("START", "STOP"), help="RF-off window (s)")
    bench.add_argument("--on", type=float, nargs=2, required=True, metavar=("START", "STOP"), help="RF-on window (s)")

    return parser.parse_args(argv)


def main(argv=None):
    args = parse_arguments(argv)
    try:
        folder = args.dir or os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise ExtractionError("no run folder, set SIGNOFF_DIR or pass --dir")
        waves = read_waveform(os.path.join(folder, f"{args.bench}.dat"), COLUMNS[args.bench])

        if args.bench == "conversion":
            figures = conversion(waves, args.start)
        elif args.bench == "band_edge":
            figures = band_edge(waves, args.start, args.rf, args.lo)
        elif args.bench == "mismatch":
            figures = mismatch(waves, args.offset_start, args.offset_stop, args.start)
        else:
            figures = s11_transient(waves, args.off, args.on)

        check_finite(figures)
    except ExtractionError as exc:
        print(f"bqm.fft {args.bench}: {exc}", file=sys.stderr)
        return 1

    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
