# ==============================================================================
# strongarm_latch.tcl    mirrored StrongARM latch with its SR latch
# ==============================================================================
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
#     layout/strongarm_latch.tcl, from the folder that takes strongarm_latch.gds

# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------
# Each row is given from its outer end to the centre line as the left half:
# {left right model w l {left_terminal gate right_terminal}}. The right half is
# its mirror image, with every net exchanged for its partner.
#
# The input pair and each cross-coupled pair stand side by side about the
# centre line, so that a gradient across the cell moves both halves alike.
# Their rows end in dummies of the same size, so that both devices of a pair
# see the same poly and diffusion around them. A dummy has gate, drain and
# source on its rail, so LVS drops it.
#
# The tail and the clock inverter are split into two parallel halves, one on
# each side, so that the clock and the tail node load sp and sn alike.

set pfet     sky130_fd_pr__pfet_01v8
set pfet_lvt sky130_fd_pr__pfet_01v8_lvt
set nfet     sky130_fd_pr__nfet_01v8

set rows [list \
    [list \
        [list mbp4  mqp2  $pfet 0.84 0.15 {vdd q qb}] \
        [list mbp3  mqp1  $pfet 0.84 0.15 {qb snb vdd}] \
        [list mbp2  mbp1  $pfet 1    0.15 {vdd sn snb}] \
        [list mcp_a mcp_b $pfet 0.75 0.15 {clkb clk vdd}] \
        [list mt_a  mt_b  $pfet 1    0.15 {vdd clkb tl}]] \
    [list \
        [list dummy_p1 dummy_p2 $pfet_lvt 5 0.6 {vdd vdd vdd}] \
        [list m1       m2       $pfet_lvt 5 0.6 {dp inp tl}]] \
    [list \
        [list dummy_p3 dummy_p4 $pfet 4 0.5 {vdd vdd vdd}] \
        [list m3       m4       $pfet 4 0.5 {sn sp dp}]] \
    [list \
        [list dummy_n1 dummy_n2 $nfet 1.5 0.3 {vss vss vss}] \
        [list m5       m6       $nfet 1.5 0.3 {sn sp vss}]] \
    [list \
        [list mbn4  mqn2  $nfet 0.84 0.15 {vss q nqb}] \
        [list mbn3  mqn1  $nfet 0.84 0.15 {nqb snb qb}] \
        [list mbn2  mbn1  $nfet 0.42 0.15 {snb sn vss}] \
        [list mr4   mr3   $nfet 0.42 0.15 {vss clkb sn}] \
        [list mr1   mr2   $nfet 0.42 0.15 {dp clkb vss}] \
        [list mci_a mci_b $nfet 0.42 0.15 {vss clk clkb}]] \
]

set partner {dp dn dn dp sp sn sn sp spb snb snb spb q qb qb q nq nqb nqb nq inp inn inn inp}

# Risers go up the left edge for the nets of the left half, up the right edge
# for their partners, up both edges for the rails and clocks, and up the
# centre line for the tail node.
set left_nets  {dp sn snb qb nqb inp}
set both_nets  {vdd vss clk clkb}
set centre_net tl

# Tracks in each channel, from the top. Partners nest about the rails, sp and
# sn innermost, so that each has a mirror image of the other's neighbours.
# clk and clkb take the outer tracks, next to q and qb at most, because a
# clock coupled more to one side of the latch than the other is an offset.
set track_order {clk nqb qb snb inp dp sn vdd vss tl sp dn inn spb q nq clkb}

# ------------------------------------------------------------------------------
# Pitches and widths (um)
# ------------------------------------------------------------------------------

set device_gap   0.6     ;# between device outlines in a row
set centre_gap   1.2     ;# room for the tail riser between m1 and m2
set track_pitch  0.5
set track_width  0.3
set stub_width   0.26
set via_size     0.26
set via_reach    0.19    ;# stub end past a track centre: half a via and met1 overlap
set track_reach  0.25    ;# track end past its outer via centre
set channel_edge 0.45    ;# device outline to the nearest track centre
set riser_pitch  0.6
set riser_gap    0.5     ;# widest row to the first riser
set tap_height   0.8
set tap_gap      0.8     ;# outer track to a tap strip
set well_gap     1.4     ;# between the n and p tap strips in the middle

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

