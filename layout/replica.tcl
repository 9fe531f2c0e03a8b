source layout/helpers.tcl
set node 1
set devices [subckt_devices cells/replica.spice replica]
set trim_plate_um2 0.0 ;# extra node capacitance to substrate, on each of the four node nets

# The replica's nets keep section1's names for node 1 in the drawing, so the helpers' channels, trunks,
# capacitor arrays and amplifiers take them unchanged: n1i_p is i_p, cmfbi_load is cmi, and vbn and vbp are
# the switched lines vbnr and vbpr. The replica's own bias inputs are vbn_in and vbp_in.
set row_slots 28
set channel_d {vss n1_p - n1_n vss vcm vbn vbp vdd vss cmfbi_load vss cmfbq_load vss}
set channel_a {vss n1i_p - n1i_n vss n1q_p - n1q_n vss cmfbi_load vss cmfbq_load vss}
set channel_b $channel_a
set channel_d_y 123.0
set row_a_y [expr {$channel_d_y + 0.8 * [llength $channel_d] + 1.6}]
set channel_a_y [expr {$row_a_y + $unit_height + 0.8}]
set row_b_y [expr {$channel_a_y + 0.8 * [llength $channel_a] + 0.4}]
set channel_b_y [expr {$row_b_y + $unit_height + 0.8}]
set bus_reach 189.8
set cap_reach 196.0
set trunk_x {vdd 183.0 vbn 183.8 vbp 184.6 cmfb_load 185.4 vss 186.2 n1_p 187.0 vss 187.8 n1_n 188.6 vss 189.4}

# Unit ports: input pair, output pair, vcmfb
set unit_nets {
    ix {n1q_n n1q_p n1i_p n1i_n cmfbi_load}     qx {n1i_p n1i_n n1q_p n1q_n cmfbq_load}
    id {- - n1i_p n1i_n -}                      qd {- - n1q_p n1q_n -}
}
set unit_cells {id gm_drain qd gm_drain}

# Cross units and drain dummies share both rows, the odd pair of cross units in the middle of the first.
set cross [count_devices $devices xix_*]
set drains [count_devices $devices xid_*]
if {$cross != [count_devices $devices xqx_*] || $drains != [count_devices $devices xqd_*]} {
    error "cells/replica.spice has unequal I and Q units"
}
set row_a_units [list x [expr {($cross + 1) / 2}] d [expr {($drains + 1) / 2}]]
set row_b_units [list x [expr {$cross / 2}] d [expr {$drains / 2}]]

# C1 ARRAY
# section1's array, with its spares
set cap_columns 8
set cap_plates {{} {p vss} {p n} {n p} {n vss} {n vss} {n p} {p n} {p vss} {}}
set cap_spares {{8 4} {1 3} {4 3} {5 4} {2 3} {6 4}}
set squares [list [count_devices $devices xcif_*] [count_devices $devices xcigp_*]]

gm_cell gm_cell 0
gm_cell gm_dummy 1
gm_cell gm_drain 0 {inp vss inn vss vbn vss vbp vdd vcmfb vdd}
cmfb_cell cmfb_cell
cap_array cap_array $cap_columns $cap_plates $cap_spares {*}$squares
load replica -silent

# UNIT ROWS
unit_row $row_slots [alternated $row_a_units] $row_a_y $channel_a $channel_a_y $bus_reach $unit_cells
unit_row $row_slots [alternated $row_b_units] $row_b_y $channel_b $channel_b_y $bus_reach $unit_cells
buses $channel_d $channel_d_y [expr {$cap_reach + 5.0}]
buses $channel_a $channel_a_y $bus_reach
buses $channel_b $channel_b_y $bus_reach
trunks $trunk_x [list $channel_d $channel_d_y $channel_a $channel_a_y $channel_b $channel_b_y] \
    [list $row_a_y $row_b_y]

