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

test report-full {a derate read in full is passed on unrounded} -body {
    dict get [flow::figures [string map {"derate_pct = 5.00" "derate_pct = 4.999993427547245"} \
        [slurp flow_report.log]] $names] derate_pct
} -result 4.999993427547245

test report-missing {a missing figure fails} -body {
    flow::figures [string map {"derate_pct = 5.00" ""} [slurp flow_report.log]] $names
} -returnCodes error -match glob -result {*0 values of derate_pct*}

test report-twice {a figure given twice fails} -body {
    flow::figures "[slurp flow_report.log]setup_slow_ns = 1.000\n" $names
} -returnCodes error -match glob -result {*2 values of setup_slow_ns*}

test report-garbled {a figure that is no number fails} -body {
    flow::figures [string map {"hold_slow_ns = 0.807" "hold_slow_ns = nan"} [slurp flow_report.log]] $names
} -returnCodes error -match glob -result {*'nan' for hold_slow_ns*}

# ----------------------------------------------------------------------------
# Routed netlist of a build
# ----------------------------------------------------------------------------

test variant-names {product and power builds} -body {
    list [flow::variant 1600] [flow::variant 4 257]
} -result {holdoff1600 holdoff4_idle257}

proc routed_tree {netlist_age} {
    set root [makeDirectory routed_tree]
    foreach path $::flow::sources {
        file mkdir [file join $root [file dirname $path]]
        close [open [file join $root $path] w]
        file mtime [file join $root $path] 1000000
    }
    if {$netlist_age ne {}} {
        set folder [file join $root build flow results sky130hd sequencer holdoff4]
        file mkdir $folder
        set netlist [file join $folder 6_final.v]
        close [open $netlist w]
        file mtime $netlist [expr {1000000 + $netlist_age}]
    }
    return $root
}

test routed-fresh {a netlist newer than every source} -body {
    set root [routed_tree 10]
    file tail [flow::routed $root holdoff4]
} -cleanup {
    removeDirectory routed_tree
} -result 6_final.v

test routed-stale {a source newer than the netlist fails} -body {
    flow::routed [routed_tree -10] holdoff4
} -cleanup {
    removeDirectory routed_tree
} -returnCodes error -match glob -result {flow: * is newer than the routed netlist of holdoff4}

test routed-missing {no netlist fails} -body {
    flow::routed [routed_tree {}] holdoff4
} -cleanup {
    removeDirectory routed_tree
} -returnCodes error -match glob -result {flow: no routed netlist *}

cleanupTests
