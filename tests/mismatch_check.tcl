# Mismatch of pair_n_cc's netlist view against its extracted layout, and a planted fault
#
# Run after `make cells` and `signoff extract signoff/modmatch.toml pair_n_cc`.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root checks mismatch.tcl]
source [file join $root tests report.tcl]
cd $root

set netlist build/netlist/pair_n_cc.spice
set extracted build/extracted/pair_n_cc.spice
set folder build/mismatch
set fault [file join $folder dropped_mult]
set count 200
set seed 1

# Stop with one line when the check can't run
proc stop {message} {
    puts "mismatch-check: $message"
    exit 2
}

# Build pair_n_cc from a copy of the package with the dropped_mult patch, and return its netlist
proc plant_fault {} {
    global root fault
    if {[auto_execok patch] eq ""} {
        stop "patch is not on PATH, so the planted fault can't be built"
    }
    file delete -force $fault
    file mkdir $fault
    file copy [file join $root modmatch] [file join $fault modmatch]
    if {[catch {exec patch -s -p1 -d $fault -i [file join $root tests faults dropped_mult.patch] 2>@1} output]} {
        stop "the dropped_mult patch does not apply: [lindex [split $output \n] 0]"
    }
    set rc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    puts "mismatch-check: building pair_n_cc with the dropped_mult patch"
    if {[catch {exec env TCLLIBPATH=[file normalize $fault] MODMATCH_BUILD=[file join $fault build] \
            magic -dnull -noconsole -rcfile $rc [file join $root cells pair_n_cc.tcl] </dev/null 2>@1} output]} {
        stop "building the patched pair_n_cc failed: [lindex [split [string trim $output] \n] end]"
    }
    set path [file join $fault build netlist pair_n_cc.spice]
    set text [mismatch::read_text $path]
    if {[string match "*mult=*" $text] || ![string match "* m=4*" $text]} {
        stop "the patched netlist still writes mult, so the patch changed nothing"
    }
    return $path
}

if {[catch {
    mismatch::check_ports $netlist
    mismatch::check_ports $extracted
} message]} {
    stop $message
}
set faulty [plant_fault]

# run the longest deck first, so that two cores finish close together
set runs [list \
    [list extracted [file join $folder extracted] [mismatch::monte_carlo_deck "extracted layout" $extracted $count [expr {$seed + 1}]]] \
    [list netlist [file join $folder netlist] [mismatch::monte_carlo_deck "netlist view" $netlist $count $seed]] \
    [list dropped_mult [file join $fault run] [mismatch::monte_carlo_deck "netlist view without mult" $faulty $count $seed]] \
    [list nominal [file join $folder nominal] [mismatch::nominal_deck $extracted]]]
set started [clock seconds]
if {[catch {mismatch::simulate $runs 2} outputs]} {
    stop $outputs
}
puts "mismatch-check: ngspice took [expr {[clock seconds] - $started}] s in all"

# the views as built
if {[catch {mismatch::evaluate [dict get $outputs netlist] [dict get $outputs extracted] \
        [dict get $outputs nominal] $count} lines]} {
    stop $lines
}
foreach line $lines {
    puts $line
}
report [mismatch::passed $lines] "the netlist view and the extracted layout draw the same mismatch"

# the planted fault
if {[catch {mismatch::evaluate [dict get $outputs dropped_mult] [dict get $outputs extracted] \
        [dict get $outputs nominal] $count} lines]} {
    stop "dropped_mult: $lines"
}
foreach line $lines {
    puts [regsub {^mismatch: } $line {mismatch: dropped_mult: }]
}
report [expr {[lsearch -glob $lines "mismatch: FAIL ratio: *"] >= 0}] "a netlist without mult fails the ratio"
report [expr {[lsearch -glob $lines "mismatch: FAIL hand netlist: *"] >= 0}] "a netlist without mult fails the hand figure"

finish
