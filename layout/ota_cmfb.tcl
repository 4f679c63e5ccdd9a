set out build/layout
file mkdir $out

# device table
# w is the schematic device's whole width and nf its finger count. A device is drawn as
# units copies (w/units wide, nf/units fingers each), which the rows interleave. A
# resistor's units are in series, l/units long each.
#   name  device  w    l     nf  units  nets (mos: d g s, resistor: top bottom)
set ota_devices {
    M1    nmos    10   1     2   2      {outn inp s1p}
    M2    nmos    10   1     2   2      {outp inn s1n}
    M5    nmos    7    1     2   2      {outp inp s2p}
    M6    nmos    7    1     2   2      {outn inn s2n}
    M3    nmos    32   0.5   8   2      {s1p ntail vss}
    M4    nmos    32   0.5   8   2      {s1n ntail vss}
    M7    nmos    5    0.5   2   2      {s2p ntail vss}
    M8    nmos    5    0.5   2   2      {s2n ntail vss}
    M9    pmos    120  1     12  2      {outp cmc vdd}
    M10   pmos    120  1     12  2      {outn cmc vdd}
    R1    rppd    1    7.5   1   1      {s1p s1n}
    R2    rppd    1    30    1   4      {s2p s2n}
}

# placement, bottom row first
# Each name takes its device's next unit. NAME/dummy is one more unit of NAME with both
# ends on vss.
set ota_rows {
    nmos {M3 M4 M7 M8 M8 M7 M4 M3}
    res  {R2/dummy R2 R2 R1 R2 R2 R2/dummy}
    nmos {M5 M1 M2 M6 M6 M2 M1 M5}
    pmos {M9 M10 M10 M9}
}

# ports in column order, left to right: a quiet line between the two outputs and between
# the two inputs keeps their coupling low and equal
set ota_ports {ntail outp vdd outn vss inp cmc inn}

set cmfb_devices {
    R1A   rhigh   0.5  340   1   4      {outp tap_p1}
    R1B   rhigh   0.5  340   1   4      {tap_p1 tap_p2}
    R1C   rhigh   0.5  340   1   4      {tap_p2 tap_p3}
    R1D   rhigh   0.5  340   1   4      {tap_p3 mid}
    R2A   rhigh   0.5  340   1   4      {outn tap_n1}
    R2B   rhigh   0.5  340   1   4      {tap_n1 tap_n2}
    R2C   rhigh   0.5  340   1   4      {tap_n2 tap_n3}
    R2D   rhigh   0.5  340   1   4      {tap_n3 mid}
    R3    rppd    0.5  148   1   2      {pdb hold_ramp}
    R4    rppd    0.5  340   1   5      {pdb sense_ramp}
    C1    cmim    5.2  5.2   1   1      {outp mid}
    C2    cmim    5.2  5.2   1   1      {outn mid}
    C3    cmim    15   15    1   1      {outp cmc}
    C4    cmim    15   15    1   1      {outn cmc}
    C7    cmim    25.8 25.8  1   1      {hold_ramp vss}
    C8    cmim    25.8 25.8  1   1      {sense_ramp vss}
    M1    nmos    4    1     1   2      {mirror mid tail}
    M2    nmos    4    1     1   2      {cmc vcm tail}
    M3    nmos    4    1     2   2      {tail_sw nbias vss}
    M31   nmos    4    0.13  1   1      {tail pdb tail_sw}
    M7    nmos    0.5  0.13  1   1      {pdb pd vss}
    M10   nmos    0.5  0.5   1   1      {hold hold_ramp vss}
    M26   nmos    0.5  0.13  1   1      {hold pd vss}
    M12   nmos    0.5  0.13  1   1      {holdb hold vss}
    M14   nmos    0.3  0.13  1   1      {sense sense_ramp vss}
    M16   nmos    0.5  0.13  1   1      {senseb sense vss}
    M28   nmos    0.5  0.13  1   1      {senseb rst vss}
    M30   nmos    0.5  0.13  1   1      {sense_on senseb vss}
    M17   nmos    2    0.13  1   1      {outp hold cmc}
    M19   nmos    2    0.13  1   1      {outn hold cmc}
    M21   nmos    0.3  0.13  1   1      {outp sense_on mid}
    M23   nmos    0.3  0.13  1   1      {outn sense_on mid}
    M32   nmos    0.15 0.13  1   1      {tap_p1 sense_on mid}
    M34   nmos    0.15 0.13  1   1      {tap_p2 sense_on mid}
    M36   nmos    0.15 0.13  1   1      {tap_p3 sense_on mid}
    M38   nmos    0.15 0.13  1   1      {tap_n1 sense_on mid}
    M40   nmos    0.15 0.13  1   1      {tap_n2 sense_on mid}
    M42   nmos    0.15 0.13  1   1      {tap_n3 sense_on mid}
    M4    pmos    10   0.5   1   2      {mirror mirror vdd}
    M5    pmos    10   0.5   1   2      {cmc mirror vdd}
    M6    pmos    1    0.3   1   1      {pdb pd vdd}
    M8    pmos    1    0.13  1   1      {cmc pdb vdd}
    M9    pmos    1    0.5   1   1      {hold_stack hold_ramp vdd}
    M25   pmos    1    0.3   1   1      {hold pd hold_stack}
    M11   pmos    0.5  0.13  1   1      {holdb hold vdd}
    M13   pmos    4    0.13  1   1      {sense sense_ramp vdd}
    M15   pmos    1    0.13  1   1      {sense_stack sense vdd}
    M27   pmos    1    0.13  1   1      {senseb rst sense_stack}
    M29   pmos    0.5  0.13  1   1      {sense_on senseb vdd}
    M18   pmos    8    0.3   1   1      {outp holdb cmc}
    M20   pmos    8    0.3   1   1      {outn holdb cmc}
    M22   pmos    0.6  0.13  1   1      {outp senseb mid}
    M24   pmos    0.6  0.13  1   1      {outn senseb mid}
    M33   pmos    0.15 0.13  1   1      {tap_p1 senseb mid}
    M35   pmos    0.15 0.13  1   1      {tap_p2 senseb mid}
    M37   pmos    0.15 0.13  1   1      {tap_p3 senseb mid}
    M39   pmos    0.15 0.13  1   1      {tap_n1 senseb mid}
    M41   pmos    0.15 0.13  1   1      {tap_n2 senseb mid}
    M43   pmos    0.15 0.13  1   1      {tap_n3 senseb mid}
}

