# ==============================================================================
# tests/test_trim.py
# Trim search on synthetic and garbled data
# ==============================================================================

import math

import pytest

from figring import trim


def line(code):
    return 3.0 + 0.035 * code


# Known codes

def test_crossing_between_coarse_codes_returns_29():
    measured, asked = {}, []

    def measure(codes):
        asked.append(list(codes))
        found = {code: line(code) for code in codes}
        measured.update(found)
        return found

    code, table = trim.search(measure)
    assert code == 29
    assert asked[0] == [0, 16, 32, 48, 63]
    assert sorted(asked[1]) == [28, 29, 30]
    assert table[29] == pytest.approx(4.015)


def test_nearest_measured_alone_misses_29():
    coarse = [(code, line(code)) for code in trim.COARSE]
    assert trim.pick(coarse) == 32
    assert trim.predict(coarse) == 29


def test_bent_curve_predicted_between_coarse_codes():
    def bent(code):
        return 5.2 - 2.0 * math.exp(-code / 30)

    coarse = [(code, bent(code)) for code in trim.COARSE]
    exact = -30 * math.log((5.2 - 4.0) / 2.0)
    code, _ = trim.search(lambda codes: {one: bent(one) for one in codes})
    assert abs(code - exact) <= 1
    assert trim.predict(coarse) in (14, 15, 16)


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
    assert "predicted_code = 29" in printed


# Ties

def test_tie_goes_to_lower_code_in_both_orders():
    pairs = [(10, 3.99), (11, 4.01)]
    assert trim.pick(pairs) == 10
    assert trim.pick(list(reversed(pairs))) == 10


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
    ([], "no measured code"),
    ([(10,)], "not a (code, frequency) pair"),
])
def test_garbled_pairs_are_refused(pairs, words):
    with pytest.raises(trim.TrimError, match=words.replace("(", r"\(").replace(")", r"\)")):
        trim.pick(pairs)
    with pytest.raises(trim.TrimError):
        trim.predict(pairs)


def test_target_outside_span_is_refused():
    pairs = [(0, 3.1), (63, 3.9)]
    with pytest.raises(trim.TrimError, match="outside the measured span"):
        trim.pick(pairs)
    with pytest.raises(trim.TrimError, match="outside the measured span"):
        trim.predict(pairs, 3.0)
    with pytest.raises(trim.TrimError, match="not a number"):
        trim.pick([(0, 3.1), (63, 4.9)], "four")


def test_garbled_file_lines_are_refused(tmp_path, capsys):
    path = tmp_path / "codes.txt"
    path.write_text("0 3.0\n16 3.56 extra\n")
    assert trim.main([str(path)]) == 1
    assert "3 fields" in capsys.readouterr().err
    assert trim.main([str(tmp_path / "missing.txt")]) == 1
    path.write_text("")
    assert trim.main([str(path)]) == 1
    assert "no measured code" in capsys.readouterr().err
