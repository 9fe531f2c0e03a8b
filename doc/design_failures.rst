Design failures
===============

Each failure met while building the filter, its layout and its model, with its cause and fix. The runs named are development runs of the command benches.

Unit excess phase with a large input pair
-----------------------------------------

A first unit with a W=2 L=2 input pair at a 4.5 uA tail showed -0.54 degrees of phase at 5 MHz and a unit IM3 of -45.7 dBc at code 0. The phase comes from the gate and drain charge of the large pair, which the budget of 0.3 degrees does not allow. The pair is now W=1 L=1.5, which gives about -0.2 to -0.3 degrees at the codes that the trim uses.

Unit tails in triode with vcm at 1.0 V
--------------------------------------

With vcm held at 1.0 V the unit tail (W=4 L=4) ran in triode at code 31 at every corner, because its VDSat in the models is 0.22 to 0.30 V. The load current then exceeded the tail current, the CMFB could not hold the output common mode (58 to 155 mV off), and the common-mode loops of nodes 2 and 3 turned positive at low frequency through the cross-coupled units. The fix is the NMOS replica in the bias, which puts vcm at the input VGS plus the degeneration drop plus a PTAT drop for the tail VDSat and 50 mV. vcm is 1.19 V at typical, 1.14 V at ss -20 C and 1.28 V at ff 85 C.

CMFB share of the unit load
---------------------------

The CMFB-controlled loads were first pfet W=1 L=4. In the kit's binning this size carries about seven times the current of the W=3 L=4 trim-tracking load at the same VSG, so vcmfb sat far from vbp and the input pair of the CMFB amplifier had no room at ss. They are now W=2 L=0.5, which lifts vcmfb and keeps the gate load of the vcmfb line small enough for the common-mode loop.

Start-up pull-up outside the model bins
---------------------------------------

The weak pull-ups of the start-up circuits in the bias and trim blocks were pfet W=0.42 L=20. At the ss corner this size falls into a bin whose Pclm is negative, and ngspice stops with a fatal parameter check. They are now W=0.5 L=20, which every corner accepts.

Trim code lost in transients
----------------------------

The trim pins were set by altering the DC value of their sources, which a transient does not use. The im3 bench then ran its transient at code 0, and printed -28 dBc at typical with the tones 7 and 18 dB below their AC levels. The pin sources now carry the code in their pulse function as well, and the im3 figure at typical became -51.2 dBc.

Phase margin of a loop of the wrong sign
----------------------------------------

With stand-in bias at 1.15 V, the loop of node 2 at code 31 started near -180 degrees at low frequency and its phase rose before the unity crossing. The margin measurement read 77 degrees from it. The measurement now reports no margin (90 degrees plus the starting phase, at most zero) for any loop whose low-frequency gain has a negative real part, and a test with a lead zero covers that case.

Trim search outside the sweep
-----------------------------

The first search evaluated code 31 as soon as f0 at code 13 was below 4.092 MHz. At a fast corner the passband at code 31 lies above the 2 to 6.5 MHz sweep and the bench stopped. The bisection now simulates an end code only when the search reaches it, and a wide sweep is the fallback where the band leaves the usual one.

Start-up assist left on at cold and high supply
-----------------------------------------------

After the vbn diodes were widened with the unit tail, vbn at code 0 to 3 at ff -20 C dropped so far that the W=1 detect device of the trim's start-up assist could no longer hold its node low against the pull-up at 1.98 V. The assist then drew 2.8 uA out of vbp, the unit tails rose by 30 %, and f0 of a fast part at -20 C 1.98 V came out 13 % high. The detect device is now W=8 and the pull-up two long devices in series, and the bias_startup bench prints the current left in both start-up devices at code 0.

Unit tail in triode and a positive common-mode loop
---------------------------------------------------

With a W=4 L=4 tail, the tail at code 31 at 85 C 1.98 V had 19 mV beyond VDSat. The unit then had a large common-mode gain, and node 2's loop, measured with the other loops closed, started at -180 degrees at low frequency. A transient kick showed the circuit itself stable, so the open loop had a right-half-plane pole through the I and Q cross-coupling. The bench reads no margin for such a loop, and the tail is now W=8 L=4.

Unit loads in triode hot at low supply
--------------------------------------

vcm follows its PTAT drop up to 1.25 V at 85 C, which left the W=3 L=4 unit loads at +12 mV (ss) and -46 mV (ff) beyond VDSat at 1.62 V and code 31. The loads and their copies in the trim are now W=6 L=4, which gives +83 mV at ss and +53 mV at ff. The headroom runs now include 85 C 1.62 V.

Stray files from ngspice
------------------------

