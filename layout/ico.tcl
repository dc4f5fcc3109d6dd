# ==============================================================================
# ico.tcl                  Drawn ring oscillator with centre DAC
# ==============================================================================

# Output folder, emptied of an earlier run's cells
set output_dir [expr {[info exists env(ICO_LAYOUT_DIR)] ? $env(ICO_LAYOUT_DIR) : "build/layout"}]
file mkdir $output_dir
cd $output_dir
file delete {*}[glob -nocomplain *.mag *.ext ico.gds]

# ------------------------------------------------------------------------------
# Units and paint
# ------------------------------------------------------------------------------
# Coordinates are in microns. Magic's internal grid is 5 nm.

proc grid {value} {
    return [expr {round($value * 200)}]i
}

proc rect {layer x0 y0 x1 y1} {
    box [grid [expr {min($x0, $x1)}]] [grid [expr {min($y0, $y1)}]] \
        [grid [expr {max($x0, $x1)}]] [grid [expr {max($y0, $y1)}]]
    paint $layer
}

# Pins are also kept by cell, so the top cell can find them
proc pin {name layer x0 y0 x1 y1} {
    global current_cell pin_x
    rect $layer $x0 $y0 $x1 $y1
    label $name c $layer
    port make
    lappend pin_x($current_cell,$name) [expr {($x0 + $x1) / 2.0}]
}

# ------------------------------------------------------------------------------
# Contacts
# ------------------------------------------------------------------------------
# Each contact is painted over its metals, centred on (x, y). The metals carry
# the extra one-direction overlap along y for the lower layer and along x for
# the upper one, so a contact on a horizontal strap needs no extra paint. The
# DAC routes metal2 along x and metal3 along y, so via2 and via23 take the
# axis of the metal2 overlap (x there).

proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1   [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y {axis y}} {
    if {$axis eq "y"} {
        rect metal2 [expr {$x - 0.14}]  [expr {$y - 0.185}] [expr {$x + 0.14}]  [expr {$y + 0.185}]
        rect metal3 [expr {$x - 0.2}]   [expr {$y - 0.165}] [expr {$x + 0.2}]   [expr {$y + 0.165}]
    } else {
        rect metal2 [expr {$x - 0.185}] [expr {$y - 0.14}]  [expr {$x + 0.185}] [expr {$y + 0.14}]
        rect metal3 [expr {$x - 0.165}] [expr {$y - 0.2}]   [expr {$x + 0.165}] [expr {$y + 0.2}]
    }
    rect via2   [expr {$x - 0.14}]  [expr {$y - 0.14}]  [expr {$x + 0.14}]  [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect metal3 [expr {$x - 0.19}]  [expr {$y - 0.16}]  [expr {$x + 0.19}]  [expr {$y + 0.16}]
    rect metal4 [expr {$x - 0.2}]   [expr {$y - 0.2}]   [expr {$x + 0.2}]   [expr {$y + 0.2}]
    rect via3   [expr {$x - 0.16}]  [expr {$y - 0.16}]  [expr {$x + 0.16}]  [expr {$y + 0.16}]
}

# Metal2 to metal4 on one spot, with enough metal3 for its own area
proc via23 {x y {axis y}} {
    via2 $x $y $axis
    via3 $x $y
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}

# Metal1 to metal3 on one spot
proc via12 {x y} {
    via1 $x $y
    via2 $x $y
    rect metal2 [expr {$x - 0.185}] [expr {$y - 0.185}] [expr {$x + 0.185}] [expr {$y + 0.185}]
}

# Manhattan path of width w through the points x0 y0 x1 y1 ...
proc path {layer w points} {
    set h [expr {$w / 2.0}]
    foreach {x0 y0} [lrange $points 0 end-2] {x1 y1} [lrange $points 2 end] {
        if {$x1 eq {}} { break }
        rect $layer [expr {min($x0, $x1) - $h}] [expr {min($y0, $y1) - $h}] \
                    [expr {max($x0, $x1) + $h}] [expr {max($y0, $y1) + $h}]
    }
}

# ------------------------------------------------------------------------------
# Kit devices
# ------------------------------------------------------------------------------
# Every device comes from the kit's generator. Its cell is drawn and written
# out once for each parameter set and read back, so the wiring below can find
# strips, gate pads and guard rings from the generated shapes instead of from
# a copy of the generator's rules.

proc cell_rects {cell layers} {
    set file [open $cell.mag]
    set text [read $file]
    close $file
    set unit 0.01
    set rects {}
    set inside 0
    foreach line [split $text "\n"] {
        if {[lindex $line 0] eq "magscale"} {
            set unit [expr {0.01 * [lindex $line 1] / [lindex $line 2]}]
        } elseif {[string match "<< * >>" $line]} {
            set inside [expr {[lsearch -exact $layers [lindex $line 1]] >= 0}]
        } elseif {$inside && [lindex $line 0] eq "rect"} {
            lassign [lrange $line 1 4] x0 y0 x1 y1
            lappend rects [list [expr {$x0 * $unit}] [expr {$y0 * $unit}] \
                               [expr {$x1 * $unit}] [expr {$y1 * $unit}]]
        }
    }
    return $rects
}

proc bounds {rects} {
    set x0 1e9; set y0 1e9; set x1 -1e9; set y1 -1e9
    foreach r $rects {
        set x0 [expr {min($x0, [lindex $r 0])}]
        set y0 [expr {min($y0, [lindex $r 1])}]
        set x1 [expr {max($x1, [lindex $r 2])}]
        set y1 [expr {max($y1, [lindex $r 3])}]
    }
    return [list $x0 $y0 $x1 $y1]
}

proc grow {r dx dy} {
    lassign $r x0 y0 x1 y1
    return [list [expr {$x0 - $dx}] [expr {$y0 - $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}]]
}

proc shift {r dx dy} {
    lassign $r x0 y0 x1 y1
    return [list [expr {$x0 + $dx}] [expr {$y0 + $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}]]
}

set generated [dict create]

proc generate {device parameters} {
    global generated current_cell
    set key "$device $parameters"
    if {![dict exists $generated $key]} {
        set cell [magic::gencell_makecell sky130::$device {*}$parameters]
        writeall force $cell
        dict set generated $key $cell
    }
    load $current_cell
    return [dict get $generated $key]
}

proc begin_cell {name} {
    global current_cell
    set current_cell $name
    load $name
}

proc place {cell name x y {orientation 0}} {
    if {$orientation == 0} {
        set instance [getcell $cell child 0 0 parent [grid $x] [grid $y]]
    } else {
        set instance [getcell $cell $orientation child 0 0 parent [grid $x] [grid $y]]
    }
    select cell $instance
    identify $name
    select clear
}

# MOS device with the generator's origin on (x, y). Returns its metal1 strips
# from the left, gate pads above and below, guard ring, the metal1 of the guard
# ring's right side and the well.
proc mos {type name x y w l nf {extra {}}} {
    set parameters [list w $w l $l nf $nf viagr 100 {*}$extra]
    set cell [generate sky130_fd_pr__${type}_01v8 $parameters]
    place $cell $name $x $y

    set strips {}
    foreach r [lsort -real -index 0 [cell_rects $cell {ndiffc pdiffc}]] {
        lappend strips [shift [grow $r 0.03 0.06] $x $y]
    }
    set top {}
    set bottom {}
    foreach r [lsort -real -index 0 [cell_rects $cell polycont]] {
        set pad [shift [grow $r 0.06 0.03] $x $y]
        if {[lindex $r 1] > 0} { lappend top $pad } else { lappend bottom $pad }
    }
    set guard [shift [bounds [cell_rects $cell locali]] $x $y]
    set tap {}
    foreach r [cell_rects $cell viali] {
        if {[lindex $r 0] > 0 && [lindex $r 2] >= [lindex $guard 2] - $x - 0.01} {
            lappend tap [shift $r $x $y]
        }
    }
    set tap [grow [bounds $tap] 0.03 0.06]
    set well [cell_rects $cell nwell]
    if {[llength $well]} { set well [shift [bounds $well] $x $y] }
    return [dict create strips $strips top $top bottom $bottom guard $guard tap $tap well $well]
}

# High-resistance poly, count straight bars of length l side by side in one
# guard ring, centred on (x, y). Returns the metal1 of each bar's ends, from
# the left bar's lower end, and the guard ring's right side.
proc resistor {name x y l count} {
    set cell [generate sky130_fd_pr__res_high_po_0p35 [list w 0.35 l $l nx $count viagr 100]]
    place $cell $name $x $y
    set heads [cell_rects $cell xpolycontact]
    set ends {}
    foreach r [cell_rects $cell viali] {
        foreach head $heads {
            if {[lindex $r 0] >= [lindex $head 0] && [lindex $r 2] <= [lindex $head 2] &&
                [lindex $r 1] >= [lindex $head 1] && [lindex $r 3] <= [lindex $head 3]} {
                lappend ends [shift [grow $r 0.03 0.06] $x $y]
            }
        }
    }
    set ends [lsort -real -index 1 $ends]
    set ends [lsort -real -index 0 $ends]
    set guard [shift [bounds [cell_rects $cell locali]] $x $y]
    set tap {}
    foreach r [cell_rects $cell viali] {
        if {[lindex $r 0] > 0 && [lindex $r 2] >= [lindex $guard 2] - $x - 0.01} {
            lappend tap [shift $r $x $y]
        }
    }
    return [dict create ends $ends guard $guard tap [grow [bounds $tap] 0.03 0.06]]
}

# Guard ring of a MOS device about its own origin, before it is placed
proc mos_guard {type w l nf {extra {}}} {
    set cell [generate sky130_fd_pr__${type}_01v8 [list w $w l $l nf $nf viagr 100 {*}$extra]]
    return [bounds [cell_rects $cell locali]]
}

proc centre_x {r} { return [expr {([lindex $r 0] + [lindex $r 2]) / 2.0}] }
proc centre_y {r} { return [expr {([lindex $r 1] + [lindex $r 3]) / 2.0}] }

# Metal1 bar over a row of gate pads, reaching out to x_to
proc gate_bar {pads x_to} {
    set box [bounds $pads]
    rect metal1 [expr {min([lindex $box 0], $x_to)}] [lindex $box 1] \
                [expr {max([lindex $box 2], $x_to)}] [lindex $box 3]
}

# Metal2 strap at height y over every second strip from the first given
proc strap {device first y {x0 {}} {x1 {}}} {
    set strips [dict get $device strips]
    set xs {}
    for {set k $first} {$k < [llength $strips]} {incr k 2} {
        set x [centre_x [lindex $strips $k]]
        via1 $x $y
        lappend xs $x
    }
    if {$x0 eq {}} { set x0 [expr {[lindex $xs 0] - 0.16}] }
    if {$x1 eq {}} { set x1 [expr {[lindex $xs end] + 0.16}] }
    rect metal2 $x0 [expr {$y - 0.16}] $x1 [expr {$y + 0.16}]
}

# Guard ring tied to the metal2 strap at height y
proc guard_tie {device y} {
    via1 [centre_x [dict get $device tap]] $y
}

# ==============================================================================
# Ring stage
# ==============================================================================
# PMOS below and NMOS above, both with eight fingers and the drains on the
# inner strips. Stages abut on a 6 um pitch, so the vring and vss rails and the
# PMOS well run through the row.

set stage_pitch  6.0
set gate_left    0.38
set gate_right   0.64
set gate_x       0.51
set riser_x      3.0

# Ring node tracks on metal3 over the row, vss shields at both edges. The
# order n0 n2 n4 n1 n3 puts nodes two stages apart side by side, which switch
# nearly in phase and couple least.
set track_y      {3.0 4.0 5.0 6.0 7.0 8.0 9.0}
set track_net    {vss n0 n2 n4 n1 n3 vss}

proc draw_ico_stage {} {
    global gate_left gate_right riser_x stage_pitch
    begin_cell ico_stage
    set pmos [mos pfet XMP 3.0  0.0 10 0.15 8]
    set nmos [mos nfet XMN 3.0 10.0 5  0.15 8]

    # Gate
    foreach device [list $pmos $nmos] {
        gate_bar [dict get $device top] $gate_left
        gate_bar [dict get $device bottom] $gate_left
    }
    set gate_y0 [lindex [bounds [dict get $pmos bottom]] 1]
    set gate_y1 [lindex [bounds [dict get $nmos top]] 3]
    rect metal1 $gate_left $gate_y0 $gate_right $gate_y1

    # Drains and riser
    strap $pmos 1 3.0
    strap $nmos 1 9.0
    rect metal2 [expr {$riser_x - 0.185}] 2.84 [expr {$riser_x + 0.185}] 9.16

    # Sources, taps and rails
    strap $pmos 0 -3.5 0 $stage_pitch
    guard_tie $pmos -3.5
    strap $nmos 0 11.7 0 $stage_pitch
    guard_tie $nmos 11.7
    rect metal2 0 -3.75 $stage_pitch -3.25
    rect metal2 0 11.45 $stage_pitch 11.95

    # Well
    set well [dict get $pmos well]
    rect nwell 0 [lindex $well 1] $stage_pitch [lindex $well 3]

    # Pins
    pin a     metal1 $gate_left 1.0 $gate_right 1.5
    pin y     metal2 [expr {$riser_x - 0.185}] 6.0 [expr {$riser_x + 0.185}] 6.5
    pin vring metal2 0 -3.66 0.3 -3.34
    pin vss   metal2 0 11.54 0.3 11.86
    save ico_stage
}

# ==============================================================================
# Restorer front end
# ==============================================================================
# MIM at the bottom with its top plate (the ring node) reached from below on
# metal4, the two halves of R in series on the left and the inverter on the
# right. Rails run through the row on metal2: vss, vtrip, vhead, vdd.

# The MIMs need 1.34 um from capm to the next bottom plate, so the front ends
# sit on a wider pitch than the stages.
set front_pitch  6.6
set front_vss    9.0
set front_vtrip  10.0
set front_vhead  18.0
set front_vdd    18.8
set stub_x       2.0

proc draw_ico_front {} {
    global front_pitch front_vdd front_vhead front_vss front_vtrip stub_x
    begin_cell ico_front

    # Coupling capacitor, bottom plate tab and a-node contact
    set mim [generate sky130_fd_pr__cap_mim_m3_1 {w 5 l 5}]
    place $mim XC 3.0 3.6 270
    rect metal3 0.6 6.9 1.2 8.3
    via12 0.9 7.95
    rect metal4 [expr {$stub_x - 0.2}] 0 [expr {$stub_x + 0.2}] 1.0

    # Resistor in two straight halves of 15 um, joined at the top
    set resistor [resistor XR 1.4 18.9 15 2]
    lassign [dict get $resistor ends] a_end top_left vtrip_end top_right
    rect metal1 [lindex $top_left 0] [expr {[lindex $top_right 3] - 0.6}] \
                [lindex $top_right 2] [lindex $top_right 3]
    rect metal1 0.77 7.79 [lindex $a_end 2] [expr {[lindex $a_end 1] + 0.3}]
    via1 [centre_x $vtrip_end] $front_vtrip
    set tap [dict get $resistor tap]
    rect metal1 [lindex $tap 0] $front_vss [lindex $tap 2] [lindex $tap 1]
    guard_tie $resistor $front_vss

    # Inverter, gate pads facing each other across the gap
    set nmos [mos nfet XMN 4.5 12.0 0.5 0.15 1 {topc 1 botc 0}]
    set pmos [mos pfet XMP 4.5 15.6 1.0 0.15 1 {topc 0 botc 1}]
    set n_pad [lindex [dict get $nmos top] 0]
    set p_pad [lindex [dict get $pmos bottom] 0]
    rect metal1 [lindex $n_pad 0] [lindex $n_pad 1] [lindex $p_pad 2] [lindex $p_pad 3]
    set gate_y [expr {([lindex $n_pad 3] + [lindex $p_pad 1]) / 2.0}]
    rect metal1 3.3 [expr {$gate_y - 0.15}] [lindex $n_pad 0] [expr {$gate_y + 0.15}]
    via1 3.45 $gate_y

    # a node from the resistor end to the gate
    set a_x [centre_x $a_end]
    via1 $a_x 11.2
    rect metal2 [expr {$a_x - 0.16}] 11.07 [expr {$a_x + 0.16}] [expr {$gate_y + 0.16}]
    rect metal2 [expr {$a_x - 0.16}] [expr {$gate_y - 0.16}] 3.61 [expr {$gate_y + 0.16}]

    # Output
    lassign [dict get $nmos strips] n_source n_drain
    lassign [dict get $pmos strips] p_source p_drain
    set drain_x [centre_x $n_drain]
    via1 $drain_x [centre_y $n_drain]
    via1 $drain_x [centre_y $p_drain]
    rect metal2 [expr {$drain_x - 0.16}] [centre_y $n_drain] [expr {$drain_x + 0.16}] [centre_y $p_drain]

    # Sources and taps to the rails
    rect metal1 [lindex $n_source 0] $front_vss [lindex $n_source 2] [lindex $n_source 3]
    via1 [centre_x $n_source] $front_vss
    set tap [dict get $nmos tap]
    rect metal1 [lindex $tap 0] $front_vss [lindex $tap 2] [lindex $tap 3]
    guard_tie $nmos $front_vss
    rect metal1 [lindex $p_source 0] [lindex $p_source 1] [lindex $p_source 2] $front_vhead
    via1 [centre_x $p_source] $front_vhead
    set tap [dict get $pmos tap]
    rect metal1 [lindex $tap 0] [lindex $tap 1] [lindex $tap 2] $front_vdd
    guard_tie $pmos $front_vdd

    # Rails
    foreach y [list $front_vss $front_vtrip $front_vhead $front_vdd] {
        rect metal2 0 [expr {$y - 0.2}] $front_pitch [expr {$y + 0.2}]
    }

    # Pins
    pin ring  metal4 [expr {$stub_x - 0.2}] 0 [expr {$stub_x + 0.2}] 0.4
    pin y     metal2 [expr {$drain_x - 0.16}] 13.5 [expr {$drain_x + 0.16}] 13.9
    pin vtrip metal2 0 [expr {$front_vtrip - 0.2}] 0.3 [expr {$front_vtrip + 0.2}]
    pin vhead metal2 0 [expr {$front_vhead - 0.2}] 0.3 [expr {$front_vhead + 0.2}]
    pin vdd   metal2 0 [expr {$front_vdd - 0.2}] 0.3 [expr {$front_vdd + 0.2}]
    pin vss   metal2 0 [expr {$front_vss - 0.2}] 0.3 [expr {$front_vss + 0.2}]
    save ico_front
}

# ==============================================================================
# Trip-point replica and shared header
# ==============================================================================
# Same rails as the front ends, so the cell closes the end of their row.

proc draw_ico_trip {} {
    global front_vdd front_vhead front_vss front_vtrip
    begin_cell ico_trip

    # Replica inverter, gate on drain
    set nmos [mos nfet XMtn 1.5 12.0 0.5 0.15 1 {topc 1 botc 0}]
    set pmos [mos pfet XMtp 1.5 15.6 1.0 0.15 1 {topc 0 botc 1}]
    set n_pad [lindex [dict get $nmos top] 0]
    set p_pad [lindex [dict get $pmos bottom] 0]
    rect metal1 [lindex $n_pad 0] [lindex $n_pad 1] [lindex $p_pad 2] [lindex $p_pad 3]
    set gate_y [expr {([lindex $n_pad 3] + [lindex $p_pad 1]) / 2.0}]
    lassign [dict get $nmos strips] n_source n_drain
    lassign [dict get $pmos strips] p_source p_drain
    set drain_x [centre_x $n_drain]
    via1 $drain_x [centre_y $n_drain]
    via1 $drain_x [centre_y $p_drain]
    via1 1.5 $gate_y
    rect metal2 [expr {$drain_x - 0.16}] $front_vtrip [expr {$drain_x + 0.16}] [centre_y $p_drain]

    rect metal1 [lindex $n_source 0] $front_vss [lindex $n_source 2] [lindex $n_source 3]
    via1 [centre_x $n_source] $front_vss
    set tap [dict get $nmos tap]
    rect metal1 [lindex $tap 0] $front_vss [lindex $tap 2] [lindex $tap 3]
    guard_tie $nmos $front_vss
    rect metal1 [lindex $p_source 0] [lindex $p_source 1] [lindex $p_source 2] $front_vhead
    via1 [centre_x $p_source] $front_vhead
    set tap [dict get $pmos tap]
    rect metal1 [lindex $tap 0] [lindex $tap 1] [lindex $tap 2] $front_vdd
    guard_tie $pmos $front_vdd

    # Pull-down while disabled
    set off [mos nfet XMtoff 4.0 12.0 0.5 0.15 1 {topc 1 botc 0}]
    lassign [dict get $off strips] off_drain off_source
    set x [centre_x $off_drain]
    via1 $x [centre_y $off_drain]
    rect metal2 [expr {$x - 0.16}] $front_vtrip [expr {$x + 0.16}] [centre_y $off_drain]
    rect metal1 [lindex $off_source 0] $front_vss [lindex $off_source 2] [lindex $off_source 3]
    via1 [centre_x $off_source] $front_vss
    set tap [dict get $off tap]
    rect metal1 [lindex $tap 0] $front_vss [lindex $tap 2] [lindex $tap 3]
    guard_tie $off $front_vss

    # Header, four fingers of 2 um
    set head [mos pfet XMhead 8.0 14.0 2 0.15 4]
    gate_bar [dict get $head top] 6.34
    gate_bar [dict get $head bottom] 6.34
    set bar_y0 [lindex [bounds [dict get $head bottom]] 1]
    set bar_y1 [lindex [bounds [dict get $head top]] 3]
    rect metal1 6.34 $bar_y0 6.6 $bar_y1
    strap $head 1 14.5
    rect metal2 7.84 14.5 8.16 [expr {$front_vhead + 0.2}]
    set tap [dict get $head tap]
    strap $head 0 13.5 {} [lindex $tap 2]
    guard_tie $head 13.5
    rect metal1 [lindex $tap 0] [lindex $tap 1] [lindex $tap 2] $front_vdd
    guard_tie $head $front_vdd

    # enb to both gates
    set off_pad [lindex [dict get $off top] 0]
    rect metal1 [lindex $off_pad 0] [lindex $off_pad 1] [lindex $off_pad 2] 13.75
    rect metal1 [lindex $off_pad 0] 13.45 6.6 13.75

    # Rails and pins
    foreach y [list $front_vss $front_vtrip $front_vhead $front_vdd] {
        rect metal2 0 [expr {$y - 0.2}] 10.0 [expr {$y + 0.2}]
    }
    pin enb   metal1 5.0 13.45 5.4 13.75
    pin vtrip metal2 9.7 [expr {$front_vtrip - 0.2}] 10.0 [expr {$front_vtrip + 0.2}]
    pin vhead metal2 9.7 [expr {$front_vhead - 0.2}] 10.0 [expr {$front_vhead + 0.2}]
    pin vdd   metal2 9.7 [expr {$front_vdd - 0.2}] 10.0 [expr {$front_vdd + 0.2}]
    pin vss   metal2 9.7 [expr {$front_vss - 0.2}] 10.0 [expr {$front_vss + 0.2}]
    save ico_trip
}

# ==============================================================================
# Ring with its restorer
# ==============================================================================
# Five stages in a row under their node tracks, the front ends above them and
# the replica at the end of that row. Every node track spans the whole row, so
# the wire from n4 back to n0 is as long as every other.

set front_y   13.6
set ring_end  30.0
set trip_x    [expr {5 * $front_pitch}]

proc track_of {node} {
    global track_y track_net
    return [lindex $track_y [lsearch -exact $track_net $node]]
}

proc draw_ico_ring {} {
    global front_pitch front_vdd front_vss front_vtrip front_y gate_x ring_end riser_x stage_pitch
    global stub_x track_net track_y trip_x
    begin_cell ico_ring
    for {set k 0} {$k < 5} {incr k} {
        place ico_stage Xr$k [expr {$k * $stage_pitch}] 0
        place ico_front Xf$k [expr {$k * $front_pitch}] $front_y
    }
    place ico_trip Xtrip $trip_x $front_y

    # Node tracks and shields
    foreach y $track_y net $track_net {
        set x1 [expr {$net eq "vss" ? $ring_end + 0.45 : $ring_end}]
        rect metal3 0 [expr {$y - 0.2}] $x1 [expr {$y + 0.2}]
    }
    for {set k 0} {$k < 5} {incr k} {
        set x0 [expr {$k * $stage_pitch}]
        set input  n$k
        set output n[expr {($k + 1) % 5}]
        via12 [expr {$x0 + $gate_x}] [track_of $input]
        via2 [expr {$x0 + $riser_x}] [track_of $output]
        set x [expr {$k * $front_pitch + $stub_x}]
        via3 $x [track_of $input]
        rect metal4 [expr {$x - 0.2}] [track_of $input] [expr {$x + 0.2}] [expr {$front_y + 0.4}]
        label $input c metal3
    }

    # Supply buses over the rails, vring on metal4 and vss on metal3, each met
    # twice a stage, so every stage sees the same supply
    set vring_bus {-4.5 -2.5}
    set vss_bus   {11.2 12.2}
    rect metal4 0 [lindex $vring_bus 0] [expr {$trip_x + 11.0}] [lindex $vring_bus 1]
    rect metal3 0 [lindex $vss_bus 0] [expr {$trip_x + 11.0}] [lindex $vss_bus 1]
    for {set k 0} {$k < 5} {incr k} {
        foreach dx {1.56 4.44} {
            set x [expr {$k * $stage_pitch + $dx}]
            via23 $x -3.5
            via2 $x 11.7
        }
    }

    # Shields to vss
    set x [expr {$ring_end + 0.3}]
    via2 $x [lindex $track_y 0]
    via2 $x [lindex $track_y end]
    rect metal2 [expr {$x - 0.15}] [expr {[lindex $track_y 0] - 0.2}] [expr {$x + 0.15}] 11.86
    rect metal2 $ring_end 11.54 32.7 11.86

    # Front-end vss rail down to the vss bus at the east end of the replica.
    # Without it the front ends reach vss only through their taps and the
    # substrate. A riser beside a front end would load its a node.
    set x [expr {$trip_x + 9.7}]
    via2 $x 11.7
    rect metal2 [expr {$x - 0.2}] 11.7 [expr {$x + 0.2}] [expr {$front_y + $front_vss + 0.2}]

    # Replica capacitor beside the last stage, bottom plate on vss, top plate
    # up to the vtrip rail
    set trip_cap [generate sky130_fd_pr__cap_mim_m3_1 {w 10 l 10}]
    place $trip_cap XCtrip 38.0 3.0
    rect metal3 32.0 8.0 32.6 9.6
    via2 32.3 9.2
    rect metal2 32.16 9.0 32.7 11.86
    set x 33.4
    set y [expr {$front_y + $front_vtrip}]
    rect metal4 [expr {$x - 0.2}] 7.0 [expr {$x + 0.2}] $y
    via23 $x $y

    # Pins
    pin vring metal2 0 -3.66 0.3 -3.34
    pin vss   metal2 0 11.54 0.3 11.86
    pin vdd   metal2 [expr {$trip_x + 9.7}] [expr {$front_y + $front_vdd - 0.2}] \
                  [expr {$trip_x + 10.0}] [expr {$front_y + $front_vdd + 0.2}]

    # enb from the replica's gates up over the rails and west over the front
    # ends on metal3, the only layer free across them
    set x [expr {$trip_x + 5.0}]
    set y [expr {$front_y + 13.6}]
    set y_enb [expr {$front_y + $front_vdd + 1.2}]
    via12 $x $y
    rect metal3 [expr {$x - 0.2}] $y [expr {$x + 0.2}] [expr {$y_enb + 0.2}]
    rect metal3 -0.6 [expr {$y_enb - 0.2}] [expr {$x + 0.2}] [expr {$y_enb + 0.2}]
    pin enb metal3 -0.6 [expr {$y_enb - 0.2}] -0.2 [expr {$y_enb + 0.2}]

    # b0 out at the west edge on metal3, clear of the first front end's MIM
    set y_b0 [expr {$front_y + 13.5}]
    via2 4.72 $y_b0
    rect metal3 -0.6 [expr {$y_b0 - 0.2}] 4.72 [expr {$y_b0 + 0.2}]
    pin b0 metal3 -0.6 [expr {$y_b0 - 0.2}] -0.2 [expr {$y_b0 + 0.2}]
    save ico_ring
}

# ==============================================================================
# Logic row
# ==============================================================================
# Single-finger devices between a vss rail at y = 0 and a vdd rail at
# y = logic_height, both on metal1. The NMOS gate pad faces up and the PMOS
# pad faces down, so the sources run straight out to the rails, the gate
# joins the pads across the gap and the drains meet on metal2. Cells abut,
# so the rails and the well run through the row.

set logic_height 12.0
set logic_rail   0.24
set nmos_pad     {topc 1 botc 0}
set pmos_pad     {topc 0 botc 1}

# One NMOS over one PMOS at x, their gate pads joined across the gap.
# Returns both devices.
proc logic_column {suffix x wn wp {ln 0.15} {lp 0.15}} {
    global logic_height nmos_pad pmos_pad
    set guard [mos_guard nfet $wn $ln 1 $nmos_pad]
    set nmos [mos nfet XMN$suffix $x [expr {0.7 - [lindex $guard 1]}] $wn $ln 1 $nmos_pad]
    set guard [mos_guard pfet $wp $lp 1 $pmos_pad]
    set pmos [mos pfet XMP$suffix $x [expr {$logic_height - 0.7 - [lindex $guard 3]}] $wp $lp 1 $pmos_pad]
    set n_pad [lindex [dict get $nmos top] 0]
    set p_pad [lindex [dict get $pmos bottom] 0]
    rect metal1 [expr {$x - 0.145}] [lindex $n_pad 1] [expr {$x + 0.145}] [lindex $p_pad 3]
    return [list $nmos $pmos]
}

# Source strip out to its rail and the guard ring tied to the same rail
proc to_rail {device strip rail} {
    set r [lindex [dict get $device strips] $strip]
    rect metal1 [lindex $r 0] [lindex $r 1] [lindex $r 2] $rail
    set tap [dict get $device tap]
    rect metal1 [lindex $tap 0] [lindex $tap 1] [lindex $tap 2] $rail
}

# Metal2 joining two strips, through a via1 on each
proc join_strips {first second {y1 {}} {y2 {}}} {
    if {$y1 eq {}} { set y1 [centre_y $first] }
    if {$y2 eq {}} { set y2 [centre_y $second] }
    set x1 [centre_x $first]
    set x2 [centre_x $second]
    via1 $x1 $y1
    via1 $x2 $y2
    rect metal2 [expr {$x1 - 0.16}] [expr {$y1 - 0.16}] [expr {$x1 + 0.16}] [expr {$y2 + 0.16}]
    rect metal2 [expr {$x1 - 0.16}] [expr {$y2 - 0.16}] [expr {$x2 + 0.16}] [expr {$y2 + 0.16}]
}

proc logic_rails {width} {
    global logic_height logic_rail current_cell cell_width
    set cell_width($current_cell) $width
    rect metal1 0 [expr {-$logic_rail}] $width $logic_rail
    rect metal1 0 [expr {$logic_height - $logic_rail}] $width [expr {$logic_height + $logic_rail}]
}

# Well over the PMOS half of the row, from the cell's left to its right edge
proc logic_well {width pmos} {
    global logic_height
    set well [dict get $pmos well]
    rect nwell 0 [lindex $well 1] $width [expr {$logic_height + 0.5}]
}

# Input taken down from a metal1 stub at (x, y) to a metal2 pin under the
# vss rail, and output taken up from metal2 at x to a pin over the vdd rail
proc input_pin {name x y} {
    via1 $x $y
    rect metal2 [expr {$x - 0.16}] -0.6 [expr {$x + 0.16}] $y
    pin $name metal2 [expr {$x - 0.16}] -0.6 [expr {$x + 0.16}] -0.2
}

proc output_pin {name x y} {
    global logic_height
    rect metal2 [expr {$x - 0.16}] $y [expr {$x + 0.16}] [expr {$logic_height + 0.6}]
    pin $name metal2 [expr {$x - 0.16}] [expr {$logic_height + 0.2}] [expr {$x + 0.16}] [expr {$logic_height + 0.6}]
}

# Gate stub from the column to x_to, where the input leaves downwards
proc gate_stub {name column x_to} {
    lassign $column nmos pmos
    set n_pad [lindex [dict get $nmos top] 0]
    set p_pad [lindex [dict get $pmos bottom] 0]
    set y [expr {([lindex $n_pad 3] + [lindex $p_pad 1]) / 2.0}]
    set x0 [expr {min($x_to, [lindex $n_pad 0])}]
    set x1 [expr {max($x_to, [lindex $n_pad 2])}]
    rect metal1 $x0 [expr {$y - 0.15}] $x1 [expr {$y + 0.15}]
    input_pin $name $x_to $y
    return $y
}

proc logic_inv {name wn wp} {
    global logic_height
    begin_cell $name
    set width 2.6
    set column [logic_column "" 1.5 $wn $wp]
    lassign $column nmos pmos
    to_rail $nmos 0 0
    to_rail $pmos 0 $logic_height
    lassign [dict get $nmos strips] n_source n_drain
    lassign [dict get $pmos strips] p_source p_drain
    join_strips $n_drain $p_drain
    gate_stub a $column 0.35
    output_pin y [centre_x $p_drain] [centre_y $p_drain]
    logic_rails $width
    logic_well $width $pmos
    pin vss metal1 0 -0.24 0.3 0.24
    pin vdd metal1 0 [expr {$logic_height - 0.24}] 0.3 [expr {$logic_height + 0.24}]
    save $name
}

# NAND2 with a on the left column, the upper device of the NMOS stack, and b
# on the right, so both gate stubs reach the cell edges. The output leaves
# upwards on metal2 from the left PMOS drain.
proc logic_nand2 {name wn wp} {
    global logic_height
    begin_cell $name
    set width 5.2
    set column_a [logic_column A 1.5 $wn $wp]
    set column_b [logic_column B 3.9 $wn $wp]
    lassign $column_a nmos_a pmos_a
    lassign $column_b nmos_b pmos_b
    lassign [dict get $nmos_a strips] n_out n_mid_a
    lassign [dict get $nmos_b strips] n_mid_b n_source
    lassign [dict get $pmos_a strips] p_source_a p_out_a
    lassign [dict get $pmos_b strips] p_out_b p_source_b

    to_rail $nmos_b 1 0
    to_rail $pmos_a 0 $logic_height
    to_rail $pmos_b 1 $logic_height
    set tap [dict get $nmos_a tap]
    rect metal1 [lindex $tap 0] [lindex $tap 1] [lindex $tap 2] 0

    # s1 below and the output above the middle of the NMOS strips
    set low  [expr {[centre_y $n_out] - 0.25}]
    set high [expr {[centre_y $n_out] + 0.25}]
    join_strips $n_mid_a $n_mid_b $low $low
    join_strips $n_out $p_out_a $high
    join_strips $p_out_b $p_out_a
    output_pin y [centre_x $p_out_a] [centre_y $p_out_a]
    gate_stub a $column_a 0.35
    gate_stub b $column_b [expr {$width - 0.35}]
    logic_rails $width
    logic_well $width $pmos_a
    pin vss metal1 0 -0.24 0.3 0.24
    pin vdd metal1 0 [expr {$logic_height - 0.24}] 0.3 [expr {$logic_height + 0.24}]
    save $name
}

# Lone NMOS with its drain up on metal2, gate stub to the left
proc logic_nmos {name w} {
    global logic_height nmos_pad
    begin_cell $name
    set width 2.6
    set guard [mos_guard nfet $w 0.15 1 $nmos_pad]
    set nmos [mos nfet XM 1.5 [expr {0.7 - [lindex $guard 1]}] $w 0.15 1 $nmos_pad]
    to_rail $nmos 0 0
    set pad [lindex [dict get $nmos top] 0]
    set y [expr {[lindex $pad 3] + 0.6}]
    rect metal1 [lindex $pad 0] [lindex $pad 1] [lindex $pad 2] [expr {$y + 0.15}]
    rect metal1 0.2 [expr {$y - 0.15}] [lindex $pad 2] [expr {$y + 0.15}]
    input_pin a 0.35 $y
    set drain [lindex [dict get $nmos strips] 1]
    via1 [centre_x $drain] [centre_y $drain]
    output_pin d [centre_x $drain] [centre_y $drain]
    logic_rails $width
    pin vss metal1 0 -0.24 0.3 0.24
    pin vdd metal1 0 [expr {$logic_height - 0.24}] 0.3 [expr {$logic_height + 0.24}]
    save $name
}

# Lone NMOS whose left edge of the guard ring sits at x_left, gate pad up.
# Returns the device, its x and the right edge of its guard ring.
proc row_nmos {name x_left w l} {
    global nmos_pad
    set guard [mos_guard nfet $w $l 1 $nmos_pad]
    set x [expr {$x_left - [lindex $guard 0]}]
    set device [mos nfet $name $x [expr {0.7 - [lindex $guard 1]}] $w $l 1 $nmos_pad]
    return [list $device $x [expr {$x + [lindex $guard 2]}]]
}

# Gate pad of a lone NMOS taken up through the empty upper half, jogged
# right by dx, and on up on metal2 to y_top
proc gate_riser {device dx y_top} {
    global logic_height
    set pad [lindex [dict get $device top] 0]
    set x [centre_x $pad]
    set y [expr {$logic_height - 2.0}]
    rect metal1 [expr {$x - 0.145}] [lindex $pad 1] [expr {$x + 0.145}] [expr {$y + 0.15}]
    rect metal1 [expr {min($x, $x + $dx) - 0.145}] [expr {$y - 0.15}] \
                [expr {max($x, $x + $dx) + 0.145}] [expr {$y + 0.15}]
    via1 [expr {$x + $dx}] $y
    rect metal2 [expr {$x + $dx - 0.16}] $y [expr {$x + $dx + 0.16}] $y_top
    return [expr {$x + $dx}]
}

# Inverter column whose gate leaves from a stub on its left and rises on
# metal2 to y_top. Returns the column, the input x, the output x and the
# right edge of its guard rings.
proc riser_column {suffix x_left wn wp ln lp y_top} {
    global logic_height nmos_pad pmos_pad
    set n_guard [mos_guard nfet $wn $ln 1 $nmos_pad]
    set p_guard [mos_guard pfet $wp $lp 1 $pmos_pad]
    set half [expr {max([lindex $n_guard 2], [lindex $p_guard 2])}]
    set x [expr {$x_left + 0.6 + $half}]
    set column [logic_column $suffix $x $wn $wp $ln $lp]
    lassign $column nmos pmos
    to_rail $nmos 0 0
    to_rail $pmos 0 $logic_height
    set n_pad [lindex [dict get $nmos top] 0]
    set p_pad [lindex [dict get $pmos bottom] 0]
    set y [expr {([lindex $n_pad 3] + [lindex $p_pad 1]) / 2.0}]
    set x_in [expr {$x_left + 0.3}]
    rect metal1 $x_in [expr {$y - 0.15}] [lindex $n_pad 2] [expr {$y + 0.15}]
    via1 $x_in $y
    rect metal2 [expr {$x_in - 0.16}] $y [expr {$x_in + 0.16}] $y_top
    lassign [dict get $nmos strips] n_source n_drain
    lassign [dict get $pmos strips] p_source p_drain
    join_strips $n_drain $p_drain
    set x_out [centre_x $p_drain]
    rect metal2 [expr {$x_out - 0.16}] [centre_y $p_drain] [expr {$x_out + 0.16}] $y_top
    return [list $column $x_in $x_out [expr {$x + $half}]]
}

# Code edge detector. The slow inverter and the delay inverter are columns,
# and the pull-downs and the gate capacitor are lone NMOS. dlb and dl are
# joined on metal3 over the cell, and d, db and tm leave at the top on metal2.
proc logic_edge {name w_pull} {
    global logic_height edge_pins
    begin_cell $name
    set y_dlb [expr {$logic_height + 1.2}]
    set y_dl  [expr {$logic_height + 2.0}]
    set y_top [expr {$logic_height + 3.0}]

    # Slow inverter d -> dlb and delay inverter dlb -> dl
    lassign [riser_column S 0.0 0.42 0.42 8 4 $y_top] slow d_in dlb_out x
    lassign [riser_column L $x 0.42 0.84 0.15 0.15 $y_dlb] delay dlb_in dl_out x
    rect metal2 [expr {$dl_out - 0.16}] $y_dlb [expr {$dl_out + 0.16}] $y_dl

    # Gate capacitor on dlb, drain and source on vss
    lassign [row_nmos XMcd [expr {$x + 0.6}] 2 2] cap x_cap x
    to_rail $cap 0 0
    set r [lindex [dict get $cap strips] 1]
    rect metal1 [lindex $r 0] 0 [lindex $r 2] [lindex $r 3]
    set cap_in [gate_riser $cap 0.0 $y_dlb]

    # Pull-downs tm-x1-vss (d, dlb) and tm-x2-vss (db, dl)
    set pull {}
    foreach device {XMa XMb XMc XMd} {
        lassign [row_nmos $device [expr {$x + 0.6}] $w_pull 0.15] nmos x_device x
        lappend pull $nmos
    }
    lassign $pull a b c d
    set low  [expr {[centre_y [lindex [dict get $a strips] 0]] - 0.25}]
    set high [expr {$low + 0.5}]
    join_strips [lindex [dict get $a strips] 1] [lindex [dict get $b strips] 0] $low $low
    join_strips [lindex [dict get $c strips] 1] [lindex [dict get $d strips] 0] $low $low
    to_rail $b 1 0
    to_rail $d 1 0
    set tap [dict get $a tap]
    rect metal1 [lindex $tap 0] [lindex $tap 1] [lindex $tap 2] 0
    set tap [dict get $c tap]
    rect metal1 [lindex $tap 0] [lindex $tap 1] [lindex $tap 2] 0
    set tm_x {}
    foreach device [list $a $c] {
        set r [lindex [dict get $device strips] 0]
        set x_tm [centre_x $r]
        via1 $x_tm $high
        rect metal2 [expr {$x_tm - 0.16}] [expr {$high - 0.16}] [expr {$x_tm + 0.16}] $y_top
        lappend tm_x $x_tm
    }
    set a_in [gate_riser $a 0.6 $y_top]
    set b_in [gate_riser $b 0.6 $y_dlb]
    set c_in [gate_riser $c 0.6 $y_top]
    set d_in2 [gate_riser $d 0.6 $y_dl]

    # dlb and dl over the cell
    foreach x [list $dlb_out $dlb_in $cap_in $b_in] { via2 $x $y_dlb }
    path metal3 0.4 [list $dlb_out $y_dlb $b_in $y_dlb]
    foreach x [list $dl_out $d_in2] { via2 $x $y_dl }
    path metal3 0.4 [list $dl_out $y_dl $d_in2 $y_dl]

    set width [expr {$x + 0.4}]
    logic_rails $width
    logic_well $width [lindex $slow 1]
    pin d  metal2 [expr {$d_in - 0.16}] [expr {$y_top - 0.4}] [expr {$d_in + 0.16}] $y_top
    pin d  metal2 [expr {$a_in - 0.16}] [expr {$y_top - 0.4}] [expr {$a_in + 0.16}] $y_top
    pin db metal2 [expr {$c_in - 0.16}] [expr {$y_top - 0.4}] [expr {$c_in + 0.16}] $y_top
    foreach x $tm_x {
        pin tm metal2 [expr {$x - 0.16}] [expr {$y_top - 0.4}] [expr {$x + 0.16}] $y_top
    }
    pin vss metal1 0 -0.24 0.3 0.24
    pin vdd metal1 0 [expr {$logic_height - 0.24}] 0.3 [expr {$logic_height + 0.24}]
    save $name
    set edge_pins [dict create width $width d [list $d_in $a_in] db $c_in tm $tm_x]
}

# ==============================================================================
# Control circuitry
# ==============================================================================
# Bypass timer, start-up sink with its timer and level detector, in the logic
# row style with every pin on metal2 at the top of the cell. A gate stub that
# has to cross metal2 inside the cell rises on metal3 and drops to its pin.

proc gate_y {column} {
    lassign $column nmos pmos
    set n_pad [lindex [dict get $nmos top] 0]
    set p_pad [lindex [dict get $pmos bottom] 0]
    return [expr {([lindex $n_pad 3] + [lindex $p_pad 1]) / 2.0}]
}

# Gate stub of a column out to x_to, rising on metal2 (or metal3 when over
# metal2 in the cell) to a pin at the top
proc stub_up {name column x_to {layer metal2}} {
    global logic_height
    set x [centre_x [lindex [dict get [lindex $column 0] top] 0]]
    set y [gate_y $column]
    rect metal1 [expr {min($x, $x_to) - 0.145}] [expr {$y - 0.15}] \
                [expr {max($x, $x_to) + 0.145}] [expr {$y + 0.15}]
    if {$layer eq "metal2"} {
        via1 $x_to $y
        output_pin $name $x_to $y
    } else {
        set y_pin [expr {$logic_height + 0.4}]
        via12 $x_to $y
        rect metal3 [expr {$x_to - 0.2}] $y [expr {$x_to + 0.2}] $y_pin
        via2 $x_to $y_pin
        pin $name metal2 [expr {$x_to - 0.16}] [expr {$y_pin - 0.2}] [expr {$x_to + 0.16}] [expr {$y_pin + 0.2}]
    }
}

proc row_end {name width pmos} {
    global logic_height
    logic_rails $width
    logic_well $width $pmos
    pin vss metal1 0 -0.24 0.3 0.24
    pin vdd metal1 0 [expr {$logic_height - 0.24}] 0.3 [expr {$logic_height + 0.24}]
    save $name
}

# Timer with a short NMOS to vss and two long PMOS in series from vdd, all
# gated by enb, so the output ramps up slowly once enb falls. Used for tm and
# tp.
proc ctl_timer {name} {
    global logic_height pmos_pad
    begin_cell $name
    set guard [mos_guard pfet 0.42 10 1 $pmos_pad]
    set half [lindex $guard 2]
    set x_second [expr {0.3 + $half}]
    set y [expr {$logic_height - 0.7 - [lindex $guard 3]}]
    set second [mos pfet XMc2 $x_second $y 0.42 10 1 $pmos_pad]
    set x_first [expr {$x_second + 2.0 * $half + 0.4}]
    set column [logic_column "" $x_first 1.0 0.42 0.15 10]
    lassign $column nmos pmos
    to_rail $nmos 0 0
    to_rail $second 0 $logic_height
    set tap [dict get $pmos tap]
    rect metal1 [lindex $tap 0] [lindex $tap 1] [lindex $tap 2] $logic_height

    # Output and the node between the PMOS
    lassign [dict get $nmos strips] n_source n_out
    lassign [dict get $pmos strips] p_mid p_out
    join_strips $n_out $p_out
    output_pin out [centre_x $p_out] [centre_y $p_out]
    join_strips [lindex [dict get $second strips] 1] $p_mid

    # Gates. The second PMOS's pad drops into the gap and meets the column's
    # gate there, clear of the guard ring metal between them, and enb rises
    # at the second PMOS.
    set pad2 [lindex [dict get $second bottom] 0]
    set y [gate_y $column]
    rect metal1 [expr {$x_second - 0.145}] [expr {$y - 0.15}] [expr {$x_second + 0.145}] [lindex $pad2 3]
    rect metal1 [expr {$x_second - 0.145}] [expr {$y - 0.15}] [expr {$x_first + 0.145}] [expr {$y + 0.15}]
    via1 $x_second $y
    output_pin g $x_second $y
    row_end $name [expr {$x_first + $half + 0.3}] $pmos
}

# First bypass gate: NOR of pre and tm, the tm pair long
proc ctl_bypass_nor {name} {
    global logic_height
    begin_cell $name
    set column_p [logic_column P 1.5 0.42 0.42]
    set column_t [logic_column T 4.6 0.42 0.42 2 2]
    lassign $column_p nmos_p pmos_p
    lassign $column_t nmos_t pmos_t
    to_rail $nmos_p 0 0
    to_rail $nmos_t 0 0
    to_rail $pmos_p 0 $logic_height
    set tap [dict get $pmos_t tap]
    rect metal1 [lindex $tap 0] [lindex $tap 1] [lindex $tap 2] $logic_height

    # tn between the PMOS, bypb from both NMOS up to the long PMOS
    join_strips [lindex [dict get $pmos_p strips] 1] [lindex [dict get $pmos_t strips] 0]
    set out_t [lindex [dict get $nmos_t strips] 1]
    join_strips [lindex [dict get $nmos_p strips] 1] $out_t
    set p_out [lindex [dict get $pmos_t strips] 1]
    join_strips $out_t $p_out
    output_pin bypb [centre_x $p_out] [centre_y $p_out]

    stub_up pre $column_p 0.6
    stub_up tm $column_t [expr {[centre_x $p_out] + 0.85}]
    row_end $name [expr {[centre_x $p_out] + 1.4}] $pmos_t
}

proc ctl_inv {name wn wp} {
    global logic_height
    begin_cell $name
    set column [logic_column "" 1.5 $wn $wp]
    lassign $column nmos pmos
    to_rail $nmos 0 0
    to_rail $pmos 0 $logic_height
    lassign [dict get $nmos strips] n_source n_drain
    lassign [dict get $pmos strips] p_source p_drain
    join_strips $n_drain $p_drain
    output_pin y [centre_x $p_drain] [centre_y $p_drain]
    stub_up a $column 0.35
    row_end $name 2.6 $pmos
}

# NOR3 with a next to vdd in the PMOS stack. s1 joins low and s2 high on the
# PMOS strips, and the output leaves the last PMOS low and to the right.
proc ctl_nor3 {name wn wp} {
    global logic_height
    begin_cell $name
    set columns {}
    foreach suffix {A B C} x {1.5 3.9 6.3} {
        lappend columns [logic_column $suffix $x $wn $wp]
    }
    lassign $columns column_a column_b column_c
    lassign $column_a nmos_a pmos_a
    lassign $column_b nmos_b pmos_b
    lassign $column_c nmos_c pmos_c
    to_rail $pmos_a 0 $logic_height
    to_rail $nmos_a 0 0
    to_rail $nmos_b 1 0
    to_rail $nmos_c 0 0
    foreach device [list $pmos_b $pmos_c] {
        set tap [dict get $device tap]
        rect metal1 [lindex $tap 0] [lindex $tap 1] [lindex $tap 2] $logic_height
    }

    set p_centre [centre_y [lindex [dict get $pmos_a strips] 0]]
    set low  [expr {$p_centre - 0.25}]
    set high [expr {$p_centre + 0.25}]
    join_strips [lindex [dict get $pmos_a strips] 1] [lindex [dict get $pmos_b strips] 0] $low $low
    join_strips [lindex [dict get $pmos_b strips] 1] [lindex [dict get $pmos_c strips] 0] $high $high

    # Output: the three NMOS drains, up to the last PMOS and out to the right
    set n_out_c [lindex [dict get $nmos_c strips] 1]
    join_strips [lindex [dict get $nmos_a strips] 1] $n_out_c
    via1 [centre_x [lindex [dict get $nmos_b strips] 0]] [centre_y $n_out_c]
    set p_out [lindex [dict get $pmos_c strips] 1]
    join_strips $n_out_c $p_out {} $low
    set x_out [expr {[centre_x $p_out] + 0.8}]
    rect metal2 [centre_x $p_out] [expr {$low - 0.16}] [expr {$x_out + 0.16}] [expr {$low + 0.16}]
    output_pin y $x_out [expr {$low - 0.16}]

    stub_up a $column_a 0.6
    stub_up b $column_b 2.7 metal3
    stub_up c $column_c 5.1 metal3
    row_end $name [expr {$x_out + 0.6}] $pmos_c
}

# Lone NMOS with its gate and drain pins at the top. dx moves the gate's
# riser clear of the drain's.
proc ctl_nmos {name w l dx} {
    global logic_height
    begin_cell $name
    lassign [row_nmos XM 0.3 $w $l] nmos x x_right
    to_rail $nmos 0 0
    set drain [lindex [dict get $nmos strips] 1]
    via1 [centre_x $drain] [centre_y $drain]
    output_pin d [centre_x $drain] [centre_y $drain]
    set x_gate [gate_riser $nmos $dx [expr {$logic_height + 0.6}]]
    pin g metal2 [expr {$x_gate - 0.16}] [expr {$logic_height + 0.2}] [expr {$x_gate + 0.16}] [expr {$logic_height + 0.6}]
    logic_rails [expr {$x_right + 0.3}]
    pin vss metal1 0 -0.24 0.3 0.24
    pin vdd metal1 0 [expr {$logic_height - 0.24}] 0.3 [expr {$logic_height + 0.24}]
    save $name
}

# Mirror of the level detector: lref diode and lvl output, gates joined over
# the devices, where the diode's drain meets them
proc ctl_mirror {name} {
    global logic_height
    begin_cell $name
    lassign [row_nmos XMld 0.3 2 2] diode x_d x
    lassign [row_nmos XMlm [expr {$x + 0.6}] 2 2] mirror x_m x
    to_rail $diode 0 0
    to_rail $mirror 0 0
    set y [expr {$logic_height - 2.0}]
    set pad_d [lindex [dict get $diode top] 0]
    set pad_m [lindex [dict get $mirror top] 0]
    foreach pad [list $pad_d $pad_m] {
        set xc [centre_x $pad]
        rect metal1 [expr {$xc - 0.145}] [lindex $pad 1] [expr {$xc + 0.145}] [expr {$y + 0.15}]
    }
    set lref [lindex [dict get $diode strips] 1]
    set x_lref [centre_x $lref]
    rect metal1 [expr {$x_d - 0.145}] [expr {$y - 0.15}] [expr {$x_m + 0.145}] [expr {$y + 0.15}]
    via1 $x_lref [centre_y $lref]
    via1 $x_lref $y
    output_pin lref $x_lref [centre_y $lref]
    set lvl [lindex [dict get $mirror strips] 1]
    via1 [centre_x $lvl] [centre_y $lvl]
    output_pin lvl [centre_x $lvl] [centre_y $lvl]
    logic_rails [expr {$x + 0.3}]
    pin vss metal1 0 -0.24 0.3 0.24
    pin vdd metal1 0 [expr {$logic_height - 0.24}] 0.3 [expr {$logic_height + 0.24}]
    save $name
}

# Units of the level detector, single fingers of the DAC's w=0.5 l=0.5 PMOS
# with the gate pad down: count_a on gate ga (drain da), count_b on gate gb
# (drain db). Gates join on metal1 under the row and rise on metal3.
proc ctl_units {name count_a count_b} {
    global logic_height pmos_pad
    begin_cell $name
    set guard [mos_guard pfet 0.5 0.5 1 $pmos_pad]
    set pitch [expr {[lindex $guard 2] - [lindex $guard 0] + 0.3}]
    set y [expr {$logic_height - 0.7 - [lindex $guard 3]}]
    set x [expr {0.6 - [lindex $guard 0]}]
    set groups {}
    foreach count [list $count_a $count_b] suffix {a b} {
        set units {}
        for {set k 0} {$k < $count} {incr k} {
            set unit [mos pfet XM$suffix$k $x $y 0.5 0.5 1 $pmos_pad]
            to_rail $unit 0 $logic_height
            lappend units $unit
            set x [expr {$x + $pitch}]
        }
        lappend groups $units
        set x [expr {$x + 0.6}]
    }
    set width [expr {$x - 0.6 - $pitch + [lindex $guard 2] + 0.3}]
    set x_pins {}
    foreach units $groups gate {ga gb} drain {da db} {
        set first [lindex [dict get [lindex $units 0] bottom] 0]
        set last [lindex [dict get [lindex $units end] bottom] 0]
        set y_bar [expr {[lindex $first 1] - 1.4}]
        foreach unit $units {
            set pad [lindex [dict get $unit bottom] 0]
            set xc [centre_x $pad]
            rect metal1 [expr {$xc - 0.145}] [expr {$y_bar - 0.15}] [expr {$xc + 0.145}] [lindex $pad 3]
        }
        rect metal1 [expr {[centre_x $first] - 0.145}] [expr {$y_bar - 0.15}] \
                    [expr {[centre_x $last] + 0.145}] [expr {$y_bar + 0.15}]
        set strips {}
        foreach unit $units { lappend strips [lindex [dict get $unit strips] 1] }
        set y_d [centre_y [lindex $strips 0]]
        foreach r $strips { via1 [centre_x $r] $y_d }
        rect metal2 [expr {[centre_x [lindex $strips 0]] - 0.16}] [expr {$y_d - 0.16}] \
                    [expr {[centre_x [lindex $strips end]] + 0.16}] [expr {$y_d + 0.16}]
        output_pin $drain [centre_x [lindex $strips end]] $y_d
        set x_gate [expr {[centre_x $first] + 0.42}]
        set y_gate $y_bar
        set y_pin [expr {$logic_height + 0.4}]
        via12 $x_gate $y_gate
        rect metal3 [expr {$x_gate - 0.2}] $y_gate [expr {$x_gate + 0.2}] $y_pin
        via2 $x_gate $y_pin
        pin $gate metal2 [expr {$x_gate - 0.16}] [expr {$y_pin - 0.2}] [expr {$x_gate + 0.16}] [expr {$y_pin + 0.2}]
        lappend x_pins $x_gate
    }
    logic_rails $width
    rect nwell 0 [expr {$y + [lindex $guard 1] - 0.2}] $width [expr {$logic_height + 0.5}]
    pin vss metal1 0 -0.24 0.3 0.24
    pin vdd metal1 0 [expr {$logic_height - 0.24}] 0.3 [expr {$logic_height + 0.24}]
    save $name
}

# ==============================================================================
# Centre DAC
# ==============================================================================
# Built by ico_dac into its own cell, with its pins on the west edge. Its own
# procs carry the prefix dac_, and it shares the paint, contact and device
# helpers above.

# ------------------------------------------------------------------------------
# Contacts
# ------------------------------------------------------------------------------

proc dac_mcon {x y} {
    rect locali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect metal1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
    rect viali  [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# ==============================================================================
# Unit array
# ==============================================================================
# Every unit is one finger of w=0.5 l=0.5 in a row of the generator's pfet. A
# row holds 64 drains of two fingers each between vdd sources, with a dummy
# finger at each end. Rows face each other in pairs: the sources of two pairs
# share a tap and vdd rail, and the drains of a pair rise into the channel
# between its two rows, where each drain net has its own metal2 track.

proc dac_pitch {} { return 0.79 }

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# Binary units, the minimum current and both pump replicas share the gate line
# and sit in one array, placed so that the centroid of every net is the centre
# of the array. Whole rows of s5, s4, s3, s2 and vring are spread over the lower
# half and mirrored in the upper half. The six middle rows hold the smaller
# nets, each point-mirrored about the centre (row r, slot s to row 41 - r, slot
# 63 - s), so a linear gradient in any direction gives every bit and replica
# the same error as the whole DAC and the steps stay binary. What cannot be
# mirrored whole sits at the centre: ri0, both units of ri1 and one unit of
# iri alone at the gap in rows 20 and 21, the odd slots of rp0 and iri beside
# them. Only the odd slot of irp is at the east end of row 21, which moves the
# centroid of irp by 3.4 um. The reference diode (ib) and the spare slots
# carry no ratio, so they swap places in the mirrored row and stay at the
# ends. Spare slots and the end fingers are dummies with gate, source and drain
# on vdd, so the edge units see the same neighbours as the inner ones.

proc dac_whole_rows {} {
    return {s5 s4 vring s5 s3 s5 s4 s5 vring s2 s5 s4 s5 s3 s5 vring s4 s5}
}

# Runs of {net slots} from west to east. A middle row is split at the centre,
# where the two halves end in a single unit each ({single net}).
proc dac_middle_rows {} {
    return {
        18 {{ib 13} {irp 7} {rp1 1} {rp2 2} {rp3 4} {rp4 8} {rp5 16} {spare 13}}
        19 {{spare 12} {iri 3} {ri2 1} {ri3 2} {ri4 4} {ri5 8} {s0 16} {vring 18}}
        20 {{spare 1} {s1 16} {vring 14} {rp0 1} {single ri0} {single ri1} {vring 16} {s1 16}}
        21 {{s1 16} {vring 16} {single ri1} {single iri} {iri 1} {vring 14} {s1 16} {irp 1}}
        22 {{vring 18} {s0 16} {ri5 8} {ri4 4} {ri3 2} {ri2 1} {iri 3} {spare 12}}
        23 {{ib 13} {rp5 16} {rp4 8} {rp3 4} {rp2 2} {rp1 1} {irp 7} {spare 13}}
    }
}

proc dac_row_runs {index} {
    set middle [dac_middle_rows]
    if {[dict exists $middle $index]} { return [dict get $middle $index] }
    if {$index < 18} {
        return [list [list [lindex [dac_whole_rows] $index] 64]]
    }
    return [list [list [lindex [dac_whole_rows] [expr {41 - $index}]] 64]]
}

# Gate and contact nets of one row, one segment (generator cell) per list
proc dac_row_nets {runs} {
    set segments {}
    set gates {vdd}
    set contacts {vdd vdd}
    foreach run $runs {
        lassign $run net count
        if {$net eq "single" && [llength $segments] == 0} {
            lappend gates gl
            lappend contacts $count
            lappend segments [list $gates $contacts]
            set gates {}
            set contacts {}
            continue
        }
        if {$net eq "single"} {
            set gates {gl}
            set contacts [list $count vdd]
            continue
        }
        switch $net {
            spare   { set gate vdd; set drain vdd }
            ib      { set gate ib;  set drain ib }
            default { set gate gl;  set drain $net }
        }
        for {set k 0} {$k < $count} {incr k} {
            lappend gates $gate $gate
            lappend contacts $drain vdd
        }
    }
    lappend gates vdd
    lappend contacts vdd
    lappend segments [list $gates $contacts]
    return $segments
}

# ------------------------------------------------------------------------------
# One row
# ------------------------------------------------------------------------------
# Heights are given in the generator's own frame (diffusion from -0.43 to 0.07,
# gate pads above it) and turned over for the rows that face down.

proc dac_y {row local} {
    return [expr {[dict get $row y0] + [dict get $row sign] * $local}]
}

proc dac_lrect {row layer x0 l0 x1 l1} {
    rect $layer $x0 [dac_y $row $l0] $x1 [dac_y $row $l1]
}

proc dac_track_local {k} { return [expr {-0.18 + 0.42 * $k}] }

# Drain nets of a row, the largest first, so that it takes the track over the
# diffusion and needs no riser
proc dac_row_tracks {segments} {
    set count [dict create]
    foreach segment $segments {
        foreach net [lindex $segment 1] {
            if {$net ne "vdd"} { dict incr count $net }
        }
    }
    set order {}
    dict for {net n} $count { lappend order [list $net $n] }
    set tracks {}
    foreach item [lsort -integer -decreasing -index 1 [lsort -index 0 $order]] {
        lappend tracks [lindex $item 0]
    }
    return $tracks
}

proc dac_row_draw {index segments flip yd gl_x} {
    set pitch [dac_pitch]
    set row [dict create sign [expr {$flip ? -1 : 1}] \
                         y0 [expr {$flip ? $yd + 0.07 : $yd + 0.43}]]

    # Generator cells
    set count [llength $segments]
    set fingers {}
    set contacts {}
    set k 0
    foreach segment $segments {
        lassign $segment gates nets
        set nf [llength $gates]
        set width [expr {$nf * $pitch + 0.29}]
        set x [expr {$count == 1 ? 0.0 : (2 * $k - 1) * ($width / 2.0 + 0.135)}]
        set cell [generate sky130_fd_pr__pfet_01v8 \
            [list w 0.5 l 0.5 nf $nf m 1 guard 0 topc 1 botc 0 viagate 0]]
        place $cell XU${index}_$k $x [dict get $row y0] [expr {$flip ? "v" : 0}]
        for {set j 0} {$j < $nf} {incr j} {
            lappend fingers [list [expr {$x + ($j + 0.5 - $nf / 2.0) * $pitch}] [lindex $gates $j]]
        }
        for {set j 0} {$j <= $nf} {incr j} {
            lappend contacts [list [expr {$x + ($j - $nf / 2.0) * $pitch}] [lindex $nets $j]]
        }
        incr k
    }

    # Gate bars, one for each run of the same gate net
    set first 0
    set total [llength $fingers]
    for {set j 1} {$j <= $total} {incr j} {
        set net [lindex $fingers $first 1]
        if {$j < $total && [lindex $fingers $j 1] eq $net} { continue }
        set x0 [expr {[lindex $fingers $first 0] - 0.25}]
        set x1 [expr {[lindex $fingers [expr {$j - 1}] 0] + 0.25}]
        dac_lrect $row locali $x0 0.305 $x1 0.475
        if {$net eq "vdd" && $first == 0} {
            dac_lrect $row locali [expr {$x0 - 0.23}] 0.0 $x0 0.475
        } elseif {$net eq "vdd" && $j == $total} {
            dac_lrect $row locali $x1 0.0 [expr {$x1 + 0.23}] 0.475
        }
        set first $j
    }

    # Diode connection of the reference units
    foreach contact $contacts {
        lassign $contact x net
        if {$net eq "ib"} {
            dac_lrect $row locali [expr {$x - 0.145}] 0.0 [expr {$x + 0.145}] 0.475
        }
    }

    # Sources down to the vdd rail, drains up to their tracks
    set tracks [dac_row_tracks $segments]
    set east [dict create]
    foreach contact $contacts {
        lassign $contact x net
        if {$net eq "vdd"} {
            dac_lrect $row metal1 [expr {$x - 0.115}] -0.85 [expr {$x + 0.115}] -0.43
            continue
        }
        set local [dac_track_local [lsearch -exact $tracks $net]]
        if {$local > -0.18} {
            dac_lrect $row metal1 [expr {$x - 0.115}] 0.0 [expr {$x + 0.115}] $local
        }
        via1 $x [dac_y $row $local]
        dict set east $net $x
    }

    # Gate line out to the east, over the dummies at the end of the row
    for {set j [expr {$total - 1}]} {$j >= 0 && [lindex $fingers $j 1] ne "gl"} {incr j -1} {}
    set x [lindex $fingers $j 0]
    set y [dac_y $row 0.39]
    if {$x ne ""} {
        rect viali  [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
        rect metal1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$gl_x + 0.13}] [expr {$y + 0.145}]
        via1 $gl_x $y
    }

    # Tracks reach the west edge of the array
    set result {}
    foreach net $tracks {
        set y [dac_y $row [dac_track_local [lsearch -exact $tracks $net]]]
        lappend result [list $net $y [expr {[dict get $east $net] + 0.16}]]
    }
    return $result
}

# ------------------------------------------------------------------------------
# Rows, taps and rails
# ------------------------------------------------------------------------------
# A dummy row closes each end of the array. Channel heights follow the number
# of tracks in the pair, with 0.48 um between the last tracks of its two rows.

proc dac_dummy_segments {} {
    set gates [lrepeat 130 vdd]
    set nets  [lrepeat 131 vdd]
    return [list [list $gates $nets]]
}

proc dac_array {y_base x_west x_east gl_x} {
    set rows {}
    lappend rows [list D0 [dac_dummy_segments] 1]
    for {set r 0} {$r < 42} {incr r} {
        lappend rows [list $r [dac_row_nets [dac_row_runs $r]] [expr {$r % 2}]]
    }
    lappend rows [list D1 [dac_dummy_segments] 0]

    # Heights
    set yd $y_base
    set previous {}
    set rails {}
    set placed {}
    foreach row $rows {
        lassign $row index segments flip
        if {$previous ne ""} {
            lassign $previous p_index p_segments p_flip p_yd
            if {$p_flip} {
                set yd [expr {$p_yd + 1.45}]
                lappend rails [expr {$p_yd + 0.975}]
            } else {
                set n_a [llength [dac_row_tracks $p_segments]]
                set n_b [llength [dac_row_tracks $segments]]
                set gap [expr {max(1.68, 0.42 * ($n_a + $n_b - 2) + 0.48)}]
                set yd [expr {$p_yd + $gap}]
            }
        }
        set previous [list $index $segments $flip $yd]
        lappend placed $previous
    }

    # Rows
    set tracks {}
    foreach row $placed {
        lassign $row index segments flip yd
        lappend tracks {*}[dac_row_draw $index $segments $flip $yd $gl_x]
    }

    # Taps and rails between facing sources
    foreach y $rails {
        rect nsd -52.4 [expr {$y - 0.205}] 52.4 [expr {$y + 0.205}]
        rect nsc -52.28 [expr {$y - 0.085}] 52.28 [expr {$y + 0.085}]
        rect locali -52.36 [expr {$y - 0.085}] 52.36 [expr {$y + 0.085}]
        rect viali -52.1 [expr {$y - 0.085}] 52.1 [expr {$y + 0.085}]
        rect metal1 $x_west [expr {$y - 0.205}] $x_east [expr {$y + 0.205}]
        rect metal2 $x_west [expr {$y - 0.205}] $x_east [expr {$y + 0.205}]
        for {set x -50.0} {$x <= 50.0} {set x [expr {$x + 4.0}]} {
            rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
        }
    }

    # Well
    set y0 [expr {[lindex $placed 0 3] - 0.6}]
    set y1 [expr {[lindex $placed end 3] + 1.1}]
    rect nwell -52.8 $y0 52.8 $y1

    return [dict create tracks $tracks rails $rails y0 $y0 y1 $y1]
}

# ------------------------------------------------------------------------------
# Generated shapes
# ------------------------------------------------------------------------------
# The switches, the resistor and the capacitor are wired from the shapes the
# generator drew, read back from the cell written to the working folder.

# Rectangle after a quarter turn clockwise, as Magic's orientation 90
proc dac_turn {r} {
    lassign $r x0 y0 x1 y1
    return [list $y0 [expr {-$x1}] $y1 [expr {-$x0}]]
}

# Switch transistor with l = 0.15 and its diffusion's lower left corner at
# (x, y). Returns its metal1 strips from the left, gate pads (above and below,
# interleaved by the generator when there is more than one finger) and its
# diffusion.
proc dac_switch {type name x y w nf} {
    set cell [generate sky130_fd_pr__${type}_01v8 \
        [list w $w l 0.15 nf $nf m 1 guard 0 topc 0 botc 1 viagate 0]]
    set diff_layer [expr {$type eq "pfet" ? "pdiff" : "ndiff"}]
    set gate_layer [expr {$type eq "pfet" ? "pmos" : "nmos"}]
    set diff [bounds [cell_rects $cell [list $diff_layer $gate_layer]]]
    set dx [expr {$x - [lindex $diff 0]}]
    set dy [expr {$y - [lindex $diff 1]}]
    place $cell $name $dx $dy
    set strips {}
    foreach r [lsort -real -index 0 [cell_rects $cell {pdiffc ndiffc}]] {
        lappend strips [shift [grow $r 0.03 0.06] $dx $dy]
    }
    set pads {}
    foreach r [lsort -real -index 0 [cell_rects $cell polycont]] {
        lappend pads [shift [grow $r 0.08 0] $dx $dy]
    }
    return [dict create strips $strips pads $pads diff [shift $diff $dx $dy]]
}

# Gate pads joined in local interconnect below the diffusion, the pads above
# brought round the left end. Returns the join point below, left of the device.
proc dac_gate_join {device {reach 0.6}} {
    set diff [dict get $device diff]
    set below {}
    set above {}
    foreach pad [dict get $device pads] {
        if {[lindex $pad 1] < [lindex $diff 1]} { lappend below $pad } else { lappend above $pad }
    }
    set low [bounds $below]
    set x_left [expr {[lindex $diff 0] - $reach}]
    rect locali $x_left [lindex $low 1] [lindex $low 2] [lindex $low 3]
    if {[llength $above]} {
        set high [bounds $above]
        rect locali $x_left [lindex $high 1] [lindex $high 2] [lindex $high 3]
        rect locali $x_left [lindex $low 1] [expr {$x_left + 0.17}] [lindex $high 3]
    }
    return [list [expr {$x_left + 0.085}] [centre_y $low]]
}

# ==============================================================================
# Buses and code switches
# ==============================================================================
# Each drain net leaves the array on its tracks to a metal3 bus west of it.
# vring, irp and iri run down the west edge of the cell and collect the switch
# drains. The bit buses run down to the switches below, one band a bit, where
# the three switches of the bit share the gate line db.

proc dac_bus_x {x_west} {
    set buses [dict create vring [expr {$x_west + 1.0}] irp [expr {$x_west + 2.8}] \
                           iri [expr {$x_west + 3.8}] ib [expr {$x_west + 4.8}]]
    set x [expr {$x_west + 5.8}]
    foreach bit {5 4 3 2 1 0} {
        foreach net [list s$bit rp$bit ri$bit] {
            dict set buses $net $x
            set x [expr {$x + 0.8}]
        }
    }
    return $buses
}

proc dac_bus_width {net} {
    switch $net {
        vring   { return 2.0 }
        irp - iri - ib { return 0.6 }
        default { return 0.4 }
    }
}

# Tracks out of the array, each ending on its bus. Returns the vertical span
# each bus needs so far.
proc dac_tracks {tracks buses} {
    set span [dict create]
    foreach track $tracks {
        lassign $track net y x_east
        set x [dict get $buses $net]
        rect metal2 [expr {$x - 0.185}] [expr {$y - 0.13}] $x_east [expr {$y + 0.13}]
        via2 $x $y x
        if {[dict exists $span $net]} {
            lassign [dict get $span $net] y0 y1
            dict set span $net [list [expr {min($y0, $y)}] [expr {max($y1, $y)}]]
        } else {
            dict set span $net [list $y $y]
        }
    }
    return $span
}

# ------------------------------------------------------------------------------
# Switch bands
# ------------------------------------------------------------------------------
# Sizes from the schematic, by bit: w and fingers of XS, then w of XSP and XSI.
# The strips rise to bars over the devices in the order XS, XSP, XSI, drain
# before source.

proc dac_switch_sizes {} {
    return {
        5 {8 4 4 2}
        4 {8 2 2 1}
        3 {8 1 1 1}
        2 {4 1 1 1}
        1 {2 1 1 1}
        0 {2 1 1 1}
    }
}

proc dac_switch_bands {x_west x_left y_top x_vdd buses} {
    set span [dict create]
    set y_band $y_top
    set tap_x0 [expr {$x_left - 1.2}]
    set tap_x1 [expr {$x_left + 8.6}]
    dict for {bit sizes} [dac_switch_sizes] {
        lassign $sizes w nf w_p w_i
        set height [expr {1.115 + max($w, 2.56) + 0.6}]
        set y_b [expr {$y_band - $height}]
        set y_d [expr {$y_b + 1.115}]

        # Tap and vdd rail
        rect nsd $tap_x0 $y_b $tap_x1 [expr {$y_b + 0.41}]
        rect nsc [expr {$tap_x0 + 0.12}] [expr {$y_b + 0.12}] [expr {$tap_x1 - 0.12}] [expr {$y_b + 0.29}]
        rect locali [expr {$tap_x0 + 0.04}] [expr {$y_b + 0.12}] [expr {$tap_x1 - 0.04}] [expr {$y_b + 0.29}]
        rect viali [expr {$tap_x0 + 0.3}] [expr {$y_b + 0.12}] [expr {$tap_x1 - 0.3}] [expr {$y_b + 0.29}]
        rect metal1 [expr {$tap_x0 + 0.2}] [expr {$y_b + 0.06}] $x_vdd [expr {$y_b + 0.35}]

        # Switches
        set x $x_left
        set devices {}
        foreach {name width fingers} [list XS$bit $w $nf XSP$bit $w_p 1 XSI$bit $w_i 1] {
            set device [dac_switch pfet $name $x $y_d $width $fingers]
            lappend devices $device
            set x [expr {[lindex [dict get $device diff] 2] + 1.0}]
        }

        # Gate line
        set join [dac_gate_join [lindex $devices 0]]
        set last [lindex [dict get [lindex $devices end] pads] end]
        rect locali [expr {[lindex $join 0] - 0.085}] [lindex $last 1] [lindex $last 2] [lindex $last 3]
        lassign $join x_g y_g
        dac_mcon $x_g $y_g
        via1 $x_g $y_g
        rect metal2 $x_west [expr {$y_g - 0.13}] [expr {$x_g + 0.16}] [expr {$y_g + 0.13}]
        dict set span db$bit [list $x_west $y_g]

        # Drains and sources to their bars
        set bar 0
        foreach device $devices drain {vring irp iri} source [list s$bit rp$bit ri$bit] {
            set k 0
            set xs {{} {}}
            foreach strip [dict get $device strips] {
                set side [expr {$k % 2}]
                set y [expr {$y_d + 0.3 + 0.42 * ($bar + $side)}]
                if {[lindex $strip 3] < $y + 0.16} {
                    rect metal1 [lindex $strip 0] [lindex $strip 1] [lindex $strip 2] [expr {$y + 0.16}]
                }
                via1 [centre_x $strip] $y
                lset xs $side [concat [lindex $xs $side] [centre_x $strip]]
                incr k
            }
            foreach net [list $drain $source] side {0 1} {
                set y [expr {$y_d + 0.3 + 0.42 * ($bar + $side)}]
                set bus [dict get $buses $net]
                set strip_xs [lindex $xs $side]
                set x0 [expr {min($bus - 0.185, [tcl::mathfunc::min {*}$strip_xs] - 0.16)}]
                set x1 [expr {max($bus + 0.185, [tcl::mathfunc::max {*}$strip_xs] + 0.16)}]
                rect metal2 $x0 [expr {$y - 0.13}] $x1 [expr {$y + 0.13}]
                via2 $bus $y x
                dict lappend span $net $y
            }
            incr bar 2
        }
        set y_band $y_b
    }

    # Well over the switches
    rect nwell [expr {$tap_x0 - 0.2}] [expr {$y_band - 0.2}] [expr {$tap_x1 + 0.2}] [expr {$y_top + 0.1}]
    return [list $y_band $span]
}

# ==============================================================================
# Gate-line filter
# ==============================================================================
# Rf is 32 straight bars of 100 um in one guard ring, joined end to end, so its
# two ends (ib at the bottom bar, gl at the top bar) are both at the west end.
# The generator draws the bars upright; the cell is turned a quarter clockwise.

proc dac_resistor {name x_west y_top} {
    set cell [generate sky130_fd_pr__res_high_po_0p35 \
        [list w 0.35 l 100 nx 32 m 1 guard 1 viagr 100]]
    set all [bounds [cell_rects $cell {locali psubdiff pwell}]]
    set turned [dac_turn $all]
    set dx [expr {$x_west - [lindex $turned 0]}]
    set dy [expr {$y_top - [lindex $turned 3]}]
    place $cell $name $dx $dy 90

    # Head metal of each bar, bottom bar first
    set heads [cell_rects $cell xpolycontact]
    set ends {}
    set tap {}
    foreach r [cell_rects $cell viali] {
        set inside 0
        foreach head $heads {
            if {[lindex $r 0] >= [lindex $head 0] && [lindex $r 2] <= [lindex $head 2] &&
                [lindex $r 1] >= [lindex $head 1] && [lindex $r 3] <= [lindex $head 3]} {
                set inside 1
            }
        }
        if {$inside} {
            lappend ends [shift [dac_turn [grow $r 0.03 0.06]] $dx $dy]
        } else {
            lappend tap [shift [dac_turn $r] $dx $dy]
        }
    }
    set west {}
    set east {}
    set middle [expr {[centre_x [shift $turned $dx $dy]]}]
    foreach r [lsort -real -index 1 $ends] {
        if {[centre_x $r] < $middle} { lappend west $r } else { lappend east $r }
    }

    # Bars in series
    set count [llength $west]
    for {set k 0} {$k < $count - 1} {incr k} {
        set side [expr {$k % 2 ? $west : $east}]
        set a [lindex $side $k]
        set b [lindex $side [expr {$k + 1}]]
        rect metal1 [lindex $a 0] [lindex $a 1] [lindex $a 2] [lindex $b 3]
    }

    # Guard ring metal is on the bottom side once turned
    return [dict create ib [lindex $west 0] gl [lindex $west end] \
                        tap [grow [bounds $tap] 0.06 0.03] \
                        outline [shift $turned $dx $dy]]
}

# ------------------------------------------------------------------------------
# Filter capacitor
# ------------------------------------------------------------------------------
# Cf is a 4 x 4 array of MIM plates over the unit array and Rf, top plates on
# gl. Each column's top plates share a metal4 spine from the generator; bars
# above and below the array join the spines clear of the bottom-plate strips.
# The bottom plates are merged into one metal3 sheet on vdd, which shields the
# array from the gl plate above and feeds the vdd rails from both ends.

proc dac_cap {name x0 y0 w l sheet_x0 sheet_x1} {
    set cell [generate sky130_fd_pr__cap_mim_m3_1 [list w $w l $l nx 4 ny 4]]
    set plates [bounds [cell_rects $cell mimcap]]
    set dx [expr {$x0 - [lindex $plates 0]}]
    set dy [expr {$y0 - [lindex $plates 1]}]
    place $cell $name $dx $dy
    lassign [shift $plates $dx $dy] px0 py0 px1 py1

    # Bottom-plate sheet
    rect metal3 $sheet_x0 [expr {$py0 - 0.2}] $sheet_x1 [expr {$py1 + 0.2}]

    # Spines out to the bars
    set top [expr {$py1 + 1.1}]
    set bottom [expr {$py0 - 1.1}]
    for {set k 0} {$k < 4} {incr k} {
        set x [expr {$px0 + $k * ($w + 3.06) + $w / 2.0}]
        rect metal4 [expr {$x - 0.26}] [expr {$py1 + 0.7}] [expr {$x + 0.26}] $top
        rect metal4 [expr {$x - 0.26}] $bottom [expr {$x + 0.26}] [expr {$py0 - 0.7}]
    }
    rect metal4 [expr {$px0 + $w / 2.0 - 0.26}] $top [expr {$px1 - $w / 2.0 + 0.26}] [expr {$top + 0.5}]
    rect metal4 [expr {$px0 + $w / 2.0 - 0.26}] [expr {$bottom - 0.5}] [expr {$px1 - $w / 2.0 + 0.26}] $bottom
    return [dict create plates [list $px0 $py0 $px1 $py1] top [expr {$top + 0.25}] \
                        bottom [expr {$bottom - 0.25}] \
                        spines [list [expr {$px0 + $w / 2.0}] [expr {$px1 - $w / 2.0}]]]
}

# ------------------------------------------------------------------------------
# Bypass switches and reference off switch
# ------------------------------------------------------------------------------
# XMoff, XSbp and XSbn in a row under the west end of Rf, with bars over them
# for vdd, ib and gl in that order from below. XSbp and XSbn are drawn as
# fingers of 4 um (4 and 2 of them), which merge to the schematic's widths.

proc dac_bypass {x y_d x_vdd} {
    set off [dac_switch pfet XMoff $x $y_d 1 1]
    set x1 [expr {[lindex [dict get $off diff] 2] + 1.0}]
    set bypass_p [dac_switch pfet XSbp $x1 $y_d 4 4]
    set x2 [expr {[lindex [dict get $bypass_p diff] 2] + 1.6}]
    set bypass_n [dac_switch nfet XSbn $x2 $y_d 4 2]

    set bars [dict create vdd [expr {$y_d + 0.3}] ib [expr {$y_d + 0.72}] gl [expr {$y_d + 1.14}]]
    set reach [dict create]
    foreach device [list $off $bypass_p $bypass_n] nets {{ib vdd} {ib gl} {ib gl}} {
        set k 0
        foreach strip [dict get $device strips] {
            set net [lindex $nets [expr {$k % 2}]]
            set y [dict get $bars $net]
            if {[lindex $strip 3] < $y + 0.16} {
                rect metal1 [lindex $strip 0] [lindex $strip 1] [lindex $strip 2] [expr {$y + 0.16}]
            }
            via1 [centre_x $strip] $y
            dict lappend reach $net [centre_x $strip]
            incr k
        }
    }

    # Gates, joined left of each device
    set gates [dict create]
    foreach device [list $off $bypass_p $bypass_n] net {en byp bypb} {
        set join [dac_gate_join $device 0.6]
        dac_mcon {*}$join
        via1 {*}$join
        dict set gates $net $join
    }

    # Taps under the devices: n-tap in the pfet well, p-tap beside the nfet
    set y_tap [expr {$y_d - 1.115}]
    set p_diff [dict get $bypass_p diff]
    set n_diff [dict get $bypass_n diff]
    set nx0 [expr {$x - 1.0}]
    set nx1 [expr {[lindex $p_diff 2] + 0.3}]
    rect nsd $nx0 $y_tap $nx1 [expr {$y_tap + 0.41}]
    rect nsc [expr {$nx0 + 0.12}] [expr {$y_tap + 0.12}] [expr {$nx1 - 0.12}] [expr {$y_tap + 0.29}]
    rect locali [expr {$nx0 + 0.04}] [expr {$y_tap + 0.12}] [expr {$nx1 - 0.04}] [expr {$y_tap + 0.29}]
    rect viali [expr {$nx0 + 0.3}] [expr {$y_tap + 0.12}] [expr {$nx1 - 0.3}] [expr {$y_tap + 0.29}]
    rect metal1 $x_vdd [expr {$y_tap + 0.06}] [expr {$nx1 - 0.2}] [expr {$y_tap + 0.35}]
    rect nwell [expr {$nx0 - 0.2}] [expr {$y_tap - 0.2}] [expr {[lindex $p_diff 2] + 0.5}] [expr {[lindex $p_diff 3] + 0.4}]
    set px0 [expr {[lindex $n_diff 0] - 0.6}]
    set px1 [expr {[lindex $n_diff 2] + 0.6}]
    rect psd $px0 $y_tap $px1 [expr {$y_tap + 0.41}]
    rect psc [expr {$px0 + 0.12}] [expr {$y_tap + 0.12}] [expr {$px1 - 0.12}] [expr {$y_tap + 0.29}]
    rect locali [expr {$px0 + 0.04}] [expr {$y_tap + 0.12}] [expr {$px1 - 0.04}] [expr {$y_tap + 0.29}]
    rect viali [expr {$px0 + 0.3}] [expr {$y_tap + 0.12}] [expr {$px1 - 0.3}] [expr {$y_tap + 0.29}]
    rect metal1 [expr {$px0 + 0.2}] [expr {$y_tap + 0.06}] [expr {$px1 - 0.2}] [expr {$y_tap + 0.35}]

    return [dict create bars $bars reach $reach gates $gates \
                        vss [list [expr {($px0 + $px1) / 2.0}] [expr {$y_tap + 0.205}]] \
                        east [expr {$px1 + 0.5}]]
}

# ==============================================================================
# Cell
# ==============================================================================
# The pins are on the west edge, which faces the ring: vring as the 2 um
# metal3 bus along the edge, every other pin on metal2.

proc dac_vertical {layer x half y0 y1} {
    rect $layer [expr {$x - $half}] [expr {min($y0, $y1)}] [expr {$x + $half}] [expr {max($y0, $y1)}]
}

proc ico_dac {} {
    begin_cell ico_dac

    set x_west  -74.4
    set x_vdd   -53.9
    set gl_x     55.2

    # Unit array and its tracks
    set array [dac_array 1.0 [expr {$x_vdd - 0.3}] 54.2 $gl_x]
    set buses [dac_bus_x $x_west]
    set span [dac_tracks [dict get $array tracks] $buses]
    set y_top [dict get $array y1]

    # Switch bands under the bit buses
    lassign [dac_switch_bands $x_west [expr {$x_west + 6.0}] -1.0 [expr {$x_vdd + 0.3}] $buses] \
        y_switch band_span

    # Rf under the array, bypass switches under its west end
    set rf [dac_resistor XRf -52.5 -1.2]
    set rf_y0 [lindex [dict get $rf outline] 1]
    set y_d [expr {$rf_y0 - 6.0}]
    set bypass [dac_bypass -47.0 $y_d $x_vdd]
    set bars [dict get $bypass bars]

    # Pin lines under the switches and the bypass block
    set y_line [expr {min($y_switch, $y_d - 1.115) - 1.0}]
    set lines {}
    foreach net {vdd vss en byp bypb ib} {
        dict set lines $net $y_line
        set y_line [expr {$y_line - 0.9}]
    }
    set x_lines [dict get $bypass east]
    dict for {net y} $lines {
        rect metal2 $x_west [expr {$y - 0.15}] $x_lines [expr {$y + 0.15}]
        pin $net metal2 $x_west [expr {$y - 0.15}] [expr {$x_west + 0.3}] [expr {$y + 0.15}]
    }

    # vdd bus on metal1 from the array down to the vdd line
    rect metal1 [expr {$x_vdd - 0.3}] [expr {[dict get $lines vdd] - 0.15}] \
                [expr {$x_vdd + 0.3}] [dict get $array y1]
    via1 $x_vdd [dict get $lines vdd]

    # Buses
    dict for {net x} $buses {
        set ys {}
        if {[dict exists $span $net]} { lappend ys {*}[dict get $span $net] }
        if {[dict exists $band_span $net]} { lappend ys {*}[dict get $band_span $net] }
        switch $net {
            vring - irp - iri { lappend ys $y_switch $y_top }
            ib {
                lappend ys [dict get $lines ib]
                via2 $x [dict get $lines ib] x
            }
        }
        set half [expr {[dac_bus_width $net] / 2.0}]
        dac_vertical metal3 $x $half [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] \
                                     [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
    }

    # Rf ends down to their bars on metal2. The ib riser lies west of the gl bar
    # and stops on the ib bar, so the two cross nowhere.
    set ib_end [dict get $rf ib]
    set gl_end [dict get $rf gl]
    set x_ib [expr {[lindex $ib_end 0] + 0.3}]
    set x_gl [expr {[lindex $gl_end 2] - 0.3}]
    via1 $x_ib [centre_y $ib_end]
    dac_vertical metal2 $x_ib 0.16 [dict get $bars ib] [centre_y $ib_end]
    via1 $x_gl [centre_y $gl_end]
    dac_vertical metal2 $x_gl 0.16 [dict get $bars gl] [centre_y $gl_end]

    # Bypass bars
    set reach [dict get $bypass reach]
    foreach {net x0} [list vdd $x_vdd ib $x_ib gl $x_gl] {
        set y [dict get $bars $net]
        set x1 [expr {[tcl::mathfunc::max {*}[dict get $reach $net]] + 0.16}]
        rect metal2 [expr {$x0 - 0.16}] [expr {$y - 0.13}] $x1 [expr {$y + 0.13}]
    }
    via1 $x_vdd [dict get $bars vdd]

    # Bypass gates, ib and vss down to their lines on metal3
    dict for {net join} [dict get $bypass gates] {
        lassign $join x y
        via2 $x $y x
        dac_vertical metal3 $x 0.165 $y [dict get $lines $net]
        via2 $x [dict get $lines $net] x
    }
    set x_ib_drop [expr {[tcl::mathfunc::max {*}[dict get $reach ib]] + 0.6}]
    set x $x_ib_drop
    rect metal2 [expr {$x - 0.6}] [expr {[dict get $bars ib] - 0.13}] [expr {$x + 0.16}] [expr {[dict get $bars ib] + 0.13}]
    via2 $x [dict get $bars ib] x
    dac_vertical metal3 $x 0.165 [dict get $bars ib] [dict get $lines ib]
    via2 $x [dict get $lines ib] x
    lassign [dict get $bypass vss] x y
    via1 $x $y
    via2 $x $y x
    dac_vertical metal3 $x 0.165 $y [dict get $lines vss]
    via2 $x [dict get $lines vss] x

    # Rf guard ring to the vss line
    set tap [dict get $rf tap]
    set x [expr {$x_ib_drop + 2.4}]
    set y [centre_y $tap]
    via1 $x $y
    dac_vertical metal2 $x 0.16 $y [expr {$rf_y0 - 1.0}]
    via2 $x [expr {$rf_y0 - 1.0}] x
    dac_vertical metal3 $x 0.165 [expr {$rf_y0 - 1.0}] [dict get $lines vss]
    via2 $x [dict get $lines vss] x
    rect metal2 $x_lines [expr {[dict get $lines vss] - 0.15}] [expr {$x + 0.185}] [expr {[dict get $lines vss] + 0.15}]

    # Cf over the array and Rf
    set cap [dac_cap XCf -52.6 [expr {$rf_y0 + 0.8}] 24.2 25.8 -53.45 54.2]

    # vdd rails into the bottom-plate sheet at both ends
    foreach y [dict get $array rails] {
        via2 -53.2 $y x
        via2 53.9 $y x
    }

    # Gate line: east bus up to the top bar of Cf, and the bypass gl bar up to
    # the bottom bar
    set gl_top [dict get $cap top]
    dac_vertical metal2 $gl_x 0.2 [dict get $array y0] $gl_top
    via23 $gl_x $gl_top x
    rect metal4 [lindex [dict get $cap spines] 1] [expr {$gl_top - 0.25}] \
                [expr {$gl_x + 0.2}] [expr {$gl_top + 0.25}]
    set x_stack [expr {$x_ib_drop + 1.2}]
    set y [dict get $bars gl]
    rect metal2 [tcl::mathfunc::max {*}[dict get $reach gl]] [expr {$y - 0.13}] \
                [expr {$x_stack + 0.185}] [expr {$y + 0.13}]
    via23 $x_stack $y x
    set y_bar [dict get $cap bottom]
    dac_vertical metal4 $x_stack 0.2 $y $y_bar
    rect metal4 [expr {$x_stack - 0.2}] [expr {$y_bar - 0.25}] \
                [lindex [dict get $cap spines] 0] [expr {$y_bar + 0.25}]
    rect metal2 [expr {$gl_x - 0.2}] 10.0 [expr {$gl_x + 0.2}] 10.5
    label gl c metal2

    # Pins
    pin vring metal3 $x_west 20.0 [expr {$x_west + 2.0}] 21.0
    foreach net {irp iri} y [lrange [dict get $array rails] 0 1] {
        set x [dict get $buses $net]
        via2 $x $y x
        rect metal2 $x_west [expr {$y - 0.15}] $x [expr {$y + 0.15}]
        pin $net metal2 $x_west [expr {$y - 0.15}] [expr {$x_west + 0.3}] [expr {$y + 0.15}]
    }
    foreach bit {0 1 2 3 4 5} {
        lassign [dict get $band_span db$bit] x y
        pin db$bit metal2 $x_west [expr {$y - 0.13}] [expr {$x_west + 0.3}] [expr {$y + 0.13}]
    }
    save ico_dac
    return [dict create array $array cap $cap rf $rf lines $lines]
}

# ==============================================================================
# Top cell
# ==============================================================================
# The DAC sits at the origin with its pins on its west edge. The ring is
# placed west of the DAC's upper half, with its vring bus meeting the DAC's,
# and the output gate and buffer sit west of the first front end. The code
# inverters and the control row share one logic row under the DAC, the edge
# detectors a second row below it, and XCt the free space under the ring.
# Power comes in on two metal4 trunks at the west edge.

set ring_x     -120.4
set ring_y      20.0
set vss_trunk  {-140.0 -138.0}
set vdd_trunk  {-137.0 -135.0}
set top_y0    -100.0
set top_y1      66.0

# Metal3 from a block to a trunk, with via3s on the trunk
proc to_trunk {trunk y x_from {w 1.0}} {
    lassign $trunk t0 t1
    rect metal3 $t0 [expr {$y - $w / 2.0}] $x_from [expr {$y + $w / 2.0}]
    for {set x [expr {$t0 + 0.4}]} {$x < $t1 - 0.3} {set x [expr {$x + 0.6}]} {
        via3 $x $y
    }
}

# Metal1 rail of a logic row to a trunk, with a via stack up to metal4
proc rail_to_trunk {trunk y x_from} {
    lassign $trunk t0 t1
    rect metal1 $t0 [expr {$y - 0.24}] $x_from [expr {$y + 0.24}]
    for {set x [expr {$t0 + 0.5}]} {$x < $t1 - 0.4} {set x [expr {$x + 0.8}]} {
        via12 $x $y
        via3 $x $y
        rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    }
}

# Supply line to a DAC pin on metal3, over the risers
proc supply_to_dac {trunk y} {
    to_trunk $trunk $y -74.25 0.4
    via2 -74.25 $y
}

# Input and output pins of a placed logic cell, in the top cell's microns
proc in_x  {cell_x {local 0.35}} { return [expr {$cell_x + $local}] }
proc out_x {cell_x {local 1.72}} { return [expr {$cell_x + $local}] }

proc draw_ico {} {
    global front_vdd front_y logic_height ring_x ring_y top_y0 top_y1 trip_x
    global vdd_trunk vss_trunk edge_pins pin_x cell_width
    begin_cell ico
    place ico_dac Xdac 0 0
    place ico_ring Xring $ring_x $ring_y

    # Trunks
    foreach trunk [list $vss_trunk $vdd_trunk] {
        rect metal4 [lindex $trunk 0] $top_y0 [lindex $trunk 1] $top_y1
    }

    # Ring's vring bus onto the DAC's
    set y [expr {$ring_y - 3.5}]
    rect metal4 [expr {$ring_x + 44.0}] [expr {$y - 1.0}] -72.6 [expr {$y + 1.0}]
    foreach dx {-0.4 0.4} {
        foreach dy {-0.5 0.0 0.5} {
            via3 [expr {-73.4 + $dx}] [expr {$y + $dy}]
        }
    }

    # Ring supplies to the trunks
    to_trunk $vss_trunk [expr {$ring_y + 11.7}] $ring_x
    set y [expr {$ring_y + $front_y + $front_vdd}]
    via2 [expr {$ring_x + 0.3}] $y
    to_trunk $vdd_trunk $y [expr {$ring_x + 0.3}] 0.6

    # Output gate and buffer, west of the first front end so that b0 stays
    # short. en reaches the gate on metal2 from the code row below.
    set out_y     36.5
    set xout_x   -131.2
    set xgate_x  -128.6
    place ico_inv_large Xout  $xout_x  $out_y
    place ico_nand2_out Xgate $xgate_x $out_y
    rail_to_trunk $vss_trunk $out_y [expr {$xgate_x + 5.2}]
    rail_to_trunk $vdd_trunk [expr {$out_y + $logic_height}] [expr {$xgate_x + 5.2}]

    set pin_low  [expr {$out_y - 0.4}]
    set pin_high [expr {$out_y + $logic_height + 0.4}]

    # b0 from the ring
    set y_b0 [expr {$ring_y + $front_y + 13.5}]
    set x [in_x $xgate_x]
    via2 $x $pin_low
    path metal3 0.4 [list [expr {$ring_x - 0.4}] $y_b0 $x $y_b0 $x $pin_low]

    # c0 over the row
    set x0 [out_x $xgate_x]
    set x1 [in_x $xout_x]
    set y [expr {$pin_high + 1.0}]
    via2 $x0 $pin_high
    via2 $x1 $pin_low
    path metal3 0.4 [list $x0 $pin_high $x0 $y $x1 $y $x1 $pin_low]

    # clk up to the top edge
    set x [out_x $xout_x]
    rect metal2 [expr {$x - 0.16}] $pin_high [expr {$x + 0.16}] $top_y1
    pin clk metal2 [expr {$x - 0.16}] [expr {$top_y1 - 0.4}] [expr {$x + 0.16}] $top_y1

    # Code row
    # Enable and code inverters and XMstop under the DAC's pins. Outputs rise
    # into a channel of metal3 tracks and run east to a column of metal2
    # risers, one a net, that end on the DAC's pin lines. The risers are
    # ordered west to east by falling pin height, so no pin line crosses
    # another riser. Each db also drops through its own inverter cell at
    # x = 2.35, to reach the edge detectors below the row.

    set code_y     -68.0
    set code_x    -108.0
    set code_cells {
        Xen  ico_inv_small  en enb
        Xb0  ico_inv_small  d0 db0
        Xb1  ico_inv_small  d1 db1
        Xb2  ico_inv_small  d2 db2
        Xb3  ico_inv_mid    d3 db3
        Xb4  ico_inv_mid    d4 db4
        Xb5  ico_inv_large  d5 db5
        XMstop ico_stop     enb vring
    }
    set x $code_x
    foreach {name cell input output} $code_cells {
        place $cell $name $x $code_y
        dict set code_in  $output $x
        dict set code_out $output $x
        set x [expr {$x + 2.6}]
    }
    set code_end $x

    # Control row on the same rails, east of the risers, under the empty
    # bottom of the DAC
    set ctl_cells {
        Xtm     ico_timer
        Xtp     ico_timer
        Xnor    ico_bypass_nor
        Xbyp    ico_inv_up
        Xpre    ico_nor3_pre
        XMpre   ico_sink
        Xunits  ico_level_units
        Xmirror ico_level_mirror
        XMlr    ico_level_reset
    }
    set x -34.0
    foreach {name cell} $ctl_cells {
        place $cell $name $x $code_y
        dict set ctl_x $name $x
        set x [expr {$x + $cell_width($cell)}]
    }
    set ctl_end $x
    rail_to_trunk $vss_trunk $code_y $ctl_end
    rail_to_trunk $vdd_trunk [expr {$code_y + $logic_height}] $ctl_end
    set code_low  [expr {$code_y - 0.4}]
    set code_high [expr {$code_y + $logic_height + 0.4}]

    # db feedthroughs
    foreach net {db0 db1 db2 db3 db4 db5} {
        set x [dict get $code_out $net]
        set x0 [out_x $x]
        set x1 [expr {$x + 2.35}]
        rect metal2 [expr {$x0 - 0.16}] [expr {$code_high - 0.2}] [expr {$x1 + 0.16}] [expr {$code_high + 0.2}]
        rect metal2 [expr {$x1 - 0.16}] [expr {$code_low - 1.0}] [expr {$x1 + 0.16}] [expr {$code_high + 0.2}]
    }

    # Risers west to east, each with its DAC pin line height
    set risers {
        db5   -85.2  -9.92
        db4   -84.4  -19.635
        db3   -83.6  -29.35
        db2   -82.8  -35.065
        db1   -82.0  -39.34
        db0   -81.2  -43.615
        vring -80.4  -44.3
        en    -79.6  -47.21
        byp   -78.8  -48.11
        bypb  -78.0  -49.01
        ib    -77.2  -49.91
    }

    # Channel tracks from the code outputs to their risers
    set track [expr {$code_high + 1.6}]
    foreach {net x_riser y_pin} $risers {
        if {![dict exists $code_out $net]} { continue }
        set x [out_x [dict get $code_out $net]]
        via2 $x $track
        rect metal2 [expr {$x - 0.16}] $code_high [expr {$x + 0.16}] $track
        path metal3 0.4 [list $x $track $x_riser $track]
        via2 $x_riser $track
        dict set riser_from $net $track
        set track [expr {$track + 0.8}]
    }

    # Control channel. Every pin of the control row rises to the track of its
    # net. byp, bypb and ib run on west to their risers, low enough to pass
    # under the DAC's pin lines, and enb is the code row's track drawn on east.
    set ctl_pins {
        enb  {Xtm g Xtp g Xpre a XMlr g}
        byp  {Xbyp y}
        bypb {Xnor bypb Xbyp a}
        ib   {Xunits gb}
        tm   {Xtm out Xnor tm}
        tp   {Xtp out Xpre b}
        pre  {Xpre y Xnor pre XMpre g}
        lvl  {Xpre c Xunits da Xmirror lvl XMlr d}
        lref {Xunits db Xmirror lref}
        gl   {XMpre d Xunits ga}
    }
    set ctl_track {}
    set y [expr {$code_high + 0.8}]
    foreach {net members} $ctl_pins {
        dict set ctl_track $net $y
        set xs {}
        foreach {name pin_name} $members {
            set cell [dict get $ctl_cells $name]
            foreach x_local $pin_x($cell,$pin_name) {
                set x [expr {[dict get $ctl_x $name] + $x_local}]
                rect metal2 [expr {$x - 0.16}] $code_high [expr {$x + 0.16}] $y
                via2 $x $y
                lappend xs $x
            }
        }
        set x0 [tcl::mathfunc::min {*}$xs]
        set x1 [tcl::mathfunc::max {*}$xs]
        switch $net {
            enb  { set x0 [out_x [dict get $code_out enb]] }
            tm   { set x0 -35.5 }
            byp - bypb - ib {
                set x0 [lindex $risers [expr {[lsearch -exact $risers $net] + 1}]]
                via2 $x0 $y
                dict set riser_from $net $y
            }
        }
        path metal3 0.4 [list $x0 $y $x1 $y]
        set y [expr {$y + 0.8}]
    }

    # XCp in the empty bottom of the DAC, over the east end of the control
    # channel. Its top plate reaches tp on metal4, and its bottom plate runs
    # east and down to vss.
    set cap [generate sky130_fd_pr__cap_mim_m3_1 {w 12 l 12}]
    set plate [bounds [cell_rects $cap metal3]]
    set contact [bounds [cell_rects $cap mimcapcontact]]
    set x [expr {47.5 - [centre_x $plate]}]
    set y [expr {-38.5 - [centre_y $plate]}]
    place $cap XCp $x $y
    set contact [shift $contact $x $y]
    set plate [shift $plate $x $y]
    set x_tp [expr {[lindex $contact 0] + 0.5}]
    set y_tp [dict get $ctl_track tp]
    path metal3 0.4 [list [expr {[dict get $ctl_x Xpre] + [lindex $pin_x(ico_nor3_pre,b) 0]}] $y_tp $x_tp $y_tp]
    via3 $x_tp $y_tp
    rect metal4 [expr {$x_tp - 0.3}] $y_tp [expr {$x_tp + 0.3}] [expr {[lindex $contact 1] + 0.5}]
    set x_vss [expr {$ctl_end + 1.5}]
    set y [centre_y $plate]
    rect metal3 [lindex $plate 2] [expr {$y - 0.5}] [expr {$x_vss + 0.25}] [expr {$y + 0.5}]
    via2 $x_vss $y
    rect metal2 [expr {$x_vss - 0.16}] $code_y [expr {$x_vss + 0.16}] $y
    via1 $x_vss $code_y
    rect metal1 $ctl_end [expr {$code_y - 0.24}] [expr {$x_vss + 0.16}] [expr {$code_y + 0.24}]

    # gl from the DAC's bar of Cf top plates, straight down on metal4
    set x_gl [expr {[dict get $ctl_x Xunits] + [lindex $pin_x(ico_level_units,ga) 0]}]
    set y [dict get $ctl_track gl]
    rect metal4 [expr {$x_gl - 0.3}] $y [expr {$x_gl + 0.3}] -29.3
    via3 $x_gl $y

    # Risers and their pin lines
    foreach {net x_riser y_pin} $risers {
        if {![dict exists $riser_from $net]} { continue }
        set y0 [dict get $riser_from $net]
        rect metal2 [expr {$x_riser - 0.16}] [expr {$y0 - 0.16}] [expr {$x_riser + 0.16}] [expr {$y_pin + 0.15}]
        rect metal2 [expr {$x_riser - 0.16}] [expr {$y_pin - 0.13}] -74.1 [expr {$y_pin + 0.13}]
    }

    # vring ends on the DAC's metal3 bus
    via2 -73.4 -44.3
    rect metal2 -74.1 -44.43 -73.2 -44.17

    # enb west along its track, up on metal2 beside the output gate and into
    # the ring's west edge
    set y0 [expr {$code_high + 0.8}]
    set x [out_x [dict get $code_out enb]]
    via2 $x $y0
    rect metal2 [expr {$x - 0.16}] $code_high [expr {$x + 0.16}] $y0
    set x_up -122.0
    set y_enb [expr {$ring_y + $front_y + $front_vdd + 1.2}]
    path metal3 0.4 [list $x $y0 $x_up $y0]
    via2 $x_up $y0
    rect metal2 [expr {$x_up - 0.16}] $y0 [expr {$x_up + 0.16}] $y_enb
    via2 $x_up $y_enb
    path metal3 0.4 [list $x_up $y_enb [expr {$ring_x - 0.4}] $y_enb]

    # Bottom channel with en and d0 to d5 from the west edge to the inputs, and
    # enb from Xen round the west end of the row to XMstop
    set west_x  -141.0
    set track [expr {$code_low - 1.0}]
    foreach {name cell input output} $code_cells {
        set x [in_x [dict get $code_in $output]]
        rect metal2 [expr {$x - 0.16}] $track [expr {$x + 0.16}] $code_low
        via2 $x $track
        if {$input eq "enb"} {
            set x_west [expr {$code_x - 1.0}]
            set y_top [expr {$code_high + 0.8}]
            path metal3 0.4 [list [out_x $code_x] $y_top $x_west $y_top]
            via2 $x_west $y_top
            via2 $x_west $track
            rect metal2 [expr {$x_west - 0.16}] $track [expr {$x_west + 0.16}] $y_top
            path metal3 0.4 [list $x_west $track $x $track]
        } else {
            path metal3 0.4 [list $west_x $track $x $track]
            pin $input metal3 $west_x [expr {$track - 0.2}] [expr {$west_x + 0.4}] [expr {$track + 0.2}]
        }
        dict set input_track $input $track
        set track [expr {$track - 0.8}]
    }

    # Edge detectors under the channel, east of the code row. Each takes d and
    # db from the channel and pulls the shared tm track.
    set edge_y   [expr {$track - 0.8 * 7 - 0.8 - 15.0}]
    set edge_x0  -76.0
    set width    [dict get $edge_pins width]
    set y_top    [expr {$edge_y + $logic_height + 3.0}]
    set y_tm     [expr {$track - 0.8 * 6}]
    for {set k 0} {$k < 6} {incr k} {
        set x0 [expr {$edge_x0 + $k * $width}]
        place ico_edge Xe$k $x0 $edge_y

        # d up to its track, which is drawn on east to the last pin
        set y_d [dict get $input_track d$k]
        foreach x [dict get $edge_pins d] {
            set x [expr {$x0 + $x}]
            rect metal2 [expr {$x - 0.16}] $y_top [expr {$x + 0.16}] $y_d
            via2 $x $y_d
        }
        path metal3 0.4 [list [in_x [dict get $code_in db$k]] $y_d $x $y_d]

        # db from the feedthrough of its inverter
        set y_db [expr {$track - 0.8 * $k}]
        set x_feed [expr {[dict get $code_out db$k] + 2.35}]
        set x [expr {$x0 + [dict get $edge_pins db]}]
        rect metal2 [expr {$x_feed - 0.16}] $y_db [expr {$x_feed + 0.16}] $code_low
        via2 $x_feed $y_db
        path metal3 0.4 [list $x_feed $y_db $x $y_db]
        via2 $x $y_db
        rect metal2 [expr {$x - 0.16}] $y_top [expr {$x + 0.16}] $y_db

        # tm
        foreach x [dict get $edge_pins tm] {
            set x [expr {$x0 + $x}]
            rect metal2 [expr {$x - 0.16}] $y_top [expr {$x + 0.16}] $y_tm
            via2 $x $y_tm
        }
    }
    set edge_end [expr {$edge_x0 + 6 * $width}]
    path metal3 0.4 [list [expr {$edge_x0 + [lindex [dict get $edge_pins tm] 0]}] $y_tm $edge_end $y_tm]
    rail_to_trunk $vss_trunk $edge_y $edge_end
    rail_to_trunk $vdd_trunk [expr {$edge_y + $logic_height}] $edge_end

    # tm up to the control channel, west of the control row
    set x -35.5
    via2 $x $y_tm
    rect metal2 [expr {$x - 0.16}] $y_tm [expr {$x + 0.16}] [dict get $ctl_track tm]
    via2 $x [dict get $ctl_track tm]

    # XCt in the free space under the ring, west of the risers. Its top plate
    # comes down on metal4 to the tm track, drawn on west under the code row,
    # and its bottom plate runs west to the vss trunk.
    set cap [generate sky130_fd_pr__cap_mim_m3_1 {w 28 l 28}]
    set plate [bounds [cell_rects $cap metal3]]
    set contact [bounds [cell_rects $cap mimcapcontact]]
    set x [expr {-103.5 - [centre_x $plate]}]
    set y [expr {8.0 - [lindex $plate 3]}]
    place $cap XCt $x $y
    set contact [shift $contact $x $y]
    set plate [shift $plate $x $y]
    set x_tm [centre_x $contact]
    path metal3 0.4 [list $x_tm $y_tm [expr {$edge_x0 + [lindex [dict get $edge_pins tm] 0]}] $y_tm]
    via3 $x_tm $y_tm
    rect metal4 [expr {$x_tm - 0.3}] $y_tm [expr {$x_tm + 0.3}] [expr {[lindex $contact 1] + 0.5}]
    to_trunk $vss_trunk [centre_y $plate] [lindex $plate 0]

    # en also to its DAC riser and up to the output gate
    set y [dict get $input_track en]
    path metal3 0.4 [list [in_x $code_x] $y -79.6 $y]
    via2 -79.6 $y
    rect metal2 -79.76 $y -79.44 -47.21
    rect metal2 -79.76 -47.34 -74.1 -47.08
    set x [in_x $xgate_x 4.85]
    via2 $x $y
    rect metal2 [expr {$x - 0.16}] $y [expr {$x + 0.16}] $pin_low

    supply_to_dac $vdd_trunk -45.41
    supply_to_dac $vss_trunk -46.31

    # Ports on the DAC's own lines and bus, and on the trunks
    foreach {net y} {irp 1.975 iri 5.105} {
        pin $net metal2 -75.0 [expr {$y - 0.15}] -74.1 [expr {$y + 0.15}]
    }
    pin ib metal2 -75.0 -50.04 -74.1 -49.78
    pin vring metal3 -74.4 20.0 -72.4 21.0
    pin vdd metal4 [lindex $vdd_trunk 0] [expr {$top_y1 - 2.0}] [lindex $vdd_trunk 1] $top_y1
    pin vss metal4 [lindex $vss_trunk 0] [expr {$top_y1 - 2.0}] [lindex $vss_trunk 1] $top_y1
    save ico
}

# ==============================================================================
# Build
# ==============================================================================
# Magic goes on after a Tcl error in a script and still exits 0, so every
# error is caught here and ends the run with exit status 1.

if {[catch {
    draw_ico_stage
    draw_ico_front
    draw_ico_trip
    draw_ico_ring
    logic_inv       ico_inv_small     0.5 1.0
    logic_inv       ico_inv_mid       1.0 2.0
    logic_inv       ico_inv_large     2.0 4.0
    logic_nand2     ico_nand2_out     1.0 1.0
    logic_nmos      ico_stop          2.0
    logic_edge      ico_edge          3.0
    ctl_timer       ico_timer
    ctl_bypass_nor  ico_bypass_nor
    ctl_inv         ico_inv_up        0.5 1.0
    ctl_nor3        ico_nor3_pre      0.5 2.0
    ctl_nmos        ico_sink          2 3 0.8
    ctl_nmos        ico_level_reset   0.42 0.15 -0.7
    ctl_mirror      ico_level_mirror
    ctl_units       ico_level_units   8 4
    ico_dac
    draw_ico
    writeall force
    gds write ico.gds
} message]} {
    puts stderr "ico.tcl: $::errorInfo"
    exit 1
}
quit -noprompt
