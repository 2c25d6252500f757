# Resistance extraction for the IR-drop check, in batch Magic

source [file join [file dirname [file normalize [info script]]] flatten.tcl]

namespace eval irdrop {
    # Magic's extraction style at the kit's high-resistance corner
    variable style ngspice(hrhc)
}

# Extract the loaded cell with resistance networks and write its SPICE netlist
proc irdrop::extract_rc {cell spice} {
    variable style
    magic::load $cell
    magic::select top cell
    magic::extract style $style
    magic::extract no all
    magic::extract all
    magic::extresist simplify off
    magic::extresist all
    magic::ext2spice extresist on
    magic::ext2spice cthresh infinite
    magic::ext2spice rthresh 0
    magic::ext2spice format ngspice
    magic::ext2spice -o $spice
}

# Drop the labels that flattening copied from the subcells, and keep the cell's own
#
# Magic's resistance extraction puts a node on every label of a net and names it by
# the label, and ext2spice then merges every such node into the net's one name. A
# subcell's label would so join its place to the port by a wire of no resistance.
proc irdrop::own_labels {text} {
    set kept {}
    set skip 0
    foreach line [split $text \n] {
        if {$skip && [string match "port *" $line]} {
            continue
        }
        set skip 0
        if {[regexp {^[rf]label \S+ .* (\S+)$} $line -> name] && [string first . $name] >= 0} {
            set skip 1
            continue
        }
        lappend kept $line
    }
    return [join $kept \n]
}

# Extract the flattened cell with resistance, with its own labels alone, and name the files to keep
proc irdrop::rc_files {cell result folder} {
    set channel [open ${cell}_flat.mag]
    set text [own_labels [read $channel]]
    close $channel
    set channel [open ${cell}_ports.mag w]
    puts -nonewline $channel $text
    close $channel
    if {[catch {extract_rc ${cell}_ports ${cell}_rc.spice} message]} {
        return [list 2 [list "irdrop: $cell: Magic could not extract it with resistance ([lindex [split $message \n] 0])"]]
    }
    return [list 0 [list "irdrop: $cell: resistance extraction in [file join $folder ${cell}_rc.spice]"] \
        [list ${cell}_rc.spice ${cell}_ports.res.ext ${cell}_ports.ext]]
}

matching::main irdrop IRDROP_CELL IRDROP_DIR irdrop::rc_files
