# Datasheet writing

source [file join [file dirname [info script]] helpers.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] cace datasheet.tcl]

proc scratch_file {name text} {
    tcltest::makeFile [string trimright $text \n] $name
}

# agreement of two figures
test datasheet-agree-inside "0.49 % apart agrees within 0.5 %" -body {
    list [datasheet::agree 100 99.51 0.5] [datasheet::agree 99.51 100 0.5]
} -result {1 1}

test datasheet-agree-past "0.51 % apart is just past 0.5 %, in both orders" -body {
    list [datasheet::agree 100 99.49 0.5] [datasheet::agree 99.49 100 0.5]
} -result {0 0}

test datasheet-agree-sign "figures of opposite sign do not agree" -body {
    datasheet::agree 0.2 -0.2 0.5
} -result 0

test datasheet-agree-zero "figures within 1e-6 of each other agree near zero" -body {
    list [datasheet::agree 0 5e-7 0.5] [datasheet::agree 0 2e-6 0.5]
} -result {1 0}

test datasheet-agree-garbled "a figure that is no number is refused" -body {
    datasheet::agree 1.0 nan 0.5
} -returnCodes error -result {datasheet: 'nan' is not a number}

# figures printed by a bench
test datasheet-figures "figures are read from their lines among others" -body {
    datasheet::figures "Doing analysis\niout_ua = 3.999971e+01\nvc_v = 1.38\nNote: done" {iout_ua vc_v}
} -result {iout_ua 3.999971e+01 vc_v 1.38}

test datasheet-figures-missing "a figure that was not printed fails" -body {
    datasheet::figures "vc_v = 1.38\n" {iout_ua}
} -returnCodes error -result {datasheet: iout_ua was not printed}

test datasheet-figures-twice "a figure printed twice fails" -body {
    datasheet::figures "vc_v = 1.38\nvc_v = 1.39\n" {vc_v}
} -returnCodes error -result {datasheet: vc_v was printed 2 times}

test datasheet-figures-nan "a figure of nan fails" -body {
    datasheet::figures "vc_v = nan\n" {vc_v}
} -returnCodes error -result {datasheet: vc_v = 'nan' is not a number}

# spread of the Monte Carlo
test datasheet-sigma "the sample standard deviation of 1, 2, 3 and 4 is 1.291" -body {
    format %.4f [ngspice::sigma {1 2 3 4} "datasheet: "]
} -result 1.2910

test datasheet-sigma-order "the spread does not depend on the order" -body {
    expr {[ngspice::sigma {4 1 3 2} ""] == [ngspice::sigma {1 2 3 4} ""]}
} -result 1

test datasheet-sigma-one "one sample gives no spread" -body {
    ngspice::sigma {1.0} "datasheet: "
} -returnCodes error -result {datasheet: a spread needs two values or more, not 1}

test datasheet-spread-script "CACE's spread script names the same figures and sigmas as the table" -body {
    set script [datasheet::read_file [file join $datasheet::root cace spread.py]]
    set missing {}
    dict for {family definition} $datasheet::families {
        set spread [dict get $definition spread]
        if {$spread eq {}} {
            continue
        }
        lassign $spread figure sigma
        if {![string match "*\"$figure\": \"$sigma\"*" $script]} {
            lappend missing $family
        }
    }
    set missing
} -result {}

# CACE's data files and summaries
test datasheet-data "a data file holds one number for each figure" -body {
    datasheet::read_data [scratch_file good.data "39.9999 1.38\n"] {iout_ua vc_v}
} -result {39.9999 1.38}

test datasheet-data-short "a data file with a value missing fails" -body {
    datasheet::read_data [scratch_file short.data "39.9999\n"] {iout_ua vc_v}
} -returnCodes error -match glob -result {datasheet: *short.data holds 1 values against 2 figures}

test datasheet-data-garbled "a data file with a word in it fails" -body {
    datasheet::read_data [scratch_file garbled.data "39.9999 vc_v\n"] {iout_ua vc_v}
} -returnCodes error -match glob -result {datasheet: *garbled.data holds 'vc_v', which is not a number}

