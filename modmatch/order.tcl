# Switching orders of the unit-source array

# Return the slots of a rows x cols matrix in a switching order
#
# Slots run row by row from the lower left. Each holds a group number (1 up), R for
# a reference cell, or an empty string for a dummy cell.
proc modmatch::array_slots {rows cols groups reference order} {
    set total [expr {$rows * $cols}]
    set used [expr {$reference + [tcl::mathop::+ {*}$groups]}]
    if {$used > $total} {
        fail -groups "[join $groups {, }] cells and $reference reference cells need $used slots, and $rows x $cols holds $total"
    }
    switch -- $order {
        sequential {
            return [array_sequential $total $groups $reference]
        }
        symmetric {
            return [array_symmetric $total $groups $reference]
        }
        centroid {
            return [array_centroid $rows $cols $groups $reference]
        }
    }
    if {[llength $order] != $total} {
        fail -order "'[string range $order 0 40]' is not sequential, symmetric, centroid or a list of $total slots"
    }
    return [array_explicit $order $groups $reference]
}

# Fill the slots row by row, group after group, reference cells last
proc modmatch::array_sequential {total groups reference} {
    set slots {}
    set index 0
    foreach count $groups {
        incr index
        lappend slots {*}[lrepeat $count $index]
    }
    lappend slots {*}[lrepeat $reference R] {*}[lrepeat [expr {$total - [llength $slots] - $reference}] {}]
    return $slots
}

# Give each group point-symmetric pairs of slots, taken row by row from the lower left
#
# A group with an odd count takes the centre slot, which only one group can have.
proc modmatch::array_symmetric {total groups reference} {
    set slots [lrepeat $total {}]
    set names {}
    for {set index 1} {$index <= [llength $groups]} {incr index} {
        lappend names $index
    }
    lappend names R
    set counts [concat $groups $reference]
    set centre {}
    set next 0
    foreach name $names count $counts {
        if {$count % 2} {
            if {$total % 2 == 0} {
                fail -order "symmetric can't place [array_item $name], which holds an odd count, because $total slots have no centre"
            }
            if {$centre ne {}} {
                fail -order "symmetric can place only one odd count in the centre, and [array_item $centre] and [array_item $name] are both odd"
            }
            set centre $name
            lset slots [expr {$total / 2}] $name
        }
        for {set pair 0} {$pair < $count / 2} {incr pair} {
            lset slots $next $name
            lset slots [expr {$total - 1 - $next}] $name
            incr next
        }
    }
    return $slots
}

proc modmatch::array_item {name} {
    return [expr {$name eq "R" ? "the reference cells" : "group $name"}]
}

# Check an explicit slot list against the groups, and return it with dots as empty slots
proc modmatch::array_explicit {order groups reference} {
    set slots {}
    set found [dict create R 0]
    foreach item $order {
        if {$item eq "."} {
            lappend slots {}
            continue
        }
        if {$item ne "R" && !([string is integer -strict $item] && $item >= 1 && $item <= [llength $groups])} {
            fail -order "slot '$item' is not a group from 1 to [llength $groups], R or ."
        }
        set name [expr {$item eq "R" ? "R" : int($item)}]
        dict incr found $name
        lappend slots $name
    }
    set index 0
    foreach count $groups {
        incr index
        set have [expr {[dict exists $found $index] ? [dict get $found $index] : 0}]
        if {$have != $count} {
            fail -order "gives group $index $have slots, and it holds $count cells"
        }
    }
    if {[dict get $found R] != $reference} {
        fail -order "gives [dict get $found R] reference slots, and there are $reference reference cells"
    }
    return $slots
}

