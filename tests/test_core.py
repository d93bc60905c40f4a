# Extracted core tests

from pathlib import Path

import pytest

from bqm import core
from bqm.ngspice import ModelError

CASES = Path(__file__).resolve().parent / "cases"


def test_core_devices_are_classified():
    devices = core.read_core(CASES / "model_core.spice")
    groups = core.core_groups(devices)
    assert groups[("transconductor", "i", "p")] == ["x1"]
    assert groups[("bleed", "q", "n")] == ["x22"]
    assert groups[("sink", "i", "n")] == ["x16"]
    pairs = core.switch_pairs(devices, groups[("switch", "i", "p")] + groups[("switch", "i", "n")])
    assert pairs == {"di_p": {"loi_p": ["x5"], "loi_n": ["x6"]}, "di_n": {"loi_n": ["x7"], "loi_p": ["x8"]}}
    assert core.noise_role("xcore.x1", devices) == "transconductor"
    assert core.noise_role("xcore.x25", devices) == "input_network"
    assert core.noise_role("xcore.x9", devices) == "if_side"
    assert core.noise_role("xcore.x5", devices) == "switch"
    assert core.noise_role("rsn", devices) == "source"
    assert core.noise_role("xif_q", devices) == "baseband"
    assert core.noise_role("xgate.rg_p", devices) == "input_network"
    assert core.noise_role("xgate.rg_n", devices) == "input_network"
    assert core.noise_role("xgate.rg_loq_n", devices) == "if_side"


def test_core_missing_a_device_fails(tmp_path):
    text = (CASES / "model_core.spice").read_text().replace("X22 ", "* X22 ")
    (tmp_path / "core.spice").write_text(text)
    with pytest.raises(ModelError, match="no bleed on the n side of Q"):
        core.core_groups(core.read_core(tmp_path / "core.spice"))


def test_hierarchical_core_fails(tmp_path):
    (tmp_path / "core.spice").write_text(".subckt bqm_core vdd vss\nxgm_i vss a b bqm_gm\n.ends\n")
    with pytest.raises(ModelError, match="hierarchical"):
        core.read_core(tmp_path / "core.spice")


def test_netlist_without_core_fails(tmp_path):
    (tmp_path / "cells.spice").write_text(".subckt bqm_bias vdd vss\n.ends\n")
    with pytest.raises(ModelError, match="no bqm_core"):
        core.read_core(tmp_path / "cells.spice")
