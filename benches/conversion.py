# ============================================================================
# conversion.py
# Conversion time at full scale and above it
# ============================================================================
# 255 nA at word 0, whose code stays below 255 at every corner, runs the
# path from FIRE to READY of a trimmed part. 300 nA at the mid word runs
# the saturating path, which ends at the 256th cell delay. The later READY
# is the figure.

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from nbm import runner

POINTS = ((255e-9, 0), (300e-9, runner.MID_WORD))


def body():
    folder, vdd, temp = runner.bench_point()
    names = [f"ix{ix * 1e9:.0f}_w{word}" for ix, word in POINTS]
    jobs = [(runner.Conversion(ix, word, vdd, temp), folder / name, name)
            for (ix, word), name in zip(POINTS, names)]
    times = []
    for name, result in zip(names, runner.convert_all(jobs)):
        reading = result.readings[0]
        print(f"code_{name} = {reading.code}")
        print(f"ideal_{name} = {reading.ideal:.3f}")
        print(f"t_conv_{name}_us = {reading.t_conv_us:.4f}")
        print(f"cpu_{name}_s = {result.cpu_s:.1f}")
        print(f"ramp_start_{name} = {int(result.ramp_start)}")
        times.append(reading.t_conv_us)
    print(f"t_conv_us = {max(times):.4f}")


runner.bench_main(body)
