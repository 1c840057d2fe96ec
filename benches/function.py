# ============================================================================
# function.py
# Whole-circuit conversion at 128 nA, mid trim word
# ============================================================================
# Also prints the conversion time and the launch-to-capture offset of the
# count that the neuron's delayed release sets.

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from nbm import runner


def body():
    folder, vdd, temp = runner.bench_point()
    conversion = runner.Conversion(128e-9, runner.MID_WORD, vdd, temp, release_offset=True)
    figures = runner.run_conversion(conversion, folder / "function", "function")
    print(f"code_128 = {int(round(figures['code1']))}")
    print(f"t_conv_us = {figures['t_conv1_us']:.4f}")
    print(f"release_offset_lsb = {figures['release_offset_lsb']:.4f}")


runner.bench_main(body)
