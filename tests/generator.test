# Generator parameters and views

source [file join [file dirname [info script]] helpers.tcl]

set build [file join [tcltest::temporaryDirectory] build_generator]
file delete -force $build
set good {-device nfet_01v8 -w 2 -l 1 -nf 4 -style id}

# Return the status and error lines of one pair call with some options changed
proc pair_call {changes {cell probe}} {
    global good build
    set options [dict merge $good $changes]
    return [run_magic [list modmatch::pair $cell {*}$options] $build]
}

test bad-width "a width just under 0.42 um stops the generator" -body {
    refused [pair_call {-w 0.415}] -w
} -result 1

test bad-length "a length just under 0.15 um stops the generator" -body {
    refused [pair_call {-l 0.145}] -l
} -result 1

test bad-fingers "zero fingers stop the generator" -body {
    refused [pair_call {-nf 0}] -nf
} -result 1

test bad-pattern "ABAB of single fingers stops the generator" -body {
    refused [pair_call {-pattern dABABd}] pattern
} -result 1

test bad-style "an unknown style stops the generator" -body {
    refused [pair_call {-style diagonal}] -style
} -result 1

test bad-kit "the kit name nokit stops the generator" -body {
    refused [pair_call {-kit nokit}] -kit
} -result 1

test bad-device "an unknown device stops the generator" -body {
    refused [pair_call {-device nfet_g5v0d10v5}] -device
} -result 1

test bad-width-text "a width that is not a number stops the generator" -body {
    refused [pair_call {-w wide}] -w
} -result 1

test bad-grid "a width off the 5 nm grid stops the generator" -body {
    refused [pair_call {-w 0.4231}] -w
} -result 1

test bad-option "an unknown option stops the generator" -body {
    refused [pair_call {-fingers 4}] -fingers
} -result 1

test bad-ring-kind "a ring of an unknown kind stops the generator" -body {
    refused [run_magic {modmatch::ring ring_probe -kind ndiff} $build] -kind
} -result 1

test bad-ring-box "a ring around an empty box stops the generator" -body {
    refused [run_magic {modmatch::ring ring_probe -box {5 5 1 1}} $build] -box
} -result 1

test bad-ring-width "a ring too narrow for its contacts stops the generator" -body {
    refused [run_magic {modmatch::ring ring_probe -width 0.4} $build] -width
} -result 1

test bad-current-zero "a current of 0 uA stops the generator" -body {
    refused [pair_call {-current 0}] -current
} -result 1

test bad-current-high "a current just over 10 mA stops the generator" -body {
    refused [pair_call {-current 10000.5}] -current
} -result 1

test limit-current "a current of 10 mA is drawn" -body {
    lassign [pair_call {-current 10000} heavy] status errors
    list $status $errors
} -result {0 {}}

test pattern-one-row-net "two rows that hold one device each are drawn, joined by their source only" -body {
    lassign [pair_call {-pattern {dAAAAd dBBBBd}} stacked] status errors
    list $status $errors
} -result {0 {}}

test bad-dummies "zero dummies stop the generator" -body {
    refused [pair_call {-dummies 0}] -dummies
} -result 1

test bad-reach "a row of 31.01 um with 30 um fingers, 16.255 um from the contacts of the ring's taps, stops the generator" -body {
    refused [pair_call {-w 30 -nf 11}] -nf
} -result 1

test limit-reach "a row of 28.45 um with 30 um fingers, 14.975 um from the contacts of the ring's taps, is drawn" -body {
    lassign [pair_call {-w 30 -nf 10} wide] status errors
    list $status $errors
} -result {0 {}}

test reach-short-row "a long row of short fingers is reached from the ring's long sides" -body {
    lassign [pair_call {-w 2 -nf 11} long] status errors
    list $status $errors
} -result {0 {}}

test limit-width "the smallest width and length are drawn" -body {
    lassign [pair_call {-w 0.42 -l 0.15 -nf 2} small] status errors
    list $status [file exists [file join $build mag small.mag]]
} -result {0 1}

test limit-cc "a common-centroid pair with two fingers each is drawn" -body {
    lassign [pair_call {-style cc -nf 2} smallcc] status errors
    list $status [file exists [file join $build mag smallcc.mag]]
} -result {0 1}

test ring-cells "both ring kinds are drawn with their views" -body {
    set results {}
    foreach kind {ptap nwell} {
        lassign [run_magic "modmatch::ring ring_$kind -kind $kind -box {0 0 4 3}" $build] status errors
        lappend results $status [netlist_ports [file join $build netlist ring_$kind.spice]]
    }
    set results
} -result {0 VSS 0 VDD}

