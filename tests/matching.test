# Matching rule check

source [file join [file dirname [info script]] helpers.tcl]
source [file join $root checks matching_core.tcl]

set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] modmatch_matching_[pid]]
file delete -force $scratch
file mkdir $scratch
set build [file join $scratch build]
set cases [file join $root tests cases]

# Run the check on one layout and return its status and report lines
proc check_layout {path} {
    global root
    lassign [magic_file [file join $root checks matching.tcl] MATCHING_CELL=$path] status output
    set lines [lmap line [split $output \n] {expr {[string match "matching: *" $line] ? $line : [continue]}}]
    return [list $status $lines]
}

# Build a reference cell into the test's build folder unless it is there
proc built {cell} {
    global root build
    set path [file join $build mag $cell.mag]
    if {![file exists $path]} {
        puts "building $cell"
        lassign [magic_file [file join $root cells $cell.tcl] MODMATCH_BUILD=$build] status output
        if {$status} {
            error "building $cell failed: [join [lsearch -all -inline [split $output \n] modmatch:*] {; }]"
        }
    }
    return $path
}

proc write_lines {path lines} {
    modmatch::write_text $path [join $lines \n]\n
}

# Run a script with the package in batch Magic, and fail on any error
#
# The script runs inside modmatch::guard, because Magic carries on after an error
# in a sourced file and exits 0.
proc magic_script {script} {
    global scratch build
    set path [file join $scratch script.tcl]
    write_lines $path [list {package require modmatch} [list modmatch::guard $script] {quit -noprompt}]
    lassign [magic_file $path MODMATCH_BUILD=$build] status output
    if {$status} {
        error "Magic failed: [join [lsearch -all -inline [split $output \n] modmatch:*] {; }]"
    }
}

# Reference cells

foreach script [lsort [glob -directory [file join $root cells] *.tcl]] {
    set cell [file rootname [file tail $script]]
    test clean-$cell "the reference cell $cell passes" -body {
        check_layout [built $cell]
    } -match regexp -result "^0 \\{\\{matching: $cell: \\d+ devices? in \\d+ rows?, no violation\\}\\}\$"
}

# Rows that do not end in a dummy

# Draw a pair from explicit rows in Magic and check it
proc open_row {cell device rows} {
    global build cases
    magic_script [list source [file join $cases open_row.tcl]]\n[list draw_open_row $cell $device $rows]
    check_layout [file join $build mag $cell.mag]
}

test open-n-left "an nfet row without its left dummy fails at its left end" -body {
    open_row open_n_left nfet_01v8 AABBAABBd
} -result {1 {{matching: open_n_left: sky130_fd_pr__nfet_01v8 at (0.285, 0) um (gate GA, diffusion DA and S, body B) ends its row on the left and is not a dummy}}}

test open-n-right "an nfet row without its right dummy fails at its right end" -body {
    open_row open_n_right nfet_01v8 dAABBAABB
} -result {1 {{matching: open_n_right: sky130_fd_pr__nfet_01v8 at (10.525, 0) um (gate GB, diffusion DB and S, body B) ends its row on the right and is not a dummy}}}

test open-p-left "a pfet row without its left dummy fails at its left end" -body {
    open_row open_p_left pfet_01v8 AABBAABBd
} -result {1 {{matching: open_p_left: sky130_fd_pr__pfet_01v8 at (0.285, 0) um (gate GA, diffusion DA and S, body B) ends its row on the left and is not a dummy}}}

test open-p-right "a pfet row without its right dummy fails at its right end" -body {
    open_row open_p_right pfet_01v8 dAABBAABB
} -result {1 {{matching: open_p_right: sky130_fd_pr__pfet_01v8 at (10.525, 0) um (gate GB, diffusion DB and S, body B) ends its row on the right and is not a dummy}}}

test open-second-row "the second row of a common-centroid pair without its right dummy fails alone" -body {
    open_row open_n_second nfet_01v8 {dABBAd dBAAB}
} -result {1 {{matching: open_n_second: sky130_fd_pr__nfet_01v8 at (5.405, -6.84) um (gate GB, diffusion DB and S, body B) ends its row on the right and is not a dummy}}}

# Rings with a gap of one contact pitch

