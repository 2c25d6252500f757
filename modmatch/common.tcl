# Parameters, errors and views

namespace eval modmatch {
    variable kits {sky130A}
    variable models [dict create \
        nfet_01v8 [dict create model sky130_fd_pr__nfet_01v8 type n] \
        pfet_01v8 [dict create model sky130_fd_pr__pfet_01v8 type p]]
}

# Stop a generator with one line naming the parameter
proc modmatch::fail {parameter message} {
    return -code error -errorcode [list MODMATCH $parameter] "modmatch: $parameter: $message"
}

# Run a generator body, and in batch Magic turn an error into one line and exit 1
proc modmatch::guard {body} {
    if {[catch {uplevel 1 $body} result options] == 1} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "MODMATCH"} {
            set result "modmatch: internal error: [lindex [split $result \n] 0]"
            if {[info exists ::env(MODMATCH_TRACE)]} {
                puts stderr [dict get $options -errorinfo]
            }
        }
        if {[info commands ::magic::paint] ne "" || [info exists ::env(MODMATCH_EXIT)]} {
            puts stderr $result
            exit 1
        }
        return -code error -errorcode $code $result
    }
    return $result
}

# Parse -name value pairs against a dict of defaults
proc modmatch::options {defaults arguments} {
    if {[llength $arguments] % 2} {
        fail [lindex $arguments end] "has no value"
    }
    set result $defaults
    foreach {name value} $arguments {
        if {![dict exists $defaults $name]} {
            fail $name "is not an option here; the options are [join [dict keys $defaults] {, }]"
        }
        dict set result $name $value
    }
    return $result
}

# Parse a generator's options, with -kit from PDK by default, and check the kit
proc modmatch::start_options {defaults arguments} {
    set kit sky130A
    if {[info exists ::env(PDK)]} {
        set kit $::env(PDK)
    }
    set option [options [dict merge $defaults [dict create -kit $kit]] $arguments]
    check_kit [dict get $option -kit]
    return $option
}

proc modmatch::check_cell_name {name} {
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {
        fail cell "'$name' is not a cell name (a letter, then letters, digits and _)"
    }
}

proc modmatch::check_kit {kit} {
    variable kits
    if {$kit ni $kits} {
        fail -kit "'$kit' is not a kit modmatch draws for; it knows [join $kits {, }]"
    }
    if {[info exists ::env(PDK_ROOT)] && ![file isdirectory [file join $::env(PDK_ROOT) $kit]]} {
        fail -kit "'$kit' is not installed under PDK_ROOT ($::env(PDK_ROOT))"
    }
}

proc modmatch::check_device {device} {
    variable models
    if {![dict exists $models $device]} {
        fail -device "'$device' is not one of [join [dict keys $models] {, }]"
    }
    return [dict get $models $device]
}

# Check a length in um against a rule minimum and the grid, and return it in nm
proc modmatch::check_length {parameter value rule} {
    if {![string is double -strict $value]} {
        fail $parameter "'$value' is not a number of um"
    }
    set minimum [dict get $rules::value $rule]
    if {$value < $minimum - 1e-9} {
        fail $parameter "$value um is under the $minimum um minimum ($rule)"
    }
    set nm [expr {round($value * 1000.0)}]
    set step [rules::nm grid]
    if {abs($value * 1000.0 - $nm) > 1e-6 || $nm % $step} {
        fail $parameter "$value um is off the [dict get $rules::value grid] um grid"
    }
    return $nm
}

# Check a width in um split over a count of fingers, and return one finger's width in nm
#
# name is the size's own name where one option holds several sizes, as -unit does.
proc modmatch::check_finger {parameter name total count} {
    set label [expr {$name eq {} ? {} : "$name "}]
    if {![string is double -strict $total]} {
        fail $parameter "$label'$total' is not a number of um"
    }
    set finger [expr {$total / double($count)}]
    if {$finger < [dict get $rules::value difftap.2] - 1e-9} {
        fail $parameter "$label$total um over $count fingers gives [format %g $finger] um fingers, under the [dict get $rules::value difftap.2] um minimum (difftap.2)"
    }
    set nm [expr {round($finger * 1000.0)}]
    if {abs($finger * 1000.0 - $nm) > 1e-6 || $nm % [rules::nm grid]} {
        fail $parameter "$label$total um over $count fingers gives [format %g $finger] um fingers, off the [dict get $rules::value grid] um grid"
    }
    return $nm
}

proc modmatch::check_count {parameter value minimum maximum} {
    if {![string is integer -strict $value]} {
        fail $parameter "'$value' is not a whole number"
    }
    if {$value < $minimum || $value > $maximum} {
        fail $parameter "$value is outside $minimum to $maximum"
    }
    return $value
}

proc modmatch::check_choice {parameter value choices} {
    if {$value ni $choices} {
        fail $parameter "'$value' is not one of [join $choices {, }]"
    }
    return $value
}

# Refuse a cell whose reach from draw::tap_reach puts some diffusion out of its taps' reach (lu.2)
proc modmatch::check_reach {parameter reach {taps "the ring's taps"}} {
    if {$reach < 0} {
        fail $parameter "some diffusion has no tap of its kind in the cell"
    }
    if {$reach > [rules::nm lu.2]} {
        fail $parameter "diffusion lies [um $reach] um from $taps, over the [dict get $rules::value lu.2] um that the kit allows (lu.2)"
    }
}

proc modmatch::build_dir {} {
    if {[info exists ::env(MODMATCH_BUILD)]} {
        return $::env(MODMATCH_BUILD)
    }
    return build
}

# Format a length in nm as um for a netlist
proc modmatch::um {nm} {
    set text [format %.3f [expr {$nm / 1000.0}]]
    set text [string trimright $text 0]
    return [string trimright $text .]
}

