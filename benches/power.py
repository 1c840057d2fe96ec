# ============================================================================
# power.py
# Average power over back-to-back full-scale conversions
# ============================================================================
# Three conversions at 255 nA and the mid trim word. The supply current is
# averaged over the conversions themselves, so idle time between them does
# not dilute the figure.

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from nbm import runner



def body():
    folder, vdd, temp = runner.bench_point()
    conversion = runner.Conversion(255e-9, runner.MID_WORD, vdd, temp, conversions=3)
    result = runner.convert(conversion, folder / "power", "power")
    current = result.supply_current
    print("codes = " + " ".join(str(reading.code) for reading in result.readings))
    print(f"iref_na = {result.readings[0].iref * 1e9:.3f}")
    print(f"i_avg_ua = {current * 1e6:.4f}")
    print(f"avg_uw = {current * vdd * 1e6:.4f}")


runner.bench_main(body)
