# Gradient evaluation core

source [file join [file dirname [file normalize [info script]]] matching_core.tcl]

namespace eval gradient {
    variable checks [file dirname [file normalize [info script]]]
}

proc gradient::fail {message} {
    return -code error -errorcode GRADIENT $message
}

# Names of the ports in the text of an .ext file
proc gradient::ports {text} {
    set ports {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {![regexp {^port\s} $line]} continue
        set words [matching::ext_words $line]
        if {[llength $words] != 8 || ![string is integer -strict [lindex $words 2]]} {
            fail "line $number can't be parsed: '$line'"
        }
        lappend ports [matching::ext_name [lindex $words 1]]
    }
    if {![llength $ports]} {
        fail "names no port, so no unit can be traced to one"
    }
    return $ports
}

# Find the unit sources of a flattened layout and the port that each one drains to
#
# A unit source is a transistor whose gate is the bias net. Its drain is the
# terminal that other transistors share, and every such transistor (the cascode)
# must lead from there to one port. Returns one entry for each source finger as
# {node port x y x1 y1 x2 y2}, with the gate's centre and box in internal units.
proc gradient::trace {layout devices ports bias} {
    set layers [dict get $layout layers]
    set gates {}
    foreach layer {nmos pmos} {
        if {[dict exists $layers $layer]} {
            lappend gates {*}[dict get $layers $layer]
        }
    }
    set regionof [matching::regions $gates]

    # file the gate rectangles in columns, so that each device looks at a few
    set width 2000
    set columns [dict create]
    set index 0
    foreach rect $gates {
        lassign $rect x1 y1 x2 y2
        for {set c [expr {$x1 / $width}]} {$c <= $x2 / $width} {incr c} {
            dict lappend columns $c $index
        }
        incr index
    }

    # sources on the bias, and every other transistor filed under its diffusion nets
    set sources {}
    set bynode [dict create]
    set index 0
    foreach device $devices {
        if {[dict get $device class] ni {msubckt mosfet asymmetric}} {
            incr index
            continue
        }
        set terms [lsort -unique [dict get $device terms]]
        if {[dict get $device gate] eq $bias} {
            lappend sources $index
        } elseif {[llength $terms] > 1} {
            foreach term $terms {
                dict lappend bynode $term $index
            }
        }
        incr index
    }
    if {![llength $sources]} {
        fail "holds no transistor whose gate is $bias, so it has no unit source"
    }

    set result {}
    foreach index $sources {
        set device [lindex $devices $index]
        set x [dict get $device x]
        set y [dict get $device y]
        set where "the unit source at ($x, $y)"

        # gate box of the device
        set found {}
        set column [expr {$x / $width}]
        if {[dict exists $columns $column]} {
            foreach i [dict get $columns $column] {
                lassign [lindex $gates $i] x1 y1 x2 y2
                if {$x1 <= $x && $x + 1 <= $x2 && $y1 <= $y && $y + 1 <= $y2} {
                    set found $i
                    break
                }
            }
        }
        if {$found eq {}} {
            fail "$where sits on no gate of the layout"
        }
        set region [lindex $regionof $found]
        set box [matching::bbox [lmap i [lsearch -all -exact $regionof $region] {lindex $gates $i}]]

        # the drain is the terminal that cascodes share
        set drains {}
        foreach term [lsort -unique [dict get $device terms]] {
            if {[dict exists $bynode $term]} {
                lappend drains $term
            }
        }
        if {[llength $drains] != 1} {
            set text [expr {[llength $drains] ? "both terminals" : "neither terminal"}]
            fail "$where meets other transistors at $text, so its drain can't be told"
        }
        set drain [lindex $drains 0]
        set ends {}
        foreach other [dict get $bynode $drain] {
            foreach term [dict get [lindex $devices $other] terms] {
                if {$term ne $drain && $term ni $ends} {
                    lappend ends $term
                }
            }
        }
        if {[llength $ends] != 1} {
            fail "$where drains through its cascodes to [llength $ends] nets ([join $ends {, }]), and a unit has one"
        }
        set port [lindex $ends 0]
        if {$port ni $ports} {
            fail "$where drains through its cascode to $port, which is no port"
        }
        lassign $box x1 y1 x2 y2
        lappend result [list $drain $port [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}] $x1 $y1 $x2 $y2]
    }
    return $result
}

