# RAILS BY DEVICE

# Nfets stand on the ground rail and take VDD as a track. A pfet straps to
# the strip over its own well, VDD or its body, and takes VSS as a track.
proc finger_rails {f} {
    global device_wells power_rail ground_rail
    if {[string match nfet* [dict get $f type]]} {
        return [list "" $ground_rail]
    }
    set name [dict get $f name]
    if {[dict exists $device_wells $name]} {
        return [list [dict get $device_wells $name] ""]
    }
    return [list $power_rail ""]
}

proc with_rails {rails script} {
    global power_rail ground_rail
    set saved [list $power_rail $ground_rail]
    lassign $rails power_rail ground_rail
    set code [catch {uplevel 1 $script} result]
    lassign $saved power_rail ground_rail
    return -code $code $result
}

proc plan_in_row {f pitch} {
    with_rails [finger_rails $f] {plan_finger $f $pitch}
}

proc columns_in_row {f} {
    with_rails [finger_rails $f] {finger_columns $f}
}

# CENTERED ROWS

# A half row runs from its outer end to the center block and holds device
# names, {NAME flip} and {gap N [NAME]}. The center block holds the devices
# that are their own mirror image.
proc expand_half_row {items pitch} {
    set entries {}
    foreach item $items {
        if {[lindex $item 0] eq "gap"} {
            lassign $item kind size name
            lappend entries [dict create gap $size name $name]
            continue
        }
        lassign $item name option
        if {[partner_device $name] eq $name} {
            error "device $name is its own mirror image and belongs in the center block"
        }
        set dev [device $name]
        set flip [expr {$option eq "flip"}]
        for {set i 0} {$i < [dict get $dev fingers]} {incr i} {
            lappend entries [plan_in_row [finger $dev $i [expr {($i + $flip) % 2}]] $pitch]
        }
    }
    return $entries
}

proc center_block {names pitch} {
    set block [lmap f [expand_plain $names] {plan_in_row $f $pitch}]
    set half [expr {([span_width $block] + 1) / 2}]
    return [list $block $half]
}

proc half_row_width {entries} {
    set total 0
    foreach entry $entries {
        if {[dict exists $entry gap]} {
            incr total [dict get $entry gap]
        } else {
            incr total [expr {[dict get $entry extent_right] - [dict get $entry extent_left]}]
        }
    }
    return $total
}

# Places a planned row about the center line, its halves `clearance` or
# more from it. Returns the fingers and the named gaps of the left half as
# NAME {lo hi}.
proc place_centered_row {entries block block_half clearance center pitch} {
    set placed [pack_right $block [expr {$center - $block_half}]]
    set cursor [expr {$center - max($block_half, $clearance)}]
    set marks {}
    foreach entry [lreverse $entries] {
        if {[dict exists $entry gap]} {
            set lo [expr {$cursor - [dict get $entry gap]}]
            if {[dict get $entry name] ne ""} {
                dict set marks [dict get $entry name] [list $lo $cursor]
            }
            set cursor $lo
            continue
        }
        set x [expr {$cursor - [dict get $entry extent_right]}]
        set cursor [expr {$x + [dict get $entry extent_left]}]
        set f [dict merge $entry [dict create x $x]]
        set image [plan_in_row [mirror_finger $f] $pitch]
        lappend placed $f [dict merge $image [dict create x [expr {2 * $center - $x}]]]
    }
    return [list $placed $marks]
}

# WELLS

# Wells by net, each over its fingers and a margin.
proc pfet_wells {prow} {
    global well_margin well_space
    set wells {}
    foreach f $prow {
        set net [lindex [finger_rails $f] 0]
        set lo [expr {[dict get $f x] + [dict get $f extent_left] - $well_margin}]
        set hi [expr {[dict get $f x] + [dict get $f extent_right] + $well_margin}]
        if {[dict exists $wells $net]} {
            lassign [dict get $wells $net] olo ohi
            set lo [expr {min($lo, $olo)}]
            set hi [expr {max($hi, $ohi)}]
        }
        dict set wells $net [list $lo $hi]
    }
    dict for {net span} $wells {
        dict for {other other_span} $wells {
            if {$net eq $other} continue
            lassign $span lo hi
            lassign $other_span olo ohi
            if {$lo < $ohi + $well_space && $olo < $hi + $well_space} {
                error "the wells of $net and $other are closer than the well spacing"
            }
        }
    }
    return $wells
}

# MIMS

proc partner_mim {name} {
    global mim_table
    lassign [dict get $mim_table $name] key nets
    set image [lmap net $nets {partner_net $net}]
    dict for {other info} $mim_table {
        if {[lindex $info 0] eq $key && [lindex $info 1] eq $image} {
            return $other
        }
    }
    error "MIM $name has no mirror partner"
}

