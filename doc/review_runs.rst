Review runs
===========

The make targets below were run through ``signoff sim`` with the configuration ``signoff/bakshift.toml``. The sections up to the error budget were run before the reference and trim were redesigned, on the schematic with estimated wire loads, the sections from the reference and trim chain on were run on the redesigned cells with section1 extracted, and those from the common-mode loops at the lightest load on with all three sections extracted. Each section names its target, its cells and what it printed. They hold no row, and CI does not run them.

Trim codes (R1)
---------------

``make review-codes`` sweeps all 32 codes at 27 C and 1.8 V at each corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Monotonic
     - Largest step
     - Smallest step
     - f0 at code 0
     - f0 at code 31
   * - tt
     - yes
     - 5.05 % (code 0 to 1)
     - 0.98 %
     - 2.708 MHz
     - 5.190 MHz
   * - ss
     - yes
     - 5.15 % (code 0 to 1)
     - 1.00 %
     - 2.117 MHz
     - 4.125 MHz
   * - ff
     - yes
     - 4.88 % (code 0 to 1)
     - 0.95 %
     - 3.559 MHz
     - 6.681 MHz

Without mismatch both range targets are met: code 31 at ss gives 4.125 MHz (at least 4.03 MHz) and code 0 at ff gives 3.559 MHz (at most 4.15 MHz). This run draws no mismatch, and the irr runs show ss samples that reach only 4.012 MHz at code 31. The step falls from about 5 % at code 0 to 1 % at code 31, so the budget of 3.2 % is missed up to code 5 or 6 at every corner. A fast part lands at code 3, where the step is 4.0 %.

Unit at the end codes (R2, R4, R5)
----------------------------------

``make review-unit`` runs one gm_unit on the real bias and trim, with its outputs held at vcm and an ideal integrating servo in place of the CMFB. u is the differential current into a floating load per differential input volt, S is taken against the neighbouring code, the phase is that of u at 5 MHz against 10 kHz, and IM3 is from two tones of 25 mV each at 3.7 and 4.3 MHz.

.. list-table::
   :header-rows: 1

   * - Condition
     - Code
     - Tail
     - u
     - S
     - Phase at 5 MHz
     - IM3
   * - ss -20 C 1.62 V
     - 0
     - 1.83 uA
     - 6.93 uS
     - 0.66
     - -0.38 deg
     - -44.8 dBc
   * - ss -20 C 1.62 V
     - 31
     - 6.63 uA
     - 14.37 uS
     - 0.47
     - -0.20 deg
     - -58.3 dBc
   * - ff 85 C 1.98 V
     - 0
     - 4.17 uA
     - 9.93 uS
     - 0.53
     - -0.27 deg
     - -55.0 dBc
   * - ff 85 C 1.98 V
     - 31
     - 14.96 uA
     - 17.58 uS
     - 0.38
     - -0.17 deg
     - -72.0 dBc
   * - ff -20 C 1.62 V
     - 0
     - 2.63 uA
     - 9.23 uS
     - 0.62
     - -0.29 deg
     - -46.8 dBc
   * - ff -20 C 1.62 V
     - 31
     - 9.51 uA
     - 18.31 uS
     - 0.45
     - -0.16 deg
     - -61.1 dBc

S misses the budget of 0.6 at code 31 at ss (0.47) and at code 0 at ff (0.53). Unit IM3 misses -48 dBc at code 0 cold at both corners, by up to 3.2 dB. Excess phase misses 0.3 degrees only at code 0 at ss (0.38 degrees), a code that a slow part does not use.

Drift at a held code (R3)
-------------------------

``make review-drift`` trims a part at 27 C and 1.8 V at each of tt, ss and ff and holds the code. f0 is then read at every combination of -20, 27 and 85 C and 1.62, 1.8 and 1.98 V, and at 1.8 V from -20 to 85 C in 10 C steps. Every change is given in % of the trimmed f0 at 27 C and 1.8 V. The supply span is the largest minus the smallest change along a row (one temperature), and the temperature span the same along a column (one supply). The figures come from the schematic, on the cells of commit 16071a5, from ``signoff sim signoff/bakshift.toml drift --corner CORNER --samples 0 -j 3 --out build/review/drift_CORNER`` with CORNER set to tt, ss and ff in turn.

.. list-table:: tt, code 13, 4.0703 MHz at 27 C and 1.8 V
   :header-rows: 1

   * - Temperature
     - 1.62 V
     - 1.8 V
     - 1.98 V
     - Supply span
   * - -20 C
     - -2.28 %
     - -0.36 %
     - +1.35 %
     - 3.63 %
   * - 27 C
     - -1.48 %
     - 0.00 %
     - +1.29 %
     - 2.77 %
   * - 85 C
     - -2.14 %
     - -0.87 %
     - +0.09 %
     - 2.23 %
   * - Temperature span
     - 0.80 %
     - 0.87 %
     - 1.26 %
     -

.. list-table:: ss, code 30, 4.0883 MHz at 27 C and 1.8 V
   :header-rows: 1

   * - Temperature
     - 1.62 V
     - 1.8 V
     - 1.98 V
     - Supply span
   * - -20 C
     - -0.78 %
     - +1.05 %
     - +2.66 %
     - 3.44 %
   * - 27 C
     - -1.43 %
     - 0.00 %
     - +1.19 %
     - 2.62 %
   * - 85 C
     - -3.83 %
     - -2.54 %
     - -1.63 %
     - 2.20 %
   * - Temperature span
     - 3.05 %
     - 3.59 %
     - 4.29 %
     -

.. list-table:: ff, code 3, 4.0569 MHz at 27 C and 1.8 V
   :header-rows: 1

   * - Temperature
     - 1.62 V
     - 1.8 V
     - 1.98 V
     - Supply span
   * - -20 C
     - -3.64 %
     - -1.62 %
     - +0.17 %
     - 3.80 %
   * - 27 C
     - -1.59 %
     - 0.00 %
     - +1.38 %
     - 2.97 %
   * - 85 C
     - -0.78 %
     - +0.58 %
     - +1.64 %
     - 2.42 %
   * - Temperature span
     - 2.86 %
     - 2.21 %
     - 1.48 %
     -

The 10 C steps at 1.8 V, from the same runs:

.. list-table::
   :header-rows: 1

   * - Corner
     - -20 C
     - 0 C
     - 20 C
     - 40 C
     - 60 C
     - 80 C
     - 85 C
   * - tt
     - -0.36 %
     - -0.10 %
     - 0.00 %
     - -0.07 %
     - -0.31 %
     - -0.74 %
     - -0.87 %
   * - ss
     - +1.05 %
     - +0.71 %
     - +0.21 %
     - -0.45 %
     - -1.27 %
     - -2.26 %
     - -2.54 %
   * - ff
     - -1.62 %
     - -0.82 %
     - -0.18 %
     - +0.27 %
     - +0.54 %
     - +0.60 %
     - +0.58 %

The points not shown lie between their neighbours. These runs replace the earlier tt-only record, whose figures they repeat within 0.01 % except the trimmed f0 (4.0658 MHz on the older cells).

- The supply span is 2.2 to 3.8 % at every corner and temperature. It is largest cold (3.4 to 3.8 % at -20 C) and smallest hot (2.2 to 2.4 % at 85 C).
- The temperature span depends on the corner. It is 0.8 to 1.3 % at tt, 1.5 to 2.9 % at ff and 3.1 to 4.3 % at ss. f0 falls with temperature at ss (code 30) and rises at ff (code 3).
- Alone, each part stays within the 2.0 % drift budget except the temperature at ss (-2.54 % at 85 C and 1.8 V). Together they miss it at every corner at 1.62 V, with -2.28 % at tt -20 C, -3.83 % at ss 85 C and -3.64 % at ff -20 C.

Headroom (R8)
-------------

``make review-headroom`` runs a 10 us power-up transient of the whole filter and reads VDS and VDSat of every MOS at its end. Trim switches and start-up devices, which run in triode or off by design, and devices carrying under 1 nA are left out.

.. list-table::
   :header-rows: 1

   * - Condition
     - Smallest VDS - VDSat
     - Device
   * - ss -20 C 1.62 V, code 31
     - 105.7 mV
     - CMFB input pair (xm2), every node
   * - ff 85 C 1.98 V, code 0
     - 343.5 mV
     - unit tails of the input transconductor
   * - ss 85 C 1.62 V, code 31
     - 82.9 mV
     - unit tails
   * - ff 85 C 1.62 V, code 31
     - 52.8 mV
     - unit loads on vbp (xm4, xm5)

