# ----------------------------------------------------------------------------
# core.tcl   Ticora core layout from the kit generators
# ----------------------------------------------------------------------------
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/core.tcl
# Every cell is written to build/layout. Coordinates are in um.

# ----------------------------------------------------------------------------
# Sizes
# ----------------------------------------------------------------------------

# capacitor unit, 1.00 pF, and its top contact coverage on the inner edge (%)
set cap_w            22.21
set cap_gap          2.0
set cap_contact      +5

# source mirror units, dummies and cascodes
set source_unit_w    4
set source_unit_l    4
set source_cascode_w 4
set source_cascode_l 1

# kind, w and l of each device; a quad's devices are halves of w/2
array set device_size {
    reference    {pfet_01v8      8    0.5}
    tail         {pfet_01v8      8    0.5}
    latch_bias   {pfet_01v8      4    0.5}
    preamp_pair  {pfet_01v8_lvt  1.5  0.35}
    preamp_load  {nfet_01v8_lvt  8    2}
    diode        {nfet_01v8_lvt  0.42 4}
    switch_n     {nfet_01v8_lvt  0.42 0.15}
    switch_p     {pfet_01v8_lvt  0.42 0.35}
    az_n         {nfet_01v8      0.42 0.15}
    az_p         {pfet_01v8      0.84 0.15}
    foot         {nfet_01v8      2    0.15}
    latch_pair   {nfet_01v8_lvt  1.5  0.6}
    cross_n      {nfet_01v8      1    0.15}
    cross_p      {pfet_01v8      1    0.15}
    precharge    {pfet_01v8      0.5  0.15}
    inv_n        {nfet_01v8      0.5  0.15}
    inv_p        {pfet_01v8      1    0.15}
    nor_n        {nfet_01v8      0.5  0.15}
    nor_p        {pfet_01v8      2    0.15}
    gate_n       {nfet_01v8_lvt  0.42 0.15}
    gate_p       {pfet_01v8_lvt  0.42 0.35}
    plate_reset  {nfet_01v8_lvt  2    0.15}
}

# comparator resistor snakes (w, l, folds) and coupling capacitor
set comparator_load_res     {0.35 15 20}
set comparator_ref_res      {0.35 17 20}
set comparator_coupling_cap 6

# bridge logic row: length, tap pitch, cells as {instance cell} in row
# order, and nets as paths from the row origin
set logic_length    28.0
set logic_tap_pitch 12.0
set logic_cells     {}
set logic_nets      {}

set build build/layout
file mkdir $build
cd $build
# Magic reads a cell from the working folder before creating it, so stale
# cells from an earlier run must go first.
file delete {*}[glob -nocomplain *.mag *.ext *.gds]
snap internal
drc off
set kit_mag $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/mag
addpath $kit_mag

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
# and the half sizes of its guard ring. The offsets are those of the
# generator's single-finger MOSFET.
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
#
# The top plate contact is a strip of 5% of the unit's width on its inner
# edge, and P reaches it at the corner only. Magic extracts met4 over capm
# as coupling to the met3 plate, which the capm screens in silicon; at full
# coverage this added 44 fF to each unit and read C 4.7% high.

begin capacitor
set unit_x [expr {$cap_w / 2.0 + 0.73 + $cap_gap / 2.0}]
set unit_y [expr {$cap_w / 2.0 + $cap_gap / 2.0}]
foreach {name x y orient} [list \
        xunit1 -$unit_x  $unit_y h \
        xunit2  $unit_x  $unit_y 0 \
        xunit3 -$unit_x -$unit_y h \
        xunit4  $unit_x -$unit_y 0] {
    device $name cap_mim_m3_1 $orient $x $y w $cap_w l $cap_w ccov $cap_contact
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
rect metal4 -2 -2 2 2
rect metal4 -0.6 0 0.6 $cap_top

set capacitor_pins [dict create \
    p [list 0 [expr {$cap_top - 0.3}]] \
    n [list [expr {-($strip_in + $strip_out) / 2.0}] [expr {$cap_top - 0.3}]] \
    n_right [list [expr {($strip_in + $strip_out) / 2.0}] [expr {$cap_top - 0.3}]]]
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
    vdd_right [list $last $rail_vdd] \
    pbias [list [expr {$lx + 1.0}] $rail_pbias] \
    pcas  [list [lindex [dict get $cascode_ref bottom] 0] $rail_pcas] \
    top   [list $tx $rail_vdd]]
pin vdd   metal2 {*}[dict get $source_pins vdd]   1
pin pbias metal1 {*}[dict get $source_pins pbias] 2
pin pcas  metal1 {*}[dict get $source_pins pcas]  3
pin top   metal2 {*}[dict get $source_pins top]   4
finish