# Check a cell with a gap in one side, cutting all four sides of it in one Magic run
proc ring_gap {cell side} {
    global cases scratch
    set path [built $cell]
    if {![file exists [file join $scratch gap_${cell}_$side.mag]]} {
        set script [list source [file join $cases ring_gap.tcl]]
        foreach each {bottom top left right} {
            append script \n[list cut_ring_gap $path $each gap_${cell}_$each $scratch]
        }
        magic_script $script
    }
    check_layout [file join $scratch gap_${cell}_$side.mag]
}

foreach side {bottom top left right} {
    test gap-n-$side "pair_n_cc with a 0.34 um gap in the $side side of its ring fails" -body {
        ring_gap pair_n_cc $side
    } -result [list 1 [list "matching: gap_pair_n_cc_$side: 12 sky130_fd_pr__nfet_01v8 devices are not enclosed by a closed loop of p-tap, the first at (0.285, -6.84) um"]]
}

foreach side {bottom top left right} {
    test gap-p-$side "pair_p_id with a 0.34 um gap in the $side side of its ring fails" -body {
        ring_gap pair_p_id $side
    } -result [list 1 [list "matching: gap_pair_p_id_$side: 10 sky130_fd_pr__pfet_01v8 devices are not enclosed by a closed loop of n-tap, the first at (0.285, 0) um"]]
}

# Files that can't be checked

test file-missing "a missing .mag fails with its line" -body {
    set path [file join $scratch nothere.mag]
    check_layout $path
} -result [list 2 [list "matching: nothere: [file join $scratch nothere.mag] does not exist"]]

test file-folder "a folder named like a .mag fails with its line" -body {
    set path [file join $scratch folder.mag]
    file mkdir $path
    check_layout $path
} -result [list 2 [list "matching: folder: [file join $scratch folder.mag] is not a readable file"]]

test file-text "a text file that is not a layout fails with its line" -body {
    check_layout [file join $cases not_a_layout.mag]
} -result [list 2 [list "matching: not_a_layout: [file join $cases not_a_layout.mag] does not start with the line 'magic', so it is not a Magic layout"]]

test file-cut "a layout cut off half way fails with its line" -body {
    set lines [split [string trimright [read_file [built pair_n_id]] \n] \n]
    set path [file join $scratch cut_off.mag]
    write_lines $path [lrange $lines 0 [expr {[llength $lines] / 2}]]
    check_layout $path
} -result [list 2 [list "matching: cut_off: [file join $scratch cut_off.mag] does not end with '<< end >>', so it is cut off"]]

test file-garbled-line "a layout with one garbled line fails on that line" -body {
    set lines [split [string trimright [read_file [built pair_n_id]] \n] \n]
    lset lines 10 "rect 12 12 46"
    set path [file join $scratch garbled.mag]
    write_lines $path $lines
    check_layout $path
} -result [list 2 [list "matching: garbled: [file join $scratch garbled.mag] line 11 is not understood here: 'rect 12 12 46'"]]

test file-empty "a layout with a header and no geometry fails with its line" -body {
    set path [file join $scratch empty.mag]
    write_lines $path {magic {tech sky130A} {magscale 1 2} {timestamp 1} {<< end >>}}
    check_layout $path
} -result [list 2 [list "matching: empty: [file join $scratch empty.mag] holds no geometry once loaded"]]

# Write a parent cell that places the named subcells side by side
proc parent_cell {path children} {
    set lines {magic {tech sky130A} {magscale 1 2} {timestamp 1}}
    set x 0
    foreach child $children {
        lappend lines "use $child ${child}_0" {timestamp 1} "transform 1 0 $x 0 1 0" {box 0 0 100 100}
        incr x 20000
    }
    lappend lines {<< end >>}
    write_lines $path $lines
}

test file-subcell "a parent whose subcell lies beside it is checked through the subcell" -body {
    set folder [file join $scratch hierarchy]
    file mkdir $folder
    file copy -force [built pair_n_id] [file join $folder pair_n_id.mag]
    parent_cell [file join $folder parent.mag] pair_n_id
    check_layout [file join $folder parent.mag]
} -result {0 {{matching: parent: 10 devices in 1 row, no violation}}}

