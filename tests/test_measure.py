# ==============================================================================
# tests/test_measure.py
# Waveform measurements on signals with known answers
# ==============================================================================

import math

import numpy as np
import pytest

from figring import measure

VDD = 1.2


def ring(frequency, stop, step=1e-12, start=0.0, phase=0.0):
    time = np.arange(start, stop + step / 2, step)
    return time, VDD / 2 * (1 + np.sin(2 * np.pi * frequency * time + phase))


def chirp(frequency_of, stop, step=1e-12):
    time = np.arange(0, stop + step / 2, step)
    phase = 2 * np.pi * np.cumsum(frequency_of(time)) * step
    return time, VDD / 2 * (1 - np.cos(phase))


# Frequency window

def test_known_frequency():
    time, value = ring(4.0e9, 10e-9)
    window = measure.window_frequency(time, value, VDD, 2e-9, 10e-9)
    assert window.ghz == pytest.approx(4.0, abs=1e-4)
    assert window.cycles >= 31


def test_half_and_double_frequency_are_told_apart():
    for frequency in (2.0e9, 8.0e9):
        time, value = ring(frequency, 10e-9)
        assert measure.window_frequency(time, value, VDD, 2e-9, 10e-9).ghz == pytest.approx(frequency / 1e9, abs=1e-3)


def test_inverted_waveform_gives_same_frequency():
    time, value = ring(3.3e9, 10e-9)
    upright = measure.window_frequency(time, value, VDD, 1e-9, 10e-9).ghz
    inverted = measure.window_frequency(time, VDD - value, VDD, 1e-9, 10e-9).ghz
    assert inverted == pytest.approx(upright, abs=1e-3)


def test_too_few_cycles_fail():
    time, value = ring(1.0e9, 10e-9)
    with pytest.raises(measure.MeasureError, match="fewer than 8"):
        measure.window_frequency(time, value, VDD, 2e-9, 8e-9)


def test_small_swing_fails():
    time, value = ring(4.0e9, 10e-9)
    small = VDD / 2 + (value - VDD / 2) * 0.4
    with pytest.raises(measure.MeasureError, match="do not swing"):
        measure.window_frequency(time, small, VDD, 2e-9, 10e-9)


def test_drifting_frequency_fails_halves_check():
    time, value = chirp(lambda t: 4.0e9 + 2e6 * t / 10e-9 * 4, 10e-9)
    with pytest.raises(measure.MeasureError, match="halves"):
        measure.window_frequency(time, value, VDD, 2e-9, 10e-9)


def test_window_outside_waveform_fails():
    time, value = ring(4.0e9, 10e-9)
    with pytest.raises(measure.MeasureError, match="outside"):
        measure.window_frequency(time, value, VDD, 2e-9, 12e-9)
    with pytest.raises(measure.MeasureError, match="empty"):
        measure.window_frequency(time, value, VDD, 5e-9, 5e-9)


def test_crossing_edges_are_not_swapped():
    time = np.linspace(0, 4e-9, 4001)
    value = np.where((time > 1e-9) & (time < 3e-9), VDD, 0.0)
    value = np.convolve(value, np.ones(21) / 21, mode="same")
    assert measure.crossings(time, value, VDD / 2, "rise")[0] == pytest.approx(1e-9, abs=2e-12)
    assert measure.crossings(time, value, VDD / 2, "fall")[0] == pytest.approx(3e-9, abs=2e-12)
    with pytest.raises(measure.MeasureError):
        measure.crossings(time, value, VDD / 2, "both")


# Settling

def test_settle_of_a_known_step():
    def frequency_of(t):
        return np.where(t < 40e-9, 3.0e9, 4.0e9)

    time, value = chirp(frequency_of, 300e-9, step=2e-12)
    settle = measure.settle_time(time, value, VDD, 10e-9, 250e-9, 300e-9)
    assert settle == pytest.approx(30e-9, abs=0.5e-9)


def test_settle_of_an_exponential_approach():
    def frequency_of(t):
        return 4.0e9 * (1 - 0.2 * np.exp(-t / 20e-9))

    time, value = chirp(frequency_of, 300e-9, step=2e-12)
    settle = measure.settle_time(time, value, VDD, 0.0, 250e-9, 300e-9)
    expected = 20e-9 * math.log(0.2 / 0.01)
    assert settle == pytest.approx(expected, abs=1e-9)


def test_ring_that_never_starts_fails():
    time = np.linspace(0, 300e-9, 3001)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, np.zeros_like(time), VDD, 10e-9, 250e-9, 300e-9)


# Harmonics