# Tail device

set cases [file join $root tests cases]

# Port names of a Magic layout, in port order
proc layout_ports {path} {
    set ports {}
    foreach {match name number} [regexp -all -inline -line {^rlabel \S+ .* (\S+)\nport (\d+) } [read_file $path]] {
        lappend ports [list $number $name]
    }
    return [lmap port [lsort -integer -index 0 $ports] {lindex $port 1}]
}

# Devices of a netlist as {name drain gate source body L W mult}
proc netlist_devices {path} {
    set pattern {^X(\S+) (\S+) (\S+) (\S+) (\S+) \S+ L=(\S+) W=(\S+) nf=1 mult=(\d+) }
    set devices {}
    foreach line [split [read_file $path] \n] {
        set fields [regexp -inline $pattern $line]
        if {[llength $fields]} {
            lappend devices [lrange $fields 1 end]
        }
    }
    return $devices
}

# Ports of a built cell's netlist, symbol and layout, then its devices
proc cell_views {cell} {
    global build
    list [netlist_ports [file join $build netlist $cell.spice]] [symbol_pins [file join $build xschem $cell.sym]] \
        [layout_ports [file join $build mag $cell.mag]] [netlist_devices [file join $build netlist $cell.spice]]
}

test tail-bad-width "a tail of 0.835 um over two fingers, each just under 0.42 um, stops the generator" -body {
    refused [pair_call {-tail {w 0.835 l 0.5 nf 2}}] -tail
} -result 1

test tail-bad-grid "a tail whose fingers fall off the 5 nm grid stops the generator" -body {
    refused [pair_call {-tail {w 0.845 l 0.5 nf 2}}] -tail
} -result 1

test tail-bad-length "a tail length just under 0.15 um stops the generator" -body {
    refused [pair_call {-tail {w 1 l 0.145 nf 2}}] -tail
} -result 1

test tail-bad-fingers "a tail of zero fingers stops the generator" -body {
    refused [pair_call {-tail {w 1 l 0.5 nf 0}}] -tail
} -result 1

test tail-bad-fingers-high "a tail of 65 fingers stops the generator" -body {
    refused [pair_call {-tail {w 65 l 0.5 nf 65}}] -tail
} -result 1

test tail-bad-fingers-text "a tail count of fingers that is not a whole number stops the generator" -body {
    refused [pair_call {-tail {w 3 l 0.5 nf 1.5}}] -tail
} -result 1

test tail-bad-name "an unknown tail size stops the generator" -body {
    refused [pair_call {-tail {w 1 l 0.5 nf 2 wc 1}}] -tail
} -result 1

test tail-bad-missing "a tail with no length stops the generator" -body {
    refused [pair_call {-tail {w 1 nf 2}}] -tail
} -result 1

test tail-bad-odd "a tail list of odd length stops the generator" -body {
    refused [pair_call {-tail {w 1 l 0.5 nf}}] -tail
} -result 1

test tail-bad-twice "a tail size given twice stops the generator" -body {
    refused [pair_call {-tail {w 0.84 l 0.5 nf 2 w 2}}] -tail
} -result 1

test tail-bad-number "a tail width that is not a number stops the generator" -body {
    refused [pair_call {-tail {w wide l 0.5 nf 2}}] -tail
} -result 1

test tail-limit-width "a tail of 0.84 um over two fingers of 0.42 um is drawn" -body {
    lassign [pair_call {-tail {w 0.84 l 0.5 nf 2}} tail_narrow] status errors
    list $status $errors [file exists [file join $build mag tail_narrow.mag]]
} -result {0 {} 1}

test tail-limit-length "a tail of L 0.15 um is drawn" -body {
    lassign [pair_call {-tail {w 1 l 0.15 nf 2}} tail_short] status errors
    list $status $errors [file exists [file join $build mag tail_short.mag]]
} -result {0 {} 1}

test tail-limit-fingers "a tail of 64 fingers of 0.42 um is drawn" -body {
    lassign [pair_call {-tail {w 26.88 l 0.15 nf 64}} tail_many] status errors
    list $status $errors [lsearch -inline -index 0 [netlist_devices [file join $build netlist tail_many.spice]] T]
} -result {0 {} {T CS GT S B 0.15 0.42 64}}

test tail-limit-one "a tail of one finger of 0.42 um under the least pair is drawn" -body {
    lassign [pair_call {-w 0.42 -l 0.15 -nf 1 -tail {w 0.42 l 0.15 nf 1}} tail_least] status errors
    list $status $errors [file exists [file join $build mag tail_least.mag]]
} -result {0 {} 1}

