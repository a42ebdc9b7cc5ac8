# bocage bias DAC layout

# Sizes follow spice/bocage_dac.spice. The largest DC current is the 195 uA
# of iout at code 31, whose narrowest wire (0.4 um of metal4) runs at 0.5 mA
# per um. Every other drain, source and rail wire stays below 0.35 mA per um,
# against the 1 mA per um of width taken for sky130 metal at 105 C.

puts "bocage_dac: start"
load bocage_dac
box 0 0 0 0

# Set the array geometry
set tile_width 1.96
set tile_height 6.2
set columns 15
set rows 5
set unit_width 2.18
set floor_unit_width 2.12
set c_bottom 0.51
set m_top 5.49
set vdd_track_y 5.0
set right_edge 38.6

# Set the common-centroid plan, one list per active row, bottom row first
# Codes are f (floor) and 0 to 4 (bit). Each row is point symmetric with the
# row opposite it about the centre unit, which holds bit 0.
set plan {
    {4 f 3 4 1 4 3 4 2 4 f 3 f}
    {4 3 4 f 2 4 0 4 2 f 4 3 4}
    {f 3 f 4 2 4 3 4 1 4 3 f 4}
}
set track_index {f 0 4 1 3 2 2 3 1 4 0 5}

proc track_y {code} {
    global track_index
    return [expr {0.99 + 0.64 * [dict get $track_index $code]}]
}

# Place each bit's collector on metal2, left of the array
proc collector_x {code} {
    global track_index
    return [expr {-1.3 - 0.7 * [dict get $track_index $code]}]
}

# Draw one unit tile: cascode below, mirror above
# Both gates are iref in an active tile. A dummy tile ties every terminal to
# vdd, so LVS drops it as a shorted device.
proc unit_tile {row column code} {
    global tile_width tile_height unit_width floor_unit_width c_bottom m_top vdd_track_y
    set x [expr {$column * $tile_width}]
    set y [expr {$row * $tile_height}]
    set w [expr {$code eq "f" ? $floor_unit_width : $unit_width}]
    set cx [expr {$x + $tile_width / 2.0}]

    set cascode [place_mos tile_c_${row}_${column} pfet [expr {$cx - 0.545}] [expr {$y + $c_bottom - 0.5}] $w 0.15 1 0 1]
    set mirror [place_mos tile_m_${row}_${column} pfet [expr {$cx - 0.97}] [expr {$y + $m_top - $w - 0.31}] $w 1 1 1 0]
    set c_left [lindex [dict get $cascode stripes] 0]
    set c_right [lindex [dict get $cascode stripes] 1]
    set m_left [lindex [dict get $mirror stripes] 0]
    set m_right [lindex [dict get $mirror stripes] 1]
    set c_top [dict get $cascode y2]
    set m_bottom [dict get $mirror y1]
    set gap_y [expr {($c_top + $m_bottom) / 2.0}]

    # join mirror drain to cascode source
    rect m1 [expr {$c_left - 0.115}] $c_top [expr {$c_left + 0.115}] [expr {$gap_y + 0.115}]
    rect m1 [expr {$m_left - 0.115}] [expr {$gap_y - 0.115}] [expr {$c_left + 0.115}] [expr {$gap_y + 0.115}]
    rect m1 [expr {$m_left - 0.115}] [expr {$gap_y - 0.115}] [expr {$m_left + 0.115}] $m_bottom

    # strap the gates along the tile
    set bottom_pad_y [expr {$y + $c_bottom - 0.32}]
    set top_pad_y [expr {$m_top + $y + 0.32}]
    if {$code eq "d"} {
        set x1 [expr {$x + 0.14}]
        set x2 [expr {$x + $tile_width - 0.14}]
    } else {
        set x1 $x
        set x2 [expr {$x + $tile_width}]
    }
    horizontal_wire m1 $x1 $x2 $bottom_pad_y 0.23
    horizontal_wire m1 $x1 $x2 $top_pad_y 0.23

    # take the mirror source to the vdd track
    via1_at $m_right [expr {$y + $vdd_track_y}]

    if {$code eq "d"} {
        # tie the dummy's gates, drain and middle node to vdd
        rect m1 [expr {$c_right - 0.115}] $c_top [expr {$c_right + 0.115}] [expr {$gap_y + 0.115}]
        rect m1 [expr {$c_right - 0.115}] [expr {$gap_y - 0.115}] [expr {$m_right + 0.115}] [expr {$gap_y + 0.115}]
        rect m1 [expr {$m_right - 0.115}] [expr {$gap_y - 0.115}] [expr {$m_right + 0.115}] $m_bottom
        rect m1 [expr {$m_right - 0.115}] [expr {$y + $m_top}] [expr {$m_right + 0.115}] [expr {$top_pad_y - 0.1}]
        rect m1 [expr {$c_right - 0.115}] [expr {$bottom_pad_y + 0.1}] [expr {$c_right + 0.115}] [expr {$y + $c_bottom}]
        via1_at $m_left [expr {$y + $vdd_track_y}]
        return
    }

    # take the cascode drain to its bit track
    set track [expr {$y + [track_y $code]}]
    set via_y [expr {min(max($track, $y + $c_bottom + 0.19), $c_top - 0.19)}]
    via1_at $c_right $via_y
    vertical_wire m2 $c_right $via_y $track 0.26
    via2_at $c_right $track
}

