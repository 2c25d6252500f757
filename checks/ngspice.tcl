# ngspice run folders

namespace eval ngspice {
    # a finite decimal number, which nan and inf are not
    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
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

# Tell whether a text is a finite decimal number
proc ngspice::number {text} {
    variable number
    regexp "^$number\$" $text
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
