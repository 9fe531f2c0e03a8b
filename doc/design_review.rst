Design review
=============

The findings against the plan and the cases of its second reading, with the fix taken in the design and the test or run that covers each. Figures in the first three tables are from the schematic with estimated wire loads, and those of the last two name their netlist. The runs are described in ``doc/review_runs.rst``, and the rows are those of ``signoff/bakshift.toml``.

Findings against the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 28 7 27 17 17

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - Result
   * - R1
     - A slow part trimmed at 27 C from a mid-range code with a 3.2 % step cannot reach the f0 limit at 85 C.
     - blocker
     - Nominal code 13. End-code targets from the row (code 31 at ss at least 4.03 MHz, code 0 at ff at most 4.15 MHz). The LSB is 8.6 % of the code-0 current because S is lower than planned (R2).
     - trim bench prints code and untrimmed f0; ``make review-codes``; rows f0 and trim_reach
     - Monotonic at every corner. Without mismatch, code 31 at ss gives 4.125 MHz and code 0 at ff 3.559 MHz. With mismatch two of 16 ss samples reach only 4.012 to 4.014 MHz at code 31, under the 4.03 MHz target (N1). The largest step is 5.2 % (ss, code 0), over the 3.2 % budget, so trim_reach holds the landing error instead.
   * - R2
     - A unit at IC 9 to 12 tracks its tail current with S near 0.55, too weak for the trim range.
     - blocker
     - Input pair W=1 L=1.5 near gm/ID of 9 with gm R of 0.1. S stays below 0.6 at the top codes, so the DAC range was widened instead (R1).
     - ``make review-unit``
     - S is 0.47 at code 31 at ss and 0.53 at code 0 at ff, against 0.6. Budget missed. The trim range still holds (R1).
   * - R3
     - The poly body moves f0 at a held code by -3.25 % at 85 C.
     - major
     - A bleed on the trim input diode gives the reference current a share that rises faster than PTAT, so the unit's u stays flat. res_xhigh_po is not used.
     - row f0 at -20, 27 and 85 C and 1.62, 1.8 and 1.98 V; ``make review-drift``
     - At code 13 at tt, f0 moves -0.87 % at 85 C and -0.36 % at -20 C, and -1.48 % and +1.29 % at 1.62 and 1.98 V, each within the 2.0 % budget. Combined, and at ss and ff, the drift reaches about -4 % (N1).
   * - R4
     - All 160 units add their IM3 in band, so a unit sized for -40 dBc gives about -32 dBc.
     - major
     - Unit IM3 near -58 dBc at the codes the trim uses. The filter figure is held by rows im3 and im3_cold.
     - ``make review-unit``; rows im3 and im3_cold
     - Unit at -20 C and 1.62 V: -58.3 dBc at code 31 at ss. At code 0 it is -44.8 dBc at ss and -46.8 dBc at ff, up to 3.2 dB over the budget of -48 dBc, at a code that neither corner's trim uses. Filter: -51.2 dBc at tt, -51.9 dBc at ss, -42.3 dBc at ff and -20 C.
   * - R5
     - One degree of unit excess phase moves f0 by 1.5 % and a model without it misses the model row.
     - major
     - Small input pair. The model carries the unit phase as a second pole, fitted from the unit's Y21 at 4.092 MHz.
     - ``make review-unit``; row model_f0
     - -0.16 to -0.38 degrees at 5 MHz over codes 0 and 31 at ss and ff, over 0.3 degrees only at code 0 at ss. At the trimmed codes the model bench reads -0.17 to -0.20 degrees at 4.092 MHz, and model_f0 is 0.03 to 0.05 %.
   * - R6
     - With floating capacitors only, the common-mode node has too little capacitance and the loop of node 2 has little or no margin.
     - major
     - Grounded MIM of 2.5 pF per side at nodes 1 and 3 and 3 pF at node 2, bypassed sense resistors, vcmfb controlling a quarter of the load current through a 6:1 mirror.
     - row cmfb_pm at codes 0 and 31 for nodes 1, 2 and 3
     - 70 to 88 degrees in the development runs at the four corners of temperature and supply. The full run is in the results table of the README.
   * - R7
     - The planned CMFB fault leaves the circuit unchanged, an unwrapped phase hides a loop of the wrong sign, the loop was not measured at code 31, and a start-up time against the bench's own end value passes a dead reference.
     - major
     - Fault exchanges the amplifier's sense and vcm inputs. A margin is read only where the loop is negative feedback at low frequency. Codes 0 and 31. Start-up against the operating point found from a nodeset on the core. A second fault opens the start-up drain.
     - tests of the margin measurement in both signs and with a rising phase; faults cmfb_inputs_exchanged and bias_startup_open
     - Both faults caught in development runs: the exchanged inputs give -90 degrees or no regulation, and the open start-up device leaves the reference at zero for 30 us.
   * - R8
     - vcm at 0.85 V leaves the tail short of saturation at ss -20 C 1.62 V code 31.
     - major
     - vcm from an NMOS replica, 1.19 V at tt. The unit tail is W=8 L=4, because W=4 went into triode at code 31.
     - ``make review-headroom``
     - See ``doc/review_runs.rst``: at least 50 mV at ss -20 C 1.62 V code 31, ff 85 C 1.98 V code 0 and, since N3, at 85 C 1.62 V code 31 at ss and ff. Switches and start-up devices are not counted.
   * - R9
     - A step-by-one trim search on two cores takes CI over its 30-minute aim.
     - minor
     - Bisection with at most seven sweeps of 91 points.
     - ``make review-cpu``; the CI time
     - 0.85 CPU s a sweep, at most seven sweeps a search. The whole CI run took 21 to 24 minutes on 8 cores (see the README).
   * - R10
     - The error budget fed 0.5 % and 0.5 degrees as epsilon and theta gives 39.95 dB instead of 46 dB.
     - minor
     - epsilon is half the gain imbalance and theta half the phase imbalance.
     - known-answer test of the error budget (``tests/test_error_budget.py``)
     - 45.97 dB. Taking the full imbalances gives 39.95 dB, which the test would catch.
   * - R11
     - Trimmed benches rely on the mismatch draw surviving the switch from 27 C and 1.8 V to the run's condition.
     - major
     - Every trimmed bench does the search and the measurement in one ngspice run. The irr bench measures the rejection at 27 C and 1.8 V, switches, measures, switches back and prints the difference (redraw_db).
     - ``make review-redraw``
     - The rejection at 27 C and 1.8 V is the same before and after the switch in all four ss samples (redraw_db = 0).

