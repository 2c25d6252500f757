# Finger patterns

namespace eval modmatch::pattern {}

# Parse one row of fingers into strips and their nets
#
# Neighbouring fingers share a diffusion strip, so strips alternate source and
# drain and a device letter may change only across a source strip. A dummy's
# outer strip takes the net of its inner strip.
proc modmatch::pattern::parse {row} {
    if {![regexp {^[A-Zd]+$} $row]} {
        modmatch::fail pattern "row '$row' holds a character other than a device letter (A to Z) or d"
    }
    if {![regexp {^(d*)([A-Z]+)(d*)$} $row -> left core right]} {
        modmatch::fail pattern "row '$row' has a dummy between active fingers, and dummies may stand only at the ends"
    }
    set fingers [split $core ""]
    set count [llength $fingers]

    # find the parity of the source strips
    set parity 0
    for {set i 1} {$i < $count} {incr i} {
        if {[lindex $fingers [expr {$i - 1}]] ne [lindex $fingers $i]} {
            set parity [expr {$i % 2}]
            break
        }
    }

    # name each strip of the active fingers
    set strips {}
    for {set i 0} {$i <= $count} {incr i} {
        set before [expr {$i > 0 ? [lindex $fingers [expr {$i - 1}]] : ""}]
        set after [expr {$i < $count ? [lindex $fingers $i] : ""}]
        if {$i % 2 == $parity} {
            lappend strips S
            continue
        }
        if {$before ne "" && $after ne "" && $before ne $after} {
            modmatch::fail pattern "row '$row' changes from $before to $after across a drain, between active fingers $i and [expr {$i + 1}]"
        }
        lappend strips D[expr {$before ne "" ? $before : $after}]
    }

    # extend the outer strips across the dummies
    set nleft [string length $left]
    set nright [string length $right]
    set strips [concat [lrepeat $nleft [lindex $strips 0]] $strips [lrepeat $nright [lindex $strips end]]]
    set letters [concat [lrepeat $nleft d] $fingers [lrepeat $nright d]]
    return [dict create row $row fingers $letters strips $strips]
}

# Build the device list of parsed rows
#
# Each device letter X becomes one device with drain DX, gate GX and the common
# source S. Dummies are grouped by the net their diffusion sits on, with the gate
# on the body so that they stay off.
proc modmatch::pattern::devices {rows {body B}} {
    set order {}
    set found [dict create]
    foreach parsed $rows {
        set letters [dict get $parsed fingers]
        set strips [dict get $parsed strips]
        for {set i 0} {$i < [llength $letters]} {incr i} {
            set letter [lindex $letters $i]
            if {$letter eq "d"} {
                set key dummy:[lindex $strips $i]
                set device [dict create name DUMMY_[lindex $strips $i] drain [lindex $strips $i] \
                    gate $body source [lindex $strips $i] body $body]
            } else {
                set key $letter
                set device [dict create name $letter drain D$letter gate G$letter source S body $body]
            }
            if {![dict exists $found $key]} {
                dict set found $key [dict merge $device [dict create fingers 0]]
                lappend order $key
            }
            dict set found $key fingers [expr {[dict get $found $key fingers] + 1}]
        }
    }
    set result {}
    foreach key $order {
        lappend result [dict get $found $key]
    }
    return $result
}
