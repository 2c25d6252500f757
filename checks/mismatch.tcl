# Monte Carlo mismatch of two views of pair_n_cc

source [file join [file dirname [info script]] ngspice.tcl]

namespace eval mismatch {
    variable cell pair_n_cc
    variable ports {DA DB GA GB S B}

    # bias, gate step for gm and limits
    variable gate 0.67
    variable drain 1.0
    variable current 10e-6
    variable step 0.005
    variable minimum 100
    variable ratio_limits {0.8 1.25}
    variable hand_tolerance 25
    variable bias_tolerance 10

    # finger size of pair_n_cc in um, and fingers of each device
    variable width 2.0
    variable length 1.0
    variable fingers 4

    # state of the ngspice runs
    variable queue {}
    variable running 0
    variable outputs {}
    variable failures {}
}

proc mismatch::fail {message} {
    return -code error -errorcode MISMATCH $message
}

proc mismatch::read_text {path} {
    return [ngspice::read_text $path "" MISMATCH]
}

# Check that a netlist defines the cell with the schematic's port order
proc mismatch::check_ports {path} {
    variable cell
    variable ports
    foreach line [split [read_text $path] \n] {
        if {[regexp -nocase "^\\.subckt\\s+$cell\\s+(.*)\$" $line -> found]} {
            set found [regexp -all -inline {\S+} $found]
            if {[string toupper $found] ne $ports} {
                fail "$path: $cell has the ports '[join $found]', not '[join $ports]'"
            }
            return
        }
    }
    fail "$path holds no .subckt $cell"
}

# The kit's continuous model library
proc mismatch::library {} {
    if {![info exists ::env(PDK_ROOT)]} {
        fail "PDK_ROOT is not set"
    }
    set path [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {![file isfile $path]} {
        fail "no sky130A kit under PDK_ROOT ($::env(PDK_ROOT))"
    }
    return $path
}

# Deck text
#
# The seed is set by .option seed in the deck, because rndseed in .spiceinit
# left the draws changing from one run to the next.
proc mismatch::deck {title corner netlist seed gates} {
    variable cell
    variable drain
    set lines [list $title ".option seed=$seed" \
        ".lib [library] $corner" \
        ".include [file normalize $netlist]"]
    set index 0
    foreach gate $gates {
        incr index
        lappend lines "VG$index G$index 0 $gate" "VA$index DA$index 0 $drain" "VB$index DB$index 0 $drain" \
            "X$index DA$index DB$index G$index G$index 0 0 $cell"
    }
    lappend lines .control op "echo mismatch-begin"
    for {set index 1} {$index <= [llength $gates]} {incr index} {
        lappend lines "print i(va$index) i(vb$index)"
    }
    lappend lines "echo mismatch-end" .endc .end
    return [join $lines \n]\n
}

# Monte Carlo deck of count instances on tt_mm
proc mismatch::monte_carlo_deck {view netlist count seed} {
    variable cell
    variable gate
    deck "$cell mismatch, $view, $count instances" tt_mm $netlist $seed [lrepeat $count $gate]
}

# Nominal deck at tt, with the gate one step below, at and above the bias
proc mismatch::nominal_deck {netlist} {
    variable cell
    variable gate
    variable step
    deck "$cell nominal slope" tt $netlist 1 \
        [list [expr {$gate - $step}] $gate [expr {$gate + $step}]]
}

# Run decks in their own folders, at most jobs at a time, and return each output
#
# runs is a list of {name folder deck}. Each folder is emptied first.
proc mismatch::simulate {runs {jobs 2}} {
    variable queue
    variable running
    variable outputs
    variable failures
    if {[auto_execok ngspice] eq ""} {
        fail "ngspice is not on PATH"
    }

    # write the run folders
    foreach run $runs {
        lassign $run name folder text
        ngspice::folder $folder $text
    }

    # run them, jobs at a time
    set queue $runs
    set running 0
    set outputs [dict create]
    set failures {}
    while {[llength $queue] || $running} {
        while {[llength $queue] && $running < $jobs} {
            set queue [lassign $queue run]
            start {*}[lrange $run 0 1]
        }
        if {$running} {
            vwait [namespace current]::running
        }
    }
    if {[llength $failures]} {
        fail [lindex $failures 0]
    }
    return $outputs
}

proc mismatch::start {name folder} {
    variable running
    variable failures
    puts "mismatch: running ngspice on $name in $folder"
    set here [pwd]
    cd $folder
    set code [catch {open [list |ngspice -b deck.spice 2>@1] r} channel]
    cd $here
    if {$code} {
        lappend failures "$name: ngspice can't start: $channel"
        return
    }
    fconfigure $channel -blocking 0
    fileevent $channel readable [list [namespace current]::collect $name $channel [clock milliseconds]]
    incr running
}

proc mismatch::collect {name channel started} {
    variable running
    variable outputs
    variable failures
    dict append outputs $name [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    if {[catch {close $channel} message]} {
        set last [lindex [split [string trim [dict get $outputs $name]] \n] end]
        lappend failures "$name: ngspice failed: $last"
    }
    puts [format "mismatch: %s finished after %.1f s" $name [expr {([clock milliseconds] - $started) / 1000.0}]]
    incr running -1
}

# Read the drain currents of count instances from ngspice output, as {IA IB} in A
#
# Every line between the two markers must be one current, and an ngspice error
# line anywhere fails the run even where ngspice exits 0.
proc mismatch::currents {output count} {
    set lines [split $output \n]
    set error [ngspice::error_line $output]
    if {$error ne {}} {
        fail "ngspice: $error"
    }
    set begin [lsearch -exact $lines mismatch-begin]
    if {$begin < 0} {
        fail "ngspice printed no currents"
    }
    set end [lsearch -exact -start $begin $lines mismatch-end]
    if {$end < 0} {
        fail "the currents end early, with no mismatch-end line"
    }
    set values [dict create]
    foreach line [lrange $lines $begin+1 $end-1] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp "^i\\(v(\[ab\])(\[0-9\]+)\\) = ($ngspice::number)\$" [string trim $line] -> side index value]} {
            fail "can't read the line '$line'"
        }
        if {$index < 1 || $index > $count} {
            fail "instance $index is not one of the deck's $count"
        }
        if {[dict exists $values $side$index]} {
            fail "the current of v$side$index is printed twice"
        }
        # a drain source's current flows into the drain, so it reads negative
        dict set values $side$index [expr {-double($value)}]
    }
    set pairs {}
    for {set index 1} {$index <= $count} {incr index} {
        foreach side {a b} {
            if {![dict exists $values $side$index]} {
                fail "no current of v$side$index was printed"
            }
        }
        lappend pairs [list [dict get $values a$index] [dict get $values b$index]]
    }
    return $pairs
}

