# bocage cascode driver layout

# Sizes follow spice/bocage_driver.spice. The stack carries up to 9.75 mA at
# code 31. Metal1 and metal2 are sized at 1 mA per um of width, and metal3 at
# 2 mA per um for its 2.3 times thicker film. Each finger's 0.1 mA runs at
# 0.44 mA per um on its stripe and 0.39 mA per um on its metal2 riser. The
# drain bus is metal2 and metal3 stacked and widens toward the drain pin at
# 3 mA per um of height, so it stays as narrow as its current allows.

# Set the coupling cap side, which may change during centring
set cc_side 30

puts "bocage_driver: start"
load bocage_driver
box 0 0 0 0

# Set the floor plan
set bypass_side 16.9
set vss_rail_y1 -5.5
set vss_rail_y2 -0.5
set in_y 1.0
set cas_y 7.4
set finger_w 4
set mid_y 6.2
set drain_y 12.7
set source_y -1.0
set gate_in_line_y 2.0
set ibias_line_y 3.0
set cg_route_y 16.8
set cap_y 18.5
set cap_row_gap 2.0
set half_fingers 48
set finger_current [expr {9.75 / 96.0}]

# Strap one row of gate pads between two x positions
proc strap_pads {device side x1 x2} {
    foreach pad [dict get $device pads] {
        lassign $pad x y pad_side
        if {$pad_side eq $side} {
            horizontal_wire m1 $x1 $x2 $y 0.23
            return $y
        }
    }
}

# Draw the input row: two halves with the reference at the centre
puts "bocage_driver: input row"
set half_width [expr {$half_fingers * 0.48 + 0.29}]
set in_left_x 24.0
set ref_x [expr {$in_left_x + $half_width + 2.0}]
set in_right_x [expr {$ref_x + 1.25 + 2.0}]
set in_left [place_mos input_left nfet $in_left_x $in_y $finger_w 0.15 $half_fingers]
set reference [place_mos reference nfet $ref_x $in_y $finger_w 0.15 2]
set in_right [place_mos input_right nfet $in_right_x $in_y $finger_w 0.15 $half_fingers]

# Draw the cascode row, each half centred on its input half
puts "bocage_driver: cascode row"
set cas_width [expr {$half_fingers * 0.2 + ($half_fingers - 1) * 0.29 + 0.58}]
set shift [expr {($cas_width - $half_width) / 2.0}]
set cas_left_x [expr {$in_left_x - $shift}]
set cas_right_x [expr {$in_right_x - $shift}]
set cas_left [place_mos cascode_left nfet $cas_left_x $cas_y $finger_w 0.2 $half_fingers]
set ref_cascode [place_mos ref_cascode nfet [expr {$ref_x - 0.01}] $cas_y $finger_w 0.2 2]
set cas_right [place_mos cascode_right nfet $cas_right_x $cas_y $finger_w 0.2 $half_fingers]

# Join sources to vss, input drains to cascode sources, cascode drains up
wire_stripes $in_left $mid_y $source_y
wire_stripes $in_right $mid_y $source_y
wire_stripes $cas_left $drain_y $mid_y
wire_stripes $cas_right $drain_y $mid_y
set in_x1 [dict get $in_left x1]
set in_x2 [dict get $in_right x2]
horizontal_wire m2 [expr {$in_x1 - 0.1}] [expr {[dict get $in_left x2] + 0.1}] $mid_y 0.6
horizontal_wire m2 [expr {$in_right_x - 0.1}] [expr {$in_x2 + 0.1}] $mid_y 0.6
horizontal_wire m2 [expr {$in_x1 - 0.1}] [expr {$in_x2 + 0.1}] $source_y 0.3

# Bridge the two mid buses over the reference on metal3
set bridge_x1 [expr {[dict get $in_left x2] - 0.2}]
set bridge_x2 [expr {$in_right_x + 0.2}]
via2_at $bridge_x1 $mid_y
via2_at $bridge_x2 $mid_y
horizontal_wire m3 $bridge_x1 $bridge_x2 $mid_y 0.6
foreach device [list $in_left $reference $in_right] {
    set index 0
    foreach x [dict get $device stripes] {
        if {$index % 2 == 0} {via2_at $x $source_y}
        incr index
    }
}

