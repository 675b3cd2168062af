# ==============================================================================
# figring/tuning.py
# Tuning curve and local gain from a V_CTL ramp
# ==============================================================================

from dataclasses import dataclass

import numpy as np

from . import measure

LOW_VCTL       = 0.5      # V, ends of the tuning range
HIGH_VCTL      = 1.1
SPAN_MV        = 2.0      # each end of the ramp lies this close to the range
STEP_MV        = 10.0     # a gain is taken between points this far apart
AVERAGE_MV     = 2.5      # a point averages the cycles this close to it
GRID_MV        = 1.0      # points lie this far apart
LEAST_CYCLES   = 4        # cycles in each point's average
BAND_GHZ       = (3.6, 4.4)
HYSTERESIS     = 0.2      # of the record's swing, between a trough and a peak
SWING_LOW      = 0.25     # a full-swing cycle's trough, of its own peak
PEAK_LOW       = 0.5      # a full-swing cycle's peak, of the record's highest
STOPPED        = 2.0      # a cycle this many times its neighbour's length
FALL_MV        = 1.0      # a cycle's V_CTL may lie this far below the highest yet


class TuningError(measure.MeasureError):
    pass


@dataclass
class Cycles:
    """One ring cycle an entry, from one rising mid-level crossing to the next."""
    start: np.ndarray     # s
    stop: np.ndarray      # s
    ghz: np.ndarray
    vctl: np.ndarray      # V, the pin's mean over the cycle
    trough: np.ndarray    # V
    peak: np.ndarray      # V


@dataclass
class Gain:
    ghz_per_v: float
    vctl: float           # V, the middle of the two points


@dataclass
class Curve:
    """Points F(V) on a 1 mV grid and the gains G(V) between points 10 mV apart."""
    vctl: np.ndarray      # V
    ghz: np.ndarray
    cycles: np.ndarray    # cycles averaged into each point
    gain_vctl: np.ndarray # V, the middle of each pair
    gain: np.ndarray      # GHz/V
    in_band: np.ndarray   # the pair's frequencies reach into BAND_GHZ
    band_max: Gain | None
    outside_max: Gain | None
    smallest: Gain

    def ghz_at(self, vctl):
        """The point at this V_CTL, which must lie on the grid."""
        index = int(round((vctl - self.vctl[0]) / (GRID_MV * 1e-3)))
        if not (0 <= index < len(self.vctl) and abs(self.vctl[index] - vctl) < 1e-9):
            raise TuningError(f"{vctl} V is not a point of the curve")
        return float(self.ghz[index])

    def gain_at(self, vctl):
        """The gain of the pair whose middle is this V_CTL."""
        index = np.nonzero(np.abs(self.gain_vctl - vctl) < 1e-9)[0]
        if index.size != 1:
            raise TuningError(f"{vctl} V is not the middle of a pair")
        return float(self.gain[index[0]])


def read(path):
    """(time, ring, vctl) from a ramp's wrdata file, whose first two vectors are the ring and the pin."""
    time, ring, vctl, *_ = measure.read_wrdata(path, columns=4)
    return time, ring, vctl


