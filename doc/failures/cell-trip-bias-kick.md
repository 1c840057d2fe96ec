# Cell: the load cut kicks VBT

## 1 Case

With VBT taken straight from nbm_bias and nothing on it, the static trip point that the cell_delay design bench prints was not monotonic in the supply: 0.4232, 0.4252 and 0.4241 V at 1.08, 1.2 and 1.32 V (typical, 27 C, schematic). In a hand-run copy of that deck with the slow cell's nodes saved, its trip node stopped falling at a ramp of 0.414 V and rose again by 37 mV over 6 ns while the ring of four switched.

## 2 Cause

Each cell's Mcut opens its load when the cell fires and closes it at the re-arm, so load_middle swings by about 0.3 V under the load's gate every cell delay. VBT is the diode of a 100 nA branch with about 70 fF of gates on it, so each swing moves it by millivolts and the load current of every other cell with it.

## 3 Fix

VBT carries a 0.5 pF cap_cmim to VDD in spice/nbm_ring.spice, like VBP and VBPC, and the cell, neuron and ring design benches carry the same capacitor on their bias lines. The bench then gives 0.4227, 0.4216 and 0.4205 V over the same supplies. The drawn ring carries a VBT trunk along both rows with the same capacitor at its right end, as section 4 of "Drawn delay ring nbm_ring" describes.
