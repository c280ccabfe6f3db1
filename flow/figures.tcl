# ==============================================================================
# figures.tcl    corner timing, area and cell count of the routed controller
# ==============================================================================

# The final report's session has both corners and the extracted SPEF. Its SDC
# is read again to be sure of the {50 100} clock that write_ref_sdc.tcl drops.
set ::clock_tree_built 1
source $::env(CTRL_SDC_FILE)

set corners $::env(CORNERS)
set report  [open $::env(REPORTS_DIR)/ctrl_figures.rpt w]

# ------------------------------------------------------------------------------
# Worst slack at each corner
# ------------------------------------------------------------------------------

proc worst_slack {corner side} {
    set worst ""
    foreach path [find_timing_paths -scenes $corner -path_delay $side \
                      -group_path_count 10000 -endpoint_path_count 1] {
        set slack [get_property $path slack]
        if {$worst eq "" || $slack < $worst} { set worst $slack }
    }
    if {$worst eq ""} { error "no $side paths at corner $corner" }
    return $worst
}

foreach corner $corners {
    puts $report [format "slack %s setup %.4f hold %.4f" $corner \
              [worst_slack $corner max] [worst_slack $corner min]]
}

# ------------------------------------------------------------------------------
# Clock to output, slow corner
# ------------------------------------------------------------------------------

# Each output is due output_limit after the launching edge, so its delay is
# the limit less its slack.
foreach port [get_ports -filter "direction == output" *] {
    set path [lindex [find_timing_paths -to $port -path_delay max -scenes slow] 0]
    set slew [expr {max([get_property $port slew_max_rise], [get_property $port slew_max_fall])}]
    puts $report [format "output %s delay %.4f slew %.4f" [get_name $port] \
              [expr {$output_limit - [get_property $path slack]}] $slew]
}

# ------------------------------------------------------------------------------
# Cells and area
# ------------------------------------------------------------------------------

# Taps and fillers are physical only and not counted.
set count 0
set area  0.0
foreach inst [[ord::get_db_block] getInsts] {
    set master [$inst getMaster]
    if {[regexp {__(tapvpwrvgnd|fill|decap)_} [$master getName]]} continue
    incr count
    set area [expr {$area + [ord::dbu_to_microns [$master getWidth]] * \
                            [ord::dbu_to_microns [$master getHeight]]}]
}
puts $report [format "cells %d area %.2f" $count $area]
close $report
