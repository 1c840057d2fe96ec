# ============================================================================
# cell_ratio.py
# Change of the cell's VTR/VOPEN over supply and temperature
# ============================================================================
# The neuron fires at the static trip point VTR and a cell takes the charge
# CD VOPEN = IC tD in one delay, so the gain carries VTR/VOPEN. The one-cell
# bench runs at the row's point, at both supply ends at the row's
# temperature, and at 27 C and 1.2 V, where the trim is set, all on the
# corner's process.
#
# The rows read VOPEN as IC tD over the cell's fixed CD, so the ratio's
# change is that of VTR/(IC tD), which the deck prints as vtr_per_pc. The
# ramp at the tap's half rise is printed beside it but is not scored,
# because the ramp goes on charging after that edge by an amount that moves
# with the process, the supply and the temperature.
#
# The six runs of one corner ask for 24 decks, of which five to seven are
# distinct, so each distinct deck runs once and the other runs read its
# figures.

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from nbm import runner

DECK       = "benches/design/cell_delay.sp"
FIGURE     = "vtr_per_pc"
TRIM_POINT = (1.2, 27)
ENDS       = (1.08, 1.32)
NEEDED     = (FIGURE, "vtr", "vopen", "ramp_peak", "ic_ua", "td_ns")
SHARED     = "shared_cell"     # beside the runs of the bench


def body():
    folder, vdd, temp = runner.bench_point()
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = os.environ["SIGNOFF_NETLIST"]

    def simulate(name, point_vdd, point_temp):
        text = "\n".join(runner.header_lines(header, point_vdd, point_temp))
        figures = runner.run_deck(runner.block_deck(DECK, text, netlist), folder / name, name, NEEDED)
        lines = [f"# taken in {folder / name}"] + [f"{key} = {figures[key]!r}" for key in NEEDED]
        return "\n".join(lines) + "\n"

    def ratio(point_vdd, point_temp):
        name = f"cell_{point_vdd:g}V_{point_temp:g}C"
        key = runner.point_key(point_vdd, point_temp)
        text, taken_here = runner.shared(folder.parent / SHARED, key,
                                         lambda: simulate(name, point_vdd, point_temp))
        if not taken_here:
            print(f"{name}: figures of {folder.parent / SHARED / key}.txt, taken by another run")
        figures = runner.parse_figures(text)
        missing = [figure for figure in NEEDED if figure not in figures]
        if missing:
            raise runner.SimulationError(f"{SHARED}/{key}.txt: no figure {', '.join(missing)}")
        print(f"vtr_{name} = {figures['vtr']:.5f}")
        print(f"charge_fc_{name} = {figures['ic_ua'] * figures['td_ns']:.4f}")
        print(f"vtap_{name} = {figures['vopen']:.5f}")
        print(f"ramp_peak_{name} = {figures['ramp_peak']:.5f}")
        return figures[FIGURE]

    reference = ratio(*TRIM_POINT)
    point = ratio(vdd, temp)
    low, high = (ratio(end, temp) for end in ENDS)
    print(f"ratio_change_pct = {(point / reference - 1) * 100:.4f}")
    print(f"ratio_supply_pct = {abs(high - low) / reference * 100:.4f}")


runner.bench_main(body)
