# Delay cell: switched source dumps its stored charge into CD

The first nbm_cell switched its cascoded source on and off with a series switch between the cascode drain and the ramp node, so that only the active cell conducted. While a cell is idle its source carries no current, so the node between the source and the cascode rises to VDD and the cascode drain follows. When the cell starts, that charge (about 20 fC, mostly the inversion charge of the w=10u l=0.5u cascode) flows into CD, which holds only about 20 fC at the trip point. The ramp jumped to 0.5 V within 0.6 ns and the cell fired after 1.4 ns instead of about 20 ns (cell_delay bench, typical, schematic).

Releasing the clear of CD about 0.4 ns after the switch closed still left a jump of 0.33 V, because the cascode's source node settles with a time constant of about C·n·UT/IC, near 1.6 ns.

The source now runs at all times and is steered by an NMOS pair, to VSS while the cell is idle and to CD while it charges, so the source and cascode nodes keep their operating points. The cell then fired after 21.4 ns with the ramp starting within 20 mV of ground (cell_delay, typical). The cost is that all 16 sources conduct, about 15.5 uA and 18.6 uW at 1.2 V, which breaks the power budget of the architecture. One shared source for the ring, with a switch in each cell, would keep the steering and the power, but it needs a current port on the cell.

A PMOS steering switch was tried first. It did not conduct until the cascode drain had charged to about |VTP| above ground, which delayed the ramp by about 4 ns at the slow corner (cell_delay, slow). The switch is now an NMOS.
