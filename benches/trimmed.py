# ============================================================================
# trimmed.py
# Code error after the production trim
# ============================================================================
# The product trim procedure runs on simulated conversions at 27 C and 1.2 V
# on the corner's process. The trimmed word is then converted at 16, 64 and
# 255 nA at the row's supply and temperature. Each error is scored against
# 100 IX/IREF of the currents that the fixture delivered in the same run.
#
# A die is trimmed once and then used at every supply and temperature, so the
# runs of one corner share one trim. The first run to ask takes it, and the
# others read its readings, because their trim decks are the same.

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from nbm import runner, trim

TRIM_VDD  = 1.2
TRIM_TEMP = 27
CURRENTS  = (16, 64, 255)      # nA
SHARED    = "shared_trim"      # beside the runs of the bench


def trim_job(folder, current, word):
    name = f"trim_{current:g}nA_w{word}"
    return runner.Conversion(current * 1e-9, word, TRIM_VDD, TRIM_TEMP), folder / name, name


def take_trim(folder):
    """Readings of the trim as lines of 'word current_nA code'.

    The two first readings do not depend on each other, so they run at once.
    A verify reading runs beside those of its two neighbouring words, because
    the procedure steps to one of them when the verify misses."""
    codes = {}

    def convert(points):
        points = [point for point in points if point not in codes]
        results = runner.convert_all([trim_job(folder, current, word) for current, word in points])
        codes.update({point: result.readings[0].code for point, result in zip(points, results)})

    def measure(current, word):
        if (current, word) not in codes:
            points = [(current, word)]
            if current == trim.VERIFY_POINT:
                points += [(current, word + step) for step in (-1, 1)
                           if trim.WORD_MIN <= word + step <= trim.WORD_MAX]
            convert(points)
        return codes[current, word]

    convert([(trim.LOW_POINT, trim.WORD_NOMINAL), (trim.HIGH_POINT, trim.WORD_NOMINAL)])
    _, readings = trim.trim(measure)
    asked = {(r.current, r.word) for r in readings}
    unused = [f"{word} {current:g} {code}" for (current, word), code in sorted(codes.items())
              if (current, word) not in asked]
    lines = [f"# taken in {folder}"]
    lines += [f"# converted beside a verify and not asked for: {', '.join(unused)}"] if unused else []
    lines += [f"{r.word} {r.current:g} {r.code}" for r in readings]
    return "\n".join(lines) + "\n"


def body():
    folder, vdd, temp = runner.bench_point()

    # Trim, once a corner
    key = runner.point_key(TRIM_VDD, TRIM_TEMP)
    text, taken_here = runner.shared(folder.parent / SHARED, key, lambda: take_trim(folder))
    if not taken_here:
        print(f"trim: readings of {folder.parent / SHARED / key}.txt, taken by another run of the corner")
    readings = trim.parse_readings(text, f"{SHARED}/{key}.txt")
    result = trim.next_step(readings)
    if not isinstance(result, trim.Trimmed):
        raise runner.SimulationError(f"{SHARED}/{key}.txt: the readings end before a trimmed word")
    for reading in readings:
        print(f"reading = {reading.word} {reading.current:g} {reading.code}")
    print(f"word = {result.word}")
    print(f"die_gain = {result.gain:.4f}")

    # Code error
    jobs = [(runner.Conversion(current * 1e-9, result.word, vdd, temp), folder / f"check_{current}nA",
             f"check_{current}nA") for current in CURRENTS]
    for current, checked in zip(CURRENTS, runner.convert_all(jobs)):
        reading = checked.readings[0]
        print(f"code_{current} = {reading.code}")
        print(f"ideal_{current} = {reading.ideal:.3f}")
        print(f"error_{current}_lsb = {abs(reading.error):.3f}")


if __name__ == "__main__":
    runner.bench_main(body)
