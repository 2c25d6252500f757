# Hand check of mirror_n, and two broken copies that it must catch
#
# Run after `signoff extract signoff/modmatch.toml mirror_n`. mirror_n is 1:4, so
# 10 uA into IN gives 40 uA out of OUT by hand.

source [file join [file dirname [info script]] hand.tcl]
source [file join [file dirname [info script]] report.tcl]

set deck tests/cases/mirror_n_hand.spice
set extracted build/extracted/mirror_n.spice

# Write a copy of the extracted netlist with a change made to its text
proc broken_copy {name pattern replacement} {
    global extracted
    set channel [open $extracted]
    set text [read $channel]
    close $channel
    set changed [regsub -all -line $pattern $text $replacement text]
    if {$changed == 0} {
        error "hand: the $name copy changed nothing"
    }
    set path [file join build hand $name.spice]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# the cell as extracted
if {[catch {hand::run $deck $extracted iout_ua 40 2} line]} {
    report 0 $line
} else {
    puts $line
    report [string match "hand: pass*" $line] "mirror_n gives 40 uA within 2 %"
}

# input and output swapped, so the ratio is 4:1
set copy [broken_copy swapped {^(\.subckt mirror_n) IN OUT} {\1 OUT IN}]
catch {hand::run $deck $copy iout_ua 40 2} line
puts $line
report [string match "hand: FAIL*" $line] "a swapped ratio is caught"

# output cascode dropped, so the output source's drain sits at OUT
set copy [broken_copy dropped {\mxb\M} OUT]
catch {hand::run $deck $copy iout_ua 40 2} line
puts $line
report [string match "hand: FAIL*" $line] "a dropped output cascode is caught"

finish
