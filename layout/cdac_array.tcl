# ==============================================================================
# cdac_array.tcl    two mirrored MIM arrays with a dummy ring
# ==============================================================================
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
#     layout/cdac_array.tcl, from the folder that takes cdac_array.gds

# ------------------------------------------------------------------------------
# Placement of one side
# ------------------------------------------------------------------------------
# Row 15 first, column 0 on the outer edge; the N side is the mirror image.
# Digits are groups, l is the LSB-down unit. Groups 0 to 2 sit at the foot of
# the two middle columns, next to where the trunks leave, to keep their routes
# short. Each column holds each of its groups in one unbroken run, since its
# runs reach their trunks in a staircase.
#
# Columns of one group stand together, and group 5 takes the outer edge, so
# that every channel but the middle one carries a single group's trunks.
# Groups switch apart during a conversion, and the coupling between their
# routes costs Vref charge on every step.

set side_map {
    5777766336677775
    5777766336677775
    5777766336677775
    5777766336677775
    5777766446677775
    5777766446677775
    5777766446677775
    5777766446677775
    5777766446677775
    5777766446677775
    5777766446677775
    5777766446677775
    5777766226677775
    5777766226677775
    5777766116677775
    57777660l6677775
}

# ------------------------------------------------------------------------------
# Pitches and widths (um)
# ------------------------------------------------------------------------------
# The generator's unit, unflipped: m3 plate x -1.93..1.93, y -1.2..1.2, MIM
# x -1.73..0.27, top plate m4 x -1.535..0.075, bottom contact m4 x 1.43..1.91.

set row_pitch    3.6     ;# MIM to unrelated m3 1.34 (capm.11) across the gap
set plate_pitch  5.1     ;# two MIM sides facing: 1.54 and a little more
set plate_half   1.93
set plate_height 1.2
set top_left     -1.535
set top_right    0.075
set pad_left     1.43

set trunk_width  0.4
set trunk_space  0.4
set trunk_gap    1.2     ;# between a column's trunks, each its own group
set side_space   2.0     ;# between the P and N trunks of the middle channel
set channel_min  2.0
set stub_half    0.4
set strap_half   0.2
set bus_width    0.6
set m2_pitch     1.6     ;# buses run side by side along the whole side
set m2_width     0.4

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc row_y {row} {
    global row_pitch
    return [expr {$row * $row_pitch}]
}

proc pin {name layer x1 y1 x2 y2 index} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make $index
}

# ------------------------------------------------------------------------------
# Columns
# ------------------------------------------------------------------------------
# Columns from left to right: dummy, P 0..15, N 15..0, dummy. Odd P columns
# and even N columns have their bottom contact on the right (face +1). Faces
# meet in pairs, so every channel between contacts carries bottom trunks and
# every gap between MIM sides carries none.

set columns {}
lappend columns [list dummy - 1]
for {set c 0} {$c < 16} {incr c} {
    lappend columns [list p $c [expr {$c % 2 ? 1 : -1}]]
}
for {set c 15} {$c >= 0} {incr c -1} {
    lappend columns [list n $c [expr {$c % 2 ? -1 : 1}]]
}
lappend columns [list dummy - -1]

proc column_groups {column} {
    global side_map
    lassign $column side index face
    set groups {}
    for {set row 0} {$row < 16} {incr row} {
        if {$side eq "dummy"} {
            lappend groups -
        } else {
            lappend groups [string index [lindex $side_map [expr {15 - $row}]] $index]
        }
    }
    return $groups
}

# runs bottom up: {group first_row last_row}
proc column_runs {column} {
    set runs {}
    set row 0
    foreach group [column_groups $column] {
        if {$group eq "-"} { return {} }
        if {[llength $runs] && [lindex $runs end 0] eq $group} {
            lset runs end 2 $row
        } else {
            foreach run $runs {
                if {[lindex $run 0] eq $group} { error "group $group split in a column" }
            }
            lappend runs [list $group $row $row]
        }
        incr row
    }
    return $runs
}

proc stack_width {column} {
    global trunk_width trunk_gap
    set trunks [llength [column_runs $column]]
    if {$trunks == 0} { return 0 }
    return [expr {$trunks * $trunk_width + ($trunks - 1) * $trunk_gap}]
}

