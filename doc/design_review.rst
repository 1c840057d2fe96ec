.. ===========================================================================
.. design_review.rst
.. Review findings of the monitor and the runs that show them
.. ===========================================================================

nunbiasmeter design review
==========================

1 Scope
-------

The architecture was reviewed before any design work by readers who had only the specification and the plan. Their findings R1 to R10 were fixed in the architecture. A second reading of the plan later gave the cases C1 to C4. This page records, for each finding and case, the test or run that shows it and the figure that run printed.

Unless a line says otherwise, every figure comes from the schematic netlists on transistors (no layout is drawn yet), run by ``signoff sim`` or ``signoff run`` on the configuration named. ``make design`` writes the records of the design benches to doc/records, and the whole-circuit rows are printed by ``signoff run signoff/nunbiasmeter.toml`` and summarised in section 2 of the README.

2 Findings of the architecture review
-------------------------------------

The findings are listed in their original order, the blocking ones first.

.. list-table::
   :header-rows: 1
   :widths: 5 24 8 24 20 19

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - R1
     - An up-down loop's floating source node needs about ±60 mV and one feeder cannot hold it.
     - blocking
     - A stacked loop (VSG of MA plus MB against MY plus MX) was chosen, because two VSG fit at 1.08 V. Two servos, a PMOS follower on the IREF side and a flipped follower on the IX side, each have one high-impedance node.
     - tl_dc design bench at slow and fast, 16, 64 and 255 nA (doc/records/tl_dc.txt); tl_loop row.
     - The deepest loop node sits 0.84 V below VDD at slow and the loop works at 1.08 V. The worst servo margin is 62.3 degrees (fast, 16 nA) against 45. The IX-side source is only 28 mV below VDD at fast 255 nA, and the IREF pin is 0.24 V at slow, under the 0.3 V pin floor. Both are open.
   * - R2
     - An inversion coefficient of 0.1 for the IY device leaves 7% law error.
     - blocking
     - The IY device is W/L 336 at L 0.75 um, with an inversion coefficient of 0.0099 at 625 nA at slow cold. IY leaves through a cascode.
     - tl_dc at every corner and 16, 64 and 255 nA.
     - IX·IY/IREF² − 1 is −2.3, −0.8 and −0.4% at typical, −3.3, −1.8 and −1.7% at slow, and +0.6, +2.2 and +4.3% at fast. The fast 255 nA point moves with the IX-side servo device near triode and is open.
   * - R3
     - The fixed cell delay t0 does not cancel, and at t0/tramp of 0.1 it moves the gain by several percent.
     - blocking
     - The cell's trip stage runs at about 2 uA, gated to the charging cell, and the cell releases its source on its trip node.
     - cell_delay design bench (doc/records/cell_delay_corners.txt and cell_delay_supply.txt); supply and trimmed rows.
     - t0 is 1.64 ns at typical and 3.07 ns at fast against 0.4 ns, and the cell delay moves from 13.18 to 11.31 ns between 0 and 70 C at 1.08 V. The slow corner gave no figure, because the bench's slow-ramp cell did not trip. Open.
   * - R4
     - A trip point at half the supply moves with the ripple by more than 1 LSB.
     - blocking
     - The trip stage is an NMOS against a PMOS load on VBP, so its trip voltage follows the NMOS threshold. The supply bench runs eight ripple phases.
     - neuron and cell_delay design benches; ripple_shift row.
     - The trip voltage moves −0.011 mV/mV in the neuron and −0.006 mV/mV in the cell at typical, against 0.2. The ripple row's figure is in the README.
   * - R5
     - A trim of (72 + w)/103 cannot correct a die 25% slow.
     - serious
     - g(w) = (71 + w)/102 with the nominal word 27 and the mid word 31.
     - tests/test_trim.py, dies at −27, 0, +20 and +37%; trim_dac rows; mismatch row with its mean.
     - All four dies trim to within 1.0% of unit gain. trim_dac gives −30.39% and +31.37% about word 31 at typical. The mismatch bench (30 seeds at typical) puts the mean gain error at +3.0% and the 3-sigma band at −13.6% to +19.7%, inside ±25%.
   * - R6
     - The upper trim point reads 255 on a fast die.
     - serious
     - Trim points 32 and 192 nA, a reading of 255 retaken at 128 nA.
     - tests/test_trim.py (saturated pair and the die at +37%); trimmed bench.
     - The saturated point is retaken at 128 nA and the +37% die trims to within 1.0%.
   * - R7
     - READY on the first tap edge after FIRE can come before the captured bits settle.
     - serious
     - READY rises on the second rising tap edge after FIRE, counted by a flop pair on the even taps and one on the odd taps.
     - logic bench, FIRE 0.1, 0.5 and 1 ns before and after every tap edge for codes 0 to 256.
     - 1547 cases, 0 failures, and READY came on the second edge in each. The flow's slack check of the FIRE-to-CODE path is not built yet. On transistors at slow, READY came 1.7 us after FIRE because the taps overlap there (doc/failures/slow-ready-delay.md).
   * - R8
     - FIRE after the sixteenth rise of tap 0 wraps a 4-bit counter to code 0.
     - serious
     - Both loop counters have a fifth bit. Case C1 below changed how it is used.
     - logic bench (wrap of both counters, no FIRE, FIRE after the 256th delay); conversion row at 300 nA.
     - No failure in the logic bench. The conversion row's figure is in the README.
   * - R9
     - A span of −30.1% leaves no room for the output conductance of the unit mirrors.
     - serious
     - 71 fixed units, cascoded unit mirrors of W/L 1/250, and steered branches.
     - trim_dac rows at every corner.
     - Span −30.39% and +31.37%, largest step 0.982% at typical, 0.981% at slow and 0.990% at fast (schematic).
   * - R10
     - The budget carried a trim residual of ±0.75%.
     - minor
     - The error budget uses ±1.0%.
     - tests/test_trim.py; trimmed rows.
     - The residual of the four test dies is within 1.0%.

