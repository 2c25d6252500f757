# Matching rule check in batch Magic

source [file join [file dirname [file normalize [info script]]] flatten.tcl]

# Flatten, extract and check one .mag file, and return the status and lines
proc matching::run {path} {
    set cell [file rootname [file tail $path]]
    set base [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
    set index 0
    while {[file exists [set scratch [file join $base matching_[pid]_$index]]]} {
        incr index
    }
    file mkdir $scratch
    try {
        lassign [flatten $path $scratch matching_flat] status result
        if {$status} {
            return [list $status $result]
        }
        lassign $result flattened devices
        return [check $cell $flattened $devices [magic::cif scale out]]
    } finally {
        file delete -force $scratch
    }
}

if {![info exists ::env(MATCHING_CELL)]} {
    puts "matching: set MATCHING_CELL to the .mag file to check"
    exit 2
}

matching::finish matching $::env(MATCHING_CELL) {matching::run $::env(MATCHING_CELL)}