test file-subcell-missing "a parent whose subcell is missing fails, where Magic would draw it empty" -body {
    set folder [file join $scratch orphan]
    file mkdir $folder
    file copy -force [built pair_n_id] [file join $folder pair_n_id.mag]
    parent_cell [file join $folder parent.mag] {pair_n_id ghost}
    check_layout [file join $folder parent.mag]
} -result [list 2 [list "matching: parent: [file join $scratch orphan parent.mag] uses the subcell ghost, and [file join $scratch orphan ghost.mag] does not exist"]]

test file-no-device "a ring alone holds no transistor and fails" -body {
    magic_script {modmatch::ring ring_alone -kind ptap -box {0 0 4 3}}
    check_layout [file join $build mag ring_alone.mag]
} -result {1 {{matching: ring_alone: holds no transistor, and a checked cell must hold some}}}

# Flat extraction for the gradient evaluation

test extract-files "the extraction writes the flattened layout and its .ext" -body {
    set folder [file join $scratch extracted]
    lassign [extract_cell [built array_n] $folder] status lines
    list $status [string match "extract: array_n: * devices in *array_n_flat.ext" [lindex $lines 0]] \
        [file exists [file join $folder array_n_flat.mag]] [file exists [file join $folder array_n_flat.ext]]
} -result {0 1 1 1}

test extract-missing "a missing .mag fails with one line and leaves the earlier extraction as it was" -body {
    set folder [file join $scratch extracted]
    set before [file mtime [file join $folder array_n_flat.ext]]
    set path [file join $scratch missing array_n.mag]
    lassign [extract_cell $path $folder] status lines
    list $status $lines [expr {[file mtime [file join $folder array_n_flat.ext]] == $before}]
} -result [list 2 [list "extract: array_n: [file join $scratch missing array_n.mag] does not exist"] 1]

# Core on small inputs, in units of 5 nm

set unit 0.005

# p-tap ring around the box -40 -40 140 80, 10 units wide
set ring {{-50 -50 150 -40} {-50 80 150 90} {-50 -40 -40 80} {140 -40 150 80}}

# nfet of a row, on a gate 10 units long at x
proc fet {x gate terms {y 0}} {
    dict create class msubckt model sky130_fd_pr__nfet_01v8 x $x y $y body B gate $gate terms $terms line 0
}

# Layout of one row of gates at the given x, 40 units wide, and the ring
proc row_layout {xs {taps {}}} {
    global ring
    if {$taps eq {}} {
        set taps $ring
    }
    set gates [lmap x $xs {list $x 0 [expr {$x + 10}] 40}]
    dict create layers [dict create ndiff {{0 0 100 40}} nmos $gates psubdiff $taps]
}

set row [list [fet 10 B {S S}] [fet 30 GA {S DA}] [fet 50 GB {DB S}] [fet 70 B {S S}]]

test core-clean "a row with dummies at both ends in a closed ring passes" -body {
    matching::check probe [row_layout {10 30 50 70}] $row $unit
} -result {0 {{matching: probe: 4 devices in 1 row, no violation}}}

test core-left-end "a left end that is not a dummy is named, the row given left to right" -body {
    set devices [lreplace $row 0 0 [fet 10 GA {S DA}]]
    matching::check probe [row_layout {10 30 50 70}] $devices $unit
} -result {1 {{matching: probe: sky130_fd_pr__nfet_01v8 at (0.05, 0) um (gate GA, diffusion DA and S, body B) ends its row on the left and is not a dummy}}}

test core-left-end-reversed "a left end that is not a dummy is named, the row given right to left" -body {
    set devices [lreverse [lreplace $row 0 0 [fet 10 GA {S DA}]]]
    matching::check probe [row_layout {70 50 30 10}] $devices $unit
} -result {1 {{matching: probe: sky130_fd_pr__nfet_01v8 at (0.05, 0) um (gate GA, diffusion DA and S, body B) ends its row on the left and is not a dummy}}}

