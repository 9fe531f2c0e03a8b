# Bakshift

Bakshift is a third-order Butterworth complex (polyphase) Gm-C bandpass filter for the low-IF GPS L1 receiver of a fitness watch. It passes the band centred on +4.092 MHz with 2.5 MHz of bandwidth and rejects the image at -4.092 MHz. A doubly terminated Butterworth ladder, scaled to a 1.25 MHz lowpass, is shifted to the IF by transconductors cross-coupled between the I and Q paths, so that every G_xi/C_i equals the IF angular frequency. It is built on SKY130 for 1.8 V ±10 % and -20 to 85 C, and a 5-bit current trim on pins centres it after production.

```
            +-----------+  vbn, vbp   +----------------------------------------------+
 t0..t4 --->|   trim    |------------>|  160 gm_unit cells                           |
            +-----------+             |                                              |
                 ^ iref               |  section1        section2        section3   |
            +-----------+             |  I: 25u + C1     I: 34u + C2     I: 21u + C3 |--> iout
   vcm <----|   bias    |--vcm------->|  Q: 25u + C1     Q: 34u + C2     Q: 21u + C3 |--> qout
            +-----------+             |  2 x cmfb        2 x cmfb        2 x cmfb    |
 iin, qin ------------------------------> G_in         I/Q cross-coupling per node   |
                                      +----------------------------------------------+
                 | vbn, vbp, vcm
                 v
            +------------------------------+  osc   +------------+
  enable -->|  replica: node 1's I/Q pair, |------->| comparator |--> clock (to the trim search)
            |  13u + 13u cross, C1, limiter|        +------------+
            +------------------------------+
```

The replica resonator and its comparator are the analog part of the on-chip trim search: the replica oscillates at k times the filter's f0 at the same code, with k = 1.0153 (`rtl/replica_k.svh`), and the search logic that will count it against the 16.368 MHz reference is not built yet. The replica is not yet part of the top cell.

| Block | Files | What it is | Drawn |
|---|---|---|---|
| section1 | `cells/section1.spice`, `layout/section1.tcl` | ladder node 1 of both paths: 25 units a path, C1, two CMFB amplifiers | drawn, 403 by 272 um; every row simulates its extracted netlist |
| section2 | `cells/section2.spice`, `layout/section2.tcl` | ladder node 2: 34 units a path, C2 = 2 C1, two CMFB amplifiers | drawn, 718 by 272 um; extracted in every row |
| section3 | `cells/section3.spice`, `layout/section3.tcl` | ladder node 3 and the outputs: 21 units a path, C3 with the output load, two CMFB amplifiers | drawn, 427 by 267 um; extracted in every row |
| gm_unit | `cells/gm_unit.spice` | the source-degenerated transconductor unit that every G is built from | drawn inside each section |
| cmfb | `cells/cmfb.spice` | a node's common-mode feedback amplifier | drawn inside each section |
| bias | `cells/bias.spice` | constant-gm reference and the vcm replica | schematic |
| trim | `cells/trim.spice` | 5-bit current trim of the unit bias | schematic |
| replica | `cells/replica.spice`, `layout/replica.tcl` | the trim search's replica of node 1: 13 cross units each way, C1 on each node, two CMFB amplifiers, 12 drain dummies a node, a two-stage limiter with a Q lead, loss-cancelling pairs, bias switches and a start kick | drawn, 403 by 267 um; every replica row and k_spread simulate its extracted netlist |
| comparator | `cells/comparator.spice` | the replica's preamplified I signal to a CMOS clock, with hysteresis | schematic |
| top | `cells/bakshift.spice` | the blocks joined | schematic, with estimated routing of the bias lines (300 fF on vbn and vbp, 200 fF on vcm) and of the nodes between the sections (20 fF a net) |

The count of units and capacitor squares of every section is in `cells/ladder.txt`, from which `cells/make_sections.py` writes the section schematics and the drawing scripts fill their rows and check their arrays.

## Results

