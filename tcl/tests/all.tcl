# ----------------------------------------------------------------------------
# all.tcl   runs every tcltest file of the measurement code
# ----------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

# cleanupTests clears the totals, so keep them from its hook
set ::failed_total 0
set ::passed_total 0
set ::test_total   0
proc ::tcltest::cleanupTestsHook {} {
    variable numTests
    set ::failed_total [expr {$::failed_total + $numTests(Failed)}]
    set ::passed_total [expr {$::passed_total + $numTests(Passed)}]
    set ::test_total   [expr {$::test_total + $numTests(Total)}]
}

configure -testdir [file dirname [file normalize [info script]]] {*}$argv
runAllTests
puts "tcltest: $::passed_total passed, $::failed_total failed"

if {$::test_total == 0 || [llength $::tcltest::failFiles] > 0} {
    exit 1
}
exit [expr {$::failed_total > 0 ? 1 : 0}]
