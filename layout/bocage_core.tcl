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
# Block placements and the wiring between them go here as blocks land.
puts "bocage_core: top cell"
load bocage_core
box 0 0 0 0
set placement {bocage_dac {0 0} bocage_driver {40 0}}
foreach block $drawn {
    lassign [dict get $placement $block] x y
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $block
}

# Write every cell, then one GDS for each block and for the core
puts "bocage_core: writing to $out_dir"
writeall force
foreach cell [concat $drawn bocage_core] {
    load $cell
    gds write $cell
}
puts "bocage_core: done in [expr {([::tcl::clock::milliseconds] - $started) / 1000.0}] s"
quit -noprompt