BSIM4 writes its parameter-check report into ngspice's working folder, which was the project root, and two files with unreadable names came from the same runs. They had been committed. The benches now change to the run folder before ngspice starts, and the files are removed.

Node 1 detuned by the drawn wiring
----------------------------------

The first extraction of the drawn section1, with the schematic's 24 floating and 12 grounded squares a path, put the untrimmed pole of section1 at 3.792 MHz, against 4.069 MHz for the schematic with its old wire estimate of 68 fF a side and 4.091 MHz for the schematic with none (``section1_pole`` at tt, code 13). Each node 1 net carries about 805 fF of wiring in the layout: 342 fF to vss, mostly from the shields beside the node buses, 197 fF to its partner, 96 fF to vdd and 51 fF to the vcmfb line. That is about 0.5 pF of differential capacitance, where the estimate had 34 fF. The trim moves every unit alike, so it cannot pull node 1 back against nodes 2 and 3. One square of each kind came out of both C1 arrays (22 floating and 11 grounded squares a path) and stayed in place as a shorted spare, so every square keeps its neighbours. A single spare moves its kind's centroid, by at most 0.4 of a pitch here. The extracted pole then sits at 4.102 MHz at code 13, 0.8 % above the schematic with the old estimate. The wiring does not follow the MIM corner, so the offset is +1.7 % with high and -0.2 % with low capacitors. The schematic of section1 alone has no wiring since LVS refuses ideal capacitors, so it now sits about 8 % high, and its figures are not those of the product.

Node holds and the transient operating point
--------------------------------------------

The model bench and the spread bench hold every ladder node at AC ground with 1 uF to read one node's admittance. In the spread run at ss, code 30, sample 2, the operating point failed through gmin and source stepping and fell back to a transient one, which cannot settle behind 1 uF in its fixed time. The two probe units then read 6.0 uS instead of about 14 uS, and the bench printed them without complaint. The plain filter of the same sample finds its operating point directly (codes run at ss, two samples). The bench now opens the holds for its first operating point and fails whenever an AC run falls back to a transient operating point with the holds in place. That sample still fails, so the record counts only the pairs that ran.

Model record held every plot
----------------------------

The first model record loaded a fresh model deck for each of its 6,000 AC runs a corner in one ngspice run. ngspice keeps every analysis's plot until it is destroyed, so the process grew past 6 GB and slowed to a few runs a second by the third corner, while a whole sign-off ran beside it. It was stopped. The record now destroys the plots after each sample, and 6,000 runs take about 9 s in 40 MB.

Verilog-A model not loaded in the benches
-----------------------------------------

The first model run stopped with "Unknown model type bakshift_model". signoff writes the compiled model into the run's ``.spiceinit`` and points ``SPICE_USERINIT_DIR`` at it, which the ngspice program reads, but the shared library that the benches drive reads a ``.spiceinit`` only from its working folder. The bench wrapper now sends the lines of that file as commands when it opens the library, so every bench gets the model and the run's options, and it fails when the variable names a folder without the file.

Shared-chain mismatch amplified by the bleeds
---------------------------------------------

The first cut of the redesigned reference kept the weak-inversion core with 75 mV across R and gave the code reference a bleed of about a third of its sink. Every unit hangs on that chain, and in a deck of one unit at ss code 31 two of 12 mismatch samples had u 6 and 8 % low, one of them already under the f0 limit at the trim point. The core's mismatch was 3.8 % (sigma), and the bleed multiplied it by 1/(1 - bleed share). The core now has four times the device area, 24 degenerated devices and about 115 mV across R, which took u sigma to 1.6 %.

Self-biased cascodes without room hot
-------------------------------------

The core's PMOS cascodes and the trim references' cascodes take their gate bias from a resistor drop carried by a PTAT current, while the lvt VSG falls with temperature. At ff 85 C the core's diode-side cascode sat 58 mV in triode. The drops were cut to 80 kOhm in the core's PMOS branch and 40 um in the trim, which leaves at least 81 mV at the four headroom points.

Common-mode loop reversed by a tail in triode
---------------------------------------------

With the re-centred DAC and the steeper code current, the unit tail at ff 85 C 1.62 V code 31 carried 16.9 uA and left saturation. The node's common-mode gain then changed sign, and cmfb_loop read -89 degrees there. The vcm replica's PTAT drop was raised 19 %, so vcm rises about 60 mV more hot and the tails keep 85 mV. The wide loads carry the loss of room that this gives them.

Node 1 loss from the larger vcmfb share
---------------------------------------

The wider loads with a 3/8 share on W=3 L=0.5 vcmfb devices raised the common-mode loop gain, but those short devices carry half as much current again and their output conductance adds about 1.2 uS to node 1. The section1 pole ratio fell under its row at ss (2.924 extracted, 2.940 on the schematic). The vcmfb devices and their CMFB diodes are now W=3 L=0.75, which gives 2.990 extracted at ss.