Cases from the second reading
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 27 16 16

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - Result
   * - C1
     - No whole-filter bench uses the extracted section1, so layout coupling in the input cross-coupling can take image rejection below 30 dB with every check passing.
     - major
     - Once section1 is drawn, the trim, irr, noise, im3 and function benches run the whole filter with its extracted netlist and the binding rows are held to them.
     - every row of ``signoff/bakshift.toml``, which lists section1 with its layout
     - Built. With the extracted section1, irr is 44.0 dB worst of 48 samples and function_tt 47.7 dB (``doc/layout_results.rst``).
   * - C2
     - A fast part is trimmed near code 0 and its IM3 is worst cold, but the im3 row runs ff only at 85 C.
     - major
     - Row im3_cold runs every corner at -20 and 85 C at 1.62 V with the code held from the 27 C trim.
     - row im3_cold
     - -42.3 dBc at ff -20 C 1.62 V (code 3) in the development run.
   * - C3
     - A mismatch sample that runs out of trim range passes every row, because the irr bench prints only rejection.
     - major
     - The irr bench prints each sample's code and trimmed f0, and row trim_reach fails any sample outside 4.092 MHz ±2.5 % at 27 C and 1.8 V.
     - row trim_reach (16 samples a corner)
     - In the results table.
   * - C4
     - The output load is part of C3, and a trim with a different load moves f0 by about 5 %.
     - major
     - The pin table permits 0.5 to 1.5 pF per side, capacitive only, and the trim is run with the product's load. Rows f0_load and bw_load run the trim bench at both ends.
     - rows f0_load and bw_load
     - At tt: 3.99 to 4.18 MHz and at least 2.33 MHz over both loads, -20 and 85 C and 1.62 and 1.98 V.

Review of the changes to the plan
---------------------------------

The design departs from the plan in the CMFB tail (copied from vbn), the reference's ports, the trim LSB and step, the vcm level, the unit's device sizes and the permitted output load. A reviewer with no part in the design worked cases through these changes on the committed cells, with ngspice runs through the project's benches. Its findings and what was done with them:

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 27 16 16

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - Result
   * - N1
     - The reference and trim chain is shared by every unit, so its mismatch moves f0 of a whole part. At ss about 6 of 16 samples are below 4.092 MHz at code 31 and the lowest lands at 4.0135 MHz. With the combined temperature and supply drift (-4.15 % at ss 85 C 1.62 V), such a sample gives 3.875 MHz and 2.19 MHz of bandwidth.
     - blocker
     - Not fixed in this first cut. The rows f0_mismatch and bw_mismatch run the trim bench with 16 samples at -20 and 85 C, 1.62 V and 1.5 pF, so the case is measured. The named fixes are a lower supply sensitivity of the chain, larger devices in it and a trim range reaching further at the top.
     - rows f0_mismatch and bw_mismatch
     - Listed in the pending file with the figures of the run.
   * - N2
     - At code 0 to 3 at ff -20 C 1.98 V the trim's start-up assist stays on, adds 2.8 uA to the load bias and puts f0 13 % high.
     - blocker
     - Detect device W=8 L=1 and two pull-ups in series. The bench prints the current left in both start-up devices at code 0.
     - rows f0 and startup_assist_off
     - f0 of the ff part at -20 C 1.98 V is 4.061 MHz (-0.76 %), and the assist carries femtoamperes after the ramp.
   * - N3
     - vcm rises with temperature, which leaves the unit loads in triode at 85 C 1.62 V code 31 (-46 mV at ff) and the common-mode loop gain at 1.6 to 3.5.
     - major
     - Unit loads and their trim copies W=6 L=4. Headroom runs at 85 C 1.62 V. A floor of 20 dB on the loops' low-frequency gain.
     - ``make review-headroom``; row cmfb_gain
     - Loads at +53 mV (ff) and +83 mV (ss). The loop gain at ff 85 C 1.62 V code 31 is still 12 to 14 dB, listed in the pending file.
   * - N4
     - Documents out of date: the W=4 tail in the notes, the bias line capacitance in the trim, the results table not yet filled.
     - minor
     - Corrected.
     - none
     - Done.

The reviewer found the CMFB current bookkeeping, the common-mode margin at the hot and cold corners, the cold-end headroom, the trim step against the 2.5 % landing tolerance, the effect of the output load on image rejection and the mismatch draw across the condition switch sound. It did not check the power-up transients with the heavier vbn line, noise, IM3 and image rejection over samples at ss and ff, or layout.

Review of the first circuit and of the plan for the drawn core
--------------------------------------------------------------

