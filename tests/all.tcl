# modmatch test runner

package require tcltest
namespace import tcltest::*
set scratch [file join [pwd] build tests]
file delete -force $scratch
file mkdir $scratch
configure -testdir [file dirname [file normalize [info script]]] -tmpdir $scratch -singleproc 1 -verbose {start error}

# keep the counts of the last report, which runAllTests totals over every file
set totals [dict create Passed 0 Failed 0 Skipped 0]
proc tcltest::cleanupTestsHook {} {
    variable numTests
    foreach key {Passed Failed Skipped} {
        dict set ::totals $key $numTests($key)
    }
}
runAllTests
puts "[dict get $totals Passed] passed, [dict get $totals Failed] failed, [dict get $totals Skipped] skipped"
exit [expr {[dict get $totals Failed] > 0 || [dict get $totals Passed] == 0}]
