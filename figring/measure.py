# ==============================================================================
# figring/measure.py
# Frequency windows, settling and harmonics from waveforms
# ==============================================================================

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

LEAST_CYCLES   = 8
HALVES_MHZ     = 1.0
SWING_LOW      = 0.25
SWING_HIGH     = 0.75


class MeasureError(ValueError):
    pass


class Unsettled(MeasureError):
    """A window whose halves differ by more than the check allows."""


@dataclass
class Window:
    frequency: float
    first_half: float
    second_half: float
    cycles: int
    start: float
    stop: float

    @property
    def ghz(self):
        return self.frequency / 1e9


def read_rows(path, columns):
    """The rows of a numeric text file, each of at least columns finite numbers; a missing or garbled file raises."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} does not exist")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not numbers: {line[:80]!r}") from None
        if len(row) < columns or not all(map(math.isfinite, row)):
            raise MeasureError(f"{path}:{number}: expected {columns} finite columns: {line[:80]!r}")
        rows.append(row)
    return rows


def read_wrdata(path, columns=2):
    """(time, value, ...) arrays from an ngspice wrdata file; a short, empty or garbled file raises."""
    rows = [row[:columns] if columns == 2 else row for row in read_rows(path, columns)]
    if len(rows) < 3:
        raise MeasureError(f"{path} holds {len(rows)} rows, too few for a waveform")
    data = np.array(rows)
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time does not rise")
    if columns == 2:
        return time, data[:, 1]
    # wrdata writes a time column before every vector
    return (time, *[data[:, index] for index in range(1, data.shape[1], 2)])


def _checked(time, value):
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.ndim != 1 or time.shape != value.shape or len(time) < 3:
        raise MeasureError("time and value must be equal one-dimensional arrays of three or more points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("the waveform holds a value that is not finite")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time does not rise")
    return time, value


def crossings(time, value, level, edge="rise"):
    """Linearly interpolated times at which value crosses level on the given edge."""
    time, value = _checked(time, value)
    above = value >= level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    elif edge == "fall":
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        raise MeasureError(f"edge is rise or fall, not {edge!r}")
    low, high = value[index], value[index + 1]
    return time[index] + (level - low) / (high - low) * (time[index + 1] - time[index])


def swing_top(time, value, start, stop):
    """Highest level of the waveform inside [start, stop].

    A current-fed ring swings from VSS to its rail, not to the supply, so the rail read off the
    waveform is the reference for its crossing level and its full-swing check.
    """
    time, value = _checked(time, value)
    inside = (time >= start) & (time <= stop)
    if not inside.any():
        raise MeasureError(f"no sample inside {start:g} to {stop:g} s")
    top = float(value[inside].max())
    if not top > 0:
        raise MeasureError(f"the waveform never rises above zero inside {start:g} to {stop:g} s")
    return top


def full_swing_periods(time, value, top):
    """(start, stop) of each period between rising crossings of top/2 that swings below 25% and above 75% of top.

    top is the level that the ring swings to, its rail rather than the supply, so full swing means
    that every cycle passes well beyond the trip points of the stage that it drives.
    """
    time, value = _checked(time, value)
    edges = crossings(time, value, top / 2, "rise")
    periods = []
    for start, stop in zip(edges, edges[1:]):
        inside = (time >= start) & (time <= stop)
        span = value[inside]
        if span.size and span.min() <= SWING_LOW * top and span.max() >= SWING_HIGH * top:
            periods.append((start, stop))
    return periods


def window_frequency(time, value, top, start, stop, least_cycles=LEAST_CYCLES, halves_mhz=HALVES_MHZ):
    """Mean frequency of the full-swing cycles inside [start, stop].

    The window is valid only with at least least_cycles full-swing cycles, every cycle in it
    full-swing, and the two halves agreeing within halves_mhz; otherwise MeasureError.
    """
    if not stop > start:
        raise MeasureError(f"window {start:g} to {stop:g} s is empty")
    time, value = _checked(time, value)
    if time[0] > start or time[-1] < stop:
        raise MeasureError(f"window {start:g} to {stop:g} s is outside the waveform {time[0]:g} to {time[-1]:g} s")
    edges = crossings(time, value, top / 2, "rise")
    edges = edges[(edges >= start) & (edges <= stop)]
    cycles = len(edges) - 1
    if cycles < least_cycles:
        raise MeasureError(f"{max(cycles, 0)} cycles in {start:g} to {stop:g} s, fewer than {least_cycles}")
    swung = {round(one, 18) for one, _ in full_swing_periods(time, value, top)}
    partial = [one for one in edges[:-1] if round(one, 18) not in swung]
    if partial:
        raise MeasureError(f"{len(partial)} of {cycles} cycles from {partial[0]:g} s do not swing from "
                           f"{SWING_LOW:.0%} to {SWING_HIGH:.0%} of the ring's top")
    middle = cycles // 2
    frequency = cycles / (edges[-1] - edges[0])
    first = middle / (edges[middle] - edges[0])
    second = (cycles - middle) / (edges[-1] - edges[middle])
    if abs(first - second) > halves_mhz * 1e6:
        raise Unsettled(f"the halves of {start:g} to {stop:g} s differ by {abs(first - second) / 1e6:.3g} MHz, "
                        f"more than {halves_mhz:g} MHz: not settled")
    return Window(frequency, first, second, cycles, edges[0], edges[-1])


def rail_window(time, value, start, stop, **limits):
    """window_frequency measured against the ring's own top inside [start, stop]."""
    return window_frequency(time, value, swing_top(time, value, start, stop), start, stop, **limits)


