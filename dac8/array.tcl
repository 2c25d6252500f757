# dac8_array build

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root dac8 place.tcl]
source [file join $root checks gradient_core.tcl]
source [file join $root dac8 steering.tcl]

# unit and folders
set unitfile [file join $root study results unit_size.tcl]
if {[info exists ::env(DAC8_UNIT)]} {
    set unitfile $::env(DAC8_UNIT)
}
lassign [read_unit $unitfile] unit unit_target
set build [file normalize [modmatch::build_dir]]
set scratch [file join $build .dac8_[pid]]
file delete -force $scratch
set ::env(MODMATCH_BUILD) $scratch
puts "dac8: unit [dict get $unit nf] fingers, W [dict get $unit w] um in all, L [dict get $unit l] um, from $unitfile"

# matrix and steering cells
lassign [gradient::dac8_groups] unary binary counts
set groups [concat $unary $binary]
puts "dac8: building the matrix of [llength $groups] groups and ten reference sources"
modmatch::guard [gradient::dac8_array dac8_matrix $unit]
set kinds [lsort -integer -decreasing -unique $counts]
foreach count $kinds {
    puts "dac8: building the steering cell of $count units"
    modmatch::guard [concat [list modmatch::pair dac8_steer$count] [dac8::steering $count]]
}
puts "dac8: building the reference cascode"
modmatch::guard [concat [list modmatch::pair dac8_refcas] [dac8::reference_cascode]]

set mags [file join $scratch mag]
set matrix [read_cell $mags dac8_matrix]
set cells [dict create]
foreach count $kinds {
    dict set cells $count [read_cell $mags dac8_steer$count]
}
set refcas [read_cell $mags dac8_refcas]

# control names: unary groups in switching order, binary groups from the largest
set controls {}
set index 0
foreach group $unary {
    dict set controls $group [list T\[$index\] TB\[$index\]]
    incr index
}
set index [llength $binary]
foreach group $binary {
    incr index -1
    dict set controls $group [list B\[$index\] BB\[$index\]]
}

# floorplan: matrix, channel of the X tracks and VC, steering row, outputs
lassign [dict get $matrix box] mx1 my1 mx2 my2
set pad [draw::via2_pad]
set pitch 700
set nets [concat $groups REF]
set base [expr {$my2 + 1000 + $pad / 2}]
set tracks [dict create]
set index 0
foreach net $nets {
    dict set tracks $net [expr {$base + $index * $pitch}]
    incr index
}
set vctrack [expr {$base + $index * $pitch}]
set rowbottom [draw::grid [expr {$vctrack + 1200}]]

# buses of the matrix end left of this x
set busright [tcl::mathfunc::max {*}[lmap net $nets {lindex [dict get $matrix labels $net] 3}]]
set x [draw::grid [expr {$busright + 1500}]]
set places {}
set reference [put_cell $refcas $x $rowbottom 0]
dict set reference name refcas
set x [dict get $reference right]
foreach group $groups count $counts {
    set item [put_cell [dict get $cells $count] $x $rowbottom 1]
    dict set item name $group
    dict set item count $count
    lappend places $item
    set x [dict get $item right]
}
set rowright $x
set rowtop [tcl::mathfunc::max {*}[lmap item [concat [list $reference] $places] {dict get $item top}]]
set outp [expr {$rowtop + 1000}]
set outn [expr {$outp + 1200}]
set edge [expr {$outn + 1200}]
set outwidth 500

draw::reset

# buses up into the channel
foreach net $nets {
    lassign [dict get $matrix labels $net] layer lx1 ly1 lx2 ly2
    set bx [expr {($lx1 + $lx2) / 2}]
    set ty [dict get $tracks $net]
    draw::rect metal2 [expr {$bx - 150}] $ly1 [expr {$bx + 150}] [expr {$ty + [via2_reach]}]
    draw::via2 $bx $ty
    dict set busx $net $bx
}