The two hot runs at low supply were added after the review of the changes found the W=3 loads in triode there. These figures are from the cells with the W=6 loads.

CPU time (R9)
-------------

``make review-cpu`` at tt: loading the whole filter takes 3.6 CPU s, its operating point 0.45 s, and one 91-point AC sweep with its operating point 0.85 s. A trim search of at most seven sweeps therefore costs under 10 CPU s, against the budget of 3 CPU s a sweep. The whole CI run, benches and faults, took 21 to 24 minutes on 8 cores.

Mismatch draw across the switch (R11)
-------------------------------------

``make review-redraw`` runs the irr bench at ss with four mismatch samples. Each sample is trimmed and its rejection measured at 27 C and 1.8 V, then at -20 C and 1.62 V, then again at 27 C and 1.8 V. The two figures at 27 C and 1.8 V agreed exactly in every sample (redraw_db = 0), with rejection of 44.8 to 47.8 dB and codes 29 to 31, so the draw is kept through the switch.

Crossings of the ranges
-----------------------

The sign-off corners move the resistors and capacitors with the transistors. ``make review-crossings`` runs the shortest bench of each block once at three crossings that the specification's ranges also allow. They are [[corner]] entries of ``review/crossings.toml``, which includes ``signoff/bakshift.toml`` and lies outside ``signoff/``, so CI does not run them.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Transistors
     - Resistors and capacitors
     - Temperature
     - Supply
     - Trim code at 1 pF and 1.5 pF
     - Untrimmed f0 at 1 pF
   * - xs_cold
     - ss
     - low
     - -20 C
     - 1.62 V
     - 5 and 5
     - 4.996 MHz
   * - xf_hot_rc
     - ff
     - high
     - 85 C
     - 1.62 V
     - 25 and 26
     - 3.387 MHz
   * - xf_hot
     - ff
     - typical
     - 85 C
     - 1.62 V
     - 12 and 12
     - 4.177 MHz

Every figure here comes from the schematic, on the cells and benches of commit 16071a5, where section1 had already lost its estimated wire loads and still had 24 floating and 12 grounded squares a path, with ``--samples 0`` and ``-j 3``, one command at a time. Each bench wrote to its own folder ``build/review/crossings_CROSSING_BENCH``. For example, the trim run at xs_cold was made by ``signoff sim review/crossings.toml trim --corner xs_cold --at temp=-20 --at vdd=1.62 --at cload=1p,1.5p --samples 0 -j 3 --out build/review/crossings_xs_cold_trim``. The benches with rows and the headroom bench were given the crossing's temperature and supply with ``--at``, so that each ran at that point alone. The unit bench runs at its corner's own point, and the codes bench always runs at 27 C and 1.8 V. The headroom bench ran at the code that the trim run chose with 1 pF.

Rows at the crossings
~~~~~~~~~~~~~~~~~~~~~

The limits are those of ``signoff/bakshift.limits.toml`` and ``signoff/bakshift.toml``.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - xs_cold
     - xf_hot_rc
     - xf_hot
     - Limit
     - Result
   * - f0, f0_load
     - trimmed f0 at 1 pF
     - 3.9889 MHz
     - 3.9580 MHz
     - 4.0181 MHz
     - 3.8874 to 4.2966 MHz
     - met at all three
   * - f0, f0_load
     - trimmed f0 at 1.5 pF
     - 3.9581 MHz
     - 3.9766 MHz
     - 3.9906 MHz
     - 3.8874 to 4.2966 MHz
     - met at all three
   * - bw, bw_load
     - bandwidth at 1 pF
     - 2.3860 MHz
     - 2.3416 MHz
     - 2.3838 MHz
     - at least 2.2 MHz
     - met at all three
   * - bw, bw_load
     - bandwidth at 1.5 pF
     - 2.3662 MHz
     - 2.3506 MHz
     - 2.3665 MHz
     - at least 2.2 MHz
     - met at all three
   * - cmfb_pm
     - worst phase margin of the six loops at codes 0 and 31
     - 73.2 deg
     - 76.9 deg
     - 76.2 deg
     - at least 45 deg
     - met at all three
   * - cmfb_gain
     - lowest low-frequency loop gain, at code 31 node 3
     - 24.05 dB
     - 20.31 dB
     - 17.32 dB
     - at least 20 dB
     - missed at xf_hot
   * - bias_startup
     - settling after the worse of the 1 us and 100 us ramps
     - 1.473 us
     - 1.219 us
     - 1.105 us
     - at most 20 us
     - met at all three
   * - startup_assist_off
     - current left in the start-up devices at code 0
     - 2.5e-7 nA
     - 0.0022 nA
     - 0.0021 nA
     - at most 10 nA
     - met at all three

The trim rows hold the code chosen at 27 C and 1.8 V. From the codes runs at 1 pF, f0 moves from the landing point to the crossing by -3.13 % at xs_cold (code 5, 4.1177 MHz), -2.95 % at xf_hot_rc (code 25, 4.0782 MHz) and -1.83 % at xf_hot (code 12, 4.0932 MHz). The lowest f0, 3.9580 MHz at xf_hot_rc, is 1.8 % above the limit.

Review benches at the crossings
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

These benches hold no row. The budgets quoted are those of the design review.

.. list-table:: Unit (``build/review/crossings_CROSSING_unit``)
   :header-rows: 1

   * - Crossing
     - Code
     - Tail
     - u
     - S
     - Phase at 5 MHz
     - IM3
   * - xs_cold
     - 0
     - 2.548 uA
     - 8.760 uS
     - 0.620
     - -0.307 deg
     - -47.2 dBc
   * - xs_cold
     - 31
     - 9.220 uA
     - 17.344 uS
     - 0.448
     - -0.167 deg
     - -61.6 dBc
   * - xf_hot_rc
     - 0
     - 2.910 uA
     - 7.927 uS
     - 0.580
     - -0.326 deg
     - -51.8 dBc
   * - xf_hot_rc
     - 31
     - 10.481 uA
     - 14.718 uS
     - 0.394
     - -0.194 deg
     - -67.9 dBc
   * - xf_hot
     - 0
     - 3.354 uA
     - 8.693 uS
     - 0.562
     - -0.300 deg
     - -53.0 dBc
   * - xf_hot
     - 31
     - 12.049 uA
     - 15.836 uS
     - 0.387
     - -0.181 deg
     - -69.4 dBc

.. list-table:: Trim codes at 27 C and 1.8 V (``build/review/crossings_CROSSING_codes``)
   :header-rows: 1

   * - Crossing
     - Monotonic
     - Largest step
     - Smallest step
     - f0 at code 0
     - f0 at code 31
     - Nearest code's error
   * - xs_cold
     - yes
     - 4.82 % (code 0 to 1)
     - 0.95 %
     - 3.384 MHz
     - 6.326 MHz
     - 0.63 %
   * - xf_hot_rc
     - yes
     - 5.21 % (code 0 to 1)
     - 1.00 %
     - 2.227 MHz
     - 4.352 MHz
     - 0.34 %
   * - xf_hot
     - yes
     - 5.06 % (code 0 to 1)
     - 0.98 %
     - 2.778 MHz
     - 5.333 MHz
     - 0.03 %

.. list-table:: Headroom at the trimmed code (``build/review/crossings_CROSSING_headroom``)
   :header-rows: 1

   * - Crossing
     - Code
     - Smallest VDS - VDSat
     - Device
   * - xs_cold
     - 5
     - 90.9 mV
     - CMFB input pair (xm2), every node
   * - xf_hot_rc
     - 25
     - 130.0 mV
     - unit tails (xm3)
   * - xf_hot
     - 12
     - 138.2 mV
     - reference PMOS mirror (xbias.xpr0, xpr1)

- The trim range holds at the crossings. Code 31 at xf_hot_rc, the crossing with the lowest f0, gives 4.352 MHz (target at least 4.03 MHz), and code 0 at xs_cold, the highest, gives 3.384 MHz (target at most 4.15 MHz). The largest step misses the 3.2 % budget at code 0 to 1, as at the sign-off corners. The xs_cold part lands at code 5, where the steps to its neighbours are 3.32 % and 3.06 %.
- Headroom is at least 90.9 mV at the trimmed code at every crossing, above the 50 mV target.
- S misses 0.6 at code 31 at all three crossings (0.39 to 0.45) and at code 0 at xf_hot_rc (0.58) and xf_hot (0.56), the shortfall accepted in the design notes. At code 31 at xf_hot (0.387) and xf_hot_rc (0.394) it lies below the 0.43 to 0.66 that the design notes give.
- At code 0 the excess phase is 0.307 deg at xs_cold and 0.326 deg at xf_hot_rc, over the 0.3 deg budget, and 0.300 deg at xf_hot. Unit IM3 at code 0 at xs_cold is -47.2 dBc, 0.8 dB over the -48 dBc budget. The bench reads only codes 0 and 31, so the figures at the trimmed codes (5, 25 and 12) were not measured.

