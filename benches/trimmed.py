# ============================================================================
# trimmed.py
# Code error after the production trim
# ============================================================================
# The product trim procedure runs on simulated conversions at 27 C and 1.2 V
# on the corner's process. The trimmed word is then converted at 16, 16.25,
# 64 and 255 nA at the row's supply and temperature, and at 16 and 16.25 nA at
# the trim point as well. Each error is scored against 100 IX/IREF of the
# currents that the fixture's sinks drew in the same run.
#
# A die is trimmed once and then used at every supply and temperature, so the
# runs of one corner share one trim and one set of conversions at the trim
# point. The first run to ask takes them, and the others read its results,
# because their decks are the same.

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from nbm import runner, trim

TRIM_VDD  = 1.2
TRIM_TEMP = 27
CURRENTS  = (16, 16.25, 64, 255)   # nA
LOW_END   = (16, 16.25)            # nA, also converted at the trim point
SHARED    = "shared_trim"          # beside the runs of the bench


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


def figure_name(current):
    return f"{current:g}".replace(".", "_")


def check_jobs(folder, currents, word, vdd, temp, suffix=""):
    return [(runner.Conversion(current * 1e-9, word, vdd, temp),
             folder / f"check_{figure_name(current)}nA{suffix}",
             f"check_{figure_name(current)}nA{suffix}") for current in currents]


def format_checks(currents, results):
    """Lines of 'current_nA code t_conv_us ix iref v_ix v_iref' of the trim point."""
    lines = []
    for current, result in zip(currents, results):
        r = result.readings[0]
        lines.append(f"{current:g} {r.code} {r.t_conv_us!r} {r.ix!r} {r.iref!r} {r.v_ix!r} {r.v_iref!r}")
    return "\n".join(lines) + "\n"


def parse_checks(text, source, currents):
    """Readings of format_checks by current; a garbled or missing line fails."""
    readings = {}
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        try:
            if len(fields) != 7:
                raise ValueError
            current = float(fields[0])
            reading = runner.Reading(int(fields[1]), *(float(field) for field in fields[2:]))
        except ValueError:
            raise runner.SimulationError(f"{source}:{number}: garbled conversion {line.strip()!r}") from None
        readings[current] = reading
    missing = [f"{current:g} nA" for current in currents if current not in readings]
    if missing:
        raise runner.SimulationError(f"{source}: no conversion at {', '.join(missing)}")
    return readings


def print_reading(name, reading):
    print(f"code_{name} = {reading.code}")
    print(f"ideal_{name} = {reading.ideal:.3f}")
    print(f"error_{name}_lsb = {abs(reading.error):.3f}")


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

    # The row's point runs beside the trim point's low end, which the first
    # run of the corner converts and the others wait for.
    with ThreadPoolExecutor(max_workers=1) as pool:
        own = pool.submit(runner.convert_all, check_jobs(folder, CURRENTS, result.word, vdd, temp))

        # Low end at the trim point, once a corner
        low_key = f"{key}_low_end"
        text, taken_here = runner.shared(
            folder.parent / SHARED, low_key,
            lambda: format_checks(LOW_END, runner.convert_all(
                check_jobs(folder, LOW_END, result.word, TRIM_VDD, TRIM_TEMP, "_trim_point"))))
        checked = own.result()
    if not taken_here:
        print(f"trim point: conversions of {folder.parent / SHARED / low_key}.txt, taken by another run of the corner")
    at_trim_point = parse_checks(text, f"{SHARED}/{low_key}.txt", LOW_END)
    low_end = []
    for current in LOW_END:
        reading = at_trim_point[current]
        print_reading(f"{figure_name(current)}_trim_point", reading)
        low_end.append(abs(reading.error))

    # Code error at the row's point
    for current, check in zip(CURRENTS, checked):
        reading = check.readings[0]
        print_reading(figure_name(current), reading)
        if current in LOW_END:
            low_end.append(abs(reading.error))
    print(f"error_low_end_lsb = {max(low_end):.3f}")


if __name__ == "__main__":
    runner.bench_main(body)