# Run a substrate tap under the input row
# Every source riser drops a via onto it on the way to the vss bus.
set tap_x1 [expr {[dict get $in_left x1] - 0.5}]
set tap_x2 [expr {[dict get $in_right x2] + 0.5}]
rect psubdiff $tap_x1 -0.45 $tap_x2 -0.03
rect psubdiffcont [expr {$tap_x1 + 0.2}] -0.325 [expr {$tap_x2 - 0.2}] -0.155
rect locali [expr {$tap_x1 + 0.1}] -0.4 [expr {$tap_x2 - 0.1}] -0.08
rect mcon [expr {$tap_x1 + 0.25}] -0.325 [expr {$tap_x2 - 0.25}] -0.155
rect m1 [expr {$tap_x1 + 0.1}] -0.385 [expr {$tap_x2 - 0.1}] -0.095
foreach device [list $in_left $reference $in_right] {
    set index 0
    foreach x [dict get $device stripes] {
        if {$index % 2 == 0} {via1_at $x -0.24}
        incr index
    }
}

# Wire the reference pair at the centre
# The reference's middle stripe and the reference cascode's middle stripe
# are both ref_mid, so one riser joins them. The cascode's outer stripes
# are ibias and drop to a strap over the reference's top gate pad.
set ref_stripes [dict get $reference stripes]
set refcas_stripes [dict get $ref_cascode stripes]
set in_top [dict get $reference y2]
set cas_bottom [dict get $ref_cascode y1]
foreach index {0 2} {
    set x [lindex $ref_stripes $index]
    via1_at $x [expr {[dict get $reference y1] + 0.18}]
    vertical_wire m2 $x [expr {[dict get $reference y1] + 0.18}] $source_y 0.26
}
set ref_mid_x [lindex $ref_stripes 1]
via1_at $ref_mid_x [expr {$in_top - 0.18}]
via1_at [lindex $refcas_stripes 1] [expr {$cas_bottom + 0.6}]
vertical_wire m2 $ref_mid_x [expr {$in_top - 0.18}] [expr {$cas_bottom + 0.6}] 0.26
set ref_top_pad_y [expr {$in_top + 0.275}]
foreach index {0 2} {
    set x [lindex $refcas_stripes $index]
    via1_at $x [expr {$cas_bottom + 0.18}]
    vertical_wire m2 $x [expr {$cas_bottom + 0.18}] $ref_top_pad_y 0.26
    via1_at $x $ref_top_pad_y
}
set ref_bar_x [expr {$ref_x - 0.42}]
horizontal_wire m1 [expr {$ref_bar_x - 0.12}] [expr {[lindex $refcas_stripes 2] + 0.145}] $ref_top_pad_y 0.23
set ref_bottom_pad_y [strap_pads $reference bottom [expr {$ref_bar_x - 0.12}] [expr {$ref_x + 0.53}]]
vertical_wire m1 $ref_bar_x [expr {$ref_bottom_pad_y - 0.115}] [expr {$ref_top_pad_y + 0.115}] 0.24
via_stack $ref_bar_x $ibias_line_y 1 3

# Strap the input gates and join the halves on metal3
set left_bar_x [expr {$in_x1 - 0.42}]
set right_bar_x [expr {$in_x2 + 0.42}]
set in_pad_top [strap_pads $in_left top [expr {$left_bar_x - 0.12}] [expr {[dict get $in_left x2] - 0.1}]]
set in_pad_bottom [strap_pads $in_left bottom [expr {$left_bar_x - 0.12}] [expr {[dict get $in_left x2] - 0.1}]]
strap_pads $in_right top [expr {$in_right_x + 0.1}] [expr {$right_bar_x + 0.12}]
strap_pads $in_right bottom [expr {$in_right_x + 0.1}] [expr {$right_bar_x + 0.12}]
set gate_in_y 5.8
vertical_wire m1 $left_bar_x [expr {$in_pad_bottom - 0.115}] [expr {$gate_in_y + 0.5}] 0.24
vertical_wire m1 $right_bar_x [expr {$in_pad_bottom - 0.115}] [expr {$in_pad_top + 0.115}] 0.24
via_stack $left_bar_x $gate_in_line_y 1 3
via_stack $right_bar_x $gate_in_line_y 1 3
horizontal_wire m3 $left_bar_x $right_bar_x $gate_in_line_y 0.3