Common-mode loop gain at xf_hot
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The row cmfb_gain is missed at xf_hot, with 17.32 dB at code 31 against at least 20 dB. The loops of nodes 1 and 3 are lowest, with a gain of 7.5 and 7.3 at 1 kHz, and node 2 gives 10.1. At code 0 the lowest loop gain is 27.2 dB. The cells were not changed.

- The gain at code 31 and 85 C 1.62 V falls as the poly resistors go from high (xf_hot_rc, 20.31 dB) to typical (xf_hot, 17.32 dB) to low (the sign-off ff corner, 11.8 dB in the full run, listed in ``signoff/pending``). The reference resistor is high-resistance poly, so a low sheet resistance raises every unit's current at a given code. The unit tail at code 31 is 10.48 uA at xf_hot_rc and 12.05 uA at xf_hot.
- Between codes 0 and 31 at xf_hot, the gain of node 3 at 1 kHz falls from 22.9 to 7.3 while the tail rises from 3.35 to 12.05 uA, so the loop gain falls about as fast as the current rises.
- A headroom run at code 31 at xf_hot (``signoff sim review/crossings.toml headroom --corner xf_hot --at temp=85 --at vdd=1.62 --at code=31 --samples 0 -j 3 --out build/review/crossings_xf_hot_headroom_code31``) gives 83.5 mV on the unit tails and 105.9 mV on the unit loads (xm4, xm5). No device has left saturation, so the loss is read as the node's output conductance rising with the current near the edge of saturation at hot and low supply, the same cause as the pending cmfb_gain entry.
- The xf_hot part trims to code 12 and does not use code 31. The loop gain at code 12 was not measured, because the bench reads codes 0 and 31 only. At xf_hot_rc, where the part trims to code 25 or 26, the gain at code 31 is only 0.31 dB above the limit.

Not run at the crossings
~~~~~~~~~~~~~~~~~~~~~~~~

- Mismatch samples, so the rows f0_mismatch, bw_mismatch, trim_reach, irr and irr_stretch were not run.
- The 0.5 pF end of the rows f0_load and bw_load.
- The whole-filter benches irr, noise, im3 and function.

Section1 pole and its ratio (E1)
--------------------------------

``signoff sim signoff/section1.toml section1_pole --corner CORNER`` trims section1 alone to the pole nearest 4.092 MHz at 27 C and 1.8 V and holds the code at the corner's supply and temperature. The ratio is the pole's centre over its half bandwidth at the trim point. The schematic figures come from the same command with ``--schematic``, on the cells of commit 2c31afa (22 floating and 11 grounded squares a path), and the extracted ones from the drawn section1 of that commit.

.. list-table::
   :header-rows: 1

   * - Corner
     - Netlist
     - Untrimmed pole
     - Code
     - Pole, held
     - Ratio at the trim point
   * - tt
     - schematic
     - 4.4508 MHz
     - 9
     - 4.0760 MHz
     - 3.0063
   * - ss
     - schematic
     - 3.5099 MHz
     - 22
     - 3.9980 MHz
     - 2.9960
   * - ff
     - schematic
     - 5.7839 MHz
     - 1
     - 4.1912 MHz
     - 3.0062
   * - tt
     - extracted
     - 4.1023 MHz
     - 13
     - 4.1023 MHz
     - 3.0008
   * - ss
     - extracted
     - 3.2654 MHz
     - 29
     - 4.0728 MHz
     - 2.9848
   * - ff
     - extracted
     - 5.2721 MHz
     - 3
     - 4.1185 MHz
     - 3.0043

The schematic of section1 has no wiring, so its untrimmed pole sits about 8 % above the extracted one (see the design failures). The own row pole_ratio holds 2.947 to 3.055, the band within 2 % of all three schematic figures.

To show that the ratio catches a miscounted cross-coupling, the bench was run by hand (``benches/section1_pole.py`` with the ``SIGNOFF_*`` variables set) on the schematic netlists that ``--schematic`` wrote, once with ``xix_12`` deleted (12 units into the I node) and once with a fourteenth unit added to both paths. The trim still lands every case in the pole window.

.. list-table::
   :header-rows: 1

   * - Case
     - tt
     - ss
     - ff
     - Row pole_ratio
   * - 12 cross units in the I path
     - 2.8948
     - 2.8817
     - 2.8954
     - missed at every corner
   * - 14 cross units in both paths
     - 3.2375
     - 3.2292
     - 3.2341
     - missed at every corner

Held at 85 C and 1.62 V, the ratio of the extracted section falls to 2.880 at tt (``signoff sim signoff/section1.toml section1_pole --corner tt --at temp=85 --at vdd=1.62``), because the unit's output conductance rises there. A ratio taken at the held point would not tell that from a one-unit slip, so the row takes it at the trim point. The bench still prints the held ratio as pole_ratio_held.

Error budget on the transistor filter (E3)
------------------------------------------

``make review-budget`` on commit 17fb468, section1 extracted. The budget bench trims the filter at 27 C and 1.8 V, holds the code at the corner's own supply and temperature, reads H_S and H_M at 4.092 MHz from two AC runs (Q lagging and Q leading), and feeds them into ``model/error_budget.py`` with 0.5 % of gain and 0.5 degrees of phase imbalance. irr_db is the in-band ratio of equation (31) and sir_db the ratio of equation (30), with equal signal and image power. filter_db is the filter's own ratio of the magnitudes of H_S(+f) and H_S(-f).

.. list-table::
   :header-rows: 1

   * - Corner
     - Nominal irr_db / sir_db / filter_db (dB)
     - 16 samples, irr_db lowest to highest (dB)
     - 16 samples, sir_db lowest to highest (dB)
   * - tt 27 C 1.8 V
     - 46.08 / 43.86 / 47.84
     - 43.99 to 47.07
     - 42.42 to 44.32
   * - ss -20 C 1.62 V
     - 46.06 / 43.83 / 47.80
     - 43.64 to 47.12
     - 42.20 to 44.39
   * - ff 85 C 1.98 V
     - 46.09 / 43.81 / 47.70
     - 44.17 to 46.97
     - 42.45 to 44.10

Without the front end the filter's own mirror term is 84.4 dB under the wanted signal at tt, so the in-band figure is set by the front end's 45.97 dB, as the simulation results of Mahattanakul, "The Effect of I/Q Imbalance and Complex Filter Component Mismatch in Low-IF Receivers", section IV, find, and the filter's mismatch moves it by about 2 dB either way. sir_db is lower than either, because the image that the filter passes (-47.8 dB) adds to the front end's leak. ``make budget-sweep`` writes the sweep of the nominal tt response against front-end imbalance into ``doc/data/budget_sweep.csv``: irr_db falls to 33.95 dB and sir_db to 33.78 dB at 2 % and 2 degrees.

Model record (M2, M6)
---------------------

``make model-record``, run as ``python3 model/record.py build/review doc/data/model_record.csv`` on the review runs of commit 17fb468 (model, spread, irr), with section1 extracted in every transistor run. The spread bench draws two units on the filter's own bias and two capacitor arrays of node 1's size (22 floating and 11 grounded squares a side) in each mismatch sample, at the code that the model run trimmed at that corner. One unit's sigma is that of the pair's relative difference over the square root of 2, because the bias chain moves every unit of a draw alike and has no I/Q effect. One square's sigma comes from the arrays' difference in the same way. Each of 1,000 model samples a corner then draws every transconductor with the unit's sigma over the square root of its unit count, and every node capacitance with the square's sigma times the square root of its floating squares plus one eighth of its grounded squares a side, over the measured node capacitance. The image rejection is taken as row irr takes it (the worse of the I and Q outputs, +f against -f), once for the filter alone and once with 0.5 % and 0.5 degrees of front-end imbalance in the model's input.

