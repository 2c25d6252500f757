# Drawing core

# Shapes are collected as {layer x1 y1 x2 y2} in nm and painted into Magic in one
# pass at the end, so the geometry can be built and tested without Magic.
namespace eval modmatch::draw {
    variable shapes {}
    variable labels {}

    # drawing choices, not rules
    variable strap_width 400
    variable strip_strap_width 400
    variable current_density 1.0
    variable strap_space 300
    variable strap_gap 300
    variable ring_width 500
    variable ring_gap 500
    variable join_width 300
    variable join_pitch 600
    variable bus_gap 800
    variable grid_width 2000
}

proc modmatch::draw::reset {} {
    variable shapes {}
    variable labels {}
    variable strap_width
    variable strip_strap_width $strap_width
}

# Widen the source and drain straps for a current in uA, at 1 mA per um of metal1
proc modmatch::draw::set_strip_current {current} {
    variable strap_width
    variable strip_strap_width
    variable current_density
    set needed [expr {int(ceil($current / $current_density / 10.0)) * 10}]
    set strip_strap_width [expr {max($strap_width, $needed)}]
}

# Width of the straps on one side of a row
proc modmatch::draw::side_strap_width {side} {
    variable strap_width
    variable strip_strap_width
    return [expr {$side eq "strip" ? $strip_strap_width : $strap_width}]
}

proc modmatch::draw::grid {value} {
    set step [modmatch::rules::nm grid]
    return [expr {int(floor(double($value) / $step)) * $step}]
}

