# Drawn delay ring nbm_ring

## 1 Floorplan

The ring is drawn by the Magic script layout/nbm_ring.tcl, which `make layout` runs into build/nbm_ring.gds. It holds the 16 delay cells in two rows of eight, each cell with its tap buffer on its right, a dummy cell at each row end and a dummy tap buffer before the first cell of each row, so that every cell sees a buffer on both sides. The second row is the first turned by 180 degrees, so the buffers of both rows share the same columns. The shared source nbm_source sits in the middle between the rows, with each row's band of cell-to-cell wires and its SRC line between it and the row. The supplies and bias lines leave through a spine of Metal4 lines on the left edge, the tap outputs reach the top edge, which faces the logic, on Metal5, and the bias decoupling stands at the right end.

![Layout of nbm_ring](ring_layout.png)

The picture is written by `make ring-image` from the layout of `make layout`, with the implant, marker and text layers hidden.

## 2 Leaves

Each leaf is drawn from its device table with the schematic's sizes (w, l, ng), NMOS in a bottom row and PMOS in a top row with a channel of Metal3 tracks between them, one a net. The devices are the kit's generated sg13_lv_nmos, sg13_lv_pmos and cap_cmim, and their junction areas follow from the drawing. The table below gives the outlines of the leaves as drawn by `make layout`.

| Leaf | Size (um) | Content |
|---|---|---|
| nbm_cell | 18.62 x 14.57 | 10 NMOS, 7 PMOS, a 4.0 x 4.0 um cap_cmim over the ramp devices in the middle, LAUNCH tied to VSS and ARM to VDD |
| nbm_cell_first | 18.62 x 14.57 | cell 0, with LAUNCH tied to VDD and ARM to VSS |
| nbm_tapbuf | 5.60 x 14.57 | 2 NMOS, 2 PMOS, output raised to Metal5 at its right end |
| nbm_dummy_cell, nbm_dummy_tapbuf | as the cell and the buffer | the same devices with every NMOS shorted to VSS and every PMOS to VDD, and a shorted cap_cmim |
| nbm_source | 57.87 x 11.97 | cascode and source PMOS of 10 fingers each, the SRC hold and its switch, the reset inverter that gives NRST_B |
| nbm_ring | 283.10 x 49.21 | the above, the spine and three 16 x 20.5 um cap_cmim of decoupling |

The column pitch of the rows is 24.22 um. Each cell's SRC contact drops 3.72 um below the cell's outline to its row's SRC line. The ring's area is 13931 um² in the run of section 5.

## 3 Ports

Every port is labelled on metal in the top cell, and the extracted netlist keeps the port order of the schematic. The table below gives where each port is.

| Port | Layer | Place |
|---|---|---|
| VDD, VSS, VBP, VBPC, VBT, NRST | Metal4 | spine on the left edge, labelled at the top of each line |
| T0 to T15 | Metal5 | top edge, the logic edge |

## 4 Wiring

Each cell's TAP rises from two band tracks under its row. The forward wire runs to the next cell's PREV and the backward wire to the previous cell's NEXT. After the eighth cell both wires cross the middle to the other row, and since the second row is the first turned, the fold and the wrap are one shape. The script places the PREV, TAP and NEXT pins so that every cell-to-cell wire, fold and wrap included, is 30.62 um long from track to track, and stops with an error if the four kinds of wire differ by more than 1 nm.

Each tap output leaves its buffer on Metal5, meets the middle line between the rows, turns by 1 um and rises to the top edge. The first row's outputs turn back on themselves at the middle line, so all 16 output wires have the same length.

VDD, VSS, NRST and VBT run along both rows as Metal3 trunks to the spine, on the same tracks in the cells and the buffers. NRST_B runs along both rows on a track of its own and reaches the source's reset inverter through one Metal4 line in the buffer column shared by cells 2 and 12. NRST lies two tracks below VBT and NRST_B two tracks above it, so that the opposite edges of the two release lines couple nearly equal and opposite charges into VBT. The failure note "Ring: the drawn release line kicked the trip-load bias" gives the reason and the figures. The tie-offs of LAUNCH and ARM are drawn inside each cell, on the VDD and VSS tracks.

SRC has no track in the cell's channel, where the risers of every column would cross it. Each cell's SRC contact drops on Metal2 to a Metal3 line in the band under its row, four tracks below the backward wires. The source's SRC reaches the lines of both rows through one Metal4 line in the same buffer column as NRST_B.

Inside the cell, ramp, trip and charge_enable stay within a few devices: the ramp devices stand in the middle of the bottom row under the delay capacitor, the switch drive on their left and the trip devices on their right. The ramp track has a free track below it and lies away from the trip track.

VBT, VBP and VBPC are each decoupled to VDD by one cap_cmim of 16 x 20.5 um, about 0.5 pF at the kit's 1.5 fF/um² and 0.19 fF/um, with its bottom plate on VDD. VBT's capacitor hangs on the first row's trunk, and those of VBPC and VBP on their tracks in the source, beside the second row. More capacitance would keep the bias from settling within tEN, as the failure note "Ring: 2 pF of bias decoupling keeps the bias from settling within tEN" records.

## 5 Results

The table below gives the sign-off of `signoff run signoff/nbm_ring.toml` on the cell with its 0.45 um Mswitch_trip and the tap buffer's 0.26 um long output PMOS, on the layout of `make layout` and the netlist that Magic extracts from it. The ring bench biases the extracted ring from the schematic of nbm_bias at word 27, fed by an ideal 100 nA, and measures 31 cell delays over two loops. Mismatch was not simulated.

