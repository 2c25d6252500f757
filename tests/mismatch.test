# Mismatch check

package require tcltest
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root checks mismatch.tcl]
set tool [file join $root checks mismatch.tcl]
set view [file join $root views pair_n_cc.spice]

# Run the command-line check, and return its exit status and output
#
# Leading VAR=value arguments go into the child's environment.
proc run_tool {args} {
    global tool
    set variables {}
    while {[regexp {^[A-Z_]+=} [lindex $args 0]]} {
        set args [lassign $args variable]
        lappend variables $variable
    }
    set code [catch {exec env {*}$variables [info nameofexecutable] $tool {*}$args 2>@1} output options]
    set status [expr {$code ? [lindex [dict get $options -errorcode] 2] : 0}]
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $status $output]
}

# ngspice output of one current pair for each instance, as the deck prints it
proc output {pairs {before {}} {after {}}} {
    set lines [list "Circuit: pair_n_cc mismatch" "No. of Data Rows : 1" mismatch-begin {*}$before]
    set index 0
    foreach pair $pairs {
        incr index
        lassign $pair a b
        lappend lines "i(va$index) = [format %.6e [expr {-$a}]]" "i(vb$index) = [format %.6e [expr {-$b}]]"
    }
    lappend lines {*}$after mismatch-end "Note: Simulation executed from .control section"
    join $lines \n
}

# Instances at 10 uA whose dI/I is +d and -d in turn
proc split_pairs {count d} {
    set pairs {}
    for {set index 0} {$index < $count} {incr index} {
        set sign [expr {$index % 2 ? -1 : 1}]
        set half [expr {$sign * $d / 2.0}]
        lappend pairs [list [expr {10e-6 * (1 + $half)}] [expr {10e-6 * (1 - $half)}]]
    }
    return $pairs
}

proc near {a b {tolerance 1e-6}} {
    expr {abs($a - $b) <= $tolerance * abs($b)}
}

proc verdict {line} {
    lindex [split $line] 1
}

# the ratio limits, from both sides and with either view the larger
test ratio-low-past "a ratio of 0.79 is just past the lower limit" -body {
    verdict [mismatch::judge_ratio 0.79 1.0]
} -result FAIL

test ratio-low-edge "a ratio of 0.8 is at the lower limit" -body {
    verdict [mismatch::judge_ratio 0.8 1.0]
} -result pass

test ratio-high-edge "a ratio of 1.25 is at the upper limit" -body {
    verdict [mismatch::judge_ratio 1.25 1.0]
} -result pass

test ratio-high-past "a ratio of 1.26 is just past the upper limit" -body {
    verdict [mismatch::judge_ratio 1.26 1.0]
} -result FAIL

test ratio-order "the ratio is the netlist's sigma over the extracted one" -body {
    list [verdict [mismatch::judge_ratio 1.0 0.79]] [verdict [mismatch::judge_ratio 1.0 1.26]] \
        [verdict [mismatch::judge_ratio 1.0 0.81]] [verdict [mismatch::judge_ratio 1.0 1.24]]
} -result {FAIL FAIL pass pass}

# the hand figure and its tolerance
test hand-dvt "a pair of one finger at W 2 um, L 1 um differs by 3.96 mV of threshold" -body {
    format %.2f [expr {1e3 * sqrt(2.0) * [mismatch::finger_sigma 2.0 1.0]}]
} -result 3.96

test hand-sigma "four fingers halve that, so gm/I of 15.6 /V gives 3.09 % of dI/I" -body {
    format %.2f [expr {100 * [mismatch::hand_sigma 15.6]}]
} -result 3.09

test hand-limits "a view within 25 % of the hand figure passes, one just past fails" -body {
    lmap sigma {0.749 0.75 1.25 1.251} {verdict [mismatch::judge_hand netlist $sigma 1.0]}
} -result {FAIL pass pass FAIL}

test bias-limits "a device current within 10 % of 10 uA passes, one just past fails" -body {
    lmap current {8.99e-6 9.01e-6 10.99e-6 11.01e-6} {verdict [mismatch::judge_bias $current]}
} -result {FAIL pass pass FAIL}

