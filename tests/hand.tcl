# Hand checks of simulated figures
#
# A deck runs in its own folder under build/hand, and a figure that it prints must
# lie within a tolerance of the value worked out by hand.

source [file join [file dirname [file dirname [file normalize [info script]]]] checks ngspice.tcl]

namespace eval hand {}

# Read one figure printed as "name = number" from simulator output
proc hand::figure {output name} {
    return [ngspice::figure $output $name "hand: "]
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
    return [ngspice::read_text $path "hand: "]
}

# Run a deck's text in its own folder under build/hand, and return ngspice's output
proc hand::simulate {name text} {
    tools
    puts "hand: running ngspice on $name"
    return [ngspice::run [file join build hand $name] $text "hand: "]
}

# Text of a sign-off bench deck with the lines that sign-off would add after its title
proc hand::bench {deck netlist {corner tt} {vdd 1.8} {temp 27}} {
    set text [read $deck]
    read $netlist
    set header [list ".param vdd=$vdd" \
        ".lib [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice] $corner" \
        ".include [file normalize $netlist]" ".temp $temp"]
    return [ngspice::after_title $text $header [pwd]]
}
