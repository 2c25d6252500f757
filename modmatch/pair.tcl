# Matched pair generator

# Return the finger rows of a style for nf fingers of each device
proc modmatch::pair_rows {style nf dummies} {
    set ends [string repeat d $dummies]
    if {$style eq "id"} {
        if {$nf % 2} {
            set core A[string repeat BBAA [expr {($nf - 1) / 2}]]B
        } else {
            set core [string repeat AABB [expr {$nf / 2}]]
        }
        return [list $ends$core$ends]
    }
    if {$nf % 2} {
        fail -nf "$nf is odd, and the common-centroid style splits each device's fingers over two rows"
    }
    set top [string range [string repeat ABBA $nf] 0 [expr {$nf - 1}]]
    set bottom [string map {A B B A} $top]
    return [list $ends$top$ends $ends$bottom$ends]
}

proc modmatch::pair {cell args} {
    guard {
        set command [concat [list modmatch::pair $cell] $args]
        check_cell_name $cell
        set option [start_options [dict create -device nfet_01v8 -w 1 -l 0.15 -nf 2 -style id \
            -dummies 1 -ring 1 -pattern {} -current 100 -tail {}] $args]
        set device [check_device [dict get $option -device]]
        set w [check_length -w [dict get $option -w] difftap.2]
        set l [check_length -l [dict get $option -l] poly.1a]
        set nf [check_count -nf [dict get $option -nf] 1 64]
        set style [check_choice -style [dict get $option -style] {id cc}]
        set dummies [check_count -dummies [dict get $option -dummies] 1 4]
        set ring [check_choice -ring [dict get $option -ring] {0 1}]
        set current [dict get $option -current]
        if {![string is double -strict $current] || $current <= 0 || $current > 10000} {
            fail -current "'$current' is not a current in uA from above 0 to 10000"
        }

        # rows from the style or an explicit pattern
        if {[dict get $option -pattern] ne {}} {
            set rows [dict get $option -pattern]
        } else {
            set rows [pair_rows $style $nf $dummies]
        }
        set parsed {}
        foreach row $rows {
            lappend parsed [pattern::parse $row]
        }
        if {[llength $parsed] > 2} {
            fail -pattern "gives [llength $parsed] rows, and a pair is drawn in one or two rows"
        }
        set lengths [lsort -unique [lmap row $rows {string length $row}]]
        if {[llength $lengths] > 1} {
            fail -pattern "rows differ in length ([join $rows {, }])"
        }
        foreach letter {A B} {
            set count 0
            foreach row $rows {
                incr count [regexp -all $letter $row]
            }
            if {$count == 0} {
                fail -pattern "holds no finger of device $letter"
            }
            set counts($letter) $count
        }
        if {$counts(A) != $counts(B) || [regexp {[C-Z]} [join $rows ""]]} {
            fail -pattern "must hold equal fingers of A and B only, and holds A $counts(A) and B $counts(B)"
        }
        foreach row $parsed {
            if {[lindex [dict get $row fingers] 0] ne "d" || [lindex [dict get $row fingers] end] ne "d"} {
                fail -pattern "row [dict get $row row] must start and end with a dummy"
            }
        }
        set type [dict get $device type]
        set tail [pair_tail [dict get $option -tail] $dummies]
        set devices [pattern::devices $parsed B]
        if {$tail eq {}} {
            set ports {DA DB GA GB S B}
            set symbol [symbol_text $cell $ports $command]
        } else {
            # the pair's sources become the common node CS, which the tail's drain holds
            set ports {DA DB GA GB GT S B}
            set parsed [lmap row $parsed {rename_strips $row S CS}]
            set devices [concat [rename_nets [pattern::devices $parsed B] S CS] [dict get $tail devices]]
            set symbol [symbol_text $cell $ports $command {DA DB S B}]
        }
        set netlist [netlist_text $cell $ports $devices [dict get $device model] $w $l $command]

        pair_layout $parsed $type $w $l $ring $current $tail
        emit $cell $ports $netlist $symbol
        return $cell
    }
}

