# Capacitance of a net by hand

source [file join [file dirname [info script]] helpers.tcl]
source [file join [file dirname [info script]] hand.tcl]
source [file join [file dirname [info script]] balance.tcl]

# Values of one device with a made-up matrix, each figure its own number
proc made_up {vds} {
    set values [dict create vds $vds capbd 1e-15 capbs 2e-15 cgdo 4e-16 cgso 8e-16]
    set index 0
    foreach figure $balance::matrix {
        dict set values $figure [expr {[incr index] * 1e-17}]
    }
    return [dict create x1 $values]
}

test wiring-one-end "only capacitors with one end on the net count" -body {
    format %.3g [balance::wiring "Cw0 B DA 1e-15\nCw1 DA DB 2e-15\nCw2 GA GB 4e-15\nCw3 DA DA 8e-15\n" DA]
} -result 3e-15

test wiring-garbled "a capacitor line that can't be read fails" -body {
    balance::wiring "Cw0 B DA\n" DA
} -returnCodes error -result {balance: can't read the capacitor line 'Cw0 B DA'}

test wiring-not-number "a capacitor value that is not a number fails" -body {
    balance::wiring "Cw0 B DA 1.5fF\n" DA
} -returnCodes error -result {balance: can't read the capacitor line 'Cw0 B DA 1.5fF'}

test devices-read "devices are read with their terminals and model" -body {
    balance::devices "X0 DA GA S B sky130_fd_pr__nfet_01v8 ad=0.28 w=2 l=1\nCw0 B DA 1e-15\n"
} -result {{X0 DA GA S B sky130_fd_pr__nfet_01v8}}

test devices-garbled "a device line without a kit model fails" -body {
    balance::devices "X0 DA GA S B\n"
} -returnCodes error -result {balance: can't read the device line 'X0 DA GA S B'}

test devices-none "a netlist with no device fails" -body {
    balance::devices "Cw0 B DA 1e-15\n"
} -returnCodes error -result {balance: the netlist holds no device}

test op-missing "a figure that was not printed fails" -body {
    balance::op_values "@m.xdut.x0.msky130_fd_pr__nfet_01v8\[cgg\] = 1e-15\n" {{X0 DA GA S B sky130_fd_pr__nfet_01v8}}
} -returnCodes error -result {balance: cgd of x0 was not printed}

test op-garbled "a printed figure that is not a number fails" -body {
    balance::op_values "@m.xdut.x0.msky130_fd_pr__nfet_01v8\[cgg\] = nan\n" {{X0 DA GA S B sky130_fd_pr__nfet_01v8}}
} -returnCodes error -result {balance: x0 cgg = 'nan' is not a number}

# the matrix is cgg 1, cgd 2, cgs 3, cgb 4, cdg 5, cdd 6, cds 7, cdb 8, csg 9, csd 10, css 11 (x 1e-17)
test device-forward "a forward nfet's drain adds cdd, its junction and its overlap" -body {
    format %.3g [balance::device_cap {X1 DA GA S B sky130_fd_pr__nfet_01v8} [made_up 0.9] DA]
} -result 1.46e-15

test device-backward "a backward nfet's source terminal takes cdd of its own frame, with its own junction" -body {
    format %.3g [balance::device_cap {X1 S GA DA B sky130_fd_pr__nfet_01v8} [made_up -0.9] DA]
} -result 2.86e-15

test device-pfet-backward "a pfet runs backward with vds above 0" -body {
    format %.3g [balance::device_cap {X1 DA GA S B sky130_fd_pr__pfet_01v8} [made_up 0.9] DA]
} -result 1.51e-15

test device-both-ends "a dummy with both ends on the net adds the four terms, both junctions and both overlaps" -body {
    format %.3g [balance::device_cap {X1 DA B DA B sky130_fd_pr__nfet_01v8} [made_up 0.0] DA]
} -result 4.54e-15

test bench-header "a bench gets the supply, the models, the netlist and the temperature after its title" -body {
    set lines [split [hand::bench [file join $root benches pair_n_cc.sp] [file join $root tests cases balance_drains.spice]] \n]
    list [lindex $lines 0] [lindex $lines 1] [string match {.lib *combined/sky130.lib.spice tt} [lindex $lines 2]] \
        [string match {.include */balance_drains.spice} [lindex $lines 3]] [lindex $lines 4]
} -result {{pair_n_cc pair testbench} {.param vdd=1.8} 1 1 {.temp 27}}

test bench-header-hot "a bench at ss_hot gets its supply and temperature" -body {
    set lines [split [hand::bench [file join $root benches pair_n_cc.sp] [file join $root tests cases balance_drains.spice] ss 1.62 125] \n]
    list [lindex $lines 1] [string match {.lib *combined/sky130.lib.spice ss} [lindex $lines 2]] [lindex $lines 4]
} -result {{.param vdd=1.62} 1 {.temp 125}}

test bench-missing "a missing stand-in netlist fails" -body {
    hand::bench [file join $root benches pair_n_cc.sp] /nonexistent/pair.spice
} -returnCodes error -result {hand: /nonexistent/pair.spice can't be read}

cleanupTests
