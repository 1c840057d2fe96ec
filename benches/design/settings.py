# ============================================================================
# settings.py
# Conversion deck settings against the reference settings
# ============================================================================
# The whole-circuit decks integrate with trap, a truncation factor of 10 and
# a charge tolerance of 1 fC. The reference is gear with the default factor
# of 7 and 0.1 fC, which takes about three times the CPU time. A setting is
# kept only while it gives the reference's code at 16, 64 and 255 nA, at
# word 0, whose full-scale code does not saturate.

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from nbm import runner

CURRENTS  = (16, 64, 255)       # nA
REFERENCE = {"method": "gear", "trtol": 7, "chgtol": 1e-16}
SETTINGS  = (("reference", REFERENCE), ("deck", {}))


def body():
    folder, vdd, temp = runner.bench_point()
    # Longest first
    points = [(current, label, settings) for current in reversed(CURRENTS) for label, settings in SETTINGS]
    jobs = [(runner.Conversion(current * 1e-9, 0, vdd, temp, **settings), folder / f"{label}_{current}nA",
             f"{label}_{current}nA") for current, label, settings in points]
    codes = {}
    for (current, label, _), result in zip(points, runner.convert_all(jobs)):
        codes[label, current] = result.readings[0].code
        print(f"code_{label}_{current} = {codes[label, current]}")
        print(f"cpu_{label}_{current}_s = {result.cpu_s:.1f}")
    changed = sum(codes["reference", current] != codes["deck", current] for current in CURRENTS)
    print(f"changed_codes = {changed}")


runner.bench_main(body)
