# ----------------------------------------------------------------------------
# netlist.tcl   Yosys JSON netlist to a SPICE subcircuit of kit cells
# ----------------------------------------------------------------------------
# usage: tclsh tcl/netlist.tcl NETLIST.json CELLS.spice TOP OUT.spice
# The cells' pin order comes from the kit's SPICE library. Supply pins of
# every cell go to the subcircuit's vdd and vss.

package require json

namespace eval ::netlist {
    namespace export pin_orders convert
}

# .subckt lines of the kit library: cell name to its pin list
proc ::netlist::pin_orders {path} {
    set channel [open $path]
    set orders [dict create]
    set line {}
    while {[gets $channel text] >= 0} {
        # continuation lines carry more pins
        if {[string match "+*" $text] && $line ne {}} {
            append line " " [string range $text 1 end]
            continue
        }
        if {$line ne {}} {
            set words [regexp -all -inline {\S+} $line]
            dict set orders [lindex $words 1] [lrange $words 2 end]
            set line {}
        }
        if {[regexp -nocase {^\.subckt\s} $text]} {
            set line $text
        }
    }
    close $channel
    return $orders
}

proc ::netlist::Net {bits names index} {
    if {[llength $bits] != 1} {
        error "netlist: pin $index has [llength $bits] bits"
    }
    set bit [lindex $bits 0]
    if {$bit eq "0"} { return vss }
    if {$bit eq "1"} { return vdd }
    if {![string is integer -strict $bit]} {
        error "netlist: pin $index is tied to '$bit'"
    }
    if {[dict exists $names $bit]} {
        return [dict get $names $bit]
    }
    return "n$bit"
}

proc ::netlist::convert {json orders top} {
    set design [json::json2dict $json]
    if {![dict exists $design modules $top]} {
        error "netlist: no module $top"
    }
    set module [dict get $design modules $top]

    # port nets keep their names, one bit each
    set names [dict create]
    set ports {}
    dict for {port description} [dict get $module ports] {
        set bits [dict get $description bits]
        if {[llength $bits] == 1} {
            dict set names [lindex $bits 0] $port
            lappend ports $port
        } else {
            set index 0
            foreach bit $bits {
                dict set names $bit "${port}_$index"
                lappend ports "${port}_$index"
                incr index
            }
        }
    }

    set lines [list ".subckt $top [join $ports] vdd vss"]
    set count 0
    dict for {name cell} [dict get $module cells] {
        set type [dict get $cell type]
        if {![dict exists $orders $type]} {
            error "netlist: cell $type of $name is not in the kit library"
        }
        set nets {}
        foreach pin [dict get $orders $type] {
            switch -- $pin {
                VPWR - VPB { lappend nets vdd }
                VGND - VNB { lappend nets vss }
                default {
                    if {![dict exists $cell connections $pin]} {
                        error "netlist: pin $pin of $name ($type) is not connected"
                    }
                    lappend nets [Net [dict get $cell connections $pin] $names "$name/$pin"]
                }
            }
        }
        lappend lines "x[incr count] [join $nets] $type"
    }
    lappend lines ".ends $top"
    return [join $lines \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 4} {
        puts stderr "usage: tclsh tcl/netlist.tcl NETLIST.json CELLS.spice TOP OUT.spice"
        exit 2
    }
    lassign $argv json_path library top out_path
    set channel [open $json_path]
    set json [read $channel]
    close $channel
    set text [netlist::convert $json [netlist::pin_orders $library] $top]
    set channel [open $out_path w]
    puts $channel "* $top in sky130_fd_sc_hd cells, written by tcl/netlist.tcl from $json_path"
    puts $channel $text
    close $channel
}
