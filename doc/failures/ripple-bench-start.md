# Supply bench: the ripple started as a 10 mV step

## 1 Case

The supply bench of the sign-off run at commit 34e9580 (schematic, 128 nA, word 31) gave a ripple shift of 3 LSB at fast against 1 LSB. Its code was 131 without ripple and 133 to 134 with it, but the delivered currents moved as well, and the ideal code 100 IX/IREF rose from 127.88 to between 130.03 and 130.70. At typical every ripple deck had stopped on its operating point and been repeated from the runner's supply ramp, which carried no ripple, so the typical row had never seen any.

## 2 Cause

The ripple was a pulse source from VDD − 10 mV to VDD + 10 mV, which starts at its low level. ngspice therefore solved the operating point 10 mV below the supply's mean, and the mean stepped up by 10 mV at the start of the transient, 0.5 us before START. The pins follow the supply through the loop's slow level-shift servo (node shift_gate in nbm_tl, held by the 8 by 8 um capacitor XMCLB), so the IX pin was still rising through the conversion. In a probe copy of the phase 0 deck at fast it rose by 5.46 mV over 1.83 us, and its 1 pF load drew 2.99 nA of the pin current, which accounts for the whole move of the ideal code. The sinks stayed in saturation and drew 128.13 to 128.16 nA and 100.14 to 100.15 nA with or without ripple, and the IREF pin's load drew another 0.72 nA. The code followed the real pin current.

## 3 Fix

The runner now adds the ripple to the supply by series sources, one of which lifts the pulse by half its swing at the operating point and steps to zero within 0.5 ns, so the operating point sits at the mean supply. START falls 1.5 us later in a run with ripple, so that the pins' level loop has settled on the ripple's average. A run repeated from the supply ramp keeps its ripple.

## 4 Result

The 24 ripple decks of the supply bench, rerun with the corrected runner outside the sign-off tool (schematic, one process a deck), gave the code of the clean run at every phase and corner, 132 at typical, 133 at slow and 131 at fast, with ideal codes between 127.73 and 128.28. The CI run of commit b60ed59 then gave ripple_shift = 0 LSB at every corner.
