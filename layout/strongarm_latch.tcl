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
# The core rows are stacked in the order of the current path, tail to ground,
# and the cross-coupled rows are flipped, with their gates below. dp then sits
# in the single gap between the input pair and the PMOS pair. The buffers of
# sp and sn sit past the dummies, and the reset switches in a short flipped
# row of their own under the NMOS pair, close to the centre, with their
# drains up and their clock gates down. Each half takes the buffer and the
# half of the SR latch that its gate net (sp on the left) drives.
#
# The tail and the clock inverter are split into two parallel halves, one on
# each side, so that the clock and the tail node load sp and sn alike.

set pfet     sky130_fd_pr__pfet_01v8
set pfet_lvt sky130_fd_pr__pfet_01v8_lvt
set nfet     sky130_fd_pr__nfet_01v8

set rows [list \
    [list \
        [list mqp2  mbp4  $pfet 0.84 0.15 {vdd qb q}] \
        [list mqp1  mbp3  $pfet 0.84 0.15 {q spb vdd}] \
        [list mcp_a mcp_b $pfet 0.75 0.15 {clkb clk vdd}] \
        [list mt_a  mt_b  $pfet 1    0.15 {vdd clkb tl}]] \
    [list \
        [list dummy_p1 dummy_p2 $pfet_lvt 5 0.6 {vdd vdd vdd}] \
        [list m1       m2       $pfet_lvt 5 0.6 {dp inp tl}]] \
    [list \
        [list mbp1     mbp2     $pfet 1 0.15 {vdd sp spb}] \
        [list dummy_p3 dummy_p4 $pfet 4 0.5  {vdd vdd vdd}] \
        [list m3       m4       $pfet 4 0.5  {dp sp sn}]] \
    [list \
        [list mbn1     mbn2     $nfet 0.42 0.15 {spb sp vss}] \
        [list dummy_n1 dummy_n2 $nfet 1.5  0.3  {vss vss vss}] \
        [list m5       m6       $nfet 1.5  0.3  {vss sp sn}]] \
    [list \
        [list mr1      mr2      $nfet 0.42 0.15 {vss clkb dp}] \
        [list mr4      mr3      $nfet 0.42 0.15 {vss clkb sn}]] \
    [list \
        [list mci_a mci_b $nfet 0.42 0.15 {clkb clk vss}] \
        [list mqn2  mbn4  $nfet 0.84 0.15 {vss qb nq}] \
        [list mqn1  mbn3  $nfet 0.84 0.15 {nq spb q}]] \
]
set flipped_rows {2 3 4}

# centres of the devices next to the centre line, by row: the pairs and their
# dummies, and the reset switches between the risers of sn, dp and their
# partners
set fixed_x {1 {1.32 3.52} 2 {1.6 3.8} 3 {1.6 3.8} 4 {1.45 4.5}}

set partner {dp dn dn dp sp sn sn sp spb snb snb spb q qb qb q nq nqb nqb nq inp inn inn inp}

# Risers go up the left edge for the nets of the left half, up the right edge
# for their partners, up both edges for the rails and clocks, and up the
# centre line for the tail node. The inner nets rise in the core instead, dp
# between the pair and its dummy and sn beside the centre line, and their
# partners at the mirror x. sn rises on the side of its own drains, because
# on the other side its riser ran next to the drains of sp for the height of
# both pairs.
set left_nets  {spb q nq inp}
set both_nets  {vdd vss clk clkb}
set centre_net tl
set local_x    {dp -2.62 sn -0.7}

# Tracks in each channel, from the top. Partners whose tracks stay in their own
# halves share one y, so that each has a mirror image of the other's
# neighbours. The gate tracks of sn and sp cross the centre and cannot. They
# take the two tracks next to the row that feeds them, so that no riser or
# stub of another net crosses one and not the other, and swap places from one
# gap to the next. An empty track parts them from the other nets of the gap,
# of which those that come least near the centre lie closest. clk and clkb
# take the outer tracks, next to q and qb at most, because a clock coupled
# more to one side of the latch than the other is an offset.
set track_order {clk nq q spb inp dp sn vdd vss tl sp dn inn snb qb nqb clkb}