# Check the tail option, and return {} or the tail's row, sizes and devices
#
# The tail is one device of the pair's type with w its whole width over nf fingers,
# as an array's -unit gives it, in its own row with the pair's count of end dummies.
# Its drain is the pair's common node CS, its gate GT and its source S.
proc modmatch::pair_tail {tail dummies} {
    if {$tail eq {}} {
        return {}
    }
    if {[llength $tail] % 2} {
        fail -tail "'$tail' is not a list of names and values"
    }
    set sizes [dict create]
    foreach {name value} $tail {
        if {$name ni {w l nf}} {
            fail -tail "'$name' is not a tail size; the sizes are w, l, nf"
        }
        if {[dict exists $sizes $name]} {
            fail -tail "'$tail' gives $name twice"
        }
        dict set sizes $name $value
    }
    foreach name {w l nf} {
        if {![dict exists $sizes $name]} {
            fail -tail "'$tail' gives no $name; a tail needs w, l and nf"
        }
    }
    set nf [dict get $sizes nf]
    if {![string is integer -strict $nf] || $nf < 1 || $nf > 64} {
        fail -tail "nf '$nf' is not a count of fingers from 1 to 64"
    }
    set w [check_finger -tail w [dict get $sizes w] $nf]
    if {[catch {check_length -tail [dict get $sizes l] poly.1a} l]} {
        regsub {^modmatch: -tail: } $l "l " l
        fail -tail $l
    }
    set ends [string repeat d $dummies]
    set row [rename_strips [pattern::parse $ends[string repeat T $nf]$ends] DT CS]
    set devices [rename_nets [pattern::devices [list $row] B] DT CS]
    set devices [lmap device $devices {
        if {[string match DUMMY_* [dict get $device name]]} {
            dict set device name DUMMY_T[string range [dict get $device name] 5 end]
        }
        dict merge $device [dict create w $w l $l]
    }]
    return [dict create row $row w $w l $l nf $nf devices $devices]
}

# Give a parsed row's strips of one net another name
proc modmatch::rename_strips {parsed from to} {
    dict set parsed strips [lmap net [dict get $parsed strips] {expr {$net eq $from ? $to : $net}}]
    return $parsed
}

# Give the drains and sources of one net in a device list another name
proc modmatch::rename_nets {devices from to} {
    return [lmap device $devices {
        foreach terminal {drain source} {
            if {[dict get $device $terminal] eq $from} {
                dict set device $terminal $to
            }
        }
        set device
    }]
}

# Draw a pair for a current in uA, and refuse it where its ring can't reach the rows
#
# Two rows that the ring can't reach are drawn again with their shared body strap
# made a tap strip. The strap lies on the centre line, so the cell keeps its size.
# A tail's body strap becomes a tap strip too.
proc modmatch::pair_layout {parsed type w l ring current {tail {}}} {
    draw_in_reach -nf [expr {2.0 * $current}] $ring [expr {[llength $parsed] == 2 || $tail ne {}}] \
        [list draw_pair $parsed $type $w $l $ring $tail]
}

# Draw a cell whose straps carry the given current in uA, and refuse it where its ring can't reach it
#
# draw is a command that takes one more argument, 1 for tap strips inside the ring.
# Where tappable is 1 and the ring can't reach every diffusion, the cell is drawn
# again with the strips.
proc modmatch::draw_in_reach {parameter current ring tappable draw} {
    foreach tap [expr {$ring && $tappable ? {0 1} : {0}}] {
        draw::reset
        draw::set_strip_current $current
        {*}$draw $tap
        if {!$ring} {
            return
        }
        set reach [draw::tap_reach]
        if {$reach <= [rules::nm lu.2]} break
    }
    check_reach $parameter $reach
}

