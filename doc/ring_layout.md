# Drawn delay ring nbm_ring

## 1 Floorplan

The ring is drawn by the Magic script layout/nbm_ring.tcl, which `make layout` runs into build/nbm_ring.gds. It holds the 16 delay cells in two rows of eight, each cell with its tap buffer on its right, a dummy cell at each row end and a dummy tap buffer before the first cell of each row, so that every cell sees a buffer on both sides. The second row is the first turned by 180 degrees, so the buffers of both rows share the same columns. The shared source nbm_source sits in the middle between the rows, with each row's band of cell-to-cell wires and its SRC line between it and the row. The supplies and bias lines leave through a spine of Metal4 lines on the left edge, the tap outputs reach the top edge, which faces the logic, on Metal5, and the bias decoupling stands at the right end.

![Layout of nbm_ring](ring_layout.png)

The picture is written by `make ring-image` from the layout of `make layout`, with the implant, marker and text layers hidden.

## 2 Leaves

Each leaf is drawn from its device table with the schematic's sizes (w, l, ng), NMOS in a bottom row and PMOS in a top row with a channel of Metal3 tracks between them, one a net. The devices are the kit's generated sg13_lv_nmos, sg13_lv_pmos and cap_cmim, and their junction areas follow from the drawing. The table below gives the outlines of the leaves as drawn by `make layout`.

| Leaf | Size (um) | Content |
|---|---|---|
| nbm_cell | 18.62 x 14.57 | 10 NMOS, 7 PMOS, a 4.9 x 4.9 um cap_cmim over the ramp devices in the middle, LAUNCH tied to VSS and ARM to VDD |
| nbm_cell_first | 18.62 x 14.57 | cell 0, with LAUNCH tied to VDD and ARM to VSS |
| nbm_tapbuf | 5.46 x 14.57 | 2 NMOS, 2 PMOS, output raised to Metal5 at its right end |
| nbm_dummy_cell, nbm_dummy_tapbuf | as the cell and the buffer | the same devices with every NMOS shorted to VSS and every PMOS to VDD, and a shorted cap_cmim |
| nbm_source | 57.87 x 11.97 | cascode and source PMOS of 10 fingers each, the SRC hold and its switch, the reset inverter that gives NRST_B |
| nbm_ring | 281.84 x 49.21 | the above, the spine and three 16 x 20.5 um cap_cmim of decoupling |

The column pitch of the rows is 24.08 um. Each cell's SRC contact drops 3.72 um below the cell's outline to its row's SRC line. The ring's area is 13869 um² in the run of section 5.

## 3 Ports

Every port is labelled on metal in the top cell, and the extracted netlist keeps the port order of the schematic. The table below gives where each port is.

| Port | Layer | Place |
|---|---|---|
| VDD, VSS, VBP, VBPC, VBT, NRST | Metal4 | spine on the left edge, labelled at the top of each line |
| T0 to T15 | Metal5 | top edge, the logic edge |

## 4 Wiring

Each cell's TAP rises from two band tracks under its row. The forward wire runs to the next cell's PREV and the backward wire to the previous cell's NEXT. After the eighth cell both wires cross the middle to the other row, and since the second row is the first turned, the fold and the wrap are one shape. The script places the PREV, TAP and NEXT pins so that every cell-to-cell wire, fold and wrap included, is 30.55 um long from track to track, and stops with an error if the four kinds of wire differ by more than 1 nm.

Each tap output leaves its buffer on Metal5, meets the middle line between the rows, turns by 1 um and rises to the top edge. The first row's outputs turn back on themselves at the middle line, so all 16 output wires have the same length.

VDD, VSS, NRST and VBT run along both rows as Metal3 trunks to the spine, on the same tracks in the cells and the buffers. NRST_B runs along both rows on a track of its own and reaches the source's reset inverter through one Metal4 line in the buffer column shared by cells 2 and 12. The tie-offs of LAUNCH and ARM are drawn inside each cell, on the VDD and VSS tracks.

SRC has no track in the cell's channel, where the risers of every column would cross it. Each cell's SRC contact drops on Metal2 to a Metal3 line in the band under its row, four tracks below the backward wires. The source's SRC reaches the lines of both rows through one Metal4 line in the same buffer column as NRST_B.

Inside the cell, ramp, trip and charge_enable stay within a few devices: the ramp devices stand in the middle of the bottom row under the delay capacitor, the switch drive on their left and the trip devices on their right. The ramp track has a free track below it and lies away from the trip track.

VBT, VBP and VBPC are each decoupled to VDD by one cap_cmim of 16 x 20.5 um, about 0.5 pF at the kit's 1.5 fF/um² and 0.19 fF/um, with its bottom plate on VDD. VBT's capacitor hangs on the first row's trunk, and those of VBPC and VBP on their tracks in the source, beside the second row. More capacitance would keep the bias from settling within tEN, as the failure note "Ring: 2 pF of bias decoupling keeps the bias from settling within tEN" records.

## 5 Results

The table below gives the sign-off of `signoff run -j 2 signoff/nbm_ring.toml`, on the layout of `make layout` and the netlist that Magic extracts from it. The ring bench biases the extracted ring from the schematic of nbm_bias at word 27, fed by an ideal 100 nA, and measures 31 cell delays over two loops. Mismatch was not simulated.

