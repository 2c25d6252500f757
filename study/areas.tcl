# Boxes of the candidate matrices and of the steering row, for the unit's sizing
#
# Builds the 17 x 17 matrix of the dac8 groups (sources alone in centroid order,
# ten reference sources, one ring of dummy cells) at each candidate unit, and the
# steering cells at the plan's sizes, and prints each cell's box as Magic reads
# it, in um. Usage: tclsh study/areas.tcl FOLDER W L NF [W L NF ...], with W the
# finger width.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root checks gradient_core.tcl]

# the steering cells and the reference cascode as the dac8 build draws them
source [file join $root dac8 steering.tcl]
set steering {}
foreach {name count size} {steer16 15 16 steer8 1 8 steer4 1 4 steer2 1 2 steer1 1 1} {
    lappend steering $name $count [dac8::steering $size]
}
lappend steering steer_ref 1 [dac8::reference_cascode]

proc stop {message} {
    puts stderr "areas: $message"
    exit 1
}

set arguments [lassign $argv folder]
if {$folder eq {} || [llength $arguments] == 0 || [llength $arguments] % 3} {
    stop "give the folder and then W L NF for each candidate"
}
foreach {w l nf} $arguments {
    foreach value [list $w $l] {
        if {![string is double -strict $value] || $value <= 0} {
            stop "'$value' is not a length in um"
        }
    }
    if {![string is integer -strict $nf] || $nf < 1} {
        stop "'$nf' is not a count of fingers"
    }
}
if {![info exists ::env(PDK_ROOT)]} {
    stop "PDK_ROOT is not set"
}
set rc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
set folder [file normalize $folder]
file delete -force $folder
file mkdir [file join $folder mag]

# one Magic run builds every cell and prints its box
set script [file join $folder areas.tcl]
set channel [open $script w]
puts $channel "package require modmatch"
puts $channel [list set folder $folder]
puts $channel {proc report {kind name cell} {
    load [file join $::folder mag $cell]
    select top cell
    snap internal
    lassign [box values] x1 y1 x2 y2
    set scale [cif scale out]
    puts [format "%s %s box %.3f %.3f" $kind $name [expr {($x2 - $x1) * $scale}] [expr {($y2 - $y1) * $scale}]]
}}
set index 0
foreach {w l nf} $arguments {
    set cell candidate[incr index]
    set total [expr {$w * $nf}]
    puts $channel [list modmatch::guard [gradient::dac8_array $cell [list w $total l $l nf $nf]]]
    puts $channel [list report matrix "$w $nf $l" $cell]
}
foreach {cell count options} $steering {
    puts $channel [list modmatch::guard [concat [list modmatch::pair $cell] $options]]
    puts $channel [list report steer "$cell $count" $cell]
}
puts $channel "quit -noprompt"
close $channel
if {[catch {exec env TCLLIBPATH=$root MODMATCH_BUILD=$folder magic -dnull -noconsole -rcfile $rc $script \
        </dev/null 2>@1} output]} {
    stop "the build failed: [lindex [split [string trim $output] \n] end]"
}
set lines [regexp -all -inline -line {^(?:matrix|steer) .*$} $output]
if {[llength $lines] != [llength $arguments] / 3 + [llength $steering] / 3} {
    stop "the build printed [llength $lines] boxes: [lindex [split [string trim $output] \n] end]"
}
puts [join $lines \n]