.. list-table::
   :header-rows: 1

   * - Corner, code
     - Unit sigma, square sigma (pairs)
     - Model alone: worst of 1,000, 0.135 % point (dB)
     - Model alone: worst of 16, 10/50/90 % (dB)
     - Transistors: worst of 16 (dB)
     - With the front end: worst of 1,000, 0.135 % point (dB)
   * - tt, 13
     - 0.408 %, 0.119 fF (32)
     - 42.56, 42.91
     - 43.57 / 44.51 / 45.23
     - 44.28
     - 38.59, 38.84
   * - ss, 30
     - 0.444 %, 0.135 fF (31)
     - 41.48, 41.86
     - 42.55 / 43.97 / 45.05
     - 44.03
     - 38.29, 38.58
   * - ff, 3
     - 0.380 %, 0.105 fF (32)
     - 42.64, 42.69
     - 43.69 / 44.62 / 45.42
     - 44.49
     - 38.31, 38.60

The transistors' worst of 16 lies between the 50 % and 90 % points of the model's worst-of-16 distribution at tt and ss and near its median at ff, so the model's mismatch matches the transistors' within the spread of 16 samples. The sigmas come from 31 or 32 pairs and are uncertain by about 13 % (one sigma), which moves the tail figures by about 1 dB. The ss spread run lost sample 2, whose operating point fell back to a transient one behind the node holds (see the design failures). Every model sample keeps at least 41.5 dB alone and 38.3 dB with the front end, above the 30 dB of row irr. With the front end, the image's leak through the front end and the filter's own image add, so the worst with the front end sits about 4 dB under the worst of the filter alone and about 7.4 dB under the front end's own 45.97 dB.

Reference and trim chain, mirror by mirror (F3)
-----------------------------------------------

The current of every mirror of the reference and trim chain at each corner's trimmed code and 27 C, with its change in % at 1.62 and 1.98 V against 1.8 V. One unit sits on the real bias and trim with its outputs held at vcm by an ideal servo in place of the CMFB, as in the unit bench. The tables of the earlier chain come from that deck run by a development script on the cells of commit c1c9ce6, at the codes that commit's drift runs trimmed to. The tables of the redesigned chain come from ``make review-chain`` on the cells of commit 88a1c99, at the codes of the drift runs below.

.. list-table:: Earlier chain, tt code 13
   :header-rows: 1

   * - Mirror
     - Current at 1.8 V (uA)
     - 1.62 V
     - 1.98 V
   * - core, diode side
     - 2.0484
     - -1.10
     - +0.98
   * - core, n1 side
     - 2.0477
     - -1.21
     - +1.07
   * - iref copy, one
     - 2.0478
     - -1.20
     - +1.07
   * - DAC input diode, one
     - 0.3653
     - -1.63
     - +1.45
   * - DAC base unit
     - 0.3644
     - -2.58
     - +2.37
   * - vbp diode, one
     - 2.2327
     - -2.57
     - +2.37
   * - vbn copy on vbp, one
     - 2.2312
     - -2.69
     - +2.47
   * - vbn diode, one
     - 5.9498
     - -2.69
     - +2.47
   * - unit tail
     - 5.8382
     - -2.71
     - +2.49
   * - unit load on vbp
     - 2.2218
     - -2.86
     - +2.56

.. list-table:: Earlier chain, ss code 30
   :header-rows: 1

   * - Mirror
     - Current at 1.8 V (uA)
     - 1.62 V
     - 1.98 V
   * - core, diode side
     - 1.7941
     - -1.10
     - +0.99
   * - core, n1 side
     - 1.7934
     - -1.21
     - +1.08
   * - iref copy, one
     - 1.7935
     - -1.21
     - +1.08
   * - DAC input diode, one
     - 0.3134
     - -1.67
     - +1.49
   * - DAC base unit
     - 0.3116
     - -2.69
     - +2.46
   * - vbp diode, one
     - 3.2328
     - -2.69
     - +2.46
   * - vbn copy on vbp, one
     - 3.2286
     - -2.81
     - +2.57
   * - vbn diode, one
     - 8.6097
     - -2.81
     - +2.57
   * - unit tail
     - 8.3729
     - -2.83
     - +2.57
   * - unit load on vbp
     - 3.2156
     - -3.02
     - +2.66

.. list-table:: Earlier chain, ff code 3
   :header-rows: 1

   * - Mirror
     - Current at 1.8 V (uA)
     - 1.62 V
     - 1.98 V
   * - core, diode side
     - 2.4226
     - -1.10
     - +0.97
   * - core, n1 side
     - 2.4217
     - -1.21
     - +1.06
   * - iref copy, one
     - 2.4219
     - -1.20
     - +1.06
   * - DAC input diode, one
     - 0.4408
     - -1.60
     - +1.41
   * - DAC base unit
     - 0.4409
     - -2.48
     - +2.27
   * - vbp diode, one
     - 1.5986
     - -2.48
     - +2.27
   * - vbn copy on vbp, one
     - 1.5983
     - -2.58
     - +2.37
   * - vbn diode, one
     - 4.2621
     - -2.58
     - +2.37
   * - unit tail
     - 4.2044
     - -2.61
     - +2.39
   * - unit load on vbp
     - 1.5912
     - -2.75
     - +2.45

.. list-table:: Redesigned chain, tt code 11
   :header-rows: 1

   * - Mirror
     - Current at 1.8 V (uA)
     - 1.62 V
     - 1.98 V
   * - core, diode side
     - 2.0605
     - -0.03
     - +0.02
   * - core, n1 side
     - 2.0621
     - -0.07
     - +0.07
   * - base reference sink, one copy
     - 2.0192
     - -0.08
     - +0.08
   * - code reference sink, one copy
     - 2.0191
     - -0.08
     - +0.08
   * - base reference diode
     - 3.3965
     - -0.10
     - +0.09
   * - code reference diode
     - 2.4864
     - -0.12
     - +0.11
   * - base units
     - 9.9363
     - -0.14
     - +0.13
   * - bit 0 units
     - 0.8134
     - -0.17
     - +0.16
   * - bit 1 units
     - 1.6270
     - -0.17
     - +0.16
   * - bit 2 units
     - off
     - 
     - 
   * - bit 3 units
     - 6.5084
     - -0.17
     - +0.16
   * - bit 4 units
     - off
     - 
     - 
   * - vbn diode, one copy
     - 6.2952
     - -0.16
     - +0.14
   * - vbp sink, one copy
     - 2.9256
     - -1.00
     - +0.91
   * - vbp diode, one copy
     - 1.8285
     - -1.00
     - +0.91
   * - unit tail
     - 6.2052
     - -0.17
     - +0.15
   * - unit load on vbp
     - 1.8186
     - -1.34
     - +1.12

.. list-table:: Redesigned chain, ss code 28
   :header-rows: 1

   * - Mirror
     - Current at 1.8 V (uA)
     - 1.62 V
     - 1.98 V
   * - core, diode side
     - 1.8064
     - -0.03
     - +0.03
   * - core, n1 side
     - 1.8075
     - -0.08
     - +0.07
   * - base reference sink, one copy
     - 1.7662
     - -0.09
     - +0.08
   * - code reference sink, one copy
     - 1.7662
     - -0.09
     - +0.08
   * - base reference diode
     - 2.8943
     - -0.11
     - +0.10
   * - code reference diode
     - 2.0048
     - -0.14
     - +0.13
   * - base units
     - 8.3475
     - -0.16
     - +0.14
   * - bit 0 units
     - off
     - 
     - 
   * - bit 1 units
     - off
     - 
     - 
   * - bit 2 units
     - 2.5969
     - -0.19
     - +0.18
   * - bit 3 units
     - 5.1941
     - -0.19
     - +0.18
   * - bit 4 units
     - 10.3884
     - -0.19
     - +0.18
   * - vbn diode, one copy
     - 8.8423
     - -0.18
     - +0.17
   * - vbp sink, one copy
     - 4.0588
     - -1.00
     - +0.87
   * - vbp diode, one copy
     - 2.5367
     - -1.00
     - +0.87
   * - unit tail
     - 8.6635
     - -0.20
     - +0.18
   * - unit load on vbp
     - 2.5225
     - -1.35
     - +1.08

