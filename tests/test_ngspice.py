# ngspice output tests

import pytest

from bqm import ngspice


# printed values

def test_printed_values_in_blocks():
    text = "a = 1.5\nblock n1\nonoise_spectrum = 2e-9\nblock end\nb = -3e-3\n"
    blocks = ngspice.read_printed(text)
    assert blocks[""] == {"a": 1.5, "b": -3e-3}
    assert blocks["n1"] == {"onoise_spectrum": 2e-9}


@pytest.mark.parametrize("line", ["a = abc", "a = nan", "a = 1.2.3"])
def test_garbled_printed_value_fails(line):
    with pytest.raises(ngspice.ModelError):
        ngspice.read_printed(line + "\n")


def test_missing_printed_value_fails():
    with pytest.raises(ngspice.ModelError, match="no value for s0_dc_q"):
        ngspice.take({"s0_dc_i": 1.0}, ["s0_dc_i", "s0_dc_q"], "run s0")


# noise parts

def test_noise_parts_are_grouped_by_device():
    values = {
        "onoise_spectrum": 5e-9,
        "onoise_rsp": 3e-9, "onoise_rsp_thermal": 3e-9, "onoise_rsp_1overf": 0.0,
        "onoise.m.xcore.x1.msky130_fd_pr__nfet_01v8": 4e-9,
        "onoise.m.xcore.x1.msky130_fd_pr__nfet_01v8.id": 4e-9,
        "onoise.m.xcore.x10.msky130_fd_pr__nfet_01v8": 0.0,
    }
    totals = ngspice.noise_contributions(values)
    assert totals == {"rsp": pytest.approx(9e-18), "xcore.x1.msky130_fd_pr__nfet_01v8": pytest.approx(16e-18),
                      "xcore.x10.msky130_fd_pr__nfet_01v8": 0.0}


def test_noise_parts_that_miss_the_total_fail():
    with pytest.raises(ngspice.ModelError, match="add up"):
        ngspice.noise_contributions({"onoise_spectrum": 5e-9, "onoise_rsp": 3e-9})
    with pytest.raises(ngspice.ModelError, match="no spectrum"):
        ngspice.noise_contributions({"onoise_rsp": 3e-9})


# sweep tables

def test_sweep_table(tmp_path):
    path = tmp_path / "sweep.dat"
    path.write_text(" v-sweep x_i y_i\n -1 -1 -2\n 0 0 0\n 1 1 2\n")
    table = ngspice.read_sweep(path, ["x_i", "y_i"])
    assert list(table["y_i"]) == [-2, 0, 2]


@pytest.mark.parametrize("text", [
    "",
    " v-sweep x_i\n -1 -1\n 0 0\n",
    " v-sweep x_i y_i\n -1 -1 -2\n 0 zero 0\n",
    " v-sweep x_i y_i\n -1 -1 -2\n 0 0\n",
    " v-sweep x_i y_i\n -1 -1 -2\n",
])
def test_bad_sweep_table_fails(tmp_path, text):
    path = tmp_path / "sweep.dat"
    path.write_text(text)
    with pytest.raises(ngspice.ModelError):
        ngspice.read_sweep(path, ["x_i", "y_i"])