The tables are copied from `build/signoff/NAME/spec/table.md` of `.ci/run` on a clean clone of commit cd9a3d3, with an empty HOME, which took 27.3 minutes on 8 cores (214 tests passed). Every row of the whole filter simulates the three ladder sections drawn and extracted (capacitance only), with the reference, the trim and the top cell's wiring as schematics with estimated wire loads; the model row compares the Verilog-A model with the same transistors. signoff's status column says "on the schematic" because those blocks are not drawn. All four configurations ended in SIGNOFF PASS: `signoff run signoff/bakshift.toml` with every row met and its three planted faults caught, and `signoff run` on `signoff/section1.toml` (with its layout fault caught), `section2.toml` and `section3.toml`. The figures of the schematic and of section1 alone drawn beside these are in `doc/layout_results.rst`, and `doc/datasheet.rst` gives them as a datasheet. The clean-clone `.ci/run` of commit 9459823, which runs the filter's configuration with nine jobs, took 24.9 minutes and gave the same tables. In that run `signoff/pending` held three of the project's own review items and no row: the drift at a held code, the reference cascodes at the mixed corner fs, and the top trim code at ss, which reaches only 4.141 MHz, so 4 of 16 slow samples stay at code 31 below 4.092 MHz (lowest 4.063 MHz, within the 2.5 % of row trim_reach). Only a last line of SIGNOFF PASS from `signoff` is signed off.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Centre frequency after trim, held across supply and temperature | at least 3.8874, at most 4.2966 | 3.9994 | MHz | ss temp=-20 vdd=1.62 | 3.9994 | 4.1263 | met on the schematic |
| -3 dB bandwidth after trim | at least 2.2 | 2.3904 | MHz | ss temp=-20 vdd=1.62 | 2.3904 | 2.4671 | met on the schematic |
| Centre frequency before trim, at the nominal code, 27 C and 1.8 V; its spread over corners is reported | no limit | 4.2818 | MHz | tt temp=-20 vdd=1.62 | 3.2602 | 5.6949 | measured on the schematic (stretch) |
| Image rejection, response at +4.092 MHz against -4.092 MHz, after trim, worst of the mismatch run | at least 30 | 43.855 | dB | ss sample 5 | 43.855 | 47.784 | met on the schematic |
| Image rejection, stretch goal | at least 35 | 43.855 | dB | ss sample 5 | 43.855 | 47.784 | met on the schematic (stretch) |
| Integrated differential output noise, 2.9 to 5.3 MHz, from .noise | at most 200 | 88.468 | uVrms | ff temp=85 | 70.426 | 88.468 | met on the schematic |
| Two-tone IM3, quadrature tones at 3.7 and 4.3 MHz of 50 mVpp differential each, low supply | at most -35 | -51.136 | dBc | ff vdd=1.62 | -53.284 | -51.136 | met on the schematic |
| Power at typical, 1.8 V, 27 C, after trim, from a transient | at most 3 | 2.0749 | mW | tt | 2.0749 | 2.0749 | met on the schematic |
| Whole circuit from power-up: passes a +4.092 MHz quadrature tone and rejects the -4.092 MHz one, in transient, at typical | at least 30 | 47.502 | dB | tt | 47.502 | 47.502 | met on the schematic |
| Whole circuit from power-up: passes a +4.092 MHz quadrature tone and rejects the -4.092 MHz one, in transient, at every corner | at least 30 | 47.502 | dB | tt | 47.502 | 47.843 | met on the schematic |
| Phase margin of each common-mode feedback loop, with its node's real load | at least 45 | 56.232 | deg | ff temp=85 vdd=1.98 | 56.232 | 62.076 | met on the schematic |
| Constant-gm bias start-up: time from the supply ramp's end until its current settles within 2 % | at most 20 | 5.1993 | us | ss temp=-20 vdd=1.62 | 1.3532 | 5.1993 | met on the schematic |
| Verilog-A model against transistors on centre frequency, same corner (model) | at most 1.5 | 0.33362 | % | ss | 0.015772 | 0.33362 | met on the schematic |
| Two-tone IM3 as the im3 row, at both ends of the temperature range on every process corner, code held from the 27 C trim | at most -35 | -43.458 | dBc | ff temp=-20 vdd=1.62 | -64.367 | -43.458 | met on the schematic |
| Trimmed f0 of every mismatch sample at 27 C and 1.8 V, within 2.5 % of 4.092 MHz, so no sample runs out of trim range | at least 3.9897, at most 4.1943 | 4.0169 | MHz | ff sample 15 | 4.0169 | 4.1346 | met on the schematic |
| Centre frequency after trim in every mismatch sample, at both ends of the temperature range, low supply and the largest permitted load | at least 3.8874, at most 4.2966 | 3.906 | MHz | ss cload=1.5p temp=-20 vdd=1.62 sample 3 | 3.906 | 4.1914 | met on the schematic |
| -3 dB bandwidth after trim in every mismatch sample, at the same points as f0_mismatch | at least 2.2 | 2.3354 | MHz | ss cload=1.5p temp=-20 vdd=1.62 sample 3 | 2.3354 | 2.5072 | met on the schematic |
| Low-frequency gain of each common-mode loop, at least 20 dB, so the loop still regulates where the margin is read | at least 20 | 23.858 | dB | ff temp=85 vdd=1.62 | 23.858 | 34.282 | met on the schematic |
| Current left in the bias start-up device and the trim start-up assist after each supply ramp, at code 0 | at most 10 | 0.0034793 | nA | ff temp=85 vdd=1.98 | 3.1514e-07 | 0.0034793 | met on the schematic |
| Centre frequency after trim with 0.5 pF and 1.5 pF per output side, the ends of the permitted load, trimmed with the same load | at least 3.8874, at most 4.2966 | 3.9767 | MHz | ss cload=1.5p temp=-20 vdd=1.62 | 3.9767 | 4.147 | met on the schematic |
| -3 dB bandwidth after trim at the ends of the permitted load | at least 2.2 | 2.3754 | MHz | ss cload=1.5p temp=-20 vdd=1.62 | 2.3754 | 2.4756 | met on the schematic |