test core-right-end "a right end that is not a dummy is named, the row given left to right" -body {
    set devices [lreplace $row 3 3 [fet 70 GB {DB S}]]
    matching::check probe [row_layout {10 30 50 70}] $devices $unit
} -result {1 {{matching: probe: sky130_fd_pr__nfet_01v8 at (0.35, 0) um (gate GB, diffusion DB and S, body B) ends its row on the right and is not a dummy}}}

test core-right-end-reversed "a right end that is not a dummy is named, the row given right to left" -body {
    set devices [lreverse [lreplace $row 3 3 [fet 70 GB {DB S}]]]
    matching::check probe [row_layout {70 50 30 10}] $devices $unit
} -result {1 {{matching: probe: sky130_fd_pr__nfet_01v8 at (0.35, 0) um (gate GB, diffusion DB and S, body B) ends its row on the right and is not a dummy}}}

test core-both-ends "a row open at both ends gives two lines, left first" -body {
    set devices [list [fet 70 GB {DB S}] [fet 30 GA {S DA}] [fet 10 GA {DA S}]]
    lindex [matching::check probe [row_layout {70 30 10}] $devices $unit] 1
} -result {{matching: probe: sky130_fd_pr__nfet_01v8 at (0.05, 0) um (gate GA, diffusion DA and S, body B) ends its row on the left and is not a dummy} {matching: probe: sky130_fd_pr__nfet_01v8 at (0.35, 0) um (gate GB, diffusion DB and S, body B) ends its row on the right and is not a dummy}}

test core-only-device "a row of one active device is named once" -body {
    matching::check probe [row_layout {30}] [list [fet 30 GA {S DA}]] $unit
} -result {1 {{matching: probe: sky130_fd_pr__nfet_01v8 at (0.15, 0) um (gate GA, diffusion DA and S, body B) ends its row as the only device and is not a dummy}}}

test core-dummy-gate "an end on one net with its gate off the body is not a dummy" -body {
    set devices [lreplace $row 0 0 [fet 10 GA {S S}]]
    lindex [matching::check probe [row_layout {10 30 50 70}] $devices $unit] 0
} -result 1

test core-dummy-nets "an end with its gate on the body across two nets is not a dummy" -body {
    set devices [lreplace $row 3 3 [fet 70 B {DB S}]]
    lindex [matching::check probe [row_layout {10 30 50 70}] $devices $unit] 0
} -result 1

test core-column "a row of stacked gates is ordered along y, bottom and top" -body {
    set layout [dict create layers [dict create ndiff {{0 0 40 100}} \
        nmos {{0 10 40 20} {0 30 40 40} {0 50 40 60}} psubdiff $ring]]
    set devices [list [fet 0 GA {S DA} 50] [fet 0 B {S S} 30] [fet 0 GB {DB S} 10]]
    lindex [matching::check probe $layout $devices $unit] 1
} -result {{matching: probe: sky130_fd_pr__nfet_01v8 at (0, 0.05) um (gate GB, diffusion DB and S, body B) ends its row on the bottom and is not a dummy} {matching: probe: sky130_fd_pr__nfet_01v8 at (0, 0.25) um (gate GA, diffusion DA and S, body B) ends its row on the top and is not a dummy}}

test core-not-row "a diffusion whose gates overlap on both axes is not one row" -body {
    set layout [dict create layers [dict create ndiff {{0 0 40 40}} \
        nmos {{0 0 10 10} {5 20 15 30} {25 5 35 25}} psubdiff $ring]]
    set devices [list [fet 0 B {S S}] [fet 5 B {S S} 20] [fet 25 B {S S} 5]]
    matching::check probe $layout $devices $unit
} -result {1 {{matching: probe: the diffusion at (0, 0) um holds 3 gates that overlap on both axes, so it is not one row}}}

test core-two-rows "two diffusions are two rows, each checked at its own ends" -body {
    set layout [dict create layers [dict create ndiff {{0 0 100 40} {0 -60 100 -20}} \
        nmos {{10 0 20 40} {30 0 40 40} {10 -60 20 -20} {30 -60 40 -20}} psubdiff {{-50 -90 150 -80} {-50 80 150 90} {-50 -80 -40 80} {140 -80 150 80}}]]
    set devices [list [fet 10 B {S S}] [fet 30 B {S S}] [fet 10 B {S S} -60] [fet 30 GA {S DA} -60]]
    matching::check probe $layout $devices $unit
} -result {1 {{matching: probe: sky130_fd_pr__nfet_01v8 at (0.15, -0.3) um (gate GA, diffusion DA and S, body B) ends its row on the right and is not a dummy}}}

