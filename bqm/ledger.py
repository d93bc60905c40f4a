# CPU ledger of CI, counted in conversion runs

import argparse
import os
import resource
import subprocess
import sys
import time

# bench: (configuration, samples, runs in CI, what those runs are)
# The counts follow the rows of each configuration: a bench runs once at each corner that one of
# its rows names, the mismatch bench once a sample, and each planted fault reruns the bench of
# the row that catches it at that row's corner.
BENCHES = {
    "conversion": ("signoff/bidquadmixer.toml", None, 13,
                   "6 corners of the mixer, 5 of the drawn core, faults quad_uncrossed and q_lo_on_i_pins"),
    "band_edge": ("signoff/bidquadmixer.toml", None, 6, "6 corners"),
    "s11": ("signoff/bidquadmixer.toml", None, 6, "6 corners"),
    "s11_transient": ("signoff/bidquadmixer.toml", None, 7, "6 corners, fault switch_unit_on_opposite_lo"),
    "mismatch": ("signoff/bidquadmixer.toml", 2, 30, "30 samples at tt"),
    "model": ("signoff/bidquadmixer.toml", None, 7, "6 corners, fault replica_resistor_tenth"),
    "sleep": ("signoff/bidquadmixer.toml", None, 7, "6 corners, fault reference_not_diverted"),
    "wake_up": ("signoff/bidquadmixer.toml", None, 1, "ss"),
    "block_lo_buffer": ("signoff/bqm_lo_buffer.toml", None, 5, "5 corners of the LO buffer's sign-off"),
    "block_bias": ("signoff/bqm_bias.toml", None, 5, "5 corners of the bias cell's sign-off"),
}
REFERENCE = "conversion"


def cpu_seconds(config, bench, samples, out):
    """CPU seconds of every process that one signoff sim of the bench at tt started."""
    command = ["signoff", "sim", config, bench, "--corner", "tt", "-j", "1", "--out", out]
    if samples is not None:
        command += ["--samples", str(samples)]
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    wall = time.monotonic()
    with open(out + ".log", "w") as log:
        status = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT).returncode
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    if status != 0:
        sys.exit(f"ledger: {' '.join(command)} failed with status {status}, see {out}.log")
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return cpu, time.monotonic() - wall


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/ledger", help="folder for the runs' logs")
    parser.add_argument("benches", nargs="*", default=list(BENCHES))
    args = parser.parse_args(argv)
    unknown = [name for name in args.benches if name not in BENCHES]
    if unknown:
        sys.exit(f"ledger: unknown bench {', '.join(unknown)}")
    names = [REFERENCE] + [name for name in args.benches if name != REFERENCE]
    os.makedirs(args.out, exist_ok=True)
    rows = []
    for name in names:
        config, samples, runs, what = BENCHES[name]
        cpu, wall = cpu_seconds(config, name, samples, os.path.join(args.out, name))
        if samples:
            cpu /= samples
        rows.append((name, cpu, wall, runs, what))
        print(f"{name}: {cpu:.1f} CPU s a run, {wall:.1f} s wall", flush=True)
    reference = rows[0][1]
    total = 0.0
    print(f"\none conversion run at tt alone: {reference:.1f} CPU s")
    print("| Bench | CPU alone at tt | Conversion runs | Runs in CI | Conversion runs in CI |")
    print("|---|---|---|---|---|")
    for name, cpu, _, runs, what in rows:
        count = cpu / reference * runs
        total += count
        print(f"| {name} | {cpu:.1f} s | {cpu / reference:.2f} | {runs} ({what}) | {count:.1f} |")
    print(f"| total | | | | {total:.1f} |")


if __name__ == "__main__":
    main()