Each section alone, drawn and extracted, from its own configuration in the same clean clone.

section1:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Centre of section1's complex pole, the peak of its I response to a +f input with the node 2 inputs at vcm, after trim at 27 C and 1.8 V, held at the corner's supply and temperature | at least 3.8874, at most 4.2966 | 3.9835 | MHz | ss | 3.9835 | 4.1964 | met |
| Centre of section1's pole over its half bandwidth at the trim point, within 2 % of the schematic's figure at every corner | at least 2.947, at most 3.027 | 2.9601 |  | ss | 2.9601 | 2.9706 | met |

section2:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Centre of section2's complex pole, the peak of its I response to a +f input on the node 1 inputs with the node 3 inputs at vcm, read from a fine sweep around it, after trim at 27 C and 1.8 V, held at the corner's supply and temperature | at least 3.8874, at most 4.2966 | 3.9874 | MHz | ss | 3.9874 | 4.1835 | met |

section3:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Centre of section3's complex pole, the peak of its I response to a +f input on the node 2 inputs with 1 pF on each output, after trim at 27 C and 1.8 V, held at the corner's supply and temperature | at least 3.8874, at most 4.2966 | 4.0088 | MHz | ss | 4.0088 | 4.1483 | met |

## Replica of the trim search

The replica and its comparator are drawn and extracted, and `signoff/replica.toml` judges the drawn replica in CI (DRC, LVS, extraction and row pole: 4.0583 to 4.1841 MHz after its own trim to k times 4.092 MHz, within k times the f0 window, SIGNOFF PASS in the clean-clone run of commit 0f3f0cc). The replica's rows beside the filter and alone are in `review/replica.toml` and run by `make review-replica`, not by CI: in the clean-clone run of commit 0f3f0cc, which still had them in `signoff/bakshift.toml`, the irr run with the replica beside the filter took about twice its CPU and the replica's transients about 100 CPU minutes, so the filter's spec group alone took 53 minutes on 8 cores. Their figures from that run, on the extracted replica and ladder:

