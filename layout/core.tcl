# ----------------------------------------------------------------------------
# core.tcl   Ticora core layout from the kit generators
# ----------------------------------------------------------------------------
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/core.tcl
# Every cell is written to build/layout. Coordinates are in um.

# ----------------------------------------------------------------------------
# Sizes
# ----------------------------------------------------------------------------

# capacitor unit, 1.00 pF
set cap_w            22.21
set cap_gap          2.0

# source mirror units, dummies and cascodes
set source_unit_w    4
set source_unit_l    4
set source_cascode_w 4
set source_cascode_l 1

set build build/layout
file mkdir $build
cd $build
snap internal
drc off

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

proc at {um} {
    return [expr {int(round($um * 200.0))}]
}

proc rect {layer x1 y1 x2 y2} {
    box [at [expr {min($x1, $x2)}]] [at [expr {min($y1, $y2)}]] \
        [at [expr {max($x1, $x2)}]] [at [expr {max($y1, $y2)}]]
    paint $layer
}

# Wire of the given width along a list of points, in straight segments.
proc route {layer width args} {
    set half [expr {$width / 2.0}]
    foreach {x1 y1} [lrange $args 0 end-2] {x2 y2} [lrange $args 2 end] {
        if {$x2 eq ""} break
        rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
            [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
    }
}

# Via stack centred at x y, from the lower metal up: via 1 2 joins met1 to met2.
proc via {from to x y} {
    set sizes {li 0.17 1 0.26 2 0.28 3 0.32 4 1.18}
    for {set level $from} {$level < $to} {incr level} {
        set half [expr {[dict get $sizes [expr {$level == 0 ? "li" : $level}]] / 2.0}]
        if {$level == 0} {
            box [at [expr {$x - 0.085}]] [at [expr {$y - 0.085}]] \
                [at [expr {$x + 0.085}]] [at [expr {$y + 0.085}]]
            sky130::mcon_draw
        } else {
            box [at [expr {$x - $half}]] [at [expr {$y - $half}]] \
                [at [expr {$x + $half}]] [at [expr {$y + $half}]]
            sky130::via${level}_draw
        }
    }
}

# Generated device placed with its centre at x y. Returns a dict of its
# terminals: the source and drain strips (left, right) and gate bars in met1,
# and the half sizes of its guard ring.
proc device {name kind orient x y args} {
    global generated editing
    set key [list $kind {*}$args]
    if {![info exists generated($key)]} {
        load generator_scratch
        box 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__$kind scratch {*}$args
        set generated($key) [instance list celldef scratch]
        select cell scratch
        delete
        load $editing
    }
    set cell $generated($key)
    box 0 0 0 0
    getcell $cell $orient child 0 0 parent [at $x] [at $y]
    identify $name

    set params [dict merge [sky130::sky130_fd_pr__${kind}_defaults] $args]
    set terminals [dict create cell $cell centre [list $x $y]]
    if {[string match *fet* $kind]} {
        set w [dict get $params w]
        set l [dict get $params l]
        set strip [expr {$l / 2.0 + 0.145}]
        set bar [expr {$w / 2.0 + ([string match pfet* $kind] ? 0.32 : 0.275)}]
        set ring_y [expr {$w / 2.0 + ([string match pfet* $kind] ? 0.83 : 0.785)}]
        dict set terminals left  [list [expr {$x - $strip}] $y]
        dict set terminals right [list [expr {$x + $strip}] $y]
        dict set terminals top    [list $x [expr {$y + $bar}]]
        dict set terminals bottom [list $x [expr {$y - $bar}]]
        dict set terminals ring [list [expr {$l / 2.0 + 0.715}] $ring_y]
        dict set terminals half_w [expr {$w / 2.0}]
        dict set terminals half_bar [expr {max($l / 2.0 - 0.02, 0.145)}]
    }
    return $terminals
}

proc pin {name layer x y index} {
    box [at [expr {$x - 0.1}]] [at [expr {$y - 0.1}]] \
        [at [expr {$x + 0.1}]] [at [expr {$y + 0.1}]]
    label $name c $layer
    port make $index
}

proc begin {cell} {
    global editing
    set editing $cell
    load $cell
}

proc finish {} {
    global editing
    select top cell
    save $editing
}

# ----------------------------------------------------------------------------
# Capacitor
# ----------------------------------------------------------------------------
# Four units in a 2 x 2 array, the left column mirrored so that every top
# plate faces the centre, where one met4 square joins P. The generator puts
# the N contact strip (met4) on the outer side of each unit, and these are
# joined around the bottom. Met3 between the units would have to keep
# 1.34 um from every capm (capm.11), so the bottom plates are not joined there.

begin capacitor
set unit_x [expr {$cap_w / 2.0 + 0.73 + $cap_gap / 2.0}]
set unit_y [expr {$cap_w / 2.0 + $cap_gap / 2.0}]
foreach {name x y orient} [list \
        xunit1 -$unit_x  $unit_y h \
        xunit2  $unit_x  $unit_y 0 \
        xunit3 -$unit_x -$unit_y h \
        xunit4  $unit_x -$unit_y 0] {
    device $name cap_mim_m3_1 $orient $x $y w $cap_w l $cap_w
}

# N strips joined down both sides and under the array
set plate_y  [expr {$unit_y + $cap_w / 2.0 + 0.2}]
set strip_in [expr {$unit_x + $cap_w / 2.0 + 0.43}]
set strip_out [expr {$unit_x + $cap_w / 2.0 + 0.91}]
set cap_bottom [expr {-$plate_y - 1.0}]
set cap_top    [expr {$plate_y + 1.5}]
foreach side {-1 1} {
    rect metal4 [expr {$side * $strip_in}] $cap_bottom [expr {$side * $strip_out}] $cap_top
}
rect metal4 -$strip_out $cap_bottom $strip_out [expr {$cap_bottom + 0.8}]

# P: centre square and exit to the top edge
rect metal4 -3 -3 3 3
rect metal4 -1.5 0 1.5 $cap_top

set capacitor_pins [dict create \
    p [list 0 [expr {$cap_top - 0.3}]] \
    n [list [expr {-($strip_in + $strip_out) / 2.0}] [expr {$cap_top - 0.3}]]]
pin p metal4 {*}[dict get $capacitor_pins p] 1
pin n metal4 {*}[dict get $capacitor_pins n] 2
finish

# ----------------------------------------------------------------------------
# Source
# ----------------------------------------------------------------------------
# One row in a shared guard ring: the cascode of the reference side, the
# eight mirror units as D A B B A A B B A D (A reference, B output, D dummy),
# then the output cascode. Sources and drains go to met2 rails across the
# row, gates to met1 rails above (pbias) and below (pcas).

begin source
set unit_pitch    [expr {2 * ($source_unit_l / 2.0 + 0.715)}]
set cascode_pitch [expr {2 * ($source_cascode_l / 2.0 + 0.715)}]
set row_h [expr {$source_unit_w / 2.0}]
set rail_vdd   [expr {$row_h * 0.6}]
set rail_ref   0.0
set rail_drive [expr {-$row_h * 0.6}]
set rail_pbias [expr {$row_h + 0.83 + 0.6}]
set rail_pcas  [expr {-$row_h - 0.83 - 0.6}]

set x 0.0
set cascode_ref [device xm2 pfet_01v8 0 $x 0 w $source_cascode_w l $source_cascode_l nf 1]
set x [expr {$x + ($cascode_pitch + $unit_pitch) / 2.0}]
set units {}
foreach {name role} {xdummy1 D xm1a A xm3a B xm3b B xm1b A xm1c A xm3c B xm3d B xm1d A xdummy2 D} {
    lappend units [device $name pfet_01v8 0 $x 0 w $source_unit_w l $source_unit_l nf 1] $role
    set x [expr {$x + $unit_pitch}]
}
set x [expr {$x - $unit_pitch + ($cascode_pitch + $unit_pitch) / 2.0}]
set cascode_out [device xm4 pfet_01v8 0 $x 0 w $source_cascode_w l $source_cascode_l nf 1]

# mirror units: source left, drain right
set first [lindex [dict get [lindex $units 0] left] 0]
set last  [lindex [dict get [lindex $units end-1] right] 0]
foreach {unit role} $units {
    lassign [dict get $unit left] sx sy
    lassign [dict get $unit right] dx dy
    lassign [dict get $unit top] gx gy
    via 1 2 $sx $rail_vdd
    switch $role {
        A { via 1 2 $dx $rail_ref }
        B { via 1 2 $dx $rail_drive }
        D { via 1 2 $dx $rail_vdd }
    }
    if {$role eq "D"} {
        # gate tied to its source through the bottom bar
        lassign [dict get $unit bottom] bx by
        set half_bar [dict get $unit half_bar]
        rect metal1 [expr {$bx - $half_bar}] [expr {$by - 0.115}] [expr {$sx + 0.115}] [expr {$by + 0.115}]
        rect metal1 [expr {$sx - 0.115}] [expr {$by - 0.115}] [expr {$sx + 0.115}] [expr {$sy - $row_h + 0.3}]
    } else {
        route metal1 0.3 $gx $gy $gx $rail_pbias
    }
}

# guard ring to vdd at both ends of the row, beside the dummies
foreach unit [list [lindex $units 0] [lindex $units end-1]] side {-1 1} {
    lassign [dict get $unit [expr {$side < 0 ? "left" : "right"}]] sx sy
    set ring_x [expr {[lindex [dict get $unit centre] 0] + $side * [lindex [dict get $unit ring] 0]}]
    via 0 1 $ring_x 0
    rect metal1 [expr {min($ring_x, $sx) - 0.115}] -0.145 [expr {max($ring_x, $sx) + 0.115}] 0.145
}

# rails
route metal2 0.4 $first $rail_vdd $last $rail_vdd
lassign [dict get $cascode_ref right] rx ry
lassign [dict get $cascode_out left] ox oy
route metal2 0.4 $rx $rail_ref [expr {$last - 0.2}] $rail_ref
route metal2 0.4 [expr {$first + 0.2}] $rail_drive $ox $rail_drive
via 1 2 $rx $rail_ref
via 1 2 $ox $rail_drive

# reference cascode drain to pbias
lassign [dict get $cascode_ref left] lx ly
via 1 2 $lx $rail_vdd
route metal2 0.4 $lx $rail_vdd $lx $rail_pbias
via 1 2 $lx $rail_pbias
route metal1 0.4 $lx $rail_pbias [lindex [dict get [lindex $units end-3] top] 0] $rail_pbias

# cascode gates to pcas
foreach cascode [list $cascode_ref $cascode_out] {
    lassign [dict get $cascode bottom] gx gy
    route metal1 0.3 $gx $gy $gx $rail_pcas
}
route metal1 0.4 [lindex [dict get $cascode_ref bottom] 0] $rail_pcas \
    [lindex [dict get $cascode_out bottom] 0] $rail_pcas

# output cascode drain, kept short
lassign [dict get $cascode_out right] tx ty
via 1 2 $tx $rail_vdd

set source_pins [dict create \
    vdd   [list $first $rail_vdd] \
    pbias [list [expr {$lx + 1.0}] $rail_pbias] \
    pcas  [list [lindex [dict get $cascode_ref bottom] 0] $rail_pcas] \
    top   [list $tx $rail_vdd]]
pin vdd   metal2 {*}[dict get $source_pins vdd]   1
pin pbias metal1 {*}[dict get $source_pins pbias] 2
pin pcas  metal1 {*}[dict get $source_pins pcas]  3
pin top   metal2 {*}[dict get $source_pins top]   4
finish

# ----------------------------------------------------------------------------
# Core
# ----------------------------------------------------------------------------
# The capacitor sits at the bottom with P leaving at the top centre, where
# the bridge switches will be placed. The source row is above them, with its
# output cascode (top) at the right end over the switches.

begin core
box 0 0 0 0
getcell capacitor child 0 0 parent 0 0
identify xcapacitor

set bridge_height 20.0
set top_at [list 6.0 [expr {$cap_top + $bridge_height}]]
box 0 0 0 0
getcell source child {*}[lmap v [dict get $source_pins top] {at $v}] parent {*}[lmap v $top_at {at $v}]
identify xsource

proc moved {pins name origin target} {
    lassign [dict get $pins $name] x y
    return [list [expr {$x - [lindex $origin 0] + [lindex $target 0]}] \
                 [expr {$y - [lindex $origin 1] + [lindex $target 1]}]]
}

# core pins on pads drawn over the block pins
set index 0
foreach {name layer block} {
    vdd   metal2 source
    pbias metal1 source
    pcas  metal1 source
    p     metal4 capacitor
    n     metal4 capacitor
    top   metal2 source
} {
    if {$block eq "source"} {
        lassign [moved $source_pins $name [dict get $source_pins top] $top_at] x y
    } else {
        lassign [dict get $capacitor_pins $name] x y
    }
    rect $layer [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    pin $name $layer $x $y [incr index]
}
finish
gds write core.gds

writeall force
quit -noprompt