# Strap the cascode gates across the row
set cas_bar_x [expr {[dict get $cas_left x1] - 0.42}]
set cg_drop_x 22.3
set cas_x2 [dict get $cas_right x2]
set cas_pad_top [strap_pads $cas_left top [expr {$cg_drop_x - 0.145}] [expr {$cas_x2 - 0.1}]]
set cas_pad_bottom [strap_pads $cas_left bottom [expr {$cas_bar_x - 0.12}] [expr {$cas_x2 - 0.1}]]
vertical_wire m1 $cas_bar_x [expr {$cas_pad_bottom - 0.115}] [expr {$cas_pad_top + 0.115}] 0.24
via1_at $cg_drop_x $cas_pad_top
vertical_wire m2 $cg_drop_x $cas_pad_top $cg_route_y 0.3
via2_at $cg_drop_x $cg_route_y
rect m3 [expr {$cg_drop_x - 0.3}] [expr {$cg_route_y - 0.3}] [expr {$cg_drop_x + 0.3}] [expr {$cg_route_y + 0.3}]

# Draw the drain bus, wider toward the drain pin
# Each section is as tall as the current it carries at its right end needs.
puts "bocage_driver: drain bus"
# The cap row sets the width, so the edge moves with Cc.
set right_edge [expr {89.5 + max($cc_side, $bypass_side) - $bypass_side}]
set drain_stripes {}
foreach device [list $cas_left $cas_right] {
    set index 0
    foreach x [dict get $device stripes] {
        if {$index % 2} {lappend drain_stripes $x}
        incr index
    }
}
set sections 8
set per_section [expr {[llength $drain_stripes] / $sections}]
set bus_bottom [expr {$drain_y - 0.15}]
set section_x1 [expr {[lindex $drain_stripes 0] - 0.2}]
for {set section 0} {$section < $sections} {incr section} {
    set last [expr {($section + 1) * $per_section - 1}]
    set current [expr {($last + 1) * $finger_current}]
    set height [expr {max(0.5, $current / 3.0)}]
    if {$section == $sections - 1} {
        set section_x2 $right_edge
    } else {
        set section_x2 [expr {[lindex $drain_stripes [expr {$last + 1}]] - 0.2}]
    }
    rect m2 $section_x1 $bus_bottom $section_x2 [expr {$bus_bottom + $height}]
    rect m3 $section_x1 $bus_bottom $section_x2 [expr {$bus_bottom + $height}]
    set section_x1 $section_x2
}
foreach x $drain_stripes {
    via2_at $x [expr {$bus_bottom + 0.25}]
}

# Draw the gate network left of the device rows
# Five damping strips in two rows, gate_in between the rows, and the gate
# bias resistor along the left edge.
puts "bocage_driver: gate network"
set damp_x 2.8
set damp_low [place_res damping_low 5.73 0.75 3 $damp_x 0.3]
set damp_high [place_res damping_high 5.73 0.75 2 $damp_x 6.4]
set bias_res [place_res gate_bias 1.41 7.49 1 0.4 0.3]
set low_y1 0.3
set low_top [dict get $damp_low y2]
set high_y1 6.4
set high_top [dict get $damp_high y2]
rect m1 $damp_x [expr {$low_top - 2.135}] [dict get $damp_low x2] [expr {$high_y1 + 2.135}]
rect m1 $damp_x [expr {$gate_in_y - 0.5}] $left_bar_x [expr {$gate_in_y + 0.5}]
rect m1 2.05 [expr {$low_y1 + 0.03}] [dict get $damp_low x2] [expr {$low_y1 + 2.135}]
rect m1 0.4 [expr {$high_top - 2.135}] [dict get $damp_high x2] [expr {$high_top - 0.03}]
via1_at 2.3 1.4
via1_at 2.3 10.2
vertical_wire m2 2.3 1.4 10.2 0.3
set bias_bottom [lindex [lindex [dict get $bias_res strips] 0] 1]
via_stack 1.1 $bias_bottom 1 3
vertical_wire m3 1.1 $bias_bottom $ibias_line_y 0.4
horizontal_wire m3 0.0 $ref_bar_x $ibias_line_y 0.6
via2_at 0.3 $ibias_line_y
port_box ibias 3 0.0 [expr {$ibias_line_y - 0.15}] 0.4 [expr {$ibias_line_y + 0.15}]
dict set ::block_pins bocage_driver ibias [list 0.2 $ibias_line_y m2]

