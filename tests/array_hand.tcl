# Hand check of the array benches

source [file join [file dirname [info script]] hand.tcl]
source [file join [file dirname [info script]] report.tcl]

set figures {
    vb_v 0.498791 unit_ua 1 d1_ua 15.9613 d2_ua 7.98065 d3_ua 4.07013 d4_ua 1.99516
    d5_ua 0.997582 ref_ua 1.99516 d3_error_pct 1.75333 worst_error_pct 1.75333
    d2_c_ff 40 ref_c_ff 25 d1_c_ff 0
}
set low_groups {d1_error_pct -0.241838 ref_error_pct -0.241838}

# stand-in for array_n_bare: the same groups with no VC
set standin [hand::read tests/cases/array_groups.spice]
set bare [string map {"array_n D1 D2 D3 D4 D5 REF VB VC VSS" "array_n_bare D1 D2 D3 D4 D5 REF VB VSS"
    "Rc VC VSS 1meg\n" "" ".ends array_n" ".ends array_n_bare"} $standin]
file mkdir build/hand
set path build/hand/array_groups_bare.spice
set channel [open $path w]
puts -nonewline $channel $bare
close $channel

foreach {name deck netlist} [list \
    array_groups benches/array_n.sp tests/cases/array_groups.spice \
    array_groups_bare benches/array_n_bare.sp $path] {
    if {[catch {hand::simulate $name [hand::bench $deck $netlist]} output]} {
        report 0 "$name: $output"
        continue
    }
    foreach {figure value} $figures {
        expect $output $figure $value 0.01 "$name: $figure reads $value"
    }

    # errors below their count are negative, so they are held to 0.0001 of a per cent
    foreach {figure value} $low_groups {
        judged "$name: $figure reads $value" {
            hand::agree $figure [hand::figure $output $figure] $value 0.0001
        }
    }
}
finish
