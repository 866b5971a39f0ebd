# MIRRORED TWO-ROW CELL

# Places both rows about the center line and assigns their tracks, from the
# globals that the cell's builder sets.
proc plan_mirrored_cell {} {
    global net_pairs nrow_plan prow_plan track_order
    global input_ports output_ports npitch ppitch ngap pgap edge

    pair_nets $net_pairs
    check_plan [list $nrow_plan $prow_plan]
    set nplan [plan_row $nrow_plan $npitch]
    set pplan [plan_row $prow_plan $ppitch]
    set center [expr {$edge + max([row_reach $nplan $ngap], [row_reach $pplan $pgap])}]
    set width [expr {2 * $center}]
    set nrow [place_row $nplan $center $ngap]
    set prow [place_row $pplan $center $pgap]
    check_rows [concat $nrow $prow]

    set columns {}
    foreach f [concat $nrow $prow] {
        set columns [concat $columns [finger_columns $f]]
    }
    set units [track_units $columns $center [concat $input_ports $output_ports]]
    lassign [pack_tracks $units [track_rank $units $track_order]] tracks ntracks
    return [dict create nrow $nrow prow $prow tracks $tracks ntracks $ntracks width $width \
        center $center nplan $nplan pplan $pplan]
}

# Two mirrored device rows, nfets over the ground rail and pfets under the
# power rail, with their metal3 tracks between the rows, drawn as a new cell
# in the current directory. The cell's builder sets its plan and spacings as
# the globals that plan_mirrored_cell and draw_two_rows name, and its sizes
# set device_sizes and device_table. Returns the plan with the drawn height,
# pfet tap and track segments.
proc draw_mirrored_cell {cell} {
    global input_ports output_ports power_rail ground_rail
    global ngap pgap track0 rail_height
    global track_half_width metal2_pad_half_height metal2_half_width
    global metal4_half_width metal4_end via1_size port_length

    # PLAN
    set plan [plan_mirrored_cell]
    foreach key {nrow prow tracks ntracks width center nplan pplan} {
        set $key [dict get $plan $key]
    }

    # NEW CELL
    open_cell $cell

    set drawn [draw_two_rows $nrow $prow $tracks $ntracks $width $center]
    set height [dict get $drawn height]
    set ptap [dict get $drawn ptap]
    set top_track [dict get $drawn top_track]
    set segments [dict get $drawn segments]

    # SHIELDS

    # Shields at both ends of the mirrored core. The unpaired devices beyond
    # them differ from end to end, so their stubs are screened from the core:
    # ground on metal2 in the nfet row and power on metal4 in the pfet row.
    set bottom_edge [expr {$track0 - $metal2_pad_half_height}]
    set top_edge [expr {$top_track + $metal2_pad_half_height}]
    foreach side {-1 1} {
        set xn [expr {$center + $side * [shield_offset $nplan $ngap]}]
        set yn [expr {$rail_height / 2}]
        centered via1 $xn $yn $via1_size $via1_size
        rect metal2 [expr {$xn - $metal2_half_width}] [expr {$yn - $metal2_pad_half_height}] \
            [expr {$xn + $metal2_half_width}] $top_edge
        set xp [expr {$center + $side * [shield_offset $pplan $pgap]}]
        set yp [expr {$ptap + $rail_height / 2}]
        rail_stack $xp $yp
        rect metal4 [expr {$xp - $metal4_half_width}] $bottom_edge \
            [expr {$xp + $metal4_half_width}] [expr {$yp + $metal4_end}]
    }

    # PORTS
    foreach net $input_ports {
        set yt [track_at $segments $net 0]
        port_label $net metal3 input signal 0 [expr {$yt - $track_half_width}] \
            $port_length [expr {$yt + $track_half_width}]
    }
    foreach net $output_ports {
        set yt [track_at $segments $net $width]
        port_label $net metal3 output signal [expr {$width - $port_length}] [expr {$yt - $track_half_width}] \
            $width [expr {$yt + $track_half_width}]
    }
    port_label $power_rail metal1 inout power 0 $ptap $port_length [expr {$ptap + $rail_height}]
    port_label $ground_rail metal1 inout ground 0 0 $port_length $rail_height

    puts "$cell: [format %.2f [units_to_um $width]] x [format %.2f [units_to_um $height]] um,\
        [llength $nrow] nfet and [llength $prow] pfet fingers, $ntracks tracks"
    return [dict merge $plan $drawn]
}
