# Drawing geometry without Magic

source [file join [file dirname [info script]] helpers.tcl]

# Reach of n-diffusion rectangles from p-tap contact rectangles, in nm
proc reach_of {contacts rects} {
    modmatch::draw::reset
    foreach rect $contacts {
        modmatch::draw::rect psc {*}$rect
    }
    foreach rect $rects {
        modmatch::draw::rect ndiff {*}$rect
    }
    modmatch::draw::tap_reach
}

# Contact bars of a ring whose bars' centre lines bound the box {0 0 size size}
proc ring_bars {size} {
    list [list -85 -85 [expr {$size + 85}] 85] [list -85 [expr {$size - 85}] [expr {$size + 85}] [expr {$size + 85}]] \
        [list -85 -85 85 [expr {$size + 85}]] [list [expr {$size - 85}] -85 [expr {$size + 85}] [expr {$size + 85}]]
}

test reach-centre "a diffusion over the centre of a 30.01 um ring is 15.005 um from the bars' centre lines" -body {
    reach_of [ring_bars 30010] {{10000 10000 20000 20000}}
} -result 15005

test reach-limit "the same diffusion in a 30 um ring is exactly 15 um from them" -body {
    reach_of [ring_bars 30000] {{10000 10000 20000 20000}}
} -result 15000

test reach-short-side "a diffusion near one side is reached from that side" -body {
    reach_of [ring_bars 40000] {{10000 1000 30000 3000}}
} -result 3000

test reach-square "a corner 5 um along x and 3 um along y from a lone contact is 5 um from it" -body {
    reach_of {{-85 -85 85 85}} {{1000 1000 5000 3000}}
} -result 5000

test reach-worst-first "the worst of two diffusions is taken, worst first" -body {
    reach_of [ring_bars 40000] {{15000 15000 25000 25000} {10000 1000 30000 3000}}
} -result 20000

test reach-worst-last "the worst of two diffusions is taken, worst last" -body {
    reach_of [ring_bars 40000] {{10000 1000 30000 3000} {15000 15000 25000 25000}}
} -result 20000

test reach-nearest-first "the nearer of two contacts counts, nearer first" -body {
    reach_of {{-85 -85 85 85} {19915 -85 20085 85}} {{18000 0 19000 1000}}
} -result 2000

test reach-nearest-last "the nearer of two contacts counts, nearer last" -body {
    reach_of {{19915 -85 20085 85} {-85 -85 85 85}} {{18000 0 19000 1000}}
} -result 2000

test reach-between "a diffusion between two bars is measured at its point farthest from both" -body {
    reach_of {{-85 -85 30085 85} {-85 19915 30085 20085}} {{1000 2000 2000 18000}}
} -result 10000

test reach-other-kind "an n-tap contact does not reach n-diffusion" -body {
    modmatch::draw::reset
    modmatch::draw::rect nsc -85 -85 85 85
    modmatch::draw::rect ndiff 1000 1000 2000 2000
    modmatch::draw::tap_reach
} -result -1

test reach-no-diffusion "a cell with no diffusion has no reach" -body {
    reach_of [ring_bars 40000] {}
} -result 0

test row-pitch "fingers of 1 um sit on a 1.28 um pitch, and 0.15 um ones on the 0.27 um gate pad plus 0.21 um poly space" -body {
    list [dict get [modmatch::draw::row_geometry 4 2000 1000] pitch] \
        [dict get [modmatch::draw::row_geometry 4 420 150] pitch]
} -result {1280 480}

test pair-straps "a common-centroid pair joins every net but the body across its two rows" -body {
    set rows [lmap row [modmatch::pair_rows cc 4 1] {modmatch::pattern::parse $row}]
    modmatch::draw::reset
    modmatch::draw_pair $rows n 2000 1000 1 {}
    set metal2 0
    foreach shape $modmatch::draw::shapes {
        if {[lindex $shape 0] eq "metal2"} {
            incr metal2
        }
    }
    set metal2
} -result 5

test strap-current "a pair for 1 mA a device gets 2 um source and drain straps, at 1 mA per um" -body {
    modmatch::draw::reset
    modmatch::draw::set_strip_current 2000
    list [modmatch::draw::side_strap_width strip] [modmatch::draw::side_strap_width gate]
} -result {2000 400}