proc mim_side {name} {
    global mim_table mim_sizes
    lassign [dict get $mim_table $name] key nets
    set size [dict get $mim_sizes $key]
    if {[dict get $size w] != [dict get $size l]} {
        error "MIM $name is not square"
    }
    return [um_to_units [dict get $size w]]
}

# Capm and top plate, the bottom plate's metal3 drawn by the caller.
proc draw_mim_top {x1 y side} {
    global contact_inset patch_inset
    set x2 [expr {$x1 + $side}]
    set y2 [expr {$y + $side}]
    rect mimcap $x1 $y $x2 $y2
    rect mimcapcontact [expr {$x1 + $contact_inset}] [expr {$y + $contact_inset}] \
        [expr {$x2 - $contact_inset}] [expr {$y2 - $contact_inset}]
    rect metal4 [expr {$x1 + $patch_inset}] [expr {$y + $patch_inset}] \
        [expr {$x2 - $patch_inset}] [expr {$y2 - $patch_inset}]
}

# TRACKS

# Pair nets whose tracks run out to the edge on their own side.
proc reach_edges {units nets width} {
    set reached {}
    foreach unit $units {
        lassign $unit name rows twisted
        if {$name in $nets} {
            if {$twisted || [llength $rows] != 1 || [llength [lindex $rows 0]] != 2} {
                error "port $name does not stay on its own side"
            }
            lassign [lindex $rows 0] near far
            lassign $near net lo hi
            lassign $far other olo ohi
            set rows [list [list [list $net 0 $hi] [list $other $olo $width]]]
        }
        lappend reached [list $name $rows $twisted]
    }
    return $reached
}

# The nets in `top` take the highest rows, in their order.
proc stack_tracks {units top} {
    global track_order
    set low {}
    set high {}
    foreach unit $units {
        if {[lindex $unit 0] in $top} {
            lappend high $unit
        } else {
            lappend low $unit
        }
    }
    lassign [pack_tracks $low [track_rank $low $track_order]] placed count
    lassign [pack_tracks $high [track_rank $high $top]] upper upper_count
    foreach entry $upper {
        lassign $entry k rows twisted
        lappend placed [list [expr {$k + $count}] $rows $twisted]
    }
    return [list $placed [expr {$count + $upper_count}]]
}

# CELL