def test_harmonics_of_a_known_sum():
    time = np.arange(0, 10e-9, 0.5e-12)
    frequency = 4.0e9
    value = 0.1 * np.sin(2 * np.pi * frequency * time) + 0.02 * np.sin(4 * np.pi * frequency * time) \
        + 0.005 * np.cos(6 * np.pi * frequency * time)
    first, second, third = measure.harmonics(time, value, frequency, 20)
    assert first == pytest.approx(0.1, rel=1e-3)
    assert second == pytest.approx(0.02, rel=1e-3)
    assert third == pytest.approx(0.005, rel=1e-2)
    assert measure.rejection_db(first, second) == pytest.approx(20 * math.log10(5), abs=0.01)


def test_square_wave_third_harmonic_is_a_third():
    time = np.arange(0, 10e-9, 0.25e-12)
    value = np.sign(np.sin(2 * np.pi * 4.0e9 * time + 0.1))
    first, second, third = measure.harmonics(time, value, 4.0e9, 20)
    assert first == pytest.approx(4 / math.pi, rel=2e-2)
    assert third / first == pytest.approx(1 / 3, rel=3e-2)
    assert second / first < 0.02


def test_power_of_known_amplitude():
    assert measure.power_dbm(math.sqrt(2 * 50 * 1e-3)) == pytest.approx(0.0)
    assert measure.power_dbm(0.0354) == pytest.approx(-19.03, abs=0.02)
    with pytest.raises(measure.MeasureError):
        measure.power_dbm(0.0)


def test_harmonics_refuse_bad_input():
    time = np.arange(0, 10e-9, 1e-12)
    value = np.sin(2 * np.pi * 4e9 * time)
    with pytest.raises(measure.MeasureError):
        measure.harmonics(time, value, 4e9, 2.5)
    with pytest.raises(measure.MeasureError):
        measure.harmonics(time, value, 4e9, 100)
    with pytest.raises(measure.MeasureError):
        measure.harmonics(time, value, float("nan"), 10)
    with pytest.raises(measure.MeasureError):
        measure.harmonics(time[:2], value[:2], 4e9, 1)


# Files

def test_read_wrdata_round_trip(tmp_path):
    path = tmp_path / "ring.txt"
    time, value = ring(4e9, 2e-9)
    path.write_text("".join(f" {t:.12e}  {v:.12e}\n" for t, v in zip(time, value)))
    read_time, read_value = measure.read_wrdata(path)
    assert np.allclose(read_time, time) and np.allclose(read_value, value)


def test_read_wrdata_two_vectors(tmp_path):
    path = tmp_path / "two.txt"
    path.write_text("".join(f"{t} {t * 2} {t} {t * 3}\n" for t in (0.0, 1.0, 2.0, 3.0)))
    time, first, second = measure.read_wrdata(path, columns=4)
    assert list(first) == [0, 2, 4, 6] and list(second) == [0, 3, 6, 9]


@pytest.mark.parametrize("text, words", [
    ("", "too few"),
    ("0 1\n1 2\n", "too few"),
    ("0 1\n1 x\n2 3\n", "not numbers"),
    ("0 1\n1 nan\n2 3\n", "finite"),
    ("0 1\n1\n2 3\n", "columns"),
    ("0 1\n2 2\n1 3\n", "does not rise"),
])
def test_read_wrdata_refuses_garbled_files(tmp_path, text, words):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(measure.MeasureError, match=words):
        measure.read_wrdata(path)


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(measure.MeasureError, match="does not exist"):
        measure.read_wrdata(tmp_path / "none.txt")


# Swing of a current-fed ring

def rail_ring(top, stop=10e-9, step=2e-12, frequency=4e9):
    time = np.arange(0, stop + step / 2, step)
    return time, top / 2 * (1 - np.cos(2 * np.pi * frequency * time))


def test_swing_top_is_the_rail_not_the_supply():
    time, ring = rail_ring(0.7)
    assert measure.swing_top(time, ring, 2e-9, 10e-9) == pytest.approx(0.7, abs=1e-3)


def test_ring_below_the_supply_is_measured_against_its_rail():
    time, ring = rail_ring(0.7)
    top = measure.swing_top(time, ring, 2e-9, 10e-9)
    assert measure.window_frequency(time, ring, top, 2e-9, 10e-9).ghz == pytest.approx(4.0, abs=1e-4)
    with pytest.raises(measure.MeasureError):
        measure.window_frequency(time, ring, 1.2, 2e-9, 10e-9)


def test_swing_top_refuses_a_dead_or_empty_window():
    time, ring = rail_ring(0.7)
    with pytest.raises(measure.MeasureError):
        measure.swing_top(time, np.zeros_like(time), 2e-9, 10e-9)
    with pytest.raises(measure.MeasureError):
        measure.swing_top(time, ring, 20e-9, 30e-9)