# CAPACITORS AND CMFB AMPLIFIERS BELOW THE ROWS
# The amplifiers sit 4 um further out than in section1, which leaves the small devices 57 um between them.
cap_arrays $node $cap_reach [cap_height $cap_plates] $channel_d $channel_d_y
cmfb_amplifiers $node 94.0 $channel_d $channel_d_y cmfb_load
trim_plates $cap_reach $trim_plate_um2

# SMALL DEVICES BETWEEN THE AMPLIFIERS
# From the bottom: the preamplifier beside the kick capacitor, its loads over its pairs, the loss-cancelling
# pairs round the limiter, and the bias switches with the nodes' park devices at their ends. Each row's
# gates take the channel above it and its sources and drains the channel below. Each node net has one track
# in every channel, between vss tracks and drawn across the gap, and the preamplifier's outputs rise in the
# middle of its pairs to keep them short.
set gap_x 28.4
set kick_x -20.2
set preamp {xp1t xp1q xp1a xp1c xp1d xp1b xp2a xp2b xp2t}
set loads {xl1a xl1c xl1d xl1b xl2a xl2c xl2d xl2b}
set loss {xina xinb xint xlta xltb xla xlb xqnt xqnb xqna}
set bias_n {xparkip xparkin xinve xpassn xparkn xpassp xinvs xpassl xparkl xparkqn xparkqp}
set bias_p {xinvep xparkp xinvsp xparkci xparkcq}
set names {
    i_p n1i_p i_n n1i_n q_p n1q_p q_n n1q_n cmi cmfbi_load cmq cmfbq_load
    vbnr vbn vbpr vbp vbn vbn_in vbp vbp_in
}
set whole {vss n1i_p n1i_n n1q_p n1q_n}
set channel_p_sd {vss a_n p1s a_p p1q osc_n p2s osc_p}
set channel_p_g {vbn a_p - a_n sustain vss n1i_p - n1i_n vss n1q_p - n1q_n vss}
set channel_pl_sd {vdd a_n - a_p osc_n - osc_p}
set channel_pl_g {a_n - a_p osc_n - osc_p}
set channel_l_sd {ilt ils ins qns vss n1i_p - n1i_n vss n1q_p - n1q_n vss}
set channel_l_g {osc_p - osc_n vbl vss n1i_p - n1i_n vss n1q_p - n1q_n vss}
set channel_b_sd {vdd enable_b sustain_b vbn vbn_in vbp_in vbp vbl cmfbi_load cmfbq_load vss n1i_p - n1i_n vss n1q_p - n1q_n
    vss}
set channel_b_g {enable enable_b sustain sustain_b}

# refuse a schematic device that no row places
foreach instance [dict keys $devices] {
    if {![regexp {^x(ix|qx|id|qd)_|^xc[iq](f|gp|gn)_|^xcm[iq]$|^xckick$} $instance] &&
            $instance ni [concat $preamp $loads $loss $bias_n $bias_p]} {
        error "cells/replica.spice has $instance, which the drawing does not place"
    }
}

