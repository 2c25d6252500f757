# Array generator and switching orders

source [file join [file dirname [info script]] helpers.tcl]

set build [file join [tcltest::temporaryDirectory] build_array]
file delete -force $build
set dac8 [concat [lrepeat 15 16] 8 4 2 1]
set good {-unit {w 1 l 2 nf 2 wc 1 lc 0.5 nfc 2} -rows 3 -cols 3 -groups {4 2 1} -reference 2 -order centroid}

proc array_call {changes {cell probe}} {
    global good build
    return [run_magic [list modmatch::array $cell {*}[dict merge $good $changes]] $build]
}

# Slot of row i and column j, rows from the bottom
proc slot {slots cols i j} {
    lindex $slots [expr {$i * $cols + $j}]
}

# Count the slots of each name
proc counts {slots} {
    set result [dict create]
    foreach slot $slots {
        if {$slot ne {}} {
            dict incr result $slot
        }
    }
    return [lsort -stride 2 -index 0 $result]
}

# List what breaks the centroid rules in a slot map
#
# Every occupied slot must have its point-symmetric twin in the same group. Off
# the centre lines it must also have both mirror images, and on them it must be
# a single cell at the centre, a group with 4k + 2 cells or a reference cell.
proc centroid_faults {slots rows cols groups} {
    set faults {}
    set hr [expr {($rows - 1) / 2}]
    set hc [expr {($cols - 1) / 2}]
    for {set i 0} {$i < $rows} {incr i} {
        for {set j 0} {$j < $cols} {incr j} {
            set name [slot $slots $cols $i $j]
            if {$name eq {}} continue
            set twin [slot $slots $cols [expr {$rows - 1 - $i}] [expr {$cols - 1 - $j}]]
            if {$twin ne $name} {
                lappend faults "$i,$j has no twin"
            }
            if {$i != $hr && $j != $hc} {
                if {[slot $slots $cols [expr {$rows - 1 - $i}] $j] ne $name || [slot $slots $cols $i [expr {$cols - 1 - $j}]] ne $name} {
                    lappend faults "$i,$j is not mirrored"
                }
            } elseif {$i == $hr && $j == $hc} {
                if {$name eq "R" || [lindex $groups [expr {$name - 1}]] % 2 == 0} {
                    lappend faults "centre holds $name"
                }
            } elseif {$name ne "R" && [lindex $groups [expr {$name - 1}]] % 4 < 2} {
                lappend faults "$i,$j on a centre line holds $name"
            }
        }
    }
    return $faults
}

# Orders

test sequential "sequential fills row by row, reference cells last" -body {
    modmatch::array_slots 3 3 {2 1} 1 sequential
} -result {1 1 2 R {} {} {} {} {}}

test symmetric "symmetric gives each group point-symmetric pairs and an odd count the centre" -body {
    modmatch::array_slots 3 3 {2 1} 2 symmetric
} -result {1 R {} {} 2 {} {} R 1}

