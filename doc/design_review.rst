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
     - Not built yet.
     - The ring is not drawn yet. The rule is kept in the pending list: once drawn, the build extracts the ring before the models configuration runs, and the trimmed, conversion and linearity benches use that netlist and fail without it.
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
