# Pair with a gap in its guard ring

# Cut every ring layer across the ring's width at the middle of one side of a
# built cell, in a box one contact pitch long, and save it under a new name.
proc cut_ring_gap {path side cell folder} {
    set pitch [expr {[modmatch::rules::nm licon.1] + [modmatch::rules::nm licon.2]}]
    set width $modmatch::draw::ring_width

    # find the ring's outer box from its tap rectangles in the file, in nm
    set channel [open $path]
    set text [read $channel]
    close $channel
    set unit [expr {[magic::cif scale out] * 1000.0}]
    set section {}
    set box {}
    foreach line [split $text \n] {
        regexp {^<< (\S+) >>$} $line -> section
        if {$section ni {psubdiff nsubdiff} || ![regexp {^rect (\S+) (\S+) (\S+) (\S+)$} $line -> x1 y1 x2 y2]} continue
        set rect [lmap value [list $x1 $y1 $x2 $y2] {expr {round($value * $unit)}}]
        if {$box eq {}} {
            set box $rect
        }
        lassign $box bx1 by1 bx2 by2
        set box [list [expr {min($bx1, [lindex $rect 0])}] [expr {min($by1, [lindex $rect 1])}] \
            [expr {max($bx2, [lindex $rect 2])}] [expr {max($by2, [lindex $rect 3])}]]
    }
    if {$box eq {}} {
        error "cut_ring_gap: $path has no tap rectangle"
    }
    lassign $box x1 y1 x2 y2

    # place the gap across the middle of the side
    set mx [modmatch::draw::grid [expr {($x1 + $x2) / 2 - $pitch / 2}]]
    set my [modmatch::draw::grid [expr {($y1 + $y2) / 2 - $pitch / 2}]]
    switch $side {
        bottom {set gap [list $mx $y1 [expr {$mx + $pitch}] [expr {$y1 + $width}]]}
        top {set gap [list $mx [expr {$y2 - $width}] [expr {$mx + $pitch}] $y2]}
        left {set gap [list $x1 $my [expr {$x1 + $width}] [expr {$my + $pitch}]]}
        right {set gap [list [expr {$x2 - $width}] $my $x2 [expr {$my + $pitch}]]}
        default {error "cut_ring_gap: no side named $side"}
    }

    # erase the ring's layers in the gap and save
    magic::drc off
    magic::load $path
    magic::box {*}[lmap value $gap {format %.3fum [expr {$value / 1000.0}]}]
    magic::erase psubdiff,psubdiffcont,nsubdiff,nsubdiffcont,locali,viali,metal1
    magic::save [file join $folder $cell]
    return $gap
}
