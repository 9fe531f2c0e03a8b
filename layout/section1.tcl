# DRAWING HELPERS
proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x0 y0 x1 y1} {
    box [um [expr {min($x0, $x1)}]] [um [expr {min($y0, $y1)}]] [um [expr {max($x0, $x1)}]] [um [expr {max($y0, $y1)}]]
    paint $layer
}

proc hwire {layer y x0 x1 width} {
    rect $layer $x0 [expr {$y - $width / 2.0}] $x1 [expr {$y + $width / 2.0}]
}

proc vwire {layer x y0 y1 width} {
    rect $layer [expr {$x - $width / 2.0}] $y0 [expr {$x + $width / 2.0}] $y1
}

# Contact with both metals widened to a pad, since Magic's contact box holds only the minimum enclosure
proc via {layer x y} {
    lassign [dict get {via1 {metal1 metal2 0.26 0.4} via2 {metal2 metal3 0.28 0.4} via3 {metal3 metal4 0.32 0.44}
        via4 {metal4 metal5 1.18 1.6}} $layer] lower upper size pad
    foreach {paint side} [list $lower $pad $upper $pad $layer $size] {
        set half [expr {$side / 2.0}]
        rect $paint [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

proc tag {name layer x y} {
    box [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name c $layer
}

# Vertical met2 from a met1 point to a met3 track
proc strap {x y track} {
    vwire metal2 $x $y $track 0.4
    via via1 $x $y
    via via2 $x $track
}

# DEVICES
# Each device the generator draws is kept once and placed by its origin, the centre of its cell.
set generated {}

proc place {type x y} {
    global generated
    if {![dict exists $generated $type]} {
        dict set generated $type [magic::gencell_makecell sky130::sky130_fd_pr__[lindex $type 0] {*}[lrange $type 1 end]]
    }
    getcell [dict get $generated $type] child 0 0 parent [um $x] [um $y]
}

# MOS with its gate contact on top only and a metal1 rail along the bottom of its guard ring. The offsets
# are those of the generator's diffusion, gate contact and outline from the cell origin. Two fingers share
# the drain in the centre, with the sources outside, and a metal1 bridge joins their gate contacts. Their bulk
# strap runs between the drain and the source on the side away from the cell centre, so mirrored pairs match.
proc mos {kind w l x y {flavour ""} {fingers 1}} {
    place [list ${kind}fet_01v8$flavour w $w l $l nf $fingers guard 1 topc 1 botc 0 viagb 100] $x $y
    if {$kind eq "n"} {
        lassign {0.155 0.275 0.84} offset gate_offset top_offset
    } else {
        lassign {0.18 0.32 0.92} offset gate_offset top_offset
    }
    set middle [expr {$y - $offset}]
    set gate [expr {$middle + $w / 2.0 + $gate_offset}]
    set side [expr {$fingers == 2 ? $l + 0.29 : $l / 2.0 + 0.145}]
    set bulk 0.0
    if {$fingers == 2} {
        set bulk [expr {($x < 0 ? -1 : 1) * $side / 2.0}]
        rect metal1 [expr {$x - $l - 0.125}] [expr {$gate - 0.115}] [expr {$x + $l + 0.125}] [expr {$gate + 0.115}]
    }
    return [dict create kind $kind x $x middle $middle \
        left [expr {$x - $side}] right [expr {$x + $side}] bulk $bulk \
        gate $gate top [expr {$y + $w / 2.0 + $top_offset}] \
        bottom [expr {$middle - $w / 2.0}] rail [expr {$middle - $w / 2.0 - 0.475}]]
}

proc resistor {length x y} {
    place [list res_high_po_0p35 l $length guard 0] $x $y
    set reach [expr {$length / 2.0 + 1.0}]
    return [dict create kind r x $x top [expr {$y + $reach}] bottom [expr {$y - $reach}]]
}

# A gate rises in metal1 past the guard ring, and a source or drain leaves from mid diffusion
proc hook {device pin track {shift 0.0}} {
    set x [dict get $device x]
    switch $pin {
        gate {
            set via [expr {[dict get $device top] + 0.25}]
            vwire metal1 $x [dict get $device gate] $via 0.3
            strap $x $via $track
        }
        left - right {
            strap [dict get $device $pin] [dict get $device middle] $track
        }
        centre {
            strap $x [dict get $device middle] $track
        }
        top - bottom {
            strap $x [dict get $device $pin] $track
        }
        bulk {
            strap [expr {$x + [dict get $device bulk] + $shift}] [dict get $device rail] $track
        }
    }
}

# Source on the guard ring's rail
proc tie {device pin} {
    vwire metal1 [dict get $device $pin] [dict get $device rail] [dict get $device bottom] 0.23
}

# GM UNIT
# Met3 tracks run in channels between the device rows. Supply and bias tracks span the full pitch, so
# abutting units join them.
set unit_pitch 13.0
set unit_height 54.7
set unit_tracks {
    under_tail {vss 0.4 tail 1.2}
    over_tail {vbn 14.2 s1 15.0 s2 15.0 outn 15.8 outp 15.8 vss 16.6}
    over_inputs {vss 20.4 inp 21.2 inn 21.2 outn 22.0 outp 22.0 vdd 22.8}
    over_loads {vbp 45.9 outn 46.7 outp 46.7 vdd 47.5}
    over_steering {vcmfb 53.5 vdd 54.3}
}
set unit_spans {
    vss {-6.5 6.5} vdd {-6.5 6.5} vbn {-6.5 6.5} vbp {-6.5 6.5}
    tail {-4.55 4.55} s1 {-4.55 -0.455} s2 {0.455 4.55} outn {-2.645 -0.35} outp {0.35 2.645}
    inp {-4.25 -1.95} inn {1.95 4.25} vcmfb {-2.4 2.4}
}
set unit_risers {inp -4.0 inn 4.0 outp 0.75 outn -0.75 vcmfb 0.0}
set supply_risers {vss -5.5 vss 5.5 vdd -5.5 vdd 5.5} ;# vss below the wells, vdd in them

proc gm_cell {name dummy} {
    global unit_tracks unit_spans unit_risers supply_risers unit_height
    load $name -silent

    # DEVICE ROWS
    set m3 [mos n 10 4 0 7.84]
    set r1 [resistor 2.6 -4.3 6.84]
    set r2 [resistor 2.6 4.3 6.84]
    set m1 [mos n 0.5 1.5 -2.445 18.54 _lvt 2]
    set m2 [mos n 0.5 1.5 2.445 18.54 _lvt 2]
    set m4 [mos p 20 4 -3.3 34.52]
    set m5 [mos p 20 4 3.3 34.52]
    set m6 [mos p 3 0.75 -2.0 50.52]
    set m7 [mos p 3 0.75 2.0 50.52]
    rect nwell -6.5 23.6 6.5 52.94

    # TERMINALS
    foreach {device pin channel net} {
        m3 gate over_tail vbn       m3 left under_tail vss       m3 right under_tail tail
        r1 top over_tail s1         r1 bottom under_tail tail
        r2 top over_tail s2         r2 bottom under_tail tail
        m1 left over_tail s1        m1 right over_tail s1        m1 centre over_tail outn
        m2 left over_tail s2        m2 right over_tail s2        m2 centre over_tail outp
        m1 gate over_inputs inp     m2 gate over_inputs inn
        m1 bulk over_tail vss       m2 bulk over_tail vss
        m4 left over_inputs vdd     m4 right over_inputs outn    m4 gate over_loads vbp
        m5 right over_inputs vdd    m5 left over_inputs outp     m5 gate over_loads vbp
        m6 left over_loads vdd      m6 right over_loads outn     m6 gate over_steering vcmfb
        m7 right over_loads vdd     m7 left over_loads outp      m7 gate over_steering vcmfb
    } {
        set device [set $device]
        if {$dummy} {
            set net [expr {[dict get $device kind] eq "p" ? "vdd" : "vss"}]
        }
        if {$net in {vdd vss} && $pin in {left right} && [dict get $device kind] ne "r"} {
            tie $device $pin
        }
        hook $device $pin [dict get $unit_tracks $channel $net]
    }

    # TRACKS
    foreach {channel tracks} $unit_tracks {
        foreach {net y} $tracks {
            if {!$dummy || $net in {vdd vss vbn vbp}} {
                hwire metal3 $y {*}[dict get $unit_spans $net] 0.4
            }
        }
    }

    # RISERS
    foreach {net x} $supply_risers {
        set ys {}
        foreach {channel tracks} $unit_tracks {
            if {[dict exists $tracks $net]} {
                lappend ys [dict get $tracks $net]
            }
        }
        vwire metal4 $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] 0.4
        foreach y $ys {
            via via3 $x $y
        }
    }
    if {!$dummy} {
        foreach {net x} $unit_risers {
            set lowest $unit_height
            foreach {channel tracks} $unit_tracks {
                if {[dict exists $tracks $net]} {
                    set y [dict get $tracks $net]
                    via via3 $x $y
                    set lowest [expr {min($lowest, $y)}]
                }
            }
            vwire metal4 $x $lowest $unit_height 0.4
        }
    }
}

# Met4 risers join a net's tracks across channels, and a port's riser runs on to the top edge
proc risers {tracks nets top} {
    foreach {net x} $nets {
        set ys {}
        foreach {channel list} $tracks {
            dict for {name y} $list {
                if {[regsub {_[0-9]$} $name ""] eq [regsub {^port_} $net ""]} {
                    lappend ys $y
                }
            }
        }
        set high [expr {[string match port_* $net] ? $top : [tcl::mathfunc::max {*}$ys]}]
        vwire metal4 $x [tcl::mathfunc::min {*}$ys] $high 0.4
        foreach y $ys {
            via via3 $x $y
        }
    }
}

# CMFB AMPLIFIER
set cmfb_height 92.0
set cmfb_tracks {
    bottom {outp 0.4 sense 1.2 outn 2.0}
    under_nmos {vss 43.4 tail 44.2 biasn 45.0 biasp 45.8 mirror 46.6 vcmfb 47.4}
    over_nmos {biasn 66.6 vbn 67.4 sense 68.2 vcm 69.0}
    under_pmos {vdd 69.8 mirror 70.6 vcmfb 71.4 biasp 72.2 biasn_2 73.0}
    over_pmos {mirror 80.4 vcmfb 81.2 biasp 82.0}
}
set cmfb_risers {
    biasn 47 biasp 48 mirror 49 sense 50 port_vcmfb 51 port_vdd 52 port_vbn 53 port_vcm 54
    port_vss 55 port_outp 56 port_vss 57 port_outn 58 port_vss 59
}
# Magic extracts the generator's l, so 16 segments of 35 um give the 560 um of each sense resistor.
set sense_segments 16
set sense_length 35.0

proc sense_chain {x0 y first last} {
    global sense_segments sense_length
    for {set k 0} {$k < $sense_segments} {incr k} {
        set segment [resistor $sense_length [expr {$x0 + 2.0 * $k}] $y]
        if {$k > 0} {
            set end [expr {$k % 2 ? "top" : "bottom"}]
            hwire metal1 [dict get $segment $end] [dict get $previous x] [dict get $segment x] 0.3
        }
        set previous $segment
        if {$k == 0} {
            set start $segment
        }
    }
    strap [dict get $start x] [dict get $start bottom] $first
    strap [dict get $segment x] [dict get $segment bottom] $last
}

proc cmfb_cell {name} {
    global cmfb_tracks cmfb_risers cmfb_height
    load $name -silent
    set bottom [dict get $cmfb_tracks bottom]

    # SENSE RESISTORS AND CAPACITORS
    sense_chain 1.0 22.78 [dict get $bottom outp] [dict get $bottom sense]
    sense_chain 34.0 22.78 [dict get $bottom sense] [dict get $bottom outn]
    foreach {x net} {20.0 outp 38.0 outn} {
        place {cap_mim_m3_1 w 7 l 7} $x 87.5
        vwire metal4 [expr {$x - 1.0}] [dict get $bottom $net] 85.0 0.6
        via via3 [expr {$x - 1.0}] [dict get $bottom $net]
        vwire metal4 [expr {$x + 4.17}] [dict get $bottom sense] 85.0 0.48
        via via3 [expr {$x + 4.17}] [dict get $bottom sense]
    }

    # NMOS ROW
    set x 1.0
    foreach {device w l gate left right} {
        m3a 16 2 biasn vss tail  m3b 16 2 biasn vss tail  m3c 16 2 biasn vss tail
        m13 16 2 biasn vss biasn  m10 10 4 vbn vss biasp
        m1 1 0.5 sense tail mirror  m2 1 0.5 vcm tail vcmfb
    } {
        set half [expr {$l / 2.0 + 0.925}]
        set x [expr {$x + $half}]
        set mos [mos n $w $l $x [expr {48.2 + $w / 2.0 + 0.84}]]
        hook $mos gate [dict get $cmfb_tracks over_nmos $gate]
        foreach pin {left right} {
            set net [set $pin]
            if {$net eq "vss"} {
                tie $mos $pin
            }
            hook $mos $pin [dict get $cmfb_tracks under_nmos $net]
        }
        # Below L=0.8 the bulk strap no longer fits between the source and drain straps, so it moves
        # outside the source.
        if {$left ne "vss"} {
            hook $mos bulk [dict get $cmfb_tracks under_nmos vss] [expr {$l < 0.8 ? -($l / 2.0 + 0.7) : 0.0}]
        }
        set x [expr {$x + $half + 0.6}]
    }

    # PMOS ROW
    # Mirror and vcmfb diodes alternate, so the two sides see the same gradient.
    set x 1.0
    foreach {device w l gate right} {
        m4a 3 0.75 mirror mirror  m5a 3 0.75 vcmfb vcmfb  m4b 3 0.75 mirror mirror  m5b 3 0.75 vcmfb vcmfb
        m4c 3 0.75 mirror mirror  m5c 3 0.75 vcmfb vcmfb  m4d 3 0.75 mirror mirror  m5d 3 0.75 vcmfb vcmfb
        m11a 4 1 biasp biasp  m11b 4 1 biasp biasp  m12 4 1 biasp biasn_2
    } {
        set half [expr {$l / 2.0 + 0.98}]
        set x [expr {$x + $half}]
        set mos [mos p $w $l $x [expr {73.8 + $w / 2.0 + 0.92}]]
        hook $mos gate [dict get $cmfb_tracks over_pmos $gate]
        tie $mos left
        hook $mos left [dict get $cmfb_tracks under_pmos vdd]
        hook $mos right [dict get $cmfb_tracks under_pmos $right]
        set x [expr {$x + $half + 0.4}]
    }
    rect nwell 0.0 73.8 [expr {$x - 0.4}] 79.64

    # TRACKS
    foreach {channel tracks} $cmfb_tracks {
        foreach {net y} $tracks {
            hwire metal3 $y 0.0 [expr {$channel eq "bottom" ? 64.5 : 59.5}] 0.4
        }
    }
    risers $cmfb_tracks $cmfb_risers $cmfb_height
}

# C1 ARRAY
# One path's 44 squares and 4 spares in 6 columns by 8 rows inside a ring of shorted dummies. A row shares one met3
# bottom plate and one top plate, whose met4 track runs in the gap above the row to a met5 collector.
# Rows, bottom to top, by top and bottom plate: p-vss, p-n, n-p, n-vss, n-vss, n-p, p-n, p-vss.
set cap_pitch 12.0
set cap_columns 8
set cap_rows 10
set cap_height 121.0
set cap_plates {{} {p vss} {p n} {n p} {n vss} {n vss} {n p} {p n} {p vss} {}}
# Shorted spares take back the wiring on node 1, one square of each floating kind for the 0.5 pF of the
# buses and one more grounded square a side for the 0.1 pF of the wide unit loads. A single spare moves
# its kind's centroid by up to 0.4 of a pitch, and the grounded pairs keep theirs in place.
# Spares by row and column: p-vss, p-vss, n-vss, n-vss, p-n and n-p.
set cap_spares {{8 4} {1 3} {4 3} {5 4} {2 3} {6 4}}
set cap_buses {vss 0.4 p 1.2 n 2.0}
set cap_collectors {p -1.4 n -4.8}
set top_strip -0.73 ;# centre of the top plate's met4 strip

proc cap_array {name} {
    global cap_pitch cap_columns cap_rows cap_height cap_plates cap_buses cap_collectors cap_spares top_strip
    load $name -silent
    set right [expr {10.0 + $cap_pitch * ($cap_columns - 1) + 5.93}]
    set last [expr {10.0 + $cap_pitch * ($cap_columns - 2) + $top_strip}]
    for {set row 0} {$row < $cap_rows} {incr row} {
        set y [expr {6.2 + $cap_pitch * $row}]
        lassign [lindex $cap_plates $row] top bottom

        # SHARED BOTTOM PLATE
        rect metal3 0.0 [expr {$y - 5.2}] $right [expr {$y + 5.2}]
        via via2 [dict get $cap_buses [expr {$top eq "" ? "vss" : $bottom}]] $y

        # TOP PLATE TRACK
        set track [expr {$y + 6.0}]
        if {$top ne ""} {
            set collector [dict get $cap_collectors $top]
            hwire metal4 $track $collector [expr {$last + 0.8}] 0.4
            via via4 $collector $track
        }

        # The top plate's met4 is cut to one strip of contacts (ccov 5), because Magic counts all of it
        # again as met4 to met3 capacitance beside the device. The row's met3 already joins the bottom plates.
        for {set column 0} {$column < $cap_columns} {incr column} {
            set x [expr {10.0 + $cap_pitch * $column}]
            set strip [expr {$x + $top_strip}]
            place {cap_mim_m3_1 w 10 l 10 ccov 5 bconnect 0} $x $y
            if {$top eq "" || $column == 0 || $column == $cap_columns - 1 || [list $row $column] in $cap_spares} {
                hwire metal4 $y $strip [expr {$x + 5.45}] 1.0
                via via3 [expr {$x + 5.2}] $y
            } else {
                vwire metal4 $strip [expr {$y + 4.5}] [expr {$track + 0.2}] 0.4
            }
        }
    }

    # BOTTOM PLATE BUSES AND TOP PLATE COLLECTORS
    foreach {net x} $cap_buses {
        vwire metal2 $x 6.2 $cap_height 0.4
    }
    foreach {net x} $cap_collectors {
        vwire metal5 $x [expr {6.2 + $cap_pitch + 5.2}] $cap_height 1.6
    }
}

# SECTION1
# I parts on the left and Q parts mirrored on the right. The unit rows alternate I and Q, so the
# mirror of an I unit is a Q unit, and every I wire has a Q twin of the same length and neighbours.
set row_units 28
# A dash leaves a track empty, to keep the two sides of node 1 apart. Channel D carries node 1 of the I
# path on its left half and of the Q path on the right half of the same tracks.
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
set trunks {vdd 183.0 vbn 183.8 vbp 184.6 cmfb_load 185.4 vss 186.2 n1_p 187.0 vss 187.8 n1_n 188.6 vss 189.4}

# Unit ports: input pair, output pair, vcmfb
set unit_nets {
    igin {iin_p iin_n n1i_p n1i_n cmfbi_load}   qgin {qin_p qin_n n1q_p n1q_n cmfbq_load}
    ig1 {n1i_n n1i_p n1i_p n1i_n cmfbi_load}    qg1 {n1q_n n1q_p n1q_p n1q_n cmfbq_load}
    ig2 {n2i_n n2i_p n1i_p n1i_n cmfbi_load}    qg2 {n2q_n n2q_p n1q_p n1q_n cmfbq_load}
    ix {n1q_n n1q_p n1i_p n1i_n cmfbi_load}     qx {n1i_p n1i_n n1q_p n1q_n cmfbq_load}
}

proc bus_y {channel base net} {
    set ys {}
    foreach name $channel {
        if {$name eq [string map {n1i_ n1_ n1q_ n1_} $net] || $name eq $net} {
            lappend ys $base
        }
        set base [expr {$base + 0.8}]
    }
    return $ys
}

proc buses {channel base reach} {
    foreach net $channel {
        if {[string match n1_* $net]} {
            hwire metal3 $base -$reach -20.0 0.4
            hwire metal3 $base 20.0 $reach 0.4
        } elseif {$net ne "-"} {
            hwire metal3 $base -$reach $reach 0.4
        }
        set base [expr {$base + 0.8}]
    }
}

# Interleaved I and Q units with dummies filling both ends. Every port riser crosses the whole channel,
# whichever bus it takes, so I and Q wires see the same crossings.
proc unit_row {kinds y channel base} {
    global row_units unit_pitch unit_height unit_risers unit_nets unit_tracks bus_reach
    set left [expr {-$unit_pitch * $row_units / 2.0}]
    set top [expr {$base + 0.8 * ([llength $channel] - 1) + 0.2}]
    set first [expr {($row_units - [llength $kinds]) / 2}]
    for {set slot 0} {$slot < $row_units} {incr slot} {
        set x [expr {$left + $unit_pitch * ($slot + 0.5)}]
        set kind [lindex $kinds [expr {$slot - $first}]]
        if {$slot < $first || $kind eq ""} {
            getcell gm_dummy child 0 0 parent [um $x] [um $y]
            continue
        }
        getcell gm_cell child 0 0 parent [um $x] [um $y]
        foreach {port offset} $unit_risers net [dict get $unit_nets $kind] {
            via via3 [expr {$x + $offset}] [lindex [bus_y $channel $base $net] 0]
            vwire metal4 [expr {$x + $offset}] [expr {$y + $unit_height - 0.2}] $top 0.4
        }
    }

    # ROW TRACKS TO THE TRUNKS
    foreach {name tracks} $unit_tracks {
        foreach {net track} $tracks {
            if {$net in {vss vdd vbn vbp}} {
                foreach side {-1 1} {
                    hwire metal3 [expr {$y + $track}] [expr {$side * -$left}] [expr {$side * $bus_reach}] 0.4
                }
            }
        }
    }
}

gm_cell gm_cell 0
gm_cell gm_dummy 1
cmfb_cell cmfb_cell
cap_array cap_array
load section1 -silent

# UNIT ROWS
# The input units sit in the middle of their row, with g1 and g2 split evenly to both sides, so the
# mirror image of every unit is its Q twin of the same kind.
set cross {}
set inputs {}
for {set k 0} {$k < 13} {incr k} {
    lappend cross ix qx
}
foreach kind {g1 g2 gin gin g2 g1} {
    lappend inputs i$kind q$kind i$kind q$kind
}
unit_row $cross $row_a_y $channel_a $channel_a_y
unit_row $inputs $row_b_y $channel_b $channel_b_y
buses $channel_d $channel_d_y [expr {$cap_reach + 5.0}]
buses $channel_a $channel_a_y $bus_reach
buses $channel_b $channel_b_y $bus_reach

# TRUNKS
foreach side {-1 1} path {i q} {
    foreach {name offset} $trunks {
        set net [string map [list n1_ n1${path}_ cmfb_ cmfb${path}_] $name]
        set x [expr {$side * $offset}]
        set ys {}
        foreach {channel base} [list $channel_d $channel_d_y $channel_a $channel_a_y $channel_b $channel_b_y] {
            lappend ys {*}[bus_y $channel $base $net]
        }
        foreach {row} [list $row_a_y $row_b_y] {
            foreach {channel tracks} $unit_tracks {
                if {[dict exists $tracks $net] && $net in {vss vdd vbn vbp}} {
                    lappend ys [expr {$row + [dict get $tracks $net]}]
                }
            }
        }
        vwire metal4 $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] 0.4
        foreach y $ys {
            via via3 $x $y
        }
    }
}

# C1 ARRAYS
# A met5 collector steps down to its met3 bus through a met4 jog beside the via4.
foreach side {-1 1} path {i q} orientation {{} h} {
    set origin [expr {$side * $cap_reach}]
    getcell cap_array {*}$orientation child 0 0 parent [um $origin] 0
    foreach {bus offset} $cap_buses {
        set net [expr {$bus eq "vss" ? "vss" : "n1${path}_$bus"}]
        set x [expr {$origin - $side * $offset}]
        set y [lindex [bus_y $channel_d $channel_d_y $net] 0]
        vwire metal2 $x [expr {$cap_height - 0.2}] $y 0.4
        via via2 $x $y
    }
    foreach {bus offset} $cap_collectors {
        set x [expr {$origin - $side * $offset}]
        set y [lindex [bus_y $channel_d $channel_d_y n1${path}_$bus] 0]
        vwire metal5 $x [expr {$cap_height - 0.2}] [expr {$y + 0.8}] 1.6
        via via4 $x $y
        via via3 [expr {$x - $side * 1.0}] $y
    }
}

# CMFB AMPLIFIERS
foreach side {-1 1} path {i q} orientation {{} h} {
    set origin [expr {$side * 90.0}]
    getcell cmfb_cell {*}$orientation child 0 0 parent [um $origin] 0
    set nets [list vcmfb cmfb${path}_amp vss vss vdd vdd vbn vbn vcm vcm outp n1${path}_p outn n1${path}_n]
    foreach {port offset} $cmfb_risers {
        if {![string match port_* $port]} {
            continue
        }
        set net [dict get $nets [string range $port 5 end]]
        set x [expr {$origin - $side * $offset}]
        if {$net eq "cmfb${path}_amp"} {
            vwire metal4 $x [expr {$cmfb_height - 0.2}] [expr {$cmfb_height + 2.0}] 0.4
            tag $net metal4 $x [expr {$cmfb_height + 1.0}]
            continue
        }
        set y [lindex [bus_y $channel_d $channel_d_y $net] 0]
        vwire metal4 $x [expr {$cmfb_height - 0.2}] $y 0.4
        via via3 $x $y
    }
}

# PORT LABELS
foreach net {iin_p iin_n qin_p qin_n n2i_p n2i_n n2q_p n2q_n n1i_p n1i_n n1q_p n1q_n cmfbi_load cmfbq_load} {
    set x [expr {[regexp {^(iin|n.i|cmfbi)_} $net] ? -188.0 : 188.0}]
    tag $net metal3 $x [lindex [bus_y $channel_b $channel_b_y $net] 0]
}
foreach net {vss vdd vbn vcm} {
    tag $net metal3 -200.0 [lindex [bus_y $channel_d $channel_d_y $net] 0]
}
tag vbp metal4 [expr {-[dict get $trunks vbp]}] [expr {$row_a_y + [dict get $unit_tracks over_loads vbp]}]

file mkdir build/layout
gds write build/layout/section1.gds
quit -noprompt
