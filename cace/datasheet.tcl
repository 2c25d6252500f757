# Datasheets of the reference cells

namespace eval datasheet {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable samples 20

    # figures that each testbench writes, in the order of its data file, the one whose
    # spread the Monte Carlo gives, those left out of a page's table of corners, and the
    # meaning of each condition
    variable families {
        pair {
            figures {
                vgs_v {V "VGS at 10 uA"}
                gm_id {1/V "gm/ID"}
                gds_us {uS "output conductance"}
                offset_mv {mV "input offset"}
                c_da_ff {fF "C(DA)"}
                c_db_ff {fF "C(DB)"}
                c_ga_ff {fF "C(GA)"}
                c_gb_ff {fF "C(GB)"}
                balance_pct {% "capacitance balance"}
            }
            spread {offset_mv offset_sigma_mv mV "sigma of the input offset"}
            hidden {offset_mv}
            conditions {
                vs "rail of the sources and the body, V"
            }
        }
        pair_tail {
            figures {
                itail_lo_ua {uA "tail current, OUTP at lo"}
                itail_hi_ua {uA "tail current, OUTP at hi"}
                itail_change_pct {% "change of the tail current from lo to hi"}
                vds_switch_mv {mV "VDS of the on-switch, OUTP at lo"}
                vx_v {V "X, the tail's source, OUTP at lo"}
                vds_tail_v {V "VDS of the tail, OUTP at lo"}
                vdsat_tail_v {V "VDSAT of the tail, OUTP at lo"}
                c_cs_ff {fF "C(CS), OUTP at lo"}
            }
            spread {}
            hidden {}
            conditions {
                count "unit sources under X, each W 1 um (two fingers), L 6 um"
                iunit "current of one unit source"
                vx "X's target, which sets VC one unit cascode VGS above it, V"
                outn "OUTN on DB, V"
                lo "bottom of OUTP's range, V"
                hi "top of OUTP's range, V"
                tw "finger width of the tail, from the cell's netlist view, um"
                tl "length of the tail, from the cell's netlist view, um"
                tnf "fingers of the tail, from the cell's netlist view"
            }
        }
        mirror {
            figures {
                iout_ua {uA "I(OUT)"}
                ratio_pct {% "ratio deviation"}
                ratio_error_pct {% "ratio error"}
                compliance_pct {% "compliance"}
                rout_mohm {Mohm "output resistance"}
                vc_v {V "VC of the bias branch"}
                source_vds_v {V "VDS of the output sources"}
            }
            spread {ratio_pct ratio_sigma_pct % "sigma of the ratio"}
            hidden {ratio_pct}
            conditions {
                iin "current into IN, negative where IN sources it"
                at "OUT at the bias point, V"
                lo "bottom of OUT's range, V"
                hi "top of OUT's range, V"
                iexp "output current that the ratio gives"
                sign "1 where I(OUT) flows into the source that holds OUT, -1 where it flows out"
                rail "rail of the sources and the body, V"
                bias "bias branch that sets VC, in benches/mirror_bias.inc"
            }
        }
        array {
            figures {
                vb_v {V "VB"}
                unit_ua {uA "mean unit current"}
                d1_ua {uA "I(D1)"}
                d2_ua {uA "I(D2)"}
                d3_ua {uA "I(D3)"}
                d4_ua {uA "I(D4)"}
                d5_ua {uA "I(D5)"}
                ref_ua {uA "I(REF)"}
                d1_error_pct {% "D1 against its cell count"}
                d2_error_pct {% "D2 against its cell count"}
                d3_error_pct {% "D3 against its cell count"}
                d4_error_pct {% "D4 against its cell count"}
                d5_error_pct {% "D5 against its cell count"}
                ref_error_pct {% "REF against its cell count"}
                worst_error_pct {% "largest group error"}
                d1_c_ff {fF "C(D1)"}
                d2_c_ff {fF "C(D2)"}
                d3_c_ff {fF "C(D3)"}
                d4_c_ff {fF "C(D4)"}
                d5_c_ff {fF "C(D5)"}
                ref_c_ff {fF "C(REF)"}
            }
            spread {}
            hidden {}
            conditions {
                vd "every drain and REF, V"
                vcas "VC, V"
                iunit "current of one unit cell"
                count1 "cells of D1"
                count2 "cells of D2"
                count3 "cells of D3"
                count4 "cells of D4"
                count5 "cells of D5"
                countref "reference cells"
            }
        }
    }
}

