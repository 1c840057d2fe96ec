# Release delay: offset of the count is −0.1 LSB, not +0.5

## 1 Case

The neuron is released through nbm_delay, a replica cell with half of CD, so that the count is centred by +0.5 LSB. The function bench at typical (schematic) measures the offset as 1 + (t_neuron − t_first)/tD, where t_neuron is the neuron's release, t_first the first rise of tap 1 and tD the delay from tap 1 to tap 2, and prints release_offset_lsb = −0.10 against 0.35 to 0.65.

## 2 Cause

The ring's first cell after the release must also charge the shared source line SRC from ground, which the source's dump holds at VSS during reset, so it takes about two cell delays (25.5 ns against 12.7 ns in the ring bench). The release replica has its own source and a shorter line, so it does not lose the same time, and the neuron starts about one cell delay too early.

## 3 Fix

Not fixed yet. The row release_offset stands in signoff/pending with this figure. Holding SRC during reset at the level it has during a handoff, instead of at ground, would make the first cell as long as the others and let the half-size replica give +0.5 LSB.

## 4 Measured at FIRE

The offset is now read at FIRE from the continuous count, the elapsed tap edges plus the fraction of a cell delay at FIRE, so the neuron's firing latency tN0 is included. SRC is held at its handoff level in reset, the release replica's source is held on its diode once the replica has decided, and the replica capacitor was sized for b near 0.5 (two attempts, a half-size replica and then a 2.7 um square one). The function bench (16 nA, schematic) then printed b of 0.396, 0.539 and 0.619 at the words 0, 27 and 63 at typical, within 0.35 to 0.65, but 0.226, 0.499 and 0.690 at fast. The spread over the words comes from the first cell, whose delay in cell delays falls from 1.11 at word 0 to 0.91 at word 63 at fast while tN0 stays between 1.6 and 2.6 ns, so no single replica size centres all three words. The row stays in signoff/pending. The first cell must track the later ones over the trim range before the replica can centre b at every corner.

## 5 Drawn ring

On the extracted ring the CI run of commit 4bcf49f printed b of 0.261, 0.585 and 0.418 at typical, 0.178, −0.121 and 0.357 at slow and 0.119, 0.447 and 0.532 at fast. The scatter over the words came mostly from the reading. The count and the ramp were scaled by the last cell delay before FIRE, and the cell delays in these runs differ by up to 5% from one another, so the choice of that one cell moved b by up to 0.3 LSB at a ramp of 13 to 24 cell delays. The same waveforms scaled by the mean delay of the elapsed cells after the first gave b of 0.14 to 0.45, low at every corner.

The reading now scales by that mean delay (nbm/waveform.py, with a test of a ring whose cells alternate ±5%). The third attempt then sized the replica capacitor on hand-run copies of the function bench's 16 nA decks with the extracted ring, at 1.8, 3.5, 3.6, 3.75 and 3.85 um against 2.7 um. A larger replica releases the neuron later and raises b by about 0.04 LSB for each um² of the capacitor. At 3.75 um the function bench (`signoff sim signoff/nunbiasmeter.toml function` at each corner) printed b from 0.379 (fast, word 0) to 0.615 (fast, word 63). After Mswitch_trip was widened to 0.45 um in the cell and in the replica, for the supply shift that the failure note "Whole circuit: the drawn ring's code moved 3 LSB over the supply at slow" describes, the same bench printed the figures below, all inside 0.35 to 0.65.

| Corner  | b at word 0 | b at word 27 | b at word 63 | tN0, ns   |
|---------|-------------|--------------|--------------|-----------|
| typical | 0.484       | 0.537        | 0.578        | 1.19–1.30 |
| slow    | 0.477       | 0.501        | 0.499        | 0.73–1.23 |
| fast    | 0.404       | 0.515        | 0.557        | 1.55–2.88 |

The least margin is 0.054 LSB, at fast and word 0, where the first cell still runs 1.37 cell delays against 1.17 at word 63. A first cell that tracks the later ones over the trim range would widen it.

## 6 Resolution of the offset runs

The offset runs took the runner's maximum step of 2 ns, and at that step the FIRE edge landed up to 2 ns off, by an amount that followed the ring's phase at FIRE. Hand-run copies of the 16 nA deck at fast and word 0, outside the sign-off tool, gave b from 0.315 to 0.427 as IX was stepped from 16.0 to 16.7 nA at the 2 ns step, and from 0.410 to 0.422 at a 0.5 ns or a 0.2 ns step, which agreed within 0.001. The offset runs now take a 0.5 ns maximum step, at about 10% more CPU time. The function bench (`signoff sim signoff/nunbiasmeter.toml function --corner typical,slow,fast`, schematic with the ring extracted, the loop with CCB) then printed the figures below.

| Corner  | b at word 0 | b at word 27 | b at word 63 | tN0, ns   |
|---------|-------------|--------------|--------------|-----------|
| typical | 0.495       | 0.547        | 0.582        | 1.23–1.41 |
| slow    | 0.490       | 0.502        | 0.496        | 1.17–1.22 |
| fast    | 0.410       | 0.549        | 0.715        | 2.87–3.27 |

Word 63 at fast misses 0.65. It missed before the loop changed too: a hand-run copy of the circuit of commit 66a2e73 at fast, word 63 and 16 nA gave 0.678 at the 0.5 ns step and 0.566 at 2 ns. At fast tN0 is about 3 ns, which is 0.29 cell delays at word 63 against 0.15 at word 0, so the spread over the words is about 0.3 LSB, the whole width of the row. The row stands in signoff/pending. A shorter neuron latency at fast would narrow the spread, and it has not been tried.