| Row | Limit | Figure | Status |
|---|---|---|---|
| k_spread: k over its design value 1.0153, 16 samples at tt, ss and ff | within ±0.25 % | -0.249 to +0.302 % (ff sample 16) | unmet in one sample |
| replica_pull: oscillation against resonance, codes 0 and 31 | within ±0.1 % | -0.183 % (ff code 0) to +0.140 % (tt code 31); not settled before its window at tt and ss code 0 | unmet |
| replica_start: settled within 5 %, temperature and supply ends, codes 0 and 31 | at most 20 us | 3.0 to 13.5 us where settled; not settled in 24 us at the code 0 points and one ss code 31 point; no oscillation at ss code 0 -20 C 1.98 V | unmet |
| replica_clock: cycles with other than one clock edge, same points | none | none at 30 of 32 points; 2 at ss code 0 85 C 1.62 V | unmet |
| replica_amplitude: differential peak, codes 0 and 31 | at most 12 mV | 1.3 to 26.0 mV | unmet at the top codes |
| replica_start_mismatch: start at tt code 13, 8 samples | at most 20 us | no oscillation in 7 samples, not settled in the eighth | unmet |
| replica_power: running current over the filter's at tt | at most 20 % | 17.96 % | met |
| replica_off: supply current 40 to 50 us after enable falls | at most 10 nA | 3.03 to 6.13 nA; no figure at ss code 31, whose run timed out | met where measured |

`signoff/pending` lists each of them with its reason. The limiter needs a redesign that keeps the preamplifier's offset and lag out of the negative conductance, such as a slow amplitude loop round a pair on the node (`doc/design_notes.rst`).

## First release

The first release is commit 6ef015f, with section1 alone drawn. In a clean clone of that commit, after `.ci/run`, the release bars were run on each configuration:

| Command | Last line | Named as open |
|---|---|---|
| `signoff run signoff/section1.toml --release` | `SIGNOFF PASS section1: 6 passed; not applicable: lef, rebuilt, goals` | nothing |
| `signoff run signoff/bakshift.toml --release` | `SIGNOFF PASS bakshift: 3 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals` | nothing |

The release run of the filter gave the same table as the plain run. `signoff/pending` still holds two of the project's own review items, which no row of either configuration judges: the drift table at a held code, -2.45 % at ss -20 C 1.62 V against the design's window of 1.5 %, and the lvt PMOS cascodes of the reference at 16 to 30 mV at the mixed corner with slow NMOS and fast PMOS, against the design's rule of 50 mV. Both are described in `doc/design_notes.rst` and `doc/review_runs.rst`.

The release frees the common-mode loop at the top code: the unit's input pair is lvt (two W=0.5 L=1.5 fingers a side), so vcm sits about 0.17 V lower while the tails keep their VDS, the tails are W=10, and the CMFB input pair keeps at least 75 mV beyond saturation at code 31 at ss -20 C, ss 85 C and ff 85 C, all at 1.62 V, where every MOS keeps at least 66 mV (`make review-headroom`).

## Pins

| Pin | Direction | Function |
|---|---|---|
| iin_p, iin_n, qin_p, qin_n | input | I and Q IF inputs, common mode at vcm; the wanted side has Q lagging I by 90 degrees |
| iout_p, iout_n, qout_p, qout_n | output | filtered I and Q at node 3, common mode at vcm; load 0.5 to 1.5 pF per side, capacitive only |
| t0 to t4 | input | trim code, t4 the most significant bit, CMOS levels |
| vcm | output | common-mode reference, about 1.11 V at typical (1.07 to 1.19 V over the corners); capacitive load up to 10 pF, DC load below 40 nA |
| vdd, vss | supply | 1.62 to 1.98 V |

The outputs are the last ladder node itself, so their load is part of C3. The trim must be run with the product's own output load, and the trim bench is run at both ends of the permitted range.

## Trim

At 27 C and 1.8 V the code starts at 13, the nominal code. f0 is measured from an AC sweep of the I output with a +f input, as the midpoint of the -3 dB edges, and the code nearest 4.092 MHz is kept. The benches find it by a bracketing search: each next code lies on the line through the logarithms of f0 at the two simulated codes nearest the crossing, with a bisection step wherever the bracket has not shrunk to two thirds of its width. Because f0 rises monotonically with the code, it ends at the same pair of codes as bisection, and the nearer of the two is kept. The code is then held across supply and temperature. The f0 at code 13 is the untrimmed f0.

