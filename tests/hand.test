# Hand check judging

source [file join [file dirname [info script]] helpers.tcl]
source [file join [file dirname [info script]] hand.tcl]

proc verdict {value} {
    lindex [hand::judge iout_ua $value 40 2] 1
}

test hand-inside-high "40.79 uA is within 2 % of 40 uA" -body {
    verdict 40.79
} -result pass

test hand-past-high "40.81 uA is just past 2 % above 40 uA" -body {
    verdict 40.81
} -result FAIL

test hand-inside-low "39.21 uA is within 2 % of 40 uA" -body {
    verdict 39.21
} -result pass

test hand-past-low "39.19 uA is just past 2 % below 40 uA" -body {
    verdict 39.19
} -result FAIL

test hand-sign "the error is signed, so a low figure reads negative" -body {
    string match {*-50.000 %*} [hand::judge iout_ua 20 40 2]
} -result 1

test hand-bad-expected "a hand value of zero is refused" -body {
    hand::judge iout_ua 40 0 2
} -returnCodes error -match glob -result {hand: the expected '0' *}

test hand-figure "a figure is read from its line among others" -body {
    hand::figure "Doing analysis\niout_ua = 3.999971e+01\nNote: done" iout_ua
} -result 3.999971e+01

test hand-figure-missing "a figure that was not printed fails" -body {
    hand::figure "iout = 4e-05\n" iout_ua
} -returnCodes error -result {hand: iout_ua was not printed}

test hand-figure-twice "a figure printed twice fails" -body {
    hand::figure "iout_ua = 40\niout_ua = 41\n" iout_ua
} -returnCodes error -result {hand: iout_ua was printed 2 times}

test hand-figure-garbled "a figure that is not a number fails" -body {
    hand::figure "iout_ua = 4.0e+0x1\n" iout_ua
} -returnCodes error -result {hand: iout_ua = '4.0e+0x1' is not a number}

test hand-figure-nan "a figure printed as nan fails" -body {
    hand::figure "iout_ua = nan\n" iout_ua
} -returnCodes error -result {hand: iout_ua = 'nan' is not a number}

test hand-error-line "an ngspice error line fails the run" -body {
    hand::errors "Circuit: x\nError: unknown subckt: xdut in out\n"
} -returnCodes error -match glob -result {hand: ngspice: Error: unknown subckt*}

test hand-missing-netlist "a missing netlist fails before ngspice runs" -body {
    hand::run [file join $root tests cases mirror_n_hand.spice] /nonexistent/mirror_n.spice iout_ua 40 2
} -returnCodes error -result {hand: /nonexistent/mirror_n.spice can't be read}

test hand-missing-deck "a missing deck fails before ngspice runs" -body {
    hand::run /nonexistent/deck.spice [file join $root tests cases mirror_n_hand.spice] iout_ua 40 2
} -returnCodes error -result {hand: /nonexistent/deck.spice can't be read}

cleanupTests
