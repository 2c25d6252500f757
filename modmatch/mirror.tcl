# Cascoded mirror generator

# Return the unit sequence of an m:n mirror as a palindrome of A (input) and B (output)
#
# A palindrome puts both centroids on the middle of the row. It exists unless m and n
# are both odd, and each half spreads its A units evenly among its B units.
proc modmatch::mirror_units {m n} {
    if {$m % 2 && $n % 2} {
        fail -n "$m:$n can't be placed with both centroids on the middle, because m and n are both odd; double both"
    }
    set half [expr {($m + $n) / 2}]
    set inputs [expr {$m / 2}]
    set left {}
    for {set i 0} {$i < $half} {incr i} {
        set step [expr {($i + 1) * $inputs / $half - $i * $inputs / $half}]
        append left [expr {$step ? "A" : "B"}]
    }
    set middle [expr {$m % 2 ? "A" : ($n % 2 ? "B" : "")}]
    return $left$middle[string reverse $left]
}

# Split a unit sequence into runs of one letter, as {letter first count}
proc modmatch::mirror_runs {units} {
    set runs {}
    set first 0
    for {set i 1} {$i <= [string length $units]} {incr i} {
        if {$i == [string length $units] || [string index $units $i] ne [string index $units $first]} {
            lappend runs [list [string index $units $first] $first [expr {$i - $first}]]
            set first $i
        }
    }
    return $runs
}

# Parse a row and give its strips and gates the mirror's own nets
proc modmatch::mirror_row {row strips gate} {
    set parsed [pattern::parse $row]
    dict set parsed strips [lmap net [dict get $parsed strips] {string map $strips $net}]
    dict set parsed gates [lmap letter [dict get $parsed fingers] {expr {$letter eq "d" ? "B" : $gate}}]
    return $parsed
}

proc modmatch::mirror {cell args} {
    guard {
        set command [concat [list modmatch::mirror $cell] $args]
        check_cell_name $cell
        set option [start_options [dict create -device nfet_01v8 -w 1 -l 1 -wc 1 -lc 0.5 \
            -m 1 -n 1 -nf 2 -dummies 1 -ring 1 -current 10] $args]
        set device [check_device [dict get $option -device]]
        set l [check_length -l [dict get $option -l] poly.1a]
        set lc [check_length -lc [dict get $option -lc] poly.1a]
        set m [check_count -m [dict get $option -m] 1 16]
        set n [check_count -n [dict get $option -n] 1 16]
        set nf [check_count -nf [dict get $option -nf] 2 16]
        if {$nf % 2} {
            fail -nf "$nf is odd, and each unit's fingers must pair up about their drain"
        }
        set dummies [check_count -dummies [dict get $option -dummies] 1 4]
        set ring [check_choice -ring [dict get $option -ring] {0 1}]
        set current [dict get $option -current]
        if {![string is double -strict $current] || $current <= 0 || $current > 1000} {
            fail -current "'$current' is not a current in uA for each unit from above 0 to 1000"
        }

        # finger widths of the source and the cascode
        set w [check_finger -w {} [dict get $option -w] $nf]
        set wc [check_finger -wc {} [dict get $option -wc] $nf]

        # rows and devices
        lassign [mirror_rows $m $n $nf $dummies] source islands
        set runs [mirror_runs [mirror_units $m $n]]
        set type [dict get $device type]
        set ports {IN OUT VB VC S B}
        set devices [list \
            [dict create name SA drain XA gate VB source S body B fingers [expr {$m * $nf}] w $w l $l] \
            [dict create name SB drain XB gate VB source S body B fingers [expr {$n * $nf}] w $w l $l] \
            [dict create name CA drain IN gate VC source XA body B fingers [expr {$m * $nf}] w $wc l $lc] \
            [dict create name CB drain OUT gate VC source XB body B fingers [expr {$n * $nf}] w $wc l $lc] \
            [dict create name DUMMY_S drain S gate B source S body B fingers [expr {2 * $dummies}] w $w l $l]]
        foreach letter {A B} {
            set count [llength [lsearch -all -index 0 $runs $letter]]
            lappend devices [dict create name DUMMY_X$letter drain X$letter gate B source X$letter body B \
                fingers [expr {2 * $dummies * $count}] w $wc l $lc]
        }
        set netlist [netlist_text $cell $ports $devices [dict get $device model] $w $l $command]
        set symbol [symbol_text $cell $ports $command]

        mirror_layout $source $islands $type $w $l $wc $lc $ring [expr {max($m, $n) * $current}]
        emit $cell $ports $netlist $symbol
        return $cell
    }
}

