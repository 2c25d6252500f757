# Tap reach against the kit's Magic rules

source [file join [file dirname [info script]] helpers.tcl]

set scratch [file join [tcltest::temporaryDirectory] reach_kit]
file delete -force $scratch
file mkdir $scratch

# Draw every case in one Magic run, and return {measure errors} of each by cell name
proc reach_kit_run {cases} {
    global root scratch
    set lines [list {package require modmatch} [list source [file join $root tests cases reach_kit.tcl]] [list cd $scratch]]
    foreach case $cases {
        lappend lines [list modmatch::guard [concat reach_kit_case $case]]
    }
    lappend lines {quit -noprompt}
    set path [file join $scratch run.tcl]
    modmatch::write_text $path [join $lines \n]\n
    lassign [magic_file $path] status output
    if {$status} {
        error "Magic failed: [join [lsearch -all -inline [split $output \n] modmatch:*] {; }]"
    }
    set result [dict create]
    foreach line [split $output \n] {
        if {[regexp {^reach_kit (\S+) (-?\d+) (\d+)$} $line -> cell measure errors]} {
            dict set result $cell [list $measure $errors]
        }
    }
    foreach case $cases {
        if {![dict exists $result [lindex $case 0]]} {
            error "Magic printed no result for [lindex $case 0]"
        }
    }
    return $result
}

puts "running Magic's full rules on eleven tap reach cases"
set kit [reach_kit_run {
    {n_limit n straight 15000}
    {n_past n straight 15005}
    {p_limit p straight 15000}
    {p_past p straight 15005}
    {square_limit n square 15000}
    {square_past_x n square 15000 5}
    {square_past_y n square 15005}
    {n_near n straight 5000}
    {shared_limit n shared 15000 15000}
    {shared_past_above n shared 15005 14000}
    {shared_past_below n shared 14000 15005}
}]

test reach-kit-n-limit "n-diffusion 15 um from a p-tap contact's centre line passes LU.2, as the generator measures it" -body {
    dict get $kit n_limit
} -result {15000 0}

test reach-kit-n-past "n-diffusion 15.005 um from it fails LU.2, as the generator measures it" -body {
    set result [dict get $kit n_past]
    list [lindex $result 0] [expr {[lindex $result 1] > 0}]
} -result {15005 1}

test reach-kit-p-limit "p-diffusion 15 um from an n-tap contact's centre line passes LU.3" -body {
    dict get $kit p_limit
} -result {15000 0}

test reach-kit-p-past "p-diffusion 15.005 um from it fails LU.3" -body {
    set result [dict get $kit p_past]
    list [lindex $result 0] [expr {[lindex $result 1] > 0}]
} -result {15005 1}

test reach-kit-square "a corner 15 um along x and y from a lone contact, 21 um in a straight line, passes LU.2" -body {
    dict get $kit square_limit
} -result {15000 0}

test reach-kit-square-past-x "the same corner 5 nm further along x fails LU.2" -body {
    set result [dict get $kit square_past_x]
    list [lindex $result 0] [expr {[lindex $result 1] > 0}]
} -result {15005 1}

test reach-kit-square-past-y "the same corner 5 nm further along y fails LU.2" -body {
    set result [dict get $kit square_past_y]
    list [lindex $result 0] [expr {[lindex $result 1] > 0}]
} -result {15005 1}

test reach-kit-near "diffusion well inside the reach passes" -body {
    dict get $kit n_near
} -result {5000 0}

test reach-kit-shared-limit "n-diffusion 15 um from a shared strip's contacts on both sides passes LU.2" -body {
    dict get $kit shared_limit
} -result {15000 0}

test reach-kit-shared-above "diffusion 15.005 um above a shared strip fails LU.2, with the other side 14 um below" -body {
    set result [dict get $kit shared_past_above]
    list [lindex $result 0] [expr {[lindex $result 1] > 0}]
} -result {15005 1}

test reach-kit-shared-below "diffusion 15.005 um below a shared strip fails LU.2, with the other side 14 um above" -body {
    set result [dict get $kit shared_past_below]
    list [lindex $result 0] [expr {[lindex $result 1] > 0}]
} -result {15005 1}

test reach-kit-tech "the kit's Magic rules grow each tap contact by 14.915 um, lu.2 less half a contact" -body {
    set path [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.tech]
    set lines [split [read_file $path] \n]
    set totals {}
    foreach name {ptap_reach ntap_reach} {
        set start [lsearch -regexp $lines "^\\s*templayer\\s+$name\\s"]
        if {$start < 0} {
            error "no 'templayer $name' in $path"
        }
        set total 0
        foreach line [lrange $lines [expr {$start + 1}] end] {
            if {[regexp {^\s*templayer\s} $line]} break
            if {[regexp {^\s*grow\s+(\d+)\s*$} $line -> amount]} {
                incr total $amount
            }
        }
        lappend totals $total
    }
    list $totals [expr {[modmatch::rules::nm lu.2] - [modmatch::rules::nm licon.1] / 2}]
} -result {{14915 14915} 14915}

file delete -force $scratch
cleanupTests