| Check | Result |
|---|---|
| drc | no violation in the kit's KLayout decks (antenna and density rules not run) |
| lvs | 361 devices and 22 ports match |
| ring_dnl, typical | 0.0304 LSB, limit 0.75 |
| ring_dnl, slow | 0.0234 LSB |
| ring_dnl, fast | 0.0416 LSB |
| fault ring_half_cap | caught by lvs, cap_cmim area 8 um² in the layout against 16 um² |
| last line | SIGNOFF PASS |

The same run's ring bench gives the mean cell delay, the shortest and longest of the 31 delays, the first delay after the release and the loop period below, on the extracted ring.

| Corner | Mean delay (ns) | Shortest (ns) | Longest (ns) | First delay (ns) | Period (ns) |
|---|---|---|---|---|---|
| typical | 18.77 | 18.20 | 19.13 | 21.01 | 301.1 |
| slow | 22.47 | 21.95 | 22.84 | 27.14 | 360.4 |
| fast | 15.04 | 14.42 | 15.60 | 17.98 | 239.8 |

The first delay runs from the release line to the second tap output and so holds the release driver and one tap buffer, which the tap-to-tap delays do not. It is left out of the mean. The second loop's mean delay is 0.54% above the first's at typical (18.82 against 18.72 ns), 0.44% at slow and 0.75% below it at fast. Cell 10, the third cell of the second row, is the shortest at every corner. The ring bench's operating point converged through ngspice's dynamic gmin stepping at every corner.

The wiring capacitance of each net, summed from the capacitors of build/extracted/nbm_ring.spice written by `signoff extract signoff/nbm_ring.toml nbm_ring`, is given below. The extraction holds 1290 fF of wiring in all.

| Net | Extracted wiring (fF) |
|---|---|
| ramp, each cell | 6.37 to 6.56 |
| trip, each cell | 6.42 to 6.61 |
| charge_enable, each cell | 4.73 to 4.75 |
| tap, each cell | 28.02 to 29.45 |
| SRC | 42.95 |
| NRST_B | 206.0 |
| VBT | 120.3, of which 24.5 from NRST and 22.8 from NRST_B |
| T0 to T7 | 5.44 to 6.02 |
| T8 to T15 | 6.43 to 7.01 |

Of each ramp's wiring 0.67 fF goes to its own trip node. The ramp wiring adds about 23% to the 27.0 fF of the cell's 4.0 um cap_cmim. With the earlier 4.9 um capacitor the extracted ring's mean cell delay was 23.60 ns at typical against 18.32 ns for the schematic ring with estimated wire loads, so the capacitor was cut until the drawn cell's delay matched, as the failure note "Ring: the drawn release line kicked the trip-load bias" records. The whole-circuit benches simulate this extracted netlist.

## 6 Changing the cell

A changed nbm_cell is redrawn by editing the script's device table and track list. The steps are these.

1. Edit cell_devices to the schematic's devices, one line each with w, l, ng and the drain, gate and source nets. Devices sit in table order from the left, NMOS in the bottom row and PMOS in the top row. Drain and source contacts alternate from the left, so list a device with drain and source swapped where that puts a contact beside its net's other devices. A top_space line moves the PMOS after it to the right.
2. Add every new net of the cell to cell_tracks, at a free track or a new one. Keep a free track beside ramp, and keep ramp, trip and charge_enable apart from the release lines.
3. A new port that runs along the rows goes into trunks (to the spine) or shared (cells and buffers only), into tapbuf_tracks at the same track as in cell_tracks, and into the port list of spice/nbm_ring.spice. A net in dropped leaves the cells' bottom row downwards to a band line. The spine, the dummies and the port label follow from trunks and spine_nets. A new line that needs decoupling needs its own capacitor in the script's decoupling block at the right end.
4. Raise row_height(n) or row_height(p) if a new device is taller than its row.
5. Run `make layout`, which extracts the ring, and `signoff run signoff/nbm_ring.toml`.

The pin positions, the fold, the dummies and the buffers follow from the new cell width. The script stops with an error when a net has no track, a device is taller than its row, a trunk lies on another track in the buffer than in the cell, a pin meets a Metal4 riser of the cell, the pins no longer fit the cell, or the SRC line of the eighth cell meets the fold. Other shorts show in the extraction.

## 7 Run times

The table below gives the time of each step on this machine, measured with the shell's time and, for the ring bench, ngspice's own count of elapsed time, on the ring drawn with the earlier 4.9 um capacitor. Other work shared the machine, and two runs of the whole sign-off took 270 and 285 s. The present ring was not timed on a quiet machine.

| Step | Command | Time (s) |
|---|---|---|
| Magic | `make build/nbm_ring.gds` | 0.9 |
| DRC, three KLayout decks of one thread | `signoff run -j 2 signoff/nbm_ring.toml --only drc` | 13 elapsed, 20.3 CPU |
| Extraction and LVS | `signoff extract signoff/nbm_ring.toml nbm_ring` | 2.0 |
| Ring bench, one corner | ngspice on the extracted ring, in the sign-off | 124 typical, 110 slow, 159 fast |
| Whole sign-off with the fault | `signoff run -j 2 signoff/nbm_ring.toml` | 285 elapsed, 412 CPU |