# Draw the rows, straps and ring of a pair, and return the ring's inner box
#
# With tap 1, the body strap between two rows is drawn as a tap strip across the ring.
# A tail stands above the first row, centred on it, and the straps of both run over
# the wider of the two.
proc modmatch::draw_pair {parsed type w l ring {tail {}} {tap 0}} {
    set width [dict get [draw::row_geometry [llength [dict get [lindex $parsed 0] fingers]] $w $l] width]
    set span [list 0 $width]
    set source S
    if {$tail ne {}} {
        set source CS
        set size [dict get [draw::row_geometry [llength [dict get $tail row fingers]] [dict get $tail w] [dict get $tail l]] width]
        set tx [draw::grid [expr {($width - $size) / 2.0}]]
        set span [list [expr {min(0, $tx)}] [expr {max($width, $width - $tx)}]]
    }
    if {[llength $parsed] == 2 && [half_turn [lindex $parsed 0] [lindex $parsed 1]]} {
        set straps [draw_turned $parsed $type $w $l $source $span]
    } else {
        set straps [draw_mirrored $parsed $type $w $l $source $span]
    }
    if {$tail ne {}} {
        lappend straps {*}[draw_tail $tail $type $tx $straps $span]
    }
    return [enclose $type $ring $straps $span $tap]
}

# Draw a tail row above the pair, sharing the strap of the common node CS, and label S and GT
#
# The tail is mirrored, so that its strips' straps face the pair's, S nearest its
# diffusion and CS beyond, on the pair's outermost strap. Columns of both rows cross
# that strap from either side at x that need not line up, so one bar of local
# interconnect and contacts under the strap joins them all. Returns the tail's straps.
proc modmatch::draw_tail {tail type tx straps span} {
    set row [dict get $tail row]
    set wt [dict get $tail w]
    set top [lindex [lsort -integer -index 2 [lsearch -all -inline -index 0 $straps CS]] end]
    lassign $top net cy1 cy2
    set centre [expr {($cy1 + $cy2) / 2}]
    set base [expr {$centre + [draw::strap_centre strip $wt 1]}]
    set mine [draw::row $row $type $wt [dict get $tail l] $tx $base -1 {S CS} {GT B} $span]

    # the bar under the shared strap, from the first column that reaches it to the last
    set xs {}
    foreach shape $draw::shapes {
        lassign $shape layer x1 y1 x2 y2
        if {$layer eq "locali" && $y1 <= $cy1 && $y2 >= $cy2} {
            lappend xs $x1 $x2
        }
    }
    set xs [lsort -integer $xs]
    set mcon [rules::nm ct.1]
    draw::rect locali [lindex $xs 0] $cy1 [lindex $xs end] $cy2
    draw::rect mcon [lindex $xs 0] [expr {$centre - $mcon / 2}] [lindex $xs end] [expr {$centre + $mcon / 2}]

    foreach net {GT S} {
        lassign [lsearch -inline -index 0 $mine $net] name sy1 sy2
        draw::add_label $net metal1 [expr {[lindex $span 0] + 100}] $sy1 [expr {[lindex $span 0] + 300}] $sy2
    }
    return $mine
}

# Tell whether a half-turn maps the first row onto the second with A and B exchanged
proc modmatch::half_turn {first second} {
    set turned [lmap letter [lreverse [dict get $first fingers]] {string map {A B B A} $letter}]
    if {$turned ne [dict get $second fingers] || [dict exists $first gates] || [dict exists $second gates]} {
        return 0
    }
    return 1
}

