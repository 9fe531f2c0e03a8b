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
```

## Results

The tables are copied from `build/signoff/NAME/spec/table.md` of `.ci/run` on a clean clone of commit a6402e9, with an empty HOME, which took 18.5 minutes on 8 cores. Every row of the whole filter simulates section1 drawn and extracted (capacitance only), with the other blocks as schematics with estimated wire loads; the model row compares the Verilog-A model with the same transistors. `signoff run signoff/bakshift.toml` ended in SIGNOFF OPEN: only the own row cmfb_gain misses and is listed in `signoff/pending` with its reason, every row of the specification is met, and its three planted faults were caught. `signoff run signoff/section1.toml` ended in SIGNOFF PASS with its layout fault caught. The schematic figures beside these are in `doc/layout_results.rst`, and `doc/datasheet.rst` gives them as a datasheet. Only a last line of SIGNOFF PASS from `signoff` is signed off.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Centre frequency after trim, held across supply and temperature | at least 3.8874, at most 4.2966 | 4.0044 | MHz | ff temp=85 vdd=1.62 | 4.0044 | 4.1392 | met on the schematic |
| -3 dB bandwidth after trim | at least 2.2 | 2.3647 | MHz | ss temp=85 vdd=1.62 | 2.3647 | 2.4839 | met on the schematic |
| Centre frequency before trim, at the nominal code, 27 C and 1.8 V; its spread over corners is reported | no limit | 4.2935 | MHz | tt temp=-20 vdd=1.62 | 3.3312 | 5.6268 | measured on the schematic (stretch) |
| Image rejection, response at +4.092 MHz against -4.092 MHz, after trim, worst of the mismatch run | at least 30 | 43.403 | dB | ss sample 3 | 43.403 | 47.933 | met on the schematic |
| Image rejection, stretch goal | at least 35 | 43.403 | dB | ss sample 3 | 43.403 | 47.933 | met on the schematic (stretch) |
| Integrated differential output noise, 2.9 to 5.3 MHz, from .noise | at most 200 | 105.39 | uVrms | ff temp=85 | 86.291 | 105.39 | met on the schematic |
| Two-tone IM3, quadrature tones at 3.7 and 4.3 MHz of 50 mVpp differential each, low supply | at most -35 | -51.459 | dBc | ff vdd=1.62 | -52.493 | -51.459 | met on the schematic |
| Power at typical, 1.8 V, 27 C, after trim, from a transient | at most 3 | 2.0784 | mW | tt | 2.0784 | 2.0784 | met on the schematic |
| Whole circuit from power-up: passes a +4.092 MHz quadrature tone and rejects the -4.092 MHz one, in transient, at typical | at least 30 | 47.539 | dB | tt | 47.539 | 47.539 | met on the schematic |
| Whole circuit from power-up: passes a +4.092 MHz quadrature tone and rejects the -4.092 MHz one, in transient, at every corner | at least 30 | 47.539 | dB | tt | 47.539 | 47.819 | met on the schematic |
| Phase margin of each common-mode feedback loop, with its node's real load | at least 45 | 56.017 | deg | ff temp=-20 vdd=1.98 | 56.017 | 66.191 | met on the schematic |
| Constant-gm bias start-up: time from the supply ramp's end until its current settles within 2 % | at most 20 | 5.2235 | us | ss temp=-20 vdd=1.62 | 1.4073 | 5.2235 | met on the schematic |
| Verilog-A model against transistors on centre frequency, same corner (model) | at most 1.5 | 0.27978 | % | ss | 0.034349 | 0.27978 | met on the schematic |
| Two-tone IM3 as the im3 row, at both ends of the temperature range on every process corner, code held from the 27 C trim | at most -35 | -43.391 | dBc | ff temp=-20 vdd=1.62 | -63.612 | -43.391 | met on the schematic |
| Trimmed f0 of every mismatch sample at 27 C and 1.8 V, within 2.5 % of 4.092 MHz, so no sample runs out of trim range | at least 3.9897, at most 4.1943 | 4.1683 | MHz | ff sample 5 | 4.0239 | 4.1683 | met on the schematic |
| Centre frequency after trim in every mismatch sample, at both ends of the temperature range, low supply and the largest permitted load | at least 3.8874, at most 4.2966 | 3.9552 | MHz | ff cload=1.5p temp=85 vdd=1.62 sample 11 | 3.9552 | 4.1857 | met on the schematic |
| -3 dB bandwidth after trim in every mismatch sample, at the same points as f0_mismatch | at least 2.2 | 2.3337 | MHz | ss cload=1.5p temp=85 vdd=1.62 sample 5 | 2.3337 | 2.5183 | met on the schematic |
| Low-frequency gain of each common-mode loop, at least 20 dB, so the loop still regulates where the margin is read | at least 20 | 15.903 | dB | ff temp=85 vdd=1.62 | 15.903 | 34.043 | missed on the schematic |
| Current left in the bias start-up device and the trim start-up assist after each supply ramp, at code 0 | at most 10 | 0.0034793 | nA | ff temp=85 vdd=1.98 | 3.1514e-07 | 0.0034793 | met on the schematic |
| Centre frequency after trim with 0.5 pF and 1.5 pF per output side, the ends of the permitted load, trimmed with the same load | at least 3.8874, at most 4.2966 | 3.9744 | MHz | ff cload=1.5p temp=85 vdd=1.62 | 3.9744 | 4.1322 | met on the schematic |
| -3 dB bandwidth after trim at the ends of the permitted load | at least 2.2 | 2.3464 | MHz | ss cload=1.5p temp=85 vdd=1.62 | 2.3464 | 2.4835 | met on the schematic |

Section1 alone, drawn and extracted:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Centre of section1's complex pole, the peak of its I response to a +f input with the node 2 inputs at vcm, after trim at 27 C and 1.8 V, held at the corner's supply and temperature | at least 3.8874, at most 4.2966 | 4.0023 | MHz | ss | 4.0023 | 4.0771 | met |
| Centre of section1's pole over its half bandwidth at the trim point, within 2 % of the schematic's figure at every corner | at least 2.947, at most 3.055 | 3.0149 |  | ff | 2.9902 | 3.0149 | met |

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

At 27 C and 1.8 V the code starts at 13, the nominal code. f0 is measured from an AC sweep of the I output with a +f input, as the midpoint of the -3 dB edges, and the code nearest 4.092 MHz is kept. The benches find it by bisection, which gives the same code because f0 rises monotonically with the code. The code is then held across supply and temperature. The f0 at code 13 is the untrimmed f0.

## Model and error budget

`model/bakshift.va` is a Verilog-A model of the filter, three ladder nodes a path with the synthesis table's unit counts, a mismatch parameter for every transconductor and node capacitance, and front-end gain and phase imbalance. `make model` compiles it with OpenVAF. The model bench takes the unit's transconductance, output conductance and excess phase and every node's capacitance from block simulations of the trimmed filter at the run's corner, and row model_f0 compares the model's f0 with the transistors'. `model/error_budget.py` combines the filter's H_S and H_M with front-end imbalance:

```
python3 model/error_budget.py --gain-pct 0.5 --phase-deg 0.5 --no-filter     # irr_db = 45.97
```

`make datasheet` runs the review benches behind the datasheet (model, spread, budget, irr and codes at every corner), the 1,000-sample model record and the plots. `doc/datasheet.rst` holds the pin table, the trim procedure, the electrical characteristics and the main curves.

## Section1 layout

The first I/Q section is drawn by `layout/section1.tcl` from the kit's Magic device generators, 403 by 272 um. The cross-coupling units of both paths alternate in one row with dummies at the ends, the input units alternate the same way, and each path's C1 array is common-centroid in a ring of dummies, with the Q half mirrored from the I half. `signoff/section1.toml` checks its DRC, LVS and extraction and judges it alone on its pole (row pole) and on the ratio of the pole's centre to its half bandwidth (row pole_ratio). Every row of `signoff/bakshift.toml` simulates the extracted section1, and `doc/layout_results.rst` sets those figures beside the schematic's. `make layout-png` draws `doc/section1_layout.png`.

![section1](doc/section1_layout.png)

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
| cells | one SPICE subcircuit a block; `make_sections.py` writes the three sections from their counts |
| benches | the Python command benches and their shared measurement code |
| layout | the Magic Tcl script of section1 and the script that renders its picture |
| signoff | the sign-off configurations, the locked limits copies and the pending list |
| review | the crossing corners of the review runs, which CI does not run |
| model | the Verilog-A model, the error budget, the budget sweep and the model record |
| tests | tests of the measurement code, the model scripts and the error budget, and the planted faults |
| doc | the datasheet and its plots and data, design notes, the review table, review runs, design failures and the schematic against extracted table |
