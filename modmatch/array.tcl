# Unit-source array generator

# Check the unit option, and return its sizes with finger widths in nm
#
# A unit without its cascode has the source's sizes alone.
proc modmatch::array_unit {unit {cascode cell}} {
    if {[llength $unit] % 2} {
        fail -unit "'$unit' is not a list of names and values"
    }
    set sizes [dict create w 1 l 2 nf 2]
    set parts {nf w l}
    if {$cascode eq "cell"} {
        dict set sizes wc 1
        dict set sizes lc 0.5
        dict set sizes nfc 2
        lappend parts nfc wc lc
    }
    foreach {name value} $unit {
        if {$cascode eq "none" && $name in {wc lc nfc}} {
            fail -unit "'$name' sizes a cascode, and -cascode none draws the sources alone"
        }
        if {![dict exists $sizes $name]} {
            fail -unit "'$name' is not a unit size; the sizes are [join [dict keys $sizes] {, }]"
        }
        dict set sizes $name $value
    }
    set result [dict create]
    foreach {fingers total length} $parts {
        set count [dict get $sizes $fingers]
        if {![string is integer -strict $count] || $count < 2 || $count > 16 || $count % 2} {
            fail -unit "$fingers '$count' is not an even count of fingers from 2 to 16"
        }
        set nm [check_finger -unit $total [dict get $sizes $total] $count]
        if {[catch {check_length -unit [dict get $sizes $length] poly.1a} lnm]} {
            regsub {^modmatch: -unit: } $lnm "$length " lnm
            fail -unit $lnm
        }
        dict set result $fingers $count
        dict set result $total $nm
        dict set result $length $lnm
    }
    return $result
}

proc modmatch::array {cell args} {
    guard {
        set command [concat [list modmatch::array $cell] $args]
        check_cell_name $cell
        set option [start_options [dict create -device nfet_01v8 -unit {} -rows 3 -cols 3 \
            -groups {1} -reference 0 -order sequential -cascode cell -dummy_ring 1 -ring 1 -grid 0 -current 1] $args]
        set device [check_device [dict get $option -device]]
        if {[dict get $device type] ne "n"} {
            fail -device "the array draws nfet_01v8 sources under nfet_01v8 cascodes, not [dict get $option -device]"
        }
        set cascode [check_choice -cascode [dict get $option -cascode] {cell none}]
        set unit [array_unit [dict get $option -unit] $cascode]
        set rows [check_count -rows [dict get $option -rows] 1 33]
        set cols [check_count -cols [dict get $option -cols] 1 33]
        set groups [dict get $option -groups]
        if {![llength $groups]} {
            fail -groups "is empty, and the array needs one group or more"
        }
        foreach count $groups {
            check_count -groups $count 1 1024
        }
        set reference [check_count -reference [dict get $option -reference] 0 64]
        set nd [check_count -dummy_ring [dict get $option -dummy_ring] 1 4]
        set ring [check_choice -ring [dict get $option -ring] {0 1}]
        set grid [check_choice -grid [dict get $option -grid] {0 1}]
        set current [dict get $option -current]
        if {![string is double -strict $current] || $current <= 0 || $current > 100} {
            fail -current "'$current' is not a current in uA for each unit from above 0 to 100"
        }
        set slots [array_slots $rows $cols $groups $reference [dict get $option -order]]

        # ports and the device list
        set drains [array_drains [llength $groups] $reference]
        set ports [concat $drains VB [expr {$cascode eq "cell" ? "VC" : ""}] VSS]
        set model [dict get $device model]
        set devices [array_devices $slots $rows $cols $nd $unit]
        set netlist [netlist_text $cell $ports $devices $model [dict get $unit w] [dict get $unit l] $command]
        set symbol [symbol_text $cell $ports $command \
            [lmap port {VB VC VSS REF} {expr {$port in $ports ? $port : [continue]}}]]

        array_layout $slots $rows $cols $nd $unit $drains $ring $current $grid
        emit $cell $ports $netlist $symbol
        return $cell
    }
}

# Draw an array's shapes from its slots and checked sizes, and check its tap reach
proc modmatch::array_layout {slots rows cols nd unit drains ring current {grid 0}} {
    draw::reset
    draw::set_strip_current [expr {($cols + 2 * $nd) * $current}]
    array_draw $slots $rows $cols $nd $unit $drains $ring $grid
    check_reach -unit [draw::tap_reach] "the nearest tap"
}

