# ==============================================================================
# tests/test_trimmed.py
# Seeds and power-run refinement of the trimmed bench
# ==============================================================================

import math
import re
import runpy
from pathlib import Path

import pytest

TRIMMED = Path(__file__).resolve().parent.parent / "benches" / "trimmed.py"
CASES = Path(__file__).resolve().parent / "cases"

BAND = (3.75, 4.0, 4.25)

# A 5 ps sweep reads the ring about 0.23% low.
SWEEP_READS = 1 - 0.0023


@pytest.fixture
def trimmed():
    return runpy.run_path(str(TRIMMED), run_name="trimmed_under_test")


@pytest.fixture
def error(trimmed):
    return trimmed["bench"].BenchError


class Curve:
    """Power runs on a tuning curve that record every list of V_CTL values asked."""

    def __init__(self, function):
        self.function = function
        self.asked = []

    def __call__(self, volts):
        self.asked.append(list(volts))
        return [self.function(vctl) for vctl in volts]

    @property
    def count(self):
        return sum(len(volts) for volts in self.asked)


def sweep_of(function, trimmed, reads=SWEEP_READS):
    return [(vctl, function(vctl) * reads) for vctl in trimmed["SWEEP_VCTL"]]


def smooth(vctl):
    """Concave tuning, 3.1 GHz at 0.5 V to 5.2 GHz at 1.1 V."""
    return 3.1 + 4.5 * (vctl - 0.5) - 1.67 * (vctl - 0.5) ** 2


def inverse(function, target, low=0.5, high=1.1):
    for _ in range(200):
        middle = (low + high) / 2
        low, high = (middle, high) if function(middle) < target else (low, middle)
    return (low + high) / 2


def pair(seed):
    return seed.vctl, seed.slope


def nearest_in(message):
    found = re.search(r"nearest (\d+\.\d+) GHz at V_CTL (\d+\.\d+) V", message)
    assert found, message
    return float(found[1]), float(found[2])


def case_curve(name):
    """The tuning curve of a case file: linear between points, with a jump halfway across each step line."""
    points, steps = [], set()
    for line in (CASES / name).read_text().splitlines():
        words = line.split("#", 1)[0].split()
        if words == ["step"]:
            steps.add(len(points) - 1)
        elif words:
            points.append((float(words[0]), float(words[1])))

    def function(vctl):
        for index, ((low, f_low), (high, f_high)) in enumerate(zip(points, points[1:])):
            if low <= vctl <= high:
                if index in steps:
                    return f_low if vctl < (low + high) / 2 else f_high
                return f_low + (f_high - f_low) * (vctl - low) / (high - low)
        raise AssertionError(f"V_CTL {vctl} outside the case")

    return function


# Seed from the locating sweep

def test_seed_interpolates_inside_a_segment(trimmed):
    sweep = [(0.5, 3.0), (0.8, 4.0), (1.1, 5.0)]
    assert pair(trimmed["seed"](4.5, sweep)) == pytest.approx((0.95, 10 / 3))
    assert pair(trimmed["seed"](3.5, sweep)) == pytest.approx((0.65, 10 / 3))


def test_seed_reaches_the_end_points(trimmed):
    sweep = [(0.5, 3.0), (0.8, 3.9), (1.1, 5.0)]
    assert pair(trimmed["seed"](3.0, sweep)) == pytest.approx((0.5, 3.0))
    assert pair(trimmed["seed"](5.0, sweep)) == pytest.approx((1.1, 11 / 3))


def test_seed_uses_the_slope_of_its_own_segment(trimmed):
    sweep = [(0.5, 3.0), (0.6, 3.4), (0.7, 3.7), (0.8, 3.9)]
    assert pair(trimmed["seed"](3.2, sweep)) == pytest.approx((0.55, 4.0))
    assert pair(trimmed["seed"](3.8, sweep)) == pytest.approx((0.75, 2.0))


def test_falling_top_above_the_band_is_not_read(trimmed):
    sweep = [(0.5, 3.3), (0.8, 4.3), (1.0, 5.2), (1.1, 5.1)]
    assert trimmed["seed"](4.0, sweep).vctl == pytest.approx(0.5 + 0.3 * 0.7)


