# MIRRORED TWO-ROW CELL

# Two mirrored device rows, nfets over the ground rail and pfets under the
# power rail, with their metal3 tracks between the rows. The cell script sets
# its plan and spacings as the globals named on the first four lines below,
# and the sizes file sets device_sizes and device_table.
proc build_mirrored_cell {cell sizes directory} {
    global net_pairs nrow_plan prow_plan track_order
    global input_ports output_ports power_rail ground_rail
    global npitch ppitch ngap pgap side_gap twist_offset
    global track_pitch track0 rail_height tap_gap edge
    global device_sizes device_table
    global pgate_pad metal1_pad_half_height metal3_pad_length metal3_space
    global track_half_width metal2_pad_half_height metal2_half_width
    global metal4_half_width metal4_end via1_size
    global row_space nwell_margin nwell_overhang port_length

    # PLAN
    source $sizes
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

    # ROW HEIGHTS
    set wn 0
    foreach f $nrow {set wn [expr {max($wn, [dict get $f wu])}]}
    set wp 0
    foreach f $prow {set wp [expr {max($wp, [dict get $f wu])}]}
    set nbottom [expr {$rail_height + $tap_gap}]
    set top_track [expr {$track0 + ($ntracks - 1) * $track_pitch}]

    # The lowest pfet metal3 pad is a gate stack's.
    set gate_reach [expr {$pgate_pad + $metal1_pad_half_height + $metal3_pad_length / 2}]
    set ptop [expr {max($top_track + $track_half_width + $metal3_space + $gate_reach + $wp,
        $nbottom + $wn + $wp + $row_space)}]
    set ptap [expr {$ptop + $tap_gap}]
    set height [expr {$ptap + $rail_height}]

    # NEW CELL

    # Remove every .mag file in the directory first, or Magic loads the old copy.
    foreach file [glob -nocomplain -directory $directory *.mag] {
        file delete $file
    }
    cd $directory
    load $cell
    catch {cellname delete (UNNAMED)}
    units internal
    snap internal

    # RAILS, TAPS AND WELL
    tap_strip psubdiff psubdiffcont 0 $width 0 $rail_height
    tap_strip nsubdiff nsubdiffcont 0 $width $ptap $rail_height
    rect nwell 0 [expr {$ptop - $wp - $nwell_margin}] $width [expr {$height + $nwell_overhang}]

    # DEVICES
    set ncols {}
    foreach f $nrow {
        set ncols [concat $ncols [draw_nfet $f $nbottom $rail_height]]
    }
    set pcols {}
    foreach f $prow {
        set pcols [concat $pcols [draw_pfet $f $ptop $ptap]]
    }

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

    # TRACKS AND STUBS
    set segments {}
    foreach entry $tracks {
        lassign $entry k rows twisted
        set y1 [expr {$track0 + $k * $track_pitch}]
        foreach row $rows {
            set yt [expr {$track0 + $k * $track_pitch}]
            foreach segment $row {
                lassign $segment net lo hi
                track $lo $hi $yt
                dict lappend segments $net [list $lo $hi $yt]
            }
            incr k
        }
        if {$twisted} {
            crossover [expr {$center - $twist_offset}] [expr {$center + $twist_offset}] \
                $y1 [expr {$y1 + $track_pitch}]
        }
    }
    foreach col $ncols {
        lassign $col x y net
        metal2_stub $x $y [track_at $segments $net $x]
    }
    foreach col $pcols {
        lassign $col x y net
        metal4_stub $x $y [track_at $segments $net $x]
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

    # CHECK AND WRITE
    select top cell
    drc check
    drc catchup
    puts "$cell: Magic DRC count [drc list count total]"

    writeall force
    file delete -force $cell.gds
    gds write $cell.gds
    if {![file exists $cell.gds]} {
        error "no GDS was written"
    }
}