test core-gap-leaks "a ring with a gap of one unit encloses nothing" -body {
    set taps [lreplace $ring 1 1 {-50 80 50 90} {51 80 150 90}]
    matching::check probe [row_layout {10 30 50 70} $taps] $row $unit
} -result {1 {{matching: probe: 4 sky130_fd_pr__nfet_01v8 devices are not enclosed by a closed loop of p-tap, the first at (0.05, 0) um}}}

test core-gap-closed "a ring of abutting pieces is closed" -body {
    set taps [lreplace $ring 1 1 {-50 80 50 90} {50 80 150 90}]
    matching::check probe [row_layout {10 30 50 70} $taps] $row $unit
} -result {0 {{matching: probe: 4 devices in 1 row, no violation}}}

test core-enclosed-edge "points just inside the ring are enclosed and points just outside are not" -body {
    matching::enclosed $ring {{-40 -40} {139 79} {-51 0} {150 0} {0 90} {0 -51}}
} -result {1 1 0 0 0 0}

test core-enclosed-no-tap "nothing is enclosed without tap" -body {
    matching::enclosed {} {{0 0}}
} -result 0

test core-first-open "the first open device is the same in either order" -body {
    set devices [list [fet 170 B {S S}] [fet 160 B {S S}]]
    set layout [dict create layers [dict create ndiff {{160 0 180 40}} nmos {{160 0 165 40} {170 0 175 40}}]]
    list [matching::check probe $layout $devices $unit] [matching::check probe $layout [lreverse $devices] $unit]
} -result {{1 {{matching: probe: 2 sky130_fd_pr__nfet_01v8 devices are not enclosed by a closed loop of p-tap, the first at (0.8, 0) um}}} {1 {{matching: probe: 2 sky130_fd_pr__nfet_01v8 devices are not enclosed by a closed loop of p-tap, the first at (0.8, 0) um}}}}

test core-tap-kind "a pfet inside a p-tap ring alone is not enclosed by n-tap" -body {
    set layout [dict create layers [dict create pdiff {{0 0 100 40}} pmos {{30 0 40 40}} psubdiff $ring]]
    set device [dict merge [fet 30 B {S S}] {model sky130_fd_pr__pfet_01v8}]
    matching::check probe $layout [list $device] $unit
} -result {1 {{matching: probe: 1 sky130_fd_pr__pfet_01v8 device is not enclosed by a closed loop of n-tap, the first at (0.15, 0) um}}}

test core-off-gate "a device on no gate is reported" -body {
    matching::check probe [row_layout {10 30 50 70}] [concat $row [list [fet 90 B {S S}]]] $unit
} -result {1 {{matching: probe: sky130_fd_pr__nfet_01v8 at (0.45, 0) um sits on no nmos or pmos gate}}}

test core-other-class "a device of another class is reported" -body {
    set device [dict create class rsubckt model sky130_fd_pr__res_generic_po x 0 y 0]
    matching::check probe [row_layout {10 30 50 70}] [concat $row [list $device]] $unit
} -result {1 {{matching: probe: sky130_fd_pr__res_generic_po at (0, 0) um is a rsubckt device, which this check does not read}}}

test core-no-device "a layout without devices fails" -body {
    matching::check probe [row_layout {}] {} $unit
} -result {1 {{matching: probe: holds no transistor, and a checked cell must hold some}}}

test core-touch "rectangles touch across an edge of positive length, not at a corner or across a gap" -body {
    list [matching::touch {0 0 10 10} {10 5 20 15}] [matching::touch {0 0 10 10} {10 10 20 20}] \
        [matching::touch {0 0 10 10} {11 0 20 10}] [matching::touch {0 0 10 10} {5 5 8 8}]
} -result {1 0 0 1}

test core-regions "rectangles joined through a third form one region" -body {
    matching::regions {{0 0 10 10} {30 0 40 10} {10 0 30 5} {50 0 60 10}}
} -result {0 0 0 3}