# ----------------------------------------------------------------------------
# Comparator
# ----------------------------------------------------------------------------
# Three rows: resistors and coupling capacitors at the bottom, NMOS, then
# PMOS. Each row's gates and its sources and drains drop on met2 to met3
# tracks in their own channel beside the row, and a net used in several
# channels, or a port, also has a met2 spine at the right edge that joins
# its tracks. The preamp and latch pairs are cross-coupled quads, each
# device drawn as two halves of w/2 on a diagonal.

# Device rows: name, size, source, gate, drain. A "|" starts a new guard
# ring group, with its body net. "quad" takes the next four devices as
# upper left, upper right, lower left and lower right of a 2 x 2 block.
set comparator_p_row {
    | vdd
    xmref      reference   vdd     pbias   pbias
    xmtail1    tail        vdd     pbias   tail
    xmtail2    tail        vdd     pbias   tail
    xmtail3    tail        vdd     pbias   tail
    xmtail4    tail        vdd     pbias   tail
    xmtail5    tail        vdd     pbias   tail
    xmbias     latch_bias  vdd     pbias   vbias
    xmazp      az_p        vdd     az      azb
    xmprp      precharge   vdd     fire    decp
    xmprmp     precharge   vdd     fire    midp
    xmcrpp     cross_p     vdd     decn    decp
    xmcrpn     cross_p     vdd     decp    decn
    xmprmn     precharge   vdd     fire    midn
    xmprn      precharge   vdd     fire    decn
    xsetp      inv_p       vdd     decp    setp
    xsetn      inv_p       vdd     decn    setn
    xnorq_a    nor_p       vdd     setn    norq
    xnorq_b    nor_p       norq    qb      q
    xnorqb_a   nor_p       vdd     setp    norqb
    xnorqb_b   nor_p       norqb   q       qb
    xbufdec    inv_p       vdd     qb      decision
    xnoridle_a nor_p       vdd     setp    noridle
    xnoridle_b nor_p       noridle setn    idle
    xdone1     inv_p       vdd     idle    done1
    xdone2     inv_p       vdd     done1   done2
    xdone3     inv_p       vdd     done2   done3
    xdone4     inv_p       vdd     done3   done4
    xdone5     inv_p       vdd     done4   decided
    | vdd
    xmswpp     switch_p    vbias   azb     latchp
    xmswnp     switch_p    vbias   azb     latchn
    | tail
    quad
    xminp_a    preamp_pair tail    p       outp
    xminn_a    preamp_pair tail    n       outn
    xminn_b    preamp_pair tail    n       outn
    xminp_b    preamp_pair tail    p       outp
}
set comparator_n_row {
    | vss
    xmdiode    diode       vss     vbias   vbias
    xmloadp    preamp_load vss     common  outp
    xmloadn    preamp_load vss     common  outn
    xmswpn     switch_n    vbias   az      latchp
    xmswnn     switch_n    vbias   az      latchn
    quad
    xmlatp_a   latch_pair  foot    latchp  midp
    xmlatn_a   latch_pair  foot    latchn  midn
    xmlatn_b   latch_pair  foot    latchn  midn
    xmlatp_b   latch_pair  foot    latchp  midp
    | vss
    xmazn      az_n        vss     az      azb
    xmfoot     foot        vss     fire    foot
    xmcrnp     cross_n     midp    decn    decp
    xmcrnn     cross_n     midn    decp    decn
    xsetp      inv_n       vss     decp    setp
    xsetn      inv_n       vss     decn    setn
    xnorq_a    nor_n       vss     setn    q
    xnorq_b    nor_n       vss     qb      q
    xnorqb_a   nor_n       vss     setp    qb
    xnorqb_b   nor_n       vss     q       qb
    xbufdec    inv_n       vss     qb      decision
    xnoridle_a nor_n       vss     setp    idle
    xnoridle_b nor_n       vss     setn    idle
    xdone1     inv_n       vss     idle    done1
    xdone2     inv_n       vss     done1   done2
    xdone3     inv_n       vss     done2   done3
    xdone4     inv_n       vss     done3   done4
    xdone5     inv_n       vss     done4   decided
}

