# Ring: layout drawn for the former cell

## 1 Case

After the delay cell was redesigned, the sign-off of the ring stopped with "nbm_ring can't be extracted: the port VBT has no label on a drawn shape of the top cell", and the fault ring_half_cap found no change.

## 2 Cause

The schematic ring had gained the port VBT, the line NRST_B from the source to every cell, the tie-offs of ARM and a third decoupling capacitor, and the cell had new devices, but layout/nbm_ring.tcl still drew the former cell and source. The layout had no VBT at all, so neither the clean ring nor the ring with the fault could be extracted, and the fault's patch named lines of the former script.

## 3 Fix

The script draws the new cell and source from their device tables, a VBT trunk along both rows with its own 0.5 pF cap_cmim to VDD, NRST_B from the source's reset inverter into both rows, LAUNCH and ARM tied inside each cell, and a VBT label on the spine. SRC now drops from each cell to a band line under its row instead of running through the channel. The ring bench biases the ring from the schematic of nbm_bias, as the ring design bench does, and the fault's patch was written again for the new script. `signoff run -j 2 signoff/nbm_ring.toml` gives 361 devices and 22 ports matched, ring_dnl of 0.0319, 0.0215 and 0.0372 LSB at typical, slow and fast, and the fault caught by lvs.
