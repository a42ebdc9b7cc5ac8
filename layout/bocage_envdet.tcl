# bocage envelope detector pair layout

# Device sizes, as in spice/bocage_envdet.spice
# Sinks and the mirror diode are drawn as two one-finger halves, and each
# detector diode as two halves of half its fingers, so the halves of both
# detectors can share one common centroid.
set mirror_width 16
set mirror_length 1
set mirror_fingers 2
set sink_width 8
set sink_length 4
set diode_width 48
set diode_length 0.5
set diode_fingers 8
set divider_side 14
set hold_side 10.5
set filter_side 10
set feed_res_width 5.73
set feed_res_length 3
set filter_res_width 0.69
set filter_res_length 5.3

puts "bocage_envdet: start"
load bocage_envdet
box 0 0 0 0

# Tie every stripe of a device up to its gate strap
proc strap_stripes {device} {
    set pad_y [lindex [lindex [dict get $device pads] 0] 1]
    set stripes [dict get $device stripes]
    horizontal_wire m1 [expr {[lindex $stripes 0] - 0.115}] [expr {[lindex $stripes end] + 0.115}] $pad_y 0.23
    foreach x $stripes {
        rect m1 [expr {$x - 0.115}] [expr {[dict get $device y2] - 0.2}] [expr {$x + 0.115}] $pad_y
    }
}

# Set the floor plan
set column_pitch [expr {$sink_length + 0.58 + 0.92}]
set first_column 8.0
set sink_row_y 3.37
set diode_row_y 12.0
set rail_height 2.0
set vss_y 1.0
set hold_y {holdp 8.6 holdn 10.4}
set feed_y {na 19.8 nr 21.8}
set cap_y 23.5
set cap_tie_y1 37.9
set cap_tie_y2 38.6
set vdd_y1 39.2
set vdd_y2 [expr {$vdd_y1 + $rail_height}]
set pins {}

