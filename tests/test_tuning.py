# ==============================================================================
# tests/test_tuning.py
# Tuning curve and local gain from synthetic V_CTL ramps
# ==============================================================================

from pathlib import Path

import numpy as np
import pytest

from figring import measure, tuning

CASES   = Path(__file__).resolve().parent / "cases"
STEP    = 2e-12        # s between samples
RATE    = 2e6          # V/s at the pin
HOLD    = 10e-9        # s at each end of the ramp


def curve_file(name):
    """A piecewise-linear curve, GHz against V_CTL, from its corners; a repeated V_CTL is a step."""
    data = np.loadtxt(CASES / f"tuning_{name}.txt", comments="#")
    volts, ghz = data[:, 0], data[:, 1]

    # Each step is drawn over 1 nV.
    volts = volts + 1e-9 * (np.r_[1.0, np.diff(volts)] == 0)
    return lambda vctl: np.interp(vctl, volts, ghz)


def ramp(frequency_ghz, low=0.5, high=1.1, rate=RATE, hold=HOLD, top=lambda vctl: 0.9 + 0 * vctl,
         shape="sine", phase=0.0):
    """A ring of known V_CTL-dependent frequency along a linear ramp held at both ends.

    The ring swings from VSS to top(V_CTL), as a current-fed ring swings to its rail.
    """
    length = abs(high - low) / rate
    time = np.arange(0, 2 * hold + length + STEP / 2, STEP)
    vctl = low + (high - low) * np.clip((time - hold) / length, 0, 1)
    angle = phase + 2 * np.pi * np.cumsum(frequency_ghz(vctl) * 1e9) * STEP
    if shape == "sine":
        wave = (1 - np.cos(angle)) / 2
    else:
        # square with finite edges, high for 40% of each cycle
        wave = (1 + np.tanh(8 * (np.cos(angle) - np.cos(0.4 * np.pi)))) / 2
    return time, top(vctl) * wave, vctl


def case(name, **options):
    return tuning.curve(*ramp(curve_file(name), **options))


# Cycle detection

def test_cycles_of_a_known_frequency_at_their_own_mid_level():
    # 4 GHz on a ring whose rail climbs from 0.5 to 1.0 V: a fixed level would move each crossing.
    time, ring, vctl = ramp(lambda vctl: 4.0 + 0 * vctl, top=lambda vctl: 0.5 + (vctl - 0.5) / 1.2)
    found = tuning.cycles(time, ring, vctl)
    assert found.ghz == pytest.approx(4.0, abs=2e-3)
    assert len(found.ghz) == pytest.approx((time[-1] - time[0]) * 4e9, abs=2)
    assert found.vctl[0] == pytest.approx(0.5, abs=1e-4) and found.vctl[-1] == pytest.approx(1.1, abs=1e-4)


def test_half_and_double_frequency_are_told_apart():
    for ghz in (2.0, 8.0):
        time, ring, vctl = ramp(lambda vctl: ghz + 0 * vctl, rate=6e6)
        assert tuning.cycles(time, ring, vctl).ghz == pytest.approx(ghz, rel=1e-3)


def test_square_ring_gives_the_sine_ring_frequency():
    # 3 GHz at 0.5 V to 5 GHz at 1.1 V, as a square with 40% duty on a moving rail
    line = lambda vctl: 3.0 + (vctl - 0.5) * 2.0 / 0.6  # noqa: E731
    found = tuning.curve(*ramp(line, shape="square", top=lambda vctl: 0.6 + 0.4 * (vctl - 0.5) / 0.6))
    assert found.ghz_at(0.5) == pytest.approx(3.0, abs=2e-3)
    assert found.ghz_at(0.8) == pytest.approx(4.0, abs=2e-3)
    assert found.ghz_at(1.1) == pytest.approx(5.0, abs=2e-3)
    assert found.gain == pytest.approx(2.0 / 0.6, rel=0.02)


