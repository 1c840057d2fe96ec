# ============================================================================
# test_trim.py
# Tests of the production gain trim procedure
# ============================================================================

import math
import subprocess
import sys
from pathlib import Path

import pytest

from nbm import trim

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


# ----------------------------------------------------------------------------
# Die of known gain
# ----------------------------------------------------------------------------
# Codes are centred by the half-LSB launch offset and saturate at full scale.

def die(gain, offset=0.0):
    def measure(current, word):
        value = gain * trim.relative_gain(word) * current + offset
        return max(0, min(trim.FULL_SCALE, math.floor(value + 0.5)))
    return measure


def run_cli(*args, stdin=None):
    return subprocess.run([sys.executable, "-m", "nbm.trim", *args], cwd=ROOT,
                          input=stdin, capture_output=True, text=True)


# ----------------------------------------------------------------------------
# Trimmed dies
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("error_pct", [-27, 0, 20, 30, 37])
def test_die_is_trimmed_to_unit_gain(error_pct):
    gain = 1 + error_pct / 100
    result, readings = trim.trim(die(gain))
    residual = gain * trim.relative_gain(result.word) - 1
    assert abs(result.gain - gain) < 0.012
    assert abs(residual) <= 0.010
    assert len(readings) <= 2 + 1 + 1 + trim.MAX_STEPS


@pytest.mark.parametrize("gain, word", [(1.20, 11), (1.30, 4), (1.37, 1)])
def test_known_word_of_a_fast_die(gain, word):
    result, readings = trim.trim(die(gain))
    assert result.word == word
    verified = [r for r in readings if r.word == word and r.current == trim.VERIFY_POINT]
    assert len(verified) == 1


def test_saturated_high_point_is_retaken_at_128():
    result, readings = trim.trim(die(1.37))
    high = [r for r in readings if r.word == trim.WORD_NOMINAL and r.current == trim.HIGH_POINT]
    retake = [r for r in readings if r.word == trim.WORD_NOMINAL and r.current == trim.RETAKE_POINT]
    assert high[0].code == trim.FULL_SCALE
    assert len(retake) == 1
    assert result.gain == pytest.approx(1.37, rel=0.012)


def test_offset_is_solved_with_its_sign():
    result, _ = trim.trim(die(1.0, offset=-3.0))
    assert result.offset == pytest.approx(-3.0, abs=1.0)
    result, _ = trim.trim(die(1.0, offset=3.0))
    assert result.offset == pytest.approx(3.0, abs=1.0)


def test_verify_steps_toward_the_verify_code():
    # A die 20% fast solves to word 11 and reads 3 LSB high at the verify point there.
    def measure(current, word):
        code = die(1.20)(current, word)
        return code + 3 if current == trim.VERIFY_POINT and word == 11 else code
    result, readings = trim.trim(measure)
    assert result.word == 10
    assert [r.word for r in readings if r.current == trim.VERIFY_POINT][1:] == [11, 10]


def test_verify_steps_at_most_twice():
    def measure(current, word):
        code = die(1.20)(current, word)
        return code + 9 if current == trim.VERIFY_POINT and word != trim.WORD_NOMINAL else code
    result, readings = trim.trim(measure)
    verified = [r.word for r in readings if r.current == trim.VERIFY_POINT]
    assert verified[1:] == [11, 10, 9]
    assert result.word == 9


def test_verify_at_the_nominal_word_reuses_the_high_point():
    result, readings = trim.trim(die(1.0))
    assert result.word == trim.WORD_NOMINAL
    assert len(readings) == 2


# ----------------------------------------------------------------------------
# Readings in either order
# ----------------------------------------------------------------------------

def test_solve_takes_the_points_in_either_order():
    low = trim.Reading(27, 32.0, 38)
    high = trim.Reading(27, 192.0, 230)
    assert trim.solve(low, high) == trim.solve(high, low)
    assert trim.solve(low, high)[0] == pytest.approx(1.2)


def test_reversed_file_gives_the_same_word():
    forward = run_cli(str(CASES / "trim_die_plus20.txt"))
    reverse = run_cli(str(CASES / "trim_die_plus20_reversed.txt"))
    assert forward.returncode == 0 and reverse.returncode == 0
    assert forward.stdout == reverse.stdout
    assert forward.stdout.split()[:2] == ["trim", "11"]


def test_codes_swapped_between_currents_fail():
    result = run_cli(str(CASES / "trim_codes_swapped.txt"))
    assert result.returncode == 2
    assert "falls" in result.stderr


# ----------------------------------------------------------------------------
# Command line steps
# ----------------------------------------------------------------------------

def test_first_steps_from_no_readings():
    assert run_cli("-", stdin="").stdout.strip() == "measure 32 27"
    assert run_cli("-", stdin="27 32 32\n").stdout.strip() == "measure 192 27"


def test_saturated_file_asks_for_the_retake_then_the_verify():
    result = run_cli(str(CASES / "trim_saturated.txt"))
    assert result.returncode == 0
    assert result.stdout.strip() == "measure 192 1"


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("case, message", [
    ("trim_garbled.txt",      "not numbers"),
    ("trim_short_line.txt",   "expected 'word current_nA code'"),
    ("trim_code_range.txt",   "outside 0 to 255"),
    ("trim_conflict.txt",     "conflicting codes"),
    ("trim_out_of_range.txt", "outside 0 to 63"),
])
def test_bad_readings_fail_with_a_clear_error(case, message):
    result = run_cli(str(CASES / case))
    assert result.returncode == 2
    assert message in result.stderr
    assert result.stdout == ""


def test_missing_file_fails():
    result = run_cli(str(CASES / "no_such_readings.txt"))
    assert result.returncode == 2
    assert "no such file" in result.stderr


def test_die_too_slow_for_the_trim_fails():
    with pytest.raises(trim.TrimError, match="outside 0 to 63"):
        trim.trim(die(0.5))


def test_dead_converter_fails():
    with pytest.raises(trim.TrimError, match="no conversion"):
        trim.trim(lambda current, word: 0)


def test_measurement_that_returns_no_code_fails():
    with pytest.raises(trim.TrimError, match="returned"):
        trim.trim(lambda current, word: None)
