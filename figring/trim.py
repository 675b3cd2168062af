# ==============================================================================
# figring/trim.py
# Production trim search over measured codes
# ==============================================================================

import math
import sys
from dataclasses import dataclass

CODES          = range(64)
COARSE         = (0, 16, 32, 48, 63)
TARGET_GHZ     = 4.0
TIE_GHZ        = 1e-9

# A worst-case search over the guesses settles any monotone curve within 20 codes, so 24 leaves room.
MEASURE_LIMIT  = 24

# The ring runs near 1.5 to 6 GHz at every corner, so a value outside this window is a table in MHz, Hz or another unit.
LOWEST_GHZ     = 0.05
HIGHEST_GHZ    = 20.0

BELOW          = "below_span"
ABOVE          = "above_span"


class TrimError(ValueError):
    pass


@dataclass(frozen=True)
class Result:
    """The chosen code, every measured {code: GHz} and the span flag (BELOW, ABOVE or None)."""

    code: int
    measured: dict
    flag: str | None = None

    @property
    def outside_span(self):
        return 0 if self.flag is None else 1

    def __iter__(self):
        # Unpacks as (code, measured) so that callers written for the two-pass search still run.
        return iter((self.code, self.measured))


# Checked input

def _number(word, what):
    if isinstance(word, bool):
        raise TrimError(f"{what} {word!r} is not a number")
    try:
        value = float(word)
    except (TypeError, ValueError):
        raise TrimError(f"{what} {word!r} is not a number") from None
    if not math.isfinite(value):
        raise TrimError(f"{what} {word!r} is not a finite number")
    return value


def _code(word):
    value = _number(word, "code")
    if value != int(value) or int(value) not in CODES:
        raise TrimError(f"code {word!r} is not a whole number from 0 to 63")
    return int(value)


def _ghz(value, what):
    if not LOWEST_GHZ <= value <= HIGHEST_GHZ:
        raise TrimError(f"{what} is {value}, outside {LOWEST_GHZ} to {HIGHEST_GHZ} GHz: "
                        f"not a frequency of this macro in GHz (a table in MHz or Hz?)")
    return value


def _target(word):
    return _ghz(_number(word, "target"), "target")


def table(pairs):
    """Checked (code, GHz) pairs, sorted by code. Frequencies must rise with code."""
    found = {}
    for pair in pairs:
        try:
            code_word, frequency_word = pair
        except (TypeError, ValueError):
            raise TrimError(f"{pair!r} is not a (code, frequency) pair") from None
        code = _code(code_word)
        if code in found:
            raise TrimError(f"code {code} is given twice")
        frequency = _number(frequency_word, f"frequency of code {code}")
        if frequency <= 0:
            raise TrimError(f"frequency of code {code} is {frequency}, not positive")
        found[code] = _ghz(frequency, f"frequency of code {code}")
    if not found:
        raise TrimError("no measured code was given")
    ordered = sorted(found.items())
    for (low_code, low), (high_code, high) in zip(ordered, ordered[1:]):
        if high <= low:
            raise TrimError(f"frequency does not rise from code {low_code} ({low} GHz) to code {high_code} ({high} GHz)")
    return ordered


def _inside(ordered, target):
    target = _target(target)
    if not ordered[0][1] <= target <= ordered[-1][1]:
        raise TrimError(f"target {target} GHz is outside the measured span "
                        f"{ordered[0][1]} to {ordered[-1][1]} GHz")
    return target


# Picks on a measured table

def outside(pairs, target=TARGET_GHZ):
    """BELOW or ABOVE where the target lies beyond code 0 or code 63, None inside the measured span.

    A target beyond the measured span on a side whose end code was not measured raises.
    """
    ordered = table(pairs)
    target = _target(target)
    (low_code, low), (high_code, high) = ordered[0], ordered[-1]
    if target < low:
        if low_code != CODES[0]:
            raise TrimError(f"target {target} GHz is below code {low_code} ({low} GHz), and code 0 was not measured")
        return BELOW
    if target > high:
        if high_code != CODES[-1]:
            raise TrimError(f"target {target} GHz is above code {high_code} ({high} GHz), and code 63 was not measured")
        return ABOVE
    return None


def predict(pairs, target=TARGET_GHZ):
    """The code whose interpolated frequency is nearest the target, from monotone piecewise-linear interpolation."""
    ordered = table(pairs)
    target = _inside(ordered, target)
    if len(ordered) == 1:
        return ordered[0][0]
    for (low_code, low), (high_code, high) in zip(ordered, ordered[1:]):
        if low <= target <= high:
            exact = low_code + (target - low) / (high - low) * (high_code - low_code)
            below = math.floor(exact)
            return below if exact - below <= 0.5 else below + 1
    raise AssertionError("target inside the span was not bracketed")


