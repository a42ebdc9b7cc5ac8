# Shared layout helpers

# Lengths are in um. Every coordinate is kept on the 5 nm grid.
proc grid {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc set_box {x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
}

# Paint one rectangle
proc rect {layer x1 y1 x2 y2} {
    set_box $x1 $y1 $x2 $y2
    paint $layer
}

# Paint a wire of given width between two points on one axis
proc horizontal_wire {layer x1 x2 y width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $half}] [expr {max($x1, $x2)}] [expr {$y + $half}]
}

proc vertical_wire {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

# Place a kit MOSFET with its lower-left corner at x y
# Returns a dict with the diffusion box, the stripe centres (left to right,
# even ones are drains) and the gate pads as {x y side}. The positions follow
# the kit generator with guard 0: a pfet's nwell reaches 0.18 beyond the
# diffusion sideways, 0.5 on a side with gate pads and 0.31 on one without,
# and an nfet's box is its diffusion and poly alone.
proc place_mos {name type x y w l nf {topc 1} {botc 1} {flavor ""}} {
    set_box $x $y $x $y
    magic::gencell sky130::sky130_fd_pr__${type}_01v8${flavor} $name \
        w $w l $l nf $nf guard 0 topc $topc botc $botc
    if {$l < 0.26 && $nf > 1} {
        set topc 1
        set botc 1
    }
    if {$type eq "pfet"} {
        set side 0.18
        set pad_margin 0.5
        set bare_margin 0.31
        set pad_offset 0.32
    } else {
        set side 0.0
        set pad_margin 0.44
        set bare_margin 0.13
        set pad_offset 0.275
    }
    set width [expr {$nf * $l + ($nf - 1) * 0.29 + 0.58}]
    if {$nf > 1 && $l < 0.185} {
        set pitch 0.48
        set width [expr {$nf * $pitch + 0.29}]
    } else {
        set pitch [expr {$l + 0.29}]
    }
    set diff_x1 [expr {$x + $side}]
    set diff_x2 [expr {$diff_x1 + $width}]
    set diff_y1 [expr {$y + ($botc ? $pad_margin : $bare_margin)}]
    set diff_y2 [expr {$diff_y1 + $w}]

    set stripes {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend stripes [expr {$diff_x1 + 0.145 + $i * $pitch}]
    }
    set pads {}
    for {set i 0} {$i < $nf} {incr i} {
        set gate_x [expr {([lindex $stripes $i] + [lindex $stripes [expr {$i + 1}]]) / 2.0}]
        if {$l < 0.26 && $nf > 1} {
            if {$i % 2 == 0} {
                lappend pads [list $gate_x [expr {$diff_y1 - $pad_offset}] bottom]
            } else {
                lappend pads [list $gate_x [expr {$diff_y2 + $pad_offset}] top]
            }
        } else {
            if {$topc} {lappend pads [list $gate_x [expr {$diff_y2 + $pad_offset}] top]}
            if {$botc} {lappend pads [list $gate_x [expr {$diff_y1 - $pad_offset}] bottom]}
        }
    }
    return [dict create x1 $diff_x1 x2 $diff_x2 y1 $diff_y1 y2 $diff_y2 \
        stripes $stripes pads $pads l $l nf $nf]
}

# Place a poly resistor with its lower-left corner at x y
# Returns one {x bottom_terminal_y top_terminal_y} per strip. The terminal
# metal1 of each head spans 0.03 to 2.135 um from its end.
proc place_res {name width length count x y} {
    set code [string map {. p} [format %.2f $width]]
    set_box $x $y $x $y
    magic::gencell sky130::sky130_fd_pr__res_high_po_$code $name \
        w $width l $length nx $count m 1 guard 0
    set height [expr {$length + 4.16}]
    set strips {}
    for {set i 0} {$i < $count} {incr i} {
        set xc [expr {$x + $width / 2.0 + $i * ($width + 0.48)}]
        lappend strips [list $xc [expr {$y + 1.08}] [expr {$y + $height - 1.08}]]
    }
    return [dict create strips $strips height $height \
        x2 [expr {$x + $count * $width + ($count - 1) * 0.48}] y2 [expr {$y + $height}]]
}

# Place a MIM cap with the lower-left corner of its bottom plate at x y
# The generator puts a metal4 contact to the bottom plate along its right
# side, so the top plates are joined from their upper or lower edges only.
proc place_mim {name side x y} {
    set_box $x $y $x $y
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $side l $side
    return [dict create x1 $x y1 $y x2 [expr {$x + $side + 1.86}] y2 [expr {$y + $side + 0.4}] \
        top_x1 [expr {$x + 0.395}] top_x2 [expr {$x + $side + 0.005}] \
        top_y1 [expr {$y + 0.395}] top_y2 [expr {$y + $side + 0.005}] \
        contact_x [expr {$x + $side + 1.6}]]
}

# Draw a via centred at a point with the kit's own via procedures
proc via1_at {x y} {
    set_box [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    sky130::via1_draw
}

proc via2_at {x y} {
    set_box [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    sky130::via2_draw
}

proc via3_at {x y} {
    set_box [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    sky130::via3_draw
}

# Stack vias from one metal up to another
proc via_stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} {
        via${level}_at $x $y
    }
}

# Join the gate pads of a placed device
# Top and bottom pads get one metal1 strap each. When both rows exist they
# are joined by a metal1 bar left of the diffusion. Returns the bar or strap
# position {x y1 y2} for the caller to reach.
proc wire_gates {device} {
    set tops {}
    set bottoms {}
    foreach pad [dict get $device pads] {
        lassign $pad x y side
        if {$side eq "top"} {lappend tops $x $y} else {lappend bottoms $x $y}
    }
    set half_pad [expr {[dict get $device l] > 0.3 ? [dict get $device l] / 2.0 - 0.02 : 0.145}]
    set bar_x [expr {[dict get $device x1] - 0.42}]
    set reach {}
    foreach row [list $tops $bottoms] {
        if {[llength $row] == 0} continue
        set xs {}
        foreach {x y} $row {lappend xs $x}
        set y [lindex $row 1]
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - $half_pad}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + $half_pad}]
        if {[llength $tops] > 0 && [llength $bottoms] > 0} {
            set x1 [expr {$bar_x - 0.12}]
        }
        rect m1 $x1 [expr {$y - 0.115}] $x2 [expr {$y + 0.115}]
        lappend reach $y
    }
    if {[llength $reach] == 2} {
        set y1 [expr {[tcl::mathfunc::min {*}$reach] - 0.115}]
        set y2 [expr {[tcl::mathfunc::max {*}$reach] + 0.115}]
        rect m1 [expr {$bar_x - 0.12}] $y1 [expr {$bar_x + 0.12}] $y2
        return [list $bar_x $y1 $y2]
    }
    return [list [expr {([dict get $device x1] + [dict get $device x2]) / 2.0}] \
        [expr {[lindex $reach 0] - 0.115}] [expr {[lindex $reach 0] + 0.115}]]
}

