# Trip stage: latency of the 98 nA stage on the fast cell ramp

The trip stage (an NMOS Mtrip against one 98 nA bias unit) trips at 0.21 V on the slow neuron ramp (neuron bench, typical, IY = 78.125 nA) but at 0.34 V on the cell ramp of about 19 mV/ns (cell_delay, typical), both measured where the trip node crosses half the supply. Above the static trip point the current of Mtrip grows by e only every n·UT divided by the ramp slope, about 1.9 ns, and the 98 nA load must first discharge the trip node's few femtofarads, so the cell ramp overshoots by about 0.13 V.

The effective trip voltage of the cells is therefore about 60% higher than the neuron's, and the overshoot scales with n·UT, so it moves with temperature. The neuron shows the same effect on a smaller scale, from 0.209 V at 39 nA to 0.233 V at 625 nA. Neither is fixed in this cut. A faster comparator for the cells (a preamplifier or a larger trip current) or a trip point set well above the overshoot is needed before the VTR terms cancel as the gain equation assumes.