The first transistor-level filter was read as a design review (D1 to D5), and the plan for the drawn section1 and the model was read by a reviewer with no part in it (E1 to E5). E2 to E4 concern the model, built later, and their results are those of the model review runs in ``doc/review_runs.rst``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 27 16 16

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - Result
   * - D1
     - A part held at its code moves about 3 % in f0 between 1.62 and 1.98 V, and with its landing error some samples fall under 3.8874 MHz.
     - major
     - The drift bench reads f0 at every combination of -20, 27 and 85 C and 1.62, 1.8 and 1.98 V at each corner's own code, so the supply and temperature parts are separated. The redesign of the reference and trim chain waits until the whole specification is built.
     - ``make review-drift``
     - Supply span 2.2 to 3.8 % at every corner, largest cold. Temperature span 0.8 to 1.3 % at tt, 1.5 to 2.9 % at ff and 3.1 to 4.3 % at ss. f0, f0_mismatch listed as pending.
   * - D2
     - The unit's and section1's estimated wire loads would be counted twice once section1 is extracted, and LVS refuses ideal capacitors.
     - major
     - The unit's drain wiring (1 fF a side) moved into the node estimates of section2 and section3. section1 lost its estimates. The unit's 0.5 fF on its tail, a common-mode node, was dropped. The link from section1 to section2 has 20 fF a side in the top cell.
     - section1 lvs; ``doc/layout_results.rst``
     - LVS matches. The drawn wiring was 0.5 pF, far above the estimate, and was taken back in the C1 arrays (see the design failures).
   * - D3
     - cmfb_loop opens only the I path's loops, while the drawn section's Q loop has its own parasitics.
     - minor
     - The bench opens all six loops at codes 0 and 31.
     - row cmfb_pm; bench tests of the loop opening
     - Worst 67.4 degrees (node 1, ff -20 C 1.98 V code 0) with the extracted section1, equal in the I and Q loops.
   * - D4
     - The about text of cmfb_gain says at least 10 dB, its limit is 20 dB.
     - minor
     - The text says 20 dB. The limit stays.
     - reading ``signoff/bakshift.toml``
     - Done.
   * - D5
     - The irr bench writes 27 and 1.8 where the trim constants exist.
     - minor
     - It uses TRIM_TEMP and TRIM_VDD, as does the section1 bench.
     - the irr bench in every sign-off run
     - Done.
   * - E1
     - The row pole trims section1 on its own pole, so a section with 14 cross units a path passes it.
     - major
     - The section1 bench prints the ratio of the pole's centre to its half bandwidth at the trim point, and own row pole_ratio holds it within 2 % of the schematic's figure at every corner (2.947 to 3.055).
     - row pole_ratio; hand runs in ``doc/review_runs.rst``
     - 14 units in both paths give 3.23 and 12 in one path 2.88 to 2.90 at every corner, both outside. The extracted section gives 2.985 to 3.004.
   * - E2
     - Node capacitances read from netlist values miss the MIM corner (179 to 237 fF a square) and every MOS capacitance, so a correct filter's model misses f0 by up to 2.7 %.
     - major
     - The model bench reads each node's admittance at 4.092 MHz in the whole filter at the run's corner and code, every other node held at AC ground, with the extracted section1 for node 1, and logs each capacitance beside 6.32, 12.64 and 6.32 pF.
     - model bench log; row model_f0
     - Node capacitances 6.37, 12.89 and 6.50 pF at tt, 7.16, 14.61 and 7.30 pF at ss, 5.64, 11.30 and 5.76 pF at ff. model_f0 0.03 to 0.05 % at the three corners.
   * - E3
     - One irr_db cannot hold both budget tests, since equation (31) gives 45.97 dB with no filter and divides by zero for an ideal filter, while (30) gives 0 dB and 48.8 dB.
     - major
     - ``model/error_budget.py`` prints irr_db from (31) and sir_db from (30), and irr_db is inf where H_MT is zero. The datasheet names the figure of each curve.
     - ``tests/test_error_budget.py``
     - 45.97 dB with no filter at 0.5 % and 0.5 degrees. An ideal Butterworth with no imbalance gives its own 48.97 dB in sir_db.
   * - E4
     - A capacitor count slip cannot move model_f0, because the model takes each capacitance from the patched section, and one unit at node 1 or 3 moves f0 only 1.26 %.
     - minor
     - The model fault drops two of section2's 26 cross-coupling units in both paths.
     - fault section2_cross_units_dropped on model_f0
     - The model sits 5.47 to 5.49 % above the transistors at the three corners of the clean-clone sign-off run of commit 2baa4a9 (code pinned at 31 at ss), so the fault is caught.
   * - E5
     - The extracted section1 renumbers its devices, so sample k of the extracted filter is a different draw from sample k of the schematic.
     - minor
     - The layout's effect is read from rows without mismatch, and the sampled rows are labelled as different draws.
     - ``doc/layout_results.rst``
     - Rejection without mismatch 47.43 dB on the schematic and 47.73 dB extracted at tt.

Crossings and the drawn section1
--------------------------------

The crossings of the specification's ranges were run as a review (``make review-crossings``, recorded in ``doc/review_runs.rst``). A reviewer with no part in the layout then read the drawn section1, its bench and rows, with its own ngspice runs on the extracted netlist.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 27 16 16

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - Result
   * - X1
     - Fast transistors with typical passives at 85 C and 1.62 V give a common-mode loop gain of 17.3 dB at code 31, under the 20 dB of cmfb_gain.
     - major
     - Not fixed. It is the cause already listed for cmfb_gain at ff (11.8 dB), the unit loads near the edge of saturation, at a code such a part does not use (it trims to 12). The redesign waits with D1.
     - ``make review-crossings``
     - Listed in the pending file under cmfb_gain.
   * - L1
     - The count change of the C1 arrays was judged against a schematic with no wire estimate. Against the old estimate the extracted node 1 is 0.8 % high at tt, +1.7 % at high and -0.2 % at low capacitors, since the wiring does not follow the MIM corner.
     - minor
     - Notes corrected. 22 floating and 11 grounded squares is still the nearest whole choice (one grounded square more gives -0.8 %). A node 1 error of 2 % moves the filter's f0 by 0.3 %.
     - row f0 at every corner; ``doc/layout_results.rst``
     - f0 at ff -20 C 1.62 V misses by 0.02 % with the extracted section1, listed with both figures.
   * - L2
     - The spares in the C1 arrays move each kind's centroid, which the layout's comment denied. The p and n halves sit 4.4 um apart on a 12 um pitch.
     - minor
     - Comment corrected. One spare of each kind must move its centroid in this row order. The effect is p against n, so common to differential conversion only.
     - section1 lvs and pex
     - Image leakage of section1 alone from its layout is about -82 dB.
   * - L3
     - The ratio held at 85 C and 1.62 V falls to 2.88 on a correct section, the same as a section with one unit missing.
     - minor
     - The row takes the ratio at the trim point, 27 C and 1.8 V, and the bench prints the held ratio apart.
     - row pole_ratio
     - Correct section 2.985 to 3.004 at the trim point, one-unit slips 2.88 to 2.90 and 3.23.
   * - L4
     - The top cell joins section1 to section2 with no wire load, once section1's own estimates were dropped.
     - minor
     - 20 fF a side on node 1 in the top cell, as the other nodes' routing estimate.
     - every filter row
     - In the extracted run.
   * - L5
     - The pending file still listed the layout, its fault and the extracted filter as not built, and row C1 of this table said the same.
     - minor
     - Both updated after the extracted runs. Rows for parts now built left the pending file.
     - reading signoff/pending against the clean-clone sign-off run
     - Done.