# the sources alone give the array's figures, with no VC to hold
dict set datasheet::families array_bare [dict get $datasheet::families array]
dict unset datasheet::families array_bare conditions vcas

source [file join $datasheet::root cace cells.tcl]
source [file join $datasheet::root checks ngspice.tcl]
source [file join $datasheet::root checks gradient_core.tcl]

proc datasheet::fail {message} {
    return -code error "datasheet: $message"
}

proc datasheet::cell {name} {
    variable cells
    if {![dict exists $cells $name]} {
        fail "unknown cell '$name'"
    }
    return [dict get $cells $name]
}

# Conditions of one cell's testbench, with a tail's size read from the cell's netlist view
proc datasheet::conditions {name} {
    variable root
    set info [cell $name]
    set values [dict get $info conditions]
    if {[dict get $info family] eq "pair_tail"} {
        set view [file join $root views $name.spice]
        if {![regexp -line {^XT \S+ \S+ \S+ \S+ \S+ L=(\S+) W=(\S+) nf=1 mult=(\d+) m=\d+$} [read_file $view] -> l w fingers]} {
            fail "$view holds no tail device XT"
        }
        dict set values tw $w
        dict set values tl $l
        dict set values tnf $fingers
    }
    return $values
}

proc datasheet::family {name} {
    variable families
    return [dict get $families [dict get [cell $name] family]]
}

proc datasheet::read_file {path} {
    return [ngspice::read_text $path "datasheet: "]
}

# Write a file through a temporary name, so a failed run leaves the old one
proc datasheet::write_file {path text} {
    file mkdir [file dirname $path]
    set temporary [file join [file dirname $path] .[file tail $path].tmp]
    set channel [open $temporary w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $temporary $path
}

# Replace CACE's placeholders of the given names, as they stand escaped in a schematic
proc datasheet::substitute {text values} {
    set map {}
    dict for {name value} $values {
        lappend map "CACE\\{$name\\}" $value
    }
    return [string map $map $text]
}

# Netlist a family's testbench for one cell with xschem, as a plain sign-off bench
#
# The cell's symbol is copied as a primitive, as CACE does, so the netlist holds only
# the instance and sign-off supplies the cell. The block between "begin cace" and
# "end cace" loads models and writes CACE's data file, so it is cut out.
proc datasheet::bench {name folder} {
    variable root
    set info [cell $name]
    set family [dict get $info family]
    if {[auto_execok xschem] eq ""} {
        fail "xschem is not on PATH"
    }
    set template [file join $root xschem tb_$family.sch]
    set symbol [file join $root views $name.sym]
    set values [dict merge [conditions $name] [dict create DUT_name $name root {$ROOT}]]

    set scratch [file join $root build datasheets xschem $name]
    file delete -force $scratch
    write_file [file join $scratch $name.sym] [string map {type=subcircuit type=primitive} [read_file $symbol]]
    write_file [file join $scratch tb_$family.sch] [substitute [read_file $template] $values]

    set rcfile [file join $::env(PDK_ROOT) sky130A libs.tech xschem xschemrc]
    if {[catch {exec xschem -n -s -q -x --rcfile $rcfile \
            --tcl "set undo_type memory; append XSCHEM_LIBRARY_PATH :[file normalize $scratch]" \
            -o [file normalize $scratch] -N $name.spice [file join $scratch tb_$family.sch] 2>@1} output]} {
        fail "xschem failed on tb_$family.sch for $name: [lindex [split [string trim $output] \n] end]"
    }
    set netlist [read_file [file join $scratch $name.spice]]
    if {[regexp {(\S+)\s+IS MISSING} $netlist -> missing]} {
        fail "xschem found no symbol $missing for $name"
    }

    set lines [list "$name $family testbench" \
        "* Generated by cace/datasheet.tcl from xschem/tb_$family.sch and cace/cells.tcl; do not edit"]
    set cut 0
    set blank 0
    foreach line [split $netlist \n] {
        if {[string match {\* begin cace*} $line]} {
            set cut 1
        } elseif {[string match {\* end cace*} $line]} {
            set cut 0
        } elseif {$cut || [regexp {^\*\*} $line] || [string trim $line] eq ".end"} {
        } elseif {[string trim $line] eq ""} {
            set blank 1
        } else {
            if {$blank && [llength $lines] > 2} {
                lappend lines ""
            }
            set blank 0
            lappend lines $line
        }
    }
    if {$cut} {
        fail "tb_$family.sch has no end to its cace block"
    }
    lappend lines .end
    set text [join $lines \n]\n
    if {[regexp {CACE\{[^\}]*\}} $text placeholder]} {
        fail "tb_$family.sch leaves $placeholder for $name, which cace/cells.tcl does not set"
    }
    write_file [file join $folder $name.sp] $text
}

