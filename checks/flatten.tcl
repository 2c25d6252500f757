# Flattening and extraction in batch Magic

source [file join [file dirname [file normalize [info script]]] matching_core.tcl]

proc matching::read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Run a script that returns a status and report lines, print them, and exit with the status
#
# An error of the script itself becomes one line with status 2, because Magic would
# carry on after it and exit 0.
proc matching::finish {prefix path script} {
    magic::drc off
    if {[catch {uplevel #0 $script} result]} {
        set cell [file rootname [file tail $path]]
        set result [list 2 [list "$prefix: $cell: internal error: [lindex [split $result \n] 0]"]]
    }
    lassign $result status lines
    foreach line $lines {
        puts $line
    }
    exit $status
}

# Flatten the .mag file that CELLVAR names, run a step on it, and keep its files in the folder of DIRVAR
#
# A missing variable stops the script with one line. The step runs in a scratch
# folder, gets the cell's name, flatten's result and the folder, and returns a
# status, report lines and the files to keep. Those are renamed into the folder only
# once all of them exist, so a failed run leaves an earlier result as it was.
proc matching::main {prefix cellvar dirvar step} {
    foreach name [list $cellvar $dirvar] {
        if {![info exists ::env($name)]} {
            puts "$prefix: set $cellvar to the .mag file and $dirvar to the folder for the results"
            exit 2
        }
    }
    finish $prefix $::env($cellvar) [list matching::in_scratch $prefix $::env($cellvar) $::env($dirvar) $step]
}

proc matching::in_scratch {prefix path folder step} {
    set cell [file rootname [file tail $path]]
    file mkdir $folder
    set folder [file normalize $folder]
    set scratch [file join $folder .${prefix}_[pid]]
    file delete -force $scratch
    file mkdir $scratch
    set here [pwd]
    try {
        lassign [flatten $path $scratch ${cell}_flat $prefix] status result
        if {$status} {
            return [list $status $result]
        }
        cd $scratch
        lassign [{*}$step $cell $result $folder] status lines files
        if {$status} {
            return [list $status $lines]
        }
        foreach name $files {
            if {![file exists $name]} {
                return [list 2 [list "$prefix: $cell: Magic wrote no $name"]]
            }
        }
        foreach name $files {
            file rename -force $name [file join $folder $name]
        }
        return [list 0 $lines]
    } finally {
        cd $here
        file delete -force $scratch
    }
}

# Flatten one .mag file into a folder as the cell flat, and extract it there
#
# Returns 0 with the parsed flattened layout and its devices, or 2 with one
# report line that starts with the prefix. The files stay in the folder as
# flat.mag and flat.ext.
proc matching::flatten {path folder flat {prefix matching}} {
    set cell [file rootname [file tail $path]]
    set said [list apply {{prefix cell text} {list 2 [list "$prefix: $cell: $text"]}} $prefix $cell]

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
    set source [file dirname $path]
    set pending [dict get $layout uses]
    set seen {}
    while {[llength $pending]} {
        set pending [lassign $pending name]
        if {$name in $seen} continue
        lappend seen $name
        set child [file join $source $name.mag]
        if {![file isfile $child]} {
            return [{*}$said "$path uses the subcell $name, and $child does not exist"]
        }
        if {[catch {parse_mag [read_text $child] 1} parsed]} {
            return [{*}$said "its subcell $child $parsed"]
        }
        lappend pending {*}[dict get $parsed uses]
    }

    set here [pwd]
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
            save [list apply {{flat folder} {
                magic::load $flat
                magic::save [file join $folder $flat]
            }} $flat $folder] \
            extract [list apply {{folder} {
                cd $folder
                magic::extract no all
                magic::extract all
            }} $folder]] {
            if {[catch $script message]} {
                return [{*}$said "Magic could not $step it ([lindex [split $message \n] 0])"]
            }
        }
    } finally {
        cd $here
    }

    # read back the flattened layout and its devices
    set saved [file join $folder $flat.mag]
    if {![file exists $saved]} {
        return [{*}$said "Magic saved no flattened copy of it"]
    }
    if {[catch {parse_mag [read_text $saved]} flattened]} {
        return [{*}$said "its flattened copy $flattened"]
    }
    if {[dict get $flattened rects] == 0} {
        return [{*}$said "$path holds no geometry once loaded"]
    }
    set extracted [file join $folder $flat.ext]
    if {![file exists $extracted]} {
        return [{*}$said "Magic wrote no .ext for it"]
    }
    if {[catch {parse_ext [read_text $extracted]} devices]} {
        return [{*}$said "its .ext $devices"]
    }
    return [list 0 [list $flattened $devices]]
}
