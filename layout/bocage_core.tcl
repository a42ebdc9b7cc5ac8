# bocage drawn core layout

set layout_dir [file normalize [file dirname [info script]]]
set out_dir [file normalize [file join $layout_dir .. build layout]]
set started [::tcl::clock::milliseconds]
file mkdir $out_dir
cd $out_dir

# Clear the last run, since Magic would load its cells from disk
foreach stale [glob -nocomplain -directory $out_dir *.mag *.gds *.ext] {
    file delete $stale
}
source [file join $layout_dir common.tcl]

# Start the pin table that every block fills as it draws its ports
set ::block_pins [dict create]

# Name the empty start-up cell, which writeall would refuse
cellname rename (UNNAMED) bocage_core

# Draw each block in its own cell
# Blocks still to be drawn are skipped until their file exists. A block
# that fails ends the run, so a headless Magic never waits at its console.
set blocks {bocage_dac bocage_driver bocage_envdet}
set drawn {}
foreach block $blocks {
    set path [file join $layout_dir $block.tcl]
    if {![file exists $path]} {
        puts "bocage_core: $block not drawn yet"
        continue
    }
    if {[catch {source $path} message]} {
        puts "bocage_core: $block failed: $message"
        puts $::errorInfo
        quit -noprompt
    }
    lappend drawn $block
}

# Place the blocks in the top cell
# The driver sits at the origin. The DAC sits left of it with its iout
# level with the driver's ibias, and the detectors sit right of the drain
# edge with their rf level with the drain, so both wires run straight.
puts "bocage_core: top cell"
load bocage_core
set gap 13.0
set detector_gap 7.0
set strap 5.0

proc place_block {block x y} {
    set ::offset($block) [list $x $y]
    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    getcell $block child 0 0
}

# Return a recorded pin in top cell coordinates as {x y layer}
proc pin {block name} {
    lassign [dict get $::block_pins $block $name] x y layer
    lassign $::offset($block) dx dy
    return [list [expr {$x + $dx}] [expr {$y + $dy}] $layer]
}

proc level {layer} {
    return [string index $layer end]
}

# Return a cell's bounding box in um
proc cell_box {cell} {
    load $cell
    select top cell
    set values {}
    foreach value [box values] {lappend values [expr {$value / 200.0}]}
    load bocage_core
    return $values
}

box 0 0 0 0
place_block bocage_driver 0 0
lassign [pin bocage_driver ibias] ibias_x ibias_y
lassign [dict get $::block_pins bocage_dac iout] iout_x iout_y
set dac_x [expr {-$gap - $iout_x - 0.2}]
place_block bocage_dac $dac_x [expr {$ibias_y - $iout_y}]
lassign [pin bocage_driver drain] drain_x drain_y
set driver_right [expr {$drain_x + 0.2}]

# Join iout to ibias on metal2
puts "bocage_core: bias, iref and rfin"
lassign [pin bocage_dac iout] iout_x iout_y
horizontal_wire m2 $iout_x $ibias_x $ibias_y 0.3

# Run iref below the driver on metal2
# The channel ends at the column right of the driver when detectors exist.
lassign [pin bocage_dac iref] iref_x iref_y
set join_x [expr {$driver_right + 0.3}]
set iref_column_x [expr {$join_x + $strap + 0.7}]
set iref_end [expr {"bocage_envdet" in $drawn ? $iref_column_x : -0.2}]
horizontal_wire m2 $iref_x $iref_end $iref_y 0.3

# Bring rfin out to a short stub left of the driver
lassign [pin bocage_driver rfin] rfin_x rfin_y
horizontal_wire m2 [expr {$rfin_x - 1.8}] $rfin_x $rfin_y 0.3

# Join the DAC rails to the driver rails with metal3 straps in the gap
# Straps are 5 um of metal3 for up to 10 mA, at 2 mA per um for a film
# about 2.3 times thicker than metal1.
puts "bocage_core: rails"
set dac_right [expr {$iout_x + 0.2}]
set vss_strap_x [expr {$dac_right + 0.5}]
set vdd_strap_x [expr {$vss_strap_x + $strap + 0.5}]
lassign [pin bocage_dac vss] - dac_vss_y
lassign [pin bocage_dac vdd] - dac_vdd_y
lassign [pin bocage_driver vss] - driver_vss_y
lassign [pin bocage_driver vdd] - driver_vdd_y
# Every join grows outward from the 2 um block rails to the strap width.
set dac_vss_low [expr {$dac_vss_y + 1.0 - $strap}]
set dac_vdd_high [expr {$dac_vdd_y - 1.0 + $strap}]
set driver_vdd_low [expr {$driver_vdd_y - 1.0}]
set driver_vdd_high [expr {$driver_vdd_low + $strap}]
rect m3 [expr {$dac_right - 0.2}] $dac_vss_low [expr {$vss_strap_x + $strap}] [expr {$dac_vss_y + 1.0}]
rect m3 $vss_strap_x $dac_vss_low [expr {$vss_strap_x + $strap}] [expr {$driver_vss_y + 2.5}]
rect m3 $vss_strap_x [expr {$driver_vss_y - 2.5}] 0.2 [expr {$driver_vss_y + 2.5}]
rect m3 [expr {$dac_right - 0.2}] [expr {$dac_vdd_y - 1.0}] [expr {$vdd_strap_x + $strap}] $dac_vdd_high
rect m3 $vdd_strap_x [expr {$dac_vdd_y - 1.0}] [expr {$vdd_strap_x + $strap}] $driver_vdd_high
rect m3 $vdd_strap_x $driver_vdd_low 0.2 $driver_vdd_high