# Paint a wire through a list of corner points, each leg squared off
# Legs run past each corner by half their width, so corners leave no notch.
proc route {layer width args} {
    set half [expr {$width / 2.0}]
    set points $args
    for {set i 0} {$i + 3 < [llength $points]} {incr i 2} {
        lassign [lrange $points $i [expr {$i + 3}]] x1 y1 x2 y2
        rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
            [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
    }
}

# Paint a horizontal substrate tap row with its contact up to metal1
proc psub_row {x1 y1 x2 y2} {
    rect psubdiff $x1 $y1 $x2 $y2
    set yc [expr {($y1 + $y2) / 2.0}]
    rect psubdiffcont [expr {$x1 + 0.12}] [expr {$yc - 0.085}] [expr {$x2 - 0.12}] [expr {$yc + 0.085}]
    rect locali [expr {$x1 + 0.04}] [expr {$yc - 0.085}] [expr {$x2 - 0.04}] [expr {$yc + 0.085}]
    rect mcon [expr {$x1 + 0.2}] [expr {$yc - 0.085}] [expr {$x2 - 0.2}] [expr {$yc + 0.085}]
    rect m1 [expr {$x1 + 0.14}] [expr {$yc - 0.115}] [expr {$x2 - 0.14}] [expr {$yc + 0.115}]
}

proc column_x {index} {
    global first_column column_pitch
    return [expr {$first_column + $index * $column_pitch}]
}

proc drop_to_vss {x y} {
    global vss_y
    vertical_wire m2 $x $vss_y $y 0.26
    via2_at $x $vss_y
}

# Draw the sink row
# The two sinks of each detector sit on one common centroid about the
# mirror diode, with a dummy at each end.
puts "bocage_envdet: sink row"
set sink_plan {dummy holdp holdn nb nb holdn holdp dummy}
set sink_finger [expr {$sink_width / 2.0}]
set sink_pads {}
set index 0
foreach role $sink_plan {
    set x [column_x $index]
    set device [place_mos sink$index nfet $x $sink_row_y $sink_finger $sink_length 1 1 0]
    lassign [dict get $device stripes] source drain
    set middle [expr {([dict get $device y1] + [dict get $device y2]) / 2.0}]
    set pad [lindex [dict get $device pads] 0]
    set pad_y [lindex $pad 1]
    set half_pad [expr {$sink_length / 2.0 - 0.02}]

    # take the source to vss
    via1_at $source $middle
    drop_to_vss $source $middle

    switch $role {
        dummy {
            strap_stripes $device
        }
        nb {
            rect m1 [expr {$drain - 0.115}] [expr {[dict get $device y2] - 0.2}] [expr {$drain + 0.115}] $pad_y
            lappend sink_pads [lindex $pad 0]
        }
        default {
            via1_at $drain $middle
            vertical_wire m2 $drain $middle [dict get $hold_y $role] 0.26
            via2_at $drain [dict get $hold_y $role]
            lappend sink_pads [lindex $pad 0]
        }
    }
    incr index
}
set sink_gate_y $pad_y
horizontal_wire m1 [expr {[lindex $sink_pads 0] - $half_pad}] [expr {[lindex $sink_pads end] + $half_pad}] $sink_gate_y 0.23

# Draw the diode row
# Main and replica halves alternate as M R R M between two dummies.
puts "bocage_envdet: diode row"
set diode_plan {dummy main replica replica main dummy}
set diode_half_fingers [expr {$diode_fingers / 2}]
set diode_finger [expr {$diode_width / $diode_fingers}]
set diode_nets {main {na holdp} replica {nr holdn}}
set index 1
foreach role $diode_plan {
    set x [column_x $index]
    set device [place_mos diode$index nfet $x $diode_row_y $diode_finger $diode_length $diode_half_fingers 1 0]
    set stripes [dict get $device stripes]
    set pad_y [lindex [lindex [dict get $device pads] 0] 1]
    wire_gates $device

    if {$role eq "dummy"} {
        strap_stripes $device
        set tie_y [expr {([dict get $device y1] + [dict get $device y2]) / 2.0}]
        via1_at [lindex $stripes 0] $tie_y
        horizontal_wire m2 [expr {$x - 0.63}] [lindex $stripes 0] $tie_y 0.26
        drop_to_vss [expr {$x - 0.5}] $tie_y
    } else {
        lassign [dict get $diode_nets $role] anode cathode
        set odd_y [expr {$pad_y + 0.9}]
        set even_y [expr {[dict get $device y1] - 0.73}]
        foreach stripe_index {1 3} {
            set stripe [lindex $stripes $stripe_index]
            rect m1 [expr {$stripe - 0.115}] [expr {[dict get $device y2] - 0.2}] [expr {$stripe + 0.115}] $pad_y
        }
        wire_stripes $device $odd_y $even_y
        set stub_x [lindex $stripes 2]
        vertical_wire m2 $stub_x $odd_y [dict get $feed_y $anode] 0.26
        via2_at $stub_x [dict get $feed_y $anode]
        vertical_wire m2 $stub_x $even_y [dict get $hold_y $cathode] 0.26
        via2_at $stub_x [dict get $hold_y $cathode]
    }
    incr index
}

# Add substrate taps around the rows
# Rows run past 30 um, so taps also run below and between them to keep
# every diffusion within 15 um of one.
set tap_left [expr {$first_column - 1.1}]
set tap_right [expr {[column_x 8] - 0.3}]
foreach y {2.3 10.6} {
    psub_row $tap_left $y [expr {$tap_right + 0.41}] [expr {$y + 0.41}]
}
foreach x [list $tap_left $tap_right] {
    tap_strip p $x 2.3 [expr {$x + 0.41}] 18.2
    set center [expr {$x + 0.205}]
    vertical_wire m1 $center $vss_y 3.5 0.3
    via_stack $center $vss_y 1 3
}

# Draw the capacitor row
# The divider caps sit at the left edge, so rf reaches its top plate alone
# and within a few um of the pin.
puts "bocage_envdet: capacitors"
set divider_main [place_mim divider_main $divider_side 2.6 $cap_y]
set divider_replica [place_mim divider_replica $divider_side [expr {[dict get $divider_main x2] + 2.14}] $cap_y]
set mirror_x [expr {[dict get $divider_replica x2] + 2.6}]
set hold_x [expr {$mirror_x + 7.0}]

# Split each hold cap in two halves of half the area, placed M R R M
# The side is rounded down to the grid, which loses under 0.1% of area. A
# dummy at each end has both plates on vss, so LVS drops it.
set hold_half_side [expr {floor($hold_side / sqrt(2.0) * 200.0) / 200.0}]
set hold_caps {}
set x $hold_x
foreach {role net} {dummy vss main holdp replica holdn replica holdn main holdp dummy vss} {
    set cap [place_mim hold_${role}_[llength $hold_caps] $hold_half_side $x $cap_y]
    lappend hold_caps [list $cap $net]
    set x [expr {[dict get $cap x2] + 2.0}]
}
set filter_main [place_mim filter_main $filter_side $x $cap_y]
set filter_replica [place_mim filter_replica $filter_side [expr {[dict get $filter_main x2] + 2.0}] $cap_y]
set right_edge [grid [expr {[dict get $filter_replica x2] + 2.1}]]

# feed rf to the main divider
set rf_y [expr {$cap_y + $divider_side / 2.0}]
horizontal_wire m4 0.6 [expr {[dict get $divider_main top_x1] + 1.0}] $rf_y 1.0
via_stack_m4 0.6 $rf_y
rect m2 0.0 [expr {$rf_y - 0.15}] 0.8 [expr {$rf_y + 0.15}]
dict set pins rf [list 0.2 $rf_y m2]

# join the divider bottom plates to na and nr
set main_riser [expr {[dict get $divider_main x1] + 7.5}]
set replica_riser [expr {[dict get $divider_replica x1] + 7.5}]
route m3 0.6 $main_riser [expr {$cap_y + 1.0}] $main_riser [dict get $feed_y na] [column_x 2] [dict get $feed_y na]
route m3 0.6 $replica_riser [expr {$cap_y + 1.0}] $replica_riser [dict get $feed_y nr] [column_x 3] [dict get $feed_y nr]

# tie the replica divider top plate to vss
set replica_tie_x [expr {[dict get $divider_replica top_x1] + 1.0}]
vertical_wire m4 $replica_tie_x $vss_y [expr {[dict get $divider_replica top_y1] + 1.0}] 0.8
via3_at $replica_tie_x $vss_y

# tie the hold and filter bottom plates to vss above the row
set tied_caps [list $filter_main $filter_replica]
foreach entry $hold_caps {
    lappend tied_caps [lindex $entry 0]
}
foreach cap $tied_caps {
    rect m3 [dict get $cap x1] [dict get $cap y2] [expr {[dict get $cap x1] + 2.0}] $cap_tie_y2
}
set vss_tie_x [expr {$right_edge - 1.0}]
rect m3 $hold_x $cap_tie_y1 [expr {$vss_tie_x + 0.4}] $cap_tie_y2
vertical_wire m4 $vss_tie_x $vss_y [expr {($cap_tie_y1 + $cap_tie_y2) / 2.0}] 0.8
via3_at $vss_tie_x $vss_y
via3_at $vss_tie_x [expr {($cap_tie_y1 + $cap_tie_y2) / 2.0}]

# Draw the bias mirror between the dividers and the hold caps
puts "bocage_envdet: bias mirror"
set mirror [place_mos mirror pfet $mirror_x [expr {$cap_y + 1.0}] [expr {$mirror_width / $mirror_fingers}] $mirror_length $mirror_fingers 0 1]
set mirror_gate [wire_gates $mirror]
lassign [dict get $mirror stripes] mirror_s0 mirror_drain mirror_s1
set mirror_middle [expr {([dict get $mirror y1] + [dict get $mirror y2]) / 2.0}]
foreach x [list $mirror_s0 $mirror_s1] {
    via_stack $x $mirror_middle 1 3
    vertical_wire m3 $x $mirror_middle $vdd_y1 0.4
}
set mirror_tap_x [expr {[dict get $mirror x2] + 0.7}]
tap_strip n $mirror_tap_x [dict get $mirror y1] [expr {$mirror_tap_x + 0.41}] [dict get $mirror y2]
rect nwell [expr {[dict get $mirror x1] - 0.5}] [expr {[dict get $mirror y1] - 0.9}] [expr {$mirror_tap_x + 0.9}] [expr {[dict get $mirror y2] + 0.5}]
set mirror_tap_center [expr {$mirror_tap_x + 0.205}]
vertical_wire m1 $mirror_tap_center [expr {[dict get $mirror y2] - 0.5}] [expr {$vdd_y1 + 0.5}] 0.3
via_stack $mirror_tap_center [expr {$vdd_y1 + 0.5}] 1 3

# take ibias to the left edge
set ibias_y [expr {[lindex $mirror_gate 1] + 0.115}]
set ibias_via_x [lindex [lindex [dict get $mirror pads] 0] 0]
via1_at $ibias_via_x $ibias_y
horizontal_wire m2 0.0 $ibias_via_x $ibias_y 0.3
dict set pins ibias [list 0.2 $ibias_y m2]

# take nb down to the sink gates
set nb_x [expr {[column_x 3] + $sink_length / 2.0 + 0.29}]
set nb_y [expr {$cap_y - 0.9}]
via_stack_m4 $mirror_drain $mirror_middle
via_stack_m4 $nb_x $sink_gate_y
route m4 0.4 $mirror_drain $mirror_middle $mirror_drain $nb_y $nb_x $nb_y $nb_x $sink_gate_y

# Draw the resistors in a row of one orientation
# Filter strips of both halves alternate, then the two wider feed strips
# follow with the same gap between strips.
puts "bocage_envdet: resistors"
set res_x [dict get $filter_main x1]
set res_y 3.5
set res_pitch 2.5
set res_gap [expr {$res_pitch - $filter_res_width}]
set res_names {series_main series_replica output_main output_replica feed_main feed_replica}
set resistors {}
set x $res_x
foreach name $res_names {
    if {[string match feed_* $name]} {
        set device [place_res $name $feed_res_width $feed_res_length 1 $x $res_y]
        set x [expr {$x + $feed_res_width + $res_gap}]
    } else {
        set device [place_res $name $filter_res_width $filter_res_length 1 $x $res_y]
        set x [expr {$x + $res_pitch}]
    }
    dict set resistors $name [lindex [dict get $device strips] 0]
    dict set resistors ${name}_top [dict get $device y2]
}

# join the hold tracks to the filter resistors
foreach {name net} {series_main holdp series_replica holdn} {
    lassign [dict get $resistors $name] x bottom top
    via_stack $x $bottom 1 3
    route m3 0.4 [column_x 1] [dict get $hold_y $net] $x [dict get $hold_y $net] $x $bottom
}

# join the hold tracks to the hold cap top plates
foreach entry $hold_caps {
    lassign $entry cap net
    set x [expr {([dict get $cap top_x1] + [dict get $cap top_x2]) / 2.0}]
    if {$net eq "vss"} {
        vertical_wire m4 $x $vss_y [expr {[dict get $cap top_y1] + 1.0}] 0.8
        via3_at $x $vss_y
        continue
    }
    via3_at $x [dict get $hold_y $net]
    vertical_wire m4 $x [dict get $hold_y $net] [expr {[dict get $cap top_y1] + 1.0}] 0.8
}

# join the midpoints and take them to the filter caps
set res_top [dict get $resistors series_main_top]
foreach {first second level cap} [list series_main output_main [expr {$res_top - 0.35}] $filter_main \
        series_replica output_replica [expr {$res_top - 1.8}] $filter_replica] {
    set x1 [lindex [dict get $resistors $first] 0]
    set x2 [lindex [dict get $resistors $second] 0]
    set riser [expr {$x2 + 1.25}]
    via1_at $x1 $level
    via1_at $x2 $level
    horizontal_wire m2 $x1 $riser $level 0.3
    via_stack_m4 $riser $level
    set plate_x [expr {[dict get $cap top_x1] + 2.0}]
    set jog_y [expr {$cap_y - 0.9}]
    if {$plate_x > $riser} {
        route m4 0.4 $riser $level $riser $jog_y $plate_x $jog_y
        vertical_wire m4 $plate_x $jog_y [expr {[dict get $cap top_y1] + 1.0}] 0.8
    } else {
        vertical_wire m4 $riser $level [expr {[dict get $cap top_y1] + 1.0}] 0.8
    }
}

# take the outputs to the right edge
foreach {name pin level} {output_main outp 2.6 output_replica outn 3.2} {
    lassign [dict get $resistors $name] x bottom top
    set via_y [expr {$bottom + ($pin eq "outp" ? 0.0 : -0.4)}]
    via1_at $x $via_y
    route m2 0.3 $x $via_y $x $level [expr {$right_edge - 0.15}] $level
    dict set pins $pin [list [expr {$right_edge - 0.2}] $level m2]
}

# join the feed resistors to na and nr and bring their bias pins out
foreach {name net pin level} {feed_main na det_bias 0 feed_replica nr det_ref 1} {
    lassign [dict get $resistors $name] x bottom top
    via_stack $x $bottom 1 3
    set track_start [expr {$net eq "na" ? [column_x 2] : [column_x 3]}]
    route m3 0.4 $track_start [dict get $feed_y $net] $x [dict get $feed_y $net] $x $bottom
    set pin_y [expr {$top - 0.55 + $level * 1.2}]
    via1_at $x $pin_y
    horizontal_wire m2 $x $right_edge $pin_y 0.3
    dict set pins $pin [list [expr {$right_edge - 0.2}] $pin_y m2]
}

# Run the supply rails along the top and bottom edges
rect m3 0.0 0.0 $right_edge $rail_height
rect m3 0.0 $vdd_y1 $right_edge $vdd_y2
dict set pins vdd [list [expr {$right_edge / 2.0}] [expr {($vdd_y1 + $vdd_y2) / 2.0}] m3]
dict set pins vss [list [expr {$right_edge / 2.0}] [expr {$rail_height / 2.0}] m3]

# Label the ports in the schematic's order
set order {rf det_bias det_ref ibias outp outn vdd vss}
set index 1
foreach pin $order {
    lassign [dict get $pins $pin] x y layer
    if {$pin eq "vdd"} {
        port_box vdd $index 0.0 $vdd_y1 $right_edge $vdd_y2 m3
    } elseif {$pin eq "vss"} {
        port_box vss $index 0.0 0.0 $right_edge $rail_height m3
    } else {
        port_box $pin $index [expr {$x - 0.2}] [expr {$y - 0.13}] [expr {$x + 0.2}] [expr {$y + 0.13}] m2
    }
    dict set ::block_pins bocage_envdet $pin [list [grid $x] [grid $y] $layer]
    incr index
}

puts "bocage_envdet: done"
