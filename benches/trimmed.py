# ==============================================================================
# trimmed.py
# Centring, output power, harmonics and DC power after trim
# ==============================================================================

import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from figring import bench, measure  # noqa: E402

SWEEP_VCTL      = (0.5, 0.6, 0.7, 0.8, 0.85, 0.9, 0.95, 1.0, 1.05, 1.1)
SWEEP_STEP      = "5p"
BAND_GHZ        = (3.75, 4.0, 4.25)
PERIODS         = 24

# The power runs stop at 30 ns to save time, where the driver block deck
# waits 40 ns before its window.
POWER_STOP      = 30e-9

# Power runs hold their target within 5 MHz, inside the range of V_CTL.
TOLERANCE_GHZ   = 0.005
LOWEST_VCTL     = 0.5
HIGHEST_VCTL    = 1.1

# The first power run carries the 5 ps sweep's offset of about 0.2% and the
# chord's error, the second removes both along the sweep's slope, and later
# ones follow the secant. The sweep is 50 mV apart above 0.8 V, where the
# top-end pull bends the curve, because a sweep 0.2 V apart at ss_cold seeded
# 4.25 GHz at 4.97 GHz and three runs left it at 4.02 GHz. At ss_cold the
# curve near 4.25 GHz rises about 35 GHz/V. A lab run there reached the
# target at its sixth run, and the clean-clone run at 5786621 at its eighth,
# the last one allowed.
RUNS_PER_TARGET = 8

# A bracketing segment steeper than twice each of its neighbours holds a step.
# In sweeps 0.2 V apart of an earlier bias generator, neighbouring segments
# below its comparator differed by at most 1.2 times, and the comparator's
# step made its segment 2.7 to 13 times steeper.
STEP_RATIO      = 2.0

# A 5 ps sweep reads about 0.2% low, so a target up to 1% beyond the sweep's
# ends starts at that end, and the power runs judge it.
END_MARGIN      = 0.01

# V_CTL resolution of the power runs, 10 uV
DIGITS          = 5


@dataclass
class Seed:
    """Where a target's power runs start, the slope of the sweep there, and the step's segment if any.

    A seed taken beside a step keeps every power run of its target from low to high V_CTL,
    the step's segment and the reach of END_MARGIN into the neighbour that it follows, so
    that the runs close on the step's edge rather than leave it.
    """

    vctl: float
    slope: float
    low: float | None = None
    high: float | None = None


@dataclass
class Tuned:
    """One band target with the V_CTL that reached it and every (V_CTL, GHz) of its power runs."""

    target: float
    vctl: float
    ghz: float
    runs: list


# Checked input

def _finite(value, what):
    if isinstance(value, bool):
        raise bench.BenchError(f"{what} {value!r} is not a number")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise bench.BenchError(f"{what} {value!r} is not a number") from None
    if not math.isfinite(number):
        raise bench.BenchError(f"{what} {value!r} is not a finite number")
    return number


def _frequency(value, what):
    number = _finite(value, what)
    if not number > 0:
        raise bench.BenchError(f"{what} {value!r} is not a positive frequency in GHz")
    return number


def _sweep(sweep):
    """(V_CTL, GHz) arrays of a sweep; V_CTL must rise and every frequency be positive."""
    try:
        pairs = [tuple(pair) for pair in sweep]
    except TypeError:
        raise bench.BenchError(f"the sweep is not a list of (V_CTL, GHz) pairs: {sweep!r}") from None
    if len(pairs) < 2 or any(len(pair) != 2 for pair in pairs):
        raise bench.BenchError(f"the sweep needs two or more (V_CTL, GHz) pairs: {sweep!r}")
    volts = np.array([_finite(vctl, "sweep V_CTL") for vctl, _ in pairs])
    ghz = np.array([_frequency(value, "sweep frequency") for _, value in pairs])
    if np.any(np.diff(volts) <= 0):
        raise bench.BenchError(f"V_CTL does not rise through the sweep: {sweep}")
    return volts, ghz


def _nearest(target, pairs):
    vctl, ghz = min(pairs, key=lambda pair: abs(pair[1] - target))
    return f"nearest {ghz:.4f} GHz at V_CTL {vctl:.5f} V"


# Seed from the locating sweep

