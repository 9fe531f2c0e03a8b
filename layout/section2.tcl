# Bakshift section2: node 2 of the I and Q paths, drawn from the helpers' cells by its placement and wiring.
# Run by make layout: magic -dnull -noconsole -rcfile sky130A.magicrc layout/section2.tcl
source layout/helpers.tcl
set node 2
lassign [ladder $node] units squares

# I parts on the left and Q parts mirrored on the right, as in section1. The cross-coupling row is the
# widest block, so both capacitor arrays and both CMFB amplifiers sit under it.
set row_a_slots 54
set row_b_slots 18
set channel_d {vss n2_p - n2_n vss vcm vbn vdd}
set channel_a {vss n2i_p - n2i_n vss n2q_p - n2q_n vss cmfbi_load vss cmfbq_load vss}
set channel_b {vss n1i_p n1i_n vss n1q_p n1q_n vss iout_p iout_n vss qout_p qout_n vss n2i_p - n2i_n vss
    n2q_p - n2q_n vss cmfbi_load vss cmfbq_load vss}
set trunk_x {vdd 352.0 vbn 352.8 vbp 353.6 cmfb_load 354.4 vss 355.2 n2_p 356.0 vss 356.8 n2_n 357.6 vss 358.4}
set bus_reach 358.8
set cap_reach 305.0

# Unit ports: input pair, output pair, vcmfb
set unit_nets {
    ig1 {n1i_p n1i_n n2i_p n2i_n cmfbi_load}    qg1 {n1q_p n1q_n n2q_p n2q_n cmfbq_load}
    ig3 {iout_n iout_p n2i_p n2i_n cmfbi_load}  qg3 {qout_n qout_p n2q_p n2q_n cmfbq_load}
    ix {n2q_n n2q_p n2i_p n2i_n cmfbi_load}     qx {n2i_p n2i_n n2q_p n2q_n cmfbq_load}
}

# C2 ARRAY
# 15 columns by 8 rows inside the ring, rows by top and bottom plate: n-p, p-n, p-vss, n-vss, n-vss, p-vss,
# p-n, n-p. The grounded kinds take the middle rows, because their odd count of 15 cannot share out evenly
# between two rows and the offset grows with the rows' distance. Every other grounded square is spare, with
# eight live squares in the lower row of each kind and seven in the upper. The schematic gives the odd
# floating square to p-n, so p-n keeps one spare fewer. The spares take back the long row's node buses.
# Spares by row and column: 6 n-p, 5 p-n, then the grounded rows' alternate squares.
set cap_columns 17
set cap_plates {{} {n p} {p n} {p vss} {n vss} {n vss} {p vss} {p n} {n p} {}}
set cap_spares {{1 7} {1 8} {1 9} {8 7} {8 8} {8 9} {2 7} {2 8} {2 9} {7 7} {7 9}}
foreach {row first} {3 2 4 2 5 1 6 1} {
    for {set column $first} {$column < $cap_columns - 1} {incr column 2} {
        lappend cap_spares [list $row $column]
    }
}

set channel_d_y [expr {[cap_height $cap_plates] + 2.0}]
set row_a_y [expr {$channel_d_y + 0.8 * [llength $channel_d] + 1.6}]
set channel_a_y [expr {$row_a_y + $unit_height + 0.8}]
set row_b_y [expr {$channel_a_y + 0.8 * [llength $channel_a] + 0.4}]
set channel_b_y [expr {$row_b_y + $unit_height + 0.8}]

gm_cell gm_cell 0
gm_cell gm_dummy 1
cmfb_cell cmfb_cell
cap_array cap_array $cap_columns $cap_plates $cap_spares {*}$squares
load section2 -silent

# UNIT ROWS
# The cross-coupling units of both paths alternate in the long first row. The second row has g3 in the
# middle and g1 split evenly to both sides.
unit_row $row_a_slots [interleaved x [dict get $units x]] $row_a_y $channel_a $channel_a_y $bus_reach
unit_row $row_b_slots [centred $units {g1} g3] $row_b_y $channel_b $channel_b_y $bus_reach
buses $channel_d $channel_d_y $bus_reach
buses $channel_a $channel_a_y $bus_reach
buses $channel_b $channel_b_y $bus_reach
trunks $trunk_x [list $channel_d $channel_d_y $channel_a $channel_a_y $channel_b $channel_b_y] \
    [list $row_a_y $row_b_y]

# CAPACITORS AND CMFB AMPLIFIERS BELOW THE ROWS
cap_arrays $node $cap_reach [cap_height $cap_plates] $channel_d $channel_d_y
cmfb_amplifiers $node 90.0 $channel_d $channel_d_y

port_labels {n1i_p n1i_n n1q_p n1q_n iout_p iout_n qout_p qout_n n2i_p n2i_n n2q_p n2q_n cmfbi_load cmfbq_load} \
    $channel_b $channel_b_y 351.0
supply_labels $channel_d $channel_d_y 351.0 $trunk_x $row_a_y
write_section section2
quit -noprompt
