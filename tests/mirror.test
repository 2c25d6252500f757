# Mirror generator

source [file join [file dirname [info script]] helpers.tcl]

set build [file join [tcltest::temporaryDirectory] build_mirror]
file delete -force $build
set good {-device nfet_01v8 -w 1 -l 2 -wc 4 -lc 0.5 -m 1 -n 4}

proc mirror_call {changes {cell probe}} {
    global good build
    return [run_magic [list modmatch::mirror $cell {*}[dict merge $good $changes]] $build]
}

# Centroid of one letter's fingers in a row of units, in finger pitches
proc centroid {units letter nf} {
    set row [join [lmap unit [split $units ""] {string repeat $unit $nf}] ""]
    set sum 0.0
    set count 0
    foreach index [regexp -all -indices -inline $letter $row] {
        set sum [expr {$sum + [lindex $index 0]}]
        incr count
    }
    expr {$sum / $count}
}

test units-1-4 "1:4 puts the input unit in the middle" -body {
    modmatch::mirror_units 1 4
} -result BBABB

test units-2-3 "2:3 interleaves the units" -body {
    modmatch::mirror_units 2 3
} -result BABAB

test units-4-1 "4:1 puts the output unit in the middle" -body {
    modmatch::mirror_units 4 1
} -result AABAA

test units-centroids "every drawable ratio up to 8:8 has both centroids on the middle" -body {
    set off {}
    for {set m 1} {$m <= 8} {incr m} {
        for {set n 1} {$n <= 8} {incr n} {
            if {$m % 2 && $n % 2} continue
            set units [modmatch::mirror_units $m $n]
            if {[regexp -all A $units] != $m || [regexp -all B $units] != $n \
                    || abs([centroid $units A 2] - [centroid $units B 2]) > 1e-9} {
                lappend off $m:$n
            }
        }
    }
    set off
} -result {}

test units-odd "1:3 is refused, because both counts are odd" -body {
    catch {modmatch::mirror_units 1 3} message
    set message
} -match glob -result {modmatch: -n: 1:3 can't be placed *}

test runs "runs of one letter are found in order" -body {
    modmatch::mirror_runs BBABB
} -result {{B 0 2} {A 2 1} {B 3 2}}

test bad-ratio "a 3:5 mirror stops the generator" -body {
    refused [mirror_call {-m 3 -n 5}] -n
} -result 1

test bad-m-zero "m of 0 stops the generator" -body {
    refused [mirror_call {-m 0}] -m
} -result 1

test bad-n-high "n of 17 stops the generator" -body {
    refused [mirror_call {-n 17}] -n
} -result 1

test bad-nf-odd "three fingers for each unit stop the generator" -body {
    refused [mirror_call {-nf 3}] -nf
} -result 1

test bad-w-finger "a unit of 0.83 um in two fingers of 0.415 um stops the generator" -body {
    refused [mirror_call {-w 0.83}] -w
} -result 1

test bad-wc-grid "a cascode of 1.005 um in two fingers off the grid stops the generator" -body {
    refused [mirror_call {-wc 1.005}] -wc
} -result 1

test bad-lc "a cascode length just under 0.15 um stops the generator" -body {
    refused [mirror_call {-lc 0.145}] -lc
} -result 1

test bad-current "a current just over 1 mA for each unit stops the generator" -body {
    refused [mirror_call {-current 1000.5}] -current
} -result 1

test bad-kit "the kit name nokit stops the generator" -body {
    refused [mirror_call {-kit nokit}] -kit
} -result 1

test limit-w "a unit of 0.84 um in two fingers of 0.42 um is drawn" -body {
    lassign [mirror_call {-w 0.84 -wc 0.84 -l 0.15 -lc 0.15} small] status errors
    list $status $errors [file exists [file join $build mag small.mag]]
} -result {0 {} 1}

test netlist-ratio "the netlist holds m and n units of sources and cascodes, with mult beside m" -body {
    lassign [mirror_call {-device pfet_01v8 -m 2 -n 3} ratio] status errors
    set fingers {}
    foreach line [split [read_file [file join $build netlist ratio.spice]] \n] {
        if {[regexp {^X(S[AB]|C[AB]) .* L=(\S+) W=(\S+) nf=1 mult=(\d+) m=(\d+)$} $line -> name l w mult m]} {
            lappend fingers $name $l $w $mult $m
        }
    }
    list $status $fingers
} -result {0 {SA 2 0.5 4 4 SB 2 0.5 6 6 CA 0.5 2 4 4 CB 0.5 2 6 6}}

test symbol-ports "the symbol's pins are the netlist's ports, in order" -body {
    list [symbol_pins [file join $build xschem ratio.sym]] [netlist_ports [file join $build netlist ratio.spice]]
} -result {{IN OUT VB VC S B} {IN OUT VB VC S B}}

# Draw a mirror as the generator does, and return {reach strips}, or the refusal
#
# Widths are of one finger, in nm.
proc mirror_taps {type m n nf w l wc lc current} {
    lassign [modmatch::mirror_rows $m $n $nf 1] source islands
    if {[catch {modmatch::mirror_layout $source $islands $type $w $l $wc $lc 1 [expr {max($m, $n) * $current}]} message]} {
        return $message
    }
    list [modmatch::draw::tap_reach] [inner_tap_strips]
}

test tap-none "mirror_n's ring reaches every diffusion, and it gets no tap strip" -body {
    mirror_taps n 1 4 2 500 2000 2000 500 10
} -result {4670 {}}

test tap-wide-fingers "a 2:4 mirror of 18 um fingers gets a p-tap strip between its rows" -body {
    mirror_taps n 2 4 2 18000 2000 18000 500 10
} -match glob -result {* {{psc * *}}}

test tap-wide-fingers-reach "with the strip every diffusion of that mirror is within reach" -body {
    expr {[lindex [mirror_taps n 2 4 2 18000 2000 18000 500 10] 0] <= 15000}
} -result 1

test tap-wide-fingers-untapped "without the strip that mirror would lie out of its ring's reach" -body {
    lassign [modmatch::mirror_rows 2 4 2 1] source islands
    modmatch::draw::reset
    modmatch::draw::set_strip_current 40
    modmatch::draw_mirror $source $islands n 18000 2000 18000 500 1
    expr {[modmatch::draw::tap_reach] > 15000}
} -result 1

test tap-pfet "the pfet mirror of the same size gets an n-tap strip" -body {
    lindex [mirror_taps p 2 4 2 18000 2000 18000 500 10] 1
} -match glob -result {{nsc * *}}

test tap-still-out "fingers of 40 um lie out of reach of the strip too, and are refused with the lu.2 line" -body {
    mirror_taps n 2 4 2 40000 2000 40000 500 10
} -match glob -result {modmatch: -m: diffusion lies * um from the ring's taps, over the 15.000 um that the kit allows (lu.2)}

test tap-drawn "the tapped mirror is drawn in Magic" -body {
    lassign [mirror_call {-w 36 -wc 36 -m 2 -n 4} tapped] status errors
    list $status $errors [file exists [file join $build mag tapped.mag]]
} -result {0 {} 1}

file delete -force $build
cleanupTests