CMFB input pair out of room at low supply
-----------------------------------------

The headroom runs at code 31 and 1.62 V found the CMFB input device on vcmfb (xm2) at 16.5 mV at ss -20 C and 46 mV into triode at ff 85 C, with the L=0.5 vcmfb devices. vcm rose hot for the unit tails, and vcmfb is one PMOS VSG below vdd. The longer vcmfb devices raise that VSG by about 50 mV. The pair is now W=1 L=0.5, whose higher threshold gives back about 45 mV, and xm2 has 24.5 mV at ss -20 C and -72.8 mV at ff 85 C. The loop still regulates there, and cmfb_gain at ff 85 C 1.62 V is unchanged at 16.2 dB. The point is listed in the pending file.

Bulk strap of a short device
----------------------------

The first layout of the W=1 L=0.5 CMFB pair shorted vcmfb to vss, which LVS reported as the amplifier output on the substrate's net. The bulk strap drops from the centre of the guard ring's rail, and below L=0.8 its met2 overlaps the source and drain straps. It now drops outside the source for such devices.

Start-up current ringing under the trapezoidal rule
---------------------------------------------------

With the redesigned reference, bias_startup read 30 us (not settled) at ss 85 C 1.62 V and ff 85 C 1.98 V after the 1 us ramp, while every node voltage had settled to its operating point. The reference current alternated by about 20 % from one time step to the next, at 50 ns and at 5 ns steps alike, and its mean equalled the operating point's current. That is the trapezoidal rule's undamped mode, not a circuit oscillation. The start-up transient now runs with Gear integration, which gives a flat current and settling times of 2.0 to 2.7 us at those points. The planted fault with the start-up device open still reads 30 us.

Operating points ten times slower
---------------------------------

The redesigned reference took the operating point of the whole filter from 0.45 to 5.6 CPU s. The direct Newton iteration never converges from zero on the cascoded core and the self-biased cascodes, so every analysis went through gmin stepping, and the first clean-clone run took 42 minutes. Every bench but noise now uses KLU, which solves this netlist about three times faster than Sparse with the same figures to five digits, and goes straight to gmin stepping.

Headroom bench blind to lvt devices
-----------------------------------

The headroom bench counted only nfet_01v8 and pfet_01v8, so every lvt device of the reference and the trim, and the lvt input pair once it came, was left out of its table without a word. It now counts all four kinds. With them counted, the lvt PMOS cascodes of the core and of the trim references keep 77 to 89 mV at ff 85 C and at least 245 mV at ss 85 C, but only 16 to 30 mV at the mixed corner with fast PMOS (see the review runs). The same run also showed the units of a trim bit that is off in triode on leakage, which are now left out at the codes that switch them off.

Long save lines garbled
-----------------------

With the lvt devices counted, the headroom bench's save commands failed now and then with "missing }" or an unknown command made of garbage, first with groups of 200 vectors and again, less often, with groups of 20. The shared library copies every command into a 1024-byte buffer and leaves a longer one unterminated, so what it parses past that depends on the stack. The benches now fill each save line up to 1023 characters and no further, and the wrapper refuses any longer command instead of sending it.

Headroom bench blind to commented instances
-------------------------------------------

The benches' netlist reader joined continuation lines before it dropped end-of-line comments, and the headroom bench takes an instance's last word as its cell, so an instance line with a ``$`` comment named a word of the comment as its cell and was left out of the table without a word: nine devices of the reference and the trim, among them the mirror devices xpc1, xrb0 and xrc0. The reader now drops end-of-line comments first, as ngspice does. With them counted, the headroom runs at tt, at the four points of ``make review-headroom`` and at the four of ``make review-mixed``, on the cells of commit b5f8546, keep at least 91.4 mV on these devices (xpc1 at ss code 31), and no run's smallest figure comes from them.

Output conductance of the lvt pair
----------------------------------

With the input pair as one nfet_01v8_lvt W=1 L=1.5 device a side, every row of the filter was met, but section1's own row pole_ratio fell to 2.931 at ss (extracted, 2.939 on the schematic) against at least 2.947, from 2.990. The model bench read 227 nS of output conductance a unit at ss against 179 nS before, and a deck of single devices at 3.1 uA and ss -20 C gave 400 nS for the lvt device against 250 nS for the standard one. A W=1.33 L=2 pair restored the ratio (3.003) but nearly doubled the excess phase at 5 MHz. Each side is now two W=0.5 L=1.5 lvt fingers, which have 312 nS at about the same gm and gate area, and the ratio is 2.960 at ss extracted. The W=1 pair had also raised u about 3 % at a given current, and a base of 25 units taken for it was dropped again with the narrow fingers.

