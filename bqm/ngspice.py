# ngspice decks and runs

import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

from bqm import fft
from bqm.fft import IF_HZ, RF_HZ

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "benches" / "model"

# transconductor sweep of the differential RF EMF
SWEEP_EMF_V = 0.05
SWEEP_POINTS = 21

# IF test current of the quad run, away from its tones and their third-order products
TEST_HZ = 60e6

# IF noise below the IF, three points a decade; 20 MHz itself comes from the IF run
NOISE_SWEEP = "dec 3 10e3 10e6"

CHANNELS = ("i", "q")
HELD_NETS = ("di_p", "di_n", "dq_p", "dq_n", "li_p", "li_n", "lq_p", "lq_n")


class ModelError(Exception):
    pass


# simulator output

PRINTED = re.compile(r"^([A-Za-z_][\w.()#,@\[\]-]*) = (\S+)$")


def read_printed(text):
    """Values that ngspice printed as 'name = value', in blocks after each 'block NAME' line."""
    blocks = {}
    current = blocks.setdefault("", {})
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("block "):
            name = line[6:].strip()
            current = blocks[""] if name == "end" else blocks.setdefault(name, {})
            continue
        match = PRINTED.match(line)
        if not match:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise ModelError(f"ngspice printed {name} = {value!r}, not a number") from None
        if not math.isfinite(number):
            raise ModelError(f"ngspice printed {name} = {value}")
        current[name.lower()] = number
    return blocks


def take(values, names, where):
    missing = [name for name in names if name not in values]
    if missing:
        raise ModelError(f"{where}: no value for {', '.join(missing)}")
    return [values[name] for name in names]


def read_table(path, names, scale="time"):
    """An ngspice wrdata table as columns, failing on a missing, short or garbled file."""
    try:
        return fft.read_waveform(path, names, scale)
    except fft.ExtractionError as exc:
        raise ModelError(str(exc)) from None


def read_sweep(path, names):
    """An ngspice wrdata DC sweep as columns, keyed by vector name."""
    return read_table(path, names, scale="v-sweep")


def noise_contributions(values):
    """Each device's output noise density from a printed .noise plot, its parts dropped."""
    names = [name for name in values if name.startswith("onoise") and name != "onoise_spectrum"]
    if "onoise_spectrum" not in values or not names:
        raise ModelError("a noise run printed no spectrum")
    known = set(names)
    totals = {}
    for name in names:
        cuts = [index for index, letter in enumerate(name) if letter in "._" and index > len("onoise")]
        if any(name[:index] in known for index in cuts):
            continue
        path = name[len("onoise.m."):] if name.startswith("onoise.m.") else name[len("onoise_"):]
        path = re.sub(r"^r\.", "", path)
        totals[path] = values[name] ** 2

    # check that the parts add up to the total
    total = values["onoise_spectrum"] ** 2
    if not math.isclose(sum(totals.values()), total, rel_tol=1e-3):
        raise ModelError(f"noise parts add up to {sum(totals.values()):.4g}, the total is {total:.4g}")
    return totals


def flicker_parts(values):
    """Each MOSFET's 1/f output density from a printed .noise plot, keyed as noise_contributions keys it."""
    suffix = ".1overf"
    return {name[len("onoise.m."):-len(suffix)]: value ** 2 for name, value in values.items()
            if name.startswith("onoise.m.") and name.endswith(suffix)}