proc modmatch::draw::rect {layer x1 y1 x2 y2} {
    variable shapes
    lappend shapes [list $layer [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
}

proc modmatch::draw::add_label {name layer x1 y1 x2 y2} {
    variable labels
    lappend labels [list $name $layer $x1 $y1 $x2 $y2]
}

# Return the bounding box of the shapes on the given layers
proc modmatch::draw::bbox {{layers *}} {
    variable shapes
    set box {}
    foreach shape $shapes {
        lassign $shape layer x1 y1 x2 y2
        if {$layers ne "*" && $layer ni $layers} continue
        if {$box eq {}} {
            set box [list $x1 $y1 $x2 $y2]
            continue
        }
        lassign $box bx1 by1 bx2 by2
        set box [list [expr {min($bx1, $x1)}] [expr {min($by1, $y1)}] \
            [expr {max($bx2, $x2)}] [expr {max($by2, $y2)}]]
    }
    return $box
}

# Layer names of one device type
proc modmatch::draw::layers {type} {
    if {$type eq "n"} {
        return [dict create diff ndiff diffc ndc tap psd tapc psc]
    }
    return [dict create diff pdiff diffc pdc tap nsd tapc nsc]
}

# Measure one row of fingers
proc modmatch::draw::row_geometry {count w l} {
    set contact [modmatch::rules::nm licon.1]
    set to_gate [modmatch::rules::nm licon.11]
    set pad [expr {max($l, $contact + 2 * [modmatch::rules::nm licon.8])}]
    set inner [expr {max(2 * $to_gate + $contact, $pad + [modmatch::rules::nm poly.2] - $l)}]
    set inner [expr {int(ceil($inner / 10.0)) * 10}]

    # widen a gap between gate contacts' NPC that Magic leaves open under npc.2
    set npc [expr {$l + $inner - $contact - 2 * [modmatch::rules::nm licon.15]}]
    set merged [expr {2 * [modmatch::rules::nm magic.npc_close]}]
    if {$npc > $merged && $npc < [modmatch::rules::nm npc.2]} {
        incr inner [expr {int(ceil(([modmatch::rules::nm npc.2] - $npc) / 10.0)) * 10}]
    }
    set outer [expr {max([modmatch::rules::nm poly.7], $to_gate + $contact + [modmatch::rules::nm licon.5c])}]
    set width [expr {2 * $outer + $count * $l + ($count - 1) * $inner}]
    return [dict create inner $inner outer $outer pitch [expr {$l + $inner}] width $width pad $pad]
}

# Left edge of the contact of strip i of a row of count fingers that starts at x 0
proc modmatch::draw::strip_x {geometry count i} {
    set contact [modmatch::rules::nm licon.1]
    set to_gate [modmatch::rules::nm licon.11]
    set outer [dict get $geometry outer]
    set inner [dict get $geometry inner]
    if {$i == 0} {
        return [expr {$outer - $to_gate - $contact}]
    }
    set end [expr {$outer + $i * [dict get $geometry pitch] - $inner}]
    if {$i == $count} {
        return [expr {$end + $to_gate}]
    }
    return [expr {$end + ($inner - $contact) / 2}]
}

# Distance from the diffusion edge to the centre of strap k on either side
proc modmatch::draw::strap_centre {side w k} {
    variable strap_space
    variable strap_gap
    set strap_width [side_strap_width $side]
    set step [expr {$strap_width + $strap_space}]
    if {$side eq "strip"} {
        return [expr {$w + [modmatch::rules::nm poly.8] + $strap_gap + $k * $step + $strap_width / 2}]
    }
    lassign [gate_contact_span] bottom top
    set padbottom [expr {$bottom - [modmatch::rules::nm licon.8a]}]
    return [expr {-$padbottom + $strap_gap + $k * $step + $strap_width / 2}]
}

# Vertical span of the gate contacts below the diffusion, in local nm
proc modmatch::draw::gate_contact_span {} {
    set contact [modmatch::rules::nm licon.1]
    set lispace [modmatch::rules::nm li.3]
    set liext [modmatch::rules::nm li.5]
    set stripli [expr {[modmatch::rules::nm licon.5c] - $liext}]
    set top [expr {min(-[modmatch::rules::nm licon.14], $stripli - $lispace - $liext)}]
    return [list [expr {$top - $contact}] $top]
}

# Draw one row of fingers with its straps
#
# The row is drawn with its strips' straps on the local upper side and its gate
# straps below. dir -1 mirrors it about y0. The straps run over the row, or over
# span where that is given. A row that is one of several diffusions under the same
# straps passes partial 1, so a net it does not hold still gets its strap. Returns
# the straps drawn, as {net y1 y2} in global nm.
proc modmatch::draw::row {parsed type w l x0 y0 dir strip_order gate_order {span {}} {partial 0}} {
    set names [layers $type]
    set letters [dict get $parsed fingers]
    set strips [dict get $parsed strips]
    set count [llength $letters]
    set geometry [row_geometry $count $w $l]
    set inner [dict get $geometry inner]
    set outer [dict get $geometry outer]
    set width [dict get $geometry width]
    set contact [modmatch::rules::nm licon.1]
    set enclosure [modmatch::rules::nm licon.5c]
    set liext [modmatch::rules::nm li.5]
    set mcon [modmatch::rules::nm ct.1]

    set map [list apply {{y0 dir y} {expr {$y0 + $dir * $y}}} $y0 $dir]
    if {$span eq {}} {
        set span [list $x0 [expr {$x0 + $width}]]
    }

    # diffusion
    rect [dict get $names diff] $x0 [{*}$map 0] [expr {$x0 + $width}] [{*}$map $w]

    # strip contacts
    set columns {}
    set x [expr {$x0 + $outer}]
    for {set i 0} {$i <= $count} {incr i} {
        set cx [expr {$x0 + [strip_x $geometry $count $i]}]
        rect [dict get $names diffc] $cx [{*}$map $enclosure] [expr {$cx + $contact}] [{*}$map [expr {$w - $enclosure}]]
        lappend columns strip [lindex $strips $i] $cx [expr {$enclosure - $liext}]
        if {$i < $count} {
            if {$i == 0} {
                set fx $x
            } else {
                set fx [expr {$x + $inner}]
            }
            set x [expr {$fx + $l}]
            lappend fingers $fx
        }
    }

    # gates and their contacts
    lassign [gate_contact_span] pcbottom pctop
    set padbottom [expr {$pcbottom - [modmatch::rules::nm licon.8a]}]
    for {set i 0} {$i < $count} {incr i} {
        set fx [lindex $fingers $i]
        set cx [grid [expr {$fx + ($l - $contact) / 2.0}]]
        set padleft [expr {min($fx, $cx - [modmatch::rules::nm licon.8])}]
        set padright [expr {max($fx + $l, $cx + $contact + [modmatch::rules::nm licon.8])}]
        rect poly $fx [{*}$map $padbottom] [expr {$fx + $l}] [{*}$map [expr {$w + [modmatch::rules::nm poly.8]}]]
        rect poly $padleft [{*}$map $padbottom] $padright [{*}$map [expr {$pctop + [modmatch::rules::nm licon.8a]}]]
        rect pc $cx [{*}$map $pcbottom] [expr {$cx + $contact}] [{*}$map $pctop]
        lappend columns gate [gate_net $parsed $i] $cx [expr {-($pctop + $liext)}]
    }

    # straps and the columns that reach them
    set straps {}
    foreach side {strip gate} order [list $strip_order $gate_order] {
        set sense [expr {$side eq "strip" ? 1 : -1}]
        set k 0
        foreach net $order {
            set centre [strap_centre $side $w $k]
            set strap_width [side_strap_width $side]
            set far [expr {$centre + $strap_width / 2}]
            set near [expr {$centre - $strap_width / 2}]
            set used 0
            foreach {cside cnet cx cstart} $columns {
                if {$cside ne $side || $cnet ne $net} continue
                set used 1
                rect locali $cx [{*}$map [expr {$sense * $cstart}]] [expr {$cx + $contact}] [{*}$map [expr {$sense * $far}]]
                set mx [expr {$cx + ($contact - $mcon) / 2}]
                rect mcon $mx [{*}$map [expr {$sense * ($centre - $mcon / 2)}]] [expr {$mx + $mcon}] [{*}$map [expr {$sense * ($centre + $mcon / 2)}]]
            }
            if {!$used && !$partial} {
                error "modmatch: row [dict get $parsed row] has no column on net $net"
            }
            set ya [{*}$map [expr {$sense * $near}]]
            set yb [{*}$map [expr {$sense * $far}]]
            if {$net ne "B"} {
                rect metal1 [lindex $span 0] $ya [lindex $span 1] $yb
            }
            lappend straps [list $net [expr {min($ya, $yb)}] [expr {max($ya, $yb)}]]
            incr k
        }
    }
    return $straps
}

# Add a half-turn of the shapes from index first on, about the point (sx / 2, sy / 2)
proc modmatch::draw::turn {first sx sy} {
    variable shapes
    foreach shape [lrange $shapes $first end] {
        lassign $shape layer x1 y1 x2 y2
        lappend shapes [list $layer [expr {$sx - $x2}] [expr {$sy - $y2}] [expr {$sx - $x1}] [expr {$sy - $y1}]]
    }
}

# Gate net of finger i: a dummy's is the body, an active finger's GX or the row's own list
proc modmatch::draw::gate_net {parsed i} {
    if {[dict exists $parsed gates]} {
        return [lindex [dict get $parsed gates] $i]
    }
    set letter [lindex [dict get $parsed fingers] $i]
    return [expr {$letter eq "d" ? "B" : "G$letter"}]
}

# Greatest distance from any diffusion to the tap contacts of its kind, as the kit measures it
#
# Magic's LU.2 and LU.3 grow every tap contact (psc for n-diffusion, nsc for
# p-diffusion) in square steps to 15 um from the contact's centre line, and flag
# diffusion left outside. The distance is therefore the larger of the x and y
# distances to the nearest contact's edge, plus half a contact. Returns -1 where a
# diffusion has no tap contact of its kind at all.
proc modmatch::draw::tap_reach {} {
    variable shapes
    set serves [dict create psc ndiff nsc pdiff]
    set contacts [dict create ndiff {} pdiff {}]
    foreach shape $shapes {
        set layer [lindex $shape 0]
        if {[dict exists $serves $layer]} {
            dict lappend contacts [dict get $serves $layer] [lrange $shape 1 4]
        }
    }
    set half [expr {[modmatch::rules::nm licon.1] / 2}]
    set worst 0
    foreach shape $shapes {
        lassign $shape layer x1 y1 x2 y2
        if {![dict exists $contacts $layer]} continue
        set mine [dict get $contacts $layer]
        if {![llength $mine]} {
            return -1
        }
        set box [list $x1 $y1 $x2 $y2]
        set low [expr {max(0, $worst - $half)}]
        if {[reached $box $mine $low]} continue

        # bisect for the least growth that covers this diffusion
        lassign [lindex $mine 0] cx1 cy1 cx2 cy2
        set high [expr {max($cx1 - $x1, $x2 - $cx2, $cy1 - $y1, $y2 - $cy2, $low + 1)}]
        while {$high - $low > 1} {
            set middle [expr {($low + $high) / 2}]
            if {[reached $box $mine $middle]} {
                set high $middle
            } else {
                set low $middle
            }
        }
        set worst [expr {$high + $half}]
    }
    return $worst
}

# Tell whether contacts grown by the given amount cover a box whole
#
# The box is cut at every grown edge that crosses it, and each piece must lie in
# one grown contact.
proc modmatch::draw::reached {box contacts grow} {
    lassign $box x1 y1 x2 y2
    set grown {}
    set xs [list $x1 $x2]
    set ys [list $y1 $y2]
    foreach contact $contacts {
        lassign $contact cx1 cy1 cx2 cy2
        set g [list [expr {$cx1 - $grow}] [expr {$cy1 - $grow}] [expr {$cx2 + $grow}] [expr {$cy2 + $grow}]]
        lassign $g gx1 gy1 gx2 gy2
        if {$gx2 <= $x1 || $gx1 >= $x2 || $gy2 <= $y1 || $gy1 >= $y2} continue
        lappend grown $g
        foreach x [list $gx1 $gx2] {
            if {$x > $x1 && $x < $x2} {
                lappend xs $x
            }
        }
        foreach y [list $gy1 $gy2] {
            if {$y > $y1 && $y < $y2} {
                lappend ys $y
            }
        }
    }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]
    foreach xa [lrange $xs 0 end-1] xb [lrange $xs 1 end] {
        set x [expr {($xa + $xb) / 2.0}]
        foreach ya [lrange $ys 0 end-1] yb [lrange $ys 1 end] {
            set y [expr {($ya + $yb) / 2.0}]
            set inside 0
            foreach g $grown {
                lassign $g gx1 gy1 gx2 gy2
                if {$x > $gx1 && $x < $gx2 && $y > $gy1 && $y < $gy2} {
                    set inside 1
                    break
                }
            }
            if {!$inside} {
                return 0
            }
        }
    }
    return 1
}

# Least gap under npc.2 that Magic leaves open between the NPC of gate contacts
#
# Magic grows each pc by licon.15 for its NPC and merges two NPC shapes that face
# each other across a gap of up to twice magic.npc_close. Other pairs count at their
# straight-line distance, diagonal ones too, although Magic may bridge some of those.
# Returns {} where no gap under npc.2 stays open.
proc modmatch::draw::npc_gap {shapes} {
    set grow [modmatch::rules::nm licon.15]
    set merged [expr {2 * [modmatch::rules::nm magic.npc_close]}]
    set limit [modmatch::rules::nm npc.2]

    # NPC around each gate contact
    set npc {}
    foreach rect [layer_rects $shapes pc] {
        lassign $rect x1 y1 x2 y2
        lappend npc [list [expr {$x1 - $grow}] [expr {$y1 - $grow}] [expr {$x2 + $grow}] [expr {$y2 + $grow}]]
    }

    # pairs facing across a gap that Magic merges are closed
    set gaps {}
    foreach pair [open_pairs $npc $limit] {
        lassign $pair a b dx dy gap
        lassign $a ax1 ay1 ax2 ay2
        lassign $b bx1 by1 bx2 by2
        set facex [expr {min($ax2, $bx2) - max($ax1, $bx1)}]
        set facey [expr {min($ay2, $by2) - max($ay1, $by1)}]
        if {($facey > 0 && $dx <= $merged) || ($facex > 0 && $dy <= $merged)} continue
        lappend gaps $gap
    }
    return [least_gap $gaps]
}

# Least gap under a limit between shapes of one layer
#
# Shapes that touch or overlap are one piece. A gap between two facing shapes that
# a third shape of the layer covers whole is filled, as a bridge between two columns
# is. Other pairs count at their straight-line distance. Returns {} where no gap
# under the limit is left.
proc modmatch::draw::space_gap {shapes layer limit} {
    set rects [layer_rects $shapes $layer]
    set gaps {}
    foreach pair [open_pairs $rects $limit] {
        lassign $pair a b dx dy gap
        lassign $a ax1 ay1 ax2 ay2
        lassign $b bx1 by1 bx2 by2

        # the gap between facing edges, and whether one shape fills it
        if {$dy == 0} {
            set hole [list [expr {min($ax2, $bx2)}] [expr {max($ay1, $by1)}] [expr {max($ax1, $bx1)}] [expr {min($ay2, $by2)}]]
        } elseif {$dx == 0} {
            set hole [list [expr {max($ax1, $bx1)}] [expr {min($ay2, $by2)}] [expr {min($ax2, $bx2)}] [expr {max($ay1, $by1)}]]
        } else {
            set hole {}
        }
        if {$hole ne {} && [covered $rects $hole]} continue
        lappend gaps $gap
    }
    return [least_gap $gaps]
}

# Pairs of rectangles that neither touch nor overlap and stand under a limit apart
#
# Rectangles are taken in order of their left edges, so the search along x stops at
# the limit. Returns each pair as {a b dx dy gap}, with the gap in a straight line.
proc modmatch::draw::open_pairs {rects limit} {
    set rects [lsort -integer -index 0 $rects]
    set count [llength $rects]
    set pairs {}
    for {set i 0} {$i < $count} {incr i} {
        set a [lindex $rects $i]
        lassign $a ax1 ay1 ax2 ay2
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            set b [lindex $rects $j]
            lassign $b bx1 by1 bx2 by2
            if {$bx1 - $ax2 >= $limit} break
            set dx [expr {max(0, $bx1 - $ax2, $ax1 - $bx2)}]
            set dy [expr {max(0, $by1 - $ay2, $ay1 - $by2)}]
            set gap [expr {hypot($dx, $dy)}]
            if {($dx == 0 && $dy == 0) || $gap >= $limit} continue
            lappend pairs [list $a $b $dx $dy $gap]
        }
    }
    return $pairs
}

