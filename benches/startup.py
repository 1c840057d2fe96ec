# ============================================================================
# startup.py
# First conversion after supply ramp and enable
# ============================================================================
# The supply ramps in 5 us, EN rises at 6 us and START falls 20 us later.
# The first code is compared with the second. The mid trim word saturates at
# 255 nA, so word 0 runs as well and the larger difference is the figure.

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from nbm import runner

WORDS = (31, 0)


def body():
    folder, vdd, temp = runner.bench_point()
    ix = runner.spice_number(os.environ["SIGNOFF_IX"])
    deltas = []
    jobs = [(runner.Conversion(ix, word, vdd, temp, conversions=2, startup=True), folder / f"word{word}",
             f"word{word}") for word in WORDS]
    for word, result in zip(WORDS, runner.convert_all(jobs)):
        codes = [reading.code for reading in result.readings]
        print(f"first_code_w{word} = {codes[0]}")
        print(f"second_code_w{word} = {codes[1]}")
        deltas.append(abs(codes[0] - codes[1]))
    print(f"first_code_delta_lsb = {max(deltas)}")


runner.bench_main(body)
