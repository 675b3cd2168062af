# ==============================================================================
# tests/test_trim.py
# Trim search on synthetic and garbled data
# ==============================================================================

import math
import random
from pathlib import Path

import pytest

from figring import bench, trim

CASES = Path(__file__).resolve().parent / "cases"


def line(code):
    return 3.0 + 0.035 * code


def curve(function):
    return [function(code) for code in trim.CODES]


def case(name):
    table = dict(trim.table(trim.read_pairs((CASES / name).read_text())))
    assert sorted(table) == list(trim.CODES)
    return [table[code] for code in trim.CODES]


def nearest(frequencies, target=trim.TARGET_GHZ):
    """Brute force over every code: (code, flag). Distances within TIE_GHZ of the least count as a tie."""
    if target < frequencies[0]:
        return 0, trim.BELOW
    if target > frequencies[-1]:
        return 63, trim.ABOVE
    least = min(abs(frequency - target) for frequency in frequencies)
    return min(code for code in trim.CODES if abs(frequencies[code] - target) <= least + trim.TIE_GHZ), None


class Bench:
    """A measure function over a whole curve that records what it was asked."""

    def __init__(self, frequencies, reverse=False):
        self.frequencies = frequencies
        self.reverse = reverse
        self.asked = []

    def __call__(self, codes):
        self.asked.append(list(codes))
        found = [(code, self.frequencies[code]) for code in codes]
        return dict(reversed(found) if self.reverse else found)

    @property
    def count(self):
        return sum(len(codes) for codes in self.asked)


def two_pass(frequencies, target=trim.TARGET_GHZ):
    """The superseded search: coarse codes, then the interpolated code and its neighbours."""
    measured = {code: frequencies[code] for code in trim.COARSE}
    guess = trim.predict(measured.items(), target)
    for code in (guess - 1, guess, guess + 1):
        if code in trim.CODES:
            measured[code] = frequencies[code]
    return trim.pick(measured.items(), target)


def search(frequencies, target=trim.TARGET_GHZ, **options):
    measure = Bench(frequencies)
    result = trim.search(measure, target, **options)
    assert measure.count <= options.get("limit", trim.MEASURE_LIMIT)
    assert sorted(code for codes in measure.asked for code in codes) == sorted(result.measured)
    return result, measure


# Known codes

def test_crossing_between_coarse_codes_returns_29():
    frequencies = curve(line)
    result, measure = search(frequencies)
    assert (result.code, result.flag) == nearest(frequencies) == (29, None)
    assert measure.asked[0] == [0, 16, 32, 48, 63]
    assert sorted(measure.asked[1]) == [28, 29, 30]
    assert len(measure.asked) == 2
    assert result.measured[29] == pytest.approx(4.015)


def test_nearest_measured_alone_misses_29():
    coarse = [(code, line(code)) for code in trim.COARSE]
    assert trim.pick(coarse) == 32
    assert trim.predict(coarse) == 29


def test_steep_low_curve_where_two_passes_miss():
    frequencies = case("trim_steep_low.txt")
    truth = nearest(frequencies)
    assert truth[1] is None
    assert two_pass(frequencies) != truth[0]
    result, _ = search(frequencies)
    assert (result.code, result.flag) == truth


def test_kink_between_coarse_codes_where_two_passes_miss():
    frequencies = case("trim_kink.txt")
    truth = nearest(frequencies)
    assert 32 < truth[0] < 48 and truth[1] is None
    assert two_pass(frequencies) != truth[0]
    result, _ = search(frequencies)
    assert (result.code, result.flag) == truth


def test_bent_curve_returns_nearest_code():
    frequencies = curve(lambda code: 5.2 - 2.0 * math.exp(-code / 30))
    result, _ = search(frequencies)
    assert (result.code, result.flag) == nearest(frequencies)
    coarse = [(code, frequencies[code]) for code in trim.COARSE]
    assert trim.predict(coarse) in (14, 15, 16)


def test_every_target_on_known_curves():
    curves = [curve(line), case("trim_steep_low.txt"), case("trim_kink.txt"),
              curve(lambda code: 2.9 + 0.0004 * code ** 2)]
    for frequencies in curves:
        for step in range(121):
            target = frequencies[0] - 0.1 + step * (frequencies[-1] - frequencies[0] + 0.2) / 120
            result, _ = search(frequencies, target)
            assert (result.code, result.flag) == nearest(frequencies, target)


def test_random_monotone_curves_match_brute_force():
    rng = random.Random(20261222)
    for _ in range(400):
        power = rng.choice([0.25, 1, 3, 8])
        steps = [rng.expovariate(1) ** power + 1e-4 for _ in range(63)]
        if rng.random() < 0.3:
            kink = rng.randrange(63)
            steps = [step * (rng.uniform(5, 50) if code >= kink else 1) for code, step in enumerate(steps)]
        start, span = rng.uniform(2.0, 4.0), rng.uniform(0.8, 2.5)
        frequencies = [start]
        for step in steps:
            frequencies.append(frequencies[-1] + span * step / sum(steps))
        target = rng.uniform(start - 0.2, start + span + 0.2)
        result, _ = search(frequencies, target)
        assert (result.code, result.flag) == nearest(frequencies, target)