set cmfb_rows {
    cap  {C7 C3 C1 C2 C4 C8}
    res  {R1A/dummy R1A R2A R2A R1A R1A R2A R2A R1A R1B R2B R2B R1B R1B R2B R2B R1B
          R1C R2C R2C R1C R1C R2C R2C R1C R1D R2D R2D R1D R1D R2D R2D R1D R1D/dummy
          R4/dummy R4 R4 R3 R4 R3 R4 R4 R4/dummy}
    nmos {M3 M1 M2 M2 M1 M3 M31 M17 M19 M21 M32 M34 M36 M42 M40 M38 M23 M7 M10 M26 M12 M14
          M16 M28 M30}
    pmos {M4 M5 M5 M4 M18 M20 M22 M33 M35 M37 M43 M41 M39 M24 M6 M8 M9 M25 M11 M13 M15 M27
          M29}
}

set cmfb_ports {outp vss outn vdd vcm cmc nbias pd rst}

# Column order of the cmfb. The sense midpoint is a 1 Mohm node, and a few fF from the wake
# ramps hold the outputs' common mode off for a microsecond after the sense window closes, so
# its column and tracks go between the two outputs, with nbias next. vcm stays away from outn,
# whose coupling cut the vcm loop's margin. sense_ramp comes before vss, so that under the
# resistor row the vss track lies between it and the inner terminals of the sense resistors.
# The taps of each sense string sit between its output and mid, in string order and mirrored
# about mid, so that outn and nbias stand between every tap and the ramps.
set cmfb_columns {outp tap_p1 tap_p2 tap_p3 mid tap_n3 tap_n2 tap_n1 outn nbias hold_ramp
    sense_ramp vss vdd vcm cmc pd rst}

# routing pitches (um)
set gap 1.0
set ring_margin 1.2
set track_pitch 0.8
set track_width 0.3
set column_pitch 0.8
set column_width 0.3
set stub_width 0.2

proc snap {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x0 y0 x1 y1} {
    box values [snap $x0]um [snap $y0]um [snap $x1]um [snap $y1]um
    paint $layer
}

# The kit's via procedures read the box in internal units and refuse one smaller than the cut.
# A centre on the half grid can round its two edges inwards, so the far edge keeps a whole cut
# from the near one.
proc via {name x y {half 0.1}} {
    set x0 [snap [expr {$x - $half}]]
    set y0 [snap [expr {$y - $half}]]
    set x1 [snap [expr {max($x + $half, $x0 + 2 * $half)}]]
    set y1 [snap [expr {max($y + $half, $y0 + 2 * $half)}]]
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    set saved [units]
    units internal
    sg13g2::${name}_draw
    units {*}$saved
}