# Join alternate source and drain stripes on metal2
# Odd stripes rise to a bus above the device at odd_y and even stripes drop
# to a bus below it at even_y. Buses are 0.3 wide and span every stripe.
proc wire_stripes {device odd_y even_y} {
    set stripes [dict get $device stripes]
    set y1 [dict get $device y1]
    set y2 [dict get $device y2]
    set upper [expr {$y2 - 0.18}]
    set lower [expr {$y1 + 0.18}]
    if {$y2 - $y1 < 0.9} {
        set upper [expr {($y1 + $y2) / 2.0}]
        set lower $upper
    }
    set index 0
    foreach x $stripes {
        if {$index % 2} {
            via1_at $x $upper
            vertical_wire m2 $x $upper $odd_y 0.26
        } else {
            via1_at $x $lower
            vertical_wire m2 $x $lower $even_y 0.26
        }
        incr index
    }
    set left [expr {[lindex $stripes 0] - 0.13}]
    set right [expr {[lindex $stripes end] + 0.13}]
    set odd_left [expr {[lindex $stripes 1] - 0.13}]
    set odd_right [expr {[lindex $stripes [expr {[llength $stripes] - 1 - ([llength $stripes] % 2 == 1)}]] + 0.13}]
    horizontal_wire m2 $odd_left $odd_right $odd_y 0.3
    horizontal_wire m2 $left $right $even_y 0.3
}

# Paint a substrate or well tap strip with its contact up to metal1
proc tap_strip {kind x1 y1 x2 y2} {
    if {$kind eq "n"} {
        set diff nsubdiff
        set contact nsubdiffcont
    } else {
        set diff psubdiff
        set contact psubdiffcont
    }
    rect $diff $x1 $y1 $x2 $y2
    set xc [expr {($x1 + $x2) / 2.0}]
    rect $contact [expr {$xc - 0.085}] [expr {$y1 + 0.12}] [expr {$xc + 0.085}] [expr {$y2 - 0.12}]
    rect locali [expr {$xc - 0.085}] [expr {$y1 + 0.04}] [expr {$xc + 0.085}] [expr {$y2 - 0.04}]
    rect mcon [expr {$xc - 0.085}] [expr {$y1 + 0.2}] [expr {$xc + 0.085}] [expr {$y2 - 0.2}]
    rect m1 [expr {$xc - 0.115}] [expr {$y1 + 0.14}] [expr {$xc + 0.115}] [expr {$y2 - 0.14}]
}

# Label a port on a small painted box in the top cell
proc port_box {name index x1 y1 x2 y2 {layer m2}} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

# Stack vias from metal1 to metal4
# The metal3 patch meets the metal3 minimum area, which a bare via pad misses.
proc via_stack_m4 {x y} {
    via_stack $x $y 1 4
    rect m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
}