def test_target_above_a_falling_edge_is_not_mistaken():
    pairs = [(0, 3.9), (1, 3.96), (2, 4.03), (3, 4.1)]
    assert trim.pick(pairs, 4.0) == 2
    assert trim.pick(pairs, 3.98) == 1


def test_command_line(tmp_path, capsys):
    path = tmp_path / "codes.txt"
    path.write_text("# code GHz\n0 3.0\n32 4.12\n16 3.56\n63 5.205\n48 4.68\n")
    assert trim.main([str(path)]) == 0
    printed = capsys.readouterr().out
    assert "code = 32" in printed
    assert "flag = none" in printed
    assert "predicted_code = 29" in printed


# Targets outside the span of codes 0 to 63

@pytest.mark.parametrize("function, code, flag", [
    (lambda code: 4.1 + 0.02 * code, 0, trim.BELOW),
    (lambda code: 2.5 + 0.02 * code, 63, trim.ABOVE),
])
def test_end_code_with_its_flag(function, code, flag):
    frequencies = curve(function)
    result, measure = search(frequencies)
    assert (result.code, result.flag) == nearest(frequencies) == (code, flag)
    assert result.outside_span == 1
    assert len(measure.asked) == 1


def test_target_on_an_end_code_is_inside():
    frequencies = curve(lambda code: 4.0 + 0.02 * code)
    result, _ = search(frequencies)
    assert (result.code, result.flag, result.outside_span) == (0, None, 0)


def test_command_line_prints_the_flag(tmp_path, capsys):
    path = tmp_path / "codes.txt"
    path.write_text("0 2.1\n16 2.4\n32 2.7\n48 3.0\n63 3.3\n")
    assert trim.main([str(path)]) == 0
    printed = capsys.readouterr().out
    assert "code = 63" in printed
    assert "flag = above_span" in printed
    assert "predicted_code" not in printed
    path.write_text("16 2.4\n32 2.7\n")
    assert trim.main([str(path)]) == 1
    assert "code 63 was not measured" in capsys.readouterr().err


def test_bench_trim_prints_and_returns_the_flag(capsys):
    macro = bench.Macro.__new__(bench.Macro)
    macro.temp, macro.vdd = 25.0, 1.2
    steps = []

    def frequencies(codes, vctl, temp, vdd, name, step):
        steps.append(step)
        return {code: 2.0 + 0.02 * code for code in codes}

    macro.frequencies = frequencies
    result = macro.trim(temp=25.0, vdd=1.2, step="5p")
    code, measured = result
    assert (code, result.flag, result.outside_span) == (63, trim.ABOVE, 1)
    assert measured[63] == pytest.approx(3.26)
    assert "trim outside span: target above code 63" in capsys.readouterr().out
    assert steps and set(steps) == {"5p"}


# Tables in other units

@pytest.mark.parametrize("scale", [1e3, 1e9, 1e-3])
def test_table_in_other_units_is_refused(scale):
    frequencies = [scale * value for value in curve(line)]
    with pytest.raises(trim.TrimError, match="not a frequency of this macro in GHz"):
        trim.search(Bench(frequencies))
    with pytest.raises(trim.TrimError, match="not a frequency of this macro in GHz"):
        trim.choose([(code, frequencies[code]) for code in trim.COARSE])


def test_target_in_mhz_is_refused():
    with pytest.raises(trim.TrimError, match="target is 4000.0"):
        trim.search(Bench(curve(line)), 4000)
    with pytest.raises(trim.TrimError, match="target is 4000.0"):
        trim.pick([(0, 3.0), (63, 5.2)], 4000)


# Count of measured codes

def test_count_running_out_raises():
    frequencies = case("trim_kink.txt")
    measure = Bench(frequencies)
    with pytest.raises(trim.TrimError, match="did not settle within 7 measured codes"):
        trim.search(measure, limit=7)
    assert measure.count == 7


def test_coarse_codes_beyond_the_count_raise():
    with pytest.raises(trim.TrimError, match="exceed the limit of 4"):
        trim.search(Bench(curve(line)), limit=4)


def test_hard_curves_settle_within_the_count():
    jump = curve(lambda code: 3.0 + 0.0001 * code + (1.5 if code >= 60 else 0))
    creep = curve(lambda code: 3.0 + 1.3 * (code / 63) ** 12)
    for frequencies in (jump, creep):
        for target in (3.0031, 3.0059, 3.2, 3.9, 4.0, 4.4, 4.5):
            result, measure = search(frequencies, target)
            assert (result.code, result.flag) == nearest(frequencies, target)
            assert measure.count <= trim.MEASURE_LIMIT


