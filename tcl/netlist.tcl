# ----------------------------------------------------------------------------
# netlist.tcl   Yosys JSON netlist to a SPICE subcircuit of kit cells
# ----------------------------------------------------------------------------
# usage: tclsh tcl/netlist.tcl NETLIST.json CELLS.spice TOP OUT.spice ?WIRES.spef?
# The cells' pin order comes from the kit's SPICE library. Supply pins of
# every cell go to the subcircuit's vdd and vss. Each routed net of the
# SPEF file gets its whole wire capacitance to vss.

package require json

namespace eval ::netlist {
    namespace export pin_orders convert wire_caps branches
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

# ----------------------------------------------------------------------------
# Routed wire capacitance
# ----------------------------------------------------------------------------
# The total of each *D_NET is its wire capacitance to ground and to its
# neighbours, without pin capacitance, which the cells' own netlists carry.
# Returns net name to farads, with the SPEF escapes removed.

proc ::netlist::wire_caps {spef} {
    set units {FF 1e-15 PF 1e-12 NF 1e-9}
    set scale {}
    set map [dict create]
    set caps [dict create]
    set mapping 0
    foreach line [split $spef \n] {
        set line [string trim $line]
        if {[regexp {^\*C_UNIT\s+(\S+)\s+(\S+)$} $line -> count unit]} {
            if {![string is double -strict $count] || ![dict exists $units [string toupper $unit]]} {
                error "netlist: SPEF capacitance unit '$count $unit'"
            }
            set scale [expr {$count * [dict get $units [string toupper $unit]]}]
            continue
        }
        if {$line eq "*NAME_MAP"} {
            set mapping 1
            continue
        }
        if {$mapping} {
            if {[regexp {^(\*\d+)\s+(\S+)$} $line -> index name]} {
                dict set map $index $name
                continue
            }
            set mapping 0
        }
        if {![string match "*D_NET*" $line]} {
            continue
        }
        if {![regexp {^\*D_NET\s+(\S+)\s+(\S+)$} $line -> name total]
                || ![string is double -strict $total] || $total < 0} {
            error "netlist: SPEF line '$line'"
        }
        if {$scale eq {}} {
            error "netlist: SPEF gives no *C_UNIT ahead of its nets"
        }
        if {[string match {\*[0-9]*} $name]} {
            if {![dict exists $map $name]} {
                error "netlist: SPEF net $name is not in its name map"
            }
            set name [dict get $map $name]
        }
        set name [regsub -all {\\(.)} $name {\1}]
        if {[dict exists $caps $name]} {
            error "netlist: SPEF net $name given twice"
        }
        dict set caps $name [expr {$total * $scale}]
    }
    if {[dict size $caps] == 0} {
        error "netlist: SPEF holds no net"
    }
    return $caps
}

proc ::netlist::convert {json orders top {wires {}}} {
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

    # routed wires, by the names that the netlist gives its nets
    if {[dict size $wires] > 0} {
        set bits [dict create]
        dict for {name description} [dict get $module netnames] {
            set net_bits [dict get $description bits]
            if {[llength $net_bits] == 1} {
                dict set bits $name [lindex $net_bits 0]
            } else {
                set index 0
                foreach bit $net_bits {
                    dict set bits "$name\[$index\]" $bit
                    incr index
                }
            }
        }
        set count 0
        dict for {name farads} $wires {
            if {![dict exists $bits $name]} {
                error "netlist: routed net $name is not in module $top"
            }
            set net [Net [list [dict get $bits $name]] $names "wire $name"]
            if {$net ni {vdd vss}} {
                lappend lines [format "cwire%d %s vss %.4e" [incr count] $net $farads]
            }
        }
    }

    lappend lines ".ends $top"
    return [join $lines \n]
}

# ----------------------------------------------------------------------------
# Supply branches
# ----------------------------------------------------------------------------
# Subcircuit top of a SPICE text as a new subcircuit name with the same
# ports, in which every instance takes supply through a 1 ohm resistor of
# its own (rINSTANCE, without the leading x, to node supply_INSTANCE), whose
# drop in volts is the block's current in amperes. A 0 V source in each
# branch raised the Newton iterations of an 800 ns power segment by 1.3 to
# 6.4 times. Returns the new text and the instance names.

proc ::netlist::branches {text top name supply} {
    set statements {}
    foreach line [split $text \n] {
        if {[string match "+*" $line] && $statements ne {}} {
            lset statements end "[lindex $statements end] [string range $line 1 end]"
        } else {
            lappend statements $line
        }
    }
    set start [lsearch -regexp $statements "(?i)^\\.subckt\\s+$top\\s"]
    if {$start < 0} {
        error "netlist: no subcircuit $top"
    }
    set end [lsearch -start $start -regexp $statements {(?i)^\.ends\M}]
    if {$end < 0} {
        error "netlist: subcircuit $top has no .ends"
    }
    set ports [lrange [regexp -all -inline {\S+} [lindex $statements $start]] 2 end]
    if {$supply ni $ports} {
        error "netlist: $supply is no port of $top"
    }

    set lines [list ".subckt $name [join $ports]"]
    set blocks {}
    foreach statement [lrange $statements [expr {$start + 1}] [expr {$end - 1}]] {
        set words [regexp -all -inline {\S+} $statement]
        if {$words eq {} || [string match {\**} [lindex $words 0]]} {
            continue
        }
        if {$supply ni [lrange $words 1 end]} {
            lappend lines [join $words]
            continue
        }
        if {![string match -nocase {x?*} [lindex $words 0]]} {
            error "netlist: [lindex $words 0] of $top is on $supply outside any block"
        }
        set block [string range [lindex $words 0] 1 end]
        lappend blocks $block
        lappend lines "r$block $supply ${supply}_$block 1" \
            [join [lmap word $words {expr {$word eq $supply ? "${supply}_$block" : $word}}]]
    }
    if {$blocks eq {}} {
        error "netlist: no block of $top is on $supply"
    }
    lappend lines ".ends $name"
    list [join $lines \n] $blocks
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] ni {4 5}} {
        puts stderr "usage: tclsh tcl/netlist.tcl NETLIST.json CELLS.spice TOP OUT.spice ?WIRES.spef?"
        exit 2
    }
    lassign $argv json_path library top out_path spef_path
    set channel [open $json_path]
    set json [read $channel]
    close $channel
    set wires {}
    set source $json_path
    if {$spef_path ne {}} {
        set channel [open $spef_path]
        set wires [netlist::wire_caps [read $channel]]
        close $channel
        append source " and $spef_path"
    }
    set text [netlist::convert $json [netlist::pin_orders $library] $top $wires]
    set channel [open $out_path w]
    puts $channel "* $top in sky130_fd_sc_hd cells, written by tcl/netlist.tcl from $source"
    puts $channel $text
    close $channel
}
