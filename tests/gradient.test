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
} -result {the group A holds 1 source finger, and its place in the segmentation needs 2 units of 1 finger}

# Fingers of the dac8 groups with two fingers a unit, all on one shared node for each group
proc dac8_counts {{short {}}} {
    set counts [dict create]
    for {set index 1} {$index <= 15} {incr index} {
        dict set counts D$index 32
    }
    foreach port {D16 D17 D18 D19} fingers {16 8 4 2} {
        dict set counts $port $fingers
    }
    if {$short ne {}} {
        dict incr counts $short -2
    }
    return $counts
}
set dac8 [gradient::sizes {D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15} {D16 D17 D18 D19}]

test unit-fingers-dac8 "the dac8 groups on shared nodes hold units of two fingers" -body {
    gradient::unit_fingers [dac8_counts] $dac8
} -result 2

test unit-fingers-short "a unary group one unit short is named" -body {
    catch {gradient::unit_fingers [dac8_counts D3] $dac8} message
    set message
} -result {the group D3 holds 30 source fingers, and its place in the segmentation needs 16 units of 2 fingers}

test unit-fingers-short-lsb "the one-unit group with no unit is named" -body {
    catch {gradient::unit_fingers [dac8_counts D19] $dac8} message
    set message
} -result {the group D19 holds 0 source fingers, and its place in the segmentation needs 1 unit of 2 fingers}

test unit-fingers-tie-first "a tie between two finger counts takes the smaller, with it first" -body {
    catch {gradient::unit_fingers {A 1 B 2} {A 1 B 1}} message
    set message
} -result {the group B holds 2 source fingers, and its place in the segmentation needs 1 unit of 1 finger}

test unit-fingers-tie-last "a tie between two finger counts takes the smaller, with it last" -body {
    catch {gradient::unit_fingers {A 2 B 1} {A 1 B 1}} message
    set message
} -result {the group A holds 2 source fingers, and its place in the segmentation needs 1 unit of 1 finger}

test shared-node "units on one shared node weigh as the same units on nodes of their own" -body {
    # the line again, with each group's fingers on its port's node and two fingers a unit
    set own [line_units {C 0 C 1 C 2 C 3 B 4 B 5 A 6}]
    set doubled {}
    foreach finger $own {
        lassign $finger node port x y x1 y1 x2 y2
        lappend doubled [list $port $port $x $y $x1 $y1 $x2 $y2] [list $port $port $x $y $x1 $y1 $x2 $y2]
    }
    set first [gradient::evaluate $own {} {C B A} R 0.02 0.01 30]
    set second [gradient::evaluate $doubled {} {C B A} R 0.02 0.01 30]
    set same 1
    foreach a $first b $second {
        foreach index {0 1 2} {
            set same [expr {$same && [near [lindex $a $index] [lindex $b $index]]}]
        }
    }
    set same
} -result 1

test centroids "each group's centroid is given from the centre of every gate's box" -body {
    set fingers [line_units {C 0 C 1 C 2 C 3 B 4 B 5 A 6}]
    lmap entry [gradient::centroids $fingers] {
        lassign $entry port dx dy
        list $port [format %.3f $dx] [format %.3f $dy]
    }
} -result {{C -1.500 0.000} {B 1.500 0.000} {A 3.000 0.000}}

test pitch-least-first "the finger pitch is the least gap in a row, with the least first" -body {
    gradient::finger_pitch [line_units {A 0 A 1 A 3 A 6}]
} -result 1

test pitch-least-last "the finger pitch is the least gap in a row, with the least last" -body {
    gradient::finger_pitch [line_units {A 0 A 3 A 5 A 6}]
} -result 1