## Model and error budget

`model/bakshift.va` is a Verilog-A model of the filter, three ladder nodes a path with the synthesis table's unit counts, a mismatch parameter for every transconductor and node capacitance, and front-end gain and phase imbalance. `make model` compiles it with OpenVAF. The model bench takes the unit's transconductance, output conductance and excess phase and every node's capacitance from block simulations of the trimmed filter at the run's corner, and row model_f0 compares the model's f0 with the transistors'. `model/error_budget.py` combines the filter's H_S and H_M with front-end imbalance:

```
python3 model/error_budget.py --gain-pct 0.5 --phase-deg 0.5 --no-filter     # irr_db = 45.97
```

`make datasheet` runs the review benches behind the datasheet (model, spread, budget, irr and codes at every corner), the 1,000-sample model record and the plots. `doc/datasheet.rst` holds the pin table, the trim procedure, the electrical characteristics and the main curves.

## Layout

The three ladder sections are drawn by `layout/section1.tcl`, `section2.tcl` and `section3.tcl` from the kit's Magic device generators, with every shared cell and drawing step in `layout/helpers.tcl`; `make layout` builds them. In each, the cross-coupling units of both paths alternate in one row with dummies at the ends, the ladder units alternate the same way in a second row, and each path's capacitor array is common-centroid in a ring of dummies, with the Q half mirrored from the I half. `signoff/section1.toml`, `section2.toml` and `section3.toml` check each section's DRC, LVS and extraction and judge it alone on its pole (row pole; section1 also on the ratio of the pole's centre to its half bandwidth, row pole_ratio). Every row of `signoff/bakshift.toml` simulates all three extracted sections, and `doc/layout_results.rst` sets those figures beside the schematic's and beside those with section1 alone drawn. `make layout-png` draws the pictures below from the GDS.

![section1](doc/section1_layout.png)

![section2](doc/section2_layout.png)

![section3](doc/section3_layout.png)

The replica is drawn by `layout/replica.tcl` from the same helpers: its cross units alternate with the drain dummies in two rows, I and Q mirrored, its two C1 arrays are section1's, and the limiter, switches and kick capacitor sit between the CMFB amplifiers. `signoff/replica.toml` checks its DRC, LVS and extraction and judges its resonance after a trim of the replica itself to k times 4.092 MHz (row pole).

![replica](doc/replica_layout.png)

## Set-up and use

The project needs ngspice 45 with libngspice, OpenVAF, Magic, Netgen and KLayout with the SKY130 kit in `PDK_ROOT`, Python 3 with NumPy and pytest, GNU make and the sign-off command `signoff`, which is installed on the design machines. The datasheet's plots also need matplotlib (`doc/requirements.txt`). Two commands do all the set-up on a fresh machine:

```
make          # the trimmed filter at typical: f0, bandwidth, image rejection, function, model and budget
make check    # the measurement tests, then signoff run on every configuration in signoff/
```

`.ci/run` installs what it uses and runs `make check`. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. Rows not yet met and parts not yet built are listed in `signoff/pending`, which CI prints.

## Files

| Folder | Contents |
|---|---|
| cells | one SPICE subcircuit a block; `ladder.txt`, the unit and capacitor counts, from which `make_sections.py` writes the three sections |
| benches | the Python command benches and their shared measurement code |
| layout | the shared drawing helpers, the Magic Tcl script of each section and the script that renders their pictures |
| signoff | the sign-off configurations, the locked limits copies and the pending list |
| review | the crossing and mixed corners of the review runs, which CI does not run |
| model | the Verilog-A model, the error budget, the budget sweep and the model record |
| tests | tests of the measurement code, the model scripts and the error budget, a check of the cells for ideal elements, and the planted faults |
| doc | the datasheet and its plots and data, design notes, the review table, review runs, design failures and the schematic against extracted table |
