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
# A unit source is a transistor whose gate is the bias net and whose source lies on
# its body. Where other transistors share its drain (a cascode), they must all lead
# from there to one port. When output names the output net, they may instead lead
# to a node that is no port, and the unit takes the port on the gate of the switch
# from that node to the output. A drain that no other transistor meets must be the
# port itself, as it is for sources alone. Returns one entry for each source finger
# as {node port x y x1 y1 x2 y2}, with the drain node and the gate's centre and box
# in internal units.
proc gradient::trace {layout devices ports bias {output {}}} {
    if {$output ne {} && $output ni $ports} {
        fail "the output $output is no port, so no switch can be traced to it"
    }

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

        # the drain is the terminal off the body
        set body [dict get $device body]
        set terms [lsort -unique [dict get $device terms]]
        if {[llength $terms] != 2 || $body ni $terms} {
            set text [expr {$body in $terms ? "both terminals" : "neither terminal"}]
            fail "$where has $text on its body $body, so its drain can't be told"
        }
        set drain [lindex [lsearch -all -inline -exact -not $terms $body] 0]

        # follow the drain through its cascode, if it has one
        if {[dict exists $bynode $drain]} {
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
                if {$output eq {}} {
                    fail "$where drains through its cascode to $port, which is no port"
                }
                set port [switch_gate $devices $bynode [dict get $bynode $drain] $port $output $ports $where]
            }
        } elseif {$drain in $ports} {
            set port $drain
        } else {
            fail "$where drains to $drain, which meets no cascode and is no port"
        }
        lassign $box x1 y1 x2 y2
        lappend result [list $drain $port [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}] $x1 $y1 $x2 $y2]
    }
    return $result
}

# Port on the gate of the switch from a moving node to the output
#
# The switches are the transistors on the node other than the unit's cascodes.
# Those whose other terminal is the output must share one gate, and that gate must
# be a port. A switch to any other net (the complementary output) is passed over.
proc gradient::switch_gate {devices bynode cascodes node output ports where} {
    set gates {}
    foreach other [dict get $bynode $node] {
        if {$other in $cascodes} continue
        set device [lindex $devices $other]
        set gate [dict get $device gate]
        if {$output in [dict get $device terms] && $gate ni $gates} {
            lappend gates $gate
        }
    }

    # check for one gate that is a port
    if {![llength $gates]} {
        fail "$where drains through its cascode to $node, which has no switch to $output"
    }
    if {[llength $gates] > 1} {
        fail "$where drains through its cascode to $node, whose switches to $output have\
            [llength $gates] gates ([join $gates {, }]), and a unit has one"
    }
    set gate [lindex $gates 0]
    if {$gate ni $ports} {
        fail "$where drains through its cascode to $node, whose switch to $output has the gate $gate, which is no port"
    }
    return $gate
}

# The dac8 segmentation: fifteen unary groups of 16 units in switching order, then binary groups of 8, 4, 2 and 1
proc gradient::dac8_groups {} {
    set unary {}
    for {set index 1} {$index <= 15} {incr index} {
        lappend unary D$index
    }
    return [list $unary {D16 D17 D18 D19} [concat [lrepeat 15 16] 8 4 2 1]]
}

# The array call that draws the dac8 groups on 17 x 17 with ten reference cells in one ring of dummy cells
proc gradient::dac8_array {cell unit {order centroid} {cascode none}} {
    return [list modmatch::array $cell -unit $unit -rows 17 -cols 17 -groups [lindex [dac8_groups] 2] \
        -reference 10 -order $order -cascode $cascode -dummy_ring 1 -grid 1]
}

# Units of each group that a segmentation names
#
# unary lists the thermometer groups in switching order and binary the binary
# groups from the largest. Each thermometer group holds 2^b units for b binary
# groups, and the binary groups 2^(b-1) down to 1.
proc gradient::sizes {unary binary} {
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
    return $sizes
}

# Source fingers of each port
proc gradient::counts {fingers} {
    set counts [dict create]
    foreach finger $fingers {
        dict incr counts [lindex $finger 1]
    }
    return $counts
}

proc gradient::plural {count word} {
    return "$count $word[expr {$count == 1 ? "" : "s"}]"
}

# Fingers of one unit, and a check that every group holds its units of that many
#
# counts holds the source fingers of each port and sizes the units of each group.
# The unit is the finger count at which the most groups hold a whole number of
# units, the smaller count where two tie, so that a group that is short is the one
# named.
proc gradient::unit_fingers {counts sizes} {
    set votes [dict create]
    dict for {port size} $sizes {
        set have [expr {[dict exists $counts $port] ? [dict get $counts $port] : 0}]
        if {$have > 0 && $have % $size == 0} {
            dict incr votes [expr {$have / $size}]
        }
    }
    set per 1
    set best 0
    dict for {fingers count} $votes {
        if {$count > $best || ($count == $best && $fingers < $per)} {
            set per $fingers
            set best $count
        }
    }
    dict for {port size} $sizes {
        set have [expr {[dict exists $counts $port] ? [dict get $counts $port] : 0}]
        if {$have != $size * $per} {
            fail "the group $port holds [plural $have {source finger}], and its place in the segmentation\
                needs [plural $size unit] of [plural $per finger]"
        }
    }
    return $per
}

