# Gradient-only linearity of an extracted array

source [file join [file dirname [file normalize [info script]]] gradient_core.tcl]

proc gradient::read_text {path} {
    if {![file isfile $path]} {
        fail "$path does not exist"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Read a flattened layout and its extraction, and return the report lines
proc gradient::main {arguments} {
    if {[llength $arguments] < 2 || [llength $arguments] % 2} {
        fail "give FLAT.mag FLAT.ext and then -unary, -binary, -reference, -bias, -output, -g1, -g2, -step or -positions with a value each"
    }
    set arguments [lassign $arguments magfile extfile]
    set option [dict create -unary {} -binary {} -reference REF -bias VB -output {} -g1 0.02 -g2 0.01 -step 15 -positions {}]
    foreach {name value} $arguments {
        if {![dict exists $option $name]} {
            fail "$name is not an option; the options are [join [dict keys $option] {, }]"
        }
        dict set option $name $value
    }
    set unary [dict get $option -unary]
    set binary [dict get $option -binary]
    set magtext [read_text $magfile]
    if {[catch {matching::parse_mag $magtext} layout]} {
        fail "$magfile $layout"
    }
    set text [read_text $extfile]
    if {[catch {matching::parse_ext $text} devices]} {
        fail "$extfile $devices"
    }
    if {[catch {ports $text} ports]} {
        fail "$extfile $ports"
    }
    set fingers [trace $layout $devices $ports [dict get $option -bias] [dict get $option -output]]
    set angles [evaluate $fingers $unary $binary [dict get $option -reference] \
        [dict get $option -g1] [dict get $option -g2] [dict get $option -step]]

    set per [unit_fingers [counts $fingers] [sizes $unary $binary]]
    set lines [list "[llength $fingers] unit-source fingers, [plural $per finger] a unit,\
        unary [expr {[llength $unary] ? $unary : "none"}],\
        binary [expr {[llength $binary] ? $binary : "none"}],\
        g1 [dict get $option -g1] g2 [dict get $option -g2], worst angle first"]
    foreach angle $angles {
        lassign $angle degrees inl dnl
        lappend lines [format "angle %g inl_lsb %.4f dnl_lsb %.4f" $degrees $inl $dnl]
    }

    # centroid of each group, in finger pitches from the centre
    set pitch [finger_pitch $fingers]
    foreach entry [centroids $fingers] {
        lassign $entry port dx dy
        lappend lines [format "centroid %s dx %.3f dy %.3f finger pitches" $port [expr {$dx / $pitch}] [expr {$dy / $pitch}]]
    }

    # every finger's place, for the study's yield link
    set path [dict get $option -positions]
    if {$path ne {}} {
        set cell [regsub {_flat$} [file rootname [file tail $extfile]] {}]
        set header [list "# Written by checks/gradient.tcl -positions from [file tail $extfile], do not edit" \
            [format "positions cell %s fingers %d per %d g1 %s g2 %s step %s reference %s" $cell [llength $fingers] \
                $per [dict get $option -g1] [dict get $option -g2] [dict get $option -step] [dict get $option -reference]] \
            "unary [join $unary]" "binary [join $binary]"]
        set text [join [positions $fingers $header] \n]\n
        set temporary $path.new
        if {[catch {
            set channel [open $temporary w]
            puts -nonewline $channel $text
            close $channel
            file rename -force $temporary $path
        } message]} {
            file delete -force $temporary
            fail "the position file $path can't be written: $message"
        }
        lappend lines "wrote the place of [llength $fingers] fingers to $path"
    }

    set worstdnl [worst_dnl $angles]
    lappend lines [format "inl_lsb %.4f at %g degrees, dnl_lsb %.4f at %g degrees" \
        [lindex $angles 0 1] [lindex $angles 0 0] [lindex $worstdnl 2] [lindex $worstdnl 0]]
    return $lines
}

set cell [regsub {_flat$} [file rootname [file tail [lindex $argv 0]]] {}]
if {[catch {gradient::main $argv} lines options]} {
    if {[dict get $options -errorcode] ne "GRADIENT"} {
        set lines "internal error: [lindex [split $lines \n] 0]"
    }
    puts "gradient: $cell: $lines"
    exit 2
}
foreach line $lines {
    puts "gradient: $cell: $line"
}
