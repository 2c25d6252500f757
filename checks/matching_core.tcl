# Matching rule check core

namespace eval matching {
    # gate layer, row layers, tap layers and tap name of each device kind
    variable kinds [dict create \
        n [dict create gate nmos row {ndiff ndiffc nmos} tap {psubdiff psubdiffcont} tapname p-tap] \
        p [dict create gate pmos row {pdiff pdiffc pmos} tap {nsubdiff nsubdiffcont} tapname n-tap]]
}

proc matching::fail {message} {
    return -code error -errorcode MATCHING $message
}

# Parse the text of a .mag file into its tech, scale and rectangles by layer
#
# Every line must be one Magic writes, or the parse fails with the line's number.
# Subcell lines are taken only when subcells is set, because a flattened cell
# must hold none.
proc matching::parse_mag {text {subcells 0}} {
    set lines [split [string trimright $text \n] \n]
    if {[lindex $lines 0] ne "magic"} {
        fail "does not start with the line 'magic', so it is not a Magic layout"
    }
    if {[lindex $lines end] ne "<< end >>"} {
        fail "does not end with '<< end >>', so it is cut off"
    }
    set result [dict create tech {} magscale {1 1} rects 0 subcells 0 uses {}]
    set layers [dict create]
    set section {}
    set number 0
    foreach line $lines {
        incr number
        if {$number == 1} continue
        if {[regexp {^<< (\S+) >>$} $line -> name]} {
            set section $name
            if {$section eq "end" && $number != [llength $lines]} {
                fail "line $number: '<< end >>' comes before the last line"
            }
            continue
        }
        set understood 0
        switch -regexp -matchvar match -- $line {
            {^tech (\S+)$} {
                if {$section eq {}} {
                    dict set result tech [lindex $match 1]
                    set understood 1
                }
            }
            {^magscale (\d+) (\d+)$} {
                if {$section eq {} && [lindex $match 1] > 0 && [lindex $match 2] > 0} {
                    dict set result magscale [lrange $match 1 2]
                    set understood 1
                }
            }
            {^timestamp \d+$} {
                set understood [expr {$section eq {} || ($subcells && $section eq "subcell")}]
            }
            {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} {
                lassign [lrange $match 1 4] x1 y1 x2 y2
                if {$section ni {{} labels properties subcell end} && $x1 < $x2 && $y1 < $y2} {
                    dict lappend layers $section [list $x1 $y1 $x2 $y2]
                    dict incr result rects
                    set understood 1
                }
            }
            {^rlabel \S+ (s )?(-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ .+$} -
            {^flabel \S+ (s )?(-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ .+$} -
            {^port \d+ [nsewc]+( \S+)*$} {
                set understood [expr {$section eq "labels"}]
            }
            {^string \S+ .*$} {
                set understood [expr {$section eq "properties"}]
            }
            {^use (\S+) +\S+( \S+)?$} {
                if {$subcells && $section ni {properties end}} {
                    set section subcell
                    dict incr result subcells
                    if {[lindex $match 1] ni [dict get $result uses]} {
                        dict lappend result uses [lindex $match 1]
                    }
                    set understood 1
                }
            }
            {^(transform( -?\d+){6}|box( -?\d+){4}|array( -?\d+){6})$} {
                set understood [expr {$subcells && $section eq "subcell"}]
            }
        }
        if {!$understood} {
            fail "line $number is not understood here: '$line'"
        }
    }
    if {[dict get $result tech] eq {}} {
        fail "has no tech line"
    }
    dict set result layers $layers
    return $result
}

# Split a line of an .ext file into words, with quoted names as one word
proc matching::ext_words {line} {
    return [regexp -all -inline {"[^"]*"|\S+} $line]
}

proc matching::ext_name {word} {
    if {[regexp {^"([^"]*)"$} $word -> name]} {
        return $name
    }
    return $word
}

# Parse the text of an .ext file into its devices
#
# A device is a dict of class, model, position (x y of its unit box in the gate),
# body, gate and terms. Devices of other classes than MOS keep no nets, so the
# check can name them.
proc matching::parse_ext {text} {
    set known {tech timestamp version style scale resistclasses parameters port node
        substrate attr equiv cap subcap resist distance killnode merge use abstract}
    set devices {}
    set number 0
    foreach line [split [string trimright $text \n] \n] {
        incr number
        set words [ext_words $line]
        set keyword [lindex $words 0]
        if {$keyword in $known} continue
        if {$keyword ne "device" || [llength $words] < 7} {
            fail "line $number can't be parsed: '$line'"
        }
        lassign $words - class model x y xh yh
        if {![string is integer -strict $x] || ![string is integer -strict $y]} {
            fail "line $number can't be parsed: '$line'"
        }
        set device [dict create class $class model $model x $x y $y body {} gate {} terms {} line $number]
        if {$class ni {msubckt mosfet asymmetric}} {
            lappend devices $device
            continue
        }

        # skip the length and width of the plain classes, then parameters
        set rest [lrange $words 7 end]
        if {$class ne "msubckt"} {
            set rest [lrange $rest 2 end]
        }
        while {[llength $rest] && [regexp {^[^"=]+=} [lindex $rest 0]]} {
            set rest [lrange $rest 1 end]
        }

        # body, gate and diffusion terminals, each terminal a name, length and attributes
        if {[llength $rest] < 7 || ([llength $rest] - 1) % 3 || ![string is integer -strict [lindex $rest 2]]} {
            fail "line $number can't be parsed: '$line'"
        }
        dict set device body [ext_name [lindex $rest 0]]
        dict set device gate [ext_name [lindex $rest 1]]
        set terms {}
        foreach {name length attributes} [lrange $rest 4 end] {
            if {![string is integer -strict $length]} {
                fail "line $number can't be parsed: '$line'"
            }
            lappend terms [ext_name $name]
        }
        dict set device terms $terms
        lappend devices $device
    }
    return $devices
}

# Tell whether two rectangles overlap or share an edge of positive length
proc matching::touch {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    set across [expr {min($ax2, $bx2) - max($ax1, $bx1)}]
    set along [expr {min($ay2, $by2) - max($ay1, $by1)}]
    expr {$across >= 0 && $along >= 0 && ($across > 0 || $along > 0)}
}

# Group rectangles into connected regions, and return each rectangle's region
proc matching::regions {rects} {
    set count [llength $rects]
    set parent {}
    for {set i 0} {$i < $count} {incr i} {
        lappend parent $i
    }
    set root [list apply {{parent i} {
        while {[lindex $parent $i] != $i} {
            set i [lindex $parent $i]
        }
        return $i
    }}]

    # sweep in order of left edge, comparing only rectangles that meet along x
    set order [lsort -integer -indices -index 0 $rects]
    set position 0
    foreach i $order {
        set right [lindex $rects $i 2]
        foreach j [lrange $order [expr {$position + 1}] end] {
            if {[lindex $rects $j 0] > $right} break
            if {![touch [lindex $rects $i] [lindex $rects $j]]} continue
            set ri [{*}$root $parent $i]
            set rj [{*}$root $parent $j]
            if {$ri != $rj} {
                lset parent [expr {max($ri, $rj)}] [expr {min($ri, $rj)}]
            }
        }
        incr position
    }
    set result {}
    for {set i 0} {$i < $count} {incr i} {
        lappend result [{*}$root $parent $i]
    }
    return $result
}

proc matching::bbox {rects} {
    lassign [lindex $rects 0] x1 y1 x2 y2
    foreach rect $rects {
        lassign $rect a b c d
        set x1 [expr {min($x1, $a)}]
        set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]
        set y2 [expr {max($y2, $d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

# Order gate boxes along the axis on which they are disjoint
#
# Returns the axis (x or y) and the box indices in order, or an empty list when
# the boxes overlap on both axes.
proc matching::order_gates {boxes} {
    foreach axis {x y} low {0 1} high {2 3} {
        set order [lsort -integer -indices -index $low $boxes]
        set reach {}
        set disjoint 1
        foreach i $order {
            set box [lindex $boxes $i]
            if {$reach ne {} && [lindex $box $low] < $reach} {
                set disjoint 0
                break
            }
            set reach [expr {$reach eq {} ? [lindex $box $high] : max($reach, [lindex $box $high])}]
        }
        if {$disjoint} {
            return [list $axis $order]
        }
    }
    return {}
}

# Tell for each point whether a closed loop of the tap rectangles encloses it
#
# The plane is cut at every tap edge into cells, and empty cells are flooded from
# outside through their four sides. A point is the unit box whose lower left
# corner it names, so it lies within one cell.
proc matching::enclosed {taps points} {
    if {![llength $taps]} {
        return [lmap point $points {expr 0}]
    }
    set xs [lsort -integer -unique [concat {*}[lmap rect $taps {list [lindex $rect 0] [lindex $rect 2]}]]]
    set ys [lsort -integer -unique [concat {*}[lmap rect $taps {list [lindex $rect 1] [lindex $rect 3]}]]]
    set nx [expr {[llength $xs] + 1}]
    set ny [expr {[llength $ys] + 1}]

    # mark the cells under tap, cell k lying between cut k-1 and cut k
    foreach rect $taps {
        lassign $rect x1 y1 x2 y2
        set i1 [lsearch -sorted -integer $xs $x1]
        set i2 [lsearch -sorted -integer $xs $x2]
        set j1 [lsearch -sorted -integer $ys $y1]
        set j2 [lsearch -sorted -integer $ys $y2]
        for {set i [expr {$i1 + 1}]} {$i <= $i2} {incr i} {
            for {set j [expr {$j1 + 1}]} {$j <= $j2} {incr j} {
                set tap($i,$j) 1
            }
        }
    }

    # flood the empty cells from the outside corner
    set reached(0,0) 1
    set queue {{0 0}}
    while {[llength $queue]} {
        set next {}
        foreach cell $queue {
            lassign $cell i j
            foreach {di dj} {1 0 -1 0 0 1 0 -1} {
                set a [expr {$i + $di}]
                set b [expr {$j + $dj}]
                if {$a < 0 || $b < 0 || $a >= $nx || $b >= $ny} continue
                if {[info exists tap($a,$b)] || [info exists reached($a,$b)]} continue
                set reached($a,$b) 1
                lappend next [list $a $b]
            }
        }
        set queue $next
    }

    set result {}
    foreach point $points {
        lassign $point x y
        set i [expr {[lsearch -sorted -integer -bisect $xs $x] + 1}]
        set j [expr {[lsearch -sorted -integer -bisect $ys $y] + 1}]
        lappend result [expr {![info exists reached($i,$j)]}]
    }
    return $result
}

# Format a length in internal units as um
proc matching::um {value unit} {
    set nm [expr {round($value * $unit * 1000.0)}]
    set text [string trimright [format %.3f [expr {$nm / 1000.0}]] 0]
    set text [string trimright $text .]
    return [expr {$text eq "-0" ? 0 : $text}]
}

proc matching::at {x y unit} {
    return "([um $x $unit], [um $y $unit]) um"
}

proc matching::is_dummy {device} {
    set terms [lsort -unique [dict get $device terms]]
    expr {[llength $terms] == 1 && [dict get $device gate] eq [dict get $device body]}
}

proc matching::plural {count one many} {
    return "$count [expr {$count == 1 ? $one : $many}]"
}

# Name a device and its nets for a report line
proc matching::describe {device unit} {
    set terms [join [lsort -unique [dict get $device terms]] " and "]
    return "[dict get $device model] at [at [dict get $device x] [dict get $device y] $unit]\
        (gate [dict get $device gate], diffusion $terms, body [dict get $device body])"
}

# Check the rows and guard rings of a parsed layout and its devices
#
# unit is um for each internal unit. Returns the exit status and the report
# lines, each starting with matching: CELL:.
proc matching::check {cell layout devices unit} {
    variable kinds
    set layers [dict get $layout layers]
    set lines {}

    # find the row and gate region of every rectangle, gates first so that they share indices
    foreach kind [dict keys $kinds] {
        set spec [dict get $kinds $kind]
        set layer [dict get $spec gate]
        set gates($kind) [expr {[dict exists $layers $layer] ? [dict get $layers $layer] : {}}]
        set rects $gates($kind)
        foreach layer [dict get $spec row] {
            if {$layer ne [dict get $spec gate] && [dict exists $layers $layer]} {
                lappend rects {*}[dict get $layers $layer]
            }
        }
        set rowof($kind) [regions $rects]
        set rowrects($kind) $rects
        set gateof($kind) [regions $gates($kind)]
    }

    # place each device on its gate
    set placed {}
    foreach device $devices {
        set x [dict get $device x]
        set y [dict get $device y]
        if {[dict get $device class] ni {msubckt mosfet asymmetric}} {
            lappend lines "matching: $cell: [dict get $device model] at [at $x $y $unit] is a\
                [dict get $device class] device, which this check does not read"
            continue
        }
        set found {}
        foreach kind [dict keys $kinds] {
            set index 0
            foreach rect $gates($kind) {
                lassign $rect x1 y1 x2 y2
                if {$x1 <= $x && $x + 1 <= $x2 && $y1 <= $y && $y + 1 <= $y2} {
                    set found [list $kind $index]
                    break
                }
                incr index
            }
            if {$found ne {}} break
        }
        if {$found eq {}} {
            lappend lines "matching: $cell: [dict get $device model] at [at $x $y $unit] sits on no nmos or pmos gate"
            continue
        }
        lassign $found kind index
        set gate [lindex $gateof($kind) $index]
        set members [lmap i [lsearch -all -exact $gateof($kind) $gate] {lindex $gates($kind) $i}]
        dict set device kind $kind
        dict set device box [bbox $members]
        set row $kind,[lindex $rowof($kind) $index]
        dict lappend byrow $row [llength $placed]
        lappend placed $device
    }
    if {![llength $devices]} {
        lappend lines "matching: $cell: holds no transistor, and a checked cell must hold some"
    }

    # check both ends of every row, rows from the bottom
    set keys {}
    if {[info exists byrow]} {
        set keys [dict keys $byrow]
    }
    set boxes [dict create]
    foreach key $keys {
        lassign [split $key ,] kind region
        set members {}
        foreach i [lsearch -all -exact $rowof($kind) $region] {
            lappend members [lindex $rowrects($kind) $i]
        }
        dict set boxes $key [bbox $members]
    }
    set keys [lsort -command [list apply {{boxes a b} {
        lassign [dict get $boxes $a] ax ay
        lassign [dict get $boxes $b] bx by
        expr {$ay != $by ? ($ay < $by ? -1 : 1) : ($ax < $bx ? -1 : $ax > $bx ? 1 : 0)}
    }} $boxes] $keys]
    foreach key $keys {
        set members [dict get $byrow $key]
        set ordered [order_gates [lmap i $members {dict get [lindex $placed $i] box}]]
        lassign [dict get $boxes $key] x1 y1
        if {$ordered eq {}} {
            lappend lines "matching: $cell: the diffusion at [at $x1 $y1 $unit] holds [llength $members]\
                gates that overlap on both axes, so it is not one row"
            continue
        }
        lassign $ordered axis order
        set ends [list [lindex $members [lindex $order 0]] [lindex $members [lindex $order end]]]
        set names [expr {$axis eq "x" ? {left right} : {bottom top}}]
        if {[llength $members] == 1} {
            set ends [lrange $ends 0 0]
            set names {{as the only device}}
        }
        foreach i $ends name $names {
            set device [lindex $placed $i]
            if {![is_dummy $device]} {
                set where [expr {[llength $members] == 1 ? $name : "on the $name"}]
                lappend lines "matching: $cell: [describe $device $unit] ends its row $where and is not a dummy"
            }
        }
    }

    # flood each kind's taps and count the devices they leave open
    foreach kind [dict keys $kinds] {
        set spec [dict get $kinds $kind]
        set taps {}
        foreach layer [dict get $spec tap] {
            if {[dict exists $layers $layer]} {
                lappend taps {*}[dict get $layers $layer]
            }
        }
        set mine [lmap device $placed {expr {[dict get $device kind] eq $kind ? $device : [continue]}}]
        set inside [enclosed $taps [lmap device $mine {list [dict get $device x] [dict get $device y]}]]
        set open [dict create]
        foreach device $mine flag $inside {
            if {!$flag} {
                dict lappend open [dict get $device model] [list [dict get $device x] [dict get $device y]]
            }
        }
        foreach model [lsort [dict keys $open]] {
            set points [lsort -integer -index 0 [lsort -integer -index 1 [dict get $open $model]]]
            set count [plural [llength $points] "$model device is" "$model devices are"]
            lappend lines "matching: $cell: $count not enclosed by a closed loop of\
                [dict get $spec tapname], the first at [at {*}[lindex $points 0] $unit]"
        }
    }

    if {[llength $lines]} {
        return [list 1 $lines]
    }
    set count [plural [llength $placed] device devices]
    set rowcount [plural [llength $keys] row rows]
    return [list 0 [list "matching: $cell: $count in $rowcount, no violation"]]
}