# Drain ports of an array: one for each group, and REF where it has reference cells
proc modmatch::array_drains {count reference} {
    set drains {}
    for {set index 1} {$index <= $count} {incr index} {
        lappend drains D$index
    }
    if {$reference} {
        lappend drains REF
    }
    return $drains
}

# Drain net of a slot
proc modmatch::array_drain {slot} {
    return [expr {$slot eq "R" ? "REF" : "D$slot"}]
}

# Device list of the array
#
# Each active cell holds a source, and with its cascode also the cascode and a
# dummy pair at the ends of the cascode's diffusion.
proc modmatch::array_devices {slots rows cols nd unit} {
    set devices {}
    set active 0
    for {set i 0} {$i < $rows} {incr i} {
        for {set j 0} {$j < $cols} {incr j} {
            set slot [lindex $slots [expr {$i * $cols + $j}]]
            if {$slot eq {}} continue
            incr active
            set node X_[expr {$i + 1}]_[expr {$j + 1}]
            set tag [expr {$i + 1}]_[expr {$j + 1}]
            if {![dict exists $unit nfc]} {
                lappend devices [dict create name S_$tag drain [array_drain $slot] gate VB source VSS body VSS \
                    fingers [dict get $unit nf] w [dict get $unit w] l [dict get $unit l]]
                continue
            }
            lappend devices \
                [dict create name S_$tag drain $node gate VB source VSS body VSS \
                    fingers [dict get $unit nf] w [dict get $unit w] l [dict get $unit l]] \
                [dict create name C_$tag drain [array_drain $slot] gate VC source $node body VSS \
                    fingers [dict get $unit nfc] w [dict get $unit wc] l [dict get $unit lc]] \
                [dict create name DX_$tag drain $node gate VSS source $node body VSS \
                    fingers 2 w [dict get $unit wc] l [dict get $unit lc]]
        }
    }

    # every finger of a dummy cell and the spacers between cells sit on VSS
    set total [expr {($rows + 2 * $nd) * ($cols + 2 * $nd)}]
    set spacers [dict get [array_pitch $unit] spacers]
    set sources [expr {$total * ([dict get $unit nf] + 2 * $spacers) - $active * [dict get $unit nf]}]
    lappend devices [dict create name DUMMY_S drain VSS gate VSS source VSS body VSS fingers $sources \
        w [dict get $unit w] l [dict get $unit l]]
    if {[dict exists $unit nfc]} {
        set cascodes [expr {($total - $active) * ([dict get $unit nfc] + 2)}]
        lappend devices [dict create name DUMMY_C drain VSS gate VSS source VSS body VSS fingers $cascodes \
            w [dict get $unit wc] l [dict get $unit lc]]
    }
    return $devices
}

# Horizontal pitch of a unit cell, with the spacer dummies that make room for its cascode
#
# Source fingers of neighbouring cells share their outer strips. Where the cascode's
# own diffusion, with its end dummies, is wider than the cell, dummy fingers are
# added at both sides of each cell's sources. A unit without a cascode needs none.
proc modmatch::array_pitch {unit} {
    set nf [dict get $unit nf]
    set l [dict get $unit l]
    set geometry [draw::row_geometry 2 1000 $l]
    set finger [dict get $geometry pitch]
    if {![dict exists $unit nfc]} {
        return [dict create spacers 0 finger $finger island 0 pitch [expr {$nf * $finger}] fingers $nf]
    }
    set island [dict get [draw::row_geometry [expr {[dict get $unit nfc] + 2}] [dict get $unit wc] [dict get $unit lc]] width]
    set need [expr {$island + [rules::nm difftap.3]}]
    set spacers 0
    while {($nf + 2 * $spacers) * $finger < $need} {
        incr spacers
    }
    return [dict create spacers $spacers finger $finger island $island \
        pitch [expr {($nf + 2 * $spacers) * $finger}] fingers [expr {$nf + 2 * $spacers}]]
}

