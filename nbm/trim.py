# ============================================================================
# trim.py
# Production gain trim of the bias-current monitor
# ============================================================================
"""Tester's gain trim.

The tester applies two currents at the nominal word, reads two codes, solves
for gain and offset, sets the word that brings the gain to one LSB per nA and
verifies it at 192 nA. The procedure is a step function over the readings
taken so far, so it serves a tester loop and a simulation alike:

    python3 -m nbm.trim READINGS

reads lines of "word current_nA code" and prints the next step, either
"measure CURRENT_NA WORD" or "trim WORD GAIN OFFSET".
"""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

# ----------------------------------------------------------------------------
# Trim array and procedure constants
# ----------------------------------------------------------------------------

FIXED_UNITS   = 71       # g(w) = (FIXED_UNITS + w) / 102
WORD_MIN      = 0
WORD_MAX      = 63
WORD_NOMINAL  = 27       # unit gain at typical
LOW_POINT     = 32.0     # nA
HIGH_POINT    = 192.0    # nA
RETAKE_POINT  = 128.0    # nA, taken instead of a saturated high point
VERIFY_POINT  = 192.0    # nA, where one code is 0.52% of the reading
FULL_SCALE    = 255
VERIFY_LIMIT  = 2        # LSB off at the verify point that calls for a step
MAX_STEPS     = 2


class TrimError(ValueError):
    """A reading that the procedure cannot use, or a die it cannot trim."""


@dataclass(frozen=True)
class Reading:
    word: int
    current: float
    code: int


@dataclass(frozen=True)
class Measure:
    current: float
    word: int

    def __str__(self):
        return f"measure {self.current:g} {self.word}"


@dataclass(frozen=True)
class Trimmed:
    word: int
    gain: float
    offset: float

    def __str__(self):
        return f"trim {self.word} {self.gain:.4f} {self.offset:.2f}"


# ----------------------------------------------------------------------------
# Readings
# ----------------------------------------------------------------------------

def parse_readings(text, source="readings"):
    """Readings from lines of 'word current_nA code'; '#' starts a comment."""
    readings = []
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split("#", 1)[0].split()
        if not fields:
            continue
        where = f"{source}:{number}"
        if len(fields) != 3:
            raise TrimError(f"{where}: expected 'word current_nA code', got {line.strip()!r}")
        try:
            word = int(fields[0])
            current = float(fields[1])
            code = int(fields[2])
        except ValueError:
            raise TrimError(f"{where}: not numbers: {line.strip()!r}") from None
        if not WORD_MIN <= word <= WORD_MAX:
            raise TrimError(f"{where}: word {word} outside {WORD_MIN} to {WORD_MAX}")
        if not current > 0:
            raise TrimError(f"{where}: current {fields[1]} nA is not positive")
        if not 0 <= code <= FULL_SCALE:
            raise TrimError(f"{where}: code {code} outside 0 to {FULL_SCALE}")
        readings.append(Reading(word, current, code))
    return readings


def find(readings, word, current):
    """The reading at a word and current; a repeated point must agree."""
    found = [r for r in readings if r.word == word and abs(r.current - current) < 1e-6]
    if len({r.code for r in found}) > 1:
        raise TrimError(f"conflicting codes at word {word} and {current:g} nA: "
                        + ", ".join(str(r.code) for r in found))
    return found[0] if found else None


# ----------------------------------------------------------------------------
# Solution
# ----------------------------------------------------------------------------

def relative_gain(word):
    return (FIXED_UNITS + word) / (FIXED_UNITS + WORD_NOMINAL)


def solve(low, high):
    """Gain in LSB per nA and offset in LSB through two readings."""
    if low.current > high.current:
        low, high = high, low
    if high.current == low.current:
        raise TrimError("both trim points are at the same current")
    for r in (low, high):
        if r.code >= FULL_SCALE:
            raise TrimError(f"code {r.code} at {r.current:g} nA is saturated")
        if r.code == 0:
            raise TrimError(f"code 0 at {r.current:g} nA: no conversion")
    gain = (high.code - low.code) / (high.current - low.current)
    if gain <= 0:
        raise TrimError(f"code falls from {low.code} to {high.code} as the current rises "
                        f"from {low.current:g} to {high.current:g} nA")
    offset = low.code - gain * low.current
    return gain, offset


def word_for(gain):
    """The word whose gain times the die's comes nearest to one LSB per nA."""
    word = round((FIXED_UNITS + WORD_NOMINAL) / gain - FIXED_UNITS)
    if not WORD_MIN <= word <= WORD_MAX:
        raise TrimError(f"die gain {gain:.3f} LSB/nA needs word {word}, "
                        f"outside {WORD_MIN} to {WORD_MAX}")
    return word


def next_step(readings):
    """The next measurement, or the trimmed word once it is verified."""
    low = find(readings, WORD_NOMINAL, LOW_POINT)
    if low is None:
        return Measure(LOW_POINT, WORD_NOMINAL)
    high = find(readings, WORD_NOMINAL, HIGH_POINT)
    if high is None:
        return Measure(HIGH_POINT, WORD_NOMINAL)
    if high.code >= FULL_SCALE:
        high = find(readings, WORD_NOMINAL, RETAKE_POINT)
        if high is None:
            return Measure(RETAKE_POINT, WORD_NOMINAL)

    gain, offset = solve(low, high)
    word = word_for(gain)

    # Verify, stepping one word toward the verify code at most twice
    tried = []
    for _ in range(MAX_STEPS + 1):
        check = find(readings, word, VERIFY_POINT)
        if check is None:
            return Measure(VERIFY_POINT, word)
        error = check.code - VERIFY_POINT
        tried.append((abs(error), word))
        if abs(error) < VERIFY_LIMIT:
            return Trimmed(word, gain, offset)
        step = -1 if error > 0 else 1
        if not WORD_MIN <= word + step <= WORD_MAX or len(tried) > MAX_STEPS:
            break
        word += step
    best = min(tried)[1]
    return Trimmed(best, gain, offset)


def trim(measure):
    """Run the procedure against measure(current_nA, word) -> code."""
    readings = []
    while True:
        step = next_step(readings)
        if isinstance(step, Trimmed):
            return step, readings
        code = measure(step.current, step.word)
        if not isinstance(code, int) or not 0 <= code <= FULL_SCALE:
            raise TrimError(f"measurement at {step.current:g} nA, word {step.word} "
                            f"returned {code!r}")
        readings.append(Reading(step.word, step.current, code))


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="nbm.trim", description="Next step of the gain trim.")
    parser.add_argument("readings", help="file of 'word current_nA code' lines, '-' for standard input")
    args = parser.parse_args(argv)
    try:
        if args.readings == "-":
            text = sys.stdin.read()
        else:
            path = Path(args.readings)
            if not path.is_file():
                raise TrimError(f"{path}: no such file")
            text = path.read_text()
        print(next_step(parse_readings(text, args.readings)))
    except TrimError as error:
        print(f"trim: error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
