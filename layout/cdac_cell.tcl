# SWITCH CELLS

# One slice a group and select: the P and N side's gates, then the inverter
# that makes the select's complement. Both cells hold the same slices in the
# same places, so a drop into the lower cell passes the upper one in a gap.
proc slice_blocks {groups} {
    global selects wire_pitch bay_wires lvt_gap drop_gap
    set bay [expr {[llength $bay_wires] * $wire_pitch}]
    set blocks [list [list [list [list gap $bay]] [list [list gap $bay]]]]
    set k 0
    foreach group $groups {
        foreach select $selects {
            set name ${group}_$select
            lappend blocks [list \
                [list mnp_$name mnn_$name [list gap $lvt_gap] inv_$name.mn [list gap $drop_gap gap$k]] \
                [list mpp_$name mpn_$name [list gap $lvt_gap] inv_$name.mp [list gap $drop_gap gap$k]]]
            incr k
        }
    }
    return $blocks
}

# Bottom plates next to the nfets, the slices' gates, the inputs last.
proc switch_track_order {groups} {
    global selects
    set order {}
    foreach group $groups {
        lappend order bot_p$group bot_n$group
    }
    foreach group $groups {
        foreach select $selects {
            lappend order SEL_${group}_[string toupper $select] sel_${group}_${select}_b
        }
    }
    return [concat $order {VCM IP IN QP QN}]
}

proc build_switch_cell {name groups} {
    set plan [plan_plain_cell [slice_blocks $groups] {VCM IP IN QP QN}]
    set units [dict get $plan units]
    lassign [pack_tracks $units [track_rank $units [switch_track_order $groups]]] tracks ntracks
    load $name
    units internal
    snap internal
    set drawn [draw_two_rows [dict get $plan nrow] [dict get $plan prow] $tracks $ntracks \
        [dict get $plan width] 0]
    return [dict merge $plan $drawn]
}

# RESET CELL

# The mirrored planner checks every device of the table, so it sees only the
# reset's own while it plans.
proc build_reset_cell {name} {
    global device_table
    set whole $device_table
    set device_table [dict filter $whole key *rst*]
    set plan [plan_mirrored_cell]
    set device_table $whole
    load $name
    units internal
    snap internal
    set drawn [draw_two_rows [dict get $plan nrow] [dict get $plan prow] [dict get $plan tracks] \
        [dict get $plan ntracks] [dict get $plan width] [dict get $plan center]]
    return [dict merge $plan $drawn]
}

# Track segments of a cell placed at x0 and y0, or hanging from y0 upside down.
proc placed_segments {segments x0 y0 flip} {
    set placed {}
    dict for {net list} $segments {
        foreach segment $list {
            lassign $segment lo hi y
            set y [expr {$flip ? $y0 - $y : $y0 + $y}]
            dict lappend placed $net [list [expr {$x0 + $lo}] [expr {$x0 + $hi}] $y]
        }
    }
    return $placed
}

proc segment_of {segments net} {
    if {![dict exists $segments $net]} {
        error "no track of $net"
    }
    return [lindex [dict get $segments $net] 0]
}

# ARRAY

# One unit at its center, with the via2 of its drop at dx under the capm. A
# dummy ties its top plate to its bottom plate through a via3 on the far side.
proc draw_unit {cx cy dx dummy} {
    global unit_side contact_inset patch_inset plate_rim plate_tab plate_drop drop_via
    global via2_size via3_size metal4_half_width
    set half [expr {$unit_side / 2}]
    rect metal3 [expr {$cx - $half - $plate_rim}] [expr {$cy - $half - $plate_rim}] \
        [expr {$cx + $half + $plate_rim}] [expr {$cy + $half + $plate_rim}]
    rect metal3 [expr {$cx - $half - $plate_tab}] [expr {$cy - $half - $plate_drop}] \
        [expr {$cx + $half + $plate_tab}] [expr {$cy - $half}]
    rect mimcap [expr {$cx - $half}] [expr {$cy - $half}] [expr {$cx + $half}] [expr {$cy + $half}]
    set inner [expr {$half - $contact_inset}]
    rect mimcapcontact [expr {$cx - $inner}] [expr {$cy - $inner}] [expr {$cx + $inner}] [expr {$cy + $inner}]
    set patch [expr {$half - $patch_inset}]
    rect metal4 [expr {$cx - $patch}] [expr {$cy - $patch}] [expr {$cx + $patch}] [expr {$cy + $patch}]
    set yv [expr {$cy - $half - $drop_via}]
    centered via2 [expr {$cx + $dx}] $yv $via2_size $via2_size
    if {$dummy} {
        set xt [expr {$cx + ($dx < 0 ? 120 : -120)}]
        rect metal4 [expr {$xt - $metal4_half_width}] [expr {$yv - $via3_size / 2 - 6}] \
            [expr {$xt + $metal4_half_width}] [expr {$cy - $patch + 1}]
        centered via3 $xt $yv $via3_size $via3_size
    }
    return $yv
}