# A rise of 1.1 GHz between 0.9 and 1.0 V, with 2 GHz/V on either side
STEPPED = [(0.5, 3.0), (0.6, 3.2), (0.7, 3.4), (0.8, 3.6), (0.9, 3.8), (1.0, 4.9), (1.1, 5.1)]


def test_seed_below_a_step_follows_the_segment_below(trimmed):
    # Interpolating across the step would give 0.9 + 0.1 / 11 V.
    assert pair(trimmed["seed"](3.9, STEPPED)) == pytest.approx((0.95, 2.0))


def test_seed_above_a_step_follows_the_segment_above(trimmed):
    # Interpolating across the step would give 0.9 + 1.0 / 11 V.
    assert pair(trimmed["seed"](4.8, STEPPED)) == pytest.approx((0.95, 2.0))


def test_seed_inside_a_step_stays_inside_its_segment(trimmed):
    # The comparator's flat top beside the step gives no slope, so the segment below is followed to 1.0 V.
    sweep = [(0.5, 3.3), (0.8, 3.7), (0.9, 3.9), (1.0, 5.2075), (1.1, 5.2075)]
    assert pair(trimmed["seed"](4.25, sweep)) == pytest.approx((1.0, 2.0))


def test_steep_segment_beside_a_steep_one_is_not_a_step(trimmed):
    sweep = [(0.5, 3.0), (0.6, 3.2), (0.7, 3.5), (0.8, 3.9), (0.9, 4.2)]
    assert pair(trimmed["seed"](3.7, sweep)) == pytest.approx((0.75, 4.0))


def test_step_with_no_rising_segment_beside_it_is_refused(trimmed, error):
    with pytest.raises(error, match="4.0 GHz: the sweep steps across it .* nearest 3.8000 GHz at V_CTL 0.50000 V"):
        trimmed["seed"](4.0, [(0.5, 3.8), (0.6, 4.9), (0.7, 4.9)])


@pytest.mark.parametrize("sweep", [
    [(0.5, 3.3), (0.8, 3.3), (1.1, 5.0)],
    [(0.5, 3.5), (0.8, 3.4), (1.1, 5.0)],
])
def test_flat_or_falling_below_the_frequency_is_refused(trimmed, error, sweep):
    with pytest.raises(error, match="does not rise"):
        trimmed["seed"](4.0, sweep)


@pytest.mark.parametrize("frequency, where, nearest", [(3.0, "below", 3.3), (5.5, "above", 5.0)])
def test_frequency_outside_the_sweep_is_refused(trimmed, error, frequency, where, nearest):
    with pytest.raises(error, match=f"{where} the V_CTL range") as raised:
        trimmed["seed"](frequency, [(0.5, 3.3), (0.8, 4.0), (1.1, 5.0)])
    assert nearest_in(str(raised.value))[0] == nearest


def test_frequency_just_beyond_the_sweep_starts_at_its_end(trimmed):
    sweep = [(0.5, 3.3), (0.8, 4.0), (1.1, 5.0)]
    assert pair(trimmed["seed"](5.04, sweep)) == pytest.approx((1.1, 10 / 3))
    assert pair(trimmed["seed"](3.28, sweep)) == pytest.approx((0.5, 7 / 3))


@pytest.mark.parametrize("sweep", [
    [(0.8, 4.0), (0.5, 3.3), (1.1, 5.0)],
    [(0.5, 3.3), (0.5, 3.4), (1.1, 5.0)],
])
def test_unordered_sweep_is_refused(trimmed, error, sweep):
    with pytest.raises(error, match="V_CTL does not rise"):
        trimmed["seed"](4.0, sweep)


@pytest.mark.parametrize("sweep", [
    [(0.5, 3.3)],
    [],
    [(0.5, 3.3, 1), (1.1, 5.0)],
    [(0.5, "fast"), (1.1, 5.0)],
    [(0.5, math.nan), (1.1, 5.0)],
    [(0.5, -3.3), (1.1, 5.0)],
    [(0.5, True), (1.1, 5.0)],
    None,
])
def test_garbled_sweep_is_refused(trimmed, error, sweep):
    with pytest.raises(error):
        trimmed["seed"](4.0, sweep)


@pytest.mark.parametrize("target", [math.inf, math.nan, -4.0, 0, "4 GHz", None])
def test_garbled_target_is_refused(trimmed, error, target):
    with pytest.raises(error):
        trimmed["seed"](target, [(0.5, 3.3), (1.1, 5.0)])


