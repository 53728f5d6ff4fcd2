# ----------------------------------------------------------------------------
# flow.test   readers of the OpenROAD flow's logs
# ----------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set here  [file dirname [file normalize [info script]]]
set cases [file normalize [file join $here .. .. tests cases]]
source [file join $here .. .. flow flow.tcl]

proc slurp {name} {
    set channel [open [file join $::cases $name]]
    set text [read $channel]
    close $channel
    return $text
}

set names {antenna_violations derate_pct setup_slow_ns hold_slow_ns setup_fast_ns hold_fast_ns}

# ----------------------------------------------------------------------------
# Routing violations
# ----------------------------------------------------------------------------

test route-last {the last pass counts, not the first or the least} -body {
    flow::route_violations [slurp route_passes.log]
} -result 0

test route-last-reversed {a last pass above an earlier zero counts} -body {
    flow::route_violations "Number of violations = 0.\nNumber of violations = 3.\n"
} -result 3

test route-missing {a log with no count fails} -body {
    flow::route_violations "\[INFO DRT-0198\] Complete detail routing.\n"
} -returnCodes error -match glob -result {*no count of violations*}

test route-garbled {a count that is no number fails} -body {
    flow::route_violations "Number of violations = many.\n"
} -returnCodes error -match glob -result {*no count of violations*}

# ----------------------------------------------------------------------------
# Report figures
# ----------------------------------------------------------------------------

test report-figures {every figure with its sign} -body {
    flow::figures [slurp flow_report.log] $names
} -result {antenna_violations 0 derate_pct 5.00 setup_slow_ns 3.304 hold_slow_ns 0.807 setup_fast_ns 5.106 hold_fast_ns -0.168}

test report-missing {a missing figure fails} -body {
    flow::figures [string map {"derate_pct = 5.00" ""} [slurp flow_report.log]] $names
} -returnCodes error -match glob -result {*0 values of derate_pct*}

test report-twice {a figure given twice fails} -body {
    flow::figures "[slurp flow_report.log]setup_slow_ns = 1.000\n" $names
} -returnCodes error -match glob -result {*2 values of setup_slow_ns*}

test report-garbled {a figure that is no number fails} -body {
    flow::figures [string map {"hold_slow_ns = 0.807" "hold_slow_ns = nan"} [slurp flow_report.log]] $names
} -returnCodes error -match glob -result {*'nan' for hold_slow_ns*}

cleanupTests
