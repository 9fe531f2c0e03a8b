# Bakshift section1: node 1 of the I and Q paths, drawn from the helpers' cells by its placement and wiring.
# Run by make layout: magic -dnull -noconsole -rcfile sky130A.magicrc layout/section1.tcl
source layout/helpers.tcl
set node 1
lassign [ladder $node] units squares

# I parts on the left and Q parts mirrored on the right. The unit rows alternate I and Q, so the
# mirror of an I unit is a Q unit, and every I wire has a Q twin of the same length and neighbours.
set row_units 28
# Channel D carries node 1 of the I path on its left half and of the Q path on the right half of the same
# tracks; the dashes keep the two sides of node 1 apart.
set channel_d {vss n1_p - n1_n vss vcm vbn vdd}
set channel_a {vss n1i_p - n1i_n vss n1q_p - n1q_n vss cmfbi_load vss cmfbq_load vss}
set channel_b {vss iin_p iin_n vss qin_p qin_n vss n2i_p n2i_n vss n2q_p n2q_n vss n1i_p - n1i_n vss n1q_p - n1q_n vss
    cmfbi_load vss cmfbq_load vss}
set channel_d_y 123.0
set row_a_y 131.0
set channel_a_y [expr {$row_a_y + $unit_height + 0.8}]
set row_b_y [expr {$channel_a_y + 0.8 * [llength $channel_a] + 0.4}]
set channel_b_y [expr {$row_b_y + $unit_height + 0.8}]
set bus_reach 189.8
set cap_reach 196.0
set trunk_x {vdd 183.0 vbn 183.8 vbp 184.6 cmfb_load 185.4 vss 186.2 n1_p 187.0 vss 187.8 n1_n 188.6 vss 189.4}

# Unit ports: input pair, output pair, vcmfb
set unit_nets {
    igin {iin_p iin_n n1i_p n1i_n cmfbi_load}   qgin {qin_p qin_n n1q_p n1q_n cmfbq_load}
    ig1 {n1i_n n1i_p n1i_p n1i_n cmfbi_load}    qg1 {n1q_n n1q_p n1q_p n1q_n cmfbq_load}
    ig2 {n2i_n n2i_p n1i_p n1i_n cmfbi_load}    qg2 {n2q_n n2q_p n1q_p n1q_n cmfbq_load}
    ix {n1q_n n1q_p n1i_p n1i_n cmfbi_load}     qx {n1i_p n1i_n n1q_p n1q_n cmfbq_load}
}

# C1 ARRAY
# 6 columns by 8 rows inside the ring, rows by top and bottom plate: p-vss, p-n, n-p, n-vss, n-vss, n-p, p-n,
# p-vss. Shorted spares take back the wiring on node 1, one square of each floating kind for the 0.5 pF of
# the buses and one more grounded square a side for the 0.1 pF of the wide unit loads. A single spare moves
# its kind's centroid by up to 0.4 of a pitch, and the grounded pairs keep theirs in place.
# Spares by row and column: p-vss, p-vss, n-vss, n-vss, p-n and n-p.
set cap_columns 8
set cap_plates {{} {p vss} {p n} {n p} {n vss} {n vss} {n p} {p n} {p vss} {}}
set cap_spares {{8 4} {1 3} {4 3} {5 4} {2 3} {6 4}}

gm_cell gm_cell 0
gm_cell gm_dummy 1
cmfb_cell cmfb_cell
cap_array cap_array $cap_columns $cap_plates $cap_spares {*}$squares
load section1 -silent

# UNIT ROWS
# The cross-coupling units of both paths alternate in the first row. The input units sit in the middle of
# the second, with g1 and g2 split evenly to both sides.
unit_row $row_units [interleaved x [dict get $units x]] $row_a_y $channel_a $channel_a_y $bus_reach
unit_row $row_units [centred $units {g1 g2} gin] $row_b_y $channel_b $channel_b_y $bus_reach
buses $channel_d $channel_d_y [expr {$cap_reach + 5.0}]
buses $channel_a $channel_a_y $bus_reach
buses $channel_b $channel_b_y $bus_reach
trunks $trunk_x [list $channel_d $channel_d_y $channel_a $channel_a_y $channel_b $channel_b_y] \
    [list $row_a_y $row_b_y]

# CAPACITORS AND CMFB AMPLIFIERS BELOW THE ROWS
cap_arrays $node $cap_reach [cap_height $cap_plates] $channel_d $channel_d_y
cmfb_amplifiers $node 90.0 $channel_d $channel_d_y

port_labels {iin_p iin_n qin_p qin_n n2i_p n2i_n n2q_p n2q_n n1i_p n1i_n n1q_p n1q_n cmfbi_load cmfbq_load} \
    $channel_b $channel_b_y 188.0
supply_labels $channel_d $channel_d_y 200.0 $trunk_x $row_a_y
write_section section1
quit -noprompt