# Draw the cells, straps, tracks, buses and ring of an array
#
# Every matrix row holds one source diffusion across all its cells, with the
# cascode of each cell on its own diffusion above. Rows are mirrored in pairs:
# two rows share the p-tap strip on their sources' gate side, and on the other
# side the body strap, or with cascodes the strap of the cascodes' dummy gates.
# Each drain joins its group's metal3 track over its own row through a via stack
# and a metal2 stub: a cascode's from its drain strap, and without cascodes each
# source drain strip's from its own contact. Buses in metal2 left of the active
# cells, over the dummy columns, join the rows. With grid 1, metal2 straps down the
# cell boundaries join every VSS strap, tap strip and the ring's top and bottom.
proc modmatch::array_draw {slots rows cols nd unit drains ring {grid 0}} {
    set bare [expr {![dict exists $unit nfc]}]
    dict for {name value} $unit {
        set $name $value
    }
    set pitch [array_pitch $unit]
    set per [dict get $pitch fingers]
    set spacers [dict get $pitch spacers]
    set iw [dict get $pitch island]
    set fullrows [expr {$rows + 2 * $nd}]
    set fullcols [expr {$cols + 2 * $nd}]
    set geometry [draw::row_geometry [expr {$fullcols * $per}] $w $l]
    set width [dict get $geometry width]
    set outer [dict get $geometry outer]
    set inner [dict get $geometry inner]
    set fp [dict get $geometry pitch]
    set contact [rules::nm licon.1]
    set mcon [rules::nm ct.1]
    set liext [rules::nm li.5]
    set enclosure [rules::nm licon.5c]
    set via [draw::via1_size]
    set extra [expr {[rules::nm m2.5] - [rules::nm m2.4]}]
    set via2 [draw::via2_size]
    set extra2 [expr {[rules::nm via2.4a] - [rules::nm via2.4]}]
    set pad [draw::via2_pad]
    set m1space [rules::nm m1.2]
    set reach1 [expr {$via / 2 + [rules::nm via.5a] - [rules::nm via.4a]}]
    set margin [expr {$draw::strap_space / 3}]
    set tapw $draw::ring_width
    set space $draw::strap_space

    # slot of each cell of the full matrix, empty for a dummy
    set cells {}
    for {set i 0} {$i < $fullrows} {incr i} {
        set line {}
        for {set j 0} {$j < $fullcols} {incr j} {
            set slot {}
            if {$i >= $nd && $i < $nd + $rows && $j >= $nd && $j < $nd + $cols} {
                set slot [lindex $slots [expr {($i - $nd) * $cols + $j - $nd}]]
            }
            lappend line $slot
        }
        lappend cells $line
    }

    # heights within a row, from the centre line of its tap strip
    set sw [draw::side_strap_width strip]
    set gw $draw::strap_width
    set yd [draw::strap_centre gate $w 1]
    if {$bare} {
        set least [expr {$yd + [draw::strap_centre strip $w 0]}]
    } else {
        set stop [expr {[draw::strap_centre strip $w 0] + $sw / 2}]
        set base [expr {$stop + $space + [draw::strap_centre strip $wc 1] + $sw / 2}]
        set least [expr {$yd + $base + [draw::strap_centre gate $wc 1]}]
    }
    set tracks 0
    foreach line $cells {
        set tracks [expr {max($tracks, [llength [array_row_drains $line $drains]])}]
    }
    set height [expr {max($least, [draw::track_band $tracks])}]

    # two rows' far straps, or a far strap and the centre row's tap strip, coincide or stand apart
    set far [expr {$bare ? $sw : $gw}]
    set apart [expr {$far / 2 + $space + $tapw / 2}]
    if {$height > $least && $height < $least + $apart} {
        set height [expr {$least + $apart}]
    }

    # buses left of the active cells, and the span of every strap that reaches them
    set nets [concat $drains [expr {$bare ? "" : "VC"}] VB]
    set xa [expr {$outer + $nd * $per * $fp - $inner / 2}]
    set buses [dict create]
    set index 0
    foreach net $nets {
        dict set buses $net [expr {$xa - $draw::bus_gap - $index * $draw::join_pitch}]
        incr index
    }
    set span [list [expr {min(0, [dict get $buses VB] - $via / 2 - [rules::nm via.5a])}] $width]

    set straps {}
    set body {}
    set taps {}
    set runs {}
    for {set i 0} {$i < $fullrows} {incr i} {
        set yb [expr {$i * $height}]
        set y0 [expr {$yb + $yd}]
        set line [lindex $cells $i]
        set first [llength $draw::shapes]

        # tracks of the drains that this row holds, centred over it
        set held [array_row_drains $line $drains]
        set trackat [dict create]
        set ty [expr {$yb + [draw::grid [expr {($height - [draw::track_band [llength $held]]) / 2.0}]] \
            + ($pad + [rules::nm m3.2]) / 2}]
        foreach net $held {
            dict set trackat $net $ty
            incr ty [draw::track_pitch]
        }
        set last [dict create]

        # source row across every cell, its strips on B apart from each cell's drains
        set fingers {}
        set strips {}
        set gates {}
        foreach slot $line {
            for {set k 0} {$k < $per} {incr k} {
                set live [expr {$slot ne {} && $k >= $spacers && $k < $spacers + $nf}]
                lappend fingers [expr {$live ? "A" : "d"}]
                lappend gates [expr {$live ? "VB" : "B"}]
                set drain [expr {$slot ne {} && $k > $spacers && $k < $spacers + $nf && ($k - $spacers) % 2}]
                lappend strips [expr {!$drain ? "B" : $bare ? [array_drain $slot] : "X"}]
            }
        }
        lappend strips B
        set source [dict create row "source row [expr {$i + 1}]" fingers $fingers strips $strips gates $gates]
        lassign [draw::row $source n $w $l 0 $y0 1 {B} {VB B} $span 1] sbody vb stap
        if {$grid} {
            array_source_straps $strips $geometry $y0 $w $sbody
        }
        set sbottom [lindex $sbody 1]
        set rowstraps [list $vb]
        set rowbody [list $sbody]
        set rowtaps [list [expr {([lindex $stap 1] + [lindex $stap 2]) / 2}]]

        # left edge of each source drain strip's contacts, by the cell's column
        set drainx [dict create]
        set j 0
        foreach slot $line {
            if {$slot ne {}} {
                for {set k [expr {$spacers + 1}]} {$k < $spacers + $nf} {incr k 2} {
                    dict lappend drainx $j [expr {$outer + ($j * $per + $k - 1) * $fp + $l + ($inner - $contact) / 2}]
                }
            }
            incr j
        }

        if {$bare} {
            # a contact on each drain strip, and a stub from it to its group's track,
            # clear of the body strap or of the tap strip that may stand in its place
            set yc [expr {$y0 + [draw::grid [expr {$w / 2.0}]]}]
            set lo [expr {[lindex $vb 2] + $m1space + $reach1}]
            set hi [expr {min($sbottom, $yb + $least - $tapw / 2) - $m1space - $reach1}]
            set anchor [list [expr {$yc - $mcon / 2 - [rules::nm m1.5]}] [expr {$yc + $mcon / 2 + [rules::nm m1.5]}]]
            dict for {j xs} $drainx {
                set net [array_drain [lindex $line $j]]
                foreach cx $xs {
                    draw::rect locali $cx [expr {$y0 + $enclosure - $liext}] [expr {$cx + $contact}] \
                        [expr {$y0 + $w - $enclosure + $liext}]
                    set x [expr {$cx + $contact / 2}]
                    draw::rect mcon [expr {$x - $mcon / 2}] [expr {$yc - $mcon / 2}] [expr {$x + $mcon / 2}] [expr {$yc + $mcon / 2}]
                    array_stub $x $anchor $lo $hi [dict get $trackat $net] $yc
                    dict set last $net $x
                }
            }
        } else {
            set j 0
            foreach slot $line {
                # cascode of each cell, centred over its sources
                set centre [draw::grid [expr {$outer + $j * $per * $fp - $inner / 2.0 + $per * $fp / 2.0}]]
                set xi [draw::grid [expr {$centre - $iw / 2.0}]]
                set local [list $xi [expr {$xi + $iw}]]
                set count [expr {$nfc + 2}]
                set tag [expr {$i + 1}],[expr {$j + 1}]
                if {$slot eq {}} {
                    set island [dict create row "dummy cascode $tag" fingers [lrepeat $count d] \
                        strips [lrepeat [expr {$count + 1}] B] gates [lrepeat $count B]]
                    set order {B}
                } else {
                    set node X_[expr {$i + 1}]_[expr {$j + 1}]
                    set drain [array_drain $slot]
                    set istrips [list $node]
                    for {set k 0} {$k <= $nfc} {incr k} {
                        lappend istrips [expr {$k % 2 ? $drain : $node}]
                    }
                    lappend istrips $node
                    set island [dict create row "cascode $tag" fingers [concat d [lrepeat $nfc A] d] \
                        strips $istrips gates [concat B [lrepeat $nfc VC] B]]
                    set order [list $drain $node]
                }
                set own [dict create]
                set drawn [llength $draw::shapes]
                foreach strap [draw::row $island n $wc $lc $xi [expr {$y0 + $base}] -1 $order {VC B} $local 1] {
                    lassign $strap net sy1 sy2
                    if {$net eq "VC"} {
                        set vc $strap
                    } elseif {$net eq "B" && $sy1 > $y0 + $base} {
                        set gateb $strap
                    } else {
                        dict set own $net $strap
                    }
                }

                if {$slot eq {}} {
                    # tie the dummy cascode's strips down to the source strap
                    lassign [dict get $own B] net sy1 sy2
                    draw::rect metal1 [lindex $local 0] $sbottom [lindex $local 1] $sy2
                    incr j
                    continue
                }

                # run each source drain strip up to the cascode's source strap
                lassign [dict get $own $node] net xy1 xy2
                set xc [expr {($xy1 + $xy2) / 2}]
                set left [lindex $local 0]
                set right [lindex $local 1]
                set columns [array_node_columns [lrange $draw::shapes $drawn end] $xy1 $xy2]
                foreach cx [dict get $drainx $j] {
                    draw::rect locali $cx [expr {$y0 + $enclosure - $liext}] [expr {$cx + $contact}] $xy2

                    # bridge to a cascode column that stands too close for a contact of its own
                    set near [array_near_columns $columns $cx [expr {$cx + $contact}]]
                    if {[llength $near]} {
                        draw::rect locali [tcl::mathfunc::min $cx {*}[lmap column $near {lindex $column 0}]] $xy1 \
                            [tcl::mathfunc::max [expr {$cx + $contact}] {*}[lmap column $near {lindex $column 1}]] $xy2
                    } else {
                        set mx [expr {$cx + ($contact - $mcon) / 2}]
                        draw::rect mcon $mx [expr {$xc - $mcon / 2}] [expr {$mx + $mcon}] [expr {$xc + $mcon / 2}]
                    }
                    set left [expr {min($left, $cx - $margin)}]
                    set right [expr {max($right, $cx + $contact + $margin)}]
                }
                draw::rect metal1 $left $xy1 $right $xy2

                # stub from the cascode drain strap to its group's track
                lassign [dict get $own $drain] net dy1 dy2
                set lo [expr {$xy2 + $m1space + $reach1}]
                set hi [expr {[lindex $vc 1] - $m1space - $reach1}]
                array_stub $centre [list $dy1 $dy2] $lo $hi [dict get $trackat $drain] [expr {($dy1 + $dy2) / 2}]
                dict set last $drain $centre
                incr j
            }

            # cascode gates and dummy gates across the row
            lassign $vc net vy1 vy2
            draw::rect metal1 [lindex $span 0] $vy1 [lindex $span 1] $vy2
            lappend rowstraps $vc
            lappend rowbody $gateb
        }

        # rows mirrored in pairs, so that each shares its neighbours' straps
        set axis [expr {[array_mirrored $i $fullrows] ? 2 * $yb + $height : {}}]
        if {$axis ne {}} {
            draw::flip $first $axis
        }
        set turn [list apply {{axis y} {expr {$axis eq {} ? $y : $axis - $y}}} $axis]
        foreach strap $rowstraps {
            lassign $strap net sy1 sy2
            lappend straps [list $net {*}[lsort -integer [list [{*}$turn $sy1] [{*}$turn $sy2]]]]
        }
        foreach strap $rowbody {
            lassign $strap net sy1 sy2
            lappend body [list $net {*}[lsort -integer [list [{*}$turn $sy1] [{*}$turn $sy2]]]]
        }
        foreach yc $rowtaps {
            lappend taps [{*}$turn $yc]
        }
        dict for {net ty} $trackat {
            lappend runs [list $net [{*}$turn $ty] [dict get $last $net]]
        }
    }
    set body [lsort -unique $body]
    set taps [lsort -integer -unique $taps]

    # tap strips, shared by the rows on both sides, long enough to meet the ring
    foreach yc $taps {
        draw::tap_strip n {*}$span $yc $tapw
    }

    # buses, each with a via1 on every strap of its net or a via2 on every track
    foreach net $nets {
        set x [dict get $buses $net]
        if {$net in {VB VC}} {
            set mine [lsearch -all -inline -index 0 $straps $net]
            set centres [lsort -integer [lmap strap $mine {expr {([lindex $strap 1] + [lindex $strap 2]) / 2}}]]
            set size $via
            set over $extra
            foreach yc $centres {
                draw::rect via1 [expr {$x - $via / 2}] [expr {$yc - $via / 2}] [expr {$x + $via / 2}] [expr {$yc + $via / 2}]
            }
        } else {
            set mine [lsearch -all -inline -index 0 $runs $net]
            set centres [lsort -integer [lmap track $mine {lindex $track 1}]]
            set size $via2
            set over $extra2
            foreach track $mine {
                lassign $track name ty xend
                draw::rect metal3 [expr {$x - $pad / 2}] [expr {$ty - [rules::nm m3.1] / 2}] \
                    [expr {$xend + $pad / 2}] [expr {$ty + [rules::nm m3.1] / 2}]
                draw::via2 $x $ty
            }
        }
        set low [expr {[lindex $centres 0] - $size / 2 - $over}]
        draw::rect metal2 [expr {$x - $draw::join_width / 2}] $low \
            [expr {$x + $draw::join_width / 2}] [expr {[lindex $centres end] + $size / 2 + $over}]
        draw::add_label $net metal2 [expr {$x - $size / 2}] [expr {$low + $over}] [expr {$x + $size / 2}] [expr {$low + $over + $size}]
    }

    # ring, with the body straps and tap strips run out to it
    if {$ring} {
        lassign [draw::bbox] x1 y1 x2 y2
        set gap $draw::ring_gap
        lassign [draw::ring ptap [list [expr {$x1 - $gap}] [expr {$y1 - $gap}] [expr {$x2 + $gap}] [expr {$y2 + $gap}]] \
            $draw::ring_width] ox1 oy1 ox2 oy2
        set reach [list $ox1 $ox2]
        set rails [list [list $oy1 [expr {$oy1 + $draw::ring_width}]] [list [expr {$oy2 - $draw::ring_width}] $oy2]]
        if {$grid} {
            # the pin at the centre of the metal4, which reaches every strap's ends alike
            set cx [draw::grid [expr {($ox1 + $ox2) / 2.0}]]
            set cy [draw::grid [expr {($oy1 + $oy2) / 2.0}]]
            draw::add_label VSS metal4 [expr {$cx - 150}] [expr {$cy - 150}] [expr {$cx + 150}] [expr {$cy + 150}]
        } else {
            draw::add_label VSS metal1 $ox1 [expr {$oy1 + 100}] [expr {$ox1 + $draw::ring_width}] [expr {$oy1 + 300}]
        }
    } else {
        # join the body straps and tap strips in a metal1 bar left of the buses
        set x0 [expr {[lindex $span 0] - $space - $tapw}]
        set reach [list $x0 [lindex $span 1]]
        set ends [lmap strap $body {lrange $strap 1 2}]
        foreach yc $taps {
            lappend ends [list [expr {$yc - $tapw / 2}] [expr {$yc + $tapw / 2}]]
        }
        set low [tcl::mathfunc::min {*}[lmap end $ends {lindex $end 0}]]
        set high [tcl::mathfunc::max {*}[lmap end $ends {lindex $end 1}]]
        draw::rect metal1 $x0 $low [expr {$x0 + $tapw}] $high
        draw::add_label VSS metal1 $x0 $low [expr {$x0 + 200}] [expr {$low + 200}]
        set rails {}
    }
    foreach strap $body {
        lassign $strap net sy1 sy2
        draw::rect metal1 [lindex $reach 0] $sy1 [lindex $reach 1] $sy2
    }
    foreach yc $taps {
        draw::tap_strip n {*}$reach $yc $tapw
    }

    if {$grid} {
        set xs {}
        for {set j 0} {$j <= $fullcols} {incr j} {
            lappend xs [expr {$outer + $j * $per * $fp - $inner / 2}]
        }
        set spans [concat [lmap strap $body {lrange $strap 1 2}] $rails]
        foreach yc $taps {
            lappend spans [list [expr {$yc - $tapw / 2}] [expr {$yc + $tapw / 2}]]
        }
        set straps [array_grid $xs $spans]

        # metal4 over the ring, on every strap's end at the ring's top and bottom
        if {$ring} {
            array_plane $straps $rails [list $ox1 $oy1 $ox2 $oy2]
        }
    }
}