# Drop offset of a row: every site of a column has its own, so the drops of a
# column pass each other under the plates. The N side is the mirror image.
proc drop_offset {row side} {
    global drop_pitch
    set dx [expr {($row - 2.5) * $drop_pitch}]
    return [expr {int($side eq "P" ? $dx : -$dx)}]
}

# CELL

# Draws the cdac as the cell "cdac", with its switch and reset cells, in the
# current directory. Returns its size, the top plates' jogs as {bar column y},
# where the reset cell sits and the VCM track from the bay to it as {lo hi y}.
proc draw_cdac {} {
    uplevel #0 {
        set power_rail VDD
        set ground_rail VSS
        set selects {vcm ipos ineg qpos qneg}

        # SPACINGS

        set npitch 88           ;# as the comparator's rows
        set ppitch 140
        set track_pitch 132
        set track0 60
        set rail_height 106
        set tap_gap 80
        set edge 60
        set side_gap 200
        set twist_offset 80
        set ngap 300
        set pgap 300

        set lvt_gap 120         ;# low-threshold switches to the standard inverter of a slice
        set drop_gap 240        ;# between slices, where the bottom-plate drops pass
        set wire_pitch 140      ;# metal4 verticals of the left bay
        set bay_wires {VSS VDD VCM IP IN QP QN}

        # MIM array: every distance from the edge of the unit's capm
        set contact_inset 40    ;# capm to its contact
        set patch_inset 39      ;# capm to the top plate's metal4
        set plate_rim 40        ;# metal3 around the capm
        set plate_tab 60        ;# metal3 beside the capm where the drops land
        set plate_drop 140      ;# metal3 below the capm, which holds the via2
        set drop_via 90         ;# capm bottom to the via2
        set drop_pitch 84       ;# drops under one column, a row each
        set capm_clear 280      ;# capm to metal3 of another net, over the kit's 1.34 um
        set center_gap 800      ;# between the two arrays
        set side_space 200      ;# bay to the array's dummies
        set topp_rise 300       ;# array top to the top-plate jogs

        # The reset cell is planned as a mirrored cell, from these.
        set net_pairs {TOPP TOPN}
        set nrow_plan {{} {mnp_rst} {inv_rst.mn}}
        set prow_plan {{} {mpp_rst} {inv_rst.mp}}
        set input_ports {VCM RST}
        set output_ports {}
        set track_order {TOPP VCM RST rst_b}
    }
    global unit_um unit_map unit_side bay_wires wire_pitch edge
    global track_half_width track_pitch rail_height port_length selects
    global plate_drop plate_tab capm_clear center_gap side_space topp_rise
    global via2_size via3_size metal2_half_width metal2_pad_half_height metal4_half_width metal4_end
    set unit_side [um_to_units $unit_um]

    # SUBCELLS
    set upper [build_switch_cell cdac_switches_12 {1 2}]
    set lower [build_switch_cell cdac_switches_34 {3 4}]
    set reset [build_reset_cell cdac_reset]
    if {[dict get $upper width] != [dict get $lower width] || [dict get $upper marks] ne [dict get $lower marks]} {
        error "the two switch cells do not hold their slices in the same places"
    }
    check_rows [concat [dict get $upper nrow] [dict get $upper prow] [dict get $lower nrow] \
        [dict get $lower prow] [dict get $reset nrow] [dict get $reset prow]]
    set width [dict get $upper width]
    set marks [dict get $upper marks]

    open_cell cdac

    # The lower cell stands upright, and the upper one hangs upside down from
    # it with the two power rails on top of each other.
    set hl [dict get $lower height]
    set hu [dict get $upper height]
    box values 0 0 0 0
    getcell cdac_switches_34 child 0 0 parent 0 0
    set upper_top [expr {$hl - $rail_height + $hu}]
    box values 0 0 0 0
    getcell cdac_switches_12 v child 0 0 parent 0 $upper_top
    set lower_segments [placed_segments [dict get $lower segments] 0 0 0]
    set upper_segments [placed_segments [dict get $upper segments] 0 $upper_top 1]

    # BUS

    # One metal3 track a net under the arrays: the dummies' ground lowest,
    # then each bottom plate.
    set bus_nets {VSS bot_p1 bot_n1 bot_p2 bot_n2 bot_p3 bot_n3 bot_p4 bot_n4}
    set bus0 [expr {$upper_top + 100}]
    set bus {}
    set k 0
    foreach net $bus_nets {
        set y [expr {$bus0 + $k * $track_pitch}]
        track 0 $width $y
        dict set bus $net $y
        incr k
    }
    set bus_top [expr {$bus0 + ($k - 1) * $track_pitch + $track_half_width}]

    # Bottom plates from the bus to their switch cell, down a slice gap.
    set drops {
        bot_p1 upper gap0 bot_n1 upper gap1 bot_p3 lower gap2 bot_n3 lower gap3
        bot_p2 upper gap5 bot_n2 upper gap6 bot_p4 lower gap7 bot_n4 lower gap8
    }
    foreach {net cell gap} $drops {
        set x [dict get $marks $gap]
        set cell_segments [set ${cell}_segments]
        lassign [segment_of $cell_segments $net] lo hi yt
        if {$x < $lo || $x > $hi} {
            error "the drop of $net at $x misses its track"
        }
        set yb [dict get $bus $net]
        centered via3 $x $yb $via3_size $via3_size
        metal4_stub $x $yb $yt
    }

    # ARRAYS
    set bay_end [expr {$edge + [llength $bay_wires] * $wire_pitch}]
    set center [expr {$width / 2}]
    set pitch_x [expr {$unit_side + 2 * $plate_tab + $capm_clear}]
    set pitch_y [expr {$unit_side + $plate_drop + $capm_clear}]
    set half [expr {$unit_side / 2}]
    set row0 [expr {$bus_top + $capm_clear + $half + 40}]
    set columns 7
    set rows 6
    if {$center - $center_gap / 2 - $columns * $pitch_x < $bay_end + $side_space} {
        error "the arrays reach the left bay"
    }

    set site_x {}
    foreach site $unit_map {
        lassign $site side row column group
        if {$side eq "P"} {
            set cx [expr {$center - $center_gap / 2 - ($columns - $column - 0.5) * $pitch_x}]
        } else {
            set cx [expr {$center + $center_gap / 2 + ($column + 0.5) * $pitch_x}]
        }
        set cx [expr {int(round($cx))}]
        set cy [expr {$row0 + $row * $pitch_y}]
        set dx [drop_offset $row $side]
        set yv [draw_unit $cx $cy $dx [expr {$group == 0}]]
        set net [expr {$group == 0 ? "VSS" : "bot_[string tolower $side]$group"}]
        set yb [dict get $bus $net]
        set xd [expr {$cx + $dx}]
        rect metal2 [expr {$xd - $metal2_half_width}] [expr {$yb - $metal2_pad_half_height}] \
            [expr {$xd + $metal2_half_width}] [expr {$yv + $metal2_pad_half_height}]
        centered via2 $xd $yb $via2_size $via2_size
        dict set site_x $side $column $cx
    }
    set array_top [expr {$row0 + ($rows - 1) * $pitch_y + $half + 40}]

    # TOP PLATES

    # A metal4 strip over each row of units, joined by a bar in the gap next
    # to the dummies on the inner side, which rises to the reset cell.
    set patch [expr {$half - 39}]
    set reset_y [expr {$array_top + $topp_rise + 400}]
    set reset_x [expr {$center - [dict get $reset center]}]
    box values 0 0 0 0
    getcell cdac_reset child 0 0 parent $reset_x $reset_y
    set reset_segments [placed_segments [dict get $reset segments] $reset_x $reset_y 0]
    set jogs {}
    foreach side {P N} top {TOPP TOPN} inner {5 1} dummy {6 0} far {1 5} {
        set xa [dict get $site_x $side $far]
        set bar [expr {([dict get $site_x $side $inner] + [dict get $site_x $side $dummy]) / 2}]
        for {set row 1} {$row < $rows - 1} {incr row} {
            set cy [expr {$row0 + $row * $pitch_y}]
            set reach [expr {$pitch_x / 2 + $metal4_half_width}]
            set lo [expr {min($xa, $bar) - ($xa < $bar ? $reach : $metal4_half_width)}]
            set hi [expr {max($xa, $bar) + ($xa < $bar ? $metal4_half_width : $reach)}]
            rect metal4 $lo [expr {$cy - $patch}] $hi [expr {$cy + $patch}]
        }
        lassign [segment_of $reset_segments $top] lo hi yt
        # The cell's own via2 sits on the track at the switch's column, so
        # the via3 lands on a piece of track beyond the segment's outer end.
        set column [expr {$side eq "P" ? $lo - 150 : $hi + 150}]
        track [expr {min($column, $lo) - 40}] [expr {max($column, $hi) + 40}] $yt
        set jog [expr {$array_top + $topp_rise}]
        rect metal4 [expr {$bar - $metal4_half_width}] [expr {$row0 + $pitch_y - $patch}] \
            [expr {$bar + $metal4_half_width}] [expr {$jog + $metal4_half_width}]
        rect metal4 [expr {min($bar, $column) - $metal4_half_width}] [expr {$jog - $metal4_half_width}] \
            [expr {max($bar, $column) + $metal4_half_width}] [expr {$jog + $metal4_half_width}]
        metal4_stub $column $jog $yt
        port_label $top metal4 output signal [expr {$bar - $metal4_half_width}] [expr {$jog - $port_length}] \
            [expr {$bar + $metal4_half_width}] $jog
        dict set jogs $top [list $bar $column $jog]
    }

    # LEFT BAY

    # Metal4 verticals at the left edge join the switch cells' inputs and
    # carry ground, power and VCM up to the reset cell.
    set reset_height [dict get $reset height]
    set reset_ptap [dict get $reset ptap]
    set rails [dict create \
        VSS [list [expr {$rail_height / 2}] [expr {$upper_top - $rail_height / 2}] \
            [expr {$reset_y + $rail_height / 2}]] \
        VDD [list [expr {$hl - $rail_height / 2}] [expr {$reset_y + $reset_ptap + $rail_height / 2}]]]
    set k 0
    foreach net $bay_wires {
        set x [expr {$edge + $wire_pitch / 2 + $k * $wire_pitch}]
        incr k
        set points {}
        if {[dict exists $rails $net]} {
            foreach y [dict get $rails $net] {
                rail_stack $x $y
                lappend points $y
            }
            if {$net eq "VSS"} {
                centered via3 $x [dict get $bus VSS] $via3_size $via3_size
            }
        } else {
            foreach cell_segments [list $lower_segments $upper_segments] {
                lassign [segment_of $cell_segments $net] lo hi y
                centered via3 $x $y $via3_size $via3_size
                lappend points $y
            }
            if {$net eq "VCM"} {
                lassign [segment_of $reset_segments VCM] lo hi y
                track [expr {$x - 40}] $lo $y
                set vcm_track [list [expr {$x - 40}] $lo $y]
                centered via3 $x $y $via3_size $via3_size
                lappend points $y
            }
        }
        set lo [tcl::mathfunc::min {*}$points]
        set hi [tcl::mathfunc::max {*}$points]
        rect metal4 [expr {$x - $metal4_half_width}] [expr {$lo - $metal4_end}] \
            [expr {$x + $metal4_half_width}] [expr {$hi + $metal4_end}]
        set class [expr {$net in {VSS VDD} ? "inout" : "input"}]
        set use [expr {$net eq "VSS" ? "ground" : ($net eq "VDD" ? "power" : "signal")}]
        port_label $net metal4 $class $use [expr {$x - $metal4_half_width}] $lo \
            [expr {$x + $metal4_half_width}] [expr {$lo + $port_length}]
    }

    # The reset cell's rails reach the bay in metal1.
    foreach y [list $reset_y [expr {$reset_y + $reset_ptap}]] {
        rect metal1 0 $y [expr {$reset_x + $rail_height}] [expr {$y + $rail_height}]
    }

    # SELECT AND RESET PORTS
    foreach group {1 2 3 4} {
        set cell_segments [expr {$group <= 2 ? $upper_segments : $lower_segments}]
        foreach select $selects {
            set net SEL_${group}_[string toupper $select]
            lassign [segment_of $cell_segments $net] lo hi y
            set x [expr {($lo + $hi) / 2}]
            rect metal3 [expr {$x - $port_length / 2}] [expr {$y - $track_half_width}] \
                [expr {$x + $port_length / 2}] [expr {$y + $track_half_width}]
            port_label $net metal3 input signal [expr {$x - $port_length / 2}] [expr {$y - $track_half_width}] \
                [expr {$x + $port_length / 2}] [expr {$y + $track_half_width}]
        }
    }
    lassign [segment_of $reset_segments RST] lo hi y
    track $lo [expr {$lo + $port_length}] $y
    port_label RST metal3 input signal $lo [expr {$y - $track_half_width}] [expr {$lo + $port_length}] \
        [expr {$y + $track_half_width}]

    set height [expr {$reset_y + $reset_height}]
    puts "cdac: [format %.2f [units_to_um $width]] x [format %.2f [units_to_um $height]] um,\
        column pitch [format %.2f [units_to_um $pitch_x]] um, row pitch [format %.2f [units_to_um $pitch_y]] um"

    return [dict create width $width height $height center $center jogs $jogs vcm_track $vcm_track \
        reset_x $reset_x reset_y $reset_y reset_ptap $reset_ptap]
}
