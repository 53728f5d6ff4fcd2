# ----------------------------------------------------------------------------
# cpu_profile.tcl   CPU time of each bench in a CI run
# ----------------------------------------------------------------------------
# sample ROOT FILE    polls /proc until process ROOT ends, and appends the
#                     CPU ticks of each of its descendants to FILE
# report FILE [EXACT] sums the last reading of every process by bench
#
# A process is put under the run folder that it works in (its cwd, or the
# SIGNOFF_DIR of a command bench that works from the project's root).
# Polling misses at most one interval of each process's end, so the report
# prints the exact total of the whole run beside the sampled one.

namespace eval ::cpu_profile {
    variable interval 250   ;# ms between polls
    variable tick     100   ;# clock ticks a second (USER_HZ)
}

# ----------------------------------------------------------------------------
# Attribution
# ----------------------------------------------------------------------------

# Bench key of a working folder: "CONFIG BENCH", "CONFIG fault NAME",
# "CONFIG other" under a signoff folder, "faults BENCH" in the copies that
# signoff makes for its planted faults, "build" elsewhere
proc ::cpu_profile::key {folder} {
    if {[regexp {/signoff/([^/]+)/faults?/([^/]+)} $folder -> config name]} {
        return [list $config fault $name]
    }
    if {[regexp {/signoff-[^/]+/[^/]+(/.*)?$} $folder -> inside]} {
        return [list faults [expr {[regexp {/spec/([^/]+)} $inside -> bench] ? $bench : "build"}]]
    }
    if {[regexp {([^/]+)/spec/([^/]+)(/|$)} $folder -> config bench]} {
        return [list $config $bench]
    }
    if {[regexp {/signoff/([^/]+)(/|$)} $folder -> config]} {
        return [list $config other]
    }
    return build
}

# Run folder of a working folder: the level under the bench, if any
proc ::cpu_profile::run_folder {folder} {
    if {[regexp {^(.*/spec/[^/]+/[^/]+)} $folder -> run]} {
        return $run
    }
    return $folder
}

# ----------------------------------------------------------------------------
# Sampling
# ----------------------------------------------------------------------------

# pid -> {ppid ticks start name} of every process
proc ::cpu_profile::table {} {
    set table [dict create]
    foreach path [glob -nocomplain -directory /proc {[0-9]*}] {
        if {[catch {
            set channel [open $path/stat]
            set text [read $channel]
            close $channel
        }]} {
            continue
        }
        # the command name may hold spaces, so fields count after ')'
        set fields [split [string range $text [expr {[string last ) $text] + 2}] end]]
        set name [string range $text [expr {[string first ( $text] + 1}] [expr {[string last ) $text] - 1}]]
        dict set table [file tail $path] [list [lindex $fields 1] \
            [expr {[lindex $fields 11] + [lindex $fields 12]}] [lindex $fields 19] $name]
    }
    return $table
}

proc ::cpu_profile::folder_of {pid} {
    if {![catch {open /proc/$pid/environ} channel]} {
        fconfigure $channel -translation binary
        set environment [split [read $channel] \0]
        close $channel
        set index [lsearch -glob $environment SIGNOFF_DIR=*]
        if {$index >= 0} {
            return [string range [lindex $environment $index] 12 end]
        }
    }
    if {[catch {file readlink /proc/$pid/cwd} folder]} {
        return {}
    }
    return $folder
}

proc ::cpu_profile::sample {root file} {
    variable interval
    set channel [open $file a]
    set seen [dict create]
    while {[file exists /proc/$root]} {
        set table [table]
        set family [dict create $root 1]
        set grown 1
        while {$grown} {
            set grown 0
            dict for {pid entry} $table {
                if {![dict exists $family $pid] && [dict exists $family [lindex $entry 0]]} {
                    dict set family $pid 1
                    set grown 1
                }
            }
        }
        dict unset family [pid]
        dict for {pid -} $family {
            if {![dict exists $table $pid]} {
                continue
            }
            lassign [dict get $table $pid] - ticks start name
            set id $pid.$start
            if {[dict exists $seen $id] && [dict get $seen $id] == $ticks} {
                continue
            }
            dict set seen $id $ticks
            set folder [folder_of $pid]
            if {$folder ne {}} {
                puts $channel [list $id $ticks $folder $name]
            }
        }
        flush $channel
        after $interval
    }
    close $channel
}

# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

# Lines of "id ticks folder ?name?" to {key {seconds runs}}, the last
# reading of each process counting. Work outside the benches is put under
# the name of the program that did it.
proc ::cpu_profile::sum {lines} {
    variable tick
    set last [dict create]
    foreach line $lines {
        if {[string trim $line] eq {}} {
            continue
        }
        if {[catch {llength $line} count] || $count < 3 || $count > 4
                || ![string is integer -strict [lindex $line 1]]} {
            error "cpu_profile: unreadable line '$line'"
        }
        lassign $line id ticks folder name
        # a process keeps the first bench folder it was seen in, since
        # its environment can read back empty once it has changed it
        if {[dict exists $last $id] && [key $folder] eq "build"} {
            set folder [lindex [dict get $last $id] 1]
        }
        dict set last $id [list $ticks $folder $name]
    }
    set totals [dict create]
    set runs [dict create]
    dict for {id entry} $last {
        lassign $entry ticks folder name
        set key [key $folder]
        if {$key eq "build" && $name ne {}} {
            lappend key $name
        }
        dict incr totals $key $ticks
        dict set runs $key [run_folder $folder] 1
    }
    set result [dict create]
    dict for {key ticks} $totals {
        dict set result $key [list [expr {double($ticks) / $tick}] \
            [dict size [dict get $runs $key]]]
    }
    return $result
}

proc ::cpu_profile::report {file {exact {}}} {
    set channel [open $file]
    set lines [split [read $channel] \n]
    close $channel
    set result [sum $lines]
    if {[dict size $result] == 0} {
        error "cpu_profile: no process was sampled in $file"
    }
    set total 0.0
    set rows {}
    dict for {key entry} $result {
        lassign $entry seconds runs
        set total [expr {$total + $seconds}]
        lappend rows [list $key $seconds $runs]
    }
    puts [format "%-40s %10s %6s" "bench" "CPU min" "runs"]
    foreach row [lsort -real -decreasing -index 1 $rows] {
        lassign $row key seconds runs
        puts [format "%-40s %10.1f %6d" [join $key " "] [expr {$seconds / 60.0}] $runs]
    }
    puts [format "%-40s %10.1f" "total, sampled" [expr {$total / 60.0}]]
    if {$exact ne {}} {
        puts [format "%-40s %10.1f" "total, processes waited for" [expr {$exact / 60.0}]]
    }
    return $total
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    switch -- [lindex $argv 0] {
        sample  { ::cpu_profile::sample [lindex $argv 1] [lindex $argv 2] }
        report  { ::cpu_profile::report {*}[lrange $argv 1 end] }
        default {
            puts stderr "usage: tclsh cpu_profile.tcl sample ROOT FILE | report FILE ?EXACT_SECONDS?"
            exit 2
        }
    }
}
