# dac8 placement and routing helpers

package require modmatch
source [file join [file dirname [file dirname [file normalize [info script]]]] checks matching_core.tcl]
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
    return [list $unit $target $found]
}

# Check a pair's sizes in the unit file, each half's w and l in um
proc read_sizes {found path key} {
    if {![dict exists $found $key]} {
        stop "the unit file $path gives no $key"
    }
    set sizes [dict get $found $key]
    if {[catch {dict size $sizes}] || ![dict exists $sizes w] || ![dict exists $sizes l]} {
        stop "the unit file's $key '$sizes' gives no w and l"
    }
    foreach name {w l} {
        set value [dict get $sizes $name]
        if {![string is double -strict $value] || $value < 0.15 || $value > 100} {
            stop "the unit file's $key $name '$value' is outside 0.15 to 100 um"
        }
    }
    if {[dict exists $sizes halves] && [dict get $sizes halves] != 2} {
        stop "the unit file's $key has [dict get $sizes halves] halves, and its pair draws two"
    }
    return $sizes
}

# Rects by layer, labels and box of a cell written by a generator, in nm
proc read_cell {folder cell} {
    set channel [open [file join $folder $cell.mag]]
    set text [read $channel]
    close $channel
    if {[catch {matching::parse_mag $text 1} layout]} {
        error "$cell.mag $layout"
    }
    if {[dict get $layout magscale] ne {1 2}} {
        error "$cell.mag is not drawn at magscale 1 2"
    }

    # internal units of 5 nm at magscale 1 2
    set layers [dict map {layer rects} [dict get $layout layers] {
        lmap rect $rects {lmap value $rect {expr {5 * $value}}}
    }]
    set labels [dict create]
    foreach {- layer x1 y1 x2 y2 name} [regexp -all -line -inline \
            {^rlabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)$} $text] {
        dict set labels $name [list $layer [expr {5 * $x1}] [expr {5 * $y1}] [expr {5 * $x2}] [expr {5 * $y2}]]
    }
    set box [matching::bbox [concat {*}[dict values $layers]]]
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

# Route a stub from a cell's straps to the parent's y target, clear of the stubs taken
#
# Adds the stub to the caller's list takenvar, and returns its x in the parent.
proc route_stub {place straps target via2 takenvar} {
    upvar 1 $takenvar taken
    set ys [list $target]
    foreach strap $straps {
        lassign [dict get $place cell labels $strap] layer lx1 ly1 lx2 ly2
        lappend ys {*}[to_parent $place $ly1 $ly2]
    }
    set span [list [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]]
    set x [choose_stub $place $straps $span $taken]
    lappend taken [list $x {*}$span]
    return [draw_stub $place $x $straps $target $via2]
}

# Paint a block's shapes and ports over its placed cells from folder, and save it into save
proc paint_block {cell folder items ports {save {}}} {
    if {$save eq {}} {
        set save $folder
    }
    magic::drc off
    foreach name [lsort -unique [lmap item $items {dict get $item cell name}]] {
        magic::load [file join $folder $name] -silent
    }
    magic::load $cell -silent
    set um [list apply {{v} {format %.3fum [expr {$v / 1000.0}]}}]
    foreach item $items {
        magic::select clear
        set x [{*}$um [dict get $item x]]
        set y [{*}$um [dict get $item y]]
        magic::box $x $y $x $y
        if {[dict get $item flipped]} {
            magic::getcell [dict get $item cell name] v
        } else {
            magic::getcell [dict get $item cell name]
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
            stop "the port $name of $cell has no label"
        }
        lassign $found name layer x1 y1 x2 y2
        magic::box [{*}$um $x1] [{*}$um $y1] [{*}$um $x2] [{*}$um $y2]
        magic::label $name c $layer
        magic::port make [incr index]
    }
    magic::select clear
    magic::save [file join $save $cell]

    # drop the folder that Magic writes on a use line when the cell is saved apart from its subcells
    set path [file join $save $cell.mag]
    set channel [open $path]
    set text [read $channel]
    close $channel
    regsub -all -line {^(use \S+ +\S+) \S+$} $text {\1} text
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Write a block's netlist and symbol into the scratch folder, then move every file into the build
proc finish_views {cell scratch build text symbol} {
    foreach {folder suffix content} [list netlist spice $text xschem sym $symbol xschem spice $text] {
        file mkdir [file join $scratch $folder]
        set channel [open [file join $scratch $folder $cell.$suffix] w]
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
}

# Netlist text of a block: its cells' own netlists, then its own subcircuit
proc block_text {cell command folder cells lines} {
    set text "* $cell\n* Generated by $command\n"
    foreach name $cells {
        set channel [open [file join $folder $name.spice]]
        append text [read $channel]
        close $channel
    }
    return "$text[join $lines \n]\n"
}