# Return the source row of an m:n mirror and its cascode islands, each {row first fingers}
proc modmatch::mirror_rows {m n nf dummies} {
    set units [mirror_units $m $n]
    set ends [string repeat d $dummies]
    set core [join [lmap unit [split $units ""] {string repeat $unit $nf}] ""]
    set source [mirror_row $ends$core$ends {DA XA DB XB} VB]
    set islands {}
    foreach run [mirror_runs $units] {
        lassign $run letter first count
        set nets [expr {$letter eq "A" ? {S XA DA IN} : {S XB DB OUT}}]
        set row $ends[string repeat $letter [expr {$count * $nf}]]$ends
        lappend islands [list [mirror_row $row $nets VC] [expr {$first * $nf + $dummies}] [expr {$count * $nf}]]
    }
    return [list $source $islands]
}

# Draw a mirror whose straps carry the given current in uA, and refuse it where its ring can't reach the rows
#
# A mirror that the ring can't reach is drawn again with a tap strip between its rows.
proc modmatch::mirror_layout {source islands type w l wc lc ring current} {
    draw_in_reach -m $current $ring 1 [list draw_mirror $source $islands $type $w $l $wc $lc $ring]
}

# Draw the source row, the cascode islands above it, the joins and the ring
#
# Each island holds the cascodes of one run of units and sits over that run, so the
# node between a source and its cascode runs straight up. With tap 1 and a ring, a tap
# strip runs across the ring between the sources' straps and the cascodes' straps.
# Returns the ring's inner box.
proc modmatch::draw_mirror {source islands type w l wc lc ring {tap 0}} {
    set count [llength [dict get $source fingers]]
    set geometry [draw::row_geometry $count $w $l]
    set width [dict get $geometry width]
    set outer [dict get $geometry outer]
    set pitch [dict get $geometry pitch]

    # centre each island over its run, then push apart the ones that would touch
    set gap [rules::nm difftap.3]
    set places {}
    set right {}
    foreach island $islands {
        lassign $island parsed first fingers
        set size [dict get [draw::row_geometry [llength [dict get $parsed fingers]] $wc $lc] width]
        set middle [expr {$outer + $first * $pitch + ($fingers * $pitch - ($pitch - $l)) / 2.0}]
        set x [draw::grid [expr {$middle - $size / 2.0}]]
        if {$right ne {} && $x < $right + $gap} {
            set x [expr {$right + $gap}]
        }
        lappend places $x
        set right [expr {$x + $size}]
    }
    set shift [draw::grid [expr {($width - $right - [lindex $places 0]) / 2.0}]]
    set places [lmap x $places {expr {$x + $shift}}]
    set low [expr {min(0, [lindex $places 0])}]
    set high [expr {max($width, $right + $shift)}]

    # joins of the nodes between sources and cascodes
    lassign [join_places {XA XB} $width] xs span
    set span [list [expr {min($low, [lindex $span 0])}] [expr {max($high, [lindex $span 1])}]]

    # source row with its straps above, cascode row mirrored above them
    set strip_order {S XA XB}
    set cascode_order {IN OUT XA XB}
    set straps [draw::row $source $type $w $l 0 0 1 $strip_order {VB B} $span]
    set top [expr {[draw::strap_centre strip $w [expr {[llength $strip_order] - 1}]] \
        + [draw::side_strap_width strip] / 2}]
    set base [expr {$top + $draw::strap_space + [draw::strap_centre strip $wc [expr {[llength $cascode_order] - 1}]] \
        + [draw::side_strap_width strip] / 2}]
    set middle [expr {$top + $draw::strap_space + $draw::ring_width / 2}]
    if {$tap && $ring} {
        incr base [expr {$draw::ring_width + $draw::strap_space}]
    }
    foreach island $islands x $places {
        lappend straps {*}[draw::row [lindex $island 0] $type $wc $lc $x $base -1 $cascode_order {VC B} $span 1]
    }
    set straps [lsort -unique $straps]
    foreach net {XA XB} x $xs {
        draw::join $net $x $straps
    }

    set inner [enclose $type $ring $straps $span]
    if {$tap && $ring} {
        lassign $inner x1 y1 x2 y2
        draw::tap_strip $type [expr {$x1 - $draw::ring_width}] [expr {$x2 + $draw::ring_width}] $middle $draw::ring_width
    }

    # labels on the first strap of each port
    foreach net {IN OUT VB VC S} {
        lassign [lsearch -inline -index 0 $straps $net] name sy1 sy2
        draw::add_label $net metal1 [expr {[lindex $span 0] + 100}] $sy1 [expr {[lindex $span 0] + 300}] $sy2
    }
    return $inner
}