.. list-table:: Redesigned chain, ff code 1
   :header-rows: 1

   * - Mirror
     - Current at 1.8 V (uA)
     - 1.62 V
     - 1.98 V
   * - core, diode side
     - 2.4330
     - -0.03
     - +0.02
   * - core, n1 side
     - 2.4352
     - -0.07
     - +0.06
   * - base reference sink, one copy
     - 2.3898
     - -0.08
     - +0.07
   * - code reference sink, one copy
     - 2.3898
     - -0.08
     - +0.07
   * - base reference diode
     - 4.1133
     - -0.09
     - +0.08
   * - code reference diode
     - 3.1487
     - -0.11
     - +0.10
   * - base units
     - 12.1564
     - -0.13
     - +0.12
   * - bit 0 units
     - 1.0374
     - -0.15
     - +0.14
   * - bit 1 units
     - off
     - 
     - 
   * - bit 2 units
     - 0.0012
     - -6.51
     - +6.51
   * - bit 3 units
     - 0.0025
     - -6.51
     - +6.51
   * - bit 4 units
     - 0.0050
     - -6.51
     - +6.51
   * - vbn diode, one copy
     - 4.4010
     - -0.14
     - +0.13
   * - vbp sink, one copy
     - 2.0767
     - -1.04
     - +0.97
   * - vbp diode, one copy
     - 1.2979
     - -1.04
     - +0.97
   * - unit tail
     - 4.3599
     - -0.16
     - +0.14
   * - unit load on vbp
     - 1.2910
     - -1.38
     - +1.18

- In the earlier chain the core moved 1.1 % over the supply range, the bleed on the trim input diode made it 1.6 %, and the NMOS DAC, whose drains rode on vbp, took the tail to 2.6 to 2.8 %.
- In the redesigned chain the unit tail moves -0.16 to -0.20 % at 1.62 V and +0.14 to +0.18 % at 1.98 V at every corner. Only the vbp branch, which sets the load share that the CMFB trims, still follows vdd by about 1 %.
- At ff the off bits leak a few nA in all, under 0.1 % of the DAC current.

Drift at a held code, redesigned chain
--------------------------------------

``make review-drift`` on the cells of commit 88a1c99, with the extracted section1. Changes in % of the trimmed f0 at 27 C and 1.8 V.

.. list-table:: tt, code 11, 4.1299 MHz at 27 C and 1.8 V
   :header-rows: 1

   * - Temperature
     - 1.62 V
     - 1.8 V
     - 1.98 V
     - Supply span
   * - -20 C
     - -0.76 %
     - -0.40 %
     - -0.16 %
     - 0.60 %
   * - 27 C
     - -0.39 %
     - +0.00 %
     - +0.23 %
     - 0.62 %
   * - 85 C
     - -1.71 %
     - -1.01 %
     - -0.75 %
     - 0.96 %
   * - Temperature span
     - 1.32 %
     - 1.01 %
     - 0.98 %
     - 

.. list-table:: ss, code 28, 4.0962 MHz at 27 C and 1.8 V
   :header-rows: 1

   * - Temperature
     - 1.62 V
     - 1.8 V
     - 1.98 V
     - Supply span
   * - -20 C
     - -1.61 %
     - -1.24 %
     - -0.99 %
     - 0.62 %
   * - 27 C
     - -0.41 %
     - +0.00 %
     - +0.24 %
     - 0.65 %
   * - 85 C
     - -1.99 %
     - -1.29 %
     - -1.03 %
     - 0.96 %
   * - Temperature span
     - 1.58 %
     - 1.29 %
     - 1.27 %
     - 

.. list-table:: ff, code 1, 4.0631 MHz at 27 C and 1.8 V
   :header-rows: 1

   * - Temperature
     - 1.62 V
     - 1.8 V
     - 1.98 V
     - Supply span
   * - -20 C
     - +0.39 %
     - +0.74 %
     - +0.99 %
     - 0.60 %
   * - 27 C
     - -0.42 %
     - +0.00 %
     - +0.24 %
     - 0.65 %
   * - 85 C
     - -1.44 %
     - -0.58 %
     - -0.27 %
     - 1.17 %
   * - Temperature span
     - 1.83 %
     - 1.32 %
     - 1.26 %
     - 

- At ff f0 now rises cold (+0.4 to +1.0 % at -20 C), where the earlier chain lost 3.6 %, so the old binding point of the row f0 moved away.
- The supply span is 0.6 % at -20 and 27 C and 1.0 to 1.2 % at 85 C. The reference chain alone moves 0.35 %, so the rest comes from the units at low supply hot, where the loads and tails have the least room.
- Hot, f0 falls 0.6 to 1.3 % at 1.8 V, and cold the ss code falls 1.2 %. With the 0.4 to 0.7 % that low supply adds, ss at code 28 reaches -1.99 % and tt at code 11 -1.71 % at 85 C 1.62 V, outside +-1.5 %.
- The first cut of the redesign (commit 484f8ad, the earlier unit loads) gave -1.10 to +0.16 % at tt code 11, -1.74 to +0.19 % at ss code 28 and -0.42 to +0.54 % at ff code 1. Commit 7ca7263 (wide loads, vcm raised) gave -1.98 to +0.30 %, -2.46 to +0.24 % and -1.44 to +1.05 %.

Trim codes, redesigned chain
----------------------------

``signoff sim signoff/bakshift.toml codes`` on the cells of commit 88a1c99: monotonic at every corner. f0 at code 0 is 3.887 MHz at ff, 2.953 MHz at tt and 2.291 MHz at ss, and at code 31 7.057, 5.414 and 4.219 MHz. The largest step is 4.48 to 4.55 %, from code 0 to 1, and the smallest 0.91 to 0.96 %.

Unit at the end codes, redesigned chain
---------------------------------------

``make review-unit`` on the cells of commit 88a1c99:

.. list-table::
   :header-rows: 1

   * - Condition
     - Code
     - Tail
     - u
     - S
     - Phase at 5 MHz
     - IM3
   * - ss -20 C 1.62 V
     - 0
     - 2.28 uA
     - 8.03 uS
     - 0.63
     - -0.33 deg
     - -46.7 dBc
   * - ss -20 C 1.62 V
     - 31
     - 7.03 uA
     - 14.80 uS
     - 0.46
     - -0.19 deg
     - -59.0 dBc
   * - ff 85 C 1.98 V
     - 0
     - 4.83 uA
     - 10.73 uS
     - 0.51
     - -0.25 deg
     - -56.7 dBc
   * - ff 85 C 1.98 V
     - 31
     - 17.86 uA
     - 18.77 uS
     - 0.36
     - -0.16 deg
     - -74.3 dBc
   * - ff -20 C 1.62 V
     - 0
     - 3.40 uA
     - 10.83 uS
     - 0.58
     - -0.25 deg
     - -49.1 dBc
   * - ff -20 C 1.62 V
     - 31
     - 11.54 uA
     - 19.97 uS
     - 0.43
     - -0.15 deg
     - -63.6 dBc

The excess phase stays within 0.3 degrees at 5 MHz except at code 0 at ss (0.33 degrees), a code that a slow part does not use. S is 0.36 to 0.46 at the top codes, so the top-code steps stay near 1 %.

Headroom, redesigned chain
--------------------------

``make review-headroom`` on the cells of commit 88a1c99, the smallest VDS - VDSat of every MOS at the end of a power-up transient:

.. list-table::
   :header-rows: 1

   * - Condition
     - Smallest VDS - VDSat
     - Device
     - Next block
   * - ss -20 C 1.62 V, code 31
     - 25.4 mV
     - CMFB input device on vcmfb (xm2), every node
     - 88.7 mV, bias core
   * - ff 85 C 1.98 V, code 0
     - 150.5 mV
     -
     -
   * - ss 85 C 1.62 V, code 31
     - -25.8 mV
     - CMFB input device on vcmfb (xm2)
     - 89.3 mV, section1 units
   * - ff 85 C 1.62 V, code 31
     - -73.8 mV
     - CMFB input pair (xm2, then xm1 at -21.6 mV)
     - 48.2 mV, unit tails

The CMFB input pair misses the 50 mV rule at code 31 at 1.62 V, and the unit tails just miss it at ff 85 C 1.62 V. vcm rises about 60 mV more hot than in the first circuit, for the tails, and vcmfb sits one PMOS VSG below vdd, so the pair is squeezed between the two. The earlier chain had 105.7 mV (ss -20 C) and 52.8 mV (ff 85 C, the loads) at these points.

Common-mode loops, redesigned chain
-----------------------------------

Row cmfb_loop in the clean-clone run named in the README: phase margin 56.0 to 66.2 degrees over the corners and both ends of both ranges, low-frequency gain 27.2 to 34.0 dB everywhere except 85 C 1.62 V, where it is 15.9 dB at ff, 19.3 dB at tt and 21.4 dB at ss, all at code 31. Before the vcm replica's drop was raised (commit f539be3, first cut of the chain), the loops at ff 85 C 1.62 V code 31 had -89 degrees, because the unit tails, at 16.9 uA, ran out of room and the node's common-mode gain changed sign.

Mismatch of the shared chain, small deck (P1)
---------------------------------------------