set channel_p_sd_y 0.4
set preamp_y [expr {[channel_top $channel_p_sd $channel_p_sd_y] + 1.0}]
set kick [mim $devices xckick $kick_x [channel_top $channel_p_sd $channel_p_sd_y]]
set channel_p_g_y [expr {max([row_top $devices $preamp $preamp_y] + 0.6, [dict get $kick above])}]
set channel_pl_sd_y [expr {[channel_top $channel_p_g $channel_p_g_y] + 0.8}]
set loads_y [expr {[channel_top $channel_pl_sd $channel_pl_sd_y] + 1.0}]
set channel_pl_g_y [expr {[row_top $devices $loads $loads_y] + 0.6}]
set channel_l_sd_y [expr {[channel_top $channel_pl_g $channel_pl_g_y] + 0.8}]
set loss_y [expr {[channel_top $channel_l_sd $channel_l_sd_y] + 1.0}]
set channel_l_g_y [expr {[row_top $devices $loss $loss_y] + 0.6}]
set channel_b_sd_y [expr {[channel_top $channel_l_g $channel_l_g_y] + 0.8}]
set bias_y [expr {[channel_top $channel_b_sd $channel_b_sd_y] + 1.0}]
set channel_b_g_y [expr {[row_top $devices [concat $bias_n $bias_p] $bias_y] + 0.6}]
if {[channel_top $channel_b_g $channel_b_g_y] > $channel_d_y - 1.0} {
    error "the small devices reach [channel_top $channel_b_g $channel_b_g_y] um, into channel D at $channel_d_y um"
}
set p_sd [list $channel_p_sd $channel_p_sd_y]
set p_g [list $channel_p_g $channel_p_g_y]
set pl_sd [list $channel_pl_sd $channel_pl_sd_y]
set pl_g [list $channel_pl_g $channel_pl_g_y]
set l_sd [list $channel_l_sd $channel_l_sd_y]
set l_g [list $channel_l_g $channel_l_g_y]
set b_sd [list $channel_b_sd $channel_b_sd_y]
set b_g [list $channel_b_g $channel_b_g_y]
set gap_channels [concat $p_sd $p_g $pl_sd $pl_g $l_sd $l_g $b_sd $b_g]

set placed [device_row $devices $names $preamp [expr {[dict get $kick right] + 0.8}] $preamp_y $p_sd $p_g]
set pairs [expr {([dict get $placed xp1a] + [dict get $placed xp2b]) / 2.0}]
device_row $devices $names $loads [expr {$pairs - [row_width $devices $loads] / 2.0}] $loads_y $pl_sd $pl_g
device_row $devices $names $loss [expr {-[row_width $devices $loss] / 2.0}] $loss_y $l_sd $l_g
set placed [device_row $devices $names $bias_n -27.0 $bias_y $b_sd $b_g]
device_row $devices $names $bias_p [expr {[dict get $placed end] + 1.5}] $bias_y $b_sd $b_g

# The kick capacitor's plates rise on the i_p and sustain risers.
foreach {plate net} {top n1i_p bottom sustain} {
    vwire metal4 [dict get $kick $plate] [dict get $kick centre] [track {*}$p_g $net] 0.4
}
set gap_risers [list n1i_p [dict get $kick top] n1i_n [expr {[dict get $kick top] - 0.8}] \
    n1q_p [expr {-[dict get $kick top]}] n1q_n [expr {0.8 - [dict get $kick top]}] sustain [dict get $kick bottom] \
    a_n [expr {$pairs - 2.4}] a_p [expr {$pairs - 0.8}] osc_n [expr {$pairs + 0.8}] osc_p [expr {$pairs + 2.4}] \
    vbl -10.4 enable_b -9.6 sustain_b -8.8 cmfbq_load 23.6 cmfbi_load 24.4 vbp 25.2 vbn 26.0 vss 26.8 vdd 27.6]
joins $gap_risers [concat $gap_channels [list $channel_d $channel_d_y]]
foreach {channel base} $gap_channels {
    tracks $channel $base -$gap_x $gap_x $whole
}

# PORT LABELS
foreach {port net channel} [list enable enable $b_g sustain sustain $b_g vbn vbn_in $b_sd vbp vbp_in $b_sd \
    osc_p osc_p $l_g osc_n osc_n $l_g] {
    set y [track {*}$channel $net]
    tag $port metal3 [tcl::mathfunc::min {*}[dict get $reached [format %.3f $y]]] $y
}
foreach {port net side} {i_p n1i_p -1 i_n n1i_n -1 q_p n1q_p 1 q_n n1q_n 1} {
    tag $port metal3 [expr {$side * 188.0}] [track $channel_b $channel_b_y $net]
}
foreach net {vss vdd vcm} {
    tag $net metal3 -200.0 [track $channel_d $channel_d_y $net]
}

write_section replica
quit -noprompt
