* Bakshift transconductor unit: u = 12.5 uS differential
.subckt gm_unit inp inn outp outn vbn vbp vcmfb vdd vss
* INPUT PAIR
* gm/ID near 9 at 3 uA for unit IM3 below -50 dBc; the small gate area keeps excess phase near 0.25 deg at 5 MHz
* lvt, so vcm sits one lower VGS down and the CMFB pair and the loads gain that room; the tails keep their VDS.
* Two W=0.5 fingers a side, because a W=1 lvt device has 1.6 times the output conductance of the standard
* one at this current and took the node 1 pole ratio 2 % down, where the narrow fingers give 1.25 times.
xm1a outn inp s1 vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=1.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm1b outn inp s1 vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=1.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm2a outp inn s2 vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=1.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm2b outp inn s2 vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=1.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* DEGENERATION
* about 3.3 kOhm each side, gm*R near 0.1
xr1 s1 tail vss sky130_fd_pr__res_high_po w=0.35 l=2.6
xr2 s2 tail vss sky130_fd_pr__res_high_po w=0.35 l=2.6

* TAIL
* W=10 keeps VDSat near 0.21 V at the top code, so the tail stays saturated hot at low supply and the unit
* has little common-mode gain; a W=4 tail went into triode at code 31 and turned the node 2 loop positive
xm3 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58

* LOADS
* Five eighths of the half-tail current, on vbp. W=20 keeps VDSat near 0.17 V at the top code and about
* 190 mV clear of triode at ff 85 C 1.62 V, where a W=6 load had 50 mV and its output conductance held
* the common-mode loop gain near 11 dB.
xm4 outn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm5 outp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
* Three eighths on the node's vcmfb line. The larger share raises the loop gain. L=0.75 about halves
* the output conductance that L=0.5 put on node 1 at the trim point, where it held the section1 pole
* ratio under its row at ss. W stays at 3 for a small gate area on the shared vcmfb line. W=6 L=1 took
* the loop margin to 40 deg at ff -20 C 1.98 V and gave vcmfb back less than 10 mV.
xm6 outn vcmfb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.75 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm7 outp vcmfb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.75 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends gm_unit