# Strap every source strip of a row in metal1, from its diffusion contact to the body strap
#
# A strip that two sources share carries twice the current of one beside a dummy, so
# its local interconnect alone would drop twice the voltage. geometry is the row's
# from draw::row_geometry, the row starts at x 0, and strap is {net y1 y2} above it.
proc modmatch::array_source_straps {strips geometry y0 w strap} {
    set contact [rules::nm licon.1]
    set enclosure [rules::nm licon.5c]
    set mcon [rules::nm ct.1]
    set step [expr {$mcon + [rules::nm ct.2]}]
    set side [rules::nm m1.4]
    set end [rules::nm m1.5]
    set count [expr {[llength $strips] - 1}]

    # mcons centred along the strip's contact
    set bottom [expr {$y0 + $enclosure}]
    set top [expr {$y0 + $w - $enclosure}]
    set many [expr {max(1, ($top - $bottom - $mcon) / $step + 1)}]
    set start [draw::grid [expr {($bottom + $top - ($many - 1) * $step - $mcon) / 2.0}]]
    lassign $strap net sy1 sy2

    for {set i 0} {$i <= $count} {incr i} {
        if {[lindex $strips $i] ne "B"} continue
        set mx [expr {[draw::strip_x $geometry $count $i] + ($contact - $mcon) / 2}]
        for {set k 0} {$k < $many} {incr k} {
            set my [expr {$start + $k * $step}]
            draw::rect mcon $mx $my [expr {$mx + $mcon}] [expr {$my + $mcon}]
        }
        draw::rect metal1 [expr {$mx - $side}] [expr {$start - $end}] [expr {$mx + $mcon + $side}] $sy2
    }
}

