* Bakshift replica resonator: section1's complex pole with its termination replaced by a limiter
.subckt replica vbn vbp vcm enable sustain i_p i_n q_p q_n osc_p osc_n vdd vss

* BIAS SWITCHES
* The replica takes the filter's vbn and vbp through NMOS pass devices, because vbp sits near 0.67 V where
* a PMOS pass device with its body at vdd barely conducts. While disabled, vbnr is parked at vss and vbpr
* and the common-mode lines at vdd, so every tail and load is off, and small devices hold the nodes at vss.
* The off PMOS loads then leak far less than the NMOS tails do under a node held at vdd (7.8 nA at ff 85 C),
* and no node drifts on leakage for milliseconds after enable falls.
xinve enable_b enable vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xinvep enable_b enable vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpassn vbn enable vbnr vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xparkn vbnr enable_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpassp vbp enable vbpr vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xparkp vbpr enable vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* the limiters' tail gate follows vbnr only while sustain is high
xinvs sustain_b sustain vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xinvsp sustain_b sustain vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpassl vbnr sustain vbl vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xparkl vbl sustain_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Left to the amplifiers' diodes, the common-mode lines rise as 1/t, and the units' vcmfb loads would
* mirror about 100 nA 2 us after enable falls.
xparkci cmi enable vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xparkcq cmq enable vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xparkip i_p enable_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xparkin i_n enable_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xparkqp q_p enable_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xparkqn q_n enable_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* CROSS-COUPLING, Q INTO I (INVERTED)
xix_0 q_n q_p i_p i_n vbnr vbpr cmi vdd vss gm_unit
xix_1 q_n q_p i_p i_n vbnr vbpr cmi vdd vss gm_unit
xix_2 q_n q_p i_p i_n vbnr vbpr cmi vdd vss gm_unit
xix_3 q_n q_p i_p i_n vbnr vbpr cmi vdd vss gm_unit
xix_4 q_n q_p i_p i_n vbnr vbpr cmi vdd vss gm_unit
xix_5 q_n q_p i_p i_n vbnr vbpr cmi vdd vss gm_unit
xix_6 q_n q_p i_p i_n vbnr vbpr cmi vdd vss gm_unit
xix_7 q_n q_p i_p i_n vbnr vbpr cmi vdd vss gm_unit
xix_8 q_n q_p i_p i_n vbnr vbpr cmi vdd vss gm_unit
xix_9 q_n q_p i_p i_n vbnr vbpr cmi vdd vss gm_unit
xix_10 q_n q_p i_p i_n vbnr vbpr cmi vdd vss gm_unit
xix_11 q_n q_p i_p i_n vbnr vbpr cmi vdd vss gm_unit
xix_12 q_n q_p i_p i_n vbnr vbpr cmi vdd vss gm_unit

* CROSS-COUPLING, I INTO Q
xqx_0 i_p i_n q_p q_n vbnr vbpr cmq vdd vss gm_unit
xqx_1 i_p i_n q_p q_n vbnr vbpr cmq vdd vss gm_unit
xqx_2 i_p i_n q_p q_n vbnr vbpr cmq vdd vss gm_unit
xqx_3 i_p i_n q_p q_n vbnr vbpr cmq vdd vss gm_unit
xqx_4 i_p i_n q_p q_n vbnr vbpr cmq vdd vss gm_unit
xqx_5 i_p i_n q_p q_n vbnr vbpr cmq vdd vss gm_unit
xqx_6 i_p i_n q_p q_n vbnr vbpr cmq vdd vss gm_unit
xqx_7 i_p i_n q_p q_n vbnr vbpr cmq vdd vss gm_unit
xqx_8 i_p i_n q_p q_n vbnr vbpr cmq vdd vss gm_unit
xqx_9 i_p i_n q_p q_n vbnr vbpr cmq vdd vss gm_unit
xqx_10 i_p i_n q_p q_n vbnr vbpr cmq vdd vss gm_unit
xqx_11 i_p i_n q_p q_n vbnr vbpr cmq vdd vss gm_unit
xqx_12 i_p i_n q_p q_n vbnr vbpr cmq vdd vss gm_unit

* DRAIN DUMMIES
* Node 1 carries the drains of 25 units, a replica node those of 13 cross units. Twelve units with every
* gate at its rail give each node the rest of node 1's drain junctions and draw no current.
xid_0 vss vss i_p i_n vss vdd vdd vdd vss gm_unit
xid_1 vss vss i_p i_n vss vdd vdd vdd vss gm_unit
xid_2 vss vss i_p i_n vss vdd vdd vdd vss gm_unit
xid_3 vss vss i_p i_n vss vdd vdd vdd vss gm_unit
xid_4 vss vss i_p i_n vss vdd vdd vdd vss gm_unit
xid_5 vss vss i_p i_n vss vdd vdd vdd vss gm_unit
xid_6 vss vss i_p i_n vss vdd vdd vdd vss gm_unit
xid_7 vss vss i_p i_n vss vdd vdd vdd vss gm_unit
xid_8 vss vss i_p i_n vss vdd vdd vdd vss gm_unit
xid_9 vss vss i_p i_n vss vdd vdd vdd vss gm_unit
xid_10 vss vss i_p i_n vss vdd vdd vdd vss gm_unit
xid_11 vss vss i_p i_n vss vdd vdd vdd vss gm_unit
xqd_0 vss vss q_p q_n vss vdd vdd vdd vss gm_unit
xqd_1 vss vss q_p q_n vss vdd vdd vdd vss gm_unit
xqd_2 vss vss q_p q_n vss vdd vdd vdd vss gm_unit
xqd_3 vss vss q_p q_n vss vdd vdd vdd vss gm_unit
xqd_4 vss vss q_p q_n vss vdd vdd vdd vss gm_unit
xqd_5 vss vss q_p q_n vss vdd vdd vdd vss gm_unit
xqd_6 vss vss q_p q_n vss vdd vdd vdd vss gm_unit
xqd_7 vss vss q_p q_n vss vdd vdd vdd vss gm_unit
xqd_8 vss vss q_p q_n vss vdd vdd vdd vss gm_unit
xqd_9 vss vss q_p q_n vss vdd vdd vdd vss gm_unit
xqd_10 vss vss q_p q_n vss vdd vdd vdd vss gm_unit
xqd_11 vss vss q_p q_n vss vdd vdd vdd vss gm_unit