The reviewer found sound: the I and Q node 1 nets within 1 fF of each other, the vcmfb lines within 0.02 fF, the shorted dummies dropped by LVS, the planted fault caught by LVS for the wiring it changes, and the section1 bench's +f phasors, load, held node 2 and trim. It did not check whole-filter runs, antenna rules, wire resistance or mismatch samples.

Review of the model and the error budget
----------------------------------------

The plan for the behavioural model, its bench, the error budget and the model record was read by a reviewer with no part in it, before they were built. It checked the node equations and signs against the section generator, the differential basis of u, gout and C, the hold method (a full two-port network with Cgd feedthrough and an excess-phase pole gave the model within 0.08 % of the network), the H_S and H_M mapping against equations (13) and (14), and the known answer, and found them sound. Its findings:

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 27 16 16

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - Result
   * - M1
     - A second ``Ngspice`` object shares the one library of the process, so a first object's commands run on the second circuit, its errors go to the other log and no longer raise, and two filters stay loaded.
     - major
     - A bench keeps one ngspice run and replaces its circuit (``remcirc``) for the next deck. A second live object is refused.
     - ``tests/test_model.py`` (second object refused); model bench
     - The model bench loads the filter, the block deck and the model deck in turn in one run.
   * - M2
     - The mean less three sigma of a dB figure misreads its lower tail, and the worst of 1,000 samples is a different statistic from the worst of 16.
     - minor
     - The record gives the worst of 1,000, the 0.135 % point, and the 10, 50 and 90 % points of the worst of each group of 16, beside the transistors' worst of 16. The sigma from 32 pairs is uncertain by about 13 %.
     - ``tests/test_model.py`` (statistics of a known distribution); ``make model-record``
     - See the model record in ``doc/review_runs.rst``.
   * - M3
     - equation (31) divides by zero for a filter with no mirror and no front-end imbalance, before sir_db is printed.
     - minor
     - irr_db is inf there, and sir_db is printed.
     - ``tests/test_error_budget.py``
     - Passes.
   * - M4
     - A measured lead gives a negative pole, which grows in a transient, and a phase of exactly zero divides by zero.
     - minor
     - Below 1e-4 degrees of lag the model takes no pole. A lead is never made a pole.
     - ``tests/test_model.py`` (fit at -0.3, 0 and +0.05 degrees)
     - Measured lags are 0.17 to 0.20 degrees at 4.092 MHz, so no run takes the no-pole path.
   * - M5
     - The plan gave no place for the I/Q difference of a node's conductance.
     - minor
     - The model has one conductance a node, the average of the two paths, and the bench logs both.
     - model bench log
     - The paths agree to four digits at every node and corner.
   * - M6
     - Scaling the capacitor spread by square count misweights the grounded squares, which enter a differential node in series (4.6 % too high at node 2).
     - minor
     - The spread bench gives one square's absolute sigma, scaled by the square root of the floating squares plus one eighth of the grounded squares a side, over the node's measured capacitance.
     - ``tests/test_model.py`` (weights and draw scaling)
     - Passes.
   * - M7
     - Nothing drives vcm in a model deck, so its operating point is singular.
     - minor
     - The model deck drives vcm from a source.
     - model bench
     - No singular matrix in the model runs.
   * - M8
     - The fault's reason (the trim brings the transistors back) is wrong at ss, where the code pins at 31.
     - minor
     - The patch says the model sits about 5.5 % above the transistors at the trimmed code, which holds at any code.
     - fault section2_cross_units_dropped
     - Caught at every corner.

The reviewer did not check real Cgd and excess-phase values, OSDI parameter changes by ``alter``, or the bench's run time. The model bench takes about 45 s a corner.

Review of the drawn filter and of the f0 revision
-------------------------------------------------

The drawn filter was read as a design review (G1 to G4), one fresh review worked the plan of the f0 revision by arithmetic on the codes, drift and headroom runs (F1 to F5), and one fresh review worked the reference and trim cells of the revision in small decks of the bias, the trim and one unit at every corner, with mismatch samples (P1 to P5). Figures name their run in ``doc/review_runs.rst``.

