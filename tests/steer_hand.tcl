# Hand checks of the steering cell bench

source [file join [file dirname [info script]] hand.tcl]
source [file join [file dirname [info script]] balance.tcl]
source [file join [file dirname [info script]] report.tcl]

set bench benches/steer_n16.sp
set extracted build/extracted/steer_n16.spice
set library [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]

# kit figures of nfet_01v8, the same in all 48 bins of libs.tech/combined/continuous/models_fet.spice,
# in F/m^2 and F/m, with the area term at tt (sw_nsd_pw_cj)
array set kit {
    cj 1.35e-3 mj 0.44 pb 0.729
    cjsw 3.67354204e-11 mjsw 9e-4 pbsw 0.2
    cjswg 2.38232788e-10 mjswg 0.8 pbswg 0.95578
    overlap 2.449068e-10 toxe 4.148e-9 dlc 9.87908e-9
}

# stand-in with a known capacitor, switch resistance and tail current
if {[catch {hand::simulate steer_standin [hand::bench $bench tests/cases/steer_standin.spice]} output]} {
    report 0 "steer_standin: $output"
} else {
    foreach {name value} {itail_lo_ua 16 itail_hi_ua 16 itail_change_pct 0 vds_switch_mv 16 c_cs_ff 10} {
        expect $output $name $value [expr {$value == 0 ? 0.001 : 0.01}] "steer_standin: $name reads $value"
    }
    judged "steer_standin: the tail's VDS and X add up to OUTP less the switch's 16 mV" {
        hand::agree vds_tail_v [expr {[hand::figure $output vds_tail_v] + [hand::figure $output vx_v]}] 0.684 1e-6
    }
}

# a cell with no node CS must stop the bench
set stopped [catch {hand::simulate steer_open [hand::bench $bench tests/cases/steer_open.spice]} output]
report [expr {$stopped && ![regexp {c_cs_ff = } $output]}] "steer_open: a cell without CS gives no figure"

# Devices of an extracted netlist with a terminal on a net, as {d g s b w l ad as pd ps} in um
proc terminals {text net} {
    set found {}
    foreach line [split $text \n] {
        if {![regexp {^X\S+ (\S+) (\S+) (\S+) (\S+) sky130_fd_pr__nfet_01v8 (.*)$} $line -> d g s b sizes]} continue
        if {$d ne $net && $s ne $net} continue
        set device [dict create d $d g $g s $s b $b]
        foreach name {ad as pd ps w l} {
            if {![regexp "(?:^| )$name=(\\S+)" $sizes -> value]} {
                error "hand: the device line '$line' has no $name"
            }
            dict set device $name $value
        }
        lappend found $device
    }
    if {![llength $found]} {
        error "hand: no device of the netlist has a terminal on $net"
    }
    return $found
}

# Junction capacitance in F of area and perimeter in um at a reverse bias, with the gate edge of width w
proc junction {area perimeter w bias} {
    global kit
    set grade [list apply {{bias pb m} {expr {pow(1 + $bias / $pb, -$m)}}}]
    expr {$area * 1e-12 * $kit(cj) * [{*}$grade $bias $kit(pb) $kit(mj)] \
        + ($perimeter - $w) * 1e-6 * $kit(cjsw) * [{*}$grade $bias $kit(pbsw) $kit(mjsw)] \
        + $w * 1e-6 * $kit(cjswg) * [{*}$grade $bias $kit(pbswg) $kit(mjswg)]}
}

