# Gradient evaluation

package require tcltest
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. checks gradient_core.tcl]
set cases [file join $here cases]
set tool [file join $here .. checks gradient.tcl]

# Fingers of one-finger units at the given x, all on one line, as trace returns them
#
# Each gate is 0.5 wide and 1 high, so the box of all gates runs 0.25 beyond the
# first and last centres.
proc line_units {places {axis x}} {
    set fingers {}
    set index 0
    foreach {port position} $places {
        set node X[incr index]
        if {$axis eq "x"} {
            lappend fingers [list $node $port $position 0.0 [expr {$position - 0.25}] -0.5 [expr {$position + 0.25}] 0.5]
        } else {
            lappend fingers [list $node $port 0.0 $position -0.5 [expr {$position - 0.25}] 0.5 [expr {$position + 0.25}]]
        }
    }
    return $fingers
}

# Run the command-line tool, and return its exit status and output
proc run_tool {args} {
    global tool
    set code [catch {exec tclsh $tool {*}$args 2>@1} output options]
    set status [expr {$code ? [lindex [dict get $options -errorcode] 2] : 0}]
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $status $output]
}

proc near {a b} {
    expr {abs($a - $b) < 1e-6}
}

# Three groups of 4, 2 and 1 units in a line at x = 0 to 6, placed one after the other
#
# u = (x - 3) / 3.25 and eps = 0.02 u at 0 degrees. The 4-unit group weighs
# 4 - 0.12 / 3.25, the 2-unit group 2 + 0.06 / 3.25 and the single unit
# 1 + 0.06 / 3.25, so the LSB of the end points is 1. Code 3 sits 0.12 / 3.25 above
# its line and code 4 as far below, so INL is 0.12 / 3.25 = 0.036923 and the step
# from 3 to 4 is short by 0.24 / 3.25 = 0.073846.
set line [line_units {C 0 C 1 C 2 C 3 B 4 B 5 A 6}]

test hand-line "three groups in a line under a linear gradient give the hand-worked INL and DNL" -body {
    set angles [gradient::evaluate $line {} {C B A} R 0.02 0.0 90]
    lassign [lindex $angles 0] angle inl dnl
    list $angle [near $inl [expr {0.12 / 3.25}]] [near $dnl [expr {0.24 / 3.25}]] [llength $angles]
} -result {0 1 1 4}

test hand-line-across "the same line has no error across it, at 90 and 270 degrees" -body {
    set angles [gradient::evaluate $line {} {C B A} R 0.02 0.0 90]
    lmap entry [lrange $angles 2 3] {list [lindex $entry 0] [expr {[lindex $entry 1] < 1e-12}]}
} -result {{90 1} {270 1}}

test mirrored-zero "a placement mirrored about the centre has no linear error at any angle" -body {
    set fingers [line_units {C -3 C -2 B -1 A 0 B 1 C 2 C 3}]
    set worst 0.0
    foreach entry [gradient::evaluate $fingers {} {C B A} R 0.02 0.0 15] {
        set worst [expr {max($worst, [lindex $entry 1], [lindex $entry 2])}]
    }
    expr {$worst < 1e-12}
} -result 1

test worst-along-x "units along x put 0 degrees first" -body {
    lindex [gradient::evaluate $line {} {C B A} R 0.02 0.0 15] 0 0
} -result 0

test worst-along-y "the same units along y put 90 degrees first" -body {
    set fingers [line_units {C 0 C 1 C 2 C 3 B 4 B 5 A 6} y]
    lindex [gradient::evaluate $fingers {} {C B A} R 0.02 0.0 15] 0 0
} -result 90

test worst-dnl-first "the worst DNL is picked when it comes first" -body {
    gradient::worst_dnl {{0 0.2 0.3} {90 0.2 0.1}}
} -result {0 0.2 0.3}

test worst-dnl-last "the worst DNL is picked when it comes last" -body {
    gradient::worst_dnl {{0 0.2 0.1} {90 0.2 0.3}}
} -result {90 0.2 0.3}

