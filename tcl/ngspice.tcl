# ----------------------------------------------------------------------------
# ngspice.tcl   ngspice pipe driver and output parsing
# ----------------------------------------------------------------------------

namespace eval ::ngspice {
    namespace export open close send measure errors settings batch_init
    variable sentinel 0

    # the same start-up settings as signoff's own decks
    variable settings {
        "set ngbehavior=hsa"
        "set num_threads=1"
        "set ng_nomodcheck"
    }
}

# ----------------------------------------------------------------------------
# Start-up settings
# ----------------------------------------------------------------------------

proc ::ngspice::settings {} {
    variable settings
    return [join $settings \n]
}

# Writes the settings as .spiceinit in folder and points batch runs at it
proc ::ngspice::batch_init {folder} {
    set channel [::open [file join $folder .spiceinit] w]
    puts $channel [settings]
    ::close $channel
    set ::env(SPICE_USERINIT_DIR) $folder
}

# The first line of output that voids a run, or nothing. A pause at a
# breakpoint that the bench set with "stop" is no error, though ngspice
# reports some pauses with the code of a step it had just cut ("Too many
# iterations without convergence"), between the breakpoint's line and
# "simulation interrupted". alter reports a refused change on a line of
# its own and carries on, and d_cosim only warns when its co-simulation
# did not load, then runs on without it.
proc ::ngspice::errors {output} {
    set lines [split $output \n]
    set count [llength $lines]
    for {set index 0} {$index < $count} {incr index} {
        set line [lindex $lines $index]
        if {[regexp {condition met: stop} $line]} {
            set report [regsub {^.*?condition met: stop[^\n]*?(doAnalyses: .*)?$} $line {\1}]
            set next $index
            if {$report eq {}} {
                set report [lindex $lines [incr next]]
            }
            while {[incr next] < $count && [string trim [lindex $lines $next]] eq {}} {}
            if {[regexp {^doAnalyses: } $report]
                    && [regexp {^\s*(tran )?simulation interrupted\s*$} [lindex $lines $next]]} {
                set index $next
                continue
            }
        }
        regsub -all {doAnalyses: pause requested} $line {} line
        if {[regexp {^\s*Error\M|^\s*ERROR\M|doAnalyses: |interrupted due to error|No such file|simulation\(s\) aborted|Timestep too small|^\s*alter: |mismatched XSPICE/co-simulator|d_cosim failed to load} $line]} {
            return $line
        }
    }
    return {}
}

# ----------------------------------------------------------------------------
# Output parsing
# ----------------------------------------------------------------------------
# A measure line reads "name = value", sometimes followed by the window of
# the measure. A measure that failed, a value that is not a number and a
# name printed twice with different values are errors.

proc ::ngspice::measure {output name} {
    set found {}
    foreach line [split $output \n] {
        if {![regexp {^\s*(\S+)\s*=\s*(\S+)} $line -> key value]} {
            continue
        }
        if {$key ne $name} {
            continue
        }
        if {![string is double -strict $value]} {
            error "ngspice: measure $name gave '$value'"
        }
        if {$found ne {} && $found != $value} {
            error "ngspice: measure $name printed twice ($found, $value)"
        }
        set found $value
    }
    if {$found eq {}} {
        error "ngspice: no value for measure $name"
    }
    foreach line [split $output \n] {
        if {[regexp -nocase "\\m$name\\M.*\\mfailed" $line]} {
            error "ngspice: measure $name failed"
        }
    }
    return $found
}

# ----------------------------------------------------------------------------
# Pipe
# ----------------------------------------------------------------------------

proc ::ngspice::open {{command {ngspice -p}}} {
    set channel [::open "| $command 2>@1" r+]
    fconfigure $channel -buffering line -blocking 1
    return $channel
}

proc ::ngspice::close {channel} {
    catch {puts $channel quit; flush $channel}
    if {[catch {::close $channel} message]} {
        return $message
    }
    return {}
}

# Sends commands and returns what ngspice printed up to a sentinel echo.
# An "Error" line or an early end of the pipe is an error.
proc ::ngspice::send {channel commands {log {}}} {
    variable sentinel
    set mark "ngspice_pipe_done_[incr sentinel]"
    foreach command [split $commands \n] {
        if {[string trim $command] ne {}} {
            puts $channel $command
        }
    }
    puts $channel "echo $mark"
    flush $channel

    set output {}
    while {1} {
        if {[gets $channel line] < 0} {
            if {$log ne {}} { puts -nonewline $log $output }
            error "ngspice: the pipe closed before '$mark'"
        }
        # after an error the mark can follow the prompt on one line
        if {[regexp "(^|-> )$mark\$" $line]} {
            break
        }
        append output $line \n
    }
    if {$log ne {}} {
        puts -nonewline $log $output
        flush $log
    }
    set line [errors $output]
    if {$line ne {}} {
        error "ngspice: $line"
    }
    return $output
}
