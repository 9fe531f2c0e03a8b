Design notes
============

These notes describe the first transistor-level Bakshift filter and where it departs from the plan's budgets. Figures come from the command benches named beside them. Those from before the layout come from the schematic with estimated wire loads, and the later ones from the drawn sections, extracted, as each says. The review runs that back the review table are in ``doc/review_runs.rst``.

Transconductor unit
-------------------

The unit is a source-degenerated lvt NMOS pair (W=1 L=1.5, 3.3 kOhm poly per side) on a W=10 L=4 tail, with split PMOS loads. Five eighths of the load current comes from W=20 L=4 devices on vbp, which the trim sets in proportion to the tail, and three eighths from W=3 L=0.75 devices on the node's vcmfb line. The tail and the loads are wide for their current so that both stay saturated at code 31 with vcm at its cold and hot values. The pair is lvt so that vcm sits lower, which gives the CMFB input pair its room (see the section on that room below). The loads are wide and the vcmfb share is large for the common-mode loop gain at ff 85 C 1.62 V and code 31. With W=6 loads and a quarter share, the loads sat about 50 mV from triode there, and their output conductance held the loop gain near 11 dB. The pair runs near gm/ID of 9, where the unit's excess phase at 5 MHz stays between -0.16 and -0.38 degrees and its two-tone IM3 at 25 mV per tone is -45 to -64 dBc over the codes and corners.

The design takes a lower tracking slope than the plan's budget of S of at least 0.6. S is 0.43 to 0.66 over the codes and corners, so the trim needs a wider current range. The LSB is therefore 7.4 % of the code-0 current (2 of 27 DAC units) instead of 5 %, and the largest f0 step is 4.3 to 4.6 % at the three corners (4.1 to 4.9 % at the crossings), from code 0 to 1, against the plan's 3.2 %. The steps fall to 1 % at the top codes. The trim_reach row and the trim-code sweep check that every part still lands within 2.5 % of 4.092 MHz.

Common-mode feedback
--------------------

Each node and path has its own amplifier. Two 520 kOhm poly resistors, each bypassed by 100 fF, sense the output common mode. An NMOS pair (W=1 L=0.5) compares it with vcm and drives four W=3 L=0.75 diodes, so that each unit's vcmfb device mirrors exactly 3/16 of its tail current at balance. A rise of the output common mode raises vcmfb and cuts the PMOS share.

The input pair's drain on vcmfb is the tightest point of the amplifier at low supply, because vcm rises hot for the unit tails and vcmfb sits one PMOS VSG below vdd. The pair is short for its higher threshold, which lowers the tail node by about 45 mV against W=2 L=1 at the same W/L and gm. Its offset is about twice that of the larger pair, and only moves the output common mode.

The amplifier's tail is copied from vbn through a second mirror, at 1.5 times the unit tail current. It tracks the trim code, so the balance holds at every code. The plan's port list gives the amplifier a separate bias input from the reference. It was dropped because a tail on a fixed current leaves the loop unbalanced at one end of the trim range, and a tail sitting directly on vbn needs about 220 mV at ss and code 31.

Bias and trim
-------------

The reference is a beta multiplier near weak inversion with both sides cascoded. Its PMOS pair and cascodes are lvt devices, because a standard PMOS needs about 1.24 V cold at these densities and leaves no room for a cascode at 1.62 V. A 80 kOhm drop in the diode branch biases the PMOS cascodes, and a 150 kOhm drop lifts n1c above n1 for the NMOS cascode on the degenerated side. The degenerated side is 24 copies of the diode over about 55 kOhm, so about 115 mV stands across R, and the core devices are four times the area of the first cut, because the core's mismatch moves every unit together. Two cascoded NMOS copies of the core sink the base and the code reference currents from the trim. The NMOS replica for vcm stacks the unit's input device (lvt, as in the unit) and degeneration on a PTAT drop that stands in for the tail VDSat plus about 60 mV at the top code hot.

The trim is a PMOS DAC of lvt W=4 L=8 units that sources straight into the tail diode (three copies of the unit tail), so each unit carries a third of the DAC current. The base is 25 units and a code step 2 units, binary over five bits. Each bit's units share one cascode, and a bit is switched at that cascode's gate: an NMOS pass device gives it the reference's cascode bias, and a PMOS pull-up takes it to vdd. No switch carries current, and every unit's drain sits at the reference diode's drain voltage. vbp is derived from vbn by five half-tail copies sinking from eight copies of the unit load, so each load carries 5/16 of its tail. Its precision does not matter, because the CMFB share trims the load current.

The base and the code units are mirrored from separate reference diodes, each with its sink current less a bleed of VSG/R from vdd. The bleed falls with temperature, so a diode's current rises faster than the PTAT sink. The code reference bleeds more (420 um of poly against 1000 um) and is 6.6 units wide against the base reference's 10, because the unit runs nearer moderate inversion at the top codes, where its gm needs a steeper current. Without that, f0 at a held code rose with temperature at the low codes and fell at the top codes by up to 5 % over the range.

A start-up assist pulls vbp down until vbn is up, because the tail copies alone slew the wider vbp line too slowly. Its detect device is wide enough to hold the assist off at code 0 at ff -20 C 1.98 V, where vbn is lowest, and the row startup_assist_off checks the current it leaves after each supply ramp.

With the redesigned chain the unit tail moves -0.2 % and +0.2 % between 1.62 and 1.98 V at every corner, against -2.7 % and +2.5 % before (``doc/review_runs.rst``). In the whole filter the supply still moves f0 by 0.6 % at 27 C and up to 1.1 % at 85 C, which comes from the units and not from the chain.

