# ----------------------------------------------------------------------------
# kit_cells.tcl   extracted kit standard cells for the decks
# ----------------------------------------------------------------------------
# usage: tclsh tcl/kit_cells.tcl OUT.spice SOURCE ...
#
# The kit's SPICE cells carry no junction areas, so every sky130_fd_sc_hd
# cell named in the sources is extracted from the kit's layout by
# signoff extract, and the netlists are gathered into one library.
# signoff's [spice] include places it ahead of the kit copies that signoff
# writes for a listed block, and ngspice keeps the first definition of a
# subcircuit and ignores the later ones with a warning. signoff takes a
# listed kit cell's extracted netlist only where a deck instantiates the
# cell itself, never inside a listed block such as the bridge.

namespace eval ::kit_cells {
    namespace export names
    variable prefix sky130_fd_sc_hd__
}

# Kit cell names used in the given texts, sorted and unique
proc ::kit_cells::names {texts} {
    variable prefix
    set found [dict create]
    foreach text $texts {
        foreach name [regexp -all -inline "${prefix}\[a-z0-9_\]+" $text] {
            dict set found $name 1
        }
    }
    return [lsort [dict keys $found]]
}

proc ::kit_cells::Read {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Configuration that lets signoff extract the kit cells by name
proc ::kit_cells::Configuration {path library cells} {
    set quoted {}
    foreach cell $cells {
        lappend quoted "\"$cell\""
    }
    set channel [open $path w]
    puts $channel "kind = \"models\"
kit  = \"sky130\"

\[models\]
no_liberty = \"only the kit cells' extraction is run from this file\"

\[\[corner\]\]
name    = \"tt_1v80_27\"
process = \"tt\"
vdd     = 1.8
temp    = 27

\[library\]
cells     = \[[join $quoted {, }]\]
schematic = \"$library\""
    close $channel
}

proc ::kit_cells::main {out sources} {
    set library [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    set texts {}
    foreach path $sources {
        lappend texts [Read $path]
    }
    set cells [names $texts]
    if {$cells eq {}} {
        error "kit_cells: no kit cell named in [join $sources {, }]"
    }

    # extraction
    set folder [file dirname $out]
    file mkdir $folder
    set configuration [file join $folder kit_cells.toml]
    Configuration $configuration $library $cells
    exec signoff extract $configuration {*}$cells >@ stdout 2>@ stderr

    # one library
    set lines [list "* sky130_fd_sc_hd cells extracted from the kit's layout by signoff extract"]
    foreach cell $cells {
        set path [file join build extracted $cell.spice]
        if {![file readable $path]} {
            error "kit_cells: signoff extract wrote no $path"
        }
        set text [Read $path]
        if {![regexp -nocase "\\.subckt\\s+$cell\\s" $text]} {
            error "kit_cells: $path holds no subcircuit $cell"
        }
        lappend lines $text
    }
    set channel [open $out w]
    puts $channel [join $lines \n]
    close $channel
    puts "kit_cells: [llength $cells] cells in $out"
}

if {[info exists ::argv0] && [file tail $::argv0] eq "kit_cells.tcl"} {
    if {[llength $::argv] < 2} {
        puts stderr "usage: tclsh tcl/kit_cells.tcl OUT.spice SOURCE ..."
        exit 2
    }
    ::kit_cells::main [lindex $::argv 0] [lrange $::argv 1 end]
}
