* Bakshift bias: temperature-shaped reference currents and common-mode voltage
.subckt bias iref_base iref_code vcm vdd vss

* CORE
* beta multiplier in moderate inversion, about 2 uA, close to PTAT over R
* Both sides are cascoded, so no core device sees vdd: xrpc drops about 0.3 V to bias the PMOS
* cascodes, and xrcas lifts n1c the same for the NMOS ones. Without them the core moved 1.1 % over
* 1.62 to 1.98 V, mostly from xnc2's drain riding on pg.
xpc1 p1 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ lvt leaves the cascodes room at 1.62 V
xpc2 p2 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xpc1c n1c pgc p1 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpc2c pg pgc p2 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* about 150 kOhm each
xrpc0 pg rpc1 vss sky130_fd_pr__res_high_po w=0.35 l=40
xrpc1 rpc1 pgc vss sky130_fd_pr__res_high_po w=0.35 l=40
xrcas0 n1c rcas1 vss sky130_fd_pr__res_high_po w=0.35 l=75
xrcas1 rcas1 n1 vss sky130_fd_pr__res_high_po w=0.35 l=75
xnc1 n1 n1 vss vss sky130_fd_pr__nfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ W/L 2.5 keeps the pair near weak inversion
xnc2c pgc n1c d2 vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* eight times the diode, about 75 mV across the resistor
xnc2_0 d2 n1 s2 vss sky130_fd_pr__nfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
xnc2_1 d2 n1 s2 vss sky130_fd_pr__nfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
xnc2_2 d2 n1 s2 vss sky130_fd_pr__nfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
xnc2_3 d2 n1 s2 vss sky130_fd_pr__nfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
xnc2_4 d2 n1 s2 vss sky130_fd_pr__nfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
xnc2_5 d2 n1 s2 vss sky130_fd_pr__nfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
xnc2_6 d2 n1 s2 vss sky130_fd_pr__nfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
xnc2_7 d2 n1 s2 vss sky130_fd_pr__nfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
xnc2_8 d2 n1 s2 vss sky130_fd_pr__nfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
xnc2_9 d2 n1 s2 vss sky130_fd_pr__nfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
xnc2_10 d2 n1 s2 vss sky130_fd_pr__nfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
xnc2_11 d2 n1 s2 vss sky130_fd_pr__nfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
xnc2_12 d2 n1 s2 vss sky130_fd_pr__nfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
xnc2_13 d2 n1 s2 vss sky130_fd_pr__nfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
xnc2_14 d2 n1 s2 vss sky130_fd_pr__nfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
xnc2_15 d2 n1 s2 vss sky130_fd_pr__nfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
xnc2_16 d2 n1 s2 vss sky130_fd_pr__nfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
xnc2_17 d2 n1 s2 vss sky130_fd_pr__nfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
xnc2_18 d2 n1 s2 vss sky130_fd_pr__nfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
xnc2_19 d2 n1 s2 vss sky130_fd_pr__nfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
xnc2_20 d2 n1 s2 vss sky130_fd_pr__nfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
xnc2_21 d2 n1 s2 vss sky130_fd_pr__nfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
xnc2_22 d2 n1 s2 vss sky130_fd_pr__nfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
xnc2_23 d2 n1 s2 vss sky130_fd_pr__nfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
* about 38 kOhm
xrp0 s2 rp1 vss sky130_fd_pr__res_high_po w=1 l=56
xrp1 rp1 rp2 vss sky130_fd_pr__res_high_po w=1 l=56
xrp2 rp2 vss vss sky130_fd_pr__res_high_po w=1 l=56

* START-UP
* While the core is off, the weak pull-up holds su high and xstart pulls pg down, which turns the core on.
* The sense device then carries a full core current and takes su to vss, so xstart turns off.
xsup su vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ under 1 uA, well below the sense current
xsense su n1 vss vss sky130_fd_pr__nfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ copy of the core diode
xstart pg su vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, only has to pull pg below the PMOS threshold

* TRIM REFERENCES
* two core copies each, cascoded from n1c because the trim's reference diodes follow vdd
xsb0 sb n1 vss vss sky130_fd_pr__nfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsb1 sb n1 vss vss sky130_fd_pr__nfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsbc iref_base n1c sb vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsc0 sc n1 vss vss sky130_fd_pr__nfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsc1 sc n1 vss vss sky130_fd_pr__nfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
xscc iref_code n1c sc vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* COMMON-MODE REPLICA
* Two core copies, about 4 uA, a little below half the top-code unit tail current.
* The PTAT drop across xrt stands for the tail VDSat plus about 60 mV at the top code hot, which also grows
* with temperature. It is 10 % shorter than for the W=8 tails, which gives the CMFB input pair 45 mV back.
xpr0 vcm pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xpr1 vcm pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xnra vcm vcm rs vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=1.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ gm_unit input fingers
xnrb vcm vcm rs vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=1.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrr rs rt vss sky130_fd_pr__res_high_po w=0.35 l=2.6 $ gm_unit degeneration
* about 69 kOhm
xrt0 rt rt1 vss sky130_fd_pr__res_high_po w=0.35 l=40
xrt1 rt1 vss vss sky130_fd_pr__res_high_po w=0.35 l=40
* about 1.8 pF against kickback from the CMFB reference gates
xcvcm vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends bias
