# dac8 build tests

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# Run the dac8 build on a unit file into a build folder that holds an earlier view
#
# Returns the exit status, the dac8 lines on the output, and whether the earlier
# view is still there as it was.
proc build_with {text {script array}} {
    global root
    set folder [file join [tcltest::temporaryDirectory] dac8_[clock clicks]]
    file mkdir [file join $folder build mag]
    set unit [file join $folder unit_size.tcl]
    if {$text ne {}} {
        set channel [open $unit w]
        puts -nonewline $channel $text
        close $channel
    }
    set earlier [file join $folder build mag dac8_array.mag]
    set channel [open $earlier w]
    puts $channel "an earlier view"
    close $channel
    lassign [magic_file [file join $root dac8 $script.tcl] MODMATCH_BUILD=[file join $folder build] DAC8_UNIT=$unit] status output
    set lines [lmap line [split $output \n] {expr {[string match dac8:* $line] ? $line : [continue]}}]
    set kept [expr {[read_file $earlier] eq "an earlier view\n"}]
    set extra [glob -nocomplain -directory [file join $folder build mag] *]
    file delete -force $folder
    return [list $status $lines $kept [llength $extra]]
}

proc unit_text {unit {target 1.7425} {more {}}} {
    return "set unit_size \[dict create unit [list $unit] target_pct $target $more\]\n"
}

# Check a refusal: exit 1, the one error line after the unit line, the earlier view kept
proc refused {result pattern} {
    lassign $result status lines kept count
    set errors [lsearch -all -inline -not -regexp $lines {^dac8: (unit|bias diode) }]
    expr {$status == 1 && [llength $errors] == 1 && [string match $pattern [lindex $errors 0]] && $kept && $count == 1}
}

test unit-missing "a missing unit file stops the build with one line" -body {
    refused [build_with {}] "dac8: the unit file * does not exist; run make unit"
} -result 1

test unit-garbled "a unit file that is not Tcl stops the build" -body {
    refused [build_with "set unit_size \[dict create unit \{w 3.6 l 3.7 nf 2\n"] "dac8: the unit file * can't be read as the Tcl dict unit_size"
} -result 1

test unit-no-dict "a unit file without the dict stops the build" -body {
    refused [build_with "set other 1\n"] "dac8: the unit file * can't be read as the Tcl dict unit_size"
} -result 1

test unit-no-target "a unit file without the target stops the build" -body {
    refused [build_with "set unit_size \[dict create unit {w 3.6 l 3.7 nf 2}\]\n"] "dac8: the unit file * gives no target_pct"
} -result 1

test unit-odd-fingers "an odd count of fingers stops the build" -body {
    refused [build_with [unit_text {w 3.6 l 3.7 nf 3}]] "dac8: the unit file's nf '3' is not an even count of fingers from 2 to 16"
} -result 1

test unit-narrow-finger "fingers just under 0.42 um stop the build" -body {
    refused [build_with [unit_text {w 0.835 l 3.7 nf 2}]] "dac8: the unit file's fingers are 0.4175 um wide, outside 0.42 to 10 um"
} -result 1

test unit-short "a length just under 0.15 um stops the build" -body {
    refused [build_with [unit_text {w 3.6 l 0.145 nf 2}]] "dac8: the unit file's l '0.145' is outside 0.15 to 20 um"
} -result 1

test unit-long "a length just over 20 um stops the build" -body {
    refused [build_with [unit_text {w 3.6 l 20.05 nf 2}]] "dac8: the unit file's l '20.05' is outside 0.15 to 20 um"
} -result 1

test unit-word "a size that is no number stops the build" -body {
    refused [build_with [unit_text {w wide l 3.7 nf 2}]] "dac8: the unit file's w 'wide' is not a positive number"
} -result 1

test unit-extra-size "a unit with a cascode size stops the build" -body {
    refused [build_with [unit_text {w 3.6 l 3.7 nf 2 wc 1}]] "dac8: the unit file's unit * is not the three sizes w, l and nf"
} -result 1

test unit-target "a target that is no percentage stops the build" -body {
    refused [build_with [unit_text {w 3.6 l 3.7 nf 2} 0]] "dac8: the unit file's target_pct '0' is not a percentage"
} -result 1

test unit-valid "the study's unit builds and replaces the earlier view" -body {
    lassign [build_with [unit_text {w 3.6 l 3.7 nf 2}]] status lines kept count
    list $status [lindex $lines end] $kept $count
} -match glob -result {0 {dac8: wrote dac8_array and its cells to *} 0 8}

test bias-no-diode "a unit file without the diode stops the bias build" -body {
    refused [build_with [unit_text {w 3.6 l 3.7 nf 2}] bias] "dac8: the unit file * gives no diode"
} -result 1

test bias-halves "a diode of three halves stops the bias build" -body {
    refused [build_with [unit_text {w 3.6 l 3.7 nf 2} 1.7425 {diode {w 0.42 l 18 halves 3}}] bias] \
        "dac8: the unit file's diode has 3 halves, and its pair draws two"
} -result 1

test bias-short-diode "a diode just under 0.15 um long stops the bias build" -body {
    refused [build_with [unit_text {w 3.6 l 3.7 nf 2} 1.7425 {diode {w 0.42 l 0.145}}] bias] \
        "dac8: the unit file's diode l '0.145' is outside 0.15 to 100 um"
} -result 1

test block-unbuilt "the block stops with one line where its cells are not built" -body {
    set folder [file join [tcltest::temporaryDirectory] dac8_block_[clock clicks]]
    file mkdir [file join $folder mag]
    lassign [magic_file [file join $root dac8 block.tcl] MODMATCH_BUILD=$folder] status output
    set lines [lmap line [split $output \n] {expr {[string match dac8:* $line] ? $line : [continue]}}]
    set made [glob -nocomplain -directory [file join $folder mag] *]
    file delete -force $folder
    list $status $lines $made
} -match glob -result {1 {{dac8: dac8_array is not built in *; build it first}} {}}

test bias-no-mirror "a unit file without the pfet mirror stops the bias build" -body {
    refused [build_with [unit_text {w 3.6 l 3.7 nf 2} 1.7425 {diode {w 0.42 l 18 halves 2}}] bias] \
        "dac8: the unit file * gives no mirror"
} -result 1
