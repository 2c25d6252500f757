# Matching rule check in batch Magic

source [file join [file dirname [file normalize [info script]]] matching_core.tcl]

proc matching::read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Flatten, extract and check one .mag file, and return the status and lines
proc matching::run {path} {
    set cell [file rootname [file tail $path]]
    set said [list apply {{cell text} {list 2 [list "matching: $cell: $text"]}} $cell]

    # read the file before Magic does, because Magic makes an empty cell of a missing or garbled one
    if {![file exists $path]} {
        return [{*}$said "$path does not exist"]
    }
    if {![file isfile $path] || ![file readable $path]} {
        return [{*}$said "$path is not a readable file"]
    }
    if {[catch {read_text $path} text]} {
        return [{*}$said "$path can't be read ($text)"]
    }
    if {[catch {parse_mag $text 1} layout]} {
        return [{*}$said "$path $layout"]
    }
    if {[dict get $layout tech] ne [magic::tech name]} {
        return [{*}$said "$path is drawn for [dict get $layout tech], and Magic runs [magic::tech name]"]
    }

    # find every subcell beside the cell, because Magic puts an empty cell in place of a missing one
    set folder [file dirname $path]
    set pending [dict get $layout uses]
    set seen {}
    while {[llength $pending]} {
        set pending [lassign $pending name]
        if {$name in $seen} continue
        lappend seen $name
        set child [file join $folder $name.mag]
        if {![file isfile $child]} {
            return [{*}$said "$path uses the subcell $name, and $child does not exist"]
        }
        if {[catch {parse_mag [read_text $child] 1} parsed]} {
            return [{*}$said "its subcell $child $parsed"]
        }
        lappend pending {*}[dict get $parsed uses]
    }

    # flatten into a scratch folder, never next to the input
    set base [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
    set index 0
    while {[file exists [set scratch [file join $base matching_[pid]_$index]]]} {
        incr index
    }
    set flat matching_flat
    set here [pwd]
    file mkdir $scratch
    try {
        foreach {step script} [list \
            load [list apply {{path} {
                # expand the subcells, because flatten copies an unread one only inside its stored box
                magic::load $path
                magic::select top cell
                magic::expand
                magic::select clear
            }} [file normalize $path]] \
            flatten [list magic::flatten $flat] \
            save [list apply {{flat scratch} {
                magic::load $flat
                magic::save [file join $scratch $flat]
            }} $flat $scratch] \
            extract [list apply {{scratch} {
                cd $scratch
                magic::extract no all
                magic::extract all
            }} $scratch]] {
            if {[catch $script message]} {
                return [{*}$said "Magic could not $step it ([lindex [split $message \n] 0])"]
            }
        }
        cd $here

        # read back the flattened layout and its devices
        set saved [file join $scratch $flat.mag]
        if {![file exists $saved]} {
            return [{*}$said "Magic saved no flattened copy of it"]
        }
        if {[catch {parse_mag [read_text $saved]} flattened]} {
            return [{*}$said "its flattened copy $flattened"]
        }
        if {[dict get $flattened rects] == 0} {
            return [{*}$said "$path holds no geometry once loaded"]
        }
        set extracted [file join $scratch $flat.ext]
        if {![file exists $extracted]} {
            return [{*}$said "Magic wrote no .ext for it"]
        }
        if {[catch {parse_ext [read_text $extracted]} devices]} {
            return [{*}$said "its .ext $devices"]
        }
        return [check $cell $flattened $devices [magic::cif scale out]]
    } finally {
        cd $here
        file delete -force $scratch
    }
}

if {![info exists ::env(MATCHING_CELL)]} {
    puts "matching: set MATCHING_CELL to the .mag file to check"
    exit 2
}

# turn an error of the check itself into one line, because Magic would carry on and exit 0
magic::drc off
if {[catch {matching::run $::env(MATCHING_CELL)} result]} {
    set cell [file rootname [file tail $::env(MATCHING_CELL)]]
    set result [list 2 [list "matching: $cell: internal error: [lindex [split $result \n] 0]"]]
}
lassign $result status lines
foreach line $lines {
    puts $line
}
exit $status