# Draw metal2 straps at the given x, each with a via1 bar on every VSS span it crosses
#
# A span is {y1 y2} of a metal1 line that runs across every strap. Each strap is
# draw::grid_width wide or narrower, so that it keeps m2.2 from the metal2 already
# drawn beside it (the drain stubs and the buses), and a place where it would be too
# narrow for its via1 bar gets none. The bar is as tall as a via1 and stops short of
# the strap's edges by the via's wider enclosure.
proc modmatch::array_grid {xs spans} {
    set via [draw::via1_size]
    set inset [expr {[rules::nm m2.5] - [rules::nm m2.4]}]
    set space [rules::nm m2.2]
    set step [rules::nm grid]
    set low [tcl::mathfunc::min {*}[lmap span $spans {lindex $span 0}]]
    set high [tcl::mathfunc::max {*}[lmap span $spans {lindex $span 1}]]
    set others [lsearch -all -inline -index 0 $draw::shapes metal2]
    set drawn {}
    foreach x $xs {
        # widest strap that keeps its space from every metal2 shape beside it
        set half [expr {$draw::grid_width / 2}]
        foreach shape $others {
            lassign $shape layer x1 y1 x2 y2
            if {$y2 + $space <= $low || $y1 - $space >= $high} continue
            if {$x2 <= $x} {
                set half [expr {min($half, $x - $x2 - $space)}]
            } elseif {$x1 >= $x} {
                set half [expr {min($half, $x1 - $x - $space)}]
            } else {
                set half 0
            }
        }
        set half [expr {$half / $step * $step}]
        if {2 * ($half - $inset) < $via} continue
        draw::rect metal2 [expr {$x - $half}] $low [expr {$x + $half}] $high
        foreach span $spans {
            lassign $span y1 y2
            set yc [draw::grid [expr {($y1 + $y2) / 2.0}]]
            draw::rect via1 [expr {$x - $half + $inset}] [expr {$yc - $via / 2}] \
                [expr {$x + $half - $inset}] [expr {$yc + $via / 2}]
        }
        lappend drawn [list $x $half]
    }
    return $drawn
}