.. list-table::
   :header-rows: 1
   :widths: 4 28 7 27 17 17

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - Result
   * - G1
     - Row f0 missed: 3.8866 MHz at ff -20 C 1.62 V with the extracted section1. A fast part landed 1.4 % low at code 3 and the held drift at low supply and cold took 3.6 % more.
     - blocker
     - Reference and trim chain redesigned (cascoded core and sinks, PMOS DAC into the tail diode, base and code currents of two temperature slopes, re-centred range).
     - row f0; ``make review-drift``
     - Met: worst 4.0044 MHz (ff 85 C 1.62 V) in the clean-clone run named in the README, f0_mismatch 3.9552 MHz, f0_load 3.9744 MHz. At ff the held drift is now positive cold (+0.4 to +1.0 % at code 1).
   * - G2
     - The common-mode loop gain fell lower at crossings of the ranges than at the corners.
     - major
     - Wider unit loads on a 5/8 share and a 3/8 vcmfb share with the CMFB diodes to match, vcmfb devices L=0.75.
     - row cmfb_gain at both temperature ends and supplies; ``make review-crossings`` with cmfb_loop at both ends of both ranges
     - Not met at code 31 hot at low supply: 15.9 dB at ff and 19.3 dB at tt at 85 C 1.62 V, at least 21.4 dB elsewhere. In the pending file with its analysis. The crossing runs are in ``doc/review_runs.rst``.
   * - G3
     - CI took 34 to 35 minutes on 8 cores on a clean clone.
     - minor
     - Time per bench measured. KLU for every bench but noise, the operating point straight to gmin stepping, one AC run a phasor sign in the spot figures. No row, corner, sample or condition removed.
     - clean-clone ``.ci/run`` time
     - 42 minutes before the change on the redesigned cells, about 17 minutes after (``doc/review_runs.rst``).
   * - G4
     - Node 1 carries about 0.8 pF of wiring a side that does not follow the MIM corner.
     - minor
     - Kept. The wider loads add about 0.17 pF a net, taken back by one grounded square a side.
     - ``doc/layout_results.rst``
     - Extracted node 1 nets 965 to 967 fF.
   * - F1
     - A base of 33 units leaves ss at code 31 near 4.03 MHz, and a slow sample below trim_reach.
     - blocker
     - Base 27 units, 2 a code step, binary, pins unchanged.
     - ``make review-codes``; row trim_reach
     - ss code 31 4.219 MHz, ff code 0 3.887 MHz, monotonic at every corner. trim_reach met (worst 4.1683 MHz).
   * - F2
     - Half of each drift span was booked, while f0 at tt fell at both temperature ends.
     - major
     - Each term is the largest one-direction change from the trim point. Base and code currents of separate slopes.
     - ``make review-drift`` at three corners
     - A curvature of about -1.25 % at both ends remains at the ss codes (see P5).
   * - F3
     - No room for a DAC cascode on vbp at ss -20 C 1.62 V, and bit switches in triode.
     - major
     - The DAC is PMOS (lvt) and sources into the tail diode, each bit cascoded and switched at its cascode gate, so no switch carries current. vbp is derived from vbn. No amplifier is added.
     - ``make review-chain``
     - Unit tail current -0.16 to -0.20 % and +0.14 to +0.18 % at 1.62 and 1.98 V at every corner (was -2.6 to -2.8 % and +2.4 to +2.6 %).
   * - F4
     - Lowering vcm's hot rise takes room from the tails, and more CMFB gain takes node 1's margin.
     - major
     - The fix went into the loads and the vcmfb share. vcm's hot rise was raised, not lowered (P3).
     - rows cmfb_gain, cmfb_pm, bias_startup
     - cmfb_pm at least 56.0 degrees. cmfb_gain not met hot at low supply (G2). Start-up within 5.3 us, assist off.
   * - F5
     - A re-centred base raises the top-code current hot.
     - major
     - Loads sized for it. Headroom read at the four points.
     - ``make review-headroom``
     - The loads keep their room. The CMFB input pair misses the 50 mV rule at code 31 at 1.62 V, listed in the pending file.
   * - P1
     - Mismatch of the shared chain: at ss code 31 two of 12 samples had u 6 and 8 % low (core current 7 to 10 % low with 75 mV across R, amplified by the bleeds), u sigma 2.9 %.
     - blocker
     - Core devices of four times the area, 24 devices on the degenerated side with R raised 1.5 times (about 115 mV across R), sinks of four times the area.
     - rows trim_reach, f0_mismatch, irr (16 samples a corner)
     - u sigma 1.6 % over 8 samples at ss code 28 in the small deck. trim_reach, f0_mismatch and irr met with 16 samples a corner.
   * - P2
     - Hot, the self-biased cascodes of the core and of the trim references ran out of room (xpc2c 58 mV into triode at ff 85 C).
     - major
     - Drops reduced to 80 kOhm in the core's PMOS branch and 40 um in the trim.
     - small deck at four points; ``make review-headroom``
     - At least 81 mV in the small deck at ss -20 C 1.62 V, ff 85 C 1.62 V, ff 85 C 1.98 V and tt 85 C 1.62 V.
   * - P3
     - The unit tail at ff 85 C 1.62 V code 31 had 23 mV beyond saturation.
     - major
     - The vcm replica's PTAT drop raised by 19 %, so vcm rises about 60 mV more. The wide loads leave the room.
     - ``make review-headroom``; row cmfb_pm
     - At least 59 mV at ff 85 C 1.62 V code 31 in the whole filter. The higher vcm costs the CMFB input pair its room there (G2, F5).
   * - P4
     - The ff step from code 0 to 1 is 4.5 %, so a part there lands up to 2.25 % off.
     - minor
     - None. A larger base shortens the reach at ss, which F1 needs.
     - ``make review-codes``
     - Largest step 4.5 % at every corner, code 0 to 1.
   * - P5
     - The temperature term is over 1.0 % at the codes that parts use.
     - minor
     - None in this revision. The curvature comes from a current linear in temperature feeding a unit whose gm needs a convex one at the top codes.
     - ``make review-drift``
     - Listed with its figures in the pending file.

Review of the plan beyond the specification
-------------------------------------------

A fresh review read the plan's part beyond the specification (the first release, the drawn ladder and the on-chip trim search) against the specification and the runs of the time, by arithmetic on their figures and the kit's model cards. Its findings H1 to H5 and the fix taken in the plan are below. H1 belongs to the first release and H2 to the drawn ladder, and both are built. H3 to H5 belong to the trim search, whose analog part (the replica resonator and its comparator) is built and whose logic is not. The rows K1 to K3 and K8 were found while H1 was built, and K4 to K7 by a fresh review of the built change (the lvt pair, the wider tails, the replica drop and the redrawn unit), which read the cells, the layout script and the headroom bench and made three single-corner runs of its own. That review also found K3, before the narrow fingers.

