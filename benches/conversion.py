# ============================================================================
# conversion.py
# Conversion time at full scale and above it
# ============================================================================
# Runs 255 nA and 300 nA at the mid trim word. Both end at the 256th cell
# delay or earlier, and the later READY is the figure.

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from nbm import runner



def body():
    folder, vdd, temp = runner.bench_point()
    times = []
    for ix in (255e-9, 300e-9):
        name = f"ix{ix * 1e9:.0f}"
        codes, conv_times, _ = runner.convert(runner.Conversion(ix, runner.MID_WORD, vdd, temp),
                                              folder / name, name)
        print(f"code_{name} = {codes[0]}")
        print(f"t_conv_{name}_us = {conv_times[0]:.4f}")
        times.append(conv_times[0])
    print(f"t_conv_us = {max(times):.4f}")


runner.bench_main(body)