def pick(pairs, target=TARGET_GHZ):
    """The measured code nearest the target. A tie within TIE_GHZ goes to the lower code, whatever the input order."""
    ordered = table(pairs)
    target = _inside(ordered, target)
    nearest = min(abs(frequency - target) for _, frequency in ordered)
    return next(code for code, frequency in ordered if abs(frequency - target) <= nearest + TIE_GHZ)


def choose(pairs, target=TARGET_GHZ):
    """The nearer end code with its flag beyond codes 0 and 63, else the nearest measured code."""
    ordered = table(pairs)
    flag = outside(ordered, target)
    code = {BELOW: CODES[0], ABOVE: CODES[-1]}.get(flag)
    return Result(pick(ordered, target) if flag is None else code, dict(ordered), flag)


# Search

def _bracket(ordered, target):
    """The highest measured code at or below the target and the lowest at or above it."""
    low = max(code for code, frequency in ordered if frequency <= target)
    high = min(code for code, frequency in ordered if frequency >= target)
    return low, high


def _settled(measured, code):
    return all(one in measured for one in (code - 1, code + 1) if one in CODES)


def _wanted(measured, target, halve):
    """Codes to measure next, most useful first; empty once the pick is settled.

    The pick is the truly nearest code once the target lies between adjacent measured
    codes and the pick's neighbours are measured, since frequency rises with code.
    """
    ordered = sorted(measured.items())
    low, high = _bracket(ordered, target)
    guess = predict(ordered, target)
    if high - low > 1:
        middle = [(low + high) // 2] if halve else []
        codes = middle + [guess, guess - 1, guess + 1]
    else:
        code = pick(ordered, target)
        if _settled(measured, code):
            return []
        codes = [code - 1, code + 1, guess - 1, guess + 1]
    return list(dict.fromkeys(one for one in codes if one in CODES and one not in measured))


def _ask(measure, codes, measured):
    """Measure the codes, check what came back and add it to measured; returns the checked table."""
    returned = measure(list(codes))
    try:
        returned = dict(returned)
    except (TypeError, ValueError):
        raise TrimError(f"the measurement of codes {codes} returned {returned!r}, not {{code: GHz}}") from None
    found = dict(table(returned.items()))
    if sorted(found) != sorted(codes):
        raise TrimError(f"asked codes {sorted(codes)} but the measurement returned codes {sorted(found)}")
    measured.update(found)
    return table(measured.items())


def search(measure, target=TARGET_GHZ, coarse=COARSE, limit=MEASURE_LIMIT):
    """Iterated production search. measure(codes) returns {code: GHz} for the codes asked.

    The coarse codes are measured, then each round interpolates the code nearest the
    target from every measured code and measures it and its neighbours. A round that
    does not halve the bracket of the target makes the next one measure its middle too.
    Returns a Result, with the nearer end code and a flag where the target lies beyond
    codes 0 and 63. Raises TrimError once limit codes are measured without a settled pick.
    """
    target = _target(target)
    first = sorted({_code(code) for code in coarse} | {CODES[0], CODES[-1]})
    if len(first) > limit:
        raise TrimError(f"the {len(first)} coarse codes exceed the limit of {limit} measured codes")
    measured = {}
    ordered = _ask(measure, first, measured)
    if outside(ordered, target) is not None:
        return choose(ordered, target)

    width = math.inf
    while True:
        low, high = _bracket(ordered, target)
        halve = high - low > width / 2
        width = high - low
        wanted = _wanted(measured, target, halve)
        if not wanted:
            return choose(ordered, target)
        room = limit - len(measured)
        if room <= 0:
            raise TrimError(f"the trim search did not settle within {limit} measured codes; measured "
                            + ", ".join(f"{code}:{frequency:.4f}" for code, frequency in ordered) + " GHz")
        ordered = _ask(measure, wanted[:room], measured)


# Command line

def read_pairs(text):
    """(code, frequency) pairs from lines of 'code frequency'; '#' starts a comment."""
    pairs = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        if len(words) != 2:
            raise TrimError(f"line {number} holds {len(words)} fields, not 'code frequency': {line!r}")
        pairs.append((words[0], words[1]))
    return pairs


def main(argv=None):
    """python3 -m figring.trim FILE [TARGET_GHZ]: print the measured code nearest the target and the span flag."""
    argv = sys.argv[1:] if argv is None else argv
    if not 1 <= len(argv) <= 2:
        print("usage: python3 -m figring.trim FILE [TARGET_GHZ]", file=sys.stderr)
        return 2
    try:
        with open(argv[0]) as stream:
            pairs = read_pairs(stream.read())
        target = argv[1] if len(argv) > 1 else TARGET_GHZ
        result = choose(pairs, target)
        print(f"code = {result.code}")
        print(f"flag = {result.flag or 'none'}")
        if result.flag is None:
            print(f"predicted_code = {predict(pairs, target)}")
    except (OSError, TrimError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
