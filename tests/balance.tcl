# Capacitance of one net by hand, from an extracted netlist and an operating point
#
# Needs checks/ngspice.tcl, which hand.tcl sources.

namespace eval balance {
    variable matrix {cgg cgd cgs cgb cdg cdd cds cdb csg csd css csb cbg cbd cbs cbb}
    variable extra {capbd capbs cgdo cgso vds}
}

# Sum the capacitors of a netlist that have one end on the net, in F
proc balance::wiring {text net} {
    set total 0.0
    foreach line [split $text \n] {
        if {![string match {[Cc]*} $line]} continue
        if {![regexp {^\S+\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $line -> a b value] || ![ngspice::number $value]} {
            error "balance: can't read the capacitor line '$line'"
        }
        if {($a eq $net) != ($b eq $net)} {
            set total [expr {$total + $value}]
        }
    }
    return $total
}

# Devices of a netlist as {name d g s b model}
proc balance::devices {text} {
    set devices {}
    foreach line [split $text \n] {
        if {![string match {[Xx]*} $line]} continue
        set fields [regexp -inline -all {\S+} $line]
        if {[llength $fields] < 6 || ![string match sky130_fd_pr__* [lindex $fields 5]]} {
            error "balance: can't read the device line '$line'"
        }
        lappend devices [lrange $fields 0 5]
    }
    if {![llength $devices]} {
        error "balance: the netlist holds no device"
    }
    return $devices
}

# ngspice lines that print every figure of every device of instance xdut
proc balance::print_lines {devices} {
    variable matrix
    variable extra
    set lines {}
    foreach device $devices {
        lassign $device name d g s b model
        foreach figure [concat $matrix $extra] {
            lappend lines "print @m.xdut.[string tolower $name].m$model\[$figure\]"
        }
    }
    return $lines
}

# Read the printed figures into a dict of device name, figure and value
proc balance::op_values {output devices} {
    variable matrix
    variable extra
    set values [dict create]
    foreach line [split $output \n] {
        if {[regexp {^@m\.xdut\.(\S+?)\.m\S+\[(\w+)\]\s*=\s*(\S+)\s*$} $line -> name figure value]} {
            if {![ngspice::number $value]} {
                error "balance: $name $figure = '$value' is not a number"
            }
            dict set values $name $figure $value
        }
    }
    foreach device $devices {
        set name [string tolower [lindex $device 0]]
        foreach figure [concat $matrix $extra] {
            if {![dict exists $values $name $figure]} {
                error "balance: $figure of $name was not printed"
            }
        }
    }
    return $values
}

# Capacitance that one device adds to a net, in F
#
# ngspice gives the intrinsic matrix in the device's own frame, in which source and
# drain trade places when the device conducts backwards (vds below 0 for an nfet).
# Junction and overlap capacitances count where the body or gate is on another net.
proc balance::device_cap {device values net} {
    lassign $device name d g s b model
    set own [dict get $values [string tolower $name]]
    set nets [dict create d $d g $g s $s b $b]
    set backwards [expr {[string match *pfet* $model] ? [dict get $own vds] > 0 : [dict get $own vds] < 0}]
    set frame [expr {$backwards ? {d s s d g g b b} : {d d s s g g b b}}]
    set on [lmap terminal {d g s b} {expr {[dict get $nets $terminal] eq $net ? $terminal : [continue]}}]
    set total 0.0
    foreach i $on {
        foreach j $on {
            set figure c[dict get $frame $i][dict get $frame $j]
            set total [expr {$total + [dict get $own $figure]}]
        }
    }
    foreach terminal {d s} junction {capbd capbs} overlap {cgdo cgso} {
        if {$terminal ni $on} continue
        if {$b ne $net} {
            set total [expr {$total + [dict get $own $junction]}]
        }
        if {$g ne $net} {
            set total [expr {$total + [dict get $own $overlap]}]
        }
    }
    return $total
}
