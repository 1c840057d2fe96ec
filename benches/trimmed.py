# ============================================================================
# trimmed.py
# Code error after the production trim
# ============================================================================
# One run a corner. The product trim procedure runs on simulated conversions
# at 27 C and 1.2 V on the corner's process. The trimmed word is then
# converted at 16, 16.25, 64 and 255 nA at each of the four combinations of
# 1.08 and 1.32 V with 0 and 70 C, and at 16 and 16.25 nA at the trim point.
# Each error is scored against 100 IX/IREF of the currents that the fixture's
# sinks drew in the same conversion. The run makes every deck that it reads.

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from nbm import runner, trim

TRIM_VDD  = 1.2
TRIM_TEMP = 27
POINTS    = ((1.08, 0), (1.08, 70), (1.32, 0), (1.32, 70))   # V, C
CURRENTS  = (16, 16.25, 64, 255)   # nA, at each point
LOW_END   = (16, 16.25)            # nA, also converted at the trim point


def trim_job(folder, current, word):
    """A reading of the trim, which takes a slot before the checks and the
    other benches, because each step of the trim waits on the last."""
    name = f"trim_{current:g}nA_w{word}"
    return (runner.Conversion(current * 1e-9, word, TRIM_VDD, TRIM_TEMP, priority=True),
            folder / name, name)


def take_trim(folder):
    """Readings of the trim as lines of 'word current_nA code'.

    The two first readings do not depend on each other, so they run at once.
    A verify reading runs beside those of its two neighbouring words, because
    the procedure steps to one of them when the verify misses."""
    codes = {}

    def convert(points):
        points = [point for point in points if point not in codes]
        results = runner.convert_all([trim_job(folder, current, word) for current, word in points])
        codes.update({point: result.readings[0].code for point, result in zip(points, results, strict=True)})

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
    lines = [f"# converted beside a verify and not asked for: {', '.join(unused)}"] if unused else []
    lines += [f"{r.word} {r.current:g} {r.code}" for r in readings]
    return "\n".join(lines) + "\n"


def figure_name(current):
    return f"{current:g}".replace(".", "_")


def point_name(vdd, temp):
    """A point as in figure names, 1v08_0c for 1.08 V and 0 C."""
    return f"{vdd:.2f}".replace(".", "v") + f"_{temp:g}c"


def check_jobs(folder, word):
    """The trim point's low end, then every current at every point."""
    points = [(current, TRIM_VDD, TRIM_TEMP, "trim_point") for current in LOW_END]
    points += [(current, vdd, temp, point_name(vdd, temp)) for vdd, temp in POINTS for current in CURRENTS]
    jobs = []
    for current, vdd, temp, where in points:
        name = f"{figure_name(current)}_{where}"
        jobs.append(((current, where), (runner.Conversion(current * 1e-9, word, vdd, temp),
                                        folder / f"check_{name}", f"check_{name}")))
    return jobs


def print_reading(name, reading):
    print(f"code_{name} = {reading.code}")
    print(f"ideal_{name} = {reading.ideal:.3f}")
    print(f"error_{name}_lsb = {abs(reading.error):.3f}")


def body():
    folder, _, _ = runner.bench_point()

    # Trim at 27 C and 1.2 V
    text = take_trim(folder)
    (folder / "trim_readings.txt").write_text(text)
    readings = trim.parse_readings(text, "trim_readings.txt")
    result = trim.next_step(readings)
    if not isinstance(result, trim.Trimmed):
        raise runner.SimulationError("trim_readings.txt: the readings end before a trimmed word")
    for reading in readings:
        print(f"reading = {reading.word} {reading.current:g} {reading.code}")
    print(f"word = {result.word}")
    print(f"die_gain = {result.gain:.4f}")

    # Checks, all at once within the slots
    jobs = check_jobs(folder, result.word)
    checked = runner.convert_all([job for _, job in jobs], workers=len(jobs))
    errors = {}
    for (current, where), check in zip([key for key, _ in jobs], checked, strict=True):
        reading = check.readings[0]
        print_reading(f"{figure_name(current)}_{where}", reading)
        errors[current, where] = abs(reading.error)

    # Worst of the four points, and the low end with the trim point
    points = [point_name(vdd, temp) for vdd, temp in POINTS]
    for current in CURRENTS:
        print(f"error_{figure_name(current)}_lsb = {max(errors[current, where] for where in points):.3f}")
    low_end = [errors[current, where] for current in LOW_END for where in points + ["trim_point"]]
    print(f"error_low_end_lsb = {max(low_end):.3f}")


if __name__ == "__main__":
    runner.bench_main(body)