test strap-current-small "a small current keeps the 0.4 um strap" -body {
    modmatch::draw::reset
    modmatch::draw::set_strip_current 20
    modmatch::draw::side_strap_width strip
} -result 400

test pair-joins-shared "a two-row pattern joins only the nets that both rows hold" -body {
    set rows [list [modmatch::pattern::parse dAAAAd] [modmatch::pattern::parse dBBBBd]]
    modmatch::draw::reset
    modmatch::draw_pair $rows n 2000 1000 1 {}
    set metal2 0
    foreach shape $modmatch::draw::shapes {
        if {[lindex $shape 0] eq "metal2"} {
            incr metal2
        }
    }
    set metal2
} -result 1

# Tell whether the drawn shapes and labels map onto themselves under a half-turn, A onto B
proc half_turn_symmetric {} {
    lassign [modmatch::draw::bbox] x1 y1 x2 y2
    set sx [expr {$x1 + $x2}]
    set sy [expr {$y1 + $y2}]
    set shapes [lsort -unique $modmatch::draw::shapes]
    set turned [lsort -unique [lmap shape $shapes {
        lassign $shape layer a b c d
        list $layer [expr {$sx - $c}] [expr {$sy - $d}] [expr {$sx - $a}] [expr {$sy - $b}]
    }]]
    set labels [lsort [lmap label $modmatch::draw::labels {
        lassign $label net layer a b c d
        expr {$net in {S B} ? [continue] : [list $net $layer $a $b $c $d]}
    }]]
    set turned_labels [lsort [lmap label $labels {
        lassign $label net layer a b c d
        list [string map {A B B A} $net] $layer [expr {$sx - $c}] [expr {$sy - $d}] [expr {$sx - $a}] [expr {$sy - $b}]
    }]]
    expr {$shapes eq $turned && $labels eq $turned_labels}
}

test pair-half-turn "a common-centroid pair of four fingers maps onto itself under a half-turn" -body {
    set rows [lmap row [modmatch::pair_rows cc 4 1] {modmatch::pattern::parse $row}]
    modmatch::draw::reset
    modmatch::draw_pair $rows n 2000 1000 1 {}
    half_turn_symmetric
} -result 1

test pair-half-turn-eight "eight fingers of L 0.355 um with two dummies map onto themselves too" -body {
    set rows [lmap row [modmatch::pair_rows cc 8 2] {modmatch::pattern::parse $row}]
    modmatch::draw::reset
    modmatch::draw_pair $rows p 1000 355 1 {}
    half_turn_symmetric
} -result 1

test pair-half-turn-b-first "a first row of B alone is turned into a second row of A, and every net gets a label" -body {
    set rows [list [modmatch::pattern::parse dBBBBd] [modmatch::pattern::parse dAAAAd]]
    modmatch::draw::reset
    modmatch::draw_pair $rows n 2000 1000 1 {}
    list [half_turn_symmetric] [lsort [lmap label $modmatch::draw::labels {lindex $label 0}]]
} -result {1 {B DA DB GA GB S}}

test pair-half-turn-two "two fingers can't be drawn as a half-turn, and are mirrored instead" -body {
    set rows [lmap row [modmatch::pair_rows cc 2 1] {modmatch::pattern::parse $row}]
    list [modmatch::half_turn {*}$rows] [apply {{rows} {
        modmatch::draw::reset
        modmatch::draw_pair $rows n 420 150 1 {}
        half_turn_symmetric
    }} $rows]
} -result {0 0}

# Draw a pair as the generator does, and return {reach strips bbox}, or the refusal
proc pair_taps {type w l nf style dummies current} {
    set rows [lmap row [modmatch::pair_rows $style $nf $dummies] {modmatch::pattern::parse $row}]
    if {[catch {modmatch::pair_layout $rows $type $w $l 1 $current} message]} {
        return $message
    }
    list [modmatch::draw::tap_reach] [inner_tap_strips] [modmatch::draw::bbox]
}