# Mean device current and sigma of dI/I over instances
proc mismatch::spread {pairs} {
    variable minimum
    set count [llength $pairs]
    if {$count < $minimum} {
        fail "$count instances are too few, and the check needs $minimum or more"
    }
    set total 0.0
    set ratios {}
    set index 0
    foreach pair $pairs {
        incr index
        lassign $pair a b
        if {$a <= 0 || $b <= 0} {
            fail [format "instance %d carries no drain current (%g uA and %g uA)" $index [expr {1e6 * $a}] [expr {1e6 * $b}]]
        }
        set total [expr {$total + $a + $b}]
        lappend ratios [expr {($a - $b) / (($a + $b) / 2.0)}]
    }
    set sigma [ngspice::sigma $ratios ""]
    if {$sigma == 0} {
        fail "every instance gives the same currents, so no mismatch was drawn"
    }
    return [dict create count $count current [expr {$total / (2 * $count)}] sigma $sigma]
}

# Device current and gm/I at the bias from the three nominal instances
proc mismatch::slope {pairs} {
    variable step
    if {[llength $pairs] != 3} {
        fail "the nominal run needs 3 instances, not [llength $pairs]"
    }
    lassign [lmap pair $pairs {tcl::mathop::+ {*}$pair}] low middle high
    if {$low <= 0 || $middle <= 0 || $high <= $low} {
        fail "the nominal currents $low, $middle and $high A do not rise with the gate"
    }
    return [dict create current [expr {$middle / 2.0}] gm_over_i [expr {($high - $low) / (2 * $step) / $middle}]]
}

# Sigma of the threshold shift of one finger in V, as the kit draws it for nfet_01v8
#
# The continuous models draw sw_mm_vth0 AGAUSS(0,1,1) / sqrt(l w mult), with
# sw_mm_vth0 of 3.356 mV um (continuous/models_global.spice), and scale it by the
# length and width factors of the delvto line (continuous/models_fet.spice).
proc mismatch::finger_sigma {w l} {
    expr {3.356e-3 / sqrt($w * $l) * (0.008 * 8 / $l + 0.992) * (0.035 * 7 / $w + 0.965) \
        * (0.001 * 56 / ($w * $l) + 0.999)}
}

# Sigma of dI/I between two devices of the pair, from gm/I by hand
proc mismatch::hand_sigma {gm_over_i} {
    variable width
    variable length
    variable fingers
    expr {$gm_over_i * sqrt(2.0) * [finger_sigma $width $length] / sqrt($fingers)}
}

proc mismatch::judge_ratio {netlist extracted} {
    variable ratio_limits
    lassign $ratio_limits low high
    set ratio [expr {$netlist / $extracted}]
    set verdict [expr {$ratio >= $low * (1 - 1e-9) && $ratio <= $high * (1 + 1e-9) ? "pass" : "FAIL"}]
    format "mismatch: %s ratio: sigma netlist / sigma extracted = %.3f (limits %g to %g)" $verdict $ratio $low $high
}

