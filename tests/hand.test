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

test hand-error-line "a failed run is named by ngspice's own error line" -body {
    hand::simulate error_line "error line\nxdut in out nothing\n.end\n"
} -returnCodes error -match glob -result {hand: ngspice failed in build/hand/error_line: Error: unknown subckt*}

test hand-error-text "ngspice's first error line is found in output after which it may exit 0" -body {
    list [ngspice::error_line "Circuit: x\nError: unknown subckt: xdut in out\nfatal: later\n"] \
        [ngspice::error_line "Circuit: x\nNote: no error here\n"]
} -result {{Error: unknown subckt: xdut in out} {}}

test hand-read-folder "a folder in place of a file can't be read" -body {
    hand::read [tcltest::temporaryDirectory]
} -returnCodes error -match glob -result {hand: * can't be read}

test hand-missing-netlist "a missing netlist fails before ngspice runs" -body {
    hand::bench [file join $root benches mirror_n.sp] /nonexistent/mirror_n.spice
} -returnCodes error -result {hand: /nonexistent/mirror_n.spice can't be read}

test hand-missing-deck "a missing deck fails before ngspice runs" -body {
    hand::bench /nonexistent/deck.sp [file join $root views mirror_n.spice]
} -returnCodes error -result {hand: /nonexistent/deck.sp can't be read}

test hand-second-run "a figure judged against a second run says so" -body {
    hand::judge rout_mohm 19.1 19.2 5 "from a small-signal run"
} -match glob -result {hand: pass rout_mohm: 19.1 against 19.2 from a small-signal run, *}

# Absolute agreement of a figure near zero
proc agreement {value expected} {
    lindex [hand::agree ratio_error_pct $value $expected 0.001] 1
}

test agree-inside-high "0.0109 is within 0.001 of 0.01" -body {
    agreement 0.0109 0.01
} -result pass

test agree-past-high "0.0111 is just past 0.001 above 0.01" -body {
    agreement 0.0111 0.01
} -result FAIL

test agree-inside-low "0.0091 is within 0.001 of 0.01" -body {
    agreement 0.0091 0.01
} -result pass

test agree-past-low "0.0089 is just past 0.001 below 0.01" -body {
    agreement 0.0089 0.01
} -result FAIL

test agree-zero "a figure of zero agrees with a hand value of zero" -body {
    agreement 0 0
} -result pass

test agree-garbled "a figure that is not a number fails" -body {
    hand::agree ratio_error_pct 0.0x1 0.01 0.001
} -returnCodes error -result {hand: the value '0.0x1' is not a number}

test agree-bad-tolerance "a tolerance of zero is refused" -body {
    hand::agree ratio_error_pct 0.01 0.01 0
} -returnCodes error -result {hand: the tolerance '0' is not a positive number}

cleanupTests
