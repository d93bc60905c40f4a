# Kit mismatch tests

import math
from pathlib import Path

import pytest

from bqm import kit
from bqm.ngspice import ModelError

CASES = Path(__file__).resolve().parent / "cases"


def test_kit_sigma_follows_the_kit_expressions():
    files, factor = kit.kit_files(CASES / "model_kit" / "header.spice")
    files = [str(CASES / "model_kit" / Path(name).name) for name in files]
    nfet = kit.kit_sigma(files, factor, "sky130_fd_pr__nfet_01v8", 10.0, 0.15)
    assert nfet["vth"] == pytest.approx(2 * 4e-3 / math.sqrt(1.5) * (1 + 1 / 0.15), rel=1e-9)
    resistor = kit.kit_sigma(files, factor, "sky130_fd_pr__res_high_po", 10.0, 40.0)
    assert resistor["rbody"] == pytest.approx(2 * 0.02 / 20.0, rel=1e-9)
    assert resistor["rhead"] == pytest.approx(2 * 0.06 / math.sqrt(10.0), rel=1e-9)
    with pytest.raises(ModelError):
        kit.kit_sigma(files, factor, "nokit_nfet", 1.0, 1.0)