# Place the coupling cap and the bypass units above the rows
# The lower row holds Cc, two vdd units and the vss unit. The upper row
# holds four vdd units whose bottom plates reach the vdd rail.
puts "bocage_driver: caps"
set unit_pitch [expr {$bypass_side + 3.1}]
set cc_width [expr {max($cc_side, $bypass_side) + 3.1}]
set column_x [list 1.5 [expr {1.5 + $cc_width}] [expr {1.5 + $cc_width + $unit_pitch}] \
    [expr {1.5 + $cc_width + 2 * $unit_pitch}]]
set upper_y [expr {$cap_y + max($cc_side, $bypass_side) + 0.4 + $cap_row_gap}]
set cc [place_mim coupling $cc_side [lindex $column_x 0] $cap_y]
set lower {}
foreach column {1 2 3} {
    lappend lower [place_mim bypass_low$column $bypass_side [lindex $column_x $column] $cap_y]
}
set upper {}
foreach column {0 1 2 3} {
    lappend upper [place_mim bypass_high$column $bypass_side [lindex $column_x $column] $upper_y]
}
set vdd_rail_y1 [dict get [lindex $upper 0] y2]
set vdd_rail_y2 [expr {$vdd_rail_y1 + 2.0}]

# Join the vdd bottom plates of the lower units to the upper row
foreach cap [lrange $lower 0 1] {
    rect m3 [dict get $cap x1] [dict get $cap y2] [dict get $cap x2] $upper_y
}

# Join every bypass top plate to the cg bus between the rows
set cg_bus_y [expr {($upper_y + [dict get $cc y2]) / 2.0}]
set bus_x1 [expr {[dict get [lindex $upper 0] top_x1] + 2.0}]
set bus_x2 [expr {[dict get [lindex $upper 3] top_x2] - 2.0}]
horizontal_wire m4 $bus_x1 $bus_x2 $cg_bus_y 1.0
foreach cap $upper {
    set x [expr {([dict get $cap top_x1] + [dict get $cap top_x2]) / 2.0}]
    vertical_wire m4 $x $cg_bus_y [expr {[dict get $cap top_y1] + 0.5}] 2.0
}
foreach cap $lower {
    set x [expr {([dict get $cap top_x1] + [dict get $cap top_x2]) / 2.0}]
    vertical_wire m4 $x [expr {[dict get $cap top_y2] - 0.5}] $cg_bus_y 2.0
}

# Bring cg down from the first lower unit to the cascode gates
# cg runs in metal3 below the caps to the first unit's column, so Cc can grow
# without its bottom plate meeting the riser.
set first_low [lindex $lower 0]
set cg_up_x [expr {[dict get $first_low top_x1] + 0.4}]
horizontal_wire m3 $cg_drop_x $cg_up_x $cg_route_y 0.6
via3_at $cg_up_x $cg_route_y
vertical_wire m4 $cg_up_x $cg_route_y [expr {[dict get $first_low top_y1] + 0.5}] 0.6

# Bring the gate down from Cc's top plate to the damping strips
set cc_drop_x 3.5
vertical_wire m4 $cc_drop_x 10.2 [expr {[dict get $cc top_y1] + 0.5}] 0.6
via_stack_m4 $cc_drop_x 10.2

