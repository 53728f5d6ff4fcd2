# ----------------------------------------------------------------------------
# kit_cells.test   kit cell names gathered for extraction
# ----------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. kit_cells.tcl]

test kit-names-unique {each cell once, sorted, from several texts} -body {
    kit_cells::names [list \
        "x1 a b vss vss vdd vdd y sky130_fd_sc_hd__nand2_1\nx2 y vss vss vdd vdd z sky130_fd_sc_hd__inv_1" \
        "xflop clk d r vss vss vdd vdd q sky130_fd_sc_hd__dfrtp_1 * and sky130_fd_sc_hd__inv_1"]
} -result {sky130_fd_sc_hd__dfrtp_1 sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__nand2_1}

test kit-names-other {devices and other libraries are no kit cells} -body {
    kit_cells::names [list "xn a b c d sky130_fd_pr__nfet_01v8 w=1\nx3 a y sky130_fd_sc_hs__inv_1"]
} -result {}

test kit-names-drive {drive strengths are told apart} -body {
    kit_cells::names [list "sky130_fd_sc_hd__buf_2 sky130_fd_sc_hd__buf_1 sky130_fd_sc_hd__buf_16"]
} -result {sky130_fd_sc_hd__buf_1 sky130_fd_sc_hd__buf_16 sky130_fd_sc_hd__buf_2}

test kit-main-missing {a source that cannot be read fails} -body {
    kit_cells::main [file join [temporaryDirectory] kit.spice] [list [file join [temporaryDirectory] no_such.spice]]
} -returnCodes error -match glob -result {*no_such.spice*}

test kit-main-none {sources that name no kit cell fail before extraction} -setup {
    set path [makeFile "* no cells here" plain.spice]
} -body {
    kit_cells::main [file join [temporaryDirectory] kit.spice] [list $path]
} -cleanup {
    removeFile plain.spice
} -returnCodes error -match glob -result {kit_cells: no kit cell named*}

cleanupTests