Open points at the corners
--------------------------

A second review of the first circuit worked the trim through mismatch and combined drift, and the rows f0_mismatch, bw_mismatch and cmfb_gain were added for what it found. The redesigned reference and trim (attempts 4 to 7 below) closed the f0 rows. What stays open is listed in the pending file with its figures.

- The drift table at a held code reaches -2.45 % at ss -20 C 1.62 V (code 30), against +-1.5 % of the trimmed f0. Before the lvt input pair it reached -1.99 % at ss 85 C 1.62 V and -1.71 % at tt 85 C 1.62 V. With the lvt pair the hot end at low supply stays within -0.38 %, and the cold end of ss grew from -1.61 % to -2.45 %. The curvature and the units' supply sensitivity are described with the attempts.
- At the mixed corner with slow NMOS and fast PMOS at 85 C the lvt PMOS cascodes of the reference keep only 16 to 30 mV (see the review runs).

Drawn sections
--------------

The three ladder sections are drawn by ``layout/section1.tcl``, ``section2.tcl`` and ``section3.tcl`` from the kit's Magic device generators, and ``make layout`` builds them into ``build/layout/``. Every cell and every drawing step they share (the unit and its dummy, the CMFB amplifier, the capacitor array, the rows, buses, trunks and labels) is in ``layout/helpers.tcl``, and each section's script holds only its placement and its wiring.

The unit and capacitor counts of every section live in ``cells/ladder.txt``. ``cells/make_sections.py`` writes the section schematics (the LVS references) from it, and the drawing scripts fill their unit rows and check their capacitor arrays against it, so a changed count moves the schematic and the drawing together. The behavioural model keeps the synthesis counts of its own and never reads the table.

.. list-table::
   :header-rows: 1

   * - Section
     - Size (um)
     - Units a path
     - Rows (slots)
     - Array inside the ring
     - Squares a path, floating and grounded a side
   * - section1
     - 403 by 272
     - 25
     - 28 cross, 28 ladder
     - 6 by 8
     - 22 and 10
   * - section2
     - 718 by 272
     - 34
     - 54 cross, 18 ladder
     - 15 by 8
     - 49 and 15
   * - section3
     - 427 by 267
     - 21
     - 28 cross, 18 ladder
     - 7 by 8
     - 22 and 6

The matching is the same in all three:

- The cross-coupling units of both paths alternate in one row with a dummy unit at each end. The ladder units alternate in a second row, the group fed from outside the node in the middle and the other split evenly to both sides, with dummies at the ends. An even alternation makes the mirror image of every I unit its Q twin.
- The I parts lie on the left and the Q parts are mirrored on the right. Each path's array is common-centroid in a ring of shorted dummies, and the Q array is the mirror of the I array. The floating capacitor is two anti-parallel halves in rows of equal number, and the schematic gives the odd floating square to the p-n half.
- The node buses run the whole row between vss shields, so I and Q see the same neighbours.