def _checked(time, ring, vctl):
    try:
        time, ring, vctl = (np.asarray(one, float) for one in (time, ring, vctl))
    except (TypeError, ValueError):
        raise TuningError("time, ring and V_CTL must be arrays of numbers") from None
    if time.ndim != 1 or ring.shape != time.shape or vctl.shape != time.shape:
        raise TuningError(f"time, ring and V_CTL must be equal one-dimensional arrays, not {time.shape}, "
                          f"{ring.shape} and {vctl.shape}")
    if len(time) < 3:
        raise TuningError(f"the ramp holds {len(time)} samples, too few for a waveform")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(ring)) and np.all(np.isfinite(vctl))):
        raise TuningError("the ramp holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise TuningError("time does not rise through the ramp")
    return time, ring, vctl


def turning_points(ring, hysteresis):
    """Indices of the alternate troughs and peaks, each reversed by more than hysteresis.

    The list starts at the first trough, so that each trough is followed by the peak of its rise.
    """
    points = []
    low = high = 0
    rising = None
    for index, value in enumerate(ring):
        if value < ring[low]:
            low = index
        if value > ring[high]:
            high = index
        if rising is not True and value > ring[low] + hysteresis:
            if rising is False or not points:
                points.append(low)
            rising, high = True, index
        elif rising is not False and value < ring[high] - hysteresis:
            if rising is True:
                points.append(high)
            rising, low = False, index
    return points


def cycles(time, ring, vctl):
    """Each full cycle of the ring, timed by its rising crossings of the mid-level of its own swing.

    The ring swings from VSS to its rail, and the rail follows the bias current along the ramp.
    Each rise is therefore timed at the middle between its own trough and peak,
        t_k    rising crossing of (trough_k + peak_k) / 2
        f_k  = 1 / (t_k+1 - t_k)
        V_k  = mean of V_CTL from t_k to t_k+1
    The mean, not a sample, because the ring couples a ripple of about 1 mV into the pin.
    """
    time, ring, vctl = _checked(time, ring, vctl)
    swing = ring.max() - ring.min()
    if not swing > 0:
        raise TuningError("the ring does not move")
    points = turning_points(ring, HYSTERESIS * swing)

    # A record cut during a rise starts on a false trough. Drop it with its peak, because its
    # mid-level moves that edge by up to half a rise: a ramp of a mismatch sample that started
    # mid-rise read its first point 45 MHz high and a gain of -5.5 GHz/V. A peak is listed only
    # once the fall after it is seen, so the record's last sample is never one.
    if points and points[0] == 0:
        points = points[2:]
    troughs, peaks = points[0::2], points[1::2]
    edges = []
    for trough, peak in zip(troughs, peaks):
        level = (ring[trough] + ring[peak]) / 2
        rise = ring[trough:peak + 1]
        after = trough + int(np.argmax(rise >= level))
        before = after - 1
        edges.append(time[before] + (level - ring[before]) / (ring[after] - ring[before]) * (time[after] - time[before]))
    edges = np.array(edges)
    if len(edges) < 2:
        raise TuningError(f"the ring makes {max(len(edges) - 1, 0)} full cycles in the ramp")
    count = len(edges) - 1
    trough = np.array([ring[one] for one in troughs[1:count + 1]])
    peak = np.array([ring[one] for one in peaks[:count]])
    area = np.r_[0.0, np.cumsum((vctl[1:] + vctl[:-1]) / 2 * np.diff(time))]
    mean = np.diff(np.interp(edges, time, area)) / np.diff(edges)
    return Cycles(edges[:-1], edges[1:], 1e-9 / np.diff(edges), mean, trough, peak)


def _check_running(found, time):
    """Every cycle swings fully, and no stretch of the record goes without a cycle."""
    partial = np.nonzero((found.trough > SWING_LOW * found.peak) | (found.peak < PEAK_LOW * found.peak.max()))[0]
    if partial.size:
        first = partial[0]
        raise TuningError(f"{partial.size} cycles do not swing fully, the first at {found.start[first]:.4g} s "
                          f"(V_CTL {found.vctl[first]:.4f} V) from {found.trough[first]:.3f} to "
                          f"{found.peak[first]:.3f} V")
    if len(found.ghz) < 3:
        raise TuningError(f"the ring makes {len(found.ghz)} full cycles in the ramp")

    # A stop makes one cycle longer than both neighbours, where a step of frequency
    # lengthens it against one of them only.
    length = found.stop - found.start
    neighbour = np.maximum(np.r_[length[1:], 0.0], np.r_[0.0, length[:-1]])
    stopped = np.nonzero(length > STOPPED * neighbour)[0]
    if stopped.size:
        first = stopped[0]
        raise TuningError(f"the ring stopped: no cycle from {found.start[first]:.4g} to {found.stop[first]:.4g} s "
                          f"(V_CTL {found.vctl[first]:.4f} V)")
    if found.start[0] - time[0] > STOPPED * length[0] or time[-1] - found.stop[-1] > STOPPED * length[-1]:
        raise TuningError(f"the ring stopped: its cycles run from {found.start[0]:.4g} to {found.stop[-1]:.4g} s "
                          f"in a ramp of {time[0]:.4g} to {time[-1]:.4g} s")


def _check_ramp(found, low, high):
    """V_CTL rises through the cycles and spans the range."""
    dip = np.maximum.accumulate(found.vctl) - found.vctl
    if dip.max() > FALL_MV * 1e-3:
        where = int(np.argmax(dip))
        raise TuningError(f"V_CTL does not rise: the cycle at {found.start[where]:.4g} s lies "
                          f"{dip[where] * 1e3:.3g} mV below the highest before it")
    if found.vctl[0] > low + SPAN_MV * 1e-3 or found.vctl[-1] < high - SPAN_MV * 1e-3:
        raise TuningError(f"the ramp spans {found.vctl[0]:.4f} to {found.vctl[-1]:.4f} V over its cycles, not {low} "
                          f"to {high} V within {SPAN_MV:g} mV")


def _largest(gain, vctl, chosen):
    if not chosen.any():
        return None
    index = np.nonzero(chosen)[0][np.argmax(gain[chosen])]
    return Gain(float(gain[index]), float(vctl[index]))


def _means(values, first, last):
    total = np.r_[0.0, np.cumsum(values)]
    return (total[last] - total[first]) / (last - first)


def curve(time, ring, vctl, low=LOW_VCTL, high=HIGH_VCTL):
    """The tuning curve of a ramp, its gains and their extremes.

        F(V)  = mean of f_k over the cycles with |V_k - V| <= 2.5 mV, V on a 1 mV grid
        C(V)  = mean of V_k over the same cycles
        G(V)  = (F(V + 5 mV) - F(V - 5 mV)) / (C(V + 5 mV) - C(V - 5 mV))

    C(V) lies within half a cycle's V_CTL step of V. Dividing by it rather than by 10 mV
    keeps that offset out of the gain.

    A pair is in the band when its frequencies reach into 3.6 to 4.4 GHz, so a step out of the
    band counts as in it. band_max and outside_max are None where no pair falls in their class.
    """
    if not high - low >= STEP_MV * 1e-3:
        raise TuningError(f"the range {low} to {high} V is shorter than {STEP_MV:g} mV")
    time, ring, vctl = _checked(time, ring, vctl)
    found = cycles(time, ring, vctl)
    _check_running(found, time)
    _check_ramp(found, low, high)

    # points
    grid = GRID_MV * 1e-3
    points = low + grid * np.arange(int(round((high - low) / grid)) + 1)
    order = np.argsort(found.vctl, kind="stable")
    ordered_vctl, ordered_ghz = found.vctl[order], found.ghz[order]
    first = np.searchsorted(ordered_vctl, points - AVERAGE_MV * 1e-3, side="left")
    last = np.searchsorted(ordered_vctl, points + AVERAGE_MV * 1e-3, side="right")
    count = last - first
    thin = np.nonzero(count < LEAST_CYCLES)[0]
    if thin.size:
        raise TuningError(f"{count[thin[0]]} full-swing cycles within {AVERAGE_MV:g} mV of {points[thin[0]]:.3f} V, "
                          f"fewer than {LEAST_CYCLES}: the ring stopped or the ramp is too fast")
    ghz = _means(ordered_ghz, first, last)
    centre = _means(ordered_vctl, first, last)

    # gains between points STEP_MV apart
    apart = int(round(STEP_MV / GRID_MV))
    gain = (ghz[apart:] - ghz[:-apart]) / (centre[apart:] - centre[:-apart])
    middle = (points[apart:] + points[:-apart]) / 2
    in_band = (np.minimum(ghz[apart:], ghz[:-apart]) <= BAND_GHZ[1]) & \
              (np.maximum(ghz[apart:], ghz[:-apart]) >= BAND_GHZ[0])
    smallest = np.argmin(gain)
    return Curve(points, ghz, count, middle, gain, in_band,
                 _largest(gain, middle, in_band), _largest(gain, middle, ~in_band),
                 Gain(float(gain[smallest]), float(middle[smallest])))
