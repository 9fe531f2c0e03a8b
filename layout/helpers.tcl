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

# A tied unit keeps its devices and inner nets but takes the ports named in tied from the rail given, with
# no track or riser of their own. Bias tracks still cross it, so the row's lines stay whole.
proc gm_cell {name dummy {tied {}}} {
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
        } elseif {[dict exists $tied $net]} {
            set net [dict get $tied $net]
        }
        if {$net in {vdd vss} && $pin in {left right} && [dict get $device kind] ne "r"} {
            tie $device $pin
        }
        hook $device $pin [dict get $unit_tracks $channel $net]
    }

    # TRACKS
    foreach {channel tracks} $unit_tracks {
        foreach {net y} $tracks {
            if {$net in {vdd vss vbn vbp} || (!$dummy && ![dict exists $tied $net])} {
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
            if {[dict exists $tied $net]} {
                continue
            }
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

# CAPACITOR ARRAY
# One path's squares in a ring of shorted dummies. A row shares one met3 bottom plate and one top plate,
# whose met4 track runs in the gap above the row to a met5 collector. The plates list names each row's
# top and bottom plate from the bottom up, with {} for the dummy rows of the ring; spares are {row column}
# squares inside the ring that are shorted, and the count of each kind that is left must be the count the
# section's table asks for, with the odd floating square in p-n.
set cap_pitch 12.0
set cap_buses {vss 0.4 p 1.2 n 2.0}
set cap_collectors {p -1.4 n -4.8}
set top_strip -0.73 ;# centre of the top plate's met4 strip

proc cap_height {plates} {
    global cap_pitch
    return [expr {6.2 + $cap_pitch * ([llength $plates] - 1) + 6.8}]
}

proc cap_array {name columns plates spares floating grounded} {
    global cap_pitch cap_buses cap_collectors top_strip
    load $name -silent
    set rows [llength $plates]
    set height [cap_height $plates]
    set right [expr {10.0 + $cap_pitch * ($columns - 1) + 5.93}]
    set last [expr {10.0 + $cap_pitch * ($columns - 2) + $top_strip}]
    set count [dict create p-n 0 n-p 0 p-vss 0 n-vss 0]
    for {set row 0} {$row < $rows} {incr row} {
        set y [expr {6.2 + $cap_pitch * $row}]
        lassign [lindex $plates $row] top bottom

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
        for {set column 0} {$column < $columns} {incr column} {
            set x [expr {10.0 + $cap_pitch * $column}]
            set strip [expr {$x + $top_strip}]
            place {cap_mim_m3_1 w 10 l 10 ccov 5 bconnect 0} $x $y
            if {$top eq "" || $column == 0 || $column == $columns - 1 || [list $row $column] in $spares} {
                hwire metal4 $y $strip [expr {$x + 5.45}] 1.0
                via via3 [expr {$x + 5.2}] $y
            } else {
                vwire metal4 $strip [expr {$y + 4.5}] [expr {$track + 0.2}] 0.4
                dict incr count $top-$bottom
            }
        }
    }
    # The schematic alternates the floating halves from p-n, so p-n takes the odd square.
    set drawn [dict values $count]
    set table [list [expr {($floating + 1) / 2}] [expr {$floating / 2}] $grounded $grounded]
    if {$drawn ne $table} {
        error "$name draws $drawn p-n, n-p, p-vss and n-vss squares against the table's $table"
    }

    # BOTTOM PLATE BUSES AND TOP PLATE COLLECTORS
    foreach {net x} $cap_buses {
        vwire metal2 $x 6.2 $height 0.4
    }
    foreach {net x} $cap_collectors {
        vwire metal5 $x [expr {6.2 + $cap_pitch + 5.2}] $height 1.6
    }
}

# COUNT TABLE
# A section's unit groups {group count ...} and capacitor squares {floating grounded} from cells/ladder.txt,
# the table that cells/make_sections.py writes the schematics from.
proc ladder {section} {
    set file [open cells/ladder.txt]
    set units {}
    set squares {}
    foreach line [split [read $file] "\n"] {
        set words [regsub {#.*} $line ""]
        if {[llength $words] == 0} {
            continue
        }
        lassign $words kind index
        if {$kind eq "units" && [llength $words] == 6} {
            if {$index == $section} {
                dict set units [lindex $words 2] [lindex $words 5]
            }
        } elseif {$kind eq "squares" && [llength $words] == 4} {
            if {$index == $section} {
                set squares [lrange $words 2 3]
            }
        } else {
            error "cells/ladder.txt: cannot read \"$line\""
        }
    }
    close $file
    if {$units eq {} || $squares eq {}} {
        error "cells/ladder.txt has no units or squares for section $section"
    }
    return [list $units $squares]
}

# SCHEMATIC SIZES
# Instances of a subcircuit by name, each a dict with its nets, model and parameters (w, l, ...), for a
# drawing that takes its sizes from the schematic
proc subckt_devices {file cell} {
    set handle [open $file]
    set text [regsub -all {\n\+} [read $handle] " "]
    close $handle
    set devices {}
    set inside 0
    foreach line [split $text "\n"] {
        set words [regexp -all -inline {\S+} [regsub {[;$].*} [string tolower $line] ""]]
        if {[lindex $words 0] eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq $cell}]
        } elseif {[lindex $words 0] eq ".ends"} {
            set inside 0
        } elseif {$inside && [string match x* [lindex $words 0]]} {
            set nets {}
            set device {}
            foreach word [lrange $words 1 end] {
                if {[regexp {^([^=]+)=(.+)$} $word -> key value]} {
                    dict set device $key $value
                } else {
                    lappend nets $word
                }
            }
            dict set device model [lindex $nets end]
            dict set device nets [lrange $nets 0 end-1]
            dict set devices [lindex $words 0] $device
        }
    }
    if {$devices eq {}} {
        error "$file has no instances in subcircuit $cell"
    }
    return $devices
}

# Instances whose names match a glob pattern
proc count_devices {devices pattern} {
    return [llength [dict keys $devices $pattern]]
}

# I and Q units of a group, alternating, for count units a path
proc interleaved {group count} {
    set kinds {}
    for {set k 0} {$k < $count} {incr k} {
        lappend kinds i$group q$group
    }
    return $kinds
}

# A row with the middle group whole in its centre and each outer group split evenly to both sides, listed
# from the row's ends inwards, so the mirror image of every unit is its twin of the same group. An outer
# group of an odd count has no even split and is refused.
proc centred {units outer middle} {
    set left {}
    set right {}
    foreach group $outer {
        set count [dict get $units $group]
        if {$count % 2} {
            error "group $group has $count units a path, which do not split evenly to both sides of the row"
        }
        lappend left {*}[interleaved $group [expr {$count / 2}]]
        set right [concat [interleaved $group [expr {$count / 2}]] $right]
    }
    return [concat $left [interleaved $middle [dict get $units $middle]] $right]
}

# A row of several groups, {group count ...} units a path, that reads the same by group from both ends, so
# the mirror image of every unit is its twin of the same group. The groups alternate from the ends inwards,
# and the group left with an odd count takes the middle; two odd counts are refused.
proc alternated {units} {
    set ends {}
    set left $units
    while {[llength [dict filter $left script {group count} {expr {$count >= 2}}]]} {
        dict for {group count} $left {
            if {$count >= 2} {
                lappend ends $group
                dict set left $group [expr {$count - 2}]
            }
        }
    }
    set middle [dict keys [dict filter $left value 1]]
    if {[llength $middle] > 1} {
        error "groups $middle have odd counts, and only one can take the middle of the row"
    }
    set kinds {}
    foreach group [concat $ends $middle [lreverse $ends]] {
        lappend kinds {*}[interleaved $group 1]
    }
    return $kinds
}

# SECTION WIRING
# Channels are lists of met3 buses at a 0.8 um pitch; a dash leaves a track empty. A node bus named nK_p or
# nK_n (out_p or out_n for the output node) carries the node of the I path on its left half and of the Q
# path on its right half. A section's own node is "K", or "out" for the output node, whose nets are named
# after the filter's output pins.
proc node_bus {net} {
    return [regsub {^[iq](out_)} [regsub {^(n[0-9])[iq]_} $net {\1_}] {\1}]
}

proc node_net {node path side} {
    return [expr {$node eq "out" ? "${path}out_$side" : "n$node${path}_$side"}]
}

# A trunk or bus name with the path's letter: nK_ and out_ become that path's node, cmfb_ its vcmfb line
proc path_net {name path} {
    return [regsub {^out_} [regsub {^(n[0-9]|cmfb)_} $name "\\1${path}_"] "${path}out_"]
}

proc bus_y {channel base net} {
    set ys {}
    foreach name $channel {
        if {$name eq [node_bus $net] || $name eq $net} {
            lappend ys $base
        }
        set base [expr {$base + 0.8}]
    }
    return $ys
}

proc buses {channel base reach} {
    foreach net $channel {
        if {[regexp {^(n[0-9]|out)_} $net]} {
            hwire metal3 $base -$reach -20.0 0.4
            hwire metal3 $base 20.0 $reach 0.4
        } elseif {$net ne "-"} {
            hwire metal3 $base -$reach $reach 0.4
        }
        set base [expr {$base + 0.8}]
    }
}

# Interleaved I and Q units in a row of slots, with dummies filling both ends. Every port riser crosses the
# whole channel, whichever bus it takes, so I and Q wires see the same crossings. unit_nets gives each kind's
# input pair, output pair and vcmfb nets, with a dash for a port that has no riser. cells names the cell of
# a kind that is not gm_cell.
proc unit_row {slots kinds y channel base reach {cells {}}} {
    global unit_pitch unit_height unit_risers unit_nets unit_tracks
    # the same number of dummies at both ends, and at least one
    set spare [expr {$slots - [llength $kinds]}]
    if {$spare < 2 || $spare % 2} {
        error "a row of $slots slots cannot hold [llength $kinds] units with an equal number of dummies at each end"
    }
    set left [expr {-$unit_pitch * $slots / 2.0}]
    set top [expr {$base + 0.8 * ([llength $channel] - 1) + 0.2}]
    set first [expr {$spare / 2}]
    for {set slot 0} {$slot < $slots} {incr slot} {
        set x [expr {$left + $unit_pitch * ($slot + 0.5)}]
        set kind [lindex $kinds [expr {$slot - $first}]]
        if {$slot < $first || $kind eq ""} {
            getcell gm_dummy child 0 0 parent [um $x] [um $y]
            continue
        }
        set cell [expr {[dict exists $cells $kind] ? [dict get $cells $kind] : "gm_cell"}]
        getcell $cell child 0 0 parent [um $x] [um $y]
        foreach {port offset} $unit_risers net [dict get $unit_nets $kind] {
            if {$net eq "-"} {
                continue
            }
            via via3 [expr {$x + $offset}] [lindex [bus_y $channel $base $net] 0]
            vwire metal4 [expr {$x + $offset}] [expr {$y + $unit_height - 0.2}] $top 0.4
        }
    }

    # ROW TRACKS TO THE TRUNKS
    foreach {name tracks} $unit_tracks {
        foreach {net track} $tracks {
            if {$net in {vss vdd vbn vbp}} {
                foreach side {-1 1} {
                    hwire metal3 [expr {$y + $track}] [expr {$side * -$left}] [expr {$side * $reach}] 0.4
                }
            }
        }
    }
}

# Met4 trunks at both ends of the rows join each net's buses in every channel and its supply and bias tracks
# in every unit row; the I path's on the left, the Q path's mirrored on the right. Node and cmfb_ names take
# the path's letter.
proc trunks {trunks channels rows} {
    global unit_tracks
    foreach side {-1 1} path {i q} {
        foreach {name offset} $trunks {
            set net [path_net $name $path]
            set x [expr {$side * $offset}]
            set ys {}
            foreach {channel base} $channels {
                lappend ys {*}[bus_y $channel $base $net]
            }
            foreach row $rows {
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
}

# The two capacitor arrays at +-reach, the Q array mirrored, joined to node K's buses in the channel above
# them. A met5 collector steps down to its met3 bus through a met4 jog beside the via4.
proc cap_arrays {node reach height channel base} {
    global cap_buses cap_collectors
    foreach side {-1 1} path {i q} orientation {{} h} {
        set origin [expr {$side * $reach}]
        getcell cap_array {*}$orientation child 0 0 parent [um $origin] 0
        foreach {bus offset} $cap_buses {
            set net [expr {$bus eq "vss" ? "vss" : [node_net $node $path $bus]}]
            set x [expr {$origin - $side * $offset}]
            set y [lindex [bus_y $channel $base $net] 0]
            vwire metal2 $x [expr {$height - 0.2}] $y 0.4
            via via2 $x $y
        }
        foreach {bus offset} $cap_collectors {
            set x [expr {$origin - $side * $offset}]
            set y [lindex [bus_y $channel $base [node_net $node $path $bus]] 0]
            vwire metal5 $x [expr {$height - 0.2}] [expr {$y + 0.8}] 1.6
            via via4 $x $y
            via via3 [expr {$x - $side * 1.0}] $y
        }
    }
}

# The two CMFB amplifiers at +-reach, the Q one mirrored, with their ports on the channel above them and
# the amplifier output labelled on its own riser for the level above to join to the units' vcmfb line.
# Given an output bus (cmfb_load), the output riser goes to that bus of its path instead.
proc cmfb_amplifiers {node reach channel base {output ""}} {
    global cmfb_risers cmfb_height
    foreach side {-1 1} path {i q} orientation {{} h} {
        set origin [expr {$side * $reach}]
        getcell cmfb_cell {*}$orientation child 0 0 parent [um $origin] 0
        set nets [list vcmfb cmfb${path}_amp vss vss vdd vdd vbn vbn vcm vcm outp [node_net $node $path p] \
            outn [node_net $node $path n]]
        foreach {port offset} $cmfb_risers {
            if {![string match port_* $port]} {
                continue
            }
            set net [dict get $nets [string range $port 5 end]]
            set x [expr {$origin - $side * $offset}]
            if {$net eq "cmfb${path}_amp" && $output ne ""} {
                set net [path_net $output $path]
            } elseif {$net eq "cmfb${path}_amp"} {
                vwire metal4 $x [expr {$cmfb_height - 0.2}] [expr {$cmfb_height + 2.0}] 0.4
                tag $net metal4 $x [expr {$cmfb_height + 1.0}]
                continue
            }
            set y [lindex [bus_y $channel $base $net] 0]
            vwire metal4 $x [expr {$cmfb_height - 0.2}] $y 0.4
            via via3 $x $y
        }
    }
}

# PORT LABELS
# Signal ports on met3 in the channel that carries them, I nets at the left end and Q nets at the right;
# supplies and biases on channel D at the left end, and vbp on its trunk over the first unit row.
proc port_labels {nets channel base x} {
    foreach net $nets {
        set side [expr {[regexp {^(iin|iout|n.i|cmfbi)_} $net] ? -1 : 1}]
        tag $net metal3 [expr {$side * $x}] [lindex [bus_y $channel $base $net] 0]
    }
}

proc supply_labels {channel base x trunks row} {
    global unit_tracks
    foreach net {vss vdd vbn vcm} {
        tag $net metal3 [expr {-$x}] [lindex [bus_y $channel $base $net] 0]
    }
    tag vbp metal4 [expr {-[dict get $trunks vbp]}] [expr {$row + [dict get $unit_tracks over_loads vbp]}]
}

# SMALL DEVICES
# Blocks of single devices drawn from the schematic by instance name, on channels of met3 tracks and met4
# risers that join a net's tracks. names maps a schematic net to its drawn name. Each track runs only over
# the straps and risers it meets, which are noted by its y as they are drawn, so the tracks come last.
set reached {}

proc track {channel base net} {
    set ys [bus_y $channel $base $net]
    if {$ys eq {}} {
        error "no track for $net in the channel {$channel}"
    }
    return [lindex $ys 0]
}

proc reach {y x} {
    global reached
    dict lappend reached [format %.3f $y] $x
}

# The nets in whole run from x0 to x1, so that twins of the I and Q paths keep the same length.
proc tracks {channel base x0 x1 whole} {
    global reached
    foreach net $channel {
        set key [format %.3f $base]
        if {$net in $whole} {
            hwire metal3 $base $x0 $x1 0.4
        } elseif {$net ne "-"} {
            if {![dict exists $reached $key]} {
                error "the track of $net at $base um meets nothing"
            }
            set xs [dict get $reached $key]
            hwire metal3 $base [expr {[tcl::mathfunc::min {*}$xs] - 0.6}] [expr {[tcl::mathfunc::max {*}$xs] + 0.6}] 0.4
        }
        set base [expr {$base + 0.8}]
    }
}

proc channel_top {channel base} {
    return [expr {$base + 0.8 * ([llength $channel] - 1)}]
}

# A row's margin beyond half the gate length, spacing to the next device and height of the centre above
# the row's base, by kind, as the CMFB amplifier's rows have them
proc row_rules {kind} {
    return [expr {$kind eq "n" ? {0.925 0.6 0.84} : {0.98 0.4 0.92}}]
}

proc drawn_nets {device names} {
    return [lmap net [dict get $device nets] {expr {[dict exists $names $net] ? [dict get $names $net] : $net}}]
}

# MOS devices of one kind from x rightwards with their bottoms on base, sources and drains strapped down to
# the channel below and gates up to the channel above. A source on the bulk's net is tied to the guard ring,
# and any other bulk strapped down to its own track. A PMOS row gets one well. Returns each device's x by
# instance, and the x after the row as end.
proc device_row {devices names instances x base below above} {
    set start $x
    set widest 0.0
    set kinds {}
    set placed {}
    foreach instance $instances {
        set device [dict get $devices $instance]
        lassign [drawn_nets $device $names] drain gate source bulk
        if {![regexp {__([np])fet_01v8(_lvt)?$} [dict get $device model] -> kind flavour]} {
            error "$instance is a [dict get $device model], not a MOS device that the row can draw"
        }
        lappend kinds $kind
        set w [dict get $device w]
        set l [dict get $device l]
        set widest [expr {max($widest, $w)}]
        lassign [row_rules $kind] margin space offset
        set half [expr {$l / 2.0 + $margin}]
        set x [expr {$x + $half}]
        set mos [mos $kind $w $l $x [expr {$base + $w / 2.0 + $offset}] $flavour]
        dict set placed $instance $x
        set y [track {*}$above $gate]
        hook $mos gate $y
        reach $y $x
        foreach pin {left right} net [list $source $drain] {
            if {$net eq $bulk} {
                tie $mos $pin
            }
            set y [track {*}$below $net]
            hook $mos $pin $y
            reach $y [dict get $mos $pin]
        }
        if {$source ne $bulk} {
            # Below L=0.8 the bulk strap moves outside the source, as in the CMFB amplifier.
            set shift [expr {$l < 0.8 ? -($l / 2.0 + 0.7) : 0.0}]
            set y [track {*}$below $bulk]
            hook $mos bulk $y $shift
            reach $y [expr {$x + $shift}]
        }
        set x [expr {$x + $half + $space}]
    }
    if {[llength [lsort -unique $kinds]] > 1} {
        error "the row $instances mixes NMOS and PMOS"
    }
    if {$kind eq "p"} {
        rect nwell [expr {$start - 1.0}] $base [expr {$x - 0.4}] [expr {$base + $widest + 1.84}]
    }
    dict set placed end $x
    return $placed
}

# Width that device_row gives a row, from its first device's edge to its last's
proc row_width {devices instances} {
    set width 0.0
    foreach instance $instances {
        set device [dict get $devices $instance]
        lassign [row_rules [expr {[string match *pfet* [dict get $device model]] ? "p" : "n"}]] margin space
        set width [expr {$width + [dict get $device l] + 2.0 * $margin + $space}]
    }
    return [expr {$width - $space}]
}

# Top of a row's tallest device, with its gate contact
proc row_top {devices instances base} {
    set top $base
    foreach instance $instances {
        set device [dict get $devices $instance]
        set offset [lindex [row_rules [expr {[string match *pfet* [dict get $device model]] ? "p" : "n"}]] 2]
        set top [expr {max($top, $base + [dict get $device w] + 2.0 * $offset + 0.45)}]
    }
    return $top
}

# A MIM capacitor by instance name above a track at below, with the top plate's met4 at the returned top
# and the bottom plate's strip at bottom, both x, and its right edge at right. Its met3 keeps 1.2 um from
# other met3 (capm.2b), so the next track above may sit at above.
proc mim {devices instance x below} {
    set device [dict get $devices $instance]
    set w [dict get $device w]
    set l [dict get $device l]
    set centre [expr {$below + 1.6 + $l / 2.0}]
    place [list cap_mim_m3_1 w $w l $l] $x $centre
    return [dict create top [expr {$x - 1.0}] bottom [expr {$x + $w / 2.0 + 0.67}] right [expr {$x + $w / 2.0 + 0.93}] \
        centre $centre above [expr {$centre + $l / 2.0 + 1.6}]]
}

# Met4 risers {net x ...}, each joining its net's tracks in every channel listed {channel base ...}
proc joins {nets channels} {
    foreach {net x} $nets {
        set ys {}
        foreach {channel base} $channels {
            lappend ys {*}[bus_y $channel $base $net]
        }
        if {[llength $ys] < 2} {
            error "the riser of $net at $x meets [llength $ys] track"
        }
        vwire metal4 $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] 0.4
        foreach y $ys {
            via via3 $x $y
            reach $y $x
        }
    }
}

# TRIM PLATES
# A met1 plate over field below each capacitor array adds wiring capacitance to substrate on one node net
# and nothing else. Each hangs from the array's met2 bus of its net, n above p, and grows downwards. The
# two plates keep 4 um apart, where 1 um coupled them by about 4 fF at 500 um2.
proc trim_plates {reach area} {
    global cap_buses
    if {$area <= 0.0} {
        return
    }
    set width [expr {min(90.0, $area)}] ;# 1 um tall up to 90 um2
    set height [expr {$area / $width}]
    foreach side {-1 1} {
        set top -1.0
        foreach bus {n p} {
            set x [expr {$side * $reach - $side * [dict get $cap_buses $bus]}]
            vwire metal2 $x $top 6.4 0.4
            via via1 $x [expr {$top - 0.2}]
            rect metal1 [expr {$x + $side * 0.2}] $top [expr {$x - $side * ($width - 0.2)}] [expr {$top - $height}]
            set top [expr {$top - $height - 4.0}]
        }
    }
}

proc write_section {name} {
    file mkdir build/layout
    gds write build/layout/$name.gds
}