In section2 the long cross row leaves room for both arrays and both CMFB amplifiers under it. Its grounded squares take the middle rows, because 15 squares cannot be shared evenly between two rows, and every other grounded square is a spare. In section3 the output load of 0.5 to 1.5 pF a side is part of C3, so its grounded share is set for the 1 pF a side that the trim uses (6 squares against section1's 10), and the outputs are labelled as the filter's output pins.

The spares of each node were set from the node capacitances that the model bench reads by AC admittance on the extracted netlists, with every other node held (``signoff sim signoff/bakshift.toml model --samples 0``). The drawn node 2 carried about 0.8 pF more than its estimated wiring, mostly the 700 um node buses of the long row, so section2 lost 4 floating squares (53 to 49). Node 3 gained one grounded square a side (5 to 6). The model bench's node capacitances before and after:

.. list-table::
   :header-rows: 1

   * - Corner
     - C1 (pF)
     - C2 (pF)
     - C3 (pF, with 1 pF a side)
     - C2 / 2 C1
     - C3 / C1
   * - tt, drawn first cut
     - 6.5845
     - 13.9588
     - 6.4928
     - +6.00 %
     - -1.39 %
   * - tt
     - 6.5844
     - 13.1265
     - 6.5968
     - -0.32 %
     - +0.19 %
   * - ss
     - 7.3619
     - 14.7352
     - 7.3163
     - +0.08 %
     - -0.62 %
   * - ff
     - 5.8608
     - 11.6289
     - 5.9270
     - -0.79 %
     - +1.13 %

The ratios hold within 1 % at tt and ss. At ff C3 sits 1.13 % high, because the 0.5 pF of differential output load does not follow the MIM corner that moves the squares by -13 %, and it moves C3 against C1 by about 1.7 % from ss to ff. A spare square moves C2 by 0.8 % and C3 by 1.6 % (one grounded pair), so the tt ratios are as close as whole squares allow. The I and Q node capacitances agree within 0.01 % at every node. The extracted wiring capacitance of each node net, summed over the coupling capacitors of the extracted netlists of the clean-clone run named in the README (device capacitances not included):

.. list-table::
   :header-rows: 1

   * - Node nets
     - I path p, n (fF)
     - Q path p, n (fF)
     - vcmfb line I, Q (fF)
   * - node 1
     - 991.4, 989.3
     - 992.1, 990.0
     - 356.0, 356.0
   * - node 2
     - 1510.1, 1515.1
     - 1510.7, 1515.7
     - 535.4, 535.4
   * - node 3
     - 903.2, 905.1
     - 903.8, 905.7
     - 309.0, 308.9

``signoff run`` on ``signoff/section1.toml``, ``section2.toml`` and ``section3.toml`` checks each section's DRC, LVS and extraction and judges it alone on row pole: the centre of its node's complex pole after a trim at 27 C and 1.8 V, held at the corner's supply and temperature. The bench ``benches/section_pole.py`` drives the node's inputs from the neighbouring node's side and holds the other neighbour at vcm, and it loads the node with the gates of the units that the other sections drive from it (and section3 with 1 pF a side). Node 2 has no termination, so its peak is about 150 kHz wide at -3 dB and its centre is read again from a 5 kHz sweep around the coarse peak. section1 keeps its own row pole_ratio. In the clean-clone run named in the README the poles lie at 3.9835 to 4.1965 MHz for section1, 3.9874 to 4.1835 MHz for section2 and 4.0088 to 4.1483 MHz for section3, ss lowest and ff highest in each, all inside the window (extracted).

With all three sections extracted f0 at a given code is about 1 % lower at tt than with section1 alone drawn (untrimmed 4.2818 against 4.3255 MHz, and tt trims to code 11 instead of 10). The top of the trim range is then short at ss: code 31 reaches 4.141 MHz there, 1.2 % above 4.092 MHz, and in the clean-clone run 7 of the 16 ss samples trim to code 31, 4 of them below 4.092 MHz (lowest 4.063 MHz, -0.72 %). Every row holds, but the trim's aim that every part has a code on either side of 4.092 MHz does not, and it is listed in the pending file for a revision of the trim.

Section1's layout before and after the move into the helpers is the same, layer for layer (a GDS XOR of every layer), and so are its labels. The earlier history of section1:

Section1 measures 403 by 272 um. The drawn wiring added about 0.6 pF to node 1, so section1 has 22 floating and 10 grounded squares a path, six fewer than before its layout (see the design failures). The second grounded spare a side takes back the 0.1 pF of differential capacitance that the wide loads add. The vcmfb devices of the unit and their CMFB diodes are L=0.75, so they are 0.25 um longer than the first cut and the unit cell keeps its height. For the room of the common-mode loop the unit cell is 2 um taller, for the W=10 tail, and each side of its input pair is one two-finger lvt device with the drain in the middle and the sources outside, joined to the same tracks. The node 1 nets carry 989 to 992 fF, 27 fF (0.4 % of node 1) more than before, mostly the longer output tracks of the input pair.

With the extracted section1 and the earlier reference chain the row f0 itself missed, by 0.02 % at ff -20 C 1.62 V (3.8866 MHz). Attempts 4 to 6 below redesigned that chain.

Replica resonator of the trim search
------------------------------------

The on-chip trim search counts a replica of section1's complex pole against the receiver's 16.368 MHz reference. The replica (``cells/replica.spice``, drawn by ``layout/replica.tcl``) is one I/Q node pair of section1's kind: 13 cross units from Q into I and 13 from I into Q, section1's C1 array on each node (22 floating and 10 grounded 10 um squares a side) and a CMFB amplifier on each node, all on the filter's vbn, vbp and vcm. A complex resonator rings at G_x/C whatever its real loss, so the termination of node 1 is replaced by a negative conductance that sustains the oscillation. The comparator (``cells/comparator.spice``) turns the replica's amplified I signal into a CMOS clock for the logic.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - vbn, vbp, vcm
     - input
     - the filter's unit bias lines and common-mode reference
   * - enable
     - input
     - replica, limiter and comparator on; low, the replica draws leakage only
   * - sustain
     - input
     - the limiter and the loss-cancelling pairs on; tied to enable in use, held low to read the resonance by AC
   * - i_p, i_n, q_p, q_n
     - analog
     - the two nodes
   * - osc_p, osc_n
     - output
     - the preamplified I signal, to the comparator
   * - clock (comparator)
     - output
     - one rising edge a replica cycle, low while disabled

The replica nodes carry node 1's drain load: 12 units a node with every gate at its rail but their outputs on the node stand in for the 25 drains of node 1 against the replica's 13. The 8 further unit inputs that node 1 carries are not copied, because an off input pair has the overlap capacitance only and a biased one would cost 45 uA a node. The first stage of the limiter hangs the gate area of its input pair on the I node instead.

Negative conductance. A unit wired onto its own node limits at the amplitude where the cross units compress, so the limiter has gain in front of it. Two preamplifier stages of gain near 8 drive an NMOS pair that steers a tail of about 20 nA between the two sides of the I node, and the loop limits hard at a few mV. Each stage is loaded by an lvt PMOS diode with a cross-coupled copy of 0.65 its width, so the gain is a width ratio and the output sits one lvt VSG under vdd at every code and temperature. Resistor loads (attempt 3) saw their drop move sixfold with the tail current over codes and corners, which saturated the first stage at ff 85 C 1.62 V code 31. The stages' poles lag the injected current by about 5 degrees, which acts as added capacitance. A small pair on the Q node adds 8 % of Q into the first stage and leads it back, because Q lags I by exactly 90 degrees at the resonance. On the schematic the poles and the resonance scale together with the bias current, so the lag moved little with the code. The extracted wiring of 15 to 18 fF on the preamplifier's outputs does not scale, and the lag then changes with the code (see the attempts). A cross-coupled pair straight on each node cancels about 40 % of the node's loss with no lag, so the limiter supplies only the rest. With the limiter on the I node only, the loss difference between the nodes pulls the frequency by its square, about 1e-5.

Amplitude and compression. The limiter's tail follows the code, and part of the node's loss (the CMFB sense resistors) does not, so the settled amplitude runs from about 3 mV differential peak at code 0 to 26 mV at ff code 31 (extracted). The top codes are above the plan's 6 mV a side, and row replica_amplitude (at most 12 mV) is unmet there and listed in the pending file. On the schematic the pull at ff code 31 (25 mV) was -0.010 % after the trapezoidal correction, so the compression term itself is small at that amplitude, but no run has separated it from the lag on the extracted replica.

Start and switching. A 8 by 8 um MIM square (about 0.13 pF) from sustain to i_p kicks the I node when the replica is enabled, about 19 mV differential, so the oscillation starts from a known step and not from noise, which a transient does not have. At the low codes the kick is larger than the settled amplitude, so there the start row times the kick's decay, and the start from a small signal is what the mismatch row judges. While disabled, vbnr is parked at vss, vbpr and the CMFB lines at vdd, and small devices hold the four nodes at vss, so every tail and load is off. Held at vdd through the loads instead, the nodes gave the NMOS tails their whole supply and 7.8 nA of leakage at ff 85 C. Every switch sits in the bias or parks a line, and none sits between a unit and its node. The node park devices add 2 fF of junction to each node.

k. k is the replica's resonance over the filter's f0 at the same code at 27 C and 1.8 V, read by the irr bench in the same ngspice run and mismatch draw as the filter's trim. With the ladder and the replica drawn and extracted it is 1.01530 at tt (code 11), 1.01471 at ss (code 30) and 1.01610 at ff (code 1), from ``signoff sim signoff/bakshift.toml irr --samples 0`` on the cells of this change. The design value 1.01530 is written once, in ``rtl/replica_k.svh``, where the logic and the benches read it. The replica's node nets carry 989 to 1002 fF of extracted wiring against 989 to 992 fF on node 1, so the parasitics that do not follow the MIM corner are nearly the same share of both, and the corner spread of -0.06 to +0.08 % needed no extra metal plate (``layout/replica.tcl`` keeps one at zero area). What is left comes from the filter's other nodes and its 1 pF output load, which the replica cannot see, from the 8 unit inputs that the replica does not copy, and from mismatch between the replica's units and node 1's, which row k_spread judges over 16 samples a corner. With the schematic replica and the extracted ladder k was 1.124 at tt and moved by -1.2 % (ss) and +1.5 % (ff), which is the size of the wiring term.

Power. The replica and its comparator draw about 225 uA at tt code 13 (development runs), against about 1.15 mA for the filter. The 26 cross units take 174 uA and the two CMFB amplifiers 40 uA, so the preamplifier, the limiter and the comparator had about 16 uA left under the 20 % of row replica_power. The comparator's output inverters are L=0.5, because minimum-length inverters leaked 16 nA at 85 C once disabled.

Attempts on the replica's negative conductance, judged by development runs of ``benches/replica.py`` on the schematic (the ngspice run of the bench's own classes at the named corner, temperature, supply and code), and for mismatch by ``signoff sim signoff/bakshift.toml replica_start --corner tt --schematic --samples 8 --at code=13 --at temp=27 --at vdd=1.8``:

1. A PMOS preamplifier with resistor loads to vss and a PMOS limiter. It cannot be biased: the nodes sit at vcm, 1.11 V, and the kit's PMOS needs about 1.1 V of VSG, so the input pair's source would sit above vdd.
2. One NMOS stage with 100 kOhm loads to vdd (gain about 9) and a limiter tail of 0.42/8: pull -0.23 %, 20 mV, start 19 us at tt code 13.
3. The loss-cancelling pairs, then two resistor-loaded stages with the Q lead: pull -0.06 % at tt and -0.09 % at ss-like -20 C 1.62 V, start 8 us, but the stages' drop moved sixfold with the tail current, and the first stage saturated at 85 C 1.62 V code 31.
4. The diode and cross-coupled loads of today, with the Q pair's phase advance at 8 % and nodes parked at vss: pull -0.064 % (tt code 0), +0.025 % (tt 31), -0.030 % (ss 0), -0.049 % (ff 0), -0.031 % (ff 31), off current 2.3 to 5.1 nA. Kept. In 2 of 4 tt mismatch draws the replica did not start.
5. For the mismatch, one stage with a large input pair, its input AC-coupled through 30 by 30 um squares whose bottom plates sit on the node, and the same loads: pull -0.17 to -0.18 % at tt codes 0 and 13 and ff code 31, no oscillation at ss code 0, and still 3 of 8 tt draws without a start. The preamplifier's output offset reached 77 to 153 mV, mostly the load devices' mismatch times the cross-coupled gain of 4.5, against a limiter range of about 70 mV. Not kept.

In the clean-clone run of commit 0f3f0cc, with the replica and the ladder extracted, replica_power (17.96 %) and replica_off (3.0 to 6.1 nA) were met, k_spread missed in one of 48 samples (+0.302 % at ff), and replica_pull (-0.183 to +0.140 %), replica_start (not settled at the low codes), replica_clock (ss code 0), replica_amplitude (26 mV at ff code 31) and the start in mismatch (no oscillation in 7 of 8 samples) were not met. Those rows cost about 160 CPU minutes, so they moved to ``review/replica.toml`` (``make review-replica``), and the pending file lists each with its figures. The comparator is a schematic beside the drawn replica, so the load of its routing on the preamplifier's outputs, which moves the lag further, is not in these figures. The redesign takes the negative conductance off the preamplifier's DC path: either a slow amplitude loop around a lag-free cross-coupled pair on the node, whose detector's offset only moves the amplitude, or an offset-free coupling between the preamplifier and the limiter.

Benches
-------