3 Cases of the second reading
-----------------------------

These cases were found by reading the plan. Each was run in its shortest form.

.. list-table::
   :header-rows: 1
   :widths: 5 30 25 40

   * - No.
     - Case
     - Status
     - Test or run and result
   * - C1
     - The rule that any set overflow bit gives 255 reads codes 248 to 254 as 255, because counter B's fifth bit is set at the 248th delay.
     - Fixed in the control.
     - The control saturates only when the whole count exceeds 255 and ends early at the 256th cell delay. The own row logic_full_scale_end counts bench failures at codes 241 to 256 and reads 0. With the old rule put back in a scratch copy the same bench counted 53 failures there.
   * - C2
     - Only the ring's own bench would see the extracted ring, so a row-to-row delay pattern would reach INL and the whole-circuit rows unseen.
     - Built.
     - The ring is drawn by layout/nbm_ring.tcl, and nbm_ring has its layout key in the models configuration. ``make all`` extracts it with ``signoff extract`` and stops on a mismatch, and every whole-circuit bench simulates the netlist that signoff extracts from the layout. The conversion runner stops with an error when the netlist holds no nbm_ring or the schematic one, which tests/test_runner.py checks. The linearity rows wait for the model.
   * - C3
     - At 255 nA the mid word saturates, so agreement and start-up compare two codes of 255.
     - Start-up fixed; agreement not built yet.
     - The startup bench also runs word 0, where 255 nA reads about 185, and prints the larger difference. The agreement bench waits for the model, and its 255 nA point at word 0 is in the pending list.
   * - C4
     - No block owns the +0.5 LSB launch-to-capture offset that the error budget assumes.
     - Built, not met.
     - The neuron is released through nbm_delay, a cell with half of CD, so that it starts half a cell delay after the ring. The own row release_offset reads −0.10 LSB at typical against 0.35 to 0.65, because the ring's first cell also charges the shared source line from ground and takes about two cell delays (function bench).