proc label_position {name} {
    box values -999um -999um -999um -999um
    findlabel $name
    set position [box values]
    if {[lindex $position 0] == -999} {
        return {}
    }
    return [list [expr {([lindex $position 0] + [lindex $position 2]) / 2.0}] \
        [expr {([lindex $position 1] + [lindex $position 3]) / 2.0}]]
}

# unit cells
# Each unit is one generated cell. Its terminals are {role x y direction lift}, relative
# to the cell's origin, where role indexes the device's nets. Source, drain and resistor
# tops leave upwards, gates and resistor bottoms downwards. A terminal with a lift has
# no via of its own and rises that far on Metal1 first.

proc unit_cell {device w l nf} {
    set lift 0.0
    switch $device {
        nmos - pmos {
            set finger [expr {$w / $nf}]
            # The generator's vias on fingers under 0.58 um break M1.b and V1.b, and on
            # wide fingers their Metal2 ends 0.15 um from the gate bar (M2.b).
            set vias 100
            if {$finger < 0.58} {
                set vias 0
                set lift [expr {$finger / 2.0 + 0.5}]
            } elseif {$finger >= 1.0} {
                set vias -70
            }
            set name [magic::gencell_makecell sg13g2::sg13_lv_$device w $finger l $l \
                nf $nf topc 0 botc 1 conn_gates 1 guard 0 doports 1 \
                viasrc $vias viadrn $vias viagate [expr {$vias == 0 ? 0 : 100}]]
        }
        rppd - rhigh {
            set name [magic::gencell_makecell sg13g2::$device w $w l $l \
                guard 0 bar 0 doports 1]
        }
        cmim {
            set name [magic::gencell_makecell sg13g2::cap_cmim w $w l $l doports 1]
        }
    }
    load $name
    select top cell
    set bbox [box values]
    set terminals {}
    switch $device {
        nmos - pmos {
            set first [label_position [expr {$nf == 1 ? "D" : "D0"}]]
            set gate [label_position G]
            set x0 [lindex $first 0]
            set pitch [expr {-2.0 * $x0 / $nf}]
            for {set k 0} {$k <= $nf} {incr k} {
                set role [expr {$k % 2 == 0 ? 0 : 2}]
                lappend terminals [list $role [expr {$x0 + $k * $pitch}] [lindex $first 1] up $lift]
            }
            lappend terminals [list 1 [expr {$x0 + $pitch / 2.0}] [lindex $gate 1] down \
                [expr {$lift > 0 ? 0.5 : 0.0}]]
        }
        rppd - rhigh {
            lappend terminals [list 0 0.0 [lindex [label_position R1] 1] up 0.0]
            lappend terminals [list 1 0.0 [lindex [label_position R2] 1] down 0.0]
        }
        cmim {
            # the plates are brought out by cap_terminals in the parent
            set half [expr {[lindex $bbox 3]}]
            lappend terminals [list 0 0.0 [expr {$half + 1.6}] up 0.0]
            lappend terminals [list 1 0.0 [expr {-$half + 0.3}] down 0.0]
            lset bbox 3 [expr {$half + 2.45}]
        }
    }
    return [list $name $bbox $terminals]
}

# top plate: a TopMetal1 strip to a landing beyond the bottom plate, then down to
# Metal2. Bottom plate: a via stack on the plate's margin outside the MIM.
proc cap_terminals {x y half} {
    set landing [expr {$y + $half + 1.6}]
    rect m6 [expr {$x - 0.82}] $y [expr {$x + 0.82}] [expr {$landing + 0.82}]
    rect m5 [expr {$x - 0.6}] [expr {$landing - 0.6}] [expr {$x + 0.6}] [expr {$landing + 0.6}]
    via via5 $x $landing 0.31
    set bottom [expr {$y - $half + 0.3}]
    foreach level [list $landing $bottom] {
        foreach name {via4 via3 via2} {
            via $name $x $level
        }
        foreach layer {m3 m4} {
            rect $layer [expr {$x - 0.25}] [expr {$level - 0.25}] [expr {$x + 0.25}] \
                [expr {$level + 0.25}]
        }
    }
}

