# ============================================================================
# settings.py
# Conversion deck settings against the reference settings
# ============================================================================
# The whole-circuit decks integrate with trap and a truncation factor of 10,
# which takes about half the CPU time of gear with the default factor of 7.
# A setting is kept only while it gives the reference's code at 16, 64 and
# 255 nA, at word 0, whose full-scale code does not saturate.

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from nbm import runner

CURRENTS  = (16, 64, 255)       # nA
REFERENCE = {"method": "gear", "trtol": 7}


def body():
    folder, vdd, temp = runner.bench_point()
    changed = 0
    for current in CURRENTS:
        results = {}
        for label, settings in (("reference", REFERENCE), ("deck", {})):
            name = f"{label}_{current}nA"
            conversion = runner.Conversion(current * 1e-9, 0, vdd, temp, **settings)
            results[label] = runner.convert(conversion, folder / name, name)
            print(f"code_{label}_{current} = {results[label].readings[0].code}")
            print(f"cpu_{label}_{current}_s = {results[label].cpu_s:.1f}")
        changed += results["reference"].readings[0].code != results["deck"].readings[0].code
    print(f"changed_codes = {changed}")


runner.bench_main(body)