test quadratic-centre "a quadratic bowl weighs a centre unit less than the units beside it" -body {
    # A at u = 0 weighs 1, and B at u = +-0.8 weighs 2 (1 + 0.01 0.64 / 2), so codes
    # 0 to 3 give 0, 1, 2.0064 and 3.0064, and code 1 sits 1 - 3 / 3.0064 LSB low
    set fingers [line_units {B -1 A 0 B 1}]
    lassign [lindex [gradient::evaluate $fingers {} {B A} R 0.0 0.01 360] 0] angle inl dnl
    near $inl [expr {1.0 - 3.0 / 3.0064}]
} -result 1

test unary-and-binary "two unary groups over one binary bit count codes 0 to 5" -body {
    # unary groups of 2 units and one binary unit, all at the centre line's ends
    set fingers [line_units {U1 -2 U1 2 U2 -1 U2 1 L 0}]
    llength [gradient::evaluate $fingers {U1 U2} {L} R 0.02 0.0 180]
} -result 2

test wrong-size "a binary group with the wrong count of units is refused" -body {
    catch {gradient::evaluate $line {} {C A B} R 0.02 0.0 90} message
    set message
} -result {the group A holds 1 units, and its place in the segmentation needs 2}

test unnamed-port "units on a port that the segmentation leaves out are refused" -body {
    catch {gradient::evaluate $line {} {C B} R 0.02 0.0 90} message
    set message
} -result {unit sources drain to the port A, which the segmentation does not name}

test bad-step "an angle step of zero is refused" -body {
    catch {gradient::evaluate $line {} {C B A} R 0.02 0.0 0} message
    string match "the angle step *" $message
} -result 1

test trace-ports "each unit source is traced through its cascode to its own port" -body {
    set channel [open [file join $cases gradient_open.ext]]
    set text [string map {{"a_25_70#"} {"D2"}} [read $channel]]
    close $channel
    append text "port \"D2\" 5 0 110 1 111 m2\n"
    set channel [open [file join $cases gradient_open.mag]]
    set layout [matching::parse_mag [read $channel]]
    close $channel
    gradient::trace $layout [matching::parse_ext $text] [gradient::ports $text] VB
} -result {{X1 D1 5.0 10.0 0 0 10 20} {a_20_30# D2 25.0 10.0 20 0 30 20}}

test tool-open-drain "a unit whose cascode drains to no port stops the tool" -body {
    run_tool [file join $cases gradient_open.mag] [file join $cases gradient_open.ext] -binary D1
} -result {2 {gradient: gradient_open: the unit source at (20, 0) drains through its cascode to a_25_70#, which is no port}}

test tool-missing-ext "a missing extraction stops the tool" -body {
    lassign [run_tool [file join $cases gradient_open.mag] [file join $cases no_such.ext] -binary D1] status output
    list $status [string match "gradient: gradient_open: *no_such.ext does not exist" $output]
} -result {2 1}

test tool-garbled-ext "a garbled device line stops the tool" -body {
    set path [file join [temporaryDirectory] garbled.ext]
    set channel [open [file join $cases gradient_open.ext]]
    set text [string map {{"VSS" "VB" 20 0} {"VSS" "VB" twenty 0}} [read $channel]]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    lassign [run_tool [file join $cases gradient_open.mag] $path -binary D1] status output
    file delete $path
    list $status [string match "gradient: gradient_open: *garbled.ext line * can't be parsed: *" $output]
} -result {2 1}

test tool-no-ports "an extraction without port lines stops the tool" -body {
    set path [file join [temporaryDirectory] noports.ext]
    set channel [open [file join $cases gradient_open.ext]]
    set text [join [lsearch -all -inline -not [split [read $channel] \n] port*] \n]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    lassign [run_tool [file join $cases gradient_open.mag] $path -binary D1] status output
    file delete $path
    list $status [string match "*names no port*" $output]
} -result {2 1}

test tool-garbled-mag "a layout that is not a Magic file stops the tool" -body {
    lassign [run_tool [file join $cases not_a_layout.mag] [file join $cases gradient_open.ext] -binary D1] status output
    list $status [string match "gradient: not_a_layout: *not_a_layout.mag does not start with the line 'magic'*" $output]
} -result {2 1}

test tool-bad-option "an unknown option stops the tool" -body {
    lassign [run_tool [file join $cases gradient_open.mag] [file join $cases gradient_open.ext] -bits 4] status output
    list $status [string match "*-bits is not an option*" $output]
} -result {2 1}

cleanupTests
