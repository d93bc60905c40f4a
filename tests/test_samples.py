# Mismatch sample summary tests

import math

import numpy as np
import pytest

from bqm import samples
from bqm.model import ModelError


def write_samples(folder, rows, corner="tt"):
    for index, row in enumerate(rows, 1):
        run = folder / f"{corner}_sample_{index}"
        run.mkdir()
        (run / "post.log").write_text("".join(f"{name} = {value}\n" for name, value in row.items()))


def row(offset_i=0.0, offset_q=0.0, imbalance=0.0, phase=90.0):
    return {"offset_i_mv": offset_i, "offset_q_mv": offset_q, "cg_i_db": 18.0,
            "imbalance_db": imbalance, "iq_phase_deg": phase}


def test_summary_of_known_samples(tmp_path):
    write_samples(tmp_path, [row(1, -2, 0.1, 90.5), row(3, -2, 0.1, 90.5), row(2, -5, 0.1, 90.5)])
    figures = samples.summary(samples.read_samples(tmp_path, "tt"))
    assert figures["samples"] == 3
    assert figures["offset_i_3sigma_mv"] == pytest.approx(2 + 3 * 1.0)
    assert figures["offset_q_3sigma_mv"] == pytest.approx(3 + 3 * math.sqrt(3))
    assert figures["imbalance_3sigma_db"] == pytest.approx(0.1)
    assert figures["phase_error_3sigma_deg"] == pytest.approx(0.5)


def test_three_sigma_takes_the_far_side_in_both_orders():
    assert samples.three_sigma([1.0, 2.0, 3.0]) == pytest.approx(5.0)
    assert samples.three_sigma([-1.0, -2.0, -3.0]) == pytest.approx(5.0)


def test_image_rejection_falls_with_the_errors(tmp_path):
    write_samples(tmp_path, [row(imbalance=0.0, phase=90.0), row(imbalance=0.2, phase=91.0)])
    figures = samples.summary(samples.read_samples(tmp_path, "tt"))
    assert 25 < figures["image_rejection_3sigma_db"] < 40


def test_other_corner_is_not_read(tmp_path):
    write_samples(tmp_path, [row(), row()], corner="ss")
    with pytest.raises(ModelError, match="no samples at tt"):
        samples.read_samples(tmp_path, "tt")


def test_missing_log_fails(tmp_path):
    write_samples(tmp_path, [row(), row()])
    (tmp_path / "tt_sample_2" / "post.log").unlink()
    with pytest.raises(ModelError, match="cannot read"):
        samples.read_samples(tmp_path, "tt")


def test_missing_figure_fails(tmp_path):
    broken = row()
    del broken["iq_phase_deg"]
    write_samples(tmp_path, [row(), broken])
    with pytest.raises(ModelError, match="no iq_phase_deg"):
        samples.read_samples(tmp_path, "tt")


def test_garbled_figure_fails(tmp_path):
    write_samples(tmp_path, [row(), row(offset_i="1.2.3")])
    with pytest.raises(ModelError, match="not a number"):
        samples.read_samples(tmp_path, "tt")


def test_command_line_reports_an_error(tmp_path, capsys):
    assert samples.main([str(tmp_path)]) == 1
    assert "no samples" in capsys.readouterr().err
