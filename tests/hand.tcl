# Hand checks of simulated figures
#
# A deck runs in its own folder under build/hand, and a figure that it prints must
# lie within a tolerance of the value worked out by hand.

source [file join [file dirname [file dirname [file normalize [info script]]]] checks ngspice.tcl]

namespace eval hand {}

# Read one figure printed as "name = number" from simulator output
proc hand::figure {output name} {
    set values {}
    foreach line [split $output \n] {
        if {[regexp "^\\s*[string map {. \\.} $name]\\s*=\\s*(\\S+)\\s*$" $line -> value]} {
            lappend values $value
        }
    }
    if {[llength $values] == 0} {
        error "hand: $name was not printed"
    }
    if {[llength $values] > 1} {
        error "hand: $name was printed [llength $values] times"
    }
    set value [lindex $values 0]
    if {![ngspice::number $value]} {
        error "hand: $name = '$value' is not a number"
    }
    return $value
}

# Judge a figure against the hand value, or a second run's, and return the line that says so
proc hand::judge {name value expected tolerance {source "by hand"}} {
    foreach {label number} [list expected $expected tolerance $tolerance] {
        if {![string is double -strict $number] || $number <= 0} {
            error "hand: the $label '$number' is not a positive number"
        }
    }
    set error [expr {100.0 * ($value - $expected) / $expected}]
    set verdict [expr {abs($error) <= $tolerance ? "pass" : "FAIL"}]
    return [format "hand: %s %s: %.6g against %.6g %s, %+.3f %% (limit %g %%)" \
        $verdict $name $value $expected $source $error $tolerance]
}

# Judge a figure that may be near zero against the hand value, within an absolute tolerance
proc hand::agree {name value expected tolerance} {
    foreach {label number} [list value $value expected $expected] {
        if {![string is double -strict $number]} {
            error "hand: the $label '$number' is not a number"
        }
    }
    if {![string is double -strict $tolerance] || $tolerance <= 0} {
        error "hand: the tolerance '$tolerance' is not a positive number"
    }
    set difference [expr {$value - $expected}]
    set verdict [expr {abs($difference) <= $tolerance ? "pass" : "FAIL"}]
    return [format "hand: %s %s: %.6g against %.6g by hand, %+.6g (limit %g)" \
        $verdict $name $value $expected $difference $tolerance]
}

# Fail on an ngspice error line, even where ngspice exits 0
proc hand::errors {output} {
    set line [ngspice::error_line $output]
    if {$line ne {}} {
        error "hand: ngspice: $line"
    }
}

# Check that the kit and ngspice are there
proc hand::tools {} {
    if {![info exists ::env(PDK_ROOT)] || ![file isdirectory [file join $::env(PDK_ROOT) sky130A]]} {
        error "hand: no sky130A kit under PDK_ROOT"
    }
    if {[auto_execok ngspice] eq ""} {
        error "hand: ngspice is not on PATH"
    }
}

proc hand::read {path} {
    if {![file readable $path]} {
        error "hand: $path can't be read"
    }
    set channel [open $path]
    set text [::read $channel]
    close $channel
    return $text
}

# Run a deck's text in its own folder under build/hand, and return ngspice's output
proc hand::simulate {name text} {
    tools
    set folder [file join build hand $name]
    ngspice::folder $folder $text

    puts "hand: running ngspice on $name"
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b deck.spice 2>@1} output]
    cd $here
    if {$status} {
        error "hand: ngspice failed: [lindex [split [string trim $output] \n] end]"
    }
    errors $output
    return $output
}

# Text of a sign-off bench deck with the lines that sign-off would add after its title
proc hand::bench {deck netlist {corner tt} {vdd 1.8}} {
    set lines [split [read $deck] \n]
    read $netlist
    set header [list ".param vdd=$vdd" \
        ".lib [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice] $corner" \
        ".include [file normalize $netlist]"]
    set text [join [concat [lrange $lines 0 0] $header [lrange $lines 1 end]] \n]
    return [string map [list {$ROOT} [pwd]] $text]
}