# Row entries as a list of items: {group body}, {single entry} or
# {quad {entry entry entry entry}}, where an entry is {name size source gate
# drain} and a quad lists upper left, upper right, lower left, lower right.
proc row_items {entries} {
    set items {}
    set index 0
    while {$index < [llength $entries]} {
        switch -- [lindex $entries $index] {
            "|" {
                lappend items [list group [lindex $entries [expr {$index + 1}]]]
                incr index 2
            }
            quad {
                set quad {}
                for {set k 0} {$k < 4} {incr k} {
                    set first [expr {$index + 1 + 5 * $k}]
                    lappend quad [lrange $entries $first [expr {$first + 4}]]
                }
                lappend items [list quad $quad]
                incr index 21
            }
            default {
                lappend items [list single [lrange $entries $index [expr {$index + 4}]]]
                incr index 5
            }
        }
    }
    return $items
}

proc ring_size {size} {
    global device_size
    lassign $device_size($size) kind w l
    return [list [expr {$l / 2.0 + 0.715}] \
        [expr {$w / 2.0 + ([string match pfet* $kind] ? 0.83 : 0.785)}]]
}

# Places one row centred on y and returns its terminals as a list of
# {net x y side kind}: side is the channel ("gate" or "drain"), kind is
# "strip" (a source or drain strip) or "via" (a gate bar or a body tap), and
# y is the via. Gates go to the gate channel. Strips go to the drain
# channel, except in the half of a quad next to the gate channel, whose
# strips go there so that they cross no other device.
proc mos_row {prefix entries y gate_side} {
    global device_size
    set terminals {}
    set x 0.0
    set previous ""
    set items [row_items $entries]
    lappend items {group ""}
    foreach item $items {
        lassign $item type content
        if {$type eq "group"} {
            # n-well over the whole group, so that its rings share one well
            if {$previous ne "" && [string match pfet* $kind]} {
                rect nwell [expr {$group_x - 0.445}] [expr {$y - $group_h - 0.445}] \
                    [expr {$x + $previous + 0.445}] [expr {$y + $group_h + 0.445}]
            }
            set body $content
            if {$previous ne ""} { set x [expr {$x + $previous + 2.4}] }
            set previous ""
            set group_h 0
            continue
        }

        # device centres and the side each one routes to
        set first [expr {$type eq "single" ? $content : [lindex $content 0]}]
        lassign [ring_size [lindex $first 1]] ring_x ring_y
        if {$type eq "single"} {
            set rise 0.0
            set pitch 0.0
            set places [list [list $first 0 0 0]]
        } else {
            set rise [expr {$ring_y + 0.235}]
            set pitch [expr {2 * $ring_x + 0.47}]
            set places {}
            foreach entry $content column {0 1 0 1} row {1 1 -1 -1} {
                lappend places [list $entry $column $row $row]
            }
        }
        if {$previous eq ""} {
            set x [expr {$x + $ring_x}]
            set group_x [expr {$x - $ring_x}]
        } else {
            # rings kept apart and joined in li
            set left [expr {$x + $previous}]
            set x [expr {$left + 0.47 + $ring_x}]
            rect locali $left [expr {$y - 0.085}] [expr {$x - $ring_x}] [expr {$y + 0.085}]
        }
        if {$type eq "quad"} {
            foreach edge [list [expr {$x - $ring_x}] [expr {$x + $pitch + $ring_x}]] {
                rect locali [expr {$edge - 0.085}] [expr {$y - $rise}] [expr {$edge + 0.085}] [expr {$y + $rise}]
            }
            foreach row {-1 1} {
                rect locali [expr {$x + $ring_x}] [expr {$y + $row * $rise - 0.085}] \
                    [expr {$x + $pitch - $ring_x}] [expr {$y + $row * $rise + 0.085}]
            }
        }
        set group_h [expr {max($group_h, $rise + $ring_y)}]

        foreach place $places {
            lassign $place entry column row toward
            lassign $entry name size source gate drain
            lassign $device_size($size) kind w l
            set dx [expr {$x + $column * $pitch}]
            set dy [expr {$y + $row * $rise}]
            set dev [device ${prefix}$name $kind 0 $dx $dy w $w l $l nf 1]

            # strips away from the gate, or for a quad away from its centre
            set direction [expr {$toward == 0 ? -$gate_side : $toward}]
            set side [expr {$direction == $gate_side ? "gate" : "drain"}]
            set end [expr {$w / 2.0 - 0.18}]
            set strip_y [expr {$dy + $direction * $end}]
            lappend terminals [list $source [expr {$dx - $l / 2.0 - 0.145}] $strip_y $side strip]
            lappend terminals [list $drain  [expr {$dx + $l / 2.0 + 0.145}] $strip_y $side strip]

            # both gate bars padded, since a short one is under the met1 area rule
            set half [expr {max([dict get $dev half_bar], 0.18)}]
            foreach bar {top bottom} {
                lassign [dict get $dev $bar] bx by
                rect metal1 [expr {$bx - $half}] [expr {$by - 0.13}] [expr {$bx + $half}] [expr {$by + 0.13}]
            }
            lassign [dict get $dev [expr {$gate_side > 0 ? "top" : "bottom"}]] gx gy

            # A quad's gates all go to the gate channel, on met2 lines beside
            # the strips: outside the column for the half nearer the channel,
            # inside for the far half, which passes its neighbour's ring.
            if {$type eq "quad"} {
                set outward [expr {$column == 0 ? -1 : 1}]
                if {$row != $gate_side} { set outward [expr {-$outward}] }
                set line_x [expr {$dx + $outward * ($l / 2.0 + 0.645)}]
                rect metal1 [expr {min($gx, $line_x) - 0.18}] [expr {$gy - 0.13}] \
                    [expr {max($gx, $line_x) + 0.18}] [expr {$gy + 0.13}]
                set gx $line_x
            }
            lappend terminals [list $gate $gx $gy gate via]

            # body tap on the first ring of each group, to the drain channel
            if {$group_x == $dx - $ring_x && $side eq "drain"} {
                via 0 1 $group_x $strip_y
                lappend terminals [list $body $group_x $strip_y $side via]
            }
        }
        set x [expr {$x + $pitch}]
        set previous $ring_x
    }
    return $terminals
}

