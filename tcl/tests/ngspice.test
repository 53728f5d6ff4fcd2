# ----------------------------------------------------------------------------
# ngspice.test   pipe driver and measure parsing
# ----------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set here  [file dirname [file normalize [info script]]]
set cases [file normalize [file join $here .. .. tests cases]]
source [file join $here .. ngspice.tcl]
source [file join $here .. flip.tcl]

proc slurp {name} {
    set channel [open [file join $::cases $name]]
    set text [read $channel]
    close $channel
    return $text
}

testConstraint ngspice [expr {[auto_execok ngspice] ne {}}]

# ----------------------------------------------------------------------------
# Measure parsing
# ----------------------------------------------------------------------------

test measure-good {value of a printed measure} -body {
    list [ngspice::measure [slurp measure_good.log] plates] \
         [ngspice::measure [slurp measure_good.log] data]
} -result {1.163120e-02 1.799990e+00}

test measure-failed {a failed measure is an error} -body {
    ngspice::measure [slurp measure_failed.log] plates
} -returnCodes error -match glob -result {ngspice: no value for measure plates}

test measure-garbled {a garbled number is an error} -body {
    ngspice::measure [slurp measure_garbled.log] plates
} -returnCodes error -match glob -result {ngspice: measure plates gave*}

test measure-twice {two different values are an error} -body {
    ngspice::measure [slurp measure_twice.log] plates
} -returnCodes error -match glob -result {ngspice: measure plates printed twice*}

test measure-missing {a prefix of another name does not count} -body {
    ngspice::measure [slurp measure_missing.log] plates
} -returnCodes error -match glob -result {ngspice: no value for measure plates}

test measure-empty {no output at all} -body {
    ngspice::measure {} plates
} -returnCodes error -match glob -result {ngspice: no value*}

test errors-clean {a clean log has no error line} -body {
    ngspice::errors [slurp measure_good.log]
} -result {}

test errors-timestep {a time step failure voids the run} -body {
    ngspice::errors "tran 1n 10u\ndoAnalyses: TRAN:  Timestep too small; time = 1e-06\n"
} -result {doAnalyses: TRAN:  Timestep too small; time = 1e-06}

test errors-pause {a pause at a breakpoint is no error} -body {
    ngspice::errors "1 : condition met: stop  when time > 1e-08\ndoAnalyses: pause requested\ntran simulation interrupted\n"
} -result {}

test errors-pause-shared {a pause notice on the breakpoint's own line} -body {
    ngspice::errors "19: condition met: stop  when time > 1.07e-06doAnalyses: pause requested\n\nsimulation interrupted\n"
} -result {}

test errors-pause-misreported {a pause reported with a cut step's code} -body {
    ngspice::errors "12: condition met: stop  when time > 4.7e-07\ndoAnalyses: Too many iterations without convergence\n\ntran simulation interrupted\n"
} -result {}

test errors-iterations {the same code with no breakpoint voids the run} -body {
    ngspice::errors "doAnalyses: Too many iterations without convergence\n\ntran simulation interrupted\n"
} -result {doAnalyses: Too many iterations without convergence}

test errors-iterations-aborted {a breakpoint, then a run that was aborted} -body {
    ngspice::errors "3: condition met: stop  when time > 4.7e-07\ndoAnalyses: Too many iterations without convergence\ntran simulation(s) aborted\n"
} -result {doAnalyses: Too many iterations without convergence}

test errors-pause-then-error {an error after a pause still voids the run} -body {
    ngspice::errors "doAnalyses: pause requested\ndoAnalyses: TRAN:  Timestep too small; time = 1e-06\n"
} -result {doAnalyses: TRAN:  Timestep too small; time = 1e-06}

test errors-alter {a refused alter voids the run} -body {
    ngspice::errors "ngspice 5236 -> alter @vfire\[pwl\] = \[ 0 0 1n 0 \]\nalter: too many args.\n"
} -result {alter: too many args.}

test errors-cosim {a co-simulation that did not load voids the run} -body {
    ngspice::errors "Instance: asequencer   Message: Warning: mismatched XSPICE/co-simulator input counts: 8/0.\nInstance: asequencer   Message: Warning: mismatched XSPICE/co-simulator output counts: 6/0.\n"
} -result {Instance: asequencer   Message: Warning: mismatched XSPICE/co-simulator input counts: 8/0.}

test errors-measure {a failed measure line is an error line} -body {
    ngspice::errors [slurp measure_failed.log]
} -match glob -result {Error: measure*}

# ----------------------------------------------------------------------------
# Pipe
# ----------------------------------------------------------------------------

test pipe-early-exit {a simulator that dies mid-run} -body {
    set channel [ngspice::open [list [info nameofexecutable] [file join $cases dies.tcl]]]
    ngspice::send $channel "tran 1n 10n"
} -returnCodes error -match glob -result {ngspice: the pipe closed*}

test pipe-error-line {an error printed by the simulator} -constraints ngspice -body {
    set channel [ngspice::open]
    try {
        ngspice::send $channel "source [file join $cases no_such_deck.cir]"
    } finally {
        ngspice::close $channel
    }
} -returnCodes error -match glob -result {ngspice:*}

# The ramp's edge passes 100 ns, where it is read, once its start passes
# 99.5 ns, so the flip point is known.
proc ramp_late {channel start} {
    set edge [expr {$start + 1.0}]
    set output [ngspice::send $channel [join [list \
        "alter @vramp\[pwl\] = \[ 0 0 ${start}n 0 ${edge}n 1 \]" \
        "tran 0.05n 120n" \
        "meas tran level find v(a) at=100n"] \n]]
    expr {[ngspice::measure $output level] < 0.5 ? 1 : 0}
}

test pipe-flip {search through one ngspice process finds a known flip} -constraints ngspice -body {
    set channel [ngspice::open]
    try {
        ngspice::send $channel "source [file join $cases flip_ramp.cir]"
        set found [flip::search [list ramp_late $channel] 90.0 110.0 0.05]
    } finally {
        ngspice::close $channel
    }
    expr {abs($found - 99.5) <= 0.05}
} -result 1

cleanupTests