# Cover a box with metal4 and join it to each strap's ends through a via2 and a via3
#
# straps holds {x half} of each metal2 strap, and rails {y1 y2} of the metal1 sides
# where the straps end. The metal4 carries the current to the straps from both ends,
# so that the matrix's sources need not share the metal1 ring's resistance.
proc modmatch::array_plane {straps rails box} {
    set via2 [draw::via2_size]
    set inset [expr {[rules::nm via2.4a] - [rules::nm via2.4]}]
    set via3 [expr {[rules::nm via3.1] + 2 * [rules::nm via3.4]}]
    set over [expr {[rules::nm via3.5] - [rules::nm via3.4]}]
    foreach strap $straps {
        lassign $strap x half
        set x1 [expr {$x - $half + $inset}]
        set x2 [expr {$x + $half - $inset}]
        if {$x2 - $x1 < $via3} continue
        foreach rail $rails {
            lassign $rail y1 y2
            set yc [draw::grid [expr {($y1 + $y2) / 2.0}]]
            draw::rect via2 $x1 [expr {$yc - $via2 / 2}] $x2 [expr {$yc + $via2 / 2}]
            draw::rect via3 $x1 [expr {$yc - $via3 / 2}] $x2 [expr {$yc + $via3 / 2}]
            draw::rect metal3 [expr {$x1 - $over}] [expr {$yc - $via3 / 2 - $over}] \
                [expr {$x2 + $over}] [expr {$yc + $via3 / 2 + $over}]
        }
    }
    draw::rect metal4 {*}$box
}

