# ==============================================================================
# tests/test_trimmed.py
# Band settings of the trimmed bench from V_CTL sweeps
# ==============================================================================

import runpy
from pathlib import Path

import pytest

TRIMMED = Path(__file__).resolve().parent.parent / "benches" / "trimmed.py"


@pytest.fixture
def trimmed():
    return runpy.run_path(str(TRIMMED), run_name="trimmed_under_test")


def test_interpolates_inside_a_segment(trimmed):
    sweep = [(0.5, 3.0), (0.8, 4.0), (1.1, 5.0)]
    assert trimmed["vctl_for"](4.5, sweep) == pytest.approx(0.95)
    assert trimmed["vctl_for"](3.5, sweep) == pytest.approx(0.65)


def test_end_points_are_reached(trimmed):
    sweep = [(0.5, 3.0), (0.8, 4.0), (1.1, 5.0)]
    assert trimmed["vctl_for"](3.0, sweep) == pytest.approx(0.5)
    assert trimmed["vctl_for"](5.0, sweep) == pytest.approx(1.1)


def test_flat_top_above_the_band_is_not_read(trimmed):
    sweep = [(0.5, 3.3), (0.8, 3.7), (0.9, 3.9), (1.0, 5.2075), (1.1, 5.2075)]
    assert trimmed["vctl_for"](4.25, sweep) == pytest.approx(0.9 + 0.1 * 0.35 / 1.3075)


def test_falling_top_above_the_band_is_not_read(trimmed):
    sweep = [(0.5, 3.3), (0.8, 4.3), (1.0, 5.2), (1.1, 5.1)]
    assert trimmed["vctl_for"](4.0, sweep) == pytest.approx(0.5 + 0.3 * 0.7)


@pytest.mark.parametrize("sweep", [
    [(0.5, 3.3), (0.8, 3.3), (1.1, 5.0)],
    [(0.5, 3.5), (0.8, 3.4), (1.1, 5.0)],
])
def test_flat_or_falling_below_the_frequency_is_refused(trimmed, sweep):
    with pytest.raises(Exception, match="does not rise"):
        trimmed["vctl_for"](4.0, sweep)


@pytest.mark.parametrize("frequency", [3.0, 5.5])
def test_frequency_outside_the_sweep_is_refused(trimmed, frequency):
    with pytest.raises(Exception, match="outside"):
        trimmed["vctl_for"](frequency, [(0.5, 3.3), (0.8, 4.0), (1.1, 5.0)])


def test_unordered_sweep_is_refused(trimmed):
    with pytest.raises(Exception, match="V_CTL does not rise"):
        trimmed["vctl_for"](4.0, [(0.8, 4.0), (0.5, 3.3), (1.1, 5.0)])
