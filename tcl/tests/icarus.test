# ----------------------------------------------------------------------------
# icarus.test   Icarus build, run and bench figures
# ----------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set here  [file dirname [file normalize [info script]]]
set cases [file normalize [file join $here .. .. tests cases]]
source [file join $here .. icarus.tcl]

testConstraint icarus [expr {[auto_execok iverilog] ne {} && [auto_execok vvp] ne {}}]

set folder [makeDirectory icarus_runs]

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

test figures-good {two figures among other lines} -body {
    icarus::figures "FAIL 10.0 ns  arm is 0\nfigure failures = 3\nfigure checks = 1200\n" \
        {failures checks}
} -result {failures 3 checks 1200}

test figures-order {figures come back in the order asked} -body {
    icarus::figures "figure checks = 5\nfigure failures = 0\n" {failures checks}
} -result {failures 0 checks 5}

test figures-missing {a figure not printed is an error} -body {
    icarus::figures "figure failures = 0\n" {failures checks}
} -returnCodes error -result {icarus: no figure checks}

test figures-empty {no output at all} -body {
    icarus::figures {} {failures}
} -returnCodes error -result {icarus: no figure failures}

test figures-garbled {a value that is not a count is an error} -body {
    icarus::figures "figure failures = x\nfigure checks = 10\n" {failures checks}
} -returnCodes error -result {icarus: figure failures reads 'x'}

test figures-negative {a negative count is an error} -body {
    icarus::figures "figure failures = -1\n" {failures}
} -returnCodes error -result {icarus: figure failures reads '-1'}

test figures-twice {a figure printed twice is an error} -body {
    icarus::figures "figure checks = 10\nfigure checks = 10\n" {checks}
} -returnCodes error -result {icarus: figure checks printed twice}

test figures-prefix {a plain "name = value" line is no figure} -body {
    icarus::figures "failures = 0\n" {failures}
} -returnCodes error -result {icarus: no figure failures}

# ----------------------------------------------------------------------------
# Build and run
# ----------------------------------------------------------------------------

test run-known {a small bench gives its known figures} -constraints icarus -body {
    set image [file join $folder figures.vvp]
    icarus::build $image icarus_figures [list [file join $cases icarus_figures.sv]]
    icarus::figures [icarus::run $image [file join $folder figures.log]] {failures checks}
} -result {failures 0 checks 21}

test run-fatal {a bench that stops before its figures is an error} -constraints icarus -body {
    set image [file join $folder stop.vvp]
    icarus::build $image icarus_figures [list [file join $cases icarus_figures.sv]] \
        {-P icarus_figures.STOP=1}
    icarus::run $image [file join $folder stop.log]
} -returnCodes error -match glob -result {icarus: * stopped*}

test build-broken {a source that does not compile is an error} -constraints icarus -body {
    icarus::build [file join $folder broken.vvp] icarus_broken \
        [list [file join $cases icarus_broken.sv]]
} -returnCodes error -match glob -result {icarus: icarus_broken does not compile*}

test build-missing {a missing source is an error} -body {
    icarus::build [file join $folder none.vvp] none [list [file join $cases none.sv]]
} -returnCodes error -match glob -result {icarus: no source*}

# ----------------------------------------------------------------------------
# Gate-level runs on the kit's cell models
# ----------------------------------------------------------------------------

testConstraint kit [expr {[info exists env(PDK_ROOT)] &&
    [file readable [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd verilog sky130_fd_sc_hd.v]]}]

test gates-flop {a kit flop resets in one unit of delay and loads on a clock} \
        -constraints {icarus kit} -setup {
    set saved [array get env SIGNOFF_DIR]
    set env(SIGNOFF_DIR) $folder
} -body {
    lassign [icarus::gates [file join $here .. ..] icarus_gates_bench \
        [list [file join $cases icarus_gates_bench.sv]] gates [file join $cases icarus_gates.v]] text
    icarus::figures $text {reset_ps loaded}
} -cleanup {
    unset env(SIGNOFF_DIR)
    array set env $saved
} -result {reset_ps 1000 loaded 1}

test gates-no-netlist {a missing routed netlist is an error} -body {
    icarus::gates [file join $here .. ..] icarus_gates_bench {} gates [file join $cases none.v]
} -returnCodes error -match glob -result {icarus: no routed netlist*}

test gates-no-kit {no PDK_ROOT is an error} -constraints kit -setup {
    set saved $env(PDK_ROOT)
    unset env(PDK_ROOT)
} -body {
    icarus::kit_models
} -cleanup {
    set env(PDK_ROOT) $saved
} -returnCodes error -result {icarus: PDK_ROOT is not set}

removeDirectory icarus_runs
cleanupTests
