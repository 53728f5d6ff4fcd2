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
    tail         {pfet_01v8      7.5  0.5}
    latch_bias   {pfet_01v8      4    0.5}
    preamp_pair  {pfet_01v8_lvt  3    0.6}
    preamp_load  {nfet_01v8_lvt  16   3}
    diode        {nfet_01v8_lvt  0.42 4}
    switch_n     {nfet_01v8_lvt  0.42 0.15}
    switch_p     {pfet_01v8_lvt  0.42 0.35}
    az_n         {nfet_01v8      0.42 0.15}
    az_p         {pfet_01v8      0.84 0.15}
    foot         {nfet_01v8      2    0.15}
    foot_half    {nfet_01v8      1    0.15}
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
    section_n    {nfet_01v8      1    0.15}
    section_p    {pfet_01v8      2    0.15}
}

# comparator resistor snakes (w, l, folds), coupling and damping capacitors
set comparator_load_res     {0.35 35 10}
set comparator_ref_res      {0.35 17 20}
set comparator_coupling_cap 4
set comparator_common_cap   25

# ready delay sections: resistor {w l folds} and capacitor side. The
# extraction reads the snake 0.99 um longer than its folds, so they are
# drawn short to give the schematic's 20 um.
set section_res {0.69 9.5 2}
set section_cap 8

# ----------------------------------------------------------------------------
# Bridge logic
# ----------------------------------------------------------------------------
# Two rows of kit cells, left to right, "-" for a tap or fill cell. The
# first row is the lower one. Cells of the two counter chains stand in the
# same columns, so that t1_x and t2_x, and the S1 and S3 drivers, are wired
# alike.

set logic_rows {
    {
        - tapvpwrvgnd_1  xclear nor2b_1  xflop1 dfrtp_1  - tapvpwrvgnd_1
        xdelay1a dlygate4sd1_1  xdelay1b dlygate4sd3_1  xdelay1c dlygate4sd3_1
        - tapvpwrvgnd_1  xbalance2 nand2b_1  xwindow3 nand2b_1  xbalance3 inv_1
        xstate0 and2b_1  xs1_off nand2b_1  xs1_on inv_1  - tapvpwrvgnd_1
        xflop3 dfrtp_1  xdelay3a dlygate4sd1_1  - tapvpwrvgnd_1
    }
    {
        - tapvpwrvgnd_1  xreset buf_1  - fill_2  xflop2 dfrtp_1  - tapvpwrvgnd_1
        xdelay2a dlygate4sd1_1  xdelay2b dlygate4sd3_1  xdelay2c dlygate4sd3_1
        - tapvpwrvgnd_1  xwindow1 nand2b_1  xbalance1 nand2b_1  xs2_on inv_1
        xstate1 and2b_1  xs3_off nand2b_1  xs3_on inv_1  - tapvpwrvgnd_1
        xs2_off inv_1  xs4_off inv_1  xs4_on inv_1  xdump_off nand2_1
        xdump_on inv_1  xhold buf_1  xready and2b_1  - tapvpwrvgnd_1
    }
}

# Net, channel track (0 is the lowest), where it leaves the rows, pins.
# A net leaves to a switch gate of the bridge, to the ready sections, or
# is a port of the core labelled on its track. The tracks of s1_off and
# s3_off, s1_on and s3_on, and t1_x and t2_x are chosen so that each pair's
# wire lengths, printed by the script, agree within a few um.
set logic_nets {
    pulse      7  port     xflop1/CLK xflop2/CLK xflop3/CLK
    rst       14  port     xclear/A xreset/A
    arm        0  port     xclear/B_N
    clear_b    0  -        xclear/Y xflop1/RESET_B xflop2/RESET_B xflop3/RESET_B
    reset     16  bridge   xreset/X
    q1         2  -        xflop1/Q xflop2/D xdelay1a/A xbalance1/A_N
    q2         5  -        xflop2/Q xflop3/D xdelay2a/A xs1_off/A_N
    q3        11  -        xflop3/Q xdelay3a/A xs3_off/A_N xhold/A
    t1_1       4  -        xdelay1a/X xdelay1b/A xbalance2/A_N xbalance3/A xstate0/B
    t1_2       8  -        xdelay1b/X xdelay1c/A xwindow1/B
    t1_3       9  -        xdelay1c/X xs1_off/B
    t2_1      14  -        xdelay2a/X xdelay2b/A xwindow1/A_N xs2_on/A xstate1/B
    t2_2      13  -        xdelay2b/X xdelay2c/A xwindow3/B
    t2_3      15  -        xdelay2c/X xs3_off/B xs4_off/A
    t3_1       1  -        xdelay3a/X xwindow3/A_N xstate0/A_N xready/B
    s1_off     6  bridge   xs1_off/Y xs1_on/A
    s1_on      9  bridge   xs1_on/Y
    s3_off     8  bridge   xs3_off/Y xs3_on/A
    s3_on     14  bridge   xs3_on/Y
    window1_b 10  -        xwindow1/Y xdump_off/A
    window3_b  2  -        xwindow3/Y xdump_off/B
    dump_off  15  bridge   xdump_off/Y xdump_on/A
    dump_on   10  bridge   xdump_on/Y
    s2_on     13  bridge   xs2_on/Y xs2_off/A
    s2_off     4  bridge   xs2_off/Y
    s4_off    12  bridge   xs4_off/Y xs4_on/A
    s4_on      7  bridge   xs4_on/Y
    state1    12  port     xstate1/X
    state0     6  port     xstate0/X
    ready     17  port     xready/X
    hold      17  section  xhold/X
    delayed3   3  section  xready/A_N
}

# Column order right of the rows. The gates under the bridge's NMOS row
# come last, because their met3 runs right from the column at heights
# that the channel's own tracks reach: a net whose track ends near another
# one's gate height takes the column before it.
set logic_columns {s1_off s3_off dump_off s2_off s4_off reset s4_on dump_on s1_on s2_on s3_on}

# inputs tied to a rail
set logic_ties {
    xflop1/D      vdd
    xbalance1/B   vss
    xbalance2/B   vss
    xstate1/A_N   vss
}

# Pin access: the li1 point of each pin that takes a contact, from the
# kit's layouts. "side" puts the via beside the contact, where the flop's
# own met1 leaves no room above it, and "metal" is a pin already on met1.
array set kit_pins {
    dfrtp_1       {CLK {0.235 1.19} D {1.61 1.53 side} RESET_B {7.49 0.85 metal} Q {8.965 1.53}}
    dlygate4sd1_1 {A {0.225 1.19} X {2.55 1.87}}
    dlygate4sd3_1 {A {0.23 1.19} X {3.47 1.53}}
    nand2b_1      {A_N {0.235 1.19} B {0.695 1.19} Y {2.07 1.53}}
    nand2_1       {B {0.225 1.19} Y {0.685 1.19} A {1.145 1.19}}
    inv_1         {A {0.445 1.19} Y {0.905 1.53}}
    nor2b_1       {B_N {0.23 1.19} A {1.15 1.19} Y {2.125 1.53}}
    buf_1         {A {0.23 1.19} X {1.14 1.87}}
    and2b_1       {A_N {0.23 1.19} B {1.61 1.87} X {2.53 1.87}}
}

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

