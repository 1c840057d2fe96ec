# Control: READY comes 1.7 us after FIRE at slow

## 1 Case

At the slow corner the function bench (128 nA, mid word, schematic) saw FIRE at 3.45 us while the taps kept switching, yet READY had not risen by 5 us, the bench's stop time then. The supply bench's clean run at slow, which runs longer, found READY at 5.17 us, 1.7 us after FIRE, where two cell delays of about 18 ns were expected.

## 2 Cause

READY counts rising edges of the OR of the even taps and of the OR of the odd taps. At slow, the taps' last crossings come in pairs about 9 ns apart against a cell delay of about 17 ns, so a tap does not fall before the next has risen for long enough, and the even and odd ORs stay high together for long stretches without an edge. The cell's TAP falls only after NEXT has cleared its ramp and the trip node has been pulled back up by the load, which is weak at slow.

## 3 Fix

Not fixed yet. The whole-circuit runs now last until READY, up to a stop time set for the slowest corner, and end 10 ns after it, so the slow corner gives its code. The cell's clear path must make TAP fall within a fraction of a cell delay at slow, as the architecture's one or two adjacent high taps assume, before the conversion time at slow and 16 nA stops carrying this delay.

## 4 Fix in the regenerative cell

In the regenerative cell, Mrearm overrides the tap driver as soon as the next cell fires, so TAP falls without waiting for the trip node. The cell_delay design bench (schematic) printed a TAP fall 0.014 cell delays after NEXT at typical and 0.013 at fast, against a third of a cell delay. With the release and neuron changes the conversion bench at slow (255 nA, word 0, schematic) then gave code 187 after 5.90 us from START to READY.
