# ==============================================================================
# tests/test_post.py
# Deck figures from synthetic waveforms
# ==============================================================================

import math
import re
import runpy
from pathlib import Path

import numpy as np
import pytest

from figring import measure

POST = Path(__file__).resolve().parent.parent / "benches" / "post.py"
VDD = 1.2


@pytest.fixture
def post(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    return runpy.run_path(str(POST), run_name="post_under_test")


def write(path, time, *columns):
    rows = np.column_stack([value for column in columns for value in (time, column)])
    np.savetxt(path, rows, fmt="%.12e")


def waveform(frequency_of, stop, step=2e-12):
    time = np.arange(0, stop + step / 2, step)
    phase = 2 * np.pi * np.cumsum(frequency_of(time)) * step
    return time, VDD / 2 * (1 - np.cos(phase))


def figures(text):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in text.splitlines() if line.count("=") == 1)}


def staircase(folder, ghz, lag=None):
    """One file a code, 10 ns as the deck runs. With lag, each code starts at the previous code's frequency."""
    for code, frequency in enumerate(ghz):
        previous = ghz[code - 1] if code and lag else frequency
        time, ring = waveform(lambda t: 1e9 * (frequency + (previous - frequency) * np.exp(-t / (lag or 1))), 10e-9)
        write(folder / f"lsb_{code}", time, ring)


# lsb

def test_lsb_reports_a_negative_step(post, tmp_path, capsys):
    ghz = [3.0 + 0.03 * code for code in range(64)]
    ghz[40:] = [value - 0.04 for value in ghz[40:]]
    staircase(tmp_path, ghz)
    post["lsb"]()
    found = figures(capsys.readouterr().out)
    assert found["step_min_mhz"] == pytest.approx(-10.0, abs=0.3)
    assert found["step_max_mhz"] == pytest.approx(30.0, abs=0.3)


def test_lsb_largest_step_found_in_either_half(post, tmp_path, capsys):
    for big in (5, 58):
        ghz = [3.0 + 0.03 * code + 0.025 * (code >= big) for code in range(64)]
        staircase(tmp_path, ghz)
        post["lsb"]()
        found = figures(capsys.readouterr().out)
        assert found["step_max_mhz"] == pytest.approx(55.0, abs=0.3)
        assert found["step_min_mhz"] == pytest.approx(30.0, abs=0.3)


def test_lsb_lagged_staircase_is_refused(post, tmp_path):
    # The lag leaves about 1.7 MHz between the halves of the window from 6 ns.
    ghz = [3.0 + 0.035 * code for code in range(64)]
    ghz[40:] = [value - 0.045 for value in ghz[40:]]
    staircase(tmp_path, ghz, lag=3.0e-9)
    with pytest.raises(measure.MeasureError, match="halves"):
        post["lsb"]()


def test_lsb_unsettled_code_is_read_from_its_longer_run(post, tmp_path, capsys):
    ghz = [3.0 + 0.035 * code for code in range(64)]
    staircase(tmp_path, ghz)
    time, ring = waveform(lambda t: 1e9 * (ghz[30] - 0.06 * np.exp(-t / 3e-9)), 10e-9)
    write(tmp_path / "lsb_30", time, ring)
    assert post["lsb_unsettled"]() == [30]
    with pytest.raises(measure.Unsettled):
        post["lsb"]()
    time, ring = waveform(lambda t: 1e9 * (ghz[30] - 0.06 * np.exp(-t / 3e-9)), 16e-9)
    write(tmp_path / "lsb_again_30", time, ring)
    post["lsb"]()
    out = capsys.readouterr().out
    assert re.search(r"code 30: 4\.0\d+ GHz, step from code 29 \+\d+\.\d+ MHz, from 10 ns of a longer run", out)
    assert figures(out)["step_max_mhz"] == pytest.approx(35.0, abs=1.5)


def test_lsb_missing_code_fails(post, tmp_path):
    staircase(tmp_path, [3.0 + 0.03 * code for code in range(64)])
    (tmp_path / "lsb_17").unlink()
    with pytest.raises(measure.MeasureError, match="does not exist"):
        post["lsb"]()


# osc

def test_osc_frequency_and_power(post, tmp_path, capsys):
    time, ring = waveform(lambda t: np.full_like(t, 4.0e9), 16e-9)
    supply = np.full_like(time, -500e-6)
    write(tmp_path / "osc.txt", time, ring, supply)
    post["osc"]()
    found = figures(capsys.readouterr().out)
    assert found["freq_ghz"] == pytest.approx(4.0, abs=1e-4)
    assert found["pdc_mw"] == pytest.approx(0.6, rel=1e-3)


