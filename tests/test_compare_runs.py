# ==============================================================================
# test_compare_runs.py  Pairing and differences of two sign-off run folders
# ==============================================================================

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import compare_runs  # noqa: E402

SCRIPT = ROOT / "benches" / "compare_runs.py"


def write_run(folder, bench, name, text):
    path = folder / "spec" / bench / name
    path.mkdir(parents=True)
    (path / "cells.spice").write_text("* netlist\n")
    (path / "command.log").write_text(text)


def run(old, new, *options):
    return subprocess.run([sys.executable, str(SCRIPT), str(old), str(new), *options],
                          capture_output=True, text=True)


def test_equal_runs_pass(tmp_path):
    for label in ("old", "new"):
        write_run(tmp_path / label, "offset", "tt_sample_1", "code1 = 16\ncode2 = 17\ntrimmed_mv = 1.5\n")
    result = run(tmp_path / "old", tmp_path / "new", "--bench", "offset")
    assert result.returncode == 0, result.stdout
    assert "1 runs in both" in result.stdout
    assert "| trimmed_mv | +0 |" in result.stdout


def test_largest_difference_keeps_its_sign(tmp_path):
    write_run(tmp_path / "old", "offset", "tt_sample_1", "trimmed_mv = 1.5\n")
    write_run(tmp_path / "old", "offset", "tt_sample_2", "trimmed_mv = 2.0\n")
    write_run(tmp_path / "new", "offset", "tt_sample_1", "trimmed_mv = 1.4999\n")
    write_run(tmp_path / "new", "offset", "tt_sample_2", "trimmed_mv = 2.0002\n")
    _, worst, unequal, missing = compare_runs.compare(tmp_path / "old", tmp_path / "new", "offset")
    assert abs(worst["trimmed_mv"] - 2e-4) < 1e-9
    assert not unequal and not missing


def test_changed_code_fails(tmp_path):
    write_run(tmp_path / "old", "harvest", "ss_cold_sample_3", "code1 = 19\neta_pct = 95\n")
    write_run(tmp_path / "new", "harvest", "ss_cold_sample_3", "code1 = 18\neta_pct = 95\n")
    result = run(tmp_path / "old", tmp_path / "new", "--bench", "harvest")
    assert result.returncode == 1
    assert "codes differ: ss_cold_sample_3: code1 19 -> 18" in result.stdout


@pytest.mark.parametrize("bench, old_runs, new_runs, listed", [
    ("model", {"tt": "eta_err_pts = 0.5\n", "ff_hot": "eta_err_pts = 0.4\n"},
     {"tt": "eta_err_pts = 0.5\n"}, "in one run only: ff_hot"),
    ("offset", {"tt_sample_1": "trimmed_mv = 1.5\n"},
     {"tt_sample_1": "trimmed_mv = 1.5\noff_mv = 1.2\n"}, "in one run only: tt_sample_1: off_mv"),
])
def test_what_is_in_one_run_only_is_listed(tmp_path, bench, old_runs, new_runs, listed):
    for label, named in (("old", old_runs), ("new", new_runs)):
        for name, text in named.items():
            write_run(tmp_path / label, bench, name, text)
    result = run(tmp_path / "old", tmp_path / "new", "--bench", bench)
    assert result.returncode == 1
    assert listed in result.stdout


def test_empty_folders_fail(tmp_path):
    (tmp_path / "old").mkdir()
    (tmp_path / "new").mkdir()
    result = run(tmp_path / "old", tmp_path / "new", "--bench", "offset")
    assert result.returncode == 1
    assert "no run in both folders" in result.stdout


def test_times_are_printed_per_bench(tmp_path):
    for label in ("old", "new"):
        write_run(tmp_path / label, "offset", "tt_sample_1", "trimmed_mv = 1.5\n")
    result = run(tmp_path / "old", tmp_path / "new", "--bench", "offset", "--times")
    assert result.returncode == 0
    assert "| offset | old | 1 |" in result.stdout
    assert "| offset | new | 1 |" in result.stdout