# Refinement on a smooth curve

def test_smooth_curve_converges_within_the_count(trimmed):
    curve = Curve(smooth)
    tuned = trimmed["refine"](curve, BAND, sweep_of(smooth, trimmed))
    assert [one.target for one in tuned] == list(BAND)
    for one in tuned:
        assert abs(one.ghz - one.target) <= 0.005
        assert one.ghz == smooth(one.vctl)
        assert one.vctl == pytest.approx(inverse(smooth, one.target), abs=0.005 / 3)
        assert len(one.runs) <= trimmed["RUNS_PER_TARGET"]
        assert one.runs[-1] == (one.vctl, one.ghz)
    assert curve.count == sum(len(one.runs) for one in tuned)


def test_first_guess_off_takes_a_refinement_round(trimmed):
    # The sweep reads 2% low, so each first power run lies about 80 MHz high and the second corrects it.
    line = lambda vctl: 3.0 + 3.0 * (vctl - 0.5)  # noqa: E731
    curve = Curve(line)
    tuned = trimmed["refine"](curve, BAND, sweep_of(line, trimmed, reads=0.98))
    for one in tuned:
        first = one.runs[0][1]
        assert first - one.target == pytest.approx(one.target * (1 / 0.98 - 1), rel=1e-3)
        assert first - one.target > 0.005
        assert abs(one.ghz - one.target) <= 0.005
        assert len(one.runs) == 2
    assert [len(volts) for volts in curve.asked] == [3, 3]
    assert curve.count == 6


def test_only_targets_still_off_run_again(trimmed):
    # Linear to 0.8 V with the sweep exact there, so 3.75 GHz holds at its seed; above it the curve bends.
    def bent(vctl):
        return 3.0 + 3.0 * (vctl - 0.5) - (4.0 * (vctl - 0.8) ** 2 if vctl > 0.8 else 0.0)

    sweep = [(vctl, bent(vctl)) for vctl in (0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.1)]
    curve = Curve(bent)
    tuned = trimmed["refine"](curve, BAND, sweep)
    assert len(tuned[0].runs) == 1
    assert tuned[1].runs[0][1] == pytest.approx(4.0095, abs=1e-4)
    assert tuned[2].runs[0][1] == pytest.approx(4.26, abs=1e-4)
    assert [len(one.runs) for one in tuned[1:]] == [2, 2]
    assert [len(volts) for volts in curve.asked] == [3, 2]
    assert all(abs(one.ghz - one.target) <= 0.005 for one in tuned)


def test_targets_come_back_in_the_order_given(trimmed):
    curve = Curve(smooth)
    tuned = trimmed["refine"](curve, BAND[::-1], sweep_of(smooth, trimmed))
    assert [one.target for one in tuned] == list(BAND[::-1])
    assert tuned[0].vctl > tuned[1].vctl > tuned[2].vctl
    assert all(abs(one.ghz - one.target) <= 0.005 for one in tuned)


def test_every_power_run_is_logged(trimmed):
    told = []
    curve = Curve(smooth)
    tuned = trimmed["refine"](curve, BAND, sweep_of(smooth, trimmed), log=lambda *args: told.append(args))
    assert len(told) == curve.count
    for one in tuned:
        mine = [(number, vctl, ghz) for target, number, vctl, ghz in told if target == one.target]
        assert mine == [(number, vctl, ghz) for number, (vctl, ghz) in enumerate(one.runs, 1)]


# The power runs' 2 ps step reads the ring 0.19% higher than the sweep's 5 ps step.
POWER_READS = 1.0019


def test_measured_curve_at_tt_takes_two_runs_a_target(trimmed):
    read = case_curve("trimmed_tt.txt")
    power = lambda vctl: read(vctl) * POWER_READS  # noqa: E731
    curve = Curve(power)
    tuned = trimmed["refine"](curve, BAND, [(vctl, read(vctl)) for vctl in trimmed["SWEEP_VCTL"]])
    for one in tuned:
        assert one.runs[0][1] - one.target > 0.005
        assert len(one.runs) == 2
        assert abs(one.ghz - one.target) <= 0.005
        assert one.vctl == pytest.approx(inverse(power, one.target), abs=0.002)
    assert [len(volts) for volts in curve.asked] == [3, 3]


