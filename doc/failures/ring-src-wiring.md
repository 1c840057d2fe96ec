# Ring: SRC trunk carries four times its estimated wiring

## 1 Case

The shared node SRC of the first drawn ring carried 163 fF of wiring, summed from the extracted netlist of `signoff extract signoff/nbm_ring.toml nbm_ring`, against the 20 fF that spice/nbm_ring.spice estimates. Of this, 98 fF went to VSS, 34 fF to the tap nets and 12 fF to the source's nrst_b.

## 2 Cause

SRC ran along both rows, about 375 um, on a track between the VSS track and the PREV track, under the risers of every cell's PREV, TAP and NEXT pins. Inside the source it ran the length of the 45 um source device beside the nrst_b track, because the cascode sat at the far end.

## 3 Fix

SRC now has a free track on each side, lies above the tracks that the pins reach from below, and the cascode stands first in the source so that SRC leaves it at once through the buffer column beside it. The drawn SRC carries 87.5 fF. The rest follows from the length of two rows of eight cells at a pitch of 23.42 um.

Its charge still shows at slow. In a copy of the slow ring deck with SRC and VBP saved, run by hand, SRC reached 0.87 V at the first handoff after the release and fell to about 0.43 V by 300 ns, the stretch in which the first loop's cells run short, while VBP stayed within 5 mV. The ring bench at slow shows cells 3 to 6 of the first loop 5.7 to 7.5 ns short of the mean and ring_dnl 0.308 LSB against 0.75, and the first delay after the release is 116.3 ns. Holding SRC at its handoff level during reset, as the note "Release delay: offset of the count is −0.1 LSB, not +0.5" proposes, would start the first cell at that level. That change was not yet built in the source of that ring.

The source now holds SRC at its handoff level during reset, and the ring redrawn for the regenerative cell takes SRC off the channel to a band line under each row. There SRC carries 42.97 fF of wiring, and the ring bench at slow gives a first delay after the release of 37.1 ns against a mean of 28.6 ns, with ring_dnl 0.0215 LSB.