Every bench is a Python command bench that drives one ngspice run through libngspice, so that a trim search and the figures after it share one mismatch draw. The inputs are 1 kOhm per side referred to the vcm pin, each output has the row's load (1 pF per side unless the row names another), and the trim pins are driven through 1 kOhm with 1 ns edges. In transients the pins rise 1 ns after the supply ramp ends, and each pin source carries the code in its pulse function, because a transient does not use a source's DC value.

Every bench but noise solves with KLU, and its operating points go straight to gmin stepping, because the direct iteration never converges on the cascoded reference. Noise keeps Sparse, because KLU gives wrong .noise results, and the start-up transient uses Gear integration (see the design failures).

The trim search runs at 27 C and 1.8 V with 91-point sweeps from 2 to 6.5 MHz, and a 241-point sweep from 0.5 to 12.5 MHz is the fallback where the band leaves it. The search keeps a bracket of codes around 4.092 MHz. Each next code lies on the line through log f0 at the two simulated codes nearest the crossing (from the one simulated code at the nominal step of 1.8 % a code), and a bracket that has not shrunk to two thirds of its width at the last guess takes a bisection step instead, so the search ends with the same bracket as bisection. Where f0 follows a power of the code's current, with code 13 from 20 % below to 20 % above 4.092 MHz, it simulates fewer than 0.8 times the codes that bisection does (``tests/test_benches.py``), and in the trim bench's points of the clean-clone run named in the README it took 5.48 sweeps a trim on average over its 147 points, the untrimmed one included. The bench then sets the run's temperature with ``option temp`` and its supply with ``alter``.

The replica's benches run it with the filter's bias and trim (``benches/replica.py``), or beside the whole filter where they need the filter's trim (irr for k, replica_power, codes). Its resonance is the peak of the I response to quadrature AC currents injected into both nodes with the limiter off, read on a fine sweep of 5 kHz steps around the coarse peak. The oscillation runs from enable for 14 us on steps of at most 2.5 ns, and its frequency is taken between the rising zero crossings of the last 4 us. The trapezoidal rule turns a ringing phasor by 2 atan(omega h / 2) a step instead of omega h, which reads 0.13 % slow at 8 MHz on 2.5 ns steps, so the bench solves for the frequency that the run's own steps would have rung at (``trapezoidal_correction``). On the schematic at tt code 13 it gave +0.0109 % on 2.5 ns steps against +0.0108 % from 1 ns steps corrected the same way. The start runs for 22 us on 10 ns steps and is the time from enable until every cycle's amplitude stays within 5 % of the last one. The supply current after enable falls is averaged from 40 to 50 us after it, because the trapezoidal rule rings on the supply current and the parked lines draw a 1/t tail.

The permitted output load is 0.5 to 1.5 pF per side, with no resistive load. The trim bench takes the load from the run's cload parameter and trims with it, and the rows f0_load and bw_load run it at both ends of that range.

Trimmed f0 of every mismatch sample must lie within 2.5 % of 4.092 MHz (row trim_reach). The tolerance is wider than half the plan's 3.2 % step, because the design's largest step, from code 0 to 1, is 4.3 to 4.9 %, and a fast part lands at code 0 or 1. A sample at the end of the trim range that falls short, typically by 5 % or more, fails this row whatever its image rejection.

Attempts on the f0 rows at the extremes
---------------------------------------

Each attempt at the drift that limits f0_load, f0_mismatch and bw_mismatch, with the run that judged it.

1. The trim's start-up assist was left on at cold and high supply (see the design failures). Fixing it took f0 of a fast part at -20 C 1.98 V from 4.623 MHz to 4.061 MHz, and the f0 row is met at every corner in the full run. It did not touch the low-supply points.
2. The unit loads and their trim copies went from W=3 to W=6 for headroom. In the full run on that netlist, the worst f0 at ff -20 C 1.62 V with 1.5 pF is 3.874 MHz (f0_load), 0.3 % under the limit.
3. The eight PMOS copies that source the tail bias (xfp) were lengthened from W=6 L=4 to W=12 L=8, to cut their channel-length modulation as vdd moves. A development run of the drift bench at tt gave -1.74 % and +1.47 % at 1.62 and 1.98 V, against -1.48 % and +1.29 % before, and the mirror ratio moved the trimmed code from 13 to 16. The change was not kept.

The redesign of the reference and trim chain, each judged first in a deck of the bias, the trim and one unit (development scripts, one corner at a time) and then by the whole filter with the extracted section1:

4. Cascoded core with lvt PMOS, cascoded sinks, PMOS DAC into the tail diode with cascode-gate switching, base 27 and 2 a step, base and code bleeds of 1100 and 460 um (commit 484f8ad). The tail moved 0.14 % over the supply range at tt. ``signoff sim signoff/bakshift.toml drift --corner tt,ss,ff --samples 0`` gave -1.10 to +0.16 % at tt code 11, -1.74 to +0.19 % at ss code 28 and -0.42 to +0.54 % at ff code 1. A fresh review of these cells then found the shared chain's mismatch amplified (u sigma 2.9 % at ss, one sample below the limit before any drift), the self-biased cascodes out of room hot and the unit tail 23 mV from triode at ff 85 C 1.62 V code 31.
5. Wider unit loads on a 5/8 share with a 3/8 vcmfb share, for cmfb_gain (commit f539be3). The loops at ff 85 C 1.62 V went to -89 degrees, because the hotter top-code current of attempt 4 took the unit tails out of saturation.
6. Core of four times the area with 24 degenerated devices and R raised 1.5 times, smaller self-bias drops, vcm's replica drop raised 19 % for the tails, bleeds of 1000 and 460 um (commit 7ca7263). u sigma 1.6 % at ss code 28. The drift runs (``doc/review_runs.rst``) gave -1.98 to +0.30 % at tt code 11, -2.46 to +0.24 % at ss code 28 and -1.44 to +1.05 % at ff code 1. The hot, low-supply corner of the table is outside +-1.5 % at tt and ss, and stays in the pending file with these figures. The rows f0 and f0_mismatch are judged by the clean-clone run in the README.