# Gradient-only INL and DNL of a segmentation for each angle, worst angle first
#
# fingers are {node port x y x1 y1 x2 y2} as trace returns them. Each unit (the
# fingers on one drain node) weighs 1 + eps averaged over its fingers, with u and
# v in [-1, 1] across the box of every finger's gate. unary lists the thermometer
# groups in switching order and binary the binary groups from the largest. INL
# and DNL are taken against the end-point line over every code. Returns
# {angle inl dnl} for each angle in steps of step degrees.
proc gradient::evaluate {fingers unary binary reference g1 g2 step} {
    if {![llength $fingers]} {
        fail "has no unit source to weigh"
    }
    if {![string is double -strict $step] || $step <= 0 || $step > 360} {
        fail "the angle step '$step' is not a number of degrees from above 0 to 360"
    }
    foreach {name value} [list g1 $g1 g2 $g2] {
        if {![string is double -strict $value]} {
            fail "$name '$value' is not a number"
        }
    }
    set named [concat $unary $binary]
    if {![llength $named]} {
        fail "the segmentation names no group"
    }
    if {[llength [lsort -unique $named]] != [llength $named] || $reference in $named} {
        fail "the segmentation names a port twice ([join [concat $named $reference] {, }])"
    }

    # box of every gate, and the units of each port
    lassign [lrange [lindex $fingers 0] 4 7] bx1 by1 bx2 by2
    set units [dict create]
    foreach finger $fingers {
        lassign $finger node port x y x1 y1 x2 y2
        set bx1 [expr {min($bx1, $x1)}]
        set by1 [expr {min($by1, $y1)}]
        set bx2 [expr {max($bx2, $x2)}]
        set by2 [expr {max($by2, $y2)}]
        if {$port ni $named && $port ne $reference} {
            fail "unit sources drain to the port $port, which the segmentation does not name"
        }
        dict lappend units $port $node
    }
    if {$bx2 <= $bx1 || $by2 <= $by1} {
        fail "the unit-source gates span no area, so u and v can't be scaled"
    }

    # each group must hold the units of its place
    set bits [llength $binary]
    set sizes [dict create]
    foreach port $unary {
        dict set sizes $port [expr {1 << $bits}]
    }
    set index 0
    foreach port $binary {
        dict set sizes $port [expr {1 << ($bits - 1 - $index)}]
        incr index
    }
    dict for {port size} $sizes {
        set have [expr {[dict exists $units $port] ? [llength [lsort -unique [dict get $units $port]]] : 0}]
        if {$have != $size} {
            fail "the group $port holds $have units, and its place in the segmentation needs $size"
        }
    }

    # positions of each unit's fingers in u and v
    set places [dict create]
    foreach finger $fingers {
        lassign $finger node port x y
        set u [expr {(2.0 * $x - $bx1 - $bx2) / ($bx2 - $bx1)}]
        set v [expr {(2.0 * $y - $by1 - $by2) / ($by2 - $by1)}]
        dict lappend places $node [list $u $v]
    }

    set top [expr {[llength $unary] * (1 << $bits) + (1 << $bits) - 1}]
    set result {}
    for {set k 0} {$k * $step < 360 - 1e-9} {incr k} {
        set angle [expr {$k * $step}]
        set c [expr {cos($angle * acos(-1) / 180.0)}]
        set s [expr {sin($angle * acos(-1) / 180.0)}]

        # weight of each group
        set weight [dict create]
        foreach port $named {
            set sum 0.0
            foreach node [lsort -unique [dict get $units $port]] {
                set total 0.0
                set points [dict get $places $node]
                foreach point $points {
                    lassign $point u v
                    set total [expr {$total + 1.0 + $g1 * ($u * $c + $v * $s) + $g2 * ($u * $u + $v * $v) / 2.0}]
                }
                set sum [expr {$sum + $total / [llength $points]}]
            }
            dict set weight $port $sum
        }

        # output of every code, and its distance from the end-point line
        set outputs {}
        for {set code 0} {$code <= $top} {incr code} {
            set out 0.0
            foreach port [lrange $unary 0 [expr {($code >> $bits) - 1}]] {
                set out [expr {$out + [dict get $weight $port]}]
            }
            set index 0
            foreach port $binary {
                if {$code & (1 << ($bits - 1 - $index))} {
                    set out [expr {$out + [dict get $weight $port]}]
                }
                incr index
            }
            lappend outputs $out
        }
        set first [lindex $outputs 0]
        set lsb [expr {([lindex $outputs end] - $first) / $top}]
        set inl 0.0
        set dnl 0.0
        set previous {}
        set code 0
        foreach out $outputs {
            set inl [expr {max($inl, abs(($out - $first) / $lsb - $code))}]
            if {$previous ne {}} {
                set dnl [expr {max($dnl, abs(($out - $previous) / $lsb - 1.0))}]
            }
            set previous $out
            incr code
        }
        lappend result [list $angle $inl $dnl]
    }

    # worst INL first, then worst DNL, then the smaller angle, with rounding noise as a tie
    return [lsort -command [list apply {{a b} {
        foreach index {1 2} {
            set x [lindex $a $index]
            set y [lindex $b $index]
            if {abs($x - $y) > 1e-12} {
                return [expr {$x > $y ? -1 : 1}]
            }
        }
        expr {[lindex $a 0] < [lindex $b 0] ? -1 : [lindex $a 0] > [lindex $b 0]}
    }}] $result]
}

# Entry of the worst DNL among evaluate's results, the smaller angle on a tie
proc gradient::worst_dnl {angles} {
    set worst {}
    foreach entry $angles {
        if {$worst eq {} || [lindex $entry 2] > [lindex $worst 2] + 1e-12
                || (abs([lindex $entry 2] - [lindex $worst 2]) <= 1e-12 && [lindex $entry 0] < [lindex $worst 0])} {
            set worst $entry
        }
    }
    return $worst
}

# Extract a built cell flat in batch Magic, evaluate it, and return its worst INL and DNL
# with their angles
proc gradient::worst {mag folder segmentation} {
    variable checks
    set cell [file rootname [file tail $mag]]
    set rc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    file mkdir $folder
    if {[catch {exec env EXTRACT_CELL=$mag EXTRACT_DIR=$folder \
            magic -dnull -noconsole -rcfile $rc [file join $checks extract.tcl] </dev/null 2>@1} output]} {
        error "the flat extraction of $cell failed: [lindex [split [string trim $output] \n] end]"
    }
    if {[catch {exec tclsh [file join $checks gradient.tcl] [file join $folder ${cell}_flat.mag] \
            [file join $folder ${cell}_flat.ext] {*}$segmentation 2>@1} output]} {
        error "the gradient evaluation of $cell failed: [lindex [split [string trim $output] \n] end]"
    }
    set last [lindex [split [string trimright $output \n] \n] end]
    if {![regexp {inl_lsb (\S+) at (\S+) degrees, dnl_lsb (\S+) at (\S+) degrees$} $last -> inl inl_angle dnl dnl_angle]} {
        error "the gradient evaluation of $cell printed no figures: $last"
    }
    return [list $inl $inl_angle $dnl $dnl_angle]
}
