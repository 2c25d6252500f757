# Shared test helpers

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require modmatch

# Run a Tcl file in batch Magic with the sky130A setup, and return its exit status and output
#
# Each VAR=value goes on the child's command line, so this process keeps its own
# environment, and MODMATCH_BUILD is set only where one is given.
proc magic_file {path args} {
    global root
    set rc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set code [catch {exec env -u MODMATCH_BUILD TCLLIBPATH=$root {*}$args \
        magic -dnull -noconsole -rcfile $rc $path </dev/null 2>@1} output options]
    set status 0
    if {$code} {
        set status [lindex [dict get $options -errorcode] 2]
        if {$status eq {}} {
            set status 1
        }
    }
    return [list $status $output]
}

# Run a script with the package in batch Magic, and return its status and modmatch lines
proc run_magic {script {build {}}} {
    set folder [file join [tcltest::temporaryDirectory] magic_[clock clicks]]
    file mkdir $folder
    set path [file join $folder run.tcl]
    set channel [open $path w]
    puts $channel "package require modmatch\n$script\nquit -noprompt"
    close $channel
    set variables {}
    if {$build ne {}} {
        lappend variables MODMATCH_BUILD=$build
    }
    lassign [magic_file $path {*}$variables] status output
    file delete -force $folder
    set errors [lmap line [split $output \n] {expr {[string match modmatch:* $line] ? $line : [continue]}}]
    return [list $status $errors]
}

# Extract a cell flat into a folder, and return the status and the extraction's lines
proc extract_cell {path folder} {
    global root
    lassign [magic_file [file join $root checks extract.tcl] EXTRACT_CELL=$path EXTRACT_DIR=$folder] status output
    return [list $status [lmap line [split $output \n] {expr {[string match "extract: *" $line] ? $line : [continue]}}]]
}

# Check a refusal: non-zero exit, one modmatch line, naming the parameter
proc refused {result parameter} {
    lassign $result status errors
    expr {$status != 0 && [llength $errors] == 1 && [string match "modmatch: $parameter: *" [lindex $errors 0]]}
}

proc read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Pin names of an xschem symbol, in pin order
proc symbol_pins {path} {
    set pins {}
    foreach line [split [read_file $path] \n] {
        if {[regexp {^B 5 .*\{name=(\S+) .*sim_pinnumber=(\d+)} $line -> name number]} {
            lappend pins [list $number $name]
        }
    }
    return [lmap pin [lsort -integer -index 0 $pins] {lindex $pin 1}]
}

# Port names of the first subcircuit in a netlist
proc netlist_ports {path} {
    foreach line [split [read_file $path] \n] {
        if {[regexp -nocase {^\.subckt\s+\S+\s+(.*)$} $line -> ports]} {
            return [regexp -all -inline {\S+} $ports]
        }
    }
    error "no .subckt in $path"
}

# Tap contact strips that run across a cell between its top and bottom, as {layer y1 y2}
proc inner_tap_strips {} {
    set contacts [lmap shape $modmatch::draw::shapes {
        expr {[lindex $shape 0] in {psc nsc} ? [lrange $shape 0 4] : [continue]}
    }]
    set low [tcl::mathfunc::min {*}[lmap contact $contacts {lindex $contact 2}]]
    set high [tcl::mathfunc::max {*}[lmap contact $contacts {lindex $contact 4}]]
    lmap contact $contacts {
        lassign $contact layer x1 y1 x2 y2
        expr {$y1 > $low && $y2 < $high && $x2 - $x1 > 1000 ? [list $layer $y1 $y2] : [continue]}
    }
}