7. Code bleed of 420 um and a code reference of 6.6 units, which balances the hot and cold ends at the ss codes and brings ss at code 31 back to 4.219 MHz (commit e21ff63). The drift runs gave -1.71 to +0.23 % at tt code 11, -1.99 to +0.24 % at ss code 28 and -1.44 to +0.99 % at ff code 1. The hot, low-supply corner stays outside +-1.5 % at tt and ss and is open in the pending file.

The remaining drift has two parts, each measured separately.

- A curvature of about -1.25 % at both temperature ends at the ss codes and -0.4 to -0.9 % at tt. A development deck of one unit on an ideal tail current found the current that holds u flat at each temperature: its logarithm is close to linear in temperature at every level, with a slope of 0.32 %/C at 3 uA and 0.53 %/C at 12 uA and the same at every corner. The base and code currents are linear in temperature, and the logarithm of a current that rises 0.5 %/C linearly falls about 2 % short of that at both ends, which the unit's S of 0.45 turns into about -1 % of f0. A further step needs an exponential term in the code reference.
- 0.4 % more at 1.62 V at -20 and 27 C, and 0.7 % at 85 C, which the reference chain does not show (0.2 %). The wide unit loads sit closest to triode there, and their drain junctions and output conductance load the nodes more as vdd falls.

Attempts on the common-mode loop gain and the section1 pole ratio
-----------------------------------------------------------------

1. Loads W=16 L=4 on the 3/4 share: about 17.6 dB at ff 85 C 1.62 V, limited by the vcmfb devices' output conductance.
2. Loads W=20 L=4 on a 5/8 share, vcmfb devices W=3 L=0.5 on a 3/8 share with the CMFB diodes to match, trim base 27 in the earlier trim: worst 20.25 dB (ff 85 C 1.62 V), cmfb_pm at least 61.8 degrees, but pole_ratio at ss 2.9463 against at least 2.947, because the larger vcmfb share adds loss to node 1.
3. The same with vcmfb devices W=4 L=0.65: the node 1 loss was back, but the CMFB input pair fell to 23 mV of headroom and the worst margin to about 52 degrees. Not kept.
4. Attempt 2 on the redesigned chain with vcm raised 60 mV (commit 7ca7263): cmfb_pm 71 degrees hot, cmfb_gain 16.2 dB at ff 85 C 1.62 V, pole_ratio 2.924 at ss extracted (2.940 on the schematic).
5. Longer vcmfb devices with their CMFB diodes, judged on the schematic at ss for pole_ratio and at ff -20 C 1.98 V for cmfb_pm. The W/L of 6 does not hold vcmfb, because VSG rises with L in this range: W=6 L=1 sits 48 mV (ss 27 C) to 66 mV (ff 85 C) above W=3 L=0.5 at the same current.

   .. list-table::
      :header-rows: 1

      * - vcmfb device
        - Output conductance at ss 27 C (uS)
        - Gate capacitance (fF)
        - pole_ratio at ss
        - Worst cmfb_pm (deg)
      * - W=3 L=0.5
        - 0.24
        - 7.0
        - 2.940
        - 64.1
      * - W=4 L=0.65
        - 0.15
        - 12.0
        - 2.987
        - not run
      * - W=4.5 L=0.75
        - 0.12
        - 15.5
        - 3.003
        - 49.6
      * - W=3 L=0.75
        - 0.12
        - 10.9
        - 3.002
        - 54.6
      * - W=6 L=1
        - 0.09
        - 27.3
        - 3.019
        - 39.5

   The output conductance at a given L hardly depends on W, and the margin follows the gate area on the vcmfb line, so W=3 L=0.75 was kept. With the CMFB input pair at W=2 L=1 it left that pair 23 mV into triode at ss -20 C 1.62 V code 31, against 16.5 mV clear with L=0.5. The pair went to W=1 L=0.5 (24.5 mV clear there). In the whole filter with section1 extracted, cmfb_pm is at least 56.0 degrees (ff -20 C 1.98 V) and cmfb_gain rose to 19.5 dB at tt and 21.6 dB at ss at 85 C 1.62 V. At ff 85 C 1.62 V it stays at 16.2 dB, see the open points.

6. vcmfb devices and CMFB diodes as pfet_01v8_lvt, to lift vcmfb by about 0.45 V for the CMFB input pair (schematic, ff and tt at 85 C 1.62 V). Every MOS kept at least 66 mV at ff 85 C 1.62 V code 31, but the lvt devices' output conductance at L=0.75 took cmfb_gain to 8.9 dB at ff and 11.8 dB at tt. Not kept.
7. The first unit's 1/4 vcmfb share on W=2 L=0.5 with its six CMFB diodes, W=20 loads on the remaining 3/4 (schematic). cmfb_gain 14.6 dB at ff 85 C 1.62 V, the CMFB input pair still 35 mV into triode there, pole_ratio 2.979 at ss. Not kept, because it loses gain and does not free the pair.

Room for the common-mode loop
-----------------------------

