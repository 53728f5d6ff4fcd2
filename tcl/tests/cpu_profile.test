# ----------------------------------------------------------------------------
# cpu_profile.test   CPU time by bench from polled readings
# ----------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. cpu_profile.tcl]

# ----------------------------------------------------------------------------
# Attribution
# ----------------------------------------------------------------------------

test cpu_profile-key-bench {a run folder of a bench} -body {
    cpu_profile::key /x/build/signoff/ticora/spec/pair/tt_1v80_27_shorter_20n
} -result {ticora pair}

test cpu_profile-key-bench-root {a command bench's own folder} -body {
    cpu_profile::key /x/build/signoff/core/spec/swing
} -result {core swing}

test cpu_profile-key-other {signoff's own work outside a bench} -body {
    cpu_profile::key /x/build/signoff/core/cells/core
} -result {core other}

test cpu_profile-key-fault-copy {a bench in signoff's copy for a fault} -body {
    cpu_profile::key /var/tmp/signoff-bsp2q4q7/main/build/signoff/ticora/spec/startup/ss_1v62_m40
} -result {faults startup}

test cpu_profile-key-fault-build {a build in signoff's copy for a fault} -body {
    cpu_profile::key /var/tmp/signoff-bsp2q4q7/main/build/layout
} -result {faults build}

test cpu_profile-key-build {a folder outside signoff} -body {
    cpu_profile::key /x/build/flow
} -result build

test cpu_profile-run-folder {runs counted by the level under the bench} -body {
    cpu_profile::run_folder /x/build/signoff/ticora/spec/offset/tt_1v80_27_sample_3/transistors
} -result /x/build/signoff/ticora/spec/offset/tt_1v80_27_sample_3

# ----------------------------------------------------------------------------
# Sums
# ----------------------------------------------------------------------------
# The last reading of a process counts, whatever its order, and a process
# that ended keeps its last one. Two pids with the same number but another
# start time are two processes.

test cpu_profile-sum-last {last reading of each process, by bench} -body {
    set result [cpu_profile::sum {
        {101.5 100 /b/signoff/ticora/spec/pair/tt_a}
        {102.5 300 /b/signoff/ticora/spec/pair/tt_b}
        {101.5 600 /b/signoff/ticora/spec/pair/tt_a}
        {101.9 50  /b/signoff/ticora/spec/pair/tt_c}
        {103.5 1200 /b/signoff/ticora/spec/offset/tt_a}
    }]
    list [dict get $result {ticora pair}] [dict get $result {ticora offset}]
} -result {{9.5 3} {12.0 1}}

test cpu_profile-sum-sticky {a process read back at the root stays in its bench} -body {
    set result [cpu_profile::sum {
        {301.5 100 /b/signoff/ticora/spec/power/tt ngspice}
        {301.5 500 /b ngspice}
        {301.5 900 /b/signoff/ticora/spec/power/tt ngspice}
        {301.5 1200 /b ngspice}
    }]
    dict get $result {ticora power}
} -result {12.0 1}

test cpu_profile-sum-names {work outside the benches goes by program} -body {
    set result [cpu_profile::sum {
        {201.5 300 /p magic}
        {202.5 100 /p/build/layout magic}
        {203.5 200 /p yosys}
        {204.5 400 /b/signoff/ticora/spec/pair/tt_a ngspice}
    }]
    lsort [dict keys $result]
} -result {{build magic} {build yosys} {ticora pair}}

test cpu_profile-sum-garbled {an unreadable line fails} -body {
    cpu_profile::sum {{101.5 many /b/signoff/ticora/spec/pair/tt_a}}
} -returnCodes error -match glob -result {cpu_profile: unreadable line*}

test cpu_profile-report-empty {a file with no reading fails} -setup {
    set file [makeFile {} empty_samples.txt]
} -body {
    cpu_profile::report $file
} -cleanup {
    removeFile empty_samples.txt
} -returnCodes error -match glob -result {cpu_profile: no process was sampled*}

cleanupTests
