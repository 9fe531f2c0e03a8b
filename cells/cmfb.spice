* Bakshift common-mode feedback amplifier
.subckt cmfb outp outn vcm vcmfb vbn vdd vss

* SENSE
* about 520 kOhm each, so the differential load stays near 1 uS
xr1 outp sense vss sky130_fd_pr__res_high_po w=0.35 l=560
xr2 outn sense vss sky130_fd_pr__res_high_po w=0.35 l=560
* about 100 fF each, well above the input gate, so the sense pole and zero cancel
xc1 outp sense sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc2 outn sense sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* INPUT PAIR
* A rise of the output common mode must raise vcmfb, so the sense input drains into the far-side load
* and the vcm input drains into the vcmfb diodes. Exchanging the two gates makes the loop positive.
* The drain on vcmfb is the tight side, hot and cold at low supply. The short channel's higher threshold
* lowers the tail by about 45 mV against w=2 l=1 at the same W/L.
xm1 mirror sense tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm2 vcmfb vcm tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* TAIL
* three copies of the bias diode give 1.5 I_tail, so each side carries 6/8 I_tail at balance
* wide and low in density for a VDSat near 70 mV at the top code
xm3a tail biasn vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm3b tail biasn vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm3c tail biasn vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58

* FAR-SIDE LOAD
* same four devices as the vcmfb diodes, so both drains sit at the same voltage
xm4a mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.75 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm4b mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.75 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm4c mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.75 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm4d mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.75 ad=0.87 as=0.87 pd=6.58 ps=6.58

* VCMFB DIODES
* Four copies of the unit's xm6 carry 6/8 I_tail, so each xm6 and xm7 mirrors exactly 3/16 I_tail.
* The diodes' gm against the small xm6 gates keeps the vcmfb pole above the loop crossover at every node.
xm5a vcmfb vcmfb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.75 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm5b vcmfb vcmfb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.75 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm5c vcmfb vcmfb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.75 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm5d vcmfb vcmfb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.75 ad=0.87 as=0.87 pd=6.58 ps=6.58

* TAIL BIAS
* The tail is copied from vbn through a second mirror because a device on vbn itself needs about
* 220 mV at ss and the top code, which leaves the input pair no room below vcmfb.
* copy of the unit tail, I_tail
xm10 biasp vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
* two to one, wide enough to keep xm10 out of triode
xm11a biasp biasp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm11b biasp biasp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm12 biasn biasp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* I_tail/2, matched to the tail devices
xm13 biasn biasn vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
.ends cmfb