# the spread
test spread-hand "dI/I of +2 % and -2 % in turn gives sigma 2 % times sqrt(100 / 99)" -body {
    set figures [mismatch::spread [split_pairs 100 0.02]]
    list [dict get $figures count] [near [dict get $figures sigma] [expr {0.02 * sqrt(100 / 99.0)}]] \
        [near [dict get $figures current] 10e-6]
} -result {100 1 1}

test spread-too-few "99 instances are too few" -body {
    mismatch::spread [split_pairs 99 0.02]
} -returnCodes error -result {99 instances are too few, and the check needs 100 or more}

test spread-identical "instances that all match draw no mismatch" -body {
    mismatch::spread [lrepeat 100 {10e-6 10e-6}]
} -returnCodes error -result {every instance gives the same currents, so no mismatch was drawn}

test spread-no-current "an instance with no drain current fails" -body {
    mismatch::spread [lreplace [split_pairs 100 0.02] 41 41 {10e-6 0.0}]
} -returnCodes error -result {instance 42 carries no drain current (10 uA and 0 uA)}

test slope-hand "gm/I is the central difference over the middle current" -body {
    set figures [mismatch::slope {{9e-6 9e-6} {10e-6 10e-6} {11e-6 11e-6}}]
    list [near [dict get $figures current] 10e-6] [near [dict get $figures gm_over_i] 20.0]
} -result {1 1}

test slope-flat "nominal currents that do not rise with the gate fail" -body {
    mismatch::slope {{10e-6 10e-6} {10e-6 10e-6} {10e-6 10e-6}}
} -returnCodes error -match glob -result {the nominal currents * do not rise with the gate}

# reading ngspice output
test currents-read "the currents are read between the markers, drawn into the drains" -body {
    lmap pair [mismatch::currents [output {{1.5e-5 1.25e-5} {1e-5 2e-5}}] 2] {
        lmap value $pair {format %.3g $value}
    }
} -result {{1.5e-05 1.25e-05} {1e-05 2e-05}}

