# nbm_tl: IY sagged while the neuron ramped

## 1 Case

The specification allows a code error of 4% of reading plus 1 LSB after one trim, 1.64 LSB at 16 nA and 1.65 LSB at 16.25 nA. The trimmed bench scores every error against 100·IX/IREF of the currents that the fixture's sinks draw, measured by a 0 V source between each pin capacitor and its sink, and converts 16.25 nA beside 16 nA at 27 C and 1.2 V and at the four points of 0 and 70 C with 1.08 and 1.32 V. Its first run on the circuit of commit 66a2e73 (`signoff sim signoff/nunbiasmeter.toml trimmed --corner typical`, schematic with the ring extracted) set word 31 and read the codes below.

| Point | 16 nA | 16.25 nA |
|---|---|---|
| 27 C, 1.2 V | 18, error 1.987 LSB | 18, error 1.737 LSB |
| 0 C, 1.08 V | 18, error 1.982 LSB | 18, error 1.732 LSB |
| 0 C, 1.32 V | 18, error 1.988 LSB | 18, error 1.738 LSB |
| 70 C, 1.08 V | 17, error 0.987 LSB | 18, error 1.737 LSB |
| 70 C, 1.32 V | 17, error 0.993 LSB | 18, error 1.743 LSB |

The errors at 64 and 255 nA stayed within 1.002 LSB. The former fixture measured the current at the pin, on the macro's side of the 1 pF pin capacitor, so the charge that the macro drew from that capacitor during a conversion counted as input current. At 16 nA the pin delivered 16.65 nA while the sink drew 16.01 nA, which hid about 0.6 LSB of the error.

## 2 Cause

Hand-run copies of the conversion deck at typical, 27 C, 1.2 V, 16 nA and word 31, run outside the sign-off tool with a 0 V source in the IY output and the loop's nodes saved, showed the sequence below.

| Figure | Before START | Shortly before FIRE |
|---|---|---|
| IY out of the loop | 610.6 nA | 551.7 nA |
| cascode_bias | 0.5143 V | 0.5360 V |
| y_drain | 0.8253 V | 0.8451 V |
| VSD of MY | 122.5 mV | 104.4 mV |
| loop_top | 0.9478 V | 0.9495 V |
| IX pin | 0.61883 V | 0.61903 V |

cascode_bias, the gate of the cascodes MYC, MYDC and MACC, is the diode MPB at IREF/4, about 1.3 MΩ. The neuron ramps CN from ground to its trip level at up to 1.3 V/us at 16 nA, and the gate-drain capacitance of MYC couples that ramp into cascode_bias, which rose 22 mV during the ramp. y_drain followed it and took MY's drain-source voltage from 122 to 104 mV, which cut IY. As the loop's current fell, the follower MT let loop_top rise 1.7 mV, pin_level and the IX servo lifted the IX pin 0.2 mV, and the charge of the 1 pF pin capacitor passed through MX. From START to READY MX carried 16.65 nA while the sink drew 16.01 nA, and the loop divided IREF² by that larger current as well. IY averaged 569 nA over the ramp against 611 nA before START, so the ramp lasted 7% longer than the current before START gives. At 64 nA the ramp is four times slower and IY fell only from 156.9 to 153.2 nA. The trim at 32 and 192 nA corrects a slope and cannot take out what is left at 16 nA, so the count at FIRE was 18.04 for 16.0 nA, 1.5 LSB above the 16.5 of a centred converter.

The loop's design bench holds IY at a fixed voltage, so the sag never appeared there.

## 3 Attempts

Each attempt was a hand-run copy of the same deck, outside the sign-off tool, on a copy of the netlist. The count at FIRE is the continuous count for 16.0 nA at typical, 27 C, 1.2 V and word 31, where a centred converter gives 16.5.

| Change | IY over the ramp | Count at FIRE |
|---|---|---|
| none | 569.4 nA | 18.04 |
| 0.5 pF MIM from cascode_bias to loop_top | 593.9 nA | 17.29 |
| 1 pF MIM from cascode_bias to loop_top | 597.1 nA | 17.22 |
| 2 pF MIM from cascode_bias to loop_top | 598.9 nA | 17.19 |
| MPB and MNB four times wider, four times the bias current | 596.0 nA | 17.29 |

With 1 pF cascode_bias rose 3.1 mV over the ramp against 21.7 mV, and the pin delivered 16.09 nA while the sink drew 16.00 nA. IY still falls about 2% at the release, the same share at 16 and at 64 nA, as the charge of the IY node's own capacitance inside the loop would. It acts as a gain, which the trim takes out. At 64 nA IY fell from 156.9 to 153.8 nA.

The 1 pF to loop_top went into commit d581e5b. The trimmed bench passed with it, 0.997 LSB at worst over the three corners in the CI run of that commit, but the function bench's 128 nA run at slow, which had no operating point and started from the supply ramp, read a last loop 2.29% longer than the first, against ±1%. At EN the capacitor carried cascode_bias up with loop_top to about 0.69 V, and MNB then pulled it down to 0.29 V with IREF/4 alone, which took about 20 us at slow, 0 C. A hand-run copy at slow, 0 C, 1.08 V, 16 nA and word 28 read a count of 17.79 with START 20 us after EN and 17.34 after 80 us.

## 4 Fix

CCB, a 1 pF cap_cmim from cascode_bias to VSS, holds the cascode gates while the ramp couples in. It is at 0 V with EN low, as MPV holds cascode_bias, so MPB charges it from below at EN, where its current is many times IREF/4. It adds 671 um² and no current. The same hand-run copy at slow then read 17.38 after 20 us and 17.34 after 80 us. In the hand-run decks the count at FIRE for 16.0 nA fell from 18.04 to 17.22 at typical (capacitor to loop_top), from 18.045 to 17.14 at fast, 0 C, 1.08 V and word 35 (capacitor to loop_top), and read 17.27 at slow, 27 C, 1.2 V and word 28 (capacitor to loop_top). With the capacitor to VSS the law error at DC is unchanged, 20 us after EN it is within 0.05% of its former value at 16 nA (tl_dc design bench, doc/records/tl_dc.txt), and the IX servo's phase margin moved by −0.4 to +1.0 degrees at the crossings (doc/records/crossings_tl_loop.txt).

With CCB to VSS, the trimmed bench of the run of .ci/run on a fresh clone of commit 4a86dc2 (schematic with the ring extracted) read the figures below at the trim point and the four points.

| Corner, word | Worst of 16 and 16.25 nA | Where | Codes for 16.0 and 16.25 nA |
|---|---|---|---|
| typical, 31 | 0.997 LSB | 70 C, 1.32 V | 17 and 17 at all five points |
| slow, 28 | 0.994 LSB | 70 C, 1.32 V | 17 and 17 at all five points |
| fast, 35 | 0.996 LSB | 0 C, 1.32 V | 17 and 17, except 16 for 16.0 nA at 70 C |

The same run read 1.010 LSB at worst at 64 nA and 0.823 LSB at 255 nA, and loop_delay_change within ±1% at every corner.

The count at 16 nA still sits about 0.7 LSB above the centre. About 0.3 LSB of that is the bend of the loop's DC law error between 16 and 32 nA, −2.3% and −0.3% at typical, which a trim at 32 and 192 nA cannot follow. It comes from MY's drain-source voltage of about 0.12 V at 625 nA, the loop's own law that the pending row tl_law_drift covers. The rest was not traced.