# Via from met1 (or met4 with from = 4) at x y, then a met2 (met4) line to
# the track, and the via to met3 there.
proc drop {x y track_y {from 1} {strip 0}} {
    if {$from == 4} {
        route metal4 0.4 $x $y $x $track_y
        box [at [expr {$x - 0.16}]] [at [expr {$track_y - 0.16}]] \
            [at [expr {$x + 0.16}]] [at [expr {$track_y + 0.16}]]
        sky130::via3_draw
        return
    }
    if {$strip} {
        # on a 0.23 um strip the extra met1 enclosure goes along the strip
        box [at [expr {$x - 0.13}]] [at [expr {$y - 0.13}]] [at [expr {$x + 0.13}]] [at [expr {$y + 0.13}]]
        paint via1
        box [at [expr {$x - 0.13}]] [at [expr {$y - 0.18}]] [at [expr {$x + 0.13}]] [at [expr {$y + 0.18}]]
        paint metal1
        paint metal2
    } else {
        via 1 2 $x $y
    }
    route metal2 0.2 $x $y $x $track_y
    via 2 3 $x $track_y
}

# Nets of a row's channels, sorted: {drain nets} {gate nets}
proc row_nets {entries gate_side} {
    set drains {}
    set gates {}
    foreach item [row_items $entries] {
        lassign $item type content
        switch $type {
            group {
                lappend drains $content
            }
            single {
                lassign $content name size source gate drain
                lappend drains $source $drain
                lappend gates $gate
            }
            quad {
                foreach entry $content row {1 1 -1 -1} {
                    lassign $entry name size source gate drain
                    lappend gates $gate
                    if {$row == $gate_side} {
                        lappend gates $source $drain
                    } else {
                        lappend drains $source $drain
                    }
                }
            }
        }
    }
    return [list [lsort -unique $drains] [lsort -unique $gates]]
}

proc half_height {entries} {
    global device_size
    set half 0
    foreach item [row_items $entries] {
        lassign $item type content
        if {$type eq "group"} continue
        if {$type eq "single"} {
            set size [lindex $content 1]
            set half [expr {max($half, [lindex $device_size($size) 1] / 2.0 + 0.92)}]
        } else {
            lassign [ring_size [lindex $content 0 1]] ring_x ring_y
            set half [expr {max($half, 2 * $ring_y + 0.37)}]
        }
    }
    return $half
}

# Track heights of a channel, from its edge toward or away from the row
set track_pitch 0.75
proc channel {nets edge direction} {
    global track_pitch
    set tracks [dict create]
    set k 0
    foreach net $nets {
        dict set tracks $net [expr {$edge + $direction * ($k * $track_pitch + 0.5)}]
        incr k
    }
    return $tracks
}