def test_osc_garbled_file_fails(post, tmp_path):
    (tmp_path / "osc.txt").write_text("0 0 0 0\n1e-12 x 1e-12 0\n")
    with pytest.raises(measure.MeasureError):
        post["osc"]()


# range

def test_range_slow_and_fast(post, tmp_path, capsys):
    time, ring = waveform(lambda t: np.full_like(t, 0.25e9), 150e-9, step=10e-12)
    write(tmp_path / "range_low.txt", time, ring)
    time, ring = waveform(lambda t: np.full_like(t, 5.3e9), 74e-9)
    write(tmp_path / "range_high.txt", time, ring, np.full_like(time, 0.45))
    post["range_"]()
    found = figures(capsys.readouterr().out)
    assert found["f_lowest_ghz"] == pytest.approx(0.25, abs=1e-4)
    assert found["f_highest_ghz"] == pytest.approx(5.3, abs=1e-3)
    assert found["v_isum_code63_v"] == pytest.approx(0.45)


def test_range_too_slow_for_ten_cycles_fails(post, tmp_path):
    time, ring = waveform(lambda t: np.full_like(t, 0.05e9), 150e-9, step=10e-12)
    write(tmp_path / "range_low.txt", time, ring)
    time, ring = waveform(lambda t: np.full_like(t, 5.3e9), 74e-9)
    write(tmp_path / "range_high.txt", time, ring, np.full_like(time, 0.45))
    with pytest.raises(measure.MeasureError, match="fewer than 10"):
        post["range_"]()


def fast_point(folder):
    time, ring = waveform(lambda t: np.full_like(t, 5.3e9), 74e-9)
    write(folder / "range_high.txt", time, ring, np.full_like(time, 0.45))


def test_range_short_slow_run(post, tmp_path, capsys):
    # The deck's short run of 40 ns, whose window from 30 ns holds 13 cycles at 1.45 GHz.
    time, ring = waveform(lambda t: np.full_like(t, 1.45e9), 40e-9, step=5e-12)
    write(tmp_path / "range_low.txt", time, ring)
    fast_point(tmp_path)
    post["range_"]()
    text = capsys.readouterr().out
    assert "slow window 13 cycles in a run of 40 ns" in text
    assert figures(text)["f_lowest_ghz"] == pytest.approx(1.45, abs=1e-4)


@pytest.mark.parametrize("ghz, stop, cycles", [(1.0, 40e-9, 9), (0.067, 40e-9, 0), (0.067, 150e-9, 7)])
def test_range_slow_ring_below_ten_cycles_fails(post, tmp_path, ghz, stop, cycles):
    # 9 cycles in a short run, and a 67 MHz ring in either run, must not pass as a fast ring.
    time, ring = waveform(lambda t: np.full_like(t, ghz * 1e9), stop, step=5e-12)
    write(tmp_path / "range_low.txt", time, ring)
    fast_point(tmp_path)
    with pytest.raises(measure.MeasureError, match=f"^{cycles} cycles in .* fewer than 10"):
        post["range_"]()


def test_range_ring_that_stops_fails(post, tmp_path):
    # Runs at 2 GHz and stops at 25 ns, before the slow window.
    time, ring = waveform(lambda t: np.where(t < 25.1e-9, 2e9, 0.0), 150e-9, step=5e-12)
    write(tmp_path / "range_low.txt", time, ring)
    fast_point(tmp_path)
    with pytest.raises(measure.MeasureError, match="0 cycles"):
        post["range_"]()


# startup

def test_startup_settle(post, tmp_path, capsys):
    def frequency_of(t):
        return np.where(t < 10e-9, 0.0, 4.0e9 * (1 - 0.3 * np.exp(-(t - 10e-9) / 10e-9)))

    time, ring = waveform(frequency_of, 300e-9, step=2e-12)
    write(tmp_path / "startup.txt", time, ring)
    post["startup"]()
    found = figures(capsys.readouterr().out)
    assert found["settle_ns"] == pytest.approx(10 * math.log(30), abs=1.0)
    assert found["final_ghz"] == pytest.approx(4.0, abs=1e-3)


def test_range_fast_point_read_after_its_slow_settling(post, tmp_path, capsys):
    # 8.6 GHz less 40 MHz decaying with 15 ns: 16 MHz off at 14 ns, 0.6 MHz at 62 ns.
    time, ring = waveform(lambda t: np.full_like(t, 1.45e9), 40e-9, step=5e-12)
    write(tmp_path / "range_low.txt", time, ring)
    time, ring = waveform(lambda t: 8.6e9 - 40e6 * np.exp(-t / 15e-9), 74e-9)
    write(tmp_path / "range_high.txt", time, ring, np.full_like(time, 0.45))
    post["range_"]()
    found = figures(capsys.readouterr().out)
    assert found["f_highest_ghz"] == pytest.approx(8.6, abs=1.5e-3)