def read_noise_sweep(path):
    """A noise sweep written by 'wrdata FILE all' as one dict of printed values a frequency."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
    except OSError as exc:
        raise ModelError(f"cannot read {path}: {exc.strerror}") from None
    names = [name for name in dict.fromkeys(header[1:]) if name != "frequency"]
    table = read_table(path, names, scale="frequency")
    return [(float(hz), {name: float(table[name][row]) for name in names})
            for row, hz in enumerate(table["frequency"])]


# decks

def write_deck(template, folder, **fields):
    """Fill a model deck's $NAME fields (the sign-off's header and cells, the root, and the given ones)."""
    text = (DECKS / template).read_text()
    text = (text.replace("$SIGNOFF_HEADER", str(Path(os.environ["SIGNOFF_HEADER"]).resolve()))
                .replace("$SIGNOFF_NETLIST", str(Path(os.environ["SIGNOFF_NETLIST"]).resolve()))
                .replace("$ROOT", str(ROOT)))
    for name, value in fields.items():
        text = text.replace("$" + name.upper(), value)
    left = sorted(set(re.findall(r"\$[A-Z][A-Z_]*", text)))
    if left:
        raise ModelError(f"{template}: no value for {', '.join(left)}")
    path = Path(folder) / template
    path.write_text(text)
    return path


def run_ngspice(deck, folder):
    """Run one deck in batch mode and return its CPU seconds; fail on a non-zero exit or an error line."""
    log = Path(folder) / (deck.stem + ".log")
    messages = Path(folder) / (deck.stem + ".err")
    progress(f"running {deck.name}")

    # keep ngspice's notes apart, because they would split printed lines
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as output, open(messages, "w") as errors:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output, stderr=errors)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    text = log.read_text()
    if result.returncode != 0:
        raise ModelError(f"ngspice {deck.name} exited with {result.returncode}, see {log}")
    for line in (text + messages.read_text()).splitlines():
        if re.match(r"\s*(Error|error):|.*(singular matrix|Timestep too small|doAnalyses)", line):
            raise ModelError(f"ngspice {deck.name}: {line.strip()}")
    seconds = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    progress(f"{deck.name} took {seconds:.1f} CPU s")
    return seconds


def progress(message):
    print(f"model: {message}", file=sys.stderr, flush=True)


def complex_print(prefix, expressions):
    lines = []
    for name, expression in expressions.items():
        lines.append(f"let {prefix}_{name}_re = real({expression})")
        lines.append(f"let {prefix}_{name}_im = imag({expression})")
    lines.append("print " + " ".join(f"{prefix}_{name}_re {prefix}_{name}_im" for name in expressions))
    return lines


def read_complex(values, prefix, name, where):
    real, imaginary = take(values, [f"{prefix}_{name}_re", f"{prefix}_{name}_im"], where)
    return complex(real, imaginary)


RF_OUTPUTS = {"h_i": "v(sense_i)", "h_q": "v(sense_q)"}
IF_OUTPUTS = {"z_i": "v(if_i_p) - v(if_i_n)", "z_q": "v(if_q_p) - v(if_q_n)"}
DRAIN_OUTPUTS = {
    "vd_i": "v(xcore.di_p) - v(xcore.di_n)", "vd_q": "v(xcore.dq_p) - v(xcore.dq_n)",
    "x_i": "v(g_p) - v(g_n) - v(si_p) + v(si_n)", "x_q": "v(g_p) - v(g_n) - v(sq_p) + v(sq_n)",
    "port": "v(rf_p) - v(rf_n)",
}


def set_gates(state):
    lines = []
    for name in ("i_p", "i_n", "q_p", "q_n"):
        lines += [f"alter @vlo{name}[dc] = {state[name]:.9g}", f"alter @vbuf{name}[dc] = {state['buf' + name]:.9g}"]
    return lines


def hold_nets(state):
    """Hold the quad sources and loads on the LO trajectory, or release them with None."""
    lines = []
    for net in HELD_NETS:
        if state is None:
            lines.append(f"alter rhold_{net} = 1e9")
        else:
            lines += [f"alter rhold_{net} = 1e-3", f"alter @vhold_{net}[dc] = {state[net]:.9g}"]
    return lines


def rf_setup():
    return ["alter cshort_i = 1", "alter cshort_q = 1", "alter @vrf[acmag] = 1",
            "alter @iinj_i[acmag] = 0", "alter @iinj_q[acmag] = 0"]


def if_setup():
    return ["alter cshort_i = 1e-18", "alter cshort_q = 1e-18", "alter @vrf[acmag] = 0",
            "alter @iinj_i[acmag] = 1", "alter @iinj_q[acmag] = 1"]


def small_signal(prefix, operating=True, rf=True, if_side=True, dc_transimpedance=False):
    """Steps for the operating point, the RF transfer and the IF transimpedance, each only where asked."""
    lines = []
    if operating:
        lines += ["op", f"let {prefix}_dc_i = v(if_i_p) - v(if_i_n)", f"let {prefix}_dc_q = v(if_q_p) - v(if_q_n)",
                  f"let {prefix}_gm_i = abs(i(l.xls_ip.l1)) + abs(i(l.xls_in.l1))",
                  f"let {prefix}_gm_q = abs(i(l.xls_qp.l1)) + abs(i(l.xls_qn.l1))",
                  f"print {prefix}_dc_i {prefix}_dc_q {prefix}_gm_i {prefix}_gm_q"]
    if rf:
        lines += rf_setup() + [f"ac lin 1 {RF_HZ:.6g} {RF_HZ:.6g}"] + complex_print(prefix + "_rf", RF_OUTPUTS)
    if if_side:
        lines += if_setup() + [f"ac lin 1 {IF_HZ:.6g} {IF_HZ:.6g}"] + complex_print(prefix + "_if", IF_OUTPUTS)
    if dc_transimpedance:
        lines += ["ac lin 1 1e3 1e3"] + complex_print(prefix + "_dc", IF_OUTPUTS)
        lines += [f"ac lin 1 {TEST_HZ:.6g} {TEST_HZ:.6g}"] + complex_print(prefix + "_test", IF_OUTPUTS)

    # drop the plots, which would otherwise fill the memory over the states
    return lines + ["destroy all"]


def noise_steps(prefix, channel="i"):
    """Noise of one channel at RF into the load short and at the IF output."""
    lines = rf_setup()
    lines += [f"noise v(sense_{channel}) vrf lin 1 {RF_HZ:.6g} {RF_HZ:.6g} 1",
              f"echo block {prefix}_rf_{channel}", "print all", "echo block end", "destroy all"]
    lines += if_setup() + ["alter @vrf[acmag] = 1", "alter @iinj_i[acmag] = 0", "alter @iinj_q[acmag] = 0"]
    lines += [f"noise v(if_{channel}_p, if_{channel}_n) vrf lin 1 {IF_HZ:.6g} {IF_HZ:.6g} 1",
              f"echo block {prefix}_if_{channel}", "print all", "echo block end", "destroy all"]

    # a sweep leaves its integrated plot current, and the densities are the plot before it
    lines += [f"noise v(if_{channel}_p, if_{channel}_n) vrf {NOISE_SWEEP} 1", "setplot previous",
              f"wrdata {prefix}_sweep_{channel}.dat all", "destroy all"]
    return lines


def transimpedance_sweep(prefix):
    """IF transimpedance of both channels over the noise sweep, written as real and imaginary parts."""
    lines = if_setup() + [f"ac {NOISE_SWEEP}"]
    names = []
    for name, expression in IF_OUTPUTS.items():
        lines += [f"let {name}_re = real({expression})", f"let {name}_im = imag({expression})"]
        names += [f"{name}_re", f"{name}_im"]
    return lines + [f"wrdata {prefix}_z.dat {' '.join(names)}", "destroy all"]


def crossing_steps(state, prefix, channel="i"):
    """Differential impedance of one channel's quad sources at the LO, with its gates at an LO crossing
    and the transconductor gates held at RF."""
    lines = set_gates(state) + hold_nets(state)
    lines += ["alter cshort_i = 1e-18", "alter cshort_q = 1e-18", "alter @vrf[acmag] = 0",
              "alter @iinj_i[acmag] = 0", "alter @iinj_q[acmag] = 0",
              "alter chold_p = 1n", "alter chold_n = 1n", f"alter @itest_{channel}[acmag] = 1",
              f"ac lin 1 {fft.LO_HZ:.6g} {fft.LO_HZ:.6g}"]
    lines += complex_print(prefix, {f"zd_{channel}": DRAIN_OUTPUTS[f"vd_{channel}"]})
    return lines + ["alter chold_p = 1e-18", "alter chold_n = 1e-18", f"alter @itest_{channel}[acmag] = 0",
                    "destroy all"]


def sweep_command():
    return f"dc vrf {-SWEEP_EMF_V:.6g} {SWEEP_EMF_V:.6g} {2 * SWEEP_EMF_V / (SWEEP_POINTS - 1):.6g}"


def drain_steps(drains, gate_bias):
    """Transconductor and input network with the quads off and the drains held, as drain run 0.

    Every .ac drives one source alone: the RF EMF, a test current into each channel's drains with
    the gates free and then held at RF, and a distortion current across each channel's
    transconductors. The DC sweep of the EMF follows with the same holds.
    """
    lines = [f"alter @vlo{name}[dc] = 0" for name in ("i_p", "i_n", "q_p", "q_n")]
    lines += [f"alter rhold_{net} = {'1e-3' if net in drains else '1e9'}" for net in HELD_NETS]
    lines += ["alter rhold_vgm = 1e-3", f"alter @vhold_vgm[dc] = {gate_bias:.9g}"]
    lines += ["alter cshort_i = 1e-18", "alter cshort_q = 1e-18",
              "alter @iinj_i[acmag] = 0", "alter @iinj_q[acmag] = 0"]
    analysis = f"ac lin 1 {RF_HZ:.6g} {RF_HZ:.6g}"

    prefix = "drain0"
    lines += [f"alter @vhold_{net}[dc] = {voltage:.9g}" for net, voltage in drains.items()]
    lines += ["op", "alter @vrf[acmag] = 1", analysis]
    lines += complex_print(f"{prefix}_port", DRAIN_OUTPUTS) + ["destroy all", "alter @vrf[acmag] = 0"]

    # test current into the drains, gates free and held
    for channel in CHANNELS:
        lines += [f"alter @itest_{channel}[acmag] = 1", analysis]
        lines += complex_print(f"{prefix}_test_{channel}", DRAIN_OUTPUTS) + ["destroy all"]
        lines += ["alter chold_p = 1n", "alter chold_n = 1n", analysis]
        lines += complex_print(f"{prefix}_held_{channel}", DRAIN_OUTPUTS) + ["destroy all"]
        lines += ["alter chold_p = 1e-18", "alter chold_n = 1e-18", f"alter @itest_{channel}[acmag] = 0"]

    # distortion current, odd in the two sides of the pair
    for channel in CHANNELS:
        sources = [f"idist_{channel}p", f"idist_{channel}n"]
        lines += [f"alter @{source}[acmag] = 0.5" for source in sources] + [analysis]
        lines += complex_print(f"{prefix}_distortion_{channel}", DRAIN_OUTPUTS) + ["destroy all"]
        lines += [f"alter @{source}[acmag] = 0" for source in sources]

    # sweep the EMF into the held drains
    lines.append(sweep_command())
    for channel in CHANNELS:
        lines += [f"let x_{channel} = {DRAIN_OUTPUTS['x_' + channel]}",
                  f"let y_{channel} = i(vhold_d{channel}_p) - i(vhold_d{channel}_n)"]
    return lines + ["set wr_singlescale", "set wr_vecnames", "option numdgt=10",
                    "wrdata drain_sweep.dat x_i y_i x_q y_q", "destroy all"]


def alter_each(paths, parameter, change):
    """Alter one parameter of every device path by an expression of its present value."""
    lines = []
    for index, path in enumerate(paths):
        vector = f"moved{index}"
        lines += [f"let {vector} = {path}[{parameter}] {change}", f"alter {path}[{parameter}] = {vector}"]
    return lines