# stubs of each steering cell: VC and X down, outputs and controls up
set halftrack [expr {[rules::nm m3.1] / 2}]
set ends [dict create]
foreach item $places {
    set group [dict get $item name]
    lassign [dict get $controls $group] on off
    set taken {}
    foreach {straps net target mode} [list \
        GT VC $vctrack track \
        S $group [dict get $tracks $group] track \
        DB OUTN $outn track \
        DA OUTP $outp track \
        GA $on $edge edge \
        GB $off $edge edge] {
        set px [route_stub $item $straps $target [expr {$mode eq "track"}] taken]
        if {$mode eq "edge"} {
            draw::add_label $net metal2 [expr {$px - 100}] [expr {$edge - 200}] [expr {$px + 100}] $edge
        } elseif {$net eq $group} {
            dict set ends $net $px
        } else {
            dict lappend ends $net $px
        }
    }
}

# stubs of the reference cascode: VC and X down, REF up
set taken {}
foreach {straps net target mode} [list \
    {GB GA} VC $vctrack track \
    S REF [dict get $tracks REF] track \
    {DA DB} REF_OUT $edge edge] {
    set px [route_stub $reference $straps $target [expr {$mode eq "track"}] taken]
    if {$mode eq "edge"} {
        draw::add_label REF metal2 [expr {$px - 100}] [expr {$edge - 200}] [expr {$px + 100}] $edge
    } elseif {$net eq "REF"} {
        dict set ends REF $px
    } else {
        dict lappend ends $net $px
    }
}

# X tracks from each bus to its cascode's stub
foreach net $nets {
    set ty [dict get $tracks $net]
    set xs [list [dict get $busx $net] [dict get $ends $net]]
    draw::rect metal3 [expr {[tcl::mathfunc::min {*}$xs] - $pad / 2}] [expr {$ty - $halftrack}] \
        [expr {[tcl::mathfunc::max {*}$xs] + $pad / 2}] [expr {$ty + $halftrack}]
}

# VC along the row to the matrix's left edge, where the bias joins it, and OUTP and OUTN along the row
set rowleft [dict get $reference x]
foreach {net ty width} [list VC $vctrack [rules::nm m3.1] OUTP $outp $outwidth OUTN $outn $outwidth] {
    set xs [dict get $ends $net]
    set left [expr {min($rowleft, [tcl::mathfunc::min {*}$xs] - $pad / 2)}]
    if {$net eq "VC"} {
        set left $mx1
    }
    set right [expr {[tcl::mathfunc::max {*}$xs] + $pad / 2}]
    draw::rect metal3 $left [expr {$ty - $width / 2}] $right [expr {$ty + $width / 2}]
    draw::add_label $net metal3 $left [expr {$ty - 100}] [expr {$left + 200}] [expr {$ty + 100}]
}

# ring of every steering cell to the matrix ring, where the matrix lies below
set ringwidth $modmatch::draw::ring_width
foreach item [concat [list $reference] $places] {
    set left [dict get $item x]
    if {$left + $ringwidth > $mx2} break
    draw::rect metal1 $left [expr {$my2 - $ringwidth}] [expr {$left + $ringwidth}] [expr {$rowbottom + $ringwidth}]
}
set left [expr {$rowright - $ringwidth}]
if {$left >= $mx1 && $rowright <= $mx2} {
    draw::rect metal1 $left [expr {$my2 - $ringwidth}] $rowright [expr {$rowbottom + $ringwidth}]
}

# matrix ports on its own bus and metal4
foreach net {VB VSS} {
    lassign [dict get $matrix labels $net] layer lx1 ly1 lx2 ly2
    draw::rect $layer $lx1 $ly1 $lx2 $ly2
    draw::add_label $net $layer $lx1 $ly1 $lx2 $ly2
}

# ports in the order of the block's port table
set ports {VSS VB VC REF OUTP OUTN}
foreach prefix {T TB} {
    for {set index [expr {[llength $unary] - 1}]} {$index >= 0} {incr index -1} {
        lappend ports $prefix\[$index\]
    }
}
foreach prefix {B BB} {
    for {set index [expr {[llength $binary] - 1}]} {$index >= 0} {incr index -1} {
        lappend ports $prefix\[$index\]
    }
}

