# ============================================================================
# function.py
# Whole-circuit conversion at 128 nA, mid trim word
# ============================================================================
# Also prints the currents that the sinks drew, both pin levels, the cell
# delay of the first and last loop, and the count offset b from the
# continuous count at FIRE, at 16 nA and the words 0, 27 and 63. The offset
# runs take a 0.5 ns maximum step, because with the 2 ns step of the other
# runs the FIRE edge moved by up to 2 ns with the ring's phase at FIRE, which
# is 0.1 LSB of b at fast.

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from nbm import runner

PIN_LOW      = 0.30                # V, the pins' level range
PIN_HEADROOM = 0.35                # V below VDD
OFFSET_IX    = 16e-9
OFFSET_WORDS = (0, 27, 63)
OFFSET_STEP  = 0.5e-9              # s, maximum step of the offset runs


def body():
    folder, vdd, temp = runner.bench_point()

    # Main conversion and the offset runs, at once
    jobs = [(runner.Conversion(128e-9, runner.MID_WORD, vdd, temp, timing=True), folder / "function", "function")]
    for word in OFFSET_WORDS:
        name = f"offset_w{word}"
        jobs.append((runner.Conversion(OFFSET_IX, word, vdd, temp, timing=True, max_step=OFFSET_STEP),
                     folder / name, name))
    result, *offsets = runner.convert_all(jobs)

    # Main conversion
    reading, timing = result.readings[0], result.timing
    print(f"ramp_start_function = {int(result.ramp_start)}")
    print(f"code_128 = {reading.code}")
    print(f"ideal_128 = {reading.ideal:.3f}")
    print(f"t_conv_us = {reading.t_conv_us:.4f}")
    print(f"ix_na = {reading.ix * 1e9:.3f}")
    print(f"iref_na = {reading.iref * 1e9:.3f}")
    print(f"v_ix_pin = {reading.v_ix:.4f}")
    print(f"v_iref_pin = {reading.v_iref:.4f}")
    margin = min(min(v - PIN_LOW, vdd - PIN_HEADROOM - v) for v in (reading.v_ix, reading.v_iref))
    print(f"pin_margin_mv = {margin * 1e3:.1f}")
    print(f"first_loop_ns = {timing.first_loop_ns:.4f}")
    print(f"last_loop_ns = {timing.last_loop_ns:.4f}")
    print(f"loop_change_pct = {timing.loop_change_pct:.4f}")
    print(f"count_at_fire = {timing.count:.4f}")

    # Offset at 16 nA
    for word, result in zip(OFFSET_WORDS, offsets):
        name = f"offset_w{word}"
        timing = result.timing
        print(f"ramp_start_{name} = {int(result.ramp_start)}")
        print(f"tn0_ns_w{word} = {timing.latency_ns:.4f}")
        print(f"first_cell_lsb_w{word} = {timing.first_cell:.4f}")
        print(f"release_offset_lsb_w{word} = {timing.offset:.4f}")
        print(f"release_offset_lsb = {timing.offset:.4f}")


runner.bench_main(body)
