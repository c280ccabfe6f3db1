# ==============================================================================
# preamp.tcl    PMOS-input preamplifier with offset storage
# ==============================================================================
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
#     layout/preamp.tcl, from the folder that takes preamp.gds

# ------------------------------------------------------------------------------
# Floorplan (um)
# ------------------------------------------------------------------------------
# The cell is mirror-symmetric about x = 0, P side on the left. Every wire
# across a block is metal 2 and every wire along the side channels is
# metal 1, so that nets cross only on different layers. Metal 3 and above
# are left to the array and the top plates.

set mirror_y1   0.0      ;# tail and bias mirror, two rows
set mirror_y2  -7.5
set pair_y    -17.0
set sink_y    -25.5
set load_y    -37.5
set rbias_y   -49.0
set cap_y     -69.0      ;# lower edge of the coupling capacitors
set zero_y    -61.5      ;# autozero switches

set edge       44.2
set nwell_x    39.6
set tap_x      38.5
set cap_x      26.8      ;# outer edge of each coupling capacitor
set cap_size   11.41
set cap_height 11.69

# one m1 trunk per net: the drains' just outside the pair, sinks, loads and
# capacitors, the others in the side channels
set trunk_x [dict create \
    drain_p -14.5  bias  -41.2  tail -42.0  vss_l -42.8  vdd_l -43.6 \
    drain_n  14.5  nbias  41.2              vss_r  42.8  vdd_r  43.6]

set trunk_width 0.3
set bar_width   0.4
set via_size    0.32

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um \
        [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    paint $layer
}