# Draw two rows as one row and its half-turn about the cell's centre
#
# The turn maps every shape of device A onto one of device B, straps, columns, joins
# and labels alike, so the matched nets see the same wiring. The body strap lies on
# the centre line and maps onto itself.
proc modmatch::draw_turned {parsed type w l {source S} {span {}}} {
    set first [lindex $parsed 0]
    set width [dict get [draw::row_geometry [llength [dict get $first fingers]] $w $l] width]
    set strip_order [used_nets $first strip [strip_order $source]]
    set gate_order [used_nets $first gate {GA GB B}]
    set depth [draw::strap_centre gate $w [expr {[llength $gate_order] - 1}]]

    # joins in mirrored places, the source on the centre line
    set nets [concat $strip_order $gate_order]
    set joined {}
    foreach net $nets {
        if {$net ne "B" && [string map {A B B A} $net] in $nets} {
            lappend joined $net
        }
    }
    set xs [dict create]
    set half [expr {[draw::via1_size] / 2 + [rules::nm via.5a]}]
    if {$span eq {}} {
        set span [list 0 $width]
    }
    set step 0
    foreach net $joined {
        if {[dict exists $xs $net]} continue
        if {$net eq $source} {
            set offset 0
        } else {
            incr step
            set offset [expr {$step * $draw::join_pitch}]
        }
        set x [expr {$width / 2 - $offset}]
        dict set xs $net $x
        dict set xs [string map {A B B A} $net] [expr {$width - $x}]
        set span [list [expr {min([lindex $span 0], $x - $half)}] [expr {max([lindex $span 1], $width - $x + $half)}]]
    }

    # one row, then its turn
    set before [llength $draw::shapes]
    set straps [draw::row $first $type $w $l 0 0 1 $strip_order $gate_order $span]
    draw::turn $before $width [expr {-2 * $depth}]
    foreach strap $straps {
        lassign $strap net y1 y2
        if {$net eq "B"} continue
        lappend straps [list [string map {A B B A} $net] \
            [expr {-2 * $depth - $y2}] [expr {-2 * $depth - $y1}]]
    }
    dict for {net x} $xs {
        if {$net in $joined} {
            draw::join $net $x $straps
        }
    }

    # labels on the first row for A and the source, turned for B
    foreach net [expr {$source eq "S" ? {DA GA S} : {DA GA}}] {
        lassign [lsearch -inline -index 0 $straps $net] name sy1 sy2
        draw::add_label $net metal1 100 $sy1 300 $sy2
        if {$net ne "S"} {
            set turned [string map {A B} $net]
            draw::add_label $turned metal1 [expr {$width - 300}] [expr {-2 * $depth - $sy2}] \
                [expr {$width - 100}] [expr {-2 * $depth - $sy1}]
        }
    }
    return $straps
}

# Draw one row, or two rows mirrored about their shared body strap
proc modmatch::draw_mirrored {parsed type w l {source S} {span {}}} {
    set strip_order [strip_order $source]
    set gate_order {GA GB B}
    set first [lindex $parsed 0]
    set width [dict get [draw::row_geometry [llength [dict get $first fingers]] $w $l] width]

    # place the metal2 joins of two rows about the centre, and run the straps past them
    set joined {}
    if {[llength $parsed] == 2} {
        set second [lindex $parsed 1]
        foreach side {strip gate} order [list $strip_order $gate_order] {
            set both [used_nets $second $side $order]
            foreach net [used_nets $first $side $order] {
                if {$net ne "B" && $net in $both} {
                    lappend joined $net
                }
            }
        }
    }
    lassign [join_places $joined $width] xs joins
    if {$span eq {}} {
        set span $joins
    } else {
        set span [list [expr {min([lindex $span 0], [lindex $joins 0])}] [expr {max([lindex $span 1], [lindex $joins 1])}]]
    }

    set straps [draw::row $first $type $w $l 0 0 1 \
        [used_nets $first strip $strip_order] [used_nets $first gate $gate_order] $span]
    if {[llength $parsed] == 2} {
        set second [lindex $parsed 1]
        set depth [draw::strap_centre gate $w [expr {[llength [used_nets $first gate $gate_order]] - 1}]]
        lappend straps {*}[draw::row $second $type $w $l 0 [expr {-2 * $depth}] -1 \
            [used_nets $second strip $strip_order] [used_nets $second gate $gate_order] $span]
    }
    foreach net $joined x $xs {
        draw::join $net $x $straps
    }

    # labels on the first strap of each net
    foreach net [expr {$source eq "S" ? {DA DB GA GB S} : {DA DB GA GB}}] {
        set strap [lsearch -inline -index 0 $straps $net]
        lassign $strap name sy1 sy2
        draw::add_label $net metal1 100 $sy1 300 $sy2
    }
    return $straps
}

