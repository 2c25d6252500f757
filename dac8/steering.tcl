# dac8 steering cells

namespace eval dac8 {
    # cascodes at the unit cascode's density, switches sized for settling
    variable cascode_w 1.0
    variable cascode_l 0.5
    variable switch_w 0.125
    variable switch_least 0.42
    variable switch_l 0.15
    variable reference_units 10
}

# pair options of the steering cell of a group of count units
#
# The cascode is the pair's tail, count unit widths over fingers of 2 um or less.
# The switches take 0.125 um a unit and the kit's least width below 4 units.
proc dac8::steering {count} {
    variable cascode_w
    variable cascode_l
    variable switch_w
    variable switch_least
    variable switch_l
    set switch [expr {max($switch_least, $switch_w * $count)}]
    set tail [expr {$cascode_w * $count}]
    set fingers [expr {max(2, $count / 2)}]
    return [list -device nfet_01v8 -w [format %g $switch] -l $switch_l -nf 1 -style id \
        -tail [list w [format %g $tail] l $cascode_l nf $fingers] -current $count]
}

# pair options of the reference cascode: ten unit widths, both halves joined
proc dac8::reference_cascode {} {
    variable cascode_w
    variable cascode_l
    variable reference_units
    set finger [expr {$cascode_w * $reference_units / 4.0}]
    return [list -device nfet_01v8 -w [format %g $finger] -l $cascode_l -nf 2 -style id -current $reference_units]
}