def test_record_cut_during_a_rise_reads_its_ends_true():
    # Both ends of the record fall halfway up a rise, where neither is a trough nor a peak.
    line = lambda vctl: 3.0 + 2.0 * (vctl - 0.5)  # noqa: E731
    time, ring, vctl = ramp(line, phase=np.pi / 2)
    peak = np.argmax(ring[-200:] >= 0.99 * ring.max()) + len(ring) - 200
    rising = np.nonzero(np.diff(ring[peak - 200:peak]) > 0)[0]
    stop = peak - 200 + rising[len(rising) // 2]
    found = tuning.curve(time[:stop], ring[:stop], vctl[:stop])
    assert found.ghz_at(0.5) == pytest.approx(3.0, abs=3e-3)
    assert found.ghz_at(1.1) == pytest.approx(4.2, abs=3e-3)
    assert found.gain == pytest.approx(2.0, abs=0.1)


def test_ripple_on_the_pin_is_averaged_out():
    # The ring couples a ripple of 1 mV peak to peak into the pin, in phase with its own
    # swing, which dips the pin by more than a 2 mV/ns ramp gains in half a cycle.
    line = lambda vctl: 3.0 + 2.0 * (vctl - 0.5)  # noqa: E731
    time, ring, vctl = ramp(line)
    rippled = vctl + 1e-3 * (ring / ring.max() - 0.5)
    assert np.max(np.maximum.accumulate(rippled) - rippled) > 5e-4
    found = tuning.curve(time, ring, rippled)
    assert found.gain == pytest.approx(2.0, abs=0.05)
    assert found.ghz_at(0.8) == pytest.approx(3.6, abs=3e-3)


# Curves with gains computed by hand

def test_smooth_curve():
    # 5 GHz/V from 0.5 to 0.6 V (3.0 to 3.5 GHz), outside the band
    # 2 GHz/V to 0.9 V (4.1 GHz) and 3 GHz/V to 1.0 V (4.4 GHz), inside it
    # 1 GHz/V to 1.1 V (4.5 GHz), outside it
    # band_max 3 GHz/V between 0.905 and 0.995 V, outside_max 5 GHz/V between 0.505
    # and 0.595 V, smallest 1 GHz/V between 1.005 and 1.095 V
    found = case("smooth")
    assert found.ghz_at(0.5) == pytest.approx(3.0, abs=3e-3)
    assert found.ghz_at(0.75) == pytest.approx(3.8, abs=3e-3)
    assert found.ghz_at(1.1) == pytest.approx(4.5, abs=3e-3)
    assert found.band_max.ghz_per_v == pytest.approx(3.0, abs=0.1)
    assert 0.905 <= found.band_max.vctl <= 0.995
    assert found.outside_max.ghz_per_v == pytest.approx(5.0, abs=0.1)
    assert 0.505 <= found.outside_max.vctl <= 0.595
    assert found.smallest.ghz_per_v == pytest.approx(1.0, abs=0.1)
    assert 1.005 <= found.smallest.vctl <= 1.095
    assert found.gain_at(0.75) == pytest.approx(2.0, abs=0.1)


def test_step_inside_the_band():
    # 2 GHz/V, and 0.3 GHz more at 0.8 V, from 3.9 to 4.2 GHz
    # band_max (0.3 + 0.01 * 2) GHz / 10 mV = 32 GHz/V at 0.8 V
    # outside_max and smallest 2 GHz/V
    found = case("step_in_band")
    assert found.band_max.ghz_per_v == pytest.approx(32.0, rel=0.03)
    assert found.band_max.vctl == pytest.approx(0.8, abs=0.003)
    assert found.outside_max.ghz_per_v == pytest.approx(2.0, abs=0.1)
    assert found.smallest.ghz_per_v == pytest.approx(2.0, abs=0.1)


def test_step_above_the_band():
    # 2.2 GHz/V to 1.0 V (4.5 GHz), 0.6 GHz more there (5.1 GHz), then 1 GHz/V
    # outside_max (0.6 + 0.005 * 2.2 + 0.005 * 1) GHz / 10 mV = 61.6 GHz/V at 1.0 V
    # band_max 2.2 GHz/V, smallest 1 GHz/V above 1.0 V
    found = case("step_above_band")
    assert found.outside_max.ghz_per_v == pytest.approx(61.6, rel=0.03)
    assert found.outside_max.vctl == pytest.approx(1.0, abs=0.003)
    assert found.band_max.ghz_per_v == pytest.approx(2.2, abs=0.1)
    assert found.smallest.ghz_per_v == pytest.approx(1.0, abs=0.1)
    assert found.smallest.vctl > 1.0


def test_falling_curve():
    # 2 GHz/V to 0.8 V (3.9 GHz), -2 GHz/V to 0.85 V (3.8 GHz), then 3 GHz/V to 4.55 GHz
    # smallest -2 GHz/V between 0.805 and 0.845 V, band_max 3 GHz/V above 0.85 V
    found = case("falling")
    assert found.smallest.ghz_per_v == pytest.approx(-2.0, abs=0.1)
    assert 0.805 <= found.smallest.vctl <= 0.845
    assert found.band_max.ghz_per_v == pytest.approx(3.0, abs=0.1)
    assert found.band_max.vctl > 0.85


def test_flat_top():
    # 3 GHz/V to 0.95 V (4.65 GHz), then flat
    # smallest 0 GHz/V between 0.955 and 1.095 V, band_max 3 GHz/V
    found = case("flat_top")
    assert found.smallest.ghz_per_v == pytest.approx(0.0, abs=0.1)
    assert 0.955 <= found.smallest.vctl <= 1.095
    assert found.band_max.ghz_per_v == pytest.approx(3.0, abs=0.1)
    assert found.ghz_at(1.1) == pytest.approx(4.65, abs=3e-3)


def test_curve_inside_the_band_throughout_has_no_outside_gain():
    # 3.7 to 4.3 GHz, 1 GHz/V: every pair lies in the band
    found = tuning.curve(*ramp(lambda vctl: 3.7 + (vctl - 0.5)))
    assert found.outside_max is None
    assert found.band_max.ghz_per_v == pytest.approx(1.0, abs=0.1)


def test_band_reaches_its_edges():
    # A pair whose frequencies reach into 3.6 to 4.4 GHz counts as in the band.
    found = case("step_above_band")
    pairs = np.nonzero(found.in_band)[0]
    assert found.ghz[pairs].max() >= 4.4 - 0.03
    assert found.ghz[pairs + 10].min() <= 3.6 + 0.03


# Refused input

def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="does not exist"):
        tuning.read(tmp_path / "none.txt")