# Order of a pair's strip straps from its diffusion out
#
# The common node of a pair with a tail goes outermost, where the tail shares its strap.
proc modmatch::strip_order {source} {
    return [expr {$source eq "S" ? {S DA DB} : {DA DB CS}}]
}

# Nets of a row on one side, in the given order
proc modmatch::used_nets {parsed side order} {
    set present {}
    if {$side eq "strip"} {
        set present [dict get $parsed strips]
    } else {
        for {set i 0} {$i < [llength [dict get $parsed fingers]]} {incr i} {
            lappend present [draw::gate_net $parsed $i]
        }
    }
    return [lmap net $order {expr {$net in $present ? $net : [continue]}}]
}

# Place metal2 joins about the middle of a row of the given width
#
# Returns the joins' x and the span that the straps must cover to reach them.
proc modmatch::join_places {nets width} {
    set xs {}
    set span [list 0 $width]
    set half [expr {[draw::via1_size] / 2 + [rules::nm via.5a]}]
    set index 0
    foreach net $nets {
        set x [draw::grid [expr {$width / 2.0 + ($index - ([llength $nets] - 1) / 2.0) * $draw::join_pitch}]]
        lappend xs $x
        set span [list [expr {min([lindex $span 0], $x - $half)}] [expr {max([lindex $span 1], $x + $half)}]]
        incr index
    }
    return [list $xs $span]
}

# Draw the ring around everything drawn so far, or the bare well, and the body straps
#
# With tap 1 and a ring, every body strap also becomes a tap strip of the body's kind
# that runs into the ring at both sides. Returns the ring's inner box, or the bounding
# box where no ring is drawn.
proc modmatch::enclose {type ring straps span {tap 0}} {
    set box [draw::bbox]
    set inner $box
    set bstraps [lsearch -all -inline -index 0 $straps B]
    if {$ring} {
        set gap $draw::ring_gap
        lassign $box x1 y1 x2 y2
        set inner [list [expr {$x1 - $gap}] [expr {$y1 - $gap}] [expr {$x2 + $gap}] [expr {$y2 + $gap}]]
        set outer [draw::ring [expr {$type eq "n" ? "ptap" : "nwell"}] $inner $draw::ring_width]
        lassign $outer ox1 oy1 ox2 oy2
        foreach strap [lsort -unique $bstraps] {
            lassign $strap net sy1 sy2
            draw::rect metal1 $ox1 $sy1 $ox2 $sy2
            if {$tap} {
                draw::tap_strip $type $ox1 $ox2 [expr {($sy1 + $sy2) / 2}] $draw::ring_width
            }
        }
        draw::add_label B metal1 $ox1 [expr {$oy1 + 100}] [expr {$ox1 + $draw::ring_width}] [expr {$oy1 + 300}]
        return $inner
    }
    # join a tail's body strap to the pair's with a bar beyond the other straps' ends
    set left [lindex $span 0]
    set distinct [lsort -unique $bstraps]
    if {[llength $distinct] > 1} {
        set left [expr {$left - $draw::strap_space - $draw::strap_width}]
        set ys [concat {*}[lmap strap $distinct {lrange $strap 1 2}]]
        draw::rect metal1 $left [tcl::mathfunc::min {*}$ys] [expr {$left + $draw::strap_width}] [tcl::mathfunc::max {*}$ys]
    }
    foreach strap $bstraps {
        lassign $strap net sy1 sy2
        draw::rect metal1 $left $sy1 [lindex $span 1] $sy2
    }

    # pfets still need their well, which the level above taps
    if {$type eq "p"} {
        set well [rules::nm difftap.8]
        lassign [draw::bbox {pdiff}] x1 y1 x2 y2
        draw::rect nwell [expr {$x1 - $well}] [expr {$y1 - $well}] [expr {$x2 + $well}] [expr {$y2 + $well}]
    }
    lassign [lindex $bstraps 0] net sy1 sy2
    draw::add_label B metal1 [lindex $span 0] $sy1 [expr {[lindex $span 0] + 200}] $sy2
    return $inner
}