# ------------------------------------------------------------------------------
# Pitches and widths (um)
# ------------------------------------------------------------------------------

set device_gap   0.6     ;# between device outlines in a row
set track_pitch  0.5
set track_width  0.17    ;# covers the via cut, so the track gives the long enclosure
set stub_width   0.26
set rail_width   0.26    ;# rail risers, which take the tap contacts
set via_size     0.26
set via_reach    0.19    ;# stub end past a track centre: half a via and met1 overlap
set track_reach  0.25    ;# track end past its outer via centre
set channel_edge 0.45    ;# device outline to the nearest track centre
set riser_pitch  0.6
set riser_gap    0.5     ;# widest row to the first riser
set tap_height   0.8
set tap_gap      0.5     ;# outer track to a tap strip
set well_gap     1.0     ;# between the tracks on either side of the well edge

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

# Magic wants each metal 0.03 um past the via on two opposite sides, which
# the narrow tracks and risers do not give across their width.
proc via {x y} {
    global via_size
    set half [expr {$via_size / 2}]
    set long [expr {$half + 0.03}]
    rect metal1 [expr {$x - $half}] [expr {$y - $long}] [expr {$x + $half}] [expr {$y + $long}]
    rect metal2 [expr {$x - $long}] [expr {$y - $half}] [expr {$x + $long}] [expr {$y + $half}]
    rect via1 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc mirror_net {net} {
    global partner
    if {[dict exists $partner $net]} { return [dict get $partner $net] }
    return $net
}

# ------------------------------------------------------------------------------
# Device cells
# ------------------------------------------------------------------------------
# Gate contact on one end only, so gate stubs leave on that side and source and
# drain stubs on the other without crossing. No guard ring: the cell has its
# own taps. Sources and drains are left in local interconnect, because metal1
# over the whole of each contact column coupled the drains to the sources
# and gates. Their stubs take one contact at the end nearest their channel.

box values 0 0 1um 1um
set per_um [lindex [box values] 2]

set device_cells [dict create]
proc device_cell {model w l {flip 0}} {
    global device_cells per_um
    set key "$model $w $l $flip"
    if {[dict exists $device_cells $key]} { return [dict get $device_cells $key] }
    set name [magic::gencell_makecell sky130::$model w $w l $l nf 1 m 1 \
        guard 0 topc [expr {!$flip}] botc $flip viasrc 0 viadrn 0]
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

proc row_cell {k device} {
    global flipped_rows
    return [device_cell {*}[lrange $device 1 3] [expr {$k in $flipped_rows}]]
}

# x of each device centre, symmetric about x = 0
set row_x {}
set half_width 0.0
for {set k 0} {$k < [llength $placed_rows]} {incr k} {
    set devices [lindex $placed_rows $k]
    set count [llength $devices]
    set fixed [expr {[dict exists $fixed_x $k] ? [dict get $fixed_x $k] : {}}]
    set xs {}
    set x [expr {$device_gap / 2}]
    for {set i [expr {$count / 2}]} {$i < $count} {incr i} {
        lassign [dict get [row_cell $k [lindex $devices $i]] outline] x1 y1 x2 y2
        set slot [expr {$i - $count / 2}]
        if {$slot < [llength $fixed]} {
            set x [lindex $fixed $slot]
        } else {
            set x [expr {$x - $x1}]
        }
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
# and takes its sources and drains. A flipped row has them the other way up.
# The lower channel of one row and the upper of the next form one gap.

# x of the terminals of each net, as {channel net} -> list, so that partners
# in separate halves can share a track
set net_extent [dict create]
proc extend {channel net x} {
    global net_extent
    dict lappend net_extent [list $channel $net] $x
}

set channel_nets {}
for {set k 0} {$k < [llength $placed_rows]} {incr k} {
    set gates {}
    set diffusions {}
    set flip [expr {$k in $flipped_rows}]
    foreach device [lindex $placed_rows $k] x [lindex $row_x $k] {
        lassign [lindex $device 4] a g b
        lappend gates $g
        lappend diffusions $a $b
        set cell [row_cell $k $device]
        lassign [dict get $cell contacts] cx1 cy1 cx2 cy2
        lassign [dict get $cell gate] gx1 gy1 gx2 gy2
        extend [expr {2 * $k + 1 - $flip}] $a [expr {$x + $cx1}]
        extend [expr {2 * $k + 1 - $flip}] $b [expr {$x + $cx2}]
        extend [expr {2 * $k + $flip}] $g [expr {$x + ($gx1 + $gx2) / 2}]
    }
    set sides [list $gates $diffusions]
    if {$k in $flipped_rows} { set sides [lreverse $sides] }
    foreach nets $sides {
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

proc span_of {channel name} {
    global net_extent local_x left_nets
    set xs [dict get $net_extent [list $channel $name]]
    set x1 [tcl::mathfunc::min {*}$xs]
    set x2 [tcl::mathfunc::max {*}$xs]
    if {[dict exists $local_x $name]} {
        set x [dict get $local_x $name]
    } elseif {[dict exists $local_x [mirror_net $name]]} {
        set x [expr {-[dict get $local_x [mirror_net $name]]}]
    } elseif {$name in $left_nets} {
        set x -1000
    } elseif {[mirror_net $name] in $left_nets} {
        set x 1000
    } else {
        return [list $x1 $x2]
    }
    return [list [expr {min($x1, $x)}] [expr {max($x2, $x)}]]
}

# nearest approach to the centre line, rails and clocks counted in halves
proc inner_reach {channel net} {
    lassign [span_of $channel $net] x1 x2
    if {$x1 < 0 && $x2 > 0} {
        global net_extent
        return [tcl::mathfunc::min {*}[lmap x [dict get $net_extent [list $channel $net]] {expr {abs($x)}}]]
    }
    return [expr {min(abs($x1), abs($x2))}]
}

proc apart {channel net other} {
    lassign [span_of $channel $net] a1 a2
    lassign [span_of $channel $other] b1 b2
    return [expr {$a2 + 0.7 < $b1 || $b2 + 0.7 < $a1}]
}

set crossings 0
proc lay_tracks {channel} {
    global channel_nets track_y cursor track_pitch crossings
    set nets [lindex $channel_nets $channel]
    if {"sp" in $nets && "sn" in $nets && ![apart $channel sp sn]} {
        set pair [expr {[incr crossings] % 2 ? {sn sp} : {sp sn}}]
        set others {}
        foreach net $nets {
            if {$net in $pair} continue
            set reach [expr {$net in {clk clkb} ? -1 : [inner_reach $channel $net]}]
            lappend others [list $net $reach]
        }
        set others [lmap entry [lsort -real -index 1 $others] {lindex $entry 0}]
        if {$channel % 2} {
            set nets [concat $pair {{}} [lreverse $others]]
        } else {
            set nets [concat $others {{}} $pair]
        }
    }
    foreach net $nets {
        if {$net eq ""} {
            set cursor [expr {$cursor - $track_pitch}]
            continue
        }
        set other [mirror_net $net]
        if {$other ne $net && [dict exists $track_y $channel $other]
                && [apart $channel $net $other]} {
            dict set track_y $channel $net [dict get $track_y $channel $other]
            continue
        }
        dict set track_y $channel $net $cursor
        set cursor [expr {$cursor - $track_pitch}]
    }
}

set track_y [dict create]
set row_top {}
set middle_tap_y {}
for {set k 0} {$k < [llength $placed_rows]} {incr k} {
    if {$k == 2} {
        # n tap under the input pair, for LU.3 (15 um to a tap)
        set y [expr {$cursor + $track_pitch - $tap_gap - $tap_height / 2}]
        lappend middle_tap_y $y
        set cursor [expr {$y - $tap_height / 2 - $tap_gap}]
    }
    if {$k == 3} {
        # No taps at the foot of the well, where they would lengthen the
        # risers of sp and sn. The n tap under the input pair and the p tap
        # at the bottom are each within 15 um of the pairs.
        set well_y [expr {$cursor + $track_pitch - $well_gap / 2}]
        set cursor [expr {$cursor + $track_pitch - $well_gap}]
    }

    lay_tracks [expr {2 * $k}]
    set top [expr {$cursor + $track_pitch - $channel_edge}]
    lappend row_top $top
    set bottom $top
    foreach device [lindex $placed_rows $k] {
        lassign [dict get [row_cell $k $device] outline] x1 y1 x2 y2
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

# via x on each track, as {channel net} -> list
set track_vias [dict create]
proc reach {channel net x} {
    global track_vias
    dict lappend track_vias [list $channel $net] $x
}

proc stub {x y_from channel net {mcon 0}} {
    global track_y stub_width via_size via_reach
    set y [dict get $track_y $channel $net]
    set half [expr {$stub_width / 2}]
    set end [expr {$y_from > $y ? $y - $via_reach : $y + $via_reach}]
    if {$mcon} {
        rect metal1 [expr {$x - 0.145}] [expr {$y_from - 0.145}] [expr {$x + 0.145}] [expr {$y_from + 0.145}]
        rect mcon [expr {$x - 0.085}] [expr {$y_from - 0.085}] [expr {$x + 0.085}] [expr {$y_from + 0.085}]
    }
    rect metal1 [expr {$x - $half}] [expr {min($y_from, $end)}] \
        [expr {$x + $half}] [expr {max($y_from, $end)}]
    via $x $y
    reach $channel $net $x
}

for {set k 0} {$k < [llength $placed_rows]} {incr k} {
    set top [lindex $row_top $k]
    foreach device [lindex $placed_rows $k] x [lindex $row_x $k] {
        lassign $device name model w l terminals
        set cell [row_cell $k $device]
        lassign [dict get $cell outline] x1 y1 x2 y2
        set y [expr {$top - $y2}]
        box values 0 0 0 0
        getcell [dict get $cell name] child 0 0 parent [on_grid $x]um [on_grid $y]um
        identify $name

        # stubs on the centres of the outer contact columns (0.17 um cuts)
        lassign $terminals a g b
        set flip [expr {$k in $flipped_rows}]
        set gate_channel [expr {2 * $k + $flip}]
        set diffusion_channel [expr {2 * $k + 1 - $flip}]
        lassign [dict get $cell contacts] cx1 cy1 cx2 cy2
        set contact_y [expr {$y + ($flip ? $cy2 - 0.1 : $cy1 + 0.1)}]
        stub [expr {$x + $cx1 + 0.085}] $contact_y $diffusion_channel $a 1
        stub [expr {$x + $cx2 - 0.085}] $contact_y $diffusion_channel $b 1
        lassign [dict get $cell gate] gx1 gy1 gx2 gy2
        stub [expr {$x + ($gx1 + $gx2) / 2}] [expr {$y + ($gy1 + $gy2) / 2}] $gate_channel $g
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
set local_nets [concat [dict keys $local_x] [lmap net [dict keys $local_x] {mirror_net $net}]]
foreach net [concat $left_nets [lmap net $left_nets {mirror_net $net}] $both_nets $centre_net $local_nets] {
    set ys [lmap c [channels_of $net] {dict get $track_y $c $net}]
    if {$net eq "vdd"} { lappend ys $top_tap_y [lindex $middle_tap_y 0] }
    if {$net eq "vss"} { lappend ys $bottom_tap_y }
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

# Clocks first, so that they take the innermost columns and their tracks stay
# short.
set column_of [dict create]
set columns {}
foreach net {clkb clk spb q vdd vss} {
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
    global track_width rail_width via_size track_y
    lassign $span y1 y2
    set half [expr {($net in {vdd vss} ? $rail_width : $track_width) / 2}]
    rect metal1 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
    foreach c [channels_of $net] {
        set y [dict get $track_y $c $net]
        via $x $y
        reach $c $net $x
    }
}

foreach net [dict keys $riser_span] {
    set span [dict get $riser_span $net]
    if {$net eq $centre_net} {
        riser $net 0.0 $span
    } elseif {[dict exists $local_x $net]} {
        riser $net [dict get $local_x $net] $span
    } elseif {[dict exists $local_x [mirror_net $net]]} {
        riser $net [expr {-[dict get $local_x [mirror_net $net]]}] $span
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

# Rails and clocks rise at both edges, so below the top row their tracks stop
# short of the centre instead of running under the inner nets. Above it they
# run across, which joins the two risers of a clock.
set split_channels {2 3 4 5 6 7 8 9 10 11}

dict for {key xs} $track_vias {
    lassign $key channel net
    set y [dict get $track_y $channel $net]
    set half [expr {$track_width / 2}]
    set spans [list [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]]
    if {$net in $both_nets && $channel in $split_channels} {
        set left  [lmap x $xs {expr {$x < 0 ? $x : [continue]}}]
        set right [lmap x $xs {expr {$x > 0 ? $x : [continue]}}]
        set spans [list [list [tcl::mathfunc::min {*}$left] [tcl::mathfunc::max {*}$left]] \
            [list [tcl::mathfunc::min {*}$right] [tcl::mathfunc::max {*}$right]]]
    }
    foreach span $spans {
        lassign $span x1 x2
        if {$net eq "inp"} { set x1 [expr {-$edge_x}] }
        if {$net eq "inn"} { set x2 $edge_x }
        rect metal2 [expr {$x1 - $track_reach}] [expr {$y - $half}] [expr {$x2 + $track_reach}] [expr {$y + $half}]
    }

    # vias too close for the notch between their pads
    set xs [lsort -real -unique $xs]
    set pad [expr {$via_size / 2}]
    foreach x1 [lrange $xs 0 end-1] x2 [lrange $xs 1 end] {
        if {$x2 - $x1 < 0.5} {
            rect metal2 $x1 [expr {$y - $pad}] $x2 [expr {$y + $pad}]
        }
    }
    if {$net in $probed_nets && $net ni $labelled} {
        label $net c metal2
        lappend labelled $net
    }
}

# ------------------------------------------------------------------------------
# Taps and well
# ------------------------------------------------------------------------------
# Strips across the whole cell at the top and bottom carry vdd and vss on
# metal1. The one under the input pair is local interconnect only, because
# the risers cross it, and reaches vdd through the vdd risers.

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
tap nsubdiff nsubdiffcont [lindex $middle_tap_y 0] 0
tap_riser vdd [lindex $middle_tap_y 0]
tap psubdiff psubdiffcont $bottom_tap_y 1

# ------------------------------------------------------------------------------
# Shield
# ------------------------------------------------------------------------------
# A vdd line on the centre line, from the n tap under the input pair down past
# the lowest tracks of sn and sp, parts their risers. Without it they coupled
# about 0.5 fF straight across, which the latch pays for twice as it
# regenerates.

lassign [dict get $riser_span sn] shield_bottom
set y [lindex $middle_tap_y 0]
set half [expr {$track_width / 2}]
rect metal1 [expr {-$half}] $shield_bottom $half $y
rect metal1 -0.145 [expr {$y - 0.145}] 0.145 [expr {$y + 0.145}]
rect mcon -0.085 [expr {$y - 0.085}] 0.085 [expr {$y + 0.085}]

# ------------------------------------------------------------------------------
# Ports, in the schematic's order
# ------------------------------------------------------------------------------

set half [expr {$track_width / 2}]
set y [dict get $track_y 2 inp]
pin inp metal2 [expr {-$edge_x - $track_reach}] [expr {$y - $half}] [expr {-$edge_x + 0.5}] [expr {$y + $half}] 1
set y [dict get $track_y 2 inn]
pin inn metal2 [expr {$edge_x - 0.5}] [expr {$y - $half}] [expr {$edge_x + $track_reach}] [expr {$y + $half}] 2

set half [expr {$stub_width / 2}]
foreach {net side index} {clk left 3 q left 4} {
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