# Text of a CACE datasheet for one cell
proc datasheet::yaml {name {corners {}} {root ..}} {
    variable families
    variable limits
    variable samples
    if {$corners eq {}} {
        set corners [lmap corner [sign_off_corners] {dict get $corner name}]
    }
    set info [cell $name]
    set family [dict get $info family]
    set definition [dict get $families $family]
    set rows [expr {[dict exists $limits $name] ? [dict get $limits $name] : {}}]
    set lines [list \
        "# Generated by cace/datasheet.tcl from cace/cells.tcl; do not edit" \
        "name: $name" \
        "description: Datasheet of the modmatch reference cell $name" \
        "PDK: sky130A" \
        "cace_format: 5.2" \
        "" \
        "paths:" \
        "  root: $root" \
        "  schematic: views" \
        "  magic: build/mag" \
        "  layout: build/cace/gds" \
        "  netlist: build/cace/netlist" \
        "  templates: xschem" \
        "  scripts: cace" \
        "  runs: build/cace/runs" \
        "" \
        "pins:"]
    set view [file join $datasheet::root views $name.spice]
    if {![regexp -line "^\\.subckt $name (.*)\$" [read_file $view] -> ports]} {
        fail "$view holds no subcircuit $name"
    }
    foreach port $ports {
        lappend lines "  $port:" "    display: $port" "    direction: inout"
    }
    lappend lines \
        "" \
        "default_conditions:" \
        "  corner:" \
        "    display: Corner" \
        "    typical: tt" \
        "  seed:" \
        "    display: Seed" \
        "    typical: 1"
    dict for {condition value} [conditions $name] {
        lappend lines "  $condition:" "    display: $condition" "    typical: '$value'"
    }

    lappend lines "" "parameters:" "  $family:" \
        "    display: Figures at the sign-off corners" "    spec:"
    dict for {figure about} [dict get $definition figures] {
        lassign $about unit display
        lappend lines "      $figure:" "        display: $display ($unit)"
        if {[dict exists $rows $figure]} {
            set row [dict get $rows $figure]
            set fail [expr {[dict exists $row stretch] ? "false" : "true"}]
            lappend lines "        maximum:" "          value: [dict get $row max]" "          fail: $fail"
        } else {
            lappend lines "        typical:" "          value: any"
        }
    }
    lappend lines "    tool:" "      ngspice:" "        template: tb_$family.sch" \
        "        format: ascii" "        suffix: .data" "        spiceinit_path: cace/spiceinit" \
        "        variables: \[[join [dict keys [dict get $definition figures]] {, }]\]" \
        "    conditions:" "      corner:" "        enumerate: \[[join $corners {, }]\]"

    set spread [dict get $definition spread]
    if {$spread ne {}} {
        lassign $spread figure sigma unit display
        lappend lines "  ${family}_mc:" "    display: Monte Carlo at tt_mm" "    spec:" \
            "      $sigma:" "        display: $display ($unit)" \
            "        typical:" "          value: any" \
            "    tool:" "      ngspice:" "        template: tb_$family.sch" \
            "        collate: seed" "        format: ascii" "        suffix: .data" \
            "        spiceinit_path: cace/spiceinit" \
            "        variables: \[[join [dict keys [dict get $definition figures]] {, }]\]" \
            "        script: spread.py" "        script_variables: \[$sigma\]" \
            "    conditions:" "      corner:" "        enumerate: \[tt_mm\]" \
            "      seed:" "        minimum: 1" "        maximum: $samples" "        step: linear"
    }
    return [join $lines \n]\n
}