| Check | Result |
|---|---|
| drc | no violation in the kit's KLayout decks (antenna and density rules not run) |
| lvs | 361 devices and 22 ports match |
| ring_dnl, typical | 0.0319 LSB, limit 0.75 |
| ring_dnl, slow | 0.0215 LSB |
| ring_dnl, fast | 0.0372 LSB |
| fault ring_half_cap | caught by lvs, cap_cmim area 12.005 um² in the layout against 24.01 um² |
| last line | SIGNOFF PASS |

The same run's ring bench gives the mean cell delay, the shortest and longest of the 31 delays, the first delay after the release and the loop period below, on the extracted ring.

| Corner | Mean delay (ns) | Shortest (ns) | Longest (ns) | First delay (ns) | Period (ns) |
|---|---|---|---|---|---|
| typical | 23.60 | 22.84 | 24.14 | 27.60 | 380.1 |
| slow | 28.62 | 28.00 | 29.14 | 37.13 | 459.9 |
| fast | 18.49 | 17.81 | 18.89 | 22.76 | 296.9 |

The first delay runs from the release line to the second tap output and so holds the release driver and one tap buffer, which the tap-to-tap delays do not. It is left out of the mean. The second loop runs 1.4% longer than the first at typical (23.76 against 23.42 ns), 0.9% at slow and 0.7% at fast. At every corner cells 2 and 10, the third cells of the rows, are the shortest, 0.3 to 0.8 ns below the mean at typical, cells 3 and 11 come next, and cell 0 in the second loop is the longest. The cause of this pattern was not traced.

The wiring capacitance of each net, summed from the capacitors of build/extracted/nbm_ring.spice written by `signoff extract signoff/nbm_ring.toml nbm_ring`, is given below against the schematic's estimates. The extraction holds 1346 fF of wiring in all.

| Net | Extracted wiring (fF) | Schematic estimate (fF) |
|---|---|---|
| ramp, each cell | 6.53 to 6.72 | none |
| trip, each cell | 6.45 to 6.68 | none |
| charge_enable, each cell | 4.71 to 4.73 | none |
| tap, each cell | 28.18 to 29.31 | 10 |
| SRC | 42.97 | 20 |
| NRST_B | 203.6 | none |
| T0 to T7 | 5.40 to 5.95 | none |
| T8 to T15 | 6.42 to 6.99 | none |

Of each ramp's wiring 0.68 fF goes to its own trip node. The ramp wiring adds about 16% to the 39.7 fF of the cell's cap_cmim. The mean cell delay on the extracted ring is 23.60 ns at typical, against 18.32 ns in the sixteenth loop of the schematic ring design bench at typical that the failure note "Ring: the release kicked the waiting cells' ramps" gives. That bench loads each tap output with 23 fF and each tap net with its 10 fF estimate. The share of the tap wiring, the ramp wiring and the drawn junctions in the difference was not measured. The models configuration still simulates the schematic ring, as signoff/pending lists.

## 6 Changing the cell

A changed nbm_cell is redrawn by editing the script's device table and track list. The steps are these.

1. Edit cell_devices to the schematic's devices, one line each with w, l, ng and the drain, gate and source nets. Devices sit in table order from the left, NMOS in the bottom row and PMOS in the top row. Drain and source contacts alternate from the left, so list a device with drain and source swapped where that puts a contact beside its net's other devices. A top_space line moves the PMOS after it to the right.
2. Add every new net of the cell to cell_tracks, at a free track or a new one. Keep a free track beside ramp, and keep ramp, trip and charge_enable apart from the release lines.
3. A new port that runs along the rows goes into trunks (to the spine) or shared (cells and buffers only), into tapbuf_tracks at the same track as in cell_tracks, and into the port list of spice/nbm_ring.spice. A net in dropped leaves the cells' bottom row downwards to a band line. The spine, the dummies and the port label follow from trunks and spine_nets. A new line that needs decoupling needs its own capacitor in the script's decoupling block at the right end.
4. Raise row_height(n) or row_height(p) if a new device is taller than its row.
5. Run `make layout`, `signoff extract signoff/nbm_ring.toml nbm_ring` and `signoff run -j 2 signoff/nbm_ring.toml`.

The pin positions, the fold, the dummies and the buffers follow from the new cell width. The script stops with an error when a net has no track, a device is taller than its row, a trunk lies on another track in the buffer than in the cell, a pin meets a Metal4 riser of the cell, the pins no longer fit the cell, or the SRC line of the eighth cell meets the fold. Other shorts show in the extraction.

## 7 Run times

The table below gives the time of each step on this machine, measured with the shell's time and, for the ring bench, ngspice's own count of elapsed time. Other work shared the machine, and two runs of the whole sign-off took 270 and 285 s.

| Step | Command | Time (s) |
|---|---|---|
| Magic | `make build/nbm_ring.gds` | 0.9 |
| DRC, three KLayout decks of one thread | `signoff run -j 2 signoff/nbm_ring.toml --only drc` | 13 elapsed, 20.3 CPU |
| Extraction and LVS | `signoff extract signoff/nbm_ring.toml nbm_ring` | 2.0 |
| Ring bench, one corner | ngspice on the extracted ring, in the sign-off | 124 typical, 110 slow, 159 fast |
| Whole sign-off with the fault | `signoff run -j 2 signoff/nbm_ring.toml` | 285 elapsed, 412 CPU |
