# NETS AND DEVICES

# The sizes file gives device_table, as name {size {drain gate source}}, and
# device_sizes, as size {type finger_w l fingers}. The cell script names the
# rails in power_rail and ground_rail.

proc is_signal {net} {
    return [expr {$net ni [list $::power_rail $::ground_rail]}]
}

# Pairs of nets that trade places in the mirror image, as a flat list.
proc pair_nets {pairs} {
    global net_pairs net_partner
    set net_pairs $pairs
    set net_partner {}
    foreach {a b} $pairs {
        dict set net_partner $a $b
        dict set net_partner $b $a
    }
}

proc partner_net {net} {
    global net_partner
    if {[dict exists $net_partner $net]} {
        return [dict get $net_partner $net]
    }
    return $net
}

proc device {name} {
    global device_table device_sizes
    if {![dict exists $device_table $name]} {
        error "unknown device $name"
    }
    lassign [dict get $device_table $name] key nets
    set size [dict get $device_sizes $key]
    lassign $nets drain gate source
    return [dict create name $name key $key drain $drain gate $gate source $source \
        type [dict get $size type] fingers [dict get $size fingers] \
        wu [um_to_units [dict get $size finger_w]] lu [um_to_units [dict get $size l]]]
}

# The device whose nets are the mirror image of this one's, itself first.
proc partner_device {name} {
    global device_table
    if {![dict exists $device_table $name]} {
        error "unknown device $name"
    }
    lassign [dict get $device_table $name] key nets
    set image [lmap net $nets {partner_net $net}]
    if {$image eq $nets} {
        return $name
    }
    dict for {other info} $device_table {
        if {[lindex $info 0] eq $key && [lindex $info 1] eq $image} {
            return $other
        }
    }
    error "device $name has no mirror partner"
}

# FINGERS

# A flipped finger has its drain on the left.
proc finger {dev index flip} {
    set f [dict merge $dev [dict create index $index flip $flip]]
    if {$flip} {
        dict set f left [dict get $dev drain]
        dict set f right [dict get $dev source]
    } else {
        dict set f left [dict get $dev source]
        dict set f right [dict get $dev drain]
    }
    return $f
}

proc mirror_finger {f} {
    set dev [device [partner_device [dict get $f name]]]
    set index [expr {[dict get $dev fingers] - 1 - [dict get $f index]}]
    return [finger $dev $index [expr {![dict get $f flip]}]]
}

proc expand_plain {order} {
    set row {}
    foreach name $order {
        set dev [device $name]
        for {set i 0} {$i < [dict get $dev fingers]} {incr i} {
            lappend row [finger $dev $i [expr {$i % 2}]]
        }
    }
    return $row
}

# The two devices of {interleave A B}.
proc interleave_pair {item} {
    lassign $item kind a b
    if {[partner_device $a] ne $b} {
        error "$a and $b are not a mirror pair"
    }
    return [list $a $b]
}

# Left half of a mirrored core, and the odd fingers of self-paired devices
# that cannot be split between the halves. An interleave runs ABBA ABBA from
# the outer end, so the two halves together are common centroid only when
# the finger count is a multiple of four.
proc expand_half {order} {
    set half {}
    set spare {}
    foreach item $order {
        if {[lindex $item 0] eq "interleave"} {
            lassign [interleave_pair $item] a b
            set deva [device $a]
            set devb [device $b]
            set ia 0
            set ib 0
            for {set k 0} {$k < [dict get $deva fingers]} {incr k} {
                if {$k % 4 == 0 || $k % 4 == 3} {
                    lappend half [finger $deva $ia [expr {$k % 2}]]
                    incr ia
                } else {
                    lappend half [finger $devb $ib [expr {$k % 2}]]
                    incr ib
                }
            }
            continue
        }
        set dev [device $item]
        set count [dict get $dev fingers]
        if {[partner_device $item] ne $item} {
            for {set i 0} {$i < $count} {incr i} {
                lappend half [finger $dev $i [expr {$i % 2}]]
            }
            continue
        }
        set own [expr {$count / 2}]
        for {set i 0} {$i < $own} {incr i} {
            lappend half [finger $dev $i [expr {$i % 2}]]
        }
        if {$count % 2} {
            lappend spare [finger $dev $own 0]
        }
    }
    return [list $half $spare]
}

