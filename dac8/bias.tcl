# dac8_bias build

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root dac8 place.tcl]
source [file join $root dac8 steering.tcl]

# Land a tab on a cell's top ring side and run a stub from it to a track
proc draw_tab {place x track} {
    variable stub_width
    set px [expr {$x + [dict get $place dx]}]
    set top [dict get $place top]
    set via [draw::via1_size]
    set ring $modmatch::draw::ring_width
    draw::rect metal1 [expr {$px - 200}] [expr {$top - $ring}] [expr {$px + 200}] [expr {$top + 700}]
    set yc [expr {$top + 400}]
    draw::rect via1 [expr {$px - $via / 2}] [expr {$yc - $via / 2}] [expr {$px + $via / 2}] [expr {$yc + $via / 2}]
    draw::rect metal2 [expr {$px - $stub_width / 2}] [expr {$yc - $via / 2 - 100}] [expr {$px + $stub_width / 2}] \
        [expr {$track + [via2_reach]}]
    draw::via2 $px $track
    return $px
}

# unit, diode and folders
set unitfile [file join $root study results unit_size.tcl]
if {[info exists ::env(DAC8_UNIT)]} {
    set unitfile $::env(DAC8_UNIT)
}
lassign [read_unit $unitfile] unit unit_target found
set diode [read_sizes $found $unitfile diode]
set mirror [read_sizes $found $unitfile mirror]
set build [file normalize [modmatch::build_dir]]
set scratch [file join $build .dac8_bias_[pid]]
file delete -force $scratch
set ::env(MODMATCH_BUILD) $scratch
puts "dac8: bias diode of two halves W [dict get $diode w] um, L [dict get $diode l] um, pfet mirror W [dict get $mirror w] um, L [dict get $mirror l] um"

# cells: pfet mirror, the copy of a unit under a unit cascode, VC's capacitor and the diode
set half [expr {$dac8::cascode_w / 2.0}]
set cells [list \
    dac8_mirror [list -device pfet_01v8 -w [dict get $mirror w] -l [dict get $mirror l] -nf 1 -style id -current 1] \
    dac8_copy [list -device nfet_01v8 -w [format %g $half] -l $dac8::cascode_l -nf 1 -style id -tail $unit -current 1] \
    dac8_vccap [list -device nfet_01v8 -w 10 -l 6 -nf 2 -style id -current 1] \
    dac8_diode [list -device nfet_01v8 -w [dict get $diode w] -l [dict get $diode l] -nf 1 -style id -current 1]]
foreach {cell options} $cells {
    puts "dac8: building $cell"
    modmatch::guard [concat [list modmatch::pair $cell] $options]
}
set mags [file join $scratch mag]

# row of cells, 2 um apart
draw::reset
set gap 2000
set x 0
set places {}
foreach {cell options} $cells {
    set item [put_cell [read_cell $mags $cell] $x 0 0]
    dict set item name $cell
    lappend places $item
    set x [expr {[dict get $item right] + $gap}]
}
set rowright [expr {$x - $gap}]
set rowtop [tcl::mathfunc::max {*}[lmap item $places {dict get $item top}]]

# tracks above the row
set pad [draw::via2_pad]
set tracks [dict create]
set y [expr {$rowtop + 1500 + $pad / 2}]
foreach net {VSS VDD BM VC VB} {
    dict set tracks $net $y
    incr y 700
}

# stubs from the straps, and a tab on each ring, to their tracks
set joins [dict create \
    dac8_mirror {{GA GB DA} BM DB VC S VDD} \
    dac8_copy {{DA DB} BM {GA GB} VDD GT VB S VSS} \
    dac8_vccap {{GA GB} VC {DA DB S} VSS} \
    dac8_diode {{GA GB DA DB} VC S VSS}]
set rings [dict create dac8_mirror VDD dac8_copy VSS dac8_vccap VSS dac8_diode VSS]
set ends [dict create]
foreach item $places {
    set cell [dict get $item name]
    set top [dict get $item top]
    set ringnet [dict get $rings $cell]
    set ringtrack [dict get $tracks $ringnet]
    lassign [dict get $item cell box] bx1 by1 bx2 by2
    set tab [expr {$bx1 + $modmatch::draw::ring_width / 2}]
    set taken [list [list $tab $top $ringtrack]]
    dict lappend ends $ringnet [draw_tab $item $tab $ringtrack]
    foreach {straps net} [dict get $joins $cell] {
        dict lappend ends $net [route_stub $item $straps [dict get $tracks $net] 1 taken]
    }
}

# tracks from the row's left edge to their last stub, each labelled at the left
set left [dict get [lindex $places 0] x]
foreach {net ty} $tracks {
    set right [expr {[tcl::mathfunc::max {*}[dict get $ends $net]] + $pad / 2}]
    draw::rect metal3 $left [expr {$ty - 150}] $right [expr {$ty + 150}]
    if {$net ne "BM"} {
        draw::add_label $net metal3 $left [expr {$ty - 100}] [expr {$left + 200}] [expr {$ty + 100}]
    }
}
set edge [expr {[dict get $tracks VB] + $pad / 2 + 1200}]

# VSS strip along the top edge, with a bar down to every nfet ring
set ring $modmatch::draw::ring_width
draw::rect metal1 $left [expr {$edge - $ring}] $rowright $edge
foreach item $places {
    if {[dict get $rings [dict get $item name]] ne "VSS"} continue
    set right [dict get $item right]
    draw::rect metal1 [expr {$right - $ring}] [expr {[dict get $item top] - $ring}] $right $edge
}

# netlist and views
set ports {VDD VSS VB VC}
set command "dac8/bias.tcl with the unit [list $unit], the diode [list $diode] and the mirror [list $mirror] from [file tail $unitfile]"
set lines [list ".subckt dac8_bias [join $ports]" \
    "Xmirror BM VC BM BM VDD VDD dac8_mirror" \
    "Xcopy BM BM VDD VDD VB VSS VSS dac8_copy" \
    "Xvccap VSS VSS VC VC VSS VSS dac8_vccap" \
    "Xdiode VC VC VC VC VSS VSS dac8_diode" \
    ".ends dac8_bias"]
set text [block_text dac8_bias $command [file join $scratch netlist] [dict keys $cells] $lines]
set symbol [modmatch::symbol_text dac8_bias $ports $command]
paint_block dac8_bias $mags $places $ports
finish_views dac8_bias $scratch $build $text $symbol
puts [format "dac8: bias %.3f x %.3f um" [expr {($rowright - $left) / 1000.0}] [expr {$edge / 1000.0}]]
puts "dac8: wrote dac8_bias and its cells to $build"
quit -noprompt