# device table to units: {device nets cell bbox terminals}
proc expand {devices} {
    set units {}
    foreach {name device w l nf count nets} $devices {
        set list {}
        if {$device in {rppd rhigh}} {
            set nodes [list [lindex $nets 0]]
            for {set k 1} {$k < $count} {incr k} {
                lappend nodes ${name}_$k
            }
            lappend nodes [lindex $nets 1]
            set cell [unit_cell $device $w [expr {double($l) / $count}] 1]
            for {set k 0} {$k < $count} {incr k} {
                set a [lindex $nodes $k]
                set b [lindex $nodes [expr {$k + 1}]]
                set unit_nets [expr {$k % 2 == 0 ? [list $a $b] : [list $b $a]}]
                lappend list [list $device $unit_nets {*}$cell]
            }
        } else {
            # the stubs miss the last source of a unit with an odd number of fingers
            set fingers [expr {max(1, $nf / $count)}]
            if {$fingers > 1 && $fingers % 2} {
                error "$name: $fingers fingers a unit, use an even number"
            }
            set cell [unit_cell $device [expr {double($w) / $count}] $l $fingers]
            for {set k 0} {$k < $count} {incr k} {
                lappend list [list $device $nets {*}$cell]
            }
        }
        dict set units $name $list
    }
    return $units
}

# left-edge packing of intervals {net x0 x1} into tracks; returns {net index ...} and the count
proc pack {intervals} {
    set ends {}
    set result {}
    foreach interval [lsort -real -index 1 $intervals] {
        lassign $interval net x0 x1
        set index 0
        while {$index < [llength $ends] && [lindex $ends $index] > $x0 - 0.6} {
            incr index
        }
        if {$index == [llength $ends]} {
            lappend ends $x1
        } else {
            lset ends $index $x1
        }
        lappend result $net $index
    }
    return [list $result [llength $ends]]
}

