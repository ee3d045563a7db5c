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
set pitch       1.0     ;# m2 tracks
set spine_pitch 1.2     ;# m3 spines in the channel on the left
set mos_gap     1.6     ;# room for a tap column
set res_gap     1.2
set leg_max     30.0    ;# longest snake leg
set ring_width  0.6
set ring_space  1.0     ;# ring to tracks and devices
set clearance   1.4     ;# tracks to devices
set row_space   4.0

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
# {res l top bottom}.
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
    return [list poly 0.35 [lindex [extent $piece] 1]]
}

proc with_dummies {pieces rail} {
    return [concat [list [dummy [lindex $pieces 0] $rail]] $pieces [list [dummy [lindex $pieces end] $rail]]]
}

# ============================================================================
# Piece geometry
# ============================================================================
# Snake legs: Magic extracts nx * leg - 4.29 + 0.13 * nx um, and the leg must
# lie on the 0.01 um grid, so the odd nx that comes closest to l is taken.
proc snake {l} {
    if {$l <= $::leg_max} { return [list 1 $l] }
    set best {}
    set first [expr {int(ceil($l / $::leg_max)) | 1}]
    for {set nx $first} {$nx < $first + 8} {incr nx 2} {
        set leg [expr {round(100.0 * ($l + 4.29 - 0.13 * $nx) / $nx) / 100.0}]
        set error [expr {abs($nx * $leg - 4.29 + 0.13 * $nx - $l)}]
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
    lassign [snake [lindex $piece 1]] nx leg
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
    if {[lindex $piece 0] eq "poly"} {
        rect poly $x0 $y0 [expr {$x0 + $width}] [expr {$y0 + $height}]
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
    lassign $piece kind l
    lassign [snake $l] nx leg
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
# Each row is {name kind pieces}, kind n, p or r. Rows are stacked bottom up.
set rows {}
proc row {name kind pieces} { lappend ::rows [list $name $kind $pieces] }

# Resistor arrays of both cells
set pieces {}
foreach ptat [res_copies ptat r1] ctat [res_copies ctat r1] { lappend pieces $ptat $ctat }
row r1 r [with_dummies $pieces vss]

set pieces [list [res_piece ptat rc] [res_piece ctat rc] [res_piece ptat rcb] [res_piece ctat rcb]]
if {$size(ptat,ms)} { lappend pieces [res_piece ptat rd] }
row rc r [with_dummies $pieces vss]

foreach cell {ptat ctat} {
    if {![info exists size($cell,nsega)]} continue
    set pieces {}
    for {set i 0} {$i < $size($cell,nsega)} {incr i} {
        lappend pieces {*}[res_copies $cell ra_$i [expr {$i % 2}]]
    }
    lappend pieces {*}[res_copies $cell ra [expr {$size($cell,nsega) % 2}]]
    row ${cell}_ra r [with_dummies $pieces vss]
}

set pieces {}
foreach ptat [res_copies ptat rb] ctat [res_copies ctat rb] { lappend pieces $ptat $ctat }
row rb r [with_dummies $pieces vss]

foreach cell {ptat ctat} {
    if {[info exists size($cell,nsega)]} continue
    row ${cell}_ra r [with_dummies [res_copies $cell ra] vss]
}

# Transistor arrays, alike in both cells
foreach cell {ptat ctat} {
    set pieces [common_centroid [list [mos_pieces $cell mn2 1 2] [mos_pieces $cell mn1 1 2]]]
    row ${cell}_loop n [with_dummies $pieces vss]

    set pieces [common_centroid [list [mos_pieces $cell mn3 2 2] [mos_pieces $cell mnc 2 2]]]
    row ${cell}_shunt n [with_dummies $pieces vss]

    set groups {}
    if {$size($cell,ms)} { lappend groups [mos_pieces $cell ms 1 1] }
    lappend groups [mos_pieces $cell mnd 1 1]
    set pieces [with_dummies [common_centroid $groups] vss]
    foreach name {mco min moffn msd msh mkick} { lappend pieces {*}[mos_pieces $cell $name 1 1] }
    row ${cell}_sink n $pieces

    set pieces [common_centroid [list [mos_pieces $cell mp3 1 1] [mos_pieces $cell mp4 2 1] \
                                     [mos_pieces $cell mp1 2 1] [mos_pieces $cell mp2 2 1]]]
    row ${cell}_mirror p [with_dummies $pieces vdd]

    set pieces [common_centroid [list [mos_pieces $cell mpc3 1 4] [mos_pieces $cell mpc4 2 2] \
                                     [mos_pieces $cell mpc1 2 2] [mos_pieces $cell mpc2 2 2]]]
    set pieces [with_dummies $pieces vdd]
    foreach name {mip moffp msu1 msu2 msu3 msu4} { lappend pieces {*}[mos_pieces $cell $name 1 1] }
    row ${cell}_cascode p $pieces
}

# ============================================================================
# Placement in x and terminals
# ============================================================================
# Terminals are first taken with the device baseline at y = 0.
set ports {vdd vss en vptat vctat}
array set rows_of {}
set index 0
foreach entry $rows {
    lassign $entry name kind pieces
    set x 0.0
    set places {}
    set pins {}
    foreach piece $pieces {
        lappend places $x
        lappend pins {*}[terminals $piece $x 0.0]
        set x [expr {$x + [lindex [extent $piece] 0] + ($kind eq "r" ? $res_gap : $mos_gap)}]
    }
    set row_places($index) $places
    set row_pins($index) $pins
    set row_width($index) [expr {$x - ($kind eq "r" ? $res_gap : $mos_gap)}]
    foreach pin $pins { lappend rows_of([lindex $pin 0]) $index }
    incr index
}

set spines {}
foreach net [lsort [array names rows_of]] {
    if {$net in $ports || [llength [lsort -unique $rows_of($net)]] > 1} { lappend spines $net }
}
foreach net [lsort -unique [concat $ports $spines]] {
    set spine_x($net) [expr {1.0 + [llength [array names spine_x]] * $spine_pitch}]
}
set row_x [expr {1.0 + [llength [array names spine_x]] * $spine_pitch + 2.0 + $ring_width + $ring_space + 1.0}]

# ============================================================================
# Tracks: global nets run to their spine, local ones share slots
# ============================================================================
proc slots {pins side rail ring_x} {
    global spine_x row_x
    array set low {}
    array set high {}
    if {$side eq "bottom"} { lappend pins [list $rail bottom [expr {$ring_x - $row_x}] 0] }
    foreach pin $pins {
        lassign $pin net where x
        if {$where ne $side} continue
        set x [expr {$x + $row_x}]
        set low($net)  [expr {[info exists low($net)] ? min($low($net), $x) : $x}]
        set high($net) [expr {[info exists high($net)] ? max($high($net), $x) : $x}]
    }
    foreach net [array names low] {
        if {[info exists spine_x($net)]} { set low($net) $spine_x($net) }
    }
    set order [lsort -command [list apply {{low a b} {
        expr {[dict get $low $a] < [dict get $low $b] ? -1 : 1}}} [array get low]] [array names low]]
    set ends {}
    set result {}
    foreach net $order {
        set slot 0
        while {$slot < [llength $ends] && [lindex $ends $slot] > $low($net) - 1.5} { incr slot }
        if {$slot == [llength $ends]} { lappend ends 0 }
        lset ends $slot $high($net)
        lappend result [list $net $slot $low($net) $high($net)]
    }
    return [list [llength $ends] $result]
}

# ============================================================================
# Drawing, row by row
# ============================================================================
set y 1.0
set ring_x [expr {$row_x - 1.0 - $ring_space - $ring_width / 2}]
for {set index 0} {$index < [llength $rows]} {incr index} {
    lassign [lindex $rows $index] name kind pieces
    set rail [expr {$kind eq "p" ? "vdd" : "vss"}]
    lassign [slots $row_pins($index) bottom $rail $ring_x] bottom_count bottom_tracks
    lassign [slots $row_pins($index) top $rail $ring_x] top_count top_tracks
    set height 0.0
    foreach piece $pieces { set height [expr {max($height, [lindex [extent $piece] 1])}] }

    set ring_bottom $y
    set first_track [expr {$y + $ring_width + $ring_space + 0.2}]
    set base [expr {$first_track + ($bottom_count - 1) * $pitch + 0.2 + $clearance}]
    set top_track [expr {$base + $height + $clearance + 0.2}]
    set ring_top [expr {$top_track + ($top_count - 1) * $pitch + 0.2 + $ring_space + $ring_width}]

    # devices
    set number 0
    foreach piece $pieces x $row_places($index) {
        draw $piece ${name}_$number [expr {$row_x + $x}] $base
        incr number
    }

    # tracks
    foreach {side tracks} [list bottom $bottom_tracks top $top_tracks] {
        foreach track $tracks {
            lassign $track net slot low high
            set track_y [expr {$side eq "bottom" ? $first_track + ($bottom_count - 1 - $slot) * $pitch \
                                                 : $top_track + $slot * $pitch}]
            set level($side,$net) $track_y
            rect metal2 [expr {$low - 0.4}] [expr {$track_y - 0.2}] [expr {$high + 0.2}] [expr {$track_y + 0.2}]
            if {[info exists spine_x($net)]} {
                via m3contact $spine_x($net) $track_y 0.2
                lappend track_ys($net) $track_y
            }
        }
    }

    # straps to the tracks
    foreach pin $row_pins($index) {
        lassign $pin net side x pin_y
        set x [expr {$x + $row_x}]
        set pin_y [expr {$pin_y + $base}]
        set track_y $level($side,$net)
        rect metal1 [expr {$x - 0.13}] [expr {min($pin_y, $track_y - 0.25)}] [expr {$x + 0.13}] [expr {max($pin_y, $track_y + 0.25)}]
        via m2contact $x $track_y 0.13
    }

    # guard ring on the rail
    set left  [expr {$ring_x - $ring_width / 2}]
    set right [expr {$row_x + $row_width($index) + 1.0 + $ring_space + $ring_width}]
    set diff    [expr {$kind eq "p" ? "nsd" : "psd"}]
    set contact [expr {$kind eq "p" ? "nsc" : "psc"}]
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
    via m2contact $ring_x $level(bottom,$rail) 0.16

    # Tap columns between the transistors keep every diffusion within 15 um
    # of a tap (LU.2, LU.3).
    if {$kind ne "r"} {
        foreach piece [lrange $pieces 0 end-1] x [lrange $row_places($index) 0 end-1] {
            set x [expr {$row_x + $x + [lindex [extent $piece] 0] + $mos_gap / 2}]
            rect $diff    [expr {$x - 0.3}] $ring_bottom [expr {$x + 0.3}] $ring_top
            rect $contact [expr {$x - 0.15}] [expr {$base - 0.5}] [expr {$x + 0.15}] [expr {$base + $height + 0.5}]
            rect locali   [expr {$x - 0.15}] $ring_bottom [expr {$x + 0.15}] $ring_top
        }
    }
    if {$kind eq "p"} {
        rect nwell [expr {$left - 0.4}] [expr {$ring_bottom - 0.4}] [expr {$right + 0.4}] [expr {$ring_top + 0.4}]
    }
    set y [expr {$ring_top + $row_space}]
}

# ============================================================================
# Spines and ports
# ============================================================================
foreach net [array names track_ys] {
    set ys [lsort -real $track_ys($net)]
    rect metal3 [expr {$spine_x($net) - 0.25}] [expr {[lindex $ys 0] - 0.5}] \
                [expr {$spine_x($net) + 0.25}] [expr {[lindex $ys end] + 0.5}]
}
set number 1
foreach port $ports {
    set ys [lsort -real $track_ys($port)]
    set x $spine_x($port)
    box [expr {$x - 0.2}]um [expr {[lindex $ys 0] - 0.2}]um [expr {$x + 0.2}]um [expr {[lindex $ys 0] + 0.2}]um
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