test pair-tap-lu2-fault "the pair that failed Magic's LU.2 lies 15.21 um from its ring's contacts without a centre tap" -body {
    set rows [lmap row [modmatch::pair_rows cc 8 3] {modmatch::pattern::parse $row}]
    modmatch::draw::reset
    modmatch::draw::set_strip_current 4000
    modmatch::draw_pair $rows n 1500 1765 1 {}
    list [modmatch::draw::tap_reach] [modmatch::draw::bbox]
} -result {15210 {-1000 -20370 29920 15530}}

test pair-tap-lu2 "that pair gets a p-tap on its centre line, in the same box, and reaches every diffusion" -body {
    pair_taps n 1500 1765 8 cc 3 2000
} -result {3920 {{psc -2505 -2335}} {-1000 -20370 29920 15530}}

test pair-tap-half-turn "the tapped pair still maps onto itself under a half-turn, A onto B" -body {
    pair_taps n 1500 1765 8 cc 3 2000
    half_turn_symmetric
} -result 1

test pair-tap-pfet "the refused pfet pair gets an n-tap on its centre line and reaches every diffusion" -body {
    pair_taps p 4055 2965 6 cc 3 2000
} -result {6475 {{nsc -2505 -2335}} {-1180 -23105 40410 18265}}

test pair-tap-none "a pair that its ring reaches gets no centre tap" -body {
    lrange [pair_taps n 2000 1000 4 cc 1 100] 0 1
} -result {4735 {}}

