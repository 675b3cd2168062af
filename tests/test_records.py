# ==============================================================================
# test_records.py
# Trim yield through the model on a synthetic ring
# ==============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import records  # noqa: E402
import test_model  # noqa: E402

# With this ring law code 32 at V_CTL 0.8 V gives 4.0 GHz: I_B of 26.4 uA over 2.62 uA, to the 0.6.
CENTRED_A = 26.4e-6 / 4.0 ** (1 / 0.6)


def built(folder, monkeypatch, control):
    monkeypatch.setattr(records, "OUT", folder)
    for point in [records.TRIM_POINT, *records.BAND_POINTS]:
        place = folder / records.folder_name("tt", point)
        place.mkdir(parents=True)
        temp, vdd = point
        test_model.tables(place, at=f"{temp:g} C, {vdd:g} V", law_a=CENTRED_A, control=control)
    (folder / "tt_sigma.txt").write_text("sigma 0.01\n")
    monkeypatch.setattr(records, "PROCESSES", {"tt": "typ"})
    monkeypatch.setattr(records, "DRAWS", 20)
    return records.load()


def test_trim_lands_on_the_centred_code(tmp_path, monkeypatch):
    models, _ = built(tmp_path, monkeypatch, test_model.CONTROL)
    assert records.trimmed(models[("tt", records.TRIM_POINT)]).code == 32


def test_a_wide_tuning_range_covers_the_band(tmp_path, monkeypatch):
    # by hand f(0.5 V) = 3.42 GHz and f(1.1 V) = 5.10 GHz at code 32
    models, sigmas = built(tmp_path, monkeypatch, test_model.CONTROL)
    margins = records.band_margins(models, "tt", 32)
    low, high, margin = margins[(-40.0, 1.14)]
    assert low == pytest.approx(3.42e9, rel=5e-3)
    assert high == pytest.approx(5.10e9, rel=5e-3)
    assert margin == pytest.approx(min(3.75e9 - low, high - 4.25e9))
    lines, summary = records.trim_yield(models, sigmas)
    assert summary["tt"] == 1.0


def test_a_narrow_tuning_range_misses_the_band(tmp_path, monkeypatch):
    # with a tenth of the control current the trim lands at code 44, where by hand
    # f(0.5 V) is 3.97 GHz and f(1.1 V) 4.14 GHz
    models, sigmas = built(tmp_path, monkeypatch, test_model.CONTROL / 10)
    lines, summary = records.trim_yield(models, sigmas)
    assert summary["tt"] == 0.0
    assert any("worst draws" in line for line in lines)
