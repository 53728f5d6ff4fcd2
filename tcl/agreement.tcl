# ----------------------------------------------------------------------------
# agreement.tcl   model against transistors at one flip point
# ----------------------------------------------------------------------------

namespace eval ::agreement {
    namespace export after flip_error
}

# A figure "NAME = X" of the offset bench, from its printed output
proc ::agreement::after {text {name after_ns}} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^\s*(\S+)\s*=\s*(\S+)\s*$} $line -> key value] && $key eq $name} {
            if {$found ne {}} {
                error "agreement: $name printed twice"
            }
            if {![string is double -strict $value]} {
                error "agreement: $name is '$value', not a number"
            }
            set found $value
        }
    }
    if {$found eq {}} {
        error "agreement: no $name in the offset search's output"
    }
    return $found
}

# Magnitude of the model's flip point less the transistors', both in ns
proc ::agreement::flip_error {model transistors} {
    foreach {name value} [list model $model transistors $transistors] {
        if {![string is double -strict $value]} {
            error "agreement: $name flip point '$value' is not a number"
        }
    }
    return [expr {abs($model - $transistors)}]
}
