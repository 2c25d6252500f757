# Hand checks of the mirror benches

source [file join [file dirname [info script]] hand.tcl]
source [file join [file dirname [info script]] report.tcl]

set bench benches/mirror_n.sp
set extracted build/extracted/mirror_n.spice

# stand-ins with known figures, each figure judged within 0.1 %, or within 0.001 where it is 0
foreach {case deck figures} {
    mirror_n_high benches/mirror_n.sp
        {iout_ua 40.2 ratio_error_pct 0.5 source_vds_v 0.5 compliance_pct 0.0746269 rout_mohm 20}
    mirror_n_low benches/mirror_n.sp
        {iout_ua 40 ratio_error_pct 0 source_vds_v 0.5 compliance_pct 0.15 rout_mohm 9.09091}
    mirror_p_linear benches/mirror_p.sp
        {iout_ua 30.3 ratio_error_pct 1 source_vds_v 0.6 compliance_pct 0.264026 rout_mohm 10}
    mirror_n_window benches/window/mirror_n_window.sp
        {vc_low_v 0.96 vc_high_v 1.44 window_holes 1}
    mirror_n_window_reversed benches/window/mirror_n_window.sp
        {vc_low_v 0.96 vc_high_v 1.58 window_holes 0}
} {
    if {[catch {hand::simulate $case [hand::bench $deck tests/cases/$case.spice]} output]} {
        report 0 "$case: $output"
        continue
    }
    foreach {name value} $figures {
        expect $output $name $value [expr {$value == 0 ? 0.001 : 0.1}] "$case: $name reads $value"
    }
}

# Write a copy of the extracted netlist with changes made to its text, each a pattern and its replacement
proc broken_copy {name changes} {
    global extracted
    set text [hand::read $extracted]
    foreach {pattern replacement} $changes {
        if {[regsub -all -line $pattern $text $replacement text] == 0} {
            error "hand: the $name copy changed nothing at '$pattern'"
        }
    }
    set path [file join build hand $name.spice]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Judge the output current that the bench printed, and its ratio error
proc judge_current {output} {
    set current [hand::figure $output iout_ua]
    set line [hand::agree ratio_error_pct [hand::figure $output ratio_error_pct] \
        [expr {100.0 * abs($current / 40.0 - 1)}] 0.001]
    if {![string match "hand: pass*" $line]} {
        error $line
    }
    return [hand::judge iout_ua $current 40 1]
}

# Run the bench on a copy of the netlist, and judge its output current
proc judge_copy {name netlist} {
    judge_current [hand::simulate mirror_n_$name [hand::bench $::bench $netlist]]
}

# Output resistance of the bench's circuit from a small-signal run, in Mohm
proc small_signal_rout {netlist} {
    set lines {}
    foreach line [split [hand::bench $::bench $netlist] \n] {
        if {[regexp {^\.include .*/mirror\.inc$} $line]} {
            lappend lines .control op "alter vout acmag = 1" "ac lin 1 10 10" \
                {let rout_ac_mohm = 1 / abs(i(vout)) / 1e6} {echo "rout_ac_mohm = $&rout_ac_mohm"} .endc
        } else {
            lappend lines $line
        }
    }
    set output [hand::simulate mirror_n_ac [join $lines \n]]
    return [hand::figure $output rout_ac_mohm]
}

# the cell as extracted
if {[catch {hand::simulate mirror_n_extracted [hand::bench $bench $extracted]} output]} {
    report 0 $output
    set output {}
}
judged "mirror_n gives 40 uA within 1 %, and its ratio error agrees" {
    judge_current $output
}

# the bench's output resistance against a small-signal run
judged "the bench's output resistance is within 5 % of a small-signal run" {
    hand::judge rout_mohm [hand::figure $output rout_mohm] [small_signal_rout $extracted] 5 "from a small-signal run"
}

# input and output swapped, so the ratio is 4:1
catch {judge_copy swapped [broken_copy swapped {{^(\.subckt mirror_n) IN OUT} {\1 OUT IN}}]} line
puts $line
report [string match "hand: FAIL*" $line] "a swapped ratio is caught"

# output cascode dropped, so the output source's drain sits at OUT, which a 1 Ohm
# resistor joins to a stub named xb for the bench's probe
catch {judge_copy dropped [broken_copy dropped {{\mxb\M} OUT {^(\.ends)} "Rxb OUT xb 1\n\\1"}]} line
puts $line
report [string match "hand: FAIL*" $line] "a dropped output cascode is caught"

finish