# Draw the array
puts "bocage_dac: unit array"
set bits_in_row {}
for {set row 0} {$row < $rows} {incr row} {
    set codes {}
    for {set column 0} {$column < $columns} {incr column} {
        set code d
        if {$row >= 1 && $row <= 3 && $column >= 1 && $column <= 13} {
            set code [lindex [lindex $plan [expr {$row - 1}]] [expr {$column - 1}]]
        }
        unit_tile $row $column $code
        if {$code ne "d" && [lsearch $codes $code] < 0} {lappend codes $code}
    }
    dict set bits_in_row $row $codes
}
set array_right [expr {$columns * $tile_width}]
set array_top [expr {$rows * $tile_height}]

# Add the array well and its taps
rect nwell -1.0 -0.2 37.8 [expr {$array_top + 0.2}]
tap_strip n -0.5 0.0 -0.09 $array_top
tap_strip n [expr {$array_right + 0.09}] 0.0 [expr {$array_right + 0.5}] $array_top

# Run vdd tracks to both taps and the vdd rail
set vdd_rail_x 31.5
for {set row 0} {$row < $rows} {incr row} {
    set y [expr {$row * $tile_height + $vdd_track_y}]
    horizontal_wire m2 -0.295 $vdd_rail_x $y 0.6
    via1_at -0.295 $y
    via1_at [expr {$array_right + 0.295}] $y
    via2_at $vdd_rail_x $y
}

# Run bit tracks to their collectors
puts "bocage_dac: bit tracks"
set collector_span {}
dict for {row codes} $bits_in_row {
    foreach code $codes {
        set y [expr {$row * $tile_height + [track_y $code]}]
        horizontal_wire m3 [collector_x $code] [expr {14 * $tile_width}] $y 0.34
        via2_at [collector_x $code] $y
        dict lappend collector_span $code $y
    }
}

# Bridge the active gate straps to the iref rail
set iref_rail_x 32.7
for {set row 1} {$row <= 3} {incr row} {
    foreach pad_y [list 0.19 5.81] {
        set y [expr {$row * $tile_height + $pad_y}]
        via1_at [expr {13 * $tile_width + 0.45}] $y
        horizontal_wire m2 [expr {13 * $tile_width + 0.45}] $iref_rail_x $y 0.3
    }
}
vertical_wire m2 $iref_rail_x [expr {$tile_height + 0.04}] [expr {3 * $tile_height + 5.96}] 0.6