The CMFB input device on vcmfb (xm2) has vcm on its gate, its source one VGS below, and its drain on the vcmfb diodes one PMOS VSG below vdd. Its room is vcmfb - vcm + VGS - VDSat, so at a given vcmfb only a lower vcm or a higher threshold of the pair gives it more, and the sum of its room and that of its tail is set by vcmfb alone. Before this change it sat 74 mV into triode at ff 85 C 1.62 V code 31, and the unit tails kept 48 mV there.

The lvt input pair was taken rather than a matched drop on both CMFB inputs:

- The unit's input pair and the vcm replica's input device are nfet_01v8_lvt. vcm falls by the difference in VGS, while the unit's source node, and with it the tail's VDS, stays where it was. The CMFB pair stays nfet_01v8, so its threshold does not follow vcm down, and the unit loads, the vcmfb devices and the replica's PMOS source gain the same difference.
- A matched drop needs a current sink or a divider on each of the six sense nodes and a second reference line from the bias, and a mismatch of the two drops moves the output common mode. The lvt pair adds no device and no line.
- Each side of the pair is two W=0.5 L=1.5 fingers. A single W=1 L=1.5 lvt device has 400 nS of output conductance at 3.1 uA (ss -20 C, VDS 0.76 V), 1.6 times the standard device's 250 nS, which raised the unit's output conductance from 179 to 227 nS and took the node 1 pole ratio 2 % down. In the same deck the two narrow fingers of a side have 312 nS at 5 % less gm and the same gate area.
- The tails got room of their own: W=10 L=4 in place of W=8, with the trim's three tail diodes W=10, its five half-tail copies for vbp W=5 and the CMFB's tail copy W=10, so every ratio holds. The unit cell of section1 is 2 um taller for it.
- The lvt pair gave the CMFB pair about 105 mV at ff 85 C 1.62 V code 31 but the tails about 48 mV, more than the 24 mV that the wider tail alone explains (the rest was not separated). The replica's PTAT drop is 10 % shorter, which lowers vcm by about 45 mV hot and shares the room between the two.
- The trim is unchanged, with a base of 27 units and 2 a code step.

vcm is 1.11 V at tt 27 C 1.8 V, 1.07 V at ss -20 C 1.62 V and 1.19 V at ff 85 C 1.98 V (headroom bench, whole filter, extracted section1), about 0.17 V lower than before. It stays the pin for the mixer's output common mode.

Cost of the lvt pair, from the unit bench on one unit on the real bias and trim (``signoff sim signoff/bakshift.toml unit`` at the three corners and at ff -20 C 1.62 V), with the standard pair of commit d99c876 first and the lvt fingers second:

.. list-table::
   :header-rows: 1

   * - Point, code
     - u (uS)
     - S
     - Phase at 5 MHz (deg)
     - Unit IM3 at 25 mV a tone (dBc)
   * - tt 27 C 1.8 V, code 0
     - 9.28, 9.35
     - 0.569, 0.562
     - -0.288, -0.253
     - -51.4, -51.5
   * - tt 27 C 1.8 V, code 31
     - 17.03, 17.24
     - 0.410, 0.428
     - -0.170, -0.149
     - -66.7, -66.3
   * - ss -20 C 1.62 V, code 0
     - 8.03, 7.91
     - 0.626, 0.606
     - -0.335, -0.301
     - -46.7, -47.3
   * - ss -20 C 1.62 V, code 31
     - 14.80, 14.38
     - 0.464, 0.464
     - -0.194, -0.177
     - -59.0, -59.8
   * - ff 85 C 1.98 V, code 0
     - 10.73, 11.10
     - 0.508, 0.514
     - -0.250, -0.214
     - -56.7, -56.2
   * - ff 85 C 1.98 V, code 31
     - 18.77, 19.91
     - 0.364, 0.400
     - -0.156, -0.130
     - -74.3, -72.6
   * - ff -20 C 1.62 V, code 0
     - 10.83, 11.06
     - 0.583, 0.579
     - -0.254, -0.219
     - -49.1, -48.9

The excess phase falls by 0.02 to 0.03 degrees and S and IM3 hardly move. u rises up to 6 % at ff and falls up to 3 % at ss at the same tail current, which widens the process spread of the untrimmed f0 a little (``make review-codes``: ff code 0 at 3.997 MHz and ss code 31 at 4.149 MHz, against 3.887 and 4.219 MHz before). The unit IM3 misses -48 dBc at ss -20 C code 0 before and after, a code that a slow part does not use. One unit's sigma is 0.345 % at tt (0.408 % before), and the noise row reads 88.3 uVrms worst (105.4 before), both from the runs named in the review runs and the README.

Attempts on the room of the CMFB input pair, numbered on from the attempts on the loop gain above. Each was judged first by the headroom bench and the unit bench on the schematic (``signoff sim ... --schematic``), then by the whole filter with section1 drawn and extracted:

8. lvt input pair W=1 L=1.5 and the same replica device, W=10 tails with every copy scaled: the CMFB pair 31.2 mV at ff 85 C 1.62 V code 31, the tails 96.6 mV, vcm 1.236 V there (schematic). The pair still misses 50 mV.
9. With the replica's PTAT drop 10 % shorter: the CMFB pair 70.4 mV and the tails 64.6 mV at ff 85 C 1.62 V code 31, and cmfb_gain at least 23.7 dB at all twelve points (schematic). f0 at ff code 0 rose to 4.085 MHz.
10. Base of 25 units for that: every row of the filter met with section1 extracted (cmfb_gain at least 23.9 dB), but section1's own pole_ratio fell to 2.931 at ss against at least 2.947, from the lvt device's output conductance (see the design failures). Not kept.
11. lvt pair W=1.33 L=2: pole_ratio 3.003 at ss (schematic), but the excess phase at 5 MHz went to -0.41 degrees at tt code 0 and -0.55 degrees at ss code 0, nearly twice the W=1 pair's. Not kept.
12. Two lvt fingers of W=0.5 L=1.5 a side: pole_ratio 2.968 at ss on the schematic and 2.960 extracted, and the phase back at the standard pair's. With a base of 25 units ss reached only 4.110 MHz at code 31, so the base went back to 27 units: ff code 0 at 3.997 MHz, ss code 31 at 4.149 MHz, monotonic, largest step 4.56 % (``make review-codes``, extracted). This is the design of record, with every row met (figures in the README).

