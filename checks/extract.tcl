# Flat extraction of one cell in batch Magic

source [file join [file dirname [file normalize [info script]]] flatten.tcl]

# Flatten and extract into a scratch folder, then move both files into place
#
# The files are renamed only once both exist, so a failed run leaves an earlier
# extraction as it was.
proc matching::extract_to {path folder} {
    set cell [file rootname [file tail $path]]
    set folder [file normalize $folder]
    set scratch [file join $folder .extract_[pid]]
    file delete -force $scratch
    file mkdir $scratch
    try {
        lassign [flatten $path $scratch ${cell}_flat extract] status result
        if {$status} {
            return [list $status $result]
        }
        foreach suffix {mag ext} {
            file rename -force [file join $scratch ${cell}_flat.$suffix] [file join $folder ${cell}_flat.$suffix]
        }
        set devices [llength [lindex $result 1]]
        return [list 0 [list "extract: $cell: $devices devices in [file join $folder ${cell}_flat.ext]"]]
    } finally {
        file delete -force $scratch
    }
}

matching::main extract EXTRACT_CELL EXTRACT_DIR matching::extract_to
