# Hand checks of the pair balance bench
#
# Run after `signoff extract signoff/modmatch.toml pair_n_cc`. The bench runs as
# sign-off runs it, on stand-ins with known capacitors and on the extracted cell.

source [file join [file dirname [info script]] hand.tcl]
source [file join [file dirname [info script]] balance.tcl]
source [file join [file dirname [info script]] report.tcl]

set bench benches/pair_n_cc.sp
set extracted build/extracted/pair_n_cc.spice

# known capacitors, the larger difference on the drains and then on the gates
foreach {case values} {
    balance_drains {50 40 30 29 22.2222}
    balance_gates {50 49 30 20 40}
} {
    if {[catch {hand::simulate $case [hand::bench $bench tests/cases/$case.spice]} output]} {
        report 0 "$case: $output"
        continue
    }
    foreach name {c_da_ff c_db_ff c_ga_ff c_gb_ff balance_pct} value $values {
        expect $output $name $value 1 "$case: $name reads $value within 1 %"
    }
}

# the extracted drain against its capacitors and devices at the operating point
if {[catch {
    set netlist [hand::read $extracted]
    set output [hand::simulate balance_extracted [hand::bench $bench $extracted]]
    set measured [hand::figure $output c_da_ff]
    set gate [hand::figure $output gate_v]
    set devices [balance::devices $netlist]
    set lines [list "pair_n_cc operating point" ".param vdd=1.8" \
        ".lib [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice] tt" \
        ".include [file normalize $extracted]" \
        "Xdut da db ga gb s s pair_n_cc" "Vs s 0 0" "Vda da 0 0.9" "Vdb db 0 0.9" \
        "Vga ga 0 $gate" "Vgb gb 0 $gate" ".control" "op" {*}[balance::print_lines $devices] ".endc" ".end"]
    set values [balance::op_values [hand::simulate balance_op [join $lines \n]\n] $devices]
    set wiring [balance::wiring $netlist DA]
    set total $wiring
    foreach device $devices {
        set total [expr {$total + [balance::device_cap $device $values DA]}]
    }
    puts [format "hand: DA wiring %.3f fF, devices %.3f fF" [expr {$wiring * 1e15}] [expr {($total - $wiring) * 1e15}]]
    set line [hand::judge c_da_ff $measured [expr {$total * 1e15}] 10]
} message]} {
    report 0 "extracted DA: $message"
} else {
    puts $line
    report [string match "hand: pass*" $line] "extracted DA agrees with its capacitors and devices within 10 %"
}

finish