# Least of the gaps in nm, as a whole number where it is one, or {} where there is none
proc modmatch::draw::least_gap {gaps} {
    if {![llength $gaps]} {
        return {}
    }
    set least [tcl::mathfunc::min {*}$gaps]
    if {$least == int($least)} {
        set least [expr {int($least)}]
    }
    return $least
}

# Rectangles of one layer as {x1 y1 x2 y2}, refusing a shape that is not one in nm
proc modmatch::draw::layer_rects {shapes layer} {
    set rects {}
    foreach shape $shapes {
        if {[lindex $shape 0] ne $layer} continue
        lassign $shape name x1 y1 x2 y2
        set valid [expr {[llength $shape] == 5}]
        foreach value [lrange $shape 1 end] {
            set valid [expr {$valid && [string is integer -strict $value]}]
        }
        if {!$valid || $x1 >= $x2 || $y1 >= $y2} {
            error "modmatch: $layer shape '$shape' is not {$layer x1 y1 x2 y2} in nm"
        }
        lappend rects [list $x1 $y1 $x2 $y2]
    }
    return $rects
}

# Tell whether one of the rectangles covers a box whole
proc modmatch::draw::covered {rects box} {
    lassign $box x1 y1 x2 y2
    foreach rect $rects {
        lassign $rect rx1 ry1 rx2 ry2
        if {$rx1 <= $x1 && $ry1 <= $y1 && $rx2 >= $x2 && $ry2 >= $y2} {
            return 1
        }
    }
    return 0
}