# column x positions
set x 0.0
set previous {}
set column_x {}
foreach column $columns {
    if {[llength $previous]} {
        set previous_face [lindex $previous 2]
        if {$previous_face == 1 && [lindex $column 2] == -1} {
            set middle $trunk_space
            if {[lindex $previous 0] ne [lindex $column 0]} {
                set middle $side_space
            }
            set channel [expr {2 * $trunk_space + $middle + [stack_width $previous] + [stack_width $column]}]
            set channel [expr {max($channel_min, $channel)}]
            set x [expr {$x + 2 * $plate_half + $channel}]
        } else {
            set x [expr {$x + $plate_pitch}]
        }
    }
    lappend column_x $x
    set previous $column
}

# ------------------------------------------------------------------------------
# Units
# ------------------------------------------------------------------------------

set unit [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 \
    w 2 l 2 nx 1 ny 1]
cellname create cdac_array
load cdac_array
box values 0 0 0 0

set column_count [llength $columns]
for {set i 0} {$i < $column_count} {incr i} {
    set column [lindex $columns $i]
    set cx [lindex $column_x $i]
    set face [lindex $column 2]
    set orient [expr {$face == 1 ? "0" : "h"}]
    for {set row -1} {$row <= 16} {incr row} {
        set y [row_y $row]
        box values 0 0 0 0
        getcell $unit $orient child 0 0 parent ${cx}um ${y}um
        identify [format "c%02d_r%02d" $i [expr {$row + 1}]]
    }
}

proc dummy {i row} {
    global columns
    return [expr {[lindex $columns $i 0] eq "dummy" || $row < 0 || $row > 15}]
}

# ------------------------------------------------------------------------------
# Dummy ring
# ------------------------------------------------------------------------------
# Each dummy joins its top plate to its bottom contact in m4. The ring is
# joined in m3, except the bottom row, which the trunks pass, in m4.

for {set i 0} {$i < $column_count} {incr i} {
    set cx [lindex $column_x $i]
    set face [lindex $columns $i 2]
    for {set row -1} {$row <= 16} {incr row} {
        if {![dummy $i $row]} continue
        set y [row_y $row]
        set x1 [expr {$cx + $face * ($top_right - 0.1)}]
        set x2 [expr {$cx + $face * ($pad_left + 0.1)}]
        rect metal4 [expr {min($x1, $x2)}] [expr {$y - 0.4}] [expr {max($x1, $x2)}] [expr {$y + 0.4}]
    }
}

foreach i [list 0 [expr {$column_count - 1}]] {
    set cx [lindex $column_x $i]
    rect metal3 [expr {$cx - $plate_half}] [expr {[row_y -1] - $plate_height}] \
        [expr {$cx + $plate_half}] [expr {[row_y 16] + $plate_height}]
}

set left_x  [expr {[lindex $column_x 0] - $plate_half}]
set right_x [expr {[lindex $column_x end] + $plate_half}]
set y [row_y 16]
rect metal3 $left_x [expr {$y - $plate_height}] $right_x [expr {$y + $plate_height}]
set y [row_y -1]
rect metal4 $left_x [expr {$y - 0.4}] $right_x [expr {$y + 0.4}]

# Substrate tap along the left side, so that the substrate under the array
# extracts as vss and not as a floating node between every pair of nets.

set tap_x [expr {$left_x - 2.0}]
set tap_y1 [expr {[row_y -1] - $plate_height}]
set tap_y2 [expr {[row_y 16] + $plate_height}]
proc tap_rect {layer inset} {
    global tap_x tap_y1 tap_y2
    rect $layer [expr {$tap_x + $inset}] [expr {$tap_y1 + $inset}] \
        [expr {$tap_x + 1.6 - $inset}] [expr {$tap_y2 - $inset}]
}
tap_rect psubdiff 0.0
tap_rect locali 0.1
tap_rect psubdiffcont 0.2
tap_rect metal1 0.2
tap_rect mcon 0.3
tap_rect metal2 0.2
tap_rect via1 0.35
tap_rect via2 0.35
rect metal3 $tap_x $tap_y1 $left_x $tap_y2

# ------------------------------------------------------------------------------
# Top plates
# ------------------------------------------------------------------------------
# One m4 strap down each column, joined by a bus between row 15 and the
# dummy row, over its own side only. Straps run on half a row below row 0,
# so that row 0 keeps the strap's overlap of its plates that other rows have.