.. list-table::
   :header-rows: 1
   :widths: 4 28 7 27 17 17

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - Result
   * - H1
     - At ff 85 C 1.62 V code 31 the unit tails keep 48.2 mV, and both ways of freeing the CMFB input pair leave the tails' VDS where it is, so the 50 mV rule fails on the tails.
     - major
     - lvt input pair in the unit and in the vcm replica, two W=0.5 L=1.5 fingers a side, the CMFB pair standard. Tails W=10 L=4 with the trim's tail diodes, the vbp half-tail copies and the CMFB's tail copy scaled alike. The replica's PTAT drop 10 % shorter.
     - ``make review-headroom`` at the four points; row cmfb_gain at codes 0 and 31 at both ends of both ranges; row cmfb_pm
     - Every MOS at least 66 mV beyond saturation at the four points (tails 66.1 mV, CMFB pair 75.4 mV at ff 85 C 1.62 V code 31, extracted section1). cmfb_gain at least 23.9 dB and cmfb_pm at least 54.7 degrees in the clean-clone run named in the README. At the crossings the CMFB pair keeps at least 134.9 mV at the code the part uses.
   * - H2
     - Once sections 2 and 3 are drawn, the faults that patch only ``cells/cmfb.spice`` and ``cells/section2.spice`` change the LVS reference and nothing simulated.
     - blocker
     - A fault in a drawn block patches its drawing and its schematic in one patch and rebuilds the layout. The unit counts live in one table read by the section generator and the drawing scripts.
     - faults cmfb_inputs_exchanged and section2_cross_units_dropped of ``signoff/bakshift.toml``, each with ``build = "make layout"``, in the clean-clone run named in the README
     - Built: the CMFB input exchange patches ``layout/helpers.tcl`` and ``cells/cmfb.spice`` together, and the count slip patches ``cells/ladder.txt``. With all three sections extracted cmfb_inputs_exchanged was caught by cmfb_pm (0 degrees at all 12 points, the loops do not regulate) and section2_cross_units_dropped by model_f0 (5.48 to 5.79 %, against at most 1.5 %).
   * - H3
     - The searched code can flip to the other neighbour near a midpoint, so the sum of the target errors (k, count, load, compression) far exceeds the landing rule.
     - major
     - The target error budgeted as a sum: k within 0.25 %, final count 0.1 %, compression 0.1 % at about 6 mV a side, the target at 1 pF, and search-mode rows at 0.5 and 1.5 pF.
     - row k_spread (k at the trimmed code in every irr sample, 16 a corner at tt, ss and ff) and row replica_pull (codes 0 and 31 at every corner), both on the extracted replica and ladder; the search-mode rows at both load ends
     - The analog terms are built. k's design value is 1.01530, read at tt (``rtl/replica_k.svh``), with -0.06 % at ss and +0.08 % at ff before mismatch (``doc/design_notes.rst``). In the clean-clone run of commit 0f3f0cc k_spread spanned -0.249 to +0.302 % (one ff sample outside) and replica_pull -0.183 to +0.140 %, both unmet and listed in the pending file; the rows now run from ``review/replica.toml``. The count term and the landing with the searched code belong to the search logic and the search-mode run, not built yet (pending file).
   * - H4
     - The whole circuit in search mode with windows of reference cycles needs about 44 CPU minutes a corner.
     - major
     - Reciprocal counting, short counts for the bisection and longer ones for the final comparison, at most 250 us in all.
     - the replica's benches (replica, replica_start, replica_power) and the irr bench with the replica, with their CPU time in the clean-clone run; the search-mode run at each corner
     - The replica's part is built. Its rows cost about 160 CPU minutes and took the filter's spec group to 53 minutes on 8 cores in the clean-clone run of commit 0f3f0cc, so they run from ``review/replica.toml`` outside CI, which the pending file says. The search-mode run is not built yet (pending file).
   * - H5
     - A search at power-up at one temperature end, then run at the other, adds the whole drift span to the landing error.
     - major
     - The trim rule stays the search at 27 C and 1.8 V with the code held, and the field use is stated with its measured range.
     - search-mode f0 rows with the code held; a field record at the ends; the replica's own resonance after its own trim, held at each corner's supply and temperature (row pole of ``signoff/replica.toml``)
     - The replica row is built and met (SIGNOFF PASS of ``signoff/replica.toml`` in the clean-clone run of commit 0f3f0cc). The search-mode rows and the field record need the search logic and are not built yet (pending file).
   * - K1
     - The headroom bench counted only nfet_01v8 and pfet_01v8, so every lvt device of the reference and the trim was missing from its table, and the P2 figures of the self-biased cascodes came from the small deck alone.
     - major
     - The bench counts all four kinds, leaves out the units of trim bits that are off, and lists the worst of each device by its cell.
     - ``tests/test_benches.py``; ``make review-headroom``
     - The lvt cascodes keep at least 77 mV at the four points.
   * - K2
     - At the mixed corner with slow NMOS and fast PMOS (fs) at 85 C the lvt PMOS cascodes of the core and of the trim references keep only 16 to 30 mV, because the kit moves the lvt PMOS threshold by 155 mV there, and their gates are set by a fixed resistor drop that does not follow it.
     - major
     - None in this revision. The rows are met at the sign-off corners, where these cascodes keep at least 77 mV. A cascode bias that follows the lvt threshold belongs to a revision of the reference.
     - ``make review-mixed``
     - Listed with its figures in the pending file.
   * - K3
     - A single W=1 L=1.5 lvt device a side has 1.6 times the output conductance of the standard pair at the same current, so section1's own row pole_ratio fell to 2.931 at ss (extracted) against at least 2.947.
     - blocker
     - Two W=0.5 L=1.5 lvt fingers a side, which have 1.25 times the standard pair's output conductance at about the same gm and gate area. A W=1.33 L=2 pair restored the ratio but nearly doubled the excess phase, and was not kept.
     - row pole_ratio of ``signoff/section1.toml``; ``make review-unit``
     - pole_ratio 2.960 at ss, 2.971 at tt and 2.968 at ff extracted (2.968 to 2.974 on the schematic), excess phase -0.13 to -0.30 degrees at 5 MHz at the end codes.
   * - K8
     - A control command longer than 1023 characters is cut by the shared library without a terminator, so a long save line of the headroom bench failed at random, and a command that happened to parse would have run something else.
     - major
     - Save lines filled up to 1023 characters, and the wrapper refuses a longer command.
     - ``tests/test_benches.py``; every headroom run
     - The four points, the mixed corners and the crossings ran without the failure after the change.
   * - K4
     - The vcm figures of the pin table and the datasheet (1.28 V at typical) were those of the standard pair, about 0.17 V above the new vcm, which the mixer takes as its output common mode.
     - major
     - vcm measured again and the README pin table, the datasheet and the design notes set to it.
     - headroom bench at tt, ss and ff (``make review-headroom`` and a tt run)
     - 1.11 V at tt 27 C 1.8 V, 1.07 V at ss -20 C 1.62 V, 1.19 V at ff 85 C 1.98 V.
   * - K5
     - With the W=1 lvt pair and a base of 25 units, fast parts trimmed to codes 1 and 2, where the step from code 0 to 1 was 4.93 % at ff, and the worst trim_reach sample sat 0.35 % from its floor.
     - minor
     - The narrow fingers brought u back near the standard pair's, and the base went back to 27 units.
     - ``make review-codes``; row trim_reach
     - Largest step 4.56 % (ff, code 0 to 1), so a part in range lands within 2.28 %. trim_reach worst 4.0019 MHz (ff sample 7), 0.3 % above its floor, about where it stood with the standard pair (4.0239 MHz before the tails and the lvt pair).
   * - K6
     - The unit cell grew by 2 um, so section1 is 403 by 272 um, while the README, the datasheet and the notes said 268 um, and the layout picture was the old one.
     - minor
     - Sizes corrected and the picture drawn again by ``make layout-png``.
     - ``doc/section1_layout.png``; area figure of ``signoff run signoff/section1.toml``
     - 109,687 um2, 403 by 272 um.
   * - K7
     - The headroom bench grouped extracted devices by cell, type and size only, so CMFB devices of section1 shared a line with unit devices of the same size, and in schematic runs, where gm_unit and cmfb are defined twice, it listed every unit and CMFB device twice. The minimum it reports was not affected.
     - minor
     - Extracted devices are grouped by gate net as well, and a subcircuit defined again replaces the earlier definition.
     - ``tests/test_benches.py``
     - Both cases have a test that passes.