def seed(target, sweep, ratio=STEP_RATIO, margin=END_MARGIN):
    """The Seed from which the power runs for this target start.

    The seed lies on the first segment that reaches the target, and every segment below
    it must rise. Where that segment is steeper than ratio times each of its neighbours,
    it holds a step. The seed then follows the rising neighbour whose end lies nearer the
    target, inside the segment, and the two segments bound the power runs. A target up to
    margin beyond the sweep's lowest or highest frequency starts at that end, and one
    further out is refused.
    """
    target = _frequency(target, "target")
    volts, ghz = _sweep(sweep)
    pairs = list(zip(volts, ghz))
    slopes = np.diff(ghz) / np.diff(volts)
    reached = np.nonzero(ghz >= target)[0]
    if reached.size:
        last = int(reached[0])
    else:
        last = int(np.argmax(ghz))
        if target > ghz[last] * (1 + margin):
            raise bench.BenchError(f"{target} GHz lies above the V_CTL range, whose sweep reaches "
                                   f"{ghz.min():.4f} to {ghz.max():.4f} GHz: {_nearest(target, pairs)}")
    if last == 0:
        if target < ghz[0] * (1 - margin):
            raise bench.BenchError(f"{target} GHz lies below the V_CTL range, whose sweep reaches "
                                   f"{ghz.min():.4f} to {ghz.max():.4f} GHz: {_nearest(target, pairs)}")
        if not slopes[0] > 0:
            raise bench.BenchError(f"{target} GHz: frequency does not rise with V_CTL above it in the sweep: {sweep}")
        return Seed(float(volts[0]), float(slopes[0]))
    if np.any(slopes[:last] <= 0):
        raise bench.BenchError(f"{target} GHz: frequency does not rise with V_CTL below it in the sweep: {sweep}")
    if not reached.size:
        return Seed(float(volts[last]), float(slopes[last - 1]))

    # The segment from point last - 1 reaches the target. Each neighbour is
    # listed with the point that it shares with that segment.
    segment = last - 1
    beside = {index: shared for index, shared in ((segment - 1, segment), (segment + 1, last))
              if 0 <= index < len(slopes)}
    if not beside or any(slopes[segment] <= ratio * slopes[index] for index in beside):
        vctl = volts[segment] + (target - ghz[segment]) / slopes[segment]
        return Seed(float(vctl), float(slopes[segment]))

    # a step, so follow the rising neighbour whose shared point lies nearer the target
    rising = [index for index in beside if slopes[index] > 0]
    if not rising:
        raise bench.BenchError(f"{target} GHz: the sweep steps across it between V_CTL {volts[segment]} and "
                               f"{volts[last]} V with no rising segment beside it: {_nearest(target, pairs)}")
    index = min(rising, key=lambda one: abs(target - ghz[beside[one]]))
    point = beside[index]
    vctl = volts[point] + (target - ghz[point]) / slopes[index]
    vctl = float(np.clip(vctl, volts[segment], volts[last]))
    reach = margin * ghz[point] / slopes[index]
    low, high = (volts[segment] - reach, volts[last]) if index < segment else (volts[segment], volts[last] + reach)
    return Seed(vctl, float(slopes[index]), float(low), float(high))


# Refinement on the power runs

def refine(measure_runs, targets, sweep, runs=RUNS_PER_TARGET, tolerance=TOLERANCE_GHZ,
           span=(LOWEST_VCTL, HIGHEST_VCTL), log=None):
    """A Tuned for each target, in order, each reached within tolerance by its own power run.

    measure_runs(volts) runs one power run at each V_CTL of the list, in one process, and
    returns their frequencies in GHz in the same order. The first run of each target is at
    its seed and the second moves along the seed's slope. Later ones follow the secant
    through the nearest runs below and above the target once its runs bracket it, and
    through its last two runs before that. Targets still off run again together in one
    round. A target not reached within runs power runs, a V_CTL outside span, a V_CTL run
    before, or a frequency that does not rise between the two runs that the secant uses
    raises BenchError naming the target and the nearest frequency found.
    log(target, number, vctl, ghz) is told of each power run.
    """
    targets = [_frequency(target, "target") for target in targets]
    if not targets or len(set(targets)) != len(targets):
        raise bench.BenchError(f"the targets must be one or more distinct frequencies: {targets}")
    if isinstance(runs, bool) or not isinstance(runs, int) or runs < 1:
        raise bench.BenchError(f"the count of power runs {runs!r} is not a whole number of one or more")
    tolerance = _frequency(tolerance, "tolerance")
    low, high = (_finite(value, "V_CTL span") for value in span)
    if not low < high:
        raise bench.BenchError(f"the V_CTL span {low} to {high} V is empty")
    volts, _ = _sweep(sweep)
    if volts[0] > low or volts[-1] < high:
        raise bench.BenchError(f"the sweep covers V_CTL {volts[0]} to {volts[-1]} V, not {low} to {high} V")

    seeds = {target: seed(target, sweep) for target in targets}
    history = {target: [] for target in targets}
    open_targets = list(targets)
    while open_targets:
        wanted = [_next(target, seeds[target], history[target], low, high) for target in open_targets]
        found = measure_runs(list(wanted))
        try:
            found = list(found)
        except TypeError:
            raise bench.BenchError(f"the power runs returned {found!r}, not a list of frequencies") from None
        if len(found) != len(wanted):
            raise bench.BenchError(f"the power runs returned {len(found)} frequencies for {len(wanted)} V_CTL values")
        missed = []
        for target, vctl, value in zip(open_targets, wanted, found):
            ghz = _frequency(value, f"power run frequency at V_CTL {vctl}")
            history[target].append((vctl, ghz))
            if log:
                log(target, len(history[target]), vctl, ghz)
            if abs(ghz - target) > tolerance and len(history[target]) >= runs:
                missed.append(f"{target} GHz not reached within {tolerance * 1e3:g} MHz in {runs} power runs: "
                              f"{_nearest(target, history[target])}")
        if missed:
            raise bench.BenchError(". ".join(missed))
        open_targets = [target for target in open_targets if abs(history[target][-1][1] - target) > tolerance]

    tuned = []
    for target in targets:
        vctl, ghz = history[target][-1]
        tuned.append(Tuned(target, vctl, ghz, list(history[target])))
    return tuned