def test_measured_curve_at_ss_hot_fails_inside_the_step(trimmed, error):
    read = case_curve("trimmed_ss_hot.txt")
    power = lambda vctl: read(vctl) * POWER_READS  # noqa: E731
    sweep = [(vctl, read(vctl)) for vctl in trimmed["SWEEP_VCTL"]]
    (low,) = trimmed["refine"](Curve(power), (3.75,), sweep)
    assert abs(low.ghz - 3.75) <= 0.005
    for target in (4.0, 4.25):
        curve = Curve(power)
        # With eight runs the secant may come back to a V_CTL already run before the count runs out.
        runs = trimmed["RUNS_PER_TARGET"]
        with pytest.raises(error, match=f"^{target} GHz( not reached within 5 MHz in {runs} power runs|: the secant returns)") \
                as raised:
            trimmed["refine"](curve, (target,), sweep)
        # The runs close on the step's edge, whose lower side tops out at 3.934 GHz.
        ghz, vctl = nearest_in(str(raised.value))
        assert 3.90 < ghz < 3.9268 * POWER_READS + 1e-4
        assert 0.9 < vctl < 0.9625
        assert curve.count <= runs


# Refusals

def gapped(vctl):
    """2 GHz/V with a step of 1 GHz at 0.95 V, from 3.9 to 4.9 GHz."""
    return 3.0 + 2.0 * (vctl - 0.5) + (1.0 if vctl >= 0.95 else 0.0)


@pytest.mark.parametrize("target", [4.0, 4.25, 4.75])
def test_gapped_curve_fails_naming_the_target_and_the_nearest_frequency(trimmed, error, target):
    told = []
    curve = Curve(gapped)
    with pytest.raises(error) as raised:
        trimmed["refine"](curve, (3.75, target), sweep_of(gapped, trimmed), log=lambda *args: told.append(args))
    message = str(raised.value)
    assert message.startswith(f"{target} GHz ")
    assert "3.75 GHz" not in message
    ghz, vctl = nearest_in(message)
    mine = [(one, found) for wanted, _, one, found in told if wanted == target]
    assert 1 <= len(mine) <= trimmed["RUNS_PER_TARGET"]
    assert (vctl, ghz) == pytest.approx(min(mine, key=lambda pair: abs(pair[1] - target)), abs=5e-5)
    assert abs(ghz - target) > 0.05


def test_target_above_the_range_fails(trimmed, error):
    low = lambda vctl: 3.0 + 1.8 * (vctl - 0.5)  # noqa: E731
    curve = Curve(low)
    with pytest.raises(error, match=r"4.25 GHz lies above the V_CTL range") as raised:
        trimmed["refine"](curve, BAND, sweep_of(low, trimmed))
    assert nearest_in(str(raised.value)) == pytest.approx((low(1.1) * SWEEP_READS, 1.1), abs=5e-5)
    assert curve.count == 0


def test_target_just_above_the_range_fails_at_the_end(trimmed, error):
    # The sweep reads 4.2302 GHz at 1.1 V, within the end margin, and the power run finds 4.2400 GHz there.
    top = lambda vctl: 3.04 + 2.0 * (vctl - 0.5)  # noqa: E731
    curve = Curve(top)
    with pytest.raises(error, match=r"4.25 GHz needs V_CTL 1\.\d+ V, outside 0.5 to 1.1 V") as raised:
        trimmed["refine"](curve, BAND, sweep_of(top, trimmed))
    assert nearest_in(str(raised.value)) == pytest.approx((4.24, 1.1), abs=5e-5)


def test_target_just_above_the_sweep_is_reached_at_the_end(trimmed):
    top = lambda vctl: 3.052 + 2.0 * (vctl - 0.5)  # noqa: E731
    tuned = trimmed["refine"](Curve(top), BAND, sweep_of(top, trimmed))
    assert tuned[-1].vctl == 1.1
    assert tuned[-1].ghz == pytest.approx(4.252)


def test_target_below_the_range_fails(trimmed, error):
    high = lambda vctl: 3.9 + 2.0 * (vctl - 0.5)  # noqa: E731
    with pytest.raises(error, match=r"3.75 GHz lies below the V_CTL range"):
        trimmed["refine"](Curve(high), BAND, sweep_of(high, trimmed))


