# Kit mismatch

import functools
import math
import re
from pathlib import Path

from bqm.ngspice import ModelError


@functools.lru_cache(maxsize=None)
def kit_text(path):
    try:
        return Path(path).read_text()
    except OSError as exc:
        raise ModelError(f"cannot read {path}: {exc.strerror}") from None


class KitNames(dict):
    def __missing__(self, key):
        return 1.0


def kit_files(header):
    try:
        text = Path(header).read_text()
    except OSError as exc:
        raise ModelError(f"cannot read {header}: {exc.strerror}") from None
    files = re.findall(r"^\.include\s+(\S+)", text, flags=re.MULTILINE)
    factor = re.search(r"^\.param\s+mismatch_factor\s*=\s*(\S+)", text, flags=re.MULTILINE)
    if not factor:
        raise ModelError(f"{header}: no mismatch_factor")
    return files, float(factor.group(1))


def kit_parameters(files):
    """Every 'name = value' of the kit's global mismatch parameters."""
    for path in files:
        if path.endswith("models_global.spice"):
            text = kit_text(path)
            return {name.lower(): float(value)
                    for name, value in re.findall(r"^\+\s*(sw_mm_\w+)\s*=\s*([-+0-9.eE]+)", text, flags=re.MULTILINE)}
    raise ModelError("the header includes no models_global.spice")


def subcircuit_text(files, stem, name):
    for path in files:
        if path.endswith(stem):
            text = kit_text(path)
            match = re.search(rf"^\.subckt\s+{re.escape(name)}\s.*?^\.ends", text, flags=re.MULTILINE | re.DOTALL | re.IGNORECASE)
            if match:
                return match.group(0)
    raise ModelError(f"the kit has no subcircuit {name}")


def evaluate(expression, names):
    expression = expression.strip().strip("{}'")
    expression = re.sub(r"\bAGAUSS\s*\([^)]*\)", "agauss", expression, flags=re.IGNORECASE)
    names["sqrt"] = math.sqrt
    try:
        return float(eval(expression, {"__builtins__": {}}, names))
    except Exception as exc:
        raise ModelError(f"cannot evaluate the kit expression {expression}: {exc}") from None


def kit_sigma(files, factor, model, width, length):
    """One standard deviation of a finger's threshold (V) or a resistor part's value (relative), from the kit's own expressions."""
    names = KitNames(kit_parameters(files))
    names.update({"mismatch_factor": factor, "mc_mm_switch": 1.0, "MC_MM_SWITCH": 1.0, "mult": 1.0,
                  "w": width, "l": length})

    def one_sigma_and_nominal(value):
        """The value with the mismatch draw at one sigma, then at zero."""
        results = []
        for draw in (1.0, 0.0):
            names["agauss"] = draw
            results.append(value())
        return results

    if model in ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"):
        text = subcircuit_text(files, "models_fet.spice", model)
        parameters = re.findall(r"^\+\s*(swx_\w+)\s*=\s*(\{[^}]*\})", text, flags=re.MULTILINE)
        delvto = re.search(r"delvto\s*=\s*(\{[^}]*\})", text)
        if not delvto:
            raise ModelError(f"{model} has no delvto")

        def threshold():
            for name, expression in parameters:
                names[name] = evaluate(expression, names)
            return evaluate(delvto.group(1), names)

        drawn, nominal = one_sigma_and_nominal(threshold)
        return {"vth": drawn - nominal}

    if model == "sky130_fd_pr__res_high_po":
        text = subcircuit_text(files, "models_resistors.spice", model)
        sigma = {}
        for part in ("rhead", "rbody"):
            rsh = re.search(rf"\.model\s+{part}_model\s+r\s*\n\+\s*rsh\s*=\s*(\{{[^}}]*\}})", text)
            if not rsh:
                raise ModelError(f"{model} has no {part} sheet resistance")
            drawn, nominal = one_sigma_and_nominal(lambda: evaluate(rsh.group(1), names))
            sigma[part] = drawn / nominal - 1.0
        return sigma
    raise ModelError(f"no mismatch model for {model}")