# Draw the reference mirror beside the array
# Its two fingers are separate devices like the array units, because the
# kit's model gives a shared-diffusion nf=2 device about 10% less current
# per finger than an nf=1 unit, and extraction splits the fingers anyway.
puts "bocage_dac: reference"
set ref_sources {}
foreach index {0 1} {
    set device [place_mos reference$index pfet [expr {33.6 + $index * $tile_width}] [expr {2 * $tile_height + 0.2}] 2 1 1 1 0]
    set drain [lindex [dict get $device stripes] 0]
    set ref_top [dict get $device y2]
    set ref_gate_y [expr {$ref_top + 0.32}]
    rect m1 [expr {$drain - 0.115}] $ref_top [expr {$drain + 0.115}] $ref_gate_y
    lappend ref_sources [lindex [dict get $device stripes] 1]
    set ref_source_y [expr {([dict get $device y1] + $ref_top) / 2.0}]
}
horizontal_wire m1 [expr {33.6 + 0.21}] [expr {33.6 + 2 * $tile_width - 0.3}] $ref_gate_y 0.23
set ref_via_x [expr {33.6 + 0.97}]
via1_at $ref_via_x $ref_gate_y
horizontal_wire m2 $iref_rail_x $right_edge $ref_gate_y 0.3
foreach x $ref_sources {
    via_stack $x $ref_source_y 1 3
}

# Place the bit slices left of the array
# A slice holds the bit's two inverters, its dump and output switches, and
# brings the bit node out on metal3 to the bit's collector.
set base -37.0
set driver_x [list [expr {$base + 0.0}] [expr {$base + 4.2}]]
set bit_n_x [expr {$base + 8.4}]
set bit_p_x [expr {$base + 9.1}]
set vss_rail_x [expr {$base + 9.8}]
set slice_vdd_x [expr {$base + 10.75}]
set tap_x [expr {$base + 11.2}]
set dump_x [expr {$base + 12.1}]
set iout_rail_x [expr {$base + 21.0}]
set out_x [expr {$base + 22.0}]
set bit_line_y 5.1
set floor_line_y 5.75

# Draw one inverter of a bit driver
# The nfet and pfet stand side by side with their gate pads on top, level
# with each other, and the output is joined below the diffusions at
# output_y. Driver sizes can change here alone, within about 0.3 to 1.2 um.
set driver_n_width 0.42
set driver_p_width 0.84
set driver_gate_y [expr {2.0 + $driver_n_width + 0.275}]

proc inverter {name x y output_y} {
    global driver_n_width driver_p_width driver_gate_y
    set p_top [expr {2.0 + $driver_n_width - 0.045}]
    set p_bottom [expr {$p_top - $driver_p_width}]
    set nfet [place_mos ${name}_n nfet [expr {$x + 0.7}] [expr {$y + 1.87}] $driver_n_width 0.15 1 1 0]
    set pfet [place_mos ${name}_p pfet [expr {$x + 1.83}] [expr {$y + $p_bottom - 0.31}] $driver_p_width 0.15 1 1 0]
    set n_source [lindex [dict get $nfet stripes] 0]
    set n_drain [lindex [dict get $nfet stripes] 1]
    set p_drain [lindex [dict get $pfet stripes] 0]
    set p_source [lindex [dict get $pfet stripes] 1]
    set gate_y [expr {$y + $driver_gate_y}]
    set n_gate [lindex [lindex [dict get $nfet pads] 0] 0]
    set p_gate [lindex [lindex [dict get $pfet pads] 0] 0]

    # join the gates
    horizontal_wire m1 [expr {$n_gate - 0.145}] [expr {$p_gate + 0.145}] $gate_y 0.23

    # join the drains below
    set output_y [expr {$y + $output_y}]
    rect m1 [expr {$n_drain - 0.115}] [expr {$output_y - 0.115}] [expr {$n_drain + 0.115}] [dict get $nfet y1]
    rect m1 [expr {$p_drain - 0.115}] [expr {$output_y - 0.115}] [expr {$p_drain + 0.115}] [dict get $pfet y1]
    horizontal_wire m1 [expr {$n_drain - 0.115}] [expr {$p_drain + 0.115}] $output_y 0.26

    # take the sources to the dlo and dhi columns
    set n_middle [expr {$y + 2.0 + $driver_n_width / 2.0}]
    set p_middle [expr {$y + ($p_top + $p_bottom) / 2.0}]
    via_stack $n_source $n_middle 1 3
    via_stack $p_source $p_middle 1 3
    return [list $n_source $p_source]
}