def settle_time(time, value, top, enable, final_start, final_stop, tolerance=0.01):
    """Last time after enable, in s from enable, at which a cycle's frequency lies outside tolerance of the final one.

    The final frequency is averaged over [final_start, final_stop]. A ring that never starts raises.
    """
    final = window_frequency(time, value, top, final_start, final_stop).frequency
    edges = crossings(time, value, top / 2, "rise")
    edges = edges[edges >= enable]
    if len(edges) < 2:
        raise MeasureError("the ring made no full cycle after enable")
    last = edges[1]
    for start, stop in zip(edges, edges[1:]):
        if abs(1 / (stop - start) - final) > tolerance * final:
            last = stop
    return last - enable


def harmonics(time, value, frequency, periods, stop=None):
    """Amplitudes at 1, 2 and 3 times frequency from a DFT over a whole number of periods ending at stop."""
    time, value = _checked(time, value)
    if not (frequency > 0 and math.isfinite(frequency)):
        raise MeasureError(f"frequency {frequency!r} is not a positive number")
    if int(periods) != periods or periods < 1:
        raise MeasureError(f"periods {periods!r} is not a whole number of one or more")
    stop = time[-1] if stop is None else stop
    start = stop - periods / frequency
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"{periods} periods before {stop:g} s reach outside the waveform")
    points = max(64, int(periods) * 256)
    grid = start + (np.arange(points) + 0.5) * (stop - start) / points
    sampled = np.interp(grid, time, value)
    sampled = sampled - sampled.mean()
    found = []
    for order in (1, 2, 3):
        phase = np.exp(-2j * np.pi * order * frequency * (grid - start))
        found.append(2 * abs(np.mean(sampled * phase)))
    return found


def power_dbm(amplitude, load_ohm=50.0):
    """Power of a sine of this peak amplitude into the load, in dBm."""
    if not amplitude > 0:
        raise MeasureError(f"amplitude {amplitude!r} is not positive")
    return 10 * math.log10(amplitude ** 2 / (2 * load_ohm) / 1e-3)


def rejection_db(fundamental, harmonic):
    """How far a harmonic lies below the fundamental, in dB."""
    if not (fundamental > 0 and harmonic >= 0):
        raise MeasureError("amplitudes must be positive")
    if harmonic == 0:
        return math.inf
    return 20 * math.log10(fundamental / harmonic)