Behavioural model
-----------------

``model/bakshift.va`` writes the three ladder nodes of each path as the synthesis table gives them. Each node is one differential voltage with the equation C dV/dt + G V = u times the sum of the unit counts times the source nodes. The counts are constants in the model (4 for every ladder transconductor, 13, 26 and 13 for the cross-coupling), so that a count slip in a section shows up as a difference between the model and the transistors. The unit's excess phase is one pole on every source node voltage, which equals a pole in every transconductor because every transconductor is built of the same unit. Each node's conductance is the unit's output conductance times the units on the node, plus a remainder from the block simulation (mainly the CMFB sense resistors, about 0.8 to 1.0 uS). Every transconductor and node capacitance of each path has its own relative mismatch parameter. The input has the front-end gain imbalance eps and phase imbalance theta in the form of Mahattanakul, "The Effect of I/Q Imbalance and Complex Filter Component Mismatch in Low-IF Receivers", section II, equations (5) and (6). ``make model`` compiles it with OpenVAF into ``build/bakshift.osdi``, and the configuration loads it through ``[spice] osdi``.

The model bench (``benches/model.py``) trims the transistor filter at 27 C and 1.8 V, holds the code, and reads f0 and bandwidth at the run's own supply and temperature. It then replaces the circuit in the same ngspice run by the flattened filter with a probe unit and a 1 uF hold on every ladder node side, at the same code and condition, and reads these block figures at 4.092 MHz:

- the probe unit sits on the filter's own vbn and vbp and the node 2 vcmfb line, with its outputs held at node 2's operating point. Y21 gives u and the excess-phase pole, and Y22 gives the output conductance.
- each node's differential admittance, with a current injected into that node and every other node held. The node's own self-loop units (4 at nodes 1 and 3) are taken off with the Y21 just read, because the model adds them back, and the rest gives C and G.

The holds are opened while the operating point is found, and a run whose operating point falls back to a transient one fails (see the design failures). The figures of the review run ``make review-model`` on commit 17fb468, section1 extracted:

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - u (uS)
     - Excess phase (deg)
     - C1, C2, C3 (pF)
     - Transistor f0 / bw (MHz)
     - Model f0 / bw (MHz)
     - f0_err_pct
   * - tt 27 C 1.8 V
     - 13
     - 12.59
     - -0.182
     - 6.372, 12.891, 6.501
     - 4.0555 / 2.4282
     - 4.0566 / 2.4289
     - 0.028
   * - ss -20 C 1.62 V
     - 30
     - 14.21
     - -0.165
     - 7.159, 14.606, 7.301
     - 4.0495 / 2.4265
     - 4.0515 / 2.4279
     - 0.050
   * - ff 85 C 1.98 V
     - 3
     - 11.19
     - -0.198
     - 5.641, 11.297, 5.758
     - 4.0991 / 2.4505
     - 4.1003 / 2.4510
     - 0.029

Against the synthesis values of 6.32, 12.64 and 6.32 pF, the node capacitances follow the MIM corner (about +13 % at ss and -11 % at ff). Beyond their MIM squares (0.2061 pF each at tt, from the spread run) nodes 1, 2 and 3 carry 0.71, 0.42 and 0.73 pF at tt of wiring, MOS capacitance and, at node 3, half of the 1 pF output load a side. A sum of netlist values would miss both. The model stays above the transistors by 0.03 to 0.05 %, well inside the 1.5 % of model_f0 and the aim of 0.5 %. The remaining error is mostly the reverse feedthrough of the units (Cgd between held nodes is counted as a grounded capacitance).

The planted fault ``section2_cross_units_dropped`` keeps 24 of the 26 cross-coupling units at node 2 in both paths. The model keeps 26, so it sits 5.49 % above the transistors at any code (development runs of the patched copy at ss, where the code pins at 31, and at ff).

Error budget
------------

``model/error_budget.py`` combines the filter's H_S and H_M at +4.092 and -4.092 MHz with a front-end imbalance through equations (13) and (14) of the same paper. It prints ``irr_db``, the in-band ratio of equation (31), and ``sir_db``, the ratio of equation (30), both with equal signal and image power. Without a filter, 0.5 % and 0.5 degrees give irr_db = 45.97 dB, which is the front end's own image rejection of equation (29). The transistor row irr is a third figure, one output's response to +f against -f with an ideal quadrature input.

H_S and H_M come from two AC runs at +4.092 MHz, one with Q lagging I and one with Q leading (``benches/budget.py``). With Q lagging, V_iC = I + jQ is a single line at +f and V_iD = I - jQ a single line at -f, so the +f line of V_oC = O_I + jO_Q is H_S(+f) and its -f line is H_M(-f). Q leading gives H_M(+f) and H_S(-f) the same way. ``make review-budget`` runs it at every corner with 16 samples, and ``make budget-sweep`` sweeps the front-end imbalance on the typical response for the datasheet. The results are in ``doc/review_runs.rst``.
