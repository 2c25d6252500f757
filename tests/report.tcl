# Pass and miss lines of the hand-check scripts
#
# expect needs hand.tcl.

set passed 0
set failed 0

proc report {ok text} {
    global passed failed
    if {$ok} {
        incr passed
        puts "ok   $text"
    } else {
        incr failed
        puts "MISS $text"
    }
}

# Judge one printed figure against its hand value and report it
#
# The tolerance is in per cent of the value, or absolute where the value is 0.
proc expect {output name value tolerance what} {
    if {[catch {
        set figure [hand::figure $output $name]
        if {$value == 0} {
            set line [hand::agree $name $figure 0 $tolerance]
        } else {
            set line [hand::judge $name $figure $value $tolerance]
        }
    } line]} {
        report 0 "$what: $line"
        return
    }
    puts $line
    report [string match "hand: pass*" $line] $what
}

# Run a body that returns a hand check's line, print the line and report it
proc judged {what body} {
    if {[catch {uplevel 1 $body} line]} {
        report 0 "$what: $line"
        return
    }
    puts $line
    report [string match "hand: pass*" $line] $what
}

# Print the count and exit 1 if anything was missed
proc finish {} {
    global passed failed
    puts "$passed passed, $failed failed"
    exit [expr {$failed > 0}]
}
