# ============================================================================
# cell_ratio.py
# Change of the cell's VTR/VOPEN over supply and temperature
# ============================================================================
# The neuron fires at the static trip point VTR and the cell stops its charge
# at VOPEN, so the gain carries VTR/VOPEN. The one-cell bench runs at the
# row's point, at both supply ends at the row's temperature, and at 27 C and
# 1.2 V, where the trim is set, all on the corner's process.

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from nbm import runner

DECK       = "benches/design/cell_delay.sp"
FIGURE     = "vtr_over_vopen"
TRIM_POINT = (1.2, 27)
ENDS       = (1.08, 1.32)


def body():
    folder, vdd, temp = runner.bench_point()
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = os.environ["SIGNOFF_NETLIST"]

    def ratio(point_vdd, point_temp):
        name = f"cell_{point_vdd:g}V_{point_temp:g}C"
        text = "\n".join(runner.header_lines(header, point_vdd, point_temp))
        figures = runner.run_deck(runner.block_deck(DECK, text, netlist), folder / name, name,
                                  [FIGURE, "vtr", "vopen"])
        print(f"vtr_{name} = {figures['vtr']:.5f}")
        print(f"vopen_{name} = {figures['vopen']:.5f}")
        return figures[FIGURE]

    reference = ratio(*TRIM_POINT)
    point = ratio(vdd, temp)
    low, high = (ratio(end, temp) for end in ENDS)
    print(f"ratio_change_pct = {(point / reference - 1) * 100:.4f}")
    print(f"ratio_supply_pct = {abs(high - low) / reference * 100:.4f}")


runner.bench_main(body)