* I LIMITER
* Two preamplifier stages of gain near 8 drive an NMOS pair that steers a tail of about 20 nA into the
* I node, so the loop limits hard at 2 to 13 mV a side over the codes. Each stage's load is an lvt PMOS
* diode with a cross-coupled copy of 0.65 its width, so the gain is set by a width ratio and the output
* sits one lvt VSG under vdd whatever the code and temperature, where resistor loads saw their drop move
* sixfold with the tail current. The stages' output poles lag the injected current, which pulls the
* frequency like added capacitance, so the Q pair below leads it back. The limiter on one node pulls the
* frequency only by the square of the loss difference, about 1e-5.
xp1t p1s vbnr vss vss sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xp1a a_n i_p p1s vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1b a_p i_n p1s vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* a pair on the Q node adds 8 % of Q to the first stage, a lead of about 5 degrees against the
* stages' lag, because Q lags I by exactly 90 degrees at the resonance
xp1c a_n q_n p1q vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp1d a_p q_p p1q vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp1q p1q vbnr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xl1a a_n a_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl1b a_p a_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl1c a_n a_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.65 l=0.5 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xl1d a_p a_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.65 l=0.5 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xp2t p2s vbnr vss vss sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xp2a osc_n a_p p2s vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2b osc_p a_n p2s vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl2a osc_n osc_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl2b osc_p osc_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl2c osc_n osc_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.65 l=0.5 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xl2d osc_p osc_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.65 l=0.5 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xla i_n osc_p ils vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlb i_p osc_n ils vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* the tail is two L=10 devices in series, because the kit's L=20 bin fails its parameter check at ss
xlta ils vbl ilt vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xltb ilt vbl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* LOSS CANCELLATION
* A cross-coupled pair straight on each node cancels about 40 % of the node's loss with no lag,
* so the limiter supplies only the rest and pulls the frequency that much less.
xina i_n i_p ins vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinb i_p i_n ins vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xint ins vbl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xqna q_n q_p qns vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xqnb q_p q_n qns vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xqnt qns vbl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* I CAPACITOR
* section1's C1: 22 floating squares as anti-parallel halves and 10 grounded squares a side
xcif_0 i_p i_n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcif_1 i_n i_p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcif_2 i_p i_n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcif_3 i_n i_p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcif_4 i_p i_n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcif_5 i_n i_p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcif_6 i_p i_n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcif_7 i_n i_p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcif_8 i_p i_n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcif_9 i_n i_p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcif_10 i_p i_n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcif_11 i_n i_p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcif_12 i_p i_n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcif_13 i_n i_p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcif_14 i_p i_n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcif_15 i_n i_p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcif_16 i_p i_n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcif_17 i_n i_p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcif_18 i_p i_n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcif_19 i_n i_p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcif_20 i_p i_n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcif_21 i_n i_p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcigp_0 i_p vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcigp_1 i_p vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcigp_2 i_p vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcigp_3 i_p vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcigp_4 i_p vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcigp_5 i_p vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcigp_6 i_p vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcigp_7 i_p vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcigp_8 i_p vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcigp_9 i_p vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcign_0 i_n vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcign_1 i_n vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcign_2 i_n vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcign_3 i_n vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcign_4 i_n vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcign_5 i_n vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcign_6 i_n vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcign_7 i_n vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcign_8 i_n vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcign_9 i_n vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* Q CAPACITOR
xcqf_0 q_p q_n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcqf_1 q_n q_p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcqf_2 q_p q_n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcqf_3 q_n q_p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcqf_4 q_p q_n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcqf_5 q_n q_p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcqf_6 q_p q_n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcqf_7 q_n q_p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcqf_8 q_p q_n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcqf_9 q_n q_p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcqf_10 q_p q_n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcqf_11 q_n q_p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcqf_12 q_p q_n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcqf_13 q_n q_p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcqf_14 q_p q_n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcqf_15 q_n q_p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcqf_16 q_p q_n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcqf_17 q_n q_p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcqf_18 q_p q_n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcqf_19 q_n q_p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcqf_20 q_p q_n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcqf_21 q_n q_p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcqgp_0 q_p vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcqgp_1 q_p vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcqgp_2 q_p vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcqgp_3 q_p vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcqgp_4 q_p vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcqgp_5 q_p vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcqgp_6 q_p vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcqgp_7 q_p vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcqgp_8 q_p vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcqgp_9 q_p vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcqgn_0 q_n vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcqgn_1 q_n vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcqgn_2 q_n vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcqgn_3 q_n vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcqgn_4 q_n vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcqgn_5 q_n vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcqgn_6 q_n vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcqgn_7 q_n vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcqgn_8 q_n vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcqgn_9 q_n vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* START KICK
* A square from sustain to one side of the I node breaks the symmetry, so the oscillation starts from a
* known step of about 19 mV differential and not from noise.
xckick i_p sustain sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* COMMON-MODE FEEDBACK
xcmi i_p i_n vcm cmi vbnr vdd vss cmfb
xcmq q_p q_n vcm cmq vbnr vdd vss cmfb

.ends replica