# C(CS) at tt against the junctions, overlaps, the on-switch's channel and the wiring
judged "steer_n16 C(CS) agrees with the drawn junctions, overlaps and wiring within 10 %" {
    set netlist [hand::read $extracted]
    set output [hand::simulate steer_extracted [hand::bench $bench $extracted]]
    set measured [hand::figure $output c_cs_ff]
    set node [expr {0.7 - [hand::figure $output vds_switch_mv] / 1000.0}]
    set junctions 0.0
    set overlaps 0.0
    set channel 0.0
    foreach device [terminals $netlist cs] {
        dict with device {
            foreach terminal {d s} area [list $ad $as] perimeter [list $pd $ps] {
                if {[dict get $device $terminal] ne "cs"} continue
                set junctions [expr {$junctions + [junction $area $perimeter $w $node]}]
                set overlaps [expr {$overlaps + $w * 1e-6 * $kit(overlap)}]
            }

            # half the gate's channel of the switch that is on
            if {$g eq "GA"} {
                set cox [expr {3.9 * 8.854e-12 / $kit(toxe)}]
                set channel [expr {$channel + 0.5 * $cox * $w * 1e-6 * ($l * 1e-6 - 2 * $kit(dlc))}]
            }
        }
    }
    set wiring [balance::wiring $netlist cs]
    set total [expr {($junctions + $overlaps + $channel + $wiring) * 1e15}]
    puts [format "hand: C(CS) at %.3f V: junctions %.3f fF, overlaps %.3f fF, channel %.3f fF, wiring %.3f fF" \
        $node [expr {$junctions * 1e15}] [expr {$overlaps * 1e15}] [expr {$channel * 1e15}] [expr {$wiring * 1e15}]]
    hand::judge c_cs_ff $measured $total 10
}

# the tail current at tt against 16 units of 1 uA, and the copy's VDSAT against one tail finger's own
judged "steer_n16 tail current at tt is 16 units of 1 uA within 1 %" {
    hand::judge itail_hi_ua [hand::figure $output itail_hi_ua] 16 1
}
judged "steer_n16 tail VDSAT of the copy equals a tail finger's own within 1 %" {
    set finger [lindex [lsearch -all -inline -regexp [split $netlist \n] {^X\S+ \S+ GT }] 0 0]
    if {$finger eq {}} {
        error "hand: no device of the extraction has its gate on GT"
    }
    set text [hand::bench $bench $extracted]
    set probe [list .control op "let own = @m.xdut.[string tolower $finger].msky130_fd_pr__nfet_01v8\[vdsat\]" \
        {echo "own_vdsat_v = $&own"} .endc .end]
    regsub {\n\.end\s*$} $text \n text
    append text [join $probe \n] \n
    set second [hand::simulate steer_vdsat $text]
    hand::judge vdsat_tail_v [hand::figure $second vdsat_tail_v] [hand::figure $second own_vdsat_v] 1 "of $finger"
}

# the on-switch's VDS at ss_hot against the triode law of one device of its size
#
# One kit device of W 2 um, L 0.15 um at the switch's gate, source and body voltages
# gives its threshold and its conductance at 5 mV. The law I = beta (Vov - V/2) V then
# gives the drop at the tail's current, and the deck repeats it until the source settles.
judged "steer_n16 switch VDS at ss_hot agrees with the triode law within 10 %" {
    set output [hand::simulate steer_ss_hot [hand::bench $bench $extracted ss 1.62 125]]
    set measured [hand::figure $output vds_switch_mv]
    set current [expr {[hand::figure $output itail_lo_ua] * 1e-6}]
    set lines [list "one switch of steer_n16" ".lib $library ss" ".temp 125" \
        "Vg g 0 1.62" "Vs s 0 0.65" "Vd d 0 0.655" \
        "Xsw d g s 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 mult=1 m=1" \
        ".control" "let drop = 0.05" "let count = 0" \
        "while count < 4" \
        "  let source = 0.7 - drop" "alter vs dc = \$&source" "let top = source + 0.005" "alter vd dc = \$&top" \
        "  op" "  let vth = @m.xsw.msky130_fd_pr__nfet_01v8\[vth\]" \
        "  let overdrive = 1.62 - source - vth" \
        "  let beta = abs(i(vd)) / ((overdrive - 0.0025) * 0.005)" \
        "  let drop = overdrive - sqrt(overdrive * overdrive - 2 * $current / beta)" \
        "  let count = count + 1" "end" \
        "let drop_mv = 1000 * drop" {echo "drop_mv = $&drop_mv"} ".endc" ".end"]
    set expected [hand::figure [hand::simulate steer_switch [join $lines \n]\n] drop_mv]
    hand::judge vds_switch_mv $measured $expected 10
}

finish