test pair-tap-still-out "rows out of reach of the centre tap too are refused with the lu.2 line" -body {
    pair_taps n 14000 2000 16 cc 1 2000
} -match glob -result {modmatch: -nf: diffusion lies * um from the ring's taps, over the 15.000 um that the kit allows (lu.2)}

test pair-tap-one-row "a single row out of its ring's reach can't take a centre tap and is refused" -body {
    pair_taps p 16000 2000 6 id 3 2000
} -match glob -result {modmatch: -nf: diffusion lies * um from the ring's taps*}

# Least open NPC gap of hand-made gate contacts, each {x y} the lower left of a 0.17 um pc
proc npc_gap_of {corners} {
    set shapes {}
    foreach corner $corners {
        lassign $corner x y
        lappend shapes [list pc $x $y [expr {$x + 170}] [expr {$y + 170}]]
    }
    modmatch::draw::npc_gap $shapes
}

# Lengths in nm from 0.15 to 1 um at which a pair leaves an NPC gap under npc.2 open
proc npc_sweep {type style} {
    set failed {}
    for {set l 150} {$l <= 1000} {incr l 5} {
        set rows [lmap row [modmatch::pair_rows $style 4 1] {modmatch::pattern::parse $row}]
        modmatch::draw::reset
        modmatch::draw_pair $rows $type 740 $l 1 {}
        set gap [modmatch::draw::npc_gap $modmatch::draw::shapes]
        if {$gap ne {}} {
            lappend failed "$l:$gap"
        }
    }
    puts "npc sweep $type $style: [llength $failed] of 171 lengths leave a gap under npc.2"
    return $failed
}

test npc-tech "licon.15 and magic.npc_close are the grow and closing of NPC from pc in the kit's Magic tech file" -body {
    set path [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.tech]
    set lines [split [read_file $path] \n]
    set start [lsearch -regexp $lines {^\s*layer\s+NPC\s+pc\s*$}]
    if {$start < 0} {
        error "no 'layer NPC pc' in $path"
    }
    set steps {}
    foreach line [lrange $lines [expr {$start + 1}] end] {
        if {[regexp {^\s*(layer|templayer)\s} $line] || [string trim $line] eq {}} break
        if {[regexp {^\s*(grow|shrink)\s+(\d+)\s*$} $line -> step amount]} {
            lappend steps $step $amount
        }
    }
    list $steps [list grow [modmatch::rules::nm licon.15] \
        grow [modmatch::rules::nm magic.npc_close] shrink [modmatch::rules::nm magic.npc_close]]
} -result {{grow 100 grow 130 shrink 130} {grow 100 grow 130 shrink 130}}

test npc-row-pitch "at L 0.355 um the inner strip widens to 0.29 um, so the gate contacts' NPC keeps 0.275 um, and 0.35 and 0.36 um keep 0.28 um" -body {
    lmap l {350 355 360} {dict get [modmatch::draw::row_geometry 4 740 $l] inner}
} -result {280 290 280}

test npc-sweep-n-id "an interdigitated nfet pair leaves no NPC gap under npc.2 from L 0.15 to 1 um" -body {
    npc_sweep n id
} -result {}

test npc-sweep-p-id "an interdigitated pfet pair leaves no NPC gap under npc.2 from L 0.15 to 1 um" -body {
    npc_sweep p id
} -result {}

test npc-sweep-n-cc "a common-centroid nfet pair leaves no NPC gap under npc.2 from L 0.15 to 1 um" -body {
    npc_sweep n cc
} -result {}

test npc-sweep-p-cc "a common-centroid pfet pair leaves no NPC gap under npc.2 from L 0.15 to 1 um" -body {
    npc_sweep p cc
} -result {}

test npc-gap-open "gate contacts 0.635 um apart leave an NPC gap of 0.265 um open" -body {
    npc_gap_of {{0 0} {635 0}}
} -result 265

test npc-gap-limit "an NPC gap of exactly 0.27 um passes" -body {
    npc_gap_of {{0 0} {640 0}}
} -result {}

test npc-gap-merged "an NPC gap of 0.26 um is merged by Magic and passes" -body {
    npc_gap_of {{0 0} {630 0}}
} -result {}

test npc-gap-touch "NPC shapes that touch pass" -body {
    npc_gap_of {{0 0} {370 0}}
} -result {}

test npc-gap-vertical "gate contacts stacked 0.635 um apart leave an NPC gap of 0.265 um open" -body {
    npc_gap_of {{0 0} {0 635}}
} -result 265

test npc-gap-diagonal "diagonal NPC shapes count at their straight-line distance" -body {
    npc_gap_of {{0 0} {520 570}}
} -result 250

test npc-gap-least-left "the least of two open gaps is taken, least on the left" -body {
    npc_gap_of {{0 0} {635 0} {10000 0} {10638 0}}
} -result 265

test npc-gap-least-right "the least of two open gaps is taken, least on the right" -body {
    npc_gap_of {{0 0} {638 0} {10000 0} {10635 0}}
} -result 265

test npc-gap-least-reversed "the least of two open gaps is taken from shapes listed right to left" -body {
    npc_gap_of {{10635 0} {10000 0} {638 0} {0 0}}
} -result 265

test npc-gap-none "shapes with no gate contact leave no gap" -body {
    modmatch::draw::npc_gap {{ndiff 0 0 1000 1000} {poly 0 0 150 2000}}
} -result {}

test npc-gap-garbled "a pc shape with a garbled coordinate is an error" -body {
    modmatch::draw::npc_gap {{pc 0 0 abc 170}}
} -returnCodes error -result {modmatch: pc shape 'pc 0 0 abc 170' is not {pc x1 y1 x2 y2} in nm}

test npc-gap-short "a pc shape with a missing coordinate is an error" -body {
    modmatch::draw::npc_gap {{pc 0 0 170}}
} -returnCodes error -result {modmatch: pc shape 'pc 0 0 170' is not {pc x1 y1 x2 y2} in nm}

# Least open gap between hand-made shapes of one layer, each {x1 y1 x2 y2}
proc space_gap_of {layer limit rects} {
    modmatch::draw::space_gap [lmap rect $rects {list $layer {*}$rect}] $layer $limit
}

test space-gap-open "local interconnect 0.165 um apart is under li.3" -body {
    space_gap_of locali 170 {{0 0 170 1000} {335 0 505 1000}}
} -result 165

test space-gap-limit "local interconnect exactly 0.17 um apart passes" -body {
    space_gap_of locali 170 {{0 0 170 1000} {340 0 510 1000}}
} -result {}

test space-gap-touch "shapes that touch or overlap are one piece" -body {
    space_gap_of locali 170 {{0 0 170 1000} {170 0 340 1000} {300 500 600 700}}
} -result {}

test space-gap-filled "a gap that one shape of the layer covers whole is filled" -body {
    space_gap_of locali 170 {{0 400 170 2000} {210 0 380 800} {0 400 380 800}}
} -result {}

test space-gap-part-filled "a gap covered over only part of its height stays open" -body {
    space_gap_of locali 170 {{0 0 170 2000} {210 0 380 2000} {0 400 380 800}}
} -result 40

test space-gap-vertical "shapes stacked 0.04 um apart leave a gap" -body {
    space_gap_of mcon 190 {{0 0 170 170} {0 210 170 380}}
} -result 40

test space-gap-diagonal "diagonal shapes count at their straight-line distance" -body {
    space_gap_of mcon 190 {{0 0 170 170} {260 290 430 460}}
} -result 150

test space-gap-least-left "the least of two open gaps is taken, least on the left" -body {
    space_gap_of mcon 190 {{0 0 170 170} {210 0 380 170} {10000 0 10170 170} {10250 0 10420 170}}
} -result 40

test space-gap-least-right "the least of two open gaps is taken, least on the right" -body {
    space_gap_of mcon 190 {{0 0 170 170} {250 0 420 170} {10000 0 10170 170} {10210 0 10380 170}}
} -result 40

test space-gap-other-layer "shapes of other layers are not measured" -body {
    modmatch::draw::space_gap {{locali 0 0 170 170} {mcon 200 0 370 170}} locali 170
} -result {}

test space-gap-garbled "a shape with a garbled coordinate is an error" -body {
    modmatch::draw::space_gap {{mcon 0 0 abc 170}} mcon 190
} -returnCodes error -result {modmatch: mcon shape 'mcon 0 0 abc 170' is not {mcon x1 y1 x2 y2} in nm}

test space-gap-empty "a shape with no area is an error" -body {
    modmatch::draw::space_gap {{mcon 0 0 0 170}} mcon 190
} -returnCodes error -result {modmatch: mcon shape 'mcon 0 0 0 170' is not {mcon x1 y1 x2 y2} in nm}

# Gaps under their spacing rules in a 2 x 2 array of one unit, with four groups and no dummies
#
# The second row is the first one's mirror image and each row holds two tracks, so
# that contacts, stubs, tracks and their pads meet across the shared straps as they
# do in any array. Vias are measured as Magic draws them, with their enclosure.
# Returns each layer that leaves a gap, with its least gap in nm.
proc unit_gaps {unit} {
    set sizes [modmatch::array_unit $unit [expr {[dict exists $unit wc] ? "cell" : "none"}]]
    modmatch::draw::reset
    modmatch::array_draw {1 2 3 4} 2 2 0 $sizes {D1 D2 D3 D4} 0
    set shapes $modmatch::draw::shapes
    set via1 [expr {[modmatch::rules::nm via.2] - 2 * [modmatch::rules::nm via.4a]}]
    set via2 [expr {[modmatch::rules::nm via2.2] - 2 * [modmatch::rules::nm via2.4]}]
    set gaps {}
    foreach {layer limit} [list locali [modmatch::rules::nm li.3] mcon [modmatch::rules::nm ct.2] \
        metal1 [modmatch::rules::nm m1.2] metal2 [modmatch::rules::nm m2.2] metal3 [modmatch::rules::nm m3.2] \
        via1 $via1 via2 $via2] {
        set gap [modmatch::draw::space_gap $shapes $layer $limit]
        if {$gap ne {}} {
            lappend gaps $layer $gap
        }
    }
    return $gaps
}

# Sweep one size of an array unit in steps of nm, and return each value that leaves a gap
proc unit_sweep {name from to sizes {step 5}} {
    set failed {}
    set count 0
    for {set value $from} {$value <= $to} {incr value $step} {
        set unit [dict merge $sizes [dict create $name [expr {$value / 1000.0}]]]
        set gaps [unit_gaps $unit]
        if {$gaps ne {}} {
            lappend failed "$unit: $gaps"
        }
        incr count
    }
    puts "unit sweep of $name with [dict remove $sizes $name]: [llength $failed] of $count leave a gap"
    return $failed
}

test unit-space-cases "the array units that failed li.3 and ct.2 leave no gap" -body {
    lmap unit {
        {w 5.1 l 2 nf 4 wc 5.1 lc 0.55 nfc 4}
        {w 5.1 l 1.135 nf 4 wc 5.14 lc 0.55 nfc 4}
        {w 3.42 l 1.135 nf 4 wc 2.2 lc 0.27 nfc 2}
        {w 2.38 l 0.925 nf 4 wc 2.52 lc 0.435 nfc 4}
        {w 5.96 l 0.62 nf 4 wc 0.93 lc 0.37 nfc 2}
    } {unit_gaps $unit}
} -result {{} {} {} {} {}}

test unit-space-l "an array unit leaves no gap from L 0.15 to 2.5 um at four cascode lengths" -body {
    set failed {}
    foreach lc {0.27 0.37 0.435 0.55} {
        foreach nfc {2 4} {
            lappend failed {*}[unit_sweep l 150 2500 [dict create w 4 nf 4 wc 4 lc $lc nfc $nfc]]
        }
    }
    set failed
} -result {}

test unit-space-lc "an array unit leaves no gap from cascode L 0.15 to 0.6 um at four source lengths" -body {
    set failed {}
    foreach l {0.62 0.925 1.135 2} {
        foreach nfc {2 4} {
            lappend failed {*}[unit_sweep lc 150 600 [dict create w 4 l $l nf 4 wc 4 nfc $nfc]]
        }
    }
    set failed
} -result {}

test unit-space-width "an array unit leaves no gap for fingers of 0.42 to 1.6 um in either device" -body {
    set failed {}
    foreach {l lc nfc} {2 0.55 4  1.135 0.27 2  0.925 0.435 4  0.62 0.37 2} {
        for {set finger 420} {$finger <= 1600} {incr finger 20} {
            foreach name {w wc} fingers [list 4 $nfc] {
                set unit [dict create w 4 l $l nf 4 wc [expr {2 * $nfc}] lc $lc nfc $nfc]
                dict set unit $name [expr {$finger * $fingers / 1000.0}]
                set gaps [unit_gaps $unit]
                if {$gaps ne {}} {
                    lappend failed "$unit: $gaps"
                }
            }
        }
    }
    set failed
} -result {}

test unit-space-bare-l "sources alone leave no gap from L 0.15 to 8 um, in two fingers and in four" -body {
    set failed {}
    foreach {w nf} {1 2 2 4} {
        lappend failed {*}[unit_sweep l 150 8000 [dict create w $w nf $nf] 10]
    }
    set failed
} -result {}

test unit-space-bare-width "sources alone leave no gap for fingers of 0.42 to 2 um at three lengths" -body {
    set failed {}
    foreach l {0.15 0.5 2} {
        foreach nf {2 4} {
            lappend failed {*}[unit_sweep w [expr {420 * $nf}] [expr {2000 * $nf}] [dict create l $l nf $nf] [expr {20 * $nf}]]
        }
    }
    set failed
} -result {}

# Gaps under their spacing rules in a pair with a tail, drawn as the generator draws it
#
# Columns of the pair and of the tail cross the strap of the common node CS from
# either side, at x that need not line up. Returns each layer that leaves a gap,
# with its least gap in nm.
proc tail_gaps {type style nf w l tail} {
    set rows [lmap row [modmatch::pair_rows $style $nf 1] {modmatch::rename_strips [modmatch::pattern::parse $row] S CS}]
    modmatch::pair_layout $rows $type $w $l 1 100 [modmatch::pair_tail $tail 1]
    set names [modmatch::draw::layers $type]
    set via1 [expr {[modmatch::rules::nm via.2] - 2 * [modmatch::rules::nm via.4a]}]
    set gaps {}
    foreach {layer limit} [list locali [modmatch::rules::nm li.3] mcon [modmatch::rules::nm ct.2] \
        metal1 [modmatch::rules::nm m1.2] [dict get $names diffc] [modmatch::rules::nm licon.2] \
        pc [modmatch::rules::nm licon.2] poly [modmatch::rules::nm poly.2] \
        [dict get $names diff] [modmatch::rules::nm difftap.3] metal2 [modmatch::rules::nm m2.2] via1 $via1] {
        set gap [modmatch::draw::space_gap $modmatch::draw::shapes $layer $limit]
        if {$gap ne {}} {
            lappend gaps $layer $gap
        }
    }
    return $gaps
}

# Sweep a pair's length and its tail's length and fingers, and return each case that leaves a gap
proc tail_sweep {type style} {
    set failed {}
    set count 0
    foreach nf {2 4} {
        foreach length {150 500 1000} {
            foreach tail_length {0.15 0.5 1 2 4} {
                for {set fingers 1} {$fingers <= 4} {incr fingers} {
                    foreach finger {420 1000} {
                        set tail [list w [modmatch::um [expr {$finger * $fingers}]] l $tail_length nf $fingers]
                        set gaps [tail_gaps $type $style $nf 2000 $length $tail]
                        if {$gaps ne {}} {
                            lappend failed "$type $style nf $nf l [modmatch::um $length] tail {$tail}: $gaps"
                        }
                        incr count
                    }
                }
            }
        }
    }
    puts "tail sweep $type $style: [llength $failed] of $count leave a gap"
    return $failed
}

test tail-space-n-id "an interdigitated nfet pair with a tail leaves no gap, over pair L 0.15 to 1 um, tail L 0.15 to 4 um and one to four tail fingers" -body {
    tail_sweep n id
} -result {}

test tail-space-p-id "an interdigitated pfet pair with a tail leaves no gap over the same sizes" -body {
    tail_sweep p id
} -result {}

test tail-space-n-cc "a common-centroid nfet pair with a tail leaves no gap over the same sizes" -body {
    tail_sweep n cc
} -result {}

test tail-space-p-cc "a common-centroid pfet pair with a tail leaves no gap over the same sizes" -body {
    tail_sweep p cc
} -result {}

# Drop the local interconnect bar under the shared strap, the one wide shape of its height
test tail-space-bar "without the bar under the shared strap, columns of the pair and the tail 0.15 um apart leave a gap under li.3" -body {
    set gaps [tail_gaps n id 2 2000 150 {w 1 l 1 nf 1}]
    set height [modmatch::draw::side_strap_width strip]
    set contact [modmatch::rules::nm licon.1]
    set kept {}
    set dropped 0
    foreach shape $modmatch::draw::shapes {
        lassign $shape layer x1 y1 x2 y2
        if {$layer eq "locali" && $y2 - $y1 == $height && $x2 - $x1 > $contact} {
            incr dropped
            continue
        }
        lappend kept $shape
    }
    list $gaps $dropped [modmatch::draw::space_gap $kept locali [modmatch::rules::nm li.3]]
} -result {{} 1 150}

# Places of a drain's via1, with the via's reach from 0 to 1000 nm and the drain's contact at 500 nm

test via-y-stack "a track within the via's reach and clear of the contact takes the via1 under its via2" -body {
    modmatch::array_via_y 0 1000 800 500
} -result 800

test via-y-above "a track above the reach takes the via1 0.27 um below it, the nearest clear place" -body {
    modmatch::array_via_y 0 1000 1100 500
} -result 830

test via-y-below "a track below the reach takes the via1 0.27 um above it" -body {
    modmatch::array_via_y 0 1000 -100 500
} -result 170

test via-y-contact "a track 0.1 um from the contact moves the via1 clear of both, to the nearer side" -body {
    list [modmatch::array_via_y 0 1000 600 500] [modmatch::array_via_y 0 1000 400 500]
} -result {870 130}

test via-y-on-contact "a track over the contact stacks via1, via2 and contact" -body {
    modmatch::array_via_y 0 1000 500 500
} -result 500

test via-y-none "a reach too short to clear both the track and the contact is an error" -body {
    modmatch::array_via_y 0 100 50 0
} -returnCodes error -result {modmatch: a drain's via1 has no place from 0 to 100 nm clear of its track at 50 nm}

test bad-rule "an unknown rule name is an error" -body {
    modmatch::rules::nm poly.99
} -returnCodes error -result {modmatch: no design rule named poly.99}

cleanupTests