test tail-reach "a tail of 64 fingers of 30 um, 16.71 um from the ring's taps, is refused with the lu.2 line" -body {
    lassign [pair_call {-tail {w 1920 l 0.15 nf 64}}] status errors
    list $status $errors
} -match glob -result {1 {{modmatch: *: diffusion lies 16.71 um from the ring's taps, over the 15.000 um that the kit allows (lu.2)}}}

test tail-cell-n-id "an interdigitated nfet pair with a tail of three fingers takes GT and S, with its sources on CS" -body {
    lassign [pair_call {-tail {w 3 l 0.5 nf 3}} tail_n_id] status errors
    list $status $errors {*}[cell_views tail_n_id]
} -result {0 {} {DA DB GA GB GT S B} {DA DB GA GB GT S B} {DA DB GA GB GT S B} {{DUMMY_CS CS B CS B 1 2 2} {A DA GA CS B 1 2 4} {B DB GB CS B 1 2 4} {DUMMY_T_S S B S B 0.5 1 1} {T CS GT S B 0.5 1 3} {DUMMY_T_CS CS B CS B 0.5 1 1}}}

test tail-cell-n-cc "a common-centroid nfet pair drawn as a half-turn takes a tail of four fingers" -body {
    lassign [pair_call {-style cc -tail {w 4 l 1 nf 4}} tail_n_cc] status errors
    list $status $errors {*}[cell_views tail_n_cc]
} -result {0 {} {DA DB GA GB GT S B} {DA DB GA GB GT S B} {DA DB GA GB GT S B} {{DUMMY_DA DA B DA B 1 2 2} {A DA GA CS B 1 2 4} {B DB GB CS B 1 2 4} {DUMMY_DB DB B DB B 1 2 2} {DUMMY_T_S S B S B 1 1 2} {T CS GT S B 1 1 4}}}

test tail-cell-p-id "an interdigitated pfet pair of three fingers each takes a tail of two fingers" -body {
    lassign [pair_call {-device pfet_01v8 -nf 3 -tail {w 2 l 2 nf 2}} tail_p_id] status errors
    list $status $errors {*}[cell_views tail_p_id]
} -result {0 {} {DA DB GA GB GT S B} {DA DB GA GB GT S B} {DA DB GA GB GT S B} {{DUMMY_DA DA B DA B 1 2 1} {A DA GA CS B 1 2 3} {B DB GB CS B 1 2 3} {DUMMY_DB DB B DB B 1 2 1} {DUMMY_T_S S B S B 2 1 2} {T CS GT S B 2 1 2}}}

test tail-cell-p-cc "a mirrored common-centroid pfet pair of two fingers each takes a tail of one finger" -body {
    lassign [pair_call {-device pfet_01v8 -style cc -nf 2 -tail {w 3 l 0.15 nf 1}} tail_p_cc] status errors
    list $status $errors {*}[cell_views tail_p_cc]
} -result {0 {} {DA DB GA GB GT S B} {DA DB GA GB GT S B} {DA DB GA GB GT S B} {{DUMMY_DA DA B DA B 1 2 2} {A DA GA CS B 1 2 2} {B DB GB CS B 1 2 2} {DUMMY_DB DB B DB B 1 2 2} {DUMMY_T_S S B S B 0.15 3 1} {T CS GT S B 0.15 3 1} {DUMMY_T_CS CS B CS B 0.15 3 1}}}

test tail-pattern "two rows of one device each from -pattern take a tail, joined by CS" -body {
    lassign [pair_call {-pattern {dAAAAd dBBBBd} -tail {w 2 l 0.5 nf 2}} tail_rows] status errors
    list $status $errors {*}[cell_views tail_rows]
} -result {0 {} {DA DB GA GB GT S B} {DA DB GA GB GT S B} {DA DB GA GB GT S B} {{DUMMY_CS CS B CS B 1 2 4} {A DA GA CS B 1 2 4} {B DB GB CS B 1 2 4} {DUMMY_T_S S B S B 0.5 1 2} {T CS GT S B 0.5 1 2}}}

test tail-no-ring "a pair with a tail and no ring is drawn" -body {
    lassign [pair_call {-ring 0 -tail {w 2 l 0.5 nf 2}} tail_bare] status errors
    list $status $errors [layout_ports [file join $build mag tail_bare.mag]]
} -result {0 {} {DA DB GA GB GT S B}}

# Plain pair views

test plain-views "a pair without a tail is drawn with the ports it had before -tail" -body {
    lassign [pair_call {} plain_pair] status errors
    list $status $errors {*}[lrange [cell_views plain_pair] 0 2]
} -result {0 {} {DA DB GA GB S B} {DA DB GA GB S B} {DA DB GA GB S B}}

test plain-netlist "a pair without a tail writes the netlist that it wrote before -tail" -body {
    read_file [file join $build netlist plain_pair.spice]
} -result [read_file [file join $cases plain_pair.spice]]

test plain-symbol "a pair without a tail writes the symbol that it wrote before -tail" -body {
    read_file [file join $build xschem plain_pair.sym]
} -result [read_file [file join $cases plain_pair.sym]]

# Magic stamps each layout with the time it was written, so that line is left out
test plain-layout "a pair without a tail writes the layout that it wrote before -tail" -body {
    regsub -line {^timestamp \d+$} [read_file [file join $build mag plain_pair.mag]] {}
} -result [regsub -line {^timestamp \d+$} [read_file [file join $cases plain_pair.mag]] {}]

# A refused run must leave the views of an earlier good run as they were
test failed-run-keeps-views "a refused run leaves existing views unchanged" -body {
    lassign [pair_call {} keep] status errors
    set before {}
    foreach path [list mag/keep.mag xschem/keep.sym xschem/keep.spice netlist/keep.spice] {
        lappend before [read_file [file join $build $path]]
    }
    lassign [pair_call {-w 0.3} keep] failed errors
    set after {}
    foreach path [list mag/keep.mag xschem/keep.sym xschem/keep.spice netlist/keep.spice] {
        lappend after [read_file [file join $build $path]]
    }
    list $status [expr {$failed != 0}] [expr {$before eq $after}]
} -result {0 1 1}

# Block the netlist's temporary name so that writing fails half-way through
test write-failure-keeps-views "a run that fails while writing leaves existing views unchanged" -body {
    set before [read_file [file join $build netlist keep.spice]]
    file mkdir [file join $build netlist .keep.spice.tmp]
    lassign [pair_call {-nf 2} keep] status errors
    file delete -force [file join $build netlist .keep.spice.tmp]
    list [expr {$status != 0}] [llength $errors] [expr {$before eq [read_file [file join $build netlist keep.spice]]}]
} -result {1 1 1}

# Block the temporary name of the copy beside the symbol, the last view written
test copy-failure-keeps-views "a run that fails on the copy beside the symbol leaves every view unchanged" -body {
    set paths [list xschem/keep.sym xschem/keep.spice netlist/keep.spice]
    set before [lmap path $paths {read_file [file join $build $path]}]
    file mkdir [file join $build xschem .keep.spice.tmp]
    lassign [pair_call {-nf 2} keep] status errors
    file delete -force [file join $build xschem .keep.spice.tmp]
    set after [lmap path $paths {read_file [file join $build $path]}]
    set left [glob -nocomplain -directory $build -types f */.keep.*.tmp]
    list [expr {$status != 0}] [llength $errors] [expr {$before eq $after}] $left
} -result {1 1 1 {}}

test symbol-pins "symbol pins equal netlist ports, in order, for every built cell" -body {
    set mismatched {}
    set checked 0
    foreach symbol [glob -nocomplain [file join $build xschem *.sym]] {
        set cell [file rootname [file tail $symbol]]
        set netlist [file join $build netlist $cell.spice]
        incr checked
        if {[symbol_pins $symbol] ne [netlist_ports $netlist]} {
            lappend mismatched $cell
        }
    }
    list [expr {$checked >= 4}] $mismatched
} -result {1 {}}

test symbol-pins-order "a symbol with two pins swapped is told apart from its netlist" -body {
    set text [modmatch::symbol_text probe {DA DB GA GB S B} test]
    set text [string map {sim_pinnumber=1 sim_pinnumber=X sim_pinnumber=2 sim_pinnumber=1} $text]
    set text [string map {sim_pinnumber=X sim_pinnumber=2} $text]
    set path [file join [tcltest::temporaryDirectory] swapped.sym]
    modmatch::write_text $path $text
    symbol_pins $path
} -result {DB DA GA GB S B}

test netlist-missing "a netlist with no subcircuit fails the port reader" -body {
    set path [file join [tcltest::temporaryDirectory] empty.spice]
    modmatch::write_text $path "* nothing\n"
    netlist_ports $path
} -cleanup {
    file delete [file join [tcltest::temporaryDirectory] empty.spice] [file join [tcltest::temporaryDirectory] swapped.sym]
} -returnCodes error -match glob -result {no .subckt*}

file delete -force $build
cleanupTests
