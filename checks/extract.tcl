# Flat extraction of one cell in batch Magic

source [file join [file dirname [file normalize [info script]]] flatten.tcl]

# Report of a flat extraction, and its flattened layout and .ext to keep
proc matching::flat_files {cell result folder} {
    set devices [llength [lindex $result 1]]
    return [list 0 [list "extract: $cell: $devices devices in [file join $folder ${cell}_flat.ext]"] \
        [list ${cell}_flat.mag ${cell}_flat.ext]]
}

matching::main extract EXTRACT_CELL EXTRACT_DIR matching::flat_files