# Draw a horizontal tap strip with its contacts, local interconnect and metal1
proc modmatch::draw::tap_strip {type x1 x2 yc width} {
    set names [layers $type]
    set y1 [expr {$yc - $width / 2}]
    set y2 [expr {$y1 + $width}]
    foreach layer [list [dict get $names tap] locali metal1] {
        rect $layer $x1 $y1 $x2 $y2
    }
    foreach {layer size} [list [dict get $names tapc] [modmatch::rules::nm licon.1] mcon [modmatch::rules::nm ct.1]] {
        set inset [expr {($width - $size) / 2}]
        rect $layer [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]
    }
}

# Join the straps of one net that lie in several groups with a metal2 line
proc modmatch::draw::join {net x straps} {
    variable join_width
    set via [via1_size]
    set extra [expr {[modmatch::rules::nm m2.5] - [modmatch::rules::nm m2.4]}]
    set mine [lsearch -all -inline -index 0 $straps $net]
    if {[llength $mine] < 2} {
        error "modmatch: net $net has [llength $mine] strap, and a join needs two"
    }
    set ys {}
    foreach strap $mine {
        lassign $strap name y1 y2
        set centre [expr {($y1 + $y2) / 2}]
        set vx [expr {$x - $via / 2}]
        rect via1 $vx [expr {$centre - $via / 2}] [expr {$vx + $via}] [expr {$centre + $via / 2}]
        lappend ys [expr {$centre - $via / 2 - $extra}] [expr {$centre + $via / 2 + $extra}]
    }
    set ys [lsort -integer $ys]
    set half [expr {$join_width / 2}]
    rect metal2 [expr {$x - $half}] [lindex $ys 0] [expr {$x + $half}] [lindex $ys end]
}