test pitch-across-rows "fingers in separate rows give no pitch" -body {
    catch {gradient::finger_pitch [line_units {A 0 B 1} y]} message
    set message
} -result {has no row with two fingers, so the finger pitch can't be told}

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

# Extraction of the open case with the cascodes taken out and the source drains renamed
proc bare_case {renames} {
    global cases
    set channel [open [file join $cases gradient_open.ext]]
    set text [join [lsearch -all -inline -not [split [read $channel] \n] {*"VC"*}] \n]
    close $channel
    set text [string map $renames $text]
    set channel [open [file join $cases gradient_open.mag]]
    set layout [matching::parse_mag [read $channel]]
    close $channel
    return [list $layout $text]
}

test trace-bare "sources alone drain straight to their ports" -body {
    lassign [bare_case {{"X1"} {"D1"} {"a_20_30#"} {"D2"}}] layout text
    append text "port \"D2\" 5 0 110 1 111 m2\n"
    gradient::trace $layout [matching::parse_ext $text] [gradient::ports $text] VB
} -result {{D1 D1 5.0 10.0 0 0 10 20} {D2 D2 25.0 10.0 20 0 30 20}}

test trace-bare-open "a source alone whose drain is no port is refused" -body {
    lassign [bare_case {{"X1"} {"D1"}}] layout text
    catch {gradient::trace $layout [matching::parse_ext $text] [gradient::ports $text] VB} message
    set message
} -result {the unit source at (20, 0) drains to a_20_30#, which meets no cascode and is no port}

test trace-off-body "a source with neither terminal on its body is refused" -body {
    lassign [bare_case {{"VSS" 20 0 "X1"} {"S1" 20 0 "X1"}}] layout text
    catch {gradient::trace $layout [matching::parse_ext $text] [gradient::ports $text] VB} message
    set message
} -result {the unit source at (0, 0) has neither terminal on its body VSS, so its drain can't be told}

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

# Place of every finger for the study's yield link
#
# The line's gate box runs from -0.25 to 6.25 in x and -0.5 to 0.5 in y, so the
# finger at x = 0 sits at u = -3 / 3.25 and every finger at v = 0.
test positions-line "the position lines give each finger's u and v across the gates' box" -body {
    set lines [gradient::positions [line_units {C 0 B 4 A 6}] {{# head}}]
    list [llength $lines] [lindex $lines 0] [lindex $lines 1] [lindex $lines 2] [lindex $lines 3] [lindex $lines end]
} -result {5 {# head} {finger C -0.923077 0.000000} {finger B 0.307692 0.000000} {finger A 0.923077 0.000000} end}

test positions-none "no finger gives no position lines" -body {
    catch {gradient::positions {} {}} message
    set message
} -result {has no unit source to place}

# Extraction of the open case with D2 as a port, which the tool evaluates
proc open_with_port {} {
    global cases
    set channel [open [file join $cases gradient_open.ext]]
    set text [string map {{"a_25_70#"} {"D2"}} [read $channel]]
    close $channel
    append text "port \"D2\" 5 0 110 1 111 m2\n"
    set path [file join [temporaryDirectory] gradient_ports.ext]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

test tool-positions "the tool writes the place of every finger with its header" -body {
    set ext [open_with_port]
    set path [file join [temporaryDirectory] positions.txt]
    lassign [run_tool [file join $cases gradient_open.mag] $ext -unary {D1 D2} -positions $path] status output
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    file delete $ext $path
    list $status [lrange $lines 1 end]
} -result {0 {{positions cell gradient_ports fingers 2 per 1 g1 0.02 g2 0.01 step 15 reference REF} {unary D1 D2} {binary } {finger D1 -0.666667 0.000000} {finger D2 0.666667 0.000000} end}}

test tool-positions-unwritable "a position file that can't be written stops the tool and leaves no part" -body {
    set ext [open_with_port]
    set path [file join [temporaryDirectory] no_such_folder positions.txt]
    lassign [run_tool [file join $cases gradient_open.mag] $ext -unary {D1 D2} -positions $path] status output
    file delete $ext
    list $status [llength [split $output \n]] [string match "*position file * can't be written*" $output] [file exists $path.new]
} -result {2 1 1 0}

# Layout and extraction of the steered case, with the given renames made in its text
#
# Two groups of two unit sources each drain through one cascode to a moving node,
# which two switches steer to OUTP (gate T[k]) and OUTN (gate TB[k]). The reference
# source drains through its own cascode to REF.
proc steer_case {{renames {}}} {
    global cases
    set channel [open [file join $cases gradient_steer.ext]]
    set text [string map $renames [read $channel]]
    close $channel
    set channel [open [file join $cases gradient_steer.mag]]
    set layout [matching::parse_mag [read $channel]]
    close $channel
    return [list $layout $text]
}

proc steer_trace {{renames {}} {output OUTP}} {
    lassign [steer_case $renames] layout text
    gradient::trace $layout [matching::parse_ext $text] [gradient::ports $text] VB $output
}

# Write the steered extraction with the given renames, and return its path
proc steer_file {renames} {
    lassign [steer_case $renames] layout text
    set path [file join [temporaryDirectory] gradient_steer_variant.ext]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Rename the switch gates
set exchange {{"VSS" "T[0]"} {"VSS" "T[1]"} {"VSS" "T[1]"} {"VSS" "T[0]"}}
set gate_no_port {{"VSS" "T[0]"} {"VSS" "a_5_90#"}}

test trace-steer "each finger takes its group's T gate through cascode and switch pair" -body {
    steer_trace
} -result {{X0 {T[0]} 5.0 10.0 0 0 10 20} {X0 {T[0]} 25.0 10.0 20 0 30 20} {X_ref REF 45.0 10.0 40 0 50 20} {a_60_30# {T[1]} 65.0 10.0 60 0 70 20} {a_60_30# {T[1]} 85.0 10.0 80 0 90 20}}

test trace-steer-exchange "two groups with their switch gates exchanged exchange places" -body {
    set before [gradient::centroids [steer_trace]]
    set fingers [steer_trace $exchange]
    set after [gradient::centroids $fingers]
    set moves [lmap port {T[0] T[1] REF} {
        list $port [lindex [lsearch -inline -exact -index 0 $before $port] 1] [lindex [lsearch -inline -exact -index 0 $after $port] 1]
    }]
    list [lmap finger $fingers {lindex $finger 1}] $moves
} -result {{{T[1]} {T[1]} REF {T[0]} {T[0]}} {{{T[0]} -30.0 30.0} {{T[1]} 30.0 -30.0} {REF 0.0 0.0}}}

test trace-steer-no-output "without an output net a moving node is refused as before" -body {
    catch {steer_trace {} {}} message
    set message
} -result {the unit source at (0, 0) drains through its cascode to xs0_cs, which is no port}

test trace-steer-gate-no-port "a switch to the output whose gate is no port is refused" -body {
    catch {steer_trace $gate_no_port} message
    set message
} -result {the unit source at (0, 0) drains through its cascode to xs0_cs, whose switch to OUTP has the gate a_5_90#, which is no port}

test trace-steer-two-gates "switches to the output with two gates are refused" -body {
    catch {steer_trace {{"xs0_cs" 20 0 "OUTN"} {"xs0_cs" 20 0 "OUTP"}}} message
    set message
} -result {the unit source at (0, 0) drains through its cascode to xs0_cs, whose switches to OUTP have 2 gates (T[0], TB[0]), and a unit has one}

test trace-steer-no-switch "a moving node with no switch to the output is refused" -body {
    catch {steer_trace {{"xs0_cs" 20 0 "OUTP"} {"xs0_cs" 20 0 "OUTN"}}} message
    set message
} -result {the unit source at (0, 0) drains through its cascode to xs0_cs, which has no switch to OUTP}

test trace-steer-output-no-port "an output net that is no port is refused" -body {
    catch {steer_trace {} OUTQ} message
    set message
} -result {the output OUTQ is no port, so no switch can be traced to it}

test tool-steer "the tool traces the units to OUTP and gives each group's centroid" -body {
    lassign [run_tool [file join $cases gradient_steer.mag] [file join $cases gradient_steer.ext] \
        -unary {T[0] T[1]} -output OUTP] status output
    set lines [split $output \n]
    list $status [llength $lines] [lindex $lines 0] [lsearch -all -inline $lines *centroid*] [lindex $lines end]
} -result {0 29 {gradient: gradient_steer: 5 unit-source fingers, 2 fingers a unit, unary T[0] T[1], binary none, g1 0.02 g2 0.01, worst angle first} {{gradient: gradient_steer: centroid T[0] dx -1.500 dy 0.000 finger pitches} {gradient: gradient_steer: centroid REF dx 0.000 dy 0.000 finger pitches} {gradient: gradient_steer: centroid T[1] dx 1.500 dy 0.000 finger pitches}} {gradient: gradient_steer: inl_lsb 0.0133 at 0 degrees, dnl_lsb 0.0133 at 0 degrees}}

test tool-steer-unattributable "a unit the tool can't give a port stops it with one line" -body {
    set ext [steer_file $gate_no_port]
    set result [run_tool [file join $cases gradient_steer.mag] $ext -unary {T[0] T[1]} -output OUTP]
    file delete $ext
    set result
} -result {2 {gradient: gradient_steer: the unit source at (0, 0) drains through its cascode to xs0_cs, whose switch to OUTP has the gate a_5_90#, which is no port}}

test tool-usage "the usage line names the output option" -body {
    run_tool [file join $cases gradient_steer.mag]
} -result {2 {gradient: gradient_steer: give FLAT.mag FLAT.ext and then -unary, -binary, -reference, -bias, -output, -g1, -g2, -step or -positions with a value each}}

test dac8-groups "the dac8 groups that the arrays draw are the sizes that the segmentation names" -body {
    lassign [gradient::dac8_groups] unary binary groups
    list [llength $unary] $binary [dict values [gradient::sizes $unary $binary]] $groups \
        [tcl::mathop::+ {*}$groups] [lrange [gradient::dac8_array cell {w 1 l 2 nf 2}] 0 1]
} -result {15 {D16 D17 D18 D19} {16 16 16 16 16 16 16 16 16 16 16 16 16 16 16 8 4 2 1} {16 16 16 16 16 16 16 16 16 16 16 16 16 16 16 8 4 2 1} 255 {modmatch::array cell}}

cleanupTests
