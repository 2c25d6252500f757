# ngspice run folders

namespace eval ngspice {
    # a finite decimal number, which nan and inf are not
    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
}

# Text of a file, or an error that begins with the caller's prefix
proc ngspice::read_text {path prefix {code NONE}} {
    if {![file isfile $path] || ![file readable $path]} {
        return -code error -errorcode $code "$prefix$path can't be read"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Write a deck into an emptied run folder, beside the kit's spinit lines
#
# The spinit lines go in the folder's own .spiceinit, because HOME may be empty.
proc ngspice::folder {folder text} {
    file delete -force $folder
    file mkdir $folder
    set channel [open [file join $folder deck.spice] w]
    puts -nonewline $channel $text
    close $channel
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1"
    close $channel
}

# Run a deck in its own folder, keep its output in run.log there, and return it
proc ngspice::run {folder text prefix} {
    folder $folder $text
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b deck.spice 2>@1} output]
    cd $here
    set channel [open [file join $folder run.log] w]
    puts -nonewline $channel $output
    close $channel
    set line [error_line $output]
    if {$status} {
        # name ngspice's own error, not the note that Tcl adds after a failed exit
        if {$line eq {}} {
            set lines [lsearch -all -inline -not -exact [split [string trim $output] \n] \
                "child process exited abnormally"]
            set line [lindex $lines end]
        }
        error "${prefix}ngspice failed in $folder: $line"
    }
    if {$line ne {}} {
        error "${prefix}ngspice in $folder: $line"
    }
    return $output
}

# Text of a bench deck with lines put after its title and $ROOT set to a folder
proc ngspice::after_title {deck lines root} {
    set text [split $deck \n]
    set text [join [concat [lrange $text 0 0] $lines [lrange $text 1 end]] \n]
    return [string map [list {$ROOT} $root] $text]
}

# Tell whether a text is a finite decimal number
proc ngspice::number {text} {
    variable number
    regexp "^$number\$" $text
}

# Read one figure printed as "name = number", which must be printed once
proc ngspice::figure {output name prefix} {
    set values {}
    foreach line [split $output \n] {
        if {[regexp "^\\s*[string map {. \\.} $name]\\s*=\\s*(\\S+)\\s*$" $line -> value]} {
            lappend values $value
        }
    }
    if {[llength $values] == 0} {
        error "$prefix$name was not printed"
    }
    if {[llength $values] > 1} {
        error "$prefix$name was printed [llength $values] times"
    }
    set value [lindex $values 0]
    if {![number $value]} {
        error "$prefix$name = '$value' is not a number"
    }
    return $value
}

# Sample standard deviation of figures from several runs or instances
proc ngspice::sigma {values prefix} {
    set count [llength $values]
    if {$count < 2} {
        error "${prefix}a spread needs two values or more, not $count"
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [expr {sqrt($sum / ($count - 1))}]
}

# Return ngspice's first error line, or nothing, because ngspice may exit 0 after one
proc ngspice::error_line {output} {
    foreach line [split $output \n] {
        if {[regexp -nocase {^\s*(error|fatal)} $line]} {
            return [string trim $line]
        }
    }
    return {}
}