Floating halves exchanged in section2
-------------------------------------

The first drawing of section2 failed LVS on its floating capacitors. With 53 floating squares the schematic gives 27 to the p-n half and 26 to the n-p half, and LVS compares the two halves apart, while the array drew the odd square in n-p. The rows were reordered so that p-n keeps one spare fewer, and ``cap_array`` now checks each half against the count table, with the odd square in p-n, before anything is written.

Node 2 heavier than its estimate
--------------------------------

With all three sections drawn, the model bench read C2 6.0 % above twice C1 and C3 1.4 % under C1 at tt. The estimate of section2's wiring had allowed for 1 fF of drain wiring a unit, but the node buses of its 54-slot cross row are 700 um long and carry about 0.8 pF more than the estimate. section2 now has 49 floating squares a path instead of 53, and section3 one grounded square more a side, which puts both ratios within 0.32 % at tt.

Common-mode loop bench out of memory
------------------------------------

The first clean-clone CI with all three sections extracted, with the filter's run at 10 jobs, ended in SIGNOFF FAIL after 27.8 minutes: one cmfb_loop point (ss 85 C 1.62 V) grew to 3.8 GB and was killed for memory, so cmfb_pm and cmfb_gain had no value there and the CMFB fault could not be judged. The bench makes 24 AC sweeps of the whole extracted filter at a point, and ngspice keeps every sweep's plot. It now frees each plot once its loop gain is read (1.45 GB, the same figures in a standalone run), and the filter's run went back to signoff's own core count.

Top trim code short at ss
-------------------------

With sections 2 and 3 extracted, f0 at a given code came out about 1 % lower at tt than with section1 alone drawn (untrimmed 4.2818 against 4.3255 MHz), and code 31 at ss reaches only 4.1405 MHz. In the clean-clone run of commit cd9a3d3, 4 of the 16 ss samples stay at code 31 below 4.092 MHz (lowest 4.0627 MHz). The trim's range had been centred on a filter whose sections 2 and 3 were schematics with estimated wiring; the shares of the changed netlists and of the reset capacitor counts in the shift were not separated. Every row is met. No fix is made yet: re-centring the range by the trim's base and step is a redesign of the trim, and the item stands in the pending file.

Replica bias through a PMOS pass device
---------------------------------------

The replica first took vbp through a PMOS pass device. vbp sits near 0.67 V, where a PMOS with its body at vdd barely conducts, so the replica's copy settled 46 mV high on leakage and the units' loads starved the nodes to 0.93 V against vcm at 1.11 V. Both bias lines now pass through NMOS devices.

Resistor-loaded preamplifier at the trim's extremes
---------------------------------------------------

The replica's limiter preamplifier first had poly loads with a shared common-mode resistor. The tail follows the trim code and the temperature, and its current moved about sixfold from ss -20 C code 0 to 85 C code 31, so the first stage's output fell to 0.3 V at 85 C 1.62 V code 31 and the stage saturated. The loads are now lvt PMOS diodes with cross-coupled copies, whose output sits one VSG under vdd at every code.

Kit model bin at L=20
---------------------

The limiter tail was an nfet W=0.42 L=20. At ss ngspice stopped with "Pclm is not positive" during its parameter check, as the start-up pull-ups of the bias once did. The tail is two W=0.42 L=10 devices in series.

Replica supply current after enable falls
-----------------------------------------

With the nodes left floating, the CMFB lines rose as 1/t on the amplifiers' diodes and the units' vcmfb loads mirrored about 100 nA into the nodes 2 us after enable fell. Parking the CMFB lines at vdd and holding the nodes at vdd through the loads left 7.8 nA at ff 85 C, because every unit tail then stood off the whole supply. The nodes are now held at vss with every load off, which leaves 2.7 nA at ff 85 C 1.98 V in DC and a 1/t tail of about 170 nA us from the parked lines. The minimum-length output inverters of the comparator leaked 16 nA at 85 C on their own and are now L=0.5.

Replica start in mismatch
-------------------------

In 2 of 4 tt mismatch draws of the schematic the replica did not start. The first preamplifier stage's output offset, from its input pair and from its loads' mismatch times the cross-coupled gain, reached 110 mV against a limiter range of about 70 mV, so the limiter sat at one side with no gain. A one-stage variant with an AC-coupled input and a larger input pair still failed 3 of 8 draws (offsets of 77 to 153 mV at its output) and pulled the frequency by -0.18 %. This stays open, listed in the pending file, for a redesign that keeps the preamplifier's offset out of the limiter.
