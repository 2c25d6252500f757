# dac8_array build

package require modmatch
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root checks gradient_core.tcl]
source [file join $root dac8 steering.tcl]
namespace eval draw {
    namespace import ::modmatch::draw::*
}
namespace path ::modmatch

proc stop {message} {
    puts stderr "dac8: $message"
    exit 1
}

# Read the study's unit file and return the unit with the study's target
proc read_unit {path} {
    if {![file isfile $path]} {
        stop "the unit file $path does not exist; run make unit"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set reader [interp create -safe]
    set status [catch {
        $reader eval $text
        $reader eval {set unit_size}
    } found]
    interp delete $reader
    if {$status || [catch {dict size $found}]} {
        stop "the unit file $path can't be read as the Tcl dict unit_size"
    }
    foreach key {unit target_pct} {
        if {![dict exists $found $key]} {
            stop "the unit file $path gives no $key"
        }
    }
    set unit [dict get $found unit]
    if {[catch {dict size $unit}] || [lsort [dict keys $unit]] ne {l nf w}} {
        stop "the unit file's unit '$unit' is not the three sizes w, l and nf"
    }
    dict for {name value} $unit {
        if {![string is double -strict $value] || $value <= 0} {
            stop "the unit file's $name '$value' is not a positive number"
        }
    }
    set fingers [dict get $unit nf]
    if {![string is integer -strict $fingers] || $fingers < 2 || $fingers > 16 || $fingers % 2} {
        stop "the unit file's nf '$fingers' is not an even count of fingers from 2 to 16"
    }
    set finger [expr {[dict get $unit w] / $fingers}]
    if {$finger < 0.42 - 1e-9 || $finger > 10} {
        stop "the unit file's fingers are [format %g $finger] um wide, outside 0.42 to 10 um"
    }
    set length [dict get $unit l]
    if {$length < 0.15 - 1e-9 || $length > 20} {
        stop "the unit file's l '$length' is outside 0.15 to 20 um"
    }
    set target [dict get $found target_pct]
    if {![string is double -strict $target] || $target <= 0 || $target >= 100} {
        stop "the unit file's target_pct '$target' is not a percentage"
    }
    return [list $unit $target]
}

# Rects by layer, labels and box of a cell written by a generator, in nm
proc read_cell {folder cell} {
    set channel [open [file join $folder $cell.mag]]
    set lines [split [read $channel] \n]
    close $channel
    if {[lsearch -exact $lines "magscale 1 2"] < 0} {
        error "$cell.mag is not drawn at magscale 1 2"
    }
    set layers [dict create]
    set labels [dict create]
    set section {}
    foreach line $lines {
        if {[regexp {^<< (\S+) >>$} $line -> section]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x1 y1 x2 y2]} {
            dict lappend layers $section [list [expr {5 * $x1}] [expr {5 * $y1}] [expr {5 * $x2}] [expr {5 * $y2}]]
        } elseif {[regexp {^rlabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)$} $line -> layer x1 y1 x2 y2 name]} {
            dict set labels $name [list $layer [expr {5 * $x1}] [expr {5 * $y1}] [expr {5 * $x2}] [expr {5 * $y2}]]
        }
    }
    set box {}
    dict for {layer rects} $layers {
        foreach rect $rects {
            if {$box eq {}} {
                set box $rect
                continue
            }
            lassign $rect x1 y1 x2 y2
            lassign $box bx1 by1 bx2 by2
            set box [list [expr {min($x1, $bx1)}] [expr {min($y1, $by1)}] [expr {max($x2, $bx2)}] [expr {max($y2, $by2)}]]
        }
    }
    return [dict create name $cell layers $layers labels $labels box $box]
}

# Spans in x where a strap's metal1 is whole across its height, clear of contacts
proc clean_spans {cell y1 y2} {
    set rects [lmap rect [dict get $cell layers metal1] {
        lassign $rect rx1 ry1 rx2 ry2
        expr {$ry2 > $y1 && $ry1 < $y2 ? $rect : [continue]}
    }]
    set cuts [list $y1 $y2]
    foreach rect $rects {
        lassign $rect rx1 ry1 rx2 ry2
        foreach y [list $ry1 $ry2] {
            if {$y > $y1 && $y < $y2} {
                lappend cuts $y
            }
        }
    }
    set cuts [lsort -integer -unique $cuts]
    set result {}
    foreach low [lrange $cuts 0 end-1] high [lrange $cuts 1 end] {
        set spans {}
        foreach rect $rects {
            lassign $rect rx1 ry1 rx2 ry2
            if {$ry1 <= $low && $ry2 >= $high} {
                lappend spans [list $rx1 $rx2]
            }
        }
        set merged [merge_spans $spans]
        set result [expr {$low == $y1 ? $merged : [intersect_spans $result $merged]}]
    }
    return $result
}