4 Assumptions of the architecture, as measured
----------------------------------------------

The budgets rest on six numbers, which were measured as follows.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Assumption
     - Measured
     - Run
   * - lv PMOS weak-inversion VSG at 625 nA, slow cold
     - 0.299 V for the IY device (W 252 um, L 0.75 um, 72 fingers)
     - direct ngspice operating point of one device with the kit's slow corner library at 0 C, outside the sign-off tool
   * - specific current per square
     - about 190 nA at slow 0 C, 220 nA at typical and 280 nA at fast 70 C
     - the same device runs, where gm/ID falls to 0.618 of its weak-inversion peak
   * - VT mismatch coefficient
     - 2.2 mV·um for the lv PMOS, read from the kit's mismatch library; the loop's 3-sigma ratio spread is 5.5% in 30 seeds
     - tl_gain part deck, ``signoff sim`` with 30 samples at typical
   * - trip stage voltage and supply sensitivity
     - 0.230 V and −0.011 mV/mV in the neuron at 78 nA, 0.229 V static and −0.006 mV/mV in the cell, at typical
     - neuron and cell_delay design benches (doc/records)
   * - t0 at slow
     - no figure at slow; 1.64 ns at typical and 3.07 ns at fast
     - cell_delay design bench at three corners
   * - CPU time of one whole-circuit full-scale conversion
     - 239 s of one CPU at typical, against the 60 s of the budget; the function bench at 128 nA took 139 s
     - the conversion runner at 255 nA and word 31 (2.72 us from START to READY) and ``signoff sim signoff/nunbiasmeter.toml function --corner typical``, both measured while other simulations shared the machine, after the fixes in doc/failures/whole-circuit-cpu.md; a whole run of .ci/run then took 55.6 minutes on 8 cores (365 CPU-minutes), against the 30 minutes the architecture planned

5 First cut on the true bench fixture
-------------------------------------

Before any circuit change, the first cut was run once more with the cascoded bench sinks, the 1 pF pin loads and the series 0 V sources, so that the bench's share of each figure is seen apart from the circuit's. The run was ``signoff run signoff/nunbiasmeter.toml`` at commit fd178bd, schematic, with every code error scored against the currents that the fixture delivered. Its figures are listed below.

.. list-table::
   :header-rows: 1
   :widths: 36 32 32

   * - Row
     - First cut on the true fixture
     - Limit
   * - code at 128 nA, mid word
     - 126 at typical, 140 at slow, 100 at fast
     - 96 to 160
   * - code error after trim, 16 nA
     - 4.22 LSB (fast, 70 C, 1.32 V); no value at slow, 0 C, 1.08 V, where READY came too late
     - 1.64 LSB
   * - code error after trim, 64 nA
     - 9.22 LSB (fast, 70 C, 1.32 V)
     - 3.56 LSB
   * - code error after trim, 255 nA
     - 28.14 LSB (fast, 70 C, 1.32 V)
     - 11.2 LSB
   * - start strobe to READY at full scale
     - 4.70 us (slow, 255 nA at word 0)
     - 8 us
   * - code shift from supply ripple
     - 3 LSB at fast, 2 at typical and slow
     - 1 LSB
   * - code difference between 1.08 and 1.32 V
     - 7 LSB at typical and fast, 2 at slow
     - 2 LSB
   * - average supply power
     - 16.64 uW (typical)
     - 24 uW
   * - supply current with enable low
     - 406 nA (fast)
     - 10 nA (stretch)
   * - first conversion after start-up
     - 1 LSB at most
     - 1 LSB
   * - least pin margin
     - −60.7 mV at slow (IREF pin at 0.239 V), 20.7 mV at fast
     - 0 mV
   * - last-loop against first-loop cell delay
     - −10.7% at typical, −17.0% at fast, −9.7% at slow
     - ±1%
   * - count offset b at FIRE, 16 nA, words 0, 27 and 63
     - 0.166, −0.001 and −0.267 at typical; 0.253, −0.284 and −1.017 at fast; −2.37 at slow for word 0, and no value for word 27
     - 0.35 to 0.65

