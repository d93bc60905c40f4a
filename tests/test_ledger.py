# CPU ledger arithmetic and its failures

import subprocess

import pytest

from bqm import ledger


def test_counts_each_bench_against_the_conversion_run(monkeypatch, tmp_path, capsys):
    seconds = {"conversion": (200.0, 200.0), "mismatch": (300.0, 150.0), "wake_up": (500.0, 500.0)}
    monkeypatch.setattr(ledger, "cpu_seconds", lambda config, bench, samples, out: seconds[bench])
    ledger.main(["--out", str(tmp_path), "wake_up", "mismatch"])
    out = capsys.readouterr().out
    # the mismatch bench runs 2 samples, so its 300 s are 150 s a sample, 0.75 of a conversion run, 30 times
    assert "| mismatch | 150.0 s | 0.75 | 30 (30 samples at tt) | 22.5 |" in out
    assert "| wake_up | 500.0 s | 2.50 | 1 (ss) | 2.5 |" in out
    assert "| total | | | | 38.0 |" in out


def test_a_failed_run_stops_the_ledger(monkeypatch, tmp_path):
    monkeypatch.setattr(subprocess, "run", lambda *args, **kwargs: subprocess.CompletedProcess(args, 3))
    with pytest.raises(SystemExit, match="failed with status 3"):
        ledger.main(["--out", str(tmp_path), "sleep"])


def test_an_unknown_bench_stops_the_ledger(tmp_path):
    with pytest.raises(SystemExit, match="unknown bench nobench"):
        ledger.main(["--out", str(tmp_path), "nobench"])