# Channels of an NMOS row centred on y = 0 and a PMOS row above it: the
# NMOS gates below, both rows' strips between them, the PMOS gates above.
# Returns {tracks row_p_y top bottom}.
proc row_channels {n_row p_row} {
    global track_pitch
    lassign [row_nets $n_row -1] n_drains n_gates
    lassign [row_nets $p_row 1] p_drains p_gates
    set half_n [half_height $n_row]
    set half_p [half_height $p_row]

    set edge [expr {$half_n + 0.3}]
    dict set tracks n_drain [channel $n_drains $edge 1]
    set edge [expr {$edge + [llength $n_drains] * $track_pitch + 0.4}]
    dict set tracks p_drain [channel $p_drains $edge 1]
    set edge [expr {$edge + [llength $p_drains] * $track_pitch + 0.3}]
    set row_p_y [expr {$edge + $half_p}]
    set edge [expr {$row_p_y + $half_p + 0.3}]
    dict set tracks p_gate [channel $p_gates $edge 1]
    set top [expr {$edge + [llength $p_gates] * $track_pitch + 1.0}]
    set edge [expr {-$half_n - 0.3}]
    dict set tracks n_gate [channel $n_gates $edge -1]
    set bottom [expr {$edge - [llength $n_gates] * $track_pitch - 0.4}]
    return [list $tracks $row_p_y $top $bottom]
}

# Drops each terminal to its track and draws the tracks. A net used in
# several channels, or a port, gets a met2 spine right of the block that
# joins its tracks, and a port's spine rises to top_y. The spines follow
# the order given, then the order of use. Returns {pins ends}: the top of
# each port's spine and the left end of every other net's track.
proc wire_channels {sets tracks ports top_y {order {}}} {
    set spans [dict create]
    foreach {terminals key_drain key_gate} $sets {
        foreach terminal $terminals {
            lassign $terminal net x y side kind
            set key [expr {$side eq "gate" ? $key_gate : $key_drain}]
            drop $x $y [dict get $tracks $key $net] [expr {$kind eq "top" ? 4 : 1}] [expr {$kind eq "strip"}]
            dict lappend spans $key,$net $x
        }
    }

    set right 0.0
    set channels_of [dict create]
    foreach net $order { dict set channels_of $net {} }
    foreach key [dict keys $spans] {
        foreach x [dict get $spans $key] { set right [expr {max($right, $x)}] }
        lassign [split $key ,] channel net
        dict lappend channels_of $net $channel
    }
    set spine_x [expr {$right + 2.0}]
    set pins [dict create]
    set ends [dict create]
    dict for {net channels} $channels_of {
        set spined [expr {[llength $channels] > 1 || $net in $ports}]
        set ys {}
        foreach channel $channels {
            set xs [dict get $spans $channel,$net]
            set track_y [dict get $tracks $channel $net]
            set x1 [tcl::mathfunc::min {*}$xs]
            set x2 [expr {$spined ? $spine_x : [tcl::mathfunc::max {*}$xs]}]
            # a track of one drop is lengthened to the met3 area rule
            set x1 [expr {min($x1, $x2 - 0.8)}]
            route metal3 0.4 $x1 $track_y $x2 $track_y
            if {$spined} {
                via 2 3 $spine_x $track_y
                lappend ys $track_y
            } else {
                dict set ends $net [list $x1 $track_y]
            }
        }
        if {$spined} {
            if {$net in $ports} { lappend ys $top_y }
            route metal2 0.3 $spine_x [tcl::mathfunc::min {*}$ys] $spine_x [tcl::mathfunc::max {*}$ys]
            if {$net in $ports} {
                dict set pins $net [list $spine_x [expr {$top_y - 0.3}]]
            }
            set spine_x [expr {$spine_x + 0.8}]
        }
    }
    return [list $pins $ends]
}

begin comparator

lassign [row_channels $comparator_n_row $comparator_p_row] tracks row_p_y block_top edge

# resistor and capacitor row, its channel above it
set passive_nets {vss pbias outp common outn latchp latchn}
dict set tracks passive [channel $passive_nets $edge -1]
set edge [expr {$edge - [llength $passive_nets] * $track_pitch - 1.6}]

set terminals_n [mos_row n_ $comparator_n_row 0.0 -1]
set terminals_p [mos_row p_ $comparator_p_row $row_p_y 1]