# Bring rfin out of Cc's bottom plate at the left edge
set rfin_y [expr {($cap_y + [dict get $cc y2]) / 2.0}]
rect m3 0.0 [expr {$rfin_y - 0.4}] 1.6 [expr {$rfin_y + 0.4}]
via2_at 0.3 $rfin_y
port_box rfin 1 0.0 [expr {$rfin_y - 0.15}] 0.4 [expr {$rfin_y + 0.15}]
dict set ::block_pins bocage_driver rfin [list 0.2 $rfin_y m2]

# Draw the cascode gate divider right of the caps
# Seven strips in series, joined head to head alternately at the bottom
# and top. The bottom of the first pair is cg and the top of the first
# strip is vdd.
puts "bocage_driver: divider"
set divider_x [expr {[dict get [lindex $lower 2] x2] + 0.9}]
set divider_y [expr {$cap_y + 0.5}]
set divider [place_res divider 0.69 17.07 7 $divider_x $divider_y]
set strips [dict get $divider strips]
set divider_bottom [expr {$divider_y + 0.03}]
set divider_top [expr {[dict get $divider y2] - 0.03}]
foreach {first second} {0 1 2 3 4 5} {
    set x1 [expr {[lindex [lindex $strips $first] 0] - 0.3}]
    set x2 [expr {[lindex [lindex $strips $second] 0] + 0.3}]
    rect m1 $x1 $divider_bottom $x2 [expr {$divider_y + 2.135}]
}
foreach {first second} {1 2 3 4 5 6} {
    set x1 [expr {[lindex [lindex $strips $first] 0] - 0.3}]
    set x2 [expr {[lindex [lindex $strips $second] 0] + 0.3}]
    rect m1 $x1 [expr {[dict get $divider y2] - 2.135}] $x2 $divider_top
}
set cg_x [expr {([lindex [lindex $strips 0] 0] + [lindex [lindex $strips 1] 0]) / 2.0}]
set head_y [expr {$divider_y + 1.08}]
via1_at $cg_x $head_y
vertical_wire m2 $cg_x $head_y $cg_route_y 0.3
horizontal_wire m2 $cg_drop_x $cg_x $cg_route_y 0.3

# Tie the divider's top to the vdd plates and its bottom to vss
lassign [lindex $strips 0] x bottom top
via_stack $x $top 1 3
set vdd_tie_x [expr {[dict get [lindex $upper 3] x2] - 0.5}]
horizontal_wire m3 $vdd_tie_x $x $top 0.6
vertical_wire m3 $vdd_tie_x $top [expr {max($top, $upper_y + 1.0)}] 0.6
lassign [lindex $strips 6] vss_x
via_stack_m4 $vss_x $head_y
set vss_cap [lindex $lower 2]
set vss_contact_x [dict get $vss_cap contact_x]
horizontal_wire m4 $vss_contact_x $vss_x $head_y 0.6
vertical_wire m4 $vss_contact_x [expr {($vss_rail_y1 + $vss_rail_y2) / 2.0}] [expr {$cap_y + 1.0}] 0.48
via3_at $vss_contact_x [expr {($vss_rail_y1 + $vss_rail_y2) / 2.0}]

# Run the supply rails along the bottom and top edges
# vss carries the whole stack current, 9.75 mA in 5 um of metal3.
rect m3 0.0 $vss_rail_y1 $right_edge $vss_rail_y2
rect m3 0.0 $vdd_rail_y1 $right_edge $vdd_rail_y2
port_box vdd 4 0.0 $vdd_rail_y1 $right_edge $vdd_rail_y2 m3
port_box vss 5 0.0 $vss_rail_y1 $right_edge $vss_rail_y2 m3
dict set ::block_pins bocage_driver vdd [list [expr {$right_edge / 2.0}] [expr {($vdd_rail_y1 + $vdd_rail_y2) / 2.0}] m3]
dict set ::block_pins bocage_driver vss [list [expr {$right_edge / 2.0}] [expr {($vss_rail_y1 + $vss_rail_y2) / 2.0}] m3]

# Label the drain at the right edge
port_box drain 2 [expr {$right_edge - 0.4}] $bus_bottom $right_edge [expr {$bus_bottom + 0.5}]
dict set ::block_pins bocage_driver drain [list [expr {$right_edge - 0.2}] [expr {$bus_bottom + 0.25}] m2]

puts "bocage_driver: done"
