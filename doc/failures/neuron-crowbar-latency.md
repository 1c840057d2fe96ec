# Neuron: crowbar and firing latency off the nominal point

## 1 Case

The neuron design bench (schematic, typical, VBT from nbm_bias) meets its limits at 1.2 V, 27 C and IY = 78.125 nA but not at every supply, temperature and input. The limits are 5 uA of crowbar while the slow ramp crosses and a firing latency tN0 under a quarter of a cell delay, about 4.6 ns. The table below gives the figures of the final neuron.

| Point | VTR (V) | tN0 (ns) | Crowbar (uA) |
|---|---|---|---|
| 1.2 V, 27 C, 78.125 nA | 0.4218 | 4.15 | 4.72 |
| 1.08 V, 0 C, 78.125 nA | 0.4279 | 2.49 | 3.55 |
| 1.32 V, 0 C, 78.125 nA | 0.4262 | 4.87 | 5.23 |
| 1.32 V, 27 C, 78.125 nA | 0.4208 | 9.17 | 6.23 |
| 1.2 V, 70 C, 78.125 nA | 0.4123 | 7.79 | 5.64 |
| 1.32 V, 70 C, 78.125 nA | 0.4111 | 11.86 | 6.87 |
| 1.2 V, 27 C, 39 nA | 0.4216 | 11.13 | 5.01 |
| 1.2 V, 27 C, 625 nA | 0.4238 | 0.27 | 3.76 |

## 2 Cause

The trip stage has a gain of only about 20 to 30, set by the output conductance of Mtrip at L 0.3 um and of the load at L 0.5 um. On the neuron's ramp of 0.18 mV/ns the trip node therefore falls slowly from half the supply, where the trip point is read, to where Mfired and Mcut regenerate, and that time grows as IY falls and as Mfired's threshold moves away from half the supply with the supply and temperature. The crowbar is mostly the load current itself, about 3.3 uA at 27 C, which the trip-load bias raises by about a quarter at 70 C, and Mfired conducts while the trip node crosses.

## 3 Tried

Five neurons were run. An inverter of L 1 to 2 um without feedback gave tN0 of 15 ns and 8.0 uA at the nominal point. A skewed inverter with a latch branch and a trip device of one finger gave 1.6 ns and 4.9 uA there and 5.6 uA at 1.32 V, but its trip point sat 1.6% above the cell's. The cell's own stage, with Mcut opened by the neuron's inverter, reads the cell's trip point within 0.5 mV; with the cell's Mtap sizes it gave 0.25 ns and 5.9 uA, and with Mfired_p of 0.15/0.3 um the figures above. A PMOS current limit on Mfired, in two sizes, held the crowbar to 2.0 to 3.9 uA over supply and temperature but raised tN0 to 3.4 to 38 ns.

## 4 Open

The neuron with Mfired_p of 0.15/0.3 um is kept, because its trip point is the cell's. A trip stage of higher gain, for example with a cascode on Mtrip, would shorten the slow approach and narrow the crossing. It was not tried on the neuron. tN0 enters the release offset and moves with IY, which the function bench's offset at 16 nA reads.

The trip device is the cell's, two fingers of 0.25/0.3 um, 0.15 um² in all. At the kit's lv NMOS mismatch of 3.9 mV·um its threshold spread is about 10 mV, 2.4% of VTR, against the 3% at 3 sigma that the architecture's gain budget gives the neuron's trip point and CN together. The mismatch bench was not run on it.
