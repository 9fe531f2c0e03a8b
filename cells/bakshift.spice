* Bakshift complex Gm-C bandpass, 4.092 MHz
.subckt bakshift iin_p iin_n qin_p qin_n iout_p iout_n qout_p qout_n t0 t1 t2 t3 t4 vcm vdd vss

* REFERENCE AND TRIM
xbias iref_base iref_code vcm vdd vss bias
xtrim iref_base iref_code t0 t1 t2 t3 t4 vbn vbp vdd vss trim
* estimated routing of the bias lines across the three sections
cwbn vbn vss 300f
cwbp vbp vss 300f
cwcm vcm vss 200f

* LADDER NODES
* Each section's common-mode loops are closed here, amplifier output to load gates.
xs1 iin_p iin_n qin_p qin_n n2i_p n2i_n n2q_p n2q_n n1i_p n1i_n n1q_p n1q_n
+ cm1i cm1i cm1q cm1q vbn vbp vcm vdd vss section1
* estimated routing of the nodes between the drawn sections
cwn1ip n1i_p vss 20f
cwn1in n1i_n vss 20f
cwn1qp n1q_p vss 20f
cwn1qn n1q_n vss 20f
cwn2ip n2i_p vss 20f
cwn2in n2i_n vss 20f
cwn2qp n2q_p vss 20f
cwn2qn n2q_n vss 20f
cwn3ip iout_p vss 20f
cwn3in iout_n vss 20f
cwn3qp qout_p vss 20f
cwn3qn qout_n vss 20f
xs2 n1i_p n1i_n n1q_p n1q_n iout_p iout_n qout_p qout_n n2i_p n2i_n n2q_p n2q_n
+ cm2i cm2i cm2q cm2q vbn vbp vcm vdd vss section2
xs3 n2i_p n2i_n n2q_p n2q_n iout_p iout_n qout_p qout_n
+ cm3i cm3i cm3q cm3q vbn vbp vcm vdd vss section3
.ends bakshift
