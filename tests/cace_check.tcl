# CACE against the plain bench of mirror_n

source [file join [file dirname [file dirname [file normalize [info script]]]] cace datasheet.tcl]
source [file join [file dirname [info script]] report.tcl]

set root $datasheet::root
set cace [file join $root build venv bin cace]
set folder [file join $root build cace_check]
set names [dict keys [dict get [datasheet::family mirror_n] figures]]

if {[catch {
    file delete -force $folder
    datasheet::corners [file join $root build datasheets corners]
    datasheet::write_file [file join $folder mirror_n.yaml] [datasheet::yaml mirror_n tt ../..]
    set run [datasheet::run_cace $cace [file join $folder mirror_n.yaml] mirror_n [file join $folder runs] \
        [file join $folder cace.log] -p mirror -j 1]
    set from_cace {}
    foreach row [datasheet::from_cace mirror_n $run 0] {
        dict set from_cace [lindex $row 0] [lindex $row 1] [lindex $row 2]
    }

    puts "cace-check: running benches/mirror_n.sp on mirror_n at tt"
    set plain [datasheet::simulate [file join $folder plain] \
        [datasheet::deck mirror_n tt 1 [datasheet::extract mirror_n]] $names]
} message]} {
    report 0 "cace-check: $message"
    finish
}

foreach name $names {
    if {![dict exists $from_cace $name tt]} {
        report 0 "CACE gave no $name at tt"
        continue
    }
    set value [dict get $from_cace $name tt]
    set other [dict get $plain $name]
    puts "cace-check: $name: CACE $value, plain bench $other"
    report [datasheet::agree $value $other 0.5] "$name agrees within 0.5 %"
}
finish
