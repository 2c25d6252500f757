# Pass and miss lines of the hand-check scripts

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

# Print the count and exit 1 if anything was missed
proc finish {} {
    global passed failed
    puts "$passed passed, $failed failed"
    exit [expr {$failed > 0}]
}
