# Place of every source finger in the 17 x 17 matrix of the dac8 groups, for the yield link
#
# Builds the matrix of sources alone in centroid order, with ten reference
# sources and one ring of dummy cells, extracts it flat and has the gradient
# evaluation write every unit-source finger's u and v. The unit is the one that
# the sizing step wrote to study/results/unit_size.tcl, or the plan's provisional
# one (two fingers of W 0.5 um, L 6 um) where there is no such file.
# Usage: tclsh study/positions.tcl FILE

set root [file dirname [file dirname [file normalize [info script]]]]
set unit {w 1 l 6 nf 2}
set sized [file join $root study results unit_size.tcl]
if {[file exists $sized]} {
    if {[catch {source $sized} message] || ![info exists unit_size] || ![dict exists $unit_size unit]} {
        puts stderr "positions: $sized can't be read as the sizing's unit"
        exit 1
    }
    set unit [dict get $unit_size unit]
}
set cell dac8_sources
source [file join $root checks gradient_core.tcl]
lassign [gradient::dac8_groups] unary binary

proc stop {message} {
    puts stderr "positions: $message"
    exit 1
}

if {[llength $argv] != 1} {
    stop "give the position file to write"
}
set target [file normalize [lindex $argv 0]]
set folder [file join [file dirname $target] matrix]
if {![info exists ::env(PDK_ROOT)]} {
    stop "PDK_ROOT is not set"
}
set rc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
file delete -force $folder
file mkdir [file join $folder mag]

# build
set script [file join $folder $cell.tcl]
set channel [open $script w]
puts $channel "package require modmatch"
puts $channel [list modmatch::guard [gradient::dac8_array $cell $unit]]
puts $channel "quit -noprompt"
close $channel
if {[catch {exec env TCLLIBPATH=$root MODMATCH_BUILD=$folder magic -dnull -noconsole -rcfile $rc $script \
        </dev/null 2>@1} output] || ![file isfile [file join $folder mag $cell.mag]]} {
    stop "building $cell failed: [lindex [split [string trim $output] \n] end]"
}

# extract and evaluate
if {[catch {exec env EXTRACT_CELL=[file join $folder mag $cell.mag] EXTRACT_DIR=$folder \
        magic -dnull -noconsole -rcfile $rc [file join $root checks extract.tcl] </dev/null 2>@1} output]} {
    stop "the flat extraction of $cell failed: [lindex [split [string trim $output] \n] end]"
}
if {[catch {exec tclsh [file join $root checks gradient.tcl] [file join $folder ${cell}_flat.mag] \
        [file join $folder ${cell}_flat.ext] -unary $unary -binary $binary -positions $target 2>@1} output]} {
    stop "the gradient evaluation of $cell failed: [lindex [split [string trim $output] \n] end]"
}
puts [lindex [split [string trim $output] \n] end]
puts "positions: wrote [file tail $target] from $cell with the unit $unit"