def _secant_pair(target, done):
    """(run, run, bracketed): the nearest runs below and above the target where they exist, else the last two."""
    below = [one for one in done if one[1] < target]
    above = [one for one in done if one[1] > target]
    if below and above:
        return max(below, key=lambda one: one[1]), min(above, key=lambda one: one[1]), True
    return *done[-2:], False


def _next(target, start, done, low, high):
    """The next V_CTL for one target from its Seed and its power runs so far."""
    if not done:
        vctl = start.vctl
    elif len(done) == 1:
        vctl = done[0][0] + (target - done[0][1]) / start.slope
    else:
        (before, f_before), (last, f_last), bracketed = _secant_pair(target, done)
        if not (last - before) * (f_last - f_before) > 0:
            raise bench.BenchError(f"{target} GHz: frequency does not rise with V_CTL between {before:.5f} V "
                                   f"({f_before:.4f} GHz) and {last:.5f} V ({f_last:.4f} GHz): {_nearest(target, done)}")
        vctl = last + (target - f_last) * (last - before) / (f_last - f_before)

        # Keep to the middle half of a bracket, so that a step inside it
        # shrinks it by a quarter at least rather than leave one end stuck.
        if bracketed:
            quarter = (last - before) / 4
            vctl = min(max(vctl, before + quarter), last - quarter)
    if start.low is not None:
        vctl = min(max(vctl, start.low), start.high)
    vctl = round(float(vctl), DIGITS)
    if not low <= vctl <= high:
        where = "nowhere yet" if not done else _nearest(target, done)
        raise bench.BenchError(f"{target} GHz needs V_CTL {vctl:.5f} V, outside {low} to {high} V: {where}")
    if any(vctl == one for one, _ in done):
        raise bench.BenchError(f"{target} GHz: the secant returns to V_CTL {vctl:.5f} V: {_nearest(target, done)}")
    return vctl


# Bench

def output(run, vdd):
    frequency = bench.window(run).frequency
    first, second, third = measure.harmonics(run.time, run.out, frequency, PERIODS)
    stop = run.time[-1]
    inside = run.time >= stop - PERIODS / frequency
    supply = -np.trapezoid(run.supply[inside], run.time[inside]) / (run.time[inside][-1] - run.time[inside][0])
    return frequency / 1e9, measure.power_dbm(first), measure.rejection_db(first, second), \
        measure.rejection_db(first, third), supply * vdd * 1e3


def trimmed():
    macro = bench.Macro()

    # production trim at 25 C and 1.2 V with this corner's process
    result = macro.trim(temp=bench.TRIM_TEMP, vdd=bench.TRIM_VDD)
    code = result.code

    # locating sweep at this corner's own supply and temperature
    runs = macro.run([bench.Setting(code, vctl) for vctl in SWEEP_VCTL], name="sweep", step=SWEEP_STEP)
    sweep = [(one.setting.vctl, bench.window(one).ghz) for one in runs]
    bench.say("V_CTL sweep: " + ", ".join(f"{vctl}:{ghz:.4f}" for vctl, ghz in sweep) + " GHz")

    # power runs refined until each holds its band frequency
    power = {}

    def measure_runs(volts):
        done = macro.run([bench.Setting(code, vctl) for vctl in volts], stop=POWER_STOP, name="band")
        power.update((one.setting.vctl, one) for one in done)
        return [bench.window(one).ghz for one in done]

    def log(target, number, vctl, ghz):
        bench.say(f"power run {number} for {target} GHz: V_CTL {vctl:.5f} V, {ghz:.4f} GHz")

    tuned = refine(measure_runs, BAND_GHZ, sweep, log=log)
    results = [output(power[one.vctl], macro.vdd) for one in tuned]
    for (ghz, pout, second, third, pdc), one in zip(results, tuned):
        bench.say(f"V_CTL {one.vctl:.5f} V: {ghz:.4f} GHz, {pout:.2f} dBm, H2 {second:.1f} dB, "
                  f"H3 {third:.1f} dB, {pdc:.3f} mW")
    bench.figure("trim_code", code)
    bench.figure("trim_outside_span", result.outside_span)
    bench.figure("f_centre_ghz", result.measured[code])
    bench.figure("pout_min_dbm", min(one[1] for one in results))
    bench.figure("pout_max_dbm", max(one[1] for one in results))
    bench.figure("h2_rejection_db", min(one[2] for one in results))
    bench.figure("h3_rejection_db", min(one[3] for one in results))
    bench.figure("pdc_mw", results[-1][4])


if __name__ == "__main__":
    bench.main(trimmed)
