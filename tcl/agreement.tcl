# ----------------------------------------------------------------------------
# agreement.tcl   model against transistors at one flip point
# ----------------------------------------------------------------------------

namespace eval ::agreement {
    namespace export after flip_error
}

# The offset bench's "after_ns = X" figure, from its printed output
proc ::agreement::after {text} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^\s*after_ns\s*=\s*(\S+)\s*$} $line -> value]} {
            if {$found ne {}} {
                error "agreement: after_ns printed twice"
            }
            if {![string is double -strict $value]} {
                error "agreement: after_ns is '$value', not a number"
            }
            set found $value
        }
    }
    if {$found eq {}} {
        error "agreement: no after_ns in the offset search's output"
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
