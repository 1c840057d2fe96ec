# ============================================================================
# supply.py
# Code shift from supply ripple and from the supply range
# ============================================================================
# At 128 nA and the mid trim word. A 20 mV peak-to-peak 10 MHz square ripple
# with 1 ns edges is applied at eight phases of its period, from an operating
# point at the mean supply and 1.5 us before START, and the supply is set to
# both ends of its range at the corner's process and temperature.

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from nbm import runner

IX       = 128e-9
RIPPLE   = 0.020
PHASES   = 8
ENDS     = (1.08, 1.32)


def body():
    folder, vdd, temp = runner.bench_point()

    # Every conversion at once, in the order clean, phases, supply ends
    points = [("clean", {})]
    points += [(f"phase{k}", {"ripple": RIPPLE, "ripple_phase": k / PHASES}) for k in range(PHASES)]
    points += [(f"vdd{end * 100:.0f}", {"vdd": end}) for end in ENDS]
    jobs = []
    for name, settings in points:
        settings = dict(settings)
        conversion = runner.Conversion(IX, runner.MID_WORD, settings.pop("vdd", vdd), temp, **settings)
        jobs.append((conversion, folder / name, name))
    codes = {}
    for (name, _), result in zip(points, runner.convert_all(jobs)):
        reading = result.readings[0]
        codes[name] = reading.code
        print(f"code_{name} = {reading.code}")
        print(f"ideal_{name} = {reading.ideal:.3f}")

    shifts = [abs(codes[f"phase{k}"] - codes["clean"]) for k in range(PHASES)]
    low, high = (codes[f"vdd{end * 100:.0f}"] for end in ENDS)
    print(f"ripple_shift_lsb = {max(shifts)}")
    print(f"vdd_shift_lsb = {abs(high - low)}")


runner.bench_main(body)