# passives, ends of each snake on top
set terminals_r {}
set x 0.0
foreach {name size a b} [list \
        xrref   $comparator_ref_res  pbias vss \
        xrloadp $comparator_load_res outp  common \
        xrloadn $comparator_load_res outn  common] {
    lassign $size w l folds
    # placed once at the origin to read its size
    set probe [device $name res_high_po_0p35 v 0 0 w $w l $l nx $folds snake 1]
    lassign [cellname list property [dict get $probe cell] FIXED_BBOX] bx1 by1 bx2 by2
    set half_x [expr {$bx2 / 200.0}]
    set half_y [expr {$by2 / 200.0}]
    select cell $name
    delete
    set x [expr {$x + $half_x}]
    set y [expr {$edge - $half_y - 0.3}]
    device $name res_high_po_0p35 v $x $y w $w l $l nx $folds snake 1
    set end_y [expr {$y + $half_y - 1.645}]
    foreach net [list $a $b] side {-1 1} {
        set end_x [expr {$x + $side * ($half_x - 0.74)}]
        via 0 1 $end_x $end_y
        lappend terminals_r [list $net $end_x $end_y drain via]
    }
    via 0 1 [expr {$x - $half_x}] [expr {$y + $half_y - 0.5}]
    lappend terminals_r [list vss [expr {$x - $half_x}] [expr {$y + $half_y - 0.5}] drain via]
    set x [expr {$x + $half_x + 0.8}]
}
set cap_half [expr {$comparator_coupling_cap / 2.0}]
foreach {name top bottom} {xccp latchp outp xccn latchn outn} {
    set x [expr {$x + $cap_half + 1.5}]
    set y [expr {$edge - $cap_half - 1.8}]
    device $name cap_mim_m3_1 0 $x $y w $comparator_coupling_cap l $comparator_coupling_cap
    lappend terminals_r [list $top    [expr {$x - 0.73}] $y drain top]
    lappend terminals_r [list $bottom [expr {$x + $cap_half + 0.67}] [expr {$y + $cap_half}] drain top]
    set x [expr {$x + $cap_half + 0.67 + 1.5}]
}

set sets [list $terminals_n n_drain n_gate $terminals_p p_drain p_gate $terminals_r passive passive]
set comparator_pins [lindex [wire_channels $sets $tracks {vdd vss p n az fire decision decided} $block_top] 0]

set index 0
foreach net {vdd vss p n az fire decision decided} {
    pin $net metal2 {*}[dict get $comparator_pins $net] [incr index]
}
select top cell
lassign [lmap v [box values] {expr {$v / 200.0}}] comparator_x1 comparator_y1 comparator_x2 comparator_y2
finish

# ----------------------------------------------------------------------------
# Bridge switches
# ----------------------------------------------------------------------------
# Transmission gates and plate resets in the comparator's row style, with
# the spines of top, vref, vdd, vss, P and N at the right edge in that
# order. The switches on P and top are placed nearest the spines, because
# every track runs from its first drop to its spine. Each switch gate is a labelled track end, where the logic row
# will connect.

set bridge_n_row {
    | vss
    xresetn    plate_reset vref    reset    n
    xs2n       gate_n      vref    s2_on    n
    xs3n       gate_n      n       s3_on    top
    xdumpn     gate_n      vref    dump_on  top
    xs1n       gate_n      p       s1_on    top
    xs4n       gate_n      vref    s4_on    p
    xresetp    plate_reset vref    reset    p
}
set bridge_p_row {
    | vdd
    xs2p       gate_p      vref    s2_off   n
    xs3p       gate_p      n       s3_off   top
    xdumpp     gate_p      vref    dump_off top
    xs1p       gate_p      p       s1_off   top
    xs4p       gate_p      vref    s4_off   p
}

begin bridge
lassign [row_channels $bridge_n_row $bridge_p_row] tracks bridge_row_p_y bridge_top bridge_bottom
set sets [list \
    [mos_row "" $bridge_n_row 0.0 -1] n_drain n_gate \
    [mos_row "" $bridge_p_row $bridge_row_p_y 1] p_drain p_gate]
set ports {top vref vdd vss p n}
lassign [wire_channels $sets $tracks $ports $bridge_top $ports] bridge_pins bridge_ends

set index 0
foreach net $ports {
    pin $net metal2 {*}[dict get $bridge_pins $net] [incr index]
}
dict for {net end} $bridge_ends {
    lassign $end x y
    pin $net metal3 [expr {$x - 0.1}] $y [incr index]
}
select top cell
set bridge_right [expr {[lindex [box values] 2] / 200.0}]
finish

# ----------------------------------------------------------------------------
# Core
# ----------------------------------------------------------------------------
# The capacitor sits at the bottom with P leaving at the top centre. The
# bridge switches are above it, left of the plate risers, with the logic row
# to their left. The source row is above them with its output cascode (top)
# at the right end, over the bridge's top spine. The
# comparator is mirrored and placed right of the capacitor, so that its
# spines and ports face the plates.

begin core
box 0 0 0 0
getcell capacitor child 0 0 parent 0 0
identify xcapacitor

set comparator_left 30.0
set riser_p [expr {$comparator_left - 2.0}]
set riser_n [expr {$comparator_left - 1.0}]

