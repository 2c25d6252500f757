# ngspice run folders

namespace eval ngspice {}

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
