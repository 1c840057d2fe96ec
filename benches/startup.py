# ============================================================================
# startup.py
# First conversion after supply ramp and enable
# ============================================================================
# The supply ramps in 5 us, EN rises at 6 us and START falls 20 us later.
# The first code is compared with the second, at word 0 and the mid trim
# word, and the larger difference is the figure. At 255 nA the mid word reads
# about 1.44 times word 0's code of about 185, so both its codes are 255
# whatever the start-up did, and word 0 runs alone.

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from nbm import runner

WORDS      = (runner.MID_WORD, 0)
SATURATING = 200e-9     # A, from here the mid word reads 255


def body():
    folder, vdd, temp = runner.bench_point()
    ix = runner.spice_number(os.environ["SIGNOFF_IX"])
    words = WORDS if ix < SATURATING else (0,)
    deltas = []
    jobs = [(runner.Conversion(ix, word, vdd, temp, conversions=2, startup=True), folder / f"word{word}",
             f"word{word}") for word in words]
    for word, result in zip(words, runner.convert_all(jobs)):
        codes = [reading.code for reading in result.readings]
        print(f"first_code_w{word} = {codes[0]}")
        print(f"second_code_w{word} = {codes[1]}")
        deltas.append(abs(codes[0] - codes[1]))
    print(f"first_code_delta_lsb = {max(deltas)}")


runner.bench_main(body)