test symmetric-even-odd "symmetric refuses an odd group on a matrix with no centre slot" -body {
    catch {modmatch::array_slots 2 2 {3} 0 symmetric} message
    set message
} -match glob -result {modmatch: -order: symmetric can't place group 1, *}

test symmetric-two-odd "symmetric refuses two odd groups" -body {
    catch {modmatch::array_slots 3 3 {3 1} 0 symmetric} message
    set message
} -match glob -result {modmatch: -order: symmetric can place only one odd count *}

test centroid-array_n "centroid places array_n's groups by the centroid rules" -body {
    set slots [modmatch::array_slots 7 7 {16 8 4 2 1} 2 centroid]
    list [counts $slots] [centroid_faults $slots 7 7 {16 8 4 2 1}]
} -result {{1 16 2 8 3 4 4 2 5 1 R 2} {}}

test centroid-dac8 "centroid holds the dac8 groups and ten reference cells on 17 x 17" -body {
    set slots [modmatch::array_slots 17 17 $dac8 10 centroid]
    list [dict get [counts $slots] R] [llength [dict keys [counts $slots]]] [centroid_faults $slots 17 17 $dac8]
} -result {10 20 {}}

test centroid-balance "centroid gives every unary group of the dac8 nearly the same mean u^2 + v^2" -body {
    # u and v as the fill reckons them, from -1 to 1 across the cells. A group's sum
    # moves in steps of 1 / 72.25 here, and a row-by-row fill of the same quadrant
    # spreads the means of the unary groups over 1.16.
    set slots [modmatch::array_slots 17 17 $dac8 10 centroid]
    set sums [dict create]
    for {set i 0} {$i < 17} {incr i} {
        for {set j 0} {$j < 17} {incr j} {
            set name [slot $slots 17 $i $j]
            if {$name eq {} || $name eq "R" || $name > 15} continue
            dict lappend sums $name [expr {pow(($i - 8) / 8.5, 2) + pow(($j - 8) / 8.5, 2)}]
        }
    }
    set means [lmap {name values} $sums {expr {[tcl::mathop::+ {*}$values] / [llength $values]}}]
    set spread [expr {[tcl::mathfunc::max {*}$means] - [tcl::mathfunc::min {*}$means]}]
    expr {$spread < 0.02 ? "within 0.02" : "spread $spread"}
} -result {within 0.02}

test centroid-even "centroid refuses a matrix with an even side" -body {
    catch {modmatch::array_slots 6 7 {4} 0 centroid} message
    set message
} -match glob -result {modmatch: -order: centroid needs an odd number of rows and columns*}

test centroid-two-odd "centroid refuses two groups with odd counts" -body {
    catch {modmatch::array_slots 7 7 {5 1} 0 centroid} message
    set message
} -match glob -result {modmatch: -groups: groups 1 and 2 both hold an odd count*}

test centroid-odd-reference "centroid refuses an odd count of reference cells" -body {
    catch {modmatch::array_slots 7 7 {4} 3 centroid} message
    set message
} -match glob -result {modmatch: -reference: *3 is odd}

test centroid-quadrant-full "centroid refuses groups that overfill a quadrant" -body {
    # 3 x 3 quadrants of 7 x 7 hold 9 cells each, and 40 cells need 10
    catch {modmatch::array_slots 7 7 {40} 0 centroid} message
    set message
} -match glob -result {modmatch: -groups: centroid needs 10 cells in each quadrant*}

test centroid-quadrant-just "centroid fills a quadrant exactly" -body {
    counts [modmatch::array_slots 7 7 {36} 0 centroid]
} -result {1 36}

test centroid-lines-full "centroid refuses more pairs than the centre lines hold" -body {
    # 7 x 7 has six pairs on its centre lines
    catch {modmatch::array_slots 7 7 {2 2 2 2 2} 4 centroid} message
    set message
} -match glob -result {modmatch: -groups: centroid needs 7 pairs on the centre lines*}

test too-many "groups that need more slots than the matrix holds are refused" -body {
    catch {modmatch::array_slots 3 3 {8 1} 1 sequential} message
    set message
} -match glob -result {modmatch: -groups: * need 10 slots, and 3 x 3 holds 9}

test explicit "an explicit slot list is taken as given" -body {
    modmatch::array_slots 2 2 {2 1} 0 {1 . 2 1}
} -result {1 {} 2 1}

test explicit-zero "a group written with a leading zero counts as that group" -body {
    modmatch::array_slots 2 2 {2 1} 0 {01 . 2 1}
} -result {1 {} 2 1}

test explicit-count "an explicit list that gives a group too few slots is refused" -body {
    catch {modmatch::array_slots 2 2 {2 1} 0 {1 . 2 .}} message
    set message
} -result {modmatch: -order: gives group 1 1 slots, and it holds 2 cells}

test explicit-item "an explicit list with an unknown group is refused" -body {
    catch {modmatch::array_slots 2 2 {2 1} 0 {1 1 3 .}} message
    set message
} -match glob -result {modmatch: -order: slot '3' is not a group *}

test unknown-order "an order that is neither a name nor a full list is refused" -body {
    catch {modmatch::array_slots 3 3 {2 1} 0 spiral} message
    set message
} -match glob -result {modmatch: -order: 'spiral' is not sequential, symmetric, centroid or a list of 9 slots}

# Unit sizes

test unit-default "the unit's finger widths are the totals over the fingers, in nm" -body {
    modmatch::array_unit {w 2 nf 4}
} -result {nf 4 w 500 l 2000 nfc 2 wc 500 lc 500}

test unit-narrow "a source of 0.83 um in two fingers is refused" -body {
    catch {modmatch::array_unit {w 0.83}} message
    set message
} -match glob -result {modmatch: -unit: w 0.83 um over 2 fingers gives 0.415 um fingers*}

test unit-odd "an odd count of source fingers is refused" -body {
    catch {modmatch::array_unit {nf 3}} message
    set message
} -match glob -result {modmatch: -unit: nf '3' is not an even count*}

test unit-short "a cascode just under 0.15 um long is refused" -body {
    catch {modmatch::array_unit {lc 0.145}} message
    set message
} -result {modmatch: -unit: lc 0.145 um is under the 0.150 um minimum (poly.1a)}

test unit-name "an unknown unit size is refused" -body {
    catch {modmatch::array_unit {width 1}} message
    set message
} -match glob -result {modmatch: -unit: 'width' is not a unit size*}

test pitch-spacers "a short source gets spacer dummies so that its cascode fits" -body {
    # at L 0.15 a finger's pitch is 0.48 um, and the cascode of L 0.5 um with its end
    # dummies needs 3.68 um with its spacing, so each side gets three spacers (8 fingers)
    dict get [modmatch::array_pitch [modmatch::array_unit {w 1 l 0.15}]] spacers
} -result 3

test pitch-none "array_n's unit needs no spacer dummies" -body {
    dict get [modmatch::array_pitch [modmatch::array_unit {w 1 l 2}]] spacers
} -result 0

test unit-bare "a unit without its cascode holds the source's sizes alone" -body {
    modmatch::array_unit {w 2 nf 4} none
} -result {nf 4 w 500 l 2000}

test unit-bare-cascode "a cascode size is refused for sources alone" -body {
    catch {modmatch::array_unit {w 1 lc 0.5} none} message
    set message
} -result {modmatch: -unit: 'lc' sizes a cascode, and -cascode none draws the sources alone}

test pitch-bare "sources alone need no spacer dummies, even at L 0.15 um" -body {
    dict get [modmatch::array_pitch [modmatch::array_unit {w 1 l 0.15} none]] spacers
} -result 0

# Tap reach

# A p-tap strip along x, and n-diffusion whose far edge lies gap nm from its contacts' centre line
proc reach_case {gap} {
    modmatch::draw::reset
    modmatch::draw::tap_strip n 0 20000 250 500
    modmatch::draw::rect ndiff 2000 1500 18000 [expr {250 + $gap}]
    catch {modmatch::check_reach -unit [modmatch::draw::tap_reach] "the nearest tap"} message
    return $message
}

# A p-tap strip along x shared by n-diffusion above and below, their far edges the given nm from its contacts' centre line
proc reach_shared {above below} {
    modmatch::draw::reset
    modmatch::draw::tap_strip n 0 20000 0 500
    modmatch::draw::rect ndiff 2000 1250 18000 $above
    modmatch::draw::rect ndiff 2000 -$below 18000 -1250
    catch {modmatch::check_reach -unit [modmatch::draw::tap_reach] "the nearest tap"} message
    return $message
}

test reach-at-limit "diffusion 15 um from its tap's contacts is accepted" -body {
    reach_case 15000
} -result {}

test reach-past-limit "diffusion 15.005 um from its tap's contacts is refused" -body {
    reach_case 15005
} -result {modmatch: -unit: diffusion lies 15.005 um from the nearest tap, over the 15.000 um that the kit allows (lu.2)}

test reach-inside "the middle of a wide diffusion inside a ring of tap is measured, not only its edges" -body {
    # a 40 um square inside contact bars on all four sides lies 20 um from them at its centre
    modmatch::draw::reset
    modmatch::draw::ring ptap {0 0 40000 40000} 500
    modmatch::draw::rect ndiff 250 250 39750 39750
    catch {modmatch::check_reach -unit [modmatch::draw::tap_reach] "the nearest tap"} message
    set message
} -match glob -result {modmatch: -unit: diffusion lies 20.25 um from the nearest tap*}

test reach-no-tap "diffusion with no tap of its kind is refused" -body {
    modmatch::draw::reset
    modmatch::draw::tap_strip p 0 20000 250 500
    modmatch::draw::rect ndiff 2000 1500 18000 2000
    catch {modmatch::check_reach -unit [modmatch::draw::tap_reach] "the nearest tap"} message
    set message
} -result {modmatch: -unit: some diffusion has no tap of its kind in the cell}

test reach-shared-above "a strip shared by two rows reaches both, and the farther above is taken" -body {
    reach_shared 15005 14000
} -result {modmatch: -unit: diffusion lies 15.005 um from the nearest tap, over the 15.000 um that the kit allows (lu.2)}

test reach-shared-below "the farther below is taken as well" -body {
    reach_shared 14000 15005
} -result {modmatch: -unit: diffusion lies 15.005 um from the nearest tap, over the 15.000 um that the kit allows (lu.2)}

test reach-shared-limit "diffusion 15 um from a shared strip on both sides is accepted" -body {
    reach_shared 15000 15000
} -result {}

# Rows, pitch and area

# Draw an array without Magic as the generator draws it, with a dummy ring, and return its shapes
proc array_shapes {rows cols groups reference order unit cascode {ring 1} {grid 0}} {
    set slots [modmatch::array_slots $rows $cols $groups $reference $order]
    modmatch::array_layout $slots $rows $cols 1 [modmatch::array_unit $unit $cascode] \
        [modmatch::array_drains [llength $groups] $reference] $ring 1 $grid
    return $modmatch::draw::shapes
}

# Widths of the metal2 straps, wider than a bus, that run the array's whole height, from the left
proc grid_straps {shapes} {
    lassign [modmatch::draw::bbox] bx1 by1 bx2 by2
    set tall [lmap shape $shapes {
        lassign $shape layer x1 y1 x2 y2
        set wide [expr {$x2 - $x1 > $modmatch::draw::join_width}]
        expr {$layer eq "metal2" && $wide && $y2 - $y1 > ($by2 - $by1) * 0.9 ? [list $x1 [expr {$x2 - $x1}]] : [continue]}
    }]
    lmap strap [lsort -integer -index 0 $tall] {lindex $strap 1}
}

# Row pitch of an array whose rows are mirrored in pairs, from its source diffusions
#
# The source rows are the diffusions that start at x = 0. Each row is the mirror
# image of the one that a half-turn about the centre takes it to, so the centres
# of those two rows add up to the height of all rows, the count times the pitch.
# Rows that are not placed so are an error.
proc row_pitch {shapes} {
    set rows [lsort -integer [lmap shape $shapes {
        lassign $shape layer x1 y1 x2 y2
        expr {$layer eq "ndiff" && $x1 == 0 ? $y1 + $y2 : [continue]}
    }]]
    set count [llength $rows]
    set sums [lsort -unique [lmap a [lrange $rows 0 [expr {$count / 2 - 1}]] b [lreverse [lrange $rows end-[expr {$count / 2 - 1}] end]] {
        expr {$a + $b}
    }]]
    if {[llength $sums] != 1} {
        error "rows at [lmap row $rows {expr {$row / 2}}] are not placed symmetrically about the centre"
    }
    return [expr {$sums / (2 * $count)}]
}

# Area of the box of the shapes drawn last, in um^2 to the nearest um^2
proc box_area {} {
    lassign [modmatch::draw::bbox] x1 y1 x2 y2
    set area [expr {round(($x2 - $x1) * ($y2 - $y1) / 1e6)}]
    puts "array box [expr {($x2 - $x1) / 1000.0}] x [expr {($y2 - $y1) / 1000.0}] um, $area um^2"
    return $area
}

test pitch-bare-dac8 "sources alone in the dac8 matrix, up to eight tracks a row, sit on a pitch of 5 um or less at fingers of 0.5 um" -body {
    set pitch [row_pitch [array_shapes 17 17 $dac8 10 centroid {w 1 l 6 nf 2} none]]
    list $pitch [expr {$pitch <= 5000}]
} -result {4935 1}

test pitch-cascode-dac8 "the dac8 matrix with cascodes sits on a pitch of 7.5 um or less at fingers of 0.5 um" -body {
    set pitch [row_pitch [array_shapes 17 17 $dac8 10 centroid {w 1 l 2 nf 2 wc 1 lc 0.5 nfc 2} cell]]
    list $pitch [expr {$pitch <= 7500}]
} -result {7100 1}

test pitch-tracks "a row that holds more tracks than its devices' height fits is made taller" -body {
    # nine groups of one cell in one row need nine tracks, 5.55 um, and in one column
    # one track a row, which the 2.85 um of sources alone hold
    set nine [lrepeat 9 1]
    list [row_pitch [array_shapes 1 9 $nine 0 sequential {w 1 l 2 nf 2} none]] \
        [row_pitch [array_shapes 9 1 $nine 0 sequential {w 1 l 2 nf 2} none]]
} -result {5550 2850}

test far-straps-apart "two rows' body straps that would stand 0.26 um apart are moved a strap and a space apart" -body {
    # six tracks need 3.705 um, and sources alone of 1.225 um fingers 3.575 um, so the
    # body straps of two mirrored rows stood 0.26 um apart and their contacts broke
    # ct.2 in a random draw; the rows now grow by 0.75 um over the devices' height
    set shapes [array_shapes 4 6 {1 1 1 1 1} 4 sequential {w 4.9 l 1.665 nf 4} none]
    list [row_pitch $shapes] [modmatch::draw::space_gap $shapes mcon [modmatch::rules::nm ct.2]] \
        [modmatch::draw::space_gap $shapes metal1 [modmatch::rules::nm m1.2]]
} -result {4325 {} {}}

test area-bare-l6 "the dac8 matrix of sources alone at W 1 um, L 6 um takes 25,000 um^2 or less" -body {
    array_shapes 17 17 $dac8 10 centroid {w 1 l 6 nf 2} none
    expr {[box_area] <= 25000}
} -result 1

test area-bare-l8 "the dac8 matrix of sources alone at W 1 um, L 8 um takes 32,500 um^2 or less" -body {
    array_shapes 17 17 $dac8 10 centroid {w 1 l 8 nf 2} none
    expr {[box_area] <= 32500}
} -result 1

test area-cascode "the dac8 matrix with cascodes at array_n's unit takes 16,000 um^2 or less" -body {
    array_shapes 17 17 $dac8 10 centroid {w 1 l 2 nf 2 wc 1 lc 0.5 nfc 2} cell
    expr {[box_area] <= 16000}
} -result 1

test grid-dac8 "the dac8 matrix's grid keeps its spacing, narrows the strap beside the buses and covers the ring in metal4" -body {
    set shapes [array_shapes 17 17 $dac8 10 centroid {w 3.6 l 3.7 nf 2} none 1 1]
    set widths [grid_straps $shapes]
    set plane [lmap shape $shapes {expr {[lindex $shape 0] eq "metal4" ? [lrange $shape 1 end] : [continue]}}]
    list [llength $widths] [lsort -unique $widths] \
        [modmatch::draw::space_gap $shapes metal2 [modmatch::rules::nm m2.2]] \
        [modmatch::draw::space_gap $shapes metal3 [modmatch::rules::nm m3.2]] \
        [expr {$plane eq [list [modmatch::draw::bbox]]}] \
        [lsearch -inline -index 0 $modmatch::draw::labels VSS]
} -result {19 {1020 2000} {} {} 1 {VSS metal4 73160 46730 73460 47030}}

test grid-short-fingers "a strap between drain stubs 2.37 um apart narrows to keep m2.2 (random draw, seed 39)" -body {
    # a fixed 2 um strap stood 0.045 um from the stubs' pads here and broke m2.2
    set shapes [array_shapes 3 4 {2} 0 sequential {w 3.5 l 0.905 nf 4} none 1 1]
    list [lsort -unique [grid_straps $shapes]] [modmatch::draw::space_gap $shapes metal2 [modmatch::rules::nm m2.2]]
} -result {{1020 1810 2000} {}}

test grid-off "without -grid the array draws no strap, no metal4 and its VSS label on the ring's metal1" -body {
    set shapes [array_shapes 3 3 {4 2 1} 2 centroid {w 1 l 2 nf 2} none]
    list [llength [grid_straps $shapes]] [llength [lsearch -all -index 0 $shapes metal4]] \
        [lindex [lsearch -inline -index 0 $modmatch::draw::labels VSS] 1]
} -result {0 0 metal1}

test taps-shared "five rows share three tap strips, each reaching the rows on both its sides" -body {
    set result {}
    foreach {unit cascode} {{w 1 l 2 nf 2 wc 1 lc 0.5 nfc 2} cell {w 1 l 2 nf 2} none} {
        set shapes [array_shapes 3 3 {4 2 1} 2 centroid $unit $cascode 0]
        set strips [lsort -integer -unique [lmap shape $shapes {
            lassign $shape layer x1 y1 x2 y2
            expr {$layer eq "psd" ? ($y1 + $y2) / 2 : [continue]}
        }]]
        lappend result [llength $strips] [modmatch::draw::tap_reach]
    }
    set result
} -result {3 5380 3 2220}

# Generator in Magic

test views "a 3 x 3 centroid array writes views with one drain for each group" -body {
    lassign [array_call {} small] status errors
    list $status $errors [symbol_pins [file join $build xschem small.sym]] \
        [netlist_ports [file join $build netlist small.spice]]
} -result {0 {} {D1 D2 D3 REF VB VC VSS} {D1 D2 D3 REF VB VC VSS}}

test netlist-units "the netlist holds a source, a cascode and a dummy pair for each of the 9 cells" -body {
    set names {}
    foreach line [split [read_file [file join $build netlist small.spice]] \n] {
        if {[regexp {^X(S|C|DX)_\d+_\d+ } $line -> kind]} {
            dict incr names $kind
        }
    }
    set names
} -result {S 9 C 9 DX 9}

test netlist-drains "each cascode drains to its group in the centroid map" -body {
    set drains {}
    foreach line [split [read_file [file join $build netlist small.spice]] \n] {
        if {[regexp {^XC_(\d+)_(\d+) (\S+) } $line -> i j net]} {
            lappend drains $i,$j $net
        }
    }
    set drains
} -result {1,1 D1 1,2 REF 1,3 D1 2,1 D2 2,2 D3 2,3 D2 3,1 D1 3,2 REF 3,3 D1}

test no-ring "without a ring the array still draws, with VSS on its tap strips" -body {
    lassign [array_call {-ring 0 -order sequential} bare] status errors
    list $status $errors [netlist_ports [file join $build netlist bare.spice]] \
        [regexp {\nrlabel metal1 (-?\d+) (-?\d+) (-?\d+) (-?\d+) 0 VSS\n} [read_file [file join $build mag bare.mag]] -> x1 y1 x2 y2] \
        [expr {$x2 - $x1}] [expr {$y2 - $y1}]
} -result {0 {} {D1 D2 D3 REF VB VC VSS} 1 40 40}

test views-bare "sources alone write views with no VC" -body {
    lassign [array_call {-unit {w 1 l 2 nf 2} -cascode none} alone] status errors
    list $status $errors [symbol_pins [file join $build xschem alone.sym]] \
        [netlist_ports [file join $build netlist alone.spice]]
} -result {0 {} {D1 D2 D3 REF VB VSS} {D1 D2 D3 REF VB VSS}}

test netlist-bare "each source alone drains to its group in the centroid map, with no cascode" -body {
    set drains {}
    set others 0
    foreach line [split [read_file [file join $build netlist alone.spice]] \n] {
        if {[regexp {^XS_(\d+)_(\d+) (\S+) VB VSS VSS } $line -> i j net]} {
            lappend drains $i,$j $net
        } elseif {[regexp {^X(C|DX)_} $line]} {
            incr others
        }
    }
    list $drains $others
} -result {{1,1 D1 1,2 REF 1,3 D1 2,1 D2 2,2 D3 2,3 D2 3,1 D1 3,2 REF 3,3 D1} 0}

test bad-cascode "a cascode mode other than cell or none stops the generator" -body {
    refused [array_call {-cascode half}] -cascode
} -result 1

test bad-grid-option "a grid other than 0 or 1 stops the generator" -body {
    refused [array_call {-grid 2}] -grid
} -result 1

test bad-bare-unit "a cascode size with -cascode none stops the generator" -body {
    refused [array_call {-cascode none}] -unit
} -result 1

source [file join $root checks matching_core.tcl]

# Sources of a built array whose source terminal is not VSS, from its flat extraction
proc off_vss_sources {cell} {
    global build
    set folder [file join $build extracted]
    lassign [extract_cell [file join $build mag $cell.mag] $folder] status lines
    if {$status} {
        return "extraction failed: $lines"
    }
    set off 0
    foreach device [matching::parse_ext [read_file [file join $folder ${cell}_flat.ext]]] {
        if {[dict get $device gate] eq "VB" && "VSS" ni [dict get $device terms]} {
            incr off
        }
    }
    return $off
}

test no-ring-sources "without a ring every source still sits on VSS, with cascodes and without" -body {
    set result {}
    foreach {cell changes} {
        loose {-ring 0 -order sequential}
        loose_alone {-ring 0 -order sequential -unit {w 1 l 2 nf 2} -cascode none}
    } {
        lassign [array_call $changes $cell] status errors
        lappend result $status [off_vss_sources $cell]
    }
    set result
} -result {0 0 0 0}

test bad-device "a pfet array is refused" -body {
    refused [array_call {-device pfet_01v8}] -device
} -result 1

test bad-kit "the kit name nokit stops the generator" -body {
    refused [array_call {-kit nokit}] -kit
} -result 1

test bad-groups "a group of no cells stops the generator" -body {
    refused [array_call {-groups {4 0 1}}] -groups
} -result 1

test bad-order "an order that can't hold the groups stops the generator" -body {
    refused [array_call {-groups {4 2 1} -order {1 1 1}}] -order
} -result 1

test bad-current "a current just over 100 uA for each unit stops the generator" -body {
    refused [array_call {-current 100.5}] -current
} -result 1

test bad-reach "a cascode finger of 40 um puts diffusion out of its taps' reach" -body {
    # nine columns keep the middle cells far from the ring's sides as well
    refused [array_call {-unit {wc 80} -cols 9}] -unit
} -result 1

test failed-keeps-views "a refused call leaves the earlier views of the cell as they were" -body {
    set before [read_file [file join $build netlist small.spice]]
    lassign [array_call {-rows 4} small] status errors
    list $status [expr {[read_file [file join $build netlist small.spice]] eq $before}]
} -result {1 1}

file delete -force $build
cleanupTests