test datasheet-data-missing "a missing data file fails" -body {
    datasheet::read_data [file join [tcltest::temporaryDirectory] none.data] {iout_ua}
} -returnCodes error -match glob -result {datasheet: *none.data can't be read}

test datasheet-summary "a summary's rows become records by column" -body {
    datasheet::read_summary [scratch_file summary.csv "run,corner,iout_ua\nrun_0,tt,40.000\nrun_1,\"ss_hot\",39.986\n"]
} -result {{run run_0 corner tt iout_ua 40.000} {run run_1 corner ss_hot iout_ua 39.986}}

test datasheet-summary-ragged "a summary row with a field missing fails" -body {
    datasheet::read_summary [scratch_file ragged.csv "run,corner,iout_ua\nrun_0,tt\n"]
} -returnCodes error -match glob -result {datasheet: *ragged.csv: a row has 2 fields against 3 columns}

test datasheet-corner "the corner of a CACE run is read from its conditions" -body {
    datasheet::run_corner [scratch_file conditions.yaml "N: 0\ncorner: ss_hot\nseed: '1'\n"]
} -result ss_hot

test datasheet-corner-missing "conditions without a corner fail" -body {
    datasheet::run_corner [scratch_file nocorner.yaml "N: 0\nseed: '1'\n"]
} -returnCodes error -match glob -result {datasheet: *nocorner.yaml names no corner}

# rows kept between the runs and the pages
test datasheet-rows "rows survive their CSV text" -body {
    datasheet::read_rows [scratch_file rows.csv [datasheet::rows_text {{iout_ua tt 39.9999} {vc_v ss_hot 1.298}}]]
} -result {{iout_ua tt 39.9999} {vc_v ss_hot 1.298}}

test datasheet-rows-header "a CSV without the header fails" -body {
    datasheet::read_rows [scratch_file noheader.csv "iout_ua,tt,39.9999\n"]
} -returnCodes error -match glob -result {datasheet: *noheader.csv does not start with the header figure,condition,value}

test datasheet-rows-garbled "a CSV row whose value is no number fails" -body {
    datasheet::read_rows [scratch_file badrow.csv "figure,condition,value\niout_ua,tt,forty\n"]
} -returnCodes error -match glob -result {datasheet: *badrow.csv: the row 'iout_ua,tt,forty' can't be read}

# the table of cells
test datasheet-unknown-cell "a cell outside the table is refused" -body {
    datasheet::cell pair_q_cc
} -returnCodes error -result {datasheet: unknown cell 'pair_q_cc'}

test datasheet-cells "every reference cell of the Makefile has a datasheet entry" -body {
    regexp -line {^CELLS := (.*)$} [datasheet::read_file [file join $datasheet::root Makefile]] -> cells
    expr {[lsort [dict keys $datasheet::cells]] eq [lsort $cells]}
} -result 1

test datasheet-condition-meanings "every condition of the table has a meaning for its page" -body {
    set missing {}
    dict for {name info} $datasheet::cells {
        foreach condition [dict keys [dict get $info conditions]] {
            if {![dict exists [datasheet::family $name] conditions $condition]} {
                lappend missing $name.$condition
            }
        }
    }
    set missing
} -result {}

# a tail's size from the cell's netlist view
test datasheet-tail-conditions "a steering cell's bench gets its tail's size from the netlist view" -body {
    set conditions [datasheet::conditions steer_n16]
    list [dict get $conditions tw] [dict get $conditions tl] [dict get $conditions tnf] [dict get $conditions count]
} -result {2 0.5 8 16}

test datasheet-tail-missing "a steering cell whose view holds no tail device is refused" -body {
    set saved $datasheet::root
    set folder [file join [tcltest::temporaryDirectory] tailless]
    file mkdir [file join $folder views]
    set text [datasheet::read_file [file join $saved views steer_n16.spice]]
    regsub -line {^XT .*$} $text {} text
    set channel [open [file join $folder views steer_n16.spice] w]
    puts -nonewline $channel $text
    close $channel
    set datasheet::root $folder
    set code [catch {datasheet::conditions steer_n16} message]
    set datasheet::root $saved
    list $code [string match "datasheet: */tailless/views/steer_n16.spice holds no tail device XT" $message]
} -result {1 1}

test datasheet-substitute "CACE's escaped placeholders are replaced by name" -body {
    datasheet::substitute {.param at=CACE\{at\} vs=CACE\{vs\} keep=CACE\{other\}} {at 1.0 vs vdd}
} -result {.param at=1.0 vs=vdd keep=CACE\{other\}}

# the testbenches and the table agree on the figures' order
foreach family {pair mirror array array_bare} {
    test datasheet-data-order-$family "tb_$family.sch writes its data file in the order of the table" -body {
        set text [datasheet::read_file [file join $datasheet::root xschem tb_$family.sch]]
        regexp {\necho (\$[^>]*)>} $text -> written
        set written [lmap word $written {string trimleft $word $}]
        set table [dict keys [dict get $datasheet::families $family figures]]
        set table [lmap name $table {regsub {^(c_[dg][ab])_ff$} $name {\1}}]
        expr {$written eq $table ? "same" : "$written against $table"}
    } -result same
}

test datasheet-yaml-limits "mirror_n's datasheet holds the sign-off rows as limits" -body {
    set text [datasheet::yaml mirror_n]
    list [regexp {ratio_error_pct:\n[^\n]*\n\s+maximum:\n\s+value: 1\n\s+fail: true} $text] \
        [regexp {compliance_pct:\n[^\n]*\n\s+maximum:\n\s+value: 0.5\n\s+fail: true} $text]
} -result {1 1}

test datasheet-yaml-stretch "a stretch row does not fail the datasheet" -body {
    regexp {balance_pct:\n[^\n]*\n\s+maximum:\n\s+value: 1\n\s+fail: false} [datasheet::yaml pair_n_id]
} -result 1

test datasheet-yaml-committed "the committed datasheets are those the table writes" -body {
    set stale {}
    foreach name [dict keys $datasheet::cells] {
        set path [file join $datasheet::root cace $name.yaml]
        if {![file exists $path] || [datasheet::read_file $path] ne [datasheet::yaml $name]} {
            lappend stale $name
        }
    }
    set stale
} -result {}

test datasheet-spiceinit "CACE's runs read a spiceinit that holds ngspice to one thread" -body {
    list [regexp {spiceinit_path: cace/spiceinit} [datasheet::yaml mirror_n]] \
        [regexp -line {^set num_threads=1$} [datasheet::read_file [file join $datasheet::root cace spiceinit]]]
} -result {1 1}

test datasheet-corners "the corners are read from the sign-off table, with tt_mm beside tt" -body {
    set folder [tcltest::makeDirectory corners]
    set names [datasheet::corners $folder]
    list $names [lsort [glob -tails -directory $folder *.spice]] \
        [string match "*\n.lib *sky130.lib.spice ss\n.temp 125\n.param vdd=1.62\n" \
            [datasheet::read_file [file join $folder ss_hot.spice]]]
} -result {{tt ss_hot ff_cold} {ff_cold.spice ss_hot.spice tt.spice tt_mm.spice} 1}

test datasheet-deck-corner "a deck for an unknown corner is refused" -body {
    datasheet::deck mirror_n nokit 1 [file join $datasheet::root views mirror_n.spice]
} -returnCodes error -result {datasheet: no corner file for 'nokit'}

test datasheet-deck "a plain deck gets the corner, the seed and the netlist after its title" -body {
    datasheet::corners [file join $datasheet::root build datasheets corners]
    set lines [split [datasheet::deck mirror_n tt_mm 7 [file join $datasheet::root views mirror_n.spice]] \n]
    list [lindex $lines 0] [string match {.include */corners/tt_mm.spice} [lindex $lines 1]] [lindex $lines 2] \
        [string match {.include */views/mirror_n.spice} [lindex $lines 3]] \
        [expr {[lsearch -glob $lines {*$ROOT*}] < 0}]
} -result {{mirror_n mirror testbench} 1 {.option seed=7} 1 1}

test datasheet-bench-unset "a condition that the table leaves unset stops the bench" -body {
    set saved $datasheet::cells
    dict set datasheet::cells mirror_n conditions [dict remove [dict get $saved mirror_n conditions] iin]
    set folder [tcltest::makeDirectory benches]
    catch {datasheet::bench mirror_n $folder} message
    set datasheet::cells $saved
    list $message [file exists [file join $folder mirror_n.sp]]
} -result {{datasheet: tb_mirror.sch leaves CACE{iin} for mirror_n, which cace/cells.tcl does not set} 0}

test datasheet-fallback-source "the fallback refuses a source other than extracted or schematic" -body {
    datasheet::without_cace mirror_n cace 0
} -returnCodes error -result {datasheet: unknown source 'cace', which must be extracted or schematic}

test datasheet-fallback-samples "one sample gives no spread, so the fallback refuses it" -body {
    list [catch {datasheet::without_cace mirror_n extracted 1} one] $one \
        [catch {datasheet::without_cace mirror_n extracted many} many] $many
} -result {1 {datasheet: the count of samples '1' is not 0 or a whole number above 1} 1 {datasheet: the count of samples 'many' is not 0 or a whole number above 1}}

test datasheet-fallback-cell "the fallback refuses a cell outside the table before it runs anything" -body {
    datasheet::without_cace nokit_cell extracted 0
} -returnCodes error -result {datasheet: unknown cell 'nokit_cell'}

# comparison of CACE's figures with the fallback's
test datasheet-compare "a figure 0.51 % off is counted, one 0.49 % off is not, in both orders" -body {
    list [datasheet::compare_rows x {{a tt 100} {b tt 99.49}} {{a tt 99.51} {b tt 100}} 0.5] \
        [datasheet::compare_rows x {{a tt 99.51} {b tt 100}} {{a tt 100} {b tt 99.49}} 0.5]
} -output "datasheet: x b at tt: CACE 99.49, fallback 100\ndatasheet: x: 1 of 2 shared figures differ by more than 0.5 %\ndatasheet: x b at tt: CACE 100, fallback 99.49\ndatasheet: x: 1 of 2 shared figures differ by more than 0.5 %\n" -result {1 1}

test datasheet-compare-none "rows that share no figure fail" -body {
    datasheet::compare_rows x {{a tt 1}} {{a ss_hot 1}} 0.5
} -returnCodes error -result {datasheet: x: CACE and the fallback share no figure}

test datasheet-page-missing "a page whose rows lack a figure fails" -body {
    datasheet::page mirror_n {{iout_ua tt 40}} "a test"
} -returnCodes error -result {datasheet: the rows of mirror_n have no ratio_error_pct}

cleanupTests