# Draw a tap ring around an inner box
#
# The ring is tap diffusion with a contact bar, local interconnect and metal1 on
# each side. An n-well ring also draws the well under everything it encloses.
proc modmatch::draw::ring {kind inner width} {
    lassign $inner x1 y1 x2 y2
    set type [expr {$kind eq "ptap" ? "n" : "p"}]
    set names [layers $type]
    set ox1 [expr {$x1 - $width}]
    set oy1 [expr {$y1 - $width}]
    set ox2 [expr {$x2 + $width}]
    set oy2 [expr {$y2 + $width}]
    set contact [modmatch::rules::nm licon.1]
    set mcon [modmatch::rules::nm ct.1]
    set cin [expr {($width - $contact) / 2}]
    set min [expr {($width - $mcon) / 2}]

    # four sides of each layer
    set sides [list \
        [list $ox1 $oy1 $ox2 $y1] [list $ox1 $y2 $ox2 $oy2] \
        [list $ox1 $oy1 $x1 $oy2] [list $x2 $oy1 $ox2 $oy2]]
    foreach side $sides {
        lassign $side a b c d
        foreach layer [list [dict get $names tap] locali metal1] {
            rect $layer $a $b $c $d
        }
    }
    foreach {layer inset} [list [dict get $names tapc] $cin mcon $min] {
        set bar [expr {$width - 2 * $inset}]
        rect $layer [expr {$ox1 + $inset}] [expr {$oy1 + $inset}] [expr {$ox2 - $inset}] [expr {$oy1 + $inset + $bar}]
        rect $layer [expr {$ox1 + $inset}] [expr {$oy2 - $inset - $bar}] [expr {$ox2 - $inset}] [expr {$oy2 - $inset}]
        rect $layer [expr {$ox1 + $inset}] [expr {$oy1 + $inset}] [expr {$ox1 + $inset + $bar}] [expr {$oy2 - $inset}]
        rect $layer [expr {$ox2 - $inset - $bar}] [expr {$oy1 + $inset}] [expr {$ox2 - $inset}] [expr {$oy2 - $inset}]
    }
    if {$kind eq "nwell"} {
        set well [modmatch::rules::nm difftap.10]
        rect nwell [expr {$ox1 - $well}] [expr {$oy1 - $well}] [expr {$ox2 + $well}] [expr {$oy2 + $well}]
    }
    return [list $ox1 $oy1 $ox2 $oy2]
}

