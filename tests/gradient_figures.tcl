# Gradient figures of array_n and the dac8 groups

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root checks gradient_core.tcl]
set out [file join $root build gradient]
set rc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
set unit {w 1 l 2 nf 2 wc 1 lc 0.5 nfc 2}
set bare {w 1 l 2 nf 2}
lassign [gradient::dac8_groups] unary binary

# Run a command, and stop the script with its output if it fails
proc run {what args} {
    if {[catch {exec {*}$args 2>@1} output]} {
        puts "gradient-check: $what failed: [join [lrange [split $output \n] 0 5] { / }]"
        exit 1
    }
    return $output
}

# Extract a built cell flat, evaluate it, and return the worst INL and DNL with their angles
proc figures {cell segmentation} {
    global out
    if {[catch {gradient::worst [file join $out mag $cell.mag] $out $segmentation} result]} {
        puts "gradient-check: $result"
        exit 1
    }
    lassign $result inl ia dnl da
    puts "gradient-check: $cell: inl_lsb $inl at $ia degrees, dnl_lsb $dnl at $da degrees"
    return $result
}

file delete -force $out
file mkdir [file join $out mag]

# array_n as the reference cell draws it
puts "gradient-check: building array_n"
run "building array_n" env TCLLIBPATH=$root MODMATCH_BUILD=$out \
    magic -dnull -noconsole -rcfile $rc [file join $root cells array_n.tcl] </dev/null
set results [dict create array_n [figures array_n [list -binary {D1 D2 D3 D4 D5}]]]

# dac8 groups on 17 x 17 in each order, with cascodes and as sources alone
foreach {cell order cascode size} [list \
    dac8_sequential sequential cell $unit \
    dac8_symmetric symmetric cell $unit \
    dac8_centroid centroid cell $unit \
    dac8_bare_sequential sequential none $bare \
    dac8_bare_centroid centroid none $bare] {
    puts "gradient-check: building $cell"
    set script [file join $out $cell.tcl]
    set channel [open $script w]
    puts $channel "package require modmatch"
    puts $channel [list modmatch::guard [gradient::dac8_array $cell $size $order $cascode]]
    puts $channel "quit -noprompt"
    close $channel
    run "building $cell" env TCLLIBPATH=$root MODMATCH_BUILD=$out magic -dnull -noconsole -rcfile $rc $script </dev/null
    dict set results $cell [figures $cell [list -unary $unary -binary $binary]]
}

# dac8_array as make dac8 built it, each source traced through its cascode to the switch gate on OUTP
set steered [list -unary [lmap index [lsort -integer [lmap group $unary {string range $group 1 end}]] \
    {string cat T\[ [expr {$index - 1}] \]}] -binary {B[3] B[2] B[1] B[0]} -output OUTP]
set block [file join $root build dac8 mag dac8_array.mag]
puts "gradient-check: evaluating dac8_array"
if {[catch {gradient::worst $block [file join $out dac8_array] \
        [concat $steered -positions [file join $out dac8_array.positions]]} result]} {
    puts "gradient-check: $result"
    exit 1
}
lassign $result inl ia dnl da
puts "gradient-check: dac8_array: inl_lsb $inl at $ia degrees, dnl_lsb $dnl at $da degrees"
dict set results dac8_array $result

# the same build with the first and last unary groups' switch pairs exchanged
puts "gradient-check: building dac8_array with T\[0\] and T\[14\] exchanged"
set copy [file join $out exchange]
file mkdir $copy
foreach folder {dac8 checks} {
    file copy [file join $root $folder] $copy
}
run "patching the exchange case" patch -s -d $copy -p1 -i [file join $root tests cases dac8_exchange.patch]
run "building the exchange case" env TCLLIBPATH=$root MODMATCH_BUILD=[file join $copy build] \
    DAC8_UNIT=[file join $root study results unit_size.tcl] \
    magic -dnull -noconsole -rcfile $rc [file join $copy dac8 array.tcl] </dev/null
if {[catch {gradient::worst [file join $copy build mag dac8_array.mag] [file join $out dac8_exchange] \
        [concat $steered -positions [file join $out dac8_exchange.positions]]} result]} {
    puts "gradient-check: $result"
    exit 1
}
lassign $result inl ia dnl da
puts "gradient-check: dac8_exchange: inl_lsb $inl at $ia degrees, dnl_lsb $dnl at $da degrees"
dict set results dac8_exchange $result

# judge the orders that the plan names
set status 0
foreach {cell test limit text} {
    dac8_sequential > 0.5 "sequential order with cascodes must exceed 0.5 LSB of INL"
    dac8_centroid <= 0.06 "centroid order with cascodes must stay at 0.06 LSB of INL or less"
    dac8_bare_sequential > 0.5 "sequential order of sources alone must exceed 0.5 LSB of INL"
    dac8_bare_centroid <= 0.06 "centroid order of sources alone must stay at 0.06 LSB of INL or less"
    dac8_array <= 0.06 "dac8_array must stay at 0.06 LSB of INL or less"
} {
    set inl [lindex [dict get $results $cell] 0]
    if {[expr "$inl $test $limit"]} {
        puts "gradient-check: pass: $text ($inl LSB)"
    } else {
        puts "gradient-check: FAIL: $text ($inl LSB)"
        set status 1
    }
}

# every group of sources alone in centroid order must centre on the matrix
set worst {}
foreach entry [lindex [dict get $results dac8_bare_centroid] 4] {
    lassign $entry port dx dy
    set offset [expr {hypot($dx, $dy)}]
    if {$worst eq {} || $offset > [lindex $worst 1]} {
        set worst [list $port $offset]
    }
}
lassign $worst port offset
set text [format "every group's centroid in dac8_bare_centroid must lie within one finger pitch of the centre (%s at %.3f)" $port $offset]
if {$offset <= 1.0} {
    puts "gradient-check: pass: $text"
} else {
    puts "gradient-check: FAIL: $text"
    set status 1
}

# the exchange case must give T[0] the fingers of T[14] and back, and every other group its own
proc places {path} {
    set channel [open $path]
    set found [dict create]
    foreach line [split [read $channel] \n] {
        if {[regexp {^finger (\S+) (\S+) (\S+)$} $line -> port u v]} {
            dict lappend found $port "$u $v"
        }
    }
    close $channel
    dict for {port list} $found {
        dict set found $port [lsort $list]
    }
    return $found
}
set normal [places [file join $out dac8_array.positions]]
set swapped [places [file join $out dac8_exchange.positions]]
set map [dict create {T[0]} {T[14]} {T[14]} {T[0]}]
set same 0
dict for {port list} $normal {
    set other [expr {[dict exists $map $port] ? [dict get $map $port] : $port}]
    if {[dict exists $swapped $other] && [dict get $swapped $other] eq $list} {
        incr same
    }
}
set apart [expr {[dict get $normal {T[0]}] ne [dict get $normal {T[14]}]}]
set text "the exchange case must give T\[0\] the fingers of T\[14\] and back, and every other group its own\
    ($same of [dict size $normal] groups in place, [dict size $swapped] traced)"
if {$apart && $same == [dict size $normal] && [dict size $swapped] == [dict size $normal]} {
    puts "gradient-check: pass: $text"
} else {
    puts "gradient-check: FAIL: $text"
    set status 1
}
exit $status