# Draw one switch and wire its fingers
proc switch_device {name x y nf} {
    set device [place_mos $name pfet $x [expr {$y + 1.5}] 1 0.15 $nf 1 1]
    set bar [wire_gates $device]
    wire_stripes $device [expr {$y + 3.9}] [expr {$y + 1.15}]
    return [list $device $bar]
}

proc switch_bar_to {bar y} {
    set x [lindex $bar 0]
    rect m1 [expr {$x - 0.12}] [expr {min($y, [lindex $bar 1])}] [expr {$x + 0.12}] [expr {max($y, [lindex $bar 2])}]
    via1_at $x $y
}

set slices {{0 b0 0} {1 b1 1} {2 b2 2} {3 b3 3} {4 b4 4}}
set rail_columns {}
foreach slice $slices {
    lassign $slice row name bit
    set y [expr {$row * $tile_height}]
    set nf [expr {1 << $bit}]
    puts "bocage_dac: slice $name"

    # draw the bit driver
    set first [inverter ${name}_inv1 [lindex $driver_x 0] $y 1.315]
    set second [inverter ${name}_inv2 [lindex $driver_x 1] $y 0.665]
    lappend rail_columns [concat $first $second]
    set inv1_out [expr {[lindex $driver_x 0] + 1.8}]
    set inv2_out [expr {[lindex $driver_x 1] + 1.8}]
    via1_at $inv1_out [expr {$y + 1.315}]
    via1_at $inv2_out [expr {$y + 0.665}]

    # bring d in from the cell edge
    set input_x [expr {[lindex $driver_x 0] + 1.6}]
    set input_y [expr {$y + $driver_gate_y}]
    via1_at $input_x $input_y
    horizontal_wire m2 [expr {$base - 0.6}] $input_x $input_y 0.26
    port_box d$bit [expr {$bit + 2}] [expr {$base - 0.6}] [expr {$input_y - 0.13}] [expr {$base - 0.2}] [expr {$input_y + 0.13}]
    dict set ::block_pins bocage_dac d$bit [list [expr {$base - 0.4}] $input_y m2]

    # feed the first output to the second input
    set second_in [expr {[lindex $driver_x 1] + 1.72}]
    rect m1 [expr {$second_in - 0.115}] [expr {$y + 1.315}] [expr {$second_in + 0.115}] [expr {$y + $driver_gate_y}]
    via1_at $second_in [expr {$y + 1.315}]

    # bring both driver outputs up past the switches
    horizontal_wire m2 $inv1_out $bit_n_x [expr {$y + 1.315}] 0.3
    horizontal_wire m2 $inv2_out $bit_p_x [expr {$y + 0.665}] 0.3
    vertical_wire m2 $bit_n_x [expr {$y + 1.165}] [expr {$y + 5.65}] 0.3
    vertical_wire m2 $bit_p_x [expr {$y + 0.515}] [expr {$y + 5.05}] 0.3

    # draw the dump and output switches
    lassign [switch_device ${name}_dump $dump_x $y $nf] dump dump_bar
    lassign [switch_device ${name}_out $out_x $y $nf] out out_bar
    horizontal_wire m2 $bit_p_x [lindex $dump_bar 0] [expr {$y + 4.9}] 0.3
    switch_bar_to $dump_bar [expr {$y + 4.9}]
    horizontal_wire m2 $bit_n_x [lindex $out_bar 0] [expr {$y + 5.5}] 0.3
    switch_bar_to $out_bar [expr {$y + 5.5}]

    # take dump drains to vss and output drains to iout
    horizontal_wire m2 $vss_rail_x [lindex [dict get $dump stripes] 0] [expr {$y + 1.15}] 0.3
    via2_at $vss_rail_x [expr {$y + 1.15}]
    horizontal_wire m2 $iout_rail_x [lindex [dict get $out stripes] 0] [expr {$y + 1.15}] 0.3
    via2_at $iout_rail_x [expr {$y + 1.15}]

    # bring the bit node out to its collector
    set jog_x [expr {[lindex [dict get $out stripes] end] + 0.7}]
    horizontal_wire m2 [lindex [dict get $dump stripes] 1] $jog_x [expr {$y + 3.9}] 0.3
    vertical_wire m2 $jog_x [expr {$y + 3.9}] [expr {$y + $bit_line_y}] 0.28
    via2_at $jog_x [expr {$y + $bit_line_y}]
    horizontal_wire m3 $jog_x [collector_x $bit] [expr {$y + $bit_line_y}] 0.34
    via2_at [collector_x $bit] [expr {$y + $bit_line_y}]
    dict lappend collector_span $bit [expr {$y + $bit_line_y}]

    # tie the slice well tap to vdd
    rect m1 $slice_vdd_x [expr {$y + 2.385}] [expr {$tap_x + 0.3}] [expr {$y + 2.615}]
    via_stack $slice_vdd_x [expr {$y + 2.5}] 1 3
}