# Parsers

test parse-mag "a small layout is read by layer" -body {
    set layout [matching::parse_mag "magic\ntech sky130A\nmagscale 1 2\ntimestamp 1\n<< nmos >>\nrect 0 0 10 40\n<< ndiff >>\nrect -10 0 0 40\n<< labels >>\nrlabel metal1 0 0 1 1 0 B\nport 1 nsew\n<< end >>\n"]
    list [dict get $layout tech] [dict get $layout magscale] [dict get $layout layers] [dict get $layout rects]
} -result {sky130A {1 2} {nmos {{0 0 10 40}} ndiff {{-10 0 0 40}}} 2}

test parse-mag-unknown "a line Magic would not write fails with its number" -body {
    matching::parse_mag "magic\ntech sky130A\n<< nmos >>\nrect 0 0 10 40\ntri 0 0 10 10 se\n<< end >>\n"
} -returnCodes error -result {line 5 is not understood here: 'tri 0 0 10 10 se'}

test parse-mag-label-rect "a rectangle among the labels fails" -body {
    matching::parse_mag "magic\ntech sky130A\n<< labels >>\nrect 0 0 10 40\n<< end >>\n"
} -returnCodes error -result {line 4 is not understood here: 'rect 0 0 10 40'}

test parse-mag-subcell "a subcell is read only where subcells are allowed" -body {
    set text "magic\ntech sky130A\n<< nmos >>\nrect 0 0 10 40\nuse inner inner_0\ntimestamp 1\ntransform 1 0 0 0 1 0\nbox 0 0 10 10\n<< end >>\n"
    list [dict get [matching::parse_mag $text 1] subcells] [catch {matching::parse_mag $text} message] $message
} -result {1 1 {line 5 is not understood here: 'use inner inner_0'}}

test parse-mag-subcell-magic "a subcell line as Magic writes it, with two spaces before the instance, is read" -body {
    set text "magic\ntech sky130A\n<< nmos >>\nrect 0 0 10 40\nuse inner  inner_0\ntimestamp 1\ntransform 1 0 0 0 -1 0\nbox 0 0 10 10\n<< end >>\n"
    dict get [matching::parse_mag $text 1] uses
} -result {inner}

test parse-mag-empty-rect "a rectangle of no area fails" -body {
    matching::parse_mag "magic\ntech sky130A\n<< nmos >>\nrect 0 0 0 40\n<< end >>\n"
} -returnCodes error -result {line 4 is not understood here: 'rect 0 0 0 40'}

test parse-ext "a device line gives its position, body, gate and terminals" -body {
    set device [lindex [matching::parse_ext "tech sky130A\nnode \"S\" 0 0 0 0 m1 0 0\ndevice msubckt sky130_fd_pr__nfet_01v8 2361 0 2362 1 l=200 w=400 \"B\" \"B\" 400 0 \"S\" 0 0 \"S\" 800 11200,456\n"] 0]
    lmap key {class model x y body gate terms} {dict get $device $key}
} -result {msubckt sky130_fd_pr__nfet_01v8 2361 0 B B {S S}}

test parse-ext-short "a device line without a full terminal fails" -body {
    matching::parse_ext "tech sky130A\ndevice msubckt sky130_fd_pr__nfet_01v8 2361 0 2362 1 l=200 w=400 \"B\" \"B\" 400 0 \"S\" 0\n"
} -returnCodes error -match glob -result {line 2 can't be parsed: *}

test parse-ext-unknown "an unknown .ext line fails" -body {
    matching::parse_ext "tech sky130A\nfet nfet 0 0 1 1 4 4 \"B\" \"G\" 2 0 \"S\" 2 0 \"D\" 2 0\n"
} -returnCodes error -match glob -result {line 2 can't be parsed: *}

test ext-gate-length "a device line whose gate length is not a number is refused" -body {
    matching::parse_ext "tech sky130A\ndevice msubckt sky130_fd_pr__nfet_01v8 2361 0 2362 1 l=200 w=400 \"B\" \"B\" four 0 \"S\" 0 0 \"S\" 800 0\n"
} -returnCodes error -match glob -result {line 2 can't be parsed: *}

file delete -force $scratch
cleanupTests
