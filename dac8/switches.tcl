# Switch drop of every steering cell

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root dac8 steering.tcl]
source [file join $root checks ngspice.tcl]

proc stop {message} {
    puts stderr "switches: $message"
    exit 1
}

set folder [lindex $argv 0]
if {$folder eq {} || [llength $argv] != 1} {
    stop "give the folder for the run"
}
if {![info exists ::env(PDK_ROOT)]} {
    stop "PDK_ROOT is not set"
}
set library [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
if {![file isfile $library]} {
    stop "the kit's models $library do not exist"
}

# each group's on-switch at ss_hot, drain at OUTP = 0.7 V, gate at the supply, body at VSS
set counts {16 8 4 2 1}
set lines [list "* switch drop at OUTP = 0.7 V, ss_hot" ".lib $library ss" ".temp 125" \
    "VG g 0 1.62" "VD d 0 0.7"]
set prints {}
foreach count $counts {
    set options [dac8::steering $count]
    set w [dict get $options -w]
    set l [dict get $options -l]
    lappend lines "X$count d g s$count 0 sky130_fd_pr__nfet_01v8 L=$l W=$w nf=1 mult=1 m=1" "I$count s$count 0 ${count}u"
    lappend prints "drop$count"
}
lappend lines ".control" "op"
foreach count $counts {
    lappend lines "let drop$count = 1000 * (0.7 - v(s$count))"
}
lappend lines "print [join $prints]" "quit" ".endc" ".end"

# run and read each drop
if {[catch {ngspice::run $folder [join $lines \n]\n "switches: "} output]} {
    stop [regsub {^switches: } $output {}]
}
foreach count $counts {
    if {[catch {ngspice::figure $output drop$count "switches: "} value]} {
        stop [regsub {^switches: } $value {}]
    }
    set options [dac8::steering $count]
    puts [format "switches: %2d units, W %s um at %d uA: VDS %.2f mV at ss_hot" $count [dict get $options -w] $count $value]
}
