# Ring: the kit generator's via pads break spacing on small devices

## 1 Case

The first leaves of the ring took each MOS from the kit's Magic generator with its default via1 and Metal2 pads on every contact. The kit's KLayout decks, run on one thread on a test layout of each device of the ring, found V1.b, M1.b and M2.b on the 0.15 and 0.3 um wide devices of 0.13 um length, and M1.d and M2.d on their pads. Moving the drain and source contacts away from the gate with the generator's gate_to_diffcont still left M1.b between the gate and drain pads of the minimum devices.

## 2 Cause

On these small devices the generator's via1 and Metal2 pads on the gate and on the drain and source contacts lie closer than the via and metal spacings allow, and its Metal1 and Metal2 pads are under the minimum areas of 0.09 and 0.144 um².

## 3 Fix

The script takes the devices without the generator's vias and gives each terminal a landing of its own. A drain or source within 0.41 um of a gate contact lands 0.255 um further out, and a gate or a distant contact lands 0.15 um away from the other contacts, each widened to the minimum Metal1 area. The ring is clean in the kit's decks in `signoff run signoff/nbm_ring.toml`.