# CHECKS

# Every device of the table must be placed exactly once by the row plans,
# either by name or as the mirror image of a device in a core.
proc check_plan {plans} {
    global device_table
    set placed {}
    foreach plan $plans {
        lassign $plan left core right
        set entries {}
        foreach name [concat $left $right] {
            lappend entries $name "by name"
        }
        foreach item $core {
            if {[lindex $item 0] eq "interleave"} {
                foreach name [interleave_pair $item] {
                    lappend entries $name "by name"
                }
                continue
            }
            lappend entries $item "by name"
            set image [partner_device $item]
            if {$image ne $item} {
                lappend entries $image "as the mirror image of $item"
            }
        }
        foreach {name how} $entries {
            if {![dict exists $device_table $name]} {
                error "unknown device $name in the row plans"
            }
            if {[dict exists $placed $name]} {
                set first [dict get $placed $name]
                if {$first eq "by name" && $how eq "by name"} {
                    error "device $name is named twice in the row plans"
                }
                error "device $name is placed twice, $first and $how"
            }
            dict set placed $name $how
        }
    }
    dict for {name info} $device_table {
        if {![dict exists $placed $name]} {
            error "device $name is left out of the row plans"
        }
    }
}

# Every finger of every device must be placed exactly once across the rows.
proc check_rows {rows} {
    global device_table
    set seen {}
    foreach f $rows {
        set key [list [dict get $f name] [dict get $f index]]
        if {[dict exists $seen $key]} {
            error "finger [dict get $f index] of device [dict get $f name] is placed twice"
        }
        dict set seen $key 1
    }
    dict for {name info} $device_table {
        set dev [device $name]
        for {set i 0} {$i < [dict get $dev fingers]} {incr i} {
            if {![dict exists $seen [list $name $i]]} {
                error "device $name is not placed with all its fingers"
            }
        }
    }
}

# PLACEMENT

# Columns where a finger's terminals leave the row, relative to its gate
# center. The plan is made for the unflipped finger and mirrored for a flipped
# one, so a finger and its mirror image always leave the row at mirrored
# columns.
proc plan_finger {f pitch} {
    global sd_offset diff_overhang block_margin
    set lu [dict get $f lu]
    set xl [expr {-($lu / 2 + $sd_offset)}]
    set xr [expr {$lu / 2 + $sd_offset}]
    if {![is_signal [dict get $f gate]]} {
        error "gate of [dict get $f name] is on a rail"
    }
    set needl [is_signal [dict get $f source]]
    set needr [is_signal [dict get $f drain]]
    set cols {}
    set coll $xl
    set colr $xr
    if {$needl} {
        lappend cols $xl
    }
    if {$needr} {
        if {$needl && $colr - $xl < $pitch} {
            set colr [expr {$xl + $pitch}]
        }
        lappend cols $colr
    }

    set candidates [list 0]
    if {!$needl} {lappend candidates $xl}
    if {!$needr} {lappend candidates $xr}
    set colg ""
    foreach candidate $candidates {
        set clear 1
        foreach c $cols {
            if {abs($c - $candidate) < $pitch} {set clear 0}
        }
        if {$clear} {
            set colg $candidate
            break
        }
    }
    if {$colg eq ""} {
        set colg [expr {[tcl::mathfunc::min {*}$cols] - $pitch}]
    }

    set all [concat $cols [list $colg]]
    set half [expr {$lu / 2 + $diff_overhang}]
    set extent_left [expr {min(-$half - $block_margin, [tcl::mathfunc::min {*}$all] - $pitch / 2)}]
    set extent_right [expr {max($half + $block_margin, [tcl::mathfunc::max {*}$all] + $pitch / 2)}]
    if {[dict get $f flip]} {
        lassign [list [expr {-$colr}] [expr {-$coll}] [expr {-$colg}] \
            [expr {-$extent_right}] [expr {-$extent_left}]] \
            coll colr colg extent_left extent_right
    }
    return [dict merge $f [dict create xl $xl xr $xr coll $coll colr $colr colg $colg \
        extent_left $extent_left extent_right $extent_right]]
}

