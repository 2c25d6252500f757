# Tap reach cases for Magic's latch-up rules

# Draw one tap strip and one diffusion whose far corner lies at distance d from the contact's centre line
#
# A straight case runs the strip under the diffusion, so only y counts. A shared
# case puts a second diffusion below the strip, its far edge shift nm from the
# centre line, as mirrored array rows share a strip. A square case gives the tap
# one contact and puts the diffusion's far corner diagonally from it, shift nm
# further along x, where a straight-line measure would read about 21 um.
proc reach_kit_case {cell type shape d {shift 0}} {
    modmatch::draw::reset
    set diffusion [expr {$type eq "n" ? "ndiff" : "pdiff"}]
    if {$shape eq "straight"} {
        modmatch::draw::tap_strip $type 0 20000 250 500
        modmatch::draw::rect $diffusion 2000 1500 18000 [expr {250 + $d}]
    } elseif {$shape eq "shared"} {
        modmatch::draw::tap_strip $type 0 20000 250 500
        modmatch::draw::rect $diffusion 2000 1500 18000 [expr {250 + $d}]
        modmatch::draw::rect $diffusion 2000 [expr {250 - $shift}] 18000 -1000
    } else {
        modmatch::draw::tap_strip $type 0 500 250 500
        set far [expr {250 + $d}]
        modmatch::draw::rect $diffusion [expr {$far - 3000}] [expr {$far - 3000}] [expr {$far + $shift}] $far
    }
    if {$type eq "p"} {
        modmatch::draw::rect nwell -2000 [expr {-2000 - $shift}] [expr {$d + 5000}] [expr {$d + 5000}]
    }
    set measure [modmatch::draw::tap_reach]
    modmatch::draw::paint_cell $cell [file join [pwd] $cell] {}

    # count the kit's latch-up errors in its full rule set
    load $cell
    select top cell
    drc style drc(full)
    drc check
    drc catchup
    set errors 0
    foreach {why boxes} [drc listall why] {
        if {[string match {*(LU.[23])*} $why]} {
            incr errors [llength $boxes]
        }
    }
    puts "reach_kit $cell $measure $errors"
}
