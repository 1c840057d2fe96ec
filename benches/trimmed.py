# ============================================================================
# trimmed.py
# Code error after the production trim
# ============================================================================
# The product trim procedure runs on simulated conversions at 27 C and 1.2 V
# on the corner's process. The trimmed word is then converted at 16, 64 and
# 255 nA at the row's supply and temperature. Each error is scored against
# 100 IX/IREF of the currents that the fixture delivered in the same run.

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from nbm import runner, trim

TRIM_VDD  = 1.2
TRIM_TEMP = 27
CURRENTS  = (16, 64, 255)      # nA


def body():
    folder, vdd, temp = runner.bench_point()

    # Trim
    def measure(current, word):
        name = f"trim_{current:g}nA_w{word}"
        reading = runner.convert(runner.Conversion(current * 1e-9, word, TRIM_VDD, TRIM_TEMP),
                                 folder / name, name).readings[0]
        print(f"reading = {word} {current:g} {reading.code}")
        return reading.code

    result, _ = trim.trim(measure)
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


runner.bench_main(body)