proc span_width {planned} {
    set total 0
    foreach f $planned {
        incr total [expr {[dict get $f extent_right] - [dict get $f extent_left]}]
    }
    return $total
}

# A row plan is {left core right}. The core is drawn from its left end to the
# center line and mirrored into its right half with every device replaced by
# its pair.
proc plan_row {plan pitch} {
    lassign $plan left core right
    lassign [expand_half $core] half spare
    set half [lmap f $half {plan_finger $f $pitch}]
    set mirrored [lmap f [lreverse $half] {plan_finger [mirror_finger $f] $pitch}]
    set left [lmap f [expand_plain $left] {plan_finger $f $pitch}]
    set right [lmap f [concat $spare [expand_plain $right]] {plan_finger $f $pitch}]
    return [dict create left $left half $half mirrored $mirrored right $right]
}

# Half the cell width a planned row needs on its wider side.
proc row_reach {row gap} {
    global side_gap
    set core [expr {$gap + [span_width [dict get $row half]] + $side_gap}]
    return [expr {$core + max([span_width [dict get $row left]], [span_width [dict get $row right]])}]
}

proc pack_left {fingers cursor} {
    set placed {}
    foreach f [lreverse $fingers] {
        set x [expr {$cursor - [dict get $f extent_right]}]
        set cursor [expr {$x + [dict get $f extent_left]}]
        set placed [linsert $placed 0 [dict merge $f [dict create x $x]]]
    }
    return $placed
}

proc pack_right {fingers cursor} {
    set placed {}
    foreach f $fingers {
        set x [expr {$cursor - [dict get $f extent_left]}]
        set cursor [expr {$x + [dict get $f extent_right]}]
        lappend placed [dict merge $f [dict create x $x]]
    }
    return $placed
}

proc shield_offset {row gap} {
    global side_gap
    return [expr {$gap + [span_width [dict get $row half]] + $side_gap / 2}]
}

# Fingers are packed outwards from the center line, the right half at the
# mirror image of the left.
proc place_row {row center gap} {
    global side_gap
    set half [pack_left [dict get $row half] [expr {$center - $gap}]]
    set mirrored {}
    foreach f [dict get $row mirrored] left [lreverse $half] {
        lappend mirrored [dict merge $f [dict create x [expr {2 * $center - [dict get $left x]}]]]
    }
    set reach [expr {$gap + [span_width [dict get $row half]] + $side_gap}]
    set left [pack_left [dict get $row left] [expr {$center - $reach}]]
    set right [pack_right [dict get $row right] [expr {$center + $reach}]]
    return [concat $left $half $mirrored $right]
}

# Absolute columns of one finger as {x net}, for track assignment.
proc finger_columns {f} {
    set x [dict get $f x]
    set cols [list [list [expr {$x + [dict get $f colg]}] [dict get $f gate]]]
    if {[is_signal [dict get $f left]]} {
        lappend cols [list [expr {$x + [dict get $f coll]}] [dict get $f left]]
    }
    if {[is_signal [dict get $f right]]} {
        lappend cols [list [expr {$x + [dict get $f colr]}] [dict get $f right]]
    }
    return $cols
}

# TRACKS

