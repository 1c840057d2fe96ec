# Delay cell: switched source dumps its stored charge into CD

The first nbm_cell switched its cascoded source on and off with a series switch between the cascode drain and the ramp node, so that only the active cell conducted. While a cell is idle its source carries no current, so the node between the source and the cascode rises to VDD and the cascode drain follows. When the cell starts, that charge (about 20 fC, mostly the inversion charge of the w=10u l=0.5u cascode) flows into CD, which holds only about 20 fC at the trip point. The ramp jumped to 0.5 V within 0.6 ns and the cell fired after 1.4 ns instead of about 20 ns (cell_delay bench, typical, schematic).

Releasing the clear of CD about 0.4 ns after the switch closed still left a jump of 0.33 V, because the cascode's source node settles with a time constant of about C·n·UT/IC, near 1.6 ns.

The next cut kept a source in every cell, running at all times and steered to VSS while the cell was idle. It fired after 21.4 ns with the ramp starting within 20 mV of ground, but all 16 sources conducted, about 15.5 uA and 18.6 uW at 1.2 V, which broke the power budget of the architecture. A PMOS steering switch did not conduct until the cascode drain had charged to about |VTP| above ground and was replaced by an NMOS.

The ring now has one source, nbm_source, that never stops. It is dumped to VSS while NRST is low and otherwise feeds the cells in turn through the shared node SRC. Each cell connects SRC to its CD through two series NMOS switches, one closed by PREV and one held closed by the trip node, so a cell lets go of SRC as its trip node falls, before its TAP rises and closes the next cell's switch. SRC floats for that gap and returns to the same level at every handoff, so its charge cancels and tD = CD·vopen/IC. The cell_delay bench (schematic, typical) shows an IC of 0.955 uA, a source that conducts alone, and SRC peaking at 0.37 V during the handoff.

Two costs remain. The first cell after the release must also charge SRC from ground, so it takes about two cell delays (ring bench, typical, first_ns = 25.5 ns against tD = 12.7 ns). At the slow corner the series switches drop about 0.33 V at IC and SRC rises to 0.90 V during the handoff, so the cascode leaves saturation (cell_delay, slow, vsd_cascode = 0.19 V at the trip and src_peak = 0.90 V). Wider switches or a shorter handoff gap are needed before the slow corner meets the headroom of the architecture.

The first of these costs was removed. nbm_source now holds SRC on a diode at its handoff level while NRST is low, instead of dumping it to VSS, so the first cell starts from the level that every later cell sees. The function bench (128 nA, mid word, schematic) then printed a last-loop cell delay within 0.50% of the first-loop one at typical, −0.35% at fast and +0.39% at slow, against −10.7%, −17.0% and −9.7% before. The headroom at slow is the subject of doc/failures/cell-switch-headroom.md.
