# xschem testbench of one symbol

source [file join [file dirname [file dirname [file normalize [info script]]]] checks ngspice.tcl]

namespace eval testbench {}

# Pins of a symbol as {name x y}, in pin order
proc testbench::pins {symbol} {
    set pins {}
    foreach line [split [text $symbol] \n] {
        if {[regexp {^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\S+) .*sim_pinnumber=(\d+)} $line -> x1 y1 x2 y2 name number]} {
            lappend pins [list $number $name [format %g [expr {($x1 + $x2) / 2.0}]] [format %g [expr {($y1 + $y2) / 2.0}]]]
        }
    }
    if {$pins eq {}} {
        error "testbench: $symbol has no pins"
    }
    return [lmap pin [lsort -integer -index 0 $pins] {lrange $pin 1 end}]
}

# Write a testbench that places the symbol as x1 with a label named after each pin
proc testbench::write {folder reference pins} {
    set lines [list "v {xschem version=3.4.7 file_version=1.2}" "G {}" "K {}" "V {}" "S {}" "E {}" \
        "C {$reference} 0 0 0 0 {name=x1}"]
    set index 0
    foreach pin $pins {
        lassign $pin name x y
        lappend lines "C {lab_pin.sym} $x $y 0 0 {name=l[incr index] sig_type=std_logic lab=$name}"
    }
    file mkdir $folder
    set path [file join $folder tb.sch]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

# Netlist a testbench in batch xschem, and return the netlist's path
#
# xschem runs with a fresh HOME in the folder, so no user xschemrc changes the result.
proc testbench::netlist {schematic library} {
    # find xschem
    set found 0
    foreach directory [split $::env(PATH) :] {
        if {[file executable [file join $directory xschem]]} {
            set found 1
            break
        }
    }
    if {!$found} {
        error "testbench: xschem is not on PATH"
    }

    # run it on the testbench
    set folder [file dirname [file normalize $schematic]]
    set home [file join $folder home]
    file mkdir $home
    set netlist [file join $folder [file rootname [file tail $schematic]].spice]
    file delete $netlist
    puts "testbench: netlisting [file join [file tail $folder] [file tail $schematic]] with xschem"
    set code [catch {exec env HOME=$home xschem -n -s -q -x -r \
        --tcl "append XSCHEM_LIBRARY_PATH :[file normalize $library]" \
        --netlist_path $folder -o $folder [file normalize $schematic] </dev/null 2>@1} output options]
    if {$code} {
        set status [lindex [dict get $options -errorcode] 2]
        set lines [split [string trim $output] \n]
        set first [lsearch -inline -regexp $lines {(?i)error|not found}]
        if {$first eq {}} {
            set first [lindex $lines end]
        }
        error "testbench: xschem exited $status on [file tail $schematic]: $first"
    }
    if {![file exists $netlist]} {
        error "testbench: xschem wrote no netlist for [file tail $schematic]"
    }
    return $netlist
}

proc testbench::text {path} {
    return [ngspice::read_text $path "testbench: "]
}

# Lines of a netlist with each .include replaced by the file it names
proc testbench::expand {cell path} {
    set lines {}
    foreach line [split [text $path] \n] {
        if {[regexp -nocase {^\s*\.include\s+"?([^"]+?)"?\s*$} $line -> included]} {
            set included [file join [file dirname $path] $included]
            if {![file readable $included]} {
                error "testbench: $cell: the netlist includes $included, which can't be read"
            }
            lappend lines {*}[split [text $included] \n]
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# Check the netlist of a testbench against the cell's own netlist
#
# The testbench must call x1 with the ports in the cell's order, define the cell
# exactly once, leave no subcircuit empty and hold every device line of the cell.
proc testbench::check {netlist cell reference} {
    set ports [lindex [ports $reference $cell] 1]

    # device lines of every subcircuit of the cell's own netlist
    set devices [dict create]
    set owner {}
    set count 0
    foreach line [split [text $reference] \n] {
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> owner]} continue
        if {$owner ne {} && [regexp -nocase {^x} $line]} {
            dict lappend devices $owner [string trim $line]
            incr count
        }
    }
    if {!$count} {
        error "testbench: $cell: $reference holds no device line"
    }

    # join continued lines, then find missing symbols and the call of x1
    set logical {}
    foreach line [split [text $netlist] \n] {
        if {[string match "+*" $line] && [llength $logical]} {
            lset logical end "[lindex $logical end] [string range $line 1 end]"
        } else {
            lappend logical $line
        }
    }
    set call {}
    foreach line $logical {
        if {[string match "*IS MISSING*" $line]} {
            error "testbench: $cell: xschem did not find a symbol: [string trim $line {* }]"
        }
        if {[regexp {^x1\s} $line]} {
            set call [regexp -all -inline {\S+} $line]
        }
    }
    if {$call eq {}} {
        error "testbench: $cell: the netlist has no call of x1"
    }
    if {[lrange $call 1 end-1] ne $ports || [lindex $call end] ne $cell} {
        error "testbench: $cell: x1 is called as '[join $call]', against the ports [join $ports]"
    }

    # collect the body of every subcircuit
    set lines [expand $cell $netlist]
    set bodies [dict create]
    set name {}
    foreach line $lines {
        set line [string trim $line]
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> opened]} {
            if {[dict exists $bodies $opened]} {
                error "testbench: $cell: $opened is defined twice"
            }
            set name $opened
            dict set bodies $name {}
        } elseif {[regexp -nocase {^\.ends} $line]} {
            if {$name eq {}} {
                error "testbench: $cell: .ends without .subckt"
            }
            if {[dict get $bodies $name] eq {}} {
                error "testbench: $cell: subcircuit $name is empty"
            }
            set name {}
        } elseif {$name ne {} && $line ne {} && ![string match {\**} $line]} {
            dict lappend bodies $name $line
        }
    }
    if {$name ne {}} {
        error "testbench: $cell: subcircuit $name has no .ends"
    }
    if {![dict exists $bodies $cell]} {
        error "testbench: $cell: the netlist does not define $cell"
    }
    dict for {owner lines} $devices {
        if {![dict exists $bodies $owner]} {
            error "testbench: $cell: the netlist does not define $owner"
        }
        foreach device $lines {
            if {$device ni [dict get $bodies $owner]} {
                error "testbench: $cell: the netlist lacks the device '$device'"
            }
        }
    }
    return "testbench: $cell: pass, $count devices"
}

# Name and ports of a netlist's subcircuit, the first where no name is given
proc testbench::ports {path {cell {}}} {
    foreach line [split [text $path] \n] {
        if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $line -> name ports] && ($cell eq {} || $name eq $cell)} {
            return [list $name [regexp -all -inline {\S+} $ports]]
        }
    }
    error "testbench: no .subckt [expr {$cell eq {} ? {} : "$cell "}]in $path"
}