# Place the detectors and wire them
if {"bocage_envdet" in $drawn} {
    puts "bocage_core: detectors"
    lassign [cell_box bocage_envdet] det_x1 det_y1 det_x2 det_y2
    set det_left [expr {$driver_right + $detector_gap}]
    lassign [dict get $::block_pins bocage_envdet rf] rf_x rf_y rf_layer
    place_block bocage_envdet [expr {$det_left - $det_x1}] [expr {$drain_y - $rf_y}]
    lassign [pin bocage_envdet rf] rf_x rf_y rf_layer
    if {$rf_layer ni {m2 m3}} {
        puts "bocage_core: envdet rf must be on m2 or m3, not $rf_layer"
    }

    # Run the drain straight to rf, as light as it can be
    horizontal_wire $rf_layer $driver_right $rf_x $rf_y 0.3

    # Take iref up a metal4 column to the detector's ibias
    lassign [pin bocage_envdet ibias] det_ibias_x det_ibias_y det_ibias_layer
    via_stack $iref_column_x $iref_y 2 4
    rect m3 [expr {$iref_column_x - 0.3}] [expr {$iref_y - 0.3}] [expr {$iref_column_x + 0.3}] [expr {$iref_y + 0.3}]
    vertical_wire m4 $iref_column_x $iref_y $det_ibias_y 0.4
    via_stack $iref_column_x $det_ibias_y [level $det_ibias_layer] 4
    if {[level $det_ibias_layer] < 3} {
        rect m3 [expr {$iref_column_x - 0.3}] [expr {$det_ibias_y - 0.3}] [expr {$iref_column_x + 0.3}] [expr {$det_ibias_y + 0.3}]
    }
    horizontal_wire $det_ibias_layer $iref_column_x $det_ibias_x $det_ibias_y 0.3

    # Join the detector rails to the driver rails right of the drain edge
    # The straps sit beside the driver, left of the iref column, so no
    # metal3 crosses the column's via pads.
    foreach rail {vss vdd} {
        lassign [pin bocage_driver $rail] - driver_y
        lassign [pin bocage_envdet $rail] det_rail_x det_y
        if {$rail eq "vss"} {
            set low [expr {$driver_y - 2.5}]
            set high [expr {$driver_y + 2.5}]
        } else {
            set low $driver_vdd_low
            set high $driver_vdd_high
        }
        rect m3 [expr {$driver_right - 0.2}] $low [expr {$join_x + $strap}] $high
        rect m3 $join_x [expr {min($low, $det_y - 0.5)}] [expr {$join_x + $strap}] [expr {max($high, $det_y + 0.5)}]
        rect m3 $join_x [expr {$det_y - 0.5}] [expr {$det_left + 0.5}] [expr {$det_y + 0.5}]
        foreach pad_y [list $iref_y $det_ibias_y] {
            if {abs($pad_y - $det_y) < 1.2} {
                puts "bocage_core: iref pad at y $pad_y meets the envdet $rail join"
            }
        }
    }
} else {
    puts "bocage_core: detectors not drawn, left out"
}

# Label the core ports in the order of the schematic
puts "bocage_core: ports"
port_box rfin 1 [expr {$rfin_x - 1.8}] [expr {$rfin_y - 0.15}] [expr {$rfin_x - 1.0}] [expr {$rfin_y + 0.15}]
port_box drain 2 [expr {$driver_right - 0.4}] [expr {$drain_y - 0.25}] $driver_right [expr {$drain_y + 0.25}]
foreach bit {0 1 2 3 4} {
    lassign [pin bocage_dac d$bit] x y
    horizontal_wire m2 [expr {$x - 1.2}] [expr {$x + 0.2}] $y 0.26
    port_box d$bit [expr {$bit + 3}] [expr {$x - 1.2}] [expr {$y - 0.13}] [expr {$x - 0.6}] [expr {$y + 0.13}]
}
port_box iref 8 -1.0 [expr {$iref_y - 0.15}] -0.2 [expr {$iref_y + 0.15}]

# Label the detector ports on bare stubs at the reserved right edge until
# the detectors are drawn, so the core keeps every port of its schematic.
set index 9
foreach name {det_bias det_ref outp outn} {
    if {"bocage_envdet" in $drawn} {
        lassign [pin bocage_envdet $name] x y layer
    } else {
        set x [expr {$driver_right + $detector_gap + 70.0}]
        set y [expr {$drain_y + 5.0 * ($index - 9)}]
        set layer m2
    }
    horizontal_wire $layer [expr {$x - 0.2}] [expr {$x + 1.2}] $y 0.3
    port_box $name $index [expr {$x + 0.4}] [expr {$y - 0.15}] [expr {$x + 1.2}] [expr {$y + 0.15}] $layer
    incr index
}
port_box vdd 13 $vdd_strap_x $driver_vdd_low [expr {$vdd_strap_x + $strap}] $driver_vdd_high m3
port_box vss 14 $vss_strap_x [expr {$driver_vss_y - 2.5}] [expr {$vss_strap_x + $strap}] [expr {$driver_vss_y + 2.5}] m3
select top cell
lassign [box values] x1 y1 x2 y2
puts "bocage_core: [expr {($x2 - $x1) / 200.0}] by [expr {($y2 - $y1) / 200.0}] um"

# Write every cell, then one GDS for each block and for the core
puts "bocage_core: writing to $out_dir"
writeall force
# Reload every cell from disk before each write, because a second GDS
# write of a cell in one session drops its resistor marker (rpm) layers.
foreach cell [concat bocage_core $drawn] {
    foreach loaded [cellname list allcells] {
        catch {flush $loaded}
    }
    load $cell
    gds write $cell
}
puts "bocage_core: done in [expr {([::tcl::clock::milliseconds] - $started) / 1000.0}] s"
quit -noprompt