# Corners of the sign-off, read from its specification table, each a dict of name,
# process, vdd and temp
proc datasheet::sign_off_corners {} {
    variable root
    set path [file join $root signoff modmatch.limits.toml]
    set text [read_file $path]
    set found {}
    foreach block [lrange [regexp -all -inline -indices {\[\[corner\]\]} $text] 0 end] {
        set start [lindex $block 1]
        set rest [string range $text [expr {$start + 1}] end]
        regexp {^(.*?)(?:\n\[|$)} $rest -> body
        set corner {}
        foreach key {name process vdd temp} {
            if {![regexp "\n$key\\s*=\\s*\"?(\[^\"\\n\]+)\"?" $body -> value]} {
                fail "$path: a corner has no $key"
            }
            dict set corner $key [string trim $value]
        }
        lappend found $corner
    }
    if {$found eq {}} {
        fail "$path holds no corner"
    }
    return $found
}

# Write each corner of the sign-off as a small file of models, temperature and vdd
#
# The kit's path is written in full because ngspice expands PDK_ROOT only in a deck's top
# file. tt_mm is the tt corner with the kit's mismatch models.
proc datasheet::corners {folder} {
    set found [sign_off_corners]
    set library [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    foreach corner $found {
        dict with corner {
            set lines [list "* Corner $name, written by cace/datasheet.tcl from the sign-off table" \
                ".lib $library $process" ".temp $temp" ".param vdd=$vdd"]
            write_file [file join $folder $name.spice] [join $lines \n]\n
            if {$name eq "tt"} {
                set lines [list "* Corner tt_mm, the tt corner with the kit's mismatch models" \
                    ".lib $library tt_mm" ".temp $temp" ".param vdd=$vdd"]
                write_file [file join $folder tt_mm.spice] [join $lines \n]\n
            }
        }
    }
    return [lmap corner $found {dict get $corner name}]
}

# Text of a plain bench deck for one corner and seed, with the lines CACE's block adds
proc datasheet::deck {name corner seed netlist} {
    variable root
    set corner_file [file join $root build datasheets corners $corner.spice]
    if {![file readable $corner_file]} {
        fail "no corner file for '$corner'"
    }
    set text [read_file [file join $root benches $name.sp]]
    read_file $netlist
    set header [list ".include $corner_file" ".option seed=$seed" ".include [file normalize $netlist]"]
    return [ngspice::after_title $text $header $root]
}

# Figures printed as "name = number", each once
proc datasheet::figures {output names} {
    set values {}
    foreach name $names {
        dict set values $name [ngspice::figure $output $name "datasheet: "]
    }
    return $values
}

# Run one deck in its own folder and return its figures
proc datasheet::simulate {folder text names} {
    return [figures [ngspice::run $folder $text "datasheet: "] $names]
}

# Run the plain benches of one cell at every corner and the Monte Carlo, and keep the
# figures as rows of figure, condition and value
proc datasheet::fallback {name netlist {samples {}}} {
    variable root
    if {$samples eq {}} {
        set samples $datasheet::samples
    }
    set definition [family $name]
    set names [dict keys [dict get $definition figures]]
    set rows {}
    foreach corner [lmap corner [sign_off_corners] {dict get $corner name}] {
        puts "datasheet: $name at $corner"
        set folder [file join $root build datasheets fallback $name $corner]
        set values [simulate $folder [deck $name $corner 1 $netlist] $names]
        dict for {figure value} $values {
            lappend rows [list $figure $corner $value]
        }
    }
    set spread [dict get $definition spread]
    if {$spread ne {} && $samples > 0} {
        lassign $spread figure sigma
        set draws {}
        for {set seed 1} {$seed <= $samples} {incr seed} {
            puts "datasheet: $name at tt_mm, seed $seed"
            set folder [file join $root build datasheets fallback $name tt_mm_$seed]
            set values [simulate $folder [deck $name tt_mm $seed $netlist] $names]
            lappend draws [dict get $values $figure]
        }
        lappend rows [list $sigma tt_mm [format %.6g [ngspice::sigma $draws "datasheet: "]]]
        lappend rows [list samples tt_mm $samples]
    }
    return $rows
}

# Rows of figure, condition and value from a CACE run
#
# The figures are read from the data files that the testbench wrote, because CACE's
# summary rounds them to a few digits. The spread is CACE's own, from its summary.
proc datasheet::from_cace {name run {with_spread 1}} {
    set definition [family $name]
    set family [dict get [cell $name] family]
    set names [dict keys [dict get $definition figures]]
    set rows {}
    set folder [file join $run parameters $family]
    set index 0
    foreach record [read_summary [file join $folder simulation_summary.csv]] {
        set corner [run_corner [file join $folder [dict get $record run] conditions.yaml]]
        set values [read_data [file join $folder [dict get $record run] tb_${family}_$index.data] $names]
        foreach figure $names value $values {
            lappend rows [list $figure $corner $value]
        }
        incr index
    }
    set spread [dict get $definition spread]
    if {$spread ne {} && $with_spread} {
        lassign $spread figure sigma
        set folder [file join $run parameters ${family}_mc]
        set summary [file join $folder simulation_summary.csv]
        set records [read_summary $summary]
        if {[llength $records] != 1} {
            fail "$summary holds [llength $records] condition sets, not one"
        }
        set record [lindex $records 0]
        if {![dict exists $record $sigma]} {
            fail "$summary has no column $sigma"
        }
        set samples [llength [glob -nocomplain -directory [file join $folder run_0] -type d run_*]]
        lappend rows [list $sigma tt_mm [dict get $record $sigma]]
        lappend rows [list samples tt_mm $samples]
    }
    return $rows
}

# Corner of one CACE run, from the conditions it wrote
proc datasheet::run_corner {path} {
    if {![regexp -line {^corner:\s*(\S+)\s*$} [read_file $path] -> corner]} {
        fail "$path names no corner"
    }
    return $corner
}

# Values of one data file, one for each name, each a number
proc datasheet::read_data {path names} {
    set values [string trim [read_file $path]]
    if {[llength $values] != [llength $names]} {
        fail "$path holds [llength $values] values against [llength $names] figures"
    }
    foreach value $values {
        if {![ngspice::number $value]} {
            fail "$path holds '$value', which is not a number"
        }
    }
    return $values
}

# Records of a simulation summary, each a dict of column and value
proc datasheet::read_summary {path} {
    package require csv
    set records {}
    set header {}
    foreach line [split [string trim [read_file $path]] \n] {
        set fields [csv::split $line]
        if {$header eq {}} {
            set header $fields
            continue
        }
        if {[llength $fields] != [llength $header]} {
            fail "$path: a row has [llength $fields] fields against [llength $header] columns"
        }
        set record {}
        foreach column $header field $fields {
            dict set record $column $field
        }
        lappend records $record
    }
    if {$records eq {}} {
        fail "$path holds no rows"
    }
    return $records
}

# Worst INL and DNL of an array under the specification's gradient, with their angles
proc datasheet::gradient {name kind} {
    variable root
    set info [cell $name]
    if {![dict exists $info segmentation]} {
        return {}
    }
    puts "datasheet: $name under the gradient"
    if {[catch {gradient::worst [file join $root build mag $name.mag] \
            [file join $root build datasheets $kind gradient] [dict get $info segmentation]} figures]} {
        fail $figures
    }
    lassign $figures inl inl_angle dnl dnl_angle
    return [list [list inl_lsb gradient $inl] [list inl_angle gradient $inl_angle] \
        [list dnl_lsb gradient $dnl] [list dnl_angle gradient $dnl_angle]]
}

# Rows as CSV text, and back
proc datasheet::rows_text {rows} {
    set lines [list figure,condition,value]
    foreach row $rows {
        lappend lines [join $row ,]
    }
    return [join $lines \n]\n
}

proc datasheet::read_rows {path} {
    set lines [split [string trim [read_file $path]] \n]
    if {[lindex $lines 0] ne "figure,condition,value"} {
        fail "$path does not start with the header figure,condition,value"
    }
    set rows {}
    foreach line [lrange $lines 1 end] {
        set fields [split $line ,]
        if {[llength $fields] != 3 || ![ngspice::number [lindex $fields 2]]} {
            fail "$path: the row '$line' can't be read"
        }
        lappend rows $fields
    }
    return $rows
}

# A figure for a page, with 4 digits, and 0 where it is below a millionth
proc datasheet::figure_text {value} {
    if {abs($value) < 1e-6} {
        return 0
    }
    return [format %.4g $value]
}

# Markdown page of one cell from its rows
proc datasheet::page {name rows how} {
    variable families
    variable limits
    set info [cell $name]
    set family [dict get $info family]
    set definition [dict get $families $family]
    set values {}
    foreach row $rows {
        lassign $row figure condition value
        dict set values $figure $condition $value
    }
    set corners {}
    foreach row $rows {
        set condition [lindex $row 1]
        if {$condition ni {tt_mm gradient} && $condition ni $corners} {
            lappend corners $condition
        }
    }
    set rowlimits [expr {[dict exists $limits $name] ? [dict get $limits $name] : {}}]

    set view [file join $datasheet::root views $name.spice]
    if {![regexp -line {^\* Generated by modmatch from: (.*)$} [read_file $view] -> command]} {
        fail "$view does not name the command that drew $name"
    }
    set lines [list "# $name" "" \
        "This page is generated by $how. Run the command again rather than editing it." "" \
        "The cell is drawn by `$command`." ""]
    lappend lines "Conditions of the testbench xschem/tb_$family.sch (the plain bench is benches/$name.sp):" ""
    lappend lines "| Condition | Value | Meaning |" "|---|---|---|"
    dict for {condition value} [conditions $name] {
        lappend lines "| $condition | $value | [dict get $definition conditions $condition] |"
    }
    lappend lines "" "| Figure | Unit | [join $corners { | }] | Limit |" \
        "|---|---|[string repeat ---| [llength $corners]]---|"
    dict for {figure about} [dict get $definition figures] {
        lassign $about unit display
        if {$figure in [dict get $definition hidden]} {
            continue
        }
        if {![dict exists $values $figure]} {
            fail "the rows of $name have no $figure"
        }
        if {$family in {array array_bare} && [regexp {^(d[0-9]|ref)_} $figure -> group]} {
            set count [dict get $info conditions count[string map {d {}} $group]]
            if {$count == 0} {
                continue
            }
        }
        set cells {}
        foreach corner $corners {
            if {![dict exists $values $figure $corner]} {
                fail "the rows of $name have no $figure at $corner"
            }
            lappend cells [figure_text [dict get $values $figure $corner]]
        }
        set limit {}
        if {[dict exists $rowlimits $figure]} {
            set row [dict get $rowlimits $figure]
            set limit "at most [dict get $row max]"
            if {[dict exists $row stretch]} {
                append limit " (stretch)"
            }
        }
        lappend lines "| $display | $unit | [join $cells { | }] | $limit |"
    }
    set spread [dict get $definition spread]
    if {$spread ne {}} {
        lassign $spread figure sigma unit display
        if {![dict exists $values $sigma tt_mm] || ![dict exists $values samples tt_mm]} {
            lappend lines "" "The Monte Carlo of the $display was not run."
        } else {
                lappend lines "" "The Monte Carlo runs the same testbench at tt with the kit's mismatch models\
            (tt_mm), once for each of the seeds 1 to [dict get $values samples tt_mm]. The $display\
            is [format %.3g [dict get $values $sigma tt_mm]] $unit."
        }
    }
    if {$family in {array array_bare}} {
        lappend lines "" "The extraction holds capacitance and no wire resistance, so on it the groups'\
            errors read 0 to the simulator's precision (below a millionth of a per cent). The die\
            gradient below and mismatch are what move them."
    }
    if {[dict exists $values inl_lsb gradient]} {
        lappend lines "" "Under the die gradient of the dac8 specification, the layout evaluation\
            (doc/gradient.md) gives [format %.4f [dict get $values inl_lsb gradient]] LSB of INL at\
            [dict get $values inl_angle gradient] degrees and [format %.4f [dict get $values dnl_lsb gradient]]\
            LSB of DNL at [dict get $values dnl_angle gradient] degrees, for the segmentation\
            [dict get $info segmentation]."
    }
    return [join $lines \n]\n
}

# Extract a cell with sign-off, unless its extraction is newer than its layout, and return
# the path of the extracted netlist
proc datasheet::extract {name} {
    variable root
    set netlist [file join $root build extracted $name.spice]
    set layout [file join $root build mag $name.mag]
    if {[file exists $netlist] && [file exists $layout] && [file mtime $netlist] > [file mtime $layout]} {
        return $netlist
    }
    if {[catch {exec signoff extract [file join $root signoff modmatch.toml] $name 2>@1} output]} {
        fail "signoff extract $name failed: [lindex [split [string trim $output] \n] end]"
    }
    read_file $netlist
    return $netlist
}

# What made a page's figures, for its first lines
proc datasheet::how {kind} {
    variable root
    switch -- $kind {
        cace {
            set version [lindex [exec [file join $root build venv bin cace] --version] end]
            return "`make datasheets`, which ran CACE $version on the netlist that `signoff extract` made of the layout"
        }
        extracted {
            return "`make datasheets-fallback`, which ran the plain benches in ngspice on the netlist that `signoff extract` made of the layout"
        }
        schematic {
            return "`make datasheets-fallback SOURCE=schematic`, which ran the plain benches in ngspice on the cell's netlist view"
        }
        default {
            fail "unknown source '$kind', which must be cace, extracted or schematic"
        }
    }
}

# Run CACE on one datasheet and return the folder of its run
#
# CACE's own extraction names the internal nets of a .mag by their position, which the
# mirror bench can't probe, so CACE is handed sign-off's netlist. Copied after the
# layout was built, it is newer than the layout, and CACE takes it as up to date.
proc datasheet::run_cace {cace yaml name runs log args} {
    variable root
    if {![file executable $cace]} {
        fail "CACE is not installed in build/venv (make cace)"
    }
    set pex [file join $root build cace netlist pex $name.spice]
    file mkdir [file dirname $pex]
    file copy -force [extract $name] $pex
    file delete -force $runs
    file mkdir [file dirname $log]
    puts "datasheet: $name with CACE"
    if {[catch {exec $cace $yaml -s pex --run-path $runs --no-progress-bar --no-plot {*}$args >$log 2>@1}]} {
        fail "CACE failed on $name, see $log"
    }
    set run [lindex [lsort [glob -nocomplain -directory $runs -type d RUN_*]] end]
    if {$run eq ""} {
        fail "CACE left no run of $name in $runs"
    }
    return $run
}

# Make one cell's page with CACE
proc datasheet::with_cace {name cace} {
    variable root
    cell $name
    set run [run_cace $cace [file join $root cace $name.yaml] $name [file join $root build cace runs $name] \
        [file join $root build datasheets cace $name.log] -j 2]
    set rows [concat [from_cace $name $run] [gradient $name cace]]
    write_file [file join $root build datasheets cace $name.csv] [rows_text $rows]
    write_file [file join $root doc datasheets $name.md] [page $name $rows [how cace]]
}

# Make one cell's page from the plain benches, on the extracted netlist or the netlist view
proc datasheet::without_cace {name source samples} {
    variable root
    cell $name
    if {$source ni {extracted schematic}} {
        fail "unknown source '$source', which must be extracted or schematic"
    }
    if {![string is integer -strict $samples] || $samples < 0 || $samples == 1} {
        fail "the count of samples '$samples' is not 0 or a whole number above 1"
    }
    set how [how $source]
    if {$source eq "schematic"} {
        set netlist [file join $root build netlist $name.spice]
    } else {
        set netlist [extract $name]
    }
    set rows [concat [fallback $name $netlist $samples] [gradient $name fallback]]
    write_file [file join $root build datasheets fallback $name.csv] [rows_text [concat [list [list source $source 0]] $rows]]
    write_file [file join $root doc datasheets $name.md] [page $name $rows $how]
}

# Tell whether two figures agree within a tolerance in per cent of the larger, or within
# 1e-6 where both are that near zero
proc datasheet::agree {first second tolerance} {
    foreach number [list $first $second $tolerance] {
        if {![ngspice::number $number]} {
            fail "'$number' is not a number"
        }
    }
    if {$tolerance <= 0} {
        fail "the tolerance $tolerance is not positive"
    }
    set difference [expr {abs($first - $second)}]
    if {$difference <= 1e-6} {
        return 1
    }
    return [expr {$difference <= $tolerance / 100.0 * max(abs($first), abs($second))}]
}

# Print where the CACE and fallback figures of one cell differ by more than a tolerance,
# and return the count of those figures
proc datasheet::compare {name tolerance} {
    variable root
    set cace [read_rows [file join $root build datasheets cace $name.csv]]
    set fallback [read_rows [file join $root build datasheets fallback $name.csv]]
    return [compare_rows $name $cace $fallback $tolerance]
}

proc datasheet::compare_rows {name cace fallback tolerance} {
    set others {}
    foreach row $fallback {
        dict set others [lindex $row 0] [lindex $row 1] [lindex $row 2]
    }
    set misses 0
    set shared 0
    foreach row $cace {
        lassign $row figure condition value
        if {![dict exists $others $figure $condition]} {
            continue
        }
        incr shared
        set other [dict get $others $figure $condition]
        if {![agree $value $other $tolerance]} {
            puts "datasheet: $name $figure at $condition: CACE $value, fallback $other"
            incr misses
        }
    }
    if {$shared == 0} {
        fail "$name: CACE and the fallback share no figure"
    }
    puts "datasheet: $name: $misses of $shared shared figures differ by more than $tolerance %"
    return $misses
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set usage "usage: tclsh cace/datasheet.tcl benches FOLDER | yaml FOLDER | cace CELL... | fallback SOURCE SAMPLES CELL... | page cace|fallback CELL... | compare TOLERANCE CELL..."
    if {[catch {
        set arguments [lassign $argv command]
        switch -- $command {
            benches {
                lassign $arguments folder
                datasheet::corners [file join $datasheet::root build datasheets corners]
                foreach name [dict keys $datasheet::cells] {
                    datasheet::bench $name $folder
                }
            }
            yaml {
                lassign $arguments folder
                foreach name [dict keys $datasheet::cells] {
                    datasheet::write_file [file join $folder $name.yaml] [datasheet::yaml $name]
                }
            }
            cace {
                set cace [file join $datasheet::root build venv bin cace]
                datasheet::corners [file join $datasheet::root build datasheets corners]
                foreach name $arguments {
                    datasheet::with_cace $name $cace
                }
            }
            fallback {
                set names [lassign $arguments source samples]
                datasheet::corners [file join $datasheet::root build datasheets corners]
                foreach name $names {
                    datasheet::without_cace $name $source $samples
                }
            }
            page {
                set names [lassign $arguments kind]
                foreach name $names {
                    set folder [expr {$kind eq "cace" ? "cace" : "fallback"}]
                    set rows [datasheet::read_rows [file join $datasheet::root build datasheets $folder $name.csv]]
                    if {$folder eq "fallback"} {
                        set kind [lindex $rows 0 1]
                        set rows [lrange $rows 1 end]
                    }
                    datasheet::write_file [file join $datasheet::root doc datasheets $name.md] \
                        [datasheet::page $name $rows [datasheet::how $kind]]
                }
            }
            compare {
                set names [lassign $arguments tolerance]
                set misses 0
                foreach name $names {
                    incr misses [datasheet::compare $name $tolerance]
                }
                exit [expr {$misses > 0}]
            }
            default {
                datasheet::fail $usage
            }
        }
    } message]} {
        puts stderr $message
        exit 1
    }
}