The bench's share was large. The code at slow fell from 170 on the old mirrors to 140, and the worst trimmed error at 255 nA is the circuit's own drift at the hot, high-supply end.

6 Findings of the review of the first cut
-----------------------------------------

The review of the first cut gave the findings R11 to R22. Each line below names the change made, the run that shows it and the figure that run printed, or says plainly that the item is still open and why. Unless a line names another run, the whole-circuit figures come from ``signoff run -j 6 signoff/nunbiasmeter.toml`` at commit 34e9580 on the schematic with the runner's repeats described in doc/failures/slow-operating-point.md, and the block figures from the records of ``make design`` in doc/records. Those runs simulated the schematic ring with estimated wire loads and the cell's 4.9 um capacitor. Section 7 gives the figures of the drawn ring. Of the records, cell_delay_corners was rerun on the present cell, while cell_delay_supply, ring and the crossing records were made on the cell with the 4.9 um capacitor and have not been rerun.

.. list-table::
   :header-rows: 1
   :widths: 5 30 25 40

   * - No.
     - Change
     - Test or run
     - Result
   * - R11
     - Cascoded kit NMOS sinks with thick-oxide bottom devices and a 0.25 V bench level, 1 pF at each pin and a 0 V source between it and the sink. Every code error, transfer and power figure uses the currents that the sinks draw.
     - sink design bench at three corners (doc/records/sink.txt); function bench; section 5 above.
     - The sinks stay within 0.33% of their request over each pin's level range at every corner, against 1%. The function bench prints IX and IREF as delivered, for example 127.96 and 100.03 nA at typical.
   * - R12
     - The charge stops on a regenerative decision referred to VSS (VTR about 0.42 V, trip gate under 2 fF), the trip load sits on its own line VBT and is cut once the cell has decided, and the neuron uses the same trip devices.
     - cell_delay and neuron design benches; own rows cell_ratio_drift and cell_ratio_supply.
     - VTR is 0.479, 0.422 and 0.358 V at slow, typical and fast, with VOPEN 2.9 to 4.3% above it. The row cell_ratio_drift is met at every corner, within −0.61 to +0.74%. The row cell_ratio_supply is 0.14 and 0.39% at typical and 0.67 and 0.21% at slow (0 and 70 C), but 0.861 and 0.828% at fast against 0.8%, so it stays pending. These figures are of the cell with the 4.9 um capacitor. On the cell with its 4.0 um capacitor the CI run of commit 4bcf49f printed −1.149 to +1.216% for cell_ratio_drift and up to 1.649% for cell_ratio_supply, both at fast. With Mswitch_trip widened to 0.45 um the CI run of commit 79d8adc printed −1.862 to +2.822% and up to 3.563%, both at fast. Those figures read VOPEN as the ramp at the tap's half rise, which the ramp passes by up to 21 mV at fast before it stops. Read as the architecture defines it, VOPEN = IC·tD/CD, the same cell gives −0.715 to +0.346% for cell_ratio_drift and at most 0.554% for cell_ratio_supply (``signoff sim signoff/nunbiasmeter.toml cell_ratio`` at each corner, and the CI run of commit f0df8dd), and both rows are met (doc/failures/cell-ratio-capacitor.md, section 5).
   * - R13
     - b is read at FIRE from the continuous count with tN0 included, scaled by the mean delay of the elapsed cells after the first. SRC is held at its handoff level in reset, and the release replica was resized three times, last to 3.75 um for the drawn ring.
     - function bench, b at 16 nA at the words 0, 27 and 63 at every corner; row release_offset.
     - On the schematic ring with the former replica b was 0.396, 0.539 and 0.619 at typical and 0.367, 0.450 and 0.491 at slow, but 0.226, 0.499 and 0.690 at fast. On the extracted ring with the 3.75 um replica and the 0.45 um Mswitch_trip the function bench (``signoff sim signoff/nunbiasmeter.toml function --corner typical,slow,fast``) prints 0.484, 0.537 and 0.578 at typical, 0.477, 0.501 and 0.499 at slow and 0.404, 0.515 and 0.557 at fast, inside 0.35 to 0.65, and the row is met (doc/failures/release-offset.md, section 5). tN0 is 0.73 to 2.88 ns, under 0.25 tD at every corner.
   * - R14
     - The bias lines that set IC carry no trip load and are decoupled to VDD by 0.5 pF each; SRC is held at its handoff level in reset.
     - function bench, own row loop_delay_change.
     - The last loop's cell delay is within +0.50% of the first at typical, −0.35% at fast and +0.39% at slow, against −10.7% to −17.0% in section 5.
   * - R15
     - The loop hangs from a switched follower rail, both pins are held by servos to a VSS-referred level, and a detector starts the loop.
     - tl_dc design bench (doc/records/tl_dc.txt); own row pin_levels.
     - VDD − x_source is at least 0.144 V at fast, 70 C, 255 nA, against 0.1 V. The least pin margin inside 0.3 V to VDD − 0.35 V is 40.5 mV at slow, 55.6 mV at fast and 226.0 mV at typical. The change of the law error over supply and temperature is not met: −0.52 to +1.08% at slow, −0.59 to +1.40% at typical and −0.80 to +2.77% at fast against 0.5%, after three attempts (doc/failures/tl-law-drift.md), and it stays pending.
   * - R16
     - The conversion bench runs 255 nA at word 0 and 300 nA at the mid word and takes the later READY. The cell's TAP falls through Mrearm as the next cell fires.
     - conversion row at every corner; cell_delay design bench; trimmed rows at slow.
     - TAP falls 0.017, 0.013 and 0.013 cell delays after NEXT at slow, typical and fast, against a third. The 255 nA conversion at word 0 ends 4.69, 5.90 and 3.55 us after START at typical, slow and fast, the 300 nA conversion at word 31 saturates at 255, and every trimmed conversion at slow, 0 C and 1.08 V ends with a code.
   * - R17
     - The trim procedure verifies at 192 nA, and its tests add dies at +30% and +37% that trim to low words, with every earlier case kept.
     - tests/test_trim.py; trimmed rows.
     - The tests pass. The trimmed bench sets word 28 at typical and slow and 29 at fast. Its worst errors are 1.361 LSB at 16 nA (typical, 0 C, 1.32 V), 1.065 LSB at 64 nA (slow, 0 C, 1.08 V) and 0.697 LSB at 255 nA (typical, 70 C, 1.08 V), against 1.64, 3.56 and 11.2. On the extracted ring with the 0.45 um Mswitch_trip (CI run of commit 79d8adc) it sets word 31 at typical, 28 at slow and 35 at fast, and the worst errors are 1.475 LSB at 16 nA (slow, 70 C, 1.32 V), 1.066 LSB at 64 nA (slow, 0 C, 1.08 V) and 0.796 LSB at 255 nA (fast, 0 C, 1.32 V).
   * - R18
     - The cell's VTR/VOPEN change between 1.08 and 1.32 V is an own row at 0 and 70 C at every corner.
     - supply row; own row cell_ratio_supply.
     - The supply row gives the same code at 1.08 and 1.32 V at every corner, 0 LSB against 2 (7 LSB in section 5). The ripple decks of that run and of section 5 started from an operating point half a swing below the mean supply, and at typical they carried no ripple at all (doc/failures/ripple-bench-start.md). With the corrected runner the 24 ripple decks, run outside the sign-off tool, gave the clean code at every phase and corner, and the CI run of commit b60ed59 printed 0 LSB at every corner, against 1. The cell's VTR/VOPEN change between the supply ends is in line R12. On the extracted ring the CI run of commit 4bcf49f printed a ripple shift of at most 1 LSB (fast) and a supply shift of 3 LSB at slow. With Mswitch_trip 0.45 um wide the supply bench at slow (``signoff sim signoff/nunbiasmeter.toml supply --corner slow``) printed 1 LSB for both, within their limits (doc/failures/supply-shift-drawn-ring.md).
   * - R19
     - The agreement bench is to run word 0 at 16, 64 and 255 nA and the mid word at 16 and 64 nA.
     - agreement row.
     - Not built. The row model_agreement waits for the Python model and stays pending with this plan.
   * - R20
     - VTR about 0.42 V at typical, with the source switches sized for slow, 0 C, 1.08 V.
     - cell_delay design bench and its crossing run (doc/records/crossings_cell_delay.txt).
     - VTR is 0.422 V and tD 18.36 ns at typical. At slow VTR is 0.479 V and tD 22.59 ns, and the cell converts at slow, 0 C, 1.08 V (doc/failures/cell-switch-headroom.md). On the present cell with its 4.0 um capacitor the bench gives the same VTR within 0.3 mV and a tD of 12.90 ns at typical and 15.80 ns at slow, short because the bench leaves out the ramp's drawn wiring. The extracted ring gave 18.22 ns at typical and 21.71 ns at slow (ring bench of signoff/nbm_ring.toml). With Mswitch_trip 0.45 um wide the bench gives VTR 0.4216 V and tD 13.68 ns at typical and VTR 0.4792 V and tD 16.69 ns at slow (doc/records/cell_delay_corners.txt), and the extracted ring 18.77 ns at typical and 22.47 ns at slow (ring bench of the CI run of commit 79d8adc).
   * - R21
     - The trip load is cut once a cell has decided, and the release replica's source is held on its diode once the replica has decided.
     - power row at typical with the delivered IREF.
     - The average supply power at typical, with 100.00 nA of IREF delivered, is 11.16 uW against 24 uW (16.64 uW in section 5). The supply current with EN low is 198 nA at fast against the stretch goal of 10 nA (406 nA in section 5), and 203 nA in the CI run of commit 79d8adc. It has not been worked on yet, and its source has not been measured.
   * - R22
     - Each tap and FIRE drives one sg13g2_inv_1 standing for the logic's input, and the mismatch bench biases every part from nbm_bias.
     - function and mismatch benches.
     - The mismatch bench (30 fixed seeds at typical) gives a 3-sigma gain error band of −23.1% to +20.9%, inside ±25%.