# Paint the collected shapes and labels into a new Magic cell and save it
proc modmatch::draw::paint_cell {cell path ports} {
    variable shapes
    variable labels
    if {[info commands ::magic::paint] eq ""} {
        error "modmatch: layouts are drawn inside Magic, and this interpreter has no paint command"
    }
    magic::drc off
    magic::load $cell -silent
    magic::select top cell
    set um [list apply {{v} {format %.3fum [expr {$v / 1000.0}]}}]
    foreach shape $shapes {
        lassign $shape layer x1 y1 x2 y2
        magic::box [{*}$um $x1] [{*}$um $y1] [{*}$um $x2] [{*}$um $y2]
        magic::paint $layer
    }
    set index 0
    foreach name $ports {
        set found 0
        foreach item $labels {
            lassign $item lname layer x1 y1 x2 y2
            if {$lname ne $name} continue
            magic::box [{*}$um $x1] [{*}$um $y1] [{*}$um $x2] [{*}$um $y2]
            magic::label $name c $layer
            magic::port make [incr index]
            set found 1
            break
        }
        if {!$found} {
            error "modmatch: port $name of $cell has no label"
        }
    }
    magic::select clear
    magic::save $path
}

# Mirror the shapes from index first on about the line y = axis / 2
proc modmatch::draw::flip {first axis} {
    variable shapes
    set mirrored [lrange $shapes 0 [expr {$first - 1}]]
    foreach shape [lrange $shapes $first end] {
        lassign $shape layer x1 y1 x2 y2
        lappend mirrored [list $layer $x1 [expr {$axis - $y2}] $x2 [expr {$axis - $y1}]]
    }
    set shapes $mirrored
}

