# modmatch package

apply {{dir} {
    foreach part {rules common pattern draw ring pair mirror order array} {
        uplevel #0 [list source [file join $dir $part.tcl]]
    }
}} [file dirname [info script]]
package provide modmatch 0.1
