# Wake-up time

import argparse
import os
import sys

import numpy as np

from bqm.fft import LO_HZ, ExtractionError, check_finite, check_window, print_figures, read_waveform

# nets held to 1 % of the reference: the bias nets and the nets behind coupling caps
BIAS_NETS = ("ibias", "vgm", "vlo_cm", "vlo_in", "vbleed", "g_p", "g_n", "ci_p", "ci_n", "cq_p", "cq_n")
# quad gate pairs whose LO swing is held to 0.1 dB
SWINGS = {"lo_i": ("loi_p", "loi_n"), "lo_q": ("loq_p", "loq_n")}
# single-ended outputs held to 5 mV
OUTPUTS = ("if_i_p", "if_i_n", "if_q_p", "if_q_n")
COLUMNS = BIAS_NETS + tuple(net for pair in SWINGS.values() for net in pair) + OUTPUTS

BIAS_TOLERANCE = 0.01
SWING_TOLERANCE_DB = 0.1
OUTPUT_TOLERANCE_V = 5e-3
POINTS = 64


def periods(waves, start, stop, lo_hz):
    """Each column resampled on whole LO periods from start to stop, one row a period."""
    check_window(waves["time"], start, stop, [lo_hz])
    count = round((stop - start) * lo_hz)
    grid = start + np.arange(count * POINTS) / (POINTS * lo_hz)
    return {name: np.interp(grid, waves["time"], values).reshape(count, POINTS)
            for name, values in waves.items() if name != "time"}


def period_means(table):
    return {name: rows.mean(axis=1) for name, rows in table.items()}


def period_swings(table):
    """Peak of the LO fundamental of each quad gate pair, one value a period."""
    turn = np.exp(-2j * np.pi * np.arange(POINTS) / POINTS)
    return {channel: 2 * np.abs(((table[p] - table[n]) * turn).mean(axis=1)) for channel, (p, n) in SWINGS.items()}


def settle_ns(errors, lo_hz):
    """End of the last period out of tolerance, in ns from the window start; 0 when none is.

    errors holds, for each period, the error over its tolerance. A window whose last period is
    out of tolerance gives its whole length, so an unsettled run never reads as settled.
    """
    late = np.flatnonzero(errors > 1.0)
    return 0.0 if late.size == 0 else (late[-1] + 1) / lo_hz * 1e9


def wake_up(wake, reference, en_rise, window, reference_start, reference_stop, lo_hz=LO_HZ):
    """Times from en rising until the bias nets, the LO swing and the outputs reach the reference."""
    table = periods(wake, en_rise, en_rise + window, lo_hz)
    settled_table = periods(reference, reference_start, reference_stop, lo_hz)
    means, steady = period_means(table), {name: rows.mean() for name, rows in period_means(settled_table).items()}
    swings, steady_swing = period_swings(table), {name: rows.mean() for name, rows in period_swings(settled_table).items()}

    # check the reference levels
    for name in BIAS_NETS:
        if not abs(steady[name]) > 0:
            raise ExtractionError(f"reference level of {name} is {steady[name]}")
    for name in SWINGS:
        if not steady_swing[name] > 0:
            raise ExtractionError(f"reference LO swing of {name} is {steady_swing[name]}")

    # time each group, the latest net of the group deciding
    bias = max(settle_ns(np.abs(means[name] / steady[name] - 1) / BIAS_TOLERANCE, lo_hz) for name in BIAS_NETS)
    swing = max(settle_ns(np.abs(20 * np.log10(swings[name] / steady_swing[name])) / SWING_TOLERANCE_DB, lo_hz)
                for name in SWINGS)
    outputs = max(settle_ns(np.abs(means[name] - steady[name]) / OUTPUT_TOLERANCE_V, lo_hz) for name in OUTPUTS)
    return {"bias_settle_ns": bias, "lo_swing_settle_ns": swing, "if_settle_ns": outputs,
            "wake_up_ns": max(bias, swing, outputs)}


def parse_arguments(argv):
    parser = argparse.ArgumentParser(prog="python3 -m bqm.wake", description="Time the wake-up from en rising.")
    parser.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--en", type=float, required=True, help="time of en rising in the wake run (s)")
    parser.add_argument("--window", type=float, required=True, help="length of the wake run after en rises (s)")
    parser.add_argument("--reference", type=float, nargs=2, required=True, metavar=("START", "STOP"),
                        help="settled window of the en-high reference run (s)")
    parser.add_argument("--lo", type=float, default=LO_HZ, help="LO frequency (Hz)")
    return parser.parse_args(argv)


def main(argv=None):
    args = parse_arguments(argv)
    try:
        folder = args.dir or os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise ExtractionError("no run folder, set SIGNOFF_DIR or pass --dir")
        print(f"bqm.wake: reading the wake and reference runs in {folder}", file=sys.stderr)
        wake = read_waveform(os.path.join(folder, "wake.dat"), COLUMNS)
        reference = read_waveform(os.path.join(folder, "reference.dat"), COLUMNS)
        figures = wake_up(wake, reference, args.en, args.window, *args.reference, lo_hz=args.lo)
        check_finite(figures)
    except ExtractionError as exc:
        print(f"bqm.wake: {exc}", file=sys.stderr)
        return 1

    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