One unit on the real bias and trim at ss code 28, with the mismatch switch of the corner's header on and seeds 1 to 12 (8 for commit 7ca7263), by a development script. u at 27 C and 1.8 V and its change at -20 and 85 C at 1.62 V:

.. list-table::
   :header-rows: 1

   * - Cells
     - sigma of u
     - sigma of the core current
     - sigma of the -20 C and 85 C changes
   * - first cut (bias and trim of commit f539be3), 12 seeds
     - 2.88 %
     - 3.76 %
     - 1.35 and 0.90 %
   * - core of four times the area, 12 seeds
     - 1.50 %
     - 1.87 %
     - 0.69 and 0.47 %
   * - and 24 degenerated devices with R raised 1.5 times, 12 seeds
     - 1.50 %
     - 1.64 %
     - 0.64 and 0.43 %
   * - commit 7ca7263, 8 seeds
     - 1.59 %
     - 1.80 %
     - 0.67 and 0.46 %

The rows trim_reach, f0_mismatch and irr judge the whole filter with 16 samples a corner, and all three are met.

CI time (G3)
------------

Time of every bench point in the clean-clone runs, summed over its points (seconds of a point's wall time with eight points running at once):

.. list-table::
   :header-rows: 1

   * - Bench
     - Points
     - Sparse, commit 7ca7263
     - KLU, commit e21ff63
   * - trim
     - 147
     - 5544 s
     - 2069 s
   * - irr
     - 48
     - 3352 s
     - 1206 s
   * - cmfb_loop
     - 12
     - 1360 s
     - 536 s
   * - bias_startup
     - 12
     - 1061 s
     - 547 s
   * - im3
     - 9
     - 1032 s
     - 466 s
   * - model
     - 3
     - 423 s
     - 100 s
   * - function
     - 3
     - 402 s
     - 224 s
   * - noise
     - 6
     - 200 s
     - 170 s
   * - cmfb_inputs_exchanged (fault)
     - 12
     - 1413 s
     - not run (patch did not apply)
   * - bias_startup_open (fault)
     - 12
     - 623 s
     - 386 s
   * - section2_cross_units_dropped (fault)
     - 3
     - 226 s
     - 94 s
   * - all
     -
     - 15636 s
     - 5798 s

The redesigned cells first took 42 minutes of wall time for the whole ``.ci/run`` (commit 7ca7263), because every operating point of the whole filter went through gmin stepping at about 5.6 CPU s against 0.45 s on the first circuit. The runs are shortened without removing a row, corner, sample or condition:

- Every bench but noise uses KLU (noise keeps Sparse, because KLU gives wrong .noise results). The figures agree with Sparse to five digits (trim at tt 27 C 1.8 V: 4.1244 MHz, 2.4573 MHz, code 11 with both).
- The operating point goes straight to gmin stepping, because the direct iteration never converges on this netlist. That saves about 20 % of each analysis.
- The spot figures of irr and budget read both outputs from one AC run a phasor sign, which halves their AC runs.

The trim and irr points are now 2.7 times faster, the transient benches 1.8 to 2.2 times. The clean-clone ``.ci/run`` of commit e21ff63 took 15.8 minutes on 8 cores, with the CMFB fault's patch failing to apply (since mended), whose 12 points add about 1.5 minutes. The final clean-clone run is named in the README.

Crossings, redesigned chain
---------------------------

``make review-crossings`` on the cells of commit 88a1c99, with the common-mode loops read at both temperature ends and both supply ends at each crossing. xs_cold is slow transistors with low resistors and capacitors at -20 C and 1.62 V, xf_hot_rc fast transistors with high resistors and capacitors at 85 C and 1.62 V, and xf_hot fast transistors with typical passives at 85 C and 1.62 V. The trim runs hold the crossing's own temperature and supply, and headroom takes the code that the trim at 1 pF chose.

.. list-table::
   :header-rows: 1

   * - Run
     - xs_cold
     - xf_hot_rc
     - xf_hot
   * - trim, f0 at 1 pF and 1.5 pF (code)
     - 4.0959 and 4.0650 MHz (4)
     - 3.9935 and 4.0210 MHz (19, 20)
     - 3.9930 and 4.0564 MHz (8, 9)
   * - codes, f0 at code 0 and 31, largest step
     - 3.574 and 6.350 MHz, 4.16 %
     - 2.493 and 4.688 MHz, 4.90 %
     - 3.074 and 5.690 MHz, 4.73 %
   * - cmfb_loop, margin and gain at -20 C 1.62 V
     - 63.3 deg, 27.0 dB
     - 63.7 deg, 29.9 dB
     - 62.2 deg, 28.8 dB
   * - cmfb_loop at -20 C 1.98 V
     - 57.4 deg, 32.7 dB
     - 59.9 deg, 34.0 dB
     - 58.0 deg, 33.3 dB
   * - cmfb_loop at 85 C 1.62 V
     - 68.1 deg, 15.1 dB
     - 64.5 deg, 22.3 dB
     - 64.0 deg, 19.7 dB
   * - cmfb_loop at 85 C 1.98 V
     - 57.5 deg, 27.0 dB
     - 59.5 deg, 30.1 dB
     - 57.8 deg, 29.0 dB
   * - bias_startup
     - 3.67 us
     - 2.76 us
     - 2.49 us
   * - unit at codes 0 and 31: S, phase at 5 MHz
     - 0.59 and 0.44, -0.27 and -0.16 deg
     - 0.54 and 0.37, -0.30 and -0.18 deg
     - 0.53 and 0.37, -0.27 and -0.17 deg
   * - headroom at the trimmed code
     - 9.7 mV, CMFB xm2 (next 93.7 mV)
     - 12.7 mV, CMFB xm2 (next 141.7 mV)
     - 12.8 mV, CMFB xm2 (next 144.5 mV)

- f0 holds at every crossing, within 2.5 % of 4.092 MHz, and the reference starts within 3.7 us.
- The common-mode loops keep at least 57 degrees. Their gain misses 20 dB at 85 C 1.62 V at code 31 at xs_cold (15.1 dB) and xf_hot (19.7 dB), the same point as the row cmfb_gain.
- The CMFB input device on vcmfb misses the 50 mV rule at 1.62 V at every crossing, at the code the part uses. It is in the pending file with the corner figures.

Room for the common-mode loop (H1)
----------------------------------

These runs judge the lvt input pair (two W=0.5 L=1.5 fingers a side), the W=10 tails and the shorter replica drop, on the cells committed with them, with section1 drawn and extracted. The headroom bench now counts lvt devices (K1), so its tables are not comparable with the earlier ones for the reference and the trim.

``make review-headroom``, the smallest VDS - VDSat at the end of a power-up transient, with the devices that set the room of the common-mode loop:

.. list-table::
   :header-rows: 1

   * - Condition
     - Smallest, device
     - Unit tails
     - CMFB pair (xm2)
     - CMFB tail
     - Unit loads (xm4, xm6)
     - vcm
   * - ss -20 C 1.62 V, code 31
     - 88.7 mV, bias core (xnc2)
     - 128.5 mV
     - 150.6 mV
     - 133.2 mV
     - 484.4, 480.5 mV
     - 1.070 V
   * - ff 85 C 1.98 V, code 0
     - 77.1 mV, core cascode (xpc2c)
     - 376.7 mV
     - 519.8 mV
     - 337.0 mV
     - 679.9, 685.3 mV
     - 1.190 V
   * - ss 85 C 1.62 V, code 31
     - 93.1 mV, unit tails
     - 93.1 mV
     - 102.6 mV
     - 178.9 mV
     - 301.4, 304.0 mV
     - 1.192 V
   * - ff 85 C 1.62 V, code 31
     - 66.1 mV, unit tails
     - 66.1 mV
     - 75.4 mV
     - 165.6 mV
     - 274.8, 284.9 mV
     - 1.185 V

Every MOS keeps at least 50 mV at the four points. Before the change the CMFB pair had 25.4, -25.8 and -73.8 mV at the three code-31 points and the unit tails 48.2 mV at ff 85 C 1.62 V. At tt 27 C 1.8 V code 13 the smallest is 95.2 mV (core mirror) and vcm is 1.113 V.

``make review-mixed``, the same two hot points at the mixed transistor corners of ``review/crossings.toml`` (passives typical), and the common-mode loops there at both ends of both ranges. In the kit's parameter files fs moves the NMOS threshold up 27 mV and the lvt PMOS threshold 155 mV toward zero, and sf the other way.

.. list-table::
   :header-rows: 1

   * - Corner
     - 85 C 1.62 V code 31: smallest, CMFB pair, unit tails
     - 85 C 1.98 V code 0: smallest
     - cmfb_loop: worst margin, worst gain
   * - xfs_hot (slow NMOS, fast PMOS)
     - 16.3 mV core cascode (xpc2c), then 19.3 and 29.8 mV trim cascodes (xrbc, xrcc); CMFB pair 137.4 mV, tails 58.5 mV
     - 16.3 mV, the same cascodes
     - 57.4 deg (85 C 1.98 V), 23.7 dB (85 C 1.62 V)
   * - xsf_hot (fast NMOS, slow PMOS)
     - 50.8 mV CMFB pair, tails 104.3 mV
     - 104.1 mV, core mirror
     - 56.8 deg (85 C 1.98 V), 26.5 dB (85 C 1.62 V)

At sf the CMFB pair keeps the rule by 0.8 mV. At fs the lvt PMOS cascodes of the reference miss it at both supplies (K2, in the pending file). Every loop regulates with at least 56.8 degrees and 23.7 dB at both mixed corners.

Unit sigma, from ``signoff sim signoff/bakshift.toml spread --corner tt --samples 32 --at code=10``: the relative difference of the two probe units has a sigma of 0.488 % over 32 samples, so one unit's sigma is 0.345 %, against 0.408 % with the standard pair (model record, code 13) and the plan's 1.5 %.

``make review-drift``, f0 at the code held from the 27 C trim, in % of the trimmed f0:

.. list-table::
   :header-rows: 1

   * - Corner, code, trimmed f0
     - -20 C 1.62 / 1.8 / 1.98 V
     - 27 C 1.62 / 1.98 V
     - 85 C 1.62 / 1.8 / 1.98 V
   * - tt, 10, 4.0720 MHz
     - -1.39, -1.09, -0.85
     - -0.28, +0.23
     - -0.27, +0.05, +0.27
   * - ss, 30, 4.1079 MHz
     - -2.45, -2.14, -1.87
     - -0.31, +0.24
     - -0.38, -0.00, +0.24
   * - ff, 1, 4.1794 MHz
     - -0.11, +0.17, +0.41
     - -0.28, +0.22
     - -0.09, +0.27, +0.53

The hot end at low supply, which limited the table before (-1.99 % at ss, -1.71 % at tt), now stays within 0.4 %, and the supply span is 0.50 to 0.62 %. The cold end of ss grew to -2.45 %, outside +-1.5 %, and stays in the pending file. The rows f0, f0_mismatch and f0_load are met in the clean-clone run.

``make review-crossings`` on the same cells, with the common-mode loops at both ends of both ranges and headroom at the code that the trim at 1 pF chose (the crossing headroom runs were made again after the save-line fix, K8):

.. list-table::
   :header-rows: 1

   * - Run
     - xs_cold
     - xf_hot_rc
     - xf_hot
   * - trim, f0 at 1 pF and 1.5 pF (code)
     - 4.0068 and 4.0891 MHz (4, 5)
     - 4.0544 and 4.0902 MHz (17, 18)
     - 4.0580 and 4.1321 MHz (7, 8)
   * - codes, f0 at code 0 and 31, largest step
     - 3.519 and 6.282 MHz, 4.08 %
     - 2.560 and 4.845 MHz, 4.87 %
     - 3.159 and 5.900 MHz, 4.72 %
   * - cmfb_loop, margin and gain at -20 C 1.62 V
     - 59.4 deg, 29.6 dB
     - 61.6 deg, 31.4 dB
     - 59.7 deg, 30.7 dB
   * - cmfb_loop at -20 C 1.98 V
     - 55.9 deg, 33.0 dB
     - 58.6 deg, 34.1 dB
     - 56.7 deg, 33.5 dB
   * - cmfb_loop at 85 C 1.62 V
     - 60.1 deg, 22.2 dB
     - 61.0 deg, 27.1 dB
     - 59.5 deg, 25.7 dB
   * - cmfb_loop at 85 C 1.98 V
     - 55.9 deg, 28.0 dB
     - 58.3 deg, 30.8 dB
     - 56.5 deg, 29.8 dB
   * - bias_startup
     - 4.02 us
     - 2.71 us
     - 2.43 us
   * - unit at codes 0 and 31: S, phase at 5 MHz
     - 0.57 and 0.45, -0.25 and -0.15 deg
     - 0.55 and 0.40, -0.25 and -0.15 deg
     - 0.53 and 0.40, -0.23 and -0.14 deg
   * - headroom at the trimmed code: smallest, CMFB pair, unit tails
     - 85.7 mV core mirror, 134.9 mV, 253.0 mV
     - 68.8 mV core cascode, 173.1 mV, 191.8 mV
     - 72.7 mV core cascode, 172.0 mV, 276.7 mV

- f0 holds at every crossing within 2.5 % of 4.092 MHz, and the reference starts within 4.1 us.
- Every common-mode loop regulates with at least 55.9 degrees and 22.2 dB, where the earlier cells had 15.1 dB at xs_cold and 19.7 dB at xf_hot at 85 C 1.62 V.
- The CMFB input pair keeps at least 134.9 mV at the code each crossing uses, against 9.7 to 12.8 mV before, and every MOS at least 68.8 mV.

CI time of the first release
----------------------------

The clean-clone ``.ci/run`` of commit 6ef015f (empty HOME, 8 cores) took 24.3 minutes, with the build, 204 tests, both configurations and the pending list, and its first two minutes overlapped the end of a review run. Time of every bench, summed over its points (wall time of each point, with eight points running at once), from the run folders' time stamps:

.. list-table::
   :header-rows: 1

   * - Bench
     - Points
     - Time
   * - trim
     - 147
     - 3245 s
   * - irr
     - 48
     - 1596 s
   * - bias_startup
     - 12
     - 707 s
   * - cmfb_loop
     - 12
     - 706 s
   * - im3
     - 9
     - 602 s
   * - noise
     - 6
     - 274 s
   * - function
     - 3
     - 262 s
   * - model
     - 3
     - 139 s
   * - cmfb_inputs_exchanged (fault)
     - 12
     - 734 s
   * - bias_startup_open (fault)
     - 12
     - 570 s
   * - section2_cross_units_dropped (fault)
     - 3
     - 142 s
   * - section1_pole (section1 configuration)
     - 3
     - 27 s

signoff reported 978 s for the rows of the filter and 414 s for its faults, and about 2 minutes for the section1 configuration with its DRC, LVS, extraction and fault.

Common-mode loops at the lightest load (L1)
-------------------------------------------

``make review-light-load`` runs the cmfb_loop bench at 0.5 pF a side, the lightest permitted output load, at the cmfb_pm row's temperatures and supplies on every process corner, with all three sections drawn and extracted (commit cd9a3d3, ``-j 4``, one corner at a time, into ``build/review/light_load_CORNER``). section3's grounded capacitor is small because the 1 pF of the trim is part of C3, so the node 3 loop has the least capacitance at this end. The node 3 figure is the smaller of codes 0 and 31; the 1 pF figure is that of the same point in the whole run of commit 2225eb6 in the project folder.

.. list-table::
   :header-rows: 1

   * - Point
     - Node 3 margin, 0.5 pF
     - Node 3 margin, 1 pF
     - Node 3 |L(0)| least
     - Worst loop margin, 0.5 pF
   * - tt -20 C 1.62 V
     - 64.6 deg
     - 66.1 deg
     - 34.1
     - 60.4 deg
   * - tt -20 C 1.98 V
     - 62.4 deg
     - 63.9 deg
     - 47.7
     - 57.8 deg
   * - tt 85 C 1.62 V
     - 64.7 deg
     - 66.0 deg
     - 18.1
     - 60.2 deg
   * - tt 85 C 1.98 V
     - 62.3 deg
     - 63.8 deg
     - 29.9
     - 57.6 deg
   * - ss -20 C 1.62 V
     - 66.0 deg
     - 67.4 deg
     - 37.2
     - 62.1 deg
   * - ss -20 C 1.98 V
     - 63.7 deg
     - 65.2 deg
     - 51.8
     - 59.4 deg
   * - ss 85 C 1.62 V
     - 65.9 deg
     - 67.2 deg
     - 20.1
     - 61.6 deg
   * - ss 85 C 1.98 V
     - 63.6 deg
     - 65.0 deg
     - 32.9
     - 59.0 deg
   * - ff -20 C 1.62 V
     - 63.2 deg
     - 64.8 deg
     - 30.4
     - 58.8 deg
   * - ff -20 C 1.98 V
     - 61.0 deg
     - 62.6 deg
     - 43.0
     - 56.2 deg
   * - ff 85 C 1.62 V
     - 63.6 deg
     - 65.1 deg
     - 15.6
     - 59.0 deg
   * - ff 85 C 1.98 V
     - 61.1 deg
     - 62.7 deg
     - 26.4
     - 56.2 deg

Halving the load takes 1.3 to 1.6 degrees from the node 3 loop, which keeps at least 61.0 degrees. The worst loop at 0.5 pF is node 2's at ff 1.98 V (56.2 degrees at code 0), the same loop and figure as at 1 pF, because node 2 has no output load. The low-frequency gain at 0.5 pF is at least 23.9 dB (ff 85 C 1.62 V, code 31), as at 1 pF: the load does not change the loops' DC gain.

CI time of the drawn ladder
---------------------------

The clean-clone ``.ci/run`` of commit cd9a3d3 (empty HOME, 8 cores, nothing else running) took 1636 s, 27.3 minutes, with all three sections extracted in every row: under 20 s of build, layout and 214 tests, then the four configurations, the three sections' on three cores each beside the filter's at signoff's own core count (8). The section configurations were done within 70 s. signoff reported 1125 s for the filter's rows and 502 s for its faults, each fault on two of the eight cores, so two cores stood idle while the faults ran. The landing CI of commit ceb125c, with the same benches, took 1780 s. Time of every bench, summed over its points (wall time of each point, from the time stamps of its command files and logs in the run folders):

.. list-table::
   :header-rows: 1

   * - Bench
     - Points
     - Time
   * - trim
     - 147
     - 2993 s
   * - irr
     - 48
     - 1864 s
   * - bias_startup
     - 12
     - 982 s
   * - cmfb_loop
     - 12
     - 946 s
   * - im3
     - 9
     - 771 s
   * - function
     - 3
     - 356 s
   * - noise
     - 6
     - 272 s
   * - model
     - 3
     - 165 s
   * - cmfb_inputs_exchanged (fault)
     - 12
     - 823 s
   * - bias_startup_open (fault)
     - 12
     - 699 s
   * - section2_cross_units_dropped (fault)
     - 3
     - 134 s
   * - section1_pole (section1 configuration)
     - 3
     - 32 s
   * - section2_pole (section2 configuration)
     - 3
     - 47 s
   * - section3_pole (section3 configuration)
     - 3
     - 23 s

Against the first release the benches take 11 % more in all (trim -8 % with the secant search, irr +17 %, cmfb_loop +34 %, im3 +28 %, bias_startup +39 %, function +36 %), because the extracted sections 2 and 3 carry their wiring capacitors. The trim search took 5.48 sweeps a trim on average over the trim bench's 147 points, the untrimmed sweep included. ``make check`` now runs the filter's configuration with nine jobs, so that each fault gets three and all eight cores work while they run.

Datasheet runs with the drawn ladder
------------------------------------

``make datasheet`` was run again on the cells and benches of commit cd9a3d3, with all three sections extracted, one target at a time at signoff's own core count, after the clean-clone run above: the model run, the spread runs (32 samples a corner at the model run's code), the irr run (16 samples a corner) and the codes run, the budget runs (nominal, then 16 samples a corner), then the model record, the budget sweep, the curves and the plots. The figures are in ``doc/datasheet.rst``. The points that changed against the runs of commit 17fb468 behind the earlier datasheet:

