# ==============================================================================
# figring/trim.py
# Production trim search over measured codes
# ==============================================================================

import math
import sys

CODES       = range(64)
COARSE      = (0, 16, 32, 48, 63)
TARGET_GHZ  = 4.0
TIE_GHZ     = 1e-9


class TrimError(ValueError):
    pass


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
        found[code] = frequency
    if not found:
        raise TrimError("no measured code was given")
    ordered = sorted(found.items())
    for (low_code, low), (high_code, high) in zip(ordered, ordered[1:]):
        if high <= low:
            raise TrimError(f"frequency does not rise from code {low_code} ({low} GHz) to code {high_code} ({high} GHz)")
    return ordered


def _inside(ordered, target):
    target = _number(target, "target")
    if not ordered[0][1] <= target <= ordered[-1][1]:
        raise TrimError(f"target {target} GHz is outside the measured span "
                        f"{ordered[0][1]} to {ordered[-1][1]} GHz")
    return target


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
    """The measured code nearest the target. A tie goes to the lower code, whatever the input order."""
    ordered = table(pairs)
    target = _inside(ordered, target)
    best_code, best_distance = None, math.inf
    for code, frequency in ordered:
        distance = abs(frequency - target)
        if distance < best_distance - TIE_GHZ:
            best_code, best_distance = code, distance
    return best_code


def search(measure, target=TARGET_GHZ, coarse=COARSE):
    """Two-pass production search. measure(codes) returns {code: GHz} for the codes asked.

    The coarse codes give an interpolated code, which is measured with both neighbours,
    and the pick is among every measured code. Returns (code, {code: GHz}).
    """
    measured = dict(measure(list(coarse)))
    guess = predict(measured.items(), target)
    wanted = [code for code in (guess - 1, guess, guess + 1) if code in CODES and code not in measured]
    if wanted:
        measured.update(measure(wanted))
    return pick(measured.items(), target), measured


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
    """python3 -m figring.trim FILE [TARGET_GHZ]: print the measured code nearest the target."""
    argv = sys.argv[1:] if argv is None else argv
    if not 1 <= len(argv) <= 2:
        print("usage: python3 -m figring.trim FILE [TARGET_GHZ]", file=sys.stderr)
        return 2
    try:
        with open(argv[0]) as stream:
            pairs = read_pairs(stream.read())
        target = argv[1] if len(argv) > 1 else TARGET_GHZ
        print(f"code = {pick(pairs, target)}")
        print(f"predicted_code = {predict(pairs, target)}")
    except (OSError, TrimError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
