# ============================================================================
# mismatch.py
# Untrimmed gain error of one mismatch sample
# ============================================================================
# The loop, the neuron and one cell of the extracted ring with its bias path
# are simulated apart, each with the sample's mismatch, and combined through
# the gain equation at 128 nA and the nominal word:
#   code = TN / tD,  TN = tn(78.125 nA) / loop_ratio
# where loop_ratio = IX IY / IREF^2 scales the neuron's current.

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from nbm import runner

IDEAL = 128.0
PARTS = {
    "loop":   ("benches/parts/tl_gain.sp",   "tl_ratio"),
    "neuron": ("benches/parts/neuron_tn.sp", "tn_us"),
    "cell":   ("benches/parts/cell_td.sp",   "td_ns"),
}


def body():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = os.environ["SIGNOFF_NETLIST"]
    values = {}
    for name, (path, figure) in PARTS.items():
        figures = runner.run_deck(runner.block_deck(path, header, netlist), folder / name, name, [figure])
        values[name] = figures[figure]
        print(f"{figure} = {values[name]:.6g}")
    code = values["neuron"] * 1e3 / values["loop"] / values["cell"]
    print(f"code_128 = {code:.4f}")
    print(f"gain_error_pct = {(code / IDEAL - 1) * 100:.4f}")


runner.bench_main(body)