test currents-garbled "a garbled number fails" -body {
    mismatch::currents [string map {e-05 e-0x5} [output {{1.5e-5 1.25e-5}}]] 1
} -returnCodes error -result {can't read the line 'i(va1) = -1.500000e-0x5'}

test currents-stray "a line between the markers that is not a current fails, not skipped" -body {
    mismatch::currents [output {{1.5e-5 1.25e-5}} {} {{Warning: singular matrix}}] 1
} -returnCodes error -result {can't read the line 'Warning: singular matrix'}

test currents-error "an ngspice error line fails the run" -body {
    mismatch::currents [output {{1.5e-5 1.25e-5}} {} {}]\nError:\ unknown\ subckt:\ x1 1
} -returnCodes error -result {ngspice: Error: unknown subckt: x1}

test currents-none "output with no markers fails" -body {
    mismatch::currents "Circuit: pair_n_cc mismatch\nNote: no analysis\n" 1
} -returnCodes error -result {ngspice printed no currents}

test currents-truncated "output cut short before the end marker fails" -body {
    mismatch::currents [join [lrange [split [output {{1.5e-5 1.25e-5}}] \n] 0 3] \n]\n 1
} -returnCodes error -result {the currents end early, with no mismatch-end line}

test currents-missing "an instance whose current was not printed fails" -body {
    mismatch::currents [output {{1.5e-5 1.25e-5}}] 2
} -returnCodes error -result {no current of va2 was printed}

test currents-twice "a current printed twice fails" -body {
    mismatch::currents [output {{1.5e-5 1.25e-5}} {{i(va1) = -1.5e-05}}] 1
} -returnCodes error -result {the current of va1 is printed twice}

test currents-range "an instance that the deck does not hold fails" -body {
    mismatch::currents [output {{1.5e-5 1.25e-5} {1e-5 1e-5}}] 1
} -returnCodes error -result {instance 2 is not one of the deck's 1}

# judging whole outputs
set nominal [output {{9e-6 9e-6} {10e-6 10e-6} {11e-6 11e-6}}]

test evaluate-match "views with the same spread pass" -body {
    set lines [mismatch::evaluate [output [split_pairs 100 0.04]] [output [split_pairs 100 0.04]] $nominal 100]
    list [mismatch::passed $lines] [llength $lines]
} -result {1 7}

test evaluate-double "a netlist with twice the spread fails the ratio" -body {
    set lines [mismatch::evaluate [output [split_pairs 100 0.08]] [output [split_pairs 100 0.04]] $nominal 100]
    list [mismatch::passed $lines] [lsearch -inline -glob $lines "mismatch: * ratio: *"]
} -result {0 {mismatch: FAIL ratio: sigma netlist / sigma extracted = 2.000 (limits 0.8 to 1.25)}}

test evaluate-half "a netlist with half the spread fails the ratio" -body {
    set lines [mismatch::evaluate [output [split_pairs 100 0.02]] [output [split_pairs 100 0.04]] $nominal 100]
    list [mismatch::passed $lines] [lsearch -inline -glob $lines "mismatch: * ratio: *"]
} -result {0 {mismatch: FAIL ratio: sigma netlist / sigma extracted = 0.500 (limits 0.8 to 1.25)}}

test evaluate-garbled "a garbled line in one view stops the check and names the view" -body {
    mismatch::evaluate [output [split_pairs 100 0.04]] [output [split_pairs 100 0.04] {} {garbage}] $nominal 100
} -returnCodes error -result {extracted: can't read the line 'garbage'}

test evaluate-too-few "a view with fewer instances than the deck fails" -body {
    mismatch::evaluate [output [split_pairs 100 0.04]] [output [split_pairs 99 0.04]] $nominal 100
} -returnCodes error -result {extracted: no current of va100 was printed}

# decks
test deck-shape "a Monte Carlo deck holds its seed, tt_mm and every instance in port order" -body {
    set text [mismatch::monte_carlo_deck "netlist view" $view 100 7]
    list [regexp -line {^\.option seed=7$} $text] [regexp -line {^\.lib \S+/combined/sky130\.lib\.spice tt_mm$} $text] \
        [llength [regexp -all -line -inline {^X\d+ } $text]] [regexp -line {^X100 DA100 DB100 G100 G100 0 0 pair_n_cc$} $text] \
        [llength [regexp -all -line -inline {^print i\(va\d+\) i\(vb\d+\)$} $text]]
} -result {1 1 100 1 100}

test ports-order "a netlist whose ports are in another order fails" -body {
    mismatch::check_ports [makeFile ".subckt pair_n_cc DA DB S GA GB B\n.ends" swapped.spice]
} -returnCodes error -match glob -result {*swapped.spice: pair_n_cc has the ports 'DA DB S GA GB B', not 'DA DB GA GB S B'}

test ports-none "a netlist without the cell fails" -body {
    mismatch::check_ports [makeFile ".subckt pair_n_id DA DB GA GB S B\n.ends" other.spice]
} -returnCodes error -match glob -result {*other.spice holds no .subckt pair_n_cc}

# the command line
test tool-missing-netlist "a missing netlist stops the check with one line and status 2" -body {
    run_tool /nonexistent/pair_n_cc.spice $view
} -result {2 {mismatch: /nonexistent/pair_n_cc.spice can't be read}}

test tool-missing-extracted "a missing extracted netlist stops the check with one line and status 2" -body {
    run_tool $view /nonexistent/pair_n_cc.spice
} -result {2 {mismatch: /nonexistent/pair_n_cc.spice can't be read}}

test tool-count "fewer than 100 instances are refused before any run" -body {
    run_tool $view $view -count 99
} -result {2 {mismatch: -count: 99 instances are too few, and the check needs 100 or more}}

test tool-option "an unknown option is refused" -body {
    lindex [run_tool $view $view -samples 200] 0
} -result 2

test tool-no-kit "a kit that is not installed stops the check before any run" -body {
    run_tool PDK_ROOT=/nonexistent/nokit $view $view -folder [file join [temporaryDirectory] no_kit]
} -result {2 {mismatch: no sky130A kit under PDK_ROOT (/nonexistent/nokit)}}

test tool-no-ngspice "without ngspice on PATH the check fails, it does not pass" -body {
    run_tool PATH=/nonexistent $view $view -folder [file join [temporaryDirectory] no_ngspice]
} -result {2 {mismatch: ngspice is not on PATH}}

cleanupTests