7 The drawn ring in the whole circuit
-------------------------------------

Every whole-circuit bench and the mismatch bench's cell part now simulate the netlist that signoff extracts from the drawn ring. Two failures came to light on it and were mended, as the failure notes "Ring: the drawn release line kicked the trip-load bias" and "Ring: the first loop after the release ran fast on the drawn ring" record. The cell's capacitor is now 4.0 um, the release lines lie on either side of VBT, and Mramp_reset is sized as Mclear. The table below gives the figures measured so far on the present design, each with its run.

.. list-table::
   :header-rows: 1
   :widths: 35 35 30

   * - Figure
     - Run
     - Result
   * - ring_dnl and mean cell delay, extracted ring
     - ``signoff run -j 2 signoff/nbm_ring.toml``, SIGNOFF PASS
     - 0.0315, 0.0234 and 0.0426 LSB; 18.22, 21.71 and 14.59 ns at typical, slow and fast; with Mswitch_trip 0.45 um wide (``signoff run signoff/nbm_ring.toml``, SIGNOFF PASS) 0.0303, 0.0233 and 0.0416 LSB and 18.77, 22.47 and 15.04 ns
   * - code at 128 nA and the mid word, typical
     - ``signoff sim signoff/nunbiasmeter.toml function --corner typical``
     - 132 (132 on the schematic ring); 129 with the 0.45 um Mswitch_trip
   * - last-loop against first-loop cell delay, typical
     - the same run
     - +0.76%, against ±1%; +0.71% with the 0.45 um Mswitch_trip
   * - count offset b at 16 nA, words 0, 27 and 63, typical
     - the same run
     - 0.265, 0.529 and 0.414, so word 0 missed 0.35 to 0.65 at typical as well; with the 3.75 um replica, the 0.45 um Mswitch_trip and the reading scaled by the mean cell delay, 0.484, 0.537 and 0.578 (line R13)
   * - mismatch bench at its nominal sample, typical
     - ``signoff sim signoff/nunbiasmeter.toml mismatch --corner typical --samples 0``
     - code 129.42 at 128 nA, +1.11%
   * - codes with the deck settings against the reference settings, 16, 64 and 255 nA at word 0
     - ``signoff sim benches/design.toml settings --corner typical,slow,fast`` (doc/records/settings.txt)
     - no code changed at any corner
   * - CPU time of a full-scale conversion (255 nA, word 0) with the deck settings
     - the same run, three corners side by side
     - 258.5, 274.9 and 255.2 s at typical, slow and fast, against the 90 s of the budget
   * - code shift between 1.08 and 1.32 V at 128 nA and the mid word, slow
     - ``signoff sim signoff/nunbiasmeter.toml supply --corner slow``
     - 3 LSB (138 and 135) against 2; with Mswitch_trip 0.45 um wide, 1 LSB (133 and 132), doc/failures/supply-shift-drawn-ring.md
   * - average supply power at typical, 255 nA and the mid word, three conversions
     - ``.ci/run`` on a fresh clone of commit 4bcf49f, power bench
     - 21.79 uW with 100.00 nA of IREF delivered, inside the limit of 24 uW but above the 16 uW of the budget (11.16 uW on the schematic ring); the cause of the rise has not been traced; 21.57 uW in the CI run of commit 79d8adc
   * - full-scale conversion time, 255 nA and word 0
     - the same run, conversion bench
     - 4.704, 5.894 and 3.558 us at typical, slow and fast, inside the 6.5 us of the budget; in the CI run of commit 79d8adc the later READY of the row's two conversions came 4.714, 5.904 and 3.666 us after START
   * - CPU time of the whole CI
     - the same run
     - 89 minutes on 8 cores with 609 CPU-minutes, against the 45 minutes of the budget; the conversion bench's full-scale conversions took 298, 340 and 314 s of one CPU. The CI run of commit 79d8adc took 108 minutes with 750 CPU-minutes, and its full-scale conversions 375, 394 and 359 s, while as many as 15 ngspice runs were seen sharing the 8 cores. The CI run of commit f0df8dd, whose cell ratio bench runs each distinct deck of a corner once, took 96 minutes with 659 CPU-minutes, while as many as 25 ngspice runs were seen sharing the 8 cores
   * - trimmed code error at 16 and 16.25 nA, sinks' own currents
     - ``.ci/run`` on a fresh clone of commit 4a86dc2
     - 0.997, 0.994 and 0.996 LSB at typical, slow and fast with CCB (doc/failures/tl-iy-ramp-sag.md)

The README's results table was regenerated from the CI run of commit 5011ad1, which names the worst figure of every row on the drawn ring. That run ended in SIGNOFF OPEN. Its supply_shift row is met at every corner, after the change that the failure note "Whole circuit: the drawn ring's code moved 3 LSB over the supply at slow" describes. The release_offset row is missed at fast, 0.7145 LSB against 0.65, since its offset runs are resolved to 0.5 ns (doc/failures/release-offset.md, section 6), and stays on the pending list. The rows cell_ratio_drift and cell_ratio_supply are met at every corner, at −0.7113% and 0.5586% at worst, since the bench reads VOPEN from the charge a cell takes (doc/failures/cell-ratio-capacitor.md, section 5). The stretch row standby is missed at 170.35 nA, down from 203.1 nA after the tap buffer's output PMOS was lengthened to 0.26 um, and its split over the blocks is in doc/failures/cell-standby-crowbar.md, sections 4 and 5. That run took 76 minutes with 554 CPU-minutes, and the CI run of commit 4a86dc2, with the same figures, 83 minutes with 605 CPU-minutes.
