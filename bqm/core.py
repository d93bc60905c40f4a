# Extracted core

import re
from pathlib import Path

from bqm.ngspice import CHANNELS, ModelError


# devices and their roles

def read_core(netlist):
    """Devices of the flat bqm_core subcircuit: name, nets, model and parameters."""
    try:
        lines = Path(netlist).read_text().splitlines()
    except OSError as exc:
        raise ModelError(f"cannot read {netlist}: {exc.strerror}") from None

    devices = {}
    inside = False
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == "bqm_core":
            inside = True
            continue
        if not inside:
            continue
        if words[0].lower() == ".ends":
            break
        if words[0].startswith("+"):
            raise ModelError(f"{netlist}: continued lines in bqm_core are not read")
        if not words[0].upper().startswith("X"):
            continue
        nets = [word for word in words[1:] if "=" not in word]
        parameters = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        devices[words[0].lower()] = {"nets": nets[:-1], "model": nets[-1], "parameters": parameters}

    if not devices:
        raise ModelError(f"{netlist}: no bqm_core subcircuit")
    if any(device["model"].startswith("bqm_") for device in devices.values()):
        raise ModelError(f"{netlist}: bqm_core is hierarchical; the model reads the extracted core")
    return devices


def channel_of(nets):
    for net in nets:
        if re.match(r"(di|si|li|loi|if_i)_[pn]$", net):
            return "i"
        if re.match(r"(dq|sq|lq|loq|if_q)_[pn]$", net):
            return "q"
    return None


def side_of(nets, stems):
    for net in nets:
        match = re.match(rf"({'|'.join(stems)})_([pn])$", net)
        if match:
            return match.group(2)
    return None


def classify(device):
    """Role of a core device, its channel and side, from the nets it connects."""
    nets, model = device["nets"], device["model"]
    if "nfet" in model or "pfet" in model:
        drain, gate, source, _ = nets
        channel = channel_of([drain, source, gate])
        if "pfet" in model:
            if gate == "vbleed":
                return "bleed", channel, side_of([drain, source], ["li", "lq"])
            return "dummy", None, None
        if gate in ("g_p", "g_n"):
            return "transconductor", channel, gate[-1]
        if re.match(r"lo[iq]_[pn]$", gate):
            return "switch", channel, gate[-1]
        if re.match(r"l[iq]_[pn]$", gate):
            return "follower", channel, gate[-1]
        if gate == "vbn":
            return "sink", channel, side_of([drain, source], ["if_i", "if_q"])
        return "dummy", None, None
    if "res" in model:
        if "vdd" in nets[:2] and channel_of(nets[:2]):
            return "load", channel_of(nets[:2]), side_of(nets[:2], ["li", "lq"])
        return "gate_bias", None, None
    return "capacitor", None, None


def core_groups(devices):
    """Fingers of each device of the core, keyed by (role, channel, side)."""
    groups = {}
    for name, device in devices.items():
        role, channel, side = classify(device)
        if role in ("dummy", "capacitor", "gate_bias"):
            continue
        groups.setdefault((role, channel, side), []).append(name)

    # expect every device of both channels
    for role in ("transconductor", "switch", "load", "bleed", "follower", "sink"):
        for channel in CHANNELS:
            for side in "pn":
                if (role, channel, side) not in groups:
                    raise ModelError(f"the core has no {role} on the {side} side of {channel.upper()}")
    return groups


def switch_pairs(devices, names):
    """Switch fingers of one channel sorted into the two pairs that share a transconductor drain."""
    pairs = {}
    for name in names:
        drain, gate, source, _ = devices[name]["nets"]
        common = drain if re.match(r"d[iq]_[pn]$", drain) else source
        pairs.setdefault(common, {}).setdefault(gate, []).append(name)
    return pairs


def noise_role(path, devices):
    """Noise class of one device path in the model deck."""
    head = path.split(".")[0]
    if head in ("rsp", "rsn"):
        return "source"
    if head.startswith(("xlg_", "xls_")):
        return "input_network"
    if head.startswith("xif_"):
        return "baseband"
    if head == "xgate":
        # the transconductor gates' poly sits in the input network, the switch gates' on the IF side
        return "input_network" if path.split(".")[-1] in ("rg_p", "rg_n") else "if_side"
    if head == "xcore":
        parts = path.split(".")
        if len(parts) < 2 or parts[1] not in devices:
            raise ModelError(f"noise from {path}, which is not a device of the core")
        role = classify(devices[parts[1]])[0]
        if role in ("transconductor", "switch"):
            return role
        if role == "gate_bias":
            return "input_network"
        return "if_side"
    return "if_side"


# device paths in the decks

def device_path(path):
    """Instance path of a noise part: 'xcore.x13.msky130_fd_pr__nfet_01v8' gives 'xcore.x13'."""
    parts = path.split(".")
    if parts[0] == "xcore" and len(parts) >= 2:
        return ".".join(parts[:2])
    return parts[0]


def fet_path(name, model):
    return f"@m.xcore.{name}.m{model}"