# Netlist text of a cell from its device list
#
# A device may carry its own w and l in nm, otherwise the cell's apply. Each device
# writes mult beside m, because the kit scales mismatch by 1/sqrt(w l mult) and m
# alone would draw the spread of a single finger.
proc modmatch::netlist_text {cell ports devices model w l command} {
    set lines [list "* $cell" "* Generated by modmatch from: $command" ".subckt $cell [join $ports]"]
    foreach device $devices {
        set size [dict merge [dict create w $w l $l] $device]
        set fingers [dict get $device fingers]
        lappend lines [format "X%s %s %s %s %s %s L=%s W=%s nf=1 mult=%d m=%d" \
            [dict get $device name] [dict get $device drain] [dict get $device gate] \
            [dict get $device source] [dict get $device body] $model [um [dict get $size l]] \
            [um [dict get $size w]] $fingers $fingers]
    }
    lappend lines ".ends $cell"
    return [join $lines \n]\n
}

# xschem symbol text with the ports as pins, in order
#
# The pins in right go down the right side in that order and the other ports down
# the left. With no list, the first half of the ports goes left and the rest right.
# The pin numbers always follow the port order, which the netlist's .subckt line holds.
#
# The symbol includes the netlist that lies beside it, found from its own path, so a
# testbench gets the cell's devices wherever the symbol is placed from. CACE turns the
# symbol into a primitive, which drops the include and leaves it to CACE's own netlist.
proc modmatch::symbol_text {cell ports command {right {}}} {
    set lookup [string map [list CELL $cell] \
        {[lsearch -inline -index 1 -regexp [xschem symbols] (^|/)CELL.sym$]}]
    set definition [string map [list CELL $cell LOOKUP $lookup] \
        {tcleval(.include [file join [file dirname [abs_sym_path [lindex LOOKUP 1]]] CELL.spice])}]
    # split the pins between the sides
    if {![llength $right]} {
        set right [lrange $ports [expr {([llength $ports] + 1) / 2}] end]
    }
    foreach port $right {
        if {$port ni $ports} {
            error "symbol of $cell: '$port' is not one of its ports"
        }
    }
    set left [lmap port $ports {expr {$port in $right ? [continue] : $port}}]
    set height [expr {20 * max([llength $left], [llength $right]) + 20}]
    set lines [list \
        "v {xschem version=3.4.7 file_version=1.2" \
        "* Generated by modmatch from: $command" \
        "}" \
        "G {}" \
        "K {type=subcircuit" \
        "format=\"@name @pinlist @symname\"" \
        "template=\"name=x1\"" \
        "spice_sym_def=\"$definition\"" \
        "}" \
        "V {}" "S {}" "E {}" \
        "L 4 -60 -20 60 -20 {}" \
        "L 4 -60 [expr {$height - 20}] 60 [expr {$height - 20}] {}" \
        "L 4 -60 -20 -60 [expr {$height - 20}] {}" \
        "L 4 60 -20 60 [expr {$height - 20}] {}"]
    set index 0
    foreach port $ports {
        if {$port in $left} {
            set x -80
            set y [expr {20 * [lsearch -exact $left $port]}]
            lappend lines "L 4 -80 $y -60 $y {}"
            lappend lines "T {$port} -55 [expr {$y - 5}] 0 0 0.2 0.2 {}"
        } else {
            set x 80
            set y [expr {20 * [lsearch -exact $right $port]}]
            lappend lines "L 4 60 $y 80 $y {}"
            lappend lines "T {$port} 55 [expr {$y - 5}] 0 1 0.2 0.2 {}"
        }
        lappend lines "B 5 [expr {$x - 2.5}] [expr {$y - 2.5}] [expr {$x + 2.5}] [expr {$y + 2.5}] {name=$port dir=inout sim_pinnumber=[incr index]}"
    }
    lappend lines "T {@symname} -55 [expr {$height - 15}] 0 0 0.2 0.2 {}"
    lappend lines "T {@name} -55 -35 0 0 0.2 0.2 {}"
    return [join $lines \n]\n
}

proc modmatch::write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Write the three views of a cell through temporary names
#
# A view is renamed into place only once all three are complete, so a failed run
# leaves the previous views as they were. A copy of the netlist goes beside the
# symbol, because the symbol includes the netlist from its own folder.
proc modmatch::emit {cell ports netlist symbol} {
    set build [build_dir]
    set folders [dict create mag [file join $build mag] xschem [file join $build xschem] \
        netlist [file join $build netlist]]
    dict for {kind folder} $folders {
        file mkdir $folder
    }
    set scratch [file join $build mag .tmp_$cell]
    file delete -force $scratch
    file mkdir $scratch
    set temporary [list [file join $build xschem .$cell.sym.tmp] [file join $build netlist .$cell.spice.tmp] \
        [file join $build xschem .$cell.spice.tmp]]
    if {[catch {
        write_text [lindex $temporary 0] $symbol
        write_text [lindex $temporary 1] $netlist
        write_text [lindex $temporary 2] $netlist
        draw::paint_cell $cell [file join $scratch $cell] $ports
        if {![file exists [file join $scratch $cell.mag]]} {
            error "modmatch: Magic wrote no layout for $cell"
        }
    } result options]} {
        file delete -force $scratch {*}$temporary
        return -options $options $result
    }
    file rename -force [file join $scratch $cell.mag] [file join $build mag $cell.mag]
    file rename -force [lindex $temporary 0] [file join $build xschem $cell.sym]
    file rename -force [lindex $temporary 1] [file join $build netlist $cell.spice]
    file rename -force [lindex $temporary 2] [file join $build xschem $cell.spice]
    file delete -force $scratch
}