# Every track is either its own mirror image, centered on the center line, or
# shares its row with the mirror image of its pair. A pair with columns on
# both sides of the center line takes two rows and swaps them at the center
# line, so each net of the pair sees the same neighbours over the same length.
# A port runs to both edges of the cell. Units are {net rows twisted}, and a
# row is a list of {net lo hi}.
proc track_units {columns center ports} {
    global twist_offset net_pairs track_overhang metal3_space
    set xs {}
    foreach col $columns {
        lassign $col x net
        dict lappend xs $net $x
    }
    set units {}
    set done {}
    dict for {net positions} $xs {
        if {$net in $done} continue
        set partner [partner_net $net]
        lappend done $net $partner
        if {$partner eq $net} {
            set reach 0
            foreach x $positions {
                set reach [expr {max($reach, abs($x - $center) + $track_overhang)}]
            }
            if {$net in $ports} {
                set reach $center
            }
            lappend units [list $net [list [list [list $net [expr {$center - $reach}] [expr {$center + $reach}]]]] 0]
            continue
        }
        set a [expr {[lsearch $net_pairs $net] % 2 ? $partner : $net}]
        set b [partner_net $a]
        set left_a {}
        set right_a {}
        set left_b {}
        set right_b {}
        foreach name {a b} {
            foreach x [dict get $xs [set $name]] {
                if {$x < $center} {
                    lappend left_$name $x
                } else {
                    lappend right_$name $x
                }
            }
        }
        set mirror_right_a [lmap x $right_a {expr {2 * $center - $x}}]
        set mirror_right_b [lmap x $right_b {expr {2 * $center - $x}}]
        if {$a in $ports || ([llength $left_a] && [llength $right_a])} {
            foreach x [concat $left_a $left_b $mirror_right_a $mirror_right_b] {
                if {$x > $center - $twist_offset} {
                    error "column of $a or $b at $x is too close to the center line"
                }
            }
            set far1 [expr {[tcl::mathfunc::min {*}$left_a {*}$mirror_right_b $center] - $track_overhang}]
            set far2 [expr {[tcl::mathfunc::min {*}$left_b {*}$mirror_right_a $center] - $track_overhang}]
            if {$a in $ports} {
                set far1 0
                set far2 0
            }
            set inner [expr {$center - $twist_offset + $track_overhang}]
            set row1 [list [list $a $far1 $inner] [list $b [expr {2 * $center - $inner}] [expr {2 * $center - $far1}]]]
            set row2 [list [list $b $far2 $inner] [list $a [expr {2 * $center - $inner}] [expr {2 * $center - $far2}]]]
            lappend units [list $a [list $row1 $row2] 1]
            continue
        }
        if {[llength $left_a]} {
            set near $a
            set far $b
            set positions [concat $left_a $mirror_right_b]
        } else {
            set near $b
            set far $a
            set positions [concat $left_b $mirror_right_a]
        }
        set lo [expr {[tcl::mathfunc::min {*}$positions] - $track_overhang}]
        set hi [expr {[tcl::mathfunc::max {*}$positions] + $track_overhang}]
        if {$hi > $center - $metal3_space / 2} {
            error "track of $near reaches the center line"
        }
        set row [list [list $near $lo $hi] [list $far [expr {2 * $center - $hi}] [expr {2 * $center - $lo}]]]
        lappend units [list $a [list $row] 0]
    }
    return $units
}

# Rank of each unit by its place in the order, the unlisted last.
proc track_rank {units order} {
    set rank {}
    foreach unit $units {
        set net [lindex $unit 0]
        set position [lsearch $order $net]
        dict set rank $net [expr {$position < 0 ? [llength $order] : $position}]
    }
    return $rank
}

# First fit in order of rank, low ranks in the lowest rows. Returns the units
# as {row rows twisted} and the number of rows.
proc pack_tracks {units rank} {
    global metal3_space
    set ordered [lsort -real -index 0 [lmap unit $units {
        list [dict get $rank [lindex $unit 0]] $unit
    }]]
    set occupied {}
    set placed {}
    set count 0
    foreach entry $ordered {
        lassign [lindex $entry 1] net rows twisted
        for {set k 0} {1} {incr k} {
            set clear 1
            set i 0
            foreach row $rows {
                set busy {}
                if {[dict exists $occupied [expr {$k + $i}]]} {
                    set busy [dict get $occupied [expr {$k + $i}]]
                }
                incr i
                foreach segment $row {
                    lassign $segment name lo hi
                    foreach other $busy {
                        lassign $other olo ohi
                        if {$lo < $ohi + $metal3_space && $olo < $hi + $metal3_space} {set clear 0}
                    }
                }
            }
            if {$clear} break
        }
        set i 0
        foreach row $rows {
            foreach segment $row {
                dict lappend occupied [expr {$k + $i}] [lrange $segment 1 2]
            }
            incr i
        }
        lappend placed [list $k $rows $twisted]
        set count [expr {max($count, $k + [llength $rows])}]
    }
    return [list $placed $count]
}

# Height of the track of a net that covers x, from segments as net {lo hi y}.
proc track_at {segments net x} {
    if {[dict exists $segments $net]} {
        foreach segment [dict get $segments $net] {
            lassign $segment lo hi yt
            if {$x >= $lo && $x <= $hi} {
                return $yt
            }
        }
    }
    error "no track of $net at $x"
}