- The model run trims to codes 11, 30 and 1 at tt, ss and ff (13, 30 and 3 before), and the model's f0 lies +0.123, +0.334 and +0.016 % from the transistors'.
- The codes run is monotonic at every corner. Code 0 to 1 is the largest step (4.49 % at tt, 4.33 % at ss, 4.56 % at ff) and the top step is about 1 %. Code 0 at ff gives 3.918 MHz and code 31 at ss 4.141 MHz (pending item trim_top_ss).
- The irr run gives the same samples as the clean-clone run's rows irr and trim_reach (43.855 dB worst, ss sample 5; trimmed f0 4.0169 to 4.1346 MHz).
- The budget runs give irr_db 45.98 to 46.00 dB nominal and 43.55 dB lowest of 48 samples (ss), with 0.5 % and 0.5 degrees of front end.
- The model record's worst of 1,000 filter-alone samples is 41.83 dB at ss, and 38.45 dB with the front end (ff).

The clean-clone ``.ci/run`` of commit 9459823, the first with the filter's run at nine jobs and otherwise the same cells and benches, took 1494 s (24.9 minutes, empty HOME, 8 cores). signoff reported 1095 s for the filter's rows and 387 s for its faults (cmfb_inputs_exchanged 859 s, bias_startup_open 755 s and section2_cross_units_dropped 167 s over their points), and the four configurations ended in SIGNOFF PASS with the same tables as the run of commit cd9a3d3, every fault caught by the same figures.

