# Shared test helpers

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require modmatch

# Run a Tcl script in batch Magic with the sky130A setup
proc run_magic {script {build {}}} {
    global root
    set folder [file join [tcltest::temporaryDirectory] magic_[clock clicks]]
    file mkdir $folder
    set path [file join $folder run.tcl]
    set channel [open $path w]
    puts $channel "package require modmatch\n$script\nquit -noprompt"
    close $channel
    set rc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]

    # set the child's variables on its own command line, so this process keeps its own
    set variables [list -u MODMATCH_BUILD TCLLIBPATH=$root]
    if {$build ne {}} {
        lappend variables MODMATCH_BUILD=$build
    }
    set code [catch {exec env {*}$variables magic -dnull -noconsole -rcfile $rc $path </dev/null 2>@1} output options]
    file delete -force $folder
    set status 0
    if {$code} {
        set status [lindex [dict get $options -errorcode] 2]
        if {$status eq {}} {
            set status 1
        }
    }
    set errors [lmap line [split $output \n] {expr {[string match modmatch:* $line] ? $line : [continue]}}]
    return [list $status $errors]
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