# Draws the track-and-hold as the cell "track_hold" in the current directory,
# from device_sizes, device_table, device_wells, mim_sizes and mim_table as
# its sizes set them.
proc draw_track_hold {} {
    uplevel #0 {
        set net_pairs {
            INP   INN
            OUTP  OUTN
            hp    hn
            sp.a  sn.a
            sp.x  sn.x
        }
        set power_rail VDD
        set ground_rail VSS

        # The sampling switch and its dummy sit next to the center block, so
        # the clock tracks stay short.
        set nrow_half {sp.mpu sp.mrn {gap 120} sp.msw sp.mdum {sp.moff flip}}
        set nrow_center {track_inv.mn en_inv.mn}
        set prow_half {{gap 400 outer} sp.mrp {gap 400 wells} sp.mpd {gap 400 bias} sp.msrc}
        set prow_center {mb mboff track_inv.mp en_inv.mp}
        set mim_half {sp.chold sp.cbyp}
        set hold_mim sp.chold

        # Metal4 drops at the low and high end of each gap of the pfet row,
        # from the MIM plate, a MIM's top plate or a well's strip.
        set drop_plan {
            outer {VSS plate}  {sp.x strip}
            wells {hp mim}     {OUTP strip}
            bias  {sp.a mim}   {VDD strip}
        }

        # Track rows from the nfet row up. The hold node goes on top, where the
        # pull-down gates and its MIM drop reach it without crossing another
        # track, with ground between it and the bypass node. The clocks go
        # lowest.
        set track_order {TRACK trackb enb EN IBIAS VDD INP OUTP sp.x}
        set top_tracks {sp.a VSS hp}
        set edge_ports {INP input OUTP output}

        # SPACINGS

        set npitch 88           ;# as the comparator's rows
        set ppitch 140
        set track_pitch 132
        set track0 60
        set rail_height 106
        set tap_gap 80
        set edge 60
        set twist_offset 80

        set well_margin 40      ;# finger block to its well edge
        set well_space 254      ;# 1.27 um between wells of different nets
        set drop_inset 100      ;# gap end to its drop

        # MIMs, every distance from the edge of a capm
        set contact_inset 40
        set patch_inset 39
        set plate_rim 40
        set mim_space 200       ;# over the kit's 0.84 um
        set mim_rise 420        ;# strip top to the capms, for 1.34 um to unrelated metal3
        set plate_band 200      ;# plate below the capms, which holds the ground via3
    }
    global power_rail ground_rail net_pairs mim_table mim_half hold_mim drop_plan
    global nrow_half nrow_center prow_half prow_center edge_ports top_tracks
    global npitch ppitch edge track0 track_pitch rail_height tap_gap
    global pgate_pad metal1_pad_half_height metal3_pad_length metal3_space track_half_width
    global row_space nwell_margin nwell_overhang port_length plate_rim plate_band mim_space mim_rise
    global patch_inset metal4_half_width metal4_end drop_inset via3_size

    pair_nets $net_pairs

    # PLAN
    set nentries [expand_half_row $nrow_half $npitch]
    lassign [center_block $nrow_center $npitch] nblock nblock_half
    set pentries [expand_half_row $prow_half $ppitch]
    lassign [center_block $prow_center $ppitch] pblock pblock_half

    set mim_width 0
    foreach name $mim_half {
        incr mim_width [expr {[mim_side $name] + $mim_space}]
    }
    set mim_reach [expr {$mim_width - $mim_space / 2 + $plate_rim}]

    # The nfet halves stay clear of the pfet center block. Its stubs would
    # otherwise cross the hold track of one side only.
    set clearance [expr {max($nblock_half, $pblock_half)}]
    set reach [expr {max($clearance + [half_row_width $nentries], $pblock_half + [half_row_width $pentries],
        $mim_reach)}]
    set center [expr {$edge + $reach}]
    set width [expr {2 * $center}]

    lassign [place_centered_row $nentries $nblock $nblock_half $clearance $center $npitch] nrow
    lassign [place_centered_row $pentries $pblock $pblock_half $pblock_half $center $ppitch] prow pmarks
    check_rows [concat $nrow $prow]
    set wells [pfet_wells $prow]

    # DROPS
    set drops {}
    foreach {gap low high} $drop_plan {
        lassign [dict get $pmarks $gap] lo hi
        foreach drop [list $low $high] x [list [expr {$lo + $drop_inset}] [expr {$hi - $drop_inset}]] {
            lassign $drop net from
            lappend drops [list $net $x $from] [list [partner_net $net] [expr {2 * $center - $x}] $from]
        }
    }
    set plate_reach $mim_reach
    foreach drop $drops {
        lassign $drop net x from
        if {$from eq "plate"} {
            set plate_reach [expr {max($plate_reach, abs($x - $center) + $drop_inset)}]
        }
    }

    # TRACKS
    set columns {}
    foreach f [concat $nrow $prow] {
        set columns [concat $columns [columns_in_row $f]]
    }
    foreach drop $drops {
        lassign $drop net x from
        lappend columns [list $x $net]
    }
    set units [reach_edges [track_units $columns $center {}] [dict keys $edge_ports] $width]
    lassign [stack_tracks $units $top_tracks] tracks ntracks

    # ROW HEIGHTS
    set wn 0
    foreach f $nrow {set wn [expr {max($wn, [dict get $f wu])}]}
    set wp 0
    foreach f $prow {set wp [expr {max($wp, [dict get $f wu])}]}
    set nbottom [expr {$rail_height + $tap_gap}]
    set top_track [expr {$track0 + ($ntracks - 1) * $track_pitch}]
    set gate_reach [expr {$pgate_pad + $metal1_pad_half_height + $metal3_pad_length / 2}]
    set ptop [expr {max($top_track + $track_half_width + $metal3_space + $gate_reach + $wp,
        $nbottom + $wn + $wp + $row_space)}]
    set ptap [expr {$ptop + $tap_gap}]
    set strip_top [expr {$ptap + $rail_height}]

    # NEW CELL
    open_cell track_hold

    # RAIL, STRIPS AND WELLS
    tap_strip psubdiff psubdiffcont 0 $width 0 $rail_height
    set well_bottom [expr {$ptop - $wp - $nwell_margin}]
    set pad [expr {$metal3_pad_length / 2}]
    dict for {net span} $wells {
        lassign $span lo hi
        tap_strip nsubdiff nsubdiffcont $lo $hi $ptap $rail_height
        rect nwell $lo $well_bottom $hi [expr {$strip_top + $nwell_overhang}]
        foreach drop $drops {
            lassign $drop drop_net x from
            if {$drop_net eq $net && $from eq "strip"} {
                rect metal1 [expr {min($lo, $x - $pad)}] $ptap [expr {max($hi, $x + $pad)}] $strip_top
            }
        }
    }

    # DEVICES
    set ncols {}
    foreach f $nrow {
        set ncols [concat $ncols [with_rails [finger_rails $f] {draw_nfet $f $nbottom $rail_height}]]
    }
    set pcols {}
    foreach f $prow {
        set pcols [concat $pcols [with_rails [finger_rails $f] {draw_pfet $f $ptop $ptap}]]
    }

    # TRACKS AND STUBS
    set segments {}
    foreach entry $tracks {
        lassign $entry k rows twisted
        foreach row $rows {
            set yt [expr {$track0 + $k * $track_pitch}]
            foreach segment $row {
                lassign $segment net lo hi
                track $lo $hi $yt
                dict lappend segments $net [list $lo $hi $yt]
            }
            incr k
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

    # MIMS

    # Over the strips on one ground plate, from the center line out.
    set capm_bottom [expr {$strip_top + $mim_rise}]
    set plate_bottom [expr {$capm_bottom - $plate_band}]
    set plate_top $capm_bottom
    set cursor [expr {$center - $mim_space / 2}]
    set patches {}
    set drawn {}
    foreach name [lreverse $mim_half] {
        set side [mim_side $name]
        set x1 [expr {$cursor - $side}]
        set cursor [expr {$x1 - $mim_space}]
        foreach mim [list $name [partner_mim $name]] left [list $x1 [expr {2 * $center - $x1 - $side}]] {
            draw_mim_top $left $capm_bottom $side
            set top [lindex [dict get $mim_table $mim] 1 0]
            dict set patches $top [list [expr {$left + $patch_inset}] [expr {$left + $side - $patch_inset}]]
            lappend drawn $mim
        }
        set plate_top [expr {max($plate_top, $capm_bottom + $side + $plate_rim)}]
    }
    if {[lsort $drawn] ne [lsort [dict keys $mim_table]]} {
        error "the MIMs drawn, [lsort $drawn], are not those of the sizes"
    }
    rect metal3 [expr {$center - $plate_reach}] $plate_bottom [expr {$center + $plate_reach}] $plate_top

    # Drops onto their tracks. A MIM's drop jogs under its capm where the gap
    # lies beside it, and the plate's goes on down to the rail.
    set jog_y [expr {$plate_bottom + $plate_band / 2}]
    foreach drop $drops {
        lassign $drop net x from
        set yt [track_at $segments $net $x]
        switch -- $from {
            strip {
                set ys [expr {$ptap + $rail_height / 2}]
                rail_stack $x $ys
                metal4_stub $x $ys $yt
            }
            plate {
                centered via3 $x $jog_y $via3_size $via3_size
                metal4_stub $x $jog_y $yt
                metal1_via $x [expr {$rail_height / 2}]
                metal2_stub $x [expr {$rail_height / 2}] $yt
            }
            mim {
                lassign [dict get $patches $net] lo hi
                set entry [expr {min(max($x, $lo + $metal4_half_width), $hi - $metal4_half_width)}]
                metal4_stub $x $jog_y $yt
                span metal4 $x $entry $jog_y $metal4_half_width $metal4_half_width
                rect metal4 [expr {$entry - $metal4_half_width}] [expr {$jog_y - $metal4_half_width}] \
                    [expr {$entry + $metal4_half_width}] [expr {$capm_bottom + $patch_inset + $metal4_end}]
            }
        }
    }

    # PORTS
    dict for {net class} $edge_ports {
        set yt [track_at $segments $net 0]
        port_label $net metal3 $class signal 0 [expr {$yt - $track_half_width}] \
            $port_length [expr {$yt + $track_half_width}]
        set image [partner_net $net]
        set yt [track_at $segments $image $width]
        port_label $image metal3 $class signal [expr {$width - $port_length}] [expr {$yt - $track_half_width}] \
            $width [expr {$yt + $track_half_width}]
    }
    foreach net {TRACK EN IBIAS} {
        lassign [lindex [dict get $segments $net] 0] lo hi yt
        port_label $net metal3 input signal $lo [expr {$yt - $track_half_width}] \
            [expr {$lo + $port_length}] [expr {$yt + $track_half_width}]
    }
    lassign [dict get $wells $power_rail] lo hi
    port_label $power_rail metal1 inout power $lo $ptap [expr {$lo + $port_length}] $strip_top
    port_label $ground_rail metal1 inout ground 0 0 $port_length $rail_height

    # HOLD NODE LABELS
    set hold [lindex [dict get $mim_table $hold_mim] 1 0]
    foreach drop $drops {
        lassign $drop net x from
        if {$from eq "mim" && $net in [list $hold [partner_net $hold]]} {
            set yt [track_at $segments $net $x]
            box values [expr {$x - $metal4_half_width}] [expr {$yt - $track_half_width}] \
                [expr {$x + $metal4_half_width}] [expr {$yt + $track_half_width}]
            label $net center metal3
        }
    }

    set height $plate_top
    puts "track_hold: [format %.2f [units_to_um $width]] x [format %.2f [units_to_um $height]] um,\
        [llength $nrow] nfet and [llength $prow] pfet fingers, $ntracks tracks"
    return [dict create width $width height $height center $center]
}
