# TWO DEVICE ROWS

# Nfets over the ground rail and pfets under the power rail, with their metal3
# tracks between the rows, drawn into the cell being edited from its origin.
# Rows come placed, as from place_row or pack_right, and tracks as from
# pack_tracks. Returns the height, the pfet tap bottom, the top track and the
# track segments as net {lo hi y}.
proc draw_two_rows {nrow prow tracks ntracks width center} {
    global track_pitch track0 rail_height tap_gap twist_offset
    global pgate_pad metal1_pad_half_height metal3_pad_length metal3_space
    global track_half_width row_space nwell_margin nwell_overhang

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
    return [dict create height $height ptap $ptap top_track $top_track segments $segments]
}

# PLAIN ROWS

# Devices packed from the left edge in blocks of {nfet items} {pfet items},
# each block starting both rows at the same x. An item is a device name or
# {gap N [NAME]}, which leaves N units free and records the middle of the gap
# under NAME. Each net takes one track from its leftmost to its rightmost
# column, and the nets in `ports` reach the left edge. Returns the placed
# rows, the track units, the width and the recorded gaps.
proc plan_plain_cell {blocks ports} {
    global npitch ppitch edge track_overhang
    set nrow {}
    set prow {}
    set ncursor $edge
    set pcursor $edge
    set marks {}
    foreach block $blocks {
        set start [expr {max($ncursor, $pcursor)}]
        foreach items $block row {nrow prow} pitch [list $npitch $ppitch] cursor {ncursor pcursor} {
            set x $start
            foreach item $items {
                if {[lindex $item 0] eq "gap"} {
                    lassign $item kind size name
                    if {$name ne ""} {
                        dict set marks $name [expr {$x + $size / 2}]
                    }
                    incr x $size
                    continue
                }
                set planned [lmap f [expand_plain [list $item]] {plan_finger $f $pitch}]
                set placed [pack_right $planned $x]
                set $row [concat [set $row] $placed]
                set last [lindex $placed end]
                set x [expr {[dict get $last x] + [dict get $last extent_right]}]
            }
            set $cursor $x
        }
    }
    set width [expr {max($ncursor, $pcursor) + $edge}]

    set spans {}
    foreach f [concat $nrow $prow] {
        foreach col [finger_columns $f] {
            lassign $col x net
            if {[dict exists $spans $net]} {
                lassign [dict get $spans $net] lo hi
                dict set spans $net [list [expr {min($lo, $x)}] [expr {max($hi, $x)}]]
            } else {
                dict set spans $net [list $x $x]
            }
        }
    }
    set units {}
    dict for {net span} $spans {
        lassign $span lo hi
        set lo [expr {$net in $ports ? 0 : $lo - $track_overhang}]
        lappend units [list $net [list [list [list $net $lo [expr {$hi + $track_overhang}]]]] 0]
    }
    return [dict create nrow $nrow prow $prow units $units width $width marks $marks]
}