# Box of every finger's gate, as {x1 y1 x2 y2}
proc gradient::box {fingers} {
    lassign [lrange [lindex $fingers 0] 4 7] bx1 by1 bx2 by2
    foreach finger $fingers {
        lassign [lrange $finger 4 7] x1 y1 x2 y2
        set bx1 [expr {min($bx1, $x1)}]
        set by1 [expr {min($by1, $y1)}]
        set bx2 [expr {max($bx2, $x2)}]
        set by2 [expr {max($by2, $y2)}]
    }
    return [list $bx1 $by1 $bx2 $by2]
}

# Gradient-only INL and DNL of a segmentation for each angle, worst angle first
#
# fingers are {node port x y x1 y1 x2 y2} as trace returns them. A group weighs
# 1 + eps summed over its fingers and divided by the fingers of one unit, with u
# and v in [-1, 1] across the box of every finger's gate. unary and binary name
# the groups as sizes takes them. INL and DNL are taken against the end-point line
# over every code. Returns {angle inl dnl} for each angle in steps of step degrees.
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

    # box of every gate, and the fingers of each port
    lassign [box $fingers] bx1 by1 bx2 by2
    set counts [counts $fingers]
    foreach port [dict keys $counts] {
        if {$port ni $named && $port ne $reference} {
            fail "unit sources drain to the port $port, which the segmentation does not name"
        }
    }
    if {$bx2 <= $bx1 || $by2 <= $by1} {
        fail "the unit-source gates span no area, so u and v can't be scaled"
    }

    # each group must hold the units of its place
    set per [unit_fingers $counts [sizes $unary $binary]]
    set bits [llength $binary]

    # positions of each group's fingers in u and v
    set places [dict create]
    foreach finger $fingers {
        lassign $finger node port x y
        set u [expr {(2.0 * $x - $bx1 - $bx2) / ($bx2 - $bx1)}]
        set v [expr {(2.0 * $y - $by1 - $by2) / ($by2 - $by1)}]
        dict lappend places $port [list $u $v]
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
            set total 0.0
            foreach point [dict get $places $port] {
                lassign $point u v
                set total [expr {$total + 1.0 + $g1 * ($u * $c + $v * $s) + $g2 * ($u * $u + $v * $v) / 2.0}]
            }
            dict set weight $port [expr {$total / $per}]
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

# Lines of a position file: every finger's port and its u and v
#
# u and v run from -1 to 1 across the box of every finger's gate, as evaluate takes
# them. header names the run, and the lines end with the word end.
proc gradient::positions {fingers header} {
    if {![llength $fingers]} {
        fail "has no unit source to place"
    }
    lassign [box $fingers] bx1 by1 bx2 by2
    if {$bx2 <= $bx1 || $by2 <= $by1} {
        fail "the unit-source gates span no area, so u and v can't be scaled"
    }
    set lines $header
    foreach finger $fingers {
        lassign $finger node port x y
        lappend lines [format "finger %s %.6f %.6f" $port \
            [expr {(2.0 * $x - $bx1 - $bx2) / ($bx2 - $bx1)}] [expr {(2.0 * $y - $by1 - $by2) / ($by2 - $by1)}]]
    }
    lappend lines end
    return $lines
}

# Offset of each port's centroid from the centre of the box of every finger's gate
#
# Returns {port dx dy} for each port in the order of its first finger, in the
# fingers' own units.
proc gradient::centroids {fingers} {
    if {![llength $fingers]} {
        fail "has no unit source to place"
    }
    lassign [box $fingers] bx1 by1 bx2 by2
    set sums [dict create]
    foreach finger $fingers {
        lassign $finger node port x y
        if {![dict exists $sums $port]} {
            dict set sums $port {0 0.0 0.0}
        }
        lassign [dict get $sums $port] count sx sy
        dict set sums $port [list [incr count] [expr {$sx + $x}] [expr {$sy + $y}]]
    }
    set cx [expr {($bx1 + $bx2) / 2.0}]
    set cy [expr {($by1 + $by2) / 2.0}]
    set result {}
    dict for {port sum} $sums {
        lassign $sum count sx sy
        lappend result [list $port [expr {$sx / $count - $cx}] [expr {$sy / $count - $cy}]]
    }
    return $result
}

# Least distance between neighbouring finger centres in one row
proc gradient::finger_pitch {fingers} {
    set rows [dict create]
    foreach finger $fingers {
        lassign $finger node port x y
        dict lappend rows $y $x
    }
    set least {}
    dict for {y xs} $rows {
        set xs [lsort -real $xs]
        foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] {
            if {$b > $a && ($least eq {} || $b - $a < $least)} {
                set least [expr {$b - $a}]
            }
        }
    }
    if {$least eq {}} {
        fail "has no row with two fingers, so the finger pitch can't be told"
    }
    return $least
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
# with their angles, and the centroid of each group as {port dx dy} in finger pitches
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
    set centroids {}
    foreach {- port dx dy} [regexp -all -line -inline {centroid (\S+) dx (\S+) dy (\S+) finger pitches$} $output] {
        lappend centroids [list $port $dx $dy]
    }
    if {![llength $centroids]} {
        error "the gradient evaluation of $cell printed no centroids"
    }
    return [list $inl $inl_angle $dnl $dnl_angle $centroids]
}