def test_falling_segment_of_the_power_runs_is_refused(trimmed, error):
    # The sweep rises, but the power runs fall with V_CTL near 4.0 GHz.
    sweep = [(vctl, 3.0 + 2.5 * (vctl - 0.5)) for vctl in trimmed["SWEEP_VCTL"]]
    falling = lambda vctl: 4.1 - 0.5 * (vctl - 0.9)  # noqa: E731
    with pytest.raises(error, match="4.0 GHz: frequency does not rise with V_CTL") as raised:
        trimmed["refine"](Curve(falling), (4.0,), sweep)
    assert nearest_in(str(raised.value)) == pytest.approx((4.1, 0.9), abs=5e-5)


def test_count_is_kept_and_the_nearest_is_the_last_run(trimmed, error):
    # The sweep reads twice the slope, so each correction halves the error: 40, 20 then 10 MHz.
    sweep = [(vctl, 4.0 + 5.0 * (vctl - 0.8)) for vctl in trimmed["SWEEP_VCTL"]]
    shallow = lambda vctl: 4.04 + 2.5 * (vctl - 0.8)  # noqa: E731
    curve = Curve(shallow)
    with pytest.raises(error, match=r"4.0 GHz not reached within 5 MHz in 2 power runs") as raised:
        trimmed["refine"](curve, (4.0,), sweep, runs=2)
    assert nearest_in(str(raised.value)) == pytest.approx((4.02, 0.792), abs=5e-5)
    assert curve.count == 2


def test_count_of_four_is_enough_where_two_are_not(trimmed):
    # The same curve, where the secant of the third run lands on the line.
    sweep = [(vctl, 4.0 + 5.0 * (vctl - 0.8)) for vctl in trimmed["SWEEP_VCTL"]]
    shallow = lambda vctl: 4.04 + 2.5 * (vctl - 0.8)  # noqa: E731
    (one,) = trimmed["refine"](Curve(shallow), (4.0,), sweep)
    assert len(one.runs) == 3
    assert one.vctl == pytest.approx(0.784)
    assert one.ghz == pytest.approx(4.0)


def test_run_at_the_bound_of_a_step_is_not_repeated(trimmed, error):
    # The seed follows the segment above the step, which bounds the runs to 0.9 to 1.0245 V,
    # and power runs that rise only 0.5 GHz/V push both corrections onto the upper bound.
    shallow = lambda vctl: 3.8 + 0.5 * (vctl - 0.9)  # noqa: E731
    curve = Curve(shallow)
    with pytest.raises(error, match=r"^4.8 GHz: the secant returns to V_CTL 1.02450 V") as raised:
        trimmed["refine"](curve, (4.8,), STEPPED)
    assert nearest_in(str(raised.value)) == pytest.approx((3.86225, 1.0245), abs=5e-5)
    assert curve.asked == [[0.95], [1.0245]]


def test_sweep_short_of_the_range_is_refused(trimmed, error):
    sweep = [(vctl, smooth(vctl)) for vctl in (0.5, 0.7, 0.9)]
    with pytest.raises(error, match="covers V_CTL 0.5 to 0.9 V, not 0.5 to 1.1 V"):
        trimmed["refine"](Curve(smooth), BAND, sweep)


@pytest.mark.parametrize("answer", [
    lambda volts: [4.0] * (len(volts) - 1),
    lambda volts: [math.nan] * len(volts),
    lambda volts: [-4.0] * len(volts),
    lambda volts: ["4.0"] + [4.0] * (len(volts) - 1),
    lambda volts: None,
])
def test_garbled_power_runs_are_refused(trimmed, error, answer):
    with pytest.raises(error):
        trimmed["refine"](answer, BAND, sweep_of(smooth, trimmed))


@pytest.mark.parametrize("options", [
    {"targets": ()},
    {"targets": (4.0, 4.0)},
    {"targets": (4.0, math.nan)},
    {"runs": 0},
    {"runs": True},
    {"runs": 2.5},
    {"tolerance": 0},
    {"span": (1.1, 0.5)},
])
def test_garbled_options_are_refused(trimmed, error, options):
    arguments = {"targets": BAND, **options}
    targets = arguments.pop("targets")
    with pytest.raises(error):
        trimmed["refine"](Curve(smooth), targets, sweep_of(smooth, trimmed), **arguments)