proc merge_spans {spans} {
    set merged {}
    foreach span [lsort -integer -index 0 $spans] {
        lassign $span a b
        if {[llength $merged] && $a <= [lindex $merged end 1]} {
            lset merged end 1 [expr {max($b, [lindex $merged end 1])}]
        } else {
            lappend merged $span
        }
    }
    return $merged
}

proc intersect_spans {first second} {
    set result {}
    foreach one $first {
        foreach two $second {
            set a [expr {max([lindex $one 0], [lindex $two 0])}]
            set b [expr {min([lindex $one 1], [lindex $two 1])}]
            if {$a < $b} {
                lappend result [list $a $b]
            }
        }
    }
    return $result
}

# Place of an instance: its cell's box and the parent's lower-left, upside down or not
proc put_cell {cell x y flipped} {
    lassign [dict get $cell box] x1 y1 x2 y2
    return [dict create cell $cell dx [expr {$x - $x1}] x $x y $y flipped $flipped \
        top [expr {$y + $y2 - $y1}] right [expr {$x + $x2 - $x1}]]
}

# Parent y span of a child's y span
proc to_parent {place y1 y2} {
    lassign [dict get $place cell box] bx1 by1 bx2 by2
    set y [dict get $place y]
    if {[dict get $place flipped]} {
        return [list [expr {$y + $by2 - $y2}] [expr {$y + $by2 - $y1}]]
    }
    return [list [expr {$y + $y1 - $by1}] [expr {$y + $y2 - $by1}]]
}

# Choose the x of a stub that lands a via1 on every strap it joins
#
# The via1 needs metal1 clear of contacts around it, and the stub keeps its distance
# from the stubs already taken whose spans in y meet its own.
proc choose_stub {place straps span taken} {
    variable stub_pitch
    set cell [dict get $place cell]
    set half [expr {[draw::via1_size] / 2 + 60}]
    set spans {}
    foreach strap $straps {
        lassign [dict get $cell labels $strap] layer lx1 ly1 lx2 ly2
        set clean [clean_spans $cell $ly1 $ly2]
        set spans [expr {$strap eq [lindex $straps 0] ? $clean : [intersect_spans $spans $clean]}]
    }
    lassign $span low high
    foreach clean $spans {
        lassign $clean a b
        for {set x [expr {$a + $half}]} {$x <= $b - $half} {incr x 50} {
            set free 1
            foreach stub $taken {
                lassign $stub tx tlow thigh
                if {$thigh > $low - $stub_pitch && $tlow < $high + $stub_pitch && abs($tx - $x) < $stub_pitch} {
                    set free 0
                    break
                }
            }
            if {$free} {
                return $x
            }
        }
    }
    error "no place for a stub on [join $straps {, }] of [dict get $place name]"
}

# Reach of metal2 past a via2's centre, so that it encloses the cut by via2.5 on two opposite edges
proc via2_reach {} {
    return [expr {[rules::nm via2.1a] / 2 + [rules::nm via2.4a]}]
}

# Draw a stub at child x from its straps to parent y end, with a via1 on each strap
proc draw_stub {place x straps end {via2 0}} {
    set cell [dict get $place cell]
    set px [expr {$x + [dict get $place dx]}]
    set half [expr {[draw::via1_size] / 2}]
    set ys [list $end]
    foreach strap $straps {
        lassign [dict get $cell labels $strap] layer lx1 ly1 lx2 ly2
        lassign [to_parent $place $ly1 $ly2] py1 py2
        set yc [draw::grid [expr {($py1 + $py2) / 2}]]
        draw::rect via1 [expr {$px - $half}] [expr {$yc - $half}] [expr {$px + $half}] [expr {$yc + $half}]
        lappend ys $yc
    }
    set low [tcl::mathfunc::min {*}$ys]
    set high [tcl::mathfunc::max {*}$ys]
    set reach [via2_reach]
    variable stub_width
    draw::rect metal2 [expr {$px - $stub_width / 2}] [expr {$low - $reach}] [expr {$px + $stub_width / 2}] [expr {$high + $reach}]
    if {$via2} {
        draw::via2 $px $end
    }
    return $px
}

