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

# Extract the cell into a scratch folder, then move the results into place
#
# The files are renamed only once both exist, so a failed run leaves an earlier
# extraction as it was.
proc irdrop::extract_to {path folder} {
    set cell [file rootname [file tail $path]]
    set folder [file normalize $folder]
    set scratch [file join $folder .irdrop_[pid]]
    file delete -force $scratch
    file mkdir $scratch
    set here [pwd]
    try {
        lassign [matching::flatten $path $scratch ${cell}_flat irdrop] status result
        if {$status} {
            return [list $status $result]
        }
        cd $scratch
        set channel [open ${cell}_flat.mag]
        set text [own_labels [read $channel]]
        close $channel
        set channel [open ${cell}_ports.mag w]
        puts -nonewline $channel $text
        close $channel
        if {[catch {extract_rc ${cell}_ports ${cell}_rc.spice} message]} {
            return [list 2 [list "irdrop: $cell: Magic could not extract it with resistance ([lindex [split $message \n] 0])"]]
        }
        set files [list ${cell}_rc.spice ${cell}_ports.res.ext ${cell}_ports.ext]
        foreach name $files {
            if {![file exists $name]} {
                return [list 2 [list "irdrop: $cell: Magic wrote no $name"]]
            }
        }
        foreach name $files {
            file rename -force [file join $scratch $name] [file join $folder $name]
        }
        return [list 0 [list "irdrop: $cell: resistance extraction in [file join $folder ${cell}_rc.spice]"]]
    } finally {
        cd $here
        file delete -force $scratch
    }
}

matching::main irdrop IRDROP_CELL IRDROP_DIR irdrop::extract_to