# Draw the floor switch, held on, beside bit 0
puts "bocage_dac: floor switch"
set floor_x [expr {$out_x + 2.5}]
lassign [switch_device floor_on $floor_x 0 8] floor floor_bar
horizontal_wire m2 [expr {$iout_rail_x}] [lindex [dict get $floor stripes] 0] 1.15 0.3
set floor_jog_x [expr {[lindex [dict get $floor stripes] end] + 0.7}]
vertical_wire m2 $floor_jog_x 3.9 $floor_line_y 0.28
horizontal_wire m2 [lindex [dict get $floor stripes] 1] $floor_jog_x 3.9 0.3
via2_at $floor_jog_x $floor_line_y
horizontal_wire m3 $floor_jog_x [collector_x f] $floor_line_y 0.34
via2_at [collector_x f] $floor_line_y
dict lappend collector_span f $floor_line_y
switch_bar_to $floor_bar 0.3
horizontal_wire m2 $vss_rail_x [lindex $floor_bar 0] 0.3 0.3
via2_at $vss_rail_x 0.3

# Join each bit's tracks on its collector
puts "bocage_dac: collectors and rails"
dict for {code spans} $collector_span {
    vertical_wire m2 [collector_x $code] [tcl::mathfunc::min {*}$spans] [tcl::mathfunc::max {*}$spans] 0.3
}

# Add the slice wells and taps
# The second tap, right of the output switches, keeps every pfet within
# 15 um of a tap. It reaches vdd through the top rail only, because the bit
# lines cross below it on metal3.
set far_tap_x [expr {$base + 31.1}]
rect nwell [expr {$tap_x - 0.2}] -0.2 [expr {$far_tap_x + 0.6}] [expr {$array_top + 0.2}]
tap_strip n $tap_x 0.0 [expr {$tap_x + 0.41}] $array_top
tap_strip n $far_tap_x 0.0 [expr {$far_tap_x + 0.41}] $array_top
foreach x [list [expr {$base + 0.0}] [expr {$base + 4.2}]] {
    tap_strip p $x 0.0 [expr {$x + 0.41}] $array_top
    tap_strip n [expr {$x + 3.05}] 0.0 [expr {$x + 3.46}] $array_top
    rect nwell [expr {$x + 1.83}] -0.2 [expr {$x + 3.64}] [expr {$array_top + 0.2}]
}

