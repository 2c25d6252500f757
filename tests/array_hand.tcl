# Hand check of the array bench

source [file join [file dirname [info script]] hand.tcl]
source [file join [file dirname [info script]] report.tcl]

set figures {
    vb_v 0.498791 unit_ua 1 d1_ua 15.9613 d2_ua 7.98065 d3_ua 4.07013 d4_ua 1.99516
    d5_ua 0.997582 ref_ua 1.99516 d3_error_pct 1.75333 worst_error_pct 1.75333
}
set low_groups {d1_error_pct -0.241838 ref_error_pct -0.241838}
if {[catch {hand::simulate array_groups [hand::bench benches/array_n.sp tests/cases/array_groups.spice]} output]} {
    report 0 "array_groups: $output"
} else {
    foreach {name value} $figures {
        expect $output $name $value 0.01 "array_groups: $name reads $value"
    }

    # errors below their count are negative, so they are held to 0.0001 of a per cent
    foreach {name value} $low_groups {
        if {[catch {hand::agree $name [hand::figure $output $name] $value 0.0001} line]} {
            report 0 "array_groups: $line"
            continue
        }
        puts $line
        report [string match "hand: pass*" $line] "array_groups: $name reads $value"
    }
}
finish