def test_garbled_file_fails():
    with pytest.raises(measure.MeasureError, match="not numbers"):
        tuning.read(CASES / "tuning_garbled.txt")


def test_short_file_fails():
    time, ring, vctl = tuning.read(CASES / "tuning_short.txt")
    with pytest.raises(tuning.TuningError):
        tuning.curve(time, ring, vctl)


@pytest.mark.parametrize("change, words", [
    (lambda time, ring, vctl: (time, ring[:-1], vctl), "equal"),
    (lambda time, ring, vctl: (time, np.where(time > 1e-7, np.nan, ring), vctl), "finite"),
    (lambda time, ring, vctl: (time[::-1], ring, vctl), "time does not rise"),
    (lambda time, ring, vctl: (time[:2], ring[:2], vctl[:2]), "too few"),
    (lambda time, ring, vctl: (time, np.full_like(ring, 0.4), vctl), "does not move"),
    (lambda time, ring, vctl: ("garbled", ring, vctl), "arrays of numbers"),
])
def test_garbled_arrays_fail(change, words):
    time, ring, vctl = ramp(lambda vctl: 4.0 + 0 * vctl)
    with pytest.raises(tuning.TuningError, match=words):
        tuning.curve(*change(time, ring, vctl))


@pytest.mark.parametrize("low, high", [(0.5, 1.0), (0.52, 1.1), (0.6, 1.0)])
def test_ramp_that_does_not_span_the_range_fails(low, high):
    with pytest.raises(tuning.TuningError, match="spans"):
        tuning.curve(*ramp(lambda vctl: 4.0 + 0 * vctl, low=low, high=high))


def test_falling_ramp_fails():
    with pytest.raises(tuning.TuningError, match="does not rise"):
        tuning.curve(*ramp(lambda vctl: 4.0 + 0 * vctl, low=1.1, high=0.5))


def test_ring_that_stops_fails():
    # The ring sits at VSS from 0.80 to 0.82 V.
    time, ring, vctl = ramp(lambda vctl: 4.0 + 0 * vctl)
    ring = np.where((vctl > 0.80) & (vctl < 0.82), 0.0, ring)
    with pytest.raises(tuning.TuningError, match="stopped"):
        tuning.curve(time, ring, vctl)


def test_ring_that_stops_at_the_end_fails():
    time, ring, vctl = ramp(lambda vctl: 4.0 + 0 * vctl)
    ring = np.where(time > time[-1] - 3e-9, 0.0, ring)
    with pytest.raises(tuning.TuningError, match="stopped"):
        tuning.curve(time, ring, vctl)


def test_ring_that_loses_its_swing_fails():
    # The swing shrinks to 40% around the middle of the rail from 0.80 to 0.82 V.
    time, ring, vctl = ramp(lambda vctl: 4.0 + 0 * vctl)
    small = (vctl > 0.80) & (vctl < 0.82)
    ring = np.where(small, 0.45 + 0.4 * (ring - 0.45), ring)
    with pytest.raises(tuning.TuningError, match="swing"):
        tuning.curve(time, ring, vctl)


def test_ramp_too_fast_for_the_average_fails():
    with pytest.raises(tuning.TuningError, match="fewer than 4"):
        tuning.curve(*ramp(lambda vctl: 4.0 + 0 * vctl, rate=4e7))


def test_points_off_the_grid_are_refused():
    found = tuning.curve(*ramp(lambda vctl: 4.0 + 0 * vctl))
    with pytest.raises(tuning.TuningError):
        found.ghz_at(0.8005)
    with pytest.raises(tuning.TuningError):
        found.gain_at(0.5)