Open items with the drawn ladder
--------------------------------

The two review items of the first release were run again on the cells of commit 567b673, with all three sections extracted, to see whether drawing sections 2 and 3 moved them:

- ``signoff sim signoff/bakshift.toml drift --corner ss --samples 0 -j 4`` (the ss line of ``make review-drift``): the trim lands at code 30 (4.1001 MHz), and f0 at the held code falls to 3.9995 MHz, -2.45 %, at -20 C 1.62 V, as with section1 alone.
- ``signoff sim review/crossings.toml headroom --corner xfs_hot --at code=31 --at vdd=1.62 --samples 0 -j 3`` (the first xfs_hot line of ``make review-mixed``): the lvt PMOS cascodes xpc2c, xrbc and xrcc keep 16.3, 19.3 and 29.8 mV beyond saturation (16.3, 19.1 and 29.7 mV with section1 alone), and the next device keeps 58.5 mV.

Both still miss the design's own windows and stay in the pending file.

CI time with the netlist check
------------------------------

The clean-clone ``.ci/run`` of commit c5f551d (empty HOME, 8 cores, beside the locked rows, nothing else running) passed in 2261 s, 37.7 minutes, with 15313 s of user and 620 s of system CPU time: 272 tests, then the filter's configuration (signoff reported 1671 s for its rows and 578 s for its faults) and the four others, all five in SIGNOFF PASS. Time of every bench and fault, summed over its points: the wall time of each point from the time stamps of its command file and log, and the CPU time of the processes that worked in the point's folder, read from ``/proc`` every 0.2 s (15771 s in all against the 15934 s of the whole run, so a figure is short by about 1 % at most). Nine of the filter's jobs and the other configurations' share eight cores at the start, so a point's wall time runs about 13 % over its CPU time.

.. list-table::
   :header-rows: 1

   * - Bench
     - Points
     - Wall time
     - CPU time
   * - trim
     - 147
     - 5368 s
     - 4730 s
   * - irr
     - 48
     - 2964 s
     - 2606 s
   * - cmfb_loop
     - 12
     - 1492 s
     - 1318 s
   * - bias_startup
     - 12
     - 1446 s
     - 1275 s
   * - im3
     - 9
     - 1272 s
     - 1130 s
   * - function
     - 3
     - 580 s
     - 512 s
   * - noise
     - 6
     - 551 s
     - 483 s
   * - model
     - 3
     - 272 s
     - 238 s
   * - cmfb_inputs_exchanged (fault)
     - 12
     - 1293 s
     - 1271 s
   * - bias_startup_open (fault)
     - 12
     - 1049 s
     - 1021 s
   * - section2_cross_units_dropped (fault)
     - 3
     - 259 s
     - 235 s
   * - replica_pole (replica configuration)
     - 3
     - 75 s
     - 48 s
   * - section1_pole (section1 configuration)
     - 3
     - 83 s
     - 51 s
   * - section2_pole (section2 configuration)
     - 3
     - 85 s
     - 67 s
   * - section3_pole (section3 configuration)
     - 3
     - 55 s
     - 27 s

Outside the points, the extraction and the layout checks of the five configurations took about 450 CPU s, each fault run's own extraction of the three sections 259 s in all, and signoff's own processes, the build and the tests 52 s.

The clean-clone run of commit b5f8546, with the same benches about 90 minutes earlier on the same machine, took 1605 s (26.8 minutes) with 11244 CPU s, and that of commit becf48d 1769 s (29.5 minutes) with 12551 CPU s; on two cores (``taskset -c 0,1``) becf48d took 6657 s. The same benches took 42 % more CPU time in the later run of c5f551d, so the speed of the machine sets the spread of these runs, and only the faster runs keep to 30 minutes on 8 cores. At the CPU time of the run of c5f551d two cores need at least 133 minutes. The pending file keeps the CI time open (ci_time).
