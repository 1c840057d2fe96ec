# nbm_bias: unit diode in triode at fast hot

## 1 Case

The first trim array used 1 nA units of 1u/8u with a self-cascode input diode. In ngspice operating points of that netlist at word 11, run outside the sign-off tool with the kit's corner libraries, the cell source current was 2% high at typical and 56% high at fast (ff, 1.32 V, 70 C).

## 2 Cause

At fast hot the lv NMOS of W/L 1/8 carries about 6 nA at VGS = 0 with its drain saturated. A 1 nA unit wired as a diode therefore settles at a VGS, and so a VDS, of about 20 mV, which is in triode, while the output units run saturated. Denser units alone (0.2u/50u) raised that to about 2 UT and still left the current 5.8% high at fast.

## 3 Fix

The units are 0.2u/50u, so VGS stays above 0 at 1 nA, and the input is no longer a diode. A source follower from IREFC drives the unit gate, and IREFC biases every cascode, so the input bottom device sits at the same VDS as the output bottoms, about 6 UT at fast hot. In the same kind of operating-point run the ratio of SUM to IREFC then stayed within 0.3% of (71 + w)/102 at all three corners.
