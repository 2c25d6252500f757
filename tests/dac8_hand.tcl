# Full scale of dac8 by hand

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
exit [expr {$verdict ne "pass"}]