variable stub_width 300
variable stub_pitch 600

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
        set cell [dict get $item cell]
        lassign [dict get $cell labels $straps] layer lx1 ly1 lx2 ly2
        lassign [to_parent $item $ly1 $ly2] py1 py2
        set span [list [expr {min($py1, $target)}] [expr {max($py2, $target)}]]
        set x [choose_stub $item $straps $span $taken]
        lappend taken [list $x {*}$span]
        set px [draw_stub $item $x $straps $target [expr {$mode eq "track"}]]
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
    set spans {}
    foreach strap $straps {
        lassign [dict get $refcas labels $strap] layer lx1 ly1 lx2 ly2
        lappend spans {*}[to_parent $reference $ly1 $ly2]
    }
    set span [list [tcl::mathfunc::min $target {*}$spans] [tcl::mathfunc::max $target {*}$spans]]
    set x [choose_stub $reference $straps $span $taken]
    lappend taken [list $x {*}$span]
    set px [draw_stub $reference $x $straps $target [expr {$mode eq "track"}]]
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

# VC, OUTP and OUTN along the row
set rowleft [dict get $reference x]
foreach {net ty width} [list VC $vctrack [rules::nm m3.1] OUTP $outp $outwidth OUTN $outn $outwidth] {
    set xs [dict get $ends $net]
    set left [expr {min($rowleft, [tcl::mathfunc::min {*}$xs] - $pad / 2)}]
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

# matrix ports on its own bus and ring
lassign [dict get $matrix labels VB] layer lx1 ly1 lx2 ly2
draw::rect metal2 $lx1 $ly1 $lx2 $ly2
draw::add_label VB metal2 $lx1 $ly1 $lx2 $ly2
draw::rect metal1 $mx1 [expr {$my1 + 200}] [expr {$mx1 + $ringwidth}] [expr {$my1 + 600}]
draw::add_label VSS metal1 $mx1 [expr {$my1 + 200}] [expr {$mx1 + $ringwidth}] [expr {$my1 + 600}]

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
set text "* dac8_array\n* Generated by $command\n"
foreach cell [concat dac8_matrix [lmap count $kinds {string cat dac8_steer $count}] dac8_refcas] {
    set channel [open [file join $scratch netlist $cell.spice]]
    append text [read $channel]
    close $channel
}
set lines [list ".subckt dac8_array [join $ports]"]
lappend lines "Xmatrix [join [lmap net $nets {string cat X_ $net}]] VB VSS dac8_matrix"
foreach item $places {
    set group [dict get $item name]
    lassign [dict get $controls $group] on off
    lappend lines "Xsteer_$group OUTP OUTN $on $off VC X_$group VSS dac8_steer[dict get $item count]"
}
lappend lines "Xrefcas REF REF VC VC X_REF VSS dac8_refcas" ".ends dac8_array"
append text [join $lines \n]\n
set symbol [modmatch::symbol_text dac8_array $ports $command]

# paint the block over its cells
magic::drc off
set subcells [concat dac8_matrix [lmap count $kinds {string cat dac8_steer $count}] dac8_refcas]
foreach cell $subcells {
    magic::load [file join $mags $cell] -silent
}
magic::load dac8_array -silent
set um [list apply {{v} {format %.3fum [expr {$v / 1000.0}]}}]
foreach item [concat [list [put_cell $matrix $mx1 $my1 0]] [list $reference] $places] {
    magic::select clear
    set x [{*}$um [dict get $item x]]
    set y [{*}$um [dict get $item y]]
    magic::box $x $y $x $y
    set name [dict get $item cell name]
    if {[dict get $item flipped]} {
        magic::getcell $name v
    } else {
        magic::getcell $name
    }
}
magic::select clear
foreach shape $modmatch::draw::shapes {
    lassign $shape layer x1 y1 x2 y2
    magic::box [{*}$um $x1] [{*}$um $y1] [{*}$um $x2] [{*}$um $y2]
    magic::paint $layer
}
set index 0
foreach name $ports {
    set found [lsearch -inline -index 0 -exact $modmatch::draw::labels $name]
    if {$found eq {}} {
        stop "the port $name has no label"
    }
    lassign $found name layer x1 y1 x2 y2
    magic::box [{*}$um $x1] [{*}$um $y1] [{*}$um $x2] [{*}$um $y2]
    magic::label $name c $layer
    magic::port make [incr index]
}
magic::select clear
magic::save [file join $mags dac8_array]

# views, then every file into place at once
foreach {folder suffix content} [list netlist spice $text xschem sym $symbol xschem spice $text] {
    set channel [open [file join $scratch $folder dac8_array.$suffix] w]
    puts -nonewline $channel $content
    close $channel
}
foreach folder {mag netlist xschem} {
    file mkdir [file join $build $folder]
    foreach path [glob -nocomplain -directory [file join $scratch $folder] *] {
        file rename -force $path [file join $build $folder [file tail $path]]
    }
}
file delete -force $scratch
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