proc on_grid {value} {
    return [expr {round($value / 0.005) * 0.005}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
    paint $layer
}

proc pin {name layer x1 y1 x2 y2 index} {
    box values [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
    label $name c $layer
    port make $index
}

proc mirror_net {net} {
    global partner
    if {[dict exists $partner $net]} { return [dict get $partner $net] }
    return $net
}

# ------------------------------------------------------------------------------
# Device cells
# ------------------------------------------------------------------------------
# Gate contact on top only, so gate stubs leave upward and source and drain
# stubs downward without crossing. No guard ring: the cell has its own taps.

box values 0 0 1um 1um
set per_um [lindex [box values] 2]

set device_cells [dict create]
proc device_cell {model w l} {
    global device_cells per_um
    set key "$model $w $l"
    if {[dict exists $device_cells $key]} { return [dict get $device_cells $key] }
    set name [magic::gencell_makecell sky130::$model w $w l $l nf 1 m 1 \
        guard 0 topc 1 botc 0]
    load $name
    select top cell
    set outline [box values]
    box values -100um -100um 100um 100um
    select area [expr {[string match *pfet* $model] ? "pdiffc" : "ndiffc"}]
    set contacts [select bbox]
    box values -100um -100um 100um 100um
    select area polycont
    set gate [select bbox]
    select clear
    set cell [dict create name $name]
    foreach {part values} [list outline $outline contacts $contacts gate $gate] {
        dict set cell $part [lmap value $values {expr {double($value) / $per_um}}]
    }
    dict set device_cells $key $cell
    return $cell
}

# ------------------------------------------------------------------------------
# Full rows, left to right
# ------------------------------------------------------------------------------

set placed_rows {}
foreach row $rows {
    set devices {}
    foreach entry $row {
        lassign $entry left_name right_name model w l terminals
        lappend devices [list $left_name $model $w $l $terminals]
    }
    foreach entry [lreverse $row] {
        lassign $entry left_name right_name model w l terminals
        lassign $terminals a g b
        lappend devices [list $right_name $model $w $l \
            [list [mirror_net $b] [mirror_net $g] [mirror_net $a]]]
    }
    lappend placed_rows $devices
}

# x of each device centre, symmetric about x = 0
set row_x {}
set half_width 0.0
foreach devices $placed_rows {
    set count [llength $devices]
    set gap [expr {[lsearch -index 0 $devices m1] >= 0 ? $centre_gap : $device_gap}]
    set xs {}
    set x [expr {$gap / 2}]
    for {set i [expr {$count / 2}]} {$i < $count} {incr i} {
        lassign [dict get [device_cell {*}[lrange [lindex $devices $i] 1 3]] outline] x1 y1 x2 y2
        set x [expr {$x - $x1}]
        lappend xs $x
        set x [expr {$x + $x2 + $device_gap}]
    }
    set half_width [expr {max($half_width, $x - $device_gap)}]
    lappend row_x [concat [lmap x [lreverse $xs] {expr {-$x}}] $xs]
}

# ------------------------------------------------------------------------------
# Terminals and channels
# ------------------------------------------------------------------------------
# Channel 2k lies above row k and takes its gates, channel 2k+1 lies below it
# and takes its sources and drains.

set channel_nets {}
for {set k 0} {$k < [llength $placed_rows]} {incr k} {
    set gates {}
    set diffusions {}
    foreach device [lindex $placed_rows $k] {
        lassign [lindex $device 4] a g b
        lappend gates $g
        lappend diffusions $a $b
    }
    foreach nets [list $gates $diffusions] {
        lappend channel_nets [lmap net $track_order {
            if {$net in $nets} { set net } else continue
        }]
    }
}

# ------------------------------------------------------------------------------
# Vertical plan, from the top tap down
# ------------------------------------------------------------------------------
# The cursor is the y of the next free track.

set top_tap_y [expr {-$tap_height / 2}]
set cursor [expr {-$tap_height - $tap_gap}]

proc lay_tracks {channel} {
    global channel_nets track_y cursor track_pitch
    foreach net [lindex $channel_nets $channel] {
        dict set track_y $channel $net $cursor
        set cursor [expr {$cursor - $track_pitch}]
    }
}

set track_y [dict create]
set row_top {}
set middle_tap_y {}
for {set k 0} {$k < [llength $placed_rows]} {incr k} {
    if {$k == 2} {
        # one more n tap under the input pair, for LU.3 (15 um to a tap)
        set y [expr {$cursor + $track_pitch - $tap_gap - $tap_height / 2}]
        lappend middle_tap_y $y
        set cursor [expr {$y - $tap_height / 2 - $tap_gap}]
    }
    if {$k == 3} {
        # n tap at the foot of the well, p tap below it
        set y [expr {$cursor + $track_pitch - $tap_gap - $tap_height / 2}]
        lappend middle_tap_y $y
        set well_y [expr {$y - $tap_height / 2 - $well_gap / 2}]
        set y [expr {$well_y - $well_gap / 2 - $tap_height / 2}]
        lappend middle_tap_y $y
        set cursor [expr {$y - $tap_height / 2 - $tap_gap}]
    }

    lay_tracks [expr {2 * $k}]
    set top [expr {$cursor + $track_pitch - $channel_edge}]
    lappend row_top $top
    set bottom $top
    foreach device [lindex $placed_rows $k] {
        lassign [dict get [device_cell {*}[lrange $device 1 3]] outline] x1 y1 x2 y2
        set bottom [expr {min($bottom, $top - ($y2 - $y1))}]
    }
    set cursor [expr {$bottom - $channel_edge}]
    lay_tracks [expr {2 * $k + 1}]
}
set bottom_tap_y [expr {$cursor + $track_pitch - $tap_gap - $tap_height / 2}]

# ------------------------------------------------------------------------------
# Devices and stubs
# ------------------------------------------------------------------------------

cellname create strongarm_latch
load strongarm_latch

# x extents of each track, as {channel net} -> {xmin xmax}
set track_span [dict create]
proc reach {channel net x} {
    global track_span
    set key [list $channel $net]
    if {[dict exists $track_span $key]} {
        lassign [dict get $track_span $key] x1 x2
        dict set track_span $key [list [expr {min($x1, $x)}] [expr {max($x2, $x)}]]
    } else {
        dict set track_span $key [list $x $x]
    }
}

proc stub {x y_from channel net} {
    global track_y stub_width via_size via_reach
    set y [dict get $track_y $channel $net]
    set half [expr {$stub_width / 2}]
    set end [expr {$y_from > $y ? $y - $via_reach : $y + $via_reach}]
    rect metal1 [expr {$x - $half}] [expr {min($y_from, $end)}] \
        [expr {$x + $half}] [expr {max($y_from, $end)}]
    set half [expr {$via_size / 2}]
    rect via1 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    reach $channel $net $x
}

for {set k 0} {$k < [llength $placed_rows]} {incr k} {
    set top [lindex $row_top $k]
    foreach device [lindex $placed_rows $k] x [lindex $row_x $k] {
        lassign $device name model w l terminals
        set cell [device_cell $model $w $l]
        lassign [dict get $cell outline] x1 y1 x2 y2
        set y [expr {$top - $y2}]
        box values 0 0 0 0
        getcell [dict get $cell name] child 0 0 parent [on_grid $x]um [on_grid $y]um
        identify $name

        # stubs on the centres of the outer contact columns (0.17 um cuts)
        lassign $terminals a g b
        lassign [dict get $cell contacts] cx1 cy1 cx2 cy2
        set contact_y [expr {$y + ($cy1 + $cy2) / 2}]
        stub [expr {$x + $cx1 + 0.085}] $contact_y [expr {2 * $k + 1}] $a
        stub [expr {$x + $cx2 - 0.085}] $contact_y [expr {2 * $k + 1}] $b
        lassign [dict get $cell gate] gx1 gy1 gx2 gy2
        stub [expr {$x + ($gx1 + $gx2) / 2}] [expr {$y + ($gy1 + $gy2) / 2}] [expr {2 * $k}] $g
    }
}

# ------------------------------------------------------------------------------
# Risers
# ------------------------------------------------------------------------------
# Columns are packed from the devices outward, a net taking the innermost
# column that is free over its height. The right edge is the mirror of the
# left, so partners sit in the same column on their own side.

proc channels_of {net} {
    global channel_nets
    set found {}
    for {set c 0} {$c < [llength $channel_nets]} {incr c} {
        if {$net in [lindex $channel_nets $c]} { lappend found $c }
    }
    return $found
}

# the y extent of each riser, taps included
set riser_span [dict create]
foreach net [concat $left_nets [lmap net $left_nets {mirror_net $net}] $both_nets $centre_net] {
    set ys [lmap c [channels_of $net] {dict get $track_y $c $net}]
    if {$net eq "vdd"} { lappend ys $top_tap_y [lindex $middle_tap_y 1] }
    if {$net eq "vss"} { lappend ys $bottom_tap_y [lindex $middle_tap_y 2] }
    if {[llength $ys] < 2} continue
    dict set riser_span $net [list [expr {[tcl::mathfunc::min {*}$ys] - $via_reach}] \
        [expr {[tcl::mathfunc::max {*}$ys] + $via_reach}]]
}

# both partners' extent, since they share a column
proc riser_reach {net} {
    global riser_span
    lassign [dict get $riser_span $net] y1 y2
    lassign [dict get $riser_span [mirror_net $net]] z1 z2
    return [list [expr {min($y1, $z1)}] [expr {max($y2, $z2)}]]
}

# Nets of the latch core first, so that they take the innermost columns and
# their tracks stay short.
set column_of [dict create]
set columns {}
foreach net {sn dp clkb clk snb qb vdd vss} {
    lassign [riser_reach $net] y1 y2
    set column 0
    foreach taken $columns {
        set free 1
        foreach span $taken {
            lassign $span z1 z2
            if {$y1 < $z2 + 0.3 && $z1 < $y2 + 0.3} { set free 0 }
        }
        if {$free} break
        incr column
    }
    if {$column == [llength $columns]} { lappend columns {} }
    lset columns $column [concat [lindex $columns $column] [list [list $y1 $y2]]]
    dict set column_of $net $column
}

proc riser_x {net side} {
    global half_width riser_gap riser_pitch column_of
    set x [expr {$half_width + $riser_gap + [dict get $column_of $net] * $riser_pitch}]
    return [expr {$side eq "left" ? -$x : $x}]
}
set edge_x [expr {$half_width + $riser_gap + [llength $columns] * $riser_pitch + 0.4}]

proc riser {net x span} {
    global stub_width via_size track_y
    lassign $span y1 y2
    set half [expr {$stub_width / 2}]
    rect metal1 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
    set half [expr {$via_size / 2}]
    foreach c [channels_of $net] {
        set y [dict get $track_y $c $net]
        rect via1 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
        reach $c $net $x
    }
}

foreach net [dict keys $riser_span] {
    set span [dict get $riser_span $net]
    if {$net eq $centre_net} {
        riser $net 0.0 $span
    } elseif {$net in $left_nets} {
        riser $net [riser_x $net left] $span
    } elseif {$net in $both_nets} {
        riser $net [riser_x $net left] $span
        riser $net [riser_x $net right] $span
    } else {
        riser $net [riser_x [mirror_net $net] right] $span
    }
}

# ------------------------------------------------------------------------------
# Tracks
# ------------------------------------------------------------------------------

# inner nets that the noise bench reaches, labelled so that extraction keeps
# their names
set probed_nets {dp dn sp sn}
set labelled {}

dict for {key span} $track_span {
    lassign $key channel net
    lassign $span x1 x2
    set y [dict get $track_y $channel $net]
    set half [expr {$track_width / 2}]
    if {$net eq "inp"} { set x1 [expr {-$edge_x}] }
    if {$net eq "inn"} { set x2 $edge_x }
    rect metal2 [expr {$x1 - $track_reach}] [expr {$y - $half}] [expr {$x2 + $track_reach}] [expr {$y + $half}]
    if {$net in $probed_nets && $net ni $labelled} {
        label $net c metal2
        lappend labelled $net
    }
}

# ------------------------------------------------------------------------------
# Taps and well
# ------------------------------------------------------------------------------
# Strips across the whole cell at the top and bottom carry vdd and vss on
# metal1. Those in the middle are local interconnect only, because the risers
# cross them, and reach the rails through the vdd and vss risers.

proc tap {diffusion contact y metal} {
    global edge_x tap_height
    set x1 [expr {-$edge_x}]
    set y1 [expr {$y - $tap_height / 2}]
    set x2 $edge_x
    set y2 [expr {$y + $tap_height / 2}]
    rect $diffusion $x1 $y1 $x2 $y2
    rect locali [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    rect $contact [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
    if {$metal} {
        rect metal1 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
        rect mcon [expr {$x1 + 0.3}] [expr {$y1 + 0.3}] [expr {$x2 - 0.3}] [expr {$y2 - 0.3}]
    }
}

proc tap_riser {net y} {
    foreach side {left right} {
        set x [riser_x $net $side]
        rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    }
}

rect nwell [expr {-$edge_x - 0.2}] $well_y [expr {$edge_x + 0.2}] [expr {$top_tap_y + $tap_height / 2 + 0.2}]
tap nsubdiff nsubdiffcont $top_tap_y 1
foreach y [lrange $middle_tap_y 0 1] {
    tap nsubdiff nsubdiffcont $y 0
    tap_riser vdd $y
}
tap psubdiff psubdiffcont [lindex $middle_tap_y 2] 0
tap_riser vss [lindex $middle_tap_y 2]
tap psubdiff psubdiffcont $bottom_tap_y 1

# ------------------------------------------------------------------------------
# Ports, in the schematic's order
# ------------------------------------------------------------------------------

set half [expr {$track_width / 2}]
set y [dict get $track_y 2 inp]
pin inp metal2 [expr {-$edge_x - $track_reach}] [expr {$y - $half}] [expr {-$edge_x + 0.5}] [expr {$y + $half}] 1
set y [dict get $track_y 2 inn]
pin inn metal2 [expr {$edge_x - 0.5}] [expr {$y - $half}] [expr {$edge_x + $track_reach}] [expr {$y + $half}] 2

set half [expr {$stub_width / 2}]
foreach {net side index} {clk left 3 q right 4} {
    set x [riser_x [expr {$side eq "left" ? $net : [mirror_net $net]}] $side]
    lassign [dict get $riser_span $net] y1 y2
    set y [expr {($y1 + $y2) / 2}]
    pin $net metal1 [expr {$x - $half}] [expr {$y - 0.3}] [expr {$x + $half}] [expr {$y + 0.3}] $index
}

set x [expr {-$edge_x + 0.1}]
pin vdd metal1 $x [expr {$top_tap_y - 0.3}] [expr {$x + 1.0}] [expr {$top_tap_y + 0.3}] 5
pin vss metal1 $x [expr {$bottom_tap_y - 0.3}] [expr {$x + 1.0}] [expr {$bottom_tap_y + 0.3}] 6

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

select top cell
puts "strongarm_latch: [box width] x [box height] (internal units of 5 nm)"
gds write strongarm_latch
quit -noprompt
