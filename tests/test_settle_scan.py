# ==============================================================================
# test_settle_scan.py
# Reading the settle scan's startup runs
# ==============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import settle_scan  # noqa: E402


def run_folder(root, name, log):
    folder = root / name
    folder.mkdir(parents=True)
    if log is not None:
        (folder / "command.log").write_text(log)
    return folder


def test_figures_are_read_with_their_setting(tmp_path):
    folder = run_folder(tmp_path, "ss_cold_code_50.0_temp_-40.0_vctl_1.09_vdd_1.26",
                        "cells.spice: 52 idle transistors dropped\nfinal_ghz = 5.0864\nsettle_ns = 57.5\n")
    assert settle_scan.read_run(folder) == (1.09, 57.5, 5.0864, None)


def test_a_run_that_failed_gives_its_error_and_no_figure(tmp_path):
    folder = run_folder(tmp_path, "tt_code_26.0_temp_-40.0_vctl_1.01_vdd_1.14",
                        "Error: the halves of 1.5e-07 to 2e-07 s differ by 5.15 MHz, more than 1 MHz: not settled\n")
    vctl, settle, final, error = settle_scan.read_run(folder)
    assert (vctl, settle, final) == (1.01, None, None)
    assert "not settled" in error


def test_a_missing_log_is_no_figure(tmp_path):
    folder = run_folder(tmp_path, "tt_code_26.0_vctl_0.95", None)
    assert settle_scan.read_run(folder)[1:] == (None, None, "no command log")


def test_a_garbled_figure_is_not_read(tmp_path):
    folder = run_folder(tmp_path, "tt_code_26.0_vctl_0.95", "settle_ns = fast\n")
    assert settle_scan.read_run(folder)[1] is None


def test_a_folder_without_its_vctl_is_refused(tmp_path):
    folder = run_folder(tmp_path, "tt_code_26.0_temp_25.0", "settle_ns = 12\n")
    with pytest.raises(ValueError):
        settle_scan.read_run(folder)


def test_a_window_setting_without_its_run_is_a_miss(tmp_path, monkeypatch):
    monkeypatch.setattr(settle_scan, "OUT", tmp_path)
    monkeypatch.setattr(settle_scan, "RECORD", tmp_path / "record.txt")
    monkeypatch.setattr(settle_scan, "PROCESSES", {"tt": ("tt", 26)})
    monkeypatch.setattr(settle_scan, "POINTS", [(-40.0, 1.14)])
    point = tmp_path / "runs" / "tt_-40C_1.14V"
    run_folder(point / "part0" / "spec" / "startup", "tt_code_26_temp_-40_vctl_1_vdd_1.14",
               "final_ghz = 4.5649\nsettle_ns = 11.6\n")
    (point / "window.txt").write_text("1\n1.01\n")
    settle_scan.report()
    record = (tmp_path / "record.txt").read_text()
    assert "V_CTL 1.000 V  settle   11.6 ns" in record
    assert "V_CTL 1.010 V  no figure: no startup run folder" in record
    assert "1 runs missed or gave no figure" in record


def test_a_point_without_its_window_is_refused(tmp_path, monkeypatch):
    monkeypatch.setattr(settle_scan, "OUT", tmp_path)
    monkeypatch.setattr(settle_scan, "PROCESSES", {"tt": ("tt", 26)})
    monkeypatch.setattr(settle_scan, "POINTS", [(-40.0, 1.14)])
    with pytest.raises(SystemExit):
        settle_scan.report()


def test_the_window_starts_where_pcopy_leaves_its_resting_level():
    vctl = np.round(np.arange(0.5, 1.101, 0.01), 3)
    pcopy = np.full(vctl.size, 0.06)
    pcopy[vctl >= 1.0] = 0.06 + 0.05 * np.arange((vctl >= 1.0).sum())
    window = settle_scan.onset_values(vctl, pcopy)
    assert window == [1.0, 1.01, 1.02, 1.03, 1.04, 1.05, 1.06, 1.07, 1.08]


def test_a_pcopy_that_never_rises_gives_the_last_setting():
    vctl = np.round(np.arange(0.5, 1.101, 0.01), 3)
    pcopy = np.full(vctl.size, 0.07)
    assert settle_scan.onset_values(vctl, pcopy) == [1.1]
