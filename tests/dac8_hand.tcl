# Full scale and power-up of dac8 by hand

source [file join [file dirname [info script]] hand.tcl]

proc stop {message} {
    puts "dac8-hand: $message"
    exit 1
}

# run the bench as sign-off runs it
puts "dac8-hand: running the static bench at tt"
if {[catch {exec signoff sim signoff/dac8.toml static --corner tt 2>@1} output]} {
    stop "signoff sim failed: [lindex [split [string trim $output] \n] end]"
}
set line [lsearch -inline -regexp [split $output \n] {^static tt: }]
foreach name {ifs_ua igroup_ua vb_v vc_v vx_v} {
    if {![regexp "(?:^|\[ ,\])$name=(\[-0-9.eE+\]+)" $line -> value] || ![string is double -strict $value]} {
        stop "the bench printed no $name: $line"
    }
    set figure($name) $value
}

# 255 units of one sixteenth of a unary group
set hand [expr {255.0 * $figure(igroup_ua) / 16.0}]
set error [expr {100.0 * ($figure(ifs_ua) - $hand) / $hand}]
set verdict [expr {abs($error) <= 0.5 ? "pass" : "FAIL"}]
puts [format "dac8-hand: %s ifs_ua: %.4f against 255 x %.4f / 16 = %.4f by hand, %+.3f %% (limit 0.5 %%)" \
    $verdict $figure(ifs_ua) $figure(igroup_ua) $hand $error]
puts [format "dac8-hand: group D1 alone carries %.4f uA, %.5f times the ten reference sources' 10 uA against 1.6 by count" \
    $figure(igroup_ua) [expr {$figure(igroup_ua) / 10.0}]]
set status [expr {$verdict ne "pass"}]

# power-up bench on a stand-in whose current follows VDD through RC = 1 us: after the
# 1 us ramp the error is (RC / T) (1 - exp(-T / RC)) exp(-(t - T) / RC) of full scale,
# and it falls under 0.5 LSB at t - T = ln(0.632121 x 510) us
set expected [expr {1.0 + log((1.0 - exp(-1.0)) * 510.0) - 0.9}]
if {[catch {hand::simulate dac8_startup_rc [hand::bench benches/startup.spice tests/cases/dac8_startup_rc.spice]} output]} {
    stop "the power-up bench on the RC stand-in failed: $output"
}
set line [hand::judge t_start_us [hand::figure $output t_start_us] $expected 0.5]
puts "dac8-hand: [regsub {^hand: } $line {}]"
if {![string match "hand: pass*" $line]} {
    set status 1
}

# a stand-in ten times slower is still 36 uA short at 20 us, so the bench must give no figure
if {[catch {hand::simulate dac8_startup_slow [hand::bench benches/startup.spice tests/cases/dac8_startup_slow.spice]} output]} {
    stop "the power-up bench on the slow stand-in failed: $output"
}
if {[regexp {t_start_us = } $output] || ![regexp {startup: the current into OUTP is \S+ uA after 20 us} $output]} {
    puts "dac8-hand: FAIL the power-up bench gave a start-up time on a stand-in that never settles"
    set status 1
} else {
    puts "dac8-hand: pass the power-up bench gives no start-up time on a stand-in that never settles"
}
# compliance: the spread of one unary group over OUTP 0.7 to 1.6 V, scaled to 255 units
#
# The binary groups' cascodes share the unary density, so the scaling holds within the
# narrow-finger effects of the small cells. The band allows for those and catches a
# factor of two either way.
puts "dac8-hand: running the compliance bench at tt"
if {[catch {exec signoff sim signoff/dac8.toml compliance --corner tt 2>@1} output]} {
    stop "signoff sim failed: [lindex [split [string trim $output] \n] end]"
}
set line [lsearch -inline -regexp [split $output \n] {^compliance tt: }]
if {![regexp {dfs_lsb=([-0-9.eE+]+)} $line -> dfs] || ![string is double -strict $dfs]} {
    stop "the compliance bench printed no dfs_lsb: $line"
}
if {[catch {hand::simulate dac8_group [ngspice::after_title [hand::read tests/cases/dac8_group.spice] \
        [list ".param vdd=1.8" ".lib [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice] tt" \
        ".temp 27"] [pwd]]} group]} {
    stop "the one-group deck failed: $group"
}
set spread [hand::figure $group spread_na]
set unit [expr {[hand::figure $group igroup_ua] / 16.0}]
set hand [expr {$spread * 1e-3 / 16.0 * 255.0 / $unit}]
set ratio [expr {$dfs / $hand}]
set verdict [expr {$ratio >= 0.7 && $ratio <= 1.4 ? "pass" : "FAIL"}]
puts [format "dac8-hand: %s dfs_lsb: %.4f against %.4f by hand from one group's spread of %.3f nA scaled to 255 units, ratio %.3f (0.7 to 1.4)" \
    $verdict $dfs $hand $spread $ratio]
if {$verdict ne "pass"} {
    set status 1
}
exit $status