# Run the supply rails along the top and bottom edges
set left_edge [expr {$base - 0.6}]
set top_rail_y [expr {$array_top + 0.5}]
set bottom_rail_y -15.0
rect m3 $left_edge $top_rail_y $right_edge [expr {$top_rail_y + 2.0}]
rect m3 $left_edge [expr {$bottom_rail_y - 2.0}] $right_edge $bottom_rail_y
port_box vdd 8 $left_edge $top_rail_y $right_edge [expr {$top_rail_y + 2.0}] m3
port_box vss 9 $left_edge [expr {$bottom_rail_y - 2.0}] $right_edge $bottom_rail_y m3
dict set ::block_pins bocage_dac vdd [list [expr {($left_edge + $right_edge) / 2.0}] [expr {$top_rail_y + 1.0}] m3]
dict set ::block_pins bocage_dac vss [list [expr {($left_edge + $right_edge) / 2.0}] [expr {$bottom_rail_y - 1.0}] m3]

# Run the vertical rails on metal3
set top_slice [expr {4 * $tile_height}]
set dlo_line_y -1.2
set dhi_line_y -2.2
foreach column [lindex $rail_columns 0] kind {dlo dhi dlo dhi} {
    set line_y [set ${kind}_line_y]
    vertical_wire m3 $column $line_y [expr {$top_slice + 2.4}] 0.4
    via3_at $column $line_y
}
vertical_wire m3 $vss_rail_x $bottom_rail_y [expr {$top_slice + 1.35}] 0.6
vertical_wire m3 $slice_vdd_x -10.0 $top_rail_y 0.6
vertical_wire m3 $iout_rail_x 0.95 [expr {$top_slice + 1.35}] 0.6
vertical_wire m3 $vdd_rail_x 0.0 $top_rail_y 1.0
foreach x $ref_sources {
    vertical_wire m3 $x $ref_source_y $top_rail_y 0.4
}
set far_tap_center [expr {$far_tap_x + 0.205}]
vertical_wire m1 $far_tap_center [expr {$array_top - 0.2}] [expr {$top_rail_y + 0.4}] 0.3
via_stack $far_tap_center [expr {$top_rail_y + 0.4}] 1 3

# Tie the slice taps to the supplies
# The inverter sources sit on dlo and dhi, so each tap strip gets its own
# metal1 run to its rail.
foreach x [list [expr {$base + 0.0}] [expr {$base + 4.2}]] {
    set p_tap [expr {$x + 0.205}]
    set n_tap [expr {$x + 3.255}]
    vertical_wire m1 $p_tap [expr {$bottom_rail_y - 1.0}] 0.3 0.3
    via_stack $p_tap [expr {$bottom_rail_y - 1.0}] 1 3
    vertical_wire m1 $n_tap [expr {$array_top - 0.3}] [expr {$top_rail_y + 0.4}] 0.3
    via_stack $n_tap [expr {$top_rail_y + 0.4}] 1 3
}

# Draw the bit driver rails below the slices
# dlo and dhi leave the slice columns on metal4 lines. The dhi bypass sits
# on the vdd column and the dlo bypass on the vss rail. The bleed is six
# strips in series, so both of its ends come out at the top.
puts "bocage_dac: driver rails"
set rail_bypass_side 10
set hi_bypass [place_mim rail_hi_bypass $rail_bypass_side [expr {$slice_vdd_x + 1.7}] [expr {$bottom_rail_y + 1.4}]]
rect m3 [expr {$slice_vdd_x + 0.3}] [expr {$bottom_rail_y + 4.0}] [dict get $hi_bypass x1] [expr {$bottom_rail_y + 8.0}]
set hi_tab_x [expr {[dict get $hi_bypass top_x1] + 2.0}]
vertical_wire m4 $hi_tab_x [expr {[dict get $hi_bypass top_y2] - 0.5}] $dhi_line_y 1.0

set hi_res_x [expr {[dict get $hi_bypass x2] + 1.0}]
set hi_res [place_res rail_hi 0.69 2 1 $hi_res_x [expr {$bottom_rail_y + 1.6}]]
lassign [lindex [dict get $hi_res strips] 0] hi_res_center hi_res_bottom hi_res_top
via_stack $hi_res_center $hi_res_bottom 1 3
rect m3 [expr {[dict get $hi_bypass x2] - 0.5}] [expr {$hi_res_bottom - 0.3}] [expr {$hi_res_center + 0.3}] [expr {$hi_res_bottom + 0.3}]
via_stack_m4 $hi_res_center $hi_res_top
vertical_wire m4 $hi_res_center $hi_res_top $dhi_line_y 0.4