# netlist: the cells' own subcircuits under the block
set command "dac8/array.tcl with the unit [list $unit] from [file tail $unitfile]"
set subcells [concat dac8_matrix [lmap count $kinds {string cat dac8_steer $count}] dac8_refcas]
set lines [list ".subckt dac8_array [join $ports]"]
lappend lines "Xmatrix [join [lmap net $nets {string cat X_ $net}]] VB VSS dac8_matrix"
foreach item $places {
    set group [dict get $item name]
    lassign [dict get $controls $group] on off
    lappend lines "Xsteer_$group OUTP OUTN $on $off VC X_$group VSS dac8_steer[dict get $item count]"
}
lappend lines "Xrefcas REF REF VC VC X_REF VSS dac8_refcas" ".ends dac8_array"
set text [block_text dac8_array $command [file join $scratch netlist] $subcells $lines]
set symbol [modmatch::symbol_text dac8_array $ports $command]

# paint the block over its cells, then move every view into place at once
paint_block dac8_array $mags [concat [list [put_cell $matrix $mx1 $my1 0]] [list $reference] $places] $ports
finish_views dac8_array $scratch $build $text $symbol
set channel [open [file join $build unit.txt] w]
puts $channel "--w [dict get $unit w] --l [dict get $unit l] --nf [dict get $unit nf] --target $unit_target"
close $channel

# areas: slots from the matrix's diffusion, the row from its cells' boxes
set diffusion {}
foreach layer {ndiff ndiffc nmos} {
    lappend diffusion {*}[dict get $matrix layers $layer]
}
set slots [list [tcl::mathfunc::min {*}[lmap rect $diffusion {lindex $rect 0}]] \
    [tcl::mathfunc::min {*}[lmap rect $diffusion {lindex $rect 1}]] \
    [tcl::mathfunc::max {*}[lmap rect $diffusion {lindex $rect 2}]] \
    [tcl::mathfunc::max {*}[lmap rect $diffusion {lindex $rect 3}]]]
set um2 [list apply {{box} {lassign $box x1 y1 x2 y2; expr {($x2 - $x1) * ($y2 - $y1) / 1e6}}}]
set slot [expr {[{*}$um2 $slots] / 361.0}]
set cellsum 0.0
foreach item [concat [list $reference] $places] {
    set cellsum [expr {$cellsum + [{*}$um2 [dict get $item cell box]]}]
}
lassign $slots sx1 sy1 sx2 sy2
puts [format "dac8: slots %.3f x %.3f um, %.1f um^2 a slot, 289 active %.0f um^2, 72 dummy %.0f um^2" \
    [expr {($sx2 - $sx1) / 19000.0}] [expr {($sy2 - $sy1) / 19000.0}] $slot [expr {289 * $slot}] [expr {72 * $slot}]]
puts [format "dac8: matrix %.3f x %.3f um, %.0f um^2, of which taps, buses and ring %.0f um^2" \
    [expr {($mx2 - $mx1) / 1000.0}] [expr {($my2 - $my1) / 1000.0}] [{*}$um2 [list $mx1 $my1 $mx2 $my2]] \
    [expr {[{*}$um2 [list $mx1 $my1 $mx2 $my2]] - 361 * $slot}]]
puts [format "dac8: steering row %.3f x %.3f um, cells %.0f um^2; channel %.3f um high" \
    [expr {($rowright - $rowleft) / 1000.0}] [expr {($rowtop - $rowbottom) / 1000.0}] $cellsum \
    [expr {($rowbottom - $my2) / 1000.0}]]
puts [format "dac8: block %.3f x %.3f um, %.0f um^2" [expr {(max($rowright, $mx2) - $mx1) / 1000.0}] \
    [expr {($edge - $my1) / 1000.0}] [{*}$um2 [list $mx1 $my1 [expr {max($rowright, $mx2)}] $edge]]]
puts "dac8: wrote dac8_array and its cells to $build"
quit -noprompt