proc via {x y} {
    global via_size
    set h [expr {$via_size / 2}]
    rect via1 [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc bar {y x1 x2} {
    global bar_width
    set h [expr {$bar_width / 2}]
    rect metal2 $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
}

# a via on a trunk; each trunk is drawn at the end over the span of its vias
set trunk_span [dict create]
proc tie {net y} {
    global trunk_x trunk_span
    via [dict get $trunk_x $net] $y
    dict lappend trunk_span $net $y
}

# a bar from a device to its trunk
proc to_trunk {net y x} {
    global trunk_x
    bar $y [dict get $trunk_x $net] $x
    tie $net $y
}

proc place {cell x y {orient 0}} {
    box values 0 0 0 0
    getcell $cell $orient child 0 0 parent ${x}um ${y}um
}

proc pin {name layer x1 y1 x2 y2 index} {
    box values [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um \
        [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    label $name c $layer
    port make $index
}

proc tap {kind x1 y1 x2 y2} {
    rect ${kind}diff $x1 $y1 $x2 $y2
    rect locali [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    rect ${kind}diffcont [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
    rect metal1 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    rect mcon [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
}

# ------------------------------------------------------------------------------
# Transistor rows
# ------------------------------------------------------------------------------
# The generator's fingers sit at a pitch of l + 0.29 with their diffusion
# stripes (m1, 0.23 wide) between them. A row is a dict of its centre, pitch,
# finger count and gate contact side, from which stripe and gate positions
# follow.

proc mos_row {device w l nf x y side} {
    set top [expr {$side eq "top"}]
    set cell [magic::gencell_makecell sky130::$device w $w l $l nf $nf \
        guard 0 topc $top botc [expr {!$top}]]
    set reach [expr {[string match *pfet* $device] ? 0.32 : 0.275}]

    # The generator centres the bounding box, which the single row of gate
    # contacts makes lopsided, so the gates would sit off y by this much.
    set shift [expr {($reach + 0.035) / 2}]
    place $cell $x [expr {$y + ($top ? 1 : -1) * $shift}]
    set pad_y [expr {$y + ($top ? 1 : -1) * ($w / 2.0 + $reach)}]
    return [dict create x $x y $y w $w l $l nf $nf pitch [expr {$l + 0.29}] pad_y $pad_y]
}

proc stripe_x {row i} {
    dict with row {}
    return [expr {$x + ($i - $nf / 2.0) * $pitch}]
}

proc gate_x {row i} {
    dict with row {}
    return [expr {$x + ($i - $nf / 2.0 + 0.5) * $pitch}]
}

# stripe i out to a bar at bar_y, with its via; the stripe is only ever
# drawn out on the side away from the gate contacts
proc stripe_to {row i bar_y} {
    set sx [stripe_x $row $i]
    set centre [dict get $row y]
    rect metal1 [expr {$sx - 0.13}] [expr {min($bar_y - 0.16, $centre)}] \
        [expr {$sx + 0.13}] [expr {max($bar_y + 0.16, $centre)}]
    via $sx $bar_y
}

# m1 bar over the gate contacts of fingers first..last
proc gate_bar {row first last} {
    dict with row {}
    set x1 [expr {[gate_x $row $first] - $l / 2.0 + 0.05}]
    set x2 [expr {[gate_x $row $last] + $l / 2.0 - 0.05}]
    rect metal1 $x1 [expr {$pad_y - 0.115}] $x2 [expr {$pad_y + 0.115}]
    return [list $x1 $x2]
}

# gate contact i up to a bar at bar_y, with its via
proc gate_to {row i bar_y} {
    set pad_y [dict get $row pad_y]
    set gx [gate_x $row $i]
    rect metal1 [expr {$gx - 0.16}] [expr {min($pad_y, $bar_y) - 0.16}] \
        [expr {$gx + 0.16}] [expr {max($pad_y, $bar_y) + 0.16}]
    via $gx $bar_y
}

# A finger's gate joined to the stripe on its outer side (-1 left, 1 right).
# The box stays 0.15 clear of the inner stripe.
proc gate_to_outer {row finger outer} {
    dict with row {}
    set gx [gate_x $row $finger]
    set sign [expr {$pad_y > $y ? 1 : -1}]
    set y1 [expr {$y + $sign * ($w / 2.0 - 0.3)}]
    set y2 [expr {$pad_y + $sign * 0.115}]
    set ox [expr {$gx + $outer * ($pitch / 2.0 + 0.115)}]
    set ix [expr {$gx - $outer * ($pitch / 2.0 - 0.29)}]
    rect metal1 $ox $y1 $ix $y2
}

# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------

cellname create preamp
load preamp
box values 0 0 0 0

# ------------------------------------------------------------------------------
# Tail and bias mirror
# ------------------------------------------------------------------------------
# Two rows of 16 fingers between dummies, in drain pairs. Each row is
# mirror-symmetric about the pair's axis, so a gradient across the cell
# moves both halves of the tail alike. The diode (d) and the sink bias (b)
# cross over between the rows, so that their ratio has a common centroid too.

set mirror_order {
    {t t d t t b t t}
    {t t b t t d t t}
}
set mirror_net [dict create t tail d bias b nbias]
set bar_offset [dict create vdd 1.8 tail 0.6 bias -0.6 nbias -1.8]

foreach row_y [list $mirror_y1 $mirror_y2] order $mirror_order {
    set row [mos_row sky130_fd_pr__pfet_01v8_lvt 5 4 18 0 $row_y top]

    # sources, the dummies' outer stripes and the dummies' gates
    foreach i {0 18} { stripe_to $row $i [expr {$row_y + 1.8}] }
    for {set i 1} {$i <= 17} {incr i 2} { stripe_to $row $i [expr {$row_y + 1.8}] }
    gate_to_outer $row 0 -1
    gate_to_outer $row 17 1
    bar [expr {$row_y + 1.8}] [dict get $trunk_x vdd_l] [dict get $trunk_x vdd_r]
    tie vdd_l [expr {$row_y + 1.8}]
    tie vdd_r [expr {$row_y + 1.8}]

    # drains
    set reach [dict create tail -1e9 bias -1e9 nbias 1e9]
    for {set k 0} {$k < 8} {incr k} {
        set net [dict get $mirror_net [lindex $order $k]]
        set i [expr {2 + 2 * $k}]
        set by [expr {$row_y + [dict get $bar_offset $net]}]
        stripe_to $row $i $by
        set sx [stripe_x $row $i]
        if {$net eq "nbias"} {
            dict set reach $net [expr {min([dict get $reach $net], $sx)}]
        } else {
            dict set reach $net [expr {max([dict get $reach $net], $sx)}]
        }
    }
    to_trunk tail  [expr {$row_y + 0.6}]  [expr {[dict get $reach tail] + 0.2}]
    to_trunk bias  [expr {$row_y - 0.6}]  [expr {[dict get $reach bias] + 0.2}]
    to_trunk nbias [expr {$row_y - 1.8}]  [expr {[dict get $reach nbias] - 0.2}]

    # gates
    lassign [gate_bar $row 1 16] gx1 gx2
    set pad_y [dict get $row pad_y]
    via [expr {$gx1 + 0.3}] $pad_y
    to_trunk bias $pad_y [expr {$gx1 + 0.3}]
}

# ------------------------------------------------------------------------------
# Input pair
# ------------------------------------------------------------------------------
# ABBA ABBA ABBA over twelve fingers of 5/1: A is xmpp (inp, drain_n), B is
# xmpn (inn, drain_p). Fingers alternate source and drain, so each drain
# stripe holds one side and the two ends are A drains. The dummies therefore
# stand on their own diffusion, one finger each, tied to vdd.

set pair_order {a b b a a b b a a b b a}
set pair [mos_row sky130_fd_pr__pfet_01v8_lvt 7 1 12 0 $pair_y top]
set pair_bar [dict create vdd 1.8 tail 0.6 drain_n -0.6 drain_p -1.8 inn 4.6 inp 5.4]
proc pair_bar_y {net} {
    global pair_y pair_bar
    return [expr {$pair_y + [dict get $pair_bar $net]}]
}

# sources
for {set i 1} {$i < 12} {incr i 2} { stripe_to $pair $i [pair_bar_y tail] }
to_trunk tail [pair_bar_y tail] [expr {[stripe_x $pair 11] + 0.2}]

# drains: stripe i lies between fingers i-1 and i
for {set i 0} {$i <= 12} {incr i 2} {
    set side [lindex $pair_order [expr {min($i, 11)}]]
    stripe_to $pair $i [pair_bar_y [expr {$side eq "a" ? "drain_n" : "drain_p"}]]
}
to_trunk drain_p [pair_bar_y drain_p] [expr {[stripe_x $pair 10] + 0.2}]
to_trunk drain_n [pair_bar_y drain_n] [expr {[stripe_x $pair 0] - 0.2}]

# gates
for {set f 0} {$f < 12} {incr f} {
    gate_to $pair $f [pair_bar_y [expr {[lindex $pair_order $f] eq "a" ? "inp" : "inn"}]]
}
bar [pair_bar_y inp] -$edge [expr {[gate_x $pair 11] + 0.2}]
bar [pair_bar_y inn] [expr {[gate_x $pair 1] - 0.2}] $edge

# dummies
set pair_end [expr {[stripe_x $pair 12] + 0.145}]
set dummy_x [expr {$pair_end + 0.3 + 0.79}]
foreach sign {-1 1} trunk {vdd_l vdd_r} {
    set dummy [mos_row sky130_fd_pr__pfet_01v8_lvt 7 1 1 [expr {$sign * $dummy_x}] $pair_y top]
    stripe_to $dummy 0 [pair_bar_y vdd]
    stripe_to $dummy 1 [pair_bar_y vdd]
    gate_to_outer $dummy 0 $sign
    to_trunk $trunk [pair_bar_y vdd] [expr {[stripe_x $dummy [expr {$sign < 0 ? 1 : 0}]] - $sign * 0.2}]
}

# ------------------------------------------------------------------------------
# N-well and its taps
# ------------------------------------------------------------------------------

set nwell_top    [expr {$mirror_y1 + 5.2}]
set nwell_bottom [expr {$pair_y - 5.2}]
rect nwell -$nwell_x $nwell_bottom $nwell_x $nwell_top
foreach ty [list [expr {$mirror_y1 + 4.25}] [expr {$pair_y - 4.25}]] {
    tap nsub -$tap_x [expr {$ty - 0.35}] $tap_x [expr {$ty + 0.35}]
    bar $ty [dict get $trunk_x vdd_l] [dict get $trunk_x vdd_r]
    rect via1 [expr {-$tap_x + 0.3}] [expr {$ty - 0.16}] [expr {$tap_x - 0.3}] [expr {$ty + 0.16}]
    tie vdd_l $ty
    tie vdd_r $ty
}
set vdd_top [expr {$mirror_y1 + 4.25}]
set vdd_bottom [expr {$pair_y - 4.25}]
bar $vdd_top -$edge [dict get $trunk_x vdd_l]

set ptap_y [expr {$nwell_bottom - 1.2}]
tap psub -$tap_x [expr {$ptap_y - 0.35}] $tap_x [expr {$ptap_y + 0.35}]
bar $ptap_y [dict get $trunk_x vss_l] [dict get $trunk_x vss_r]
rect via1 [expr {-$tap_x + 0.3}] [expr {$ptap_y - 0.16}] [expr {$tap_x - 0.3}] [expr {$ptap_y + 0.16}]
tie vss_l $ptap_y
tie vss_r $ptap_y

# ------------------------------------------------------------------------------
# Sinks and their bias diode
# ------------------------------------------------------------------------------
# The sinks are one row of four fingers of 1.5/4 in the order BAAB, A being
# xmbn (drain_n) and B xmbp (drain_p), so that both sides of the load share
# one centroid. Four wide fingers rather than twelve narrow ones keep the row
# inside the drain trunks and the drain bars short. BAAB, against the pair's
# ABBA, gives the end stripes and the longer bar to drain_p here and to
# drain_n in the pair, so that the two drains carry about the same wiring
# (design notes, entry 41).

set sink_bar [dict create vss -1.1 drain_n -1.9 drain_p -2.7]
proc sink_bar_y {net} {
    global sink_y sink_bar
    return [expr {$sink_y + [dict get $sink_bar $net]}]
}

set sink_order {b a a b}
set sinks [mos_row sky130_fd_pr__nfet_01v8 1.5 4 4 0 $sink_y top]
for {set i 1} {$i < 4} {incr i 2} { stripe_to $sinks $i [sink_bar_y vss] }
for {set i 0} {$i <= 4} {incr i 2} {
    set side [lindex $sink_order [expr {min($i, 3)}]]
    stripe_to $sinks $i [sink_bar_y [expr {$side eq "a" ? "drain_n" : "drain_p"}]]
}

# The diode sits outside the drain_n trunk, its gate contacts in line with
# the sinks'; an m2 bar carries nbias from one gate bar to the other over
# the trunk.
set diode_y [expr {[dict get $sinks pad_y] - 0.5 - 0.275}]
set diode [mos_row sky130_fd_pr__nfet_01v8 1 4 2 22.0 $diode_y top]
stripe_to $diode 0 [sink_bar_y vss]
stripe_to $diode 2 [sink_bar_y vss]
set dx [stripe_x $diode 1]
rect metal1 [expr {$dx - 0.115}] [expr {$diode_y + 0.3}] [expr {$dx + 0.115}] [dict get $diode pad_y]

set sx2 [lindex [gate_bar $sinks 0 3] 1]
set gx2 [lindex [gate_bar $diode 0 1] 1]
via [expr {$sx2 - 0.3}] [dict get $sinks pad_y]
via [expr {$gx2 - 0.3}] [dict get $sinks pad_y]
to_trunk nbias [dict get $sinks pad_y] [expr {$sx2 - 0.3}]

bar [sink_bar_y vss] [dict get $trunk_x vss_l] [dict get $trunk_x vss_r]
tie vss_l [sink_bar_y vss]
tie vss_r [sink_bar_y vss]
# drain_n's bar reaches on to the left-hand clamp's inner stripe
to_trunk drain_p [sink_bar_y drain_p] [expr {[stripe_x $sinks 4] + 0.2}]
to_trunk drain_n [sink_bar_y drain_n] -1.5

# ------------------------------------------------------------------------------
# Output clamp
# ------------------------------------------------------------------------------
# One finger on each side, mirrored: each diode's gate and drain are its
# outer stripe, its source the inner one, so both see the same surroundings.

set clamp_y [expr {$sink_y - 4.5}]
foreach sign {-1 1} outer {drain_p drain_n} inner {drain_n drain_p} {
    set clamp [mos_row sky130_fd_pr__nfet_01v8_lvt 1 0.5 1 [expr {$sign * 1.5}] $clamp_y bottom]
    set o [expr {$sign < 0 ? 0 : 1}]
    stripe_to $clamp $o [sink_bar_y $outer]
    stripe_to $clamp [expr {1 - $o}] [sink_bar_y $inner]
    gate_to_outer $clamp 0 $sign
}

# ------------------------------------------------------------------------------
# Load and bias resistors
# ------------------------------------------------------------------------------
# Strips run along x, 0.83 um apart, each with an m1 pad at both ends. The
# loads are four 32.5 um segments each in ABBAABBA (A xrlp, B xrln) between
# two dummies tied to vss at both ends. A enters on the left and B on the
# right; links between neighbours are m1 bridges, the longer ones m1
# columns outside the pads, and B's middle link, which crosses A's outer
# one, goes in m2.

set strip_pitch 0.83
set load_l      20.25
set rbias_l     20.83     ;# twelve make 250 um

proc strip_y {centre count k} {
    global strip_pitch
    return [expr {$centre + ($k - ($count - 1) / 2.0) * $strip_pitch}]
}

proc pad_end {l} { return [expr {$l / 2.0 + 2.05}] }
proc pad_mid {l} { return [expr {$l / 2.0 + 1.0}] }

proc bridge {l side y1 y2} {
    set x [expr {$side * [pad_mid $l]}]
    rect metal1 [expr {$x - 0.2}] [expr {$y1 - 0.125}] [expr {$x + 0.2}] [expr {$y2 + 0.125}]
}

proc column {l side y1 y2} {
    set x1 [expr {$side * ([pad_end $l] - 0.1)}]
    set x2 [expr {$side * ([pad_end $l] + 0.65)}]
    rect metal1 $x1 [expr {$y1 - 0.15}] $x2 [expr {$y1 + 0.15}]
    rect metal1 $x1 [expr {$y2 - 0.15}] $x2 [expr {$y2 + 0.15}]
    set cx [expr {$side * ([pad_end $l] + 0.5)}]
    rect metal1 [expr {$cx - 0.15}] $y1 [expr {$cx + 0.15}] $y2
}

proc strip_to {l side y net} {
    global trunk_x
    set x [expr {$side * [pad_mid $l]}]
    via $x $y
    to_trunk $net $y $x
}

set loads [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 \
    l $load_l nx 10 guard 0]
place $loads 0 $load_y 90
set rbias [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 \
    l $rbias_l nx 12 guard 0]
place $rbias 0 $rbias_y 90

# strip k of the loads, position p = k - 1 in ABBAABBA
proc load_y_of {p} {
    global load_y
    return [strip_y $load_y 10 [expr {$p + 1}]]
}

strip_to $load_l -1 [load_y_of 0] drain_p
column   $load_l  1 [load_y_of 0] [load_y_of 3]
bridge   $load_l -1 [load_y_of 3] [load_y_of 4]
column   $load_l  1 [load_y_of 4] [load_y_of 7]
strip_to $load_l -1 [load_y_of 7] vss_l

strip_to $load_l  1 [load_y_of 1] drain_n
bridge   $load_l -1 [load_y_of 1] [load_y_of 2]
bridge   $load_l -1 [load_y_of 5] [load_y_of 6]
strip_to $load_l  1 [load_y_of 6] vss_r

set mx [pad_mid $load_l]
set cx [expr {[pad_end $load_l] + 1.3}]
foreach p {2 5} {
    via $mx [load_y_of $p]
    bar [load_y_of $p] $mx [expr {$cx + 0.2}]
}
rect metal2 [expr {$cx - 0.2}] [load_y_of 2] [expr {$cx + 0.2}] [load_y_of 5]

foreach p {-1 8} {
    strip_to $load_l -1 [load_y_of $p] vss_l
    strip_to $load_l  1 [load_y_of $p] vss_r
}

# bias chain, a serpentine from bias (top strip, left) to vss (bottom, left)
proc rbias_y_of {t} {
    global rbias_y
    return [strip_y $rbias_y 12 [expr {11 - $t}]]
}
for {set t 0} {$t < 11} {incr t} {
    bridge $rbias_l [expr {$t % 2 ? -1 : 1}] [rbias_y_of [expr {$t + 1}]] [rbias_y_of $t]
}
strip_to $rbias_l -1 [rbias_y_of 0] bias
strip_to $rbias_l -1 [rbias_y_of 11] vss_l

# ------------------------------------------------------------------------------
# Coupling capacitors
# ------------------------------------------------------------------------------
# The kit's cell has c0 on its outer m1 ring and m2 quadrants, and c1 on an
# m2 cross whose arms reach the middle of each side (0.27 wide). The N side
# is the mirror image, so that both drains see the same capacitance. Each
# drain trunk meets its capacitor's inner side.

# The kit's generator for this fixed device only instances its cell.
set cap_cell sky130_fd_pr__cap_vpp_11p5x11p7_m1m2_noshield
place $cap_cell -$cap_x $cap_y 0
place $cap_cell $cap_x $cap_y h

set arm_y [expr {$cap_y + 5.845}]
foreach sign {-1 1} net {drain_p drain_n} {
    set tx [dict get $trunk_x $net]
    set cx [expr {$sign * ($cap_x - $cap_size + 0.1)}]
    rect metal2 $tx [expr {$arm_y - 0.135}] $cx [expr {$arm_y + 0.135}]
    tie $net $arm_y
}

# ------------------------------------------------------------------------------
# Autozero switches
# ------------------------------------------------------------------------------
# Both in one two-finger device that shares vcm in the middle, its outer
# stripes outp and outn, gates below.

set zero [mos_row sky130_fd_pr__nfet_01v8 0.42 0.5 2 0 $zero_y bottom]
set out_y [expr {$zero_y + 1.5}]
set vcm_y [expr {$cap_y + $cap_height + 0.8}]
stripe_to $zero 0 $out_y
stripe_to $zero 2 $out_y
stripe_to $zero 1 $vcm_y
set inner [expr {$cap_x - $cap_size + 0.2}]
bar $out_y -$inner [expr {[stripe_x $zero 0] + 0.2}]
bar $out_y [expr {[stripe_x $zero 2] - 0.2}] $inner
bar $vcm_y -$edge 0.2
gate_bar $zero 0 1
set gate_y [dict get $zero pad_y]
set bottom [expr {$cap_y - 2.0}]
rect metal1 -0.15 $bottom 0.15 $gate_y

# ------------------------------------------------------------------------------
# Substrate tap along the foot
# ------------------------------------------------------------------------------
# In two halves, so that the autozero input leaves the cell between them.

set foot_y [expr {$cap_y - 0.9}]
foreach sign {-1 1} trunk {vss_l vss_r} {
    set x1 [expr {$sign * 1.0}]
    set x2 [expr {$sign * $tap_x}]
    tap psub [expr {min($x1, $x2)}] [expr {$foot_y - 0.35}] [expr {max($x1, $x2)}] [expr {$foot_y + 0.35}]
    rect via1 [expr {min($x1, $x2) + 0.3}] [expr {$foot_y - 0.16}] [expr {max($x1, $x2) - 0.3}] [expr {$foot_y + 0.16}]
    bar $foot_y [dict get $trunk_x $trunk] $x1
    tie $trunk $foot_y
}
bar $foot_y -$edge [dict get $trunk_x vss_l]

# ------------------------------------------------------------------------------
# Trunks
# ------------------------------------------------------------------------------
# The n-well and substrate taps under the pair span the cell in m1; each
# leaves a gap where a drain trunk crosses, and its m2 bar carries the net
# over the gap.

foreach ty [list $vdd_bottom $ptap_y] {
    foreach net {drain_p drain_n} {
        set x [dict get $trunk_x $net]
        box values [expr {$x - 0.6}]um [expr {$ty - 0.5}]um [expr {$x + 0.6}]um [expr {$ty + 0.5}]um
        erase metal1
        erase mcon
        erase via1
    }
}


# The inner nets that the benches reach (preamp_ac's tail and drains,
# comparator_noise's drains) and the two bias nets carry labels, so that
# extraction keeps the schematic's names for them.
set inner_nets {drain_p drain_n tail bias nbias}
dict for {net ys} $trunk_span {
    set x [dict get $trunk_x $net]
    set h [expr {$trunk_width / 2}]
    rect metal1 [expr {$x - $h}] [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] \
        [expr {$x + $h}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
    if {$net in $inner_nets} {
        set y [tcl::mathfunc::min {*}$ys]
        box values [expr {$x - $h}]um [expr {$y - 0.2}]um [expr {$x + $h}]um [expr {$y + 0.2}]um
        label $net c metal1
    }
}

# ------------------------------------------------------------------------------
# Ports, in the schematic's order
# ------------------------------------------------------------------------------

set pin_length 1.0
set left  [expr {-$edge + $pin_length}]
set right [expr {$edge - $pin_length}]
proc bar_pin {name y x1 x2 index} {
    global bar_width
    pin $name metal2 $x1 [expr {$y - $bar_width / 2}] $x2 [expr {$y + $bar_width / 2}] $index
}

bar_pin inp      [pair_bar_y inp] -$edge $left 1
bar_pin inn      [pair_bar_y inn] $right $edge 2
bar_pin outp     $out_y [expr {-$inner + 1.0}] [expr {-$inner + 2.0}] 3
bar_pin outn     $out_y [expr {$inner - 2.0}] [expr {$inner - 1.0}] 4
pin autozero metal1 -0.15 $bottom 0.15 [expr {$bottom + $pin_length}] 5
bar_pin vcm      $vcm_y -$edge $left 6
bar_pin vdd      $vdd_top -$edge $left 7
bar_pin vss      $foot_y -$edge $left 8

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

select top cell
puts "preamp: [box width] x [box height] (internal units of 5 nm)"
gds write preamp

# ------------------------------------------------------------------------------
# Extraction with the kit's coupling capacitors kept as devices
# ------------------------------------------------------------------------------
# The kit's Magic technology extracts no cap_vpp device: in a flattened
# layout the capacitor's fingers are only wiring. Here every generated
# transistor and resistor cell is flattened into the preamp, while the two
# capacitor cells stay the kit's own subcells, whose property "device
# primitive" makes ext2spice write them as cap_vpp instances (blackbox).
# The result, preamp.spice beside the GDS, is what the converter simulates
# (extracted = in the configurations); signoff matches it to the schematic.

foreach inst [cellname list childinst preamp] {
    if {![string match ${cap_cell}_* $inst]} {
        flatten -doinplace $inst
    }
}
select top cell
extract do local
extract no resistance
extract all
ext2spice cthresh 0
ext2spice hierarchy on
ext2spice blackbox on
ext2spice format ngspice
# parallel fingers of one device as one instance with m, their areas shared
ext2spice merge conservative
ext2spice -o preamp.spice
foreach f [glob -nocomplain *.ext] { file delete $f }

# ext2spice writes the wiring capacitors in an order that changes from one
# run to the next, and ngspice's figures move slightly with the order (design
# notes, entry 41). Sorted by their nodes and numbered again, the same layout
# always gives the same netlist.
set f [open preamp.spice]
set lines [split [string trimright [read $f] "\n"] "\n"]
close $f
set caps {}
set kept {}
foreach line $lines {
    if {[string index $line 0] eq "C"} {
        lappend caps [lrange $line 1 end]
    } else {
        lappend kept $line
    }
}
set ends [lsearch -exact $kept ".ends"]
set sorted {}
set k 0
foreach cap [lsort $caps] {
    lappend sorted "C$k [join $cap]"
    incr k
}
set f [open preamp.spice w]
puts $f [join [concat [lrange $kept 0 [expr {$ends - 1}]] $sorted [lrange $kept $ends end]] "\n"]
close $f
quit -noprompt
