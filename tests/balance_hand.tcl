# Hand checks of the pair bench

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

# operating point and offset of stand-ins whose devices carry 20 uA/V of their gate
# voltage (19 uA/V for B in pair_offset) and 0.9 uA through 1 Mohm at vdd/2: A carries
# 10 uA at a gate of 0.455 V, where gm/ID is 2 /V and the output conductance 1 uS
foreach {case figures} {
    balance_gates {vgs_v 0.455 gm_id 2 gds_us 1 offset_mv 0}
    pair_offset {vgs_v 0.455 gm_id 2 gds_us 1 offset_mv 22.75 balance_pct 0}
} {
    if {[catch {hand::simulate $case [hand::bench $bench tests/cases/$case.spice]} output]} {
        report 0 "$case: $output"
        continue
    }
    foreach {name value} $figures {
        expect $output $name $value [expr {$value == 0 ? 0.001 : 0.1}] "$case: $name reads $value"
    }
}

# the extracted drain against its capacitors and devices at the operating point
judged "extracted DA agrees with its capacitors and devices within 10 %" {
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
    hand::judge c_da_ff $measured [expr {$total * 1e15}] 10
}

finish