set bus_y1 [expr {[row_y 15] + 1.8 - $bus_width / 2}]
set bus_y2 [expr {$bus_y1 + $bus_width}]
set strap_y1 [expr {[row_y 0] - $row_pitch / 2}]
foreach side {p n} {
    set xs {}
    for {set i 0} {$i < $column_count} {incr i} {
        if {[lindex $columns $i 0] ne $side} continue
        set cx [lindex $column_x $i]
        set face [lindex $columns $i 2]
        set centre [expr {$cx + $face * ($top_left + $top_right) / 2}]
        rect metal4 [expr {$centre - $strap_half}] $strap_y1 [expr {$centre + $strap_half}] $bus_y2
        lappend xs $centre
    }
    set xs [lsort -real $xs]
    if {$side eq "p"} {
        set top_p_box [list $left_x $bus_y1 [expr {[lindex $xs end] + $strap_half}] $bus_y2]
    } else {
        set top_n_box [list [expr {[lindex $xs 0] - $strap_half}] $bus_y1 $right_x $bus_y2]
    }
}
rect metal4 {*}$top_p_box
rect metal4 {*}$top_n_box

# ------------------------------------------------------------------------------
# Bottom plates
# ------------------------------------------------------------------------------
# A column's runs reach trunks in the channel on its contact side, the lowest
# run the nearest, so that no stub meets another run's trunk. Trunks run down
# past the dummy row to one m2 bus for each group.

set bus_order {7 6 5 4 3 2 1 0 l}
set bus_top [expr {[row_y -1] - $plate_height - 1.0}]
proc bus_y {group} {
    global bus_order bus_top m2_pitch
    return [expr {$bus_top - [lsearch $bus_order $group] * $m2_pitch}]
}

set bus_span {}
for {set i 0} {$i < $column_count} {incr i} {
    set column [lindex $columns $i]
    set side [lindex $column 0]
    if {$side eq "dummy"} continue
    set cx [lindex $column_x $i]
    set face [lindex $column 2]
    set edge [expr {$cx + $face * $plate_half}]
    set k 0
    foreach run [column_runs $column] {
        lassign $run group first last
        set near [expr {$edge + $face * ($trunk_space + $k * ($trunk_width + $trunk_gap))}]
        set far  [expr {$near + $face * $trunk_width}]
        set x1 [expr {min($near, $far)}]
        set x2 [expr {max($near, $far)}]

        # stubs
        for {set row $first} {$row <= $last} {incr row} {
            set y [row_y $row]
            rect metal3 [expr {min($edge, $far)}] [expr {$y - $stub_half}] \
                [expr {max($edge, $far)}] [expr {$y + $stub_half}]
        }

        # trunk and its drop to the bus
        set by [bus_y $group]
        set m2_half [expr {$m2_width / 2}]
        rect metal3 $x1 [expr {$by - $m2_half}] $x2 [expr {[row_y $last] + $stub_half}]
        rect via2 $x1 [expr {$by - $m2_half}] $x2 [expr {$by + $m2_half}]
        dict lappend bus_span $side$group $x1 $x2
        incr k
    }
}

foreach net [dict keys $bus_span] {
    set xs [lsort -real [dict get $bus_span $net]]
    set by [bus_y [string range $net 1 end]]
    set m2_half [expr {$m2_width / 2}]
    if {[string index $net 0] eq "p"} {
        rect metal2 $left_x [expr {$by - $m2_half}] [lindex $xs end] [expr {$by + $m2_half}]
    } else {
        rect metal2 [lindex $xs 0] [expr {$by - $m2_half}] $right_x [expr {$by + $m2_half}]
    }
}

# ------------------------------------------------------------------------------
# Ports, in the schematic's order
# ------------------------------------------------------------------------------

set index 1
set pin_length 1.0
foreach net {top_p top_n} {
    set b [set ${net}_box]
    if {$net eq "top_p"} {
        pin $net metal4 [lindex $b 0] [lindex $b 1] [expr {[lindex $b 0] + $pin_length}] [lindex $b 3] $index
    } else {
        pin $net metal4 [expr {[lindex $b 2] - $pin_length}] [lindex $b 1] [lindex $b 2] [lindex $b 3] $index
    }
    incr index
}
foreach side {p n} {
    foreach group $bus_order {
        set by [bus_y $group]
        set y1 [expr {$by - $m2_width / 2}]
        set y2 [expr {$by + $m2_width / 2}]
        if {$side eq "p"} {
            pin $side$group metal2 $left_x $y1 [expr {$left_x + $pin_length}] $y2 $index
        } else {
            pin $side$group metal2 [expr {$right_x - $pin_length}] $y1 $right_x $y2 $index
        }
        incr index
    }
}
set y [row_y 8]
pin vss metal3 $left_x [expr {$y - $plate_height}] [expr {$left_x + $pin_length}] \
    [expr {$y + $plate_height}] $index

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

select top cell
puts "cdac_array: [box width] x [box height] (internal units of 5 nm)"
gds write cdac_array
quit -noprompt