Review of the drawn ladder
--------------------------

A fresh review read the drawn ladder (the drawing helpers, the section2 and section3 scripts, the ladder table, the section configurations and their bench, the moved faults and the records) against the plan's part "The whole ladder drawn", on commit 6f802d1, with its own reading of the extracted netlists. Its findings L1 to L9 and what was done with them:

.. list-table::
   :header-rows: 1
   :widths: 4 28 7 27 17 17

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - Result
   * - L1
     - section3's grounded capacitor is half of section1's, so the node 3 common-mode loop is lightest at 0.5 pF a side, the low end of the permitted load, while cmfb_pm and cmfb_gain run only at 1 pF.
     - major
     - The loops were run at 0.5 pF at every point of the cmfb_pm row. No change was needed.
     - ``make review-light-load``
     - Node 3 loses 1.3 to 1.6 degrees and keeps at least 61.0 degrees. The worst loop stays node 2's, 56.2 degrees at ff 1.98 V, as at 1 pF, and the low-frequency gain at least 23.9 dB.
   * - L2
     - The headroom bench's printed probes took the first section2 devices of the CMFB pair's size and of the unit tail's size and gate, which in the extracted netlist were the Q path's CMFB pair and could be a CMFB bias device. The reported minimum was not affected.
     - minor
     - The probes match the extracted nets: the pair shares ``xcmi_tail``, and a unit tail's drain is not a CMFB net.
     - ``tests/test_benches.py``, with the Q pair and the CMFB bias device listed first
     - Both probes pick the intended devices in the test and in the extracted netlist of the sections.
   * - L3
     - At ff C3/C1 sits 1.13 % from the synthesis ratio, over the 1 % aim.
     - minor
     - None. The 0.5 pF of differential load does not follow the MIM corner, which moves C3 against C1 by 1.7 % from ss to ff, and one grounded pair moves C3 by 1.6 %, so whole squares cannot centre the spread.
     - model bench node capacitances (design notes, drawn sections); rows f0, bw, irr
     - tt +0.19 %, ss -0.62 %, ff +1.13 %. Every row met at ff in the clean-clone run named in the README.
   * - L4
     - An outer group of odd count in the ladder row went one unit more to the right, so the row lost its mirror symmetry unseen, and a row given more units than slots dropped units without a word.
     - minor
     - The row helpers stop the drawing with an error for an odd outer group and for a row without an equal dummy count of at least one at each end.
     - a drawing with section3's g3 at 3 units and one with section1's cross group at 14, made once by hand
     - Both drawings stopped with the error. The three sections' GDS are the same as before the change, cell by cell and layer by layer (KLayout layout comparison).
   * - L5
     - The section bench's load of next units (4, 8 and 4 a path) was written into the bench, so a changed count in the ladder table would leave it behind.
     - minor
     - The bench counts the units that the other sections drive from the node, from the ladder table.
     - ``tests/test_benches.py`` (a table of other counts, and the fixtures' 4, 8 and 4)
     - Test passes.
   * - L6
     - The comment of section3's array gave the reason for the row order of an earlier count of 5 grounded squares.
     - minor
     - Comment written for 6 grounded squares a kind, 3 a row, and 11 a floating half over two rows.
     - the array check of the drawing helpers, which compares every kind's count with the table
     - Drawing unchanged.
   * - L7
     - The section generator said it wrote a file only on a change so that make rebuilds no layout, but no make rule builds a layout from a schematic.
     - minor
     - Comment corrected: an unchanged table leaves the committed schematics untouched, time stamps too.
     - none, a comment
     - No change of behaviour.
   * - L8
     - The README, the datasheet, the layout results and the datasheet data script still said that only section1 is drawn.
     - minor
     - All set from the clean-clone run of the drawn ladder, and the README's block table says which blocks are drawn.
     - the clean-clone run named in the README
     - Figures and pictures of that run.
   * - L9
     - ``signoff/section2.toml`` and ``section3.toml`` include no locked limits.
     - minor
     - None. The locked limits hold rows for the whole filter and for section1 only. The two configurations copy section1's corners and judge the specification's f0 window as an own row, and each says so.
     - ``signoff run`` on both configurations
     - SIGNOFF PASS on both in the clean-clone run.
   * - L10
     - Found while the records of the drawn ladder were made, not by the review: with all three sections extracted f0 at a given code is about 1 % lower at tt than with section1 alone, and code 31 at ss reaches only 4.141 MHz, so 7 of 16 slow samples trim to code 31 and 4 of them stay below 4.092 MHz (lowest 4.063 MHz).
     - major
     - None in this change. The rows are met; re-centring the range by the trim's base and step is a redesign of the trim, left to its next revision.
     - rows trim_reach and f0_mismatch; ``make review-irr`` and the codes run of ``make datasheet``
     - trim_reach worst 4.0169 MHz (ff), f0_mismatch worst 3.906 MHz. Listed with its figures in the pending file.

Review of the replica resonator
-------------------------------

A fresh review read the replica, its comparator, its benches and rows, the measurement functions and their tests and the design notes against the plan's part "On-chip trim search", on commit 158c3c5, by reading the files and the development runs' logs, with no simulation of its own. Its findings R1 to R8 and what was done with them:

.. list-table::
   :header-rows: 1
   :widths: 4 28 7 27 17 17

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - Result
   * - R1
     - The replica did not start in 2 of 4 tt mismatch draws, yet no replica row ran mismatch samples, and k_spread reads the resonance with the limiter off, so CI stayed green on a block that fails in many parts.
     - blocker
     - Row replica_start_mismatch: the start at tt 27 C 1.8 V code 13 in 8 mismatch samples. The redesign that keeps the preamplifier's offset out of the limiter is not done in this change.
     - row replica_start_mismatch of ``review/replica.toml``, in the clean-clone run of commit 0f3f0cc
     - Unmet: no oscillation in 7 of 8 samples. Listed in the pending file with its figures.
   * - R2
     - Pull and clock were read over 10 to 14 us while the start may take 20 us, so at ss code 0 they came from an oscillation still settling, and 4 us held only 9 cycles at 2.26 MHz.
     - major
     - The run is 20 us and the window its last 6 us (13 cycles at 2.26 MHz). pull_pct is given only where the envelope settled before the window, and the bench says so where it did not.
     - ``benches/replica.py``; row replica_pull
     - Built. A point that has not settled leaves replica_pull unmeasured there, which fails the row.
   * - R3
     - The start compared every cycle with the run's last one, so a slow envelope read just under the run's length and passed, and 10 ns steps read sampled peaks up to 2.8 % low.
     - major
     - The start is read on the quadrature envelope, the magnitude of I + jQ, which has no ripple at the oscillation frequency, and an envelope whose trend still moves by a quarter of the band over the last 3 us is not settled. The bench then gives the run's length as a lower bound.
     - ``tests/test_measure.py`` (first-order envelope, last excursion in both orders, a 40 us envelope growing and decaying, a dead and a short run)
     - Tests pass. replica_start is unmet at the low codes, listed in the pending file.
   * - R4
     - The amplitude reached 26 mV differential at ff code 31 against the plan's 6 mV a side, with no row on it, and the notes said the pull met its budget and that the replica met its rows.
     - major
     - Row replica_amplitude (at most 12 mV differential peak). The notes now give the extracted pull and the unmet rows.
     - row replica_amplitude
     - Unmet at the top codes, listed in the pending file.
   * - R5
     - The kick is about 19 mV differential, not 5 mV, above the settled amplitude at code 0, so the start row times the kick's decay there.
     - minor
     - Text corrected in the schematic and the notes. The start from a small signal is what the mismatch row judges.
     - none, a comment
     - No change of behaviour.
   * - R6
     - The comparator is a schematic beside the drawn replica, and its routing on the preamplifier's outputs will move the lag again.
     - minor
     - None in this change. The design notes say that the figures leave that load out. Drawing the comparator into the replica's cell belongs to the replica's redesign.
     - none
     - Open, in the design notes.
   * - R7
     - The trapezoidal correction was checked only on an ideal ring.
     - minor
     - The notes record the schematic check at tt code 13: +0.0109 % on 2.5 ns steps against +0.0108 % on 1 ns steps, both corrected.
     - development runs of the replica bench named in the design notes
     - Recorded.
   * - R8
     - The clock row compared mean frequencies, so a missed and an extra edge could cancel.
     - minor
     - The clock's rising edges are counted in every cycle of the replica's oscillation over the start bench's last 8 us, and row replica_clock asks for no cycle with other than one edge.
     - ``tests/test_measure.py`` (one edge a cycle, a missed edge, an extra edge, both in different cycles, no edges)
     - Tests pass.

The reviewer found sound: the sequence of the AC injection against the cross-coupling, the sign of the Q pair's phase advance, the polarity of the limiter and of the loss-cancelling pairs, the parked lines, k read in the same draw and at the same code and trim point as the filter's trim, the pole window of ``signoff/replica.toml``, the NMOS pass device on vbp, the meters' signs and the off window. It did not check the drawing, the extracted netlist, noise or jitter.

Later findings
--------------

Faults found in the committed files after the first release, with the fix taken.

.. list-table::
   :header-rows: 1
   :widths: 4 28 7 27 17 17

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - Result
   * - S1
     - Two 0 V sources, current probes left in the trim schematic, stood between the reference's outputs and the cascode gates, ideal elements inside the IP.
     - minor
     - Removed, gates joined to the ports.
     - ``tests/test_netlists.py``
     - Passes. Trim at tt unchanged.
   * - S2
     - The datasheet and README gave the open items as they stood before the replica landed.
     - minor
     - Both sentences now state what is open.
     - none, a reading
     - Corrected.
   * - S3
     - The headroom bench left out every instance with an end-of-line comment, nine devices of the reference and the trim.
     - minor
     - The shared netlist reader drops such comments before joining lines; the netlist check uses it.
     - ``tests/test_benches.py``; headroom at the review points
     - Passes. At least 91.4 mV on them.