proc mismatch::judge_hand {view sigma hand} {
    variable hand_tolerance
    set error [expr {100.0 * ($sigma - $hand) / $hand}]
    set verdict [expr {abs($error) <= $hand_tolerance * (1 + 1e-9) ? "pass" : "FAIL"}]
    format "mismatch: %s hand %s: sigma(dI/I) %.3f %% against %.3f %% by hand, %+.1f %% (limit %g %%)" \
        $verdict $view [expr {100 * $sigma}] [expr {100 * $hand}] $error $hand_tolerance
}

proc mismatch::judge_bias {measured} {
    variable current
    variable bias_tolerance
    variable gate
    set error [expr {100.0 * ($measured - $current) / $current}]
    set verdict [expr {abs($error) <= $bias_tolerance * (1 + 1e-9) ? "pass" : "FAIL"}]
    format "mismatch: %s bias: %.3f uA in each device at tt with the gates at %g V, %+.1f %% from %g uA (limit %g %%)" \
        $verdict [expr {1e6 * $measured}] $gate $error [expr {1e6 * $current}] $bias_tolerance
}

# Judge the outputs of both views and the nominal run, and return the report lines
proc mismatch::evaluate {netlist extracted nominal count} {
    set lines {}
    set sigma [dict create]
    foreach view {netlist extracted} output [list $netlist $extracted] {
        if {[catch {spread [currents $output $count]} figures]} {
            fail "$view: $figures"
        }
        dict set sigma $view [dict get $figures sigma]
        lappend lines [format "mismatch: %s: %d instances, %.3f uA in each device on average, sigma(dI/I) %.3f %%" \
            $view [dict get $figures count] [expr {1e6 * [dict get $figures current]}] [expr {100 * [dict get $figures sigma]}]]
    }
    if {[catch {slope [currents $nominal 3]} bias]} {
        fail "nominal: $bias"
    }
    set hand [hand_sigma [dict get $bias gm_over_i]]
    lappend lines [format "mismatch: nominal: gm/I %.3f /V at tt, so sigma(dI/I) is %.3f %% by hand" \
        [dict get $bias gm_over_i] [expr {100 * $hand}]]
    lappend lines [judge_bias [dict get $bias current]]
    lappend lines [judge_ratio [dict get $sigma netlist] [dict get $sigma extracted]]
    foreach view {netlist extracted} {
        lappend lines [judge_hand $view [dict get $sigma $view] $hand]
    }
    return $lines
}

proc mismatch::passed {lines} {
    expr {[llength [lsearch -all -glob $lines "mismatch: FAIL *"]] == 0}
}

# Runs of both views and the nominal slope, as simulate takes them
proc mismatch::runs {netlist extracted folder count seed} {
    list \
        [list netlist [file join $folder netlist] [monte_carlo_deck "netlist view" $netlist $count $seed]] \
        [list extracted [file join $folder extracted] [monte_carlo_deck "extracted layout" $extracted $count [expr {$seed + 1}]]] \
        [list nominal [file join $folder nominal] [nominal_deck $extracted]]
}

proc mismatch::main {arguments} {
    variable minimum
    if {[llength $arguments] < 2 || [llength $arguments] % 2} {
        fail "give NETLIST EXTRACTED and then -count, -seed, -jobs or -folder with a value each"
    }
    set arguments [lassign $arguments netlist extracted]
    set option [dict create -count 200 -seed 1 -jobs 2 -folder build/mismatch]
    foreach {name value} $arguments {
        if {![dict exists $option $name]} {
            fail "$name is not an option; the options are [join [dict keys $option] {, }]"
        }
        dict set option $name $value
    }
    foreach name {-count -seed -jobs} {
        if {![string is integer -strict [dict get $option $name]] || [dict get $option $name] < 1} {
            fail "$name: '[dict get $option $name]' is not a positive whole number"
        }
    }
    set count [dict get $option -count]
    if {$count < $minimum} {
        fail "-count: $count instances are too few, and the check needs $minimum or more"
    }
    check_ports $netlist
    check_ports $extracted

    set runs [runs $netlist $extracted [dict get $option -folder] $count [dict get $option -seed]]
    set outputs [simulate $runs [dict get $option -jobs]]
    evaluate [dict get $outputs netlist] [dict get $outputs extracted] [dict get $outputs nominal] $count
}

if {[info exists argv0] && [file tail $argv0] eq "mismatch.tcl"} {
    if {[catch {mismatch::main $argv} lines options]} {
        if {[dict get $options -errorcode] ne "MISMATCH"} {
            set lines "internal error: [lindex [split $lines \n] 0]"
        }
        puts "mismatch: $lines"
        exit 2
    }
    foreach line $lines {
        puts $line
    }
    exit [expr {![mismatch::passed $lines]}]
}