set bridge_at [list [expr {$riser_p - 1.0 - $bridge_right}] [expr {$cap_top + 4.0 - $bridge_bottom}]]
box 0 0 0 0
getcell bridge child 0 0 parent {*}[lmap v $bridge_at {at $v}]
identify xbridge

set top_at [list [expr {[lindex $bridge_at 0] + [lindex [dict get $bridge_pins top] 0] - 1.5}] \
    [expr {[lindex $bridge_at 1] + $bridge_top + 5.0}]]
box 0 0 0 0
getcell source child {*}[lmap v [dict get $source_pins top] {at $v}] parent {*}[lmap v $top_at {at $v}]
identify xsource

# comparator: local top right corner to the parent point given
set comparator_top [expr {[lindex $bridge_at 1] + $bridge_top + 2.5}]
box 0 0 0 0
getcell comparator h child [at $comparator_x2] [at $comparator_y2] parent [at $comparator_left] [at $comparator_top]
identify xcomparator

proc moved {pins name origin target} {
    lassign [dict get $pins $name] x y
    return [list [expr {$x - [lindex $origin 0] + [lindex $target 0]}] \
                 [expr {$y - [lindex $origin 1] + [lindex $target 1]}]]
}
proc comparator_pin {name} {
    global comparator_pins comparator_x2 comparator_y2 comparator_left comparator_top
    lassign [dict get $comparator_pins $name] x y
    return [list [expr {$comparator_left + ($comparator_x2 - $x)}] [expr {$y - $comparator_y2 + $comparator_top}]]
}
foreach name {vdd vdd_right pbias pcas top} {
    set core_pin($name) [moved $source_pins $name [dict get $source_pins top] $top_at]
}
foreach name {p n n_right} {
    set core_pin($name) [dict get $capacitor_pins $name]
}
foreach name {vss az fire decision decided} {
    set core_pin($name) [comparator_pin $name]
}
foreach name {top vref vdd vss p n} {
    set bridge_pin($name) [moved $bridge_pins $name {0 0} $bridge_at]
}

# ----------------------------------------------------------------------------
# Plates to the preamp gates
# ----------------------------------------------------------------------------
# P and N rise beside the comparator and enter its p and n spines from above,
# in met4 over nothing but the plates' own wiring. P crosses over the N
# strip and stays above N all the way, which needs the p spine further in.

lassign [comparator_pin p] p_x p_y
lassign [comparator_pin n] n_x n_y
if {$p_x < $n_x} {
    error "the p spine must lie right of the n spine"
}
lassign $core_pin(p) x y
route metal4 0.4 $x $y $x [expr {$cap_top + 3.0}] $riser_p [expr {$cap_top + 3.0}] \
    $riser_p [expr {$comparator_top + 3.5}] $p_x [expr {$comparator_top + 3.5}] $p_x $p_y
lassign $core_pin(n_right) x y
route metal4 0.4 $x $y $x [expr {$cap_top + 1.5}] $riser_n [expr {$cap_top + 1.5}] \
    $riser_n [expr {$comparator_top + 2.0}] $n_x [expr {$comparator_top + 2.0}] $n_x $n_y
foreach {x y} [list $p_x $p_y $n_x $n_y] {
    via 2 4 $x $y
    rect metal3 [expr {$x - 0.24}] [expr {$y - 0.26}] [expr {$x + 0.24}] [expr {$y + 0.26}]
}

# ----------------------------------------------------------------------------
# Bridge to the plates and top
# ----------------------------------------------------------------------------
# P joins its riser in met4, and N passes under it in met3 to its own.
# top drops from the source's output cascode to the bridge in met3.

lassign $bridge_pin(p) x y
via 2 4 $x $y
rect metal3 [expr {$x - 0.24}] [expr {$y - 0.26}] [expr {$x + 0.24}] [expr {$y + 0.26}]
route metal4 0.4 $x $y $riser_p $y
lassign $bridge_pin(n) x y
via 2 3 $x $y
route metal3 0.4 $x $y $riser_n $y
via 3 4 $riser_n $y

lassign $core_pin(top) x y
lassign $bridge_pin(top) top_x top_y
set top_track [expr {$top_y + 1.5}]
via 2 3 $x $y
via 2 3 $top_x $top_y
route metal3 0.4 $x $y $x $top_track $top_x $top_track $top_x $top_y

# ----------------------------------------------------------------------------
# Bridge logic row
# ----------------------------------------------------------------------------
# One row of kit cells left of the switches, with its ground rail level
# with the switch NMOS row. Taps go in at least every logic_tap_pitch and
# fill cells pad the row to its length. Each net in logic_nets is a list
# of paths, {layer width x y x y ...} or {via from to x y}, in um from the
# row origin. The rails join the switch rows' body rings.