# half width and height of a res_high_po snake, from a probe placed and removed
proc snake_half {name w l folds} {
    set probe [device $name res_high_po_0p35 0 0 0 w $w l $l nx $folds snake 1]
    lassign [cellname list property [dict get $probe cell] FIXED_BBOX] x1 y1 x2 y2
    select cell $name
    delete
    list [expr {$x2 / 200.0}] [expr {$y2 / 200.0}]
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
# The preamp takes two rows, PMOS above NMOS, with the load snakes beside
# the sinks. Each row's gates and its sources and drains drop on met2 to
# met3 tracks in their own channel beside the row, and a net used in
# several channels, or a port, also has a met2 spine at the right edge
# that joins its tracks. The input pair is a cross-coupled quad, each
# device drawn as two halves of w/2 on a diagonal, and the tail is sixteen
# parallel devices. The latch side is a cell of its own, placed under the
# sinks, with the reference snake and the damping capacitor left of it and
# under it.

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
    xmtail6    tail        vdd     pbias   tail
    xmtail7    tail        vdd     pbias   tail
    xmtail8    tail        vdd     pbias   tail
    xmtail9    tail        vdd     pbias   tail
    xmtail10   tail        vdd     pbias   tail
    xmtail11   tail        vdd     pbias   tail
    xmtail12   tail        vdd     pbias   tail
    xmtail13   tail        vdd     pbias   tail
    xmtail14   tail        vdd     pbias   tail
    xmtail15   tail        vdd     pbias   tail
    xmtail16   tail        vdd     pbias   tail
    | tail
    quad
    xminp_a    preamp_pair tail    p       outp
    xminn_a    preamp_pair tail    n       outn
    xminn_b    preamp_pair tail    n       outn
    xminp_b    preamp_pair tail    p       outp
}
set comparator_n_row {
    | vss
    xmloadp    preamp_load vss     common  outp
    xmloadn    preamp_load outn    common  vss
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
proc mos_row {prefix entries y gate_side {start 0.0}} {
    global device_size
    set terminals {}
    set x $start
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
# The edge nets take the strip tracks next to each row, the first nearest.
# Returns {tracks row_p_y top bottom}.
proc row_channels {n_row p_row {edge_nets {}} {gap 0.4}} {
    global track_pitch
    lassign [row_nets $n_row -1] n_drains n_gates
    lassign [row_nets $p_row 1] p_drains p_gates
    set n_edge [lmap net $edge_nets {expr {$net in $n_drains ? $net : [continue]}}]
    set p_edge [lmap net $edge_nets {expr {$net in $p_drains ? $net : [continue]}}]
    set n_drains [concat $n_edge [lmap net $n_drains {expr {$net in $edge_nets ? [continue] : $net}}]]
    set p_drains [concat [lmap net $p_drains {expr {$net in $edge_nets ? [continue] : $net}}] [lreverse $p_edge]]
    set half_n [half_height $n_row]
    set half_p [half_height $p_row]

    set edge [expr {$half_n + 0.3}]
    dict set tracks n_drain [channel $n_drains $edge 1]
    set edge [expr {$edge + [llength $n_drains] * $track_pitch + $gap}]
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
# joins its tracks, and a port's spine rises to top_y, except for the held
# ports, whose pin stays at their highest track, and the low ones, whose
# pin is at their lowest. The spines follow the order given, then the order
# of use. Returns {pins ends}: the pin of each port and the left end of
# every other net's track.
proc wire_channels {sets tracks ports top_y {order {}} {held {}} {low {}}} {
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
            set pin_y [expr {$top_y - 0.3}]
            if {$net in $held} {
                set pin_y [tcl::mathfunc::max {*}$ys]
            } elseif {$net in $low} {
                set pin_y [tcl::mathfunc::min {*}$ys]
            } elseif {$net in $ports} {
                lappend ys $top_y
            }
            route metal2 0.3 $spine_x [tcl::mathfunc::min {*}$ys] $spine_x [tcl::mathfunc::max {*}$ys]
            if {$net in $ports} {
                dict set pins $net [list $spine_x $pin_y]
            }
            set spine_x [expr {$spine_x + 0.8}]
        }
    }
    return [list $pins $ends]
}

# ----------------------------------------------------------------------------
# Comparator latch
# ----------------------------------------------------------------------------
# The latch side is a cell of its own, drawn in four rows from the bottom:
# NMOS of the StrongARM, its channel, its PMOS, the PMOS of the SR latch and
# flag, their channel, their NMOS. The two PMOS rows share the vdd rail.
# The p half lies left of x = 0 and the n half is its mirror image, with the
# gate lines of the right half on the right of each device, so that every
# p/n pair of nets sees the same wiring. Supply strips tie to their guard
# ring in li, strips of one net that face each other are joined in met1, and
# every other terminal drops on met2 to a met3 track of its channel. A
# track runs only from its first to its last drop, and nets whose spans
# keep apart share a track.

# Row entries: {name size left gate right} or {gap width}. The symmetric
# core of each row runs from the first to the last name given to latch_axis.
set latch_n1 {
    {xmdiode  diode      vss    vbias  vbias}
    {xmswpn   switch_n   vbias  az     latchp}
    {xmcrnp   cross_n    decp   decn   midp}
    {xmlatp_a latch_pair midp   latchp foot}
    {xmlatn_a latch_pair foot   latchn midn}
    {xmfoot_a foot_half  vss    fire   foot}
    {xmfoot_b foot_half  foot   fire   vss}
    {xmlatp_b latch_pair midp   latchp foot}
    {xmlatn_b latch_pair foot   latchn midn}
    {xmcrnn   cross_n    midn   decp   decn}
    {xmswnn   switch_n   latchn az     vbias}
    {xmazn    az_n       azb    az     vss}
}
set latch_p1 {
    {xmbias   latch_bias vdd    pbias  vbias}
    {gap 1.4}
    {xmswpp   switch_p   vbias  azb    latchp}
    {xmprp    precharge  vdd    fire   decp}
    {xmcrpp   cross_p    decp   decn   vdd}
    {xmprmp   precharge  vdd    fire   midp}
    {xmazp    az_p       vdd    az     azb}
    {xmprmn   precharge  midn   fire   vdd}
    {xmcrpn   cross_p    vdd    decp   decn}
    {xmprn    precharge  decn   fire   vdd}
    {xmswnp   switch_p   latchn azb    vbias}
    {gap 1.4}
}
set latch_p2 {
    {xbufdec    inv_p vdd    qb    decision}
    {gap 1.4}
    {xnorqb_b   nor_p qb     q     norqb}
    {xnorqb_a   nor_p norqb  setp  vdd}
    {xsetp      inv_p vdd    decp  setp}
    {xnoridle_a nor_p vdd    setp  noridle}
    {xnoridle_b nor_p noridle setn idle}
    {xsetn      inv_p setn   decn  vdd}
    {xnorq_a    nor_p vdd    setn  norq}
    {xnorq_b    nor_p norq   qb    q}
    {gap 1.4}
    {xdone1     inv_p vdd    idle  done1}
    {xdone2     inv_p vdd    done1 done2}
    {xdone3     inv_p vdd    done2 done3}
    {xdone4     inv_p vdd    done3 done4}
    {xdone5     inv_p vdd    done4 decided}
}
set latch_n2 {
    {xbufdec    inv_n vss    qb    decision}
    {gap 1.4}
    {xnorqb_b   nor_n vss    q     qb}
    {xnorqb_a   nor_n qb     setp  vss}
    {xsetp      inv_n vss    decp  setp}
    {xnoridle_a nor_n vss    setp  idle}
    {xnoridle_b nor_n idle   setn  vss}
    {xsetn      inv_n setn   decn  vss}
    {xnorq_a    nor_n vss    setn  q}
    {xnorq_b    nor_n q      qb    vss}
    {gap 1.4}
    {xdone1     inv_n vss    idle  done1}
    {xdone2     inv_n vss    done1 done2}
    {xdone3     inv_n vss    done2 done3}
    {xdone4     inv_n vss    done3 done4}
    {xdone5     inv_n vss    done4 decided}
}
array set latch_axis {
    n1 {xmswpn xmswnn}
    p1 {xmswpp xmswnp}
    p2 {xnorqb_b xnorq_b}
    n2 {xnorqb_b xnorq_b}
}
# nets joined only by their met1 jumpers
set latch_local {norqb norq noridle}

# Device centres along x, with rings 0.47 apart and the core centred on 0.
# Returns the entries with x appended, and each gap as {gap width x}.
proc latch_columns {entries axis {spread 0.0}} {
    global device_size
    set placed {}
    set x 0.0
    set previous ""
    foreach entry $entries {
        if {[lindex $entry 0] eq "gap"} {
            set width [lindex $entry 1]
            set x [expr {$x + ($previous eq "" ? 0 : $previous) + $width / 2.0}]
            lappend placed [list gap $width $x]
            set x [expr {$x + $width / 2.0}]
            set previous 0.0
            continue
        }
        lassign [ring_size [lindex $entry 1]] ring_x ring_y
        if {$previous ne ""} { set x [expr {$x + $previous + 0.47 + $spread + $ring_x}] }
        lappend placed [concat $entry $x]
        set previous $ring_x
    }
    foreach entry $placed {
        if {[lindex $entry 0] eq [lindex $axis 0]} { set first [lindex $entry end] }
        if {[lindex $entry 0] eq [lindex $axis 1]} { set last [lindex $entry end] }
    }
    set shift [expr {-($first + $last) / 2.0}]
    return [lmap entry $placed {lreplace $entry end end [expr {[lindex $entry end] + $shift}]}]
}

proc latch_widen {spans_name net a b} {
    upvar $spans_name spans
    if {[dict exists $spans $net]} {
        lassign [dict get $spans $net] c d
        set a [expr {min($a, $c)}]
        set b [expr {max($b, $d)}]
    }
    dict set spans $net [list $a $b]
}

# Nets of a row with the rough x span of each, for the track choice
proc latch_spans {placed spans_name} {
    upvar $spans_name spans
    foreach entry $placed {
        if {[lindex $entry 0] eq "gap"} continue
        lassign $entry name size left gate right x
        set reach [lindex [ring_size $size] 0]
        foreach net [list $left $gate $right] {
            if {$net in {vdd vss}} continue
            latch_widen spans $net [expr {$x - $reach}] [expr {$x + $reach}]
        }
    }
}

# Tracks for the nets in the order given, each on the lowest track whose
# nets keep 1.5 um clear of its span. Returns {net track ...} and the count.
proc latch_tracks {order spans} {
    set used {}
    set tracks [dict create]
    foreach net $order {
        if {![dict exists $spans $net]} continue
        lassign [dict get $spans $net] a b
        set k 0
        while 1 {
            set clear 1
            foreach {other span} [expr {$k < [llength $used] ? [lindex $used $k] : {}}] {
                lassign $span c d
                if {!($b + 1.5 < $c || $d + 1.5 < $a)} { set clear 0 }
            }
            if {$clear} break
            incr k
        }
        while {[llength $used] <= $k} { lappend used {} }
        lset used $k [concat [lindex $used $k] [list $net [list $a $b]]]
        dict set tracks $net $k
    }
    return [list $tracks [llength $used]]
}

# Draws a row with its outer ring edge at y_edge and its channel toward dir
# (+1 up). Returns the drops as {net x y}, the gaps' centres and the row's
# x extent.
proc latch_row {prefix placed y_edge dir} {
    global device_size latch_local
    set drops {}
    set gaps {}
    set pending ""
    set x_low 1e9
    set x_high -1e9
    set height 0.0
    foreach entry $placed {
        if {[lindex $entry 0] eq "gap"} {
            lappend gaps [lindex $entry 2]
            if {$pending ne ""} { lappend drops [concat [lrange $pending 0 2] strip] }
            set pending ""
            continue
        }
        lassign $entry name size left gate right x
        lassign $device_size($size) kind w l
        lassign [ring_size $size] ring_x ring_y
        set body [expr {[string match pfet* $kind] ? "vdd" : "vss"}]
        set y [expr {$y_edge + $dir * $ring_y}]
        set dev [device ${prefix}$name $kind 0 $x $y w $w l $l nf 1]
        set x_low  [expr {min($x_low, $x - $ring_x)}]
        set x_high [expr {max($x_high, $x + $ring_x)}]
        set height [expr {max($height, 2 * $ring_y)}]

        # gate bars padded, the channel one jogged to a line beside the strips
        set half [expr {max([dict get $dev half_bar], 0.18)}]
        foreach bar {top bottom} {
            lassign [dict get $dev $bar] bx by
            rect metal1 [expr {$bx - $half}] [expr {$by - 0.13}] [expr {$bx + $half}] [expr {$by + 0.13}]
        }
        lassign [dict get $dev [expr {$dir > 0 ? "top" : "bottom"}]] gx gy
        set side [expr {abs($x) < 0.01 ? $dir : ($x > 0 ? 1 : -1)}]
        set line_x [expr {$gx + $side * ($l / 2.0 + 0.645)}]
        rect metal1 [expr {min($gx, $line_x) - 0.18}] [expr {$gy - 0.13}] \
            [expr {max($gx, $line_x) + 0.18}] [expr {$gy + 0.13}]
        lappend drops [list $gate $line_x $gy gate]

        # strips: supply to the ring, facing strips of one net by a jumper
        set strip_y [expr {$y + $dir * ($w / 2.0 - 0.18)}]
        foreach net [list $left $right] end {-1 1} {
            set strip_x [expr {$x + $end * ($l / 2.0 + 0.145)}]
            if {$end < 0 && $pending ne ""} {
                lassign $pending other other_x other_y other_mid other_w
                if {$other eq $net} {
                    set jumper_y [expr {$w < $other_w ? $y : $other_mid}]
                    # level with the drop's pad where a mid-height jumper would leave a notch under it
                    set pad_low [expr {$w / 2.0 - 0.36}]
                    if {$w == $other_w && $pad_low > 0.13 && $pad_low < 0.27} {
                        set jumper_y $strip_y
                    }
                    rect metal1 $other_x [expr {$jumper_y - 0.13}] $strip_x [expr {$jumper_y + 0.13}]
                    if {$net ni $latch_local} {
                        if {abs($other_x) < abs($strip_x)} {
                            lappend drops [list $net $other_x $other_y strip]
                        } else {
                            lappend drops [list $net $strip_x $strip_y strip]
                        }
                    }
                    set pending ""
                    continue
                }
                lappend drops [concat [lrange $pending 0 2] strip]
                set pending ""
            }
            if {$net eq $body} {
                rect locali $strip_x [expr {$y - 0.085}] [expr {$x + $end * ($ring_x - 0.085)}] [expr {$y + 0.085}]
            } elseif {$end > 0} {
                set pending [list $net $strip_x $strip_y $y $w]
            } else {
                lappend drops [list $net $strip_x $strip_y strip]
            }
        }

        # ring to the rail
        via 0 1 $x [expr {$y_edge + $dir * 0.085}]
    }
    if {$pending ne ""} { lappend drops [concat [lrange $pending 0 2] strip] }
    set rail_y [expr {$y_edge + $dir * 0.085}]
    rect metal1 $x_low [expr {$rail_y - 0.13}] $x_high [expr {$rail_y + 0.13}]
    if {[string match p* $prefix]} {
        rect nwell [expr {$x_low - 0.445}] [expr {$y_edge - $dir * 0.445}] \
            [expr {$x_high + 0.445}] [expr {$y_edge + $dir * ($height + 0.445)}]
    }
    return [list $drops $gaps [list $x_low $x_high] $height]
}

proc latch_height {placed} {
    set height 0.0
    foreach entry $placed {
        if {[lindex $entry 0] eq "gap"} continue
        set height [expr {max($height, 2 * [lindex [ring_size [lindex $entry 1]] 1])}]
    }
    return $height
}

# Drops a channel's terminals and draws its tracks. Every met2 drop is kept
# in a list, and two of different nets that would touch stop the script.
proc latch_channel {drops tracks base extra} {
    global latch_met2 track_pitch
    set xs [dict create]
    foreach drop $drops {
        lassign $drop net x y kind
        if {$net in {vdd vss}} { error "supply strip $net at $x left undropped" }
        set track_y [expr {$base + [dict get $tracks $net] * $track_pitch}]
        drop $x $y $track_y 1 [expr {$kind eq "strip"}]
        lappend latch_met2 [list $net $x [expr {min($y, $track_y)}] [expr {max($y, $track_y)}]]
        dict lappend xs $net $x
    }
    foreach {net x} $extra { dict lappend xs $net $x }
    set ends [dict create]
    dict for {net list} $xs {
        set track_y [expr {$base + [dict get $tracks $net] * $track_pitch}]
        set x1 [tcl::mathfunc::min {*}$list]
        set x2 [tcl::mathfunc::max {*}$list]
        if {$x2 - $x1 < 0.8} { set x1 [expr {$x2 - 0.8}] }
        route metal3 0.4 $x1 $track_y $x2 $track_y
        dict set ends $net [list $x1 $x2 $track_y]
    }
    return $ends
}

begin latch
set latch_met2 {}
# Terminal lines of a row: {net x} for every gate line and strip
proc latch_lines {placed} {
    global device_size
    set lines {}
    foreach entry $placed {
        if {[lindex $entry 0] eq "gap"} continue
        lassign $entry name size left gate right x
        set l [lindex $device_size($size) 2]
        set side [expr {$x > 0.01 ? 1 : -1}]
        lappend lines $gate [expr {$x + $side * ($l / 2.0 + 0.645)}] \
            $left [expr {$x - $l / 2.0 - 0.145}] $right [expr {$x + $l / 2.0 + 0.145}]
    }
    return $lines
}

# The PMOS rows are spread until no terminal line of theirs lies on one of
# a different net in the NMOS row of their channel, so that drops from the
# two sides never meet. decp and decn take the tracks next to the PMOS
# rows, so their PMOS drops are short and pass no other track.
proc latch_spread {lower upper axis_lower axis_upper} {
    set placed_lower [latch_columns $lower $axis_lower]
    for {set k 0} {$k < 80} {incr k} {
        set spread [expr {$k * 0.025}]
        set placed_upper [latch_columns $upper $axis_upper $spread]
        set clash 0
        foreach {net x} [latch_lines $placed_lower] {
            foreach {other u} [latch_lines $placed_upper] {
                if {$net eq $other || $net in {vdd vss} || $other in {vdd vss} || abs($x - $u) >= 0.45} continue
                if {$other in {decp decn} && $net ni {decp decn}} continue
                incr clash
            }
        }
        if {$clash == 0} { return [list $placed_lower $placed_upper] }
        if {![info exists best] || $clash < [lindex $best 0]} { set best [list $clash $spread $placed_upper] }
    }
    puts "latch spread [lindex $best 1] leaves [lindex $best 0] lines shared"
    return [list $placed_lower [lindex $best 2]]
}
lassign [latch_spread $latch_n1 $latch_p1 $latch_axis(n1) $latch_axis(p1)] placed_n1 placed_p1
lassign [latch_spread $latch_n2 $latch_p2 $latch_axis(n2) $latch_axis(p2)] placed_n2 placed_p2

# tracks, the nets of the lower rows first
set spans [dict create]
latch_spans $placed_n1 spans
latch_spans $placed_p1 spans
set gaps [lmap e $placed_p1 {expr {[lindex $e 0] eq "gap" ? [lindex $e 2] : [continue]}}]
latch_widen spans decp [lindex $gaps 0] [lindex $gaps 0]
latch_widen spans decn [lindex $gaps 1] [lindex $gaps 1]
# midp and midn lie between az and azb, both driven and still when fire
# rises, with the latch inputs between them. With foot beside midp and fire
# beside midn, the two edges of fire coupled 1.1 fF more into midn than into
# midp and moved the offset by -5 ns. A weakly held neighbour such as vbias
# counts as less load than a driven one, so vbias is kept off the mid
# tracks as well. decp and decn take the top tracks, since
# they rise from there through the PMOS row. Two tracks are left empty
# under them, because decp's coupling to a track below outweighs decn's
# to the row above.
lassign [latch_tracks {foot vbias az midp latchp latchn midn azb fire pbias} $spans] tracks1 count1
dict set tracks1 decp [incr count1 2]
dict set tracks1 decn [incr count1]
incr count1
set spans [dict create]
latch_spans $placed_p2 spans
latch_spans $placed_n2 spans
set gaps [lmap e $placed_p2 {expr {[lindex $e 0] eq "gap" ? [lindex $e 2] : [continue]}}]
latch_widen spans decp [lindex $gaps 0] [lindex $gaps 0]
latch_widen spans decn [lindex $gaps 1] [lindex $gaps 1]
lassign [latch_tracks {decp decn setp setn q qb idle done1 done2 done3 done4 decided decision} $spans] tracks2 count2

# rows and channels from the bottom
set n1_edge 0.0
set base1   [expr {[latch_height $placed_n1] + 0.9}]
set p1_edge [expr {$base1 + ($count1 - 1) * $track_pitch + 0.9 + [latch_height $placed_p1]}]
set p2_edge [expr {$p1_edge + 0.47}]
set base2   [expr {$p2_edge + [latch_height $placed_p2] + 0.9}]
set n2_edge [expr {$base2 + ($count2 - 1) * $track_pitch + 0.9 + [latch_height $placed_n2]}]

lassign [latch_row n1_ $placed_n1 $n1_edge 1]  drops_n1 - extent_n1
lassign [latch_row p1_ $placed_p1 $p1_edge -1] drops_p1 gaps_p1 extent_p1
lassign [latch_row p2_ $placed_p2 $p2_edge 1]  drops_p2 gaps_p2 extent_p2
lassign [latch_row n2_ $placed_n2 $n2_edge -1] drops_n2 - extent_n2

# decp and decn rise from the first channel to the second through the gaps
# of the PMOS rows, and cross along the shared vdd rail
set rail_gap [expr {$p1_edge + 0.235}]
set extra1 {}
set extra2 {}
foreach net {decp decn} g1 $gaps_p1 g2 $gaps_p2 {
    set y1 [expr {$base1 + [dict get $tracks1 $net] * $track_pitch}]
    set y2 [expr {$base2 + [dict get $tracks2 $net] * $track_pitch}]
    via 2 3 $g1 $y1
    via 2 3 $g2 $y2
    route metal2 0.2 $g1 $y1 $g1 $rail_gap $g2 $rail_gap $g2 $y2
    lappend latch_met2 [list $net $g1 $y1 $rail_gap] [list $net $g2 $rail_gap $y2]
    lappend extra1 $net $g1
    lappend extra2 $net $g2
}

# coupling capacitors under the first row, top plates inward, reached in met4
set cap_half [expr {$comparator_coupling_cap / 2.0}]
set cap_y [expr {-$cap_half - 2.2}]
set cap_x [expr {$cap_half + 1.6}]
set latch_pins [dict create]
foreach name {xccp xccn} top {latchp latchn} bottom {outp outn} side {-1 1} {
    set x [expr {$side * $cap_x}]
    device $name cap_mim_m3_1 [expr {$side < 0 ? "h" : "0"}] $x $cap_y \
        w $comparator_coupling_cap l $comparator_coupling_cap
    set top_x [expr {$x - $side * 0.73}]
    set track_y [expr {$base1 + [dict get $tracks1 $top] * $track_pitch}]
    route metal4 0.4 $top_x $cap_y $top_x $track_y
    box [at [expr {$top_x - 0.16}]] [at [expr {$track_y - 0.16}]] [at [expr {$top_x + 0.16}]] [at [expr {$track_y + 0.16}]]
    sky130::via3_draw
    lappend extra1 $top $top_x
    dict set latch_pins $bottom [list [expr {$x + $side * ($cap_half + 0.67)}] [expr {$cap_y - $cap_half + 0.5}]]
}

set ends1 [latch_channel [concat $drops_n1 $drops_p1] $tracks1 $base1 $extra1]
set ends2 [latch_channel [concat $drops_p2 $drops_n2] $tracks2 $base2 $extra2]

foreach a $latch_met2 {
    lassign $a net x y1 y2
    foreach b $latch_met2 {
        lassign $b other u v1 v2
        if {$net ne $other && abs($x - $u) < 0.4 && !($y2 + 0.3 < $v1 || $v2 + 0.3 < $y1)} {
            error "met2 of $net and $other meet near x = $x: $a / $b"
        }
    }
}

# supplies: the PMOS rails joined into one and reached at the right edge,
# the NMOS rails by a column there
set x_low  [tcl::mathfunc::min {*}[lmap e [list $extent_n1 $extent_p1 $extent_p2 $extent_n2] {lindex $e 0}]]
set x_high [tcl::mathfunc::max {*}[lmap e [list $extent_n1 $extent_p1 $extent_p2 $extent_n2] {lindex $e 1}]]
set vss_x [expr {$x_high + 0.8}]
set vdd_x [expr {$x_high + 1.6}]
rect metal1 [expr {min([lindex $extent_p1 0], [lindex $extent_p2 0])}] [expr {$p1_edge - 0.215}] \
    [expr {$vdd_x + 0.2}] [expr {$p2_edge + 0.215}]
via 1 2 $vdd_x $rail_gap
dict set latch_pins vdd [list $vdd_x $rail_gap]
foreach y [list [expr {$n1_edge + 0.085}] [expr {$n2_edge - 0.085}]] extent [list $extent_n1 $extent_n2] {
    rect metal1 [lindex $extent 1] [expr {$y - 0.13}] [expr {$vss_x + 0.2}] [expr {$y + 0.13}]
    via 1 2 $vss_x $y
}
route metal2 0.4 $vss_x [expr {$n1_edge + 0.085}] $vss_x [expr {$n2_edge - 0.085}]
dict set latch_pins vss [list $vss_x [expr {$n1_edge + 0.085}]]

# inputs at the left end of their tracks, outputs at the right end
foreach {net ends} [list pbias $ends1 az $ends1 fire $ends1 decision $ends2 decided $ends2] {
    lassign [dict get $ends $net] x1 x2 y
    dict set latch_pins $net [list [expr {$net in {decision decided} ? $x2 : $x1}] $y]
}
set index 0
foreach net {vdd vss outp outn pbias az fire decision decided} {
    set layer [dict get {vdd metal2 vss metal2 outp metal4 outn metal4 pbias metal3 az metal3 fire metal3 decision metal3 decided metal3} $net]
    pin $net $layer {*}[dict get $latch_pins $net] [incr index]
}
puts "latch tracks: $count1 and $count2, height [format %.1f $n2_edge]"
select top cell
lassign [lmap v [box values] {expr {$v / 200.0}}] latch_x1 latch_y1 latch_x2 latch_y2
finish

# PMOS row length, from a trial placement in a cell of its own
begin row_probe
mos_row probe_ $comparator_p_row 0.0 1
select top cell
set p_row_length [expr {[lindex [box values] 2] / 200.0}]

begin comparator
cellname delete row_probe

# The sinks face their drains, and vss lies between outp and outn in the
# drain channel
lassign [row_channels $comparator_n_row $comparator_p_row {outp vss outn} 1.5] tracks row_p_y block_top edge

# The output nodes meet on one axis under the quad: the sink drains face
# each other on it, the load snakes bring their outputs to it from the
# left, and the latch below is centred on it, so that its coupling
# capacitors lie just under the sinks. The axis is as far right as the
# latch can reach without meeting the core capacitor.
set axis [expr {$p_row_length - 10.0}]
lassign [ring_size preamp_load] sink_ring_x sink_ring_y
set sink_start [expr {$axis - 2 * $sink_ring_x - 0.235}]

set terminals_p [mos_row p_ $comparator_p_row $row_p_y 1 0.0]
set terminals_n [mos_row n_ $comparator_n_row 0.0 -1 $sink_start]
set sets [list $terminals_n n_drain n_gate $terminals_p p_drain p_gate]
lassign [wire_channels $sets $tracks {vdd vss p n pbias} $block_top \
    {p vss outp outn vdd pbias} {p n} {vss pbias}] comparator_pins channel_ends

# The core places the comparator by the edge of its spines, since the
# latch reaches past them below the preamp.
select top cell
lassign [lmap v [box values] {expr {$v / 200.0}}] - - comparator_x2 comparator_y2

# ----------------------------------------------------------------------------
# Load snakes
# ----------------------------------------------------------------------------
# Two snakes turned on their side, left of the sinks, one above the other.
# Their outputs face each other at mid-height, and their common ends lie at
# the outer corners, joined by a met4 line down to the sink gate track.

lassign $comparator_load_res res_w res_l res_folds
lassign [snake_half xrloadp $res_w $res_l $res_folds] res_hx res_hy

set res_right [expr {$sink_start - 1.0}]
set res_x [expr {$res_right - $res_hy}]
set end_x [expr {$res_right - 1.645}]
set tap_x [expr {$res_right - 0.5}]
set load_ends [dict create]
foreach name {xrloadn xrloadp} side {1 -1} low {outn common} high {common outp} {
    set y [expr {$side * ($res_hx + 0.3)}]
    device $name res_high_po_0p35 270 $res_x $y w $res_w l $res_l nx $res_folds snake 1
    foreach net [list $low $high] end {-1 1} {
        set ey [expr {$y + $end * ($res_hx - 0.74)}]
        via 0 1 $end_x $ey
        dict lappend load_ends $net [list $end_x $ey]
    }
    via 0 1 $tap_x [expr {$y - $res_hx}]
    dict lappend load_ends vss [list $tap_x [expr {$y - $res_hx}]]
}
set pair_left [expr {$res_right - 2 * $res_hy}]

# guard taps to the source strip of xmloadp
lassign [lindex [dict get $load_ends vss] 0] tx ty_high
lassign [lindex [dict get $load_ends vss] 1] tx ty_low
set vss_strip [expr {$sink_start + $sink_ring_x - [lindex $device_size(preamp_load) 2] / 2.0 - 0.145}]
rect metal1 [expr {$tx - 0.13}] $ty_low [expr {$tx + 0.13}] $ty_high
rect metal1 [expr {$tx - 0.13}] [expr {$ty_high - 0.13}] [expr {$vss_strip + 0.115}] [expr {$ty_high + 0.13}]

# sink drains: top end in the channel, bottom end down to the capacitors
foreach terminal $terminals_n {
    lassign $terminal net x y
    if {$net in {outp outn}} { dict set sink_drain $net [list $x [expr {-$y}]] }
}

# load outputs to the drain strips at mid-height. outn crosses outp's
# strip, so outp's run goes on past its own end by as much.
set run_offset [expr {[lindex [dict get $sink_drain outn] 0] - [lindex [dict get $sink_drain outp] 0]}]
foreach net {outp outn} {
    lassign [lindex [dict get $load_ends $net] 0] x y
    lassign [dict get $sink_drain $net] sx -
    via 1 3 $x $y
    via 1 3 $sx $y
    set start [expr {$net eq "outp" ? $x - $run_offset : $x}]
    route metal3 0.4 $start $y $sx $y
}

# common ends down to the gate track, which runs on left past the snakes
set gate_track [dict get $tracks n_gate common]
set common_x [expr {$end_x}]
set common_top [lindex [lindex [dict get $load_ends common] 0] 1]
# stacked vias carry a met3 pad for the area rule
foreach end [dict get $load_ends common] {
    lassign $end x y
    via 1 4 $x $y
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}
route metal4 0.4 $common_x $common_top $common_x $gate_track
via 3 4 $common_x $gate_track
set common_left [expr {$pair_left - 1.5}]
route metal3 0.4 $common_left $gate_track [lindex [dict get $channel_ends common] 0] $gate_track

# ----------------------------------------------------------------------------
# Latch under the sinks
# ----------------------------------------------------------------------------
# The latch is flipped so that its coupling capacitors face the sinks.
# Between them run the supply and bias lines to the latch, 1.5 um clear of
# the capacitors (capm.11).

set line_vss   [expr {$gate_track - 0.75}]
set line_vdd   [expr {$line_vss - 0.75}]
set line_pbias [expr {$line_vdd - 0.75}]
set latch_top  [expr {$line_pbias - 1.9}]
set latch_at [list [expr {$axis - ($latch_x1 + $latch_x2) / 2.0}] [expr {$latch_top + $latch_y1}]]
box 0 0 0 0
getcell latch v child 0 0 parent {*}[lmap v $latch_at {at $v}]
identify xlatch
proc latch_pin {name} {
    global latch_pins latch_at
    lassign [dict get $latch_pins $name] x y
    return [list [expr {[lindex $latch_at 0] + $x}] [expr {[lindex $latch_at 1] - $y}]]
}

# Coupling capacitors: each sink drain straight down, then out to its
# capacitor's plate strip, the two halves mirrored about the axis.
set split_y [expr {$latch_top + 0.7}]
foreach net {outp outn} {
    lassign [dict get $sink_drain $net] x y
    lassign [latch_pin $net] strip strip_y
    drop $x $y $y 1 1
    via 3 4 $x $y
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    route metal4 0.4 $x $y $x $split_y $strip $split_y $strip $strip_y
}
puts [format "outp and outn from the sinks to the capacitors: %.1f and %.1f um" \
    {*}[lmap net {outp outn} {
        lassign [dict get $sink_drain $net] x y
        lassign [latch_pin $net] strip strip_y
        expr {$y - $strip_y + abs($x - $strip)}
    }]]

# supplies from their spines to the right edge of the latch
foreach net {vss vdd} line [list $line_vss $line_vdd] {
    lassign [dict get $comparator_pins $net] spine pin_y
    lassign [latch_pin $net] x y
    route metal2 0.3 $spine $pin_y $spine $line
    via 2 3 $spine $line
    via 2 3 $x $line
    route metal3 0.4 $spine $line $x $line
    route metal2 0.3 $x $line $x $y
}

# pbias to the left end of the latch's own track, and on to the reference
lassign [dict get $comparator_pins pbias] spine pin_y
lassign [latch_pin pbias] pbias_x pbias_y
route metal2 0.3 $spine $pin_y $spine $line_pbias
via 2 3 $spine $line_pbias
route metal3 0.4 $spine $line_pbias $pbias_x $line_pbias $pbias_x $pbias_y

# ----------------------------------------------------------------------------
# Reference resistor and damping capacitor
# ----------------------------------------------------------------------------
# The reference snake stands left of the latch with its ends on top, under
# the pbias and vss lines. The damping capacitor is under the latch, its
# plate reached in met4 down the left edge and its strip from the latch's
# vss column.

lassign $comparator_ref_res w l folds
lassign [snake_half xrref $w $l $folds] ref_hx ref_hy
set ref_x [expr {$pair_left + $ref_hx}]
set ref_y [expr {$latch_top - $ref_hy}]
device xrref res_high_po_0p35 v $ref_x $ref_y w $w l $l nx $folds snake 1
set ref_end_y [expr {$ref_y + $ref_hy - 1.645}]
set ref_pbias [expr {$ref_x - ($ref_hx - 0.74)}]
set ref_vss   [expr {$ref_x + ($ref_hx - 0.74)}]
set ref_tap   [list [expr {$ref_x - $ref_hx}] [expr {$ref_y + $ref_hy - 0.5}]]
if {$ref_x + $ref_hx > $pbias_x - 1.0} {
    error "the reference snake reaches the latch"
}
via 0 1 $ref_pbias $ref_end_y
drop $ref_pbias $ref_end_y $line_pbias
via 0 1 $ref_vss $ref_end_y
drop $ref_vss $ref_end_y $line_vss
via 0 1 {*}$ref_tap
drop {*}$ref_tap $line_vss
route metal3 0.4 $ref_pbias $line_pbias $pbias_x $line_pbias
route metal3 0.4 [lindex $ref_tap 0] $line_vss $ref_vss $line_vss
# vss line from the reference end rightwards to the vss spine
lassign [dict get $comparator_pins vss] vss_spine -
route metal3 0.4 $ref_vss $line_vss $vss_spine $line_vss

set common_half [expr {$comparator_common_cap / 2.0}]
set latch_bottom [expr {$latch_top - ($latch_y2 - $latch_y1)}]
set line_bottom [expr {min($latch_bottom, $ref_y - $ref_hy) - 0.8}]
set cap_center_x [expr {$pair_left + $common_half + 0.73}]
set cap_center_y [expr {$line_bottom - 1.6 - $common_half}]
device xcommon cap_mim_m3_1 0 $cap_center_x $cap_center_y w $comparator_common_cap l $comparator_common_cap
route metal4 0.4 $common_left $gate_track $common_left $cap_center_y [expr {$cap_center_x - 0.73}] $cap_center_y
via 3 4 $common_left $gate_track
set cap_strip [expr {$cap_center_x + $common_half + 0.67}]
drop $cap_strip $cap_center_y $line_bottom 4
lassign [latch_pin vss] vss_column -
route metal2 0.4 $vss_column [expr {$latch_bottom + 0.3}] $vss_column $line_bottom
via 2 3 $vss_column $line_bottom
route metal3 0.4 $cap_strip $line_bottom $vss_column $line_bottom

foreach net {az fire decision decided} {
    dict set comparator_pins $net [latch_pin $net]
}

set index 0
foreach {net layer} {vdd metal2 vss metal2 p metal2 n metal2 az metal3 fire metal3 decision metal3 decided metal3} {
    pin $net $layer {*}[dict get $comparator_pins $net] [incr index]
}
select top cell
lassign [lmap v [box values] {expr {$v / 200.0}}] comparator_x1 comparator_y1 - -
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
# P's tracks lie next to their rows, with N as their only neighbour, since
# every other net beside them would add to Cp
lassign [row_channels $bridge_n_row $bridge_p_row {p n}] tracks bridge_row_p_y bridge_top bridge_bottom
set sets [list \
    [mos_row "" $bridge_n_row 0.0 -1] n_drain n_gate \
    [mos_row "" $bridge_p_row $bridge_row_p_y 1] p_drain p_gate]
set ports {top vref vdd vss p n}
lassign [wire_channels $sets $tracks $ports $bridge_top $ports {p n}] bridge_pins bridge_ends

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
# Ready delay section
# ----------------------------------------------------------------------------
# Inverter, resistor snake and capacitor, with the supply buses and the
# in/out column at the left edge. Sections stack at section_pitch, set by
# the resistor's height: the out stub at the bottom meets the in stub of
# the section below.

set section_vss   -7.0
set section_vdd   -6.3
set section_chain -5.6

begin section
lassign $section_res res_w res_l res_folds
set res [device xr res_high_po_0p69 0 0 0 w $res_w l $res_l nx $res_folds snake 1]
set res_half [expr {[lindex [cellname list property [dict get $res cell] FIXED_BBOX] 3] / 200.0}]
set section_pitch [expr {max(15.0, 2 * $res_half + 0.7)}]
set section_half  [expr {$section_pitch / 2.0}]
set cap_x [expr {$section_cap / 2.0 + 3.3}]
device xc cap_mim_m3_1 0 $cap_x 0 w $section_cap l $section_cap
lassign $device_size(section_n) kind w l
set inv_n [device xn $kind 0 -3.4 -3.0 w $w l $l nf 1]
lassign $device_size(section_p) kind w l
set inv_p [device xp $kind 0 -3.4 3.0 w $w l $l nf 1]

# buses and chain column
route metal2 0.4 $section_vss -$section_half $section_vss $section_half
route metal2 0.4 $section_vdd -$section_half $section_vdd $section_half

# input to both gates
lassign [dict get $inv_n top] gx gy_n
lassign [dict get $inv_p bottom] gx gy_p
foreach gy [list $gy_n $gy_p] {
    rect metal1 [expr {$gx - 0.18}] [expr {$gy - 0.13}] [expr {$gx + 0.18}] [expr {$gy + 0.13}]
}
foreach dev [list $inv_n $inv_p] bar {bottom top} {
    lassign [dict get $dev $bar] bx by
    rect metal1 [expr {$bx - 0.18}] [expr {$by - 0.13}] [expr {$bx + 0.18}] [expr {$by + 0.13}]
}
route metal1 0.2 $gx $gy_n $gx $gy_p
route metal1 0.26 $gx 0 $section_chain 0
via 1 2 $section_chain 0
route metal2 0.3 $section_chain 0 $section_chain $section_half

# resistor ends: contact low on the end, via above it
set end_y   [expr {-$res_half + 1.27}]
set end_via [expr {-$res_half + 2.47}]
foreach x {-0.585 0.585} {
    via 0 1 $x $end_y
    rect metal1 [expr {$x - 0.13}] [expr {$end_y - 0.16}] [expr {$x + 0.13}] [expr {$end_via + 0.16}]
}

# drains and the resistor's driven end
set drain_x [lindex [dict get $inv_n right] 0]
foreach dev [list $inv_n $inv_p] {
    lassign [dict get $dev right] x y
    box [at [expr {$x - 0.13}]] [at [expr {$y - 0.13}]] [at [expr {$x + 0.13}]] [at [expr {$y + 0.13}]]
    paint via1
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
}
via 1 2 -0.585 $end_via
route metal2 0.26 -0.585 $end_via $drain_x $end_via $drain_x [lindex [dict get $inv_p right] 1]

# output: capacitor top in met4, and down the chain column
via 1 4 0.585 $end_via
rect metal3 0.385 [expr {$end_via - 0.3}] 0.785 [expr {$end_via + 0.3}]
set cap_top_x [expr {$cap_x - 0.73}]
# below the plate edge, clear of the wide top contact
set cap_low [expr {-$section_cap / 2.0 - 0.9}]
route metal4 0.4 0.585 $end_via 0.585 $cap_low $cap_top_x $cap_low $cap_top_x 0
set out_y [expr {-$section_half + 0.5}]
route metal2 0.26 0.585 $end_via 0.585 $out_y $section_chain $out_y $section_chain -$section_half

# sources to the rings, rings to the buses
foreach dev [list $inv_n $inv_p] bus [list $section_vss $section_vdd] {
    lassign [dict get $dev left] sx sy
    set ring_x [expr {[lindex [dict get $dev centre] 0] - [lindex [dict get $dev ring] 0]}]
    via 0 1 $ring_x $sy
    route metal1 0.26 $sx $sy $bus $sy
    via 1 2 $bus $sy
}

# resistor guard ring and capacitor bottom plate to vss
set ground_y [expr {$res_half - 1.2}]
set plate_x [expr {$cap_x + $section_cap / 2.0 + 0.67}]
via 1 3 $plate_x 3.5
route metal1 0.26 $plate_x 3.5 $plate_x $ground_y $section_vss $ground_y
foreach x {-1.495 1.495} {
    via 0 1 $x $ground_y
}
via 1 2 $section_vss $ground_y

pin in  metal2 $section_chain [expr {$section_half - 0.2}] 1
pin out metal2 $section_chain [expr {-$section_half + 0.2}] 2
pin vdd metal2 $section_vdd 0 3
pin vss metal2 $section_vss 0 4
finish

# ----------------------------------------------------------------------------
# Core
# ----------------------------------------------------------------------------
# The capacitor sits at the bottom with P leaving at the top centre. The
# bridge switches are above it, left of the plate risers, with the logic
# rows to their left and the ready sections left of the capacitor. The
# source row is above them with its output cascode (top) at the right end,
# over the bridge's top spine. The comparator is mirrored and placed right
# of the capacitor, so that its spines and ports face the plates.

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
# P and N rise beside the comparator and turn in at the height of their
# own tracks, in met4 over nothing but the plates' own wiring. P crosses
# over the N strip and turns in above N, which needs the p spine further in.

lassign [comparator_pin p] p_x p_y
lassign [comparator_pin n] n_x n_y
if {$p_x < $n_x} {
    error "the p spine must lie right of the n spine"
}
lassign $core_pin(p) x y
route metal4 0.4 $x $y $x [expr {$cap_top + 3.0}] $riser_p [expr {$cap_top + 3.0}] \
    $riser_p $p_y $p_x $p_y
lassign $core_pin(n_right) x y
route metal4 0.4 $x $y $x [expr {$cap_top + 1.5}] $riser_n [expr {$cap_top + 1.5}] \
    $riser_n $n_y $n_x $n_y
foreach {x y} [list $p_x $p_y $n_x $n_y] {
    via 2 4 $x $y
    rect metal3 [expr {$x - 0.3}] [expr {$y - 0.2}] [expr {$x + 0.3}] [expr {$y + 0.2}]
}

# ----------------------------------------------------------------------------
# Bridge to the plates and top
# ----------------------------------------------------------------------------
# P joins its riser in met4, and N passes under it in met3 to its own.
# top drops from the source's output cascode to the bridge in met3.

lassign $bridge_pin(p) x y
via 2 4 $x $y
rect metal3 [expr {$x - 0.3}] [expr {$y - 0.2}] [expr {$x + 0.3}] [expr {$y + 0.2}]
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
# Bridge logic
# ----------------------------------------------------------------------------
# Two rows of kit cells left of the switches with a channel between them.
# Every pin takes a contact and a via, and a met2 line into the channel,
# up from the lower row and down from the upper one, to its net's met3
# track. Nets to the switch gates run on past the rows into a column of
# their own, then in met3 along the bridge's own gate track. Where pins of
# the two rows share a column, the lower row's track must be the lower.

proc kit_width {cell} {
    global kit_mag
    set file [open $kit_mag/sky130_fd_sc_hd__$cell.mag]
    regexp {FIXED_BBOX 0 0 (\d+)} [read $file] -> width
    close $file
    return [expr {$width / 200.0}]
}

# Places a row from x y and returns the origin and cell of each instance.
proc kit_row {x y entries} {
    set placed [dict create]
    foreach {instance cell} $entries {
        box 0 0 0 0
        getcell sky130_fd_sc_hd__$cell child 0 0 parent [at $x] [at $y]
        if {$instance ne "-"} {
            identify $instance
            dict set placed $instance [list $x $y $cell]
        }
        set x [expr {$x + [kit_width $cell]}]
    }
    return $placed
}

# Bare mcon: the met1 drawn around it sets the enclosure, narrow across
# the row so that neighbouring pins keep their spacing.
proc contact {x y} {
    box [at [expr {$x - 0.085}]] [at [expr {$y - 0.085}]] [at [expr {$x + 0.085}]] [at [expr {$y + 0.085}]]
    paint mcon
}

# Contact, met1 and via1 on a pin. The via sits beside the contact, offset
# by dir (+1 up, -1 down), since Magic splits a via1 drawn over an mcon.
# Returns the via.
proc kit_pin {instance pin dir} {
    global logic_cells kit_pins
    lassign [dict get $logic_cells $instance] ox oy cell
    lassign [dict get $kit_pins($cell) $pin] px py kind
    set x [expr {$ox + $px}]
    set y [expr {$oy + $py}]
    switch -- $kind {
        metal {
            set vx $x
            set vy $y
            rect metal1 [expr {$x - 0.155}] [expr {$y - 0.16}] [expr {$x + 0.145}] [expr {$y + 0.16}]
        }
        side {
            set vx [expr {$x + 0.35}]
            set vy $y
            contact $x $y
            rect metal1 [expr {$x - 0.145}] [expr {$y - 0.13}] [expr {$vx + 0.16}] [expr {$y + 0.13}]
        }
        default {
            set vx $x
            set vy [expr {$y + $dir * 0.3}]
            contact $x $y
            rect metal1 [expr {$x - 0.13}] [expr {min($y, $vy) - 0.16}] [expr {$x + 0.13}] [expr {max($y, $vy) + 0.16}]
        }
    }
    box [at [expr {$vx - 0.13}]] [at [expr {$vy - 0.13}]] [at [expr {$vx + 0.13}]] [at [expr {$vy + 0.13}]]
    paint via1
    if {$kind eq "side"} {
        rect metal2 [expr {$vx - 0.16}] [expr {$vy - 0.13}] [expr {$vx + 0.16}] [expr {$vy + 0.13}]
    } else {
        rect metal2 [expr {$vx - 0.13}] [expr {$vy - 0.16}] [expr {$vx + 0.13}] [expr {$vy + 0.16}]
    }
    return [list $vx $vy]
}

# rows and channel
set logic_row_gap  15.5
set logic_pitch    0.7
set logic_right    [expr {[lindex $bridge_at 0] - 11.0}]
set logic_y        [expr {$cap_top + 1.1}]
set logic_cells    [dict create]
set logic_length   0.0
foreach entries $logic_rows {
    set length 0.0
    foreach {instance cell} $entries { set length [expr {$length + [kit_width $cell]}] }
    set logic_length [expr {max($logic_length, $length)}]
}
set logic_left [expr {$logic_right - $logic_length}]
set row_y $logic_y
foreach entries $logic_rows {
    set logic_cells [dict merge $logic_cells [kit_row $logic_left $row_y $entries]]
    lappend logic_rails $row_y
    set row_y [expr {$row_y + $logic_row_gap}]
}
proc track_y {track} {
    global logic_y logic_pitch
    return [expr {$logic_y + 2.9 + $track * $logic_pitch}]
}

# columns right of the rows: vss, vdd, then one for each switch gate
set column_vss [expr {$logic_right + 0.6}]
set column_vdd [expr {$logic_right + 1.2}]
set column_x   [expr {$logic_right + 1.9}]
set column_pitch 0.75

# ready sections left of the capacitor, below the rows
set section_x [expr {$logic_left + 4.9}]
set section_top [expr {$logic_y - 0.6}]
for {set k 1} {$k <= 3} {incr k} {
    box 0 0 0 0
    getcell section child 0 0 parent [at $section_x] [at [expr {$section_top - ($k - 0.5) * $section_pitch}]]
    identify xsection$k
}
set section_bottom [expr {$section_top - 3 * $section_pitch}]
set hold_x     [expr {$section_x + $section_chain}]
set delayed3_x [expr {$section_x + $section_chain - 2.1}]

# ties to the rails
foreach {pin rail} $logic_ties {
    lassign [split $pin /] instance name
    lassign [dict get $logic_cells $instance] ox oy
    set dir [expr {$rail eq "vdd" ? 1 : -1}]
    lassign [kit_pin $instance $name $dir] vx vy
    set rail_y [expr {$oy + ($rail eq "vdd" ? 2.72 : 0.0)}]
    route metal2 0.2 $vx $vy $vx $rail_y
    via 1 2 $vx $rail_y
}

# nets
set pin_column [dict create]
set met3_runs {}
set wire_length [dict create]
set occupied [dict create]
foreach line [split [string trim $logic_nets] \n] {
    set pins [lassign [string trim $line] net track exit]
    set ty [track_y $track]
    set xs {}
    foreach pin $pins {
        lassign [split $pin /] instance name
        set row [expr {[lindex [dict get $logic_cells $instance] 1] > $logic_y ? 1 : 0}]
        lassign [kit_pin $instance $name [expr {$row ? -1 : 1}]] vx vy
        foreach {other} [dict keys $pin_column] {
            lassign $other ox orow
            lassign [dict get $pin_column $other] onet otrack
            if {$onet ne $net && $orow != $row && abs($ox - $vx) < 0.42} {
                set low [expr {$row ? $otrack : $track}]
                set high [expr {$row ? $track : $otrack}]
                if {$low >= $high} {
                    error "$net and $onet share the column at $vx: the lower row's track must be the lower"
                }
            }
        }
        dict set pin_column [list $vx $row] [list $net $track]
        route metal2 0.2 $vx $vy $vx $ty
        via 2 3 $vx $ty
        lappend xs $vx
        if {![dict exists $wire_length $net]} { dict set wire_length $net 0.0 }
        dict set wire_length $net [expr {[dict get $wire_length $net] + abs($ty - $vy)}]
    }

    switch -- $exit {
        bridge {
            set column [expr {$column_x + [lsearch $logic_columns $net] * $column_pitch}]
            lassign [dict get $bridge_ends $net] gx gy
            set gx [expr {$gx + [lindex $bridge_at 0]}]
            set gy [expr {$gy + [lindex $bridge_at 1]}]
            lappend xs $column
            route metal2 0.3 $column $ty $column $gy
            via 2 3 $column $ty
            via 2 3 $column $gy
            route metal3 0.3 $column $gy $gx $gy
            lappend met3_runs [list $net $gy $column $gx]
            dict set wire_length $net [expr {[dict get $wire_length $net] + abs($gy - $ty) + $gx - $column}]
            if {abs($gy - $ty) < 1.0} {
                rect metal3 [expr {$column - 0.19}] $gy [expr {$column + 0.19}] $ty
            }
        }
        section {
            set column [expr {$net eq "hold" ? $hold_x : $delayed3_x}]
            lappend xs $column
            via 2 3 $column $ty
        }
        port {
            set core_pin($net) [list [tcl::mathfunc::max {*}$xs] $ty]
        }
    }
    set x1 [tcl::mathfunc::min {*}$xs]
    set x2 [tcl::mathfunc::max {*}$xs]
    if {$x2 - $x1 < 0.8} { set x1 [expr {$x2 - 0.8}] }
    foreach span [dict get [dict merge [dict create $track {}] $occupied] $track] {
        lassign $span net_other a b
        if {!($b + 0.7 < $x1 || $x2 + 0.7 < $a)} {
            error "$net and $net_other overlap on track $track"
        }
    }
    dict lappend occupied $track [list $net $x1 $x2]
    # as tall as a via2 pad, so that pads of one net side by side leave no notch
    route metal3 0.34 $x1 $ty $x2 $ty
    lappend met3_runs [list $net $ty $x1 $x2]
    dict set wire_length $net [expr {[dict get $wire_length $net] + $x2 - $x1}]
    dict set logic_span $net [list $x1 $x2 $ty]
}

foreach run $met3_runs {
    lassign $run net y a b
    foreach other $met3_runs {
        lassign $other net_other y_other c d
        if {$net ne $net_other && abs($y - $y_other) < 0.69 && !($b + 0.7 < $c || $d + 0.7 < $a)} {
            error "met3 of $net and $net_other meet near y = $y"
        }
    }
}

# matched pairs, wire from the pins to the far end in um
foreach {first second} {s1_off s3_off s1_on s3_on q1 q2 t1_1 t2_1 t1_2 t2_2 t1_3 t2_3} {
    puts [format "wire %-6s %6.1f   %-6s %6.1f" $first [dict get $wire_length $first] \
        $second [dict get $wire_length $second]]
}

# sections: hold in at the top, delayed3 back from the bottom
lassign [dict get $logic_span hold] - - hold_y
route metal2 0.3 $hold_x $section_top $hold_x $hold_y
lassign [dict get $logic_span delayed3] - - delayed3_y
set out_y [expr {$section_bottom - 0.8}]
route metal2 0.3 $hold_x $section_bottom $hold_x $out_y $delayed3_x $out_y $delayed3_x $delayed3_y

# supplies: rails to the section buses on the left and to the bridge's
# vss and vdd tracks through the columns on the right
set bus_vss [expr {$section_x + $section_vss}]
set bus_vdd [expr {$section_x + $section_vdd}]
foreach bus [list $bus_vss $bus_vdd] {
    route metal2 0.4 $bus $section_top $bus [expr {$logic_y + ($bus == $bus_vss ? 0.0 : 2.72)}]
}
foreach y $logic_rails {
    set start [expr {$y == $logic_y ? $bus_vss : $logic_left}]
    route metal1 0.48 $start $y $column_vss $y
    set start [expr {$y == $logic_y ? $bus_vdd : $logic_left}]
    route metal1 0.48 $start [expr {$y + 2.72}] $column_vdd [expr {$y + 2.72}]
    foreach {bus_x rail_y} [list $column_vss $y $column_vdd [expr {$y + 2.72}]] {
        via 1 2 $bus_x $rail_y
    }
}
via 1 2 $bus_vss $logic_y
via 1 2 $bus_vdd [expr {$logic_y + 2.72}]
set bridge_vss_y [expr {[lindex $bridge_at 1] + [dict get $tracks n_drain vss]}]
set bridge_vdd_y [expr {[lindex $bridge_at 1] + [dict get $tracks p_drain vdd]}]
set top_rail [expr {[lindex $logic_rails end] + 2.72}]
route metal2 0.4 $column_vss $logic_y $column_vss [expr {max($bridge_vss_y, $top_rail - 2.72)}]
route metal2 0.4 $column_vdd [expr {$logic_y + 2.72}] $column_vdd [expr {max($bridge_vdd_y, $top_rail)}]
via 2 3 $column_vss $bridge_vss_y
via 2 3 $column_vdd $bridge_vdd_y
route metal3 0.4 $column_vss $bridge_vss_y [lindex $bridge_at 0] $bridge_vss_y
route metal3 0.4 $column_vdd $bridge_vdd_y [lindex $bridge_at 0] $bridge_vdd_y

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
    az       metal3
    fire     metal3
    pbias    metal1
    pcas     metal1
    vref     metal2
    decision metal3
    decided  metal3
    p        metal4
    n        metal4
    top      metal2
    pulse    metal3
    arm      metal3
    rst      metal3
    state1   metal3
    state0   metal3
    ready    metal3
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
