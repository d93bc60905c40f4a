# Synthetic two-tone waveforms for the extractor tests

import numpy as np


def time_base(stop, seed=1):
    """A non-uniform grid of 3 to 6 ps steps, as a transient with a 5 ps limit gives."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(3e-12, 6e-12, int(stop / 3e-12) + 1)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop], stop)


def emf(pin_dbm):
    """Peak EMF of a tone of this available power into 100 ohm."""
    return np.sqrt(8 * 100 * 1e-3 * 10 ** (pin_dbm / 10))


def tones(time, spectrum):
    """Sum of cosines, given as (Hz, peak volts, phase in degrees)."""
    values = np.zeros_like(time)
    for hz, amplitude, phase_deg in spectrum:
        values += amplitude * np.cos(2 * np.pi * hz * time + np.radians(phase_deg))
    return values


def write_run(path, time, columns):
    """Write one run in the ngspice wrdata format, with the given columns after time."""
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w") as handle:
        handle.write("".join(f" {name:<14}" for name in ["time", *columns]) + "\n")
        np.savetxt(handle, np.column_stack([time, *columns.values()]), fmt="% .9e", delimiter=" ", newline=" \n")
    return path