# Side of a via1 with its metal1 enclosure, as Magic draws it
proc modmatch::draw::via1_size {} {
    return [expr {[modmatch::rules::nm via.1a] + 2 * [modmatch::rules::nm via.4a]}]
}

# Side of a via2 with its metal2 enclosure, as Magic draws it
proc modmatch::draw::via2_size {} {
    return [expr {[modmatch::rules::nm via2.1a] + 2 * [modmatch::rules::nm via2.4]}]
}

# Side of the metal3 pad that a via2 needs
proc modmatch::draw::via2_pad {} {
    return [expr {[modmatch::rules::nm via2.1a] + 2 * [modmatch::rules::nm m3.4]}]
}

# Draw a via2 centred on (x, y) with its metal3 pad
proc modmatch::draw::via2 {x y} {
    set half [expr {[via2_size] / 2}]
    rect via2 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    set half [expr {[via2_pad] / 2}]
    rect metal3 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Pitch of metal3 tracks, where a track with a via2 pad neighbours one without
proc modmatch::draw::track_pitch {} {
    return [expr {[via2_pad] / 2 + [modmatch::rules::nm m3.2] + [modmatch::rules::nm m3.1] / 2}]
}

# Height of a band that holds count metal3 tracks with a via2 pad on any of them
#
# Each edge keeps half a pad and half a space, so that pads at the same x on the
# edge tracks of neighbouring bands stay m3.2 apart.
proc modmatch::draw::track_band {count} {
    if {$count <= 0} {
        return 0
    }
    return [expr {($count - 1) * [track_pitch] + [via2_pad] + [modmatch::rules::nm m3.2]}]
}