# Tell whether row i of count rows is drawn mirrored, with its tap strip on top
#
# Each row is the mirror image of the row that a half-turn about the matrix's
# centre takes it to, so that the sources of rows on either side of the centre
# lie at the same distance from it. Neighbouring rows then face each other with
# the same side and share its strap, except where an odd count puts a row on the
# centre: the row below it faces the same way, and its far strap meets the
# centre row's tap strip.
proc modmatch::array_mirrored {i count} {
    set centre [expr {($count - 1) / 2}]
    if {$count % 2 == 0 || $i >= $centre} {
        return [expr {($i - $centre) % 2 != 0}]
    }
    return [expr {($centre - $i) % 2 == 0}]
}

# Join a drain's metal1 to the metal3 track at y track, through a metal2 stub
#
# anchor is the span in y of the drain's own metal1 at x. The via1 may sit with
# its centre from lo to hi, where its metal1 pad keeps clear of other metal1.
# centre is the y of a contact under the anchor.
proc modmatch::array_stub {x anchor lo hi track centre} {
    set via [draw::via1_size]
    set m1extra [expr {[rules::nm via.5a] - [rules::nm via.4a]}]
    set m2extra [expr {[rules::nm m2.5] - [rules::nm m2.4]}]
    set via2 [draw::via2_size]
    set extra2 [expr {[rules::nm via2.4a] - [rules::nm via2.4]}]
    set vy [array_via_y $lo $hi $track $centre]
    lassign $anchor ay1 ay2
    draw::rect metal1 [expr {$x - $via / 2}] [expr {min($ay1, $vy - $via / 2 - $m1extra)}] \
        [expr {$x + $via / 2}] [expr {max($ay2, $vy + $via / 2 + $m1extra)}]
    draw::rect via1 [expr {$x - $via / 2}] [expr {$vy - $via / 2}] [expr {$x + $via / 2}] [expr {$vy + $via / 2}]
    draw::rect metal2 [expr {$x - $via2 / 2}] [expr {min($vy - $via / 2 - $m2extra, $track - $via2 / 2 - $extra2)}] \
        [expr {$x + $via2 / 2}] [expr {max($vy + $via / 2 + $m2extra, $track + $via2 / 2 + $extra2)}]
    draw::via2 $x $track
}