set bleed_x [expr {$hi_res_x + 1.7}]
set bleed_length 5.0
set bleed_y [expr {-0.7 - $bleed_length - 4.16}]
set bleed [place_res rail_bleed 0.35 $bleed_length 6 $bleed_x $bleed_y]
set bleed_strips [dict get $bleed strips]
set bleed_top [dict get $bleed y2]
foreach {first second} {0 1 2 3 4 5} {
    rect m1 [expr {[lindex [lindex $bleed_strips $first] 0] - 0.125}] [expr {$bleed_y + 0.03}] \
        [expr {[lindex [lindex $bleed_strips $second] 0] + 0.125}] [expr {$bleed_y + 2.135}]
}
foreach {first second} {1 2 3 4} {
    rect m1 [expr {[lindex [lindex $bleed_strips $first] 0] - 0.125}] [expr {$bleed_top - 2.135}] \
        [expr {[lindex [lindex $bleed_strips $second] 0] + 0.125}] [expr {$bleed_top - 0.03}]
}
set bleed_hi_x [lindex [lindex $bleed_strips 0] 0]
set bleed_lo_x [lindex [lindex $bleed_strips 5] 0]
via_stack_m4 $bleed_hi_x $dhi_line_y
via_stack_m4 $bleed_lo_x $dlo_line_y

set lo_res_x [expr {[dict get $bleed x2] + 1.0}]
set lo_res [place_res rail_lo 0.69 2 1 $lo_res_x [expr {$bottom_rail_y + 0.3}]]
lassign [lindex [dict get $lo_res strips] 0] lo_res_center lo_res_bottom lo_res_top
via_stack $lo_res_center $lo_res_bottom 1 3
vertical_wire m3 $lo_res_center $bottom_rail_y $lo_res_bottom 0.6
via_stack_m4 $lo_res_center $lo_res_top
vertical_wire m4 $lo_res_center $lo_res_top $dlo_line_y 0.4

set lo_bypass [place_mim rail_lo_bypass $rail_bypass_side [expr {$lo_res_center + 1.9}] $bottom_rail_y]
set lo_tab_x [expr {[dict get $lo_bypass top_x1] + 2.0}]
vertical_wire m4 $lo_tab_x [expr {[dict get $lo_bypass top_y2] - 0.5}] $dlo_line_y 1.0

# Join the columns to the network on the dlo and dhi lines
set columns [lindex $rail_columns 0]
horizontal_wire m4 [lindex $columns 0] [expr {$lo_tab_x + 0.5}] $dlo_line_y 0.3
horizontal_wire m4 [lindex $columns 1] $bleed_hi_x $dhi_line_y 0.3

# Take iout across the cell on metal4 to the driver side
set iout_y [expr {$top_slice + 1.15}]
via3_at $iout_rail_x $iout_y
horizontal_wire m4 $iout_rail_x [expr {$right_edge - 0.2}] $iout_y 0.4
via3_at [expr {$right_edge - 0.2}] $iout_y
via2_at [expr {$right_edge - 0.2}] $iout_y
rect m3 [expr {$right_edge - 0.5}] [expr {$iout_y - 0.3}] $right_edge [expr {$iout_y + 0.3}]
port_box iout 7 [expr {$right_edge - 0.4}] [expr {$iout_y - 0.15}] $right_edge [expr {$iout_y + 0.15}]
port_box iref 1 [expr {$right_edge - 0.4}] [expr {$ref_gate_y - 0.15}] $right_edge [expr {$ref_gate_y + 0.15}]
dict set ::block_pins bocage_dac iout [list [expr {$right_edge - 0.2}] $iout_y m2]
dict set ::block_pins bocage_dac iref [list [expr {$right_edge - 0.2}] $ref_gate_y m2]

puts "bocage_dac: done"