# Ties

def test_tie_goes_to_lower_code_in_both_orders():
    pairs = [(10, 3.99), (11, 4.01)]
    assert trim.pick(pairs) == 10
    assert trim.pick(list(reversed(pairs))) == 10


def test_search_tie_goes_to_lower_code_in_both_orders():
    frequencies = curve(lambda code: 3.4 + 0.02 * code)
    target = (frequencies[30] + frequencies[31]) / 2
    for reverse in (False, True):
        result = trim.search(Bench(frequencies, reverse), target)
        assert result.code == 30
    result = trim.choose(reversed([(code, frequencies[code]) for code in trim.CODES]), target)
    assert result.code == 30


def test_unequal_distances_pick_nearer_in_both_orders():
    pairs = [(10, 3.98), (11, 4.01)]
    assert trim.pick(pairs) == 11
    assert trim.pick(list(reversed(pairs))) == 11
    pairs = [(10, 3.995), (11, 4.02)]
    assert trim.pick(pairs) == 10
    assert trim.pick(list(reversed(pairs))) == 10


def test_predicted_half_code_rounds_down_in_both_orders():
    pairs = [(10, 3.9), (12, 4.1)]
    assert trim.predict(pairs) == 11
    pairs = [(10, 3.95), (11, 4.05)]
    assert trim.predict(pairs) == 10
    assert trim.predict(list(reversed(pairs))) == 10


# Garbled input

@pytest.mark.parametrize("pairs, words", [
    ([("ten", 4.0), (11, 4.1)], "not a number"),
    ([(10, "4.0GHz"), (11, 4.1)], "not a number"),
    ([(10, float("nan")), (11, 4.1)], "not a finite"),
    ([(10, "inf"), (11, 4.1)], "not a finite"),
    ([(64, 4.0), (11, 3.9)], "0 to 63"),
    ([(-1, 3.0), (11, 4.1)], "0 to 63"),
    ([(10.5, 4.0), (11, 4.1)], "whole number"),
    ([(10, 3.9), (10, 4.1)], "given twice"),
    ([(10, 4.1), (11, 3.9)], "does not rise"),
    ([(10, 4.0), (11, 4.0)], "does not rise"),
    ([(10, -4.0), (11, 4.1)], "not positive"),
    ([(10, 3900), (11, 4100)], "not a frequency of this macro"),
    ([], "no measured code"),
    ([(10,)], "not a (code, frequency) pair"),
])
def test_garbled_pairs_are_refused(pairs, words):
    with pytest.raises(trim.TrimError, match=words.replace("(", r"\(").replace(")", r"\)")):
        trim.pick(pairs)
    with pytest.raises(trim.TrimError):
        trim.predict(pairs)
    with pytest.raises(trim.TrimError):
        trim.choose(pairs)


def test_garbled_measurements_are_refused():
    frequencies = curve(line)
    with pytest.raises(trim.TrimError, match="returned codes"):
        trim.search(lambda codes: {code: frequencies[code] for code in codes[:-1]})
    with pytest.raises(trim.TrimError, match="not {code: GHz}"):
        trim.search(lambda codes: [frequencies[code] for code in codes])
    with pytest.raises(trim.TrimError, match="not a number"):
        trim.search(lambda codes: {str(code): "fast" for code in codes})
    with pytest.raises(trim.TrimError, match="returned codes"):
        trim.search(lambda codes: {str(code): frequencies[code] for code in codes} | {1: frequencies[1]})
    falling = list(frequencies)
    falling[29] = 3.5
    with pytest.raises(trim.TrimError, match="does not rise"):
        trim.search(Bench(falling))
    with pytest.raises(trim.TrimError, match="0 to 63"):
        trim.search(Bench(frequencies), coarse=(0, 32, 64))


def test_target_outside_span_is_refused():
    pairs = [(0, 3.1), (63, 3.9)]
    with pytest.raises(trim.TrimError, match="outside the measured span"):
        trim.pick(pairs)
    with pytest.raises(trim.TrimError, match="outside the measured span"):
        trim.predict(pairs, 3.0)
    with pytest.raises(trim.TrimError, match="not a number"):
        trim.pick([(0, 3.1), (63, 4.9)], "four")
    assert trim.choose(pairs).flag == trim.ABOVE
    with pytest.raises(trim.TrimError, match="code 0 was not measured"):
        trim.choose([(5, 4.1), (63, 4.9)])


def test_garbled_file_lines_are_refused(tmp_path, capsys):
    path = tmp_path / "codes.txt"
    path.write_text("0 3.0\n16 3.56 extra\n")
    assert trim.main([str(path)]) == 1
    assert "3 fields" in capsys.readouterr().err
    assert trim.main([str(tmp_path / "missing.txt")]) == 1
    path.write_text("")
    assert trim.main([str(path)]) == 1
    assert "no measured code" in capsys.readouterr().err