# Centre in y of the via1 of a drain's stub
#
# A via1 stands on its track's via2 or clear of it, and on the contact under the
# drain's metal1 or clear of it, so that no two vias overlap in part. Of the places
# from lo to hi that allow this, the one nearest the track is taken.
proc modmatch::array_via_y {lo hi track centre} {
    set via [draw::via1_size]
    set clear2 [expr {($via + [draw::via2_size]) / 2}]
    set clear1 [expr {($via + [rules::nm ct.1]) / 2}]
    set best {}
    foreach y [list $track $centre [expr {$track - $clear2}] [expr {$track + $clear2}] \
        [expr {$centre - $clear1}] [expr {$centre + $clear1}] $lo $hi] {
        if {$y < $lo || $y > $hi} continue
        if {$y != $track && abs($y - $track) < $clear2} continue
        if {$y != $centre && abs($y - $centre) < $clear1} continue
        if {$best eq {} || abs($y - $track) < abs($best - $track)} {
            set best $y
        }
    }
    if {$best eq {}} {
        error "modmatch: a drain's via1 has no place from $lo to $hi nm clear of its track at $track nm"
    }
    return $best
}

# Local interconnect columns of a cascode that run down through its source strap
#
# Returns each column as {x1 x2}, from the shapes that the cascode's row drew.
proc modmatch::array_node_columns {shapes y1 y2} {
    set columns {}
    foreach shape $shapes {
        lassign $shape layer sx1 sy1 sx2 sy2
        if {$layer eq "locali" && $sy1 <= $y1 && $sy2 >= $y2} {
            lappend columns [list $sx1 $sx2]
        }
    }
    return $columns
}

# Columns that stand apart from x1 to x2 by less than the contact spacing
#
# A gap under ct.2 leaves the two contacts too close, and one under li.3 the local
# interconnect as well. Columns that touch or overlap merge, and need nothing.
proc modmatch::array_near_columns {columns x1 x2} {
    set limit [expr {max([rules::nm ct.2], [rules::nm li.3])}]
    set near {}
    foreach column $columns {
        lassign $column cx1 cx2
        set gap [expr {max($cx1 - $x2, $x1 - $cx2)}]
        if {$gap > 0 && $gap < $limit} {
            lappend near $column
        }
    }
    return $near
}

# Drains of one matrix row's cells, in port order
proc modmatch::array_row_drains {line drains} {
    set present [lsort -unique [lmap slot $line {expr {$slot eq {} ? [continue] : [array_drain $slot]}}]]
    return [lmap net $drains {expr {$net in $present ? $net : [continue]}}]
}
