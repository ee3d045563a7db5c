# ============================================================================
# sensor_core.tcl  Magic layout of the sensor pair
# ============================================================================
# Run from the project root, after gen_sensor.py --layout-params.
source build/layout/sensor_core_params.tcl
cd build/layout
foreach file [glob -nocomplain *.mag *.gds] { file delete $file }
drc off
load sensor_core

# ============================================================================
# Drawing rules, um
# ============================================================================
set pitch       0.8     ;# m2 tracks
set spine_pitch 1.0     ;# m3 spines in the channel
set mos_gap     1.6     ;# room for a tap column
set res_gap     0.6
set leg_max     34.5    ;# longest snake leg
set ring_width  0.6
set ring_space  0.6     ;# ring to tracks and devices
set clearance   1.0     ;# tracks to devices
set row_space   1.0     ;# rows of a tier
set tier_space  2.1     ;# n-wells 1.27 apart

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc via {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc net {cell name} {
    if {$name in {vdd vss en}} { return $name }
    if {$name eq "out"} { return [expr {$cell eq "ptat" ? "vptat" : "vctat"}] }
    return ${cell}_$name
}

# ============================================================================
# Pieces: one drawn device each
# ============================================================================
# A MOSFET piece is {mos model w l nf gate even odd}, w per finger, with the
# source on the even strips and the drain on the odd ones. A resistor piece is
# {res l top bottom limit}, limit being its longest leg if not leg_max.
proc mos_pieces {cell name split nf} {
    foreach entry $::mosfets($cell) {
        lassign $entry device model d g s b w l m
        if {$device ne $name} continue
        set piece [list mos $model [expr {$w / $split / $nf}] $l $nf \
                       [net $cell $g] [net $cell $s] [net $cell $d]]
        return [lrepeat [expr {$m * $split}] $piece]
    }
    error "no MOSFET $name in $cell"
}

proc res_piece {cell name {flip 0}} {
    foreach entry $::resistors($cell) {
        lassign $entry device a b l
        if {$device ne $name} continue
        set nets [list [net $cell $a] [net $cell $b]]
        if {$flip} { set nets [lreverse $nets] }
        return [list res $l {*}$nets]
    }
    error "no resistor $name in $cell"
}

# Parallel copies of a resistor, as gen_sensor.py names them
proc res_copies {cell name {flip 0}} {
    set pieces {}
    foreach entry $::resistors($cell) {
        set device [lindex $entry 0]
        if {$device eq $name || [string match ${name}_p\[0-9\]* $device]} {
            lappend pieces [res_piece $cell $device $flip]
        }
    }
    return $pieces
}

# Mirror the groups about the centre, so that every group keeps its centroid there
proc common_centroid {groups} {
    set left {}
    set middle {}
    foreach group $groups {
        set count [llength $group]
        lappend left {*}[lrange $group 0 [expr {$count / 2 - 1}]]
        if {$count % 2} { lappend middle [lindex $group 0] }
    }
    return [concat $left $middle [lreverse $left]]
}

# Edge dummies: a shorted copy of a transistor, or a plain poly strip as
# long as the resistor. Magic extracts a poly resistor with both ends on vss
# as a device with one node, which the netlist cannot hold.
proc dummy {piece rail} {
    if {[lindex $piece 0] eq "mos"} {
        return [lreplace $piece 5 7 $rail $rail $rail]
    }
    return [list poly 0.55 [lindex [extent $piece] 1]]
}

# Resistor pieces with a leg limit of their own
proc legs {limit pieces} {
    lmap piece $pieces { concat [lrange $piece 0 3] [list $limit] }
}

proc with_dummies {pieces rail} {
    return [concat [list [dummy [lindex $pieces 0] $rail]] $pieces [list [dummy [lindex $pieces end] $rail]]]
}

# ============================================================================
# Piece geometry
# ============================================================================
# Snake legs: Magic extracts nx * leg - 4.29 + 0.13 * nx um, and the leg must
# lie on the 0.01 um grid. The fewest odd legs that come within 0.03% of l
# are taken, or else those that come closest.
proc snake {l {limit ""}} {
    if {$limit eq ""} { set limit $::leg_max }
    if {$l <= $limit} { return [list 1 $l] }
    set best {}
    set first [expr {int(ceil(double($l) / $limit)) | 1}]
    for {set nx $first} {$nx < $first + 8} {incr nx 2} {
        set leg [expr {round(100.0 * ($l + 4.29 - 0.13 * $nx) / $nx) / 100.0}]
        set error [expr {abs($nx * $leg - 4.29 + 0.13 * $nx - $l)}]
        if {$error <= 3e-4 * $l} { return [list $nx $leg] }
        if {$best eq "" || $error < [lindex $best 2] - 1e-9} { set best [list $nx $leg $error] }
    }
    return [lrange $best 0 1]
}

proc extent {piece} {
    if {[lindex $piece 0] eq "poly"} { return [lrange $piece 1 2] }
    if {[lindex $piece 0] eq "mos"} {
        lassign $piece kind model w l nf
        set p [string match pfet* $model]
        return [list [expr {$nf * ($l + 0.29) + 0.29 + 0.36 * $p}] [expr {$w + 0.57 + 0.24 * $p}]]
    }
    lassign [snake [lindex $piece 1] [lindex $piece 4]] nx leg
    if {$nx == 1} { return [list 0.35 [expr {$leg + 4.16}]] }
    return [list [expr {0.83 * $nx - 0.48}] $leg]
}

# Terminals as {net side x y}: a strap leaves (x, y) upward for side top and
# downward for side bottom.
proc terminals {piece x0 y0} {
    lassign [extent $piece] width height
    set result {}
    if {[lindex $piece 0] eq "poly"} { return {} }
    if {[lindex $piece 0] eq "mos"} {
        lassign $piece kind model w l nf gate even odd
        set p [string match pfet* $model]
        set bottom [expr {$y0 + 0.13 + 0.18 * $p + 0.1}]
        for {set k 0} {$k <= $nf} {incr k} {
            set x [expr {$x0 + $width / 2 + ($k - $nf / 2.0) * ($l + 0.29)}]
            lappend result [list [expr {$k % 2 ? $odd : $even}] bottom $x $bottom]
        }
        lappend result [list $gate top [expr {$x0 + $width / 2}] [expr {$y0 + $height - 0.1}]]
    } else {
        lassign $piece kind l top bottom
        lappend result [list $bottom bottom [expr {$x0 + 0.175}] [expr {$y0 + 0.1}]]
        lappend result [list $top top [expr {$x0 + $width - 0.175}] [expr {$y0 + $height - 0.1}]]
    }
    return $result
}

# ============================================================================
# Drawing a piece
# ============================================================================
proc draw {piece name x0 y0} {
    lassign [extent $piece] width height
    # The strip stands 0.1 um in from its extent, for rpm.3
    if {[lindex $piece 0] eq "poly"} {
        rect poly [expr {$x0 + 0.1}] $y0 [expr {$x0 + $width - 0.1}] [expr {$y0 + $height}]
        return
    }
    box ${x0}um ${y0}um ${x0}um ${y0}um
    if {[lindex $piece 0] eq "mos"} {
        lassign $piece kind model w l nf
        magic::gencell sky130::sky130_fd_pr__$model $name w $w l $l nf $nf m 1 \
            guard 0 topc 1 botc 0
        if {$nf > 1} {
            set p [string match pfet* $model]
            set half [expr {max($l / 2 - 0.02, 0.145)}]
            set first [expr {$x0 + $width / 2 - ($nf - 1) / 2.0 * ($l + 0.29)}]
            set last  [expr {$x0 + $width / 2 + ($nf - 1) / 2.0 * ($l + 0.29)}]
            set top   [expr {$y0 + $height - 0.05 - 0.015 * $p}]
            rect metal1 [expr {$first - $half}] [expr {$top - 0.23}] [expr {$last + $half}] $top
        }
        return
    }
    lassign $piece kind l top bottom limit
    lassign [snake $l $limit] nx leg
    if {$nx == 1} {
        magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $name w 0.35 l $l nx 1 guard 0
        return
    }
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $name w 0.35 l $leg nx $nx snake 1 guard 0

    # The snake has no metal on its contacts
    foreach {x y} [list [expr {$x0 + 0.175}] $y0 [expr {$x0 + $width - 0.175}] [expr {$y0 + $height - 2.16}]] {
        rect viali  [expr {$x - 0.095}] [expr {$y + 0.09}] [expr {$x + 0.095}] [expr {$y + 2.07}]
        rect metal1 [expr {$x - 0.125}] [expr {$y + 0.03}] [expr {$x + 0.125}] [expr {$y + 2.13}]
    }
}

# ============================================================================
# Rows
# ============================================================================
# Each row is {kind pieces}, kind n, p or r.
proc row {name kind pieces} { set ::rows($name) [list $kind $pieces] }

# A mirrored array folds into two rows, each with its own dummies, the second
# half above the first in the same order. The pair is then symmetric about its
# centre point.
proc fold {name kind pieces rail} {
    set half [expr {[llength $pieces] / 2}]
    row ${name}_a $kind [with_dummies [lrange $pieces 0 [expr {$half - 1}]] $rail]
    row ${name}_b $kind [with_dummies [lrange $pieces $half end] $rail]
}

# Resistor arrays of both cells
set pieces {}
foreach ptat [res_copies ptat r1] ctat [res_copies ctat r1] { lappend pieces $ptat $ctat }
row r1 r [with_dummies $pieces vss]

set pieces [list [res_piece ptat rc] [res_piece ctat rc] [res_piece ptat rcb] [res_piece ctat rcb]]
if {$size(ptat,ms)} { lappend pieces [res_piece ptat rd] }
row rc r [with_dummies [legs 13 $pieces] vss]

foreach cell {ptat ctat} {
    set pieces {}
    if {[info exists size($cell,nsega)]} {
        for {set i 0} {$i < $size($cell,nsega)} {incr i} {
            lappend pieces {*}[res_copies $cell ra_$i [expr {$i % 2}]]
        }
        lappend pieces {*}[res_copies $cell ra [expr {$size($cell,nsega) % 2}]]
    } else {
        set pieces [res_copies $cell ra]
    }
    row ${cell}_ra r [with_dummies $pieces vss]
}

set pieces {}
foreach ptat [res_copies ptat rb] ctat [res_copies ctat rb] { lappend pieces $ptat $ctat }
fold rb r [legs 40.8 $pieces] vss

# Transistor arrays, alike in both cells
foreach cell {ptat ctat} {
    set pieces [common_centroid [list [mos_pieces $cell mn2 1 2] [mos_pieces $cell mn1 1 2]]]
    row ${cell}_loop n [with_dummies $pieces vss]

    set pieces [common_centroid [list [mos_pieces $cell mn3 2 2] [mos_pieces $cell mnc 2 2]]]
    row ${cell}_shunt n [with_dummies $pieces vss]

    set groups {}
    if {$size($cell,ms)} { lappend groups [mos_pieces $cell ms 1 1] }
    lappend groups [mos_pieces $cell mnd 1 1]
    row ${cell}_sink n [with_dummies [common_centroid $groups] vss]

    set pieces [mos_pieces $cell mco 1 1]
    set half [expr {[llength $pieces] / 2}]
    row ${cell}_cap_a n [lrange $pieces 0 [expr {$half - 1}]]
    row ${cell}_cap_b n [lrange $pieces $half end]

    set pieces {}
    foreach name {min moffn msd msh mkick} { lappend pieces {*}[mos_pieces $cell $name 1 1] }
    row ${cell}_switch_n n $pieces

    set pieces {}
    foreach name {mip moffp msu1 msu2 msu3 msu4} { lappend pieces {*}[mos_pieces $cell $name 1 1] }
    row ${cell}_switch_p p $pieces

    set pieces [common_centroid [list [mos_pieces $cell mp3 1 1] [mos_pieces $cell mp4 2 1] \
                                     [mos_pieces $cell mp1 2 1] [mos_pieces $cell mp2 2 1]]]
    fold ${cell}_mirror p $pieces vdd

    set pieces [common_centroid [list [mos_pieces $cell mpc3 1 4] [mos_pieces $cell mpc4 2 2] \
                                     [mos_pieces $cell mpc1 2 2] [mos_pieces $cell mpc2 2 2]]]
    fold ${cell}_cascode p $pieces vdd
}

# ============================================================================
# Floorplan
# ============================================================================
# Tiers bottom up, each {left right}: the rows left of the spine channel and
# those right of it, from the channel outward. The rows of a tier share its
# tracks.
set tiers {
    {{ptat_ra rc}                     {ptat_sink ctat_sink}}
    {{ptat_cap_a ptat_shunt}          {ctat_cap_a ctat_shunt}}
    {{ptat_cap_b ptat_loop}           {ctat_cap_b ctat_loop}}
    {{ptat_switch_p ptat_switch_n}    {ctat_switch_p ctat_switch_n}}
    {{ptat_cascode_a}                 {ctat_cascode_a ctat_ra}}
    {{ptat_cascode_b}                 {ctat_cascode_b r1}}
    {{ptat_mirror_a}                  {ctat_mirror_a rb_a}}
    {{ptat_mirror_b}                  {ctat_mirror_b rb_b}}
}

# ============================================================================
# Placement in x and terminals
# ============================================================================
# Terminals are first taken with the row origin at x = 0 and the device
# baseline at y = 0.
set ports   {vdd vss en vptat vctat}
set outputs {vptat vctat}
array set bands_of {}
foreach name [array names rows] {
    lassign $rows($name) kind pieces
    set gap [expr {$kind eq "r" ? $res_gap : $mos_gap}]
    set x 0.0
    set places($name) {}
    set pins($name) {}
    foreach piece $pieces {
        lappend places($name) $x
        lappend pins($name) {*}[terminals $piece $x 0.0]
        set x [expr {$x + [lindex [extent $piece] 0] + $gap}]
    }
    set width($name) [expr {$x - $gap}]
    set outline($name) [expr {$width($name) + 2 * (1.0 + $ring_space + $ring_width)}]
}
set index 0
foreach tier $tiers {
    foreach side {0 1} {
        foreach name [lindex $tier $side] {
            foreach pin $pins($name) {
                lassign $pin net where
                lappend bands_of($net) $index,$where
                lappend sides_of($net) $side
            }
        }
    }
    incr index
}

# Spine channel: every net that leaves its tracks has a spine. Nets of the
# left rows stand on the left and the outputs between vss spines in the
# middle, so that tracks from both sides can share a slot.
set left_spines {}
set right_spines {}
foreach net [lsort [array names bands_of]] {
    if {$net in $ports || [llength [lsort -unique $bands_of($net)]] == 1} continue
    set sides [lsort -unique $sides_of($net)]
    if {$sides eq "1"} { lappend right_spines $net } else { lappend left_spines $net }
}
set spines [concat $left_spines en vdd vss vptat vss vctat vss $right_spines]

set channel_left 0.0
foreach tier $tiers {
    set total 0.0
    foreach name [lindex $tier 0] { set total [expr {$total + $outline($name) + $row_space}] }
    set channel_left [expr {max($channel_left, 1.0 + $total + 2.0 - $row_space)}]
}
array set spine_x {}
set x [expr {$channel_left + 1.0}]
foreach net $spines {
    lappend spine_x($net) $x
    set x [expr {$x + $spine_pitch}]
}
set channel_right [expr {$x - $spine_pitch + 1.0}]

# Row origins, and the ring side that faces the channel
foreach tier $tiers {
    lassign $tier left right
    set edge [expr {$channel_left - 2.0}]
    foreach name $left {
        set origin($name) [expr {$edge - $ring_width - $ring_space - 1.0 - $width($name)}]
        set ring_x($name) [expr {$edge - $ring_width / 2}]
        set edge [expr {$edge - $outline($name) - $row_space}]
    }
    set edge [expr {$channel_right + 2.0}]
    foreach name $right {
        set origin($name) [expr {$edge + $ring_width + $ring_space + 1.0}]
        set ring_x($name) [expr {$edge + $ring_width / 2}]
        set edge [expr {$edge + $outline($name) + $row_space}]
    }
}

# ============================================================================
# Tracks: global nets run to their spine, local ones share slots
# ============================================================================
# Pins are {net side x y}, x absolute. An output takes the slot next to the
# devices, and a vss track runs beside it along its whole length, so that no
# other signal runs beside it and its straps cross no other track.
proc pack {spans} {
    set order [lsort -real -index 1 $spans]
    set ends {}
    set result {}
    foreach span $order {
        lassign $span net low high
        set slot 0
        while {$slot < [llength $ends] && [lindex $ends $slot] > $low - 1.5} { incr slot }
        if {$slot == [llength $ends]} { lappend ends 0 }
        lset ends $slot $high
        lappend result [list $net $slot $low $high]
    }
    return [list [llength $ends] $result]
}

proc slots {pins side} {
    global spine_x outputs
    array set low {}
    array set high {}
    foreach pin $pins {
        lassign $pin net where x
        if {$where ne $side} continue
        set low($net)  [expr {[info exists low($net)] ? min($low($net), $x) : $x}]
        set high($net) [expr {[info exists high($net)] ? max($high($net), $x) : $x}]
    }
    set first {}
    set others {}
    foreach net [array names low] {
        if {[info exists spine_x($net)]} {
            set nearest [lindex $spine_x($net) 0]
            foreach x $spine_x($net) {
                if {abs($x - $low($net)) < abs($nearest - $low($net))} { set nearest $x }
            }
            set low($net)  [expr {min($low($net), $nearest)}]
            set high($net) [expr {max($high($net), $nearest)}]
        }
        if {$net in $outputs} {
            lappend first [list $net $low($net) $high($net)]
        } else {
            lappend others [list $net $low($net) $high($net)]
        }
    }
    lassign [pack $first] count result
    if {$count && [llength $others]} {
        set screen_low  [tcl::mathfunc::min {*}[lmap span $first {lindex $span 1}]]
        set screen_high [tcl::mathfunc::max {*}[lmap span $first {lindex $span 2}]]
        lappend result [list vss $count $screen_low $screen_high screen]
        incr count
    }
    lassign [pack $others] others_count others_result
    foreach track $others_result {
        lset track 1 [expr {[lindex $track 1] + $count}]
        lappend result $track
    }
    incr count $others_count
    return [list $count $result]
}

# ============================================================================
# Drawing, tier by tier
# ============================================================================
set y 1.0
foreach tier $tiers {
    set names [concat {*}$tier]
    set tier_pins {}
    set height 0.0
    foreach name $names {
        lassign $rows($name) kind pieces
        foreach pin $pins($name) {
            lassign $pin net side x pin_y
            lappend tier_pins [list $net $side [expr {$x + $origin($name)}] $pin_y]
        }
        lappend tier_pins [list [expr {$kind eq "p" ? "vdd" : "vss"}] bottom $ring_x($name) ring]
        foreach piece $pieces { set height [expr {max($height, [lindex [extent $piece] 1])}] }
    }
    lassign [slots $tier_pins bottom] bottom_count bottom_tracks
    lassign [slots $tier_pins top] top_count top_tracks

    set ring_bottom $y
    set first_track [expr {$y + $ring_width + $ring_space + 0.2}]
    set base [expr {$first_track + ($bottom_count - 1) * $pitch + 0.2 + $clearance}]
    set top_track [expr {$base + $height + $clearance + 0.2}]
    set ring_top [expr {$top_track + ($top_count - 1) * $pitch + 0.2 + $ring_space + $ring_width}]

    # devices
    foreach name $names {
        set number 0
        foreach piece [lindex $rows($name) 1] x $places($name) {
            draw $piece ${name}_$number [expr {$origin($name) + $x}] $base
            incr number
        }
    }

    # tracks
    array unset level
    foreach {side tracks} [list bottom $bottom_tracks top $top_tracks] {
        foreach track $tracks {
            lassign $track net slot low high screen
            set track_y [expr {$side eq "bottom" ? $first_track + ($bottom_count - 1 - $slot) * $pitch \
                                                 : $top_track + $slot * $pitch}]
            if {$screen eq ""} { set level($side,$net) $track_y }
            rect metal2 [expr {$low - 0.4}] [expr {$track_y - 0.2}] [expr {$high + 0.4}] [expr {$track_y + 0.2}]
            if {![info exists spine_x($net)]} continue
            foreach x $spine_x($net) {
                if {$x < $low - 0.01 || $x > $high + 0.01} continue
                via m3contact $x $track_y 0.2
                lappend track_ys($net,$x) $track_y
            }
        }
    }

    # straps to the tracks
    foreach pin $tier_pins {
        lassign $pin net side x pin_y
        set track_y $level($side,$net)
        if {$pin_y eq "ring"} {
            via m2contact $x $track_y 0.16
            continue
        }
        set pin_y [expr {$pin_y + $base}]
        rect metal1 [expr {$x - 0.13}] [expr {min($pin_y, $track_y - 0.25)}] [expr {$x + 0.13}] [expr {max($pin_y, $track_y + 0.25)}]
        via m2contact $x $track_y 0.13
    }

    foreach name $names {
        lassign $rows($name) kind pieces
        set left  [expr {$origin($name) - 1.0 - $ring_space - $ring_width}]
        set right [expr {$origin($name) + $width($name) + 1.0 + $ring_space + $ring_width}]
        set diff    [expr {$kind eq "p" ? "nsd" : "psd"}]
        set contact [expr {$kind eq "p" ? "nsc" : "psc"}]

        # guard ring on the rail
        foreach {x1 y1 x2 y2} [list $left $ring_bottom $right [expr {$ring_bottom + $ring_width}] \
                                    $left [expr {$ring_top - $ring_width}] $right $ring_top \
                                    $left $ring_bottom [expr {$left + $ring_width}] $ring_top \
                                    [expr {$right - $ring_width}] $ring_bottom $right $ring_top] {
            rect $diff    $x1 $y1 $x2 $y2
            rect locali   $x1 $y1 $x2 $y2
            rect metal1   $x1 $y1 $x2 $y2
            rect $contact [expr {$x1 + 0.15}] [expr {$y1 + 0.15}] [expr {$x2 - 0.15}] [expr {$y2 - 0.15}]
            rect viali    [expr {$x1 + 0.15}] [expr {$y1 + 0.15}] [expr {$x2 - 0.15}] [expr {$y2 - 0.15}]
        }

        # Tap columns between the transistors keep every diffusion within 15 um
        # of a tap (LU.2, LU.3).
        if {$kind ne "r"} {
            foreach piece [lrange $pieces 0 end-1] x [lrange $places($name) 0 end-1] {
                set x [expr {$origin($name) + $x + [lindex [extent $piece] 0] + $mos_gap / 2}]
                rect $diff    [expr {$x - 0.3}] $ring_bottom [expr {$x + 0.3}] $ring_top
                rect $contact [expr {$x - 0.15}] [expr {$base - 0.5}] [expr {$x + 0.15}] [expr {$base + $height + 0.5}]
                rect locali   [expr {$x - 0.15}] $ring_bottom [expr {$x + 0.15}] $ring_top
            }
        }
        if {$kind eq "p"} {
            rect nwell [expr {$left - 0.4}] [expr {$ring_bottom - 0.4}] [expr {$right + 0.4}] [expr {$ring_top + 0.4}]
        }
    }
    set y [expr {$ring_top + $tier_space}]
}

# ============================================================================
# Spines and ports
# ============================================================================
foreach key [array names track_ys] {
    lassign [split $key ,] net x
    set ys [lsort -real $track_ys($key)]
    rect metal3 [expr {$x - 0.25}] [expr {[lindex $ys 0] - 0.5}] [expr {$x + 0.25}] [expr {[lindex $ys end] + 0.5}]
}
set number 1
foreach port $ports {
    set x [lindex $spine_x($port) 0]
    set port_y [lindex [lsort -real $track_ys($port,$x)] 0]
    box [expr {$x - 0.2}]um [expr {$port_y - 0.2}]um [expr {$x + 0.2}]um [expr {$port_y + 0.2}]um
    label $port c metal3
    port make $number
    incr number
}

# ============================================================================
# Output
# ============================================================================
select top cell
writeall force
gds write sensor_core
quit -noprompt