# Place groups in a common-centroid order on an odd matrix
#
# A group of 4k cells is split into four quadrants mirrored about both axes. A
# group with an odd count puts one cell in the centre, and a count of 4k + 2 puts
# two cells in a point-symmetric pair on the centre row or column, as do the
# reference cells. The quadrant fill gives each group the same mean u^2 + v^2 as
# nearly as it can, which cancels the quadratic part of the gradient as well.
proc modmatch::array_centroid {rows cols groups reference} {
    if {$rows % 2 == 0 || $cols % 2 == 0} {
        fail -order "centroid needs an odd number of rows and columns, and the matrix is $rows x $cols"
    }
    if {$reference % 2} {
        fail -reference "centroid places reference cells in point-symmetric pairs, and $reference is odd"
    }
    set hr [expr {($rows - 1) / 2}]
    set hc [expr {($cols - 1) / 2}]

    # split each count into the centre, pairs on the centre lines and quadrant cells
    set centre {}
    set pairs {}
    set quarters {}
    set index 0
    foreach count $groups {
        incr index
        if {$count % 2} {
            if {$centre ne {}} {
                fail -groups "groups $centre and $index both hold an odd count, and only one cell takes the centre"
            }
            set centre $index
        }
        set rest [expr {$count - $count % 2}]
        if {$rest % 4} {
            lappend pairs $index
        }
        lappend quarters [expr {$rest / 4}]
    }
    set quadrant [tcl::mathop::+ {*}$quarters]
    if {$quadrant > $hr * $hc} {
        fail -groups "centroid needs $quadrant cells in each quadrant, and a $rows x $cols quadrant holds [expr {$hr * $hc}]"
    }
    set needed [expr {[llength $pairs] + $reference / 2}]
    if {$needed > $hr + $hc} {
        fail -groups "centroid needs $needed pairs on the centre lines, and $rows x $cols has room for [expr {$hr + $hc}]"
    }

    # take the quadrant slots nearest the centre, and fill them
    set places {}
    for {set a 1} {$a <= $hr} {incr a} {
        for {set b 1} {$b <= $hc} {incr b} {
            lappend places [list $a $b [array_radius $hr $hc $a $b]]
        }
    }
    set places [lrange [lsort -real -index 2 $places] 0 [expr {$quadrant - 1}]]
    set owners [array_fill_quadrant $places $quarters]

    set slots [lrepeat [expr {$rows * $cols}] {}]
    foreach place $places owner $owners {
        lassign $place a b
        foreach sa {1 -1} {
            foreach sb {1 -1} {
                lset slots [expr {($hr + $sa * $a) * $cols + $hc + $sb * $b}] $owner
            }
        }
    }
    if {$centre ne {}} {
        lset slots [expr {$hr * $cols + $hc}] $centre
    }

    # pairs on the centre lines: groups where u^2 + v^2 is nearest the quadrant mean, reference cells nearest the centre
    set target 0.0
    if {[llength $places]} {
        set target [expr {[tcl::mathop::+ {*}[lmap place $places {lindex $place 2}]] / [llength $places]}]
    }
    set lines {}
    for {set d 1} {$d <= max($hr, $hc)} {incr d} {
        if {$d <= $hc} {
            lappend lines [list 0 $d [array_radius $hr $hc 0 $d]]
        }
        if {$d <= $hr} {
            lappend lines [list $d 0 [array_radius $hr $hc $d 0]]
        }
    }
    foreach name $pairs {
        set best {}
        set index 0
        foreach line $lines {
            set miss [expr {abs([lindex $line 2] - $target)}]
            if {$best eq {} || $miss < $bestmiss - 1e-12} {
                set best $index
                set bestmiss $miss
            }
            incr index
        }
        lassign [lindex $lines $best] a b
        lset slots [expr {($hr + $a) * $cols + $hc + $b}] $name
        lset slots [expr {($hr - $a) * $cols + $hc - $b}] $name
        set lines [lreplace $lines $best $best]
    }
    foreach line [lrange $lines 0 [expr {$reference / 2 - 1}]] {
        lassign $line a b
        lset slots [expr {($hr + $a) * $cols + $hc + $b}] R
        lset slots [expr {($hr - $a) * $cols + $hc - $b}] R
    }
    return $slots
}

# u^2 + v^2 of the slot a rows and b columns from the centre, with u and v from -1 to 1
proc modmatch::array_radius {hr hc a b} {
    expr {pow($a / ($hr + 0.5), 2) + pow($b / ($hc + 0.5), 2)}
}

# Share quadrant places among groups so that each group's sum of u^2 + v^2 is its share
#
# places are {a b r2} in rising r2, quarters each group's cell count in the quadrant.
# The first deal takes places from both ends of the list in turn, and swaps between
# groups then lower the squared misses until none helps.
proc modmatch::array_fill_quadrant {places quarters} {
    set count [llength $places]
    if {$count == 0} {
        return {}
    }
    set radii [lmap place $places {lindex $place 2}]
    set target [expr {[tcl::mathop::+ {*}$radii] / $count}]

    # deal the largest groups first, alternately from the inside and the outside
    set order [lsort -integer -decreasing -indices $quarters]
    set owners [lrepeat $count {}]
    set low 0
    set high [expr {$count - 1}]
    set inside 1
    foreach group $order {
        for {set k 0} {$k < [lindex $quarters $group]} {incr k} {
            if {$inside} {
                lset owners $low [expr {$group + 1}]
                incr low
            } else {
                lset owners $high [expr {$group + 1}]
                incr high -1
            }
            set inside [expr {!$inside}]
        }
    }

    # swap places between groups while the total squared miss falls
    set sums [dict create]
    foreach owner $owners radius $radii {
        if {![dict exists $sums $owner]} {
            dict set sums $owner 0.0
        }
        dict set sums $owner [expr {[dict get $sums $owner] + $radius}]
    }
    set share [list apply {{quarters target owner} {
        expr {[lindex $quarters [expr {$owner - 1}]] * $target}
    }} $quarters $target]
    for {set pass 0} {$pass < 50} {incr pass} {
        set changed 0
        for {set i 0} {$i < $count} {incr i} {
            for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
                set gi [lindex $owners $i]
                set gj [lindex $owners $j]
                if {$gi eq $gj} continue
                set delta [expr {[lindex $radii $j] - [lindex $radii $i]}]
                set mi [expr {[dict get $sums $gi] - [{*}$share $gi]}]
                set mj [expr {[dict get $sums $gj] - [{*}$share $gj]}]
                set before [expr {$mi * $mi + $mj * $mj}]
                set after [expr {($mi + $delta) ** 2 + ($mj - $delta) ** 2}]
                if {$after < $before - 1e-12} {
                    lset owners $i $gj
                    lset owners $j $gi
                    dict set sums $gi [expr {[dict get $sums $gi] + $delta}]
                    dict set sums $gj [expr {[dict get $sums $gj] - $delta}]
                    set changed 1
                }
            }
        }
        if {!$changed} break
    }
    return $owners
}
