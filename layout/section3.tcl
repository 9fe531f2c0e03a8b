# Bakshift section3: the output node of the I and Q paths, drawn from the helpers' cells by its placement and
# wiring. Run by make layout: magic -dnull -noconsole -rcfile sky130A.magicrc layout/section3.tcl
source layout/helpers.tcl
set node out
lassign [ladder 3] units squares

# I parts on the left and Q parts mirrored on the right, as in section1. The output node's buses are
# named out_p and out_n where they split at the centre, and iout_ or qout_ where a path owns the whole track.
set cross_kinds [interleaved x [dict get $units x]]
set ladder_kinds [centred $units g3 g2]
set channel_d {vss out_p - out_n vss vcm vbn vdd}
set channel_a {vss iout_p - iout_n vss qout_p - qout_n vss cmfbi_load vss cmfbq_load vss}
set channel_b {vss n2i_p n2i_n vss n2q_p n2q_n vss iout_p - iout_n vss qout_p - qout_n vss
    cmfbi_load vss cmfbq_load vss}
set channel_d_y 123.0
set row_a_y 131.0
set channel_a_y [expr {$row_a_y + $unit_height + 0.8}]
set row_b_y [expr {$channel_a_y + 0.8 * [llength $channel_a] + 0.4}]
set channel_b_y [expr {$row_b_y + $unit_height + 0.8}]
set bus_reach 189.8
set cap_reach 208.0
set trunk_x {vdd 183.0 vbn 183.8 vbp 184.6 cmfb_load 185.4 vss 186.2 out_p 187.0 vss 187.8 out_n 188.6 vss 189.4}

# Unit ports: input pair, output pair, vcmfb
set unit_nets {
    ig2 {n2i_p n2i_n iout_p iout_n cmfbi_load}     qg2 {n2q_p n2q_n qout_p qout_n cmfbq_load}
    ig3 {iout_n iout_p iout_p iout_n cmfbi_load}   qg3 {qout_n qout_p qout_p qout_n cmfbq_load}
    ix {qout_n qout_p iout_p iout_n cmfbi_load}    qx {iout_p iout_n qout_p qout_n cmfbq_load}
}

# C3 ARRAY
# 7 columns by 8 rows inside the ring, rows by top and bottom plate: p-n, n-p, p-vss, n-vss, n-vss, p-vss,
# n-p, p-n. Each grounded kind has 6 squares, 3 in each of its two middle rows, so its centroid sits on the
# centre. Each floating half has 11 squares over two outer rows, 6 and 5, so its centroid sits a third of a
# pitch off the centre vertically, p-n upwards and n-p downwards, and the two halves balance. The grounded share
# is small because the external load of 1 pF is part of C3; its spares leave that load's room.
# Spares by row and column: p-n, n-p, p-vss and n-vss.
set cap_columns 9
set cap_plates {{} {p n} {n p} {p vss} {n vss} {n vss} {p vss} {n p} {p n} {}}
set cap_spares {
    {1 4} {8 3} {8 5}
    {2 3} {2 5} {7 4}
    {3 1} {3 2} {3 6} {3 7} {6 1} {6 2} {6 6} {6 7}
    {4 1} {4 2} {4 6} {4 7} {5 1} {5 2} {5 6} {5 7}
}

gm_cell gm_cell 0
gm_cell gm_dummy 1
cmfb_cell cmfb_cell
cap_array cap_array $cap_columns $cap_plates $cap_spares {*}$squares
load section3 -silent

# UNIT ROWS
# The cross-coupling units of both paths alternate in the first row. The units from node 2 sit in the
# middle of the second, with the g3 termination split evenly to both sides.
unit_row [expr {[llength $cross_kinds] + 2}] $cross_kinds $row_a_y $channel_a $channel_a_y $bus_reach
unit_row [expr {[llength $ladder_kinds] + 2}] $ladder_kinds $row_b_y $channel_b $channel_b_y $bus_reach
buses $channel_d $channel_d_y [expr {$cap_reach + 5.0}]
buses $channel_a $channel_a_y $bus_reach
buses $channel_b $channel_b_y $bus_reach
trunks $trunk_x [list $channel_d $channel_d_y $channel_a $channel_a_y $channel_b $channel_b_y] \
    [list $row_a_y $row_b_y]

# CAPACITORS AND CMFB AMPLIFIERS BELOW THE ROWS
cap_arrays $node $cap_reach [cap_height $cap_plates] $channel_d $channel_d_y
cmfb_amplifiers $node 90.0 $channel_d $channel_d_y

port_labels {n2i_p n2i_n n2q_p n2q_n iout_p iout_n qout_p qout_n cmfbi_load cmfbq_load} \
    $channel_b $channel_b_y 188.0
supply_labels $channel_d $channel_d_y 200.0 $trunk_x $row_a_y
write_section section3
quit -noprompt