proc draw_cell {cell_name devices rows ports {first {}}} {
    global gap ring_margin track_pitch track_width column_pitch column_width stub_width

    set units [expand $devices]
    set taken [dict create]

    # rows in x: units, their stubs and the ring tap
    # A stub is {net channel x row dy lift device}, dy from the row's center, or from its
    # ring top when dy is "ring". Channel 2k is below row k and 2k+1 above it.
    set plan {}
    set stubs {}
    set row_index 0
    foreach {kind names} $rows {
        set ring_net [dict get {nmos vss res vss pmos vdd cap {}} $kind]
        set ring_half [expr {$kind eq "pmos" ? 0.5 : 0.35}]
        set margin [expr {$ring_net ne "" ? $ring_margin : 0.5}]
        set x [expr {$ring_half + $margin}]
        set bottom 0.0
        set top 0.0
        set placed {}
        foreach name $names {
            if {[regsub {/dummy$} $name {} name]} {
                lassign [lindex [dict get $units $name] 0] device nets cell bbox terminals
                set nets [lrepeat [llength $nets] vss]
            } else {
                set index [expr {[dict exists $taken $name] ? [dict get $taken $name] : 0}]
                dict set taken $name [expr {$index + 1}]
                set unit [lindex [dict get $units $name] $index]
                if {$unit eq ""} {
                    error "$name has no unit left for row $kind"
                }
                lassign $unit device nets cell bbox terminals
            }
            set x [expr {$x - [lindex $bbox 0]}]
            lappend placed [list $device $cell $x [lindex $bbox 2] $name]
            set bottom [expr {min($bottom, [lindex $bbox 1])}]
            set top [expr {max($top, [lindex $bbox 3])}]
            foreach terminal $terminals {
                lassign $terminal role dx dy direction lift
                set channel [expr {2 * $row_index + ($direction eq "up" ? 1 : 0)}]
                if {$direction eq "down"} {set lift [expr {-$lift}]}
                lappend stubs [list [lindex $nets $role] $channel [expr {$x + $dx}] \
                    $row_index $dy $lift $device]
            }
            set x [expr {$x + [lindex $bbox 2] + $gap}]
        }
        set ring_right [expr {$x - $gap + $margin + $ring_half}]
        if {$ring_net ne ""} {
            lappend stubs [list $ring_net [expr {2 * $row_index + 1}] 0.45 $row_index ring 0.0 \
                ring]
        }
        lappend plan [list $kind $placed $bottom $top $ring_net $ring_half $margin $ring_right]
        incr row_index
    }
    foreach {name list} $units {
        if {[dict get $taken $name] != [llength $list]} {
            error "$name: [llength $list] units, [dict get $taken $name] placed"
        }
    }

    # Two resistor ends side by side on one net are strapped on Metal2 and need no track.
    # Every extra track crosses the stubs of other nets, and the coupling capacitors of
    # those crossings slow the simulation of the extracted cell.
    set by_net {}
    foreach stub $stubs {
        dict lappend by_net [lindex $stub 0] $stub
    }
    set straps {}
    set kept {}
    foreach {net list} $by_net {
        if {[llength $list] == 2 && $net ni $ports} {
            lassign [lindex $list 0] - channel xa row dy lift_a device_a
            lassign [lindex $list 1] - channel_b xb - dy_b lift_b device_b
            set low [expr {min($xa, $xb)}]
            set high [expr {max($xa, $xb)}]
            set local [expr {$channel == $channel_b && $dy eq $dy_b && \
                $device_a in {rppd rhigh} && $device_b in {rppd rhigh}}]
            foreach other $stubs {
                lassign $other - c x
                if {$c == $channel && $x > $low + 0.01 && $x < $high - 0.01} {
                    set local 0
                }
            }
            if {$local} {
                lappend straps [list $low $high $row $dy]
                continue
            }
        }
        lappend kept {*}$list
    }
    set stubs $kept

    # nets that leave their channel, and every port, get a Metal4 column on the left
    set channels {}
    foreach stub $stubs {
        lassign $stub net channel
        dict lappend channels $net $channel
    }
    set columns {}
    set k 0
    foreach net [concat $first $ports [lsort [dict keys $channels]]] {
        if {[dict exists $columns $net]} continue
        if {$net in $ports || [llength [lsort -unique [dict get $channels $net]]] > 1} {
            dict set columns $net [expr {0.5 + $k * $column_pitch}]
            incr k
        }
    }
    set x_start [expr {0.5 + $k * $column_pitch + 1.5}]

    # tracks
    set extent {}
    foreach stub $stubs {
        lassign $stub net channel x
        set x [expr {$x + $x_start}]
        set key [list $channel $net]
        if {[dict exists $extent $key]} {
            lassign [dict get $extent $key] x0 x1
            dict set extent $key [list [expr {min($x0, $x)}] [expr {max($x1, $x)}]]
        } else {
            dict set extent $key [list $x $x]
        }
    }
    set track_of {}
    set track_count {}
    for {set channel 0} {$channel < 2 * $row_index} {incr channel} {
        set intervals {}
        foreach {key span} $extent {
            lassign $key c net
            if {$c != $channel} continue
            lassign $span x0 x1
            if {[dict exists $columns $net]} {
                set x0 [dict get $columns $net]
            }
            lappend intervals [list $net $x0 $x1]
        }
        lassign [pack $intervals] assigned count
        foreach {net index} $assigned {
            dict set track_of [list $channel $net] $index
        }
        dict set track_count $channel $count
    }

    # rows in y
    load $cell_name
    set y 0.0
    set centers {}
    set ring_tops {}
    set channel_base {}
    set row_index 0
    foreach entry $plan {
        lassign $entry kind placed bottom top ring_net ring_half margin ring_right
        set below [dict get $track_count [expr {2 * $row_index}]]
        dict set channel_base [expr {2 * $row_index}] [expr {$y + 0.5}]
        set y [expr {$y + 0.5 + $below * $track_pitch + 0.8}]

        set ring_bottom [expr {$y + $ring_half}]
        set center [expr {$ring_bottom + $margin - $bottom}]
        set ring_top [expr {$center + $top + $margin}]
        lappend centers $center
        lappend ring_tops $ring_top
        foreach item $placed {
            lassign $item device cell x half name
            set x [expr {$x + $x_start}]
            getcell $cell child 0 0 parent [snap $x]um [snap $center]um
            if {$device eq "cmim"} {
                cap_terminals $x $center $half
            }
        }
        if {$ring_net ne ""} {
            set ring_left $x_start
            set ring_right [expr {$ring_right + $x_start}]
            box values [snap [expr {($ring_left + $ring_right) / 2.0}]]um \
                [snap [expr {($ring_bottom + $ring_top) / 2.0}]]um \
                [snap [expr {($ring_left + $ring_right) / 2.0}]]um \
                [snap [expr {($ring_bottom + $ring_top) / 2.0}]]um
            if {$kind eq "pmos"} {
                set parameters [dict merge $sg13g2::ruleset {plus_diff_type nsd \
                    plus_contact_type nsc sub_type nwell diff_width 1.0 full_metal 1}]
            } else {
                set parameters [dict merge $sg13g2::ruleset {plus_diff_type psd \
                    plus_contact_type psc sub_type psub full_metal 1}]
            }
            sg13g2::guard_ring [expr {$ring_right - $ring_left}] \
                [expr {$ring_top - $ring_bottom}] $parameters
            if {$kind eq "pmos"} {
                set extra [expr {$ring_half + 0.6}]
                rect nwell [expr {$ring_left - $extra}] [expr {$ring_bottom - $extra}] \
                    [expr {$ring_right + $extra}] [expr {$ring_top + $extra}]
            }
            via via1 [expr {$ring_left + 0.45}] $ring_top
        }
        set y [expr {$ring_top + $ring_half + 0.8}]
        set above [dict get $track_count [expr {2 * $row_index + 1}]]
        dict set channel_base [expr {2 * $row_index + 1}] [expr {$y + 0.5}]
        set y [expr {$y + 0.5 + $above * $track_pitch + 1.5}]
        incr row_index
    }
    set top_y $y

    # straps, stubs on Metal2, tracks on Metal3, columns on Metal4
    foreach strap $straps {
        lassign $strap low high row dy
        set y0 [expr {[lindex $centers $row] + $dy}]
        rect m2 [expr {$low + $x_start}] [expr {$y0 - 0.15}] [expr {$high + $x_start}] \
            [expr {$y0 + 0.15}]
    }
    set half [expr {$stub_width / 2.0}]
    foreach stub $stubs {
        lassign $stub net channel x row dy lift
        set x [expr {$x + $x_start}]
        if {$dy eq "ring"} {
            set y0 [lindex $ring_tops $row]
        } else {
            set y0 [expr {[lindex $centers $row] + $dy}]
        }

        # terminals too small for the generator's vias rise on Metal1 first
        if {$lift != 0} {
            set y_via [expr {$y0 + $lift}]
            if {$lift > 0} {
                rect m1 [expr {$x - 0.1}] $y0 [expr {$x + 0.1}] [expr {$y_via + 0.1}]
            } else {
                rect m1 [expr {$x - 0.1}] [expr {$y_via - 0.1}] [expr {$x + 0.1}] $y0
            }
            via via1 $x $y_via
            set y0 $y_via
        }
        set y1 [expr {[dict get $channel_base $channel] + \
            [dict get $track_of [list $channel $net]] * $track_pitch}]
        rect m2 [expr {$x - $half}] [expr {min($y0, $y1) - $half}] \
            [expr {$x + $half}] [expr {max($y0, $y1) + $half}]
        via via2 $x $y1
    }
    set half [expr {$track_width / 2.0}]
    set spans {}
    foreach {key span} $extent {
        lassign $key channel net
        lassign $span x0 x1
        set y1 [expr {[dict get $channel_base $channel] + \
            [dict get $track_of $key] * $track_pitch}]
        if {[dict exists $columns $net]} {
            set x0 [dict get $columns $net]
            via via3 $x0 $y1
            dict lappend spans $net $y1
        }
        rect m3 [expr {$x0 - $half}] [expr {$y1 - $half}] [expr {$x1 + $half}] \
            [expr {$y1 + $half}]
    }
    set half [expr {$column_width / 2.0}]
    foreach {net x0} $columns {
        set levels [expr {[dict exists $spans $net] ? [dict get $spans $net] : {}}]
        if {$net in $ports} {lappend levels $top_y}
        set low [tcl::mathfunc::min {*}$levels]
        set high [tcl::mathfunc::max {*}$levels]
        set high [expr {max($high, $low + 0.6)}]
        rect m4 [expr {$x0 - $half}] [expr {$low - $half}] [expr {$x0 + $half}] \
            [expr {$high + $half}]
    }

    # port labels at the top of their columns
    set index 1
    foreach net $ports {
        set x0 [dict get $columns $net]
        box values [snap [expr {$x0 - $half}]]um [snap [expr {$top_y - $half}]]um \
            [snap [expr {$x0 + $half}]]um [snap [expr {$top_y + $half}]]um
        label $net c m4
        select area label
        port make $index
        incr index
    }

    select top cell
    puts "$cell_name: [box values]"
    gds write $::out/$cell_name.gds
}

draw_cell ota $ota_devices $ota_rows $ota_ports
draw_cell cmfb $cmfb_devices $cmfb_rows $cmfb_ports $cmfb_columns

quit -noprompt
