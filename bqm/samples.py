# Mismatch sample summary

import argparse
import re
import sys
from pathlib import Path

import numpy as np

from bqm.model import ModelError, image_rejection_db

FIGURES = ("offset_i_mv", "offset_q_mv", "imbalance_db", "iq_phase_deg")
QUADRATURE_DEG = 90.0


def read_samples(folder, corner):
    """Per-sample figures of a mismatch run, from each sample's post.log."""
    runs = sorted(Path(folder).glob(f"{corner}_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if not runs:
        raise ModelError(f"{folder}: no samples at {corner}")

    table = {name: [] for name in FIGURES}
    for run in runs:
        log = run / "post.log"
        try:
            text = log.read_text()
        except OSError as exc:
            raise ModelError(f"cannot read {log}: {exc.strerror}") from None
        found = {}
        for line in text.splitlines():
            match = re.match(r"^(\w+) = (\S+)$", line.strip())
            if match and match.group(1) in table:
                try:
                    found[match.group(1)] = float(match.group(2))
                except ValueError:
                    raise ModelError(f"{log}: {line.strip()!r} is not a number") from None
        missing = [name for name in FIGURES if name not in found]
        if missing:
            raise ModelError(f"{log}: no {', '.join(missing)}")
        for name in FIGURES:
            table[name].append(found[name])
    return {name: np.array(values) for name, values in table.items()}


def three_sigma(values):
    """Largest distance from zero of mean +/- 3 sigma."""
    values = np.asarray(values, dtype=float)
    if values.size < 2:
        raise ModelError("a spread needs at least two samples")
    spread = 3 * values.std(ddof=1)
    return max(abs(values.mean() - spread), abs(values.mean() + spread))


def summary(table):
    gain = three_sigma(table["imbalance_db"])
    phase = three_sigma(table["iq_phase_deg"] - QUADRATURE_DEG)
    return {
        "samples": table["imbalance_db"].size,
        "offset_i_3sigma_mv": three_sigma(table["offset_i_mv"]),
        "offset_q_3sigma_mv": three_sigma(table["offset_q_mv"]),
        "imbalance_3sigma_db": gain,
        "phase_error_3sigma_deg": phase,
        "image_rejection_3sigma_db": image_rejection_db(gain, phase),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bqm.samples",
                                     description="Summarise the samples of a mismatch run.")
    parser.add_argument("folder", help="the bench's folder, for example build/mismatch-300/spec/mismatch")
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args(argv)
    try:
        figures = summary(read_samples(args.folder, args.corner))
    except ModelError as exc:
        print(f"bqm.samples: {exc}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