proc kit_width {cell} {
    global kit_mag
    set file [open $kit_mag/$cell.mag]
    regexp {FIXED_BBOX 0 0 (\d+)} [read $file] -> width
    close $file
    return [expr {$width / 200.0}]
}

proc kit_cell {cell x y {name ""}} {
    box 0 0 0 0
    getcell $cell child 0 0 parent [at $x] [at $y]
    if {$name ne ""} { identify $name }
    return [expr {$x + [kit_width $cell]}]
}

# Places the cells from x y and returns the origin of each instance.
proc kit_row {x y length cells tap_pitch} {
    set tap sky130_fd_sc_hd__tapvpwrvgnd_1
    set end [expr {$x + $length}]
    set origins [dict create]
    set x [kit_cell $tap $x $y]
    set tapped $x
    foreach {instance cell} $cells {
        if {$x + [kit_width $cell] - $tapped > $tap_pitch} {
            set x [kit_cell $tap $x $y]
            set tapped $x
        }
        dict set origins $instance [list $x $y]
        set x [kit_cell $cell $x $y $instance]
    }
    foreach size {8 4 2 1} {
        set fill sky130_fd_sc_hd__fill_$size
        while {$x + [kit_width $fill] + [kit_width $tap] <= $end + 1e-6} {
            if {$x + [kit_width $fill] - $tapped > $tap_pitch} {
                set x [kit_cell $tap $x $y]
                set tapped $x
                continue
            }
            set x [kit_cell $fill $x $y]
        }
    }
    kit_cell $tap $x $y
    return $origins
}

proc wire_paths {origin paths} {
    lassign $origin ox oy
    foreach path $paths {
        if {[lindex $path 0] eq "via"} {
            lassign $path - from to x y
            via $from $to [expr {$ox + $x}] [expr {$oy + $y}]
        } else {
            set points {}
            foreach {x y} [lrange $path 2 end] {
                lappend points [expr {$ox + $x}] [expr {$oy + $y}]
            }
            route [lindex $path 0] [lindex $path 1] {*}$points
        }
    }
}

set logic_right [expr {[lindex $bridge_at 0] - 1.2}]
set logic_at [list [expr {$logic_right - $logic_length}] [lindex $bridge_at 1]]
kit_row {*}$logic_at $logic_length $logic_cells $logic_tap_pitch
foreach net $logic_nets {
    wire_paths $logic_at $net
}

# ground rail to the NMOS ring, supply rail to the PMOS ring
lassign $bridge_at bx by
route metal1 0.48 $logic_right $by $bx $by
via 0 1 $bx $by
set supply_y [expr {$by + 2.72}]
# kept clear of the ring's own body tap
set ring_y [expr {$by + $bridge_row_p_y - 0.6}]
route metal1 0.48 $logic_right $supply_y [expr {$bx - 0.6}] $supply_y [expr {$bx - 0.6}] $ring_y $bx $ring_y
via 0 1 $bx $ring_y

# ----------------------------------------------------------------------------
# Supply
# ----------------------------------------------------------------------------

lassign [comparator_pin vdd] vdd_x vdd_y
lassign $core_pin(vdd_right) x y
set high_vdd [expr {$comparator_top + 6.0}]
via 2 3 $x $y
via 2 3 $vdd_x $vdd_y
route metal3 0.6 $x $y $x $high_vdd $vdd_x $high_vdd $vdd_x $vdd_y

# bridge supplies, vss in met2 under the comparator's vdd
lassign $bridge_pin(vdd) x y
route metal2 0.3 $x $y $x $high_vdd
via 2 3 $x $high_vdd
lassign $bridge_pin(vss) x y
set vss_track [expr {$comparator_top + 1.0}]
lassign $core_pin(vss) vss_x vss_y
route metal2 0.3 $x $y $x $vss_track $vss_x $vss_track $vss_x $vss_y

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------
# Each port is labelled on a pad drawn over its block pin.

set index 0
set core_pin(vref) $bridge_pin(vref)
foreach {name layer} {
    vdd      metal2
    vss      metal2
    az       metal2
    fire     metal2
    pbias    metal1
    pcas     metal1
    vref     metal2
    decision metal2
    decided  metal2
    p        metal4
    n        metal4
    top      metal2
} {
    lassign $core_pin($name) x y
    rect $layer [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    pin $name $layer $x $y [incr index]
}
finish
gds write core.gds

# the start-up cell and the generator's scratch cell are not written
cellname delete generator_scratch
cellname delete (UNNAMED)
writeall force
quit -noprompt
